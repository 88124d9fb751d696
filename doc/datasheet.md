# cuneslope datasheet

cuneslope is a dB-linear gain-control law generator for the receive VGA of a sub-GHz radio on IHP SG13G2, built from 1.2 V sg13_lv devices. You give it a control voltage VCTRL between 0.1 and 0.9 V, and it sources a bias current IOUT that rises 5 dB in each of six linear segments, from 2 uA to 63 uA. It shares the 1.2 V supply of the AGC logic and is built to ignore that supply's switching noise.

The law is made in current mode. A voltage-to-current converter turns VCTRL into a signed current, six class AB current-comparator rectifiers each pass the part of a quarter-scale copy of it that lies beyond their own breakpoint, and a mirror bank weights the six rectified currents and adds them to a floor. A regulated cascode holds the summing node, and a cascoded PMOS mirror sources IOUT into the VGA's bias diode. Every current of the law is a ratio of one rppd resistor unit, so the shape of the law does not depend on the resistor's spread. The technique is the sum of shifted rectifiers of "A Piecewise-Linear Function Approximation Using Current Mode Circuits" (section II), and each rectifier is the class AB current-comparator rectifier of "Nonlinear Circuit Synthesis Using Integrated Circuits" (sections Comparison and Rectification).

## Block diagram

```
                 BP[1:0] -> breakpoint shift legs
                                 |
VCTRL --R_U--> VX (held at VREF by an ota) --Iin/4 x6--> rectifier 1..6 --> fold 1..6
                                                                              |
VREF --> iref (ota, 3 R_U) --> unit current I_U --> breakpoint legs, floor, idle removal
                                                                              |
IBIAS --> bias (ota tails, cascode lines)                 bank: weights W_k, floor --> S
                                                                              |
RNG[1:0] --> cfg (decoder) --> output leg enables      summer (regulated cascode at S)
                                       |                                      |
                                       +-----------> outmirror (cascoded PMOS) --> IOUT
```

The rectifiers and the bank form the core, which is drawn in layout. The other blocks are schematics with estimated wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with the AGC logic |
| VCTRL | input | control voltage, 0.1 to 0.9 V. It takes up to 7.5 uA from its driver at 0.9 V and returns up to 4.5 uA at 0.1 V |
| VREF | input | 0.4 V reference |
| IBIAS | input | 10 uA into an NMOS diode |
| IOUT | output | law current, sourced into the VGA bias diode |
| RNG[1:0] | static input | output range: 00 x1, 01 x2, 10 x1/2, 11 x1/4 |
| BP[1:0] | static input | moves every breakpoint down by BP x 4.17 mV |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| control range | VCTRL 0.1 to 0.9 V |
| reference | VREF 0.4 V, driven through 1 kOhm in every testbench |
| bias | IBIAS 10 uA, from a source with 10 MOhm and 1 pF across it in every testbench |
| load | a diode-connected sg13_lv_nmos, W = 20 um in four fingers, L = 1 um |
| static pins | 0 V or VDD, driven through 1 kOhm in every testbench |
| supply current at midscale, IOUT excluded | 105.1 uA at tt (extracted core, the run named under Performance) |

The corners of the figures below are tt (1.2 V, 27 C), ss_cold (ss devices, 1.08 V, -20 C, resistors and capacitors wcs) and ff_hot (ff devices, 1.32 V, 85 C, resistors and capacitors bcs).

## Transfer law

With R_U the rppd unit of 66.7 kOhm, the unit current is I_U = VREF / (3 R_U) = 2 uA, and the ideal law is

IOUT = 0.903 I_U + sum_k W_k u+(VCTRL - V_k) / (4 R_U)

where u+ passes only positive values. The weights are W_k = 4 w_k with r = 10^(1/4), w_1 = r - 1 and w_k = (r - 1)^2 r^(k-2). The first knee lies below the range, and the floor is cut so that IOUT is exactly 2 uA at 0.1 V. Midscale (0.5 V) sits on knee 4. The derivation is in the cuneslope architecture, section The law in numbers.

| k | V_k (V) | W_k | ideal IOUT at V_k (uA) |
|---|---|---|---|
| 1 | 0.0833 | 3.113 | 1.81 |
| 2 | 0.233 | 2.421 | 3.56 |
| 3 | 0.367 | 4.306 | 6.32 |
| 4 | 0.500 | 7.657 | 11.25 |
| 5 | 0.633 | 13.62 | 20.0 |
| 6 | 0.767 | 24.22 | 35.6 |
| end | 0.900 | | 63.2 |

