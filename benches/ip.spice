supply power of the complete ip at typical, sequencer on transistors, clock through 50 ohm
.include spice/resonator.spice
.include spice/modulator.spice
.include build/sequencer/sequencer_gates.spice

.param fclk=320e6 fs=40e6
.param ftone={fs/4+50e3}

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

* -6 dBFS tone at alpha 0
vinp inp_source 0 sin(0.6 0.125 {ftone})
rinp inp_source inp 50
vinn inn_source 0 sin(0.6 -0.125 {ftone})
rinn inn_source inn 50

vclk clk_source 0 pulse(0 {dvdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.1n {dvdd})
rrst rst_source rst_n 50
vhold hold 0 0
valpha1 alpha1 0 0
valpha0 alpha0 0 0

xip vdd 0 dvdd 0 inp inn vrefp vrefn vcm vcmx ibias clk rst_n hold alpha1 alpha0 dout1 dout0 dclk modulator
xload0 dout0_load dout0 dvdd 0 sg13g2_buf_1
xload1 dout1_load dout1 dvdd 0 sg13g2_buf_1
xloadc dclk_load dclk dvdd 0 sg13g2_buf_1

.save i(vdd) i(vdvdd) v(vdd) v(dvdd)
.tran 1n 230n
.control
run
let analog = -i(vdd) * v(vdd)
let digital = -i(vdvdd) * v(dvdd)
meas tran analog_w avg analog from=130n to=230n
meas tran digital_w avg digital from=130n to=230n
let analog_mw = 1000 * analog_w
let digital_mw = 1000 * digital_w
let power_mw = analog_mw + digital_mw
print analog_mw digital_mw power_mw
let sim_time_ns = 230
print sim_time_ns
rusage time
.endc
.end
