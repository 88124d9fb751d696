Design review
=============

The plan was reviewed before design work, and a second set of cases was raised later from the plan and the specification. Each row below gives the failing case, its severity, the fix and the test or run that covers it. The status column says what ran in this revision and what waits for later work. Every figure is from a schematic simulation (no layout has been extracted yet), and "signoff run" means the whole ``signoff run signoff/cuneslope.toml`` that CI makes at tt, ss_cold and ff_hot.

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
     - Bench replicas (vtoi, iref and bias with the rectifier inputs held at 0.5 V), row replica_accuracy at every corner. Worst replica error 0.20% at tt, 0.17% at ss_cold, 0.45% at ff_hot, after the output cascodes moved to their own line VCX (LR-3). The VPU reference copy is within 0.01% of I_U at every corner and the VNU copy 0.87% high at tt, 3.6% high at ff_hot. The breakpoint legs were not measured one by one.
   * - DR-2
     - Breakpoint 1 on 0.1 V leaves the first sweep steps flat when a leg is short or the BP code moves knees up.
     - major
     - Breakpoint 1 at 0.0833 V, floor cut, BP moves knees down only.
     - Bench law prints v1_v and min_step_na at every corner, at BP = 00 and 11 (rows smallest_step, monotonic, monotonic_bp3). V_1 is 0.075 V at tt, 0.104 V at ss_cold and 0.061 V at ff_hot. The ss_cold knee lies above 0.1 V, yet the law stays monotonic (smallest step 39 nA). BP = 01 and 10 were run only through the codes bench, not the law bench.
   * - DR-3
     - A least-squares fit of the ideal law gives 0.241 dB, not 0.18 dB, and the ramp's rising half lags each knee.
     - major
     - The law fit is least squares and says so; the budget carries 0.24 dB; the ramp fits each half.
     - tests/measure.test gives 0.2415 dB, 30.00 dB and monotonic on the ideal law. Bench ramp prints both halves: 0.40 dB up and 0.22 dB down at tt. At ss_cold the rising half reaches 1.88 dB (missed, pending).
   * - DR-4
     - The pedestal of the folds was cancelled by one PMOS leg, so 1% left 0.15 dB at the floor.
     - major
     - I_Q removed at each bank diode by a leg matched to the fold's sink, with 5% extra.
     - Bench law, IOUT at 0.1 V: 2.03 uA at tt, 1.37 uA at ss_cold, 5.47 uA at ff_hot. The idle diodes leak into S, and the floor was trimmed for tt, so the span misses at ff_hot (22.0 dB, pending). The floor spreads from 1.73 to 2.64 uA over the 30 samples of the mismatch run.
   * - DR-5
     - The fold's Mt ran 49:1 over a 0.25 uA common-gate device, with 18 degrees of margin.
     - critical
     - Quarter-scale rectifier inputs and I_Q = I_U/4.
     - Bench loop_fold on rectifier 1 at VCTRL 0.1, 0.5 and 0.9 V, row fold_loop at every corner: worst 53.7 degrees at tt, 50.1 at ss_cold, 57.2 at ff_hot. The settle bench does not probe T.
   * - DR-6
     - Followers carry up to 12 uA and load G with 0.44 pF; the gate swing limit is per follower.
     - major
     - Quarter inputs, followers at most 3.1 uA, Mp's well on IN, L near 1 um.
     - Bench op (run outside CI at tt and ss_cold). At ss_cold IN_k is 0.473 to 0.511 V and G_k 0.106 to 0.822 V, inside 0.05 V and VDD - 0.1 V. XMsp keeps 0.107 to 0.134 V of Vsd (44 to 48 mV before the inverter was resized for LR-5), and XMsn runs in triode at 30 mV as the degeneration of XMin. The BP codes other than 00 were not run here.
   * - DR-7
     - vtoi must settle to 0.38%, and the summed settling reached 580 ns.
     - critical
     - vtoi at 8 MHz and 60 degrees, inverters at 3 uA or more, bank units in strong inversion.
     - Bench settle, row settling at every corner: 185 ns at tt, 166 ns at ss_cold, 192 ns at ff_hot. Each segment diode's settling to 1 mV is printed (segment 6: 174, 218 and 224 ns). Schematic only; the extracted core waits for the layout.
   * - DR-8
     - 10 to 15 fF from VDD onto IOUT gave 7 to 11% of ripple.
     - critical
     - cmim from IOUT to VSS (4 pF for now), output cascode wells on their sources.
     - Bench ripple, row supply_ripple at every corner: 1.28% at tt, 1.60% at ss_cold, 1.93% at ff_hot after the fixes of LR-5 (3.99%, 5.18% and 4.26% before). Run by hand on a copy without the IOUT capacitor, the same bench gave 26.4% at tt. The capacitor is not yet sized from an extracted C(IOUT, VDD).
   * - DR-9
     - 1 mV of outmirror Vsg moves IOUT 2.8%, and Mrc couples up to 4 mV onto the gate line.
     - major
     - At least 2 pF of cmim from the gate line to VDD (10 pF used, see LR-5).
     - Bench ripple logs the gate-line Vsg: 2.7 mV peak-to-peak at tt, 3.0 mV at ss_cold, 3.4 mV at ff_hot with 3 pF, and 0.50 mV at tt, 0.64 mV at ss_cold and 1.08 mV at ff_hot with 10 pF.
   * - DR-10
     - At ff_hot and idle Vsg(Mt) leaves no saturation margin, and the copy runs 5 to 16% high.
     - major
     - The copy's cascode biased from a replica of Mc, VBC tracking VDD.
     - Bench op at ff_hot (outside CI): Vsd of Mt 0.262 to 0.270 V, of the copy 0.256 to 0.271 V at 0.1 V, but Mc has only 63 to 85 mV at idle, and at 0.9 V the copy of segment 1 sits at 0.182 V against Mt's 0.267 V. Open for the corner work.
   * - DR-11
     - A one-unit weight slip moves linearity by 0.03 dB, so no locked row catches it.
     - major
     - Each planted fault flips a locked row or an own test that moves twofold; the weight fault is caught by a test of the model's extracted W_k.
     - Not built yet: the model and the planted faults come later (pending).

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
     - Rows linearity_bp3 and monotonic_bp3 at every corner. Before the fix the circuit gave 0.62 dB at tt; after it, 0.28 dB at tt, 0.95 dB at ss_cold and 1.15 dB at ff_hot, where the BP = 00 law misses too (pending).
   * - R2-2
     - Segment 6's bank diode gets 0.5 uA into about 1 pF and needs about 600 ns to rise from off.
     - major
     - Segments 5 and 6 use four turn-down copies and a four-times removal leg, with their weights divided by four.
     - Bench settle prints segment 6 settling to 1 mV: 191 ns at tt, 242 ns at ss_cold, 280 ns at ff_hot, within the 500 ns row. The fix was made before the case was simulated, so the 600 ns figure was not reproduced.
   * - R2-3
     - No transistor bench selects another range or breakpoint code, so a miswired leg or a reversed BP leg passes every row.
     - major
     - Bench codes on the whole circuit.
     - Rows range_x2_low and _high, range_half_low and _high, range_quarter_low and _high, breakpoint_shift_1 to 3 at every corner. Ratios are within 0.6% everywhere. The knee shifts are 4.6, 9.4 and 14.0 mV at tt, about 12% above the design's 4.2, 8.3 and 12.5 mV. The x2 range at 0.9 V (128 uA) holds its ratio at ss_cold.
   * - R2-4
     - The summer and vtoi margins change with the operating point, so one midscale run can hide a failure.
     - major
     - The loop benches run several control voltages and report the lowest margin.
     - Benches loop_vtoi and loop_summer at VCTRL 0.1, 0.4, 0.5 and 0.9 V at every corner. vtoi: lowest 68.2 degrees (ff_hot, 0.1 V) with the compensation of LR-5. Summer: lowest 89.4 degrees. The case held for vtoi, whose margin is lowest at 0.1 V, not at midscale.

