* Three-state bottom-plate drivers for both sides of the cdac

.subckt dac_driver d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample park pd p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1 n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vref vdda vssa

* bit inputs and their true copies
xm_d10_inv_n d10_b d10 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d10_inv_p d10_b d10 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d10_buf_n d10_t d10_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d10_buf_p d10_t d10_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d9_inv_n d9_b d9 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d9_inv_p d9_b d9 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d9_buf_n d9_t d9_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d9_buf_p d9_t d9_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d8_inv_n d8_b d8 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d8_inv_p d8_b d8 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d8_buf_n d8_t d8_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d8_buf_p d8_t d8_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d7_inv_n d7_b d7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d7_inv_p d7_b d7 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d7_buf_n d7_t d7_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d7_buf_p d7_t d7_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d6_inv_n d6_b d6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d6_inv_p d6_b d6 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d6_buf_n d6_t d6_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d6_buf_p d6_t d6_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d5_inv_n d5_b d5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d5_inv_p d5_b d5 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d5_buf_n d5_t d5_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d5_buf_p d5_t d5_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d4_inv_n d4_b d4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d4_inv_p d4_b d4 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d4_buf_n d4_t d4_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d4_buf_p d4_t d4_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d3_inv_n d3_b d3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d3_inv_p d3_b d3 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d3_buf_n d3_t d3_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d3_buf_p d3_t d3_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d2_inv_n d2_b d2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d2_inv_p d2_b d2 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d2_buf_n d2_t d2_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d2_buf_p d2_t d2_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d1_inv_n d1_b d1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d1_inv_p d1_b d1 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d1_buf_n d1_t d1_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d1_buf_p d1_t d1_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d0_inv_n d0_b d0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d0_inv_p d0_b d0 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_d0_buf_n d0_t d0_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_d0_buf_p d0_t d0_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall

* power-down input
xm_pd_inv_n pd_b pd vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ fans out to 32 gates
xm_pd_inv_p pd_b pd vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ fans out to 32 gates

* The first inverter of sample and park rises slowly through a long pmos into a gate
* capacitor, so a driver turns on about 2 ns after the sampler is told to open,
* and a parked plate is held at vref until sample has turned its driver off.
xm_sample_slow_n sample_slow sample vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ fast fall, drivers off at once
xm_sample_slow_p sample_slow sample vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak pull-up delays the drivers' turn-on
xm_sample_delay_cap vssa sample_slow vssa vssa sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 10 fF of delay load
xm_sample_mid_n sample_t sample_slow vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ restores the edge
xm_sample_mid_p sample_t sample_slow vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ restores the edge
xm_sample_out_n sample_b sample_t vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ fans out to 20 gates
xm_sample_out_p sample_b sample_t vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ fans out to 20 gates
xm_park_slow_n park_slow park vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ fast fall, park applies at once
xm_park_slow_p park_slow park vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak pull-up delays the release
xm_park_delay_cap vssa park_slow vssa vssa sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ about 10 fF of delay load
xm_park_mid_n park_t park_slow vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ restores the edge
xm_park_mid_p park_t park_slow vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ restores the edge
xm_park_out_n park_b park_t vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ fans out to 20 gates
xm_park_out_p park_b park_t vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ fans out to 20 gates

* distribution wires across both halves
c_wire_sample sample_b vssa 15f $ estimate, net spans both halves
c_wire_park park_b vssa 15f $ estimate, net spans both halves
c_wire_pd pd_b vssa 20f $ estimate, net spans both halves

* P side MSB plates, off while sample is high
* The pull-up gates swing to vdda, above their vref source, which keeps them off
* while the sampler drives the plate.

