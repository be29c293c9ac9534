Design failures
===============

Each note gives a failure met while designing, its cause and its fix.

Resonator
---------

Growing period-4 error at code 0
   The first resonator rang with a pole radius of 1.03 and its centre 1.8 % off at alpha 0, with a
   state-dependent error that grew with the stored value. The output-plate transmission gate of an
   integrating capacitor opened together with its summing-plate switch, so part of its
   signal-dependent charge reached the capacitor before the summing plate was isolated. Fix: the
   output plates are released one state after the summing plates (lines pl0 to pl3), so their
   charge lands on a capacitor whose stored charge is already fixed. The centre error fell to
   0.2 % and the radius to 0.996.

Centre 10 % off at alpha +0.9
   The 2 alpha v[n-1] term came out 2.2 % low because the output had not settled at the early
   sampling edge. The output transmission gates (300 ohm per unit at ss, -40 C) loaded each R1
   output with about 2.5 pF of junction and overlap capacitance. Fix: swtg_l made 2.5 times smaller
   (0.5 ns on 2.8 pF at m=4) and the clear switches on the outputs made swtg_s. The error fell to
   3.6 %.

OTA too slow in the real loop
   With the smaller switches the first-cut OTA still settled with a time constant of about 4 ns
   against 2.4 ns, because the switch junctions and its own 1.3 pF per output made the load about
   11 pF, not the 7.6 pF of the budget. Fix: more of the current in the input pair, a shorter pair
   with a higher gm/Id and 0.25 pF on each output for the code 0 margin. The centre error at +0.9
   fell to 0.04 % at typical.

Alpha short at every corner
   With the drawn OTA the clean-clone CI run read the centre at +0.9 high and the centre at -0.9
   low at all four corners (2.886 and 17.001 MHz at typical, 2.919 and 16.899 MHz at
   ff_1v32_125c): the 2 alpha term was short of its value in both signs, and the 0.15 % trim on
   Cf no longer covered the drawn OTA's gain and settling. One mismatch sample read 1.19 % at +0.9.
   Fix: the trim is 0.3 %. ``signoff sim`` of the ring-downs, landed trim against 0.3 %:

   ============================ ============ ============
   run                          0.15 %       0.3 %
   ============================ ============ ============
   centre_ap9, typical          0.49 %       0.14 %
   centre_ap9, ff_1v32_125c     1.64 %       0.93 %
   centre_am9, typical          0.75 %       0.64 %
   centre_am9, ff_1v32_125c     1.34 %       1.23 %
   centre_ap9, 8 samples        1.19 %       0.69 %
   ============================ ============ ============

   The first column at ff and the samples is from that CI run. The centre at -0.9 moves six times
   less per unit of alpha than the centre at +0.9, so most of its error is not the alpha ratio.

