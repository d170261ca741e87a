* Converter, logic and bridges shared by the converter testbenches.
* The deck supplies the sources clk, rst_n, enable, start, vinp, vinn, vref and vdda.
* Decks ramp the supplies from zero and start the transient with uic. The
* operating point is solved before the co-simulated logic has set its
* outputs, and with every logic input of the blocks at half rail it fails.

* The default charge tolerance (10 aC) held the time step down on the extracted blocks' femtofarad
* nodes, and 0.1 fC moves a 4.7 pF top node by 0.02 uV. The convert testbench's eight codes did not
* move at tt, and it ran in 365 s instead of 577 s.
.option chgtol=1e-13

.include $ROOT/cells/cdac.spice
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac_driver.spice
.include $ROOT/cells/vcm_source.spice
.include $ROOT/cells/adc_core.spice

xadc vinp vinn vref a_reset a_sample a_park a_cmp_clk
+ a_d10 a_d9 a_d8 a_d7 a_d6 a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_pd a_fast cmp vdda 0 adc_core

* logic input stage for the decision
.subckt receiver in out vdd vss
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
cout out vss 5f
.ends receiver
xreceive cmp cmp_logic vdda 0 receiver

* SAR logic through d_cosim
* One threshold and no unknown band. A clock edge that lands on a time step
* inside such a band reaches the logic as 0, X, 1, which Icarus counts as two
* rising edges.
aenter [clk rst_n enable start cmp_logic] [l_clk l_rst_n l_enable l_start l_cmp] logic_in
.model logic_in adc_bridge(in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=10p fall_delay=10p)

alogic [l_clk l_rst_n l_enable l_start l_cmp]
+ [l_reset l_sample l_park l_cmp_clk l_d10 l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_pd l_fast
+ l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0
+ l_r10 l_r9 l_r8 l_r7 l_r6 l_r5 l_r4 l_r3 l_r2 l_r1 l_r0 l_valid] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]

aleave [l_reset l_sample l_park l_cmp_clk l_d10 l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_pd l_fast]
+ [a_reset a_sample a_park a_cmp_clk a_d10 a_d9 a_d8 a_d7 a_d6 a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_pd a_fast] logic_out
.model logic_out dac_bridge(out_low=0 out_high='vdd' t_rise=100p t_fall=100p)

* code, raw decisions and the valid strobe read back as voltages, one volt a bit
aread [l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_r10 l_r9 l_r8 l_r7 l_r6 l_r5 l_r4 l_r3 l_r2 l_r1 l_r0 l_valid]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 valid] read_out
.model read_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bcode code 0 v = 512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
bmsb msb 0 v = 16*v(r10)+8*v(r9)+4*v(r8)+2*v(r7)+v(r6)
blsb lsb 0 v = 32*v(r5)+16*v(r4)+8*v(r3)+4*v(r2)+2*v(r1)+v(r0)