xm_p16_high_n1 p16_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p16_high_n2 p16_want_high d10_b p16_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p16_high_p1 p16_want_high d10_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p16_high_p2 p16_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p16_gp_n1 p16_gp_s1 p16_want_high vssa vssa sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.81p ad=0.81p ps=6u pd=6u $ stack of 3, drives the 16-unit pull-up
xm_p16_gp_n2 p16_gp_s2 sample_b p16_gp_s1 vssa sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.81p ad=0.81p ps=6u pd=6u $ stack of 3, drives the 16-unit pull-up
xm_p16_gp_n3 p16_gp pd_b p16_gp_s2 vssa sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.81p ad=0.81p ps=6u pd=6u $ stack of 3, drives the 16-unit pull-up
xm_p16_gp_p1 p16_gp pd_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-up
xm_p16_gp_p2 p16_gp sample_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-up
xm_p16_gp_p3 p16_gp p16_want_high vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-up
xm_p16_low_n1 p16_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p16_low_n2 p16_low_s2 d10_b p16_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p16_low_n3 p16_not_low sample_b p16_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p16_low_p1 p16_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p16_low_p2 p16_not_low d10_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p16_low_p3 p16_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p16_gn_n1 p16_gn_s1 p16_not_low vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit pull-down
xm_p16_gn_n2 p16_gn pd_b p16_gn_s1 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit pull-down
xm_p16_gn_p1 p16_gn pd_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-down
xm_p16_gn_p2 p16_gn p16_not_low vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-down
xm_p16_pull_up p16 p16_gp vref vref sg13_lv_pmos w=12.8u l=0.13u ng=16 as=3.84p ad=3.84p ps=35.2u pd=35.2u $ 16 fingers, one per unit, tau 2.3 ns at ss_cold with the 50 ohm
xm_p16_pull_down p16 p16_gn vssa vssa sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.44p ad=1.44p ps=19.2u pd=19.2u $ 16 fingers, one per unit

xm_p8_high_n1 p8_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p8_high_n2 p8_want_high d9_b p8_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p8_high_p1 p8_want_high d9_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p8_high_p2 p8_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p8_gp_n1 p8_gp_s1 p8_want_high vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 3, drives the 8-unit pull-up
xm_p8_gp_n2 p8_gp_s2 sample_b p8_gp_s1 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 3, drives the 8-unit pull-up
xm_p8_gp_n3 p8_gp pd_b p8_gp_s2 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 3, drives the 8-unit pull-up
xm_p8_gp_p1 p8_gp pd_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-up
xm_p8_gp_p2 p8_gp sample_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-up
xm_p8_gp_p3 p8_gp p8_want_high vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-up
xm_p8_low_n1 p8_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p8_low_n2 p8_low_s2 d9_b p8_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p8_low_n3 p8_not_low sample_b p8_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p8_low_p1 p8_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p8_low_p2 p8_not_low d9_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p8_low_p3 p8_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p8_gn_n1 p8_gn_s1 p8_not_low vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit pull-down
xm_p8_gn_n2 p8_gn pd_b p8_gn_s1 vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit pull-down
xm_p8_gn_p1 p8_gn pd_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-down
xm_p8_gn_p2 p8_gn p8_not_low vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-down
xm_p8_pull_up p8 p8_gp vref vref sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.92p ad=1.92p ps=17.6u pd=17.6u $ 8 fingers, one per unit
xm_p8_pull_down p8 p8_gn vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.72p ad=0.72p ps=9.6u pd=9.6u $ 8 fingers, one per unit

