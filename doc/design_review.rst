Design review
=============

The plan was reviewed before design work, a second set of cases was raised later from the plan and the specification, the first transistor-level cut was reviewed against its corner misses, and the corner repairs were reviewed again. Each row below gives the failing case, its severity, the fix and the test or run that covers it, and says what ran in this revision and what waits for later work. "Extracted" marks a figure from the whole ``signoff run signoff/cuneslope.toml`` of the CI run of revision c39c16c, unless a row names another run, which CI makes at tt, ss_cold and ff_hot with the drawn core's extracted netlist (capacitance only); "schematic" marks one from ``signoff run signoff/copies.toml`` or from a single-bench run on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - Masters at VX = 0.4 V while their cascoded copies sit at IN_k or near 0.12 V of Vsd. At an Early voltage of 5 V midscale falls to 9.6 uA.
     - major
     - Masters cascoded like their copies, drain voltages equal within 50 mV.
     - Bench replicas (schematic), row replica_accuracy at every corner: 0.18% at tt, 0.16% at ss_cold, 0.32% at ff_hot, after the output cascodes moved to their own line VCX (LR-3). Every copy of I_U in the bank is measured against its unit count by row leg_accuracy (LR-2). The VNU master is now a plain diode of 32 units, because its gate at ff_hot leaves no room for a cascode, and the bank's copies are cascoded from the VNC line, a diode replica of the master's drain voltage.
   * - DR-2
     - Breakpoint 1 on 0.1 V leaves the first sweep steps flat when a leg is short or the BP code moves knees up.
     - major
     - Breakpoint 1 below the range (0.0833 V in the plan, now 0.0667 V, see MM-1), floor cut, BP moves knees down only.
     - Bench law prints v1_v and min_step_na at every corner, at BP = 00 and 11 (rows smallest_step, monotonic, monotonic_bp3). V_1 is 0.077, 0.080 and 0.078 V at tt, ss_cold and ff_hot, and the smallest step 52 nA (extracted). The crossings give V_1 of 0.078 to 0.083 V. BP = 01 and 10 were run only through the codes bench, not the law bench.
   * - DR-3
     - A least-squares fit of the ideal law gives 0.241 dB, not 0.18 dB, and the ramp's rising half lags each knee.
     - major
     - The law fit is least squares and says so; the budget carries 0.24 dB; the ramp fits each half.
     - tests/measure.test gives 0.2415 dB, 30.00 dB and monotonic on the ideal law. Bench ramp fits both halves, row ramp_linearity: 0.28, 0.37 and 0.39 dB (extracted).
   * - DR-4
     - The pedestal of the folds was cancelled by one PMOS leg, so 1% left 0.15 dB at the floor.
     - major
     - I_Q removed at each bank diode by a leg matched to the fold's sink. The excess is now a whole I_Q (LR-1).
     - Bench law, IOUT at 0.1 V: 2.10, 1.87 and 2.76 uA (extracted). In an earlier revision the 30-sample run at tt put IOUT at 0.1 V between 1.74 and 2.54 uA; this run was not read for it.
   * - DR-5
     - The fold's Mt ran 49:1 over a 0.25 uA common-gate device, with 18 degrees of margin.
     - critical
     - Quarter-scale rectifier inputs and I_Q = I_U/4.
     - Bench loop_fold on rectifiers 1 and 6 at VCTRL 0.1, 0.5 and 0.9 V, row fold_loop at every corner: 49.2, 47.9 and 52.2 degrees (extracted). The settle bench does not probe T.
   * - DR-6
     - Followers carry up to 12 uA and load G with 0.44 pF; the gate swing limit is per follower.
     - major
     - Quarter inputs, followers at most 3.1 uA plus the removal excess, Mp's well on IN, Mp at L = 0.25 um (LR-4).
     - Bench op in signoff/copies.toml (schematic) at ss_cold: IN_k 0.473 to 0.509 V and G_k 0.106 to 0.827 V, inside 0.05 V and VDD - 0.1 V. XMsp keeps 0.11 to 0.13 V of Vsd. The BP codes other than 00 were not run here.
   * - DR-7
     - vtoi must settle to 0.38%, and the summed settling reached 580 ns.
     - critical
     - vtoi at 8 MHz and 60 degrees, inverters at 3 uA or more. The bank units run in weak inversion (LR-2), so the segment diodes' settling is watched instead.
     - Bench settle, row settling at every corner: 361, 422 and 387 ns (extracted). Each segment diode's settling to 1 mV is printed; segment 6 takes 537, 532 and 1099 ns, and at ff_hot segment 5 takes 677 ns to reach 1 mV while IOUT is within 1% much earlier.
   * - DR-8
     - 10 to 15 fF from VDD onto IOUT gave 7 to 11% of ripple.
     - critical
     - cmim from IOUT to VSS (4 pF for now), output cascode wells on their sources.
     - Bench ripple, row supply_ripple at every corner: 3.06%, 3.87% and 3.05% (extracted). On a copy of the first cut (revision 8496d32, schematic) without the IOUT capacitor, `signoff sim` of the ripple bench gave 26.4% at tt. The output mirror is not drawn, so C(IOUT, VDD) of its wiring cannot be extracted. The bench takes a route coupling c_route instead: with the 4 pF, 30 fF from IOUT to VDD raises ss_cold from 1.91% to 2.49% on the schematic (revision 7aadfb6), and the datasheet gives the coupling that the route may add.
   * - DR-9
     - 1 mV of outmirror Vsg moves IOUT 2.8%, and Mrc couples up to 4 mV onto the gate line.
     - major
     - At least 2 pF of cmim from the gate line to VDD (10 pF used, see LR-5).
     - Bench ripple logs the gate-line Vsg: 2.31, 2.25 and 2.48 mV peak-to-peak (extracted), against 2.7 to 3.4 mV with the first cut's 3 pF.
   * - DR-10
     - At ff_hot and idle Vsg(Mt) leaves no saturation margin, and the copy runs 5 to 16% high.
     - major
     - The copy's cascode biased from a replica of Mc, VBC tracking VDD. A fixed gate holds the copy at Mt's Vsd at one current only, so the copy cascode is four times Mc's W/L in its own well on C, which puts the copy 0.1 V above Mt's Vsd at idle and on it at the top of its segment.
     - Bench op (schematic) prints Mt's, Mc's and the copy's Vsd and each copy's current against Mt at 0.1 and 0.9 V; row turn_down_copy (at most 3%) at every corner: 0.86%, 0.89% and 0.90%. Before the repair the copy of segment 1 sat at 0.16 V against Mt's 0.25 V at ff_hot, 0.9 V, and ran 10.4% low. Design notes, Turn-down copy low at the top of its segment.
   * - DR-11
     - A one-unit weight slip moves linearity by 0.03 dB, so no locked row catches it.
     - major
     - Each planted fault flips a locked row or an own test that moves twofold; the weight fault is caught by a test of the model's extracted W_k.
     - Four planted faults, each a patch on a copy, in the whole CI run of revision 65e3923: the weight slip (one of segment 4's eight output legs left out, in the schematic and the drawing) gives 11.9% on the weight_ratios row against 0.73% clean; the fold sink cascode on VNU instead of VNC gives 1.29 to 2.53 dB on core_linearity against 0.23 to 0.28 dB; the swapped range codes 01 and 10 give 8 logic bench failures against 0; the sink row without its tie strip fails LU.b (41.2 um against 20 um; 6.68 um clean). Each was caught, and each clean row passed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R2-1
     - With BP = 11 every knee moves 50 mV down and the ideal law is already 0.66 dB off its line; nothing runs the law there.
     - major
     - BP legs cut to I_U/32 and I_U/16 (12.5 mV in all), ideal law 0.33 dB at BP = 11.
     - Rows linearity_bp3 and monotonic_bp3 at every corner: 0.33, 0.38 and 0.26 dB (extracted). Before the fix the circuit gave 0.62 dB at tt.
   * - R2-2
     - Segment 6's bank diode gets 0.5 uA into about 1 pF and needs about 600 ns to rise from off.
     - major
     - Segments 5 and 6 use four turn-down copies and a four-times removal leg, with their weights divided by four.
     - Bench settle prints segment 6 settling to 1 mV: 537, 532 and 1099 ns (extracted). IOUT itself is within 1% by 361 to 422 ns (row settling), so the diode's slow tail of about 1 mV stays inside the row. The fix was made before the case was simulated, so the 600 ns figure was not reproduced.
   * - R2-3
     - No transistor bench selects another range or breakpoint code, so a miswired leg or a reversed BP leg passes every row.
     - major
     - Bench codes on the whole circuit.
     - Rows range_x2_low and _high, range_half_low and _high, range_quarter_low and _high, breakpoint_shift_1 to 3 at every corner. Ratios are within 1.12% everywhere (extracted). The knee shifts are 4.2, 8.4, 12.7 mV at tt against the design's 4.17, 8.33 and 12.5 mV.
   * - R2-4
     - The summer and vtoi margins change with the operating point, so one midscale run can hide a failure.
     - major
     - The loop benches run several control voltages and report the lowest margin.
     - Benches loop_vtoi and loop_summer at VCTRL 0.1, 0.4, 0.5 and 0.9 V at every corner: vtoi 76.7, 81.8 and 67.8 degrees, summer 87.1, 87.5 and 87.7 degrees (extracted). The vtoi margin is lowest at 0.1 V, not at midscale.

Review of the first landing
---------------------------

The first transistor-level cut was reviewed against its corner misses, and the causes were measured on copies of the schematic. The rows below give each case, its fix and the run that covers it. Figures marked extracted come from the whole ``signoff run signoff/cuneslope.toml`` of the CI run of revision c39c16c, which simulates the drawn core's extracted netlist; figures marked schematic come from ``signoff run signoff/copies.toml`` or from single-bench runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - LR-1
     - The uncascoded removal legs sank only 0.83 to 0.90 I_Q at the idle diode voltage, so the idle segments put 2.69 uA into S at ff_hot and VCTRL 0.1 V, and the floor trimmed against that leak left ss_cold 0.69 dB off.
     - critical
     - Removal legs of 2 I_Q, cascoded like the fold's sink, with the excess of I_Q carried by every breakpoint leg so that the knees stay put. Floor back at 29 units with no trim.
     - Bench replicas in signoff/copies.toml (schematic), rows idle_diode (segments 3 to 6 at VCTRL 0.1 V, at most 50 mV) and idle_leak (output legs of segments 2 to 6, at most 300 nA) at every corner: 27.1, 23.9 and 34.5 mV, and 6.2 nA, 0.08 nA and 238 nA at tt, ss_cold and ff_hot. Bench law (extracted): linearity 0.23, 0.28 and 0.27 dB, span 29.7, 30.0 and 28.0 dB. The ff_hot residue comes from the output legs' own leakage with their gates near 0 V.
   * - LR-2
     - The copies of I_U ran at about 85 mV of overdrive and carried narrow-width threshold shifts, so the NMOS breakpoint legs came 6 to 35% low at ss_cold and knees 5 and 6 came 40 mV late.
     - major
     - Every copy built of repeated units of I_U/32 (NMOS 2 um / 4 um, PMOS 2 um / 1 um), the masters of the same 32 units, and every copy cascoded with one finger a unit to its master's drain voltage (VNC line from a diode replica in the bank for the NMOS copies, VCP for the PMOS copies). The units run in weak inversion, because a 62.5 nA unit at 0.2 V of overdrive would need a length near 100 um; matching is held by the 30-sample run instead.
     - Bench replicas (schematic), row leg_accuracy (every copy against its unit count at VCTRL 0.9 V, at most 3%) at every corner: 0.44% at tt, 0.51% at ss_cold and 2.34% at ff_hot, where the cascode fingers' drain-voltage dependence lifts the fold sinks. The crossings give at most 2.9% (ff devices with wcs passives). Row matching (extracted, 30 samples at tt): worst 0.59 dB.
   * - LR-3
     - The vtoi OTA starves its output NMOS at the sourcing end. At ff_hot and 0.1 V, VX sits 17.7 mV below VREF (GN at 0.107 V). At ss_cold the tail has 0.163 V of Vsd and the output NMOS 0.091 V at 0.9 V.
     - major
     - Self-cascode mirrors into GN, longer NMOS output units, a cascode line VCX for the output pair and its replicas, a wider input pair.
     - Bench offset, row vx_offset (worst abs(VX - VREF) at 0.1, 0.5 and 0.9 V, at most 2 mV) at every corner: 1.64, 1.83 and 1.15 mV (extracted run). Row replica_accuracy (schematic): 0.18% at tt, 0.16% at ss_cold, 0.32% at ff_hot. The crossings first gave 0.52% at ff, 1.08 V, 85 C; with the VCX replica's resistor at 260 kOhm they give at most 0.37% (doc/crossings.md). Device margins were read from operating points outside CI: at ff_hot the upper half of the GN sink (0.1 V) and the output units (0.9 V) sit within 26 mV below their saturation knee, and the iref OTA's PMOS output cascode 64 mV below it.
   * - LR-4
     - The rising ramp lags at every knee because the dead-zone crossing is charge-limited by Mp's gate-to-well capacitance on IN. At ss_cold knee 1 lay at 0.104 V and the ramp read 1.88 dB.
     - major
     - Mp cut to 32 um x 0.25 um (a quarter of the gate area), the starved inverter given the headroom to stay starved at 1.08 V, and, with LR-1, the followers start to conduct one segment below their knee, so the crossing is over before the knee.
     - Bench ramp prints lag_mv_1 to lag_mv_6, row ramp_linearity at every corner (extracted): 0.28, 0.37 and 0.39 dB. At ss_cold the lags are 23.3, 13.2, 11.6, 7.5, 6.2 and 6.0 mV. V_1 is 0.077, 0.080 and 0.078 V in the law bench.
   * - LR-5
     - Supply ripple enters upstream of the output mirror: VX moves 23.7 mV, IN_k 27 to 30 mV, the VPU line's Vsg 19 mV and Mrc's current 15.5% at ss_cold, and the row read 5.18%.
     - major
     - vtoi compensated into LOWG instead of through GP, iref's Miller capacitor to GN removed and 1 pF from VPU to VDD added, the starved inverter kept starved at 1.08 V; then the outmirror gate-line capacitor raised to 10 pF.
     - Bench ripple, row supply_ripple at every corner (extracted): 3.06%, 3.87% and 3.05%. On the schematic the same bench gives 1.91% at ss_cold. The drawn core's wiring adds the rest, so the 2% stretch goal is missed with the core extracted (pending). Traced at tt on netlist copies, about half of the excess is coupling from the fold nodes into nets that follow VSS and the other half the wiring load on the rectifier inputs; three repairs were tried and the best gave 2.0008% at tt (design notes, Supply ripple through the drawn core's wiring).
   * - LR-6
     - Loop coverage stopped at one rectifier: loop_fold ran on rectifier 1 and loop_rectifier on rectifier 4, but rectifiers 5 and 6 carry four turn-down copies on TG and a copy cascode four times larger.
     - major
     - Cut ports on rectifier 6 too (T6/TG6 and G6/GF6 through core and lawgen); the loop benches inject at each listed cut in turn.
     - Benches loop_fold (rectifiers 1 and 6 at VCTRL 0.1, 0.5 and 0.9 V) and loop_rectifier (rectifiers 4 and 6) report the lowest margin, rows fold_loop and rectifier_loop at every corner (extracted): fold 49.2, 47.9 and 52.2 degrees; rectifier 51.0, 50.7 and 53.8 degrees. In an earlier revision, at tt, rectifier 6's fold loop kept 76.2 degrees at its worst point against 51.8 for rectifier 1, and its rectifier loop 53.4 against 51.7 for rectifier 4.
   * - LR-7
     - The bench load and its copy had ps = 12.12 um and pd = 1.52 um for w = 20 um in four fingers; the kit's formula gives 32.12 um and 21.52 um.
     - minor
     - Junction perimeters from the kit's formula.
     - Read in benches/env.inc.

