* StrongARM comparator with an SR output latch

.subckt comparator inp inn clk out vdda vssa

* clock buffer
xm_clock_b_n clock_b clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, only drives the second stage
xm_clock_b_p clock_b clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ twice the NMOS for equal edges
xm_clock_n clock clock_b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives tail and precharge gates, about 10 fF
xm_clock_p clock clock_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ fast rising edge starts the evaluation

* tail and input pair
xm_tail tail clock vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ keeps the tail near vssa so the pair has headroom at VCM - 10 mV
xm_input_p drain_p inp tail vssa sg13_lv_nmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long channel for offset, 1/f noise and a lower threshold
xm_input_n drain_n inn tail vssa sg13_lv_nmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matches xm_input_p
xm_input_dummy_left tail vssa tail vssa sg13_lv_nmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ end finger of the drawn pair, shorted
xm_input_dummy_right tail vssa tail vssa sg13_lv_nmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ end finger of the drawn pair, shorted

* integration capacitors
* We load the pair's drains on purpose. The longer integration raises the gain ahead of the latch and so lowers the input-referred noise, for about three times the energy of a bare latch.
* ff_hot integrates for the shortest time and sets the size.
xc_drain_p drain_p vssa cap_cmim w=7u l=7u $ about 75 fF, matched MIM for low offset (38 fF left 0.44 mV of noise at ff_hot)
xc_drain_n drain_n vssa cap_cmim w=7u l=7u $ matches xc_drain_p

* regenerative latch
xm_latch_p_n latch_p latch_n drain_p vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small to keep the latch nodes light
xm_latch_n_n latch_n latch_p drain_n vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches xm_latch_p_n
xm_latch_p_p latch_p latch_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ restores the winning node to vdda
xm_latch_n_p latch_n latch_p vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches xm_latch_p_p

* precharge while clock is low
xm_reset_latch_p latch_p clock vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ settles in well under the 31 ns low phase
xm_reset_latch_n latch_n clock vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ matches xm_reset_latch_p
xm_reset_drain_p drain_p clock vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears the previous decision from the pair's drains
xm_reset_drain_n drain_n clock vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ matches xm_reset_drain_p

* latch node buffers
* Inverters sit between the latch nodes and the SR latch because a NAND latch loaded the latch nodes by its own state and made every small decision repeat the last one.
* Their thresholds sit low so that the common-mode dip of a slow decision trips neither.
xm_set_inv_n set latch_p vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ strong pull-down lowers the threshold
xm_set_inv_p set latch_p vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak pull-up lowers the threshold
xm_reset_inv_n reset latch_n vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ matches xm_set_inv_n
xm_reset_inv_p reset latch_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ matches xm_set_inv_p

* SR latch of NOR gates, set when inp wins
xm_q_n1 q reset vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ parallel pull-down, minimum
xm_q_n2 q q_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ parallel pull-down, minimum
xm_q_p1 q_stack reset vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ series pull-up, wide for the stack
xm_q_p2 q q_b q_stack vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ series pull-up, wide for the stack
xm_q_b_n1 q_b set vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ mirror of the q gate
xm_q_b_n2 q_b q vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ mirror of the q gate
xm_q_b_p1 q_b_stack set vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ mirror of the q gate
xm_q_b_p2 q_b q q_b_stack vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ mirror of the q gate

* output driver from q_b, so that q and q_b see equal loads
xm_out_n out q_b vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ drives one logic input and wiring, about 15 fF
xm_out_p out q_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u $ twice the NMOS for equal edges
xm_dummy_n vssa q vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ gate load on q equal to xm_out_n
xm_dummy_p vdda q vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u $ gate load on q equal to xm_out_p

.ends comparator
