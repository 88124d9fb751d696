# cuneslope datasheet

cuneslope is a dB-linear gain-control law generator for the receive VGA of a sub-GHz radio on IHP SG13G2, built from 1.2 V sg13_lv devices. You give it a control voltage VCTRL between 0.1 and 0.9 V, and it sources a bias current IOUT that rises 5 dB in each of six linear segments, from 2 uA to 63 uA. It shares the 1.2 V supply of the AGC logic, and at midscale it is built to ignore that supply's switching noise, as the supply ripple row asks.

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
| VCTRL | input | control voltage, 0.1 to 0.9 V. It takes (VCTRL - VREF) / R_U from its driver: 7.5 uA at 0.9 V and -4.5 uA at 0.1 V at tt, and 8.2 and -4.9 uA at the lowest R_U of the model bench (61.05 kOhm, ff_hot) |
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
| supply current at midscale, IOUT excluded | 119.0 uA at tt (extracted core, the run named under Performance) |

The corners of the figures below are tt (1.2 V, 27 C), ss_cold (ss devices, 1.08 V, -20 C, resistors and capacitors wcs) and ff_hot (ff devices, 1.32 V, 85 C, resistors and capacitors bcs).

## Transfer law

With R_U the rppd unit of 66.7 kOhm, the unit current is I_U = VREF / (3 R_U) = 2 uA, and the ideal law is

IOUT = 0.8055 I_U + sum_k W_k u+(VCTRL - V_k) / (4 R_U)

where u+ passes only positive values. The weights are W_k = 4 w_k with r = 10^(1/4), w_1 = r - 1 and w_k = (r - 1)^2 r^(k-2). The first knee lies below the range, and the floor is cut so that IOUT is exactly 2 uA at 0.1 V. Midscale (0.5 V) sits on knee 4. The derivation is in the cuneslope architecture, section The law in numbers, which puts the first knee at 0.0833 V and the floor at 0.903 I_U; here the first knee sits one breakpoint unit (16.7 mV) lower, with the law in the range unchanged (see Changes from the original architecture).

| k | V_k (V) | W_k | ideal IOUT at V_k (uA) |
|---|---|---|---|
| 1 | 0.0667 | 3.113 | 1.61 |
| 2 | 0.233 | 2.421 | 3.56 |
| 3 | 0.367 | 4.306 | 6.32 |
| 4 | 0.500 | 7.657 | 11.25 |
| 5 | 0.633 | 13.62 | 20.0 |
| 6 | 0.767 | 24.22 | 35.6 |
| end | 0.900 | | 63.2 |

![IOUT against VCTRL](law.png)

The curves and figures of this section come from the law bench of the run named under Performance, with the core extracted. The law at the three corners follows the ideal law closely. At tt, IOUT is 2.06 uA at 0.1 V, 11.56 uA at midscale and 64.0 uA at 0.9 V. ff_hot runs 7 to 21% above tt, most at the bottom of the range (2.51 uA at 0.1 V), which narrows its span to 28.7 dB. ss_cold runs 8 to 10% below tt over the range (1.86 uA at 0.1 V, 58.9 uA at 0.9 V), with a span of 30.0 dB.

![dB error against VCTRL](law_error.png)

The dB error is the deviation of 20 log10(IOUT) from its least-squares line between 0.1 and 0.9 V, which is the measure of the linearity row. The ideal law itself deviates by 0.24 dB, because its chords lie above the exponential. The transistor law stays within 0.30 dB of its line at every corner.

## Performance

Every figure below comes from the whole CI run of revision 0f679ba on a fresh clone (`.ci/run`, whose `make signoff` runs signoff/cuneslope.toml, signoff/core.toml and signoff/copies.toml side by side). Each figure is marked with its source:

- extracted core: the whole generator with the drawn core's extracted netlist (capacitance only) and the other blocks as schematics with estimated wire loads (signoff/cuneslope.toml and signoff/core.toml). The wells of the core's signal nets enter these runs as the kit's n-well junctions, with the areas and perimeters that the layout script measures on the drawing (circuits/wells.spice), because Magic's extraction of the kit gives none.
- schematic: the core as a schematic, because the bench reads device currents inside it (signoff/copies.toml).
- layout: a check of the drawn core's GDS (signoff/core.toml).
- model: the real-number model of the law, whose parameters the model bench takes from block simulations with the core extracted (see Model).
- logic: the range decoder's RTL and its gate netlist in Icarus (logic bench).
- flow: the range decoder placed and routed by the OpenROAD flow and timed at the kit's slow and fast Liberty corners with 5% derate (flow bench).

