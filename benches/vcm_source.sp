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

xdut vref vcm pd fast vdda 0 vcm_source

* both sides' LSB arrays and samplers, about 29 pF
xc_load vcm 0 cap_cmim w=139u l=139u

.control
set num_threads=1
save v(vcm) i(vdda) i(vref_src)
tran 1n 40u

meas tran pd_vdda avg i(vdda) from=20n to=90n
meas tran pd_vref avg i(vref_src) from=20n to=90n
meas tran vcm_600n find v(vcm) at=600n
meas tran vcm_final avg v(vcm) from=39u to=40u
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
.endc

.end
