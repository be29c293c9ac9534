ota with its cmfb, dc transfer of both resonators' amplifiers over the output swing

.param vcm=0.6 vcmx=0.3

vsupply vdd 0 {vdd}
vcmsource vcmsource 0 {vcm}
rcm vcmsource vcm 50
vcmxsource vcmxsource 0 {vcmx}
rcmx vcmxsource vcmx 50
ibias vdd ibias 10u
rbiassource vdd ibias 10e6
xbias ibias vbp vbpc vbn vbns vbnc vbref vdd 0 bias

* set 1 refreshes, set 2 senses
vp1source p1source 0 {vdd}
rp1 p1source p1 50
vp2source p2source 0 0
rp2 p2source p2 50

* the sweep sets the differential output: a unity-gain servo at dc finds the input that gives it,
* so no point of the sweep has to start deep in saturation
vtarget target 0 0
bid1 id1 0 v = v(target) - (v(out1p) - v(out1n))
bin1p in1p 0 v = {vcmx} + v(id1)/2
bin1n in1n 0 v = {vcmx} - v(id1)/2
bid2 id2 0 v = v(target) - (v(out2p) - v(out2n))
bin2p in2p 0 v = {vcmx} + v(id2)/2
bin2n in2n 0 v = {vcmx} - v(id2)/2

* first resonator's ota (m=4) and second's (m=1); the cmfb's dc charge is set through 1 GH as in ota_ac
xota1 in1p in1n ctl1 vbp vbpc vbn vbns vbnc out1p out1n vdd 0 ota m=4
xcmfb1 out1p out1n vcm vbref p1 p2 ctl1 vdd 0 cmfb m=4
bservo1 servo1 0 v = v(vbref) + (v(out1p) + v(out1n))/2 - v(vcm)
lservo1 servo1 ctl1 1e9
xota2 in2p in2n ctl2 vbp vbpc vbn vbns vbnc out2p out2n vdd 0 ota m=1
xcmfb2 out2p out2n vcm vbref p1 p2 ctl2 vdd 0 cmfb m=1
bservo2 servo2 0 v = v(vbref) + (v(out2p) + v(out2n))/2 - v(vcm)
lservo2 servo2 ctl2 1e9

.nodeset v(vbp)=0.55 v(vbn)=0.33 v(vbref)=0.33 v(vbns)=0.47 v(vbnc)=0.55 v(vbpc)=0.45
.nodeset v(xbias.core)=0.6 v(xbias.mirror)=0.33 v(xbias.sense)=1.0
.nodeset v(out1p)=0.6 v(out1n)=0.6 v(out2p)=0.6 v(out2n)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtarget -0.9 0.9 2m
let vin1 = v(id1)
let vin2 = v(id2)
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
wrdata ota_gain.dat vin1 out1 vin2 out2 cm1 cm2
rusage time
.endc
.end