Rows down to core linearity are the specification's, and the rest are the project's own. Stretch goals gate nothing.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| linearity (dB) | at most 0.8 | 0.253 | 0.290 | 0.196 | extracted core |
| linearity stretch goal (dB) | at most 0.5 | 0.253 | 0.290 | 0.196 | extracted core |
| monotonic | 1 | 1 | 1 | 1 | extracted core |
| span (dB) | 26 to 34 | 29.84 | 30.04 | 28.75 | extracted core |
| midscale IOUT (uA) | 10.2 to 12.4, tt | 11.56 |  |  | extracted core |
| ramp linearity (dB) | at most 0.8 | 0.301 | 0.388 | 0.272 | extracted core |
| supply ripple (%) | at most 5 | 2.25 | 2.58 | 2.15 | extracted core |
| supply ripple stretch goal (%) | at most 2 | 2.25 | 2.58 | 2.15 | extracted core |
| settling, 0.1 to 0.9 V (ns) | at most 500 | 336 | 383 | 256 | extracted core |
| matching, worst of 30 samples (dB) | at most 1.2, tt | 0.613 |  |  | extracted core |
| power, IOUT excluded (uA) | at most 300, tt | 119.0 |  |  | extracted core |
| start-up (us) | at most 10 | 2.91 | 4.06 | 1.94 | extracted core |
| vtoi loop phase margin (deg) | at least 45 | 65.4 | 69.6 | 58.7 | extracted core |
| iref loop phase margin (deg) | at least 45 | 83.7 | 77.0 | 82.2 | extracted core |
| summer loop phase margin (deg) | at least 45 | 88.1 | 88.3 | 88.4 | extracted core |
| fold loop phase margin (deg) | at least 45 | 54.1 | 52.6 | 55.9 | extracted core |
| rectifier loop phase margin (deg) | at least 45 | 56.4 | 56.4 | 54.4 | extracted core |
| model agreement (dB) | at most 0.3, tt | 0.055 |  |  | model against extracted core |
| logic bench failures | 0 | 0 |  |  | logic |
| logic outputs unknown after reset | 0 | 0 |  |  | logic |
| flow violations | 0 | 0 |  |  | flow |
| flow slack, slow corner (ns) | at least 0 | 4.36 |  |  | flow |
| flow slack, fast corner (ns) | at least 0 | 4.14 |  |  | flow |
| core DRC markers (kit's KLayout deck) | 0 | 0 |  |  | layout |
| core LVS (Magic and netgen) | match | match |  |  | layout |
| core linearity (dB) | at most 0.8 | 0.253 | 0.290 | 0.196 | extracted core |
| linearity at BP = 11 (dB) | at most 0.8 | 0.350 | 0.383 | 0.305 | extracted core |
| monotonic at BP = 11 | 1 | 1 | 1 | 1 | extracted core |
| smallest step (nA) | at least 10 | 57.3 | 52.6 | 58.7 | extracted core |
| settling, 0.9 to 0.1 V (ns) | at most 500 | 1177 | 1203 | 1019 | extracted core |
| settling, 0.5 to 0.1 V (ns) | at most 500 | 1115 | 1136 | 993 | extracted core |
| matching, worst of 100 samples (dB) | at most 1.2, tt | 0.628 |  |  | extracted core |
| first knee, mean plus three sigma of 100 samples (V) | at most 0.1, tt | 0.0959 |  |  | extracted core |
| VX offset (mV) | at most 2 | 1.51 | 1.70 | 1.05 | extracted core |
| iref loop at ff, 1.32 V, -20 C (deg) | at least 45 |  |  | 90.2 | extracted core |
| range x2 at 0.1 V | 1.96 to 2.04 | 1.9999 | 2.0000 | 1.9959 | extracted core |
| range x2 at 0.9 V | 1.96 to 2.04 | 1.9996 | 1.9995 | 1.9991 | extracted core |
| range x1/2 at 0.1 V | 0.49 to 0.51 | 0.5000 | 0.5000 | 0.5021 | extracted core |
| range x1/2 at 0.9 V | 0.49 to 0.51 | 0.5001 | 0.5001 | 0.5002 | extracted core |
| range x1/4 at 0.1 V | 0.245 to 0.255 | 0.2501 | 0.2500 | 0.2531 | extracted core |
| range x1/4 at 0.9 V | 0.245 to 0.255 | 0.2501 | 0.2501 | 0.2502 | extracted core |
| knee shift at BP = 01 (mV) | 3.1 to 5.2 | 4.22 | 4.21 | 4.23 | extracted core |
| knee shift at BP = 10 (mV) | 6.3 to 10.4 | 8.44 | 8.42 | 8.46 | extracted core |
| knee shift at BP = 11 (mV) | 9.4 to 15.6 | 12.66 | 12.63 | 12.69 | extracted core |
| weights against their design ratios (%) | at most 2 | 0.81 | 3.05 | 9.94 | model bench, extracted core |
| knees against their design voltages (mV) | at most 5 | 4.45 | 3.83 | 4.15 | model bench, extracted core |
| centroid of a matched group off its array centre (um) | at most 1 | 6.75 | 6.75 | 6.75 | layout |
| supply drop at VCTRL 0.9 V (mV) | at most 0.2 | 0.089 | 0.149 | 0.049 | layout |
| replica accuracy (%) | at most 0.5 | 0.16 | 0.14 | 0.31 | schematic |
| every copy of I_U against its units (%) | at most 3 | 0.67 | 0.53 | 2.62 | schematic |
| idle diode voltage (mV) | at most 50 | 9.2 | 7.8 | 12.0 | schematic |
| idle segments' leak into S (nA) | at most 300 | 3.5 | 0.04 | 133.0 | schematic |
| turn-down copy against Mt (%) | at most 3 | 1.22 | 1.26 | 1.24 | schematic (op bench) |

In that run, signoff/cuneslope.toml and signoff/core.toml ended SIGNOFF OPEN and signoff/copies.toml SIGNOFF PASS, and `.ci/run` passed in 31 min 9 s on 8 cores. The rows that missed are listed under Limitations. The fold sink cascode on VNU (core linearity 0.95 to 2.10 dB), the missing tie strips (LU.b, 147.2 um), the short breakpoint leg (knee row 12.8 to 15.0 mV) and the swapped range code (56 logic bench failures) were caught. The missing weight leg moved its row (11.9 to 12.6%), but that row misses without it too, so signoff did not judge it.

Over the 100 mismatch samples of the matching row at tt, the first knee (law bench v1_v) has a mean of 63.0 mV and a sigma of 11.0 mV, so it lies below 0.1 V by more than three sigma (0.0959 V, row first_knee_spread), and midscale IOUT has a mean of 11.51 uA and a sigma of 0.57 uA (5.0%). The worst linearity of the 100 samples is 0.628 dB, and of the first 30 (the locked matching row) 0.613 dB. The mean of the 100 is 0.39 dB.

Each block's shortest bench was run once outside CI for revision 0f679ba, at five crossings of the supply, temperature and passive ranges, on the schematic. The results are in "Crossings". Every row was met there except two. The midscale current, which is specified at tt only, reached 12.98 uA at ff, 1.08 V, 85 C. The removal legs on the copy drains ran 3.14% above their unit count at ff, 1.32 V, 85 C with wcs passives, against the 3% of the leg accuracy row, because their drains sit about 0.25 V below VDD and the cascode fingers move their sources with the drain voltage (see Limitations).

## Dynamic behaviour

![VCTRL ramp](ramp.png)

The ramp bench traces the law in transient with VCTRL rising from 0.09 to 0.915 V in 20 us and falling back. Each half is fitted to its own line. The rising half trails the falling half just above each knee, by 7.4 to 30.5 mV over the three corners and most at knee 1, whose point (30 mV above the knee, 0.097 V) lies just after the start of the ramp, because each rectifier's gate must cross its dead zone before its follower conducts, and the output mirror's gate-line and IOUT capacitors delay the rising half at the bottom of the range. The worst half, the rising one at ss_cold, stays within 0.39 dB of its line.

![Supply ripple](supply_ripple.png)

A 50 mVpp, 10 MHz square with 200 ps edges on VDD moves midscale IOUT by 2.25% peak to peak at tt, 2.58% at ss_cold and 2.15% at ff_hot with the core extracted. This meets the 5% row but not the 2% stretch goal (see Limitations). The row is set at midscale. Toward VCTRL 0.9 V, where every segment conducts, the drawn core lets much more of the ripple reach IOUT. The drawn core puts a current spike into S at each edge (Mrc's current moves 16.7 to 24.2% peak to peak), and the 10 pF on the output mirror's gate line integrates it, so the gate line's Vsg moves 1.8 to 2.1 mV.

![Settling](settling.png)

After a VCTRL step from 0.1 to 0.9 V, IOUT enters and stays within 1% of its final value after 336 ns at tt, 383 ns at ss_cold and 256 ns at ff_hot. The marker on each curve is the point where it enters the band for good. Any step that ends near the bottom of the range settles slowly, rising or falling, because it ends near 2 uA, where the gate line's 10 pF and the 8 pF on IOUT make poles of about 170 and 140 ns: after a step from 0.9 to 0.1 V IOUT settles in 1177, 1203 and 1019 ns, and after a step from 0.5 to 0.1 V in 1115, 1136 and 993 ns, at tt, ss_cold and ff_hot. Size your AGC loop for these slow steps near the bottom of the range, not from the rising step alone.

## Modes

RNG[1:0] selects the output range. The decoder (cfg) enables four, eight, two or one of the eight output legs of the output mirror, whose diode is four legs wide, so IOUT is scaled by that ratio at every control voltage.

| RNG | output legs on | IOUT |
|---|---|---|
| 00 | 4 | the law (x1) |
| 01 | 8 | x2, up to 128 uA |
| 10 | 2 | x1/2 |
| 11 | 1 | x1/4 |

Every row of the specification is judged at RNG = 00. In the codes bench the range ratios hold within 0.05% of their design values at tt and ss_cold, and within 1.24% at ff_hot, where x1/4 gives 0.2531 at 0.1 V.

BP[1:0] moves every breakpoint down together by injecting BP x I_U/32 into VX, so each step shifts the law 4.17 mV toward lower VCTRL (12.5 mV at BP = 11). The codes bench measures 4.21 to 4.23 mV a step and 12.63 to 12.69 mV at BP = 11. Shifts go down only, so the first knee never enters the range. BP = 11 keeps the law within 0.39 dB of its line at every corner. BP = 01 and 10 were run through the codes bench (knee shift at the midscale crossing) and through the model sweep, not through a transistor law sweep.

RNG and BP are static pins. No bench changes them while the law is running, so set them before you rely on IOUT.

## Model

rtl/cuneslope_model.sv is a real-number model of the law in SystemVerilog for your system simulations in Icarus. It computes IOUT as FLOOR plus the sum of W_k u+(VCTRL - V_k + shift) / (4 R_U) over the six segments, where the shift is BP x I_U R_U / 32, and scales the sum by the output legs that the decoder's four enables switch on (one unit each for EN0 and EN1, two for EN2, four for EN3, over four). An unknown enable or BP bit gives no current. Its parameters are I_U, R_U, FLOOR, V_1 to V_6 and W_1 to W_6, which default to the design values of Transfer law.

The model bench (`signoff sim signoff/cuneslope.toml model --corner CORNER`) measures the parameters of the circuit at one corner. It simulates the reference alone for I_U, and the core and summer driven by the converter's replicas for the rest. It fits the floor 32 to 52 mV below the first knee and one line to each segment, from 40 mV above its knee to 25 mV below the next. Each knee V_k is where two lines meet, and each W_k is the rise in slope at V_k divided by the transconductance of the replicas, from which R_U follows. The model then runs in Icarus with these parameters, and its law is compared with the law bench of the whole circuit. The bench writes the parameters to model.params in its run folder, and you can set them on the model's instance for the corner you simulate.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_U (uA) | 1.994 | 1.824 | 2.195 |
| R_U (kOhm) | 66.85 | 72.94 | 61.05 |
| FLOOR (uA) | 1.621 | 1.475 | 1.989 |
| V_1 to V_6 (mV) | 62.2, 229.4, 362.7, 496.1, 629.6, 763.2 | 64.3, 230.1, 363.2, 496.5, 629.9, 762.8 | 62.5, 235.2, 369.8, 501.5, 632.6, 763.8 |
| worst knee against its design voltage (mV) | 4.45 (knee 1 low) | 3.83 (knee 6 low) | 4.15 (knee 1 low) |
| W_1 to W_6 | 3.117, 2.420, 4.303, 7.719, 13.62, 24.16 | 3.136, 2.495, 4.356, 7.691, 13.53, 24.55 | 3.162, 2.517, 4.362, 7.592, 13.37, 21.81 |
| worst weight against its design ratio (%) | 0.81 (W_4 high) | 3.05 (W_2 high) | 9.94 (W_6 low) |
| model against the circuit (dB) | 0.055 | 0.034 | 0.238 |

Every column comes from the run named under Performance, with the core extracted. The specification holds the model's agreement at tt only, and the project's own weight and knee rows run at every corner. At ff_hot the knees are rounded (see Limitations), so the model, whose knees are sharp, departs from the circuit by 0.238 dB there even with that corner's own parameters.

The model sweep (`make model-sweep`) runs the model with the tt parameters at every range and breakpoint code in 1 mV steps. Its record, "Model sweep", was made at revision 4c0194c and gives 0.254 dB at BP = 00 and 0.353 dB at BP = 11, with every one of the 16 codes monotonic and within 0.8 dB. These are model figures, not transistor figures.

The logic bench runs a self-checking testbench of the decoder and the model, with the model driven by the decoder's four leg enables (84 checks of the range ratios and the breakpoint shift in each view) and a power-up run that counts outputs still unknown once the static pins settle, each on the RTL and on the gate netlist. In the run named under Performance it found no failed check and no unknown output. The flow bench places and routes the decoder with the OpenROAD flow in a 95 um die and found no routing or DRC violation, with worst slacks of 4.36 ns at the slow corner and 4.14 ns at the fast corner against a 10 ns virtual clock.

## Integration

**Load.** IOUT is meant to feed a diode-connected NMOS in the VGA, which mirrors it into the amplifier's bias. Every figure was taken with the load given under Operating conditions, and IOUT is reported as the current of an identical copy whose drain follows the load, which is the current that your mirror sees. A load with a higher Vgs at the top of the range takes compliance away from the output mirror.

**IOUT compliance.** The output mirror was designed to hold its current with IOUT up to VDD - 0.3 V, and no bench sweeps the IOUT voltage. That target is not met in the x2 range near VCTRL 0.9 V, where IOUT carries about 128 uA and the mirror loses its current before IOUT reaches VDD - 0.3 V, so in that range keep the load's voltage well below VDD - 0.3 V. The bench load sits far below it, at about 0.6 V at 64 uA and 0.70 V at 128 uA (cuneslope architecture, section Budgets), and loses nothing: the x2 range at VCTRL 0.9 V keeps its ratio within 0.04% at every corner in the codes bench.

**Decoupling.** Every capacitor that the figures rely on is inside the IP, so you need no external part. The ones that matter to you are these:

| node | capacitor | purpose |
|---|---|---|
| IOUT | 8 pF cmim to VSS | holds IOUT against the supply step coupled through the output cascodes, the IOUT route and the gate line; at 2 uA it makes a 140 ns pole with the load |
| output mirror gate line | 10 pF cmim to VDD | integrates the charge that the core and the summer's cascode put on the gate line at each supply edge; at 2 uA it makes a 170 ns pole with the diode, which sets the end of a falling step |
| VPU line | 1 pF cmim to VDD | holds the unit-current gate voltage through supply edges |
| VNC line | 2 pF cmim to VSS | takes the charge that the removal cascodes dump when a segment turns on |
| bias lines | 1.35 to 2.4 pF cmim, PMOS lines to VDD and NMOS lines to VSS | quiet cascode and tail bias |

You should drive VREF and IBIAS from sources at least as quiet as the testbench's (VREF through 1 kOhm, IBIAS from a 10 uA source with 10 MOhm and 1 pF across it). The supply ripple figures assume the 50 mVpp square on VDD alone, with VREF, IBIAS and VCTRL held.

**IOUT capacitor and route coupling.** Every capacitance from IOUT to VDD turns the supply ripple into IOUT ripple, and the 8 pF on IOUT is sized against it. The output mirror is not drawn, so neither its own coupling nor that of your IOUT route can be extracted. The ripple bench takes the coupling as a parameter instead, c_route, a capacitor from IOUT to VDD that is zero in every figure of this datasheet. With 4 pF on IOUT, `signoff sim signoff/cuneslope.toml ripple --corner ss_cold --schematic --at c_route=0,30f` at revision 7aadfb6 gave 1.91% with no coupling and 2.49% with 30 fF, about 0.19% for each 10 fF. The 8 pF now on IOUT should about halve that slope, which was not run. With the core extracted, the run named under Performance gives 2.58% at ss_cold, 2.42% under the 5% row, so keep the coupling of the output mirror's wiring and your route to VDD well under 50 fF. A larger IOUT capacitor would slow the settling at the bottom of the range further, where the load's 1/gm is largest.

**Control voltage.** The converter's resistor takes its current straight from VCTRL, so your driver must source (VCTRL - VREF) / R_U: 7.5 uA at 0.9 V and -4.5 uA (a sink) at 0.1 V at tt. R_U follows the rppd spread, and at the lowest R_U of the model bench, 61.05 kOhm at ff_hot, the driver sources 8.2 uA at 0.9 V and sinks 4.9 uA at 0.1 V. Every figure was taken with VCTRL driven through 1 kOhm with 10 ns edges.

## Layout

![Core layout](core_layout.png)

The core (six rectifiers and the bank) is drawn by layout/core.tcl from the kit's device generators, with every size and count read from the netlist. As drawn by `make layout` in the run named under Performance, it measures 152.7 um by 416.5 um, and signoff/core.toml reports 63,627 um2, of which the device cells take 28.7%. The bank stands in three common-centroid arrays with dummies at every edge: the NMOS units with their cascode fingers, the PMOS units, and the weight mirror. Every matched device lies within 0.19 um of its array's centre except the weight diodes, single devices of which only one can sit on the centre (6.75 um at worst, see Limitations), and segment 1's three output legs (2.26 um), whose odd unit cannot take the centre that its diode holds. The cascodes whose drains are signal nets stand in compact rows between the weight mirror and the rectifiers, which keeps the diode nets at 42 to 130 fF and the rectifier inputs at 40 to 77 fF of wiring (the extracted netlist that `make coupling` writes at the same revision). A TopMetal1 strap over every tap strip and a TopMetal2 mesh carry VDD and VSS, and the drawn bench computes 0.089, 0.149 and 0.049 mV of drop at VCTRL 0.9 V with the kit's typ, wcs and bcs sheet sets. The rectifier array is mirrored about its centre and has three substrate tie rows through it. The extraction holds 6.57 pF of wiring capacitance and no resistance.

Magic's extraction of the kit gives no n-well junction, so the layout script measures every well on a signal net (the follower wells on IN1 to IN6, 98.9 um2 each, and the copy wells on C1 to C4, 66.2 um2, and on C5 and C6, 199 um2, which hold four copies) and writes the kit's ddnwpsub junction for each into circuits/wells.spice. The level above the core instantiates them, so every figure of this datasheet, on the schematic and with the core extracted, includes the junctions. signoff/core.toml checks that the committed file equals the one written from the drawing. The other blocks are not drawn yet.

## Limitations

The following stand open in this revision, each in signoff/pending with its figures and the attempts made.

- The falling steps miss 500 ns: IOUT takes 1177, 1203 and 1019 ns to settle after VCTRL falls from 0.9 to 0.1 V, and 1115, 1136 and 993 ns after a step from 0.5 to 0.1 V, at tt, ss_cold and ff_hot. Both end at 2 uA, where the 10 pF of the output mirror's gate line and the 8 pF on IOUT make their slowest poles, and the supply ripple row does not allow less with the core as drawn. With 3 pF and 4 pF the falling step took 486, 648 and 512 ns at an earlier revision (Design notes, Falling steps three times the rising one, Supply ripple through the redrawn core).
- The weights hold their design ratios at tt only (0.81%), because the weight mirror's diodes are single devices whose widths were set from simulated segment slopes at tt. The model bench gives 3.05% at ss_cold, where the diodes and their outputs sit at different drain voltages, and 9.94% at ff_hot (W_6 low), where the removal legs on D leave saturation before each weight diode conducts and so round the knees. Three unit-ratio weight mirrors and three removal repairs were tried and not kept, and a fourth, the removal split between the copy's drain and D, was kept: it brought the knee row within 5 mV at every corner, but the weights at ff_hot only from 11.22% to 9.64% at that revision, and the larger replicas of this revision leave 9.94% (Design notes, Weight mirror as unit ratios, Removal legs short of 2 I_Q at ff_hot, Removal split between the copy's drain and D). The planted fault aimed at the weight row cannot be judged, because the row already misses without it.
- The weight diodes are single devices, so only one of them sits on the centre of the weight mirror array, and the centroid row reads 6.75 um (Md6).
- The stretch goal of the supply ripple row (2%) is missed: 2.25%, 2.58% and 2.15% at tt, ss_cold and ff_hot with the core extracted.
- At ff_hot and VCTRL 0.1 V the idle segments leak 133 nA into S against the 300 nA row (schematic), and IOUT is 2.51 uA against the ideal 2 uA (extracted core). The leak comes from the output legs' own subthreshold current, with their gates near 0 V.
- At ff_hot the copies of I_U run up to 2.62% off their unit counts (schematic, the removal legs on C) against the 3% row, and 3.14% at ff, 1.32 V, 85 C with wcs passives (Crossings). The cascode fingers move their sources with the drain voltage (Design notes, Cascode drift at ff_hot).
- At ff_hot and VCTRL 0.1 V the output mirror's diode-side cascodes stay 36 mV inside triode (op bench, schematic), because the diode's Vsg at 0.5 uA a unit is smaller than the two saturation voltages together. The diode and output units still sit at matched Vsd.
- The absolute level of IOUT moves with the corner. Midscale IOUT is 11.56 uA at tt, 10.63 uA at ss_cold and 13.01 uA at ff_hot (extracted core), and the specification holds it only at tt.
- Only the core is drawn. The converter, reference, bias, summer, output mirror and decoder are simulated as schematics with estimated wire loads, so their coupling to IOUT and the IOUT compliance are not measured (see Integration).

## Changes from the original architecture

The specification describes the rectifier's NMOS follower landing on a folded node held near VDD by a PMOS common-gate stage, a breakpoint and slope mirror bank after the fold, and plain converter, reference, summer and output blocks. The design departs from that description as follows.

| change | reason | record |
|---|---|---|
| The fold is a flipped voltage follower. Mc (gate VBC) carries I_Q = I_U/4 into a sink, its drain T drives Mt, which feeds F, and a PMOS copy of Mt, cascoded on VBC, turns the rectified current down into the bank. Each bank diode first loses I_Q through a removal leg matched to the fold's sink. | A fold with a fixed bias delivers the complement of the rectified current, and cancelling a pedestal of about 62 uA at a 2 uA floor fails the linearity and matching rows. Removing I_Q per fold, before the weights, leaves only the rectified current in each diode. | cuneslope architecture, section Changes from the original architecture. Design review, DR-4 and DR-10. |
| The removal legs sink 2 I_Q and are cascoded like the fold's sink, and every breakpoint leg carries the same excess of I_Q. Of each leg, 3 I_Q/4 leaves at the turn-down copy's drain C and 5 I_Q/4 at the bank diode D. | Uncascoded legs at the idle diode voltage sank only 0.83 to 0.90 I_Q, so the idle segments leaked 2.7 uA into S at ff_hot. With the excess, every idle diode sits low and the knees stay at their design voltages. The stack on D leaves saturation below about 0.2 V at ff_hot, where a weight diode already conducts, and its shortfall rounds the knees; at C, about 0.9 V up, the leg stays saturated, so taking part of I_Q there cuts that rounding. | Design review, LR-1 and R3-4. Design notes, Idle removal lost its excess, Removal split between the copy's drain and D. |
| Each rectifier receives a quarter of the input current, from six cascoded quarter-scale replicas in the converter, with I_Q = I_U/4 and the weights four times larger. | The followers stay below 3.1 uA, so the dead zone is crossed quickly, and the fold runs about 8:1 over I_Q at its peak instead of 49:1, where its loop had 18 degrees of margin. | Design review, DR-5 and DR-6. |
| The first knee sits at 0.0667 V, below the range, and the floor is cut to 0.8055 I_U. | The law rises from the first step at 0.1 V. With the knee on 0.1 V, a short leg or a shifted knee left the first steps flat and failed the monotonic row. The architecture's 0.0833 V left 16.7 mV of room against a knee sigma of 12.7 mV under mismatch, so breakpoint leg 1 has one unit more. | Design review, DR-2 and MM-1. Design notes, Law spread by the converter's replicas. |
| The converter's ota has output units of 8 um by 2 um (PMOS) and 2 um by 4 um (NMOS), which its six replicas copy, and its first stage and class AB bias run at twice the reference ota's current, with 800 fF of compensation. | The replicas' mismatch against their masters set most of the law's spread under mismatch, because each replica's current error moves its knee and scales its segment's slope. Four times the unit area halves it, and the doubled first stage drives the larger gates at the old loop speed. | Design review, MM-1. Design notes, Law spread by the converter's replicas. |
| The inverter is current-starved at 3 uA (XMsp on VBP and XMsn on VBN), with XMip 16 um by 0.5 um and XMin 2 um by 1 um. | The starving current sets the slew of G and the idle current. XMsp must stay saturated at 1.08 V, also when G swings to either end, because in triode it lets the inverter's trip point, and so every rectifier input, follow VDD. | Design notes, Inverter not starved at ss_cold, Inverter source in triode at the ends of the range. |
| IOUT carries 8 pF to VSS, the output mirror's gate line 10 pF to VDD, and the output cascodes' wells sit on their sources. | Supply ripple. 10 to 15 fF from VDD onto IOUT gave 7 to 11% of ripple, and 1 mV on the gate line moves IOUT by 2.8%. With the redrawn core and 3 pF on the gate line the ripple reached 10% at ss_cold, so the gate line keeps 10 pF and IOUT has 8 pF, at the cost of the falling steps, which end at 2 uA where both poles are slowest. | Design review, DR-8, DR-9, LR-5 and R3-1. Design notes, Supply ripple over 2%, Falling steps three times the rising one, Supply ripple through the redrawn core. |
| The VNC stack runs at I_U, the removal units on D of segments 2 to 6 take their own gate line VNUR from its own I_U diode, and R_U is split in two halves with 1 pF at the middle. | A falling step turns segments off, whose removal cascodes kick VNC and whose removal units kick VNU; both lines moved every copy of I_U for hundreds of ns. A 10 ns VCTRL edge made the converter's amplifier slew, and VX rang by 0.12 V. | Design review, R3-1. Design notes, Falling steps three times the rising one. |
| The output mirror's diode-side cascodes and its output switches take a line VCT that follows the diode node one NMOS follower Vgs down, instead of VCP. | With VCP fixed against VDD, the diode-side cascodes sat in triode at ff_hot, and diode and output units saw different Vsd. | Design review, R3-8. Design notes, Output mirror cascodes in triode at ff_hot. |
| The copy well net C of each rectifier is a port of the core (C1 to C6), and the level above adds the kit's n-well junctions of the follower and copy wells. | Magic's extraction of the kit gives no well junction, so these wells were missing from every extracted run. | Design review, R3-6. |
| The breakpoint legs are I_U/32 and I_U/16 (4.17 mV a step, 12.5 mV in all) instead of I_U/8 and I_U/4 (16.7 mV a step, 50 mV). | At BP = 11 the larger step stretched the last chord so far that the ideal law alone deviated 0.66 dB from its line. | Design review, R2-1. Design notes, Breakpoint code step. |
| Every amplifier loop closes through a pair of ports one level up (VX/FB, R/RFB and B/BG in lawgen, T1/TG1, T6/TG6, G4/GF4 and G6/GF6 in the core), joined in the top cell. | A two-way loop injection needs a series source at a cut, which a testbench cannot insert inside a subcircuit. Rectifier 6 got its own cuts because it carries four turn-down copies. | Design notes, section Benches, Inner loops could not be opened. Design review, LR-6. |
| Every copy of I_U is built from repeated unit devices (NMOS 2 um by 4 um, PMOS 2 um by 1 um, I_U/32 each) in weak inversion, with masters of the same units, and each copy is cascoded to its master's drain voltage (VNC line for NMOS copies, VCP for PMOS copies). The VNU master is a plain diode, a second VNU diode speeds its recovery, and 2 pF hold VNC. | The hand-set leg widths held their ratios at tt only. At ss_cold the breakpoint legs came 6 to 35% low, knees 5 and 6 came 40 mV late, and a cascoded VNU master went into triode at ff_hot. | Design review, LR-2. Design notes, Copies of I_U off at the corners, VNU master cascode in triode at ff_hot, Settling tail from the VNU line. |
| The converter's ota uses self-cascode mirrors, longer output units, its own output cascode line VCX and a wider input pair. | VX sat up to 17.7 mV off VREF at ff_hot, which moves every knee. | Design review, LR-3. Design notes, VX off VREF at the ends of the range. |
| The VCX replica's resistor is 260 kOhm instead of 240 kOhm. | The crossings gave a replica accuracy of 0.519% against 0.5% at ff, 1.08 V, 85 C, where the replicas' NMOS output units sat within 26 mV of their saturation knee, and the resistor's drop sets their Vds. 280 kOhm moved the miss to ff, 1.32 V, 85 C with wcs resistors (0.516%). With 260 kOhm the replicas bench gives 0.365% and 0.327% at those two crossings and 0.32% at ff_hot (schematic). | Design notes, Replica error at ff, 1.08 V, 85 C. |
| The converter loop is compensated into the lower node of its GN sink, the reference loop lost its Miller capacitor to GN and gained 1 pF from VPU to VDD, and the PMOS follower Mp is 32 um by 0.25 um. | The old compensation carried VDD into VX and VPU, and Mp's gate-to-well charge made the rising ramp lag each knee. | Design review, LR-4 and LR-5. Design notes, Supply ripple through the compensation, Rising ramp late at every knee. |
| The reference loop has a 4 pF, 2 kOhm Miller network to GP and an R-node zero of 33 kOhm and 15 pF. | With the unit-built master, the loop crossed between two poles with negative margin, and the crossings found 39.9 degrees at ff, 1.32 V, -20 C. | Design review, AR-4. Design notes, iref loop with the unit master, iref loop short at ff and cold. |
| Segments 5 and 6 use four turn-down copies and a four-times removal leg, with their weights divided by four. | Segment 6's diode gets only 0.5 uA into about 1 pF, which the review put at about 600 ns to rise from off, against the 500 ns settling row. | Design review, R2-2. Design notes, Settling 285 ns, segment 6 slow. |
| The turn-down copy's cascode XMkc is four times Mc's W/L at half its length (16 um by 0.5 um a copy), in an n-well of its own on node C and in a row of its own in the drawn core, and the weight mirror's diodes were rescaled to the repaired copy. | A copy of Mc on VBC held C on F only at idle. The copy carries up to nine times I_Q, so at ff_hot and VCTRL 0.9 V the copy of segment 1 sat at 0.16 V of Vsd against Mt's 0.25 V and ran 10.4% below Mt. The wider cascode in the VDD well coupled VDD onto the bank diodes through its drain junction and raised the schematic's ripple at ss_cold from 1.88% to 2.20%. In its own well on C the copy ran within 0.90% of Mt at every corner (turn_down_copy row), and the schematic's ripple at ss_cold was 1.92%. Since three quarters of the idle I_Q leave at C, the cascode carries only I_Q/4 at idle and sits lower, which gives the copy more Vsd there, and the copy runs within 1.26% of Mt (run named under Performance). | Design notes, Turn-down copy low at the top of its segment, Weights high after the copy repair. |

## References

- J. Ramírez-Angulo, E. Sánchez-Sinencio and A. Rodríguez-Vázquez, "A Piecewise-Linear Function Approximation Using Current Mode Circuits", section II.
- M. Delgado-Restituto, F. Vidal and A. Rodríguez-Vázquez, "Nonlinear Circuit Synthesis Using Integrated Circuits", sections Comparison and Rectification.

The curves in this datasheet were drawn by `make plots RUN=DIR` (scripts/plot_datasheet.py) from the run folders of the whole CI run named under Performance, and each names that run at its foot. The core layout picture comes from `make layout-plot`.
