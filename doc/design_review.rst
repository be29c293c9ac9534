Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below was worked through a concrete case, and the
plan was fixed before any circuit was drawn. The table gives the failing case, its severity, the fix
and the test or run that now covers it. A pending row is named where the covering run does not pass
yet or the part is not built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a1 = b1 = 0.5 and R2 sharing its DAC capacitor, a -6 dBFS tone drives R1 to about
       +-0.45 V per side, against +-0.19 V available at ss, 1.08 V, -40 C.
     - serious
     - b1 = a1 = 0.25, R2 with its own DAC capacitors (c1 = 0.25, a2 = 0.125 on half units), OTA
       linear to +-0.28 V per side.
     - The behavioural loop (tis.loop, the run named in the datasheet's Architecture section)
       gives 0.45 V and 0.36 V differential peaks in R1 and R2;
       tone_ap9, tone_a0 and tone_am9 print r1_peak_v and r2_peak_v on transistors.
   * - DR2
     - kT/C at alpha +-0.9 is input-referred by 1/(1 - alpha^2); 63.9 dB at 125 C, not 71 dB.
     - serious
     - Ci = 2.8 pF in R1 and the factor carried in the budget; SNDR at +-0.9 is the binding row.
     - Rows sndr_ap9 and sndr_am9 of the model, whose noise terms come from .noise of each
       capacitor's path at the run's corner.
   * - DR3
     - A period-2 bank gain error folds the noise at fs/2 - fc into the 2.871 MHz band (65 dB worst
       of 10 samples with 50 fF units).
     - serious
     - 70 fF units, each group of units one cap_cmim instance of their total area, banks
       interleaved when drawn, and every group drawn with its own mismatch in the model.
     - Each group is one cap_cmim of its units' area, so its mismatch draw has the sigma of its
       units together (review V3); the ring-down mismatch rows draw every group, and the model reads
       every group of each bank with its sample's mismatch (SNDR mismatch rows).
   * - DR4
     - HOLD freezes the decisions, so R1 keeps a DC and fs/2 DAC input; a two-pole fit reads the
       centre 3.6 to 27 % off.
     - serious
     - The ring-down estimator fits v[n] - v[n-2]; the input is held at VCM during the ring.
     - tests/test_estimators.py (damped sinusoid with DC and (-1)^n terms); ringdown benches.
   * - DR5
     - The latch rose one state before the decision was loaded, leaving under 3 ns for a small input
       at ss, -40 C.
     - serious
     - Latch A in states 5 to 8, B in 13 to 0, decisions loaded 6.25 ns after the latch edge.
     - Sequencer bench (latch and load spacing); comparator bench, 0.93 ns worst.
   * - DR6
     - A reset taken only at a four-state boundary never fires while the counter is unknown.
     - serious
     - Asynchronous clear of every register, release through two flip-flops, clear for one
       four-state cycle after release.
     - Sequencer reset test (unknown_outputs) and the reset case of the sequencer bench.
   * - DR7
     - Finite gain moves alpha by about 2.1/A, worst at 125 C; at 54 dB the centre at +0.9 is 1.6 %
       off.
     - serious
     - Corner ss, 1.08 V, 125 C added; OTA designed for 62 dB at every corner; sub-unit Cf
       correction; constant-gm bias.
     - Ring-down rows at all four corners and ota_gain at -40, 27 and 125 C; both miss at 125 C and
       stand in signoff/pending.
   * - DR8
     - The whole modulator with an analog 320 MHz clock costs 0.25 to 0.45 s per simulated ns, so
       the planned runs came to 560 to 970 CPU minutes.
     - serious
     - Sequencer RTL through d_cosim in every whole-modulator bench, records cut to 15 ring-down
       samples and 86 decisions, 8 mismatch samples, CPU time printed per bench. The clock
       reaches d_cosim through an adc_bridge from a pulse source, because a digital clock source
       made the Icarus shim report errors that void the run.
     - Every bench prints cpu_s_per_ns; the README records the CPU minutes of the whole CI run,
       238.5 against the budget of 240 in the clean-clone run at commit "Model bench notes that its
       noise terms are an estimate from .noise; ..." (V3).
   * - DR9
     - The power table summed to 4.06 mW, not 3.5 mW, and 40 flip-flops take about 0.6 mW.
     - minor
     - Budget corrected to 5.1 mW; the sequencer's share comes from the transistor run.
     - ip bench (power_mw) with the synthesized sequencer on transistors.
   * - DR10
     - At code 0 both alpha paths are open, the feedback factor rises to about 0.57 and the margin
       is lowest.
     - minor
     - ota_ac reports the worst of the code 0 and +-0.9 loads at -40, 27 and 125 C.
     - ota_ac (pm_deg, cm_pm_deg).
   * - DR11
     - A two-bit code change could pass through an intermediate code, and a floating Cf could inject
       0.9 pC on leaving code 0.
     - minor
     - A new code is taken after two agreeing samples at a four-state boundary; unused alpha plates
       are tied to VCM and VCMX by the zc line.
     - Sequencer bench (code change case).
   * - DR12
     - Shorting Ca and Cb with the outputs at VCM put the summing nodes at 0.6 V, above the PMOS
       pair's input range.
     - minor
     - The clear state ties the summing nodes to VCMX and the outputs to VCM.
     - startup bench (cm_error_mv).
   * - DR13
     - Exchanging INP and INN at the Calpha input plates also flips the DAC term at -0.9 and the loop
       diverges.
     - minor
     - The sign is taken on the summing-node side (ip and in lines) for Calpha and Cf.
     - ringdown_am9 and tone_am9.
   * - DR14
     - The ratio-mismatch share was stated at 1.33 sigma.
     - minor
     - Restated at 3 sigma with groups averaged over both banks.
     - Ring-down mismatch rows (8 samples).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At code 0 the switch states repeat at 10 MHz, the band centre; a charge difference left by
       the switches of Ca's two half capacitors gives a tone at fs/4 that no row sees.
     - serious
     - The model is to take R1's differential charge error in each of the four states from
       transistor mismatch runs with zero input and add the sequence to its SNDR runs.
     - The model takes the four states' charge from R1 at zero input (r1_charge). The case is
       real: the mismatch run reads sndr_a0 well under 66 dB, and sndr_a0_mismatch stands in
       signoff/pending (failure notes, Switch charge per state at code 0 under mismatch). A related
       period-4 error was met on transistors and fixed (output plates released one state late).
   * - R2
     - The OTA rows are judged on the schematic, though the requirements hold them on the
       extracted OTA with its CMFB.
     - serious
     - A configuration of kind analog for the drawn OTA and CMFB, with ota_ac and ota_settle on its
       extracted netlist, and that netlist in both resonators.
     - signoff/ota.toml (DRC, LVS, ota_gain_drawn on the extracted block); the modulator's benches
       simulate the extracted OTA and CMFB in both resonators.
   * - R3
     - The time order of the two DOUT bits was not defined, so a receiver could read the pair
       swapped and get the band mirrored.
     - serious
     - DOUT0 is the p1 decision and DOUT1 the following p2 decision; the pair changes at the start
       of state 0 and is valid on the rising edge of DCLK.
     - Sequencer bench (DOUT order); tests/test_post.py reads the pair in time order.

Review of the first circuit
---------------------------

The landed circuit was reviewed from its own runs. Each item names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ringdown_ap9 and startup at ss, 1.08 V, 125 C: the output common mode sat at 0.78 V, the
       centre 15.8 % off, startup 202 mV. Each CMFB refresh dumped charge on a VBREF node that a
       5 uA replica could not restore, and the fixed half of the sink outran the sources after
       the clear.
     - serious
     - Six sevenths of the sink under VCTL, VBREF from a 1/10 replica of one OTA half with 30 uA
       in its diode, VBP driven at four times the core current, VBREF on the OTA's need, and a
       reset of at least 300 ns so that VBREF has charged VCTL before the clear ends.
     - startup at the four corners (4.8 mV worst) and the crossed corners; ring_start rows.
   * - V2
     - ota_settle at ss, 1.08 V, -40 C: 2.04 % at 20 ns against 0.1 %; ota_ac: 53.9 deg margin
       at the code 0 load, 51 dB gain at ff, 125 C.
     - serious
     - The settling time was split into its parts (failure notes). The CMFB reference was the
       largest and is fixed by V1 (0.68 %). The output transmission gates and the OTA's gm over
       its real load remain, and gain and margin miss after three recorded attempts each.
     - ota_settle, ota_ac; pending rows ota_settling, ota_gain, ota_phase_margin and the centre
       rows at the slow corners.
   * - V3
     - A 500 ns ring-down at typical cost 342 CPU s (0.68 CPU s per ns), and the landed CI run
       took 112 minutes on 8 cores.
     - serious
     - One cap_cmim per capacitor group, transmission-gate p gates from one kit inverter per line,
       a bench clock with two breakpoints per period, KLU, an operating point that converges or
       none at all (power-up start), merged fingers in the extracted OTA and CMFB, and the analog
       trtol of 7 that ngspice drops for the sequencer's bridges.
     - cpu_s_per_ns of every bench; the CI minutes in the README.
   * - V4
     - 4 of 17 held ring-downs started one four-state cycle late; one mismatch sample read 5.8 %.
     - serious
     - The output common mode was at the rail after the clear; fixed with V1 and the held reset.
     - ring_start_ap9, _a0 and _am9 at every corner and over the mismatch run.

Review of revision 1
--------------------

The revision put a bootstrapped NMOS switch (swbs) on every plate at the output or VCM level and
made power the worst of the three codes. It was reviewed before it was built by a reader who had
no part in it, from the requirements, the plan with its revision, the failure notes, the
netlists and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The reset value of the line register held PL0 to PL3, FV1 and FV2 high, the PL terms stayed
       high through the clear, and FV1 and FV2 were high for ever at code 0. A boost capacitor
       charges only while its line is low, so the output and VCM plates would float in the clear
       and no integrating capacitor would close the loop in the first state.
     - serious
     - PL0 to PL3, FV1 and FV2 low in reset, no clear term on the PL lines, FV1 = p2 and FV2 = p1
       at every code.
     - Sequencer bench: every line of a bootstrapped switch (PL0 to PL3, A1, A2, FV1, FV2) low for
       at least six states before each rise, at every code, through reset, the clear, code changes
       and HOLD; reset test; ring_start rows.
   * - RV2
     - Power was measured at code 0, where the alpha and DAC lines are static.
     - serious
     - The ip bench steps the code pins through the three codes in one run and prints the worst
       with its code and its analog and digital parts.
     - ip.power_mw (row power); the routed sequencer's share stays in pending as
       power_flow_netlist.
   * - RV3
     - The settling row cannot close on the switches alone: 0.31 % at ss, 1.08 V, -40 C with every
       switch ideal, and ss, 1.08 V, 125 C was never split.
     - serious
     - The split is made at both ss temperatures with the new switches (failure notes, OTA
       settling at the slow corners); the gm that 0.1 % needs is the next revision's work.
     - ota_settle at every corner; pending row ota_settling.
   * - RV4
     - The phase-margin gain was read with both switches in series with Ci removed, and an ac
       analysis cannot bias a boost capacitor.
     - serious
     - ota_ac places swbs on the Cf sampling load at the outputs, with each boost capacitor's dc
       charge held by a servo (checked against the switch bench's transient within 0.9 mV), prints
       the servo and output common-mode errors and withholds its figures on a fallback. The
       switches in series with Ci are transmission gates again (see the structural change below).
       With swbs in series with Ci the margin fell 1 to 3 degrees at tt and ff, so the output
       capacitors stay.
     - ota_ac at the twelve corner and temperature points; pending rows ota_phase_margin and
       ota_gain.
   * - RV5
     - About 200 new MOS raise each resonator run by about a quarter, and the model's settling runs
       at trtol 7 would move R1's samples by three times a 0.26 % settling fraction.
     - serious
     - The settling runs keep trtol 1; one ring-down was timed before and after the change.
     - cpu_s_per_ns of every bench; the CI minutes in the README.
   * - RV6
     - A boost ratio of 3 gives 0.75 VDD on the gate, and with 0.3 to 0.4 V of overdrive the
       switch is worst hot.
     - minor
     - Boost capacitor about 5 times the gate node (0.78 to 0.86 VDD over the swing), switch sized
       at both ss corners.
     - Rows switch_ron (at most 150 ohm over 0.35 to 0.85 V) and switch_boost, at every corner.
   * - RV7
     - The output registers change on entering 12 of 16 states, so clock gating needs at least six
       enable groups within the fanout of sg13g2_lgcp_1.
     - minor
     - Left to the next revision with the routed sequencer.
     - Pending row power_flow_netlist.
   * - RV8
     - With the body at VSS the gate-to-bulk voltage reaches about 1.9 V at ff, 1.32 V.
     - minor
     - The limit is Vgs, Vgd and Vds of the switch and every helper device, at most VDD.
     - Row switch_stress, settled, at every corner against 1.32 V; the switch bench also prints
       the peak at the edges.

Review of the switch placement
------------------------------

With swbs on all sixteen plates the pole radius at ff_1v32_125c fell to 0.9755, so the Ca and Cb
output plates went back to transmission gates and swbs stayed on the Cf output and VCM plates. The
change was reviewed before it landed by a reader who had no part in it, working from the
requirements, the plan, the netlists and the ring-down figures, with runs of its own on copies.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SP1
     - ringdown_ap9 at ff_1v32_125c reads 2.74 % with swbs on Cf against 0.29 % with swtg_l there;
       the centre rows still fail at five of eight corner and code points, and the spread is
       wider than the trim can cancel.
     - serious
     - Recorded as a radius fix only; both centre rows stay open, and the ss_1v08_125c centre is
       left to the OTA's settling and gain.
     - Pending rows centre_ap9 and centre_am9; failure notes (Centre at +-0.9 lost at ss, 1.08 V).
   * - SP2
     - The recorded suspect (the boost charge drawn at the edge) is contradicted: a probe shows the
       turn-off kick of swbs pushing the floating plate pair below ground, where the off
       summing-node switches leak; the same kick takes the Cf bottom plate to 2 to 27 mV.
     - serious
     - Failure note corrected; a plate-side dummy that cancels the kick is the next step.
     - Failure notes (Radius lost with bootstrapped integrating plates).
   * - SP3
     - With swtg_l back in series with Ci the code 0 margin at ss, -40 C returns to 49.7 deg.
     - minor
     - The 60 deg work at ss, -40 C includes the output gate again.
     - ota_ac; pending row ota_phase_margin.
   * - SP4
     - ota_settle reads 0.399 % and 0.425 % at the slow corners, against 0.347 % and 0.326 % with
       swbs on every output plate, so the gm needed grows from about 20 % to about 26 %.
     - minor
     - The settling budget is restated in the pending row.
     - ota_settle; pending row ota_settling.
   * - SP5
     - Comments in the sequencer and its bench still named the PL lines as bootstrapped, and the
       switch bench loaded swbs with a quarter of Ca.
     - minor
     - Comments restated; the bench loads a quarter of R1's Cf (1.26 pF).
     - Switch bench.
