# cuneslope

cuneslope is a dB-linear gain-control law generator for the receive VGA of a sub-GHz radio, on IHP SG13G2 with 1.2 V devices. It turns a control voltage VCTRL of 0.1 to 0.9 V into a bias current IOUT of 2 to 63 uA that rises 5 dB in each of six linear segments. It shares the 1.2 V supply with the AGC logic, and at midscale its output is built to ignore that supply's switching noise, as the supply ripple row asks.

The law is made in current mode. A voltage-to-current converter turns VCTRL into a signed current, six class AB current-comparator rectifiers each pass the part of a quarter-scale copy that lies beyond their own breakpoint, and a bank of mirrors weights the six rectified currents and sums them on top of a floor. A regulated cascode holds the summing node, and a cascoded PMOS mirror sources IOUT into the VGA's bias diode. Every current of the law is a ratio of one rppd resistor unit, so the shape of the law does not depend on the resistor's spread.

```
VCTRL -> vtoi (R_U, ota) --Iin/4 x6--> core: rectifier x6 -> bank (weights, floor) -> S
VREF  -> iref (ota, 3 R_U) -> I_U lines -----^                                        |
IBIAS -> bias (cascode and tail lines)                          summer (regulated cascode)
RNG[1:0] -> cfg (gate netlist) -> leg enables -> outmirror -> IOUT -> VGA bias diode
BP[1:0] -> breakpoint legs into vtoi
```

## Results

Every figure below comes from the whole `.ci/run` of revision 0f679ba on a fresh clone with an empty HOME, and its last column names the view. The extracted core is the drawn core's netlist (capacitance only, with the well junctions measured on the drawing) in the whole generator, whose other blocks are schematics with estimated wire loads.

| row | limit | tt | ss_cold | ff_hot | view |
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

The rows down to core linearity are the specification's, and the rest are the project's own. The verdicts were SIGNOFF OPEN for signoff/cuneslope.toml and signoff/core.toml and SIGNOFF PASS for signoff/copies.toml. Every row that missed stands in signoff/pending with its best figure and the attempts made: both falling steps, the weights away from tt, the centroid of the single weight diodes and of segment 1's outputs, and the supply ripple stretch goal. The planted faults that signoff could judge were caught: the missing tie strips by the LU.b measurement (147.2 um against 20 um), the fold sink cascode on VNU by core linearity (0.95 to 2.10 dB), the short breakpoint leg by the knee row (12.8 to 15.0 mV) and the swapped range code by the logic bench (56 failures). The missing weight leg (11.9 to 12.6%) moves its row in that run, but the row already misses without it, so it stands in signoff/pending too. Over the 100 mismatch samples at tt the first knee had a mean of 63.0 mV and a sigma of 11.0 mV, and midscale IOUT a sigma of 5.0% (`make plots` on that run).

doc/datasheet.md is the user guide with the main curves, doc/design_review.rst lists the review cases and the runs that cover them, doc/design_notes.md the design failures met so far, doc/crossings.md each block's shortest bench at the crossings of the ranges (schematic, revision 0f679ba), and doc/model_sweep.md the model's law at every range and breakpoint code.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VCTRL | input | control voltage, 0.1 to 0.9 V; takes (VCTRL - VREF) / R_U from its driver, 7.5 uA at 0.9 V and -4.5 uA at 0.1 V at tt, and 8.2 and -4.9 uA at the lowest R_U of the model bench (61.05 kOhm, ff_hot) |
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
| law | DC sweep of VCTRL from 0 V, 5 mV steps, least-squares line of 20 log10(IOUT) from 0.1 to 0.9 V with IOUT interpolated at both ends | lin_err_db, monotonic, span_db, iout_mid_ua, v1_v, min_step_na |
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
| model | (command) the reference alone for I_U, then bias, iref, vtoi, the core and the summer with each replica read through a 0 V source, swept from 0 to 0.915 V; the model in Icarus with the extracted parameters against the law bench's whole circuit | v_k, knee_err_mv, w_k, w_err_pct, law_err_db |
| logic | (command, no corners) the decoder's self-checking bench and reset run in Icarus, on the RTL and on the gate netlist, with the model driven by the decoder's leg enables | failures, unknown_outputs, checks_rtl, checks_gates |
| flow | (command, no corners) cfg through the stock OpenROAD flow (flow/), routed and timed at the slow and fast Liberty corners | violations, slack_slow_ns, slack_fast_ns |
| drawn | (command, signoff/core.toml) the drawn core's GDS: each matched device's centroid against its array's centre, and each supply's resistance from its pin to every unit's source through the drawn metal and vias with the corner's sheet set of the kit, loaded with the design currents at VCTRL 0.9 V | centroid_um, r_vdd_ohm, r_vss_ohm, drop_mv |

