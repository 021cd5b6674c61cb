# tsense_bias and tsense_ptat

Both cells are sized by `multat size spec/tsense.spec` (doc/solver.md gives the method) and drawn from the spice/sizes.tcl it writes. Figures below name the commit and command that made them.

## Current source

tsense_bias is a beta multiplier in weak inversion. The PMOS mirror MbP1/MbP2 forces equal currents into the diode stack MbN3 over MbN1 and into MbN2, which is four units of MbN1's size and has Rb in its source. The loop settles where Rb carries m VT ln 4, with m the source-referred slope of the NMOS units, so Rb carries about 50 mV. The solver gives Rb the length at which the larger of the two mirror units carries 6 nA at tt and 5 C: 1122 um of xhigh_po, 0.35 um wide, drawn as one serpentine of 10 segments of 111.73 um. The gate lines vbp and vbn leave the cell for the mirrors of the other blocks, and one unit on either line (5/2 on vbn, 5/4 on vbp) copies the branch. The stack branch carries about 2 percent less than the MbN2 branch at tt, because MbP1 works at VDD - vc (about 0.58 V) and MbP2 at its own VSG (about 0.93 V). The solver takes that from the drain-shift tables. The bench reads the stack branch through a unit mirror on vbn.

The start-up circuit is static, so a DC operating point never lands in the zero-current state. MS2 pulls node x up while the sense node vs is low, and x turns on MS1, which pulls vbp down, and MS4, which injects into vbn. vs is the top of a stack of three diode-connected nfets, MS7 to MS9, fed from vbp by the series pair MS5 and MS6. While the source is off the feed carries nothing and vs stays low. Once it runs the feed carries about a quarter of a unit, the stack would stand near or above the supply, and vs sits within 0.42 V of VDD, so MS2 passes under 2 percent of what MS3, a unit of the vbn mirror, sinks, and x stays at ground. The kick on vbp also turns on every feed of the PTAT generator, which charges its large gate lines within about a microsecond (Start-up). In operation the start-up draws at most the feed's current, 1.4 nA at tt and 5 C.

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp | PMOS mirror gate line |
| vbn | NMOS mirror gate line |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MbP1, MbP2 | pfet | 5/4 | 1 | vc vbp VDD, vbp vbp VDD |
| MbN1 | nfet | 5/2 | 1 | vbn vbn VSS |
| MbN3 | nfet | 5/0.5 | 4 | vc vc vbn |
| MbN2 | nfet | 5/2 | 4 | vbp vbn vr |
| MS1, MS4 | nfet | 5/0.5 | 1 | vbp x VSS, VDD x vbn |
| MS2 | pfet | 5/0.5 | 1 | x vs VDD |
| MS3 | nfet | 5/2 | 1 | x vbn VSS |
| MS5, MS6 | pfet | 5/8 | 1 each | s1 vbp VDD, vs vbp s1 |
| MS7 to MS9 | nfet | 5/4 | 1 each | vs vs n1, n1 n1 n2, n2 n2 VSS |
| Rb | xhigh_po | 0.35/111.73 | 10 segments | vr VSS |

### Sizing rules

The solver applies these rules; the numbers are its predictions for spec/tsense.spec.

