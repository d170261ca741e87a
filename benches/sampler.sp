sampler bench: tracking, top and LSB reset, stress and power-down leakage

.include $ROOT/cells/sampler.spice

* conversion starts 100 ns (vin 0 V) and 1100 ns (vin 1 V), idle from 2100 ns, power-down from 2300 ns
.param t0=100n t1=1100n tidle=2100n tpd=2300n tr=100p
.param ts0='t0+218.75n' ts1='t1+218.75n'

* supplies and input
vdd_a vdda 0 'vdd'
vss_a vssa 0 0
vin_src vin_s 0 pwl(0 0 600n 0 '600n+tr' 1.0)
rin vin_s vin 50
vcm_src vcm_s 0 pwl(0 0.6 tpd 0.6 'tpd+100n' 0)
rcm vcm_s vcm 2.5k
ccm vcm 0 30p

* logic inputs
vreset reset 0 pwl(0 0 20n 0 '20n+tr' 'vdd' ts0 'vdd' 'ts0+tr' 0
+ t1 0 't1+tr' 'vdd' ts1 'vdd' 'ts1+tr' 0 tidle 0 'tidle+tr' 'vdd')
vsample sample 0 pwl(0 0 't0+31.25n' 0 't0+31.35n' 'vdd' 't0+250n' 'vdd' 't0+250.1n' 0
+ 't1+31.25n' 0 't1+31.35n' 'vdd' 't1+250n' 'vdd' 't1+250.1n' 0)
vpd pd 0 pwl(0 0 tpd 0 'tpd+tr' 'vdd')

* plate drivers
* The bench starts idle with the plates parked at VREF and reset rising at 20 ns. Every plate is parked at
* VREF from each start, floats while sample is high and
* then takes the starting pattern (b16 at VREF). The gates open 0.5 ns after sample falls. Idle parks
* the plates again and pd takes them to VSS. The series resistors give the drivers' 3.4 ns.
vlev_msb drv16_s 0 pwl(0 'vref' tpd 'vref' 'tpd+tr' 0)
rdrv_msb drv16_s drv16 50
vlev_rest drv_rest_s 0 pwl(0 'vref' 't0+250n' 'vref' 't0+250.1n' 0
+ t1 0 't1+tr' 'vref' 't1+250n' 'vref' 't1+250.1n' 0
+ tidle 0 'tidle+tr' 'vref' tpd 'vref' 'tpd+tr' 0)
rdrv_rest drv_rest_s drv_rest 50
ven en 0 pwl(0 'vdd' 't0+31.25n' 'vdd' 't0+31.35n' 0 't0+250.5n' 0 't0+250.6n' 'vdd'
+ 't1+31.25n' 'vdd' 't1+31.35n' 0 't1+250.5n' 0 't1+250.6n' 'vdd')
ven_b en_b 0 pwl(0 0 't0+31.25n' 0 't0+31.35n' 'vdd' 't0+250.5n' 'vdd' 't0+250.6n' 0
+ 't1+31.25n' 0 't1+31.35n' 'vdd' 't1+250.5n' 'vdd' 't1+250.6n' 0)
xdn16 d16 en drv16 0 sg13_lv_nmos w=16u l=0.13u as=4.8p ad=4.8p ps=33u pd=33u
xdp16 d16 en_b drv16 vdda sg13_lv_pmos w=32u l=0.13u as=9.6p ad=9.6p ps=65u pd=65u
xdn8 d8 en drv_rest 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=17u pd=17u
xdp8 d8 en_b drv_rest vdda sg13_lv_pmos w=16u l=0.13u as=4.8p ad=4.8p ps=33u pd=33u
xdn4 d4 en drv_rest 0 sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=9u pd=9u
xdp4 d4 en_b drv_rest vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=17u pd=17u
xdn2 d2 en drv_rest 0 sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=5u pd=5u
xdp2 d2 en_b drv_rest vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=9u pd=9u
xdn1 d1 en drv_rest 0 sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdp1 d1 en_b drv_rest vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=5u pd=5u
rd16 d16 b16 1.37k
rd8 d8 b8 2.8k
rd4 d4 b4 5.6k
rd2 d2 b2 11.3k
rd1 d1 b1 22.6k

* sampler under test
.ic v(top)=0.6 v(lsb)=0.6
x1 vin b16 b8 b4 b2 b1 top lsb vcm sample reset pd vdda vssa sampler

