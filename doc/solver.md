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
| mirror_l_um | unit length of every mirror on vbp and vbn |

The current source keeps its architecture. MbP1, MbP2 and MbN1 get bias_na / unit_na units, MbN2 four times as many, and Rb the length that gives bias_na at tt. MbN3 gets the fewest units that leave MbP1 50 mV above 4 VT at the supply's low end (0.9 of supply_v) at every corner and bench temperature. The start-up devices keep their drawn sizes.

The PTAT and CTAT chains are searched for each unit length of the extracted grid. Feed 1 and the last load are one mirror unit, every other feed gets the largest count the block's budget allows at tt, and each load carries one unit more than the next stage's feed. A devices get the fewest units that keep every device of the chain under IC 0.05 (half the limit), and every B device gets the one count that brings the output nearest its target. Of the lengths whose output lands within 2 percent of the target and whose corner spread at the target temperature stays under 0.5 percent, the longest is kept, because it matches best. When no length reaches the PTAT target the tool stops; a CTAT or 2-T target out of reach is a note, and the nearest design is kept.

## Invariants

| Invariant | Where | On failure |
|---|---|---|
| every stage ratio of eqs. 4 and 5 above 1, and their product | sizes | stop, naming the stage's B device and the equation |
| one unit length in every ratio (PTAT core, CTAT core, NMOS mirrors, PMOS mirrors, 2-T) | sizes | stop, naming the device and the group's length (R18) |
| unit width of 5 um or more, whole unit counts | sizes | stop |
| Vds above 4 VT for every core device | each corner, bench temperature, supply_v; the current source also at 0.9 supply_v | stop |
| Vds 50 mV above 4 VT | the same | warning, one per device at its least margin |
| inversion coefficient under 0.1 for every core device | each corner and bench temperature | stop |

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
