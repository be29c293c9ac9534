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

Figures from the clean-clone CI run of 2026-12-20 at commit "Sequencer lines back at 10 ps after
the clock" (`bash .ci/run`). Source "drawn" means the OTA and CMFB are simulated from their
extracted layout (fingers merged) in both resonators, with every other block from its schematic;
no other block is drawn yet.

| row | limit | figure | source | run | status |
|---|---|---|---|---|---|
| centre_a0 | 1 % | 0.26 % tt; 0.29 % ss -40 C; 0.26 % ss 125 C; 0.44 % ff 125 C | drawn | CI | met |
| centre_ap9 | 1 % | 0.15 % tt; 12.8 % ss -40 C; 10.8 % ss 125 C; 0.95 % ff 125 C | drawn | CI | pending |
| centre_am9 | 1 % | 0.64 % tt; 2.8 % ss -40 C; 3.0 % ss 125 C; 1.24 % ff 125 C | drawn | CI | pending |
| centre_a0_mismatch | 1 %, 8 samples | 0.14 to 0.41 % | drawn | CI | met |
| centre_ap9_mismatch | 1 %, 8 samples | 0.01 to 0.71 % | drawn | CI | met |
| centre_am9_mismatch | 1 %, 8 samples | 0.55 to 0.71 % | drawn | CI | met |
| radius_ap9, _a0, _am9 | >= 0.985 | 0.991 (ap9, ff), 0.992 (a0, ff), 0.989 (am9, ff) worst; above 1 at ss for ap9 and am9 (up to 1.015) | drawn | CI | met |
| radius mismatch rows | >= 0.985, 8 samples | 0.996, 0.995, 0.999 worst | drawn | CI | met |
| ring_start rows (own) | <= 1 sample | 0 in all 36 runs | drawn | CI | met |
| ota_gain | 54 dB | 61.8 dB tt -40 C; 53.5 dB tt 125 C; 50.7 dB ff 125 C | drawn | CI | pending |
| ota_phase_margin | 60 deg | 58.8 deg best (tt -40 C); 49.7 deg ss -40 C, code 0 load | drawn | CI | pending |
| cmfb_phase_margin | 45 deg | 56.3 deg worst (ss -40 C) | drawn | CI | met |
| ota_settling | 0.1 % | 0.17 % tt; 0.70 % ss -40 C; 0.87 % ss 125 C; 0.088 % ff 125 C | drawn | CI | pending |
| comparator_resolve | 3 ns | 0.93 ns worst (ss -40 C) | schematic | CI | met |
| main_a0_typical | 0.5 dB | 0.029 dB tt | drawn | CI | met |
| main_ap9_typical | 0.5 dB | 0.46 dB tt | drawn | CI | met |
| main_am9_typical | 0.5 dB | 0.97 dB tt | drawn | CI | pending |
| main_a0 | 0.5 dB, every corner | 0.029 dB tt; 0.10 dB ss -40 C; 0.15 dB ss 125 C; 0.36 dB ff 125 C | drawn | CI | met |
| startup | 20 mV | 9.8 mV tt; 11.4 mV ss -40 C; 7.7 mV ss 125 C; 14.3 mV ff 125 C | drawn | CI | met |
| power | 5.2 mW | 4.96 mW tt | drawn OTA and CMFB, sequencer's gate netlist | CI | met |
| sndr_a0, _ap9, _am9 and mismatch rows | 66, 62, 62 dB | not built | model | | pending |
| sndr_a0_stretch | 72 dB | not built | model | | stretch, gates nothing |
| model_agreement | 0.3 % | not built | model | | pending |
| sequencer_bench | 0 failures | 0 (RTL and gate netlist) | Icarus | CI | met |
| sequencer_reset | 0 unknown | 0 | Icarus | CI | met |
| sequencer_routed, _setup, _hold | 0, 0 ns, 0 ns | not built | flow | | pending |
| ota_gain_drawn (ota configuration) | 54 dB | 50.7 dB ff 125 C | drawn OTA and CMFB alone | CI | pending |

The OTA and CMFB pass DRC and LVS in the ota configuration. Its row counts as schematic while the
bias and the two switch cells that its bench instantiates have no layout. The model rows wait for
the behavioural model. signoff/pending lists every row that is not met and every part not built,
with its reason; CI prints it. The crossed corners of the specification's ranges were run once
outside CI; the failure notes give their figures.

## Plots

doc/plots/ota_layout.png and doc/plots/cmfb_layout.png show the drawn OTA and CMFB, made by
`make layout-plots` (KLayout's Python module) from the GDS that `make` draws. doc/plots/ringdown.png
shows R1's ring-down at the three codes at typical, and doc/plots/tone_a0.png the two resonator
outputs and the spectrum of the last 74 of the 86 decisions of the alpha 0 tone run at typical,
both from the run folders of the clean-clone CI run at commit "Sequencer lines back at 10 ps after
the clock", made by
`python3 -m tis.plots RINGDOWN_SPEC_FOLDER TONE_SPEC_FOLDER doc/plots`, which needs matplotlib (CI
does not install it).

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
read_slang, Magic with the kit's device generators, OpenROAD-flow-scripts ($FLOW_HOME, default
/opt/orfs/flow) with OpenROAD and OpenSTA, and Python 3.11 with NumPy and pytest. The plot scripts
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
else running) at commit "Sequencer lines back at 10 ps after the clock" took 27 minutes of wall
time and 170 CPU minutes (user and system), against a budget of 240; on two cores it would take
about 90 minutes (an estimate from the CPU minutes; no run on two cores was made). It ended with SIGNOFF OPEN for both configurations, and `.ci/run` exited 0.

| bench | runs | CPU minutes | CPU s per simulated ns at typical |
|---|---|---|---|
| ringdown_ap9, _a0, _am9 | 36 | 64 | 0.14 to 0.15 |
| tone_a0, _ap9, _am9 | 6 | 65 | 0.24 to 0.27 |
| startup | 4 | 19 | 0.25 |
| ip (sequencer's gate netlist) | 1 | 7 | 1.8 |
| ota_settle (one resonator) | 4 | 4 | 0.086 |
| ota_ac, comparator, sequencer benches, faults, the ota configuration and the build | | 11 | |

The ring-down, tone and start-up benches run at or under 0.3 CPU s per simulated ns at typical.
The ip bench, which adds the sequencer's 177 standard cells on transistors to the modulator for
the power row, reads 1.8. The run before this work took 278 CPU minutes and 41 minutes on 8
cores, with the tones at 0.42 to 0.46 and start-up at 0.43 CPU s per ns. The cut came from
restoring the analog trtol of 7, which ngspice drops to 1 for the sequencer's bridges (failure
notes, Time step cut sevenfold by the bridges). An earlier clean-clone run of the same session, at
commit "Cf trim 0.3 %" with the sequencer's lines 150 ps after the clock, stopped tone_ap9 with
"Timestep too small" and ended with SIGNOFF FAIL for the modulator; the delay is back at 10 ps
(same note).
