* Three-state bottom-plate drivers for both sides of the cdac

* bit input, inverted and true copies
.subckt dac_input d d_b d_t vdda vssa
xm_inv_n d_b d vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_inv_p d_b d vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
xm_buf_n d_t d_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, logic only
xm_buf_p d_t d_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ about equal rise and fall
.ends dac_input

* MSB plate, three states
* The plate goes to vref while set_b or park_b is low, floats while sample_b is low, and
* goes to vssa otherwise or in power-down. The pull-up gate swings to vdda, above its
* vref source, which keeps it off while the sampler drives the plate. Sizes scale with
* units (fingers of the output pair) and drive (predrive strength).
.subckt dac_msb_bit set_b park_b sample_b pd_b plate vref vdda vssa units=1 drive=1

* want_high = set or park
xm_high_n1 high_s1 park_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_high_n2 want_high set_b high_s1 vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ stack of 2, small, logic only
xm_high_p1 want_high set_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_high_p2 want_high park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only

* pull-up gate, low for want_high while not sampling and not in power-down
xm_gp_n1 gp_s1 want_high vssa vssa sg13_lv_nmos w={0.9u*drive} l=0.13u ng=1 as={0.27p*drive} ad={0.27p*drive} ps={1.8u*drive+0.6u} pd={1.8u*drive+0.6u} $ stack of 3
xm_gp_n2 gp_s2 sample_b gp_s1 vssa sg13_lv_nmos w={0.9u*drive} l=0.13u ng=1 as={0.27p*drive} ad={0.27p*drive} ps={1.8u*drive+0.6u} pd={1.8u*drive+0.6u} $ stack of 3
xm_gp_n3 gp pd_b gp_s2 vssa sg13_lv_nmos w={0.9u*drive} l=0.13u ng=1 as={0.27p*drive} ad={0.27p*drive} ps={1.8u*drive+0.6u} pd={1.8u*drive+0.6u} $ stack of 3
xm_gp_p1 gp pd_b vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}
xm_gp_p2 gp sample_b vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}
xm_gp_p3 gp want_high vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}

* not_low = set, park or sample
xm_low_n1 low_s1 park_b vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_low_n2 low_s2 set_b low_s1 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_low_n3 not_low sample_b low_s2 vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ stack of 3, small, logic only
xm_low_p1 not_low sample_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_low_p2 not_low set_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only
xm_low_p3 not_low park_b vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u $ small, logic only

* pull-down gate, high unless not_low, and high in power-down
xm_gn_n1 gn_s1 not_low vssa vssa sg13_lv_nmos w={0.6u*drive} l=0.13u ng=1 as={0.18p*drive} ad={0.18p*drive} ps={1.2u*drive+0.6u} pd={1.2u*drive+0.6u} $ stack of 2
xm_gn_n2 gn pd_b gn_s1 vssa sg13_lv_nmos w={0.6u*drive} l=0.13u ng=1 as={0.18p*drive} ad={0.18p*drive} ps={1.2u*drive+0.6u} pd={1.2u*drive+0.6u} $ stack of 2
xm_gn_p1 gn pd_b vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}
xm_gn_p2 gn not_low vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}

* output pair, one finger a unit
xm_pull_up plate gp vref vref sg13_lv_pmos w={0.8u*units} l=0.13u ng={units} as={0.24p*units} ad={0.24p*units} ps={2.2u*units} pd={2.2u*units} $ tau 2.3 ns at ss_cold for 16 units with the 50 ohm
xm_pull_down plate gn vssa vssa sg13_lv_nmos w={0.3u*units} l=0.13u ng={units} as={0.09p*units} ad={0.09p*units} ps={1.2u*units} pd={1.2u*units}
.ends dac_msb_bit

