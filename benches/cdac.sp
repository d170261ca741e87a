cdac: LSB-node parasitic, coupling and unit ratios of the drawn array from AC currents

.include $ROOT/cells/cdac.spice

* every port at 0 V; one at a time is driven with 1 V AC and the others' currents give its capacitances
vtopp topp 0 dc 0 ac 0
vlsbp lsbp 0 dc 0 ac 0
vp16 p16 0 dc 0 ac 0
vp8 p8 0 dc 0 ac 0
vp4 p4 0 dc 0 ac 0
vp2 p2 0 dc 0 ac 0
vp1 p1 0 dc 0 ac 0
vpl32 pl32 0 dc 0 ac 0
vpl16 pl16 0 dc 0 ac 0
vpl8 pl8 0 dc 0 ac 0
vpl4 pl4 0 dc 0 ac 0
vpl2 pl2 0 dc 0 ac 0
vpl1 pl1 0 dc 0 ac 0
vtopn topn 0 dc 0 ac 0
vlsbn lsbn 0 dc 0 ac 0
vn16 n16 0 dc 0 ac 0
vn8 n8 0 dc 0 ac 0
vn4 n4 0 dc 0 ac 0
vn2 n2 0 dc 0 ac 0
vn1 n1 0 dc 0 ac 0
vnl32 nl32 0 dc 0 ac 0
vnl16 nl16 0 dc 0 ac 0
vnl8 nl8 0 dc 0 ac 0
vnl4 nl4 0 dc 0 ac 0
vnl2 nl2 0 dc 0 ac 0
vnl1 nl1 0 dc 0 ac 0
vvssa vssa 0 dc 0 ac 0

xdut topp lsbp p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1
+ topn lsbn n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vssa cdac

.control
set num_threads=1
set numdgt=8

* The unit is the LSB array's own capacitance to its node over 63, so that the bridge
* and every LSB unit are counted with the same fringe and strap loads. Each ac run is a
* plot of its own, so its results are kept in variables.

* side P, LSB node driven
alter vlsbp acmag=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let own = (imag(i(vpl32)) + imag(i(vpl16)) + imag(i(vpl8)) + imag(i(vpl4)) + imag(i(vpl2)) + imag(i(vpl1)))/w
let top = imag(i(vtopp))/w
let other = -imag(i(vlsbp))/w - top - own
let lsb32 = imag(i(vpl32))/w
set own_p = "$&own" top_p = "$&top" other_p = "$&other" lsb32_p = "$&lsb32"
alter vlsbp acmag=0

* side P, top node driven
alter vtopp acmag=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let msb16 = imag(i(vp16))/w
let msb = (imag(i(vp16)) + imag(i(vp8)) + imag(i(vp4)) + imag(i(vp2)) + imag(i(vp1)))/w
let direct = (imag(i(vpl32)) + imag(i(vpl16)) + imag(i(vpl8)) + imag(i(vpl4)) + imag(i(vpl2)) + imag(i(vpl1)))/w
set msb16_p = "$&msb16" msb_p = "$&msb" direct_p = "$&direct"
alter vtopp acmag=0

* side N, LSB node driven
alter vlsbn acmag=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let own = (imag(i(vnl32)) + imag(i(vnl16)) + imag(i(vnl8)) + imag(i(vnl4)) + imag(i(vnl2)) + imag(i(vnl1)))/w
let top = imag(i(vtopn))/w
let other = -imag(i(vlsbn))/w - top - own
let lsb32 = imag(i(vnl32))/w
set own_n = "$&own" top_n = "$&top" other_n = "$&other" lsb32_n = "$&lsb32"
alter vlsbn acmag=0

* side N, top node driven
alter vtopn acmag=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let msb16 = imag(i(vn16))/w
let msb = (imag(i(vn16)) + imag(i(vn8)) + imag(i(vn4)) + imag(i(vn2)) + imag(i(vn1)))/w
let direct = (imag(i(vnl32)) + imag(i(vnl16)) + imag(i(vnl8)) + imag(i(vnl4)) + imag(i(vnl2)) + imag(i(vnl1)))/w
set msb16_n = "$&msb16" msb_n = "$&msb" direct_n = "$&direct"
alter vtopn acmag=0

