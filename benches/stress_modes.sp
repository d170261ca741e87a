* SAR converter, switch stress as enable falls after a full-scale conversion, within one and from idle

.param vd=0.985 vcm_in=0.5
.csparam supply={vdd} reference={vref} vd_in={vd}

* supplies, reference and clock
vsupply vdda 0 pwl(0 0 20n {vdd})
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 50
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vinp_source vinp_ideal 0 {vcm_in+vd/2}
vinn_source vinn_ideal 0 {vcm_in-vd/2}
rinp vinp_ideal vinp 50
rinn vinn_ideal vinn 50

* Conversions A0 and A1 begin at 250 and 1250 ns, and enable falls 10 ns after the last DAC
* update of A1, with every P plate still at VREF. Conversion B begins at 2625 ns and enable falls
* in its cycle 8. The macro then idles with its plates parked, and enable falls at 4000 ns.
venable enable 0 pwl(0 0 100n 0 100.1n {vdd} 2229.25n {vdd} 2229.35n 0 2500n 0 2500.1n {vdd}
+ 3169.25n {vdd} 3169.35n 0 3500n 0 3500.1n {vdd} 4000n {vdd} 4000.1n 0)
vstart start 0 pwl(0 0 220n 0 220.1n {vdd} 1280n {vdd} 1280.1n 0 2595n 0 2595.1n {vdd} 2655n {vdd} 2655.1n 0)

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save code valid vdda xadc.topp xadc.topn xadc.lsbp xadc.lsbn xadc.vcm xadc.half
+ xadc.p16 xadc.p8 xadc.p4 xadc.p2 xadc.p1 xadc.n16 xadc.n8 xadc.n4 xadc.n2 xadc.n1
+ xadc.xsamplep.sg xadc.xsamplen.sg xadc.xsamplep.vs xadc.xsamplen.vs
+ xadc.xsamplep.tg xadc.xsamplen.tg xadc.xsamplep.lg xadc.xsamplen.lg
tran 1n 4300n uic

* A0 must complete with a code near full scale, and B must have sampled, so that a
* converter that does not convert cannot pass
meas tran code_a0 find v(code) at=1800n
meas tran valid_a0 max v(valid) from=1240n to=1320n
meas tran sample_gate_b max v(xadc.xsamplep.sg) from=2660n to=2840n
let code_round = floor(code_a0 + 0.5)
let completed = valid_a0 gt 0.5
let sampled = sample_gate_b gt supply
echo "code_a0 = $&code_round"
echo "completed_a0 = $&completed"
echo "sampled_b = $&sampled"
echo "vd_v = $&vd_in"
echo "vref_v = $&reference"
echo "vdda_v = $&supply"

