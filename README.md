# Tunable IF bandpass delta-sigma modulator on IHP SG13G2

This IP digitizes the IF of a single-IF receiver. It is a fourth-order switched-capacitor bandpass
delta-sigma modulator with a 1-bit quantizer, built from two double-sampled tunable resonators on
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). A 320 MHz clock drives a sequencer that
makes the 20 MHz double-sampling phases, so the loop runs at fs = 40 MS/s. Two pins set the
coefficient alpha, and the band centre is fs acos(alpha) / 2 pi: 2.871, 10.000 or 17.129 MHz for
alpha = +0.9, 0 or -0.9. The signal band is 200 kHz wide. The technique follows Kuo, Chen, Lin and
Liu, "A Tunable Bandpass Delta-Sigma Modulator Using Double Sampling" (Sections II and III).

```
            +-------------------+      +-------------------+
 INP/INN -->| R1  resonator     |--v1->| R2  resonator     |--v2--+--> comparator A (late p1) --+
            | 70 fF units, OTA  |      | 17.5 fF units     |      +--> comparator B (late p2) --+
            | m=4, b1 = a1      |      | c1, own DAC (a2)  |                                    |
            +---------^---------+      +---------^---------+                                    |
                      |  DAC (VREFP/VREFN by the held decisions)                                 |
                      +-----------------------------+-------------------------------------------+
                                                    |
 CLK 320 MHz, RST_N, HOLD, ALPHA[1:0] --> sequencer (phases, decisions, DOUT[1:0], DCLK)
```

The datasheet (doc/datasheet.rst) gives the ports, codes, timing and capacitor set. The review of the
plan is in doc/design_review.rst and the design failures met on the way in doc/failures.rst.

## Results

