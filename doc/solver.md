# Solver

`multat size SPEC` sizes the current source, the PTAT and CTAT generators, the 2-T element and the two delay paths from the extracted tables, predicts every node and delay at every corner, checks the invariants and writes spice/sizes.tcl and build/predict/. `multat check SPEC` reads the current spice/sizes.tcl instead of sizing, runs the same predictions and checks, and renews build/predict/. A failed invariant of the core stops the tool at once with the device, the figure, the corner and the temperature. The delay path's invariants are all evaluated, and the tool prints its figures and stops with one line per failed invariant at its worst point. In both cases nothing is written.

`-parts core` sizes or checks the core alone (current source, PTAT, CTAT and 2-T cells). `make sensor` sizes with it, because no point of the xhigh_po converter meets the delay path's invariants yet (The delay path at today's spec point). `make delay` runs the whole sizing into build/predict/delay and shows where it stops, and the ngspice checks run it as the listed miss size-spec-point-1.

## Stage equation

Each stage of the reference paper's eqs. 4 and 5 is two devices A and B of one unit length on a common gate. A sits on the lower source (for a PMOS stage, the higher one) and B on the stage's output node. Had B its source on A's, it would carry I_A (W/L)B / (W/L)A, because its units are A's units repeated. Its source rises from there, at fixed gate and bulk, until its current has fallen to I_B. Every step dV of that rise lowers ln I by dV / (m VT), where m is the source-referred slope of the table at that source-bulk voltage, current and temperature. The stage voltage is therefore

    dV_stage = integral of m VT d(ln I) = m VT ln( I_A (W/L)B / (I_B (W/L)A) )   for a constant m

The solver marches the source up in 2 mV steps with m read from the table at each step, so body effect and the change of m with current are both in the figure. With m = eta and no body effect this is eq. 2 of the reference paper, and summed over the stages it is eq. 4 or eq. 5. The stage ratio in brackets must be above 1 in every stage (the ratio condition under each equation); a stage at or under 1 stops the tool and names the stage's B device.

Gate voltages come from the table too: the gate-source voltage at the device's inversion coefficient, linear in ln IC between the table's points and by the weak-inversion law below the lowest one (IC 0.001). They set the headroom of the diodes, the feeds and the followers, not the output voltages.

## Circuits

| Block | Stages | A, B of each stage | Currents |
|---|---|---|---|
| tsense_bias | one | MbN1 (source VSS), MbN2 (source vr) | MbN2 carries i0 through Rb, MbP1 mirrors i0 into the stack MbN1/MbN3; i0 = vr / Rb is solved by iteration |
| tsense_ptat | ptat stages | MP1 (sink on VSS), MP2 (diode); then MP3 (diode), MP4 (follower to vptat) | feeds MPS1, MPS2 from vbp; load MN5 from vbn; MP1 carries both feeds |
| tsense_ctat | ctat stages | MC1 (source VDD), MC2 (diode); then MC3 (diode), MC4 (follower); MC5, MC6 | feeds MCS1 to MCS3 into vbn's sinks; loads MCL2, MCL3 from vbp; each stage in its own well on A's source |
| tsense_2t | - | M1 (gate on VSS, source on vout), M2 (diode) | one current through both |

In a chain of N stages, stage 1's A carries the feeds of stages 1 and 2, B is the diode on feed 1. From stage 2 on, A is the diode on its own feed and B the follower whose node carries its load less the next stage's feed. The PTAT bulks sit on VSS, so its B devices have the body effect of their whole source potential. The CTAT stages have their own wells, tied to A's source, so only B sees a source-bulk voltage, the stage's own drop (finding R2 of the design review).

The 2-T element follows eq. 5 of the 2-T reference with body effect: M1 at M2's gate and source would carry S1/S2 times M2's current; its gate is lower by vout, which costs vout / eta in ln I, and its source is higher by vout, which costs the source rise at m. The output is where both together equal ln(S1/S2), so vout is about (m eta / (m + eta)) VT ln(S1/S2).