- MbN1, MbP1 and MbP2 get bias_na / unit_na units (6 / 6 nA, so one each), and every mirror on vbn or vbp is built from the same unit: 5/2 for the NMOS line and 5/4 for the PMOS line (the spec's mirror_l_um). A unit on either line copies one branch.
- MbN2 is four units of MbN1's unit, which sets ln K = 1.386 in the loop. The ratio is built from unit counts at one length only.
- Rb is first sized by I = m VT ln K / Rb with m read from the 2 um table along vr. Its length is then refined on the full solution, drain shifts included, until the larger mirror unit carries bias_na at tt and the middle of the range: 6.000 nA on vbp and 5.874 nA on vbn, 49.7 mV across 8.28 MOhm. The PTAT generator's feeds take five units within its 30 nA budget only if no unit runs above 6 nA.
- MbN3 is taken, over every extracted NMOS length, with the fewest units that leave MbP1 4 VT + 50 mV at every corner and bench temperature at 1.62 V, and of those the one with the least gate area wins, because the capacitance on vc slows the loop's tail. With the skewed corners in the spec that is four units of 5/0.5 (fs, -10 C and 1.62 V sets it).
- MS2 is one unit of the shortest pfet length, so that vs carries little gate capacitance. The feed is two units of the longest pfet length in series on vbp, which carry about half of one unit at MbP2's gate voltage, and the solver takes that one unit's current as punit times the ratio of the two lengths' specific currents.
- The sense diodes are the fewest nfet units, and of those the shortest length, whose stack at the feed's current holds MS2 to a tenth of MS3's current at 1.98 V, at every corner and every extracted temperature from -40 to 85 C. Each diode sits on the raised source of the one below it, and above the tables' source-bulk range of 1.2 V a diode is taken at the range's top, which only understates vs. MS2's current is read from its table at VDD - vs. Three units of 5/4 pass, with a largest share of 0.017 at sf and 85 C, where the stack stands lowest (vs 1.568 V at 1.98 V).
- MS1, MS3 and MS4 keep their drawn sizes: MS1 and MS4 (5/0.5) pull vbp down and charge vbn within about a microsecond of x rising, and MS3 is one unit of the vbn line.

`bin/multat check` holds MS2's share at every corner and bench temperature at 1.62, 1.8 and 1.98 V. The sense_diode_dropped fault (tests/faults/sense_diode_dropped.patch) takes MS9 out of the stack, and the check then stops with "MS2: passes 0.211 of MS3's current at tt 12.5 C and 1.98 V".

### Start-up

The bias bench reads the start-up as the time until the mirrored branch current stays within 1 percent of its final value, after a rail ramp from 0 to 1.8 V in 10 us. While vs is low, MS2 pulls x up with the rail, and MS1 pulls vbp to VSS once x is past its threshold. That kick drives MbP1 and every feed on vbp hard, and the feed MS5 and MS6 charges vs until MS2 lets go, within about two microseconds. On the schematic at tt and 5 C (the trial decks below) x is at 1.08 V and vbp at VSS 6 us into the ramp, x is back at 0.11 V at 8 us, and the PTAT generator's g2 line, 2.6 pF that its 18 nA feed alone would slew in 140 us, is at 1.26 V at 7 us and settles near 0.96 V. The two cells together settle within 1 percent in 24.7 us. On the extracted cell the reading is 27.9 to 45.5 us over the three corners and 34.2 to 48.5 us at -40 C (Rows and figures), and 26.0 to 57.0 us over every crossing (doc/crossings.md). The bench integrates with Gear's method, because the trapezoidal rule leaves the mirror current alternating by about 1 percent from one 0.1 us step to the next once the circuit is still, which the settling test reads as a source that never settles.

The 6 nA mirror unit was chosen on the earlier design for its start-up at ss_cold and -40 C: a 3 nA unit doubles the reference devices and their capacitance on vbn and vbp, which slowed the loop's tail to as much as 81 us there in the sizings tried, against 48.7 us with one 6 nA unit (commit 804ed90). The 6 nA unit costs the PTAT generator, whose feeds can take only five units within its 30 nA budget, so the size ratios carry more of eq. 4 and MP2 and MP4 grow to 35 units each. There is no 2 um PMOS unit because the extractor refuses the kit's 2 um pfet (doc/extractor.md).

### The earlier start-up

Up to commit e69e4d1 MS2 was a 5/4 pfet whose gate sat on the stack node vc, and MbN3 was three 5/1 units sized to lift vc far enough that MS2 was 0.3 V under its threshold at 1.98 V. The crossings study (doc/crossings.md) found that design failing at two crossings the ranges allow. Both runs are the bias bench on the extracted cell of commit e69e4d1, and the currents are from an ngspice operating point of its rendered netlist with a zero-volt source in each drain.

| Crossing | Figure | What happened |
|---|---|---|
| fs, -10 C, 1.62 V, res and cap nominal | vds_margin_mv -21.3 mV | vc at 1.551 V leaves MbP1 69 mV of Vds against 4 VT of 90.7 mV. The kit's fs file moves the thick-oxide nfet slower than ss does (vth0 +45 against +20 mV), so vbn is 0.689 V, and MbN3, on a source at vbn with its bulk at VSS, needs 0.862 V of VGS. With the same resistors vc is 1.474 V at ss. |
| ff, 85 C, 1.8 V, res and cap low | i_total_na 48.5 nA, branch 16.5 nA | vc falls to 1.020 V in the heat, so MS2 has 0.78 V of VSG and passes 16.0 nA into x. MS3 sinks only one unit, so x rises to 0.23 V, MS1 draws 4.9 nA from vbp, and the loop settles at 16.3 nA per branch. The current is not leakage: 16.0 + 16.3 + 16.3 nA is the whole supply current. |

No sizing of that topology meets both. MbP1 needs vc at most 1.48 V at fs, -10 C and 1.62 V. MS2 is 0.3 V under its threshold at ff, 85 C and 1.8 V only with vc above 1.11 V (the 5/4 pfet's threshold is 0.986 V in the ff table at 85 C), and the running source puts vc at 0.935 V there. From the cold crossing to the hot one vc falls by 0.62 V and MS2's threshold by only 0.07 V, so a taller or shorter stack moves both ends together. The candidates below were run with the bias bench's control section on hand-edited copies of the rendered netlist of commit e69e4d1 (schematic, kit models from the combined library at each process with its res and cap files). The last column is the settling of the current source and the PTAT generator together after the same ramp at tt and 5 C, the deck of delay-ngspice-startup-1, where the earlier design reads 26.2 us. None was committed except the last.

| Start-up | Supply current at ff, 85 C, 1.8 V, low | The same at 1.98 V | Start-up at ss, -40 C, 1.62 V, high | Bias and PTAT at tt |
|---|---|---|---|---|
| commit e69e4d1 (MS2 on vc) | 49.3 nA | not run | 53.5 us (extracted) | 26.2 us |
| MS2 as 4 units of 5/8 in series, MS3 2 units | 26.8 nA | 61.0 nA | unsettled at 300 us | not run |
| MS2 as 8 units of 5/8 in series, MS3 2 units | 23.0 nA | 47.3 nA | 198 us | not run |
| MS2's source on vbp instead of VDD | 18.8 nA | 19.1 nA | stuck at 0.001 nA | not run |
| a chain of four 5/4 pfet diodes from VDD pulling x up against MS3, MbN3 removed | 18.8 nA | 19.1 nA | 23.4 us | 101 us |
| the same with 0.15 to 0.7 pF from x to VDD and MS3 of 1 to 8 units | not run | 19.1 nA | 28.8 to 100 us | 31 to 90 us |
| MS2 on a stack of 3 x 5/1 diodes fed from vbp by one 5/4 unit, MbN3 removed | 28.4 nA | not run | stuck at 0.001 nA, x 0.46 V | not run |
| MS2 (5/0.5) on a stack of 4 x 5/1 diodes fed by 2 x 5/8 in series, MbN3 removed, MS3 of 5/2 or 5/8 | not run | 21.9 nA | 30.0 to 35.3 us | 56 to 76 us |
| MS2 (5/8) on 3 x 5/8 diodes fed by 2 x 5/8, MbN3 4 x 5/0.5 | not run | 21.7 nA | unsettled at 300 us | 57 us |
| MS2 (5/0.5) on 4 x 5/1 diodes fed by 2 x 5/8, MbN3 4 x 5/0.5 | not run | 21.5 nA | 33.6 us | 24.6 us |

The chain releases on a comparison of two currents and passed every crossing of the study, but it lets x go as soon as the source runs, at about 1.1 V of a rising rail, so the kick on vbp is short and weak and the PTAT generator's g2 line is left to its own feed. A capacitor on x holds the kick into the ramp but then releases it slowly at MS3's unit current, which slows the source alone. A sense node of its own, fed from vbp, gives the late and short kick of the earlier design without tying MS2 to vc. MbN3 stays in the stack because without it the kick again ends too early (the rows with MbN3 removed), and its rule is headroom only. Candidates that sensed the PMOS side with a tall stack of long diodes could stop with the PMOS mirror carrying the start-up's own current (stuck), so the rule takes the fewest diodes, which stand high only once the feed carries a good part of its unit. The committed cell differs from the last row in its diodes (three of 5/4, from the rule's current share of MS2) and was run through the crossings study on its layout.

## PTAT generator

tsense_ptat holds the two cascaded stages of eq. 4 of the reference paper (section II.A). MP1 carries the currents of MP2 and MP3 and its drain is the first-stage output v1. MP4 follows g2 and puts VPTAT on its source, loaded by the sink MN5. MPS1 and MPS2 feed g1 and g2 from vbp. All four core devices are NMOS with their bulk at VSS, so MP2, MP3 and MP4 sit on raised sources and the slope that sets VPTAT is the source-referred one, not eta.

Every ratio of eq. 4 is built from one unit length (finding R18 of the design review): MP1 to MP4 are 5/4 units, the feeds and the sink are units of the bias lines. The solver chose 4 um of the extracted grid. 8 um spreads as little over the corners but loses 13 percent of VPTAT's relative slope (0.29 against 0.335 percent per kelvin predicted), and 0.5 um spreads 1.1 percent between ss and ff. The stage ratios are 140 (MP1 carries four feed units against MP2's one, times 35 units over one) and 105 (MPS2's three units against MN5's one, times 35 over one).

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp, vbn | mirror gates from tsense_bias |
| vptat | output |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MP1 | nfet | 5/4 | 1 | v1 g1 VSS |
| MP2 | nfet | 5/4 | 35 | g1 g1 v1 |
| MP3 | nfet | 5/4 | 1 | g2 g2 v1 |
| MP4 | nfet | 5/4 | 35 | VDD g2 vptat |
| MN5 | nfet | 5/2 | 1 | vptat vbn VSS |
| MPS1 | pfet | 5/4 | 1 | g1 vbp VDD |
| MPS2 | pfet | 5/4 | 3 | g2 vbp VDD |

