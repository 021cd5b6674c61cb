# tsense_bias and tsense_ptat

Both cells are sized by `multat size spec/tsense.spec` (doc/solver.md gives the method) and drawn from the spice/sizes.tcl it writes. Figures below name the commit and command that made them.

## Current source

tsense_bias is a beta multiplier in weak inversion. The PMOS mirror MbP1/MbP2 forces equal currents into the diode stack MbN3 over MbN1 and into MbN2, which is four units of MbN1's size and has Rb in its source. The loop settles where Rb carries m VT ln 4, with m the source-referred slope of the NMOS units, so Rb carries about 50 mV. The solver gives Rb the length for 6 nA at tt and 5 C: 1136 um of xhigh_po, 0.35 um wide, drawn as one serpentine of 10 segments of 113.1 um. The gate lines vbp and vbn leave the cell for the mirrors of the other blocks, and one unit on either line (5/2 on vbn, 5/4 on vbp) copies the branch.

The stack branch carries a few percent less than the MbN2 branch, because MbP1 works at about 0.45 V of Vds and MbP2 at about 0.9 V; the tables are taken at one Vds and do not see it. The bench reads the stack branch through a unit mirror on vbn.

The start-up circuit is static, so a DC operating point never lands in the zero-current state. MS2 pulls node x up while the stack node vc is low, and x turns on MS1, which pulls vbp down, and MS4, which injects into vbn. Once vc has risen to about two NMOS gate voltages, MS2 is 0.3 V or more below its threshold and MS3, a mirror of the branch current, holds x at ground. The start-up then draws only the leakage of MS2.

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp | PMOS mirror gate line |
| vbn | NMOS mirror gate line |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MbP1, MbP2 | pfet | 5/4 | 1 | vc vbp VDD, vbp vbp VDD |
| MbN1 | nfet | 5/2 | 1 | vbn vbn VSS |
| MbN3 | nfet | 5/1 | 3 | vc vc vbn |
| MbN2 | nfet | 5/2 | 4 | vbp vbn vr |
| MS1, MS4 | nfet | 5/0.5 | 1 | vbp x VSS, VDD x vbn |
| MS3 | nfet | 5/2 | 1 | x vbn VSS |
| MS2 | pfet | 5/4 | 1 | x vc VDD |
| Rb | xhigh_po | 0.35/113.1 | 10 segments | vr VSS |

### Sizing rules

The solver applies these rules; the numbers are its predictions for spec/tsense.spec.

