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

RESULTS_TABLE

Figures marked schematic come from the transistor netlists of the xschem cells and the SPICE
levels above them; no block is drawn yet, so no figure comes from an extracted layout. The model
rows wait for the behavioural model. signoff/pending lists every row that is not met and every
part not built, with its reason; CI prints it.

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

CI_TIME