At tt and 5 C the solver predicts 0.3508 V and the extracted cell gives 0.3504 V (Rows and figures). The hand calculation and the comparison at every corner and bench temperature are in doc/solver.md. The sizing before the solver built the ratio from L = 1 and L = 16 um units, and its VPTAT at 5 C ran from 0.340 V at ss_cold to 0.385 V at ff_hot; with one unit length it runs from 0.3502 to 0.3505 V.

## Layout

Each cell is drawn by its own script under layout from spice/sizes.tcl (doc/layout.md). Every device is a row of 5 um units from the PDK's generator, with a dummy at each row end tied to the row's rail. The solver writes the rows: the units of each group are spread about the row's centre (half the units in proportion, then their mirror image, odd units in the middle), and a group of more than 40 units is shared out over rows that are each laid out about their own centre. The PTAT core therefore takes two rows of 36 units with MP1 and MP3 at the centre of the first. The bias cell has a PMOS row with MS2, the sense feed and the mirror, one NMOS row with MS1, MS4, MS3 and MbN3, one with MbN2 MbN2 MbN1 MbN2 MbN2, and one with the sense diodes. Each row sits in its own guard ring, a p+ ring on VSS around the NMOS rows and an n+ ring on VDD in the well of the PMOS rows. Channel nets run on metal 2 tracks over the devices, gates on tracks above them, and every net drops onto a metal 3 spine, where the ports are labelled. The bias cell's four rows stand side by side above Rb, which lies across, and the PTAT cell's source and sink rows stand side by side above the two core rows.

