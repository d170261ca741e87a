* SAR converter, conversions started 1 us and 300 ns after leaving power-down

.param vd=0.3137 vcm_in=0.5
.csparam reference={vref} differential={vd} supply={vdd}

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

* Burst A: enable at 260 ns, conversions begin at 1250, 2250 and 3250 ns, the run ends at
* 4250 ns, and one more conversion begins from the enabled idle at 4562.5 ns, while VCM is
* still high from the parked plates.
* Burst B: power-down from 5650 ns, enable at 7260 ns, conversions begin at 7500, 8500 and 9500 ns.
venable enable 0 pwl(0 0 260n 0 260.1n {vdd} 5650n {vdd} 5650.1n 0 7260n 0 7260.1n {vdd})
vstart start 0 pwl(0 0 1210n 0 1210.1n {vdd} 4200n {vdd} 4200.1n 0 4530n 0 4530.1n {vdd} 4580n {vdd} 4580.1n 0
+ 7450n 0 7450.1n {vdd} 10450n {vdd} 10450.1n 0)

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save code msb lsb valid enable vdda vref xadc.vcm xadc.topp xadc.topn vsupply#branch vreference#branch
tran 2n 10600n uic

* waveforms for the datasheet's wake-up plot
set wr_singlescale
set wr_vecnames
wrdata wakeup_waves.txt v(enable) v(xadc.vcm) v(xadc.topp) v(xadc.topn) v(valid)

* Each conversion k begins at a clock edge t0 and gives its code 1 us later, which
* holds until the next conversion ends or enable falls. Its residue is read after the
* first decision and just before the last one, the cycle-15 rising edge. The post script
* takes the top-node step of one output LSB from the two residues of the same
* conversion, so it is measured in this run.
let starts = vector(5)
let starts[0] = 1250.5e-9
let starts[1] = 3250.5e-9
let starts[2] = 4563e-9
let starts[3] = 7500.5e-9
let starts[4] = 9500.5e-9
let residue = v(xadc.topp) - v(xadc.topn)
let k = 0
foreach name 1us 1us_settled after_run 300ns 300ns_settled
  let t0 = starts[k]
  let t_first = t0 + 373.5e-9
  let t_last = t0 + 936e-9
  let t_valid = t0 + 990e-9
  let t_valid_end = t0 + 1060e-9
  let t_read = t0 + 1050e-9
  meas tran code_k find v(code) at=$&t_read
  meas tran msb_k find v(msb) at=$&t_read
  meas tran lsb_k find v(lsb) at=$&t_read
  meas tran valid_peak max v(valid) from=$&t_valid to=$&t_valid_end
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
  let k = k + 1
end
echo "vd_v = $&differential"
echo "vref_v = $&reference"

* VCM at the first sampling instant of each burst, against its nominal 0.6 VREF
* and against a settled conversion
meas tran vcm_a1 find v(xadc.vcm) at=1468.75n
meas tran vcm_a3 find v(xadc.vcm) at=3468.75n
meas tran vcm_b1 find v(xadc.vcm) at=7718.75n
meas tran vcm_b3 find v(xadc.vcm) at=9718.75n
meas tran vcm_after_run find v(xadc.vcm) at=4781.25n
let vcm_after_run_mv = (vcm_after_run - 0.6*reference)*1e3
echo "vcm_after_run_mv = $&vcm_after_run_mv"
let vcm_error_1us = abs(vcm_a1 - 0.6*reference)*1e3
let vcm_error_300ns = abs(vcm_b1 - 0.6*reference)*1e3
let vcm_drift_1us = (vcm_a1 - vcm_a3)*1e3
let vcm_drift_300ns = (vcm_b1 - vcm_b3)*1e3
echo "vcm_error_mv = $&vcm_error_1us"
echo "vcm_error_300ns_mv = $&vcm_error_300ns"
echo "vcm_drift_mv = $&vcm_drift_1us"
echo "vcm_drift_300ns_mv = $&vcm_drift_300ns"

* Supply and reference energy of the conversion that starts from an enabled idle,
* with the fast VCM leg on while it tracks, and of the next one in the run
meas tran supply_idle integ vsupply#branch from=1250.5n to=2250.5n
meas tran reference_idle integ vreference#branch from=1250.5n to=2250.5n
meas tran supply_run integ vsupply#branch from=2250.5n to=3250.5n
meas tran reference_run integ vreference#branch from=2250.5n to=3250.5n
let energy_idle = -(supply_idle*supply + reference_idle*reference)*1e12
let energy_run_supply = -supply_run*supply*1e12
let energy_run_reference = -reference_run*reference*1e12
let energy_run = energy_run_supply + energy_run_reference
let energy_extra = energy_idle - energy_run
echo "energy_from_idle_pj = $&energy_idle"
echo "energy_in_run_pj = $&energy_run"
echo "energy_in_run_supply_pj = $&energy_run_supply"
echo "energy_in_run_reference_pj = $&energy_run_reference"
echo "energy_idle_extra_pj = $&energy_extra"

* One conversion every microsecond, so the energy of one in a run in pJ is the
* power of continuous conversion of this one DC input (vd) in uW.
echo "power_in_run_uw = $&energy_run"
.endc

.end