## Sizing

Targets and budgets are in the spec's size block.

| Key | Use |
|---|---|
| vptat_v | VPTAT at tt and the middle of the range |
| vctat_v, design_c | VCTAT at tt and design_c |
| sense2t_v | 2-T output at tt and the middle of the range |
| bias_na, unit_na | branch current of the source at tt, and the current of one mirror unit |
| ptat_na, ctat_na | block currents at tt |
| max_units | the most units of any device |
| mirror_l_um | unit length of the mirrors on vbn (nfet) and on vbp (pfet), each one of the extracted lengths |

The current source keeps its architecture. MbP1, MbP2 and MbN1 get bias_na / unit_na units, MbN2 four times as many, and Rb the length that gives bias_na at tt. For MbN3 every extracted NMOS length is tried with the fewest units that leave MbP1 50 mV above 4 VT at the supply's low end (0.9 of supply_v) and keep MS2 0.3 V under its threshold at the high end (1.1 of supply_v), at every corner and bench temperature; the least gate area wins, because the capacitance on vc sets the start-up tail (doc/bias_ptat.md). The start-up devices keep their drawn sizes.

The PTAT and CTAT chains are searched for each unit length of the extracted grid. Feed 1 and the last load are one mirror unit, every other feed gets the largest count the block's budget allows at tt, and each load carries one unit more than the next stage's feed. A devices get the fewest units that keep every device of the chain under IC 0.05 (half the limit), and every B device gets the one count that brings the output nearest its target. Of the lengths whose output lands within 2 percent of the target and whose corner spread at the target temperature stays under 0.5 percent, the longest is kept whose relative slope over the range is within 5 percent of the best length's: a longer unit matches better, but the 8 um NMOS unit loses 13 percent of VPTAT's relative slope, which is gain of the window. When no length reaches the PTAT target the tool stops; a CTAT or 2-T target out of reach is a note, and the nearest design is kept.

## Invariants

| Invariant | Where | On failure |
|---|---|---|
| every stage ratio of eqs. 4 and 5 above 1, and their product | sizes | stop, naming the stage's B device and the equation |
| one unit length in every ratio (PTAT core, CTAT core, NMOS mirrors, PMOS mirrors, 2-T) | sizes | stop, naming the device and the group's length (R18) |
| unit width of 5 um or more, whole unit counts | sizes | stop |
| Vds above 4 VT for every core device | each corner, bench temperature, supply_v; the current source also at 0.9 supply_v | stop |
| Vds 50 mV above 4 VT | the same | warning, one per device at its least margin |
| inversion coefficient under 0.1 for every core device | each corner and bench temperature | stop |
| MS2 0.3 V under its threshold, so the start-up is off | each corner and bench temperature at supply_v | stop; at 0.9 and 1.1 supply_v a warning |

The core is the current source, the PTAT and the CTAT generators. The start-up devices are switches and the 2-T element is a proof block, so they are reported, not held; M2's Vds is the 2-T output itself.

## Outputs

| File | Contents |
|---|---|
| spice/sizes.tcl | sizes, ports and layout rows of every cell; its first line names the command |
| build/predict/bias_CORNER.tsv | i0, the stack current, vr, vbn, vbp, vc and Rb |
| build/predict/ptat_CORNER.tsv | VPTAT, the block current and every node |
| build/predict/ctat_CORNER.tsv | VCTAT, the block current and every node |
| build/predict/sense2t_CORNER.tsv | the 2-T output and its current |
| build/predict/devices_CORNER.tsv | 4 VT, and Vds and IC of every device |
| build/predict/delay_CORNER.tsv | per temperature: both inputs, gates, sources, the threshold, the followers' Vds at it, Ip, Ic, tp, tc and W for both resistor sets, W by eq. 9 and the code |
| build/predict/delay_figures.tsv | per corner and resistor set: Tx, least gain, eq. 9 gain, both residuals, late edge, analog current |