![IOUT against VCTRL](law.png)

The curves and figures of this section come from the law bench of the whole signoff run named under Performance, with the core extracted. The law at the three corners follows the ideal law closely. ff_hot runs high at the bottom of the range (2.73 uA at 0.1 V), which narrows its span to 27.8 dB. ss_cold runs 7 to 11% below tt over the range (1.84 uA at 0.1 V, 58.9 uA at 0.9 V), with a span of 30.1 dB.

![dB error against VCTRL](law_error.png)

The dB error is the deviation of 20 log10(IOUT) from its least-squares line between 0.1 and 0.9 V, which is the measure of the linearity row. The ideal law itself deviates by 0.24 dB, because its chords lie above the exponential. The transistor law stays within 0.25 dB of its line at every corner.

## Performance

Every figure below comes from one whole signoff run of commit 9cc6520 on a fresh clone (`make signoff`, which runs signoff/cuneslope.toml, signoff/core.toml and signoff/copies.toml side by side). Each figure is marked with its source:

- extracted core: the whole generator with the drawn core's extracted netlist (capacitance only) and the other blocks as schematics with estimated wire loads (signoff/cuneslope.toml and signoff/core.toml). signoff's own value table marks the rows of signoff/cuneslope.toml as schematic, because the blocks around the core are not drawn, while each bench's netlist holds the core as extracted by Magic.
- schematic: the core as a schematic, because the bench reads device currents inside it (signoff/copies.toml).
- layout: a check of the drawn core's GDS (signoff/core.toml).
- model: no figure in this run comes from the model.

The margin is the distance of the worst corner from the limit, in the row's unit. Rows down to core LVS are the specification's, and the rows from linearity at BP = 11 on are the project's own. Stretch goals gate nothing.

