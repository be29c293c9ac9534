Tunable IF bandpass delta-sigma modulator: datasheet
=====================================================

Function
--------

The IP digitizes the IF of a single-IF receiver on IHP SG13G2 (sg13_lv devices). It is a
fourth-order switched-capacitor bandpass delta-sigma modulator with a 1-bit quantizer, made of two
double-sampled tunable resonators. A 320 MHz clock drives a sequencer that makes the 20 MHz
double-sampling phases, so the loop runs at fs = 40 MS/s. The pin code sets one coefficient alpha,
and the band centre is fs acos(alpha) / 2 pi. The signal band is 200 kHz wide.

Each resonator realizes v[n] = 2 alpha v[n-1] - v[n-2] + alpha u[n-1] - u[n-2], with
u1 = b1 x - a1 y into the first resonator (R1) and u2 = c1 v1 - a2 y into the second (R2). The
coefficients are b1 = a1 = 0.25, c1 = 0.25 and a2 = 0.125, so the noise transfer function is
(1 - T(z))^2 with T(z) = (z^-2 - alpha z^-1) / (alpha z^-1 - 1). The behavioural loop of these
equations (tis.loop), run for 65,536 samples after 1,024 of lead-in on a -6 dBFS tone 50 kHz above
each centre, gives 78.2, 81.4 and 79.0 dB of quantization-limited SNR in the 200 kHz band at
alpha = +0.9, 0 and -0.9 (the SNDR estimator of tis.estimators). Its peaks are 0.45 V in R1 and
0.36 V in R2 differential, both at -0.9.

Changes from the published circuit
----------------------------------

The technique follows Kuo, Chen, Lin and Liu, "A Tunable Bandpass Delta-Sigma Modulator Using
Double Sampling" (Sections II and III), which was built at 3.3 V in 0.35 um with a gain-boosted
folded cascode and a 35 MHz clock. Three changes carry it to 1.2 V sg13_lv devices.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - change
     - reason
   * - plain folded-cascode OTA with switched-capacitor common-mode feedback
     - gain boosting does not fit the headroom at ss, 1.08 V, -40 C
   * - 20 MHz clock, 40 MS/s after double sampling
     - the OTA settles across temperature within a 21.9 ns phase
   * - alpha as a cap_cmim ratio, sign chosen by routing, pin codes for +0.9, 0 and -0.9
     - ratios of identical units track over process and temperature, and the sign swap on the
       summing-node side keeps the DAC's sign

Operating conditions
--------------------

============================  =====================================
supply VDD, DVDD              1.08 to 1.32 V (1.2 V typical)
temperature                   -40 to 125 C
clock CLK                     320 MHz
full scale                    0.5 V peak differential (VREFP - VREFN)
input common mode             0.60 V (VCM)
============================  =====================================

Codes
-----

==========  ==========  ===========
ALPHA[1:0]  alpha       centre
==========  ==========  ===========
01          +0.9        2.871 MHz
00, 10      0           10.000 MHz
11          -0.9        17.129 MHz
==========  ==========  ===========

A new code is taken after two agreeing synchronised samples and takes effect at the start of a
four-state cycle (100 ns), so no intermediate code reaches the switches.

Ports
-----

===========  =========  ===============================================================
port         direction  description
===========  =========  ===============================================================
VDD, VSS     supply     analog 1.2 V
DVDD, DVSS   supply     sequencer, at the VDD level
INP, INN     in         differential input, common mode VCM
VREFP        in         VCM + 0.25 V, decoupled on chip (20 pF)
VREFN        in         VCM - 0.25 V, decoupled on chip (20 pF)
VCM          in         0.60 V, output and input common mode (10 pF on chip)
VCMX         in         0.30 V, summing-node level (10 pF on chip)
IBIAS        in         10 uA into the pin, start-up of the bias
CLK          in         320 MHz
RST_N        in         asynchronous reset, active low, at least 300 ns
HOLD         in         holds both comparators, so R1 rings down with the loop open
ALPHA[1:0]   in         code, see above
DOUT[1:0]    out        DOUT0 is the p1 decision and DOUT1 the following p2 decision
DCLK         out        20 MHz; the pair is valid on its rising edge
===========  =========  ===============================================================

DOUT changes at the start of state 0 of each 20 MHz period and DCLK is high in states 4 to 11,
so the pair has 12.5 ns of set-up and 37.5 ns of hold around the rising edge of DCLK. A decision of
1 means the second resonator's output was positive, and the DAC then subtracts full scale.

Timing
------

The sequencer counts states 0 to 15 of the 320 MHz clock (3.125 ns) and a parity bit q.

