* SAR converter, supply and reference current in power-down with the clock stopped

* supplies, reference and clock
vsupply vdda 0 pwl(0 0 20n {vdd})
vreference vref_source 0 pwl(0 0 20n {vref})
rreference vref_source vref 50
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n 16)
rclock clock_source clk 50
vreset rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vinp_source vinp_ideal 0 0.75
vinn_source vinn_ideal 0 0.25
rinp vinp_ideal vinp 50
rinn vinn_ideal vinn 50

* Awake for 900 ns, then enable falls and the clock stops after its sixteenth pulse.
venable enable 0 pwl(0 0 100n 0 100.1n {vdd} 1000n {vdd} 1000.1n 0)
vstart start 0 0

.include $ROOT/benches/harness.spice

.control
set num_threads=1
save vdda vref vsupply#branch vreference#branch xadc.vcm xadc.topp xadc.lsbp vinp_source#branch vinn_source#branch
tran 1n 4000n uic

meas tran supply_current avg vsupply#branch from=2000n to=4000n
meas tran reference_current avg vreference#branch from=2000n to=4000n
let supply_ua = -supply_current*1e6
let reference_ua = -reference_current*1e6
let total_ua = supply_ua + reference_ua
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"
echo "current_ua = $&total_ua"

* input pins' leakage, current into each pin, from its source through the off sampling switches
meas tran input_p avg vinp_source#branch from=2000n to=4000n
meas tran input_n avg vinn_source#branch from=2000n to=4000n
let input_p_na = -input_p*1e9
let input_n_na = -input_n*1e9
echo "input_leak_p_na = $&input_p_na"
echo "input_leak_n_na = $&input_n_na"

meas tran vcm_end find v(xadc.vcm) at=4000n
echo "vcm_v = $&vcm_end"
.endc

.end