On a fresh clone with 8 cores and an empty HOME, all of `.ci/run` at revision 0f679ba took 31 min 9 s of wall time. `make signoff` runs the three configurations side by side, and signoff/cuneslope.toml sets the length: its benches took 27 min 7 s, with the ripple bench's 50 ps steps over 2 us, the 100 mismatch samples of the law, the model bench at every corner and the settle benches, and its faults another 3 min 22 s, two of which rebuild the layout and run the model bench at every corner. This is over the 30 minutes that CI aims at. The verdicts are SIGNOFF OPEN for signoff/cuneslope.toml and signoff/core.toml, and SIGNOFF PASS for signoff/copies.toml; the rows and faults that are open stand in signoff/pending.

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
| outlegs, inlegs, pinlegs | the cascodes whose drains are signal nets (removal legs on D_k and C_k, the floor on S, NMOS and PMOS breakpoint legs on IN_k), each device's fingers together |
| sink, follower, copy, supply, fold | the six rectifiers in columns, the followers Mp in wells on IN and the copy cascodes Mkc in wells on C |
| ties1 to ties3 | substrate tie strips through the rectifier array |

Each array deals its devices' units into mirrored pairs of slots about its centre, puts an odd unit in the centre slot where there is one, centres every tile in a slot of one size and lines every edge with dummies. The script prints each device's centroid offset, and the drawn bench reads the same offsets from the GDS. The weight diodes Md_k are single devices, so only one of them sits on the centre, and the odd unit of segment 1's three output legs cannot take the centre that Md1 holds (see signoff/pending). A tile whose cascode moved to the rows above keeps a shorted dummy finger, so every tile is alike. The rectifiers stand in columns in the order 5 3 1 2 4 6, and the left three are the mirror image of the right three.

A TopMetal1 strap of 2 um runs over every tap strip, tied down by bars of vias, and a TopMetal2 mesh joins the straps of VDD and VSS across the core. Each pin is taken up on Metal3 to a Metal4 track above its row, a Metal5 trunk joins the tracks of a net that reaches several rows, and the VDD trunk keeps 2.4 um from every signal trunk. The ports, C1 to C6 included, are labelled on their trunks. The script writes build/layout/wells.spice, the kit's n-well junction of every well on a signal net with its drawn area and perimeter, and circuits/wells.spice is that file as committed. Magic writes rppd without its pSD and EXTBlock layers, so layout/rppd_implant.py adds them to the GDS.

Draw the core (build/layout/core.gds and the .mag files), redraw its picture, and sign it off:

```
make layout
make layout-plot
signoff run signoff/core.toml
```

The figures below come from the whole CI run of revision 0f679ba: `signoff run signoff/core.toml`, which checks DRC with the kit's KLayout deck and LVS with Magic and netgen and runs the law bench with the core's extracted netlist (capacitance only) in the whole generator, and `make rules`. The wiring capacitance is the sum of the capacitors in the core's extracted netlist, which `make coupling` writes, at the same revision.

| figure | extracted core |
|---|---|
| size | 152.7 um by 416.5 um (63,627 um2) |
| DRC markers | 0 |
| LVS | 696 devices and 29 ports match |
| extracted wiring capacitance | 6573 fF |
| linearity at tt, ss_cold, ff_hot (dB) | 0.253, 0.290, 0.196 |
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
