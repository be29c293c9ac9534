ring-down of the first resonator at alpha -0.9, loop held open
.param alpha=-0.9 code1=1 code0=1 hold=1 tone=0
.include benches/modulator_bench.inc
.tran 1n 0.5u
.control
run
set wr_singlescale
set wr_vecnames
let clr = v(xip.clr)
let pe = v(xip.pe)
let r1p = v(xip.r1p)
let r1n = v(xip.r1n)
wrdata ringdown.dat clr pe r1p r1n
let sim_time_ns = 500
print sim_time_ns
rusage time
.endc
.end