Every table holds 0.9, 1.0 and 1.1 times supply_v at the extraction's temperatures in steps of 2.5 C (-40 to 85 C for spec/tsense.spec) and at the bench temperatures, which split range_c in four. The wide stretch is reported there and not checked.

## Delay path

Each path turns its generator's voltage into the current that discharges its capacitor from VDD. The converter sits in tool/converter.tcl behind one call, `converter::current`, which takes the input voltage and returns the discharge current and its temperature factor (the resistor's value against the flat extracted one), so that the switched-capacitor converter of the feasibility map can sit beside it.

| Device (Cp path, Cc path) | Type | Nets (D G S B) | Role |
|---|---|---|---|
| MFP, MFC | nfet, unit of the follower length | ramp gate source VSS | follower; its drain discharges the capacitor directly |
| MRP, MRC | nfet, same length | gate gate vptat (vctat) VSS | replica diode; its source sits on the generator's output |
| MGP, MGC | pfet, PMOS mirror unit | gate vbp VDD VDD | feed of the replica and the gate line |
| MKP, MKC | nfet, NMOS mirror unit | vptat (vctat) vbn VSS VSS | takes the replica's current back out of the generator's output |
| Rp, Rc | xhigh_po, 0.35 um serpentine | source VSS VSS | converter resistor |
| Cp, Cc | MIM squares, sky130_fd_pr__cap_mim_m3_1 | ramp VSS | ramp capacitor |
| MBP, MBC | the buffer input type of the spec, 5/1 | first ramp rail rail | input of the starved first stage |
| MSP, MSC | the other type, mirror unit | first vbp (vbn) rail rail | starving mirror |

The follower has follower_ratio times the replica's units and carries about follower_ratio times its current, so both run at one current density and their gate-source voltages cancel. The follower's source is found by bisection where its gate less its own gate-source voltage at source/R (tables with body effect) meets the source; above the tables' top source-bulk voltage of 1.2 V the body effect is carried on as a straight line from the last two rows, so a source too high still gets a gate to check against the rail. The feed and the sink carry equal mirror units, so the replica adds nothing to the generator's output node in the ideal mirror; the difference is reported.

