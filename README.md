# cuneslope

cuneslope is a dB-linear gain-control law generator for the receive VGA of a sub-GHz radio, on IHP SG13G2 with 1.2 V devices. It turns a control voltage VCTRL of 0.1 to 0.9 V into a bias current IOUT of 2 to 63 uA that rises 5 dB in each of six linear segments. It shares the 1.2 V supply with the AGC logic, and its output is built to ignore that supply's switching noise.

The law is made in current mode. A voltage-to-current converter turns VCTRL into a signed current, six class AB current-comparator rectifiers each pass the part of a quarter-scale copy that lies beyond their own breakpoint, and a bank of mirrors weights the six rectified currents and sums them on top of a floor. A regulated cascode holds the summing node, and a cascoded PMOS mirror sources IOUT into the VGA's bias diode. Every current of the law is a ratio of one rppd resistor unit, so the shape of the law does not depend on the resistor's spread.

```
VCTRL -> vtoi (R_U, ota) --Iin/4 x6--> core: rectifier x6 -> bank (weights, floor) -> S
VREF  -> iref (ota, 3 R_U) -> I_U lines -----^                                        |
IBIAS -> bias (cascode and tail lines)                          summer (regulated cascode)
RNG[1:0] -> cfg (gate netlist) -> leg enables -> outmirror -> IOUT -> VGA bias diode
BP[1:0] -> breakpoint legs into vtoi
```

## Results

Every figure below comes from one whole `.ci/run` of revision 65e3923 on a fresh clone, whose circuits are those of this revision. The rows of signoff/cuneslope.toml simulate the drawn core's extracted netlist (capacitance only) in the whole generator, with the other blocks as schematics with estimated wire loads (build/signoff/cuneslope/spec/values.csv). The core linearity row comes from signoff/core.toml, and the rows marked schematic from signoff/copies.toml, which keeps the core as a schematic because its benches read device currents inside it. Model agreement compares the real-number model, with parameters from block simulations of the extracted core, with the transistor law, and the weights are those block simulations' segment slopes. The logic rows come from Icarus and the flow rows from the stock OpenROAD flow. The limits down to the flow slack are the specification's, and the rows from linearity at BP = 11 on are the project's own.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| linearity (dB) | at most 0.8 | 0.23 | 0.28 | 0.27 |
| monotonic | 1 | 1 | 1 | 1 |
| span (dB) | 26 to 34 | 29.7 | 30.0 | 28.0 |
| midscale IOUT (uA) | 10.2 to 12.4, tt | 11.67 | | |
| ramp linearity (dB) | at most 0.8 | 0.28 | 0.37 | 0.39 |
| supply ripple (%) | at most 5 | 3.06 | 3.87 | 3.05 |
| settling (ns) | at most 500 | 361 | 422 | 387 |
| matching, worst of 30 samples (dB) | at most 1.2, tt | 0.59 | | |
| power, IOUT excluded (uA) | at most 300, tt | 105.5 | | |
| start-up (us) | at most 10 | 2.98 | 4.09 | 2.10 |
| vtoi loop phase margin (deg) | at least 45 | 76.7 | 81.8 | 67.8 |
| iref loop phase margin (deg) | at least 45 | 85.9 | 80.4 | 84.0 |
| summer loop phase margin (deg) | at least 45 | 87.1 | 87.5 | 87.7 |
| fold loop phase margin (deg) | at least 45 | 49.2 | 47.9 | 52.2 |
| rectifier loop phase margin (deg) | at least 45 | 51.0 | 50.7 | 53.8 |
| core linearity, signoff/core.toml (dB) | at most 0.8 | 0.23 | 0.28 | 0.27 |
| model agreement (dB), model against transistors | at most 0.3, tt | 0.154 | | |
| logic bench failures (Icarus, RTL and gates) | 0 | 0 | | |
| outputs unknown after reset (Icarus) | 0 | 0 | | |
| flow violations (routed decoder) | 0 | 0 | | |
| flow slack at the slow and fast corner, 5% derate (ns) | at least 0 | 4.36, 4.14 | | |
| linearity at BP = 11 (dB) | at most 0.8 | 0.33 | 0.38 | 0.26 |
| smallest step (nA) | at least 10 | 56 | 52 | 54 |
| iref loop at ff, 1.32 V, -20 C (deg) | at least 45 | | | 93.3 |
| VX offset (mV) | at most 2 | 1.64 | 1.83 | 1.15 |
| range ratios x2, x1/2, x1/4 | within 2% | within 0.03% | within 0.05% | within 1.12% |
| knee shift at BP = 01, 10, 11 (mV) | 3.1 to 5.2, 6.3 to 10.4, 9.4 to 15.6 | 4.2, 8.4, 12.7 | 4.2, 8.4, 12.6 | 4.2, 8.5, 12.7 |
| weights against the design ratios (%), model bench | at most 2, tt | 0.73 | | |
| replica accuracy (%), schematic | at most 0.5 | 0.18 | 0.16 | 0.32 |
| every copy of I_U against its units (%), schematic | at most 3 | 0.44 | 0.51 | 2.34 |
| idle diode voltage (mV), schematic | at most 50 | 27.1 | 23.9 | 34.5 |
| idle segments' leak into S (nA), schematic | at most 300 | 6.2 | 0.08 | 238 |
| turn-down copies against Mt (%), schematic | at most 3 | 0.86 | 0.89 | 0.90 |

