ring-down of the first resonator at alpha 0, loop held open
.param alpha=0 code1=0 code0=0 hold=1 tone=0 release=300n
.include benches/modulator_bench.inc
* the run starts from zero with the supplies up, as at power-up, and holds reset for 300 ns: VCTL
* and the CMFB plates float at an operating point, whose search failed at some corners, and the
* VBREF replica needs about 250 ns to charge 9 pF of VCTL gates through the clear
.tran 1n 0.78u uic
.control
* ngspice drops trtol from 7 to 1 for any A device; the sequencer's bridges need no more than
* the analog default (Design failures, Time step cut sevenfold by the bridges)
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
let clr = v(xip.clr)
let pe = v(xip.pe)
let r1p = v(xip.r1p)
let r1n = v(xip.r1n)
wrdata ringdown.dat clr pe r1p r1n
let sim_time_ns = 780
print sim_time_ns
rusage time
.endc
.end