Figures from the clean-clone CI run of 2026-12-21 at commit "Merge branch 'i14_r2'", the merge of
R2's own settling fraction into the model (`bash .ci/run`), written by
`python3 -m tis.results --markdown` from that run's report; the datasheet carries the same table
(doc/results.rst). Each figure is the worst over the row's corners and samples. "Drawn OTA and
CMFB" means that both are simulated from their extracted layout (fingers merged) in both
resonators, with every other block from its schematic; no other block is drawn yet. That run
ended with SIGNOFF FAIL because sndr_ap9_mismatch and sndr_am9_mismatch, met before, fell under
62 dB on three samples once R2 had its own settling fraction. Both were added to the pending list
after it, with no other change to what CI runs. A second whole run of the commit with those rows
was started after it (CI time). The ota configuration's row
ota_gain_drawn reads 50.7 dB at ff_1v32_125c and is pending, as is ota_gain here. The power row's
5.148 mW is measured with the synthesized sequencer netlist, which has no clock tree. With the
routed sequencer that ships, the power row is missed, at about 5.56 mW at the worst code (an
estimate, pending as power_flow_netlist).

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| centre_ap9 | at most 1 % | 4.66844 % | ss_1v08_125c | transistors, drawn OTA and CMFB | pending |
| centre_a0 | at most 1 % | 0.446519 % | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| centre_am9 | at most 1 % | 1.84452 % | ss_1v08_125c | transistors, drawn OTA and CMFB | pending |
| centre_ap9_mismatch | at most 1 % | 0.556473 % | tt_1v20_27c sample 3 | transistors, drawn OTA and CMFB | met |
| centre_a0_mismatch | at most 1 % | 0.412249 % | tt_1v20_27c sample 5 | transistors, drawn OTA and CMFB | met |
| centre_am9_mismatch | at most 1 % | 0.634646 % | tt_1v20_27c sample 7 | transistors, drawn OTA and CMFB | met |
| radius_ap9 | at least 0.985 | 0.990079 | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| radius_a0 | at least 0.985 | 0.992478 | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| radius_am9 | at least 0.985 | 0.98811 | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| radius_ap9_mismatch | at least 0.985 | 0.995017 | tt_1v20_27c sample 4 | transistors, drawn OTA and CMFB | met |
| radius_a0_mismatch | at least 0.985 | 0.994996 | tt_1v20_27c sample 2 | transistors, drawn OTA and CMFB | met |
| radius_am9_mismatch | at least 0.985 | 0.996392 | tt_1v20_27c sample 4 | transistors, drawn OTA and CMFB | met |
| ota_gain | at least 54 dB | 50.698 dB | ff_1v32_125c temp=125 | transistors, drawn OTA and CMFB | pending |
| ota_phase_margin | at least 60 deg | 49.6822 deg | ss_1v08_m40c temp=-40 | transistors, drawn OTA and CMFB | pending |
| cmfb_phase_margin | at least 45 deg | 56.3153 deg | ss_1v08_m40c temp=-40 | transistors, drawn OTA and CMFB | met |
| ota_settling | at most 0.1 % | 0.425404 % | ss_1v08_125c | transistors, drawn OTA and CMFB | pending |
| comparator_resolve | at most 3 ns | 0.9332 ns | ss_1v08_m40c | schematic | met |
| main_ap9_typical | at most 0.5 dB | 0.406964 dB | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| main_a0_typical | at most 0.5 dB | 0.0232812 dB | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| main_am9_typical | at most 0.5 dB | 0.559131 dB | tt_1v20_27c | transistors, drawn OTA and CMFB | pending |
| main_a0 | at most 0.5 dB | 0.329317 dB | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| startup | at most 20 mV | 14.1569 mV | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| power | at most 5.2 mW | 5.148049 mW | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| sndr_a0 | at least 66 dB | 68.7457 dB | ss_1v08_m40c | model, parameters from block simulations | met |
| sndr_ap9 | at least 62 dB | 58.3629 dB | ff_1v32_125c | model, parameters from block simulations | pending |
| sndr_am9 | at least 62 dB | 51.9744 dB | ss_1v08_125c | model, parameters from block simulations | pending |
| sndr_a0_mismatch | at least 66 dB | 46.3145 dB | tt_1v20_27c sample 5 | model, parameters from block simulations | pending |
| sndr_ap9_mismatch | at least 62 dB | 61.9316 dB | tt_1v20_27c sample 1 | model, parameters from block simulations | missed |
| sndr_am9_mismatch | at least 62 dB | 61.6563 dB | tt_1v20_27c sample 8 | model, parameters from block simulations | missed |
| sndr_a0_stretch | at least 72 dB | 68.7457 dB | ss_1v08_m40c | model, parameters from block simulations | stretch, gates nothing |
| model_agreement | at most 0.3 % | 4.92046 % | ss_1v08_125c | model and transistor ring-down | pending |
| sequencer_bench | at most 0 | 0 | tt_1v20_27c | Icarus, RTL and gate netlist | met |
| sequencer_reset | at most 0 | 0 | tt_1v20_27c | Icarus, RTL and gate netlist | met |
| sequencer_routed | at most 0 | 0 | tt_1v20_27c | OpenROAD flow, OpenSTA | met |
| sequencer_setup | at least 0 ns | 0.1756 ns | tt_1v20_27c | OpenROAD flow, OpenSTA | met |
| sequencer_hold | at least 0 ns | 0.079 ns | tt_1v20_27c | OpenROAD flow, OpenSTA | met |
| switch_ron | at most 150 ohm | 125.889 ohm | ss_1v08_m40c | schematic | met |
| switch_stress | at most 1.32 V | 1.32 V | ff_1v32_125c | schematic | met |
| switch_gate_off | at most 10 mV | 0.578809 mV | ss_1v08_125c | schematic | met |
| switch_boost | at most 20 mV | 0.021 mV | ff_1v32_125c | schematic | met |
| ring_start_ap9 | at most 1 | 0 | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| ring_start_ap9_mismatch | at most 1 | 0 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| ring_start_a0 | at most 1 | 0 | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| ring_start_a0_mismatch | at most 1 | 0 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| ring_start_am9 | at most 1 | 0 | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| ring_start_am9_mismatch | at most 1 | 0 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| model_centre_ap9 | at most 1 % | 0.995659 % | tt_1v20_27c | model, parameters from block simulations | met |

Bootstrapped switches (swbs) on the Cf output and VCM plates took the centre at -0.9 at ss_1v08_m40c
from 2.8 % to 1.29 %. With swbs also on the Ca and Cb output plates the radius at ff_1v32_125c fell
to 0.975, so those plates kept their transmission gates (failure notes, Radius lost with
bootstrapped integrating plates). The centre rows stay unmet: 4.67 % and 1.84 % at ss_1v08_125c,
where the OTA's settling (0.43 %) and gain remain, and 2.75 % at +0.9 at ff_1v32_125c, where the
turn-off kick of swbs moves Cf's bottom plate. The centre at +0.9 also misses 1 % at ss_1v08_m40c.
The bench passes there, but its record starts while R1's output common mode is still off after the
clear (cm_dip_ss_m40c), and its later samples read over 1 %. The three attempts and the figures
are in the failure notes (Centre at +-0.9 lost at ss, 1.08 V). The tone at -0.9 now reads 0.56 dB
high at typical (0.97 dB before).

