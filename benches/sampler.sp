sampler bench: tracking, top and LSB reset, boost, stress and power-down leakage

.include $ROOT/cells/sampler.spice
.include $ROOT/cells/dac_driver.spice
.include $ROOT/cells/vcm_source.spice

* Both samplers with their arrays, the plate drivers and the VCM source, sequenced by the
* logic through d_cosim. The comparator is left out and its decisions come from the bench,
* each equal to the one a full-scale input gives, so every conversion ends with all plates of
* one side at VREF and the other side's at VSS.
.csparam supply={vdd}

* supplies, the samplers' own apart
vsupply vdda 0 pwl(0 0 20n {vdd})
vlogic vddd 0 pwl(0 0 20n {vdd})
vground vssa 0 0
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 50
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* Conversions begin at the clock edges of 250.5 ns (W, just after enable) and 1250.5 ns (R, in a
* run), then the macro idles for 5 us, and conversion I begins at 7250.5 ns. Enable falls 10 ns
* after the last DAC update of I, rises again at 8500 ns for conversion P at 8625.5 ns, falls
* in cycle 8 of P, and rises at 9400 ns to fall again from idle at 9800 ns.
venable enable 0 pwl(0 0 100n 0 100.1n {vdd} 8229.25n {vdd} 8229.35n 0 8500n 0 8500.1n {vdd}
+ 9169.25n {vdd} 9169.35n 0 9400n 0 9400.1n {vdd} 9800n {vdd} 9800.1n 0)
vstart start 0 pwl(0 0 220n 0 220.1n {vdd} 1280n {vdd} 1280.1n 0 7220n 0 7220.1n {vdd} 7280n {vdd} 7280.1n 0
+ 8590n 0 8590.1n {vdd} 8650n {vdd} 8650.1n 0)

* inputs at -1 V, then +1 V for R, then -1 V again, moved while the samplers are open
vinp_source vinp_ideal 0 pwl(0 0 850n 0 850.1n 1 2800n 1 2800.1n 0)
vinn_source vinn_ideal 0 pwl(0 1 850n 1 850.1n 0 2800n 0 2800.1n 1)
rinp vinp_ideal vinp 50
rinn vinn_ideal vinn 50
vdecision decision_source 0 pwl(0 {vdd} 1270n {vdd} 1270.1n 0 2800n 0 2800.1n {vdd})
rdecision decision_source cmp 1k

* SAR logic, bridged as in the converter testbenches
aenter [clk rst_n enable start cmp] [l_clk l_rst_n l_enable l_start l_cmp] logic_in
.model logic_in adc_bridge(in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=10p fall_delay=10p)
alogic [l_clk l_rst_n l_enable l_start l_cmp]
+ [l_reset l_sample l_park l_cmp_clk l_d10 l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_pd l_fast
+ l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0
+ l_r10 l_r9 l_r8 l_r7 l_r6 l_r5 l_r4 l_r3 l_r2 l_r1 l_r0 l_valid] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]
aleave [l_reset l_sample l_park l_cmp_clk l_d10 l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_pd l_fast]
+ [reset sample park cmp_clk d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pd vcm_fast] logic_out
.model logic_out dac_bridge(out_low=0 out_high='vdd' t_rise=100p t_fall=100p)

* samplers under test
xsamplep vinp p16 p8 p4 p2 p1 topp lsbp vcm half sample reset pd vdda vssa sampler
xsamplen vinn n16 n8 n4 n2 n1 topn lsbn vcm half sample reset pd vdda vssa sampler

* plate drivers and VCM source
xdrive d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample park pd p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1
+ n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vref vddd vssa dac_driver
xvcm vref vcm half pd vcm_fast vddd vssa vcm_source
cwirevcm vcm vssa 80f
cwirehalf half vssa 60f

* arrays, one unit is 10u x 10u
xc_p16 topp p16 cap_cmim w=10u l=160u
xc_p8 topp p8 cap_cmim w=10u l=80u
xc_p4 topp p4 cap_cmim w=10u l=40u
xc_p2 topp p2 cap_cmim w=10u l=20u
xc_p1 topp p1 cap_cmim w=10u l=10u
xc_pb lsbp topp cap_cmim w=10u l=10u
xc_pl32 lsbp pl32 cap_cmim w=10u l=320u
xc_pl16 lsbp pl16 cap_cmim w=10u l=160u
xc_pl8 lsbp pl8 cap_cmim w=10u l=80u
xc_pl4 lsbp pl4 cap_cmim w=10u l=40u
xc_pl2 lsbp pl2 cap_cmim w=10u l=20u
xc_pl1 lsbp pl1 cap_cmim w=10u l=10u
xc_n16 topn n16 cap_cmim w=10u l=160u
xc_n8 topn n8 cap_cmim w=10u l=80u
xc_n4 topn n4 cap_cmim w=10u l=40u
xc_n2 topn n2 cap_cmim w=10u l=20u
xc_n1 topn n1 cap_cmim w=10u l=10u
xc_nb lsbn topn cap_cmim w=10u l=10u
xc_nl32 lsbn nl32 cap_cmim w=10u l=320u
xc_nl16 lsbn nl16 cap_cmim w=10u l=160u
xc_nl8 lsbn nl8 cap_cmim w=10u l=80u
xc_nl4 lsbn nl4 cap_cmim w=10u l=40u
xc_nl2 lsbn nl2 cap_cmim w=10u l=20u
xc_nl1 lsbn nl1 cap_cmim w=10u l=10u

* wires and the comparator's inputs
ctopp topp vssa 110f
ctopn topn vssa 110f
clsbp lsbp vssa 40f
clsbn lsbn vssa 40f

.control
set num_threads=1
* A 1 ns step limit, because at 0.1 ns ngspice stopped on a clock edge in the idle with
* "timestep too small".
tran 0.1n 10800n 0 1n uic

* settling and boost just before the sampling instants, the cycle-3 falling edges
let top_diff_p = v(topp) - v(vcm)
let top_diff_n = v(topn) - v(vcm)
let lsb_diff_p = v(lsbp) - v(half)
let lsb_diff_n = v(lsbn) - v(half)
let plate_diff = abs(v(p16) - v(vinp))
let plate_diff = (plate_diff + abs(v(p8) - v(vinp)) + abs(plate_diff - abs(v(p8) - v(vinp))))/2
let plate_diff = (plate_diff + abs(v(p4) - v(vinp)) + abs(plate_diff - abs(v(p4) - v(vinp))))/2
let plate_diff = (plate_diff + abs(v(p2) - v(vinp)) + abs(plate_diff - abs(v(p2) - v(vinp))))/2
let plate_diff = (plate_diff + abs(v(p1) - v(vinp)) + abs(plate_diff - abs(v(p1) - v(vinp))))/2
let plate_diff = (plate_diff + abs(v(n16) - v(vinn)) + abs(plate_diff - abs(v(n16) - v(vinn))))/2
let plate_diff = (plate_diff + abs(v(n8) - v(vinn)) + abs(plate_diff - abs(v(n8) - v(vinn))))/2
let plate_diff = (plate_diff + abs(v(n4) - v(vinn)) + abs(plate_diff - abs(v(n4) - v(vinn))))/2
let plate_diff = (plate_diff + abs(v(n2) - v(vinn)) + abs(plate_diff - abs(v(n2) - v(vinn))))/2
let plate_diff = (plate_diff + abs(v(n1) - v(vinn)) + abs(plate_diff - abs(v(n1) - v(vinn))))/2
let boost_top = v(xsamplep.tg) - v(vcm)
let boost_lsb = v(xsamplep.lg) - v(half)
meas tran top_p_wake find top_diff_p at=468.75n
meas tran top_n_wake find top_diff_n at=468.75n
meas tran lsb_p_wake find lsb_diff_p at=468.75n
meas tran lsb_n_wake find lsb_diff_n at=468.75n
meas tran plate_wake find plate_diff at=468.75n
meas tran boost_top_wake find boost_top at=468.75n
meas tran boost_lsb_wake find boost_lsb at=468.75n
meas tran top_p_run find top_diff_p at=1468.75n
meas tran top_n_run find top_diff_n at=1468.75n
meas tran lsb_p_run find lsb_diff_p at=1468.75n
meas tran lsb_n_run find lsb_diff_n at=1468.75n
meas tran plate_run find plate_diff at=1468.75n
meas tran boost_top_run find boost_top at=1468.75n
meas tran boost_lsb_run find boost_lsb at=1468.75n
meas tran top_p_idle find top_diff_p at=7468.75n
meas tran top_n_idle find top_diff_n at=7468.75n
meas tran lsb_p_idle find lsb_diff_p at=7468.75n
meas tran lsb_n_idle find lsb_diff_n at=7468.75n
meas tran plate_idle find plate_diff at=7468.75n
meas tran boost_top_idle find boost_top at=7468.75n
meas tran boost_lsb_idle find boost_lsb at=7468.75n
meas tran top_p_enable find top_diff_p at=8843.75n
meas tran top_n_enable find top_diff_n at=8843.75n
meas tran lsb_p_enable find lsb_diff_p at=8843.75n
meas tran lsb_n_enable find lsb_diff_n at=8843.75n
meas tran plate_enable find plate_diff at=8843.75n
meas tran boost_top_enable find boost_top at=8843.75n
meas tran boost_lsb_enable find boost_lsb at=8843.75n
meas tran boost_top_idle_end find boost_top at=7249n
meas tran boost_lsb_idle_end find boost_lsb at=7249n
meas tran ipd avg vsupply#branch from=10300n to=10800n

