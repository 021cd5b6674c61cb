# Solver

`multat size SPEC` sizes the current source, the PTAT and CTAT generators and the 2-T element from the extracted tables, predicts every node at every corner, checks the invariants and writes spice/sizes.tcl and build/predict/. `multat check SPEC` reads the current spice/sizes.tcl instead of sizing, runs the same predictions and checks, and renews build/predict/. Both stop at the first failed invariant with the device, the figure, the corner and the temperature, and then write nothing.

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

Every table holds 0.9, 1.0 and 1.1 times supply_v at the extraction's temperatures in steps of 2.5 C (-40 to 85 C for spec/tsense.spec) and at the bench temperatures, which split range_c in four. The wide stretch is reported there and not checked.

## The sizes for spec/tsense.spec

From `bin/multat size spec/tsense.spec` at commit becf22c, on the tables of `bin/multat extract spec/tsense.spec` at the same commit.

| Block | Unit length | Sizes (units) | Stage ratios | Prediction at tt |
|---|---|---|---|---|
| tsense_bias | 2 um NMOS mirror, 4 um PMOS mirror | MbN1 1, MbN2 4, MbN3 3 of 5/1, MbP1 1, MbP2 1, Rb 10 x 113.1 um | ln 4 | 6.00 nA, vr 50.3 mV at 5 C |
| tsense_ptat | 4 um | MP1 1, MP2 35, MP3 1, MP4 35, MPS1 1, MPS2 3, MN5 1 | 140, 105 | 0.3498 V at 5 C, 1171 uV/K |
| tsense_ctat | 0.5 um | MC1, MC3, MC5 1; MC2, MC4, MC6 48; MCS1, MCS2, MCS3 1; MCL2 2, MCL3 1 | 96, 48, 48 | 1.365 V at 26 C, -1380 uV/K |
| tsense_2t | 4 um | M1 25, M2 1 | - | 70.0 mV at 5 C |

The CTAT generator cannot reach the spec's 0.65 V. VDD - VCTAT of 1.15 V asks for ln of the stage ratios near 32 with body effect (m about 1.4, VT 25.8 mV at 26 C), about 4400 per stage, while 48 units and the current budget give 96 and 48. The solver keeps the nearest sizes and says so; the feasibility map (the next issue) chooses the CTAT point, the stage count and the unit limit. The CTAT and 2-T cells are not drawn yet.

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

## Known limits

- The CTAT search keeps the 0.5 um pfet, which gives the most voltage per unit but has the largest drain-induced shift. The tables are taken at one Vds (0.5 V), and the CTAT devices work at 0.4 to 1.6 V, so VDD - VCTAT comes out 8 percent short. The feasibility map and tsense_ctat (with proof_ctat at 3 percent) will settle the CTAT point, its length and, if needed, a second Vds in the tables.
- The 2-T element is predicted at 70 mV at tt and 5 C, but with 4 um units its current is about 0.14 pA, and at that level the kit's leakage and the simulator's gmin carry as much current as the channel: ngspice gives 0.16 mV. The element needs a larger current before its proof (proof_sense2t) can hold; that is for its cell's issue.
- The solver does not model Vds in the mirrors or the drain term of a diode whose Vds is under 4 VT (M2 of the 2-T element).
- The start-up is not modelled; the bias bench measures it (doc/bias_ptat.md).

## Run times

CPU seconds (user and system, children included) from `/usr/bin/time` at commit 75dcb29 on this machine.

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat size spec/tsense.spec` | 16.6 | 16.6 |
| `bin/multat check spec/tsense.spec` | 9.3 | 9.3 |
| `tclsh tests/tool/size.test` | 6.7 | 6.7 |
| `tclsh tests/tool/size_ngspice.test` | 6.8 | 6.8 |
| `.ci/run` on a fresh clone of dc004c5 with an empty HOME, whole | 344 | 134 |