Review of the first landing
---------------------------

The first transistor-level cut was reviewed against its corner misses, and the causes were measured on copies of the schematic. The rows below give each case, its fix and the run that covers it.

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
     - Bench replicas at VCTRL 0.1 V, rows idle_diode (segments 3 to 6, at most 50 mV) and idle_leak (segments 2 to 6, at most 300 nA) at every corner: 26.8, 23.6 and 34.3 mV, and 6.2 nA, 0.08 nA and 243 nA at tt, ss_cold and ff_hot. Bench law: 0.22, 0.29 and 0.29 dB, span 29.4, 30.2 and 26.7 dB, IOUT at 0.1 V 2.14, 1.81 and 3.12 uA. The ff_hot residue comes from the output legs' own leakage (about 0.1 uA with their gates at 0 V) and is open.
   * - LR-2
     - The copies of I_U ran at about 85 mV of overdrive and carried narrow-width threshold shifts, so the NMOS breakpoint legs came 6 to 35% low at ss_cold and knees 5 and 6 came 40 mV late.
     - major
     - Every copy built of repeated units of I_U/32 (NMOS 2 um / 4 um, PMOS 2 um / 1 um), the masters of the same units, and every copy cascoded with one finger a unit to its master's drain voltage (VNC line from a diode replica in the bank for the NMOS copies, VCP for the PMOS copies).
     - Bench replicas at VCTRL 0.9 V, row leg_accuracy (at most 3%) at every corner: worst 0.44% at tt, 0.51% at ss_cold and 2.3% at ff_hot, where the cascode fingers' drain-voltage dependence lifts the fold's sinks (open). The VPU master's higher gm/I cuts the iref loop margin to 14 to 30 degrees and stretches settling, which waits for the loop compensation (pending).
   * - LR-3
     - The vtoi OTA starves its output NMOS at the sourcing end. At ff_hot and 0.1 V, VX sits 17.7 mV below VREF (GN at 0.107 V). At ss_cold the tail has 0.163 V of Vsd and the output NMOS 0.091 V at 0.9 V.
     - major
     - Self-cascode mirrors into GN, longer NMOS output units, a cascode line VCX for the output pair and its replicas, a wider input pair.
     - Bench offset, row vx_offset (worst abs(VX - VREF) at 0.1, 0.5 and 0.9 V, at most 2 mV) at every corner: 1.65 mV at tt, 1.84 mV at ss_cold, 1.17 mV at ff_hot. Row replica_accuracy: 0.20%, 0.17% and 0.45%. Device margins were read from operating points outside CI. Every vtoi OTA device is saturated at tt and ss_cold. At ff_hot the upper half of the GN sink (0.1 V) and the output units (0.9 V) sit within 26 mV below their saturation knee, and the iref OTA's PMOS output cascode 64 mV below it (it had 91 mV before).
   * - LR-4
     - The rising ramp lags at every knee because the dead-zone crossing is charge-limited by Mp's gate-to-well capacitance on IN. At ss_cold knee 1 lies at 0.104 V and the ramp reads 1.88 dB.
     - major
     - Mp cut to 32 um x 0.25 um (a quarter of the gate area); the starved inverter given the headroom to stay starved at 1.08 V.
     - Bench ramp prints lag_mv_1 to lag_mv_6 and the ramp_linearity row at every corner. At ss_cold the lags are 18.7, 12.1, 8.2, 5.2, 4.2 and 3.6 mV (28.3, 21.0, 18.1, 6.9, 4.2 and 3.8 mV before) and the row reads 1.53 dB, still missed (pending) while knee 1 stays above 0.1 V. The row reads 0.47 dB at tt and 1.28 dB at ff_hot.
   * - LR-5
     - Supply ripple enters upstream of the output mirror: VX moves 23.7 mV, IN_k 27 to 30 mV, the VPU line's Vsg 19 mV and Mrc's current 15.5% at ss_cold, and the row reads 5.18%.
     - major
     - vtoi compensated into LOWG instead of through GP, iref's Miller capacitor to GN removed and 1 pF from VPU to VDD added, the starved inverter kept starved at 1.08 V; then the outmirror gate-line capacitor raised to 10 pF.
     - Bench ripple, row supply_ripple at every corner. Upstream fixes alone: 1.78% at tt, 2.44% at ss_cold, 2.94% at ff_hot. With the 10 pF gate line: 1.28% at tt, 1.60% at ss_cold, 1.93% at ff_hot, so the stretch row is met too. At ss_cold the VPU line's Vsg moves 3.5 mV and Mrc's current 11.0%. VX (19.9 mV) and IN4 (29.4 mV) still show edge spikes that decay within about 10 ns.
