switch: bootstrapped switch on-resistance over the swing and device stress, transmission gate beside it

vdd vdd 0 {vdd}
vss vss 0 0

* the cf lines' pattern, 21.9 ns high in 50 ns, which leaves the boost capacitor the least time to
* recharge; kit buffer and its inverter as in the phase drivers
vline line_source 0 pulse(0 {vdd} 20n 100p 100p 21.8n 50n)
rline line_source line 50
xbuf en line vdd vss sg13g2_buf_4
xinv enb en vdd vss sg13g2_inv_4

* on-resistance: 1 mV across each closed switch, A held through 50 ohm
.subckt ronpoint en enb vdd vss level=0.6
vlevel source 0 {level}
rlevel source a 50
vprobe b a 1m
xs a b en enb vdd vss swbs
.ends
xr1 en enb vdd vss ronpoint level=0.35
xr2 en enb vdd vss ronpoint level=0.475
xr3 en enb vdd vss ronpoint level=0.6
xr4 en enb vdd vss ronpoint level=0.725
xr5 en enb vdd vss ronpoint level=0.85

* stress: A steps between the ends of the swing every period, so each turn-on finds the plate
* (a quarter of R1's Cf, 1.26 pF) at the other end
vstep step_source 0 pulse(0.35 0.85 45n 5n 5n 45n 100n)
rstep step_source a 50
xs a b en enb vdd vss swbs
cplate b vss 1.26p

* largest of abs vgs, vgd and vds for each device of the cell
bm1 stress_m1 0 v=max(max(abs(v(xs.g)-v(b)), abs(v(xs.g)-v(a))), abs(v(a)-v(b)))
bm2 stress_m2 0 v=max(max(abs(v(enb)-v(vss)), abs(v(enb)-v(xs.bb))), abs(v(xs.bb)-v(vss)))
bm3 stress_m3 0 v=max(max(abs(v(xs.g)-v(a)), abs(v(xs.g)-v(xs.bb))), abs(v(xs.bb)-v(a)))
bm4 stress_m4 0 v=max(max(abs(v(xs.g)-v(vdd)), abs(v(xs.g)-v(xs.bt))), abs(v(xs.bt)-v(vdd)))
bm5 stress_m5 0 v=max(max(abs(v(xs.p)-v(xs.bt)), abs(v(xs.p)-v(xs.g))), abs(v(xs.g)-v(xs.bt)))
bm6 stress_m6 0 v=max(max(abs(v(xs.g)-v(xs.bt)), abs(v(xs.g)-v(xs.p))), abs(v(xs.p)-v(xs.bt)))
bm7 stress_m7 0 v=max(max(abs(v(en)-v(xs.bb)), abs(v(en)-v(xs.p))), abs(v(xs.p)-v(xs.bb)))
bm8 stress_m8 0 v=max(max(abs(v(xs.g)-v(xs.bb)), abs(v(xs.g)-v(xs.p))), abs(v(xs.p)-v(xs.bb)))
bm9 stress_m9 0 v=max(max(abs(v(vdd)-v(xs.m)), abs(v(vdd)-v(xs.g))), abs(v(xs.g)-v(xs.m)))
bm10 stress_m10 0 v=max(max(abs(v(enb)-v(vss)), abs(v(enb)-v(xs.m))), abs(v(xs.m)-v(vss)))
bm11 stress_m11 0 v=max(max(abs(v(en)-v(a)), abs(v(en)-v(xs.bb))), abs(v(xs.bb)-v(a)))

* transmission gate, closed
vtg tg_source 0 0.6
rtg tg_source tga 50
vtgprobe tgb tga 1m
xtg tga tgb vdd vss vdd vss swtg_l

.tran 20p 320n
.control
set num_threads=1
run

* on-resistance late in the sixth closed phase
meas tran i1 avg i(v.xr1.vprobe) from=286n to=289n
meas tran i2 avg i(v.xr2.vprobe) from=286n to=289n
meas tran i3 avg i(v.xr3.vprobe) from=286n to=289n
meas tran i4 avg i(v.xr4.vprobe) from=286n to=289n
meas tran i5 avg i(v.xr5.vprobe) from=286n to=289n
let ron = vector(5)
let ron[0] = 1m / abs(i1)
let ron[1] = 1m / abs(i2)
let ron[2] = 1m / abs(i3)
let ron[3] = 1m / abs(i4)
let ron[4] = 1m / abs(i5)
let ron_ohm = vecmax(ron)
echo ron_ohm = $&ron_ohm

* stress: the peak over the run, and the settled figure, which leaves out 1 ns after each line
* edge and 1 ns after each step of A; at the line edges the kit inverter's own Miller bump alone lifts ENB
* 1.5 % over VDD
let since = time - 20n - 50n * floor((time - 20n) / 50n)
let off = (since gt 22.9n) * (since lt 25n) + (since gt 31n)
let settled = (time gt 15n) * ((since gt 1n) * (since lt 21.9n) + off)
let peak = vector(11)
let worst = vector(11)
let peak[0] = vecmax((time gt 15n) * v(stress_m1))
let worst[0] = vecmax(settled * v(stress_m1))
let peak[1] = vecmax((time gt 15n) * v(stress_m2))
let worst[1] = vecmax(settled * v(stress_m2))
let peak[2] = vecmax((time gt 15n) * v(stress_m3))
let worst[2] = vecmax(settled * v(stress_m3))
let peak[3] = vecmax((time gt 15n) * v(stress_m4))
let worst[3] = vecmax(settled * v(stress_m4))
let peak[4] = vecmax((time gt 15n) * v(stress_m5))
let worst[4] = vecmax(settled * v(stress_m5))
let peak[5] = vecmax((time gt 15n) * v(stress_m6))
let worst[5] = vecmax(settled * v(stress_m6))
let peak[6] = vecmax((time gt 15n) * v(stress_m7))
let worst[6] = vecmax(settled * v(stress_m7))
let peak[7] = vecmax((time gt 15n) * v(stress_m8))
let worst[7] = vecmax(settled * v(stress_m8))
let peak[8] = vecmax((time gt 15n) * v(stress_m9))
let worst[8] = vecmax(settled * v(stress_m9))
let peak[9] = vecmax((time gt 15n) * v(stress_m10))
let worst[9] = vecmax(settled * v(stress_m10))
let peak[10] = vecmax((time gt 15n) * v(stress_m11))
let worst[10] = vecmax(settled * v(stress_m11))
echo settled per device: $&worst
* to the millivolt: a node held at a rail still settles within microvolts of it
let stress_v = floor(vecmax(worst) * 1000 + 0.5) / 1000
let stress_peak_v = vecmax(peak)
echo stress_v = $&stress_v

* the gate must be back at ground and the boost capacitor full before the next rise
let gate_off = (time gt 15n) * off * v(xs.g)
let gate_off_mv = 1000 * vecmax(gate_off)
meas tran boost_top find v(xs.bt) at=269.5n
let boost_short_mv = 1000 * abs(v(vdd)[0] - boost_top)
echo gate_off_mv = $&gate_off_mv
echo boost_short_mv = $&boost_short_mv
echo stress_peak_v = $&stress_peak_v

* transmission gate at mid-rail over the swing, dc
dc vtg 0.35 0.85 0.01
let tg = 1m / abs(i(vtgprobe))
let swtg_l_ron_ohm = vecmax(tg)
echo swtg_l_ron_ohm = $&swtg_l_ron_ohm
let sim_time_ns = 320
print sim_time_ns
rusage time
.endc
.end