xm_p4_high_n1 p4_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p4_high_n2 p4_want_high d8_b p4_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p4_high_p1 p4_want_high d8_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p4_high_p2 p4_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p4_gp_n1 p4_gp_s1 p4_want_high vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 4-unit pull-up
xm_p4_gp_n2 p4_gp_s2 sample_b p4_gp_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 4-unit pull-up
xm_p4_gp_n3 p4_gp pd_b p4_gp_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 4-unit pull-up
xm_p4_gp_p1 p4_gp pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-up
xm_p4_gp_p2 p4_gp sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-up
xm_p4_gp_p3 p4_gp p4_want_high vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-up
xm_p4_low_n1 p4_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p4_low_n2 p4_low_s2 d8_b p4_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p4_low_n3 p4_not_low sample_b p4_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p4_low_p1 p4_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p4_low_p2 p4_not_low d8_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p4_low_p3 p4_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p4_gn_n1 p4_gn_s1 p4_not_low vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit pull-down
xm_p4_gn_n2 p4_gn pd_b p4_gn_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit pull-down
xm_p4_gn_p1 p4_gn pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-down
xm_p4_gn_p2 p4_gn p4_not_low vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-down
xm_p4_pull_up p4 p4_gp vref vref sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.96p ad=0.96p ps=8.8u pd=8.8u $ 4 fingers, one per unit
xm_p4_pull_down p4 p4_gn vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.36p ad=0.36p ps=4.8u pd=4.8u $ 4 fingers, one per unit

xm_p2_high_n1 p2_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p2_high_n2 p2_want_high d7_b p2_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p2_high_p1 p2_want_high d7_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p2_high_p2 p2_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p2_gp_n1 p2_gp_s1 p2_want_high vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 2-unit pull-up
xm_p2_gp_n2 p2_gp_s2 sample_b p2_gp_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 2-unit pull-up
xm_p2_gp_n3 p2_gp pd_b p2_gp_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 2-unit pull-up
xm_p2_gp_p1 p2_gp pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-up
xm_p2_gp_p2 p2_gp sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-up
xm_p2_gp_p3 p2_gp p2_want_high vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-up
xm_p2_low_n1 p2_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p2_low_n2 p2_low_s2 d7_b p2_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p2_low_n3 p2_not_low sample_b p2_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p2_low_p1 p2_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p2_low_p2 p2_not_low d7_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p2_low_p3 p2_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p2_gn_n1 p2_gn_s1 p2_not_low vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit pull-down
xm_p2_gn_n2 p2_gn pd_b p2_gn_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit pull-down
xm_p2_gn_p1 p2_gn pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-down
xm_p2_gn_p2 p2_gn p2_not_low vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-down
xm_p2_pull_up p2 p2_gp vref vref sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.48p ad=0.48p ps=4.4u pd=4.4u $ 2 fingers, one per unit
xm_p2_pull_down p2 p2_gn vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.18p ad=0.18p ps=2.4u pd=2.4u $ 2 fingers, one per unit

xm_p1_high_n1 p1_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p1_high_n2 p1_want_high d6_b p1_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_p1_high_p1 p1_want_high d6_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p1_high_p2 p1_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p1_gp_n1 p1_gp_s1 p1_want_high vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 1-unit pull-up
xm_p1_gp_n2 p1_gp_s2 sample_b p1_gp_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 1-unit pull-up
xm_p1_gp_n3 p1_gp pd_b p1_gp_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 1-unit pull-up
xm_p1_gp_p1 p1_gp pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-up
xm_p1_gp_p2 p1_gp sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-up
xm_p1_gp_p3 p1_gp p1_want_high vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-up
xm_p1_low_n1 p1_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p1_low_n2 p1_low_s2 d6_b p1_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p1_low_n3 p1_not_low sample_b p1_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_p1_low_p1 p1_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p1_low_p2 p1_not_low d6_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p1_low_p3 p1_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_p1_gn_n1 p1_gn_s1 p1_not_low vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit pull-down
xm_p1_gn_n2 p1_gn pd_b p1_gn_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit pull-down
xm_p1_gn_p1 p1_gn pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-down
xm_p1_gn_p2 p1_gn p1_not_low vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-down
xm_p1_pull_up p1 p1_gp vref vref sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ 1 fingers, one per unit
xm_p1_pull_down p1 p1_gn vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 1 fingers, one per unit

* P side LSB plates

