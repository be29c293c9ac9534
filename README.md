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

Figures from the clean-clone CI run of 2026-12-20 at commit "Model bench notes that its noise
terms are an estimate from .noise; datasheet on the model's draws and settling phases; failure note
on where the per-state charge comes from" (`bash .ci/run`), written by `python3 -m tis.results --markdown` from that run's report; the
datasheet carries the same table (doc/results.rst). Each figure is the worst over the row's
corners and samples. "Drawn OTA and CMFB" means that both are simulated from their extracted
layout (fingers merged) in both resonators, with every other block from its schematic; no other
block is drawn yet. The ota configuration's row ota_gain_drawn reads 50.7 dB at ff_1v32_125c and
is pending, as is ota_gain here.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| centre_ap9 | at most 1 % | 12.7924 % | ss_1v08_m40c | transistors, drawn OTA and CMFB | pending |
| centre_a0 | at most 1 % | 0.44354 % | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| centre_am9 | at most 1 % | 3.042 % | ss_1v08_125c | transistors, drawn OTA and CMFB | pending |
| centre_ap9_mismatch | at most 1 % | 0.71099 % | tt_1v20_27c sample 4 | transistors, drawn OTA and CMFB | met |
| centre_a0_mismatch | at most 1 % | 0.406433 % | tt_1v20_27c sample 5 | transistors, drawn OTA and CMFB | met |
| centre_am9_mismatch | at most 1 % | 0.709173 % | tt_1v20_27c sample 7 | transistors, drawn OTA and CMFB | met |
| radius_ap9 | at least 0.985 | 0.99143 | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| radius_a0 | at least 0.985 | 0.992394 | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| radius_am9 | at least 0.985 | 0.989227 | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| radius_ap9_mismatch | at least 0.985 | 0.995907 | tt_1v20_27c sample 4 | transistors, drawn OTA and CMFB | met |
| radius_a0_mismatch | at least 0.985 | 0.994572 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| radius_am9_mismatch | at least 0.985 | 0.998679 | tt_1v20_27c sample 4 | transistors, drawn OTA and CMFB | met |
| ota_gain | at least 54 dB | 50.7116 dB | ff_1v32_125c temp=125 | transistors, drawn OTA and CMFB | pending |
| ota_phase_margin | at least 60 deg | 49.6779 deg | ss_1v08_m40c temp=-40 | transistors, drawn OTA and CMFB | pending |
| cmfb_phase_margin | at least 45 deg | 56.317 deg | ss_1v08_m40c temp=-40 | transistors, drawn OTA and CMFB | met |
| ota_settling | at most 0.1 % | 0.871611 % | ss_1v08_125c | transistors, drawn OTA and CMFB | pending |
| comparator_resolve | at most 3 ns | 0.9332 ns | ss_1v08_m40c | schematic | met |
| main_ap9_typical | at most 0.5 dB | 0.458983 dB | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| main_a0_typical | at most 0.5 dB | 0.0285997 dB | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| main_am9_typical | at most 0.5 dB | 0.970226 dB | tt_1v20_27c | transistors, drawn OTA and CMFB | pending |
| main_a0 | at most 0.5 dB | 0.355236 dB | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| startup | at most 20 mV | 14.3196 mV | ff_1v32_125c | transistors, drawn OTA and CMFB | met |
| power | at most 5.2 mW | 4.96205 mW | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| sndr_a0 | at least 66 dB | 61.618 dB | ss_1v08_m40c | model, parameters from block simulations | pending |
| sndr_ap9 | at least 62 dB | 59.6223 dB | ff_1v32_125c | model, parameters from block simulations | pending |
| sndr_am9 | at least 62 dB | 46.0176 dB | ss_1v08_125c | model, parameters from block simulations | pending |
| sndr_a0_mismatch | at least 66 dB | 44.0465 dB | tt_1v20_27c sample 3 | model, parameters from block simulations | pending |
| sndr_ap9_mismatch | at least 62 dB | 62.7354 dB | tt_1v20_27c sample 7 | model, parameters from block simulations | met |
| sndr_am9_mismatch | at least 62 dB | 57.2874 dB | tt_1v20_27c sample 6 | model, parameters from block simulations | pending |
| model_agreement | at most 0.3 % | 12.8702 % | ss_1v08_m40c | model and transistor ring-down | pending |
| sequencer_bench | at most 0 | 0 | tt_1v20_27c | Icarus, RTL and gate netlist | met |
| sequencer_reset | at most 0 | 0 | tt_1v20_27c | Icarus, RTL and gate netlist | met |
| sequencer_routed | at most 0 | 0 | tt_1v20_27c | OpenROAD flow, OpenSTA | met |
| sequencer_setup | at least 0 ns | 0.4548 ns | tt_1v20_27c | OpenROAD flow, OpenSTA | met |
| sequencer_hold | at least 0 ns | 0.0648 ns | tt_1v20_27c | OpenROAD flow, OpenSTA | met |
| ring_start_ap9 | at most 1 | 0 | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| ring_start_ap9_mismatch | at most 1 | 0 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| ring_start_a0 | at most 1 | 0 | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| ring_start_a0_mismatch | at most 1 | 0 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| ring_start_am9 | at most 1 | 0 | tt_1v20_27c | transistors, drawn OTA and CMFB | met |
| ring_start_am9_mismatch | at most 1 | 0 | tt_1v20_27c sample 1 | transistors, drawn OTA and CMFB | met |
| model_centre_ap9 | at most 1 % | 0.424566 % | tt_1v20_27c | model, parameters from block simulations | met |

