* comparator noise bench: input-referred noise estimated from .noise of the frozen integration phase and the drains' reset kT/C

.include $ROOT/cells/comparator.spice

* KLU breaks .noise
.option sparse

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vdd}

* clocked copy at VCM with 0.5 mV, for the integration time
vclk clock_source 0 pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n 3)
rclock clock_source clk 50
vinp source_p 0 0.60025
vinn source_n 0 0.59975
xr_source_p source_p inp 0 rppd w=10u l=1.7u
xr_source_n source_n inn 0 rppd w=10u l=1.7u
ctop_p inp 0 4.7p
ctop_n inn 0 4.7p
xdut inp inn clk out vdda 0 comparator
xload_n load_out out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xload_p load_out out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
cwire out 0 10f

* the same with the input reversed, for the integration gain
* Taking the gain from the two signs cancels any offset of the block from the drains' difference.
vinp_reversed reversed_source_p 0 0.59975
vinn_reversed reversed_source_n 0 0.60025
xr_reversed_p reversed_source_p reversed_inp 0 rppd w=10u l=1.7u
xr_reversed_n reversed_source_n reversed_inn 0 rppd w=10u l=1.7u
creversed_top_p reversed_inp 0 4.7p
creversed_top_n reversed_inn 0 4.7p
xreversed reversed_inp reversed_inn clk reversed_out vdda 0 comparator
xreversed_load_n reversed_load_out reversed_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xreversed_load_p reversed_load_out reversed_out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
creversed_wire reversed_out 0 10f

* frozen copy: clock high, latch nodes held at the supply
* The drains are held at their mid-integration level, which the transient sets below. The output is the
* difference of the two hold currents, so the input-referred density does not depend on the 10 kohm scale.
vclock_high clock_high 0 {vdd}
vcm cm 0 0.6
vdiff frozen_source_p cm dc 0 ac 1
xr_frozen_p frozen_source_p frozen_inp 0 rppd w=10u l=1.7u
xr_frozen_n cm frozen_inn 0 rppd w=10u l=1.7u
cfrozen_top_p frozen_inp 0 4.7p
cfrozen_top_n frozen_inn 0 4.7p
xfrozen frozen_inp frozen_inn clock_high frozen_out vdda 0 comparator
vhold_p xfrozen.drain_p 0 1
vhold_n xfrozen.drain_n 0 1
vlatch_p xfrozen.latch_p 0 {vdd}
vlatch_n xfrozen.latch_n 0 {vdd}
hsense_p sense_p 0 vhold_p 1e4
hsense_n sense_n 0 vhold_n 1e4

* resistance and temperature for the rppd noise check
iprobe 0 probe 1m
xr_probe probe 0 0 rppd w=10u l=1.7u
btemperature temperature 0 v=temper

.control
set num_threads=1
save v(clk) v(xdut.drain_p) v(xdut.drain_n) v(xdut.latch_p) v(xdut.latch_n) v(vdda) v(inp) v(inn)
+ v(xreversed.drain_p) v(xreversed.drain_n) v(reversed_inp) v(reversed_inn)
tran 5p 160n 0 10p

* integration time at the third clock edge
* T runs from the drains' first 10 mV of fall to the moment the latch nodes are 50 mV below the supply,
* where the latch NMOS have taken over from the pair. The clock buffer's delay is left out of T.
meas tran supply avg v(vdda) from=1n to=10n
let half = supply/2
let drain_cm = (v(xdut.drain_p)+v(xdut.drain_n))/2
let latch_cm = (v(xdut.latch_p)+v(xdut.latch_n))/2
let start_level = supply - 0.01
let end_level = supply - 0.05
let t_clock = -1
let t_start = -1
let t_end = -1
meas tran t_clock when v(clk)=$&half rise=3
meas tran t_start when drain_cm=$&start_level fall=1 td=$&t_clock
meas tran t_end when latch_cm=$&end_level fall=1 td=$&t_clock
let t_mid = (t_start + t_end)/2
let hold_level = -1
meas tran hold_level find drain_cm at=$&t_mid
let integration_ns = (t_end - t_start)*1e9
let timing_ok = (t_clock gt 0) and (t_start gt t_clock) and (t_end gt t_start) and (t_end lt t_clock + 3e-9)
let timing_ok = timing_ok and (hold_level gt 0) and (hold_level lt supply)