xm_pl32_g_n1 pl32_g_s1 pd_b vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ stack of 2, drives the 32-unit stage
xm_pl32_g_n2 pl32_g d5_t pl32_g_s1 vssa sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ stack of 2, drives the 32-unit stage
xm_pl32_g_p1 pl32_g d5_t vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ drives the 32-unit stage
xm_pl32_g_p2 pl32_g pd_b vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ drives the 32-unit stage
xm_pl32_pull_up pl32 pl32_g vref vref sg13_lv_pmos w=25.6u l=0.13u ng=32 as=7.68p ad=7.68p ps=70.4u pd=70.4u $ 32 fingers, one per unit
xm_pl32_pull_down pl32 pl32_g vssa vssa sg13_lv_nmos w=9.6u l=0.13u ng=32 as=2.88p ad=2.88p ps=38.4u pd=38.4u $ 32 fingers, one per unit

xm_pl16_g_n1 pl16_g_s1 pd_b vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit stage
xm_pl16_g_n2 pl16_g d4_t pl16_g_s1 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit stage
xm_pl16_g_p1 pl16_g d4_t vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit stage
xm_pl16_g_p2 pl16_g pd_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit stage
xm_pl16_pull_up pl16 pl16_g vref vref sg13_lv_pmos w=12.8u l=0.13u ng=16 as=3.84p ad=3.84p ps=35.2u pd=35.2u $ 16 fingers, one per unit
xm_pl16_pull_down pl16 pl16_g vssa vssa sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.44p ad=1.44p ps=19.2u pd=19.2u $ 16 fingers, one per unit

xm_pl8_g_n1 pl8_g_s1 pd_b vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit stage
xm_pl8_g_n2 pl8_g d3_t pl8_g_s1 vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit stage
xm_pl8_g_p1 pl8_g d3_t vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit stage
xm_pl8_g_p2 pl8_g pd_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit stage
xm_pl8_pull_up pl8 pl8_g vref vref sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.92p ad=1.92p ps=17.6u pd=17.6u $ 8 fingers, one per unit
xm_pl8_pull_down pl8 pl8_g vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.72p ad=0.72p ps=9.6u pd=9.6u $ 8 fingers, one per unit

xm_pl4_g_n1 pl4_g_s1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit stage
xm_pl4_g_n2 pl4_g d2_t pl4_g_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit stage
xm_pl4_g_p1 pl4_g d2_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit stage
xm_pl4_g_p2 pl4_g pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit stage
xm_pl4_pull_up pl4 pl4_g vref vref sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.96p ad=0.96p ps=8.8u pd=8.8u $ 4 fingers, one per unit
xm_pl4_pull_down pl4 pl4_g vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.36p ad=0.36p ps=4.8u pd=4.8u $ 4 fingers, one per unit

xm_pl2_g_n1 pl2_g_s1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit stage
xm_pl2_g_n2 pl2_g d1_t pl2_g_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit stage
xm_pl2_g_p1 pl2_g d1_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit stage
xm_pl2_g_p2 pl2_g pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit stage
xm_pl2_pull_up pl2 pl2_g vref vref sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.48p ad=0.48p ps=4.4u pd=4.4u $ 2 fingers, one per unit
xm_pl2_pull_down pl2 pl2_g vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.18p ad=0.18p ps=2.4u pd=2.4u $ 2 fingers, one per unit

xm_pl1_g_n1 pl1_g_s1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit stage
xm_pl1_g_n2 pl1_g d0_t pl1_g_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit stage
xm_pl1_g_p1 pl1_g d0_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit stage
xm_pl1_g_p2 pl1_g pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit stage
xm_pl1_pull_up pl1 pl1_g vref vref sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ 1 fingers, one per unit
xm_pl1_pull_down pl1 pl1_g vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 1 fingers, one per unit

* N side MSB plates, off while sample is high

