# Design notes

Each entry is a failure met while the generator was brought up, first at the typical corner, then at the corners and in the drawn core, with its cause and the fix that was made or the reason it is still open. Figures are from schematic simulations in ngspice with the kit's models unless an entry says that the core was extracted. Figures of a single block come from the block benches used while that block was designed, which are not kept in the project. Figures of the whole circuit come from the signoff run named in the README, and those of the corner entries from single-bench runs (signoff sim) of the revision that carries them.

## Converter and reference

**Bias start-up lock.** The first VBP branch took its cascode gate from VCN, which is itself made from VBP, so both lines stayed off with VDD ramping from 0. The level-shift device now takes its gate from VBP, and the powerup bench starts in 2.3 us at tt.

**Folded-cascode OTA had no gain.** The output NMOS needs its gate (GN) at 0.12 to 0.25 V at idle, below the fold node plus a cascode's Vds, so the folded first stage collapsed. The OTA was replaced by a current-mirror OTA whose quarter mirrors drive a floating class AB pair between GP and GN.

**Systematic OTA offset of 16 mV.** In the kit's PSP model a weak-inversion NMOS changes its current by about 4% per 0.1 V of Vds even at L = 2 um, so the unequal drain voltages of the GP-path mirror gave a large offset. A VCN cascode on that mirror holds its drain near the diode's, leaving 0.3 mV at tt.

**Replica error from the master cascode.** At VX = 0.4 V the master's NMOS cascode was near triode and moved the master's drain 4 to 13 mV away from the replicas'. Narrower cascodes (w = 0.5 um, l = 2 um) fixed tt and ss_cold, but the error reaches 0.56% at ff_hot against 0.5% (the replica_accuracy row), because VCN does not track VBN there.

**Replica error at ff, 1.08 V, 85 C.** The crossing runs gave 0.519% against the 0.5% of replica_accuracy at that crossing, with the NMOS output units of the replicas within 26 mV of their saturation knee. The resistor under the VCX replica sets the units' Vds, and its drop follows the rppd spread. At 280 kOhm instead of 240 kOhm the replicas bench gave 0.270% at that crossing (bcs resistors), but 0.516% at ff, 1.32 V, 85 C with wcs resistors, where the drop is largest and where 240 kOhm had given 0.242%. Which device of the output pair runs short there was not probed. The resistor is now 260 kOhm: 0.365% at the first crossing, 0.327% at the second, 0.321% at ff_hot and 0.161% at ss_cold (replicas bench, schematic). A VCX made from a device drop instead of a resistor would follow the units and not the resistor, and was not tried.

**iref loop unstable.** With the OTA compensated for vtoi, the iref loop (gain of about gm x 200 kOhm after the OTA) had negative phase margin. Miller capacitors of 1 pF from VPU to GP and GN and a 100 kOhm plus 5 pF zero at R give 51 degrees at ss_cold.

**Narrow copies run high.** A w = 1 um copy of the w = 8 um VPU master ran 15% high from the narrow-width effect. Copies were first made at least 2 um wide and scaled by length. Every copy of I_U is now built of repeated unit devices instead (see "Copies of I_U off at the corners").

**Breakpoint code step.** With the plan's BP legs of I_U/8 and I_U/4, BP = 11 moves every knee 50 mV down and stretches the last chord to 1.375 segments. The ideal law then deviates 0.66 dB from its least-squares line, and the transistor law 0.62 dB at tt, which leaves no room for the systematic budget. The legs are now I_U/32 and I_U/16 (4.2 mV a step, 12.5 mV in all), which keeps the ideal law at 0.33 dB. The linearity_bp3 row runs the law bench at BP = 11.