* LSB plate, two states
* The plate goes to vref while set is high and to vssa otherwise or in power-down.
.subckt dac_lsb_bit set pd_b plate vref vdda vssa units=1 drive=1
xm_g_n1 g_s1 pd_b vssa vssa sg13_lv_nmos w={0.6u*drive} l=0.13u ng=1 as={0.18p*drive} ad={0.18p*drive} ps={1.2u*drive+0.6u} pd={1.2u*drive+0.6u} $ stack of 2
xm_g_n2 g set g_s1 vssa sg13_lv_nmos w={0.6u*drive} l=0.13u ng=1 as={0.18p*drive} ad={0.18p*drive} ps={1.2u*drive+0.6u} pd={1.2u*drive+0.6u} $ stack of 2
xm_g_p1 g set vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}
xm_g_p2 g pd_b vdda vdda sg13_lv_pmos w={0.45u*drive} l=0.13u ng=1 as={0.135p*drive} ad={0.135p*drive} ps={0.9u*drive+0.6u} pd={0.9u*drive+0.6u}
xm_pull_up plate g vref vref sg13_lv_pmos w={0.8u*units} l=0.13u ng={units} as={0.24p*units} ad={0.24p*units} ps={2.2u*units} pd={2.2u*units} $ one finger a unit
xm_pull_down plate g vssa vssa sg13_lv_nmos w={0.3u*units} l=0.13u ng={units} as={0.09p*units} ad={0.09p*units} ps={1.2u*units} pd={1.2u*units}
.ends dac_lsb_bit

.subckt dac_driver d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample park pd p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1 n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vref vdda vssa

* bit inputs
xin10 d10 d10_b d10_t vdda vssa dac_input
xin9 d9 d9_b d9_t vdda vssa dac_input
xin8 d8 d8_b d8_t vdda vssa dac_input
xin7 d7 d7_b d7_t vdda vssa dac_input
xin6 d6 d6_b d6_t vdda vssa dac_input
xin5 d5 d5_b d5_t vdda vssa dac_input
xin4 d4 d4_b d4_t vdda vssa dac_input
xin3 d3 d3_b d3_t vdda vssa dac_input
xin2 d2 d2_b d2_t vdda vssa dac_input
xin1 d1 d1_b d1_t vdda vssa dac_input
xin0 d0 d0_b d0_t vdda vssa dac_input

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

* P side, plate high for a set bit
xp16 d10_b park_b sample_b pd_b p16 vref vdda vssa dac_msb_bit units=16 drive=3
xp8 d9_b park_b sample_b pd_b p8 vref vdda vssa dac_msb_bit units=8 drive=2
xp4 d8_b park_b sample_b pd_b p4 vref vdda vssa dac_msb_bit units=4 drive=1
xp2 d7_b park_b sample_b pd_b p2 vref vdda vssa dac_msb_bit units=2 drive=1
xp1 d6_b park_b sample_b pd_b p1 vref vdda vssa dac_msb_bit units=1 drive=1
xpl32 d5_t pd_b pl32 vref vdda vssa dac_lsb_bit units=32 drive=4
xpl16 d4_t pd_b pl16 vref vdda vssa dac_lsb_bit units=16 drive=3
xpl8 d3_t pd_b pl8 vref vdda vssa dac_lsb_bit units=8 drive=2
xpl4 d2_t pd_b pl4 vref vdda vssa dac_lsb_bit units=4 drive=1
xpl2 d1_t pd_b pl2 vref vdda vssa dac_lsb_bit units=2 drive=1
xpl1 d0_t pd_b pl1 vref vdda vssa dac_lsb_bit units=1 drive=1

* N side, the complement
xn16 d10_t park_b sample_b pd_b n16 vref vdda vssa dac_msb_bit units=16 drive=3
xn8 d9_t park_b sample_b pd_b n8 vref vdda vssa dac_msb_bit units=8 drive=2
xn4 d8_t park_b sample_b pd_b n4 vref vdda vssa dac_msb_bit units=4 drive=1
xn2 d7_t park_b sample_b pd_b n2 vref vdda vssa dac_msb_bit units=2 drive=1
xn1 d6_t park_b sample_b pd_b n1 vref vdda vssa dac_msb_bit units=1 drive=1
xnl32 d5_b pd_b nl32 vref vdda vssa dac_lsb_bit units=32 drive=4
xnl16 d4_b pd_b nl16 vref vdda vssa dac_lsb_bit units=16 drive=3
xnl8 d3_b pd_b nl8 vref vdda vssa dac_lsb_bit units=8 drive=2
xnl4 d2_b pd_b nl4 vref vdda vssa dac_lsb_bit units=4 drive=1
xnl2 d1_b pd_b nl2 vref vdda vssa dac_lsb_bit units=2 drive=1
xnl1 d0_b pd_b nl1 vref vdda vssa dac_lsb_bit units=1 drive=1

.ends dac_driver