- MbN1, MbP1 and MbP2 get bias_na / unit_na units (6 / 6 nA, so one each), and every mirror on vbn or vbp is built from the same unit: 5/2 for the NMOS line and 5/4 for the PMOS line (the spec's mirror_l_um). A unit on either line copies one branch.
- MbN2 is four units of MbN1's unit, which sets ln K = 1.386 in the loop. The ratio is built from unit counts at one length only.
- Rb sets the current by I = m VT ln K / Rb, with m read from the 2 um table along vr: 50.3 mV for 6.0 nA at tt and 5 C needs 8.38 MOhm.
- MbN3 is taken, over every extracted NMOS length, with the fewest units that leave MbP1 4 VT + 50 mV at every corner and bench temperature at 1.62 V, and MS2 0.3 V under its threshold at 1.98 V; of those, the one with the least gate area wins, because the capacitance on vc sets the slowest part of the start-up (below). That is three units of 5/1.
- MS2 (5/4 pfet), MS3 (5/2 nfet), MS1 and MS4 (5/0.5 nfet) keep their drawn sizes. MS3 must sink far more than MS2's leakage (12 pA at ff, 20 C against several nA), and MS1 and MS4 pull vbp down and charge vbn within about a microsecond of x rising.

### Mirror unit and start-up

The bias bench reads the start-up as the time until the mirrored branch current stays within 1 percent, and on the extracted cell that time is set by the loop's last tail, not by slew. Adding 200 fF to vc of an earlier sizing moved the reading at ss_cold from 78.5 to 114 us, while halving or quadrupling MS4 or MS2 moved it by 2 us or less. More units or longer units on vc, vbn and vbp therefore cost start-up time, and the mirror unit is the knob: a 3 nA unit doubles the reference devices. The sizings below were run through `make sizes netlists layout` and `signoff sim signoff/tsense.toml bias --corner C` on the extracted netlist, with the bench mirror of the reference's length; they were not committed except the last.

| unit_na, mirror L (NMOS, PMOS) | References | Start-up at ss_cold, 1.62 V, -40 C |
|---|---|---|
| 3 nA, 4 and 4 um | 2 units | 78.6, 79.9, 80.5 us |
| 3 nA, 1 and 1 um (MbN3 5 x 5/8) | 2 units | 80.8, 72.3, 48.6 us |
| 3 nA, 2 and 4 um | 2 units | 62.2, 66.2, 64.1 us |
| 3 nA, 2 and 1 um | 2 units | 59.1, 62.9, 59.9 us |
| 6 nA, 2 and 4 um, PMOS references doubled | 1 and 2 units | 58.6, 60.7, 60.8 us |
| 6 nA, 2 and 4 um (MbN3 7 x 5/1) | 1 unit | 54.1, 55.0, 55.5 us |
| 6 nA, 2 and 4 um, MbN3 by least area (3 x 5/1) | 1 unit | 48.7, 49.6 (at ss_cold, -40 C), rows table below |

The 6 nA unit costs the PTAT generator: its feeds can take only three units within the 30 nA budget, so the size ratios carry more of eq. 4 and MP2 and MP4 grow to 34 units each. There is no 2 um PMOS unit because the extractor refuses the kit's 2 um pfet (doc/extractor.md).

### Headroom at 1.62 V

These measurements led to the MbN3 rule. They were made on the hand sizing that came before the solver (commit f006b1e: MbN1 and MbN2 of 5/2, MbP1 and MbP2 of 5/2, MbN3 3 x 5/1), and they hold for its stack. In the sizing before that (MbN3 one 5/2 unit, commit 6f9cdc0), `signoff sim signoff/tsense.toml bias --corner ss_cold --at vdd=1.62` reads a margin of -13.9 mV. The device that runs out of Vds is MbP1, whose Vds is VDD - vc. The stack is tall because MbN3 sits on vbn with its bulk at VSS, so its threshold rises from 0.874 V to 1.103 V and its VGS is 0.896 V against 0.647 V for MbN1. The other four Vds stay above 0.6 V. As MbP1 drops to 77 mV of Vds it carries 18 percent less than MbP2, so the stack branch falls from 4.48 nA at 1.8 V to 3.96 nA at 1.62 V, and Rb's voltage falls from 43.2 mV to 40.8 mV.

The table gives the operating points at ss and -10 C. The device currents are from an ngspice operating point of the rendered netlist with the corner's model header as signoff writes it, and the margins are from the command above on the extracted netlist.

| At ss, -10 C | Old, 1.8 V | Old, 1.62 V | f006b1e, 1.62 V |
|---|---|---|---|
| vc | 1.557 V | 1.543 V | 1.455 V |
| VDD - vc (Vds of MbP1) | 243 mV | 77 mV | 165 mV |
| VGS of MbN1, MbN3 | 0.653, 0.904 V | 0.647, 0.896 V | 0.651, 0.804 V |
| MbP1, MbP2 current | 4.44, 5.06 nA | 3.93, 4.77 nA | 4.27, 4.96 nA |
| Margin (4 VT = 90.7 mV) | 152.1 mV | -13.9 mV | 74.4 mV |

Note that the stack does not fit at -40 C and 1.62 V in either sizing. At ss the new sizes leave MbP1 48 mV of Vds there, a margin of -32 mV from `signoff sim signoff/tsense.toml bias --corner ss_cold --at temp=-40 --at vdd=1.62` at commit f006b1e. That case is outside the sensor's range and has no row.

### Start-up at -40 C

The previous sizing read 300 us at ss and -40 C with the committed bench, but the source had settled. The bench integrated with the trapezoidal rule, and once the circuit was still the mirror current alternated from one 0.1 us step to the next, between 3.526 and 3.601 nA. The last sample differed from the one 20 us earlier by more than 1 percent, so the settling test read an unsettled source. The same alternation is -18.1 and +29.8 nA at tt on the schematic, which read as a dead source. With Gear integration the bench reads 36.3 us for the old sizes at ss and -40 C, and the printed figures are otherwise unchanged.

The start-up is limited neither by slew nor by an early release. MS2 turns on when the rail passes 1.46 to 1.63 V, MS1 pulls vbp below 0.2 V, and MbP1 pulls vc up with the rail, to 1.80 V at 10 to 11 us. x then falls below 0.1 V while the branch is still above its final value, and the loop itself settles the rest. Its time constant grows with the capacitance on vc and vbn against the stack's transconductance (about 90 nS at 3.7 nA). The figures below are at ss and -40 C on the extracted netlist, from the waveforms of `signoff sim signoff/tsense.toml bias --corner ss_cold --at temp=-40` (its run.sp with a wrdata line), with the Gear bench of commit f006b1e. The old column has the sizes of commit 6f9cdc0, and the 8 x 5/2 column is a trial that was not committed.

| At ss, -40 C | Old, MbN3 1 x 5/2 | 8 x 5/2 | Now, 3 x 5/1 |
|---|---|---|---|
| vc, vbn capacitance (about) | 96, 171 fF | 248, 203 fF | 104, 181 fF |
| x above 0.7 V | 9.0 us | 8.1 us | 8.4 us |
| Peak branch current | 11.9 nA | 40.9 nA | 37.7 nA |
| x below 0.1 V, branch current | 17.8 us, 4.24 nA | 14.2 us, 7.68 nA | 13.3 us, 7.00 nA |
| Tail time constant | 6.3 us | 11.3 us | 8.4 us |
| Settled within 1 percent | 36.3 us | 61.9 us | 47.4 us |

### Stack sizes tried by hand

On the hand sizing of commit f006b1e, every size was run through `make netlists layout` and `signoff sim signoff/tsense.toml bias` on the extracted netlist, with the bench of commit f006b1e. Only the chosen sizes were committed. The headroom is at ss, -10 C and 1.62 V, and the start-up is the worse of ss at -10 C and at -40 C.

| Stack | Headroom at 1.62 V | Start-up | Outcome |
|---|---|---|---|
| MbN1 and MbN3 2 units of 5/2, MbN2 8 | 56.7 mV | not run | a unit on vbn carries half the branch, and VPTAT at ff_hot rises to 0.410 V, over its 0.40 V limit |
| MbN1 and MbN3 3 units of 5/2, MbN2 12 | 100.5 mV | not run | VPTAT at ff_hot is 0.424 V |
| MbN3 8 units of 5/2 | 73.3 mV | 61.9 us | start-up missed at -40 C |
| MbN3 1 unit of 5/0.5 | 123.8 mV | 43.6 us | MS2 only 0.328 V below threshold at ff, 20 C, and at 1.98 V it leaks 2.8 nA and lifts x to 12.7 mV |
| MbN3 2 units of 5/1 | 56.7 mV | 45.5 us | inside the limit but not the 20 mV allowance |
| MbN3 3 units of 5/1 | 74.4 mV | 47.4 us | chosen |
| MbN3 4 units of 5/1 | 87.1 mV | 49.0 us | slower start-up, no need for the extra headroom |

The two rows with MbN1 at more than one unit were judged on an operating point of a netlist with those sizes and on the ptat bench with that bias cell, without a layout.

## PTAT generator

tsense_ptat holds the two cascaded stages of eq. 4 of the reference paper (section II.A). MP1 carries the currents of MP2 and MP3 and its drain is the first-stage output v1. MP4 follows g2 and puts VPTAT on its source, loaded by the sink MN5. MPS1 and MPS2 feed g1 and g2 from vbp. All four core devices are NMOS with their bulk at VSS, so MP2, MP3 and MP4 sit on raised sources and the slope that sets VPTAT is the source-referred one, not eta.

Every ratio of eq. 4 is built from one unit length (finding R18 of the design review): MP1 to MP4 are 5/4 units, the feeds and the sink are units of the bias lines. The solver chose 4 um of the extracted grid. 8 um spreads as little over the corners but loses 13 percent of VPTAT's relative slope (0.29 against 0.335 percent per kelvin predicted), and 0.5 um spreads 1.1 percent between ss and ff. The stage ratios are 136 (MP1 carries four feed units against MP2's one, times 34 units over one) and 102 (MPS2's three units against MN5's one, times 34 over one).

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp, vbn | mirror gates from tsense_bias |
| vptat | output |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MP1 | nfet | 5/4 | 1 | v1 g1 VSS |
| MP2 | nfet | 5/4 | 34 | g1 g1 v1 |
| MP3 | nfet | 5/4 | 1 | g2 g2 v1 |
| MP4 | nfet | 5/4 | 34 | VDD g2 vptat |
| MN5 | nfet | 5/2 | 1 | vptat vbn VSS |
| MPS1 | pfet | 5/4 | 1 | g1 vbp VDD |
| MPS2 | pfet | 5/4 | 3 | g2 vbp VDD |

