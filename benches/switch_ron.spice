switch on-resistance over the signal range at ss, 1.08 V

.lib cornerMOSlv.lib mos_ss
.include ../build/xschem/swn_l.spice
.include ../build/xschem/swn_s.spice
.include ../build/xschem/swtg_l.spice
.include ../build/xschem/swtg_s.spice

vdd vdd 0 1.08
vss vss 0 0
vsig a 0 0.3

* 1 mV across each closed switch
vnl bnl a 1m
vns bns a 1m
vtl btl a 1m
vts bts a 1m
xnl a bnl vdd vdd vss swn_l
xns a bns vdd vdd vss swn_s
xtl a btl vdd vss vdd vss swtg_l
xts a bts vdd vss vdd vss swtg_s

.control
set num_threads=1

* sizing corner
set temp = -40
dc vsig 0.25 0.35 0.005
let worst_nl = vecmax(1m/abs(i(vnl)))
let worst_ns = vecmax(1m/abs(i(vns)))
echo "swn_l_ron_ohm = $&worst_nl"
echo "swn_s_ron_ohm = $&worst_ns"
dc vsig 0.3 0.9 0.005
let worst_tl = vecmax(1m/abs(i(vtl)))
let worst_ts = vecmax(1m/abs(i(vts)))
echo "swtg_l_ron_ohm = $&worst_tl"
echo "swtg_s_ron_ohm = $&worst_ts"

* the nmos switches near 0.3 V are slower hot than cold
set temp = 125
dc vsig 0.25 0.35 0.005
let worst_nl = vecmax(1m/abs(i(vnl)))
let worst_ns = vecmax(1m/abs(i(vns)))
echo "swn_l_ron_125c_ohm = $&worst_nl"
echo "swn_s_ron_125c_ohm = $&worst_ns"
dc vsig 0.3 0.9 0.005
let worst_tl = vecmax(1m/abs(i(vtl)))
let worst_ts = vecmax(1m/abs(i(vts)))
echo "swtg_l_ron_125c_ohm = $&worst_tl"
echo "swtg_s_ron_125c_ohm = $&worst_ts"
.endc

.end
