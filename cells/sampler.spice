* Bootstrapped bottom-plate sampler and the top and LSB reset switches, one side

.subckt sampler vin b16 b8 b4 b2 b1 top lsb vcm half sample reset pd vdda vssa

* input buffers
xm_pd_inv_n pd_b pd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ opens the reset switches at once on pd
xm_pd_inv_p pd_b pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives six gates, small because it leaks in pd
xm_sample_inv_n sample_b sample vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the delay stage
xm_sample_inv_p sample_b sample vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the delay stage
* The logic's edges take 100 ps, and through the gate-drain overlap they pushed these two
* outputs up to 80 mV beyond the rails before the stage answered, which the next gates
* see against VDDA. A little capacitance on each output keeps the bump to a few mV.
xc_pd_b pd_b vssa cap_cmim w=4u l=4u $ about 25 fF
xc_sample_b sample_b vssa cap_cmim w=4u l=4u $ about 25 fF

* Tracking starts about 3 ns after sample rises, and stops as soon as it falls. A conversion
* from idle raises reset and sample on the same edge, and the plates must not leave VREF
* before the reset switches hold the top and LSB nodes again.
xm_sample_slow_p sample_slow_r sample_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ charges the delay through the resistor
xr_sample_slow sample_slow_r sample_slow vssa rppd w=0.5u l=77u b=0 $ 40 kohm, with 100 fF about 3 ns
xm_sample_slow_n sample_slow sample_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast fall, tracking stops at once
xc_sample_slow sample_slow vssa cap_cmim w=8u l=8u $ about 100 fF

* track enable, sample late and not pd
xm_track_p1 track_b sample_slow vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_track_p2 track_b pd_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_track_n1 track_m sample_slow vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair
xm_track_n2 track_b pd_b track_m vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair
xm_son_n son track_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the pass control and the delay
xm_son_p son track_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ drives the pass control and the delay
xm_son_b_n son_b son vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the 3u discharge device
xm_son_b_p son_b son vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ drives the 3u discharge device

* Reset enable, reset and a late copy of not pd. In pd the reset switches are open, as while
* reset is low, so their boost capacitors stay charged. The plates fall to VSS within a few ns
* of pd and drag a top node up to 1 V below VCM, which a closed switch, boosted or not, would
* see across its gate. On enable the switches close only about 10 ns later, once the parked
* plates have lifted the top nodes above VCM again.
xm_en_slow_p en_slow_r pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ charges the delay through the resistor
xr_en_slow en_slow_r en_slow vssa rppd w=0.5u l=154u b=0 $ 80 kohm, with 150 fF about 12 ns
xm_en_slow_n en_slow pd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast fall, pd opens the switches at once
xc_en_slow en_slow vssa cap_cmim w=10u l=10u $ about 150 fF
* The late enable cannot fall at once on pd, so pd_b opens the switches, because the logic
* raises reset on the same edge.
xm_ron_p1 ron_b reset vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_ron_p2 ron_b en_slow vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_ron_p3 ron_b pd_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_ron_n1 ron_m1 reset vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ stack of 3
xm_ron_n2 ron_m2 en_slow ron_m1 vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ stack of 3
xm_ron_n3 ron_b pd_b ron_m2 vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ stack of 3
xc_ron_b ron_b vssa cap_cmim w=3u l=3u $ about 14 fF, against the bump from pd_b falling while the stack lets go
xm_ron_inv_n ron ron_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives both pass controls and the delay
xm_ron_inv_p ron ron_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ drives both pass controls and the delay

