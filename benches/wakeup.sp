* SAR converter, conversions started 1 us and 300 ns after leaving power-down

.param vd=0.3137 vcm_in=0.5
.csparam reference={vref}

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

* Burst A: enable at 260 ns, conversions begin at 1250, 2250 and 3250 ns.
* Burst B: power-down from 4600 ns, enable at 6210 ns, conversions begin at 6500, 7500 and 8500 ns.
venable enable 0 pwl(0 0 260n 0 260.1n {vdd} 4600n {vdd} 4600.1n 0 6210n 0 6210.1n {vdd})
vstart start 0 pwl(0 0 1210n 0 1210.1n {vdd} 4200n {vdd} 4200.1n 0 6450n 0 6450.1n {vdd} 9450n {vdd} 9450.1n 0)

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save code vdda vref xadc.vcm
tran 2n 9800n uic

meas tran code_a1 find v(code) at=2500n
meas tran code_a3 find v(code) at=4500n
meas tran code_b1 find v(code) at=7750n
meas tran code_b3 find v(code) at=9750n
let a1 = floor(code_a1 + 0.5)
let a3 = floor(code_a3 + 0.5)
let b1 = floor(code_b1 + 0.5)
let b3 = floor(code_b3 + 0.5)
echo "code_1us = $&a1"
echo "code_1us_settled = $&a3"
echo "code_300ns = $&b1"
echo "code_300ns_settled = $&b3"
let error_1us = abs(a1 - a3)
let error_300ns = abs(b1 - b3)
echo "error_lsb = $&error_1us"
echo "error_300ns_lsb = $&error_300ns"

* VCM at the first sampling instant of each burst, against its nominal 0.6 VREF
* and against a settled conversion
meas tran vcm_a1 find v(xadc.vcm) at=1468.75n
meas tran vcm_a3 find v(xadc.vcm) at=3468.75n
meas tran vcm_b1 find v(xadc.vcm) at=6718.75n
meas tran vcm_b3 find v(xadc.vcm) at=8718.75n
let vcm_error_1us = abs(vcm_a1 - 0.6*reference)*1e3
let vcm_error_300ns = abs(vcm_b1 - 0.6*reference)*1e3
let vcm_drift_1us = (vcm_a1 - vcm_a3)*1e3
let vcm_drift_300ns = (vcm_b1 - vcm_b3)*1e3
echo "vcm_error_mv = $&vcm_error_1us"
echo "vcm_error_300ns_mv = $&vcm_error_300ns"
echo "vcm_drift_mv = $&vcm_drift_1us"
echo "vcm_drift_300ns_mv = $&vcm_drift_300ns"
.endc

.end