xm_n16_high_n1 n16_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n16_high_n2 n16_want_high d10_t n16_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n16_high_p1 n16_want_high d10_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n16_high_p2 n16_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n16_gp_n1 n16_gp_s1 n16_want_high vssa vssa sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.81p ad=0.81p ps=6u pd=6u $ stack of 3, drives the 16-unit pull-up
xm_n16_gp_n2 n16_gp_s2 sample_b n16_gp_s1 vssa sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.81p ad=0.81p ps=6u pd=6u $ stack of 3, drives the 16-unit pull-up
xm_n16_gp_n3 n16_gp pd_b n16_gp_s2 vssa sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.81p ad=0.81p ps=6u pd=6u $ stack of 3, drives the 16-unit pull-up
xm_n16_gp_p1 n16_gp pd_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-up
xm_n16_gp_p2 n16_gp sample_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-up
xm_n16_gp_p3 n16_gp n16_want_high vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-up
xm_n16_low_n1 n16_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n16_low_n2 n16_low_s2 d10_t n16_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n16_low_n3 n16_not_low sample_b n16_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n16_low_p1 n16_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n16_low_p2 n16_not_low d10_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n16_low_p3 n16_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n16_gn_n1 n16_gn_s1 n16_not_low vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit pull-down
xm_n16_gn_n2 n16_gn pd_b n16_gn_s1 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit pull-down
xm_n16_gn_p1 n16_gn pd_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-down
xm_n16_gn_p2 n16_gn n16_not_low vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit pull-down
xm_n16_pull_up n16 n16_gp vref vref sg13_lv_pmos w=12.8u l=0.13u ng=16 as=3.84p ad=3.84p ps=35.2u pd=35.2u $ 16 fingers, one per unit, tau 2.3 ns at ss_cold with the 50 ohm
xm_n16_pull_down n16 n16_gn vssa vssa sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.44p ad=1.44p ps=19.2u pd=19.2u $ 16 fingers, one per unit

xm_n8_high_n1 n8_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n8_high_n2 n8_want_high d9_t n8_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n8_high_p1 n8_want_high d9_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n8_high_p2 n8_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n8_gp_n1 n8_gp_s1 n8_want_high vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 3, drives the 8-unit pull-up
xm_n8_gp_n2 n8_gp_s2 sample_b n8_gp_s1 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 3, drives the 8-unit pull-up
xm_n8_gp_n3 n8_gp pd_b n8_gp_s2 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 3, drives the 8-unit pull-up
xm_n8_gp_p1 n8_gp pd_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-up
xm_n8_gp_p2 n8_gp sample_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-up
xm_n8_gp_p3 n8_gp n8_want_high vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-up
xm_n8_low_n1 n8_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n8_low_n2 n8_low_s2 d9_t n8_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n8_low_n3 n8_not_low sample_b n8_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n8_low_p1 n8_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n8_low_p2 n8_not_low d9_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n8_low_p3 n8_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n8_gn_n1 n8_gn_s1 n8_not_low vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit pull-down
xm_n8_gn_n2 n8_gn pd_b n8_gn_s1 vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit pull-down
xm_n8_gn_p1 n8_gn pd_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-down
xm_n8_gn_p2 n8_gn n8_not_low vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit pull-down
xm_n8_pull_up n8 n8_gp vref vref sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.92p ad=1.92p ps=17.6u pd=17.6u $ 8 fingers, one per unit
xm_n8_pull_down n8 n8_gn vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.72p ad=0.72p ps=9.6u pd=9.6u $ 8 fingers, one per unit