The model's rows take every parameter from block simulations at the run's corner and sample
(datasheet, Behavioural model), now with R2's own settling fraction from its own step-response
deck. At typical the model reads 63.8, 75.1 and 64.5 dB at +0.9, 0 and -0.9. sndr_a0 is met at
every corner (68.7 dB worst, ss_1v08_m40c), and the stretch row (72 dB at alpha 0) is met at
typical and ff_1v32_125c and missed at both slow corners; it gates nothing. The SNDR rows miss
where the OTA rows miss: 58.4 dB at +0.9 at ff_1v32_125c, where the OTA's gain is lowest, and
52.0 and 56.3 dB at -0.9 at ss_1v08_125c and ss_1v08_m40c, where R1's settling fraction reaches
1.4 to 1.7 % and R2's 2.0 to 2.6 %. R2 settles worse than R1 at the slow corners and its current
cannot be lowered (failure notes, R2's current cannot pay for R1's settling). Over the mismatch
run +0.9 and -0.9 read 61.9 and 61.7 dB worst, under 62 dB on three samples, where with R2 taking
R1's fraction samples 1 to 7 read 62.1 and 62.5 dB worst. Code 0 reads 46 to 60 dB: R1's switches
leave a different charge in each of the four states, a tone at fs/4 in the middle of the code 0
band. The model's centre agrees with the transistor ring-down within 0.81 % at typical and 4.9 %
at ss_1v08_125c. Each of these stands in signoff/pending with its reason.

The sequencer's flow routes with no violation and has 0.176 ns of setup and 0.079 ns of hold slack
at the slow and fast corners with the 5 % derate (0.455 and 0.065 ns before the bootstrapped
lines). The power row's figure is the worst of the three codes, at +0.9.

The planted faults are each caught: the sequencer slip by sequencer_bench, the comparator slip by
comparator_resolve, the OTA layout slip in the ota configuration, and one Cf unit too many in one
bank by model_centre_ap9, the model's own 16-sample ring-down at typical.

## Plots

