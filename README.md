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

| row | limit | figure | source | run | status |
|---|---|---|---|---|---|
| centre_ap9 | 1 % | 0.17 % tt; 11.9 % ss 1.08 V 125 C; 12.1 % ff 125 C | schematic | CI run 2026-12-20 | pending |
| centre_a0 | 1 % | 0.37 % tt; 0.99 % ss 125 C; 0.92 % ff 125 C | schematic | CI run 2026-12-20 | pending (group) |
| centre_am9 | 1 % | 0.94 % tt; 2.9 % ff 125 C | schematic | CI run 2026-12-20 | pending |
| centre_ap9_mismatch | 1 %, 8 samples | 0.05 to 0.82 % in 6 samples, 5.8 % in one late-starting sample | schematic | CI run 2026-12-20 (7 of 8 samples ran) | pending |
| centre_a0_mismatch, centre_am9_mismatch | 1 %, 8 samples | not read in this run | schematic | | pending (group) |
| radius_ap9, _a0, _am9 | >= 0.985 | 0.996, 0.994, 0.999 tt; 0.955, 0.984, 0.966 ff 125 C | schematic | CI run 2026-12-20 | pending |
| radius mismatch rows | >= 0.985, 8 samples | 0.9956 to 0.9972 in 6 samples at +0.9, 0.954 in the late-starting one | schematic | CI run 2026-12-20 | pending (group) |
| ota_gain | 54 dB | 62.3 dB tt -40 C; 54.0 dB tt 125 C; 51.0 dB ff 125 C | schematic | signoff sim ota_ac, 2026-12-20 | pending |
| ota_phase_margin | 60 deg | 60.9 deg tt 27 C; 53.9 deg ss -40 C (code 0 load) | schematic | signoff sim ota_ac, 2026-12-20 | pending |
| cmfb_phase_margin | 45 deg | 68.4 deg worst (ss -40 C) | schematic | signoff sim ota_ac, 2026-12-20 | met |
| ota_settling | 0.1 % | 0.47 % at 20 ns, 0.69 % at 18.75 ns, tt | schematic | signoff sim ota_settle, 2026-12-20 | pending |
| comparator_resolve | 3 ns | 0.93 ns worst (ss -40 C) | schematic | signoff sim comparator, 2026-12-20 | met |
| main_a0_typical | 0.5 dB | 0.18 dB tt | schematic | signoff sim tone_a0, 2026-12-20 | met |
| main_ap9_typical | 0.5 dB | 0.33 dB tt | schematic | signoff sim tone_ap9, 2026-12-20 | met |
| main_am9_typical | 0.5 dB | 1.26 dB tt | schematic | signoff sim tone_am9, 2026-12-20 | pending |
| main_a0 | 0.5 dB, every corner | 0.18 dB tt; 0.22 dB ss 1.08 V 125 C; 0.37 dB ff 125 C; ss -40 C not run in this session | schematic | signoff sim tone_a0, 2026-12-20 | met where run |
| startup | 20 mV | 12.5 mV tt; 1.1 mV ff 125 C; 202 mV ss 1.08 V 125 C | schematic | signoff sim startup, 2026-12-20 | pending |
| power | 5.2 mW | 4.89 mW tt (4.46 analog, 0.43 sequencer) | schematic with the sequencer's gate netlist | signoff sim ip, 2026-12-20 | met |
| sndr_a0, _ap9, _am9 and mismatch rows | 66, 62, 62 dB | not built | model | | pending |
| sndr_a0_stretch | 72 dB | not built | model | | stretch, gates nothing |
| model_agreement | 0.3 % | not built | model | | pending |
| sequencer_bench | 0 failures | 0 (8,352 states, 463 DOUT pairs; RTL and gate netlist) | Icarus | tests/sequencer_sim.py | met |
| sequencer_reset | 0 unknown | 0 of 38 lines | Icarus | tests/sequencer_sim.py | met |
| sequencer_routed, _setup, _hold | 0, 0 ns, 0 ns | not built | flow | | pending |


Figures marked schematic come from the transistor netlists of the xschem cells and the SPICE
levels above them; no block is drawn yet, so no figure comes from an extracted layout. The model
rows wait for the behavioural model. signoff/pending lists every row that is not met and every
part not built, with its reason; CI prints it.

## Plots

doc/plots/ringdown.png shows R1's ring-down at the three codes at typical (CI run of 2026-12-20,
16 samples), and doc/plots/tone_a0.png the two resonator outputs and the spectrum of the 84
decisions of the alpha 0 tone run at typical (`signoff sim tone_a0`, 2026-12-20). Both are made by
`python3 -m tis.plots RINGDOWN_SPEC_FOLDER TONE_SPEC_FOLDER doc/plots` from the run folders that
signoff leaves, and need matplotlib, which CI does not install.

## Commands

| command | what it does |
|---|---|
| `make modulator` | builds the cells and the sequencer, then runs the modulator on a -6 dBFS tone at alpha 0 at the typical corner and prints its figures |
| `make test` | builds everything, runs the estimators' tests (pytest), then `signoff run` on each configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what it uses and runs `make test`.

## Tools

The project needs `signoff`, the tested sign-off command of this machine, which judges every
figure against the locked specification. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure stands in signoff/pending. It also needs ngspice 45 with
the XSPICE code models and the Icarus shim for d_cosim, xschem, Icarus Verilog 13, Yosys with
read_slang, and Python 3.11 with NumPy and pytest. The IHP SG13G2 kit is taken from $PDK_ROOT.

## Layout of the project

| folder | content |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, comparator, switches (swn_l, swn_s, swtg_l, swtg_s) |
| spice/ | resonator (capacitor array, switches, drivers, ota and cmfb) and the modulator |
| rtl/ | the sequencer, its cosimulation wrapper and synthesis script |
| benches/ | ngspice decks, one per bench |
| tis/ | estimators (tone level, ring-down, SNDR), the behavioural loop and the bench post-processing |
| tests/ | pytest for the estimators, the sequencer benches, planted faults |
| signoff/ | configuration, the locked limits and the pending list |

## CI time

The whole CI run was started once on a clean clone in this session (`bash .ci/run` with an empty
HOME) and stopped after 30 minutes, when 16 of its 36 ring-down runs had finished and it was clear
that it could not end within the session. It did not give a verdict. The records were then cut to
14 ring-down samples and 84 decisions, and the remaining figures above come from `signoff sim` runs
of the benches at their corners.

Measured CPU cost with eight runs sharing the machine: about 0.7 to 0.9 CPU s per simulated ns for a
whole-modulator bench (a 500 ns ring-down takes 6 to 8 CPU minutes, a 2.25 us tone about 35), 26 CPU
minutes for the ip bench with the sequencer's gate netlist, and seconds for ota_ac and the
comparator. From these, a whole run needs about 500 CPU minutes, about 65 to 80 minutes on eight
cores. That exceeds the budget of 240 CPU minutes (30 minutes on eight cores), and on two cores it
would exceed the 120-minute limit; it stands in signoff/pending as ci_time.
