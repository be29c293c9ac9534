supply power of the complete ip at typical at each code, sequencer on transistors, pins through 50 ohm
.include spice/resonator.spice
.include spice/modulator.spice
.include build/sequencer/sequencer_gates.spice

.param fclk=320e6 fs=40e6

* normal operation starts at the clock edge at 128.125 ns, after the two release edges and the clear
* cycle. A code set a few clocks before a cycle start is taken at it, so each code holds for one
* whole 100 ns cycle: 00 (alpha 0) from 128.125 ns, 01 (+0.9) from 228.125 ns, 11 (-0.9) from 328.125 ns
.param start_ap9=228.125n start_am9=328.125n
.param wtone_a0={fs*acos(0)+2*3.141592653589793*50e3}
.param wtone_ap9={fs*acos(0.9)+2*3.141592653589793*50e3}
.param wtone_am9={fs*acos(-0.9)+2*3.141592653589793*50e3}

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_source 0 0.85
rrefp refp_source vrefp 50
vrefn refn_source 0 0.35
rrefn refn_source vrefn 50
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 50
vvcmx vcmx_source 0 0.3
rvcmx vcmx_source vcmx 50
ibias vdd ibias 10u
rbiassource vdd ibias 10e6

* -6 dBFS tone 50 kHz above the centre of the code in force, its phase continuous where the code changes
bphase phase 0 v = (time < {start_ap9}) ? {wtone_a0}*time :
+ ((time < {start_am9}) ? {wtone_a0*start_ap9} + {wtone_ap9}*(time - {start_ap9}) :
+ {wtone_a0*start_ap9 + wtone_ap9*(start_am9 - start_ap9)} + {wtone_am9}*(time - {start_am9}))
binp inp_source 0 v = 0.6 + 0.125*sin(v(phase))
rinp inp_source inp 50
binn inn_source 0 v = 0.6 - 0.125*sin(v(phase))
rinn inn_source inn 50

vclk clk_source 0 pulse(0 {dvdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.1n {dvdd})
rrst rst_source rst_n 50
vhold hold_source 0 0
rhold hold_source hold 50
valpha1 alpha1_source 0 pwl(0 0 310n 0 310.1n {dvdd})
ralpha1 alpha1_source alpha1 50
valpha0 alpha0_source 0 pwl(0 0 210n 0 210.1n {dvdd})
ralpha0 alpha0_source alpha0 50

xip vdd 0 dvdd 0 inp inn vrefp vrefn vcm vcmx ibias clk rst_n hold alpha1 alpha0 dout1 dout0 dclk modulator
xload0 dout0_load dout0 dvdd 0 sg13g2_buf_1
xload1 dout1_load dout1 dvdd 0 sg13g2_buf_1
xloadc dclk_load dclk dvdd 0 sg13g2_buf_1

.save i(vdd) i(vdvdd) v(vdd) v(dvdd)
.tran 1n 428.5n
.control
run
let analog = -i(vdd) * v(vdd)
let digital = -i(vdvdd) * v(dvdd)

* one cycle of each code
meas tran analog_a0_w avg analog from=128.125n to=228.125n
meas tran digital_a0_w avg digital from=128.125n to=228.125n
meas tran analog_ap9_w avg analog from=228.125n to=328.125n
meas tran digital_ap9_w avg digital from=228.125n to=328.125n
meas tran analog_am9_w avg analog from=328.125n to=428.125n
meas tran digital_am9_w avg digital from=328.125n to=428.125n
let power_a0_mw = 1000 * (analog_a0_w + digital_a0_w)
let power_ap9_mw = 1000 * (analog_ap9_w + digital_ap9_w)
let power_am9_mw = 1000 * (analog_am9_w + digital_am9_w)
print power_a0_mw power_ap9_mw power_am9_mw

* worst code, as alpha times 10
let power_mw = power_a0_mw
let power_code = 0
let analog_mw = 1000 * analog_a0_w
let digital_mw = 1000 * digital_a0_w
if power_ap9_mw > power_mw
  let power_mw = power_ap9_mw
  let power_code = 9
  let analog_mw = 1000 * analog_ap9_w
  let digital_mw = 1000 * digital_ap9_w
end
if power_am9_mw > power_mw
  let power_mw = power_am9_mw
  let power_code = -9
  let analog_mw = 1000 * analog_am9_w
  let digital_mw = 1000 * digital_am9_w
end
print analog_mw digital_mw power_mw power_code
let sim_time_ns = 428.5
print sim_time_ns
rusage time
.endc
.end
