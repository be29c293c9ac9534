input offsets of comparators a and b, each found by bisection of a held differential input

.param vcm=0.6 source_ohm=1k

vdd vdd 0 {vdd}
vss vss 0 0
vcmsource cm 0 {vcm}

* the second resonator's output: its closed-loop resistance, about 1/(0.3 gm), and the capacitance of
* its output node. Each half input is cm plus a half-difference source, which the control section alters.
vhalfpa halfpa cm dc 0
vhalfna halfna cm dc 0
vhalfpb halfpb cm dc 0
vhalfnb halfnb cm dc 0
rsourcepa halfpa inpa {source_ohm}
rsourcena halfna inna {source_ohm}
rsourcepb halfpb inpb {source_ohm}
rsourcenb halfnb innb {source_ohm}
xnodepa inpa vss cap_cmim w=25.8u l=25.8u
xnodena inna vss cap_cmim w=25.8u l=25.8u
xnodepb inpb vss cap_cmim w=25.8u l=25.8u
xnodenb innb vss cap_cmim w=25.8u l=25.8u

* one latch edge per trial, one kit buffer per comparator as in the modulator
vclock clock_source 0 pulse(0 {vdd} 0.2n 100p 100p 10n 20n)
rclock clock_source clock 50
xdrivera lata clock vdd vss sg13g2_buf_2
xdriverb latb clock vdd vss sg13g2_buf_2

xcmpa vdd vss inpa inna lata qa qba comparator
xcmpb vdd vss inpb innb latb qb qbb comparator

* decision registers
xregistera decisiona decisiona_b vss qa vdd vdd vss sg13g2_dfrbp_1
xregisterb decisionb decisionb_b vss qb vdd vdd vss sg13g2_dfrbp_1

* estimated wire loads
cwlata lata 0 5f
cwqa qa 0 3f
cwqba qba 0 3f
cwlatb latb 0 5f
cwqb qb 0 3f
cwqbb qbb 0 3f
cwia xcmpa.integ_p 0 1f
cwja xcmpa.integ_n 0 1f
cwoa xcmpa.out_p 0 1f
cwpa xcmpa.out_n 0 1f
cwib xcmpb.integ_p 0 1f
cwjb xcmpb.integ_n 0 1f
cwob xcmpb.out_p 0 1f
cwpb xcmpb.out_n 0 1f

* the decision near the threshold depends on the solver's tolerance: a 22 mV offset read 1.8 mV off
* at the header's reltol, 0.2 mV at 1e-4 and 0.1 mV at 1e-5, and at 1e-6 it held to 0.01 mV with a
* four times shorter step. These options must stay on the netlist: set by the option command in the
* control section, they gave offsets that moved with the step by 1 mV.
.option reltol=1e-6 vntol=1e-10

* the first newton try at each operating point fails on the output latches, so gmin stepping starts at once
.option noopiter

.control
set num_threads=1

* a high decision means the input is above the offset. Eleven halvings of +-50 mV: a bracket that
* still touches an end of the range means the offset lies outside it. Every vector that outlives a
* trial is made here, before the first analysis: one made inside the loop belongs to that trial's
* plot and goes with it.
let low_a = -50m
let high_a = 50m
let low_b = -50m
let high_b = 50m
let unresolved = 0
let step = 0
while step < 11
  let trial_a = (low_a + high_a) / 2
  let trial_b = (low_b + high_b) / 2
  let plus_a = trial_a / 2
  let minus_a = -trial_a / 2
  let plus_b = trial_b / 2
  let minus_b = -trial_b / 2
  alter vhalfpa dc = $&plus_a
  alter vhalfna dc = $&minus_a
  alter vhalfpb dc = $&plus_b
  alter vhalfnb dc = $&minus_b
  tran 20p 2.3n

  * decisions 2 ns after the latch edge, and whether both latches have resolved by then
  meas tran level find v(vdd) at=2.2n
  meas tran decision_a find v(qa) at=2.2n
  meas tran decision_b find v(qb) at=2.2n
  meas tran out_pa find v(xcmpa.out_p) at=2.2n
  meas tran out_na find v(xcmpa.out_n) at=2.2n
  meas tran out_pb find v(xcmpb.out_p) at=2.2n
  meas tran out_nb find v(xcmpb.out_n) at=2.2n
  let open_a = abs(out_pa - out_na) lt level / 2
  let open_b = abs(out_pb - out_nb) lt level / 2
  let unresolved = unresolved + open_a + open_b

  if decision_a gt level / 2
    let high_a = trial_a
  else
    let low_a = trial_a
  end
  if decision_b gt level / 2
    let high_b = trial_b
  else
    let low_b = trial_b
  end
  destroy all
  let step = step + 1
end

let offset_a = (low_a + high_a) / 2
let offset_b = (low_b + high_b) / 2
let bracket_a = high_a - low_a
let bracket_b = high_b - low_b
echo "unresolved = $&unresolved"
echo "offset_a_v = $&offset_a"
echo "offset_b_v = $&offset_b"
echo "bracket_a_v = $&bracket_a"
echo "bracket_b_v = $&bracket_b"
rusage time
.endc
.end