The planted faults of that run were all caught: the missing tie strip of the sink row by the LU.b measurement, the fold sink cascode on VNU by core linearity (1.29 to 2.53 dB), the missing output leg of segment 4 by the weight comparison (11.9%) and the swapped range code by the logic bench (8 failures).

The linearity stretch goal (0.5 dB) is met at every corner. The supply ripple stretch goal (2%) is missed with the core extracted, and the schematic gives 1.91% at ss_cold in a single-bench run. Every figure still missed stands in signoff/pending with its reason. doc/datasheet.md is the user guide with the main curves, doc/design_review.rst lists the review cases and the runs that cover them, doc/design_notes.md the design failures met so far, doc/crossings.md each block's shortest bench at the crossings of the ranges (schematic), and doc/model_sweep.md the model's law at every range and breakpoint code.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VCTRL | input | control voltage, 0.1 to 0.9 V; takes up to 7.5 uA from its driver at 0.9 V and returns up to 4.5 uA at 0.1 V |
| VREF | input | 0.4 V reference |
| IBIAS | input | 10 uA into an NMOS diode |
| IOUT | output | law current sourced into the VGA bias diode |
| RNG[1:0] | static input | output range: 00 x1, 01 x2, 10 x1/2, 11 x1/4 |
| BP[1:0] | static input | moves every breakpoint down by BP x 4.2 mV |

## Using it