let unit_p = $own_p/63
let unit_n = $own_n/63
let p_units_p = $other_p/unit_p
let p_units_n = $other_n/unit_n
let c_units_p = $top_p/unit_p - 1
let c_units_n = $top_n/unit_n - 1
let p_worse = p_units_p
if p_units_n > p_units_p
  let p_worse = p_units_n
end
let c_worse = c_units_p
if abs(c_units_n) > abs(c_units_p)
  let c_worse = c_units_n
end
let unit_ff_p = unit_p*1e15
let unit_ff_n = unit_n*1e15
let unit_msb_ff_p = $msb16_p/16*1e15
let unit_msb_ff_n = $msb16_n/16*1e15
let unit_lsb32_ff_p = $lsb32_p/32*1e15
let unit_lsb32_ff_n = $lsb32_n/32*1e15

* The LSB plates' own coupling to the top node bypasses the bridge and adds to their bits' weights.
let direct_units_p = $direct_p/unit_p
let direct_units_n = $direct_n/unit_n

* LSB unit and bridge against the MSB unit (all 31 MSB units of the side). The bridge is every
* capacitance between the LSB node and the top node, so its ratio holds c as well.
let unit_msb_p = $msb_p/31
let unit_msb_n = $msb_n/31
let lsb_ratio_p = unit_p/unit_msb_p
let lsb_ratio_n = unit_n/unit_msb_n
let bridge_ratio_p = $top_p/unit_msb_p
let bridge_ratio_n = $top_n/unit_msb_n
let unit_mismatch = abs(lsb_ratio_p - 1)
if abs(lsb_ratio_n - 1) > unit_mismatch
  let unit_mismatch = abs(lsb_ratio_n - 1)
end
if abs(bridge_ratio_p - 1) > unit_mismatch
  let unit_mismatch = abs(bridge_ratio_p - 1)
end
if abs(bridge_ratio_n - 1) > unit_mismatch
  let unit_mismatch = abs(bridge_ratio_n - 1)
end
let unit_msb_all_ff_p = unit_msb_p*1e15
let unit_msb_all_ff_n = unit_msb_n*1e15

* A unit far from 150 fF means a lost or shorted LSB array: print no figure, so that the row fails.
if unit_ff_p < 120 or unit_ff_p > 190 or unit_ff_n < 120 or unit_ff_n > 190 or unit_msb_all_ff_p < 120 or unit_msb_all_ff_p > 190 or unit_msb_all_ff_n < 120 or unit_msb_all_ff_n > 190
  echo "cdac: unit capacitance out of range, LSB P $&unit_ff_p fF, N $&unit_ff_n fF, MSB P $&unit_msb_all_ff_p fF, N $&unit_msb_all_ff_n fF"
else
  echo "p_units = $&p_worse"
  echo "c_units = $&c_worse"
  echo "p_units_p = $&p_units_p"
  echo "p_units_n = $&p_units_n"
  echo "c_units_p = $&c_units_p"
  echo "c_units_n = $&c_units_n"
  echo "unit_ff_p = $&unit_ff_p"
  echo "unit_ff_n = $&unit_ff_n"
  echo "unit_msb_ff_p = $&unit_msb_ff_p"
  echo "unit_msb_ff_n = $&unit_msb_ff_n"
  echo "unit_lsb32_ff_p = $&unit_lsb32_ff_p"
  echo "unit_lsb32_ff_n = $&unit_lsb32_ff_n"
  echo "direct_units_p = $&direct_units_p"
  echo "direct_units_n = $&direct_units_n"
  echo "unit_msb_all_ff_p = $&unit_msb_all_ff_p"
  echo "unit_msb_all_ff_n = $&unit_msb_all_ff_n"
  echo "lsb_ratio_p = $&lsb_ratio_p"
  echo "lsb_ratio_n = $&lsb_ratio_n"
  echo "bridge_ratio_p = $&bridge_ratio_p"
  echo "bridge_ratio_n = $&bridge_ratio_n"
  echo "unit_mismatch = $&unit_mismatch"
end
.endc

.end