* gate-to-channel voltage of the boosted NMOS switches, the gate against each
* terminal, every plate's sampling switch on its own, from enable to the end of the run
let sample_plate16_p = v(xadc.xsamplep.sg) - v(xadc.p16)
let sample_plate16_n = v(xadc.xsamplen.sg) - v(xadc.n16)
let sample_plate8_p = v(xadc.xsamplep.sg) - v(xadc.p8)
let sample_plate8_n = v(xadc.xsamplen.sg) - v(xadc.n8)
let sample_plate4_p = v(xadc.xsamplep.sg) - v(xadc.p4)
let sample_plate4_n = v(xadc.xsamplen.sg) - v(xadc.n4)
let sample_plate2_p = v(xadc.xsamplep.sg) - v(xadc.p2)
let sample_plate2_n = v(xadc.xsamplen.sg) - v(xadc.n2)
let sample_plate1_p = v(xadc.xsamplep.sg) - v(xadc.p1)
let sample_plate1_n = v(xadc.xsamplen.sg) - v(xadc.n1)
let sample_input_p = v(xadc.xsamplep.sg) - v(xadc.xsamplep.vs)
let sample_input_n = v(xadc.xsamplen.sg) - v(xadc.xsamplen.vs)
let reset_top_p = v(xadc.xsamplep.tg) - v(xadc.topp)
let reset_top_n = v(xadc.xsamplen.tg) - v(xadc.topn)
let reset_vcm_p = v(xadc.xsamplep.tg) - v(xadc.vcm)
let reset_vcm_n = v(xadc.xsamplen.tg) - v(xadc.vcm)
let reset_lsb_p = v(xadc.xsamplep.lg) - v(xadc.lsbp)
let reset_lsb_n = v(xadc.xsamplen.lg) - v(xadc.lsbn)
let reset_lsb_half_p = v(xadc.xsamplep.lg) - v(xadc.half)
let reset_lsb_half_n = v(xadc.xsamplen.lg) - v(xadc.half)
meas tran stress_sample_plate16_p max sample_plate16_p from=100n to=4300n
meas tran stress_sample_plate16_n max sample_plate16_n from=100n to=4300n
meas tran stress_sample_plate8_p max sample_plate8_p from=100n to=4300n
meas tran stress_sample_plate8_n max sample_plate8_n from=100n to=4300n
meas tran stress_sample_plate4_p max sample_plate4_p from=100n to=4300n
meas tran stress_sample_plate4_n max sample_plate4_n from=100n to=4300n
meas tran stress_sample_plate2_p max sample_plate2_p from=100n to=4300n
meas tran stress_sample_plate2_n max sample_plate2_n from=100n to=4300n
meas tran stress_sample_plate1_p max sample_plate1_p from=100n to=4300n
meas tran stress_sample_plate1_n max sample_plate1_n from=100n to=4300n
meas tran stress_sample_input_p max sample_input_p from=100n to=4300n
meas tran stress_sample_input_n max sample_input_n from=100n to=4300n
meas tran stress_reset_top_p max reset_top_p from=100n to=4300n
meas tran stress_reset_top_n max reset_top_n from=100n to=4300n
meas tran stress_reset_vcm_p max reset_vcm_p from=100n to=4300n
meas tran stress_reset_vcm_n max reset_vcm_n from=100n to=4300n
meas tran stress_reset_lsb_p max reset_lsb_p from=100n to=4300n
meas tran stress_reset_lsb_n max reset_lsb_n from=100n to=4300n
meas tran stress_reset_lsb_half_p max reset_lsb_half_p from=100n to=4300n
meas tran stress_reset_lsb_half_n max reset_lsb_half_n from=100n to=4300n
echo "stress_sample_plate16_p = $&stress_sample_plate16_p"
echo "stress_sample_plate16_n = $&stress_sample_plate16_n"
echo "stress_sample_plate8_p = $&stress_sample_plate8_p"
echo "stress_sample_plate8_n = $&stress_sample_plate8_n"
echo "stress_sample_plate4_p = $&stress_sample_plate4_p"
echo "stress_sample_plate4_n = $&stress_sample_plate4_n"
echo "stress_sample_plate2_p = $&stress_sample_plate2_p"
echo "stress_sample_plate2_n = $&stress_sample_plate2_n"
echo "stress_sample_plate1_p = $&stress_sample_plate1_p"
echo "stress_sample_plate1_n = $&stress_sample_plate1_n"
echo "stress_sample_input_p = $&stress_sample_input_p"
echo "stress_sample_input_n = $&stress_sample_input_n"
echo "stress_reset_top_p = $&stress_reset_top_p"
echo "stress_reset_top_n = $&stress_reset_top_n"
echo "stress_reset_vcm_p = $&stress_reset_vcm_p"
echo "stress_reset_vcm_n = $&stress_reset_vcm_n"
echo "stress_reset_lsb_p = $&stress_reset_lsb_p"
echo "stress_reset_lsb_n = $&stress_reset_lsb_n"
echo "stress_reset_lsb_half_p = $&stress_reset_lsb_half_p"
echo "stress_reset_lsb_half_n = $&stress_reset_lsb_half_n"
.endc

.end