xm_n4_high_n1 n4_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n4_high_n2 n4_want_high d8_t n4_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n4_high_p1 n4_want_high d8_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n4_high_p2 n4_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n4_gp_n1 n4_gp_s1 n4_want_high vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 4-unit pull-up
xm_n4_gp_n2 n4_gp_s2 sample_b n4_gp_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 4-unit pull-up
xm_n4_gp_n3 n4_gp pd_b n4_gp_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 4-unit pull-up
xm_n4_gp_p1 n4_gp pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-up
xm_n4_gp_p2 n4_gp sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-up
xm_n4_gp_p3 n4_gp n4_want_high vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-up
xm_n4_low_n1 n4_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n4_low_n2 n4_low_s2 d8_t n4_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n4_low_n3 n4_not_low sample_b n4_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n4_low_p1 n4_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n4_low_p2 n4_not_low d8_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n4_low_p3 n4_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n4_gn_n1 n4_gn_s1 n4_not_low vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit pull-down
xm_n4_gn_n2 n4_gn pd_b n4_gn_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit pull-down
xm_n4_gn_p1 n4_gn pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-down
xm_n4_gn_p2 n4_gn n4_not_low vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit pull-down
xm_n4_pull_up n4 n4_gp vref vref sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.96p ad=0.96p ps=8.8u pd=8.8u $ 4 fingers, one per unit
xm_n4_pull_down n4 n4_gn vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.36p ad=0.36p ps=4.8u pd=4.8u $ 4 fingers, one per unit

xm_n2_high_n1 n2_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n2_high_n2 n2_want_high d7_t n2_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n2_high_p1 n2_want_high d7_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n2_high_p2 n2_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n2_gp_n1 n2_gp_s1 n2_want_high vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 2-unit pull-up
xm_n2_gp_n2 n2_gp_s2 sample_b n2_gp_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 2-unit pull-up
xm_n2_gp_n3 n2_gp pd_b n2_gp_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 2-unit pull-up
xm_n2_gp_p1 n2_gp pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-up
xm_n2_gp_p2 n2_gp sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-up
xm_n2_gp_p3 n2_gp n2_want_high vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-up
xm_n2_low_n1 n2_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n2_low_n2 n2_low_s2 d7_t n2_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n2_low_n3 n2_not_low sample_b n2_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n2_low_p1 n2_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n2_low_p2 n2_not_low d7_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n2_low_p3 n2_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n2_gn_n1 n2_gn_s1 n2_not_low vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit pull-down
xm_n2_gn_n2 n2_gn pd_b n2_gn_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit pull-down
xm_n2_gn_p1 n2_gn pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-down
xm_n2_gn_p2 n2_gn n2_not_low vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit pull-down
xm_n2_pull_up n2 n2_gp vref vref sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.48p ad=0.48p ps=4.4u pd=4.4u $ 2 fingers, one per unit
xm_n2_pull_down n2 n2_gn vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.18p ad=0.18p ps=2.4u pd=2.4u $ 2 fingers, one per unit

xm_n1_high_n1 n1_high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n1_high_n2 n1_want_high d6_t n1_high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_n1_high_p1 n1_want_high d6_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n1_high_p2 n1_want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n1_gp_n1 n1_gp_s1 n1_want_high vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 1-unit pull-up
xm_n1_gp_n2 n1_gp_s2 sample_b n1_gp_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 1-unit pull-up
xm_n1_gp_n3 n1_gp pd_b n1_gp_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, drives the 1-unit pull-up
xm_n1_gp_p1 n1_gp pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-up
xm_n1_gp_p2 n1_gp sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-up
xm_n1_gp_p3 n1_gp n1_want_high vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-up
xm_n1_low_n1 n1_low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n1_low_n2 n1_low_s2 d6_t n1_low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n1_low_n3 n1_not_low sample_b n1_low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_n1_low_p1 n1_not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n1_low_p2 n1_not_low d6_t vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n1_low_p3 n1_not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_n1_gn_n1 n1_gn_s1 n1_not_low vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit pull-down
xm_n1_gn_n2 n1_gn pd_b n1_gn_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit pull-down
xm_n1_gn_p1 n1_gn pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-down
xm_n1_gn_p2 n1_gn n1_not_low vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit pull-down
xm_n1_pull_up n1 n1_gp vref vref sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ 1 fingers, one per unit
xm_n1_pull_down n1 n1_gn vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 1 fingers, one per unit

* N side LSB plates