## Rows and figures

The rows below are in signoff/tsense.toml and hold on the extracted netlists at tt (5 C), ss_cold (-10 C) and ff_hot (20 C). bias_headroom_low runs each corner at 1.62 V and bias_startup_cold each corner at -40 C. Figures are from `signoff run signoff/tsense.toml` at commit b7d3380. The same rows at every crossing of the specification's ranges are in doc/crossings.md.

| Row | Figure | Limit | Worst | Range over corners |
|---|---|---|---|---|
| bias_current | bias.i_total_na | at most 25 nA | 15.2 nA at ff_hot | 9.6 to 15.2 |
| bias_startup | bias.t_start_us | at most 60 us | 45.5 us at ss_cold | 27.9 to 45.5 |
| bias_headroom | bias.vds_margin_mv | at least 50 mV | 356 mV at ss_cold | 356 to 490 |
| bias_headroom_low | bias.vds_margin_mv | at least 50 mV | 180 mV at ss_cold | 180 to 414 |
| bias_startup_cold | bias.t_start_us | at most 60 us | 48.5 us at ss_cold | 34.2 to 48.5 |
| ptat_voltage | ptat.vptat_5 | 0.30 to 0.40 V | 0.3505 V at ss_cold | 0.3502 to 0.3505 |
| ptat_slope | ptat.vptat_slope_uv_k | at least 900 uV/K | 1096 uV/K at ss_cold | 1096 to 1119 |
| ptat_headroom | ptat.vds_margin_mv | at least 50 mV | 80.0 mV at ff_hot | 80.0 to 80.1 |
| ptat_shift | ptat.vptat_shift_pct | -2 to 2 percent | -0.15 at ff_hot | -0.15 to -0.08 |
| proof_ptat | ptat.vptat_err_pct | at most 3 percent | 0.48 at ss_cold | 0.22 to 0.48 |