Review of the corner repairs
----------------------------

The repairs above changed the removal scheme and the rectifier, so the changed netlists were reviewed again from the specification and the plan, on the schematic at the corners and at the crossings. No circuit fault was found. The cases below are those that could be shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - AR-1
     - Three rows of signoff/pending (supply_ripple, iref_loop, settling) were met by the revision that listed them, so a later regression in them would have printed OPEN instead of FAIL.
     - major
     - The rows are removed; the locked rows gate CI again.
     - signoff run refuses a pending row under which nothing fails; the README's run shows every locked row met.
   * - AR-2
     - The review table and the design notes described an older revision (LR-4 still pending at 1.53 dB, the iref loop open at 14 to 30 degrees), and the XMt comment gave a peak of 7 I_Q where the removal excess makes it about 8 I_Q.
     - minor
     - Statuses rewritten from the runs of this revision; the comment corrected (Mt keeps 0.248 V of Vsd and the fold loop 53 degrees at ss with bcs passives).
     - This table and doc/design_notes.md.
   * - AR-3
     - loop_rectifier cut each rectifier at 0.3666 and 0.6334 V, chosen for an input of minus I_U/4. With the removal excess the net input there is zero, so both points measured the dead zone (115 degrees) and no point ran the resized Mp while it conducts.
     - minor
     - Points at V_k - 267 mV and V_k (net minus and plus I_U/4).
     - Bench loop_rectifier at every corner: 51.0, 50.7 and 53.8 degrees (extracted). A trial with the corrected points gave 73.7, 83.3 and 68.6 degrees on the schematic.
   * - AR-4
     - The crossing runs found the iref loop at 39.9 degrees at ff, 1.32 V, -20 C, where the loop gain is highest and its shelf between the R-node zero and the OTA's poles stays above 0 dB up to 10 MHz.
     - major
     - The R-node zero rebuilt from 33 kOhm and 15 pF (the same 318 kHz), which lowers the loop gain above the zero by a factor of 2.4.
     - Row iref_loop_fast_cold (ff_hot process at 1.32 V and -20 C): 93.3 degrees; row iref_loop at every corner: 85.9, 80.4 and 84.0 degrees (extracted). The crossing table doc/crossings.md was run again after the fix.