Centre at +-0.9 lost at ss, 1.08 V
   The ring-down at +0.9 reads 13.3 % at ss_1v08_m40c and 11.3 % at ss_1v08_125c, against 0.5 % at
   typical, and its radius rises above 1. Each run below is ``signoff sim`` of ringdown_ap9 at
   ss_1v08_m40c, on a copy of the project with one change; the first four are diagnostics, the
   rest attempts at a fix:

   ========================================================= ========== ==========
   run                                                       centre     radius
   ========================================================= ========== ==========
   landed circuit                                            13.28 %    1.0022
   vdd and dvdd at 1.2 V (``--at``)                          2.06 %     0.9995
   at 27 C (``--at``)                                        9.70 %     1.0015
   switch drivers alone on 1.2 V, the rest at 1.08 V         4.55 %     0.9939
   attempt: swtg_l 1.5 times wider                           12.31 %    0.9993
   attempt: swtg_l 2 times wider                             12.98 %    0.9987
   attempt: swtg_s 2 times wider                             14.48 %    1.0034
   attempt: drivers at m=4 instead of 2                      13.19 %    1.0024
   attempt: bias resistor 30.8 um, about 8 % more current    10.98 %    0.9999
   ========================================================= ========== ==========

   The supply sets the error, and most of it acts through the level on the switch gates, not
   through the drivers' strength or the gates' width: at ss, 1.08 V, -40 C both thresholds of a
   transmission gate add up to about the supply, and swtg_l reads 656 ohm per unit at 0.6 V
   against 267 ohm at 1.2 V (a dc sweep of the cell). Wider gates add as much junction
   capacitance on the outputs as they take away resistance, and more current costs power that the
   5.2 mW row does not have (4.96 mW at typical). None was kept. A switch whose gate is driven
   above the supply (a bootstrapped gate on the outputs' and VCM's plates) is the fix the figures
   point to; the plan has none, and the row stays unmet with the landed figures.

   The plan's revision added the bootstrapped switch swbs. Attempts with it, each ``signoff sim``
   of ringdown_ap9 or ringdown_am9 (``--samples 0``) unless marked; centre error:

   ======================================== ======= ========= ============ ============ ============
   attempt                                  alpha   typical   ss_1v08_m40c ss_1v08_125c ff_1v32_125c
   ======================================== ======= ========= ============ ============ ============
   1. swbs on all 16 plates, trim 0.3 %     +0.9    0.69 %    4.49 %       5.21 %
   1. swbs on all 16 plates, trim 0.3 %     -0.9              1.38 %       1.70 %
   2. the same, Cf trim 0.45 %              +0.9    0.05 %    3.15 %                    2.14 %
   2. the same, Cf trim 0.45 %              -0.9    0.49 %                 1.62 %       0.84 %
   3. swbs on the Cf plates only (kept)     +0.9    0.18 %    0.35 % (a)   4.67 %       2.75 % (a)
   3. swbs on the Cf plates only (kept)     -0.9    0.60 %    1.29 %       1.84 %       1.63 %
   ======================================== ======= ========= ============ ============ ============

   (a) the run's deck edited by hand. Blank cells were not run.

   Attempt 2 left the radius at ff_1v32_125c at 0.9755 and 0.975, under its 0.985 row (Radius lost
   with bootstrapped integrating plates). Attempt 3 keeps every radius at 0.988 or more. At
   ss_1v08_m40c swbs on the Cf output plates alone read 4.32 % and on the Cf VCM plates alone
   7.83 % (hand-edited decks), so both are needed there. At ss_1v08_125c neither placement moves
   the centre much; there the OTA's settling (0.33 % with swbs on every plate) and gain (54.0 dB)
   remain, which is the next revision's work. Both centre rows stay unmet with attempt 3's
   figures.

   The 0.35 % at ss_1v08_m40c, which ringdown_ap9 as built also reads in the clean-clone CI run
   at commit "Documents: power row missed with the routed sequencer, ..." (0.3526 %), does not
   stand for the circuit, because R1's output common mode dips for the first 125 ns of that
   record (Common mode dip at the ring's start at ss, 1.08 V, -40 C). tis.estimators.ringdown on
   the samples that tis.post takes from the same record reads +0.35 % over all 15, +1.46 % from
   the fourth and +1.71 % from the sixth, where the other three corners move by 0.16 % or less.
   Runs reported with issue 20 (not repeated here) read about +2.0 % on a ring started from the
   operating point with a 300 ns reset. They also read 16 to 27 % with ringdown_ap9 and a common
   mode between 0.17 and 1.01 V, which the CI run did not show. The centre at +0.9 misses 1 % at ss_1v08_m40c.

Radius lost with bootstrapped integrating plates
   With swbs on all sixteen plates at the output or VCM level, ringdown_ap9 at ff_1v32_125c read a
   radius of 0.9755 (limit 0.985) and the centre 2.14 % low, where the transmission gates had read
   0.991 and 0.95 % high. Each run below is ringdown_ap9 at ff_1v32_125c with Cf trim 0.45 %, on a
   copy of the run's deck with one change:

   ===================================================== ========== ==========
   run                                                   centre     radius
   ===================================================== ========== ==========
   swbs on all 16 plates                                 -2.14 %    0.9755
   every swbs an ideal switch (diagnostic)               1.45 %     0.990
   swbs on the Ca and Cb plates only                     -2.86 %    0.984
   swbs on the Cf plates only (kept)                     2.75 %     0.990
   boost capacitor halved                                -1.93 %    0.979
   gate pull-down 4 um, boost capacitor 13 um            -1.42 %    0.979
   the same without M11                                  -0.97 %    0.979
   bootstrap taken from the plate side                   -9.26 %    0.961
   switch 25 um / 0.2 um                                 -6.82 %    0.958
   half clock rate                                       -1.94 %    0.977
   ===================================================== ========== ==========

   The half-rate run rules out incomplete settling, and no change to the cell restored the radius.
   A run with the Ca1 plates saved (review of the change, below) shows the cause. When a swbs
   turns off, its gate falls by the output level plus about 0.8 VDD, and the channel charge and
   the overlap push the floating plate pair down: at ff_1v32_125c ca1o fell from 0.61 to 0.32 V
   and the summing plate to -44 mV. The off summing-node NMOS switches then conduct, and the
   stored voltage drifts by 1.7 to 3.3 mV over the 24 ns hold, rising with the output level. A
   transmission gate kicks the plate up, and the drift is -0.02 mV. The Ca and Cb output plates
   went back to transmission gates, which also read better at ss_1v08_m40c in a hand-edited
   deck (0.35 % against 3.15 %). The Cf plates keep swbs. There the same kick takes the floating
   bottom plate from 0.29 V to 2 to 27 mV, lower at higher output levels, and Cf passes 0.25 % less
   signal charge than through swtg_l at ff_1v32_125c (a deck of the Cf network alone), so the
   centre there reads 2.75 % high (alpha low), against 0.29 % with swtg_l on Cf. Cancelling the
   turn-off kick (for example a plate-side dummy sized to M1's gate charge) is the next step; it
   was not tried.

Tone at -0.9 read 1 dB high
   tone_am9 at typical reads the -6 dBFS tone at -5.06 dBFS (0.96 dB, limit 0.5 dB), and R1 swings
   to 0.47 V peak where it swings 0.34 V at alpha 0. The behavioural loop of tis, over the same 74
   decisions after the first 12 and 16 phases of the tone, reads within 0.16 dB at -0.9 and
   within 0.46 dB with its centre 0.9 % low, and swings R1 alike at the three codes, so neither the
   short record nor the centre's shift accounts for it. Attempts, each ``signoff sim`` of tone_am9
   at typical on a copy of the project with one change:

   ==================================== ==========
   change                               error
   ==================================== ==========
   none                                 0.96 dB
   swtg_l 1.5 times wider               1.01 dB
   drivers at m=4 instead of 2          0.93 dB
   bias resistor 30.8 um (+8 % current) 0.99 dB
   Cf trim 0.3 % (kept)                 0.98 dB
   ==================================== ==========

   R1 swinging about 40 % more than at alpha 0 points at a gain ahead of the loop near fs/2 rather
   than in it, but the cause is not found. The row stays unmet.

Kit buffers with a multiplier would not parse under signoff
   Instances such as ``sg13g2_buf_4 m={kdrv}`` stopped ngspice with "0 formal but 1 actual params"
   once the standard cells were also listed in the configuration's spice includes, which defined
   them twice. Fix: the standard cells come only from signoff's own cell list.

OTA, CMFB and bias
------------------

Gain short with single NMOS sinks
   A single NMOS sink gave 42 to 48 dB because its output conductance stays high in sg13_lv even
   at long channels. Fix: cascoded sinks (51 to 61 dB).

Cascode levels drifted
   Levels set by triode devices moved the folding node from 0.2 V to 0.49 V over corners, and the
   output cascode entered triode at ff, 125 C (34 dB). Fix: levels from rppd drops of the
   constant-gm current, which track the devices' saturation voltage.

Output common mode 264 mV off
   VBREF copied from VBN left the OTA's common mode unbalanced, and a switched-capacitor CMFB
   cannot remove that offset. Fix: VBREF from a cascoded replica of one OTA half (0.05 mV at tt).

Phase margin read 11 to 18 degrees
   A 1 Tohm return-node resistor in ota_ac let junction leakage move the return nodes and open the
   series switches. Fix: 1 Gohm.

Operating point failed in ota_ac
   At ss, 1.08 V the operating point gave NaN from a zero start, and with the faster OTA it could
   latch with both outputs at VDD at -40 C. Fix: nodesets on the bias nodes and the outputs.

Sinks in triode at ss, -40 C
   A narrower sink cascode drove the sinks into triode (sink node at 0.05 V). Fix: the cascode kept
   at 200 um / 0.5 um per unit.

Code 0 margin set by the switches
   The code 0 phase margin is set largely by the switches in series with Ci, so a faster OTA
   trades directly against it. With the switches of ota_ac replaced by 1 ohm resistors the margin
   at ss, 1.08 V, -40 C reads 68.6 degrees against 53.5 with them. The output capacitors move the
   trade towards the alpha 0.9 loop. Each attempt below is the ota_ac deck at ss, 1.08 V, -40 C
   with one change to the final cell:

   ================================================ ========== =======================
   change                                           margin     alpha 0.9 crossover
   ================================================ ========== =======================
   none                                             53.5 deg   47.3 MHz
   output branch 20 % wider, 20 % more current      54.3 deg   47.4 MHz
   input pair 240 um instead of 320 um              53.7 deg   46.4 MHz
   output capacitors 0.39 pF                        55.8 deg   45.0 MHz
   output capacitors 0.60 pF                        59.0 deg   41.7 MHz
   ================================================ ========== =======================

   Only larger output capacitors approach 60 degrees, and they slow the alpha 0.9 loop in the same
   proportion: with 0.60 pF the settling error of a copy of the ota_settle deck at ss, 1.08 V,
   -40 C rose from 0.81 % to 1.14 %. They were not kept, and the row stays unmet. The drawn and
   extracted cell reads 49.7 degrees at ss, 1.08 V, -40 C, as the drawn landed cell does, and 53 to
   59 degrees elsewhere (``signoff sim`` of ota_ac).

OTA settling at ss, 1.08 V, -40 C and 125 C
   The landed circuit, with transmission gates (swtg_l) on the output and VCM plates, read 2.04 % at
   20 ns at -40 C (``signoff sim`` of ota_settle). The parts were split with one operating point of
   the OTA in the resonator's bias and copies of the ota_settle deck in which one part at a time was
   made ideal. At the operating point the input pair gives 3.83 mS per unit (15.3 mS in R1) at a
   gm/Id of 27, and each output branch carries 53 uA per unit.

   ============================================= ===============
   part removed                                  error at 20 ns
   ============================================= ===============
   none                                          2.04 %
   CMFB reference and kick: VBREF ideal          0.93 %
   summing-node switches (swn_l, swn_s) ideal    0.91 %
   output transmission gates (swtg_l) ideal      0.32 %
   every switch ideal                            0.31 %
   the OTA's 0.25 pF output capacitors           0.77 %
   ============================================= ===============

   Rows three to six keep VBREF ideal and each removes one further part. Slewing plays no part in
   this bench: the largest differential step at the OTA input is 10 mV. With every switch ideal the
   loop still settles with a 4.4 ns time constant, where ota_ac reads a 47 MHz crossover (3.4 ns),
   so the OTA's gm over its real load accounts for the last 0.31 %. The largest part, the CMFB
   reference, was fixed by the VBREF replica described below. The output transmission gates come
   next, and they belong to the resonator. Attempts on the OTA:

   ====================================================== ===================== =================
   change                                                 error at 20 ns        run
   ====================================================== ===================== =================
   stiff VBREF, sink mostly under CMFB control (kept)      0.81 %                copy of the deck
   input pair l 0.3 um                                     0.97 %                ``signoff sim``
   output capacitors 0.60 pF                               1.14 %                copy of the deck
   ====================================================== ===================== =================

   The tail current cannot grow much: the 0.24 mW left at typical would raise gm by about 8 %.
   With the drawn OTA and CMFB in the transmission-gate resonator, the final cell reads 0.68 % at
   ss_1v08_m40c, 0.83 % at ss_1v08_125c, 0.21 % at tt_1v20_27c and 0.083 % at ff_1v32_125c
   (``signoff sim`` of ota_settle).

   With the bootstrapped switches (swbs) on the Ca, Cb and Cf output plates and on the Cf VCM
   plates, ``signoff sim`` of ota_settle reads as below. This split was made before the Ca and Cb
   output plates went back to transmission gates (Radius lost with bootstrapped integrating
   plates), so the built circuit keeps the transmission-gate part of the earlier table on those
   plates; its figures are in the README's results table.

   ============== =============== ========
   corner         error at 20 ns  CPU s
   ============== =============== ========
   tt_1v20_27c    0.088 %         124
   ss_1v08_m40c   0.347 %         152
   ss_1v08_125c   0.325 %         126
   ff_1v32_125c   0.098 %         131
   ============== =============== ========

   Both ss corners were split again, 125 C for the first time, on copies of the run.sp that
   ``signoff sim`` writes, run by hand with the kit's .spiceinit beside them. VBREF ideal is a
   source at the drawn VBREF's level between refreshes (0.391 V at -40 C, 0.309 V at 125 C). An
   ideal switch is a conductance of 1 S that follows its line through a tanh 50 mV wide around
   VDD/2, with 1 fF from each side to ground, and replaces every instance of its cell in R1 and in
   the R2 branch that loads it. The sw element of ngspice and steeper curves stopped with
   "Timestep too small", a wider curve leaks through the open switches, and the runs also stopped
   without the 1 fF. Rows two to seven keep VBREF ideal. Rows three to six each remove one further
   part, and the last row removes every switch and the output capacitors together. The last column
   is the last cp2 phase (662.6 ns), which has a step in every copy.

   ============================================= ========== ================== =================
   part removed, -40 C                           error      last phase         run
   ============================================= ========== ================== =================
   none                                          0.347 %    0.306 % of 71 mV   ``signoff sim``
   CMFB reference and kick: VBREF ideal          0.347 %    0.304 % of 71 mV   copy of the deck
   summing-node switches (swn_l, swn_s) ideal    0.393 %    0.393 % of 68 mV   copy of the deck
   output bootstrapped switches (swbs) ideal     0.270 %    0.138 % of 73 mV   copy of the deck
   every switch ideal                            0.463 %    0.189 % of 103 mV  copy of the deck
   the OTA's 0.25 pF output capacitors           0.229 %    0.164 % of 71 mV   copy of the deck
   every switch and the output capacitors        0.156 %    0.156 % of 105 mV  copy of the deck
   ============================================= ========== ================== =================

   ============================================= ========== ================== =================
   part removed, 125 C                           error      last phase         run
   ============================================= ========== ================== =================
   none                                          0.325 %    0.279 % of 72 mV   ``signoff sim``
   CMFB reference and kick: VBREF ideal          0.326 %    0.279 % of 72 mV   copy of the deck
   summing-node switches (swn_l, swn_s) ideal    0.306 %    0.241 % of 57 mV   copy of the deck
   output bootstrapped switches (swbs) ideal     0.297 %    0.180 % of 73 mV   copy of the deck
   every switch ideal                            0.199 %    0.098 % of 102 mV  copy of the deck
   the OTA's 0.25 pF output capacitors           0.225 %    0.148 % of 72 mV   copy of the deck
   every switch and the output capacitors        0.039 %    0.039 % of 103 mV  copy of the deck
   ============================================= ========== ================== =================

   VBREF no longer takes part, since the replica described under Output common mode 0.2 V high at
   ss, 1.08 V, 125 C holds it. The output switches take 0.08 % at -40 C and 0.03 % at 125 C, and
   the output capacitors 0.12 % and 0.10 %. The summing-node switches cannot be read from the
   figure alone. Their charge sets where the loop sits after the clear, so with them ideal the
   steps fall on other phases and have other sizes. With every switch ideal at -40 C the 0.463 %
   comes from a phase with a 51 mV step, where the last phase reads 0.19 % of 103 mV. The parts
   therefore do not add up.

   At 125 C the copy with every switch ideal and no output capacitors settles as one pole of
   2.5 ns and reads 0.039 %, so the switches, the output capacitors and the OTA's gm over its load
   account for the whole error there. At -40 C the same copy reads 0.156 %. Probes of the summing
   nodes in both copies show the OTA's input still creeping by 35 to 45 uV between 20 and 40 ns
   into the phase at -40 C, where at 125 C it moves by about 10 uV. The OTA therefore has a slow
   component of roughly 10 ns at -40 C that neither the switches nor the output capacitors cause,
   and it makes up nearly all of the 0.156 %. Its trace is under Slow settling at ss, 1.08 V,
   -40 C traced.

   The OTA's operating point in the running loop, averaged over the 100 ns before the input step in
   the copy with nothing ideal, per unit (R1 has four):

   ===================================== ========== ==========
   quantity                              -40 C      125 C
   ===================================== ========== ==========
   input pair gm, each side              3.83 mS    3.71 mS
   input pair gm/Id                      27.3       15.5
   input pair current, each side         140 uA     240 uA
   tail current                          282 uA     480 uA
   output branch current, each side      50 uA      90 uA
   ===================================== ========== ==========

   Read as one pole from the phase edge, the drawn figures give a loop time constant of 3.53 ns at
   -40 C and 3.49 ns at 125 C, against 2.90 ns for 0.1 % at 20 ns. The plan's 3.5 ns is thus what
   the loop already has. From the last phase as drawn and with every switch ideal, the switches
   add about 0.27 ns at -40 C and 0.51 ns at 125 C. If they stay as drawn, the OTA's share must
   fall from 3.26 to 2.63 ns at -40 C and from 2.98 to 2.39 ns at 125 C, which needs 24 % and 25 %
   more gm per unit of load (22 % and 21 % if the whole loop scaled with gm). At -40 C the pair
   already runs at a gm/Id of 27, so that gm costs about as much more current. The estimate holds
   for the main pole only. At -40 C the slow component must be found as well, because in the copy
   with every switch ideal it alone exceeds the limit. The row stays unmet.

Slow settling at ss, 1.08 V, -40 C traced
   The trace used copies of the run.sp that ``signoff sim`` writes for ota_settle at ss_1v08_m40c,
   run by hand with the kit's .spiceinit and one change each. The copy as drawn reads the row's
   0.399 %, set by the phase at 462.6 ns. There the OTA's differential input falls from 96 uV at
   20 ns to 45 uV at 30 ns and 38 uV at 37 ns, a decay of about 5 ns. At 37.5 ns the early
   bottom-plate edge of the stretched phase (one 6.25 ns state before its end) kicks the output. The
   final value at 43.25 ns includes that kick, about 0.035 % of the step by a fit of the error
   before the edge. The earlier probes at 40 ns fell inside this kick, which is why the input seemed
   to creep.

   ============================================= ========== =================
   change, ss_1v08_m40c                          error      run
   ============================================= ========== =================
   none                                          0.399 %    copy of the deck
   VBNS, VBNC and VBPC ideal                     0.392 %    copy of the deck
   VBN ideal                                     0.399 %    copy of the deck
   VBP ideal                                     0.356 %    copy of the deck
   every bias line ideal                         0.345 %    copy of the deck
   VBPC 58 mV lower, ideal                       0.400 %    copy of the deck
   ============================================= ========== =================

   An ideal line is a source at the line's mean over the last 300 ns of the copy as drawn. The
   cascode lines take no part. VBP takes 0.043 %: at each phase start the summing nodes' common mode
   returns from about 0.19 V in the gap to 0.29 V, the tail node follows by 95 mV, and the tail
   source's gate-drain capacitance kicks VBP by 2.6 mV, which recovers over tens of nanoseconds. A
   19 pF cap_cmim from VBP to VDD did not recover that share (attempt 2 below), so it needs a
   stiffer line, not a larger one.

   The OTA was then separated from the switching with a copy of the ota_step deck: the OTA, CMFB and
   bias in the alpha 0.9 transfer network, switches held closed, the CMFB clock stopped in p1 50 ns
   before a step that moves the output by 71.5 mV differential. The same deck without the step is
   subtracted, which removes what the clear and the CMFB clock leave moving. Note that the summing
   nodes of this copy drift to 0.39 V after the clear, against 0.29 V in the resonator.

   ============================================= ============ ============ ==================
   change                                        20 ns        30 ns        run
   ============================================= ============ ============ ==================
   none, 125 C                                   0.131 %      0.004 %      copy of ota_step
   none, -40 C                                   0.173 %      0.031 %      copy of ota_step
   7 mV step, -40 C                              0.123 %      0.011 %      copy of ota_step
   VCTL held at its waveform without the step    0.183 %      0.033 %      copy of ota_step
   bias lines held at their waveforms            0.183 %      0.029 %      copy of ota_step
   10 pF on each sink node                       0.155 %      0.074 %      copy of ota_step
   10 pF on each output source node (CASP, CASN) 0.398 %      0.167 %      copy of ota_step
   VBPC 0.41 V                                   0.117 %      0.007 %      copy of ota_step
   ============================================= ============ ============ ==================

   At 125 C this loop settles as one pole of 2.9 ns. At -40 C its time constant stretches from
   3.1 ns to 4.5 ns by 30 ns even for a 7 mV step, and the full step adds about 0.05 % at 20 ns. It
   appears with no switch moving and does not change when VCTL or the bias lines are held, so
   neither switch leakage nor the CMFB path causes it. It is a doublet of the folded branch at the
   output sources: M14 and M15 sit at 0.126 V of drain voltage against a saturation voltage of
   0.129 V at -40 C (gm/gds of 13), a larger capacitance on their drains makes the tail much larger,
   and about 60 mV more drain voltage removes it (with the summing nodes at 0.45 V in that copy). In
   the resonator the same VBPC change reads 0.400 %, so this doublet is not what sets the row there.
   At ss, 1.08 V, -40 C the row is set by the loop's own time constant, VBP and the bottom-plate
   edge, and no single slow component remains to be removed.

Attempts on the OTA at both slow corners
   Each attempt resizes the devices of the extracted OTA and keeps its drawn wire capacitances. The
   settling errors at 20 ns come from copies of the ota_settle deck at each corner, the margins and
   gains from copies of the ota_ac deck at five of its points (ss_1v08_m40c at -40 and 125 C,
   ff_1v32_125c at 27 and 125 C, tt_1v20_27c), and the OTA currents come from the ota_ac operating
   point at typical. The worst margin is always ss_1v08_m40c at -40 C with the code 0 load. Note
   that R2's OTA is the same cell at a quarter, so every change to the cell costs a quarter more
   again in R2.

   The attempts are:

   1. tail +25 % (m1 525 um), controlled sinks and sink cascodes +25 % (m5 and m7 230 um, m8 and
      m9 250 um), input pair 480 um;
   2. attempt 1 with 19 pF of cap_cmim from VBP to VDD;
   3. tail +15 % (m1 483 um), controlled sinks 215 um, input pair 480 um.

   ========== ========== ========== ========== ==========
   attempt    ss -40 C   ss 125 C   tt         ff
   ========== ========== ========== ========== ==========
   as drawn   0.399 %    0.425 %    0.123 %    0.099 %
   1          0.217 %    0.150 %    0.046 %    0.069 %
   2          0.215 %    0.150 %    not run    not run
   3          0.237 %    0.227 %    0.073 %    0.074 %
   ========== ========== ========== ========== ==========

   ========== =========== ============ ============ ============ ================ =================
   attempt    worst       gain, ff     gain, ss     R1 OTA, tt   R1 and R2, tt    settling bench
              margin      125 C        125 C                     at 1.2 V         VDD, ss -40/125
   ========== =========== ============ ============ ============ ================ =================
   as drawn   49.7 deg    50.7 dB      54.0 dB      2.73 mA      reference        1.79 / 2.97 mA
   1          45.3 deg    50.7 dB      54.7 dB      3.21 mA      +0.72 mW         2.05 / 3.43 mA
   2          45.3 deg    50.7 dB      54.7 dB      3.21 mA      +0.72 mW         2.05 / 3.43 mA
   3          47.6 deg    50.8 dB      54.6 dB      3.02 mA      +0.43 mW         1.95 / 3.25 mA
   ========== =========== ============ ============ ============ ================ =================

   Of what was tried, only more tail current moves settling much. At -40 C the pair is already near
   weak inversion, so it gains gm nearly in proportion only when it is widened with the current, and
   the sinks must grow too. With the tail alone at +25 % the ota_ac operating point at ss, -40 C
   missed its servo targets with the outputs' common mode 0.48 V off. Every attempt costs code 0
   margin, because the tail current raises gm while the folding node and the switches in series with
   Ci stay where they are. Single changes on the cell as drawn gave at most 2 degrees (copies of the
   ota_ac deck at ss, -40 C): output sources +50 % 51.5 deg, output cascode l 0.35 um 51.1 deg, sink
   cascodes 120 um 51.5 deg, the last two at 1.7 dB less gain. The gain at ff, 125 C stays near
   50.7 dB in every attempt, because there the constant-gm current is 2.8 times its ss, -40 C value
   and the output cascode (0.21 V of drain voltage, gm/gds of 13) and the sink cascode (below its
   saturation voltage) set the folding node's resistance. No row is met at the slow corners by any
   attempt, so none was put into the cell, and the drawn OTA and CMFB are unchanged.

   The proposal is attempt 3, which fits 0.5 mW at typical with R2's OTA included, or attempt 1 if
   R2's OTA gets a cell of its own and about 0.6 mW is found. Either needs the drawn cell to follow
   (every size above keeps whole fingers in the drawn rows), and the startup, ring-down and power
   rows to be run again before it lands. The rest of the settling row, and the margin and gain rows,
   need changes outside the tail: a stiffer VBP, the summing-node switch in series with Ci, and
   folding-node levels that keep the sink and output cascodes saturated at ss, -40 C and ff, 125 C
   alike.

Gain short at 125 C
   At 125 C the sink cascode and the sinks sit within 30 mV of saturation, and at ff the input pair
   has 60 mV to spare, so the folding node's resistance, not the cascodes, sets the gain. Attempts,
   each the ota_ac deck with one change to the final cell:

   ================================== =========== =========== ====================
   change                             tt, 125 C   ff, 125 C   code 0 margin, ss
   ================================== =========== =========== ====================
   none                               53.5 dB     50.7 dB     53.5 deg
   input pair l 0.3 um                54.2 dB     51.5 dB     55.3 deg
   input pair l 0.35 um               54.6 dB     52.0 dB     56.9 deg
   output cascode l 0.8 um            54.5 dB     50.1 dB     49.1 deg
   sink cascode l 0.8 um              52.8 dB     50.4 dB     47.1 deg
   ================================== =========== =========== ====================

   The longer input pair was kept for a while and dropped again: at 0.3 um it raised the settling
   error at ss, 1.08 V, 125 C from 1.07 % to 1.34 % (``signoff sim`` of ota_settle), which moves
   the centre at +0.9 far more than 0.7 dB of gain does. The 0.5 dB lost at typical, 125 C against
   the landed 54.0 dB comes from the controlled sink's shorter channel. The final cell, drawn and
   extracted, reads 53.6 dB at tt, 125 C, 54.0 dB at ss, 125 C and 50.9 dB at ff, 125 C
   (``signoff sim`` of ota_ac). The row stays unmet.

Output common mode 0.2 V high at ss, 1.08 V, 125 C
   In the start-up bench both OTAs' outputs settled at 0.78 and 0.80 V instead of 0.60 V (202 mV
   of error), and at typical R1's output common mode needed about 100 ns after the clear to reach
   0.6 V. The static VBREF error was only 12 mV. The fault was dynamic: each CMFB refresh dumps the
   sensing set's common-mode charge on VBREF, and the replica diode carried 5 uA, so VBREF took
   about 100 ns to recover against 9 pF of VCTL gates and 1.5 pF of CMFB capacitors. At ss,
   1.08 V, 125 C the VBP line also slewed for about 1 us on 20 pF of OTA gates from one core
   current, so the fixed half of the sink outran the sources after the clear, VCTL was driven
   below ground, and the refresh then held VBREF near 0.05 V instead of 0.22 V. A copy of the
   start-up deck with VBREF from an ideal source read 3.3 mV.

   Fix: six sevenths of the sink follow VCTL (0.05 mA fixed, both parts at l 0.5 um), VBREF comes
   from a replica of one OTA half at 1/10 whose diode carries 30 uA and so recovers within a few
   nanoseconds, the VBP branch runs at four times the core current, and the CMFB capacitors are
   75 fF for the common-mode phase margin. The drawn OTA and CMFB carry the same sizes. The clear
   already holds both refresh lines high, so VCTL sits on VBREF during the clear and no sequencer
   change was needed. With VBREF centred on the OTA's static need the running modulator still sat
   8 to 14 mV low at all four corners, from the CMFB switches' charge, so the replica's sink is
   19 % over a tenth of the OTA's and VBREF sits 8 to 12 mV under the need at every corner and
   temperature of ota_ac. ``signoff sim`` of startup then reads:

   ============== ============
   corner         error
   ============== ============
   tt_1v20_27c    0.8 mV
   ss_1v08_m40c   2.6 mV
   ss_1v08_125c   4.8 mV
   ff_1v32_125c   1.6 mV
   ============== ============

Comparator and switches
-----------------------

Comparator decided inverted at ss, 125 C
   Stage one and the stage-two tail were clocked together, so stage one discharged fully before the
   tail turned on. Fix: stage one is clocked one inverter after stage two.

NMOS switches worse hot than cold
   Near 0.3 V, ss at 125 C gave a higher on-resistance than the -40 C sizing corner. Fix: swn_l and
   swn_s sized at both ss corners.

Mid-rail transmission gate barely on
   At 1.08 V, ss, -40 C both devices are nearly off around 0.6 V. Fix: L of 0.4 um (n) and 0.3 um
   (p), where the threshold is lower, and the width ratio chosen for least gate area.

Bootstrapped gate left half on at ss, 1.08 V, -40 C
   The first swbs pulled M5's gate up to the boost capacitor's top plate through a weak PMOS whose
   own gate was the switch gate. After a turn-off that node dipped below ground, the weak PMOS was
   off with the top plate near 0.7 V, and M5 stayed on: VDD fed the gate pull-down through M4 and
   M5, the gate rested at 0.25 V and the boost capacitor never refilled. ringdown_ap9 at
   ss_1v08_m40c stopped with "Timestep too small" at 560 ns (``signoff sim``). The cell bench had
   missed it because its line stayed low for 75 ns. Fix: M6 pulls M5's gate to VDD, gated by the
   line itself, so it is off before M7 pulls the node down and on at once after the turn-off. The
   switch bench now drives the cf lines' pattern (28 ns low) and checks the gate's return
   (switch_gate_off) and the boost charge before each rise (switch_boost).

Bottom plate of the boost capacitor below ground
   At the turn-on, M5 draws the gate's charge from the top plate while the bottom plate floats
   between M2 and M3, and the bottom plate fell 0.11 V below ground at ff_1v32_125c, putting
   1.41 V across M7. Fix: M11, gated by the line, holds the bottom plate near A until M3 takes
   over (peak 1.37 V, settled 1.32 V, ``signoff sim`` of switch).

Comparator bench gave no figure for a wrong decision
   A wrong decision left the crossing measure empty. Fix: guard terms force a crossing at the
   window edges, and the held state is checked before and after each decision.

Sequencer
---------

Digital clock voided every whole-modulator run
   A d_osc clock into d_cosim cut the time points by 46 %, but the Icarus shim printed "time
   reversal" errors whenever ngspice rejected a step just after a clock edge, and signoff voids a run
   with any ngspice error. The waveforms matched the analog-clock run to 0.01 mV. Fix: the bench
   clock is a 320 MHz pulse through 50 ohm into the adc_bridge, which gave no such error.

Trapezoidal integration with the analog clock
   With method=trap the ring-down at +0.9 came out 15 % off and the first cycle after the clear
   stayed quiet, where the same netlist under gear gave 0.7 %. Trapezoidal ringing on the clock edge
   into the adc_bridge is the likely cause. Fix: method=gear for every run.

Transmission gates on shared complements
   Moving the inverters out of the transmission gates into the phase drivers saved 312 transistors,
   but the first inverter of each pair then carried every gate on its line and the true phase came
   late and slow; the centre at +0.9 moved from 0.9 % to 6 % off. Fix: the local inverters were
   kept, as the plan has them, and both resonators share one set of kit buffers.

Whole-modulator runs at 0.7 CPU s per simulated ns
   A 500 ns ring-down at +0.9 took 342 CPU s at typical. About 60 s went into an operating point
   that failed gmin and source stepping and fell back to a transient one, and the rest into 5,128
   equations with 1,252 capacitor and 1,100 MOS instances, reloaded about 24 times per clock period
   because every corner of the 320 MHz bench clock is a solver breakpoint. Fix: each capacitor group
   is one cap_cmim of exactly its units' capacitance and area, the transmission gates take their p
   gate line from one kit inverter per line (inv_8 or inv_16, sized for the p gate area it carries,
   on the buffered true line so that the p gate always follows the n gate), and the bench clock
   keeps its 100 ps rising edge but falls over the rest of the period, because the sequencer takes
   only rising edges. The circuit now has 3,018 equations, its operating point converges in dynamic
   gmin stepping, and the clock costs two breakpoints per period instead of four (29 % fewer time
   points in a 200 ns run, with every phase edge unchanged to 1 ps). The same ring-down, both runs
   side by side from the same common-mode start, took 166 CPU s against 342 (0.33 against 0.68 CPU s
   per ns), with the centre at 0.20 % and the radius at 0.993 against 0.42 % and 0.996.
   Every run of the configuration then takes the KLU solver, which cut matrix factor and solve time
   from 8.0 to 3.2 s in a 200 ns ring-down (13 % of the run) with the same time points and R1's
   outputs within 0.3 mV. No bench of this configuration runs .noise, which KLU breaks.

Time step cut sevenfold by the bridges
   Every run with the cosimulated sequencer printed "Reducing trtol to 1 for xspice 'A' devices":
   with any XSPICE device in the circuit, ngspice lowers the truncation-error tolerance of the
   whole circuit from its default of 7 to 1, so the analog side ran under a truncation-error
   bound seven times tighter than a plain analog run. ``.option trtol`` cannot undo it; only the control variable xtrtol
   can. The bridges' output ramps are breakpoints of their own and need no tighter control. Fix:
   the ring-down, tone and start-up decks set xtrtol to 7 before the run. Side by side in copies
   of the ring-down deck at alpha 0, typical, 780 ns:

   ======================= ============ ============ ==============
   figure                  trtol 1      trtol 7      with the tone
   ======================= ============ ============ ==============
   CPU s                   157          100          204 to 123
   accepted time points    4,783        3,594        5,755 to 4,048
   rejected time points    778          269          1,154 to 355
   centre error            0.2598 %     0.2599 %
   radius                  0.99568      0.99565
   R1 samples, worst diff               0.25 mV      0.52 mV
   ======================= ============ ============ ==============

   R1's 15 sampled outputs differ by at most 0.25 mV of a 130 mV peak, and by 0.52 mV of 221 mV
   with a tone, below the Newton tolerance of 1.2 mV at reltol 2e-3. The whole tone run at alpha 0
   took 639 CPU s against 1,053 in the clean-clone CI run (0.25 against 0.42 CPU s per ns), and its
   first 77 of 86 decisions are those of that run. ota_settle keeps trtol 1: its figure is an
   error of 0.1 % of the step, and it costs 5 CPU minutes in CI.

   Moving the cosimulated sequencer's lines from 10 ps to 150 ps after the clock's threshold, so
   that they cross mid-supply about 200 ps after the clock as the kit's sg13g2_dfrbpq_1 does at
   typical (213 and 230 ps in a transient of the cell into a buf_4), cut another 6 % of the
   iterations. In the clean-clone CI run of that commit tone_ap9 at typical then stopped at
   1.947 us with "Timestep too small", in a period where no line changed. A copy of that run
   stopped at the same time again, and the same copy with 10 ps ran to the end. The delay is back
   at 10 ps.

Ring-down at +0.9 lost after the converged operating point
   With the operating point converged, R1's output common mode went to the rail after the clear
   (centre 6.7 % off, radius 0.918), where the transient operating point had happened to leave it
   at 0.6 V. The converged point leaves the CMFB capacitors holding 0.8 V instead of VCM - VBREF,
   and the clear, which ties VCTL and the capacitors' gate plates to VBREF, then pours that charge
   into VBREF, whose only load is 0.6 pF against 2.4 pF of CMFB capacitors in R1. VBREF fell from
   0.25 V to 0.10 V and took 120 ns to come back half way, and the CMFB refresh then drove it
   below ground. The fault is the weak VBREF node described under Output common mode 0.2 V high at
   ss, 1.08 V, 125 C, not the new operating point.

Common mode thrown after the clear
   With the stiffer VBREF replica and most of the sink under CMFB control, R1's output common mode
   swung between 0.2 and 1.0 V for 150 ns after the clear, and the ring-down at +0.9 read 2.4 %
   at typical on the drawn OTA (6.7 % with its schematic) and up to 7.5 % over the mismatch run,
   where it had read 0.2 %. Two causes, both seen in one run with reset held for 1 us. VBREF was
   set 10 mV under the OTA's need, and until the refresh has converged the CMFB passes a VBREF
   error to the output about 12 times larger, because 75 fF of sensing capacitors face 9 pF of
   VCTL gates. And the 20 ns reset of the benches left VCTL at its floating operating-point level,
   so VBREF was still 55 mV high when the clear ended, where a held reset settles it in 250 ns.
   Fix: VBREF back on the OTA's need (the replica ratio before the offset), a reset of at least
   300 ns in the datasheet, and ring-down benches that start from power-up with reset held for
   300 ns and the clock stopped. The common mode then stays within 15 mV of VCM after the clear
   and the centre at +0.9 reads 0.51 % at typical (``signoff sim`` ringdown_ap9).

Common mode dip at the ring's start at ss, 1.08 V, -40 C
   ringdown_ap9 at ss_1v08_m40c holds R1's output common mode at 0.71 V in the clear and lets it
   fall to 0.30 to 0.45 V in the first 100 ns of the ring, back near 0.6 V after about 200 ns;
   at ss_1v08_125c it stays within 0.53 to 0.60 V. It stays with the bootstrapped switches. Runs
   on copies of the run's deck (ringdown_ap9, ss_1v08_m40c, swbs on all sixteen plates):

   ============================================= ============= ============== ========
   run                                           cm in clear   cm after clear centre
   ============================================= ============= ============== ========
   as built                                      0.71 V        0.35 V         4.49 %
   clear's output gates ideal                    0.62 V        0.37 V         3.93 %
   CMFB phases alternating through the clear     0.71 V        0.30 V         3.76 %
   ============================================= ============= ============== ========

   Neither the clear's gates nor the CMFB's refresh in the clear sets the dip. A run with the
   bias lines saved shows the cause: the cascode and sink levels VBNS, VBNC and VBPC are driven
   by diodes at a copy of the core current against about 10 pF of OTA gates each, are still
   moving at the end of the 300 ns reset (VBNS 0.58 V at 140 ns, 0.40 V at 300 ns), and step at
   the clear's release (VBNS 0.41 to 0.50 V over the next 100 ns), which moves the OTA's
   operating point while VCTL follows VBREF. Stiffer bias lines (more current in the copies, or
   decoupling with a longer reset) would fix it. More current costs power that the 5.2 mW row
   does not have, so no fix was tried; it stands in the pending list. With swbs on the Cf plates
   only, as built, the dip remains after the 300 ns reset: in the clean-clone CI run at commit
   "Documents: power row missed with the routed sequencer, ..." the common mode falls from 0.66 V
   in the clear to 0.34 V 73 ns after it and is back within 0.52 to 0.61 V after about 125 ns.
   Runs reported with issue 20 (not repeated here) saw it run between 0.20 and 0.98 V with the
   supplies, references and IBIAS ramped in 100 ns and RST_N released 300 ns after the ramp.

Tone run aborted at ss, 1.08 V, -40 C
   With VBREF back on the OTA's need, tone_a0 at ss_1v08_m40c stopped with "Too many iterations
   without convergence" after 46 rounds of the operating point: each round settled the analog
   side, the comparators' latch outputs sat near the bridge threshold, and the sequencer's inputs
   changed again. Fix: the tone benches start from power-up with reset held for 300 ns, as the
   ring-down benches do, so no operating point is searched.

Late-starting ring-down
   4 of 17 held ring-downs of the landed circuit stayed quiet for their first four-state cycle, and
   one mismatch sample then read 5.8 %. One late ring-down shows the mechanism: with the output
   common mode at 1.18 V after the clear, R1's differential output stayed within 0.4 mV for 90 ns
   and rang only once the common mode came off the rail, one four-state cycle late. The transient
   operating point of the landed benches left the CMFB plates and VCTL at a different charge in
   each sample, so some samples started railed. Fix: as above. Every held ring-down now prints
   quiet_samples, the samples between the clear and the kick, and the rows ring_start_ap9, _a0 and
   _am9 hold it at one or less at every corner and in every mismatch sample. The clean-clone CI
   run of 2026-12-20 read 0 in 35 of 36 runs and 1 at ss_1v08_m40c.

ngspice hung on a 34-bit port
   The Icarus shim of d_cosim keeps one 32-bit word per port. Fix: the lines leave the wrapper in
   two ports of 19 bits.

Counter stuck at 7 on transistors
   SPICE node names ignore case, so an internal net dclk merged with the port DCLK. Fix: the netlist
   writer renames nets that clash regardless of case, and the RTL wires are named ``*_next``.

Bench model lost a pending code change
   The reference model dropped a change still pending when a new one arrived at the next cycle
   start. Fix: pin changes are tracked in groups, and either value is accepted only in the window
   four to two periods before the cycle start.

Missing lines after adding pl0 to pl3
   The new lines were added to the port list but not to the concatenation of next-state terms,
   which the tools zero-extended, so the lines stayed low after reset. The bench reported 21,396
   failures. Fix: the terms added to the concatenation.

Flow's clock tree doubles the sequencer's power
   The stock flow builds a clock tree of 31 buffers. In a run of the sequencer alone on
   transistors (tt, 1.2 V, 230 ns) its routed netlist took 0.81 mW against 0.40 mW for the
   synthesized netlist, whose clock pins hang straight from the 50 ohm clock source, and 1.29 mW
   with the stock sg13g2_buf_8 tree. Fix: the tree is built from sg13g2_buf_2 (CTS_BUF_LIST).
   The power bench still takes the synthesized netlist. With the routed one the whole modulator
   would read about 5.56 mW at the worst code, the power row's 5.148 mW plus the 0.41 mW that the
   tree adds to the sequencer alone (an estimate, not run), so the power row is missed. Under the
   bench's options the routed netlist stopped at 103.9 ns with "timestep too small". The
   synthesized netlist's own figure follows the CLK edge, because every flop's clock pin hangs on
   CLK: runs at tt_1v20_27c reported with issue 20 (not repeated here) read 5.167 mW with CLK
   from 50 ohm (90 ps at the pin), and 5.211 and 5.266 mW with CLK from a kit sg13g2_buf_16 and
   sg13g2_buf_4. It stands in the pending list as power_flow_netlist.

Flow repaired without the derate
   The flow's write_sdc drops set_timing_derate, so every step after the floorplan repaired
   against underated delays. Fix: the derate is set again before each step that times.

Root clock buffer over its fanout
   At CTS_BUF_DISTANCE of 100 um the root buffer drove all 16 leaf buffers, against Liberty's
   fanout limit of 8. Fix: 20 um, at which every level of the tree is buffered.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges: ff at 1.08 V with 125 C and with -40 C (res, cap and hbt at bcs), ss at 1.08 V with -40 C
and 125 C with res, cap and hbt at bcs, and ff at 1.32 V with 125 C and -40 C with them at wcs
(a scratch configuration with these six corners and ``signoff sim``, 2026-12-20; drawn OTA and
CMFB, everything else schematic).

=====================  ==============  ===============  ============  ==============
crossing               comparator ns   ota_ac gain dB   margin deg    settling %
=====================  ==============  ===============  ============  ==============
ff, 1.08 V, 125 C      0.50            52.1             44.3          0.140
ff, 1.08 V, -40 C      0.52            61.0             42.5          0.110
ss bcs, 1.08 V, -40 C  0.93            60.2             47.9          0.310
ss bcs, 1.08 V, 125 C  0.84            53.0             54.0          0.319
ff wcs, 1.32 V, 125 C  0.35            50.8             56.4          0.330
ff wcs, 1.32 V, -40 C  0.32            61.3             58.6          0.113
=====================  ==============  ===============  ============  ==============

The start-up common-mode error read 8.8 to 13.3 mV at the six crossings (limit 20 mV), and the
CMFB margin 60.7 to 85.1 degrees. Nothing stopped working. The OTA's phase margin is lowest at ff
with 1.08 V (42.5 degrees), where the fast devices raise the crossover against the same switch
resistance in series with Ci; gain and settling miss as at the locked corners. These misses are
the rows ota_phase_margin, ota_gain and ota_settling, already pending, and stand as the pending
entry crossed_corners.

Model
-----

Model centre 0.48 % off the transistors at -0.9
   With one settling fraction, R1's step response at +0.9 (0.28 % at typical), the model read
   17.101 MHz at -0.9 where the transistor ring-down read 17.020 MHz (agreement bench at
   tt_1v20_27c, ``signoff sim``). The ring-down's fitted coefficients showed the cause: the
   transistors' 2 alpha term is moved as a settling fraction of about 0.54 % would move it, and
   the steps that R1 takes at -0.9, where consecutive samples alternate in sign, are several times
   those at +0.9. Fix: the step response is taken at both codes with the ota_settle deck (0.26 %
   at +0.9 and 0.75 % at -0.9 at typical) and each code uses its own. The agreement at typical
   fell to 0.14 %. One mismatch sample then left a single phase of 50 mV or more at +0.9 and its
   model run stopped, so phases of 30 mV and more now count. A smaller step reads a larger share
   at the early edge: the clean-clone CI run read 0.80 % at +0.9 at typical and an agreement of
   0.27 %.

Model centre far from the transistors at ss, 1.08 V
   At ss_1v08_m40c the transistor ring-down reads 3.239 MHz at +0.9 (12.8 % high) and the model
   2.822 MHz, so model_agreement reads 12.9 % (10.2 % at ss_1v08_125c and 1.23 % at ff_1v32_125c,
   clean-clone CI run at commit "Behavioural model from block simulations ..."). The model takes what its block benches see, and
   none of them shows the loss of the 2 alpha term that the whole resonator shows there (failure
   note Centre at +-0.9 lost at ss, 1.08 V). Attempts: the settling fraction from the +0.9 step
   (run at typical only, 0.48 % there); each code's own step (12.5 % at ss_1v08_m40c in
   ``signoff sim``); Cf's own sampling network (its transmission gate,
   bottom-plate switch and 5 pF, driven from 50 ohm) in a deck of its own, which put 99.98 to
   100.01 % of the output on Cf at the early edge at all four corners, so it is not the missing
   term and was not kept. Open: a block that holds the transfer phase with Cf's injection through
   its summing-node switches at the slow corners.

