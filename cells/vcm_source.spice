* Common-mode reference, 0.6 of vref, and the LSB nodes' reset level, half of vref, with a switched fast leg

.subckt vcm_source vref vcm half pd fast vdda vssa

* input buffers
xm_pd_inv_n pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_pd_inv_p pd_b pd vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ balances the nmos
xm_pd_buf_n pd_t pd_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_pd_buf_p pd_t pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ balances the nmos
xm_fast_inv_n fast_b fast vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_fast_inv_p fast_b fast vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ balances the nmos

* fast enable
xm_fen_p1 fen_mid pd_t vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ series pair of the nor
xm_fen_p2 fast_sel fast_b fen_mid vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ series pair of the nor
xm_fen_n1 fast_sel fast_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_fen_n2 fast_sel pd_t vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_fen_inv_n fast_en_b fast_sel vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ drives the 40u fast switch
xm_fen_inv_p fast_en_b fast_sel vdda vdda sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u $ drives the 40u fast switch
xm_fen_buf_n fast_en fast_en_b vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ drives 96u of foot gate
xm_fen_buf_p fast_en fast_en_b vdda vdda sg13_lv_pmos w=3u l=0.13u ng=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u $ drives 96u of foot gate

* weak leg
xm_weak_switch weak_top pd_t vref vref sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ one finger of the fast switch, so both legs see the same drop
xr_weak_1 weak_top weak_a vssa rppd w=0.5u l=150u b=0 $ 5 equal units near 78k, under 3 uA from vref at bcs
xr_weak_2 weak_a vcm vssa rppd w=0.5u l=150u b=0 $ 2 of 5 units above the tap
xr_weak_3 vcm half vssa rppd w=0.5u l=75u b=0 $ 3 of 5 units below the tap, the upper half unit
xr_weak_3b half weak_b vssa rppd w=0.5u l=75u b=0 $ the lower half unit, 2.5 of 5 units below the half tap
xr_weak_4 weak_b weak_c vssa rppd w=0.5u l=150u b=0 $ equal unit
xr_weak_5 weak_c weak_trim vssa rppd w=0.5u l=150u b=0 $ equal unit
xr_weak_trim weak_trim weak_foot vssa rppd w=0.5u l=11u b=0 $ about 6k, centres vcm at 0.6 vref with the short foot

* Stacked foot, copied 80 times in the fast leg. An off fast foot leaks into the weak leg's
* 94k at ff_hot, and the stack keeps that near a nanoampere. The foot's on-resistance sits
* below the tap and follows VDDA, so it is kept near 1% of the leg. With a stack of four
* 0.3u devices VCM rose 14 mV at 1.08 V and 125 C.
xm_weak_foot_1 weak_foot pd_b weak_foot_1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ one finger of the fast foot
xm_weak_foot_2 weak_foot_1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ one finger of the fast foot

* fast leg
xm_fast_switch fast_top fast_en_b vref vref sg13_lv_pmos w=40u l=0.13u ng=80 as=12p ad=12p ps=128u pd=128u $ 80 copies of the weak switch, same drop as the weak leg
xr_fast_1 fast_top fast_a vssa rppd w=10u l=37.5u b=0 $ 80 times the weak unit's conductance
xr_fast_2 fast_a vcm vssa rppd w=10u l=37.5u b=0 $ 80 times the weak unit's conductance
xr_fast_3 vcm fast_half vssa rppd w=10u l=18.75u b=0 $ half unit, the half tap as in the weak leg
xr_fast_3b fast_half fast_d vssa rppd w=10u l=18.75u b=0 $ half unit

* The fast leg's half tap reaches half through a switch. Tied to it directly, the idle fast
* leg's 490 ohm between the two taps shorts the weak leg's 39 kohm, and both nodes sat at
* 0.56 V. The switch carries only the LSB nodes' charge, and its long channel keeps a low
* threshold at 0.5 V for ss_cold.
xm_fast_half half fast_en fast_half vssa sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=1.5p ps=11.2u pd=5.6u $ about 2 kohm at ss_cold
xr_fast_4 fast_d fast_e vssa rppd w=10u l=37.5u b=0 $ 80 times the weak unit's conductance
xr_fast_5 fast_e fast_trim vssa rppd w=10u l=37.5u b=0 $ 80 times the weak unit's conductance

* The fast leg's 210 uA drops about 10 mV across the 50 ohm of vref, which would leave vcm
* 5 mV low until the weak leg takes over. About 8% of a unit beyond the copy of the weak
* leg's trim raises the fast ratio to match.
xr_fast_trim fast_trim fast_foot vssa rppd w=10u l=5.2u b=0 $ about 150 ohm, the weak trim over 80 plus 0.08 of a fast unit
xm_fast_foot_1 fast_foot fast_en fast_foot_1 vssa sg13_lv_nmos w=48u l=0.13u ng=80 as=14.4p ad=14.4p ps=144u pd=144u $ 80 copies of the weak foot
xm_fast_foot_2 fast_foot_1 fast_en vssa vssa sg13_lv_nmos w=48u l=0.13u ng=80 as=14.4p ad=14.4p ps=144u pd=144u $ 80 copies of the weak foot

* power-down clamp
xm_clamp_1 vcm pd_t clamp_mid vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stacked pair leaks less at 0.6 V
xm_clamp_2 clamp_mid pd_t vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stacked pair
xm_clamp_half_1 half pd_t clamp_half_mid vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stacked pair
xm_clamp_half_2 clamp_half_mid pd_t vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ stacked pair

* decoupling
xc_decap_1 vcm vssa cap_cmim w=30u l=30u $ 1.35 pF each, 8.1 pF in all
xc_decap_2 vcm vssa cap_cmim w=30u l=30u $ 1.35 pF
xc_decap_3 vcm vssa cap_cmim w=30u l=30u $ 1.35 pF
xc_decap_4 vcm vssa cap_cmim w=30u l=30u $ 1.35 pF
xc_decap_5 vcm vssa cap_cmim w=30u l=30u $ 1.35 pF
xc_decap_6 vcm vssa cap_cmim w=30u l=30u $ 1.35 pF
xc_half_1 half vssa cap_cmim w=30u l=30u $ 1.35 pF each, 2.7 pF beside the LSB nodes' 19 pF
xc_half_2 half vssa cap_cmim w=30u l=30u $ 1.35 pF

.ends vcm_source
