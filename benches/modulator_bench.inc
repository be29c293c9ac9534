* sources and loads around the whole modulator; the deck sets code1, code0, hold, tone, release and tstop
.include spice/resonator.spice
.include spice/modulator.spice
.include benches/sequencer_cosim.spice

.param fs=40e6 fclk=320e6
.param ftone={fs*acos(alpha)/(2*3.141592653589793)+50e3}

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

* differential input, tone amplitude in volts peak differential
vinp inp_source 0 sin(0.6 {tone/2} {ftone} 0 0 0)
rinp inp_source inp 50
vinn inn_source 0 sin(0.6 {-tone/2} {ftone} 0 0 0)
rinn inn_source inn 50

* reset released after the wait, code pins and hold
* the cosimulated sequencer takes only rising clock edges, so the clock falls over the rest of the
* period: two solver breakpoints per cycle instead of four, with the same 100 ps rising edge
* the clock starts four periods before the reset is released, so a deck that holds reset pays no
* clock edges for the wait
vclk clk_source 0 pwl(0 0 100p {dvdd} {1/fclk} 0) td={release-4/fclk} r=0
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release+0.1n} {dvdd})
rrst rst_source rst_n 50
vhold hold_source 0 {hold*dvdd}
rhold hold_source hold 50
valpha1 alpha1_source 0 {code1*dvdd}
ralpha1 alpha1_source alpha1 50
valpha0 alpha0_source 0 {code0*dvdd}
ralpha0 alpha0_source alpha0 50

xip vdd 0 dvdd 0 inp inn vrefp vrefn vcm vcmx ibias clk rst_n hold alpha1 alpha0 dout1 dout0 dclk modulator

* receiver of the bit stream
xload0 dout0_load dout0 dvdd 0 sg13g2_buf_1
xload1 dout1_load dout1 dvdd 0 sg13g2_buf_1
xloadc dclk_load dclk dvdd 0 sg13g2_buf_1

.save v(xip.clr) v(xip.pe) v(xip.r1p) v(xip.r1n) v(xip.r2p) v(xip.r2n) v(dout0) v(dout1) v(dclk)