Drawn core
----------

The core (six rectifiers and the bank) is drawn by layout/core.tcl. ``signoff run signoff/core.toml`` gives zero DRC markers in the kit's KLayout deck and an LVS match, Magic's own DRC reports no rule broken, and core_linearity is met at every corner with the core extracted. layout/rules.py measures LU.b (worst 6.68 um against 20 um) and the wide-metal spacing rules (no violation) on the same GDS, and the planted layout fault (the rectifiers' sink row without its tie strip, 41.2 um) fails LU.b.

Review of the drawn core
------------------------

The landed design was read again as a designer would: the drawn core's GDS and layout script, the extracted netlist, the model and logic benches, the documents, and the circuits with operating points and waveforms from single-thread ngspice runs on copies of the schematic decks. Each case below was shown on those runs or by measuring the GDS. "Extracted" marks a figure from the whole CI run of revision c39c16c, and "that run" means it, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R3-1
     - A falling step was never run. VCTRL 0.9 to 0.1 V settled to 1% in 1.58 us at tt on the schematic and 1.98 us with the core extracted, because the removal legs pulled D1 far below its working point and segment 1 recovered on tens of nA.
     - critical
     - Four causes were found and mended: the VNC stack runs at I_U, the removal units of segments 2 to 6 take their own gate line VNUR, R_U is split around 1 pF so that a fast VCTRL edge no longer makes the converter's amplifier slew and ring, and the output mirror's gate-line capacitor was cut from 10 to 3 pF. The falling step then met 500 ns at tt with the core extracted, but the redrawn core let 8 to 10% of supply ripple through with 3 pF, so the gate line is back at 10 pF with 8 pF on IOUT, and the falling steps stand open (Design notes, Falling steps three times the rising one, Supply ripple through the redrawn core).
     - Benches settle, settle_fall (0.9 to 0.1 V) and settle_mid (0.5 to 0.1 V) at every corner with the core extracted; rows settling (locked, rising step), settling_fall and settling_mid (500 ns). In the whole CI run of revision c39c16c the rising step settles in 329, 370 and 297 ns at tt, ss_cold and ff_hot, and the falling steps in 1200, 1239 and 1021 ns (0.9 to 0.1 V) and 1132, 1163 and 991 ns (0.5 to 0.1 V), down from about 2 us. With 3 pF on the gate line and 4 pF on IOUT they took 486, 648 and 512 ns and 438, 410 and 378 ns on an earlier revision, but the supply ripple reached 10% at ss_cold, so the capacitors are 10 and 8 pF and both falling-step rows stand in signoff/pending with their attempts.
   * - R3-2
     - The bank's matched groups were not balanced: the fold sinks and removal legs of a rectifier lay 37 to 57 um apart, and each segment diode sat beside its outputs.
     - major
     - The bank is drawn as three two-dimensional common-centroid arrays (NMOS units with their cascode fingers, PMOS units, the weight mirror) with dummies at every edge. The layout script reads every device from the netlist and prints each group's centroid offset.
     - Bench drawn (signoff/core.toml), row centroid_offset (1 um) at every corner. Every matched device lies within 0.19 um of its array's centre except the weight diodes Md_k, single devices of which only one can sit on the centre (6.75 um, Md6, in that run), and segment 1's output legs Mo1 (2.26 um), whose odd unit cannot take the centre that Md1 holds; the row stands in signoff/pending with the weight row.
   * - R3-3
     - The weights hold only at tt, where the diode widths were set from simulated slopes: 3.01% at ss_cold and 10.2% at ff_hot.
     - major
     - Not mended. Three unit-ratio weight mirrors were built and run (plain units, and self-cascode units with two kinds of upper device), and none met the row at every corner without breaking the idle leak or the settling. With ideal weight mirrors the error at ff_hot stays at 9.45%, because the idle removal rounds every knee there (Design notes, Weight mirror as unit ratios). Three quarters of each rectifier's idle I_Q now leave at the turn-down copy's drain, where the leg stays saturated, which cut the rounding but left W_6 low at ff_hot (Design notes, Removal split between the copy's drain and D).
     - Row weight_ratios (2%) now at every corner, against the design ratios of the architecture. 0.80%, 2.96% and 9.64% at tt, ss_cold and ff_hot in that run, in signoff/pending with the three unit-ratio attempts and four removal repairs.
   * - R3-4
     - The knees were not checked, and a breakpoint leg one unit short moved knee 3 by 15.9 mV with every row met.
     - major
     - The model bench prints knee_err_mv, the worst distance of a knee from its design voltage, and a row holds it. At ff_hot the removal legs left saturation where the weight diodes already conducted and rounded knees 2 to 4 up to 5.4 mV high; three quarters of each rectifier's idle I_Q now leave at the turn-down copy's drain, so the stack on D carries 10 of 16 units (Design notes, Removal split between the copy's drain and D).
     - Row knee_error (5 mV) at every corner, and the planted fault short_breakpoint_leg (one unit of breakpoint leg 3 removed in the netlist, which the layout reads). 4.22, 3.69 and 4.23 mV in that run, against 4.94, 3.93 and 5.39 mV with the whole removal on D (whole CI run of revision b476dfb). With the fault the row reads 13.0 to 15.2 mV, and signoff caught it.
   * - R3-5
     - The supplies were 0.2 um wires with 130 to 153 Ohm along the VSS trunk, and no row saw the drop.
     - major
     - TopMetal1 straps of 2 um over every tap strip, bars of vias down to the strips, and a TopMetal2 mesh that joins VDD and VSS across the core.
     - Bench drawn, row supply_drop (0.2 mV at VCTRL 0.9 V, with the corner's sheet set of the kit). 0.087, 0.144 and 0.047 mV with the typ, wcs and bcs sheet sets in that run. The drawn bench's own tests (tests/drawn_test.py) check a strap of known squares and the worst-source search.
   * - R3-6
     - Magic's extraction gives no n-well junction, so the follower wells on IN and the copy wells on C were missing from every extracted run.
     - major
     - The copy well nets are core ports C1 to C6, the layout script writes each well's area and perimeter into circuits/wells.spice, and the level above adds the kit's ddnwpsub junction for every well on a signal net, in the schematic and in the extracted runs alike.
     - signoff/core.toml compares the committed circuits/wells.spice with the one written from the drawing; settle, ramp, loop_fold and loop_rectifier at every corner include the junctions. In that run the committed file matched the drawing. Without the junctions a copy of the extracted ripple run of revision 9e4d5eb (3 pF on the gate line) gave 10.1% against 8.6% at tt, so they are not negligible.
   * - R3-7
     - No substrate tie lay within the top 73 um of the core.
     - minor
     - Three tie rows through the rectifier array.
     - layout/rules.py LU.b and the kit's DRC on the redrawn core. LU.b worst 6.68 um against 20 um and zero DRC markers in that run; the tie-strip fault (all strips of the NMOS unit array removed) fails LU.b at 147.2 um.
   * - R3-8
     - The output mirror's diode-side cascodes were in triode at ff_hot, and the starved inverter's source at ss_cold.
     - minor
     - The diode-side cascodes and the output switches take a line VCT that follows the diode node one NMOS follower Vgs down, so diode and output units sit at matched Vsd. The inverter runs at 3 uA with a 2 um XMin, because one more XMsp unit would only deepen its triode.
     - Bench op (signoff/copies.toml) prints margin_mirror_mv and margin_starve_mv at every corner. In that run (signoff/copies.toml, schematic) margin_mirror_mv is +16, +56 and -36 mV and margin_starve_mv +200, +15 and +401 mV at tt, ss_cold and ff_hot. At ff_hot the diode's Vsg at 0.5 uA a unit is below the two saturation voltages together, which no unit W/L within the ss_cold headroom closes, and the datasheet lists it.
   * - R3-9
     - The logic bench's model decoded RNG itself, so a decoder that drove the wrong legs with the right code passed.
     - minor
     - The model takes the decoder's four leg enables.
     - Logic bench on the RTL and the gate netlist (84 checks in each view, no failure, in that run); the swapped range code fault now fails 28 checks in each view.
   * - R3-10
     - Figures without their run in the design notes, the review table and the pending list, and stale diode comments.
     - minor
     - Each figure names its run and view; the diode comments quote the design ratios.
     - This table, the README, the datasheet, the design notes and signoff/pending, read at this revision.
   * - MM-1
     - Worst of 30 samples at other seeds 1.227 dB, against 1.2.
     - minor
     - Converter replicas and ota output units four times larger; first knee at 0.0667 V.
     - Rows matching_100, first_knee_spread: 0.628 dB, 0.0959 V (CI run of 0f679ba).