* MSB array of this side
xc16_0 top b16 cap_cmim w=10u l=10u
xc16_1 top b16 cap_cmim w=10u l=10u
xc16_2 top b16 cap_cmim w=10u l=10u
xc16_3 top b16 cap_cmim w=10u l=10u
xc16_4 top b16 cap_cmim w=10u l=10u
xc16_5 top b16 cap_cmim w=10u l=10u
xc16_6 top b16 cap_cmim w=10u l=10u
xc16_7 top b16 cap_cmim w=10u l=10u
xc16_8 top b16 cap_cmim w=10u l=10u
xc16_9 top b16 cap_cmim w=10u l=10u
xc16_10 top b16 cap_cmim w=10u l=10u
xc16_11 top b16 cap_cmim w=10u l=10u
xc16_12 top b16 cap_cmim w=10u l=10u
xc16_13 top b16 cap_cmim w=10u l=10u
xc16_14 top b16 cap_cmim w=10u l=10u
xc16_15 top b16 cap_cmim w=10u l=10u
xc8_0 top b8 cap_cmim w=10u l=10u
xc8_1 top b8 cap_cmim w=10u l=10u
xc8_2 top b8 cap_cmim w=10u l=10u
xc8_3 top b8 cap_cmim w=10u l=10u
xc8_4 top b8 cap_cmim w=10u l=10u
xc8_5 top b8 cap_cmim w=10u l=10u
xc8_6 top b8 cap_cmim w=10u l=10u
xc8_7 top b8 cap_cmim w=10u l=10u
xc4_0 top b4 cap_cmim w=10u l=10u
xc4_1 top b4 cap_cmim w=10u l=10u
xc4_2 top b4 cap_cmim w=10u l=10u
xc4_3 top b4 cap_cmim w=10u l=10u
xc2_0 top b2 cap_cmim w=10u l=10u
xc2_1 top b2 cap_cmim w=10u l=10u
xc1_0 top b1 cap_cmim w=10u l=10u

* bridge, LSB array and comparator input
xc_bridge lsb top cap_cmim w=10u l=10u
xc_lsb lsb 0 cap_cmim w=80u l=80u
c_top top 0 50f

.control
set num_threads=1
tran 0.1n 4000n

* settling at the sampling instants
let top_diff = v(top) - v(vcm)
let lsb_diff = v(lsb) - v(vcm)
let plate_diff = abs(v(b16) - v(vin))
let plate_diff = (plate_diff + abs(v(b8) - v(vin)) + abs(plate_diff - abs(v(b8) - v(vin))))/2
let plate_diff = (plate_diff + abs(v(b4) - v(vin)) + abs(plate_diff - abs(v(b4) - v(vin))))/2
let plate_diff = (plate_diff + abs(v(b2) - v(vin)) + abs(plate_diff - abs(v(b2) - v(vin))))/2
let plate_diff = (plate_diff + abs(v(b1) - v(vin)) + abs(plate_diff - abs(v(b1) - v(vin))))/2
let top0 = 1
let top1 = 1
let lsb0 = 1
let lsb1 = 1
let plate0 = 1
let plate1 = 1
let ipd = 1
meas tran top0 find top_diff at=318.8n
meas tran top1 find top_diff at=1318.8n
meas tran lsb0 find lsb_diff at=318.8n
meas tran lsb1 find lsb_diff at=1318.8n
meas tran plate0 find plate_diff at=318.8n
meas tran plate1 find plate_diff at=1318.8n
meas tran ipd avg vdd_a#branch from=3500n to=4000n

let top_error_mv = 1e3*(abs(top0) + abs(top1) + abs(abs(top0) - abs(top1)))/2
let lsb_error_mv = 1e3*(abs(lsb0) + abs(lsb1) + abs(abs(lsb0) - abs(lsb1)))/2
let plate_error_mv = 1e3*(plate0 + plate1 + abs(plate0 - plate1))/2
let pd_current_ua = -1e6*ipd
echo "top_error_mv = $&top_error_mv"
echo "lsb_error_mv = $&lsb_error_mv"
echo "plate_error_mv = $&plate_error_mv"
echo "pd_current_ua = $&pd_current_ua"