| row | limit | tt | ss_cold | ff_hot | worst margin | source |
|---|---|---|---|---|---|---|
| linearity (dB) | at most 0.8 | 0.198 | 0.251 | 0.251 | 0.549 | extracted core |
| linearity stretch goal (dB) | at most 0.5 | 0.198 | 0.251 | 0.251 | 0.249 | extracted core |
| monotonic | 1 | 1 | 1 | 1 | met | extracted core |
| span (dB) | 26 to 34 | 29.68 | 30.11 | 27.77 | 1.77 | extracted core |
| midscale IOUT (uA) | 10.2 to 12.4, tt | 11.47 | | | 0.93 | extracted core |
| ramp linearity (dB) | at most 0.8 | 0.316 | 0.425 | 0.377 | 0.375 | extracted core |
| supply ripple (%) | at most 5 | 3.79 | 4.65 | 3.68 | 0.35 | extracted core |
| supply ripple stretch goal (%) | at most 2 | 3.79 | 4.65 | 3.68 | missed by 2.65 | extracted core |
| settling (ns) | at most 500 | 313 | 399 | 279 | 101 | extracted core |
| matching, worst of 30 samples (dB) | at most 1.2, tt | 0.745 | | | 0.455 | extracted core |
| power, IOUT excluded (uA) | at most 300, tt | 105.1 | | | 194.9 | extracted core |
| start-up (us) | at most 10 | 3.08 | 4.22 | 2.21 | 5.78 | extracted core |
| vtoi loop phase margin (deg) | at least 45 | 76.7 | 81.7 | 68.2 | 23.2 | extracted core |
| iref loop phase margin (deg) | at least 45 | 85.9 | 80.3 | 84.0 | 35.3 | extracted core |
| summer loop phase margin (deg) | at least 45 | 87.1 | 87.5 | 87.7 | 42.1 | extracted core |
| fold loop phase margin (deg) | at least 45 | 51.8 | 49.7 | 54.5 | 4.7 | extracted core |
| rectifier loop phase margin (deg) | at least 45 | 51.7 | 51.5 | 54.0 | 6.5 | extracted core |
| model agreement (dB) | at most 0.3, tt | not in this run | | | | |
| logic bench failures | 0 | not in this run | | | | |
| logic outputs unknown after reset | 0 | not in this run | | | | |
| flow violations | 0 | not in this run | | | | |
| flow slack, slow corner (ns) | at least 0 | not in this run | | | | |
| flow slack, fast corner (ns) | at least 0 | not in this run | | | | |
| core linearity (dB) | at most 0.8 | 0.198 | 0.251 | 0.251 | 0.549 | extracted core |
| core DRC markers (kit's KLayout deck) | 0 | 0 | | | met | layout |
| core LVS | match | 579 devices and 23 ports match | | | met | layout |
| linearity at BP = 11 (dB) | at most 0.8 | 0.274 | 0.325 | 0.244 | 0.475 | extracted core |
| monotonic at BP = 11 | 1 | 1 | 1 | 1 | met | extracted core |
| smallest step (nA) | at least 10 | 55.6 | 52.4 | 52.8 | 42.4 | extracted core |
| VX offset (mV) | at most 2 | 1.65 | 1.83 | 1.17 | 0.17 | extracted core |
| iref loop at ff, 1.32 V, -20 C (deg) | at least 45 | | | 93.3 | 48.3 | extracted core |
| range x2 at 0.1 V | 1.96 to 2.04 | 2.0000 | 2.0000 | 1.9963 | 0.036 | extracted core |
| range x2 at 0.9 V | 1.96 to 2.04 | 1.9995 | 1.9993 | 1.9995 | 0.039 | extracted core |
| range x1/2 at 0.1 V | 0.49 to 0.51 | 0.5000 | 0.5000 | 0.5019 | 0.0081 | extracted core |
| range x1/2 at 0.9 V | 0.49 to 0.51 | 0.5001 | 0.5001 | 0.5001 | 0.0099 | extracted core |
| range x1/4 at 0.1 V | 0.245 to 0.255 | 0.2501 | 0.2500 | 0.2528 | 0.0022 | extracted core |
| range x1/4 at 0.9 V | 0.245 to 0.255 | 0.2501 | 0.2501 | 0.2502 | 0.0048 | extracted core |
| knee shift at BP = 01 (mV) | 3.1 to 5.2 | 4.22 | 4.21 | 4.23 | 0.97 | extracted core |
| knee shift at BP = 10 (mV) | 6.3 to 10.4 | 8.44 | 8.42 | 8.46 | 1.94 | extracted core |
| knee shift at BP = 11 (mV) | 9.4 to 15.6 | 12.66 | 12.63 | 12.68 | 2.92 | extracted core |
| replica accuracy (%) | at most 0.5 | 0.20 | 0.17 | 0.45 | 0.05 | schematic |
| every copy of I_U against its units (%) | at most 3 | 0.44 | 0.51 | 2.34 | 0.66 | schematic |
| idle diode voltage (mV) | at most 50 | 26.7 | 23.6 | 34.1 | 15.9 | schematic |
| idle segments' leak into S (nA) | at most 300 | 6.2 | 0.08 | 236 | 64 | schematic |

In that run, signoff/core.toml and signoff/copies.toml ended SIGNOFF PASS. signoff/cuneslope.toml left the model, logic and flow rows open (they are not built yet) and ended SIGNOFF FAIL on its rebuilt check alone, because `make signoff` does not build the decoder's gate netlist that the check compares with the committed one. Every other row of it was met, except the supply ripple stretch goal, which gates nothing.

Each block's shortest bench was also run once, outside CI, at the crossings of the supply, temperature and passive ranges, on the schematic. The results are in "Crossings". Apart from the midscale current, which is specified at tt only, the one row missed there is listed under Limitations.

## Dynamic behaviour

![VCTRL ramp](ramp.png)

The ramp bench traces the law in transient with VCTRL rising from 0.09 to 0.915 V in 20 us and falling back. Each half is fitted to its own line. The rising half trails the falling half just above each knee, by 6.5 to 24.5 mV over the three corners and most at knee 1, because each rectifier's gate must cross its dead zone before its follower conducts. The worst half stays within 0.43 dB of its line.

![Supply ripple](supply_ripple.png)

A 50 mVpp, 10 MHz square with 200 ps edges on VDD moves midscale IOUT by 3.7 to 4.7% peak to peak with the core extracted. This meets the 5% row but not the 2% stretch goal (see Limitations).

![Settling](settling.png)

After a VCTRL step from 0.1 to 0.9 V, IOUT enters and stays within 1% of its final value after 279 to 399 ns. The marker on each curve is the point where it enters the band for good.

## Modes

RNG[1:0] selects the output range. The decoder (cfg) enables four, eight, two or one of the eight output legs of the output mirror, whose diode is four legs wide, so IOUT is scaled by that ratio at every control voltage.

| RNG | output legs on | IOUT |
|---|---|---|
| 00 | 4 | the law (x1) |
| 01 | 8 | x2, up to 128 uA |
| 10 | 2 | x1/2 |
| 11 | 1 | x1/4 |

Every row of the specification is judged at RNG = 00. The range ratios hold within 0.05% at tt and ss_cold and within 1.13% at ff_hot, where the idle leak at 0.1 V is largest.

BP[1:0] moves every breakpoint down together by injecting BP x I_U/32 into VX, so each step shifts the law 4.17 mV toward lower VCTRL (12.5 mV at BP = 11). Shifts go down only, so the first knee never enters the range. BP = 11 keeps the law within 0.33 dB of its line at every corner. BP = 01 and 10 were run only through the codes bench (knee shift at the midscale crossing), not through a full law sweep.

RNG and BP are static pins. No bench changes them while the law is running, so set them before you rely on IOUT.

## Integration

**Load.** IOUT is meant to feed a diode-connected NMOS in the VGA, which mirrors it into the amplifier's bias. Every figure was taken with the load given under Operating conditions, and IOUT is reported as the current of an identical copy whose drain follows the load, which is the current that your mirror sees. A load with a higher Vgs at the top of the range takes compliance away from the output mirror.

**IOUT compliance.** The output mirror is designed to hold its current with IOUT up to VDD - 0.3 V. The cuneslope architecture (section Budgets) puts the bench load at about 0.6 V at 64 uA and 0.70 V at 128 uA (the x2 range at 0.9 V), against the 0.78 V that the mirror allows at 1.08 V. The x2 range at VCTRL 0.9 V keeps its ratio within 0.04% at every corner in the codes bench. No bench sweeps the IOUT voltage, so the compliance limit is a design target and not a measured figure.

**Decoupling.** Every capacitor that the figures rely on is inside the IP, so you need no external part. The ones that matter to you are these:

| node | capacitor | purpose |
|---|---|---|
| IOUT | 4 pF cmim to VSS | holds IOUT against the supply step coupled through the output cascodes |
| output mirror gate line | 10 pF cmim to VDD | with the diode's 3 kOhm at midscale, a 5 MHz pole under the 10 MHz ripple |
| VPU line | 1 pF cmim to VDD | holds the unit-current gate voltage through supply edges |
| VNC line | 2 pF cmim to VSS | takes the charge that the removal cascodes dump when a segment turns on |
| bias lines | 1.35 to 2.4 pF cmim, PMOS lines to VDD and NMOS lines to VSS | quiet cascode and tail bias |

You should drive VREF and IBIAS from sources at least as quiet as the testbench's (VREF through 1 kOhm, IBIAS from a 10 uA source with 10 MOhm and 1 pF across it). The supply ripple figures assume the 50 mVpp square on VDD alone, with VREF, IBIAS and VCTRL held.

**IOUT capacitor.** The 4 pF on IOUT was set by estimate, not sized from extraction. The cuneslope architecture (section Budgets) gives 10 to 15 fF of C(IOUT, VDD) from the output cascodes' drains and the decoupled gate line, which would give 7 to 11% of ripple without the capacitor, and a run without it gave 26.4% at tt on the first transistor-level cut (Design review, DR-8). The output mirror is not drawn yet, so C(IOUT, VDD) has not been extracted and the capacitor has not been checked against it. The ripple and settling rows are met with the 4 pF in place.

**Control voltage.** The converter's resistor takes its current straight from VCTRL, so your driver must source up to 7.5 uA at 0.9 V and sink up to 4.5 uA at 0.1 V. Every figure was taken with VCTRL driven through 1 kOhm with 10 ns edges.

## Layout

![Core layout](core_layout.png)

The core (six rectifiers and the bank) is drawn by layout/core.tcl from the kit's device generators. It measures 170.3 um by 364.3 um as drawn by `make layout` of this revision, and signoff reports 62,083 um2. The bank's unit devices stand in common centroid with dummies, and the rectifier array is mirrored about its centre. The figures of the core linearity row come from its extracted netlist in the whole generator. The other blocks are not drawn yet.

## Limitations

The following stand open in this revision.

- The stretch goal of the supply ripple row (2%) is missed with the core extracted (3.79% at tt, 4.65% at ss_cold, 3.68% at ff_hot). The schematic gives 1.9% at ss_cold, and where the drawn core's capacitance lets the extra ripple in has not been measured.
- At ff, 1.08 V and 85 C (a crossing, schematic), the converter's replica accuracy is 0.52% against the project's 0.5% row. The vtoi output units and their cascode sit within 26 mV of their saturation knee at ff_hot, and this crossing has not been analysed further.
- The IOUT capacitor is 4 pF by estimate (see Integration).
- The weight mirror's diode and output widths are set from simulated segment slopes at tt, not built as unit ratios. Segment 1's weight runs about 11% high at 0.1 V at tt, where its diode sits 65 mV below S. The law rows are met.
- At VCTRL 0.9 V the turn-down copy of segment 1 sits at 0.16 V of Vsd at ff_hot and 0.17 V at ss_cold against Mt's 0.25 V (schematic), so its cascode does not yet hold it at Mt's own Vsd. The law rows are met.
- At ff_hot the copies of I_U run up to 2.34% off their unit counts, because the cascode fingers move their sources with the drain voltage (Design notes, section Rectifiers, fold and bank, entry Cascode drift at ff_hot).
- At ff_hot and VCTRL 0.1 V the idle segments leak 236 nA into S (schematic), and IOUT is 2.73 uA against the ideal 2 uA (extracted core). The leak comes from the output legs' own subthreshold current, with their gates near 0 V.
- On an intermediate layout, the extracted law at ss_cold once lost its operating point and jumped at 0.370 V. The committed layout converges directly, the cause was not found, and the monotonic and smallest-step rows guard against it.
- The SystemVerilog model of the law, its self-checking bench, the reset run and the decoder's flow are not built, so the model, logic and flow rows were not in this run. Of the planted faults, the missing tie strip (layout) and the fold cascode gate on the wrong bias line (circuit) are in place. The weight slip, which the model must catch, and the logic fault come with the model.

## Changes from the original architecture

The specification describes the rectifier's NMOS follower landing on a folded node held near VDD by a PMOS common-gate stage, a breakpoint and slope mirror bank after the fold, and plain converter, reference, summer and output blocks. The design departs from that description as follows.

| change | reason | record |
|---|---|---|
| The fold is a flipped voltage follower. Mc (gate VBC) carries I_Q = I_U/4 into a sink, its drain T drives Mt, which feeds F, and a PMOS copy of Mt, cascoded from a replica of Mc, turns the rectified current down into the bank. Each bank diode first loses I_Q through a removal leg matched to the fold's sink. | A fold with a fixed bias delivers the complement of the rectified current, and cancelling a pedestal of about 62 uA at a 2 uA floor fails the linearity and matching rows. Removing I_Q per fold, before the weights, leaves only the rectified current in each diode. | cuneslope architecture, section Changes from the original architecture. Design review, DR-4 and DR-10. |
| The removal legs sink 2 I_Q and are cascoded like the fold's sink, and every breakpoint leg carries the same excess. | Uncascoded legs at the idle diode voltage sank only 0.83 to 0.90 I_Q, so the idle segments leaked 2.7 uA into S at ff_hot. With the excess, every idle diode sits below 35 mV and the knees stay at their design voltages. | Design review, LR-1. Design notes, Idle removal lost its excess. |
| Each rectifier receives a quarter of the input current, from six cascoded quarter-scale replicas in the converter, with I_Q = I_U/4 and the weights four times larger. | The followers stay below 3.1 uA, so the dead zone is crossed quickly, and the fold runs about 8:1 over I_Q at its peak instead of 49:1, where its loop had 18 degrees of margin. | Design review, DR-5 and DR-6. |
| The first knee sits at 0.0833 V, below the range, and the floor is cut to 0.903 I_U. | The law rises from the first step at 0.1 V. With the knee on 0.1 V, a short leg or a shifted knee left the first steps flat and failed the monotonic row. | Design review, DR-2. |
| The inverter is current-starved at 4 uA (XMsp on VBP and XMsn on VBN), with XMip 16 um by 0.5 um and XMin 1 um by 1 um. | The starving current sets the slew of G and the idle current. XMsp must stay saturated at 1.08 V, because in triode it lets the inverter's trip point, and so every rectifier input, follow VDD. | Design notes, Inverter not starved at ss_cold. |
| IOUT carries 4 pF to VSS, the output mirror's gate line 10 pF to VDD, and the output cascodes' wells sit on their sources. | Supply ripple. 10 to 15 fF from VDD onto IOUT gave 7 to 11% of ripple, and 1 mV on the gate line moves IOUT by 2.8%. The gate-line capacitor was raised from 3 to 10 pF once the upstream ripple paths were mended. | Design review, DR-8, DR-9 and LR-5. Design notes, Supply ripple over 2%. |
| The breakpoint legs are I_U/32 and I_U/16 (4.17 mV a step, 12.5 mV in all) instead of I_U/8 and I_U/4 (16.7 mV a step, 50 mV). | At BP = 11 the larger step stretched the last chord so far that the ideal law alone deviated 0.66 dB from its line. | Design review, R2-1. Design notes, Breakpoint code step. |
| Every amplifier loop closes through a pair of ports one level up (VX/FB, R/RFB and B/BG in lawgen, T1/TG1, T6/TG6, G4/GF4 and G6/GF6 in the core), joined in the top cell. | A two-way loop injection needs a series source at a cut, which a testbench cannot insert inside a subcircuit. Rectifier 6 got its own cuts because it carries four turn-down copies. | Design notes, section Benches, Inner loops could not be opened. Design review, LR-6. |
| Every copy of I_U is built from repeated unit devices (NMOS 2 um by 4 um, PMOS 2 um by 1 um, I_U/32 each) in weak inversion, with masters of the same units, and each copy is cascoded to its master's drain voltage (VNC line for NMOS copies, VCP for PMOS copies). The VNU master is a plain diode, a second VNU diode speeds its recovery, and 2 pF hold VNC. | The hand-set leg widths held their ratios at tt only. At ss_cold the breakpoint legs came 6 to 35% low, knees 5 and 6 came 40 mV late, and a cascoded VNU master went into triode at ff_hot. | Design review, LR-2. Design notes, Copies of I_U off at the corners, VNU master cascode in triode at ff_hot, Settling tail from the VNU line. |
| The converter's ota uses self-cascode mirrors, longer output units, its own output cascode line VCX and a wider input pair. | VX sat up to 17.7 mV off VREF at ff_hot, which moves every knee. | Design review, LR-3. Design notes, VX off VREF at the ends of the range. |
| The converter loop is compensated into the lower node of its GN sink, the reference loop lost its Miller capacitor to GN and gained 1 pF from VPU to VDD, and the PMOS follower Mp is 32 um by 0.25 um. | The old compensation carried VDD into VX and VPU, and Mp's gate-to-well charge made the rising ramp lag each knee. | Design review, LR-4 and LR-5. Design notes, Supply ripple through the compensation, Rising ramp late at every knee. |
| The reference loop has a 4 pF, 2 kOhm Miller network to GP and an R-node zero of 33 kOhm and 15 pF. | With the unit-built master, the loop crossed between two poles with negative margin, and the crossings found 39.9 degrees at ff, 1.32 V, -20 C. | Design review, AR-4. Design notes, iref loop with the unit master, iref loop short at ff and cold. |
| Segments 5 and 6 use four turn-down copies and a four-times removal leg, with their weights divided by four. | Segment 6's diode gets only 0.5 uA into about 1 pF, which the review put at about 600 ns to rise from off, against the 500 ns settling row. | Design review, R2-2. Design notes, Settling 285 ns, segment 6 slow. |

## References

- J. Ramírez-Angulo, E. Sánchez-Sinencio and A. Rodríguez-Vázquez, "A Piecewise-Linear Function Approximation Using Current Mode Circuits", section II.
- M. Delgado-Restituto, F. Vidal and A. Rodríguez-Vázquez, "Nonlinear Circuit Synthesis Using Integrated Circuits", sections Comparison and Rectification.

The curves in this datasheet were drawn by `make plots RUN=DIR` (scripts/plot_datasheet.py) from the run folders of the whole signoff run named under Performance. The core layout picture comes from `make layout-plot`.