**VX off VREF at the ends of the range.** The quarter mirrors that pull GN down had an Early voltage near 2 V (a weak-inversion NMOS in the kit's PSP model), so the OTA's first stage gained only about 25 and the vtoi loop about 80 at midscale. VX sat 2.6 to 6.6 mV from VREF at 0.1 and 0.9 V. At ff_hot GN fell to 0.107 V at the sourcing end, the GN sink went into triode and VX sat 17.7 mV low at 0.1 V, and the output cascodes on the global VCN had 48 mV of Vds. The mirrors and diodes are now self-cascode pairs (a triode lower device under a four-times wider upper one), the NMOS output units are w = 1 um, l = 2 um so that GN stays at 0.2 V or more, the floating pair runs at 1 uA, and the NMOS output cascodes take a line of their own, VCX (a cascode replica over 240 kOhm of rppd, which tracks the output units better than VCN). The input pair is 12 um wide, which leaves the tail 0.2 V of Vsd at ss_cold. The offset bench gives a worst |VX - VREF| of 1.65, 1.84 and 1.17 mV at tt, ss_cold and ff_hot. The upper halves of the self-cascodes and the ff_hot output units still sit within 26 mV of their saturation knee, and the iref OTA's PMOS output cascode runs 64 mV short of it at ff_hot, where VPU is highest.

**Supply ripple through the compensation.** The Miller capacitor from VX to GP carried VDD into VX, because GP follows VDD at the ripple edges through the output gates: VX moved 0.32 V per volt of VDD at 10 MHz. The vtoi loop is now compensated by 300 fF from VX into LOWG, the lower node of the GN sink, which holds 68 degrees or more at every corner and leaves VX at 0.03 V/V. A capacitor into the P-side mirror gives positive feedback, so it cannot replace the GP one. In iref, the Miller capacitor from VPU to GN tied VPU to VSS at the edges (VPU Vsg 0.36 V/V at 10 MHz). That capacitor is gone, and 1 pF from VPU to VDD holds the Vsg to 0.05 V/V with 56 degrees or more. A 4 pF VPU capacitor without the Miller capacitors oscillates at 8 to 10 MHz, where the OTA's own gate nodes add their poles.

## Rectifiers, fold and bank

**Turn-down copy 21% low at peak current.** The copy's cascode (2 um / 1 um) went into strong inversion at 3.6 uA, so node C rose about 0.15 V above F and pushed the copy toward triode. Mc and the copy cascode were made 8 um wide (weak inversion), and F was moved to VDD - 0.25 V to give the copy room. The copy still sits 0.08 V below Mt's Vsd at peak, which leaves IOUT 5% low at 0.9 V.

**Legs and I_Q up to 13% off.** The narrow-width effect near w = 1 um set I_Q to 0.43 uA instead of 0.5 uA. Every leg width was then set from simulated operating-point currents instead of from W ratios. That trim held at tt only and has been replaced by unit devices (see "Copies of I_U off at the corners").

**Weights 5 to 10% low.** Each segment diode sits at about 0.42 V of Vds while its output legs sit at S (0.3 V), and the narrow diodes add to it. The diode widths were scaled down from the simulated segment slopes, leaving every weight within 0.6% of the design ratio.

**Floor 16% high.** Below its knee each segment diode is held off by the 5% removal excess only down to about 0.1 to 0.16 V, where the removal leg enters triode, and the bank leaks about 0.32 uA below threshold into S. The floor leg was cut from 0.903 I_U to about 0.74 I_U to cancel it at tt. The leak grows steeply with temperature, so the span fell to 22.0 dB at ff_hot. The removal has since been rebuilt (see "Idle removal lost its excess"), and the floor is back at its design value with no trim.

**Copies of I_U off at the corners.** The hand-set leg widths (0.315 to 5.3 um) held their ratios at tt only. At ss_cold the copies ran at about 85 mV of overdrive, the narrow ones carried up to 20 mV more threshold than the 4 um master, and each sat at its own drain voltage, so the NMOS breakpoint legs came 6 to 35% low and the single 4.42 um removal legs of segments 5 and 6 took 1.48 I_Q per copy. Every copy is now a set of repeated unit devices: an NMOS unit of 2 um / 4 um and a PMOS unit of 2 um / 1 um, each carrying I_U/32, and the masters in the reference are built of the same 32 units. A unit of I_U/32 is needed because one unit at a rectifier input moves a knee by 16.7 mV. Every NMOS copy is cascoded from the VNC line with one cascode finger (0.3 um / 2 um) a unit, and every PMOS copy from VCP with one finger (0.5 um / 2 um) a unit, so that each copy holds its units at its master's drain voltage. The units run in weak inversion, because a strong-inversion unit of 62.5 nA at 2 um width would need a length of about 100 um. The replicas bench measures every leg against its unit count: within 0.44% at tt, 0.51% at ss_cold and 2.3% at ff_hot.

**VNU master cascode in triode at ff_hot.** The cascoded VNU diode needs VNU above its own drain by a cascode's saturation voltage. At ff_hot the gate of a weak-inversion unit sits at only 0.1 V, so the old master's cascode was in triode there and its copies ran 3.6% high. The VNU master is now a plain diode of 32 units, and the bank makes its own cascode line: eight VPU units feed a diode of eight VNU units through one cascode finger a unit, whose gate and drain form VNC. Every cascoded NMOS copy then holds its units at the diode voltage of the master.

**Idle removal lost its excess.** The uncascoded removal legs sat at the idle diode voltage of 0.10 to 0.16 V, where they sank only 0.90 I_Q at tt and 0.83 I_Q at ff_hot, so each idle diode passed the shortfall times its weight (2.7 uA into S at ff_hot, VCTRL 0.1 V). Each removal leg now sinks 2 I_Q and is cascoded like the fold's sink. Because a weak-inversion unit in triode at 35 mV still carries most of its current, the excess pulls every idle diode to 24 to 34 mV at the three corners. The breakpoint legs carry the same excess of I_Q (eight units, NMOS legs up, PMOS legs down, and leg 4 turns into a sink), so every knee stays at its design voltage. The follower of each rectifier now starts to conduct one segment below its knee, which also hides the dead-zone crossing from the ramp: the rising half of the ramp bench gives 0.24 dB at tt, 0.44 dB at ss_cold and 0.28 dB at ff_hot. The floor is back at 29 units (0.906 I_U against the design 0.903 I_U).

**Cascode drift at ff_hot.** At ff_hot the units sit at only 0.1 V of Vds, where their current still rises about 1.2% per 10 mV. The cascode fingers move their sources by about 20 mV per volt of drain voltage there, so copies whose cascode drains sit far above VNC run high: the breakpoint legs by 1.4%, the fold's I_Q sinks by 2.0 to 2.3% and the VBC bias by 1.9%. The leg_accuracy row allows 3%. This is open. Since the removal was split, the removal legs on the copy drains, which sit about 0.25 V below VDD, are the worst: 2.62% at ff_hot (replicas bench, schematic) and 3.13% at ff, 1.32 V, 85 C with wcs passives (`make crossings` at revision f39fcca), over the row there.

**Idle leak at ff_hot.** With every idle diode at 34 mV, the output legs of segments 2 to 6 still put 0.24 uA into S at ff_hot and VCTRL 0.1 V (6 nA at tt). These legs leak about 0.1 uA at ff_hot even with their gates at 0 V, so the residue is set by the size of the weight mirror, not by the removal. The idle_leak row allows 0.3 uA. A denser weight mirror (legs four times longer at the same width) was tried: it lowered IOUT at 0.1 V by 0.29 uA at ff_hot, but the diodes then sat up to 0.26 V above S at ss_cold and IOUT at 0.9 V fell by 17% at ff_hot (span 25.6 dB), so it was not kept. Since the removal was split between the copy's drain and D (see Falling steps), the idle diodes sit at 12 mV at ff_hot and the leak is 133 nA (replicas bench, schematic).

**Settling tail from the VNU line.** When a segment turns on, the drains of its removal units rise by about 0.23 V and kick VNU through their drain capacitance by 5 mV at ss_cold, which moves every copy by about 16% for a few hundred ns. The VNC line took a similar kick from the channel charge of the removal cascodes. A second diode of 32 VNU units in the bank, fed by its own copy of I_U, halves the recovery time of VNU, and 2 pF on VNC takes the cascode charge.

**iref loop with the unit master.** The VPU master in weak inversion has about 2.5 times the gm/I of the old 8 um / 4 um master, and the Miller capacitor to GN had been removed against the supply ripple. Together they left the iref loop with a flat shelf of about 7 dB from 1 to 3 MHz, set by the R-node zero and the zero of the 20 kOhm Miller resistor, and it crossed at 10.6 MHz between two poles of the OTA's gate nodes: -10 degrees at ss_cold (loop_iref). A larger Miller capacitor alone did not move the crossover, because the shelf stayed. The Miller resistor is now 2 kOhm, which puts its zero above 20 MHz, and the Miller capacitor to GP is 4 pF. The loop then crosses at 3.3 to 4.6 MHz with 79 degrees at ss_cold, 84 at tt and 90 at ff_hot, and the settle bench gives 289 ns at ss_cold on the schematic. Before that, with the old compensation, longer PMOS units only added gate capacitance on VPU and made it worse (12 degrees with 2 um / 4 um units), and an R-node zero of 33 kOhm and 15 pF gave 47 to 49 degrees.

**iref loop short at ff and cold.** The crossing runs found the iref loop at 39.9 degrees at ff, 1.32 V, -20 C, where the master's gm is highest: the shelf between the R-node zero and the OTA's gate-node poles stayed above 0 dB up to 10 MHz. An 8 pF Miller capacitor gave only 49 degrees there. The R-node zero is now 33 kOhm and 15 pF, at the same 318 kHz, which lowers the loop gain above the zero by a factor of 2.4: the loop crosses at 1.1 to 1.9 MHz with 81 to 94 degrees at tt, ss_cold, ff_hot and that crossing (schematic), settling stays at 296 ns at ss_cold and the ripple bench gives 1.88% at ss_cold on the schematic. The case is kept as the row iref_loop_fast_cold.

**Supply ripple through VNU.** The ripple bench gives 5.14% at tt and 6.86% at ss_cold, against 3.99% and 5.18% before the unit copies. VX, IN_k and the Vsg of the VPU line carry the same ripple as before. The extra part comes through the VNU line, which moves by 2.2 mV peak-to-peak: with VNU held by an ideal source the tt figure falls to 3.57%, while holding VNC changes nothing. Weak-inversion units turn that into about 7% on every NMOS copy at ss_cold. 10 pF more on VNU brings ss_cold only to 6.15% and slows the settling tail, so it was not kept. These figures were taken before the ripple repairs of the converter and reference and the 10 pF gate line were merged. With them, the schematic gives 1.6% at ss_cold, and removing the second VNU diode moves that only to 1.65%. With the core extracted, the whole run gave 3.79% at tt, 4.65% at ss_cold and 3.68% at ff_hot, within the 5% row but above the 2% stretch goal. Once the turn-down copy's cascode moved into its own well on C (see below), the whole CI run of revision 65e3923 gave 3.06%, 3.87% and 3.05%. Where the drawn core lets that ripple in is measured under Supply ripple in the drawn core.

**Settling 285 ns, segment 6 slow.** The 80 um x 1 um PMOS follower loaded G with too much gate area for a 3 uA inverter. Mp is now 64 um x 0.5 um and the inverter runs at 4 uA, which gives 207 ns at tt for the whole circuit. Segments 5 and 6 use four turn-down copies and a four-times removal leg, with their weights divided by four, so that their diodes are driven by four times the current.

**Inverter not starved at ss_cold.** XMip (4 um x 1 um) and XMin (0.5 um x 2 um) needed more than 1.08 V with IN near 0.53 V, so XMsp had 44 to 48 mV of Vsd and was a resistor. The trip point of every IN then followed VDD at 0.49 V/V, even at DC. XMip is now 16 um x 0.5 um and XMin 1 um x 1 um, which puts IN at 0.47 V at ss_cold (0.40 V at ff_hot) and leaves XMsp 0.14 V. IN moves 0.16 V/V at DC and 0.13 V/V at 10 MHz. XMsn stays in triode on purpose, as the degeneration of XMin.

**Rising ramp late at every knee.** The net input current starts from zero at a knee, and G must cross the dead zone first. Mp's gate-to-well capacitance sits between G and IN, so the inverter's gain multiplies it at IN, and the crossing waits for the input current to deliver that charge. At ss_cold the rising half lagged 28, 21, 18, 7, 4 and 4 mV behind the falling half above knees 1 to 6. Halving Mp's width cut knee 2 to 15 mV and halving Mn changed nothing. Mp is now 32 um x 0.25 um in four fingers (8 um2 of gate instead of 32), whose Vsg at 2.5 uA is only 22 mV higher, and the lags are 18.7, 12.1, 8.2, 5.2, 4.2 and 3.6 mV (ramp bench, lag_mv). A 48 um width gave 19.9 mV at knee 1. Knee 1 sits at 0.101 V at ss_cold, so the rising half stays flat up to about 0.12 V and the ramp still misses there (1.53 dB). With knee 1 moved to 0.055 V in a trial copy of the bank, the same ramp gives 0.43 dB rising and 0.34 dB falling (0.52 and 0.32 dB with the former followers).

**Turn-down copy low at the top of its segment.** The copy's cascode was a copy of Mc on VBC, so C equalled F only at idle. The copy carries Mt's current, up to nine times I_Q, while Mc carries I_Q alone, so the copy cascode's Vsg rose with the current in weak inversion and left the copy of segment 1 at 0.16 V of Vsd against Mt's 0.25 V at ff_hot, VCTRL 0.9 V. The copy then ran 10.4% below Mt (op bench on a copy of the schematic, device currents). The model bench saw it as segment 1 passing 0.98 of its follower's increment at low current and 0.80 in segment 6. A fixed gate can hold C on F at one current only, so the copy cascode was widened. On the schematic at ff_hot, three times Mc's width gave -2.3% at the top, four times its width -1.4%, and four times its W/L at half its length -2.1%. Four times the width needs 32 fingers in the supply row of rectifiers 5 and 6, which made the drawn core 1218 um wide instead of 170 um. The wider cascodes also raised the supply ripple on the schematic at ss_cold, from 1.88% to 2.20% at four times the W/L and 2.86% at 16 um by 1 um fingers, because their drain junctions, in the VDD well, couple VDD onto the bank diodes at O. A larger VBC capacitor (25.5 um plate) changed nothing, which rules out the VBC line. The copy cascode now has four times Mc's W/L at half its length (16 um by 0.5 um a copy) in its own n-well on C, in a row of its own. Without body effect its Vsg is lower, so at ff_hot the copy sits 0.1 V above Mt's Vsd at idle and on it at the top, and runs 0.09 to 0.90% high, and its drain junction now couples O to C instead of VDD. The ripple bench then gives 1.92% at ss_cold on the schematic. The same well on C with the old 8 um by 1 um cascode gave -5.5% at the top and 1.76%. The op bench prints each copy's error against Mt and the worst as copy_err_pct, which the turn_down_copy row holds to 3% at every corner.

**Weights high after the copy repair.** The diode widths of the weight mirror had been scaled from the segment slopes with the old copy's loss in them. With the repaired copy, the model bench (extracted core, tt) gave every weight 1.1 to 2.2% above its design ratio (worst W_1, 2.19%). Each diode was widened by its own weight's excess, which gives a worst weight of 0.73% at tt. The weights are still set this way from the slopes at tt, not built as unit ratios (see signoff/pending and the next entry).

**Weight mirror diodes above S.** Each segment diode sits at its own Vgs, 0.26 to 0.42 V over its segment at tt, while its output legs sit at S (0.28 V). A weak-inversion NMOS at L = 2 um changes its current by about 4% for 0.1 V of Vds, so the mirror ratio falls as the segment's current rises. With the diodes drawn at their design width ratios, the model bench (schematic core, tt) gives weights 3 to 7.7% low. Unit ratios are not practical here, because the design weights are irrational and a close unit ratio (28 to 9 for W_1) needs several times the output width, whose leakage the idle_leak row allows only about 0.3 uA at ff_hot. Three ways have been tried:
- Diode widths scaled from the simulated segment slopes at tt (the committed design): worst weight 0.73% at tt (extracted core). Before the last copy repair, the same method gave 1.47% at tt and 10.6% at ff_hot on the schematic, where W_6 was low and W_2 high.
- Output legs four times longer at the same width (see "Idle leak at ff_hot"): the diodes then sat up to 0.26 V above S at ss_cold and IOUT at 0.9 V fell 17% at ff_hot.
- A cascode on each diode, biased from a stack of a replica of the summer's booster and a diode of cascode density (fed by two VBP units), with the diodes at their design width ratios: worst weight 1.97% at tt and 7.8% at ff_hot on the schematic (W_2 high at ff_hot in both this and the committed design), at the cost of nine devices, a new bias line and a VBP port on the bank. It holds the diode's drain near S, but leaves no margin at tt, so it was not kept.

## Falling steps

**Falling steps three times the rising one.** After VCTRL fell from 0.9 to 0.1 V, IOUT took 1580 ns to settle to 1% at tt on the schematic (`signoff sim signoff/cuneslope.toml settle_fall --schematic`), and 847 ns after a step from 0.5 V. Four causes were found by simulation at tt on copies of the schematic, with a node held by an ideal source where that told a cause apart:
- When segments 2 to 6 turn off, their removal cascodes fall into triode and kick VNC down by about 40 mV. The VNC stack ran at 0.5 uA and recovered with a time constant of about 500 ns. With VNC held ideally the step took 916 ns. The stack now runs at I_U, 32 units.
- The removal units of those segments kicked VNU down by 2.5 mV, which moved every copy of I_U (floor, breakpoint legs, I_Q) by about 7% for a few hundred ns. Their gates now take a line of their own, VNUR, from its own I_U diode, so the floor and the legs stay on a quiet VNU.
- A 10 ns step at VCTRL made the converter's amplifier slew, and VX rang by about 0.12 V for 200 ns even with the rectifier inputs held. Rectifier 1's follower turned off and on with it, so the removal excess pulled D1 down to 0.11 V, and its 80 nA took hundreds of ns to recharge it. R_U is now split in two halves with 1 pF at the middle, a 17 ns pole that the loop can follow.
- The output mirror's gate-line capacitor, 10 pF against the diode's gm at 2 uA, made a 170 ns pole, which alone held the falling step near 1050 ns once the three causes above were mended. It was cut to 3 pF, still above the 2 pF that the supply ripple needs on the schematic (DR-9), where the ripple bench gave 2.36%, 1.59% and 2.14% at tt, ss_cold and ff_hot. With the redrawn core it had to go back to 10 pF (see Supply ripple through the redrawn core).

With 3 pF the falling step settled in 430, 532 and 394 ns at tt, ss_cold and ff_hot, and the step from 0.5 V in 509, 496 and 432 ns (schematic). The gate-line capacitor was tried at 10, 4, 3 and 2.4 pF (1047, 517, 429 and 381 ns at tt), a separate cascode line for the removal cascodes gave 477 ns against 375 ns without it, and moving breakpoint 1 down to 0.0333 V, so that segment 1 carries four times more current at 0.1 V, gave 1520 ns before the other repairs and was not kept. A resistor before the gate-line capacitor, a follower driving the gate line and a gate capacitor that follows the current were ruled out on paper: the first still charges through the diode's 1/gm, the second puts its pole inside the mirror loop, and the third changes by a factor of 2 against gm's 6. The conflict that remains is that the ripple is judged at midscale while the falling steps end at 2 uA, where the gate-line pole is slowest.

**Weight mirror as unit ratios.** The bank was rebuilt on copies of the schematic three ways, each with integer unit ratios within 0.9% of the design weights (outputs to diode units 25:8, 12:5, 13:3, 23:3, 17:5 and 6:1), and run through `signoff sim signoff/cuneslope.toml model --schematic` at each corner:
- Plain units of 0.15 to 0.65 um by 2 to 2.5 um, with each segment's total diode W/L near today's: 7.85%, 7.00% and 16.1% at tt, ss_cold and ff_hot. Once the width trim is gone the mirror's drain-voltage loss shows in full, and the narrow units raised the floor at ff_hot from 2.35 to 2.93 uA through their leakage.
- Self-cascode units (an upper device on D over every unit) with uppers of L = 0.5 um at 20 times the lower's W/L: 4.13%, 4.04% and 12.0%.
- The same with uppers of L = 1 um at 30 times the lower's W/L: 2.20%, 1.76% and 13.0%. D1 then carried about 109 um2 of gate against about 8 um2, so the step from 0.5 V took 740 ns at tt, and the idle segments leaked 355 nA at ff_hot against the 300 nA row.

The self-cascode equalises the lower devices' drain voltages, but the lower device sits near triode, so the upper's DIBL still leaves 1 to 2% of mirror error. None was kept. The error at ff_hot does not come from the mirror at all: with ideal weight mirrors (controlled sources of the design gain) in place of the output legs, the model bench gave 0.70%, 0.45% and 9.45%. At ff_hot the removal leg of segment 2 is 2.9% short at D2 = 0.15 V and reaches its full current only above about 0.28 V, while the weight diode already conducts 40 to 140 nA between 96 and 150 mV, so each knee is rounded over the window in which the model bench fits its segment lines. Raising the diode's onset cannot mend it: at ff_hot the onset rises only about 28 mV for each halving of W/L, a cut of about ten times would be needed, and the headroom at ss_cold (D below about 0.63 V at 3 uA) allows about 2.5 times. The weight row at ff_hot therefore needs a removal whose compliance lies below the diode's onset, which is open.

**Knees below their design voltage.** The model bench put every knee 4.4 to 6 mV below its design voltage at tt on the schematic. A DC deck of the model bench's core and summer, reading every device current, split the offset of each segment's diode current at its design knee into its parts. The turn-down copy runs about 0.7% high near the knee, because Mkc (four times Mc's W/L, no body effect) holds the copy 48 to 63 mV above Mt's Vsd there, which moves every knee down by 1.9 mV at every corner. The removal legs fall 0.3 to 1.8% short of 2 I_Q, because D at the knee (0.18 to 0.33 V at tt, 0.13 to 0.26 V at ff_hot) is below the removal stack's headroom, which moves the knees down by up to 5.6 mV at ff_hot. The weight mirror's ratio drifts with D while its outputs sit at S, a further 1.5 to 4 mV. The VX offset moves the knees up, and the dead zone plays no part. At ff_hot the same lack of headroom makes each segment put out 110 to 280 nA already 30 mV below its knee, which bends the fitted line below it, so the model bench places knees 2 to 4 there 2 to 4 mV above the diodes' own onsets. The inverter repair below lowered the worst knee to 4.94, 3.95 and 5.38 mV at tt, ss_cold and ff_hot as a side effect. A copy cascode of twice Mc's W/L matched the copy better near the knee (5.34, 3.80 and 5.79 mV) but ran the copy 1.15% low at the top and was not kept. The cause at ff_hot is the same removal compliance that rounds the knees there (see Weight mirror as unit ratios). The removal split between the copy's drain and D (below) brought the row within 5 mV at every corner.

**Removal legs short of 2 I_Q at ff_hot.** At ff_hot a VNU unit's Vgs at I_U/32, and so the drain voltage at which the VNC line holds every copy, is only 95 mV, and the removal stack needs about 0.2 V in all, while the weight diodes of the worst segments start to conduct at 0.13 V. Test decks of one 16-unit leg with its master and gate line (schematic, each corner's process and temperature) gave 0.954, 0.980 and 0.995 of the ideal current at D = 0.13, 0.16 and 0.20 V at ff_hot, and 0.893 to 0.945 at ss_cold. Three ways to lower the compliance were tried:
- A gate line below VNC from a plain diode master leaves the removal units short of their master at every D (0.967 and 0.936 of the ideal current at 2 and 3 times the cascode density, D = 0.3 V, ff_hot), and a master cascoded on the same line drops into triode, because its drain cannot rise above its own 0.1 V gate.
- A line VNCR of its own for the removal cascodes, with fingers twice as wide and half as long on a diode of the same fingers, 32 units at I_U and 2 pF: knee_err_mv 4.88, 4.34 and 4.56 at tt, ss_cold and ff_hot, w_err_pct 0.51, 2.72 and 10.73% (model bench, schematic), idle leak 211 nA at ff_hot. VNCR carries only the removal cascodes, so the charge that they dump at a falling step moves it much further than VNC, and the falling step took 531 ns at tt on the schematic against 367 ns.
- The same with segment 1's removal cascode left on VNC: 483 ns at tt, knee_err_mv 4.67 at ff_hot, w_err_pct 10.74%.
None of these three was kept, because the falling step would miss its row with the core extracted and the weights at ff_hot hardly moved. What is left is a weight diode whose onset sits higher, which the headroom at ss_cold limits (see Weight mirror as unit ratios), or a level-shifted master that lets the removal units run matched at a lower Vds.

**Removal split between the copy's drain and D.** The shortfall that rounds each knee scales with the current that the stack on D must carry where it leaves saturation. The removal does not have to leave at D in whole: every fold copy carries at least its rectifier's idle I_Q, so part of that I_Q can leave at the copy's drain C, about 0.9 V up, where a cascoded leg never nears triode. Each removal leg now keeps 10 of its 16 units on D (I_Q + I_Q/4, the excess unchanged) and puts 6 (3 I_Q/4) on C, with one cascode finger a unit on VNC and the units on VNU, since they stay saturated. The quarter of I_Q left in the copy's cascode at idle keeps it conducting, with 25% of margin against the mismatch of the two copies of I_Q. With the model bench on the schematic (`signoff sim signoff/cuneslope.toml model --schematic`, one corner at a time):

| removal | knee_err_mv tt / ss_cold / ff_hot | w_err_pct tt / ss_cold / ff_hot | settling at ss_cold (ns) |
|---|---|---|---|
| 16 units on D (before) | 4.94 / 3.95 / 5.38 | 0.30 / 2.91 / 10.98 | 399 |
| 9 on D, 7 on C | 4.12 / 3.69 / 4.33 | 0.59 / 2.85 / 9.14 | 287 |
| 10 on D, 6 on C (kept) | 4.23 / 3.71 / 4.24 | 0.54 / 2.85 / 9.40 | 305 |

The settling column is the settle bench's rising step on the schematic. The rising step is faster because D has less removal to overcome when a segment turns on. The 9 and 7 split left one odd unit of each leg off the centre of the NMOS array (1.01 um for Mr1 to Mr4 against the 1 um row) and drew the core at 64,805 um2, so the even split was kept: every removal group sits on the array's centre and the core is 63,321 um2 (`signoff run signoff/core.toml`). With the core extracted, `signoff sim signoff/cuneslope.toml model` gave knee_err_mv 4.22, 3.69 and 4.23 and w_err_pct 0.80, 2.96 and 9.64% at tt, ss_cold and ff_hot, and the settle bench 369.7 ns at ss_cold against 495.5 ns before. The replicas bench (schematic) puts the idle diodes at 9.2, 7.8 and 12.0 mV and the idle leak at 3.5 nA, 0.04 nA and 133 nA at tt, ss_cold and ff_hot, against 238 nA at ff_hot before; the legs on C run 2.6% high at ff_hot, with the fold's sinks (2.35%), whose drains also sit high. The weights at ff_hot still miss, and the rest of that error is the removal left on D and the mirror (see Weight mirror as unit ratios).

The whole CI run of revision c39c16c (core extracted) then gave knee_err_mv 4.22, 3.69 and 4.23, w_err_pct 0.80, 2.96 and 9.64% (W_6 low at ff_hot), and caught the short breakpoint leg at 13.0 to 15.2 mV, against 4.94, 3.93 and 5.39 mV, 0.70, 3.02 and 11.22% in the whole CI run of revision b476dfb. In the same pair of runs the rising step went from 463, 495 and 433 ns to 329, 370 and 297 ns, the supply ripple from 3.19, 3.67 and 3.02% to 2.61, 3.03 and 2.46%, and linearity at ff_hot from 0.294 to 0.168 dB. Three figures moved the other way, each still within its row: the fold loop's phase margin fell from 56.2, 54.7 and 58.3 to 51.1, 49.5 and 53.0 degrees (row 45 degrees), whose cause was not traced; the turn-down copy runs 1.22 to 1.26% above Mt against 0.86 to 0.90%, because its cascode carries only I_Q/4 at idle and gives the copy more Vsd there; and the worst of the 100 mismatch samples at tt is 0.968 dB against 0.903 dB, with a mean of 0.44 dB against 0.42 dB.

**Operating point lost at ff, 1.32 V, -20 C.** With the removal split, `make crossings` found no operating point at that crossing: in the law, codes, loop and replicas benches ngspice's gmin stepping, source stepping and transient operating point all failed and left every node at NaN, while the power-up bench's transient start-up settled (2.26 us) and revision 26f1641 converged in the same codes bench. Each copy drain C_k now feeds a sink and is fed by the turn-down copy alone, which the stepping does not find. With the copy drains started near their working point, `.nodeset` at 0.95 V on C1 to C6 in lawgen, the law and codes benches converge there (0.213 dB, every code row met, `signoff sim benches/crossings.toml codes law --corner ff_cold_high --schematic --samples 0`), and the law bench with the core extracted gives the figures of the whole CI run of c39c16c to the last digit at tt, ss_cold and ff_hot. Raising gminsteps and srcsteps to 100 and itl1 to 500 did not help. The next crossing run then lost the operating point of the iref loop bench at ss, 1.32 V, -20 C (the iref_loop_fast_cold row, at the ss_hot_low crossing). There a nodeset of 1.07 V on the copy drains, or 0.95 V with the rectifier inputs at 0.42 V, converged, so lawgen also starts IN1 to IN6 at 0.42 V, near the inverters' trip point at every corner and supply: 90.1 degrees at that crossing, the law and codes benches at ff, 1.32 V, -20 C as before (midscale 12.8298 against 12.8299 uA), and the law bench at tt with the core extracted unchanged.

**Inverter source in triode at the ends of the range.** XMsp is saturated only while the pull-down draws its full current. When a rectifier is driven hard, G must reach 0.74 to 0.80 V or 0.06 V, and with 4 uA and a 1 um XMin, IN rose about 50 mV above the trip point, so XMsp sat 33 mV inside triode at ss_cold (op bench, schematic). A 4 um XMin gave +10 mV but lowered the trip point to 0.38 V, and the rectifier loop lost its DC gain at ss_cold. A 32 um XMip made the margin -91 mV. The inverter now runs at 3 uA (three VBP units) with a 2 um XMin: +199, +15 and +401 mV of margin at tt, ss_cold and ff_hot, with the rectifier loop at 55.9 degrees or more.

## Mismatch

**Law spread by the converter's replicas.** A 30-sample run at tt on seeds other than the project's was reported at 1.227 dB against the 1.2 dB matching row, while the worst of the project's own 100 samples was 0.968 dB. Two things hid it. The law measurement fitted only the sweep points inside 0.1 to 0.9 V, and through the bench's 1 kOhm these stop about 4 mV short of each end, where the worst deviation of a mismatched law often lies; the fit now takes IOUT interpolated at both ends. And the first knee, 16.7 mV below the range by design, had a sigma of 12.7 mV, so a few percent of samples put it inside the range. With the new fit, the 100 samples of the circuit of revision 305360d (core extracted) read 0.998 dB at worst and put the first knee at 0.1176 V at mean plus three sigma, which the row first_knee_spread holds below 0.1 V.

The cause was found with mismatch switched off (mm_ok = 0) on every device but one group, 30 to 40 samples a group on copies of the schematic of revision 69a78a4 at tt. The table gives the largest sigma, over VCTRL, of the law's deviation from its own line, and the sigma of the first knee. With every device drawn, the same runs gave 0.30 dB and 12.8 mV.

| group | law (dB) | first knee (mV) |
|---|---|---|
| NMOS units of the converter's replicas (1 um by 2 um) | 0.190 | 5.8 |
| PMOS units of the converter's replicas (4 um by 1 um) | 0.133 | 7.8 |
| weight mirror, segment 1 | 0.138 | 0.9 |
| weight mirror, segments 2 to 6, each | 0.022 to 0.047 | 0 |
| the converter ota's output units, which the replicas copy | 0.081 | 4.1 |
| rectifiers' fold and turn-down copies | 0.081 | 3.6 |
| removal legs, breakpoint legs and floor | 0.064, 0.050, below 0.03 | 2.1, 2.6, below 1 |
| the converter ota's other devices, the reference's ota, the reference's other devices | 0.029, 0.028, 0.027 | 2.6, 2.1, 2.3 |

A replica unit of 2 um2 (NMOS, 2.8 mV of threshold sigma) or 4 um2 (PMOS, 1.1 mV) copies its master only to about 2 to 3.5% at the currents of the law, against the 1% of the architecture's matching budget, and its error moves its rectifier's knee by 4 R_U times the current error and scales its segment's slope. The output units and the replicas are now 8 um by 2 um (PMOS) and 2 um by 4 um (NMOS), at the W/L of the old units, which halves their current mismatch. Four times the gate area on GP and GN slowed the converter loop to a 5 MHz crossover, and the rising step took 337, 359 and 332 ns at tt, ss_cold and ff_hot on the schematic against 284, 305 and 280 ns. The converter's ota now repeats its first stage and class AB bias twice (k = 2), which doubles the drive of the gate nodes, and its compensation capacitor is 800 fF. On the schematic that gave 297, 319 and 291 ns and 58.7 to 80.8 degrees of loop margin. Three other sizes were run and not kept:
- PMOS units of W/L 1 (4 um by 4 um, or 3 um by 3 um with 1.5 um by 3 um NMOS units) in stronger inversion: VX sat 2.21 and 1.98 mV below VREF at ff_hot and VCTRL 0.1 V, against the 2 mV of the vx_offset row.
- Larger NMOS units alone: the PMOS path, then much faster than the NMOS path, left the converter loop 17.5 degrees at ss_cold and VCTRL 0.1 V.
- The doubled first stage with the old 300 fF: 26 to 46 degrees.

Segment 1's weight mirror is the next part. Four copies of its diode and outputs in parallel lowered D1, so that its removal stack left saturation sooner at ff_hot, and the law there read 0.33 dB against 0.17 dB (schematic). The same mirror at twice W and L held D1, but its diode width had been trimmed at tt for the drain-voltage error of a 2 um device, so W_1 ran 1.8% high and knee 1 5.05 mV low at tt (model bench, schematic), against the 2% and 5 mV rows. Neither was kept, and the weight mirror is unchanged.

The first knee was also given more room: breakpoint leg 1 carries one unit more (20 + 8 units), which puts knee 1 at 0.0667 V, and the floor is cut from 29 to 26 units so that IOUT stays at 2 uA at 0.1 V. The law from 0.1 to 0.9 V does not change. The law bench now sweeps from 0 V, so that its floor point lies below the knee in every sample, and the model bench reads the floor from 15 to 35 mV.

With both repairs, the whole CI run of revision 0f679ba (core extracted) gives 0.628 dB at worst over the 100 samples at tt, 0.613 dB over the first 30, a mean of 0.394 dB, and the first knee at a mean of 63.0 mV with a sigma of 11.0 mV (0.0959 V at mean plus three sigma). In the same run the rising step took 336, 383 and 256 ns, the converter loop kept 58.7 degrees or more, the supply ripple fell to 2.25, 2.58 and 2.15% and the falling steps to 1177, 1203 and 1019 ns, the weights moved to 0.81, 3.05 and 9.94% (9.64% at ff_hot before), and the supply current rose from 106.3 to 119.0 uA. Two more 30-sample runs at tt, at seeds 5001 to 5030 and 5031 to 5060 (ngspice on copies of that run's law deck with the core extracted), gave 0.639 and 0.512 dB at worst. On the schematic, the largest sigma over VCTRL of the law's deviation from its line, over the same 100 seeds, fell from 0.26 to 0.20 dB.

## Summer and output

**Summer over-compensated.** A 2.4 pF capacitor on the booster output gave 83 to 91 degrees but a 1.8 MHz crossover, and B slewed slowly. It is now 1.1 pF, giving about 4 MHz and 89 degrees or more.

**Supply ripple over 2%.** Mrc's drain and gate-drain capacitance (40 um wide) coupled VDD steps onto the outmirror gate line. Mrc was narrowed to 20 um and the gate-line capacitor raised from 2 to 3 pF. The whole circuit still showed 4.0% at tt and 5.2% at ss_cold against the 5% row, because most of the ripple entered upstream. With the converter, reference and inverter paths mended (see above), Mrc's current still moves 8 to 11% peak to peak at 10 MHz, and the gate-line capacitor, with the diode's 3 kOhm at midscale, is the filter that remains. It is now 10 pF (a 5 MHz pole), which gives 1.28% at tt, 1.60% at ss_cold and 1.93% at ff_hot, and adds about 15 ns to the settling.

**IOUT capacitor against the route's coupling.** The output mirror is not drawn, so the coupling of IOUT and its route to VDD cannot be extracted. The ripple bench takes it as a parameter instead, c_route, a capacitor from IOUT to VDD that is zero in every signoff run. With the 4 pF IOUT capacitor, `signoff sim signoff/cuneslope.toml ripple --corner ss_cold --schematic --at c_route=0,30f` at revision 7aadfb6 gave 1.91% with no coupling and 2.49% with 30 fF, twice the top of the architecture's estimate, so each 10 fF adds about 0.19% at the worst corner. A larger capacitor would slow the settling at the bottom of the range, where the load's 1/gm is largest. The 4 pF stays, and the datasheet gives the coupling that the route may add.

**Output mirror cascodes in triode at ff_hot.** VCP is fixed against VDD, so at ff_hot and low IOUT the diode-side cascodes XCD1 to XCD4 sat in triode (-236 mV of margin, diode unit at 0.234 V of Vsd against the output unit's 0.494 V, op bench on the schematic). The cascode gates and the output switches now take VCT, which follows D one NMOS follower Vgs down, with the follower at IOUT/16, so diode and output units sit at matched Vsd (139.6 and 146.4 mV at ff_hot, 0.1 V). The margin is +16 and +56 mV at tt and ss_cold. At ff_hot it is -35 mV, because the diode's Vsg at 0.5 uA a unit (0.224 V) is below the two saturation voltages together (0.256 V), and no unit W/L that keeps D 0.47 V above VSS at 64 uA and ss_cold closes that gap (20 um by 2 um gains 17 mV). The line also shortened the falling steps at tt and ff_hot.

**Decoder output on an input net.** ENB2 equals RNG1, and a SPICE subcircuit cannot join two ports without an element between them, so synthesis inserts a buffer (insbuf) on that output.

## Core layout

Figures here come from `signoff run signoff/core.toml` and from Magic's own DRC while the core was drawn.

**Instances placed inside a device cell.** Magic's getcell places into whichever cell was loaded last, so the first instances landed inside a device cell. The script now loads the top cell before it places anything.

**A second run drew over the first.** Magic's load reopens a .mag that is already in the folder, so a rerun drew on top of the old cells and LVS broke. `make layout` now starts from an empty build/layout.

**Vias narrower than 0.2 um.** Via centres off the 5 nm grid rounded their two edges apart, and the centre of a label box one grid unit wide put a via 5 nm off its contact column. Instances now sit on a 10 nm grid, and pins are read from the lower-left corner of the label box.

**A width the generator cannot draw.** The generator centres the channel, so widths come out in 10 nm steps, and Mb3 (then 0.315 um) was drawn 1.6% wide, which LVS refused. The script drew the 10 nm floor and added the rest as a strip on the bottom edge. The unit-built bank has no such width left.

**rppd not recognised.** Magic writes rppd with neither pSD nor EXTBlock. layout/rppd_implant.py covers the resistor's poly, grown by 0.2 um, with both layers. Covering GatPoly alone left the resistor body bare.

**Metal and MIM rules in the kit's deck.** Narrow contacts, short gate contacts and the resistor heads' own vias broke the Metal1 and Metal2 minimum area, so source, drain and gate pins got small pads and the resistor heads lost their inner vias. TopMetal1 may not cross a MIM edge (MIM.e) and Via4 may not land on the bottom plate (MIM.i), so the top plate leaves through TopVia2 and TopMetal2 and the bottom plate through a Metal5 tab. Single-pin tracks got a minimum length, the tie strips full Metal1 (M1.c1), and the 0.25 um Mp its gate pin on a Metal2 jog beside the source.

**Magic's slot rule on the VNC capacitor.** The 36 um top plate of XCgn passed the kit's KLayout deck but broke Magic's Slt.c, which asks for slots in TopMetal1 wider than 30 um. The capacitor is now two 25.5 um plates in parallel (1300.5 um2 against 1296 um2), and both DRCs are clean.

**Inner nodes lost in the extracted core.** The op bench read inner nodes of the starved inverter (xr6.b), which the extraction merges or renames, so the bench failed on the extracted core. It runs in signoff/copies.toml, on the schematic, with the replicas bench that reads device currents for the same reason.

**An extracted sweep that jumped at ss_cold.** On an intermediate layout, the extracted ss_cold law lost its operating point, fell back to a transient one and jumped once at 0.370 V (IOUT 9% high, 0.645 dB). The committed layout converges directly (0.251 dB). The cause was not found, so the law bench's monotonic and smallest-step rows are the guard against it.

**Supply stacks of one cut.** The first mesh tied each TopMetal1 strap down through stacks of 0.6 um squares, which hold one cut a level, about 38 Ohm a stack at typ, and `layout/drawn.py` found 84.6 Ohm from the VSS pin to the worst source. Part of that was the measurement, which had counted the contact of a shorted dummy finger that carries no current. The strips now carry bars of vias two cuts high, the TopMetal2 mesh is 4 um wide with two cuts at each crossing, and each supply pin sits at the foot of its strap nearest the weight mirror, which draws most of the current. The drop at VCTRL 0.9 V fell from 0.28 mV to 0.09, 0.15 and 0.05 mV with the kit's typ, wcs and bcs sheet sets. A dense nodal solve of the 25,700-node network needed 10 GB, so the script solves it by sparse conjugate gradients.

**Odd units far from the centre.** The first arrays put each device's odd unit in the free slot nearest the middle by slot index, which in raster order is the far end of a line, 66 um out, and tiles of unequal size were aligned by their corners, so the arrays were not symmetric in space. Odd units are now placed first, one in the centre slot where there is one and the rest in mirrored pairs nearest the centre, and every tile is centred in a slot of one size. Every matched device is then within 0.19 um of its array's centre (drawn bench in the whole CI run of revision c39c16c), except the weight diodes Md_k, each a single device, of which only one can sit at the centre, and segment 1's three output legs Mo1 (2.26 um), whose odd unit cannot take the centre slot that Md1 holds. An earlier version of this note said 0.18 um for every group but the diodes and left Mo1 out; the drawn bench of revision b476dfb already gave 2.26 um for it.

**VDD trunk beside signal trunks.** The VDD Metal5 trunk ran the full height of the core, and whichever signal trunk was routed 0.6 um beside it picked up 12 to 19 fF (18.97 fF on D1, 12.3 fF on S, `make coupling` on the extracted core). The VDD trunk now keeps 2.4 um from every signal trunk.

**Cascodes spread with their units.** With every cascode finger drawn above its unit, and the units spread over the array for common centroid, the diode nets D_k reached every line of the array (89 to 258 fF of wiring), and the rising step took 542.6 ns at tt with the core extracted against 372 ns on the schematic. Removing only the wiring of D1 to D6 from a copy of the extracted netlist gave 404 ns. The cascodes whose drains are signal nets (removal legs on D_k, breakpoint legs on IN_k, the floor on S) are now compact rows beside the weight mirror and under the rectifiers, the mirror sits next to the rectifiers, and each emptied tile keeps a shorted dummy finger. The diode nets fell to 51 to 156 fF, the inputs to 40 to 65 fF and S to 89 fF, and the spread moved to the cascodes' source nets, whose capacitance matters little.

**Supply ripple through the redrawn core.** With the redrawn core, the gate-line capacitor at 3 pF and 4 pF on IOUT, the whole CI run of revision 9e4d5eb gave 8.65%, 9.99% and 8.09% of supply ripple at tt, ss_cold and ff_hot against the locked 5%, while `signoff sim ripple --schematic` gave 2.19% at tt. VX and IN4 moved by about 18 mV peak to peak in both views, but Mrc's current, the bank's summed output, moved by 26.9% with the core extracted against 11.1% on the schematic, and the gate line's Vsg by 6.5 mV against 2.0 mV. Runs on copies of that extracted netlist, 1.3 us long and measured from 0.8 us (8.64% at tt against the full bench's 8.65%), traced it further. Turning every coupling capacitor of the core into loads on VSS gave 11.6%, and only those to nets that follow VDD 12.3%, so the couplings help the nets follow VDD and no single coupling is the cause. Without the well junctions the ripple rose to 10.1%, the converter's split resistor changed nothing (8.68%), and VCP in place of VCT on the output cascodes gave 7.44%. The charge that the core puts into S at each edge is integrated on the gate line, so its capacitor sets the result: 10 pF gave 4.79% at tt. With 10 pF on the gate line and 8 pF on IOUT the copy gave 3.63% at ss_cold, against 6.96% with 3 and 8 pF and 6.01% with 6 and 6 pF, and the rising step at ss_cold took 495.5 ns (483.9 and 486.2 ns with the other two). The capacitors are now 10 pF and 8 pF. The cost is the end of every step down to 2 uA, where the two poles are slowest, so the falling steps stand open.

## Benches

**Inner loops could not be opened.** A two-way injection needs a series source at a cut, which a bench cannot insert inside a subcircuit. Every amplifier loop therefore closes through a pair of ports one level up (VX/FB, R/RFB and B/BG in lawgen, T1/TG1 and G4/GF4 in core), and the cuneslope top joins them. The loop benches instantiate lawgen with one pair open.

**Ramp lag and ripple paths.** The ramp bench prints lag_mv_k, the distance in VCTRL by which the rising half trails the falling half at the current that the falling half has 30 mV above design knee k. The ripple bench logs the peak-to-peak of VX, the VPU line's Vsg and IN4 in mV and Mrc's current in percent of its mean.

**Ripple bench over the run limit.** With the core extracted, the ripple bench's 50 ps steps over 3 us made ff_hot take more than signoff's 30 minutes in a whole run that shared the machine with the crossing runs, and the row got no value. The bench now has `minutes = 60`. Alone on 8 cores, in CI, it took 1220 s at tt and 1609 s at ff_hot, which sets the length of the whole CI run. That made the whole `.ci/run` 30 min 36 s, over its 30 minutes. The bench spent its first microsecond on a quiet supply, which the operating point already gives, so the ripple now starts at t=0 and the same ten periods, after 1 us of ripple, are measured at 1 to 2 us. Run alone at tt with the core extracted (`signoff sim signoff/cuneslope.toml ripple --corner tt`), it gives 3.7909% against 3.79% before. The ripple bench is listed first in signoff/cuneslope.toml so that its three corners start at once, and `make signoff` runs the three configurations side by side. The whole `.ci/run` on a fresh clone then took 17 min 40 s, with the ripple bench at 749 s at tt and 1001 s at ff_hot.

**Crossing runs stopped at the first missed row.** signoff sim exits 1 when a row is missed, so `make crossings` stopped after the first crossing with a miss and wrote no table. The loop now goes on, and scripts/crossings.tcl fails only when a crossing wrote no table.

**A second DC solution after a transient operating point.** With the converter's larger units, the crossing runs gave knee shifts of -3.05, 1.18 and 5.40 mV at ss, 1.08 V, -20 C with bcs passives (`make crossings`, schematic), while every other corner gave 4.2 mV a step. There ngspice's gmin and source stepping failed at the codes bench's midscale operating point, which fell back to a transient operating point (12.93 uA, as in the law bench), and the base sweep that followed it without a reset found another solution, 9% off in IOUT (9.37 against 10.28 uA at 0.44 V). Without the 0.95 V nodesets on C1 to C6, gmin stepping converges there, and a transient started from the other solution settled on the first within 5 us, so that solution is not a state the circuit holds. The base sweep now starts from its own operating point, as the coded sweeps did: 4.23, 8.45 and 12.67 mV at that crossing.

**ngspice control values lost between analyses.** A vector made with `let` belongs to the plot of the analysis that made it, so a later `op` or `dc` could not see a reference value. The codes bench carries such values in variables.

## Decoder flow

**Power grid wider than the first core.** With a core of 35 um, the platform's power grid script stopped with PDN-0185, because its TopMetal1 straps (13.6 um of offset and 40 um of strap width) need more core width than that. The core is now 60 um square in a 95 um die.

**Density markers from the flow's own deck.** `make drc` with the platform's minimal KLayout deck gave 15 markers on the decoder routed in a 120 um die, every one a density rule (M1.j/k to M5.j/k, their fill rules, AFil.g and GFil.g) that judges the metal and active cover of the whole layout. The flow's metal fill (USE_FILL) left 13 of them on the 95 um die. These rules belong to the chip after its fill, not to a block of a few cells, so flow/flow.tcl runs the kit's own deck (main and extra rules) with its density rules turned off, which found no marker in `signoff sim signoff/cuneslope.toml flow --corner tt`.

## Model

**Weights off their design ratios.** The model bench takes each W_k from the rise in slope of the law where segment k turns on, divided by the replicas' transconductance. At revision 2af3fac, before the diodes were rescaled to the repaired copy, `signoff sim signoff/cuneslope.toml model` with the core extracted put the worst weight 2.44% from its design ratio at tt (W_4 low, W_2 and W_3 1.8% and 1.6% low), 3.45% at ss_cold and 12.9% at ff_hot, against the 2% of the weight_ratios row. Fit windows moved by 10 to 20 mV keep the worst weight between 2.31% and 2.49% at tt, so the measurement is not the cause. Leg currents read in a probe deck with the schematic core at tt show that each segment's own weight, within its own segment, is within 1% of design for segments 1 to 4 and 3.5% high for segments 5 and 6. An earlier segment's increment then shrinks as its current rises: segment 1 gives 3.12 in its own segment and 2.46 in segment 6. Two stages compress. The turn-down copy of segment 1 passes 0.984 of Mn's increment at low current and 0.798 in segment 6, as its Vsd falls, and the weight mirror's ratio falls from 3.21 to 3.08 as D1 rises from 0.26 to 0.42 V while its output legs stay at S (0.28 V). The slope of the law at a knee therefore rises by less than the new segment's own weight. This is open. A repair must hold each output leg at its diode's drain voltage and the turn-down copy at Mt's Vsd.

**Model bench without the well ports.** The core gained the ports C1 to C6 for its copy wells, and the model bench, whose own deck instantiates the core by hand, stopped with "Too few parameters for subcircuit type core". The deck now passes C1 to C6 and adds the well junctions, as the top level does.

**Model gain halved at x1.** When the model was made to take the decoder's enables, `en[0] + en[1]` was added at one bit before it became a real, so the x1 code gave half its gain. The model's tests caught it before it was used. Each enable is now multiplied by a real first.

## Supply ripple in the drawn core

**Supply ripple through the drawn core's wiring.** These runs were made at revision 9cc6520, before the turn-down copy repair. The extra ripple of the extracted core was traced at tt with ngspice on copies of the extracted core netlist that `signoff sim signoff/cuneslope.toml ripple --corner tt` writes, each run 1 us long and measured from 0.6 to 1 us. That shorter run gives 3.77% against the full bench's 3.79%, and 1.34% on the schematic against 1.28%. With every wiring capacitance of the core removed it gives 1.53%, so the drawn devices add little and the wiring carries the rest. About half of the excess is coupling from nets that follow VDD into nets that follow VSS. The fold nodes move with VDD (T1 by 60 mV and T6 by 48 mV peak to peak), and their Metal4 tracks and Metal5 trunks run beside the fold sink node of rectifier 1, D4, FL and VNC (19.0, 15.4, 8.5 and 5.1 fF from T1 alone). Moving the couplings of T1 to T6 into those nets over to VSS gives 2.67% (3.05% for T1 alone), and splitting every coupling between the two kinds of net into a load on each net's own rail gives 2.60%. Moving the couplings of VDD, VBC or the PMOS bias lines makes it worse (4.21%, 4.12% and 4.11%), probably because those couplings help the rectifier inputs follow VDD. The other part is the load on the rectifier inputs, 80 to 119 fF of wiring on each of IN1 to IN6 against the 20 fF estimate. The inverter's trip point follows VDD, so each input has to be recharged at every edge, and the likely path for that charge is through the followers and the fold into the copies. With every coupling turned into a load on its rail the copy gives 2.48%, and 2.04% once the inputs' loads are removed as well, so the layout alone cannot bring tt under 2%.

Three repairs were tried on copies of the project. Each figure below comes from `signoff sim signoff/cuneslope.toml BENCH --corner tt` on that copy, with the core extracted. The law bench gave the same figures in every copy (0.198 dB, 29.68 dB, 11.466 uA at midscale, 0.274 dB at BP = 11), and the unchanged revision gave 313 ns of settling in the same kind of run.

| repair | ripple at tt (%) | settling at tt (ns) |
|---|---|---|
| tracks of nets that follow VDD (VDD, PMOS bias lines, fold nodes, the rectifiers' PMOS inner nodes) packed above the others in each channel with one spare track between, and their trunks two pitches from the others | 3.04 | 325 |
| the first repair with IN1 to IN6 as a third class of their own, which cuts their wiring in all from 547 to 439 fF | 3.01 | 320 |
| the second repair with the output mirror's gate-line capacitor raised from 10 to 20 pF (XCG 116 um square) | 2.0008 | 353 |

The first two layouts pass `make rules` and `signoff run signoff/core.toml --only drc,lvs,pex`. None of the three reaches 2% at tt, and ss_cold ran 1.23 times tt in the whole run, so none was kept. Closing the gap needs an input whose trip point follows VDD less, or a gate line filter larger than 20 pF.
