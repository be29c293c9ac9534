capacitor groups of both resonators and the second resonator's dac, as drawn, with this sample's mismatch

* every line low and every complement high: all switches open
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vcm vcm 0 0.6
vcmx vcmx 0 0.3
vbias vb 0 0.5

xr1 vdd 0 vcm vcm vcm vcm vcm vcmx r1p r1n r1sp r1sn vb vb vb vb vb vb
+ low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high high high high high high high high high high high
+ resonator cu=70f ksw=4 kota=4
xr2 vdd 0 vcm vcm vcm vcm vcm vcmx r2p r2n r2sp r2sn vb vb vb vb vb vb
+ low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high high high high high high high high high high high
+ resonator cu=17.5f ksw=1 kota=1 span=150
xdac2 vdd 0 vcm vcm vcm vcm vcm vcmx r2sp r2sn
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high high high high
+ branch cu=8.75f ksw=1

.control
set num_threads=1
* parameters are drawn when the circuit is set up; one step with uic sets it up without an operating point
tran 1p 2p uic
let xr1_xca1 = @c.xr1.xca1.xc.c1[capacitance]
echo "xr1_xca1 = $&xr1_xca1"
let xr1_xca2 = @c.xr1.xca2.xc.c1[capacitance]
echo "xr1_xca2 = $&xr1_xca2"
let xr1_xcb1 = @c.xr1.xcb1.xc.c1[capacitance]
echo "xr1_xcb1 = $&xr1_xcb1"
let xr1_xcb2 = @c.xr1.xcb2.xc.c1[capacitance]
echo "xr1_xcb2 = $&xr1_xcb2"
let xr1_xf1p = @c.xr1.xf1p.xc.c1[capacitance]
echo "xr1_xf1p = $&xr1_xf1p"
let xr1_xf1n = @c.xr1.xf1n.xc.c1[capacitance]
echo "xr1_xf1n = $&xr1_xf1n"
let xr1_xf2p = @c.xr1.xf2p.xc.c1[capacitance]
echo "xr1_xf2p = $&xr1_xf2p"
let xr1_xf2n = @c.xr1.xf2n.xc.c1[capacitance]
echo "xr1_xf2n = $&xr1_xf2n"
let xr1_xg1p = @c.xr1.xin.xg1p.xc.c1[capacitance]
echo "xr1_xg1p = $&xr1_xg1p"
let xr1_xg1n = @c.xr1.xin.xg1n.xc.c1[capacitance]
echo "xr1_xg1n = $&xr1_xg1n"
let xr1_xg2p = @c.xr1.xin.xg2p.xc.c1[capacitance]
echo "xr1_xg2p = $&xr1_xg2p"
let xr1_xg2n = @c.xr1.xin.xg2n.xc.c1[capacitance]
echo "xr1_xg2n = $&xr1_xg2n"
let xr1_xs0p = @c.xr1.xin.xs0p.xc.c1[capacitance]
echo "xr1_xs0p = $&xr1_xs0p"
let xr1_xs0n = @c.xr1.xin.xs0n.xc.c1[capacitance]
echo "xr1_xs0n = $&xr1_xs0n"
let xr1_xs1p = @c.xr1.xin.xs1p.xc.c1[capacitance]
echo "xr1_xs1p = $&xr1_xs1p"
let xr1_xs1n = @c.xr1.xin.xs1n.xc.c1[capacitance]
echo "xr1_xs1n = $&xr1_xs1n"
let xr1_xs2p = @c.xr1.xin.xs2p.xc.c1[capacitance]
echo "xr1_xs2p = $&xr1_xs2p"
let xr1_xs2n = @c.xr1.xin.xs2n.xc.c1[capacitance]
echo "xr1_xs2n = $&xr1_xs2n"
let xr1_xs3p = @c.xr1.xin.xs3p.xc.c1[capacitance]
echo "xr1_xs3p = $&xr1_xs3p"
let xr1_xs3n = @c.xr1.xin.xs3n.xc.c1[capacitance]
echo "xr1_xs3n = $&xr1_xs3n"
let xr2_xca1 = @c.xr2.xca1.xc.c1[capacitance]
echo "xr2_xca1 = $&xr2_xca1"
let xr2_xca2 = @c.xr2.xca2.xc.c1[capacitance]
echo "xr2_xca2 = $&xr2_xca2"
let xr2_xcb1 = @c.xr2.xcb1.xc.c1[capacitance]
echo "xr2_xcb1 = $&xr2_xcb1"
let xr2_xcb2 = @c.xr2.xcb2.xc.c1[capacitance]
echo "xr2_xcb2 = $&xr2_xcb2"
let xr2_xf1p = @c.xr2.xf1p.xc.c1[capacitance]
echo "xr2_xf1p = $&xr2_xf1p"
let xr2_xf1n = @c.xr2.xf1n.xc.c1[capacitance]
echo "xr2_xf1n = $&xr2_xf1n"
let xr2_xf2p = @c.xr2.xf2p.xc.c1[capacitance]
echo "xr2_xf2p = $&xr2_xf2p"
let xr2_xf2n = @c.xr2.xf2n.xc.c1[capacitance]
echo "xr2_xf2n = $&xr2_xf2n"
let xr2_xg1p = @c.xr2.xin.xg1p.xc.c1[capacitance]
echo "xr2_xg1p = $&xr2_xg1p"
let xr2_xg1n = @c.xr2.xin.xg1n.xc.c1[capacitance]
echo "xr2_xg1n = $&xr2_xg1n"
let xr2_xg2p = @c.xr2.xin.xg2p.xc.c1[capacitance]
echo "xr2_xg2p = $&xr2_xg2p"
let xr2_xg2n = @c.xr2.xin.xg2n.xc.c1[capacitance]
echo "xr2_xg2n = $&xr2_xg2n"
let xr2_xs0p = @c.xr2.xin.xs0p.xc.c1[capacitance]
echo "xr2_xs0p = $&xr2_xs0p"
let xr2_xs0n = @c.xr2.xin.xs0n.xc.c1[capacitance]
echo "xr2_xs0n = $&xr2_xs0n"
let xr2_xs1p = @c.xr2.xin.xs1p.xc.c1[capacitance]
echo "xr2_xs1p = $&xr2_xs1p"
let xr2_xs1n = @c.xr2.xin.xs1n.xc.c1[capacitance]
echo "xr2_xs1n = $&xr2_xs1n"
let xr2_xs2p = @c.xr2.xin.xs2p.xc.c1[capacitance]
echo "xr2_xs2p = $&xr2_xs2p"
let xr2_xs2n = @c.xr2.xin.xs2n.xc.c1[capacitance]
echo "xr2_xs2n = $&xr2_xs2n"
let xr2_xs3p = @c.xr2.xin.xs3p.xc.c1[capacitance]
echo "xr2_xs3p = $&xr2_xs3p"
let xr2_xs3n = @c.xr2.xin.xs3n.xc.c1[capacitance]
echo "xr2_xs3n = $&xr2_xs3n"
let xdac2_xg1p = @c.xdac2.xg1p.xc.c1[capacitance]
echo "xdac2_xg1p = $&xdac2_xg1p"
let xdac2_xg1n = @c.xdac2.xg1n.xc.c1[capacitance]
echo "xdac2_xg1n = $&xdac2_xg1n"
let xdac2_xg2p = @c.xdac2.xg2p.xc.c1[capacitance]
echo "xdac2_xg2p = $&xdac2_xg2p"
let xdac2_xg2n = @c.xdac2.xg2n.xc.c1[capacitance]
echo "xdac2_xg2n = $&xdac2_xg2n"
let xdac2_xs0p = @c.xdac2.xs0p.xc.c1[capacitance]
echo "xdac2_xs0p = $&xdac2_xs0p"
let xdac2_xs0n = @c.xdac2.xs0n.xc.c1[capacitance]
echo "xdac2_xs0n = $&xdac2_xs0n"
let xdac2_xs1p = @c.xdac2.xs1p.xc.c1[capacitance]
echo "xdac2_xs1p = $&xdac2_xs1p"
let xdac2_xs1n = @c.xdac2.xs1n.xc.c1[capacitance]
echo "xdac2_xs1n = $&xdac2_xs1n"
let xdac2_xs2p = @c.xdac2.xs2p.xc.c1[capacitance]
echo "xdac2_xs2p = $&xdac2_xs2p"
let xdac2_xs2n = @c.xdac2.xs2n.xc.c1[capacitance]
echo "xdac2_xs2n = $&xdac2_xs2n"
let xdac2_xs3p = @c.xdac2.xs3p.xc.c1[capacitance]
echo "xdac2_xs3p = $&xdac2_xs3p"
let xdac2_xs3n = @c.xdac2.xs3n.xc.c1[capacitance]
echo "xdac2_xs3n = $&xdac2_xs3n"
rusage time
.endc
.end