* Power-down leakers
* In pd a small switch from each node to its reset level takes the top and LSB nodes down to VSS, so
* that they do not float and carry no charge into the next enable. Left floating, a top node
* whose plates were at VSS when pd came would be lifted to VCM + VREF by the parked plates on
* enable. Each leaker is a stack of two. Outside pd the upper gate rests at vcm, which keeps it
* within VDDA of a top node kicked above VDDA by the parked plates, and the lower gate at VSS,
* which keeps the stack off while a top node swings below VCM in a conversion. In pd both gates
* rise over about 50 ns, so that a top node dragged below VSS by the falling plates follows.
xm_leak_up leak_r pd_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ charges the ramp through the resistor in pd
xr_leak leak_r leak_g vssa rppd w=0.5u l=154u b=0 $ 80 kohm
xc_leak leak_g vssa cap_cmim w=20u l=20u $ about 600 fF, 50 ns
xm_leak_rest leak_g pd_b vcm vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ holds the upper gate at vcm outside pd, small because it leaks in pd
xm_leak_pass_n leak_g pd leak_g0 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ the lower gate follows the ramp in pd
xm_leak_pass_p leak_g pd_b leak_g0 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ up to VDDA, so the leakers are strong at ss_cold
xm_leak_off leak_g0 pd_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ holds the lower gate at VSS outside pd
xm_leak_top1 top leak_g leak_tm vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ the top node follows a 20 mV/ns ramp
xm_leak_top2 leak_tm leak_g0 vcm vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ off outside pd
xm_leak_lsb1 lsb leak_g leak_lm vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ about 0.3 fF on the LSB node
xm_leak_lsb2 leak_lm leak_g0 half vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ off outside pd

* Boost grounds, each the inverse of its enable 1 to 2 ns late on both edges. Each bottom
* plate is let go only after its gate has risen and grounded only after its gate has
* fallen, so no gate stands more than VDDA above its bottom plate.
xr_sgnd son sgnd_rc vssa rppd w=0.5u l=38.5u b=0 $ 20 kohm
xc_sgnd sgnd_rc vssa cap_cmim w=8u l=8u $ about 100 fF, 2 ns
xm_sgnd_n sgnd sgnd_rc vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the ground device's gate firmly
xm_sgnd_p sgnd sgnd_rc vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds the ground device's gate firmly
xr_rgnd ron rgnd_rc vssa rppd w=0.5u l=19.2u b=0 $ 10 kohm
xc_rgnd rgnd_rc vssa cap_cmim w=8u l=8u $ about 100 fF, 1 ns, so the parked plates kick the top nodes little
xm_rgnd_n rgnd rgnd_rc vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds both ground devices' gates firmly
xm_rgnd_p rgnd rgnd_rc vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds both ground devices' gates firmly

* input resistor
* The series resistor sets the tracking time constant near 15 ns. It limits the current the plates
* pull through the top node when tracking starts from VREF, so the top node dips only tens of mV
* below vcm and the top reset switch is never stressed beyond VDDA.
xr_in vin vs vssa rppd w=2u l=25u b=0 $ 3.3 kohm, 15 ns on 4.65 pF

* sampler boost
xc_sb st sbot cap_cmim w=26u l=26u $ 1 pF, about 15x the switch gates
xm_sb_bot sbot sgnd vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u $ holds the bottom plate while the gate charges
xm_sb_chg vdda sg st st sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ recharges 1 pF well within hold
xm_sb_in vs sg sbot vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ lifts the bottom plate to vs
xm_sb_pass sg sp st st sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ charges the switch gates in about 1 ns
xm_sb_pup sp son vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ turns the pass device off in hold
xm_sb_pdn sp son sbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ starts the pass device
xm_sb_keep sp sg sbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the pass gate at vs
xc_sb_pass sp vssa cap_cmim w=3u l=3u $ about 14 fF, slows the pass device's turn-on, which dragged the bottom plate 67 mV below VSS
xm_sb_off1 sg vdda sx vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ cascode, keeps the lower device under VDDA, wide to cut in 0.5 ns
xm_sb_off2 sx son_b vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ fast gate discharge
xm_sb_off3 sx pd vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ holds the gate harder while the plates fall in pd

