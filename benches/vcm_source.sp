vcm_source wake-up from power-down with the fast leg

.csparam reference={vref}

.include $ROOT/cells/vcm_source.spice

* supplies
vdda vdda 0 {vdd}
vref_src vref_ideal 0 {vref}
rref vref_ideal vref 50

* logic, 100 ps edges
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vfast fast 0 pwl(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)

xdut vref vcm half pd fast vdda 0 vcm_source

* both sides' top nodes and samplers on vcm, about 9.6 pF, and both LSB nodes on half, about 19.4 pF
xc_load vcm 0 cap_cmim w=80u l=80u
xc_load_half half 0 cap_cmim w=113u l=113u

.control
set num_threads=1
save v(vcm) v(half) i(vdda) i(vref_src)
tran 1n 40u

meas tran pd_vdda avg i(vdda) from=20n to=90n
meas tran pd_vref avg i(vref_src) from=20n to=90n
meas tran vcm_600n find v(vcm) at=600n
meas tran vcm_final avg v(vcm) from=39u to=40u
meas tran half_600n find v(half) at=600n
meas tran half_final avg v(half) from=39u to=40u
meas tran weak_ref avg i(vref_src) from=39u to=40u

let vcm_error_500ns_mv = (vcm_600n - vcm_final)*1e3
let vcm_mv = vcm_final*1e3
let weak_current_ua = -weak_ref*1e6
let pd_current_ua = -(pd_vdda + pd_vref)*1e6
let nominal = 0.6*reference
let level_error_mv = max(abs(vcm_600n - nominal), abs(vcm_final - nominal))*1e3
echo "vcm_error_500ns_mv = $&vcm_error_500ns_mv"
echo "vcm_mv = $&vcm_mv"
echo "weak_current_ua = $&weak_current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "level_error_mv = $&level_error_mv"

* LSB reset level, which only has to keep both LSB nodes within the rails
let half_mv = half_final*1e3
let half_error_500ns_mv = (half_600n - half_final)*1e3
let half_level_error_mv = max(abs(half_600n - 0.5*reference), abs(half_final - 0.5*reference))*1e3
echo "half_mv = $&half_mv"
echo "half_error_500ns_mv = $&half_error_500ns_mv"
echo "half_level_error_mv = $&half_level_error_mv"
.endc

.end
