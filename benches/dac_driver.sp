dac_driver settling, three-state leakage and power-down

.include $ROOT/cells/dac_driver.spice

* supplies, vref through 50 ohm and no decoupling
vdda vdda 0 {vdd}
vref_src vref_ideal 0 {vref}
rref vref_ideal vref 50
vtop top 0 0.6

* control, 100 ps edges
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 900n 0 900.1n {vdd})
vpark park 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vsample sample 0 pwl(0 0 200n 0 200.1n {vdd} 600n {vdd} 600.1n 0)

* bits alternate, then d10 alone flips at 700 ns and the rest at 800 ns
vd10 d10 0 pwl(0 0 700n 0 700.1n {vdd})
vd9 d9 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
vd8 d8 0 pwl(0 0 800n 0 800.1n {vdd})
vd7 d7 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
vd6 d6 0 pwl(0 0 800n 0 800.1n {vdd})
vd5 d5 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
vd4 d4 0 pwl(0 0 800n 0 800.1n {vdd})
vd3 d3 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
vd2 d2 0 pwl(0 0 800n 0 800.1n {vdd})
vd1 d1 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
vd0 d0 0 pwl(0 0 800n 0 800.1n {vdd})

xdut d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample park pd p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1 n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vref vdda 0 dac_driver

* cdac plates, one unit is 10u x 10u
xc_p16 top p16 cap_cmim w=10u l=160u
xc_p8 top p8 cap_cmim w=10u l=80u
xc_p4 top p4 cap_cmim w=10u l=40u
xc_p2 top p2 cap_cmim w=10u l=20u
xc_p1 top p1 cap_cmim w=10u l=10u
xc_pl32 top pl32 cap_cmim w=10u l=320u
xc_pl16 top pl16 cap_cmim w=10u l=160u
xc_pl8 top pl8 cap_cmim w=10u l=80u
xc_pl4 top pl4 cap_cmim w=10u l=40u
xc_pl2 top pl2 cap_cmim w=10u l=20u
xc_pl1 top pl1 cap_cmim w=10u l=10u
xc_n16 top n16 cap_cmim w=10u l=160u
xc_n8 top n8 cap_cmim w=10u l=80u
xc_n4 top n4 cap_cmim w=10u l=40u
xc_n2 top n2 cap_cmim w=10u l=20u
xc_n1 top n1 cap_cmim w=10u l=10u
xc_nl32 top nl32 cap_cmim w=10u l=320u
xc_nl16 top nl16 cap_cmim w=10u l=160u
xc_nl8 top nl8 cap_cmim w=10u l=80u
xc_nl4 top nl4 cap_cmim w=10u l=40u
xc_nl2 top nl2 cap_cmim w=10u l=20u
xc_nl1 top nl1 cap_cmim w=10u l=10u

.control
set num_threads=1
save v(p16) v(p8) v(p4) v(p2) v(p1) v(pl32) v(pl16) v(pl8) v(pl4) v(pl2) v(pl1) v(n16) v(n8) v(n4) v(n2) v(n1) v(nl32) v(nl16) v(nl8) v(nl4) v(nl2) v(nl1) v(d10) v(sample) v(vref) v(vdda) i(vdda) i(vref_src)
tran 50p 1u

* logic levels in every state
* One row of expected plate levels (in VREF) for each check time, in the order of the
* plates list. The floating MSB plates at 590 ns are not judged (9).
set plates = ( p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1 n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 )
compose expect_90n values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_190n values 1 1 1 1 1 1 0 1 0 1 0 1 1 1 1 1 0 1 0 1 0 1
compose expect_590n values 9 9 9 9 9 1 0 1 0 1 0 9 9 9 9 9 0 1 0 1 0 1
compose expect_690n values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose expect_790n values 1 1 0 1 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0 1 0 1
compose expect_890n values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose expect_990n values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let errors = 0
let checked = 0
foreach t 90n 190n 590n 690n 790n 890n 990n
  let expect = expect_$t
  let k = 0
  foreach plate $plates
    if expect[k] lt 2
      let level = -1
      meas tran level find v($plate) at=$t
      let errors = errors + (abs(level - expect[k]) gt 0.1)
      let checked = checked + 1
    end
    let k = k + 1
  end
end

* 16-unit plates at 700 ns, p16 rising and n16 falling
meas tran vdda_level find v(vdda) at=10n
let half = vdda_level/2
meas tran t_bit_rise when v(d10)=$&half rise=1
meas tran t_plate_rise when v(p16)=0.632 rise=1 from=650n
meas tran t_plate_fall when v(n16)=0.368 fall=1 from=650n
meas tran p16_settled find v(p16) at=731.25n
meas tran n16_settled find v(n16) at=731.25n
let tau_rise_ns = (t_plate_rise - t_bit_rise)*1e9
let tau_fall_ns = (t_plate_fall - t_bit_rise)*1e9
let tau_ns = max(tau_rise_ns, tau_fall_ns)
let settle_error_mv = max(abs(p16_settled - 1.0), abs(n16_settled))*1e3

* drivers wait for the sampler to open
meas tran t_sample_fall when v(sample)=$&half fall=1
meas tran t_drive when v(p16)=0.95 fall=1 from=600n
let drive_delay_ns = (t_drive - t_sample_fall)*1e9

* park to sample hand-over, no plate may dip
meas tran park_low min v(p16) from=195n to=230n
meas tran park_vref find v(vref) at=195n
let park_dip_mv = (park_vref - park_low)*1e3

* floating MSB plates while sample is high
meas tran hiz_start_p find v(p16) at=400n
meas tran hiz_end_p find v(p16) at=587.5n
meas tran hiz_start_n find v(n1) at=400n
meas tran hiz_end_n find v(n1) at=587.5n
let hiz_leak_mv = max(abs(hiz_start_p - hiz_end_p), abs(hiz_start_n - hiz_end_n))*1e3

* power-down supply current
meas tran pd_vdda avg i(vdda) from=40n to=95n
meas tran pd_vref avg i(vref_src) from=40n to=95n
let pd_current_ua = -(pd_vdda + pd_vref)*1e6

echo "tau_ns = $&tau_ns"
echo "tau_rise_ns = $&tau_rise_ns"
echo "tau_fall_ns = $&tau_fall_ns"
echo "settle_error_mv = $&settle_error_mv"
echo "drive_delay_ns = $&drive_delay_ns"
echo "park_dip_mv = $&park_dip_mv"
echo "hiz_leak_mv = $&hiz_leak_mv"
echo "pd_current_ua = $&pd_current_ua"
echo "logic_errors = $&errors"
echo "logic_checks = $&checked"
.endc

.end
