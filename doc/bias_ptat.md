# tsense_bias and tsense_ptat

## Current source

tsense_bias is a beta multiplier in weak inversion. The PMOS mirror MbP1/MbP2 forces equal currents into the diode stack MbN3 over MbN1 and into MbN2, which is four units of MbN1's size and has Rb in its source. The loop settles where Rb carries m VT ln 4, with m the source-referred slope of the NMOS units (1.44 at tt and 5 C), so Rb carries 47.8 mV over 7.4 MOhm and the MbN2 branch draws 6.45 nA. Rb is 1005 um of xhigh_po, 0.35 um wide, drawn as one serpentine of 10 segments. The gate lines vbp and vbn leave the cell for the mirrors of the other blocks, and a 5/2 unit on either line copies one branch.

The stack branch carries about 7 percent less than the MbN2 branch (6.0 nA against 6.45 nA at tt), because MbP1 works at 0.45 V of Vds and MbP2 at 0.89 V. The bench reads the stack branch through a unit mirror on vbn.

The start-up circuit is static, so a DC operating point never lands in the zero-current state. MS2 pulls node x up while the stack node vc is low, and x turns on MS1, which pulls vbp down, and MS4, which injects into vbn. Once vc has risen to about two NMOS gate voltages, MS2 is 0.3 V or more below its threshold and MS3, a mirror of the branch current, holds x at ground. The start-up then draws only the leakage of MS2.

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp | PMOS mirror gate line |
| vbn | NMOS mirror gate line |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MbP1, MbP2 | pfet | 5/2 | 1 | vc vbp VDD, vbp vbp VDD |
| MbN1 | nfet | 5/2 | 1 | vbn vbn VSS |
| MbN3 | nfet | 5/1 | 3 | vc vc vbn |
| MbN2 | nfet | 5/2 | 4 | vbp vbn vr |
| MS1, MS4 | nfet | 5/0.5 | 1 | vbp x VSS, VDD x vbn |
| MS3 | nfet | 5/2 | 1 | x vbn VSS |
| MS2 | pfet | 5/4 | 1 | x vc VDD |
| Rb | xhigh_po | 0.35/1005 | 10 segments | vr VSS |

### Sizing rules

Every size below follows from a rule that the solver can evaluate. The numbers are ngspice operating points with the sizes of commit f006b1e, on netlists without layout parasitics.