Where the limits come from:
- bias_current is the current-source and start-up line of the current budget in the plan (25 nA), held at every corner rather than only at tt.
- bias_startup is the 60 us start-up sum that the plan allows at ss_cold, applied here to the bias alone. The bench ramps the rail from 0 to 1.8 V in 10 us and reads the branch current through a unit NMOS mirror on vbn.
- The headroom rows are the design margin of the plan, 4 VT plus 50 mV on every core device, taken at each bench temperature. bias_headroom_low takes it at 1.62 V, the low end of the supply range of the supply_shift row.
- bias_startup_cold holds the bias_startup limit at -40 C, the cold end of the wide range of the stretch rows.
- ptat_voltage brackets VPTAT at 5 C around the design value, so that Rp of the PTAT converter (about 20 MOhm for 15 nA) can be sized now. The window is about 10 percent either side of the simulated spread.
- ptat_slope asks for most of the ideal 1/T slope (1260 uV/K at 0.351 V and 278 K), because the window's gain is the sum of the relative slopes of Ip and Ic. With xhigh_po flat as ngspice simulates it (finding R17 of the design review), Ip = VPTAT/Rp rises only with VPTAT, by about 0.32 percent per kelvin at 1105 uV/K and 0.351 V.
- ptat_shift holds VPTAT at 5 C within 2 percent of the solver's tt prediction at every corner, so that Tx does not move with process (R18). The figure carries the solver's own error at tt as well.
- proof_ptat is the plan's tolerance for the PTAT prediction, the largest error over the five bench temperatures against build/predict/ptat_PROCESS.tsv at the corner's supply. Both come from the bench's post script, `tclsh benches/proof.tcl ptat`.

At tt the mirrored branch current is 5.93 nA and Rb carries 49.6 mV, from the same run. With the drain shifts of the core devices and mirrors (doc/solver.md) the solver predicts 6.00 nA through Rb, 5.87 nA in the stack branch and 49.7 mV.

## Run times

CPU seconds from `/usr/bin/time` at commit f006b1e, with every run held to 3 cores by `taskset -c 0-2`. Each figure includes the model load of about 3 s per ngspice run. The bias bench now runs three times for each corner (at the corner, at 1.62 V and at -40 C), and those runs go in parallel.

| Run | CPU s | Wall s |
|---|---|---|
| `signoff sim ... bias --corner ss_cold` | 3.9 | 2.1 |
| `signoff sim ... ptat --corner ss_cold` | 2.2 | 2.1 |
| `signoff run signoff/tsense.toml`, whole | 24.0 | 9.0 |