At tt and 5 C the solver predicts 0.3490 V and the extracted cell gives 0.3487 V. The hand calculation and the comparison at every corner and bench temperature are in doc/solver.md. The sizing before the solver built the ratio from L = 1 and L = 16 um units, and its VPTAT at 5 C ran from 0.340 V at ss_cold to 0.385 V at ff_hot; with one unit length it runs from 0.3485 to 0.3487 V.

## Layout

Each cell is drawn by layout/tsense.tcl from spice/sizes.tcl. Every device is a row of 5 um units from the PDK's generator, with a dummy at each row end tied to the row's rail. The solver writes the rows: the units of each group are spread about the row's centre (half the units in proportion, then their mirror image, odd units in the middle), and a group of more than 40 units is shared out over rows that are each laid out about their own centre. The PTAT core therefore takes two rows of 36 units with MP1 and MP3 at the centre of the first. The bias cell has one NMOS row with the start-up devices and MbN3 and one with MbN2 MbN2 MbN1 MbN2 MbN2. Each row sits in its own guard ring, a p+ ring on VSS around the NMOS rows and an n+ ring on VDD in the well of the PMOS rows. Channel nets run on metal 2 tracks over the devices, gates on tracks above them, and every net drops onto a metal 3 spine at the left edge, where the ports are labelled.

