* Bootstrapped bottom-plate sampler and VCM reset switches, one side

.subckt sampler vin b16 b8 b4 b2 b1 top lsb vcm sample reset pd vdda vssa

* input buffers
xm_pdi_n pdb pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, leaks in pd
xm_pdi_p pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives two gates only
xm_pdb_n pdt pdb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small, leaks in pd
xm_pdb_p pdt pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives two gates only
xm_smi_n sampleb sample vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NOR input
xm_smi_p sampleb sample vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NOR input
xm_rsi_n resetb reset vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NAND input
xm_rsi_p resetb reset vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives one NAND input

* track enable, sample and not pd
xm_son_p1 son_m sampleb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice the inverter pull-up
xm_son_p2 son pdt son_m vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair, twice the inverter pull-up
xm_son_n1 son sampleb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum useful pull-down
xm_son_n2 son pdt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum useful pull-down
xm_soff_n soff son vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the boost pull-downs
xm_soff_p soff son vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the boost pull-downs

* reset enable, reset or pd
xm_ron_n1 ron_m resetb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair
xm_ron_n2 ron pdb ron_m vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair
xm_ron_p1 ron resetb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_ron_p2 ron pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_roff_n roff ron vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives both reset boosts
xm_roff_p roff ron vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives both reset boosts

* reset boost ground, reset low or pd
* In pd the bottom plates stay grounded while the pass devices are on, so the reset gates settle at
* VDDA rather than vcm + VDDA. The weak pull-down lets each boost lift its gate before its bottom
* plate is let go, because a floating bottom plate is dragged below VSS by the gate charge.
xm_rtr_p1 rtr_m resetb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair
xm_rtr_p2 rtrack pdt rtr_m vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series pair
xm_rtr_n1 rtrack resetb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_rtr_n2 rtrack pdt vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load
xm_rgnd_n rgnd rtrack vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, delays the release by about 2 ns
xm_rgnd_p rgnd rtrack vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ fast grounding

* sampler boost ground, sample low
* Both edges are slow here. The plate is released after the gate has risen and grounded after the
* gate has fallen, so the input device never sees the full boost across its gate.
xm_sgnd_n sgnd son vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, delays the release by about 2 ns
xm_sgnd_p sgnd son vdda vdda sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ slow too, the gate must fall before the plate

* input resistor
* The series resistor sets the tracking time constant near 15 ns. It limits the current the plates
* pull through the top node when tracking starts from VREF, so the top node dips only tens of mV
* below vcm and the top reset switch is never stressed beyond VDDA.
xr_in vin vs vssa rppd w=2u l=25u b=0 $ 3.3 kohm, 15 ns on 4.65 pF

* sampler boost
xc_sb st sbot cap_cmim w=26u l=26u $ 1 pF, about 15x the switch gates
xm_sb_bot sbot sgnd vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds the bottom plate while the gate charges
xm_sb_chg vdda sg st st sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ recharges 1 pF well within hold
xm_sb_in vs sg sbot vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ lifts the bottom plate to vs
xm_sb_pass sg sp st st sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ charges the switch gates in about 1 ns
xm_sb_pup sp son vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ turns the pass device off in hold
xm_sb_pdn sp son sbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ starts the pass device
xm_sb_keep sp sg sbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the pass gate at vs
xm_sb_off1 sg vdda sx vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ cascode, keeps the lower device under VDDA, wide to cut in 0.5 ns
xm_sb_off2 sx soff vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ fast gate discharge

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
xc_tb tt tbot cap_cmim w=14u l=14u $ 0.3 pF, about 10x the switch gate
xm_tb_bot tbot rgnd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the bottom plate while the gate charges
xm_tb_chg vdda tg tt tt sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ recharge
xm_tb_in vcm tg tbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ lifts the bottom plate to vcm
xm_tb_pass tg tp tt tt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 25 fF of gate
xm_tb_pup tp ron vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pass device off
xm_tb_pdn tp ron tbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ starts the pass device
xm_tb_keep tp tg tbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the pass gate at vcm
xm_tb_off1 tg vdda tx vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ cascode
xm_tb_off2 tx roff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ gate discharge

* top reset switch, two fingers around one drain
xm_rt top tg vcm vssa sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=0.9p ps=7.2u pd=3.6u $ 1 ns on the top node, about 4 fF on it

* LSB reset boost
xc_lb lt lbot cap_cmim w=12u l=12u $ 0.22 pF, about 10x the switch gate
xm_lb_bot lbot rgnd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the bottom plate while the gate charges
xm_lb_chg vdda lg lt lt sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ recharge
xm_lb_in vcm lg lbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ lifts the bottom plate to vcm
xm_lb_pass lg lp lt lt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 15 fF of gate
xm_lb_pup lp ron vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pass device off
xm_lb_pdn lp ron lbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ starts the pass device
xm_lb_keep lp lg lbot vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds the pass gate at vcm
xm_lb_off1 lg vdda lx vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ cascode
xm_lb_off2 lx roff vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ gate discharge
* Trim the LSB boost to about 0.91 of VCM + VDDA. Parking the plates kicks VCM up at the
* moment reset rises, the gate follows VCM at once and the 9.6 pF LSB node lags behind, so a
* full boost put up to 6% more than VDDA across this switch.
xc_lb_trim lg vssa cap_cmim w=3u l=3u $ about 14 fF against the 0.22 pF boost

* LSB reset switch
xm_rl lsb lg vcm vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ about 2 fF on the LSB node, inside the p budget

.ends sampler