You need a machine with ngspice 45, Yosys with read_slang, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, Magic 8.3, KLayout with its Python module (in `$PYTHON_EXE`, which also needs matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. `bash .ci/setup` installs what is missing (Tcl, make, Icarus, the KLayout module and matplotlib) and fails on any tool it cannot find.

Draw the core and run the law at the typical corner through its extracted netlist, which prints its figures and rows:

```
bash .ci/setup && make law
```

Run the tests that CI runs (the measurement, model, logic and flow script tests, the rule script tests, the plot script tests, the decoder's gate netlist rebuilt from rtl/cfg.sv and compared with the committed one, the core drawn by Magic and measured by the rule scripts, and `signoff run` on every configuration in signoff/ with its planted faults):

```
bash .ci/setup && make test
```

`make cfg-update` regenerates circuits/cfg.spice from rtl/cfg.sv. `signoff sim signoff/cuneslope.toml BENCH --corner tt` runs one bench at one corner with the extracted core (add `--schematic` for the schematic). Outside CI, `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges and writes doc/crossings.md, `make model-sweep` sweeps the model's law in 1 mV steps at every RNG and BP code and writes doc/model_sweep.md, and `make plots RUN=DIR` draws the datasheet's curves from a whole run's folder.

| configuration | kind | what it signs off |
|---|---|---|
| signoff/cuneslope.toml | models | every locked row and the project's own rows on the whole generator, with the core extracted from build/layout/core.gds; the model, logic and flow benches; the weight, breakpoint-leg and logic faults |
| signoff/core.toml | analog | DRC and LVS of the drawn core, its extraction, the locked core_linearity row, the centroid and supply-drop rows read from its GDS, the well junctions written from the drawing, the planted layout fault and the fold cascode fault |
| signoff/copies.toml | models | the project's rows that read device currents inside the core (every copy of I_U, the idle segments, the converter replicas, the turn-down copies), on the schematic |

## Benches

Every bench drives VCTRL and VREF through 1 kOhm, IBIAS from 10 uA with 10 MOhm and 1 pF across it, and the static pins through 1 kOhm. IOUT feeds a diode-connected sg13_lv_nmos (w = 20 um, l = 1 um, four fingers), and the reported IOUT is the drain current of an identical copy whose drain follows the load through a unity-gain bench source. The loop benches open loops at pairs of lawgen ports and inject a voltage and a current at each cut in turn (two-way injection), and scripts/measure.tcl reads the lowest phase margin over the listed cuts and control voltages.

| bench | what it runs | figures |
|---|---|---|
| law | DC sweep of VCTRL, 5 mV steps, least-squares line of 20 log10(IOUT) from 0.1 to 0.9 V | lin_err_db, monotonic, span_db, iout_mid_ua, v1_v, min_step_na |
| ramp | VCTRL 0.1 to 0.9 to 0.1 V over 40 us, each half fitted | lin_err_db and both halves, lag_mv_1 to lag_mv_6 (how far the rising half trails the falling one 30 mV above each design knee) |
| ripple | 50 mVpp 10 MHz square on VDD with 200 ps edges at midscale from t=0, ten periods after 1 us, 50 ps steps | iout_pp_pct, vsg_pp_mv, vx_pp_mv, vpu_pp_mv (VPU line Vsg), in4_pp_mv, imrc_pp_pct (Mrc current) |
| settle | VCTRL step 0.1 to 0.9 V, final value from the last 200 ns of 3 us | t_settle_ns, each segment diode's settling |
| settle_fall, settle_mid | VCTRL step 0.9 to 0.1 V and 0.5 to 0.1 V, measured as settle | t_settle_ns, each moving segment diode's settling |
| power | VDD current less IOUT at midscale after 5 us | idd_ua |
| powerup | VDD ramp from 0 in 1 us at midscale | t_start_us |
| loop_vtoi | VX/FB cut at VCTRL 0.1, 0.4, 0.5, 0.9 V | pm_deg |
| loop_iref | R/RFB cut at VCTRL 0.1, 0.5, 0.9 V | pm_deg |
| loop_summer | B/BG cut at VCTRL 0.1, 0.4, 0.5, 0.9 V | pm_deg |
| loop_fold | T1/TG1 and T6/TG6 cuts (rectifiers 1 and 6) at VCTRL 0.1, 0.5, 0.9 V | pm_deg |
| loop_rectifier | G4/GF4 and G6/GF6 cuts (rectifiers 4 and 6) at a net input of minus and plus I_U/4 (V_k - 267 mV and V_k) | pm_deg |
| codes | IOUT ratio of each RNG code at 0.1 and 0.9 V, knee shift of each BP code | ratio_*, shift_mv_bp* |
| replicas | (signoff/copies.toml) vtoi, iref and bias with the rectifier inputs held at 0.5 V; the whole generator at VCTRL 0.1 V (idle segments) and 0.9 V (every copy of I_U against its unit count) | replica_err_pct, leg_err_pct, idle_d_mv, idle_leak_na, each leg's error |
| offset | VX against VREF at VCTRL 0.1, 0.5 and 0.9 V | vx_err_mv (worst magnitude) and each point |
| op | (signoff/copies.toml) rectifier and fold operating points at 0.1 and 0.9 V, each turn-down copy's current against Mt, and the saturation margins of the inverter sources and the output mirror | in_*, g_*, vsd_*, copy_err_pct_*, copy_err_pct (worst), margin_starve_mv, margin_mirror_mv |
| model | (command) the reference alone for I_U, then bias, iref, vtoi, the core and the summer with each replica read through a 0 V source, swept from 0.02 to 0.915 V; the model in Icarus with the extracted parameters against the law bench's whole circuit | v_k, knee_err_mv, w_k, w_err_pct, law_err_db |
| logic | (command, no corners) the decoder's self-checking bench and reset run in Icarus, on the RTL and on the gate netlist, with the model driven by the decoder's leg enables | failures, unknown_outputs, checks_rtl, checks_gates |
| flow | (command, no corners) cfg through the stock OpenROAD flow (flow/), routed and timed at the slow and fast Liberty corners | violations, slack_slow_ns, slack_fast_ns |
| drawn | (command, signoff/core.toml) the drawn core's GDS: each matched device's centroid against its array's centre, and each supply's resistance from its pin to every unit's source through the drawn metal and vias with the corner's sheet set of the kit, loaded with the design currents at VCTRL 0.9 V | centroid_um, r_vdd_ohm, r_vss_ohm, drop_mv |

On a fresh clone with 8 cores and an empty HOME, all of `.ci/run` at revision 65e3923 took 19 min 18 s of wall time (1158 s). `make signoff` runs the three configurations side by side. build/signoff/cuneslope/spec took 1050 s of it, including the 30 mismatch samples of the law, the model, logic and flow benches and the weight and logic faults, and the ripple bench sets that length: with the core extracted, its 50 ps steps over 2 us take 12 to 17 minutes a corner, run side by side. The verdicts are SIGNOFF PASS for all three configurations. The supply ripple stretch goal is printed as missed and gates nothing.

## Core layout

![core layout](doc/core_layout.png)

The rectifier array and the bank are drawn by layout/core.tcl, a Magic script that places the kit's device generators. It reads every device's size, finger count, instance count and nets from circuits/rectifier.spice, circuits/bank.spice and circuits/core.spice, and keeps only the placement rules itself, so a change of the netlist draws with no edit of the script and a device that no rule places stops it. Each size is drawn once as its own cell, and a device of several fingers is placed as that many instances of it.

| row, bottom to top | contents |
|---|---|
| passive | XRbc as 12 rppd segments in series, XCbc and XCgn (cmim) |
| punit | every VPU unit of the bank (VNC, VNU and VNUR stacks, PMOS breakpoint legs) with its cascode beside it, a common-centroid array |
| pmisc | the fold gate bias diode XMbc |
| nunit | every VNU or VNUR unit of the core (master diodes, breakpoint legs, removal legs, floor, the rectifiers' fold sinks) with its 0.3 um cascode finger above it, a common-centroid array |
| mirror | the weight diodes and their output legs, a common-centroid array |
| outlegs, inlegs, pinlegs | the cascodes whose drains are signal nets (removal legs on D_k and the floor on S, NMOS and PMOS breakpoint legs on IN_k), each device's fingers together |
| sink, follower, copy, supply, fold | the six rectifiers in columns, the followers Mp in wells on IN and the copy cascodes Mkc in wells on C |
| ties1 to ties3 | substrate tie strips through the rectifier array |

Each array deals its devices' units into mirrored pairs of slots about its centre, puts an odd unit in the centre slot where there is one, centres every tile in a slot of one size and lines every edge with dummies. The script prints each device's centroid offset, and the drawn bench reads the same offsets from the GDS. The weight diodes Md_k are single devices, so only one of them sits on the centre (see signoff/pending). A tile whose cascode moved to the rows above keeps a shorted dummy finger, so every tile is alike. The rectifiers stand in columns in the order 5 3 1 2 4 6, and the left three are the mirror image of the right three.

A TopMetal1 strap of 2 um runs over every tap strip, tied down by bars of vias, and a TopMetal2 mesh joins the straps of VDD and VSS across the core. Each pin is taken up on Metal3 to a Metal4 track above its row, a Metal5 trunk joins the tracks of a net that reaches several rows, and the VDD trunk keeps 2.4 um from every signal trunk. The ports, C1 to C6 included, are labelled on their trunks. The script writes build/layout/wells.spice, the kit's n-well junction of every well on a signal net with its drawn area and perimeter, and circuits/wells.spice is that file as committed. Magic writes rppd without its pSD and EXTBlock layers, so layout/rppd_implant.py adds them to the GDS.

Draw the core (build/layout/core.gds and the .mag files), redraw its picture, and sign it off:

```
make layout
make layout-plot
signoff run signoff/core.toml
```

The figures below come from `signoff run signoff/core.toml` in the whole CI run of revision 65e3923, which checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and runs the law bench with the core's extracted netlist (capacitance only) in the whole generator.

| figure | extracted core |
|---|---|
| size | 170.3 um by 378.0 um (64,379 um2) |
| DRC markers | 0 |
| LVS | 579 devices and 23 ports match |
| extracted wiring capacitance | 7351 fF |
| linearity at tt, ss_cold, ff_hot (dB) | 0.227, 0.282, 0.267 |
| LU.b, worst distance to a substrate tie (layout/rules.py) | 6.68 um |

The law bench is a DC sweep, so the extracted capacitance does not move its figures. The drawn junctions (every finger is its own instance, so no diffusion is shared) and the rppd, whose 12 segments add the head resistance of 11 more ends (1.2% on XRbc at tt), move them slightly from the schematic's.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one hand-written subcircuit a file; cfg.spice is generated |
| benches/ | ngspice decks and their shared environment |
| rtl/ | the range decoder in SystemVerilog, the real-number model of the law, the decoder's testbench and reset run, and the model's sweep harness |
| scripts/ | measurement script, model bench and logic bench (Tcl), decoder synthesis (Yosys Tcl), datasheet and layout plots (Python) |
| layout/ | the core layout script (Magic Tcl), the rppd implant step, the LU.b and wide-metal spacing measurements (KLayout Python) |
| signoff/ | configurations, the copies of the locked limits, pending list |
| tests/ | script and rule tests; tests/cases/ holds the inputs that the tests write, tests/faults/ the planted faults |
| flow/ | the decoder's configuration, constraints and run script for the stock OpenROAD flow |
| doc/ | datasheet and its plots, design review, design notes, crossing table, model sweep, layout plot |

The references are "A Piecewise-Linear Function Approximation Using Current Mode Circuits" by Ramírez-Angulo, Sánchez-Sinencio and Rodríguez-Vázquez (section II for the sum of shifted rectifiers) and "Nonlinear Circuit Synthesis Using Integrated Circuits" by Delgado-Restituto, Vidal and Rodríguez-Vázquez (sections Comparison and Rectification for the class AB current-comparator rectifier).