===========================  ======================  =============================================
line                         high in states          use
===========================  ======================  =============================================
ph0, ph1, ph2, ph3           0-6 or 8-14, by q       the four resonator states (p1 and p2, q = 0, 1)
pl0 to pl3                   0-7 or 8-15, by q       integrating-capacitor output plates
pe                           0-5, 8-13               bottom-plate sampling, one state early
cp1, cp2                     0-6, 8-14               CMFB refresh
a1, a2                       p1 or p2, alpha not 0   Cf and Calpha sampling
fv1, fv2                     p2 or p1                Cf input plates to VCM
lata, latb                   5-8, 13-0               comparator A in p1, B in p2
clr                          reset and 100 ns after  summing nodes to VCMX, outputs to VCM
===========================  ======================  =============================================

RST_N must be held low for at least 300 ns once the supplies and IBIAS are up. The clear ties
VCTL of both OTAs and the CMFB gate plates to VBREF, and the VBREF replica needs about 250 ns to
charge the 9 pF of controlled sink gates from wherever power-up left them. A shorter reset leaves
the output common mode up to 0.4 V off for the first few periods after the clear. At ss,
1.08 V, -40 C the output common mode still moves for the first periods after the clear even after
a 300 ns reset (pending as cm_dip_ss_m40c).

The decision registers load at the start of states 7 and 15, 6.25 ns after the latch edge. Every
line is a flip-flop output, so no phase can glitch. The integrating capacitors' output plates are
released one state after their summing plates, so the charge of the output-side switches cannot
change the stored state.

The lines of the bootstrapped switches (a1, a2, fv1, fv2) are never held high through reset, the
clear or code 0, because a boost capacitor charges only while its line is low, and each is low for
at least six states before every rise. The pl lines follow the same rule, so the integrating
plates can take swbs without a change to the sequencer; the sequencer bench checks all eight
lines at every code. In the clear each output plate still meets the outputs, which the clear holds
at VCM, for 25 ns of every 100 ns.

Resonator
---------

=================  =================  =================  =======================================
element            R1 (70 fF)         R2 (17.5 fF)       function
=================  =================  =================  =======================================
Ca, Cb             40 units           40 units           integrating, moved between halves
Cf1, Cf2           72 units + 0.45 %  72 units + 0.45 %  2 alpha Ci, sampled output
Calpha1, Calpha2   9 units            9 units            alpha b1 Ci (R1), alpha c1 Ci (R2)
Cs1 to Cs4         10 units           10 units           b1 Ci (R1), c1 Ci (R2)
DAC (R2 only)      none               9 and 10 units     alpha a2 Ci and a2 Ci, on 8.75 fF units
OTA                m = 4              m = 1              0.7 mA per unit
=================  =================  =================  =======================================

Each group is one cap_cmim of its units' capacitance and area. Cf carries 0.45 % over its 72
units, which cancels the shift of alpha from the OTA's finite gain and settling at typical with
the bootstrapped Cf switches. The sign of alpha is taken on the summing-node side of the
Calpha and Cf paths, so the DAC selection keeps its sign. At code 0 the alpha paths are opened,
their summing plates are tied to VCMX, and the Cf input plates meet VCM in alternate phases.

The Cf output plates and the Cf VCM plates are switched by swbs, an NMOS switch whose gate is
bootstrapped about 0.8 VDD above the OTA or VCM side, so Cf samples and injects through a flat,
low on-resistance at ss, 1.08 V. The Ca and Cb output plates, the clear's output gates and the
input plates of Cs and Calpha are transmission gates, and the summing-node and bottom-plate
switches are NMOS. With swbs on the Ca and Cb output plates the stored charge was lost at
ff_1v32_125c (failure notes, Radius lost with bootstrapped integrating plates).

=========  =====================================================================================
switch     content
=========  =====================================================================================
swbs       NMOS 16 um / 0.13 um, 198 fF cap_cmim boost capacitor, ten helper devices; A is the
           side the boost capacitor's bottom plate follows (OTA output or VCM), B the Cf plate
swtg_l     transmission gate, NMOS 20 um / 0.4 um and PMOS 36 um / 0.3 um, on the Ca and Cb
           output plates; the switch bench reads it beside swbs
swtg_s     transmission gate for the input plates and the clear
swn_l      NMOS 10 um / 0.2 um at the summing nodes and bottom plates
swn_s      NMOS at the summing nodes of the input paths
=========  =====================================================================================

Behavioural model
-----------------

The model (tis/model.py) runs the charge equations of both resonators sample by sample. For the
integrating pair Ci of state k = n mod 4 and the capacitors that inject in that state, the
summing-node charge gives

    v[n] + K g(v[n]) = -(v[n-2] + g(v[n-2])) + s Cf/Ci (v[n-1] + nf) + s Ca/Ci (xa + na - r ya) - Cs/Ci (xs + ns - r ys)