xm_nl32_g_n1 nl32_g_s1 pd_b vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ stack of 2, drives the 32-unit stage
xm_nl32_g_n2 nl32_g d5_b nl32_g_s1 vssa sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ stack of 2, drives the 32-unit stage
xm_nl32_g_p1 nl32_g d5_b vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ drives the 32-unit stage
xm_nl32_g_p2 nl32_g pd_b vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ drives the 32-unit stage
xm_nl32_pull_up nl32 nl32_g vref vref sg13_lv_pmos w=25.6u l=0.13u ng=32 as=7.68p ad=7.68p ps=70.4u pd=70.4u $ 32 fingers, one per unit
xm_nl32_pull_down nl32 nl32_g vssa vssa sg13_lv_nmos w=9.6u l=0.13u ng=32 as=2.88p ad=2.88p ps=38.4u pd=38.4u $ 32 fingers, one per unit

xm_nl16_g_n1 nl16_g_s1 pd_b vssa vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit stage
xm_nl16_g_n2 nl16_g d4_b nl16_g_s1 vssa sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u $ stack of 2, drives the 16-unit stage
xm_nl16_g_p1 nl16_g d4_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit stage
xm_nl16_g_p2 nl16_g pd_b vdda vdda sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.405p ad=0.405p ps=3.3u pd=3.3u $ drives the 16-unit stage
xm_nl16_pull_up nl16 nl16_g vref vref sg13_lv_pmos w=12.8u l=0.13u ng=16 as=3.84p ad=3.84p ps=35.2u pd=35.2u $ 16 fingers, one per unit
xm_nl16_pull_down nl16 nl16_g vssa vssa sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.44p ad=1.44p ps=19.2u pd=19.2u $ 16 fingers, one per unit

xm_nl8_g_n1 nl8_g_s1 pd_b vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit stage
xm_nl8_g_n2 nl8_g d3_b nl8_g_s1 vssa sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u $ stack of 2, drives the 8-unit stage
xm_nl8_g_p1 nl8_g d3_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit stage
xm_nl8_g_p2 nl8_g pd_b vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ drives the 8-unit stage
xm_nl8_pull_up nl8 nl8_g vref vref sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.92p ad=1.92p ps=17.6u pd=17.6u $ 8 fingers, one per unit
xm_nl8_pull_down nl8 nl8_g vssa vssa sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.72p ad=0.72p ps=9.6u pd=9.6u $ 8 fingers, one per unit

xm_nl4_g_n1 nl4_g_s1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit stage
xm_nl4_g_n2 nl4_g d2_b nl4_g_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 4-unit stage
xm_nl4_g_p1 nl4_g d2_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit stage
xm_nl4_g_p2 nl4_g pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 4-unit stage
xm_nl4_pull_up nl4 nl4_g vref vref sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.96p ad=0.96p ps=8.8u pd=8.8u $ 4 fingers, one per unit
xm_nl4_pull_down nl4 nl4_g vssa vssa sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.36p ad=0.36p ps=4.8u pd=4.8u $ 4 fingers, one per unit

xm_nl2_g_n1 nl2_g_s1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit stage
xm_nl2_g_n2 nl2_g d1_b nl2_g_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 2-unit stage
xm_nl2_g_p1 nl2_g d1_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit stage
xm_nl2_g_p2 nl2_g pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 2-unit stage
xm_nl2_pull_up nl2 nl2_g vref vref sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.48p ad=0.48p ps=4.4u pd=4.4u $ 2 fingers, one per unit
xm_nl2_pull_down nl2 nl2_g vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.18p ad=0.18p ps=2.4u pd=2.4u $ 2 fingers, one per unit

xm_nl1_g_n1 nl1_g_s1 pd_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit stage
xm_nl1_g_n2 nl1_g d0_b nl1_g_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, drives the 1-unit stage
xm_nl1_g_p1 nl1_g d0_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit stage
xm_nl1_g_p2 nl1_g pd_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ drives the 1-unit stage
xm_nl1_pull_up nl1 nl1_g vref vref sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ 1 fingers, one per unit
xm_nl1_pull_down nl1 nl1_g vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ 1 fingers, one per unit

.ends dac_driver