* worst of the four instants and both sides
let top_error = 0
let lsb_error = 0
let plate_error = 0
let top_error = (top_error + abs(top_p_wake) + abs(top_error - abs(top_p_wake)))/2
let lsb_error = (lsb_error + abs(lsb_p_wake) + abs(lsb_error - abs(lsb_p_wake)))/2
let top_error = (top_error + abs(top_n_wake) + abs(top_error - abs(top_n_wake)))/2
let lsb_error = (lsb_error + abs(lsb_n_wake) + abs(lsb_error - abs(lsb_n_wake)))/2
let plate_error = (plate_error + plate_wake + abs(plate_error - plate_wake))/2
let top_error = (top_error + abs(top_p_run) + abs(top_error - abs(top_p_run)))/2
let lsb_error = (lsb_error + abs(lsb_p_run) + abs(lsb_error - abs(lsb_p_run)))/2
let top_error = (top_error + abs(top_n_run) + abs(top_error - abs(top_n_run)))/2
let lsb_error = (lsb_error + abs(lsb_n_run) + abs(lsb_error - abs(lsb_n_run)))/2
let plate_error = (plate_error + plate_run + abs(plate_error - plate_run))/2
let top_error = (top_error + abs(top_p_idle) + abs(top_error - abs(top_p_idle)))/2
let lsb_error = (lsb_error + abs(lsb_p_idle) + abs(lsb_error - abs(lsb_p_idle)))/2
let top_error = (top_error + abs(top_n_idle) + abs(top_error - abs(top_n_idle)))/2
let lsb_error = (lsb_error + abs(lsb_n_idle) + abs(lsb_error - abs(lsb_n_idle)))/2
let plate_error = (plate_error + plate_idle + abs(plate_error - plate_idle))/2
let top_error = (top_error + abs(top_p_enable) + abs(top_error - abs(top_p_enable)))/2
let lsb_error = (lsb_error + abs(lsb_p_enable) + abs(lsb_error - abs(lsb_p_enable)))/2
let top_error = (top_error + abs(top_n_enable) + abs(top_error - abs(top_n_enable)))/2
let lsb_error = (lsb_error + abs(lsb_n_enable) + abs(lsb_error - abs(lsb_n_enable)))/2
let plate_error = (plate_error + plate_enable + abs(plate_error - plate_enable))/2
let top_error_mv = 1e3*top_error
let lsb_error_mv = 1e3*lsb_error
let plate_error_mv = 1e3*plate_error
let pd_current_ua = -1e6*ipd/2
echo "top_error_mv = $&top_error_mv"
echo "lsb_error_mv = $&lsb_error_mv"
echo "plate_error_mv = $&plate_error_mv"
echo "pd_current_ua = $&pd_current_ua"

* reset gates' boost above their levels (VCM, half) on side P, and its lowest share of the boost in a run
echo "boost_top_wake_v = $&boost_top_wake"
echo "boost_top_run_v = $&boost_top_run"
echo "boost_top_idle_v = $&boost_top_idle"
echo "boost_top_enable_v = $&boost_top_enable"
echo "boost_top_idle_end_v = $&boost_top_idle_end"
echo "boost_lsb_wake_v = $&boost_lsb_wake"
echo "boost_lsb_run_v = $&boost_lsb_run"
echo "boost_lsb_idle_v = $&boost_lsb_idle"
echo "boost_lsb_enable_v = $&boost_lsb_enable"
echo "boost_lsb_idle_end_v = $&boost_lsb_idle_end"
let boost_share = boost_top_wake/boost_top_run
let boost_share = (boost_share + boost_top_idle/boost_top_run - abs(boost_share - boost_top_idle/boost_top_run))/2
let boost_share = (boost_share + boost_top_enable/boost_top_run - abs(boost_share - boost_top_enable/boost_top_run))/2
let boost_share = (boost_share + boost_top_idle_end/boost_top_run - abs(boost_share - boost_top_idle_end/boost_top_run))/2
let boost_share = (boost_share + boost_lsb_wake/boost_lsb_run - abs(boost_share - boost_lsb_wake/boost_lsb_run))/2
let boost_share = (boost_share + boost_lsb_idle/boost_lsb_run - abs(boost_share - boost_lsb_idle/boost_lsb_run))/2
let boost_share = (boost_share + boost_lsb_enable/boost_lsb_run - abs(boost_share - boost_lsb_enable/boost_lsb_run))/2
let boost_share = (boost_share + boost_lsb_idle_end/boost_lsb_run - abs(boost_share - boost_lsb_idle_end/boost_lsb_run))/2
echo "boost_share = $&boost_share"