doc/plots/ota_layout.png and doc/plots/cmfb_layout.png show the drawn OTA and CMFB, made by
`make layout-plots` (KLayout's Python module) from the GDS that `make` draws. The other plots come
from the run folders of the clean-clone CI run named under Results:

| plot | content | made by |
|---|---|---|
| doc/plots/model_spectrum.png | the model's output spectrum at the three codes, typical | `make model-plots MODEL_RUN=...` |
| doc/plots/sndr_level.png | the model's SNDR against tone level at the three codes, typical | `make model-plots MODEL_RUN=...` |
| doc/plots/ringdown.png | R1's ring-down on transistors at the three codes, typical | `python3 -m tis.plots SPEC SPEC doc/plots` |
| doc/plots/tone_a0.png | both resonator outputs and the spectrum of the last 74 of the 86 decisions at alpha 0, typical | `python3 -m tis.plots SPEC SPEC doc/plots` |

The plot scripts need matplotlib, which CI does not install.

## Commands

| command | what it does |
|---|---|
| `make` | builds the cells, the sequencer, the drawn OTA and CMFB and their merged extraction |
| `make modulator` | builds the cells and the sequencer, then runs the modulator on a -6 dBFS tone at alpha 0 at the typical corner and prints its figures |
| `make test` | builds everything, runs the estimators' tests (pytest), then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make sequencer-flow` | runs the stock OpenROAD flow on the sequencer at 320 MHz and prints violations and the worst setup and hold slack of the slow and fast corners |
| `make model-plots` | redraws the model's spectrum and SNDR against level from a model run's parameters (MODEL_RUN, default the typical run of the last `signoff run`) |

`.ci/run` installs what it uses and runs `make test`.

## Tools

The project needs `signoff`, the tested sign-off command of this machine, which judges every
figure against the locked specification. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure stands in signoff/pending. It also needs ngspice 45 with
the XSPICE code models and the Icarus shim for d_cosim, xschem, Icarus Verilog 13, Yosys with
read_slang, Magic with the kit's device generators, Netgen and KLayout, which signoff runs for LVS and DRC,
OpenROAD-flow-scripts ($FLOW_HOME, default
/opt/orfs/flow) with OpenROAD and OpenSTA, GNU time, which the flow calls, patch, which applies the planted faults, and Python 3.11 with
NumPy and pytest. The plot scripts
also need matplotlib, which CI does not install. The IHP SG13G2 kit is taken from $PDK_ROOT.

## Layout of the project

| folder | content |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, comparator, switches (swbs, swn_l, swn_s, swtg_l, swtg_s) |
| spice/ | resonator (capacitor array, switches, drivers, ota and cmfb) and the modulator |
| rtl/ | the sequencer, its cosimulation wrapper and synthesis script |
| benches/ | ngspice decks, one per bench; benches/model/ holds the model's block decks |
| tis/ | estimators (tone level, ring-down, SNDR), the behavioural loop, the model and its block simulations, the bench post-processing, the results table |
| flow/ | the sequencer's OpenROAD configuration, constraints and the script that runs and times it |
| layout/ | the Magic script that draws the OTA and CMFB, the finger merge of their extraction, the layout plots |
| tests/ | pytest for the estimators, the model, its noise and offset arithmetic and the finger merge, the sequencer benches, planted faults |
| signoff/ | configuration, the locked limits and the pending list |

## CI time

The first whole CI run named under Results (`bash .ci/run` on a clean clone with an empty HOME,
CI=true, 8 cores) took 116 minutes of wall time and 560 CPU minutes (user 555.9, system 4.5),
against an aim of 30 minutes and a budget of 240 CPU minutes, so it is over by 320 CPU minutes
(pending as ci_cpu_budget). Other simulations shared the machine for the whole run, so its wall
time and its per-run CPU figures are high; the table below is from the run before it (commit
"Review of the switch placement recorded; ..."), which took 82.5 minutes and 538 CPU minutes with
other runs sharing the machine for its last 25 minutes. On two cores either run would take about
270 minutes, past the 120-minute limit (an estimate; no run on two cores was made). The run
before those (commit "Model bench notes that its noise terms are an estimate from .noise; ...")
took 33 minutes and 238.5 CPU minutes on an earlier machine: the landed ring-down at typical costs
0.183 CPU s per simulated ns here, where that run read 0.09 to 0.11. A second whole run, at the
commit that adds the two mismatch rows to the pending list (commit "Pending: sndr_ap9_mismatch
and sndr_am9_mismatch fall under 62 dB ..."), was started after the first. It ended green
(`.ci/run` exit 0): SIGNOFF OPEN for the modulator (34 of 46 spec items passed, every failing row
pending, the same figures as the first run; faults 3 of 3) and for the ota configuration, in 81
minutes of wall time and 534 CPU minutes (user 529.4, system 4.2), with no other runs on the
machine for most of it.

The last whole run, the clean-clone CI run at commit "Documents: power row missed with the routed
sequencer, ...", ended green with SIGNOFF OPEN for both configurations and the same figures (34 of
46 modulator spec items passed, faults 3 of 3). It took 33 minutes of wall time and 231 CPU minutes
(user 229.6, system 1.6) with no other runs on the machine, and its ring-downs at typical cost 0.11
to 0.13 CPU s per simulated ns. That is within 240 CPU minutes but 3 minutes over the 30-minute aim,
and on two cores it would take at least 116 minutes (an estimate; no run on two cores was made).

| bench | runs | CPU minutes | CPU s per simulated ns at typical |
|---|---|---|---|
| model (block simulations and three 65,536-sample loops) | 12 | 124 | |
| agreement (two transistor ring-downs, two settling runs) | 4 | 62 | |
| ringdown_ap9, _a0, _am9 | 36 | 131 | 0.28 to 0.31 |
| tone_a0, _ap9, _am9 | 6 | 101 | 0.39 to 0.41 |
| startup | 4 | 29 | 0.38 |
| ip (sequencer's gate netlist, three codes) | 1 | 20.5 | 2.9 |
| ota_settle, ota_ac, comparator, switch | 36 | 14.5 | |
| sequencer flow and benches, faults, the ota configuration and the build | | 56 | |

The bench figures are the CPU seconds that each run reports, summed from the run folders; the
last row is the rest of the measured total. In the model, R1's two settling runs at half clock
rate take most of the CPU time and the loops 8 to 10 s. R2's own two settling runs, added after
that run, take 180 to 250 CPU s more per model run (``signoff sim`` of model at typical and both
ss corners), about 40 CPU minutes over CI's twelve model runs. The settling runs keep ngspice's
trtol of 1 that the ota_settle row needs. CPU comes back first where no figure moves: the
contention of eight parallel runs, and the records' lengths.