The model's rows take every parameter from block simulations at the run's corner and sample
(datasheet, Behavioural model). At typical the model reads 64.5, 73.9 and 62.2 dB at +0.9, 0 and
-0.9, and the stretch row (72 dB at alpha 0) is met there and at ff_1v32_125c and missed at the
slow corners (61.6 and 63.1 dB); it gates nothing. The SNDR rows miss where the OTA rows miss: at
-0.9 the settling fraction of R1 reaches 2.9 % at the slow corners (46 to 47 dB), at +0.9 the
model reads 61.7 dB at ss_1v08_125c and 59.6 dB at ff_1v32_125c, where the OTA's gain falls from
50.7 dB to about 37 dB at 0.4 V of swing. Over the mismatch run, code 0
reads 44 to 56 dB: R1's switches leave a different charge in each of the four states, a tone at
fs/4 in the middle of the code 0 band, which is the second review's case R1. The model's centre
agrees with the transistor ring-down within 0.27 % at typical and 1.23 % at ff_1v32_125c, and is
10 to 13 % off at the slow corners, where the transistors lose the 2 alpha term (centre_ap9). Each
of these stands in signoff/pending with its reason. The failure notes (Model) give the attempts on
the agreement; no design change has been tried yet for the SNDR rows.

The sequencer's flow routes with no violation and has 0.455 ns of setup and 0.065 ns of hold slack
at the slow and fast corners with the 5 % derate. The power row still takes the synthesized
sequencer netlist, which has no clock tree; the routed one would put the power at about 5.25 mW
(an estimate, listed as power_flow_netlist in signoff/pending).

The planted faults are each caught: the sequencer slip by sequencer_bench, the comparator slip by
comparator_resolve, the OTA layout slip in the ota configuration, and one Cf unit dropped from one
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
| xschem/ | leaf cells: ota, cmfb, bias, comparator, switches (swn_l, swn_s, swtg_l, swtg_s) |
| spice/ | resonator (capacitor array, switches, drivers, ota and cmfb) and the modulator |
| rtl/ | the sequencer, its cosimulation wrapper and synthesis script |
| benches/ | ngspice decks, one per bench; benches/model/ holds the model's block decks |
| tis/ | estimators (tone level, ring-down, SNDR), the behavioural loop, the model and its block simulations, the bench post-processing, the results table |
| flow/ | the sequencer's OpenROAD configuration, constraints and the script that runs and times it |
| layout/ | the Magic script that draws the OTA and CMFB, the finger merge of their extraction, the layout plots |
| tests/ | pytest for the estimators, the model, its noise and offset arithmetic and the finger merge, the sequencer benches, planted faults |
| signoff/ | configuration, the locked limits and the pending list |

## CI time

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, CI=true, 8 cores, nothing
else running) at the commit named under Results took 33 minutes of wall time and 238.5 CPU
minutes (user and system), against a budget of 240, so only 1.5 CPU minutes are left; the run
before it, at commit "Behavioural model from block simulations ...", took 32 minutes and 236. On
two cores it would take about 119 minutes if the CPU time stayed the same (an estimate; no run on
two cores was made). Part of the CPU time is the contention of eight parallel runs: the model's
two settling runs took 53 to 67 CPU s at typical alone and 147 to 303 s inside CI. The run ended
with SIGNOFF OPEN for both configurations, and `.ci/run` exited 0.

| bench | runs | CPU minutes | CPU s per simulated ns at typical |
|---|---|---|---|
| model (block simulations and three 65,536-sample loops) | 12 | 66 | |
| agreement (two transistor ring-downs, two settling runs) | 4 | 25 | |
| ringdown_ap9, _a0, _am9 | 36 | 46 | 0.09 to 0.11 |
| tone_a0, _ap9, _am9 | 6 | 47 | 0.18 to 0.20 |
| startup | 4 | 14 | 0.16 |
| ip (sequencer's gate netlist) | 1 | 9 | 2.3 |
| ota_settle, ota_ac, comparator | 32 | 8 | |
| sequencer flow and benches, faults (one model run), the ota configuration and the build | | 24 | |

In the model, R1's two settling runs at half clock rate take two thirds to three quarters of the
CPU time and the loops 3 to 5 s. A bench added to CI must first free its CPU time elsewhere. The
settling runs keep ngspice's trtol of 1 that the ota_settle row needs; running the model's copies
at the analog default of 7 is the first place to look.