## Rows and figures

The rows below are in signoff/tsense.toml and hold on the extracted netlists at tt (5 C), ss_cold (-10 C) and ff_hot (20 C). bias_headroom_low runs each corner at 1.62 V and bias_startup_cold each corner at -40 C. Figures are from `signoff run signoff/tsense.toml` at commit 804ed90.

| Row | Figure | Limit | Worst | Range over corners |
|---|---|---|---|---|
| bias_current | bias.i_total_na | at most 25 nA | 14.7 nA at ff_hot | 9.4 to 14.7 |
| bias_startup | bias.t_start_us | at most 60 us | 48.7 us at ss_cold | 36.3 to 48.7 |
| bias_headroom | bias.vds_margin_mv | at least 50 mV | 247 mV at ss_cold | 247 to 461 |
| bias_headroom_low | bias.vds_margin_mv | at least 50 mV | 70.8 mV at ss_cold | 70.8 to 299 |
| bias_startup_cold | bias.t_start_us | at most 60 us | 49.6 us at ss_cold | 38.6 to 49.6 |
| ptat_voltage | ptat.vptat_5 | 0.30 to 0.40 V | 0.3485 V at ff_hot | 0.3485 to 0.3487 |
| ptat_slope | ptat.vptat_slope_uv_k | at least 900 uV/K | 1089 uV/K at ss_cold | 1089 to 1111 |
| ptat_headroom | ptat.vds_margin_mv | at least 50 mV | 79.0 mV at ff_hot | 79.0 to 79.1 |
| ptat_shift | ptat.vptat_shift_pct | -2 to 2 percent | -0.12 at ff_hot | -0.12 to -0.08 |
| proof_ptat | ptat.vptat_err_pct | at most 3 percent | 0.46 at ss_cold | 0.20 to 0.46 |

Where the limits come from:
- bias_current is the current-source and start-up line of the current budget in the plan (25 nA), held at every corner rather than only at tt.
- bias_startup is the 60 us start-up sum that the plan allows at ss_cold, applied here to the bias alone. The bench ramps the rail from 0 to 1.8 V in 10 us and reads the branch current through a unit NMOS mirror on vbn.
- The headroom rows are the design margin of the plan, 4 VT plus 50 mV on every core device, taken at each bench temperature. bias_headroom_low takes it at 1.62 V, the low end of the supply range of the supply_shift row.
- bias_startup_cold holds the bias_startup limit at -40 C, the cold end of the wide range of the stretch rows.
- ptat_voltage brackets VPTAT at 5 C around the design value, so that Rp of the PTAT converter (about 20 MOhm for 15 nA) can be sized now. The window is about 10 percent either side of the simulated spread.
- ptat_slope asks for most of the ideal 1/T slope (1260 uV/K at 0.351 V and 278 K), because the window's gain is the sum of the relative slopes of Ip and Ic. With xhigh_po flat as ngspice simulates it (finding R17 of the design review), Ip = VPTAT/Rp rises only with VPTAT, by about 0.32 percent per kelvin at 1105 uV/K and 0.351 V.
- ptat_shift holds VPTAT at 5 C within 2 percent of the solver's tt prediction at every corner, so that Tx does not move with process (R18). The figure carries the solver's own error at tt as well.
- proof_ptat is the plan's tolerance for the PTAT prediction, the largest error over the five bench temperatures against build/predict/ptat_PROCESS.tsv at the corner's supply. Both come from the bench's post script, benches/ptat_proof.tcl.

At tt the mirrored branch current is 5.77 nA and Rb carries 49.3 mV, from the same run. With the drain shifts of the core devices and mirrors (doc/solver.md) the solver predicts 5.90 nA through Rb and 49.4 mV.

## Run times

CPU seconds from `/usr/bin/time` at commit f006b1e, with every run held to 3 cores by `taskset -c 0-2`. Each figure includes the model load of about 3 s per ngspice run. The bias bench now runs three times for each corner (at the corner, at 1.62 V and at -40 C), and those runs go in parallel.

| Run | CPU s | Wall s |
|---|---|---|
| `signoff sim ... bias --corner ss_cold` | 3.9 | 2.1 |
| `signoff sim ... ptat --corner ss_cold` | 2.2 | 2.1 |
| `signoff run signoff/tsense.toml`, whole | 24.0 | 9.0 |
