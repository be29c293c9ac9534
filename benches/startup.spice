start-up of the whole modulator from a supply ramp, output common mode of both otas 1 us after reset
.include spice/resonator.spice
.include spice/modulator.spice
.include benches/sequencer_cosim.spice

.param fclk=320e6 ramp=50n release=80n

* supplies and references come up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
vrefp refp_source 0 pwl(0 0 {ramp} 0.85)
rrefp refp_source vrefp 50
vrefn refn_source 0 pwl(0 0 {ramp} 0.35)
rrefn refn_source vrefn 50
vvcm vcm_source 0 pwl(0 0 {ramp} 0.6)
rvcm vcm_source vcm 50
vvcmx vcmx_source 0 pwl(0 0 {ramp} 0.3)
rvcmx vcmx_source vcmx 50
ibias vdd ibias pwl(0 0 {ramp} 10u)
rbiassource vdd ibias 10e6

vinp inp_source 0 pwl(0 0 {ramp} 0.6)
rinp inp_source inp 50
vinn inn_source 0 pwl(0 0 {ramp} 0.6)
rinn inn_source inn 50

* the cosimulated sequencer takes only rising clock edges, so the clock falls over the rest of the
* period: two solver breakpoints per cycle instead of four, with the same 100 ps rising edge
vclk clk_source 0 pwl(0 0 100p {dvdd} {1/fclk} 0) r=0
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release+100p} {dvdd})
rrst rst_source rst_n 50
* alpha 0, loop running
vhold hold_source 0 0
rhold hold_source hold 50
valpha1 alpha1_source 0 0
ralpha1 alpha1_source alpha1 50
valpha0 alpha0_source 0 0
ralpha0 alpha0_source alpha0 50

xip vdd 0 dvdd 0 inp inn vrefp vrefn vcm vcmx ibias clk rst_n hold alpha1 alpha0 dout1 dout0 dclk modulator
xload0 dout0_load dout0 dvdd 0 sg13g2_buf_1
xload1 dout1_load dout1 dvdd 0 sg13g2_buf_1
xloadc dclk_load dclk dvdd 0 sg13g2_buf_1

.save v(xip.r1p) v(xip.r1n) v(xip.r2p) v(xip.r2n)
.tran 1n 1.08u
.control
* ngspice drops trtol from 7 to 1 for any A device; the sequencer's bridges need no more than
* the analog default (Design failures, Time step cut sevenfold by the bridges)
set xtrtol=7
run
let cm1 = (v(xip.r1p) + v(xip.r1n)) / 2
let cm2 = (v(xip.r2p) + v(xip.r2n)) / 2
meas tran cm1_mean avg cm1 from=1.03u to=1.08u
meas tran cm2_mean avg cm2 from=1.03u to=1.08u
let cm_error_mv = 1000 * max(abs(cm1_mean - 0.6), abs(cm2_mean - 0.6))
print cm1_mean cm2_mean cm_error_mv
let sim_time_ns = 1080
print sim_time_ns
rusage time
.endc
.end
