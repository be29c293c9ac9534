tone of -6 dBFS 50 kHz above the centre at alpha 0, digitized by the whole modulator
.param alpha=0 code1=0 code0=0 hold=0 tone=0.25 release=20n
.include benches/modulator_bench.inc
.tran 1n 2.25u
.control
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
let sim_time_ns = 2250
print sim_time_ns
rusage time
.endc
.end