* bottom-plate switches, one 1 um device a unit
xm_s16_0 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch, 1.5 kohm at ss_cold against 15 ns
xm_s16_1 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_2 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_3 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_4 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_5 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_6 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_7 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_8 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_9 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_10 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_11 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_12 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_13 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_14 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s16_15 b16 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_0 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_1 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_2 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_3 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_4 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_5 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_6 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s8_7 b8 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s4_0 b4 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s4_1 b4 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s4_2 b4 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s4_3 b4 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s2_0 b2 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s2_1 b2 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch
xm_s1_0 b1 sg vs vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ unit switch

* switch gate wire
cw_sg sg vssa 20f

* top reset boost
* As reset rises, the discharge lets go of each reset gate before its pass device conducts,
* and ron_b and the pass device's gate, both falling, kick the floating gate below VSS against
* its boost plate at VDDA (60 mV at ss_cold). A capacitor on the gate damps the kick, as the
* trim does on the LSB side. Holding the gate longer instead drained the boost capacitor
* through the pass device.
xc_tb tt tbot cap_cmim w=14u l=14u $ 0.3 pF, about 10x the switch gate
xm_tb_bot tbot rgnd vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ holds the bottom plate near VSS while the gate charges
xm_tb_chg vdda tg tt tt sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ recharge
xm_tb_in vcm tg tbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ lifts the bottom plate to vcm
xm_tb_pass tg tp tt tt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 25 fF of gate
xm_tb_pup tp ron vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pass device off
xm_tb_pdn tp ron tbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ starts the pass device
xm_tb_keep tp tg tbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the pass gate at vcm
xc_tb_damp tg vssa cap_cmim w=3u l=3u $ about 14 fF against the 0.3 pF boost
xc_tb_pass tp vssa cap_cmim w=3u l=3u $ about 14 fF, damps the kick from the pass controls' edges
xm_tb_off1 tg vdda tx vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ cascode
xm_tb_off2 tx ron_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ gate discharge
xm_tb_off3 tx pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the gate harder while the plates fall in pd

* top reset switch, two fingers around one drain
xm_rt top tg vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=0.9p ps=7.2u pd=3.6u $ 1 ns on the top node, about 4 fF on it

* LSB reset boost
* The LSB nodes are reset to half of VREF, not to VCM. They are no comparator inputs, and the
* bridge's constant charge is the same on both sides, so the level moves no code. From VCM the
* N array's step to 111111 at cycle 4 lifted its node near 1.1 V, above VDDA at ss_cold and
* against an off reset gate, for every MSB decision. From VREF/2 both nodes stay within about
* -0.1 V and 1.0 V.
xc_lb lt lbot cap_cmim w=12u l=12u $ 0.22 pF, about 10x the switch gate
xm_lb_bot lbot rgnd vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ holds the bottom plate near VSS while the gate charges
xm_lb_chg vdda lg lt lt sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ recharge
xm_lb_in half lg lbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ lifts the bottom plate to the reset level
xm_lb_pass lg lp lt lt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 15 fF of gate
xm_lb_pup lp ron vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pass device off
xm_lb_pdn lp ron lbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ starts the pass device
xm_lb_keep lp lg lbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the pass gate at the reset level
xc_lb_pass lp vssa cap_cmim w=3u l=3u $ about 14 fF, damps the kick from the pass controls' edges
xm_lb_off1 lg vdda lx vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ cascode
xm_lb_off2 lx ron_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ gate discharge
xm_lb_off3 lx pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the gate harder while the plates fall in pd
* Trim the LSB boost to about 0.91 of its level + VDDA. While the boost was lifted from VCM,
* parking the plates kicked VCM up at the moment reset rose, the gate followed at once and the
* 9.6 pF LSB node lagged behind, so a full boost put up to 6% more than VDDA across this switch.
* The trim also damps the kicks on the gate as reset rises, as at the top reset gate.
xc_lb_trim lg vssa cap_cmim w=3u l=3u $ about 14 fF against the 0.22 pF boost

* LSB reset switch
xm_rl lsb lg half vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ about 2 fF on the LSB node, inside the p budget

.ends sampler
