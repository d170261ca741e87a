* SAR converter, eight DC conversions in one transient

.param vd0=-0.985 vd1=-0.7 vd2=-0.4 vd3=-0.1 vd4=0.15 vd5=0.45 vd6=0.75 vd7=0.985
.param vcm_in=0.5
.csparam vd_0={vd0} vd_1={vd1} vd_2={vd2} vd_3={vd3} vd_4={vd4} vd_5={vd5} vd_6={vd6} vd_7={vd7}
.csparam supply={vdd} reference={vref} common={vcm_in}

* supplies, reference and clock
vsupply vdda 0 pwl(0 0 20n {vdd})
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 50
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
venable enable 0 pwl(0 0 100n 0 100.1n {vdd})
* start rises mid-cycle, clear of the clock edge at 500 ns
vstart start 0 pwl(0 0 530n 0 530.1n {vdd})

* Conversion k begins at 562.5 ns + k us and samples 218.75 ns later.
* Each input moves 500 ns before its conversion begins, while the samplers are open.
vinp_source vinp_ideal 0 pwl(0 {vcm_in+vd0/2}
+ 1062.4n {vcm_in+vd0/2} 1062.5n {vcm_in+vd1/2} 2062.4n {vcm_in+vd1/2} 2062.5n {vcm_in+vd2/2}
+ 3062.4n {vcm_in+vd2/2} 3062.5n {vcm_in+vd3/2} 4062.4n {vcm_in+vd3/2} 4062.5n {vcm_in+vd4/2}
+ 5062.4n {vcm_in+vd4/2} 5062.5n {vcm_in+vd5/2} 6062.4n {vcm_in+vd5/2} 6062.5n {vcm_in+vd6/2}
+ 7062.4n {vcm_in+vd6/2} 7062.5n {vcm_in+vd7/2})
vinn_source vinn_ideal 0 pwl(0 {vcm_in-vd0/2}
+ 1062.4n {vcm_in-vd0/2} 1062.5n {vcm_in-vd1/2} 2062.4n {vcm_in-vd1/2} 2062.5n {vcm_in-vd2/2}
+ 3062.4n {vcm_in-vd2/2} 3062.5n {vcm_in-vd3/2} 4062.4n {vcm_in-vd3/2} 4062.5n {vcm_in-vd4/2}
+ 5062.4n {vcm_in-vd4/2} 5062.5n {vcm_in-vd5/2} 6062.4n {vcm_in-vd5/2} 6062.5n {vcm_in-vd6/2}
+ 7062.4n {vcm_in-vd6/2} 7062.5n {vcm_in-vd7/2})
rinp vinp_ideal vinp 50
rinn vinn_ideal vinn 50

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save code msb lsb valid vdda vref vref_source xadc.topp xadc.topn xadc.lsbp xadc.lsbn xadc.vcm vsupply#branch vreference#branch vinp_source#branch vinn_source#branch
+ xadc.half xadc.p16 xadc.p8 xadc.p4 xadc.p2 xadc.p1 xadc.n16 xadc.n8 xadc.n4 xadc.n2 xadc.n1
+ xadc.xsamplep.sg xadc.xsamplen.sg xadc.xsamplep.vs xadc.xsamplen.vs
+ xadc.xsamplep.tg xadc.xsamplen.tg xadc.xsamplep.lg xadc.xsamplen.lg
tran 2n 8780n uic

* code k is registered 1 us after its conversion begins and read 200 ns later
let k = 0
while k < 8
  let t_read = 1762.5e-9 + k*1e-6
  meas tran code_k find v(code) at=$&t_read
  meas tran msb_k find v(msb) at=$&t_read
  meas tran lsb_k find v(lsb) at=$&t_read
  let t_from = t_read - 1e-6
  let valid_peak = 0
  meas tran valid_peak max v(valid) from=$&t_from to=$&t_read
  let valid_k = valid_peak gt 0.5
  echo "valid_$&k = $&valid_k"
  let code_round = floor(code_k + 0.5)
  let msb_round = floor(msb_k + 0.5)
  let lsb_round = floor(lsb_k + 0.5)
  echo "code_$&k = $&code_round"
  echo "msb_$&k = $&msb_round"
  echo "lsb_$&k = $&lsb_round"
  let k = k + 1
