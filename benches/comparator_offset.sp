* comparator offset bench: the input at which decisions flip, on a slow ramp up and down at VCM

.include $ROOT/cells/comparator.spice

* A tight truncation error keeps the step short through regeneration, where a fixed 100 ps step
* flipped 0.5 mV decisions, and lets it grow while the comparator waits. trtol=1 stopped two
* mismatch draws with a timestep too small.
.option trtol=2

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vdd}

* clock, first rising edge at 20 ns
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n 166)

* differential ramp of -40 to +40 mV and back, 80 decisions each way (1 mV a decision)
* The up ramp spans decisions 3 to 83 and the down ramp decisions 83 to 163.
vinp source_p 0 pwl(0 0.58 145n 0.58 5145n 0.62 10145n 0.58)
vinn source_n 0 pwl(0 0.62 145n 0.62 5145n 0.58 10145n 0.62)
rsource_p source_p inp 50
rsource_n source_n inn 50
ctop_p inp 0 4.7p
ctop_n inn 0 4.7p

xdut inp inn clk out vdda 0 comparator

* receiving logic input and wiring, on its own supply
xload_n load_out out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xload_p load_out out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
cwire out 0 10f

.control
set num_threads=1
save v(clk) v(out) v(vdda) v(inp) v(inn)
tran 20p 10300n 0 1n

meas tran supply avg v(vdda) from=1n to=10n
let half = supply/2
let input = v(inp) - v(inn)

* decisions 3 to 163, read just before each falling edge
let first = 3
let turn = 83
let final = 163
let missing = 0
let flips_up = 0
let flips_down = 0
let flip_up = 0
let flip_down = 0
let previous = -1
let previous_input = 0
let low_start = 0
let high_top = 0
let k = first
while k le final
  let t_clock = -1
  meas tran t_clock when v(clk)=$&half rise=$&k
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
  let sampled = 1e3
  meas tran sampled find input at=$&t_clock
  if sampled gt 1
    let missing = missing + 1
  end
  let decided = level gt half
  if k eq first
    let low_start = decided eq 0
  end
  if k eq turn
    let high_top = decided eq 1
  end
  if k gt first
    if decided ne previous
      if k le turn
        let flips_up = flips_up + 1
        let flip_up = (sampled + previous_input)/2
      else
        let flips_down = flips_down + 1
        let flip_down = (sampled + previous_input)/2
      end
    end
  end
  let previous = decided
  let previous_input = sampled
  let k = k + 1
end

* both ramps must flip exactly once, low at -40 mV and high at +40 mV
let offset_mv = (flip_up + flip_down)/2*1e3
echo "flips_up = $&flips_up"
echo "flips_down = $&flips_down"
echo "missing_measures = $&missing"
if (flips_up eq 1) and (flips_down eq 1) and (missing eq 0) and low_start and high_top and (previous eq 0)
  echo "offset_mv = $&offset_mv"
else
  echo "no offset_mv: a ramp did not flip exactly once, or a measure failed"
end
.endc

.end