Switch charge per state at code 0 under mismatch
   The model's mismatch run reads sndr_a0 at 44.0 to 56.3 dB over the eight samples against
   66 dB, where typical without mismatch reads 73.9 dB (clean-clone CI run at commit "Behavioural
   model from block simulations ..."). R1 at code 0 with zero input and both references at the
   common mode leaves a different charge in each of the four switch states: 0.49, 1.22, 1.25 and
   1.30 mV in states 0 to 3 on sample 3, against a few uV without mismatch. The difference between
   states 0 and 2, which use the same Ca pair swapped between the halves, is a tone at fs/4 of
   about 0.38 mV per sample, -50 dBFS at R1's input, in the middle of the code 0 band. This is the
   second review's case R1, now measured. The charge comes from the transistors. With sample 3's
   seed and the capacitor and resistor libraries at typical (which also moves the transistors'
   draws), R1 left 1.05, 1.80, 1.52 and 2.20 mV; with the transistor libraries at typical instead,
   under 13 uV (r1_charge deck, one run each). The switches that open at each state's end inject
   charges that differ by their own threshold mismatch. No fix has been tried. Next steps are
   dummy half switches on the summing-node side of each integrating and sampling capacitor, and a
   sweep of the switch widths against this figure in the model.

OTA transfer at the rail at ss, -40 C
   The model's first OTA bench swept the differential input from -6 to 6 mV. At ss_1v08_m40c its
   operating point at the first point failed every stepping method and settled with both outputs
   at the rail, so the bench read the gain as -117 dB and the model's SNDR as 35 to 39 dB
   (``signoff sim`` of the model). Starting each half of the sweep at zero input, and source
   stepping alone, still found the rail at ss, -40 C, or stalled past 3 mV in saturation. Fix: the
   sweep sets the output, and a servo at DC finds the input that gives it, so no point starts deep
   in saturation; the bench also stops if the output common mode is more than 50 mV off 0.6 V.
   The gain then read 61.4 dB there; typical and ff_1v32_125c kept their figures, and R1's OTA
   at ss_1v08_125c read 53.4 dB against 54.0 dB from the input sweep.

Cf unit fault not caught after the trim change
   With the Cf trim at 0.45 % the model's centre at +0.9 sits 0.996 % on the low side at typical,
   and the planted fault that dropped one Cf unit moved it towards the centre (0.758 %), so
   model_centre_ap9 did not fail in the clean-clone CI run at commit "Review of the switch
   placement recorded; ...". Fix: the fault adds a unit instead; the faulted copy reads 2.78 %
   (``signoff run --only faults``).

Model's held resonator latched at ss, -40 C
   In the clean-clone CI run at commit "Review of the switch placement recorded; ..." the model
   stopped at ss_1v08_m40c with "held resonator off its levels: output 1.052 V common mode", so
   the SNDR rows had no figure there. The noise deck's operating point used source stepping
   alone; with the bootstrapped Cf switches it failed there, and the transient fallback settled
   with the outputs at 1.05 V, where the 1 GH servos had no effect. A dc servo on each Cf switch's
   boosted gate did not help. Fix: the first try and gmin stepping are allowed again, which
   converge at 0.602 V. The noise step then took 34 CPU s at ss_1v08_m40c against about 7 s
   (a run of tis.noise on that run's header and netlist).

Model's held resonator latched on five mismatch samples
   With a zero-volt meter in each block's supply (a scratch copy of the netlist, not kept), the
   model stopped on mismatch samples 4 to 8 at typical with "held resonator off its levels: output
   0.895 V common mode" (``signoff sim`` of model, 2026-12-21). The held loop has a second solution
   with both outputs near 0.9 V and the summing nodes at 0.62 V, and which one the operating point
   search finds depends on no more than the order of the netlist. Fix: nodesets put R1's outputs at
   VCM and its summing nodes at VCMX for the first iterations. With the netlist as built the noise
   step then converged at all four corners and all eight samples, with the figures it gave without
   them (tis.noise on each header of that run, 12 to 28 CPU s each).

SNDR at -0.9 set by the model's settling term
   sndr_am9 reads 62.2 dB at typical and 57.3 to 61.3 dB over the mismatch run, and 46.0 to
   47.0 dB at the slow corners, where the settling fraction at -0.9 is 2.9 % (clean-clone CI run at
   commit "Behavioural model from block simulations ..."). The settling fraction at -0.9 (0.62 to
   1.11 % over two samples at typical) damps the model's R1 to a pole
   radius of about 0.996, while the transistor ring-down at -0.9 reads 0.9997 at typical, so the
   model's noise shaping at -0.9 is likely pessimistic. One settling fraction per transfer cannot
   give both of the transistors' coefficients: at +0.9 and -0.9 their 2 alpha terms call for
   about 0.54 % and their damping for 0.61 % and 0.06 %.

R2's current cannot pay for R1's settling
   R2 was taken as a source of the gm that R1's settling row needs, because its noise is shaped by
   R1's gain. Its own settling fraction, from the r2_settle deck (R2's OTA with its DAC and both
   comparators as load), reads more than R1's at the slow corners, and the model's rows at 0 and
   -0.9 fall with it (``signoff sim`` of model, no mismatch samples):

   ============== =============== =============== =================== ===================
   corner         R1 at +-0.9     R2 at +-0.9     SNDR, R2 its own    SNDR, R2 as R1
   ============== =============== =============== =================== ===================
   tt_1v20_27c    0.37, 0.36 %    0.46, 0.61 %    63.8, 75.1, 64.5    63.4, 75.4, 64.3
   ss_1v08_m40c   1.69, 1.44 %    2.67, 2.03 %    64.0, 68.7, 56.3    64.0, 71.3, 57.7
   ss_1v08_125c   1.71, 1.70 %    2.41, 2.59 %    62.6, 69.4, 52.0    64.2, 70.5, 54.3
   ============== =============== =============== =================== ===================

   SNDR is in dB at +0.9, 0 and -0.9. The last column at the slow corners is from the runs named
   in the README. Unlike R2's noise, its settling error is not shaped by R1's gain. A fraction d
   gives R2 the pole radius sqrt(1 - d) and the coefficient (alpha (1 - d) + d/2) / sqrt(1 - d),
   so it moves the second pair of the NTF's zeros by 15, 64 and 268 kHz at +0.9, 0 and -0.9 for
   d = 2 %. The model, run on each corner's parameters with R2's fraction alone swept and six
   seeds averaged, loses 0.3 dB against R2 settled exactly at these fractions:

   ============== ========= ========= =========
   corner         +0.9      0         -0.9
   ============== ========= ========= =========
   tt_1v20_27c    2.5 %     0.8 %     0.5 %
   ss_1v08_m40c   about 1 % 0.45 %    0.15 %
   ss_1v08_125c   2.3 %     0.4 %     0.1 %
   ============== ========= ========= =========

   Seed to seed the SNDR spreads by about 0.4 dB, so the mean of six carries about 0.15 dB. With
   R2 settled exactly, -0.9 would read 64.3 dB at ss_1v08_m40c and 61.3 dB at ss_1v08_125c.

   R2's fraction against its OTA current was taken from copies of the r2_settle deck with kota
   changed. A fractional m scales every device of the OTA and CMFB at the same current density,
   as a narrower cell would. The supply current of R2's OTA and CMFB is the static current at
   typical. The CMFB draws none, and its switching is estimated at 2 uW.

   ====== ========== ================ ================ ================
   kota   current    tt_1v20_27c      ss_1v08_m40c     ss_1v08_125c
   ====== ========== ================ ================ ================
   0.5    341 uA     4.99 %, not run  not run          13.3, 17.7 %
   0.75   512 uA     1.32, 1.99 %     4.86 %, not run  5.16 %, not run
   1      683 uA     0.46, 0.61 %     2.67, 2.03 %     2.41, 2.59 %
   1.5    1024 uA    not run, 0.08 %  1.72, 0.95 %     not run, 0.74 %
   2      1366 uA    not run          not run, 0.71 %  not run, 0.31 %
   ====== ========== ================ ================ ================

   Each pair is +0.9, then -0.9. No current can be taken from R2: at kota 0.75 it reads about 5 %
   at +0.9 at both slow corners, past every code's limit, and -0.9 at typical needs a little more
   than today's. Holding -0.9 at the slow corners would take 0.1 to 0.15 %, which twice today's
   current does not reach (0.71 and 0.31 %) and which would cost 0.82 mW more at typical, past the
   power row. kota stays 1. The drawn OTA and CMFB have no fractional form either: the VBN and
   CMFB sinks have 5 and 37 fingers, so m below 1 would need a narrower cell of its own. These
   limits inherit the model's settling term, which the note above finds pessimistic for R1 at
   -0.9. R2 has no transistor ring-down to check it against.

Measurements
------------

SNDR read 55 dB from an ideal loop
   A rectangular window leaked the shaped out-of-band noise into the 200 kHz band. Fix: the SNDR
   estimator uses a Blackman-Harris window (78.2 to 81.4 dB from the behavioural loop, the run
   named in the datasheet's Architecture section).

Swapped DOUT pair not seen at alpha 0
   At alpha 0 a swapped pair moves the tone to its mirror 100 kHz away, inside the main lobe of a
   130-decision record, so the tone estimator cannot tell it. The test stays as a listed miss; the
   DOUT order is held by the sequencer bench.

Power breakdown by supply meters
   A zero-volt source in the supply of each block (bias, both resonators and their OTAs, the
   comparators, the sequencer, the output buffers, and each of eleven driver line groups) in the ip
   bench made its operating point fail gmin stepping, source stepping and the transient fallback,
   with singular matrices on the sequencer's gate nodes (copies of the run's deck, 2026-12-21).
   Meters at the top level only, or without the digital supply's, failed the same way, and rshunt
   did not help. With the run started from zero as the whole-modulator benches start (uic, the clock
   held for 281.25 ns) the metered deck ran, but after more than 60 CPU minutes it had not reached the end of
   its 710 ns and it was stopped. The same meters in R1's charge deck at ss_1v08_m40c slowed it from
   2 minutes to more than 18 minutes of wall time on a loaded machine, and in the noise deck they
   led five mismatch samples to the held loop's second solution (Model's held resonator latched on
   five mismatch samples). The meters were not kept, and the breakdown by block is not measured yet;
   it stands in signoff/pending.

Layout
------

Pair and sinks drawn twice as wide
   LVS found M2 to M7 at twice their width. A device drawn over two rows had its fingers shared
   among its units in one row only, so each row drew all of them. Fix: the units of a device are
   counted over every row of the cell.

Metal2 spacing in the generator's devices
   KLayout reported 412 Metal2 spacing errors (M2.b) inside the cells that the kit's generator drew
   for L of 0.5 um and 1 um. At full coverage the source and drain vias come within 0.15 um of the
   gate strip's Metal2; below L = 0.42 um the generator shortens them itself. Fix: source and drain
   vias at 80 % coverage.

Every via refused
   The kit's via procedures read the box in internal units and printed "Via2 width must be at
   least 0.2um" for each via while the script worked in microns. Vias placed on odd coordinates
   also came out 5 nm narrow after snapping. Fix: the script switches to internal units around
   those calls, and snaps a via's centre and its half sizes separately.

Port labels moved to a via
   Labels placed on a trunk where a bus joins it were moved by Magic from Metal4 to Via3. Fix: each
   label sits on the trunk's free end.