- MbN1 is one unit of 5/2, the unit of every mirror on vbn (MN5 in tsense_ptat and the bench's mirror), so that a unit on vbn copies the stack branch 1:1.
- MbN2 is K units of MbN1's unit with K = 4, which sets ln K = 1.386 in the loop. The ratio is built from unit counts at one length only.
- Rb sets the current by I = m VT ln K / Rb. With m = 1.44 and VT = 23.97 mV at tt and 5 C, Rb carries 47.8 mV, and 6.45 nA in the MbN2 branch needs 7.4 MOhm. The extractor's resistor table turns that into a length, 1005 um of 0.35 um xhigh_po at about 7.4 kOhm per um at tt.
- MbP1 and MbP2 are one 5/2 unit each, a 1:1 mirror with the length of the vbp mirrors in tsense_ptat (MPS1, MPS2).
- MbN3 takes units of 5/1, the extractor's unit, and its count is the least k for which VDD - vc is at least 4 VT + 50 mV + 20 mV at ss, -10 C and 1.62 V. Here vc = VGS(MbN1) + VGS(MbN3 of k units, VSB = VGS(MbN1)) at the branch current, and the 20 mV is kept for mismatch and for the error of the tables. The target is vc at most 1.459 V. One unit gives 1.502 V, two give 1.472 V and three give 1.455 V, so k = 3.
- MbN3 must not take the 5/2 unit of MbN1, because the capacitance on vc sets the slowest part of the start-up (see Start-up at -40 C below). At 5/2 the same rule needs 8 units, which put 248 fF on vc.
- MS2 is one pfet unit of 5/4, and vc must leave it at least 0.3 V below its threshold at the lowest vc, which is at ff, 20 C and 1.8 V. There VDD - vc is 0.567 V against a threshold of 0.973 V, so the rule is met by 0.406 V. This bounds MbN3 from the other side. One unit of 5/0.5 would leave only 0.328 V.
- MS3 is one 5/2 unit on vbn. It must sink far more than the leakage of MS2, which is 12 pA at ff, 20 C and 1.8 V against the 7.9 nA that the unit carries in saturation.
- MS1 and MS4 are one unit each at the kit's least length of 0.5 um, so that they pull vbp to ground and charge vbn within about a microsecond of x rising.

### Headroom at 1.62 V

In the previous sizing (MbN3 one 5/2 unit, commit 6f9cdc0), `signoff sim signoff/tsense.toml bias --corner ss_cold --at vdd=1.62` reads a margin of -13.9 mV. The device that runs out of Vds is MbP1, whose Vds is VDD - vc. The stack is tall because MbN3 sits on vbn with its bulk at VSS, so its threshold rises from 0.874 V to 1.103 V and its VGS is 0.896 V against 0.647 V for MbN1. The other four Vds stay above 0.6 V. As MbP1 drops to 77 mV of Vds it carries 18 percent less than MbP2, so the stack branch falls from 4.48 nA at 1.8 V to 3.96 nA at 1.62 V, and Rb's voltage falls from 43.2 mV to 40.8 mV.

The table gives the operating points at ss and -10 C. The device currents are from an ngspice operating point of the rendered netlist with the corner's model header as signoff writes it, and the margins are from the command above on the extracted netlist.

| At ss, -10 C | Old, 1.8 V | Old, 1.62 V | Now, 1.62 V |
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

### Sizes we tried

Every size was run through `make netlists layout` and `signoff sim signoff/tsense.toml bias` on the extracted netlist, with the bench of commit f006b1e. Only the chosen sizes were committed. The headroom is at ss, -10 C and 1.62 V, and the start-up is the worse of ss at -10 C and at -40 C.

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

tsense_ptat holds the two cascaded stages of eq. 4 of the reference paper (section II.A). MP1 carries the currents of MP2 and MP3, so twice the unit current, and its drain is the first-stage output v1. MP4 follows g2 and puts VPTAT on its source, loaded by the sink MN5. MPS1 and MPS2 feed g1 and g2 from vbp. All four core devices are NMOS with their bulk at VSS, so MP2, MP3 and MP4 sit on raised sources and the slope that sets VPTAT is the source-referred one, not eta.

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp, vbn | mirror gates from tsense_bias |
| vptat | output |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MP1 | nfet | 5/16 | 2 | v1 g1 VSS |
| MP2 | nfet | 5/1 | 10 | g1 g1 v1 |
| MP3 | nfet | 5/16 | 2 | g2 g2 v1 |
| MP4 | nfet | 5/1 | 10 | VDD g2 vptat |
| MN5 | nfet | 5/2 | 1 | vptat vbn VSS |
| MPS1, MPS2 | pfet | 5/2 | 1 | g1 vbp VDD, g2 vbp VDD |

The size ratio of eq. 4 is 2 (W/L)P2 (W/L)P4 / ((W/L)P1 (W/L)P3) = 2 x 50 x 50 / 0.625^2 = 12800, and ln 12800 = 9.46. At tt and 5 C (VT = 23.97 mV) this gives:

| VPTAT at tt, 5 C | Value |
|---|---|
| eq. 4 with eta = 2.2 | 0.499 V |
| eq. 4 with the source-referred slope m = 1.45 | 0.329 V |
| ngspice, extracted layout | 0.362 V |

eq. 4 with eta is 38 percent high, which is the body effect of finding R2 of the design review. The simulated value corresponds to m = 1.60 over the drawn ratio. The rest of the gap is the difference between the effective and drawn sizes of the L = 1 and L = 16 units, and it is what the extractor's tables are for.

## Layout

Each cell is drawn by layout/tsense.tcl from spice/sizes.tcl. Every device is a row of 5 um units from the PDK's generator, with a dummy at each row end tied to the row's rail. The PTAT row is placed as a mirror-symmetric sequence (MP2 and MP4 alternating, MP1 MP3 MP3 MP1 at the centre), so all four devices share one centroid. The bias cell has two NMOS rows, one with the start-up devices and MbN3, and one with MbN2 MbN2 MbN1 MbN2 MbN2, which puts MbN1 at the centroid of MbN2. Each row sits in its own guard ring, a p+ ring on VSS around the NMOS rows and an n+ ring on VDD in the well of the PMOS rows. Channel nets run on metal 2 tracks over the devices, gates on tracks above them, and every net drops onto a metal 3 spine at the left edge, where the ports are labelled.

## Rows and figures

The rows below are in signoff/tsense.toml and hold on the extracted netlists at tt (5 C), ss_cold (-10 C) and ff_hot (20 C). bias_headroom_low runs each corner at 1.62 V and bias_startup_cold each corner at -40 C. Figures are from `signoff run signoff/tsense.toml` at commit f006b1e.

| Row | Figure | Limit | Worst | Range over corners |
|---|---|---|---|---|
| bias_current | bias.i_total_na | at most 25 nA | 16.1 nA at ff_hot | 9.8 to 16.1 |
| bias_startup | bias.t_start_us | at most 60 us | 44.7 us at ss_cold | 31.8 to 44.7 |
| bias_headroom | bias.vds_margin_mv | at least 50 mV | 246 mV at ss_cold | 246 to 465 |
| bias_headroom_low | bias.vds_margin_mv | at least 50 mV | 74.4 mV at ss_cold | 74.4 to 292 |
| bias_startup_cold | bias.t_start_us | at most 60 us | 47.4 us at ss_cold | 36.2 to 47.4 |
| ptat_voltage | ptat.vptat_5 | 0.30 to 0.40 V | 0.384 V at ff_hot | 0.339 to 0.384 |
| ptat_slope | ptat.vptat_slope_uv_k | at least 900 uV/K | 1101 uV/K at ss_cold | 1101 to 1103 |
| ptat_headroom | ptat.vds_margin_mv | at least 50 mV | 76.9 mV at ss_cold | 76.9 to 98.7 |

Where the limits come from:
- bias_current is the current-source and start-up line of the current budget in the plan (25 nA), held at every corner rather than only at tt.
- bias_startup is the 60 us start-up sum that the plan allows at ss_cold, applied here to the bias alone. The bench ramps the rail from 0 to 1.8 V in 10 us and reads the branch current through a unit NMOS mirror on vbn.
- The headroom rows are the design margin of the plan, 4 VT plus 50 mV on every core device, taken at each bench temperature. bias_headroom_low takes it at 1.62 V, the low end of the supply range of the supply_shift row.
- bias_startup_cold holds the bias_startup limit at -40 C, the cold end of the wide range of the stretch rows.
- ptat_voltage brackets VPTAT at 5 C around the design value, so that Rp of the PTAT converter (about 20 MOhm for 15 nA) can be sized now. The window is about 10 percent either side of the simulated spread.
- ptat_slope asks for most of the ideal 1/T slope (1240 uV/K at 0.344 V and 278 K), because the window's gain is the sum of the relative slopes of Ip and Ic. With xhigh_po flat as ngspice simulates it (finding R17 of the design review), Ip = VPTAT/Rp rises only with VPTAT, by about 0.30 percent per kelvin at 1102 uV/K and 0.362 V.

At tt the mirrored branch current is 6.07 nA and Rb carries 47.8 mV, from `signoff sim signoff/tsense.toml bias --corner tt` at the same commit. The sizing of commit 6f9cdc0 gave 5.86 nA and 47.1 mV in `signoff run signoff/tsense.toml`.

## Run times

CPU seconds from `/usr/bin/time` at commit f006b1e, with every run held to 3 cores by `taskset -c 0-2`. Each figure includes the model load of about 3 s per ngspice run. The bias bench now runs three times for each corner (at the corner, at 1.62 V and at -40 C), and those runs go in parallel.

| Run | CPU s | Wall s |
|---|---|---|
| `signoff sim ... bias --corner ss_cold` | 3.9 | 2.1 |
| `signoff sim ... ptat --corner ss_cold` | 2.2 | 2.1 |
| `signoff run signoff/tsense.toml`, whole | 24.0 | 9.0 |