* integration gain: the drains' difference at the end of T over the input, from both signs
let drain_difference = v(xdut.drain_n) - v(xdut.drain_p)
let reversed_difference = v(xreversed.drain_n) - v(xreversed.drain_p)
let input_difference = v(inp) - v(inn)
let reversed_input = v(reversed_inp) - v(reversed_inn)
let forward = 0
let reversed = 0
let forward_input = 0
let backward_input = 0
meas tran forward find drain_difference at=$&t_end
meas tran reversed find reversed_difference at=$&t_end
meas tran forward_input find input_difference at=$&t_clock
meas tran backward_input find reversed_input at=$&t_clock
let gain = (forward - reversed)/(forward_input - backward_input)
let offset_mv = -(forward + reversed)/2/gain*1e3
let gain_ok = (forward_input gt 0) and (backward_input lt 0) and (gain gt 1)

* frozen operating point
alter vhold_p dc = $&hold_level
alter vhold_n dc = $&hold_level
save all
op
let resistance = v(probe)/1e-3
let kelvin = v(temperature) + 273.15
let pair_current_ua = -i(vhold_p)*1e6

* drain capacitance for the reset kT/C, from the frozen drain's susceptance at 1 MHz
* The precharge switch opens as the clock rises and leaves kT/C on each drain, a difference that the
* integration does not remove, so it goes to the input through the gain measured above. The AC run
* comes before .noise, which takes the next AC plot's name for itself.
alter @vdiff[acmag] = 0
alter @vhold_p[acmag] = 1
ac lin 1 1e6 1e6
let drain_ff = abs(imag(i(vhold_p)))/(2*pi*1e6)*1e15
let capacitance_ok = (drain_ff gt 1) and (drain_ff lt 1000)
alter @vhold_p[acmag] = 0
alter @vdiff[acmag] = 1

* white input-referred density S, the floor between flicker noise and the input network
noise v(sense_p,sense_n) vdiff dec 20 1e6 1e10 1
setplot noise1
let density = inoise_spectrum^2
let gain2 = onoise_spectrum^2/density
let rppd_part = (onoise_n.xr_frozen_p.nr1^2 + onoise_n.xr_frozen_n.nr1^2)/gain2
let floor = vecmin(density)
let last = length(density) - 1
let index = -1
let k = 0
while k le last
  if density[k] le floor
    let index = k
  end
  let k = k + 1
end

* the two rppd must give 4kTR each, and the comparator most of S
* The extracted netlist renames its devices, so the share is the block's as a whole, not the pair's.
let s = density[index]
let floor_mhz = frequency[index]/1e6
let rppd_ratio = rppd_part[index]/(2*4*1.380649e-23*op1.kelvin*op1.resistance)
let block_share = 1 - rppd_part[index]/s
let noise_ok = (index gt 0) and (index lt last) and (rppd_ratio gt 0.9) and (rppd_ratio lt 1.1) and (block_share gt 0.5)

echo "integration_ns = $&tran1.integration_ns"
echo "hold_v = $&tran1.hold_level"
echo "pair_current_ua = $&op1.pair_current_ua"
echo "floor_mhz = $&floor_mhz"
echo "rppd_noise_ratio = $&rppd_ratio"
echo "block_share = $&block_share"
echo "density_v2hz = $&s"
echo "integration_gain = $&tran1.gain"
echo "systematic_offset_mv = $&tran1.offset_mv"
echo "drain_ff = $&ac1.drain_ff"
if tran1.timing_ok and noise_ok and tran1.gain_ok and ac1.capacitance_ok
  let white_mv = sqrt(s/(2*tran1.integration_ns*1e-9))*1e3
  let reset_mv = sqrt(2*1.380649e-23*op1.kelvin/(ac1.drain_ff*1e-15))/tran1.gain*1e3
  let sigma_mv = sqrt(white_mv^2 + reset_mv^2)
  echo "white_mv = $&white_mv"
  echo "reset_mv = $&reset_mv"
  echo "sigma_mv = $&sigma_mv"
else
  echo "no sigma_mv: a timing, gain, capacitance or noise check failed"
end
.endc

.end