end
* Input current of each point, averaged over the microsecond that the input is
* held. It flows out of the pin, because the parked plates discharge into the input.
let k = 0
while k < 8
  let t_from = 62.5e-9 + k*1e-6
  let t_to = t_from + 1e-6
  meas tran input_p avg vinp_source#branch from=$&t_from to=$&t_to
  meas tran input_n avg vinn_source#branch from=$&t_from to=$&t_to
  let input_p_ua = input_p*1e6
  let input_n_ua = input_n*1e6
  echo "input_p_ua_$&k = $&input_p_ua"
  echo "input_n_ua_$&k = $&input_n_ua"
  let k = k + 1
end
echo "vcm_in_v = $&common"

echo "vd_0 = $&vd_0"
echo "vd_1 = $&vd_1"
echo "vd_2 = $&vd_2"
echo "vd_3 = $&vd_3"
echo "vd_4 = $&vd_4"
echo "vd_5 = $&vd_5"
echo "vd_6 = $&vd_6"
echo "vd_7 = $&vd_7"
echo "vref_v = $&reference"

* supply and reference power over the eight conversions
meas tran supply_current avg vsupply#branch from=562.5n to=8562.5n
meas tran reference_current avg vreference#branch from=562.5n to=8562.5n
let power = -(supply_current*supply + reference_current*reference)*1e6
let supply_power = -supply_current*supply*1e6
let reference_power = -reference_current*reference*1e6
echo "supply_uw = $&supply_power"
echo "reference_uw = $&reference_power"
echo "power_uw = $&power"

* node ranges while converting
meas tran topp_min min v(xadc.topp) from=562.5n to=8562.5n
meas tran topp_max max v(xadc.topp) from=562.5n to=8562.5n
meas tran topn_min min v(xadc.topn) from=562.5n to=8562.5n
meas tran topn_max max v(xadc.topn) from=562.5n to=8562.5n
meas tran lsbp_min min v(xadc.lsbp) from=562.5n to=8562.5n
meas tran lsbp_max max v(xadc.lsbp) from=562.5n to=8562.5n
meas tran lsbn_min min v(xadc.lsbn) from=562.5n to=8562.5n
meas tran lsbn_max max v(xadc.lsbn) from=562.5n to=8562.5n
echo "top_p_min_v = $&topp_min"
echo "top_p_max_v = $&topp_max"
echo "top_n_min_v = $&topn_min"
echo "top_n_max_v = $&topn_max"
echo "lsb_p_min_v = $&lsbp_min"
echo "lsb_p_max_v = $&lsbp_max"
echo "lsb_n_min_v = $&lsbn_min"
echo "lsb_n_max_v = $&lsbn_max"

* gate-to-channel voltage of the boosted NMOS switches while converting, the
* gate against each terminal (the channel lies between the two), every plate's
* sampling switch on its own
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
meas tran stress_sample_plate16_p max sample_plate16_p from=562.5n to=8562.5n
meas tran stress_sample_plate16_n max sample_plate16_n from=562.5n to=8562.5n
meas tran stress_sample_plate8_p max sample_plate8_p from=562.5n to=8562.5n
meas tran stress_sample_plate8_n max sample_plate8_n from=562.5n to=8562.5n
meas tran stress_sample_plate4_p max sample_plate4_p from=562.5n to=8562.5n
meas tran stress_sample_plate4_n max sample_plate4_n from=562.5n to=8562.5n
meas tran stress_sample_plate2_p max sample_plate2_p from=562.5n to=8562.5n
meas tran stress_sample_plate2_n max sample_plate2_n from=562.5n to=8562.5n
meas tran stress_sample_plate1_p max sample_plate1_p from=562.5n to=8562.5n
meas tran stress_sample_plate1_n max sample_plate1_n from=562.5n to=8562.5n
meas tran stress_sample_input_p max sample_input_p from=562.5n to=8562.5n
meas tran stress_sample_input_n max sample_input_n from=562.5n to=8562.5n
meas tran stress_reset_top_p max reset_top_p from=562.5n to=8562.5n
meas tran stress_reset_top_n max reset_top_n from=562.5n to=8562.5n
meas tran stress_reset_vcm_p max reset_vcm_p from=562.5n to=8562.5n
meas tran stress_reset_vcm_n max reset_vcm_n from=562.5n to=8562.5n
meas tran stress_reset_lsb_p max reset_lsb_p from=562.5n to=8562.5n
meas tran stress_reset_lsb_n max reset_lsb_n from=562.5n to=8562.5n
meas tran stress_reset_lsb_half_p max reset_lsb_half_p from=562.5n to=8562.5n
meas tran stress_reset_lsb_half_n max reset_lsb_half_n from=562.5n to=8562.5n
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
echo "vdda_v = $&supply"
.endc

.end