The buffer threshold is the extracted starved threshold (buffer table at the spec's starve_na) moved by eta VT ln(I/starve_na) to the current the cell's starving mirror gets from the bias at that corner and temperature. An nfet input switches higher with more current, a pfet input lower. The capacitor is units times the MIM square's area and perimeter terms from the extractor's mim table.

### Figures

| Figure | As solved |
|---|---|
| Ip, Ic | follower source / (R x F(T)), F = 1 for the extracted set and 1 + tc1 (T - 25) + tc2 (T - 25)^2 for the card's |
| tp, tc | C (VDD - vm(T)) / I, the threshold vm with its drift, st on a clock edge at t = 0 |
| window, eq. 6 | W(T) = tp - tc, positive below Tx |
| window, eq. 9 | W(T) = (tp0 - tc0) - (tp0 kp + tc0 kc)(T - T0), T0 the middle of the range, kp = -tp'/tp and kc = tc'/tc from the delays 2.5 C either side |
| code | floor(late / Tclk) - floor(early / Tclk): the rising clock edges after the early edge up to the late one, so both edges truncate |
| Tx | where W changes sign over the extraction range, by bisection to 0.001 C |
| gain | the least of (W(T1) - W(T2)) / ((T2 - T1) Tclk) over the four 7.5 K steps of the bench temperatures, codes/K |
| two-point residual | the reading through the windows at -10 and 20 C, against T, over -10 to 20 C in 2.5 C steps; the largest magnitude |
| one-point residual | offset trimmed at 5 C with tt's two-point gain of the same resistor set |
| late edge | the later of tp and tc over the range |
| analog current | supply charge over one repeated cycle over its length (below) |
| start-up | the slowest chain's sum (below) |

Every figure is taken at the nominal supply, for the extracted resistor set and for the card's, at every corner and at the extraction's temperatures in 2.5 C steps. The residuals are the window's curvature alone; the counter's truncation adds up to 2 LSB after the trim, which the gain invariant budgets.

The repeated cycle runs from the st rise to done (the first clock edge after the late edge), then precharge_periods of precharge, up to the next st rise. Over it the current source, the PTAT and CTAT generators and both replica feeds draw all the time. Each capacitor gives its follower's charge while st is high and is refilled from VDD in the precharge, C (VDD - V_end), where V_end is where the ramp is at done but not under the follower's source, at which the follower stops. During the precharge the followers draw from VDD directly. A starved first stage with an nfet input draws from the precharge to its edge, one with a pfet input from its edge to done. The second buffer stage and the digital part are not in the figure.

The start-up sum follows the transient of the core after a rail ramp. Once the rail is up the start-up pulls vbp to VSS, every device on vbp conducts hard (about 20 uA per 5/4 pfet unit by the EKV interpolation from the table's threshold, slope factor and specific current), and every gate line it feeds is charged at once, in C dV / I of well under a microsecond. The lines then settle along their chain with time constants C n VT / I at the operating current, where C is the sum of the extracted gate capacitances on the line (the gate table at IC 0.01, straight between the extracted lengths). The first-stage diode line of a chain settles faster by 1 + gm_A / gms_B, because A pulls B's source down as the line rises. A cascade of lines settles to 1 percent in about the sum of its time constants plus 3.6 times the largest one, and the sum is

    t = ramp_us + largest C dV / I_kick + sum of tau + 3.6 tau_max

for the chains bias (vbn, vbp, vc), PTAT (bias, g1, g2), CTAT (bias, h1 to h3) and each follower (its chain, then its gate line).

### Sizing

Knobs and limits are in the spec's delay block.

| Key | Use |
|---|---|
| converter | xhigh_po; the map adds the switched-capacitor converter |
| buffer_input | nfet or pfet, the input of both first stages |
| delay_us | each path's delay at Tx at tt |
| replica_units, follower_ratio | mirror units of the replica's feed, sink and diode; follower units over replica units |
| cap_unit_um | side of the MIM square, 2 to 30 um |
| tx_band_c | the band Tx must hold at every corner; size design_c must lie in it |
| gain_codes_k, curvature_c | least gain over a 7.5 K step; two-point residual of the extracted set |
| counter_bits, timeout_periods, precharge_periods | counter width, time-out and precharge in clock periods |
| startup_us, ramp_us | start-up sum limit; rail ramp time |

The follower length is the longest nfet unit whose follower gates keep 4 VT and 50 mV under VDD at every corner and bench temperature in both paths, or the shortest (lowest gates) with a note when none does. The follower's nominal current is follower_ratio x replica_units mirror units at tt and design_c. Rp is the follower's source over that current, and Rc the CTAT follower's source over the same current, so Ip = Ic at design_c at tt and Tx lands there. Both resistors are serpentines of at most 100 um segments. Cp and Cc are equal: the nominal current times delay_us over VDD less the threshold, in whole MIM squares. The starving mirror gets round(starve_na / unit_na) units of the other type.

### Invariants

| Invariant | Where | Figure in the stop |
|---|---|---|
| follower gate under VDD less 4 VT (the feed's Vds) | each corner and bench temperature, both paths | gate, limit |
| follower Vds above 4 VT when the ramp reaches the buffer threshold | the same | Vds at the threshold |
| window positive and code 1 to 2^counter_bits - 1 | the same | both edges, or the code |
| Tx within tx_band_c | each corner | Tx |
| least gain of gain_codes_k or more | each corner | gain and its step |
| late edge within two thirds of timeout_periods | each corner, over the range | edge |
| two-point residual of the extracted set within curvature_c | each corner | residual and its temperature |
| analog current within current_budget_na | each corner and bench temperature | current |
| start-up sum within startup_us | each corner and bench temperature | sum and chain |

The card set's residual, gain and Tx are printed beside the extracted set's. They become an invariant with the converter the map chooses.

## The sizes for spec/tsense.spec

From `bin/multat size spec/tsense.spec` at commit becf22c, on the tables of `bin/multat extract spec/tsense.spec` at the same commit.

| Block | Unit length | Sizes (units) | Stage ratios | Prediction at tt |
|---|---|---|---|---|
| tsense_bias | 2 um NMOS mirror, 4 um PMOS mirror | MbN1 1, MbN2 4, MbN3 3 of 5/1, MbP1 1, MbP2 1, Rb 10 x 113.1 um | ln 4 | 6.00 nA, vr 50.3 mV at 5 C |
| tsense_ptat | 4 um | MP1 1, MP2 35, MP3 1, MP4 35, MPS1 1, MPS2 3, MN5 1 | 140, 105 | 0.3498 V at 5 C, 1171 uV/K |
| tsense_ctat | 0.5 um | MC1, MC3, MC5 1; MC2, MC4, MC6 48; MCS1, MCS2, MCS3 1; MCL2 2, MCL3 1 | 96, 48, 48 | 1.365 V at 26 C, -1380 uV/K |
| tsense_2t | 4 um | M1 25, M2 1 | - | 70.0 mV at 5 C |

The CTAT generator cannot reach the spec's 0.65 V. VDD - VCTAT of 1.15 V asks for ln of the stage ratios near 32 with body effect (m about 1.4, VT 25.8 mV at 26 C), about 4400 per stage, while 48 units and the current budget give 96 and 48. The solver keeps the nearest sizes and says so; the feasibility map (the next issue) chooses the CTAT point, the stage count and the unit limit. The CTAT and 2-T cells are not drawn yet.

## The delay path at today's spec point

No point of the xhigh_po converter meets the delay path's invariants. The figures below are from `bin/multat size spec/tsense.spec` at commit f4358e7, on the tables `bin/multat extract spec/tsense.spec` writes at that commit (`make delay` runs the same). The tool sizes the follower at 0.5 um (no length fits the CTAT gate), Rp as 20 segments of 98.1 um, Rc as 72 of 99.5 um, Cp and Cc as 83 squares of 10 um, and stops with 11 failed invariants.

| Corner | Ip, Ic at 5 C (nA) | highest CTAT follower gate (V) | CTAT follower Vds at the threshold (mV) | threshold at 5 C (V) | C (pF) |
|---|---|---|---|---|---|
| tt | 24.04, 26.20 | 2.273 | -495 | 0.949 | 17.10 |
| ss | 20.92, 22.81 | 2.331 | -537 | 0.910 | 19.43 |
| ff | 28.26, 30.77 | 2.215 | -454 | 0.988 | 14.94 |

| Corner | Resistors | Tx (C) | least gain (codes/K) | eq. 9 gain | codes at -10 to 20 C | two-point residual (C) | one-point residual (C) | late edge (us) | current (nA) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | 26.02 | 5.84 | 6.65 | 233 176 124 77 33 | 1.247 | -1.247 | 663.8 | 133.3 | 39.7 |
| ss | extracted | 26.23 | 7.97 | 9.05 | 318 242 171 106 46 | 1.244 | -7.125 | 905.6 | 115.3 | 44.2 |
| ff | extracted | 25.79 | 4.16 | 4.72 | 164 125 87 54 22 | 1.261 | -5.222 | 471.6 | 157.6 | 35.3 |
| tt | card | 26.07 | 5.83 | 6.96 | 241 180 125 75 32 | 1.700 | -1.700 | 717.1 | 132.8 | 39.7 |
| ss | card | 26.29 | 7.95 | 9.51 | 331 247 171 105 45 | 1.732 | -7.861 | 982.7 | 114.9 | 44.2 |
| ff | card | 25.82 | 4.14 | 4.92 | 171 126 88 53 22 | 1.694 | -5.567 | 507.2 | 157.1 | 35.3 |

Tx holds its band, the codes their range, the current and the start-up their limits. Three invariants fail. The CTAT follower's source sits at VCTAT, 1.37 V at 26 C and 1.41 V at -10 C, so its gate needs 2.2 to 2.3 V against 1.709 V (VDD less 4 VT at -10 C), and the ramp reaches the pfet-input threshold of 0.91 to 0.99 V half a volt under the follower's source. The window slope is only about 0.44 percent per kelvin, because Ic falls by 0.1 percent per kelvin at this VCTAT, so the ff gain (4.2 codes/K) and the ss late edge (906 us) cannot both meet their limits at any delay scale: 6.7 codes/K at ff needs about 850 us at tt, the late edge allows about 640 us. And the CTAT delay is too flat to cancel the PTAT delay's curvature, which leaves 1.25 C (finding R1 of the design review).

The knobs of the delay block and the CTAT stage count were moved one at a time, each run at commit f4358e7 with the spec edited (delay_us, buffer_input, stages ctat). Each stops:

| Point | CTAT gate, ss -10 C (V) | CTAT Vds at the threshold, worst (mV) | two-point residual, worst (C) | least gain at ff | late edge at ss (us) |
|---|---|---|---|---|---|
| spec (pfet input, 530 us, 3 stages) | 2.331 | -537 | 1.261 | 4.16 | 906 |
| delay 400 us | 2.331 | -537 | 1.261 | 3.10 | 676 |
| delay 700 us | 2.331 | -537 | 1.261 | 5.46 | 1189 |
| nfet input | 2.331 | -859 | 0.342 | 4.07 | 719 |
| 6 CTAT stages (VCTAT 0.956 V at 26 C) | 1.906 | -173 | 0.940 | 5.73 | 906 |
| 6 CTAT stages, nfet input | 1.906 | -468 | -0.023 | 5.59 | 719 |

The follower fits under the rail only with VCTAT at or under about 0.85 V at ss and -10 C (0.5 um unit, one 6 nA feed unit), and the ramp must then end above VCTAT + 4 VT, which rules out the nfet-input threshold (0.54 to 0.60 V). The CTAT chain of eq. 5 reaches 1.37 V with three stages of 48 units and 0.96 V with six, so the plan's three-stage point of 0.65 V does not exist. The six-stage nfet-input run shows that the curvature itself can be cancelled (0.02 C) once VCTAT is near 1 V, but not with this buffer under that follower. The feasibility map has to move something the delay block does not hold: the CTAT generator (its output referred to VSS), the follower (a lower gate-source voltage, for example a much lower current density), or the converter.

## Hand calculation

VPTAT of the drawn cell at tt and 5 C, stage by stage with the source-referred slope of the 4 um table at IC 0.001 (MP2 and MP4 end near IC 1.2e-4, under the table), taken at each stage's middle source potential. VT is 23.969 mV.

| Stage | Ratio | m at | Hand | Solver |
|---|---|---|---|---|
| 1 | 4 x 35 = 140, ln 4.942 | 1.5208 at 0.090 V | 180.1 mV | 179.6 mV |
| 2 | 3 x 35 = 105, ln 4.654 | 1.5308 at 0.265 V | 170.8 mV | 170.3 mV |
| VPTAT | | | 350.9 mV | 349.8 mV |

The solver marches m along the source and with the current, which falls from IC 0.017 to 1.2e-4 while m rises from about 1.49 to 1.52, so it lands 0.3 percent under the hand figure. eta in place of m (2.22 and 2.16 at the same points) gives 0.504 V, 44 percent high, and that is what tests/tool/size.test holds the solver against on the committed small tables (size-hand-1: hand 0.3492 V, the solver within 1 percent). The extracted cell gives 0.3507 V (`signoff run signoff/tsense.toml` at becf22c, ptat bench at tt).

## Prediction against ngspice

VPTAT at 1.8 V from build/predict/ptat_CORNER.tsv against the extracted cell on the ptat bench, both at commit becf22c (`bin/multat size spec/tsense.spec`, `signoff run signoff/tsense.toml`). Error is (ngspice - solver) / solver.

| Temperature | tt solver, ngspice | ss solver, ngspice | ff solver, ngspice |
|---|---|---|---|
| -10 C | 0.3321, 0.3338 V (+0.52 %) | 0.3323, 0.3340 V (+0.50 %) | 0.3318, 0.3336 V (+0.54 %) |
| -2.5 C | 0.3410, 0.3423 V (+0.39 %) | 0.3412, 0.3424 V (+0.35 %) | 0.3407, 0.3421 V (+0.43 %) |
| 5 C | 0.3498, 0.3507 V (+0.25 %) | 0.3501, 0.3508 V (+0.19 %) | 0.3495, 0.3506 V (+0.31 %) |
| 12.5 C | 0.3586, 0.3589 V (+0.10 %) | 0.3588, 0.3589 V (+0.02 %) | 0.3583, 0.3589 V (+0.18 %) |
| 20 C | 0.3672, 0.3670 V (-0.07 %) | 0.3674, 0.3668 V (-0.17 %) | 0.3669, 0.3671 V (+0.04 %) |

proof_ptat reads 0.52, 0.50 and 0.54 percent at tt, ss_cold and ff_hot, against 3; ptat_shift reads 0.25, 0.26 and 0.22 percent against 2. The error is larger in the cold and has one sign at every corner. The likely cause is the mirrors: the tables are taken at a Vds of 0.5 V, while MN5 works at VPTAT (0.35 V) against MbN1's 0.61 V and MPS1, MPS2 and MbP1 at other Vds than MbP2, so the feed and load currents and with them the stage ratios differ by a few percent from the unit counts. A few percent of ratio is a few tenths of a millivolt per stage. The branch current shows the same: the solver predicts 50.3 mV on Rb at tt and 5 C and the bench reads 49.3 mV.

The eta_dropped fault (tests/faults/eta_dropped.patch) drops m from the stage equation and renews the predictions with `bin/multat check`; VPTAT is then predicted at 0.232 V and proof_ptat fails at every corner. The mp2_ratio_limit fault sets MP2's width where the product of the stage ratios is 1, and `bin/multat check spec/tsense.spec` stops with "MP2: eq. 4 ratio condition fails in stage 1". Both were caught in the run above (faults 2 of 2).

## Checks against a second simulation

tests/tool/size_ngspice.test (run by `make extract-test`) renders the committed sizes of all four cells into one deck, takes an ngspice operating point at tt, 1.8 V and 5 C, and holds the solver's figures against it. These are the figures that signoff does not simulate yet. At commit 75dcb29:

| Figure | Solver | ngspice | Limit | Result |
|---|---|---|---|---|
| VPTAT | 0.3498 V | 0.3507 V | 3 percent | met |
| vr of the current source | 50.3 mV | 49.3 mV | 3 percent | met |
| VDD - VCTAT | 0.406 V | 0.438 V | 3 percent | listed miss size-ngspice-ctat |
| 2-T output | 70.0 mV | 0.16 mV | 3 percent or 2 mV | listed miss size-ngspice-sense2t-1 |

tests/tool/delay_ngspice.test does the same for the delay path at tt and 5 C. It sizes the delay cells with the tool on the full tables beside the committed core, drives the Cp path's converter from an ideal VPTAT with the replica's feed as an ideal current, and runs three decks: the converter's operating point with its drain at 1.2 V, one discharge of Cp from VDD to the edge of the starved pfet-input first stage (starving mirror fed from an ideal current into a diode of its own size), and the committed current source and PTAT generator after a 10 us rail ramp, where the latest 1 percent settling of any node is held against the PTAT chain's start-up sum. The CTAT path cannot be run, because its follower's gate would be above the rail. At commit f4358e7:

| Figure | Solver | ngspice | Limit | Result |
|---|---|---|---|---|
| Ip | 24.04 nA | 24.54 nA | 2 percent | listed miss delay-ngspice-converter-1 |
| follower source, gate | 0.3497, 0.9668 V | 0.3570, 0.9614 V | 3 mV, 5 mV | listed miss delay-ngspice-converter-2 |
| tp | 605.0 us | 590.0 us | 5 percent | met |
| start-up, PTAT chain | 38.2 us | 26.2 us | the sum at or above the simulation, at most twice it | met |

The converter misses by the follower's drain-induced shift. The 0.5 um follower works at a Vds of 0.6 to 1.45 V, the tables hold 0.5 V, and ngspice puts the follower's gate-source voltage 12.7 mV under the table's at 0.84 V (about 40 mV per volt) and the replica's 5 mV under. The delay still lands within 2.5 percent, because the shift is largest at the top of the ramp and the delay averages over it.

The hand calculations sit in tests/tool/delay.test: the code against a count of clock edges (10.3 to 49.9 us, 99 edges), the supply charge of a cycle against a hand sum of C dV (59.490 pC over 403.6 us), eq. 9 against eq. 6 for delays linear in temperature (34.625 us 5 K from T0; a flipped window or a doubled slope misses by more than 10 us), the two-point residual of a quadratic window against its closed form (0.45918 C at 5 C), the card's factor at -10 C (1.0897575) and the kick current against the square law.

## Known limits

- The CTAT search keeps the 0.5 um pfet, which gives the most voltage per unit but has the largest drain-induced shift. The tables are taken at one Vds (0.5 V), and the CTAT devices work at 0.4 to 1.6 V, so VDD - VCTAT comes out 8 percent short. The feasibility map and tsense_ctat (with proof_ctat at 3 percent) will settle the CTAT point, its length and, if needed, a second Vds in the tables.
- The 2-T element is predicted at 70 mV at tt and 5 C, but with 4 um units its current is about 0.14 pA, and at that level the kit's leakage and the simulator's gmin carry as much current as the channel: ngspice gives 0.16 mV. The element needs a larger current before its proof (proof_sense2t) can hold; that is for its cell's issue.
- The solver does not model Vds in the mirrors or the drain term of a diode whose Vds is under 4 VT (M2 of the 2-T element).
- The start-up sum is a bound, about 1.5 times the simulated settling at tt (38.2 against 26.2 us). In transients of the two cells after a rail ramp (the deck of delay_ngspice.test, and a longer measurement at three corners that is not kept in the project) the kick drives every line past its operating point as soon as the rail is up, and the lines then settle together with the current source's tail rather than one after another. The sum was compared at tt only, because the combined library's ss and ff sections carry nominal resistors and capacitors while the tool's ss and ff corners do not; the bias bench measures the current source's own start-up at every corner (doc/bias_ptat.md).
- The follower's drain-induced shift is outside the one-Vds tables, like the CTAT pfet's (delay-ngspice-converter-1 and -2). A second Vds in the tables, or a longer follower once a point exists, would close it.
- The capacitor node's junction and wiring capacitance, the second buffer stage and the precharge switch are not in the delay or the current.

## Run times

CPU seconds (user and system, children included) from `/usr/bin/time` on this machine. The first six rows at commit f4358e7, while other jobs shared the machine; the size_ngspice row at commit 75dcb29.

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat size spec/tsense.spec` (stops on the delay path) | 12.7 | 12.7 |
| `bin/multat size -parts core spec/tsense.spec` | 11.8 | 11.8 |
| `bin/multat check -parts core spec/tsense.spec` | 6.8 | 6.8 |
| `tclsh tests/tool/delay.test` | 0.1 | 0.1 |
| `tclsh tests/tool/delay_ngspice.test` (three ngspice decks) | 16.2 | 16.2 |
| `tclsh tests/tool/size.test` | 10.4 | 10.4 |
| `tclsh tests/tool/size_ngspice.test` | 6.8 | 6.8 |
| `.ci/run` on a fresh clone of 0be26c3 with an empty HOME, whole | 481 | 230 |
