comparator resolving 2 mV of either sign at 0.6 V common mode

.param vcm=0.6 vd=2m

vdd vdd 0 {vdd}
vss vss 0 0

* inputs +, -, + with each change in the reset phase
vinp inp_source 0 pwl(0 {vcm+vd/2} 40n {vcm+vd/2} 40.1n {vcm-vd/2} 90n {vcm-vd/2} 90.1n {vcm+vd/2})
vinn inn_source 0 pwl(0 {vcm-vd/2} 40n {vcm-vd/2} 40.1n {vcm+vd/2} 90n {vcm+vd/2} 90.1n {vcm-vd/2})
rinp inp_source inp 50
rinn inn_source inn 50

* latch clock, 12.5 ns high in every 50 ns
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 12.4n 50n)
rclock clock_source clock 50
xdriver lat clock vdd vss sg13g2_buf_2

xdut vdd vss inp inn lat q qb comparator

* decision register input
xregister decision decision_b vss q vdd vdd vss sg13g2_dfrbp_1

* estimated wire loads
cw1 lat 0 5f
cw2 q 0 3f
cw3 qb 0 3f
cw4 xdut.integ_p 0 1f
cw5 xdut.integ_n 0 1f
cw6 xdut.out_p 0 1f
cw7 xdut.out_n 0 1f

.control
tran 10p 125n

* falling decision after a held 1, rising decision after a held 0
meas tran supply find v(vdd) at=1n
let half = supply/2
let low = supply/10
let high = 0.9*supply
meas tran lat_negative when v(lat)=half rise=2
meas tran lat_positive when v(lat)=half rise=3

* each decision must flip the held one, and a wrong or missing decision counts as the whole 12.5 ns latch phase
let before_negative = lat_negative - 1n
let before_positive = lat_positive - 1n
let q_falling = v(q) + 10*(time lt lat_negative) - 10*(time gt lat_negative + 12.5n)
let q_rising = v(q) - 10*(time lt lat_positive) + 10*(time gt lat_positive + 12.5n)
meas tran q_negative when q_falling=low fall=1 td=before_negative
meas tran q_positive when q_rising=high rise=1 td=before_positive
meas tran start_negative find v(q) at=before_negative
meas tran start_positive find v(q) at=before_positive
meas tran held_negative find v(q) at=72n
meas tran held_positive find v(q) at=122n
let fall_ns = (q_negative - lat_negative)*1e9
let rise_ns = (q_positive - lat_positive)*1e9
if start_negative < high
  let fall_ns = 12.5
end
if held_negative > low
  let fall_ns = 12.5
end
if start_positive > low
  let rise_ns = 12.5
end
if held_positive < high
  let rise_ns = 12.5
end
let resolve = max(fall_ns, rise_ns)
echo "resolve_ns = $&resolve"
echo "sim_time_ns = 125"
rusage time
.endc

.end