* largest gate to terminal voltage of any device in the sampler
let stress = 0*v(vin)
let stress = (stress + abs(v(pd)-v(x1.pdb)) + abs(stress - abs(v(pd)-v(x1.pdb))))/2
let stress = (stress + abs(v(pd)-v(vssa)) + abs(stress - abs(v(pd)-v(vssa))))/2
let stress = (stress + abs(v(pd)-v(vdda)) + abs(stress - abs(v(pd)-v(vdda))))/2
let stress = (stress + abs(v(x1.pdb)-v(x1.pdt)) + abs(stress - abs(v(x1.pdb)-v(x1.pdt))))/2
let stress = (stress + abs(v(x1.pdb)-v(vssa)) + abs(stress - abs(v(x1.pdb)-v(vssa))))/2
let stress = (stress + abs(v(x1.pdb)-v(vdda)) + abs(stress - abs(v(x1.pdb)-v(vdda))))/2
let stress = (stress + abs(v(sample)-v(x1.sampleb)) + abs(stress - abs(v(sample)-v(x1.sampleb))))/2
let stress = (stress + abs(v(sample)-v(vssa)) + abs(stress - abs(v(sample)-v(vssa))))/2
let stress = (stress + abs(v(sample)-v(vdda)) + abs(stress - abs(v(sample)-v(vdda))))/2
let stress = (stress + abs(v(reset)-v(x1.resetb)) + abs(stress - abs(v(reset)-v(x1.resetb))))/2
let stress = (stress + abs(v(reset)-v(vssa)) + abs(stress - abs(v(reset)-v(vssa))))/2
let stress = (stress + abs(v(reset)-v(vdda)) + abs(stress - abs(v(reset)-v(vdda))))/2
let stress = (stress + abs(v(x1.sampleb)-v(x1.son_m)) + abs(stress - abs(v(x1.sampleb)-v(x1.son_m))))/2
let stress = (stress + abs(v(x1.sampleb)-v(vdda)) + abs(stress - abs(v(x1.sampleb)-v(vdda))))/2
let stress = (stress + abs(v(x1.pdt)-v(x1.son)) + abs(stress - abs(v(x1.pdt)-v(x1.son))))/2
let stress = (stress + abs(v(x1.pdt)-v(x1.son_m)) + abs(stress - abs(v(x1.pdt)-v(x1.son_m))))/2
let stress = (stress + abs(v(x1.sampleb)-v(x1.son)) + abs(stress - abs(v(x1.sampleb)-v(x1.son))))/2
let stress = (stress + abs(v(x1.sampleb)-v(vssa)) + abs(stress - abs(v(x1.sampleb)-v(vssa))))/2
let stress = (stress + abs(v(x1.pdt)-v(vssa)) + abs(stress - abs(v(x1.pdt)-v(vssa))))/2
let stress = (stress + abs(v(x1.son)-v(x1.soff)) + abs(stress - abs(v(x1.son)-v(x1.soff))))/2
let stress = (stress + abs(v(x1.son)-v(vssa)) + abs(stress - abs(v(x1.son)-v(vssa))))/2
let stress = (stress + abs(v(x1.son)-v(vdda)) + abs(stress - abs(v(x1.son)-v(vdda))))/2
let stress = (stress + abs(v(x1.resetb)-v(x1.ron_m)) + abs(stress - abs(v(x1.resetb)-v(x1.ron_m))))/2
let stress = (stress + abs(v(x1.resetb)-v(vssa)) + abs(stress - abs(v(x1.resetb)-v(vssa))))/2
let stress = (stress + abs(v(x1.pdb)-v(x1.ron)) + abs(stress - abs(v(x1.pdb)-v(x1.ron))))/2
let stress = (stress + abs(v(x1.pdb)-v(x1.ron_m)) + abs(stress - abs(v(x1.pdb)-v(x1.ron_m))))/2
let stress = (stress + abs(v(x1.resetb)-v(x1.ron)) + abs(stress - abs(v(x1.resetb)-v(x1.ron))))/2
let stress = (stress + abs(v(x1.resetb)-v(vdda)) + abs(stress - abs(v(x1.resetb)-v(vdda))))/2
let stress = (stress + abs(v(x1.ron)-v(x1.roff)) + abs(stress - abs(v(x1.ron)-v(x1.roff))))/2
let stress = (stress + abs(v(x1.ron)-v(vssa)) + abs(stress - abs(v(x1.ron)-v(vssa))))/2
let stress = (stress + abs(v(x1.ron)-v(vdda)) + abs(stress - abs(v(x1.ron)-v(vdda))))/2
let stress = (stress + abs(v(x1.resetb)-v(x1.rtr_m)) + abs(stress - abs(v(x1.resetb)-v(x1.rtr_m))))/2
let stress = (stress + abs(v(x1.pdt)-v(x1.rtrack)) + abs(stress - abs(v(x1.pdt)-v(x1.rtrack))))/2
let stress = (stress + abs(v(x1.pdt)-v(x1.rtr_m)) + abs(stress - abs(v(x1.pdt)-v(x1.rtr_m))))/2
let stress = (stress + abs(v(x1.resetb)-v(x1.rtrack)) + abs(stress - abs(v(x1.resetb)-v(x1.rtrack))))/2
let stress = (stress + abs(v(x1.rtrack)-v(x1.rgnd)) + abs(stress - abs(v(x1.rtrack)-v(x1.rgnd))))/2
let stress = (stress + abs(v(x1.rtrack)-v(vssa)) + abs(stress - abs(v(x1.rtrack)-v(vssa))))/2
let stress = (stress + abs(v(x1.rtrack)-v(vdda)) + abs(stress - abs(v(x1.rtrack)-v(vdda))))/2
let stress = (stress + abs(v(x1.son)-v(x1.sgnd)) + abs(stress - abs(v(x1.son)-v(x1.sgnd))))/2
let stress = (stress + abs(v(x1.sgnd)-v(x1.sbot)) + abs(stress - abs(v(x1.sgnd)-v(x1.sbot))))/2
let stress = (stress + abs(v(x1.sgnd)-v(vssa)) + abs(stress - abs(v(x1.sgnd)-v(vssa))))/2
let stress = (stress + abs(v(x1.sg)-v(vdda)) + abs(stress - abs(v(x1.sg)-v(vdda))))/2
let stress = (stress + abs(v(x1.sg)-v(x1.st)) + abs(stress - abs(v(x1.sg)-v(x1.st))))/2
let stress = (stress + abs(v(x1.sg)-v(x1.vs)) + abs(stress - abs(v(x1.sg)-v(x1.vs))))/2
let stress = (stress + abs(v(x1.sg)-v(x1.sbot)) + abs(stress - abs(v(x1.sg)-v(x1.sbot))))/2
let stress = (stress + abs(v(x1.sp)-v(x1.sg)) + abs(stress - abs(v(x1.sp)-v(x1.sg))))/2
let stress = (stress + abs(v(x1.sp)-v(x1.st)) + abs(stress - abs(v(x1.sp)-v(x1.st))))/2
let stress = (stress + abs(v(x1.son)-v(x1.sp)) + abs(stress - abs(v(x1.son)-v(x1.sp))))/2
let stress = (stress + abs(v(x1.son)-v(x1.sbot)) + abs(stress - abs(v(x1.son)-v(x1.sbot))))/2
let stress = (stress + abs(v(x1.sg)-v(x1.sp)) + abs(stress - abs(v(x1.sg)-v(x1.sp))))/2
let stress = (stress + abs(v(vdda)-v(x1.sg)) + abs(stress - abs(v(vdda)-v(x1.sg))))/2
let stress = (stress + abs(v(vdda)-v(x1.sx)) + abs(stress - abs(v(vdda)-v(x1.sx))))/2
let stress = (stress + abs(v(x1.soff)-v(x1.sx)) + abs(stress - abs(v(x1.soff)-v(x1.sx))))/2
let stress = (stress + abs(v(x1.soff)-v(vssa)) + abs(stress - abs(v(x1.soff)-v(vssa))))/2
let stress = (stress + abs(v(x1.sg)-v(b16)) + abs(stress - abs(v(x1.sg)-v(b16))))/2
let stress = (stress + abs(v(x1.sg)-v(b8)) + abs(stress - abs(v(x1.sg)-v(b8))))/2
let stress = (stress + abs(v(x1.sg)-v(b4)) + abs(stress - abs(v(x1.sg)-v(b4))))/2
let stress = (stress + abs(v(x1.sg)-v(b2)) + abs(stress - abs(v(x1.sg)-v(b2))))/2
let stress = (stress + abs(v(x1.sg)-v(b1)) + abs(stress - abs(v(x1.sg)-v(b1))))/2
let stress = (stress + abs(v(x1.rgnd)-v(x1.tbot)) + abs(stress - abs(v(x1.rgnd)-v(x1.tbot))))/2
let stress = (stress + abs(v(x1.rgnd)-v(vssa)) + abs(stress - abs(v(x1.rgnd)-v(vssa))))/2
let stress = (stress + abs(v(x1.tg)-v(vdda)) + abs(stress - abs(v(x1.tg)-v(vdda))))/2
let stress = (stress + abs(v(x1.tg)-v(x1.tt)) + abs(stress - abs(v(x1.tg)-v(x1.tt))))/2
let stress = (stress + abs(v(x1.tg)-v(vcm)) + abs(stress - abs(v(x1.tg)-v(vcm))))/2
let stress = (stress + abs(v(x1.tg)-v(x1.tbot)) + abs(stress - abs(v(x1.tg)-v(x1.tbot))))/2
let stress = (stress + abs(v(x1.tp)-v(x1.tg)) + abs(stress - abs(v(x1.tp)-v(x1.tg))))/2
let stress = (stress + abs(v(x1.tp)-v(x1.tt)) + abs(stress - abs(v(x1.tp)-v(x1.tt))))/2
let stress = (stress + abs(v(x1.ron)-v(x1.tp)) + abs(stress - abs(v(x1.ron)-v(x1.tp))))/2
let stress = (stress + abs(v(x1.ron)-v(x1.tbot)) + abs(stress - abs(v(x1.ron)-v(x1.tbot))))/2
let stress = (stress + abs(v(x1.tg)-v(x1.tp)) + abs(stress - abs(v(x1.tg)-v(x1.tp))))/2
let stress = (stress + abs(v(vdda)-v(x1.tg)) + abs(stress - abs(v(vdda)-v(x1.tg))))/2
let stress = (stress + abs(v(vdda)-v(x1.tx)) + abs(stress - abs(v(vdda)-v(x1.tx))))/2
let stress = (stress + abs(v(x1.roff)-v(x1.tx)) + abs(stress - abs(v(x1.roff)-v(x1.tx))))/2
let stress = (stress + abs(v(x1.roff)-v(vssa)) + abs(stress - abs(v(x1.roff)-v(vssa))))/2
let stress = (stress + abs(v(x1.tg)-v(top)) + abs(stress - abs(v(x1.tg)-v(top))))/2
let stress = (stress + abs(v(x1.rgnd)-v(x1.lbot)) + abs(stress - abs(v(x1.rgnd)-v(x1.lbot))))/2
let stress = (stress + abs(v(x1.lg)-v(vdda)) + abs(stress - abs(v(x1.lg)-v(vdda))))/2
let stress = (stress + abs(v(x1.lg)-v(x1.lt)) + abs(stress - abs(v(x1.lg)-v(x1.lt))))/2
let stress = (stress + abs(v(x1.lg)-v(vcm)) + abs(stress - abs(v(x1.lg)-v(vcm))))/2
let stress = (stress + abs(v(x1.lg)-v(x1.lbot)) + abs(stress - abs(v(x1.lg)-v(x1.lbot))))/2
let stress = (stress + abs(v(x1.lp)-v(x1.lg)) + abs(stress - abs(v(x1.lp)-v(x1.lg))))/2
let stress = (stress + abs(v(x1.lp)-v(x1.lt)) + abs(stress - abs(v(x1.lp)-v(x1.lt))))/2
let stress = (stress + abs(v(x1.ron)-v(x1.lp)) + abs(stress - abs(v(x1.ron)-v(x1.lp))))/2
let stress = (stress + abs(v(x1.ron)-v(x1.lbot)) + abs(stress - abs(v(x1.ron)-v(x1.lbot))))/2
let stress = (stress + abs(v(x1.lg)-v(x1.lp)) + abs(stress - abs(v(x1.lg)-v(x1.lp))))/2
let stress = (stress + abs(v(vdda)-v(x1.lg)) + abs(stress - abs(v(vdda)-v(x1.lg))))/2
let stress = (stress + abs(v(vdda)-v(x1.lx)) + abs(stress - abs(v(vdda)-v(x1.lx))))/2
let stress = (stress + abs(v(x1.roff)-v(x1.lx)) + abs(stress - abs(v(x1.roff)-v(x1.lx))))/2
let stress = (stress + abs(v(x1.lg)-v(lsb)) + abs(stress - abs(v(x1.lg)-v(lsb))))/2
let stress_v = vecmax(stress)
echo "stress_v = $&stress_v"
let supply_v = vecmax(v(vdda))
let stress_ratio = stress_v / supply_v
echo "stress_ratio = $&stress_ratio"
.endc
.end
