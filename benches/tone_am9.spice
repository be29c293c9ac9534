tone of -6 dBFS 50 kHz above the centre at alpha -0.9, digitized by the whole modulator
.param alpha=-0.9 code1=1 code0=1 hold=0 tone=0.25 release=300n
.include benches/modulator_bench.inc
* the run starts from zero with the supplies up, as at power-up, and holds reset for 300 ns: at
* ss_1v08_m40c the operating point search loops between the comparators' latches and the
* sequencer's inputs until ngspice gives up
.tran 1n 2.53u uic
.control
* ngspice drops trtol from 7 to 1 for any A device; the sequencer's bridges need no more than
* the analog default (Design failures, Time step cut sevenfold by the bridges)
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
let clr = v(xip.clr)
let pe = v(xip.pe)
let dclk = v(dclk)
let dout0 = v(dout0)
let dout1 = v(dout1)
let r1p = v(xip.r1p)
let r1n = v(xip.r1n)
let r2p = v(xip.r2p)
let r2n = v(xip.r2n)
wrdata tone.dat clr pe dclk dout0 dout1 r1p r1n r2p r2n
let sim_time_ns = 2530
print sim_time_ns
rusage time
.endc
.end
