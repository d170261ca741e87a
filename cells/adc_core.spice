* SAR converter core, both sides

.subckt adc_core vinp vinn vref reset sample park cmp_clk d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pd vcm_fast cmp vdda vssa

* capacitor array
xdac topp lsbp p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1
+ topn lsbn n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vssa cdac

* samplers and reset switches
xsamplep vinp p16 p8 p4 p2 p1 topp lsbp vcm half sample reset pd vdda vssa sampler
xsamplen vinn n16 n8 n4 n2 n1 topn lsbn vcm half sample reset pd vdda vssa sampler

* comparator, high when top P is above top N
xcmp topp topn cmp_clk cmp vdda vssa comparator

* bottom-plate drivers
xdrive d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample park pd
+ p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1
+ n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vref vdda vssa dac_driver

* common mode and the LSB nodes' reset level
xvcm vref vcm half pd vcm_fast vdda vssa vcm_source

* estimated wire loads
cwirevcm vcm vssa 80f
cwirehalf half vssa 60f
cwirevref vref vssa 150f
cwirecmp cmp vssa 10f

.ends adc_core
