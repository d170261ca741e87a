* comparator bench: decision time, errors and power at VCM - 10 mV

.include $ROOT/cells/comparator.spice

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vdd}

* clock, first rising edge at 20 ns
vclk clock_source 0 pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n 17)
rclock clock_source clk 50

* inputs at 0.59 V common mode, changed at each falling clock edge
* Differential input by cycle (mV): -50, then +-0.5 alternating with +50, -50, +300 and -300 placed so that every small-input decision flips out.
vinp source_p 0 pwl(0n 0.56500 51.25n 0.56500 51.35n 0.59025 113.75n 0.59025 113.85n 0.58975 176.25n 0.58975 176.35n 0.59025
+ 238.75n 0.59025 238.85n 0.58975 301.25n 0.58975 301.35n 0.61500 363.75n 0.61500 363.85n 0.58975 426.25n 0.58975 426.35n 0.56500
+ 488.75n 0.56500 488.85n 0.59025 551.25n 0.59025 551.35n 0.74000 613.75n 0.74000 613.85n 0.58975 676.25n 0.58975 676.35n 0.44000
+ 738.75n 0.44000 738.85n 0.59025 801.25n 0.59025 801.35n 0.58975 863.75n 0.58975 863.85n 0.59025 926.25n 0.59025 926.35n 0.58975
+ 988.75n 0.58975 988.85n 0.59025)
vinn source_n 0 pwl(0n 0.61500 51.25n 0.61500 51.35n 0.58975 113.75n 0.58975 113.85n 0.59025 176.25n 0.59025 176.35n 0.58975
+ 238.75n 0.58975 238.85n 0.59025 301.25n 0.59025 301.35n 0.56500 363.75n 0.56500 363.85n 0.59025 426.25n 0.59025 426.35n 0.61500
+ 488.75n 0.61500 488.85n 0.58975 551.25n 0.58975 551.35n 0.44000 613.75n 0.44000 613.85n 0.59025 676.25n 0.59025 676.35n 0.74000
+ 738.75n 0.74000 738.85n 0.58975 801.25n 0.58975 801.35n 0.59025 863.75n 0.59025 863.85n 0.58975 926.25n 0.58975 926.35n 0.59025
+ 988.75n 0.59025 988.85n 0.58975)
rsource_p source_p inp 50
rsource_n source_n inn 50

* top nodes of the array, so kickback lands where it would
ctop_p inp 0 4.7p
ctop_n inn 0 4.7p

xdut inp inn clk out vdda 0 comparator

* receiving logic input and wiring, on its own supply
xload_n load_out out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xload_p load_out out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
cwire out 0 10f

.control
set num_threads=1
save v(clk) v(out) v(vdda) v(inp) v(inn) i(vvdda)
* A 100 ps step let a 0.5 mV decision flip during regeneration at ff_hot, and a 20 ps step stopped on
* "timestep too small" at the second clock edge on the extracted comparator at ss with bcs passives
* (a crossing), so the step is held at 10 ps.
tran 10p 1600n 0 10p

meas tran supply avg v(vdda) from=1n to=10n
let half = supply/2

* expected out and small-input cycles
compose expected values 0 1 0 1 0 1 0 0 1 1 0 0 1 0 1 0 1
compose small values 0 1 1 1 1 0 1 0 1 0 1 0 1 1 1 1 1
let cycles = 17

let worst = 0
let wrong = 0
let missing = 0
let k = 0
while k < cycles
  let rise_number = k + 1
  let t_clock = -1
  meas tran t_clock when v(clk)=$&half rise=$&rise_number
  if t_clock lt 0
    let missing = missing + 1
  end
  let t_read = t_clock + 31.2e-9
  * -1 marks a measure that found nothing; the extracted output can read a little below ground.
  let level = -1
  meas tran level find v(out) at=$&t_read
  if level lt -0.5
    let missing = missing + 1
  end
  let decided = level gt half
  let wrong = wrong + abs(decided - expected[k])
  if small[k] gt 0
    let t_out = -1
    meas tran t_out when v(out)=$&half cross=1 td=$&t_clock
    if t_out lt 0
      let missing = missing + 1
      let t_out = t_read
    end
    let delay = t_out - t_clock
    if delay gt worst
      let worst = delay
    end
  end
  let k = k + 1
end

* clocked window, cycles 0 to 15
meas tran supply_current avg i(vvdda) from=20n to=1020n
* idle with the clock low
meas tran idle_current avg i(vvdda) from=1300n to=1600n

let decision_ns = worst*1e9
let power_uw = -supply_current*supply*1e6
let energy_pj = power_uw/16
let leakage_ua = -idle_current*1e6
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"
echo "power_uw = $&power_uw"
echo "energy_pj = $&energy_pj"
echo "leakage_ua = $&leakage_ua"
echo "missing_measures = $&missing"
.endc

.end