* Largest voltage between the gate and the drain or source of any transistor of either
* sampler, off devices included, and apart from it the largest drain-to-source voltage,
* from the end of the power-up ramp. The pairs follow cells/sampler.spice.
* stress pairs, written by python3 measure/stress.py
let stress = 0*v(vdda)
let vds = 0*v(vdda)
let stress = (stress + abs(v(pd)-v(xsamplep.pd_b)) + abs(stress - abs(v(pd)-v(xsamplep.pd_b))))/2
let stress = (stress + abs(v(pd)-v(vssa)) + abs(stress - abs(v(pd)-v(vssa))))/2
let stress = (stress + abs(v(pd)-v(vdda)) + abs(stress - abs(v(pd)-v(vdda))))/2
let stress = (stress + abs(v(sample)-v(xsamplep.sample_b)) + abs(stress - abs(v(sample)-v(xsamplep.sample_b))))/2
let stress = (stress + abs(v(sample)-v(vssa)) + abs(stress - abs(v(sample)-v(vssa))))/2
let stress = (stress + abs(v(sample)-v(vdda)) + abs(stress - abs(v(sample)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.sample_b)-v(xsamplep.sample_slow_r)) + abs(stress - abs(v(xsamplep.sample_b)-v(xsamplep.sample_slow_r))))/2
let stress = (stress + abs(v(xsamplep.sample_b)-v(vdda)) + abs(stress - abs(v(xsamplep.sample_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.sample_b)-v(xsamplep.sample_slow)) + abs(stress - abs(v(xsamplep.sample_b)-v(xsamplep.sample_slow))))/2
let stress = (stress + abs(v(xsamplep.sample_b)-v(vssa)) + abs(stress - abs(v(xsamplep.sample_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.sample_slow)-v(xsamplep.track_b)) + abs(stress - abs(v(xsamplep.sample_slow)-v(xsamplep.track_b))))/2
let stress = (stress + abs(v(xsamplep.sample_slow)-v(vdda)) + abs(stress - abs(v(xsamplep.sample_slow)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.track_b)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.track_b))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(vdda)) + abs(stress - abs(v(xsamplep.pd_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.sample_slow)-v(xsamplep.track_m)) + abs(stress - abs(v(xsamplep.sample_slow)-v(xsamplep.track_m))))/2
let stress = (stress + abs(v(xsamplep.sample_slow)-v(vssa)) + abs(stress - abs(v(xsamplep.sample_slow)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.track_m)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.track_m))))/2
let stress = (stress + abs(v(xsamplep.track_b)-v(xsamplep.son)) + abs(stress - abs(v(xsamplep.track_b)-v(xsamplep.son))))/2
let stress = (stress + abs(v(xsamplep.track_b)-v(vssa)) + abs(stress - abs(v(xsamplep.track_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.track_b)-v(vdda)) + abs(stress - abs(v(xsamplep.track_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.son)-v(xsamplep.son_b)) + abs(stress - abs(v(xsamplep.son)-v(xsamplep.son_b))))/2
let stress = (stress + abs(v(xsamplep.son)-v(vssa)) + abs(stress - abs(v(xsamplep.son)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.son)-v(vdda)) + abs(stress - abs(v(xsamplep.son)-v(vdda))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.en_slow_r)) + abs(stress - abs(v(pd)-v(xsamplep.en_slow_r))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.en_slow)) + abs(stress - abs(v(pd)-v(xsamplep.en_slow))))/2
let stress = (stress + abs(v(reset)-v(xsamplep.ron_b)) + abs(stress - abs(v(reset)-v(xsamplep.ron_b))))/2
let stress = (stress + abs(v(reset)-v(vdda)) + abs(stress - abs(v(reset)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.en_slow)-v(xsamplep.ron_b)) + abs(stress - abs(v(xsamplep.en_slow)-v(xsamplep.ron_b))))/2
let stress = (stress + abs(v(xsamplep.en_slow)-v(vdda)) + abs(stress - abs(v(xsamplep.en_slow)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.ron_b)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.ron_b))))/2
let stress = (stress + abs(v(reset)-v(xsamplep.ron_m1)) + abs(stress - abs(v(reset)-v(xsamplep.ron_m1))))/2
let stress = (stress + abs(v(reset)-v(vssa)) + abs(stress - abs(v(reset)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.en_slow)-v(xsamplep.ron_m2)) + abs(stress - abs(v(xsamplep.en_slow)-v(xsamplep.ron_m2))))/2
let stress = (stress + abs(v(xsamplep.en_slow)-v(xsamplep.ron_m1)) + abs(stress - abs(v(xsamplep.en_slow)-v(xsamplep.ron_m1))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.ron_m2)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.ron_m2))))/2
let stress = (stress + abs(v(xsamplep.ron_b)-v(xsamplep.ron)) + abs(stress - abs(v(xsamplep.ron_b)-v(xsamplep.ron))))/2
let stress = (stress + abs(v(xsamplep.ron_b)-v(vssa)) + abs(stress - abs(v(xsamplep.ron_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.ron_b)-v(vdda)) + abs(stress - abs(v(xsamplep.ron_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.leak_r)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.leak_r))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.leak_g)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.leak_g))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(vcm)) + abs(stress - abs(v(xsamplep.pd_b)-v(vcm))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.leak_g)) + abs(stress - abs(v(pd)-v(xsamplep.leak_g))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.leak_g0)) + abs(stress - abs(v(pd)-v(xsamplep.leak_g0))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(xsamplep.leak_g0)) + abs(stress - abs(v(xsamplep.pd_b)-v(xsamplep.leak_g0))))/2
let stress = (stress + abs(v(xsamplep.pd_b)-v(vssa)) + abs(stress - abs(v(xsamplep.pd_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.leak_g)-v(topp)) + abs(stress - abs(v(xsamplep.leak_g)-v(topp))))/2
let stress = (stress + abs(v(xsamplep.leak_g)-v(xsamplep.leak_tm)) + abs(stress - abs(v(xsamplep.leak_g)-v(xsamplep.leak_tm))))/2
let stress = (stress + abs(v(xsamplep.leak_g0)-v(xsamplep.leak_tm)) + abs(stress - abs(v(xsamplep.leak_g0)-v(xsamplep.leak_tm))))/2
let stress = (stress + abs(v(xsamplep.leak_g0)-v(vcm)) + abs(stress - abs(v(xsamplep.leak_g0)-v(vcm))))/2
let stress = (stress + abs(v(xsamplep.leak_g)-v(lsbp)) + abs(stress - abs(v(xsamplep.leak_g)-v(lsbp))))/2
let stress = (stress + abs(v(xsamplep.leak_g)-v(xsamplep.leak_lm)) + abs(stress - abs(v(xsamplep.leak_g)-v(xsamplep.leak_lm))))/2
let stress = (stress + abs(v(xsamplep.leak_g0)-v(xsamplep.leak_lm)) + abs(stress - abs(v(xsamplep.leak_g0)-v(xsamplep.leak_lm))))/2
let stress = (stress + abs(v(xsamplep.leak_g0)-v(half)) + abs(stress - abs(v(xsamplep.leak_g0)-v(half))))/2
let stress = (stress + abs(v(xsamplep.sgnd_rc)-v(xsamplep.sgnd)) + abs(stress - abs(v(xsamplep.sgnd_rc)-v(xsamplep.sgnd))))/2
let stress = (stress + abs(v(xsamplep.sgnd_rc)-v(vssa)) + abs(stress - abs(v(xsamplep.sgnd_rc)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.sgnd_rc)-v(vdda)) + abs(stress - abs(v(xsamplep.sgnd_rc)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.rgnd_rc)-v(xsamplep.rgnd)) + abs(stress - abs(v(xsamplep.rgnd_rc)-v(xsamplep.rgnd))))/2
let stress = (stress + abs(v(xsamplep.rgnd_rc)-v(vssa)) + abs(stress - abs(v(xsamplep.rgnd_rc)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.rgnd_rc)-v(vdda)) + abs(stress - abs(v(xsamplep.rgnd_rc)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.sgnd)-v(xsamplep.sbot)) + abs(stress - abs(v(xsamplep.sgnd)-v(xsamplep.sbot))))/2
let stress = (stress + abs(v(xsamplep.sgnd)-v(vssa)) + abs(stress - abs(v(xsamplep.sgnd)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(vdda)) + abs(stress - abs(v(xsamplep.sg)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(xsamplep.st)) + abs(stress - abs(v(xsamplep.sg)-v(xsamplep.st))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(xsamplep.vs)) + abs(stress - abs(v(xsamplep.sg)-v(xsamplep.vs))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(xsamplep.sbot)) + abs(stress - abs(v(xsamplep.sg)-v(xsamplep.sbot))))/2
let stress = (stress + abs(v(xsamplep.sp)-v(xsamplep.sg)) + abs(stress - abs(v(xsamplep.sp)-v(xsamplep.sg))))/2
let stress = (stress + abs(v(xsamplep.sp)-v(xsamplep.st)) + abs(stress - abs(v(xsamplep.sp)-v(xsamplep.st))))/2
let stress = (stress + abs(v(xsamplep.son)-v(xsamplep.sp)) + abs(stress - abs(v(xsamplep.son)-v(xsamplep.sp))))/2
let stress = (stress + abs(v(xsamplep.son)-v(xsamplep.sbot)) + abs(stress - abs(v(xsamplep.son)-v(xsamplep.sbot))))/2
let stress = (stress + abs(v(vdda)-v(xsamplep.sx)) + abs(stress - abs(v(vdda)-v(xsamplep.sx))))/2
let stress = (stress + abs(v(xsamplep.son_b)-v(xsamplep.sx)) + abs(stress - abs(v(xsamplep.son_b)-v(xsamplep.sx))))/2
let stress = (stress + abs(v(xsamplep.son_b)-v(vssa)) + abs(stress - abs(v(xsamplep.son_b)-v(vssa))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.sx)) + abs(stress - abs(v(pd)-v(xsamplep.sx))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(p16)) + abs(stress - abs(v(xsamplep.sg)-v(p16))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(p8)) + abs(stress - abs(v(xsamplep.sg)-v(p8))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(p4)) + abs(stress - abs(v(xsamplep.sg)-v(p4))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(p2)) + abs(stress - abs(v(xsamplep.sg)-v(p2))))/2
let stress = (stress + abs(v(xsamplep.sg)-v(p1)) + abs(stress - abs(v(xsamplep.sg)-v(p1))))/2
let stress = (stress + abs(v(xsamplep.rgnd)-v(xsamplep.tbot)) + abs(stress - abs(v(xsamplep.rgnd)-v(xsamplep.tbot))))/2
let stress = (stress + abs(v(xsamplep.rgnd)-v(vssa)) + abs(stress - abs(v(xsamplep.rgnd)-v(vssa))))/2
let stress = (stress + abs(v(xsamplep.tg)-v(vdda)) + abs(stress - abs(v(xsamplep.tg)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.tg)-v(xsamplep.tt)) + abs(stress - abs(v(xsamplep.tg)-v(xsamplep.tt))))/2
let stress = (stress + abs(v(xsamplep.tg)-v(vcm)) + abs(stress - abs(v(xsamplep.tg)-v(vcm))))/2
let stress = (stress + abs(v(xsamplep.tg)-v(xsamplep.tbot)) + abs(stress - abs(v(xsamplep.tg)-v(xsamplep.tbot))))/2
let stress = (stress + abs(v(xsamplep.tp)-v(xsamplep.tg)) + abs(stress - abs(v(xsamplep.tp)-v(xsamplep.tg))))/2
let stress = (stress + abs(v(xsamplep.tp)-v(xsamplep.tt)) + abs(stress - abs(v(xsamplep.tp)-v(xsamplep.tt))))/2
let stress = (stress + abs(v(xsamplep.ron)-v(xsamplep.tp)) + abs(stress - abs(v(xsamplep.ron)-v(xsamplep.tp))))/2
let stress = (stress + abs(v(xsamplep.ron)-v(vdda)) + abs(stress - abs(v(xsamplep.ron)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.ron)-v(xsamplep.tbot)) + abs(stress - abs(v(xsamplep.ron)-v(xsamplep.tbot))))/2
let stress = (stress + abs(v(vdda)-v(xsamplep.tx)) + abs(stress - abs(v(vdda)-v(xsamplep.tx))))/2
let stress = (stress + abs(v(xsamplep.ron_b)-v(xsamplep.tx)) + abs(stress - abs(v(xsamplep.ron_b)-v(xsamplep.tx))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.tx)) + abs(stress - abs(v(pd)-v(xsamplep.tx))))/2
let stress = (stress + abs(v(xsamplep.tg)-v(topp)) + abs(stress - abs(v(xsamplep.tg)-v(topp))))/2
let stress = (stress + abs(v(xsamplep.rgnd)-v(xsamplep.lbot)) + abs(stress - abs(v(xsamplep.rgnd)-v(xsamplep.lbot))))/2
let stress = (stress + abs(v(xsamplep.lg)-v(vdda)) + abs(stress - abs(v(xsamplep.lg)-v(vdda))))/2
let stress = (stress + abs(v(xsamplep.lg)-v(xsamplep.lt)) + abs(stress - abs(v(xsamplep.lg)-v(xsamplep.lt))))/2
let stress = (stress + abs(v(xsamplep.lg)-v(half)) + abs(stress - abs(v(xsamplep.lg)-v(half))))/2
let stress = (stress + abs(v(xsamplep.lg)-v(xsamplep.lbot)) + abs(stress - abs(v(xsamplep.lg)-v(xsamplep.lbot))))/2
let stress = (stress + abs(v(xsamplep.lp)-v(xsamplep.lg)) + abs(stress - abs(v(xsamplep.lp)-v(xsamplep.lg))))/2
let stress = (stress + abs(v(xsamplep.lp)-v(xsamplep.lt)) + abs(stress - abs(v(xsamplep.lp)-v(xsamplep.lt))))/2
let stress = (stress + abs(v(xsamplep.ron)-v(xsamplep.lp)) + abs(stress - abs(v(xsamplep.ron)-v(xsamplep.lp))))/2
let stress = (stress + abs(v(xsamplep.ron)-v(xsamplep.lbot)) + abs(stress - abs(v(xsamplep.ron)-v(xsamplep.lbot))))/2
let stress = (stress + abs(v(vdda)-v(xsamplep.lx)) + abs(stress - abs(v(vdda)-v(xsamplep.lx))))/2
let stress = (stress + abs(v(xsamplep.ron_b)-v(xsamplep.lx)) + abs(stress - abs(v(xsamplep.ron_b)-v(xsamplep.lx))))/2
let stress = (stress + abs(v(pd)-v(xsamplep.lx)) + abs(stress - abs(v(pd)-v(xsamplep.lx))))/2
let stress = (stress + abs(v(xsamplep.lg)-v(lsbp)) + abs(stress - abs(v(xsamplep.lg)-v(lsbp))))/2
let vds = (vds + abs(v(xsamplep.pd_b)-v(vssa)) + abs(vds - abs(v(xsamplep.pd_b)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.pd_b)-v(vdda)) + abs(vds - abs(v(xsamplep.pd_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.sample_b)-v(vssa)) + abs(vds - abs(v(xsamplep.sample_b)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.sample_b)-v(vdda)) + abs(vds - abs(v(xsamplep.sample_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.sample_slow_r)-v(vdda)) + abs(vds - abs(v(xsamplep.sample_slow_r)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.sample_slow)-v(vssa)) + abs(vds - abs(v(xsamplep.sample_slow)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.track_b)-v(vdda)) + abs(vds - abs(v(xsamplep.track_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.track_m)-v(vssa)) + abs(vds - abs(v(xsamplep.track_m)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.track_b)-v(xsamplep.track_m)) + abs(vds - abs(v(xsamplep.track_b)-v(xsamplep.track_m))))/2
let vds = (vds + abs(v(xsamplep.son)-v(vssa)) + abs(vds - abs(v(xsamplep.son)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.son)-v(vdda)) + abs(vds - abs(v(xsamplep.son)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.son_b)-v(vssa)) + abs(vds - abs(v(xsamplep.son_b)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.son_b)-v(vdda)) + abs(vds - abs(v(xsamplep.son_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.en_slow_r)-v(vdda)) + abs(vds - abs(v(xsamplep.en_slow_r)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.en_slow)-v(vssa)) + abs(vds - abs(v(xsamplep.en_slow)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.ron_b)-v(vdda)) + abs(vds - abs(v(xsamplep.ron_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.ron_m1)-v(vssa)) + abs(vds - abs(v(xsamplep.ron_m1)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.ron_m2)-v(xsamplep.ron_m1)) + abs(vds - abs(v(xsamplep.ron_m2)-v(xsamplep.ron_m1))))/2
let vds = (vds + abs(v(xsamplep.ron_b)-v(xsamplep.ron_m2)) + abs(vds - abs(v(xsamplep.ron_b)-v(xsamplep.ron_m2))))/2
let vds = (vds + abs(v(xsamplep.ron)-v(vssa)) + abs(vds - abs(v(xsamplep.ron)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.ron)-v(vdda)) + abs(vds - abs(v(xsamplep.ron)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.leak_r)-v(vdda)) + abs(vds - abs(v(xsamplep.leak_r)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.leak_g)-v(vcm)) + abs(vds - abs(v(xsamplep.leak_g)-v(vcm))))/2
let vds = (vds + abs(v(xsamplep.leak_g)-v(xsamplep.leak_g0)) + abs(vds - abs(v(xsamplep.leak_g)-v(xsamplep.leak_g0))))/2
let vds = (vds + abs(v(xsamplep.leak_g0)-v(vssa)) + abs(vds - abs(v(xsamplep.leak_g0)-v(vssa))))/2
let vds = (vds + abs(v(topp)-v(xsamplep.leak_tm)) + abs(vds - abs(v(topp)-v(xsamplep.leak_tm))))/2
let vds = (vds + abs(v(xsamplep.leak_tm)-v(vcm)) + abs(vds - abs(v(xsamplep.leak_tm)-v(vcm))))/2
let vds = (vds + abs(v(lsbp)-v(xsamplep.leak_lm)) + abs(vds - abs(v(lsbp)-v(xsamplep.leak_lm))))/2
let vds = (vds + abs(v(xsamplep.leak_lm)-v(half)) + abs(vds - abs(v(xsamplep.leak_lm)-v(half))))/2
let vds = (vds + abs(v(xsamplep.sgnd)-v(vssa)) + abs(vds - abs(v(xsamplep.sgnd)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.sgnd)-v(vdda)) + abs(vds - abs(v(xsamplep.sgnd)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.rgnd)-v(vssa)) + abs(vds - abs(v(xsamplep.rgnd)-v(vssa))))/2
let vds = (vds + abs(v(xsamplep.rgnd)-v(vdda)) + abs(vds - abs(v(xsamplep.rgnd)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.sbot)-v(vssa)) + abs(vds - abs(v(xsamplep.sbot)-v(vssa))))/2
let vds = (vds + abs(v(vdda)-v(xsamplep.st)) + abs(vds - abs(v(vdda)-v(xsamplep.st))))/2
let vds = (vds + abs(v(xsamplep.vs)-v(xsamplep.sbot)) + abs(vds - abs(v(xsamplep.vs)-v(xsamplep.sbot))))/2
let vds = (vds + abs(v(xsamplep.sg)-v(xsamplep.st)) + abs(vds - abs(v(xsamplep.sg)-v(xsamplep.st))))/2
let vds = (vds + abs(v(xsamplep.sp)-v(vdda)) + abs(vds - abs(v(xsamplep.sp)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.sp)-v(xsamplep.sbot)) + abs(vds - abs(v(xsamplep.sp)-v(xsamplep.sbot))))/2
let vds = (vds + abs(v(xsamplep.sg)-v(xsamplep.sx)) + abs(vds - abs(v(xsamplep.sg)-v(xsamplep.sx))))/2
let vds = (vds + abs(v(xsamplep.sx)-v(vssa)) + abs(vds - abs(v(xsamplep.sx)-v(vssa))))/2
let vds = (vds + abs(v(p16)-v(xsamplep.vs)) + abs(vds - abs(v(p16)-v(xsamplep.vs))))/2
let vds = (vds + abs(v(p8)-v(xsamplep.vs)) + abs(vds - abs(v(p8)-v(xsamplep.vs))))/2
let vds = (vds + abs(v(p4)-v(xsamplep.vs)) + abs(vds - abs(v(p4)-v(xsamplep.vs))))/2
let vds = (vds + abs(v(p2)-v(xsamplep.vs)) + abs(vds - abs(v(p2)-v(xsamplep.vs))))/2
let vds = (vds + abs(v(p1)-v(xsamplep.vs)) + abs(vds - abs(v(p1)-v(xsamplep.vs))))/2
let vds = (vds + abs(v(xsamplep.tbot)-v(vssa)) + abs(vds - abs(v(xsamplep.tbot)-v(vssa))))/2
let vds = (vds + abs(v(vdda)-v(xsamplep.tt)) + abs(vds - abs(v(vdda)-v(xsamplep.tt))))/2
let vds = (vds + abs(v(vcm)-v(xsamplep.tbot)) + abs(vds - abs(v(vcm)-v(xsamplep.tbot))))/2
let vds = (vds + abs(v(xsamplep.tg)-v(xsamplep.tt)) + abs(vds - abs(v(xsamplep.tg)-v(xsamplep.tt))))/2
let vds = (vds + abs(v(xsamplep.tp)-v(vdda)) + abs(vds - abs(v(xsamplep.tp)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.tp)-v(xsamplep.tbot)) + abs(vds - abs(v(xsamplep.tp)-v(xsamplep.tbot))))/2
let vds = (vds + abs(v(xsamplep.tg)-v(xsamplep.tx)) + abs(vds - abs(v(xsamplep.tg)-v(xsamplep.tx))))/2
let vds = (vds + abs(v(xsamplep.tx)-v(vssa)) + abs(vds - abs(v(xsamplep.tx)-v(vssa))))/2
let vds = (vds + abs(v(topp)-v(vcm)) + abs(vds - abs(v(topp)-v(vcm))))/2
let vds = (vds + abs(v(xsamplep.lbot)-v(vssa)) + abs(vds - abs(v(xsamplep.lbot)-v(vssa))))/2
let vds = (vds + abs(v(vdda)-v(xsamplep.lt)) + abs(vds - abs(v(vdda)-v(xsamplep.lt))))/2
let vds = (vds + abs(v(half)-v(xsamplep.lbot)) + abs(vds - abs(v(half)-v(xsamplep.lbot))))/2
let vds = (vds + abs(v(xsamplep.lg)-v(xsamplep.lt)) + abs(vds - abs(v(xsamplep.lg)-v(xsamplep.lt))))/2
let vds = (vds + abs(v(xsamplep.lp)-v(vdda)) + abs(vds - abs(v(xsamplep.lp)-v(vdda))))/2
let vds = (vds + abs(v(xsamplep.lp)-v(xsamplep.lbot)) + abs(vds - abs(v(xsamplep.lp)-v(xsamplep.lbot))))/2
let vds = (vds + abs(v(xsamplep.lg)-v(xsamplep.lx)) + abs(vds - abs(v(xsamplep.lg)-v(xsamplep.lx))))/2
let vds = (vds + abs(v(xsamplep.lx)-v(vssa)) + abs(vds - abs(v(xsamplep.lx)-v(vssa))))/2
let vds = (vds + abs(v(lsbp)-v(half)) + abs(vds - abs(v(lsbp)-v(half))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.pd_b)) + abs(stress - abs(v(pd)-v(xsamplen.pd_b))))/2
let stress = (stress + abs(v(pd)-v(vssa)) + abs(stress - abs(v(pd)-v(vssa))))/2
let stress = (stress + abs(v(pd)-v(vdda)) + abs(stress - abs(v(pd)-v(vdda))))/2
let stress = (stress + abs(v(sample)-v(xsamplen.sample_b)) + abs(stress - abs(v(sample)-v(xsamplen.sample_b))))/2
let stress = (stress + abs(v(sample)-v(vssa)) + abs(stress - abs(v(sample)-v(vssa))))/2
let stress = (stress + abs(v(sample)-v(vdda)) + abs(stress - abs(v(sample)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.sample_b)-v(xsamplen.sample_slow_r)) + abs(stress - abs(v(xsamplen.sample_b)-v(xsamplen.sample_slow_r))))/2
let stress = (stress + abs(v(xsamplen.sample_b)-v(vdda)) + abs(stress - abs(v(xsamplen.sample_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.sample_b)-v(xsamplen.sample_slow)) + abs(stress - abs(v(xsamplen.sample_b)-v(xsamplen.sample_slow))))/2
let stress = (stress + abs(v(xsamplen.sample_b)-v(vssa)) + abs(stress - abs(v(xsamplen.sample_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.sample_slow)-v(xsamplen.track_b)) + abs(stress - abs(v(xsamplen.sample_slow)-v(xsamplen.track_b))))/2
let stress = (stress + abs(v(xsamplen.sample_slow)-v(vdda)) + abs(stress - abs(v(xsamplen.sample_slow)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.track_b)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.track_b))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(vdda)) + abs(stress - abs(v(xsamplen.pd_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.sample_slow)-v(xsamplen.track_m)) + abs(stress - abs(v(xsamplen.sample_slow)-v(xsamplen.track_m))))/2
let stress = (stress + abs(v(xsamplen.sample_slow)-v(vssa)) + abs(stress - abs(v(xsamplen.sample_slow)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.track_m)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.track_m))))/2
let stress = (stress + abs(v(xsamplen.track_b)-v(xsamplen.son)) + abs(stress - abs(v(xsamplen.track_b)-v(xsamplen.son))))/2
let stress = (stress + abs(v(xsamplen.track_b)-v(vssa)) + abs(stress - abs(v(xsamplen.track_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.track_b)-v(vdda)) + abs(stress - abs(v(xsamplen.track_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.son)-v(xsamplen.son_b)) + abs(stress - abs(v(xsamplen.son)-v(xsamplen.son_b))))/2
let stress = (stress + abs(v(xsamplen.son)-v(vssa)) + abs(stress - abs(v(xsamplen.son)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.son)-v(vdda)) + abs(stress - abs(v(xsamplen.son)-v(vdda))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.en_slow_r)) + abs(stress - abs(v(pd)-v(xsamplen.en_slow_r))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.en_slow)) + abs(stress - abs(v(pd)-v(xsamplen.en_slow))))/2
let stress = (stress + abs(v(reset)-v(xsamplen.ron_b)) + abs(stress - abs(v(reset)-v(xsamplen.ron_b))))/2
let stress = (stress + abs(v(reset)-v(vdda)) + abs(stress - abs(v(reset)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.en_slow)-v(xsamplen.ron_b)) + abs(stress - abs(v(xsamplen.en_slow)-v(xsamplen.ron_b))))/2
let stress = (stress + abs(v(xsamplen.en_slow)-v(vdda)) + abs(stress - abs(v(xsamplen.en_slow)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.ron_b)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.ron_b))))/2
let stress = (stress + abs(v(reset)-v(xsamplen.ron_m1)) + abs(stress - abs(v(reset)-v(xsamplen.ron_m1))))/2
let stress = (stress + abs(v(reset)-v(vssa)) + abs(stress - abs(v(reset)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.en_slow)-v(xsamplen.ron_m2)) + abs(stress - abs(v(xsamplen.en_slow)-v(xsamplen.ron_m2))))/2
let stress = (stress + abs(v(xsamplen.en_slow)-v(xsamplen.ron_m1)) + abs(stress - abs(v(xsamplen.en_slow)-v(xsamplen.ron_m1))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.ron_m2)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.ron_m2))))/2
let stress = (stress + abs(v(xsamplen.ron_b)-v(xsamplen.ron)) + abs(stress - abs(v(xsamplen.ron_b)-v(xsamplen.ron))))/2
let stress = (stress + abs(v(xsamplen.ron_b)-v(vssa)) + abs(stress - abs(v(xsamplen.ron_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.ron_b)-v(vdda)) + abs(stress - abs(v(xsamplen.ron_b)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.leak_r)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.leak_r))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.leak_g)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.leak_g))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(vcm)) + abs(stress - abs(v(xsamplen.pd_b)-v(vcm))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.leak_g)) + abs(stress - abs(v(pd)-v(xsamplen.leak_g))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.leak_g0)) + abs(stress - abs(v(pd)-v(xsamplen.leak_g0))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(xsamplen.leak_g0)) + abs(stress - abs(v(xsamplen.pd_b)-v(xsamplen.leak_g0))))/2
let stress = (stress + abs(v(xsamplen.pd_b)-v(vssa)) + abs(stress - abs(v(xsamplen.pd_b)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.leak_g)-v(topn)) + abs(stress - abs(v(xsamplen.leak_g)-v(topn))))/2
let stress = (stress + abs(v(xsamplen.leak_g)-v(xsamplen.leak_tm)) + abs(stress - abs(v(xsamplen.leak_g)-v(xsamplen.leak_tm))))/2
let stress = (stress + abs(v(xsamplen.leak_g0)-v(xsamplen.leak_tm)) + abs(stress - abs(v(xsamplen.leak_g0)-v(xsamplen.leak_tm))))/2
let stress = (stress + abs(v(xsamplen.leak_g0)-v(vcm)) + abs(stress - abs(v(xsamplen.leak_g0)-v(vcm))))/2
let stress = (stress + abs(v(xsamplen.leak_g)-v(lsbn)) + abs(stress - abs(v(xsamplen.leak_g)-v(lsbn))))/2
let stress = (stress + abs(v(xsamplen.leak_g)-v(xsamplen.leak_lm)) + abs(stress - abs(v(xsamplen.leak_g)-v(xsamplen.leak_lm))))/2
let stress = (stress + abs(v(xsamplen.leak_g0)-v(xsamplen.leak_lm)) + abs(stress - abs(v(xsamplen.leak_g0)-v(xsamplen.leak_lm))))/2
let stress = (stress + abs(v(xsamplen.leak_g0)-v(half)) + abs(stress - abs(v(xsamplen.leak_g0)-v(half))))/2
let stress = (stress + abs(v(xsamplen.sgnd_rc)-v(xsamplen.sgnd)) + abs(stress - abs(v(xsamplen.sgnd_rc)-v(xsamplen.sgnd))))/2
let stress = (stress + abs(v(xsamplen.sgnd_rc)-v(vssa)) + abs(stress - abs(v(xsamplen.sgnd_rc)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.sgnd_rc)-v(vdda)) + abs(stress - abs(v(xsamplen.sgnd_rc)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.rgnd_rc)-v(xsamplen.rgnd)) + abs(stress - abs(v(xsamplen.rgnd_rc)-v(xsamplen.rgnd))))/2
let stress = (stress + abs(v(xsamplen.rgnd_rc)-v(vssa)) + abs(stress - abs(v(xsamplen.rgnd_rc)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.rgnd_rc)-v(vdda)) + abs(stress - abs(v(xsamplen.rgnd_rc)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.sgnd)-v(xsamplen.sbot)) + abs(stress - abs(v(xsamplen.sgnd)-v(xsamplen.sbot))))/2
let stress = (stress + abs(v(xsamplen.sgnd)-v(vssa)) + abs(stress - abs(v(xsamplen.sgnd)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(vdda)) + abs(stress - abs(v(xsamplen.sg)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(xsamplen.st)) + abs(stress - abs(v(xsamplen.sg)-v(xsamplen.st))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(xsamplen.vs)) + abs(stress - abs(v(xsamplen.sg)-v(xsamplen.vs))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(xsamplen.sbot)) + abs(stress - abs(v(xsamplen.sg)-v(xsamplen.sbot))))/2
let stress = (stress + abs(v(xsamplen.sp)-v(xsamplen.sg)) + abs(stress - abs(v(xsamplen.sp)-v(xsamplen.sg))))/2
let stress = (stress + abs(v(xsamplen.sp)-v(xsamplen.st)) + abs(stress - abs(v(xsamplen.sp)-v(xsamplen.st))))/2
let stress = (stress + abs(v(xsamplen.son)-v(xsamplen.sp)) + abs(stress - abs(v(xsamplen.son)-v(xsamplen.sp))))/2
let stress = (stress + abs(v(xsamplen.son)-v(xsamplen.sbot)) + abs(stress - abs(v(xsamplen.son)-v(xsamplen.sbot))))/2
let stress = (stress + abs(v(vdda)-v(xsamplen.sx)) + abs(stress - abs(v(vdda)-v(xsamplen.sx))))/2
let stress = (stress + abs(v(xsamplen.son_b)-v(xsamplen.sx)) + abs(stress - abs(v(xsamplen.son_b)-v(xsamplen.sx))))/2
let stress = (stress + abs(v(xsamplen.son_b)-v(vssa)) + abs(stress - abs(v(xsamplen.son_b)-v(vssa))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.sx)) + abs(stress - abs(v(pd)-v(xsamplen.sx))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(n16)) + abs(stress - abs(v(xsamplen.sg)-v(n16))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(n8)) + abs(stress - abs(v(xsamplen.sg)-v(n8))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(n4)) + abs(stress - abs(v(xsamplen.sg)-v(n4))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(n2)) + abs(stress - abs(v(xsamplen.sg)-v(n2))))/2
let stress = (stress + abs(v(xsamplen.sg)-v(n1)) + abs(stress - abs(v(xsamplen.sg)-v(n1))))/2
let stress = (stress + abs(v(xsamplen.rgnd)-v(xsamplen.tbot)) + abs(stress - abs(v(xsamplen.rgnd)-v(xsamplen.tbot))))/2
let stress = (stress + abs(v(xsamplen.rgnd)-v(vssa)) + abs(stress - abs(v(xsamplen.rgnd)-v(vssa))))/2
let stress = (stress + abs(v(xsamplen.tg)-v(vdda)) + abs(stress - abs(v(xsamplen.tg)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.tg)-v(xsamplen.tt)) + abs(stress - abs(v(xsamplen.tg)-v(xsamplen.tt))))/2
let stress = (stress + abs(v(xsamplen.tg)-v(vcm)) + abs(stress - abs(v(xsamplen.tg)-v(vcm))))/2
let stress = (stress + abs(v(xsamplen.tg)-v(xsamplen.tbot)) + abs(stress - abs(v(xsamplen.tg)-v(xsamplen.tbot))))/2
let stress = (stress + abs(v(xsamplen.tp)-v(xsamplen.tg)) + abs(stress - abs(v(xsamplen.tp)-v(xsamplen.tg))))/2
let stress = (stress + abs(v(xsamplen.tp)-v(xsamplen.tt)) + abs(stress - abs(v(xsamplen.tp)-v(xsamplen.tt))))/2
let stress = (stress + abs(v(xsamplen.ron)-v(xsamplen.tp)) + abs(stress - abs(v(xsamplen.ron)-v(xsamplen.tp))))/2
let stress = (stress + abs(v(xsamplen.ron)-v(vdda)) + abs(stress - abs(v(xsamplen.ron)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.ron)-v(xsamplen.tbot)) + abs(stress - abs(v(xsamplen.ron)-v(xsamplen.tbot))))/2
let stress = (stress + abs(v(vdda)-v(xsamplen.tx)) + abs(stress - abs(v(vdda)-v(xsamplen.tx))))/2
let stress = (stress + abs(v(xsamplen.ron_b)-v(xsamplen.tx)) + abs(stress - abs(v(xsamplen.ron_b)-v(xsamplen.tx))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.tx)) + abs(stress - abs(v(pd)-v(xsamplen.tx))))/2
let stress = (stress + abs(v(xsamplen.tg)-v(topn)) + abs(stress - abs(v(xsamplen.tg)-v(topn))))/2
let stress = (stress + abs(v(xsamplen.rgnd)-v(xsamplen.lbot)) + abs(stress - abs(v(xsamplen.rgnd)-v(xsamplen.lbot))))/2
let stress = (stress + abs(v(xsamplen.lg)-v(vdda)) + abs(stress - abs(v(xsamplen.lg)-v(vdda))))/2
let stress = (stress + abs(v(xsamplen.lg)-v(xsamplen.lt)) + abs(stress - abs(v(xsamplen.lg)-v(xsamplen.lt))))/2
let stress = (stress + abs(v(xsamplen.lg)-v(half)) + abs(stress - abs(v(xsamplen.lg)-v(half))))/2
let stress = (stress + abs(v(xsamplen.lg)-v(xsamplen.lbot)) + abs(stress - abs(v(xsamplen.lg)-v(xsamplen.lbot))))/2
let stress = (stress + abs(v(xsamplen.lp)-v(xsamplen.lg)) + abs(stress - abs(v(xsamplen.lp)-v(xsamplen.lg))))/2
let stress = (stress + abs(v(xsamplen.lp)-v(xsamplen.lt)) + abs(stress - abs(v(xsamplen.lp)-v(xsamplen.lt))))/2
let stress = (stress + abs(v(xsamplen.ron)-v(xsamplen.lp)) + abs(stress - abs(v(xsamplen.ron)-v(xsamplen.lp))))/2
let stress = (stress + abs(v(xsamplen.ron)-v(xsamplen.lbot)) + abs(stress - abs(v(xsamplen.ron)-v(xsamplen.lbot))))/2
let stress = (stress + abs(v(vdda)-v(xsamplen.lx)) + abs(stress - abs(v(vdda)-v(xsamplen.lx))))/2
let stress = (stress + abs(v(xsamplen.ron_b)-v(xsamplen.lx)) + abs(stress - abs(v(xsamplen.ron_b)-v(xsamplen.lx))))/2
let stress = (stress + abs(v(pd)-v(xsamplen.lx)) + abs(stress - abs(v(pd)-v(xsamplen.lx))))/2
let stress = (stress + abs(v(xsamplen.lg)-v(lsbn)) + abs(stress - abs(v(xsamplen.lg)-v(lsbn))))/2
let vds = (vds + abs(v(xsamplen.pd_b)-v(vssa)) + abs(vds - abs(v(xsamplen.pd_b)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.pd_b)-v(vdda)) + abs(vds - abs(v(xsamplen.pd_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.sample_b)-v(vssa)) + abs(vds - abs(v(xsamplen.sample_b)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.sample_b)-v(vdda)) + abs(vds - abs(v(xsamplen.sample_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.sample_slow_r)-v(vdda)) + abs(vds - abs(v(xsamplen.sample_slow_r)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.sample_slow)-v(vssa)) + abs(vds - abs(v(xsamplen.sample_slow)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.track_b)-v(vdda)) + abs(vds - abs(v(xsamplen.track_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.track_m)-v(vssa)) + abs(vds - abs(v(xsamplen.track_m)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.track_b)-v(xsamplen.track_m)) + abs(vds - abs(v(xsamplen.track_b)-v(xsamplen.track_m))))/2
let vds = (vds + abs(v(xsamplen.son)-v(vssa)) + abs(vds - abs(v(xsamplen.son)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.son)-v(vdda)) + abs(vds - abs(v(xsamplen.son)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.son_b)-v(vssa)) + abs(vds - abs(v(xsamplen.son_b)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.son_b)-v(vdda)) + abs(vds - abs(v(xsamplen.son_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.en_slow_r)-v(vdda)) + abs(vds - abs(v(xsamplen.en_slow_r)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.en_slow)-v(vssa)) + abs(vds - abs(v(xsamplen.en_slow)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.ron_b)-v(vdda)) + abs(vds - abs(v(xsamplen.ron_b)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.ron_m1)-v(vssa)) + abs(vds - abs(v(xsamplen.ron_m1)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.ron_m2)-v(xsamplen.ron_m1)) + abs(vds - abs(v(xsamplen.ron_m2)-v(xsamplen.ron_m1))))/2
let vds = (vds + abs(v(xsamplen.ron_b)-v(xsamplen.ron_m2)) + abs(vds - abs(v(xsamplen.ron_b)-v(xsamplen.ron_m2))))/2
let vds = (vds + abs(v(xsamplen.ron)-v(vssa)) + abs(vds - abs(v(xsamplen.ron)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.ron)-v(vdda)) + abs(vds - abs(v(xsamplen.ron)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.leak_r)-v(vdda)) + abs(vds - abs(v(xsamplen.leak_r)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.leak_g)-v(vcm)) + abs(vds - abs(v(xsamplen.leak_g)-v(vcm))))/2
let vds = (vds + abs(v(xsamplen.leak_g)-v(xsamplen.leak_g0)) + abs(vds - abs(v(xsamplen.leak_g)-v(xsamplen.leak_g0))))/2
let vds = (vds + abs(v(xsamplen.leak_g0)-v(vssa)) + abs(vds - abs(v(xsamplen.leak_g0)-v(vssa))))/2
let vds = (vds + abs(v(topn)-v(xsamplen.leak_tm)) + abs(vds - abs(v(topn)-v(xsamplen.leak_tm))))/2
let vds = (vds + abs(v(xsamplen.leak_tm)-v(vcm)) + abs(vds - abs(v(xsamplen.leak_tm)-v(vcm))))/2
let vds = (vds + abs(v(lsbn)-v(xsamplen.leak_lm)) + abs(vds - abs(v(lsbn)-v(xsamplen.leak_lm))))/2
let vds = (vds + abs(v(xsamplen.leak_lm)-v(half)) + abs(vds - abs(v(xsamplen.leak_lm)-v(half))))/2
let vds = (vds + abs(v(xsamplen.sgnd)-v(vssa)) + abs(vds - abs(v(xsamplen.sgnd)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.sgnd)-v(vdda)) + abs(vds - abs(v(xsamplen.sgnd)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.rgnd)-v(vssa)) + abs(vds - abs(v(xsamplen.rgnd)-v(vssa))))/2
let vds = (vds + abs(v(xsamplen.rgnd)-v(vdda)) + abs(vds - abs(v(xsamplen.rgnd)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.sbot)-v(vssa)) + abs(vds - abs(v(xsamplen.sbot)-v(vssa))))/2
let vds = (vds + abs(v(vdda)-v(xsamplen.st)) + abs(vds - abs(v(vdda)-v(xsamplen.st))))/2
let vds = (vds + abs(v(xsamplen.vs)-v(xsamplen.sbot)) + abs(vds - abs(v(xsamplen.vs)-v(xsamplen.sbot))))/2
let vds = (vds + abs(v(xsamplen.sg)-v(xsamplen.st)) + abs(vds - abs(v(xsamplen.sg)-v(xsamplen.st))))/2
let vds = (vds + abs(v(xsamplen.sp)-v(vdda)) + abs(vds - abs(v(xsamplen.sp)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.sp)-v(xsamplen.sbot)) + abs(vds - abs(v(xsamplen.sp)-v(xsamplen.sbot))))/2
let vds = (vds + abs(v(xsamplen.sg)-v(xsamplen.sx)) + abs(vds - abs(v(xsamplen.sg)-v(xsamplen.sx))))/2
let vds = (vds + abs(v(xsamplen.sx)-v(vssa)) + abs(vds - abs(v(xsamplen.sx)-v(vssa))))/2
let vds = (vds + abs(v(n16)-v(xsamplen.vs)) + abs(vds - abs(v(n16)-v(xsamplen.vs))))/2
let vds = (vds + abs(v(n8)-v(xsamplen.vs)) + abs(vds - abs(v(n8)-v(xsamplen.vs))))/2
let vds = (vds + abs(v(n4)-v(xsamplen.vs)) + abs(vds - abs(v(n4)-v(xsamplen.vs))))/2
let vds = (vds + abs(v(n2)-v(xsamplen.vs)) + abs(vds - abs(v(n2)-v(xsamplen.vs))))/2
let vds = (vds + abs(v(n1)-v(xsamplen.vs)) + abs(vds - abs(v(n1)-v(xsamplen.vs))))/2
let vds = (vds + abs(v(xsamplen.tbot)-v(vssa)) + abs(vds - abs(v(xsamplen.tbot)-v(vssa))))/2
let vds = (vds + abs(v(vdda)-v(xsamplen.tt)) + abs(vds - abs(v(vdda)-v(xsamplen.tt))))/2
let vds = (vds + abs(v(vcm)-v(xsamplen.tbot)) + abs(vds - abs(v(vcm)-v(xsamplen.tbot))))/2
let vds = (vds + abs(v(xsamplen.tg)-v(xsamplen.tt)) + abs(vds - abs(v(xsamplen.tg)-v(xsamplen.tt))))/2
let vds = (vds + abs(v(xsamplen.tp)-v(vdda)) + abs(vds - abs(v(xsamplen.tp)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.tp)-v(xsamplen.tbot)) + abs(vds - abs(v(xsamplen.tp)-v(xsamplen.tbot))))/2
let vds = (vds + abs(v(xsamplen.tg)-v(xsamplen.tx)) + abs(vds - abs(v(xsamplen.tg)-v(xsamplen.tx))))/2
let vds = (vds + abs(v(xsamplen.tx)-v(vssa)) + abs(vds - abs(v(xsamplen.tx)-v(vssa))))/2
let vds = (vds + abs(v(topn)-v(vcm)) + abs(vds - abs(v(topn)-v(vcm))))/2
let vds = (vds + abs(v(xsamplen.lbot)-v(vssa)) + abs(vds - abs(v(xsamplen.lbot)-v(vssa))))/2
let vds = (vds + abs(v(vdda)-v(xsamplen.lt)) + abs(vds - abs(v(vdda)-v(xsamplen.lt))))/2
let vds = (vds + abs(v(half)-v(xsamplen.lbot)) + abs(vds - abs(v(half)-v(xsamplen.lbot))))/2
let vds = (vds + abs(v(xsamplen.lg)-v(xsamplen.lt)) + abs(vds - abs(v(xsamplen.lg)-v(xsamplen.lt))))/2
let vds = (vds + abs(v(xsamplen.lp)-v(vdda)) + abs(vds - abs(v(xsamplen.lp)-v(vdda))))/2
let vds = (vds + abs(v(xsamplen.lp)-v(xsamplen.lbot)) + abs(vds - abs(v(xsamplen.lp)-v(xsamplen.lbot))))/2
let vds = (vds + abs(v(xsamplen.lg)-v(xsamplen.lx)) + abs(vds - abs(v(xsamplen.lg)-v(xsamplen.lx))))/2
let vds = (vds + abs(v(xsamplen.lx)-v(vssa)) + abs(vds - abs(v(xsamplen.lx)-v(vssa))))/2
let vds = (vds + abs(v(lsbn)-v(half)) + abs(vds - abs(v(lsbn)-v(half))))/2
* end of stress pairs
meas tran stress_v max stress from=90n to=10800n
echo "stress_v = $&stress_v"
let stress_ratio = stress_v / supply
echo "stress_ratio = $&stress_ratio"
meas tran vds_v max vds from=90n to=10800n
echo "vds_v = $&vds_v"
let vds_ratio = vds_v / supply
echo "vds_ratio = $&vds_ratio"
.endc

.end
