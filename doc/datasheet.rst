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
equations gives 78 to 81 dB of quantization-limited SNR at -6 dBFS and peaks of 0.45 V (R1) and
0.36 V (R2) differential.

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
lata, latb                   5-8, 13-0               comparator A in p1, B in p2
clr                          reset and 100 ns after  summing nodes to VCMX, outputs to VCM
===========================  ======================  =============================================

RST_N must be held low for at least 300 ns once the supplies and IBIAS are up. The clear ties
VCTL of both OTAs and the CMFB gate plates to VBREF, and the VBREF replica needs about 250 ns to
charge the 9 pF of controlled sink gates from wherever power-up left them. A shorter reset leaves
the output common mode up to 0.4 V off for the first few periods after the clear.

The decision registers load at the start of states 7 and 15, 6.25 ns after the latch edge. Every
line is a flip-flop output, so no phase can glitch. The integrating capacitors' output plates are
released one state after their summing plates, so the charge of the output-side transmission gates
cannot change the stored state.

Resonator
---------

=================  =================  =================  =======================================
element            R1 (70 fF)         R2 (17.5 fF)       function
=================  =================  =================  =======================================
Ca, Cb             40 units           40 units           integrating, moved between halves
Cf1, Cf2           72 units + 0.3 %   72 units + 0.3 %   2 alpha Ci, sampled output
Calpha1, Calpha2   9 units            9 units            alpha b1 Ci (R1), alpha c1 Ci (R2)
Cs1 to Cs4         10 units           10 units           b1 Ci (R1), c1 Ci (R2)
DAC (R2 only)      none               9 and 10 units     alpha a2 Ci and a2 Ci, on 8.75 fF units
OTA                m = 4              m = 1              0.7 mA per unit
=================  =================  =================  =======================================

Each group is one cap_cmim of its units' capacitance and area. Cf carries 0.3 % over its 72 units,
which cancels the shift of alpha from the OTA's finite gain and settling at typical. The sign of
alpha is taken on the summing-node side of the Calpha and Cf paths, so the DAC selection keeps its
sign. At code 0 the alpha paths are opened and their plates tied to VCM and VCMX.