where g is the OTA's input for an output v, K = (Ci + injecting capacitors)/Ci, s = sign(alpha),
r the reference and n* each capacitor's sampled noise. Ci's own term has a ratio of exactly 1,
because the same pair integrates in states k and k + 2. The transfer then ends short of its target
by the settling fraction d of its step from v[n-1], each resonator with its own d, and the OTA
noise and R1's per-state switch charge are added. The quantizer is y[n] = sign(v2[n] - offset),
comparator A in p1 and B in p2.

Every parameter comes from a block simulation at the run's corner and mismatch sample, made in
the same run by the model bench (tis/modelbench.py, decks in benches/model/). No run simulates the
whole modulator. In a mismatch sample each block deck draws its own mismatch from the sample's
seed, so the blocks of one model sample are not the same draws as each other or as that sample's
transistor ring-downs.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - term
     - block simulation
     - printed as
   * - OTA gain and its fall with swing
     - DC transfer of each resonator's OTA with its CMFB, swept by its output through a servo at
       DC (ota_gain), as a table of input against output over the range with at least 20 dB of gain
     - ota_gain_db
   * - incomplete settling
     - each resonator's step response at the early sampling edge, worst phase with a step of 30 mV
       or more, with phases stretched twofold, at alpha +0.9 and -0.9; code 0 takes the larger.
       R1 is loaded by R2's input branch (the ota_settle deck), R2 by its own DAC and both
       comparators with their latches held (r2_settle)
     - settling_ap9_pct, settling_am9_pct, settling_r2_ap9_pct, settling_r2_am9_pct
   * - alpha ratio error and bank mismatch
     - every capacitor group of both resonators and R2's DAC as drawn, with this sample's
       mismatch (capacitors); each bank and state takes its own groups, so a period-2 gain error
       folds the noise at fs/2 - fc
     - centre_*_error_pct of the model's own ring-down
   * - kT/C and OTA noise
     - .noise of the sampling networks and of the OTA in each phase, with the switches' on
       resistance (noise_resonators); an estimate, because ngspice has no periodic noise analysis
       and its devices are silent in transient
     - noise_*_uv
   * - comparator offset
     - both comparators, found by a short search on transistors (comparator_offset)
     - offset_a_mv, offset_b_mv
   * - switch charge per state
     - R1 at code 0 with zero input and both references at the common mode, decisions held
       (r1_charge): e[k] = v[n] + v[n-2] in each of the four states
     - charge_peak_mv

The SNDR runs take 65,536 samples after 1,024 of lead-in, with a -6 dBFS tone 50 kHz above the
centre, and measure SNDR in 200 kHz with a Blackman-Harris window. The model's centre comes from
a 16-sample ring-down with the decisions held, without noise, fitted as the transistor ring-down
is. The bench prints the CPU time of each block simulation and of the loop.

Sequencer flow
--------------

The sequencer (rtl/sequencer.sv) goes through the stock OpenROAD flow on sg13g2_stdcell by one
script (flow/sequencer_flow.py, ``make sequencer-flow``). The flow repairs at the slow and fast
corners with a 5 % derate (set_timing_derate -early 0.95 -late 1.05) and builds its clock tree
from sg13g2_buf_2. OpenSTA then times the routed netlist with the flow's parasitics one corner at
a time, on the kit's Liberty. The script counts routing DRC and antenna violations. It runs no
LVS, because the flow's ``make lvs`` fails as installed, and no KLayout DRC or metal fill.

==========================  ===========================================================
constraint                  value
==========================  ===========================================================
CLK                         3.125 ns, uncertainty 0.1 ns (setup) and 0.05 ns (hold)
CMPA, CMPB                  input delay 0 to half a period
outputs                     output delay 0 to half a period, 10 fF
RST_N, ALPHA1, ALPHA0,      asynchronous, synchronised inside: max delay 3.125 ns, no hold
HOLD
drive                       sg13g2_buf_4 on every input
==========================  ===========================================================

Plots
-----

=============================  =================================================================
file                           content
=============================  =================================================================
plots/model_spectrum.png       the model's output spectrum at the three codes, typical corner
plots/sndr_level.png           the model's SNDR against tone level at the three codes
plots/ringdown.png             R1's ring-down on transistors at the three codes, typical corner
plots/tone_a0.png              both resonator outputs and the decisions' spectrum, alpha 0
plots/ota_layout.png           the drawn OTA
plots/cmfb_layout.png          the drawn CMFB
=============================  =================================================================

The model plots come from ``make model-plots`` on the typical model run, the ring-down and tone
plots from ``python3 -m tis.plots`` on the ring-down and tone run folders, and the layout plots
from ``make layout-plots``. The README names the run behind each.

Results
-------

The power row's 5.148 mW is measured with the synthesized sequencer netlist, which has no clock
tree. With the routed sequencer that ships, the power row is missed, at about 5.56 mW at the worst
code (an estimate, pending as power_flow_netlist).

.. include:: results.rst
