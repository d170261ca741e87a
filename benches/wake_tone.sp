* SAR converter, first conversions of a burst on a tone at fs/2, from enable and after an enabled idle

* The tone crosses zero at every sampling instant, the cycle-3 falling edge 218.75 ns after a
* conversion begins, so conversions 0 and 2 of a burst see the same input and slope.
.param amplitude=0.944 vcm_in=0.5 frequency=500k
.param burst_a=1125.5n burst_b=6125.5n
.param phase='-360*frequency*(burst_a+218.75n)'
.csparam reference={vref} start_a={burst_a} start_b={burst_b} tone={amplitude} tone_frequency={frequency}

* supplies, reference and clock
vsupply vdda 0 pwl(0 0 20n {vdd})
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 50
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vinp_source vinp_ideal 0 sin({vcm_in} {amplitude/2} {frequency} 0 0 {phase})
vinn_source vinn_ideal 0 sin({vcm_in} {-amplitude/2} {frequency} 0 0 {phase})
rinp vinp_ideal vinp 50
rinn vinn_ideal vinn 50

* Burst A: enable at 100 ns, then start so that conversions begin at the clock edges of
* 1125.5, 2125.5 and 3125.5 ns. The first comes before the logic's first idle refresh, which
* is due 16 cycles after the release of reset at 188 ns.
* Burst B: idle from 4125.5 ns, conversions begin at 6125.5, 7125.5 and 8125.5 ns.
venable enable 0 pwl(0 0 100n 0 100.1n {vdd})
vstart start 0 pwl(0 0 1080n 0 1080.1n {vdd} 3600n {vdd} 3600.1n 0 6080n 0 6080.1n {vdd} 8600n {vdd} 8600.1n 0)

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save code msb lsb valid xadc.topp xadc.topn
tran 2n 9160n uic

* Each conversion gives its code 1 us after it begins. Its residue is read after the
* first decision and just before the last one, the cycle-15 rising edge. The post script
* takes the top-node step of one output LSB from the two residues of the same conversion,
* so it is measured in this run. The input a conversion samples is the tone about 15 ns
* before its sampling instant, because the plates lag the input by the tracking time
* constant. That value only centres the window on the code.
let starts = vector(6)
let starts[0] = start_a
let starts[1] = start_a + 1e-6
let starts[2] = start_a + 2e-6
let starts[3] = start_b
let starts[4] = start_b + 1e-6
let starts[5] = start_b + 2e-6
let residue = v(xadc.topp) - v(xadc.topn)
let k = 0
foreach name a0 a1 a2 b0 b1 b2
  let t0 = starts[k]
  let t_first = t0 + 373.5e-9
  let t_last = t0 + 936e-9
  let t_valid = t0 + 990e-9
  let t_read = t0 + 1020e-9
  let tone_phase = 2*pi*tone_frequency*(t0 - start_a - 15e-9)
  let vin_k = tone*sin(tone_phase)
  meas tran code_k find v(code) at=$&t_read
  meas tran msb_k find v(msb) at=$&t_read
  meas tran lsb_k find v(lsb) at=$&t_read
  meas tran valid_peak max v(valid) from=$&t_valid to=$&t_read
  meas tran first_k find residue at=$&t_first
  meas tran last_k find residue at=$&t_last
  let code_round = floor(code_k + 0.5)
  let msb_round = floor(msb_k + 0.5)
  let lsb_round = floor(lsb_k + 0.5)
  let valid_k = valid_peak gt 0.5
  echo "code_$name = $&code_round"
  echo "msb_$name = $&msb_round"
  echo "lsb_$name = $&lsb_round"
  echo "valid_$name = $&valid_k"
  echo "residue_first_$name = $&first_k"
  echo "residue_last_$name = $&last_k"
  echo "vin_$name = $&vin_k"
  let k = k + 1
end
echo "vref_v = $&reference"
.endc

.end
