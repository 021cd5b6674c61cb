# Solver

`multat size SPEC` sizes the current source, the PTAT and CTAT generators, the 2-T element and the two delay paths from the extracted tables, predicts every node and delay at every corner, checks the invariants and writes spice/sizes.tcl and build/predict/. `multat check SPEC` reads the current spice/sizes.tcl instead of sizing, runs the same predictions and checks, and renews build/predict/. A failed invariant of the core stops the tool at once with the device, the figure, the corner and the temperature. The delay path's invariants are all evaluated, and the tool prints its figures and stops with one line per failed invariant at its worst point. In both cases nothing is written.

`-parts core` sizes or checks the core alone (current source, PTAT, CTAT and 2-T cells), which takes about two thirds of the whole sizing's time. `make sensor` runs the whole sizing, and tests/tool/size_ngspice.test runs it again on the full tables (size-spec-point-1).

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

The 2-T element follows eq. 5 of the 2-T reference with body effect, on the kit's thick-oxide native nfet (R34). M1 has its gate on VSS and its source on vout, so its current is read from the native tables at Vgs = -vout and vsb = vout, with the drain shift of its Vds of VDD - vout. M2 is a diode whose Vds is the output itself, tens of millivolts and well under the tables' Vds, so its weak-inversion current is the table's at Vgs = vout times 1 - exp(-vout / VT). The output is where both currents meet, found by bisection. Without the drain term vout would be about (m eta / (m + eta)) VT ln(S1/S2); the term raises it, and with equal devices it alone gives 13 mV at 5 C. The element's current must stay 100 times or more over the model's floor (the floor table of the extractor) at every corner, bench temperature and supply, or the tool stops naming M2, the corner and both currents. On nfet_g5v0d10v5 the pair carried 0.14 pA against a floor near 0.5 pA, and ngspice read 0.16 mV where the solver gave 70 mV.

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
| least_a_units | the fewest units of each chain's A devices (ptat, ctat) |

The current source keeps its architecture. MbP1, MbP2 and MbN1 get bias_na / unit_na units and MbN2 four times as many. Rb is sized by the weak-inversion law and then refined on the full solution until the larger mirror unit carries bias_na at tt and the middle of the range. For MbN3 every extracted NMOS length is tried with the fewest units that leave MbP1 50 mV above 4 VT at the supply's low end (0.9 of supply_v) at every corner and bench temperature; the least gate area wins, because the capacitance on vc slows the loop's tail. The start-up senses a node of its own: MS2 (the shortest pfet unit) pulls x up while vs is low, and vs is a stack of sense diodes fed from vbp by two units of the longest pfet length in series. The diodes are the fewest nfet units, then the shortest length, that hold MS2's current at VDD - vs to a tenth of MS3's at the supply's high end (1.1 of supply_v), at every corner and extracted temperature (doc/bias_ptat.md gives why the start-up changed).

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
| MS2 passes at most a tenth of MS3's current, so the start-up is off | each corner and bench temperature at 0.9, 1 and 1.1 supply_v | stop |

The core is the current source, the PTAT and the CTAT generators. The start-up devices are switches and the 2-T element is a proof block, so they are reported, not held; M2's Vds is the 2-T output itself.

## Outputs

| File | Contents |
|---|---|
| spice/sizes.tcl | sizes, ports and layout rows of every cell; its first line names the command |
| build/predict/bias_CORNER.tsv | i0, the stack current, vr, vbn, vbp, vc, Rb, the sense node vs, the sense feed's current and MS2's share of MS3's current |
| build/predict/ptat_CORNER.tsv | VPTAT, the block current and every node |
| build/predict/ctat_CORNER.tsv | VCTAT, the block current and every node |
| build/predict/sense2t_CORNER.tsv | the 2-T output and its current |
| build/predict/devices_CORNER.tsv | 4 VT, and Vds and IC of every device |
| build/predict/delay_CORNER.tsv | per temperature: VPTAT, VCTAT, both nodes A (means over a converter period), the gate line of MD7 and MD8, vm, Ip, Ic, tp, tc, W, W by eq. 9, the code, the loop's phase margin and both ripples (the xhigh_po converter writes its own columns for both resistor sets) |
| build/predict/mismatch.tsv | per device group and in total at tt: 3 sigma of Tx, sigma of the delay ratio at Tx and of the window at the range's ends, 3 sigma of the two-point error, sigma of VPTAT and VCTAT at the middle of the range |
| build/predict/mismatch_figures.tsv | per corner: Tx and the codes at the range's ends with Tx at the band's edges and 3 sigma; the bad-sample shares and the residual with mismatch |
| build/predict/delay_figures.tsv | per corner (index in the spec's corners) and resistor set (0 for the switched converters): Tx, least gain, eq. 9 gain, both residuals, late edge, analog current |

Every table holds 0.9, 1.0 and 1.1 times supply_v at the extraction's temperatures in steps of 2.5 C (-40 to 85 C for spec/tsense.spec) and at the bench temperatures, which split range_c in four. The wide stretch is reported there and not checked.

## Delay path

Each path turns its generator's voltage into the current that charges its ramp node, and its buffer switches when the ramp reaches the threshold. The converter sits in tool/converter.tcl behind one call, `converter::current KIND PATH CONTEXT`, where the context holds the path's devices, every cell's sizes, the spec, the tables, the corner, the temperature, the supply and the core's predictions at that point. The spec's converter key selects the kind. `switched` is the design; `xhigh_po`, the NMOS follower on a resistor of the first plan, stays as the comparison case (The xhigh_po converter, below).

### Switched converters

Each converter forces a voltage across a switched capacitor and hands its current to the ramp through one PMOS mirror. The capacitor Csc is switched between node A and VSS on two phases of the clock divided by k (clock_division). Phase 1 connects it to node A and phase 2 empties it to VSS, each one clock period short of half the converter period, so one clock period separates them. A smoothing capacitor holds node A between the phases.

| Device (PTAT path) | Type | Nets (D G S B) | Role |
|---|---|---|---|
| MD1 | nfet, MP4's unit and length | d g2 a VSS | copy of MP4 on its gate line g2; its source is node A |
| MD2, MD3 | pfet, mirror unit | p2 d VDD VDD; p3 d VDD VDD | diode on MD1's drain, and its copy onto the ramp |
| MD4, MD5 | pfet, cascode unit | d vcc e2 VDD; ramp vcc e3 VDD | cascodes on the CTAT cell's line vcc: MD2's drain reaches d and MD3's the ramp through them |
| MXP1 to MXP4, MXP5/MXP6 | pfet switch, inverter | p2 sw e2; p3 sw e3; p2 swb e3; p3 swb e2 | swap switches between the pair and its cascodes, and swb from sw |
| MWP1, MWP2 | nfet switch | a phi1 s VSS; s phi2 VSS VSS | pass and ground switch of the switched node s |
| CWP, CAP | MIM, switched_unit_um squares | s VSS; a VSS | Csc and the smoothing capacitor |

| Device (CTAT path) | Type | Nets (D G S B) | Role |
|---|---|---|---|
| MD6 | pfet, MC6's unit and length | x h3 a c2 | copy of MC6 on h3 in a well on MC6's well net c2; the flipped follower's input |
| MD9 | nfet, vbn mirror unit | p9 vbn VSS VSS | MD6's bias, bias_units units |
| MD7, MD8 | pfet, mirror unit | p7 x VDD VDD; p8 x VDD VDD | pass device feeding node A, and its copy towards the ramp |
| MD10 | nfet, vbn mirror unit | p10 vbn VSS VSS | takes MD9's copy back out at node y |
| MD13 | pfet, cascode unit | ramp vcc y VDD | MD8's cascode; its source y is held at node A |
| MD14, MD15 | nfet, cascode unit | x vcn n9 VSS; y vcn n10 VSS | cascodes of MD9 and MD10 on the line vcn |
| MD16, MD17, RKC | nfet diode, vbp unit, xhigh_po | vcn vcn k VSS; vcn vbp VDD VDD; k VSS VSS | line vcn: the diode at the cascodes' current density over the resistor, fed from vbp, so n9 and n10 sit I R over VSS |
| MD18, MD19, MD20, MD21 | pfet MC6 unit, vbp unit, pfet cascode unit, vbn unit | VSS h3 r c2; r vbp VDD VDD; vcc vcc r VDD; vcc vbn VSS VSS | line vcc: MD18, a copy of MD6 on h3 in the c2 well, puts r where node A sits; MD20 hangs from r at the cascodes' density |
| MXC1 to MXC4 | pfet switch | p7 sw a; p8 sw y; p7 swb y; p8 swb a | swap switches of MD7 and MD8 |
| MXC5 to MXC8, MXC9/MXC10 | nfet switch, inverter | p9 swb n9; p10 swb n10; p9 sw n10; p10 sw n9 | swap switches of MD9 and MD10, and swb from sw |
| MWC1, MWC2 | pfet and nfet switch | a phi1b s VDD; s phi2 VSS VSS | pass and ground switch; node A sits near 1.4 V, so the pass switch is a PMOS |
| MIC3, MIC4 | switch-size inverter | phi1b phi1 | phase 1's complement for MWC1 |
| CWC, CAC | MIM, switched_unit_um squares | s VSS; a VSS | Csc and the smoothing capacitor |
| RZC, CZC | xhigh_po serpentine, MIM squares | x z VSS; z VDD | lead network on the gate line x |
| MHC, MHC1, MHC2 | switch size | x hold VSS VSS; hold = inverter of a | holds x low at start-up until node A passes the inverter's threshold |

| Device (both paths) | Type | Nets (D G S B) | Role |
|---|---|---|---|
| Cp, Cc | MIM, cap_unit_um squares | ramp VDD | ramp capacitor, charged to VDD while the ramp node is held at VSS |
| MQP, MQC with MIP1/MIP2, MIC1/MIC2 | switch size | ramp stb VSS VSS | precharge switch and the inverter that drives it from st |
| MBP, MSP; MBC, MSC | pfet 5/1; nfet on vbn | first ramp VDD VDD; first vbn VSS VSS | starved first stage with the pfet input on the ramp |
| MOP1, MOP2; MOC1, MOC2 | inverter | out first | second stage (outp, outc) |

The ports are VDD, VSS, st, phi1, phi2, sw, g2 and vcc (h3 and c2 for the CTAT path), vbp, vbn and outp (outc). g2, h3 and c2 are inner lines of tsense_ptat and tsense_ctat that become ports when the delay cells are drawn, and vcc runs from tsense_delay_c to tsense_delay_p. sw toggles once per converter period in the clock period between phase 1 and phase 2, and with sw low MD2, MD7 and MD9 take the diode side.

#### Charge per cycle

Each phase 1 takes the charge Q(V) = Csc V + q_sw(V) from node A, where q_sw is what the pass and ground switches add at node voltage V: their junction and overlap capacitance on the switched node and the channel charge they inject. `multat extract` measures q_sw per corner for the spec's switch sizes in a deck of its own (doc/extractor.md), and Csc comes from the MIM table with its area and perimeter terms. The converter's current is f Q(V_s), with f the converter clock and V_s the node voltage at the end of phase 1, which is what the switched node keeps.

#### PTAT copy converter

At MP4's source and drain voltage MD1 would carry MP4's current in the ratio of their units. Its source moves from VPTAT until it carries f Q(V_A), by the same march as the stage equation (source-referred slope m read from the table at each 2 mV step). Its drain sits a diode voltage of MD2 under VDD, against MP4's drain on VDD, and the drain shift between the two (below) is applied before the march. ptat_density sets MD1's units so that its current density is ptat_density times under MP4's at tt and design_c, and node A sits about m VT ln(ptat_density) under VPTAT.

Between phases MD1 charges node A back up. With I(V) = i0 exp(-(V - v0) / (m VT)) and a constant node capacitance, u = exp((V - v0) / (m VT)) rises linearly in time, so the node's path over one period is closed-form: a step down by charge sharing at the start of phase 1 (node A with the empty Csc), a rise during phase 1 with Csc attached, and a rise during the rest of the period without it. The node capacitance is the smoothing capacitor with MD1's source capacitance from the gate table (about 25 fF per 5/4 um unit). The periodic orbit is found by iteration, and its mean gives MD1's operating point, its end of phase 1 the sampled V_s.

#### CTAT flipped follower

MD6 runs at MD9's bias, which is bias_units vbn units at MD9's drain voltage (the gate line x). At MC6's source and drain voltage it would carry MC6's current in the ratio of their units, and its source falls from VCTAT until it carries the bias, so node A regulates at about VCTAT - m VT ln d, where d is MD6's current density under MC6's. MD7 feeds node A with f Q(V_A) plus the bias, MD8 copies MD7 onto the ramp and MD10 takes the bias's copy back out. The drain shift of MD6 (its Vds is A - x, MC6's is VCTAT) is applied as for MD1.

Phase 1 pulls node A down by charge sharing, and the loop brings it back with its slowest closed-loop time constant tau. The sharing is taken on the capacitors alone, because the dip cuts MD6 off. The loop holds MD6's mean current at its bias, so the plateau sits where the mean of exp((V - V_reg) / (m VT)) over a period is 1, and V_s is the node at the end of phase 1 on the way back.

The loop is broken at the gate line x:

    L(s) = gm7 (gs6 + gds6) / ((G_A + s C_A) (g_x + s C_x + Y_z) - gds6 (gs6 + gds6)),   Y_z = s C_z / (1 + s R_z C_z)

with gm7 from MD7's table at its total current, gs6 and gds6 MD6's source and output conductance, G_A = f Csc_eff + gds7 + gs6 + gds6 at node A, C_A the smoothing capacitor with the source capacitance of MD6 and the drain capacitance of MD7 (with Csc added during phase 1, the slower case), g_x the output conductance of MD6 and MD9 on the line, C_x the gate capacitance of MD7 and MD8 with the drain capacitance of MD6 and MD9, and R_z, C_z the lead network. The drain and source capacitances come from the gate table. The last term of the denominator is the cascode that MD6 makes with node A as its source: the line sees MD6's drain degenerated by node A, so the loop's DC gain was near 800 in ngspice at the first switched point (3 bias units, commit 4ed3d94) rather than the 50 of the plain product, with its first pole near 250 Hz. The phase margin is taken at the unity crossing of |L| and the slowest decay rate from the closed loop's poles (a cubic, solved by Durand-Kerner iteration). The overshoot of MD7's current after a current step into node A comes from the closed loop K (1 + s R_z C_z) / D(s), summed from its residues, so the lead network's zero counts as well as the poles.

Without compensation the loop has two poles near each other at node A and x, and its margin is 15 to 21 degrees at the spec point. A pole at x alone only slows the loop (R24). The lead network puts a zero at 1 / (R_z C_z) under the crossing: of the MIM unit counts and xhigh_po values tried (0 to 40 units, 1 to 20 MOhm), the tool takes the least capacitance, then the shortest resistor, whose margin holds 60 degrees plus 5 degrees of design margin at every corner and bench temperature, with and without Csc on node A. The design margin covers what the model misses against the loop broken in ngspice (4.6 degrees at commit b7d3380, Loop margin against ngspice).

#### Mirrors and the drain shift

A mirror output works at another Vds than its diode, and the tables at one Vds cannot say what that costs. `multat extract` now also measures every unit at a second Vds (1.5 V), so the gate voltage at fixed current is known at 0.5 and 1.5 V, and the shift between two drain voltages is taken on the straight line through them (doc/extractor.md). A device at Vds_1 carries exp(-(shift(Vds_1) - shift(Vds_0)) / (eta VT)) times its diode's current at Vds_0. The same correction now applies to every core device: the stage equations and the bias loop iterate until the node voltages move less than 10 uV. It moved vr of the current source from 50.3 to 49.4 mV at tt and 5 C (ngspice 49.3 mV), VDD - VCTAT from 0.406 to 0.444 V (ngspice 0.438 V), and the core search now gives MP2 and MP4 34 units instead of 35.

A vbn sink below a few VT of drain voltage also carries the factor 1 - exp(-Vds / VT). MD10 starts the ramp near 0 V, so the CTAT ramp current is largest at the start and settles to the mirror's difference above about 0.1 V.

#### Cascodes and the swap

Both mirror outputs reach their ramps through PMOS cascodes (MD5, MD13), and MD10 sinks at MD13's source y instead of on the ramp, so no copy or sink sees the ramp voltage (R28). The buffer threshold then scales both delays alike, and tp/tc moves by under 0.2 percent between the sf and fs thresholds, against 2.75 percent before.

The pairs swap every converter period (Swapped mirrors in doc/mismatch.md), so both devices of a pair must work at one drain voltage. Otherwise each swap lifts a drain capacitance across the gap and takes that charge from the ramp (R29). The swap switches therefore sit between each pair and its cascodes, and each pair's two nodes are held together:

| Pair | Diode side | Output side | How the two are held together |
|---|---|---|---|
| MD2, MD3 | e2, MD4's source | e3, MD5's source | equal cascodes on vcc; MD5 carries MD3's current less the trim stack's (below), which parts them by n VT ln of the ratio, and the cascodes' own drain shift adds a little (MD4's drain on d, MD5's on the ramp) |
| MD7, MD8 | node A | y, MD13's source | the line vcc puts y at node A (below) |
| MD9, MD10 | n9, MD14's source | n10, MD15's source | equal NMOS cascodes on vcn at equal currents |

The line vcc copies node A. MD18 is a copy of MD6 on h3 in a well on c2 with its drain on VSS, and it carries the vbp feed MD19 less the vbn sink MD21, so its source r sits where node A does at its current density. MD20 hangs from r as a diode carrying MD21's current, and MD13 on vcc, at MD20's current density, has its source at r as well. The solver sets MD18's units so that the gap between node A (where the swap comes, in the clock period before phase 2) and y is centred between its extremes over the corners, the range's ends and the three supplies, which also takes up MD6's drain shift against MD18's. The PTAT cascodes MD4 and MD5 sit on the same line, which holds MD2's and MD3's drains near node A, VDD - VCTAT less MD6's offset under the rail. Cascoding MD7 and MD8 alike instead would split VDD - V_A, 0.32 V at -10 C, between two devices of 4 VT and 50 mV each. This holds y only while MD13 conducts. In ngspice the follower's current comes in bursts, and between them MD13 turns off and y drifts (R35, Checks against a second simulation).

The line vcn sets n9 and n10. The gate line x can sit at 0.44 V (sf, -10 C, 0.9 times the supply), which leaves 0.15 to 0.29 V for n9 between MD9's floor and MD14's. In weak inversion a density ratio gives only n VT ln of itself, about 150 mV for a ratio of 100, and an nfet of 0.5 um against one of 8 um moves by 60 mV between sf and fs. The level therefore comes from a resistor: the line's diode MD16 at the cascodes' current density stands on RKC, whose current comes from vbp, so n9 and n10 sit I R over VSS. I R is vr R / Rb times the line's units, PTAT like the 4 VT floor it protects and free of the resistor corner. The solver sets RKC so that the least headroom of MD9 and MD10 equals that of MD14 and MD15 over the corners, the bench temperatures and the supplies.

Each cascode's source is solved at its own current with the body effect at that source and the drain shift at its own Vds (converter::cascode_source), and at every ramp voltage of the delay integral the tool solves the output current, the cascode's source and, on the CTAT path, MD10's current through MD15 together.

#### Swap charge

At each swap a device's drain capacitance C (its own drain and the diffusion of its two switches, from the gate table) moves between the diode side at V_d and the output side at V_o. The output side gains C (V_d - V_o), and the diode side gives as much, which the diode's device then draws from its mirror line, so its copy hands it on as well. The ramp current therefore moves by 2 C f (V_d - V_o) per pair, with f the converter frequency, and the tool adds this at every ramp voltage. For MD9 and MD10 the same holds with the sink's sign: a higher n9 draws more through MD14 from x, which the follower passes on through MD7, while n10 draws less from y.

#### Trim stack

With both ramp currents free of the ramp, the PTAT copy converter is left as the one part that reads the bias current against the MIM. MD1 carries f Csc V_A at a gate set by MP4's current, so its source moves by m VT ln of the ratio of the two, which the resistor and capacitor corners move together (ss puts Rb 15 percent and the MIM 11.5 percent high, a ratio of 1.28) and the current source's mismatch moves too. That lengthens tp by about m VT / V_A, 0.13 per unit of ln ratio, and put Tx at 44.4 C at ss and 26.7 C at ff with Tx at 35.5 C at tt. Before the cascodes MD8 copied MD7 at the ramp's drain voltage, a few percent over MD7, and that excess of MD9's copy cancelled most of it by chance, at the cost of the threshold skew of R28.

A sink of a bias current b from e3 cancels it, because tp then goes as 1 / (I - b) and b falls where the ratio rises: b / I near 0.11 takes it out. b is a fraction of a vbn unit, so it is a stack of trim_units vbn units in series from e3 to VSS (MDT1 to MDTn). In weak inversion a series stack of like units carries a unit's current over the sum of their inverse unit counts, and each device keeps the unit's own short-channel behaviour, so the stack tracks vbn over the corners. The stack's top sits at e3, never on the ramp. Its mismatch counts as the group ptat_trim.

#### Ramp, buffer and delay

The precharge switch holds the ramp node at VSS while st is low, so the ramp capacitor (hung from VDD) is charged to VDD. After st rises the mirror's current charges the ramp node up, and the pfet-input first stage switches when the ramp reaches its threshold vm measured from VSS. The delay is

    t = C_ramp * integral from 0 to vm of dV / I_ramp(V)

by Simpson's rule in 16 steps, with I_ramp(V) the mirror output at drain voltage VDD - V (less MD10's sink on the CTAT path) and C_ramp the MIM capacitor plus the first stage's gate. vm is the extracted starved threshold moved to the starving current that starve_units vbn units give at that corner and temperature.

The ramp passes vm at about 1.2 mV/us, so the first stage does not switch there. Its output is held by the starving current I_s against the second stage's gates C_first, and the net current I_s (1 - exp(-(v - vm) / (eta VT))) builds over tau = eta VT / rate. The lag to half the supply on the output solves

    I_s (t - tau (1 - exp(-t / tau))) = C_first VDD / 2

with C_first from the gate table. It is about 16 us at the spec point, 2 percent of each delay, and it brought the predicted delays from 3.5 and 3.1 percent short of ngspice to within 1.3 percent. The threshold rises by about 0.25 percent per kelvin and scales both delays alike, and the CTAT path's r = (VDD - V_A) / V_A against that drift sets the curvature, so ctat_density (d) and the starving current are the knobs that cancel it (the plan's 1 - r = phi T).

#### Analog current and start-up

Over a repeated cycle (st rise to done, then the precharge) the supply pays the core, both converters (the CTAT path's bias included) and the starving currents all the time. While the ramp rises, the mirror's current returns to VDD through the capacitor hung from it, so only MD10's share is drawn from the supply; at the precharge the capacitor draws C V_end from VDD and the mirror's current flows to VSS.

The start-up sum has four chains of the delay path. "ptat converter" runs along the PTAT chain to node A (C_A over gs + G_A) and the mirror line d. "ctat converter" runs along the CTAT chain to node A with the loop's slowest time constant, plus the slew of the gate line x, C_x V_x / I_bias, which MHC starts from VSS. "ctat cascode" runs from the bias lines to vcn, which MD17 charges from vbp, and "cascode hold" along the CTAT chain to vcc, which needs h3 before MD18 can set r. Node A and the lines are taken on their means over one converter period (R27).

The analog current counts both cascode lines: the feed of vcn and the feed of r, which also carries MD21's current.

### Sizing

Knobs and limits are in the spec's delay block and its switched sub-block.

| Key | Use |
|---|---|
| converter | switched, or xhigh_po as the comparison case |
| buffer_input | pfet (the switched converters' ramp rises from VSS, so nfet stops the tool) |
| delay_us | each ramp capacitor's delay at the mean of both converter currents at tt and design_c |
| cap_unit_um | side of the MIM square of Cp and Cc |
| tx_band_c | the band Tx must hold at every corner |
| gain_codes_k, curvature_c | least gain over a 7.5 K step; two-point residual |
| counter_bits, timeout_periods, precharge_periods | counter width, time-out and precharge in clock periods |
| startup_us, ramp_us | start-up sum limit; rail ramp time |
| phase_margin_deg | the flipped follower's least phase margin |
| switched clock_division | k, even and 4 or more |
| switched ptat_na, ctat_na | each converter's current at tt and design_c |
| switched ptat_density, ctat_density | MD1's current density under MP4's; MD6's under MC6's (d) before the trim |
| switched bias_units | MD9 and MD10 in vbn units |
| switched mirror_l_um, mirror_units | unit length (of the pfet grid) and count of MD2, MD3, MD7, MD8 |
| switched smoothing_pf | smoothing capacitor of each path |
| switched switched_unit_um | side of the MIM square of Csc, the smoothing and the lead capacitors |
| switched starve_units | vbn units of MSP and MSC |
| switched mirror_swap | 1 when each mirror pair swaps its diode and output every converter period (doc/mismatch.md) |
| switched cascode_l_um | unit length of the cascodes and of the lines' diodes, per type |
| switched line_units | vbp units of each feed of the lines vcn and vcc (2 or more, since MD18 gets the vcc feed less one vbn unit) |
| switched trim_units | vbn units in series in the PTAT path's trim stack (0 for none) |
| listed_misses | invariants of the delay path that stand as listed misses (curvature, startup) |
| mismatch samples, bad_pct | samples of the mismatch row, and the share of such runs that may hold a closed or overflowing window |
| mismatch code_range, residual_c | least and greatest code with Tx at the band's edges and 3 sigma; residual with mismatch and 2 LSB |
| mismatch listed_misses | invariants of the mismatch that stand as listed misses |

MD1 gets the mirror units of MP4 that carry ptat_na at ptat_density, and CWP the squares that pass ptat_na at VPTAT less the switch charge. MD6 gets MC6's units at d times under MC6's density at MD9's bias, and CWC the squares for ctat_na at the node A that gives. Cp and Cc start equal, for delay_us at the mean current. The lead network is chosen next (above). Then Tx is trimmed onto design_c at tt: Cc is set in whole squares to the ratio of the two delays, and MD6's unit count is bisected, since more units lower node A and lengthen the CTAT delay. The switches, the precharge device and the inverters take the spec's switch sizes (exempt from the 5 um unit width); the table of switch charge must hold the pass switches at their drawn size, or the tool stops. The cascodes follow their lines' diodes: MD4, MD5 and MD13 take the units that put them at MD20's current density (one vbn unit), MD14 and MD15 bias_units (MD16 at line_units carries line_units vbp units), and MD18 starts at MD6's density. With MD6 trimmed, MD18's units are set to centre the MD7/MD8 gap over the corners, the range's ends and the supplies, RKC to balance MD9's and MD10's headroom against their cascodes' (two trials, the margins being straight in I R), and Tx is trimmed again, since both move MD9's bias and MD8's copy, and MD18 follows the new MD6.

### Invariants

| Invariant | Where | Figure in the stop |
|---|---|---|
| window positive and code 1 to 2^counter_bits - 1 | each corner and bench temperature | both edges, or the code |
| Tx within tx_band_c | each corner | Tx |
| least gain of gain_codes_k or more | each corner | gain and its step |
| late edge within two thirds of timeout_periods | each corner, over the range | edge |
| two-point residual within curvature_c | each corner | residual and its temperature |
| analog current within current_budget_na | each corner and bench temperature | current |
| start-up sum within startup_us | each corner and bench temperature | sum and chain |
| Vds of MD1, MD2, MD3, MD6, MD7, MD8 and MD9 above 4 VT plus 50 mV, the mirror outputs until the ramp reaches vm | each corner and bench temperature | device, Vds, limit |
| Vds of every cascode (MD4, MD5, MD13, MD14, MD15) and of the device under it above 4 VT plus 50 mV until the ramp reaches vm, and of the lines' feeds and sinks | each corner and bench temperature, at 0.9, 1 and 1.1 times the supply | device, Vds, limit, supply |
| the two drains of every swapped pair within 20 mV, over the ramp and where the swap comes | the same | pair, gap, supply |
| tp/tc at sf and at fs within 0.3 percent of each other | design_c | both ratios |
| gate drive of every switch over its threshold above 4 VT plus 50 mV | the same | switch, drive, limit |
| the flipped follower's phase margin of phase_margin_deg or more, with and without Csc on node A | the same | margin |
| runs of mismatch samples at tt with a closed or overflowing window under bad_pct | tt, over mismatch (doc/mismatch.md) | share of runs |
| two-point residual, its 3 sigma over mismatch and 2 LSB within residual_c | tt | the three parts |
| code at -10 C with Tx at the band's top plus 3 sigma, and at 20 C with Tx at its bottom less 3 sigma, within code_range | each corner | code, corner and moved Tx |

An invariant named in the mismatch block's listed_misses is printed as a listed miss on every run and does not stop the tool (the code range, doc/mismatch.md), and so is one named in the delay block's own listed_misses (curvature for the two-point residual, startup for the start-up sum). Every delay-path invariant is evaluated before the tool stops, and the stop lists each failed one at its worst point. With switched converters no resistor sets a current, so the extracted and the card's resistor sets give the same figures and the card set is printed once.

### The xhigh_po converter

The comparison case keeps the first plan's circuit: an NMOS follower (MFP, MFC) on a replica diode (MRP, MRC) fed from vbp, whose source drives an xhigh_po serpentine (Rp, Rc) and whose drain discharges a capacitor on VSS to a starved first stage. Its follower length is the longest nfet unit whose gates keep 4 VT and 50 mV under VDD, Rp and Rc pass follower_ratio times the replica's units at design_c, and the card's tc1 and tc2 give a second resistor set. Its figures at the first spec point show why it cannot serve (The xhigh_po comparison case, below).

## The sizes for spec/tsense.spec

From `bin/multat size spec/tsense.spec` at commit b7d3380, on the tables of `bin/multat extract -jobs 6 spec/tsense.spec` at the same commit. The delay cells are in The delay path at the spec point.

| Block | Unit length | Sizes (units) | Stage ratios | Prediction at tt |
|---|---|---|---|---|
| tsense_bias | 2 um NMOS mirror, 4 um PMOS mirror | MbN1 1, MbN2 4, MbN3 4 of 5/0.5, MbP1 1, MbP2 1, Rb 10 x 111.73 um; start-up MS2 5/0.5, feed 2 x 5/8, sense diodes 3 x 5/4 | ln 4 | 6.00 nA through Rb, vr 49.7 mV at 5 C |
| tsense_ptat | 4 um | MP1 1, MP2 35, MP3 1, MP4 35, MPS1 1, MPS2 3, MN5 1 | 140, 105 | 0.3508 V at 5 C, 1158 uV/K |
| tsense_ctat | 0.5 um | MC1, MC3, MC5 1; MC2, MC4, MC6 48; MCS1, MCS2, MCS3 1; MCL2 2, MCL3 1 | 96, 48, 48 | 1.325 V at 26 C, -1421 uV/K |
| tsense_2t | 4 um native | M1 26, M2 1 | - | 50.1 mV at 5 C, 7.5 nA |

The CTAT generator cannot reach the spec's 0.65 V. VDD - VCTAT of 1.15 V asks for ln of the stage ratios near 32 with body effect (m about 1.4, VT 25.8 mV at 26 C), about 4400 per stage, while 48 units and the current budget give 96 and 48. The solver keeps the nearest sizes and says so; the feasibility map (the next issue) chooses the CTAT point, the stage count and the unit limit. The native pair's body effect holds the 2-T output near 58 mV at 48 units, so its target is 50 mV. The CTAT and 2-T cells are drawn and proved on their own benches (CTAT generator and 2-T element).

## The delay path at the spec point

The cascoded point of R28 and R29 is 660 us at Tx 35.5 C, the band 35 to 40 C, mirrors of one 5/4 um unit, cascodes of 1 um, lines of two vbp units and a trim stack of five vbn units, smoothing of 1.1 and 0.35 pF. The figures below are from `bin/multat size spec/tsense.spec` at commit 61844ee (229 CPU s) on the tables of `bin/multat extract -jobs 6 spec/tsense.spec` at commit 6066796, which this issue did not change. Every invariant holds there but four listed misses: the code range and the bad runs of the mismatch (doc/mismatch.md), the two-point residual at ff and fs, and the start-up sum at ss (below).

| Corner | Tx (C) | least gain (codes/K) | codes at -10 to 20 C | two-point residual (C) | late edge (us) | current (nA) | start-up (us) | vm (V) | least headroom over 4 VT + 50 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 35.50 | 8.01 | 366 304 243 181 121 | 0.186 | 895.4 | 225.4 | 55.5, ctat converter | 0.950 | 110 mV, MD9 at -10 C |
| ss | 35.98 | 7.59 | 351 292 234 176 119 | 0.165 | 845.3 | 206.1 | 63.2, ctat converter | 0.911 | 108 mV, MD9 at -10 C |
| ff | 39.49 | 8.41 | 417 352 287 222 159 | 0.212 | 960.2 | 253.8 | 48.5, ptat converter | 0.988 | 109 mV, MD6 at 20 C |
| sf | 35.70 | 7.26 | 333 277 221 167 112 | 0.127 | 810.2 | 226.5 | 54.4, ptat converter | 0.860 | 85 mV, MWC1 at 20 C |
| fs | 35.26 | 8.76 | 399 330 262 196 131 | 0.235 | 980.3 | 224.2 | 56.9, ctat converter | 1.040 | 68 mV, MD6 at 20 C |

Tx spans 4.23 K (35.26 C at fs to 39.49 C at ff), against 6.65 K at the point before, and tp/tc at 35.5 C is 1.0007 at sf and 0.9991 at fs, 0.16 percent apart (limit 0.3, 2.75 percent before). The cascodes' lines and gaps at 5 C and the nominal supply:

| Corner | vcc (V) | MD2/MD3 drains under VDD (V) | vcn (V) | n9 (V) | y (V) | node A at the swap (V) | largest gap MD2/MD3, MD7/MD8, MD9/MD10 (mV) | swap charge of the ramp, p and c (percent) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4642 | 0.3701 | 0.9418 | 0.2667 | 1.4350 | 1.4340 | 9.3, -8.0, -1.6 | 0.020, -0.021 |
| ss | 0.4322 | 0.3564 | 0.9663 | 0.2643 | 1.4501 | 1.4392 | 7.8, -17.2, -1.6 | 0.013, -0.040 |
| ff | 0.4943 | 0.3856 | 0.9182 | 0.2690 | 1.4182 | 1.4285 | 11.3, 18.7, -1.5 | 0.030, 0.011 |
| sf | 0.3759 | 0.3698 | 0.8661 | 0.2674 | 1.4355 | 1.4337 | 8.9, -8.6, -1.7 | 0.020, -0.025 |
| fs | 0.5525 | 0.3705 | 1.0175 | 0.2660 | 1.4345 | 1.4343 | 9.7, 7.7, -1.4 | 0.020, -0.016 |

The gaps are the worst over the bench temperatures and the three supplies. MD7/MD8's gap moves most between ss and ff, because MD13 carries the converter current and MD20 a vbn unit, and their ratio moves with the resistor and capacitor corners. These are the tool's static figures. In ngspice the follower's current comes in bursts and MD13 does not hold y between them (R35, Against ngspice below).

The two-point residual at fs and ff and the start-up sum at ss trade against each other through MD6's units. At the trimmed Cc the residual at fs falls from 0.239 to 0.196 C as MD6 grows from 48 to 210 units, and the start-up sum rises from 61.0 to 93.4 us at ss (the knobs of this point with 8 um mirrors and no trim stack). Neither knob of the plan's 1 - r = phi T moves the fs residual far enough: ctat_density from 0.12 to 0.4 moves it from 0.254 to 0.227 C, and a second starving unit raises it to 0.256 C. Both stand as listed misses (curvature and startup in the delay block's listed_misses). The start-up sum is a bound, about twice the simulated settling (startup-1 of delay_ngspice.test reads 25.1 us against a sum of 48.8 us at tt), and tsense:spec:startup is measured on the top cell.

### The point before the cascodes

At commit 1638f03 the spec point moved for the code range with mismatch: Tx at 35.5 C, 680 us, the band 32.2 to 39 C and swapped mirrors. `bin/multat size spec/tsense.spec` meets every invariant there but the listed code range, and doc/feasibility.md (`bin/multat map spec/tsense.spec`) gives its figures at every corner. The figures below are the earlier point (Tx at 26 C, 650 us), from that command at commit b7d3380 (`make sizes`), on the tables `bin/multat extract -jobs 6 spec/tsense.spec` writes at the same commit, where every invariant of the core and of the delay path held.

| Knob | Value |
|---|---|
| converter, buffer input | switched, pfet |
| delay_us, clock_division | 650 us, 32 (converter clock 78.125 kHz, phases of 6.0 us) |
| ptat_na, ctat_na | 12 nA, 12 nA |
| ptat_density, ctat_density | 6, 0.15 |
| bias_units, starve_units | 5, 1 |
| mirrors | 1 unit of 5/8 um |
| smoothing_pf | 1.2 pF (PTAT), 0.45 pF (CTAT) |
| switches | 0.42/0.5 um, both types |
| tx_band_c | 22 to 30 C |

| Device | Size | Value at tt |
|---|---|---|
| MD1 | 11 x 5/4 um | copy of MP4 (35 x 5/4 um) |
| MD6 | 45 x 5/0.5 um, after the trim | copy of MC6 (48 x 5/0.5 um) |
| MD9, MD10 | 5 x 5/2 um | 28.7 nA at 5 C |
| CWP, CAP | 8 and 23 squares of 5 um | 424 fF, 1.22 pF |
| CWC, CAC | 2 and 8 squares of 5 um | 106 fF, 424 fF |
| Cp, Cc | 38 and 52 squares of 10 um | 7.83 pF, 10.72 pF |
| RZC, CZC | 3 segments of 90.04 um, 5 squares of 5 um | 2.00 MOhm at 5 C, 265 fF |

| Corner | Ip, Ic at 5 C (nA) | node A, PTAT and CTAT (V) | VPTAT, VCTAT at 5 C (V) | ripple, PTAT and CTAT (mV) | vm (V) | least phase margin (deg) | slowest loop tau (us) | least headroom over 4 VT + 50 mV |
|---|---|---|---|---|---|---|---|---|
| tt | 9.77, 11.94 | 0.2938, 1.4297 | 0.3508, 1.3550 | 69.2, 287.6 | 0.950 | 67.2 | 0.8 | 179 mV, MWC1 at 20 C |
| ss | 10.94, 13.84 | 0.2843, 1.4344 | 0.3512, 1.3604 | 68.6, 288.4 | 0.911 | 66.8 | 0.9 | 128 mV, MWC1 at 20 C |
| ff | 8.68, 10.21 | 0.3042, 1.4244 | 0.3503, 1.3487 | 69.5, 286.7 | 0.988 | 67.6 | 0.6 | 181 mV, MD6 at 20 C |
| sf | 9.77, 11.93 | 0.2938, 1.4293 | 0.3505, 1.3559 | 69.2, 287.5 | 0.860 | 67.2 | 0.8 | 80 mV, MWC1 at 20 C |
| fs | 9.77, 11.94 | 0.2937, 1.4301 | 0.3511, 1.3540 | 69.1, 287.8 | 1.040 | 67.1 | 0.8 | 140 mV, MD6 at 20 C |

| Corner | Tx (C) | least gain (codes/K) | eq. 9 gain | codes at -10 to 20 C | two-point residual (C) | one-point residual (C) | late edge (us) | current (nA) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 26.03 | 7.78 | 7.93 | 285 225 165 105 47 | 0.138 | -0.102 | 769.0 | 205.1 | 53.2, PTAT converter at -10 C |
| ss | 27.27 | 7.55 | 7.67 | 285 226 169 111 55 | 0.193 | -0.641 | 751.4 | 188.9 | 59.1, PTAT converter at -10 C |
| ff | 27.02 | 8.00 | 8.10 | 299 238 177 117 56 | 0.106 | -0.455 | 783.7 | 229.5 | 48.5, PTAT converter at -10 C |
| sf | 29.30 | 7.03 | 7.08 | 278 225 171 119 66 | 0.078 | -1.630 | 697.0 | 206.2 | 53.1, PTAT converter at -10 C |
| fs | 22.85 | 8.61 | 8.74 | 287 221 154 89 25 | 0.159 | -1.757 | 840.6 | 204.0 | 53.4, PTAT converter at -10 C |

The skewed corners move the nfet and the pfet apart, and Tx moves by about 3.2 K either way from tt (29.3 C at sf, 22.9 C at fs), more than between ss and ff. Both converters keep their currents at sf and fs (Ip and Ic within 0.1 percent of tt), so the spread comes from the buffer threshold vm, which moves from 0.950 V at tt to 0.860 V at sf and 1.040 V at fs because the buffer's two devices move in opposite senses. vm does not scale the two delays alike: at 5 C it shortens the PTAT delay by 9.0 percent and the CTAT delay by 10.3 percent at sf, and lengthens them by 9.0 and 10.5 percent at fs (build/predict/delay_CORNER.tsv). The Tx band was widened at its bottom from 23 to 22 C for fs, which the code range allows: the least code is 25 at fs and 20 C, and the greatest 299 at ff and -10 C.

The limits are 0.2 C of residual, 6.7 codes/K, a late edge of 1092 us (two thirds of 4096 periods), 300 nA of analog current, 60 us of start-up and 60 degrees of margin, which the lead network meets with the 5 degrees of design margin. The start-up and the residual at ss are the tightest, with 1.5 and 3.5 percent to spare. The start-up sum is a bound (1.9 times the simulated settling of the PTAT chain, Known limits), so its 1.5 percent is the tool's margin, not the circuit's. The one-point residual is the stretch row's figure and is reported only.

Node A of the PTAT path sits 57 mV under VPTAT, as ptat_density asks (m VT ln 6 with m near 1.5). MD6 ended at 50 units after the trim, a density 0.14 times MC6's, so the CTAT node A sits 72 mV above VCTAT. Each phase 1 drops the PTAT node by 69 mV (22 percent of its value) and the CTAT node by 287 mV (20 percent). The follower's loop brings the CTAT node back in about 1 us, well inside the 6 us phase. The PTAT copy has no loop and recovers along its exponential over the whole period. MD9 carries 29 nA, more than twice the converter's own 12 nA, and MD8 hands the ramp the sum while MD10 takes the bias back out. The ramp current is therefore a difference: a mismatch of MD8 against MD7 counts 3.4 times in it and one of MD10 against MD9 2.4 times, which the mismatch prediction of the feasibility map must carry. The CTAT ramp current is 44.7 nA at the ramp's start, where MD10 has no drain voltage, and 13.1 nA at vm.

### Tx between corners

With the cascodes the threshold no longer moves Tx between sf, tt and fs (35.26 to 35.70 C), and what moved it between ss and ff before is left bare: MD1's node A reads the converter current against MP4's, and the resistor and capacitor corners move that ratio by 1.28. Without the trim stack the cascoded point put Tx at 44.4 C at ss and 26.7 C at ff (tt at 35.5 C). The trim stack (Trim stack, above) takes out most of it: with 3, 4, 5, 6 and 8 units in series Tx spans 24.1, 10.5, 4.2, 2.3 and 5.9 K. Five units leave ff 4 K over tt and keep the MD7/MD8 gap within 20 mV at ss, -10 C and 0.9 times the supply, which six units miss by 0.8 mV.

At the point before the cascodes, between tt, ss and ff, Tx moved between 26.0 C at tt and 27.3 C at ss. Two effects nearly cancel here. The PTAT copy converter's current is f Csc V_A and the ramp capacitor is of the same MIM, so the MIM's corner cancels in the delay except through V_A: MD1 must carry the extra current at a fixed gate, and its source falls by m VT ln of the current ratio, as it does when MP4's bias falls at ss. That moves the PTAT node by -9 mV at ss and +10 mV at ff, about 3.3 percent of the PTAT delay, which alone moves Tx by 2.5 to 3.5 K (with 3 bias units, Tx ran from 23.5 C at ff to 29.5 C at ss). On the CTAT side the ramp gets MD8's copy of the converter current and of MD9's bias, less MD10's sink, and the bias units move Tx at ss and ff in the opposite sense (Knob sweep: 2 units give 22.4 to 30.5 C, 5 units 26.8 to 27.0 C). With 5 bias units the two come within 1.5 K. The cancellation ties the MIM's corner to the MOS corner, as the tool's corners do, and in silicon they move independently, so the Tx band keeps the 23 to 30 C of the 3 bias unit point, widened to 22 C at its bottom for fs (above). A flipped follower on the PTAT side too would remove the first effect. At this point the codes leave 206 codes of room under 505 at the top (ff, -10 C) and 24 over the least code of 1 at the bottom (fs, 20 C), so the map will move the band up.

### Knob sweep

The point was reached in four steps. Each row runs `bin/multat size` on a copy of the spec with the knobs named, and gives the worst corner of each figure; a figure over its limit is marked with an asterisk.

The first sweep moved one knob at a time from the point of commit 7f2ab4b (1/0.5 um switches, k = 16, 3 bias units, smoothing 1 and 0.5 pF), with the first loop model and 5 degrees of design margin.

| Point | Tx over the corners (C) | least gain (codes/K) | residual (C) | start-up (us) | least margin (deg) | ripple at tt, PTAT and CTAT (mV) | failed invariants |
|---|---|---|---|---|---|---|---|
| 7f2ab4b point | 23.87 to 29.31 | 7.67 | 0.166 | 57.7 | 67.5 | 55, 145 | none |
| ptat_density 1 | 25.02 to 27.97 | 6.27* | 0.179 | 92.0* | 67.5 | 66, 147 | gain at tt and ss, start-up at every corner |
| ptat_density 3 | 24.45 to 28.82 | 7.01 | 0.181 | 63.0* | 67.4 | 59, 147 | start-up at ss |
| ctat_density 1 | 23.79 to 29.30 | 7.80 | 0.146 | 68.4* | 67.7 | 55, 143 | start-up at tt and ss |
| ctat_density 0.2 | 23.92 to 29.31 | 7.55 | 0.185 | 56.5 | 67.4 | 55, 147 | none |
| delay_us 550 | 23.83 to 29.28 | 6.48* | 0.164 | 58.1 | 67.6 | 55, 145 | gain at ss |
| delay_us 750 | 23.78 to 29.22 | 8.87 | 0.168 | 57.6 | 67.5 | 55, 145 | none |
| clock_division 32 | 23.57 to 29.84 | 7.48 | 0.165 | 57.7 | 66.1 | 98, 259 | none |
| smoothing 2 pF (PTAT) | 23.95 to 29.15 | 7.64 | 0.179 | 61.0* | 67.5 | 29, 147 | start-up at ss |
| smoothing 0.5 pF (PTAT) | 23.61 to 29.36 | 7.49 | 0.168 | 57.5 | 67.5 | 102, 145 | none |
| smoothing 1 pF (CTAT) | 24.11 to 29.13 | 7.67 | 0.166 | 64.5* | 67.9 | 55, 73 | start-up at ss |
| starve_units 2 | 23.96 to 29.06 | 7.52 | 0.189 | 59.2 | 67.5 | 55, 146 | none |
| bias_units 2 | 22.42* to 30.45* | 7.58 | 0.173 | 67.7* | 67.9 | 55, 147 | Tx at ss and ff, start-up at ss |

The delay sets the gain and the late edge almost alone, and 650 us keeps 13 percent of gain margin at ss. ptat_density trades the PTAT converter's start-up and the gain against the Tx spread, and ctat_density the residual against the CTAT converter's start-up. The smoothing capacitors buy ripple with start-up. Switches of 0.42 um instead of 1 um (commit 4ed3d94) halved the CTAT switch charge, from 3.2 to 1.5 percent of Csc V at k = 16, and moved Tx by at most 0.35 K.

The second step followed the loop broken in ngspice, which read 11 degrees under the model (Loop margin against ngspice). With the corrected loop and 15 degrees of design margin the lead network grew, the CTAT loop slowed and its start-up reached 65.7 us at ss. These runs are at k = 16 on the 0.42 um switches, at commit 4ed3d94 with the loop model and design margin of commit 7086a67 but before its buffer lag.

| Point | Tx over the corners (C) | least gain | residual (C) | start-up (us) | least margin (deg) | ripple at tt (mV) | current (nA) | failed invariants |
|---|---|---|---|---|---|---|---|---|
| 3 bias units, smoothing 0.5 pF (CTAT) | 24.22 to 29.11 | 7.70 | 0.165 | 65.7* | 75.5 | 55, 144 | 193 | start-up at ss |
| 4 bias units | 25.70 to 28.01 | 7.66 | 0.176 | 60.7* | 78.3 | 55, 144 | 209 | start-up at ss |
| 4 bias units, smoothing 0.3 pF (CTAT) | 25.23 to 28.39 | 7.66 | 0.174 | 58.0 | 78.3 | 55, 205 | 209 | none |
| 5 bias units | 26.79 to 27.03 | 7.72 | 0.169 | 60.0* | 75.1 | 55, 144 | 223 | start-up at ss |
| 5 bias units, smoothing 0.3 pF (CTAT) | 25.97 to 26.97 | 7.72 | 0.169 | 58.5 | 75.0 | 55, 204 | 223 | none |
| 6 bias units, smoothing 0.3 pF (CTAT) | 25.96 to 27.76 | 7.65 | 0.183 | 57.4 | 77.7 | 55, 206 | 239 | none |
| ctat_density 0.25 | 24.29 to 29.11 | 7.58 | 0.185 | 63.7* | 75.3 | 55, 146 | 194 | start-up at ss |

The third step was the CPU time of a conversion (Run times, below). The k = 16 point with 5 bias units projects 118 CPU minutes for the transfer bench, so k was raised. Each doubling of k doubles Csc for the same current, so node A dips twice as deep unless the smoothing capacitor doubles too, and a smoothing capacitor twice as large doubles node A's start-up time constant. At k = 48 and 64 no smoothing meets both the ripple and the start-up.

| Point (5 bias units unless named) | Tx over the corners (C) | least gain | residual (C) | start-up (us) | least margin (deg) | ripple at tt (mV) | failed invariants |
|---|---|---|---|---|---|---|---|
| k 48, smoothing 2 and 0.5 pF | 25.99 to 27.81 | 7.54 | 0.175 | 61.4* | 76.6 | 77, 355 | start-up at ss |
| k 48, smoothing 2 and 0.75 pF | 26.04 to 27.78 | 7.54 | 0.175 | 64.4* | 78.6 | 77, 250 | start-up at ss |
| k 64, smoothing 2 and 0.75 pF | 26.02 to 27.91 | 7.48 | 0.169 | 66.2* | 78.0 | 98, 313 | start-up at ss |
| k 64, smoothing 3 and 1 pF | 26.04 to 27.82 | 7.58 | 0.173 | 77.6* | 79.7 | 70, 246 | start-up at every corner |
| k 32, smoothing 1 and 0.3 pF | 25.99 to 27.79 | 7.41 | 0.183 | 57.0 | 78.8 | 98, 357 | none |
| k 32, smoothing 1 and 0.5 pF | 26.00 to 27.85 | 7.52 | 0.153 | 65.0* | 77.3 | 98, 256 | start-up at ss |
| k 32, smoothing 1.2 and 0.45 pF | 26.02 to 27.75 | 7.53 | 0.175 | 58.3 | 75.1 | 84, 284 | none |
| k 32, 6 bias units, smoothing 1 and 0.4 pF | 26.02 to 27.62 | 7.46 | 0.179 | 58.0 | 76.7 | 98, 285 | none |

k = 32 with smoothing of 1.2 and 0.45 pF was the point of commit 7086a67: it keeps the PTAT ripple under 30 percent of the node and the analog current under 225 nA, and the buffer lag added in that commit moved its Tx by under 0.1 K. The cost of k = 32 against k = 16 is the ripple on both nodes A.

The fourth step put the drain and source capacitance of every unit into the tables (commit 0812c8b) and the loop's nodes, which brought the model's margin to within 4 degrees of ngspice, so the design margin went back to 5 degrees. The drains of MD6's 50 to 80 units now load the gate line, and their sources node A, so the CTAT converter's start-up grew and fewer MD6 units were needed. ctat_density sets them, and the trim then adds what Tx asks. These runs are at commit 0812c8b with the knobs of commit 7086a67 and the one named.

| Point | Tx over the corners (C) | least gain | residual (C) | start-up (us) | least margin (deg) | current (nA) | failed invariants |
|---|---|---|---|---|---|---|---|
| ctat_density 0.33 | 25.98 to 27.41 | 7.73 | 0.170 | 69.2* | 65.3 | 223 | start-up at tt and ss |
| ctat_density 0.25 | 25.98 to 27.53 | 7.59 | 0.193 | 59.9 | 67.6 | 223 | none |
| ctat_density 0.2 | 25.98 to 27.53 | 7.59 | 0.193 | 59.9 | 67.6 | 223 | none |
| ctat_density 0.15 | 26.03 to 27.46 | 7.61 | 0.191 | 59.5 | 65.9 | 223 | none |
| ctat_density 0.12 | 26.04 to 27.41 | 7.49 | 0.211* | 58.6 | 69.1 | 224 | residual at ss |
| ctat_density 0.1 | 26.02 to 27.52 | 7.47 | 0.213* | 58.6 | 65.7 | 224 | residual at ss |
| 6 bias units | 26.02 to 27.75 | 7.77 | 0.171 | 72.5* | 63.1 | 238 | start-up at tt and ss |
| 6 bias units, ctat_density 0.15 | 26.04 to 27.99 | 7.64 | 0.189 | 59.2 | 63.1 | 238 | none |
| 4 bias units | 24.98 to 28.61 | 7.66 | 0.178 | 65.6* | 68.1 | 208 | start-up at ss |
| starve_units 2, ctat_density 0.15 | 25.95 to 27.15 | 7.44 | 0.212* | 60.6* | 67.3 | 238 | residual and start-up at ss |

ctat_density 0.15 is the committed point. More MD6 units lower the residual and slow the CTAT converter's start-up, fewer do the opposite, and 0.15 sits where both hold. The densities 0.25 and 0.2 trim to the same MD6 count. ctat_density 0.1 with 6 bias units stops the tool, because node A would reach MD6's well.

The mirrors are in weak to moderate inversion (IC 0.1 to 0.3 for 5/8 um units at 10 to 45 nA), not the strong inversion that the plan asks for their matching. At 10 nA a 5 um wide pfet needs W/L under about 0.008 for IC 10, which is a length near 600 um and about 3100 um2 per device, and its gate would hold about 10 pF on the gate line of MD7 and MD8, which the follower's bias could not slew inside the start-up limit. The mirrors' matching against the area is for the mismatch prediction of the feasibility map.

### Knob sweep with the cascodes

The cascoded point was reached in one more step. Each row is `multat size` on a copy of spec/tsense.spec with the knobs named, on the working tree between commits a8e2a1e and 61844ee, with the Tx band opened to 20 to 50 C so that the corners' Tx can be read, and the curvature listed from the fourth row on. Rows 1 to 3 have 8 um mirrors and smoothing of 1.1 and 0.45 pF unless named.

| Point | Tx over the corners (C) | residual at fs (C) | start-up at ss (us) | what else failed |
|---|---|---|---|---|
| cascodes, ctat_density 0.15 | 26.71 (ff) to 44.44 (ss) | 0.239 | 61.0 | residual at ff |
| ctat_density 0.25 | | 0.233 | 62.5 | residual at ff |
| ctat_density 0.12 | | 0.247 | | residual at tt and ff, MD7/MD8 gap -24.5 mV |
| 4 um mirrors | 26.42 to 44.52 | 0.237 | 60.3 | |
| 4 um mirrors, smoothing 0.35 pF (CTAT) | 26.23 to 44.72 | 0.238 | 59.6 | bad runs 5.19 percent (3 sigma of Tx 14.87 K) |
| the same, trim stack of 3 | 28.82 (ss) to 52.90 (ff) | | 61.8 | Tx, code and late edge at ff, tp/tc 0.42 percent |
| trim stack of 4 | 33.50 to 44.04 | | 62.1 | |
| trim stack of 5 | 35.33 (fs) to 39.55 (ff) | 0.230 | 63.9 | bad runs 7.09 percent |
| trim stack of 6 | 34.95 (fs) to 37.26 (ss) | 0.233 | 64.7 | MD7/MD8 gap -20.8 mV at ss, -10 C, 1.62 V |
| trim stack of 8 | 33.20 (ff) to 39.05 (ss) | | 66.0 | MD7/MD8 gap -21.6 mV |
| trim stack of 6 with 6 bias units, or smoothing 0.3 pF, or ctat_density 0.13 | 2.25 to 2.31 K | | 64.7 to 65.8 | MD7/MD8 gap, MD6's Vds at fs, 20 C and 1.98 V with 0.3 pF |
| trim stack of 5, 660 us (committed) | 35.26 (fs) to 39.49 (ff) | 0.235 | 63.2 | bad runs 5.15 percent |

The trim stack lengthens the CTAT chain's start-up because it shortens the PTAT ramp's current, so the trim at design_c asks for more MD6 units. Six units give the narrowest span but put the MD7/MD8 gap 0.8 mV over its limit, and five units are committed.

### Loop margin against ngspice

tests/tool/delay_ngspice.test breaks the flipped follower's loop at x in held phase 1, with MD7 and MD8 driven from an AC source through a large capacitor, copies of MD7 and MD8 loading x, and x feeding the driven side at DC through a large inductor. At the first switched point (3 bias units, k = 16, commit 4ed3d94) the loop read 56.4 degrees at 135 kHz in ngspice against 67.6 degrees at 219 kHz in the model, even with the cascode term. The model's small-signal conductances and the gate capacitance of MD7 and MD8 agreed with ngspice's operating point within 15 percent. The difference was capacitance: an AC current driven into x with the loop open read about 217 fF at 10 kHz, of which the copies of MD7 and MD8 were 110 fF, and a 5/0.5 um pfet unit at MD6's bias holds 1.68 fF of drain and 1.92 fF of source capacitance, which over 36 to 78 units is as much as the gates again. The tables then held gate capacitance only. Until commit 0812c8b the lead network was sized with 15 degrees of design margin to cover that.

The extractor now measures the drain and source capacitance of every unit (Device extractor, MIM and gate capacitance), and the loop holds MD6's and MD9's drains on x and MD6's sources and MD7's drain on node A. At the committed point ngspice reads 62.7 degrees at 158 kHz against 66.6 degrees at 195 kHz predicted, with a design margin of 5 degrees. The rest of the difference is the tables' bias: their capacitances are taken at IC 0.01 and vsb 0, and MD6 works at a lower IC with its source 70 mV under its well. The charge sharing of phase 1 cuts MD6 off, so the dip of node A is taken on the capacitors alone; ngspice's dip (293 mV) agrees with that better than with the small-signal sum (186 mV predicted with MD6's sources).

### The xhigh_po comparison case

No point of the xhigh_po converter meets the delay path's invariants, which is why the switched converters replaced it. The figures below are from `bin/multat size spec/tsense.spec` at commit f4358e7, with the converter key at xhigh_po, on the tables `bin/multat extract spec/tsense.spec` wrote at that commit. The tool sizes the follower at 0.5 um (no length fits the CTAT gate), Rp as 20 segments of 98.1 um, Rc as 72 of 99.5 um, Cp and Cc as 83 squares of 10 um, and stops with 11 failed invariants.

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

The follower fits under the rail only with VCTAT at or under about 0.85 V at ss and -10 C (0.5 um unit, one 6 nA feed unit), and the ramp must then end above VCTAT + 4 VT, which rules out the nfet-input threshold (0.54 to 0.60 V). The CTAT chain of eq. 5 reaches 1.37 V with three stages of 48 units and 0.96 V with six, so the plan's three-stage point of 0.65 V does not exist. The six-stage nfet-input run shows that the curvature itself can be cancelled (0.02 C) once VCTAT is near 1 V, but not with this buffer under that follower. The converter had to change: the flipped follower takes the CTAT current from VDD, and the switched capacitor replaces the resistor (R22 to R27 of the design review).

## Hand calculation

VPTAT of the drawn cell at tt and 5 C, stage by stage with the source-referred slope of the 4 um table at IC 0.001 (MP2 and MP4 end near IC 1.2e-4, under the table), taken at each stage's middle source potential. VT is 23.969 mV.

| Stage | Ratio | m at | Hand | Solver |
|---|---|---|---|---|
| 1 | 4 x 35 = 140, ln 4.942 | 1.5208 at 0.090 V | 180.1 mV | 179.6 mV |
| 2 | 3 x 35 = 105, ln 4.654 | 1.5308 at 0.265 V | 170.8 mV | 170.3 mV |
| VPTAT | | | 350.9 mV | 349.8 mV |

The solver marches m along the source and with the current, which falls from IC 0.017 to 1.2e-4 while m rises from about 1.49 to 1.52, so it lands 0.3 percent under the hand figure. eta in place of m (2.22 and 2.16 at the same points) gives 0.504 V, 44 percent high, and that is what tests/tool/size.test holds the solver against on the committed small tables (size-hand-1: hand 0.3492 V, the solver within 1 percent). The extracted cell gives 0.3507 V (`signoff run signoff/tsense.toml` at becf22c, ptat bench at tt).

## Prediction against ngspice

VPTAT at 1.8 V from build/predict/ptat_CORNER.tsv against the extracted cell on the ptat bench, both at commit 804ed90 (`bin/multat size spec/tsense.spec`, `signoff run signoff/tsense.toml`). Error is (ngspice - solver) / solver.

| Temperature | tt solver, ngspice | ss solver, ngspice | ff solver, ngspice |
|---|---|---|---|
| -10 C | 0.3315, 0.3318 V (+0.09 %) | 0.3319, 0.3320 V (+0.04 %) | 0.3311, 0.3316 V (+0.15 %) |
| -2.5 C | 0.3403, 0.3403 V (+0.01 %) | 0.3406, 0.3404 V (-0.06 %) | 0.3399, 0.3401 V (+0.08 %) |
| 5 C | 0.3490, 0.3487 V (-0.09 %) | 0.3493, 0.3487 V (-0.18 %) | 0.3486, 0.3485 V (-0.01 %) |
| 12.5 C | 0.3576, 0.3568 V (-0.20 %) | 0.3579, 0.3568 V (-0.31 %) | 0.3572, 0.3568 V (-0.10 %) |
| 20 C | 0.3661, 0.3648 V (-0.33 %) | 0.3664, 0.3647 V (-0.46 %) | 0.3657, 0.3649 V (-0.20 %) |

proof_ptat reads 0.33, 0.46 and 0.20 percent at tt, ss_cold and ff_hot, against 3; ptat_shift reads -0.09, -0.08 and -0.12 percent against 2. Before the drain shifts were modelled (commit becf22c, MP2 and MP4 of 35 units) the error was +0.50 to +0.54 percent at -10 C and had one sign at every corner, because MN5 works at VPTAT (0.35 V) against MbN1's 0.61 V and MPS1, MPS2 and MbP1 at other Vds than MbP2. With the shifts the error at -10 C is gone and what is left is a slope: the solver rises 0.35 to 0.50 percent more over the 30 K than ngspice, so its relative slope of VPTAT is about 0.012 to 0.017 percent per kelvin high, a few percent of the window's gain.

The eta_dropped fault (tests/faults/eta_dropped.patch) drops m from the stage equation and renews the predictions with `bin/multat check`; VPTAT is then predicted at 0.232 V and proof_ptat fails at every corner. The mp2_ratio_limit fault sets MP2's width where the product of the stage ratios is 1, and `bin/multat check spec/tsense.spec` stops with "MP2: eq. 4 ratio condition fails in stage 1". Both were caught in the run above (faults 2 of 2). The sense_diode_dropped fault, added with the start-up's sense stack (doc/bias_ptat.md), takes one sense diode out, and the check stops on MS2's share of MS3's current.

## Checks against a second simulation

tests/tool/size_ngspice.test (run by `make extract-test`) renders the committed sizes of all four cells into one deck, takes an ngspice operating point at tt, 1.8 V and 5 C, and holds the solver's figures against it. These are the figures that signoff does not simulate yet. It also runs the whole sizing of spec/tsense.spec on the full tables (size-spec-point-1), and holds the start-up's sense stack at ff, 85 C and 1.98 V, where it stands lowest: a copy of the feed on the cell's vbp with its drain at half the supply, and a copy of the diodes fed by the predicted current from a source. At commit b7d3380:

| Figure | Solver | ngspice | Limit | Result |
|---|---|---|---|---|
| VPTAT | 0.3508 V | 0.3504 V | 3 percent | met |
| vr of the current source | 49.66 mV | 49.64 mV | 3 percent | met |
| VDD - VCTAT | 0.4450 V | 0.4389 V | 3 percent | met (1.4 percent; 8 percent before the drain shifts) |
| 2-T output (native pair, M1 26 units) | 50.12 mV | 49.30 mV | 3 percent or 2 mV | met (0.82 mV, 1.7 percent, commit 7d60bdc) |
| sense feed's current (sense-1) | 2.247 nA | 2.199 nA | 10 percent | met |
| sense stack's height (sense-2) | 1.9051 V | 1.9046 V | 3 percent | met |
| multat size spec/tsense.spec | every invariant met | | | met |

The feed's tolerance is wide because the solver takes two units in series as half of one, which is a weak-inversion rule; the height's is tight because it is three table lookups. A diode count off by one moves the height by about 0.6 V and a feed of one unit instead of two doubles the current.

tests/tool/delay_ngspice.test does the same for the switched delay path, on the committed sizes with the kit's devices, switches, resistors and MIM capacitors, n units as n instances, and with the swap running. Each deck loads its own corner's models: tt, sf and fs as sections of the combined library, ss and ff composed from the library's own files with the resistor and capacitor parameters that the spec's corners name (models-1 holds the composed decks against the library's sections). The conversion deck holds the core cells and both delay cells, starts from the prediction's node voltages (.ic without uic), holds both ramps at vm through ideal switches for six converter periods and averages the sixth, then precharges and releases st. The flatness deck holds each ramp on a staircase of six levels from 0 V to the highest threshold of the corners (1.04 V at fs) and averages each level over a swap cycle. The swap decks hold each ramp at half its threshold and compare whole swap cycles with sw running and sw held low, and sw held low with sw held high for the resolution. The charge balance holds node A at the predicted end of phase 1 by a source and counts the switched node's charge on a meter capacitor. The step deck holds phase 1 with the switched capacitor's mean draw as a resistor and steps a current of 5 percent of MD7's into node A. The loop deck breaks the loop at x (Loop margin against ngspice). At commit 61844ee, at tt and 5 C unless named:

| Test | Figure | Solver | ngspice | Limit | Result |
|---|---|---|---|---|---|
| node-p | PTAT node A, mean over a period | 294.32 mV | 293.42 mV | 3 mV | met |
| current-p | MD1's mean current | 9.7957 nA | 9.6414 nA | 2 percent | met (1.6 percent) |
| node-c | CTAT node A, mean over a period | 1418.1 mV | 1422.8 mV | 5 mV | met (4.7 mV) |
| current-c | MD7 less MD9, mean | 11.973 nA | 12.056 nA | 2.5 percent | met |
| charge-p | f (Csc V + q) at a held PTAT node | 9.7957 nA | 9.8047 nA | 0.7 percent | met |
| charge-c | the same at the CTAT node | 11.973 nA | 12.002 nA | 0.7 percent | met |
| ramp-p | PTAT ramp current at vm, the trim stack's taken out | 8.6024 nA | 8.4477 nA | 3 percent | met (1.8 percent) |
| ramp-c | CTAT ramp current at vm | 11.963 nA | 12.336 nA | 3 percent | listed miss (3.1 percent, R35) |
| flat-p | PTAT ramp current from 0 to 1.04 V, worst against its mean | | 0.033 percent | 1 percent | met |
| flat-c | the same, CTAT | | 0.049 percent | 1 percent | met |
| swap-p | PTAT ramp, swap running less sw held low | 1.698 pA | 2.844 pA | the tool's figure within 3.18 pA | met |
| swap-c | the same, CTAT | -2.441 pA | 73.701 pA | 3.18 pA | listed miss (R35) |
| delay-p, delay-c | st rise to outp and outc | 882.48, 785.47 us | 900.26, 770.42 us | 3 percent | met |
| delay-p-sf, delay-c-sf | the same at sf | 801.54, 712.90 us | 819.88, 703.14 us | 3 percent | met |
| delay-p-fs, delay-c-fs | the same at fs | 963.16, 858.03 us | 980.29, 838.80 us | 3 percent | met |
| window-1, window-2 | tp - tc at -10 and 20 C | 146.55, 48.69 us | 174.45, 86.60 us | 2 percent of the 97.86 us span | listed misses (R35) |
| slope-1 | the window's slope over -10 to 20 C | 3.2620 us/K | 2.9283 us/K | 2 percent | listed miss (-10.2 percent, R35) |
| step-1 | overshoot of MD7's current | 3.79 percent | 7.22 percent | what a pole pair at 66.3 degrees gives (3.78 percent) | listed miss |
| margin-1 | phase margin, loop broken at x | | 66.5 degrees at 229.9 kHz | 60 degrees | met |
| margin-2 | the same against the model | 66.3 degrees at 309.7 kHz | 66.5 degrees | 3 degrees | met |
| startup-1 | PTAT chain's start-up | 49.3 us | 25.1 us | the sum at or above the simulation, at most twice it | met |

The swap resolution of 3.18 pA is half the smallest fault worth catching, a pair of 2 fF of drain (its own and two switches') 20 mV apart at 78.125 kHz, and sw held low against sw held high read 0.000 pA. The flatness limit of 1 percent is under what a mirror without its cascode shows, and the window's 2 percent of its span is about 0.6 K of Tx. The delays at sf and fs hold within 2.3 percent, so ngspice confirms that the threshold no longer skews tp/tc between them: tp/tc reads 1.1660 at sf and 1.1687 at fs in ngspice (0.23 percent apart) against 1.1243 and 1.1225 predicted (0.16 percent), against 2.76 percent apart in a held-out run of the point before the cascodes.

The CTAT ramp reads 3.1 percent high, and its swap moves 74 pA, because MD13 does not hold y at node A (R35). The flipped follower replaces phase 1's charge in a burst of about a microsecond, so MD8's copy is a burst over MD10's constant sink, and between bursts MD13 turns off and y swings between about 1.04 and 1.54 V. MD8 then copies MD7 at about 0.2 V more Vds on average. The tool holds y at its static value, so its MD7/MD8 gap and swap charge stand only for the static case, and the window misses by 28.5 and 38.8 percent of its span at -10 and 20 C and its slope by 10.2 percent. At the committed point the least gain at sf (7.26 codes/K predicted) would read near 6.5 with that slope, under 6.7. The model is not mended here: y needs a hold that works with a pulsed current first (R35).

`make delay-uncascoded` runs the flatness and swap checks once on the point of commit 6066796, without cascodes and with swap switches (transmission gates) added between each pair and its nodes (tests/tool/uncascoded.tcl). There the PTAT ramp current falls from 10.82 to 9.42 nA over the ramp (6.98 percent of its mean) and the CTAT one from 48.0 to 12.4 nA (136.8 percent, MD10 without Vds at 0 V), and the swap moves 150.9 pA on the PTAT ramp and 917.2 pA on the CTAT one (2 C f times the gap estimates 120.6 and 765.8 pA), so both checks fail there (`make delay-uncascoded` at commit 823d4b8, 67.5 CPU s).

Before the cascodes, at commit 0812c8b the conversion checks read node-c 1413.7 mV against 1408.8, ramp-c 12.952 against 13.090 nA and delay-c 702.6 against 695.6 us, all met. At commit b7d3380, with the start-up of doc/bias_ptat.md and MD6 of 45 units, the same tests passed but for the same listed misses. step-1 reads 8.84 percent in ngspice against 3.98 percent predicted (2.93 percent for a pole pair at 67.5 degrees), margin-2 62.9 degrees at 165 kHz against 67.5 degrees at 205 kHz, and startup-1 a sum of 47.4 us against 25.1 us simulated.

The tolerances sit under the faults each figure must show, as measured at the first switched point (commit f43c743): twice or half CWP moves the PTAT node by about 20 mV, twice CWC or MD9 the CTAT node by 10 to 19 mV, the mirror's drain shift moves the ramp current by 8 percent and a missing MD10 by 2.3 times, and at the committed point the CTAT switches carry 0.74 percent of CWC's charge, which the charge balance holds to 0.7 percent with 0.2 percent of error. The PTAT switches carry only 0.11 percent, under any tolerance here. Before MD1's source capacitance was in node A (commit 7086a67) the PTAT current missed by 2.3 percent and the CTAT node's mean by 9.1 mV; both now hold. The step and the margin misses come from the bias at which the tables take the drain and source capacitance (Loop margin against ngspice), and the step also from a second-order view of a third-order loop.

tests/tool/xhigh_po_ngspice.test keeps the checks of the xhigh_po comparison converter (its PTAT converter's operating point and one Cp delay, on a spec edited to that converter). Its follower is still solved at the tables' reference Vds, so the listed misses delay-ngspice-converter-1 and -2 stand (Ip 24.32 nA in ngspice against 23.82 nA, 2.1 percent; source 0.3558 against 0.3486 V).

The hand calculations sit in tests/tool/delay.test: the code against a count of clock edges (10.3 to 49.9 us, 99 edges), the supply charge of a cycle against a hand sum of C dV (59.490 pC over 403.6 us), eq. 9 against eq. 6 for delays linear in temperature (34.625 us 5 K from T0; a flipped window or a doubled slope misses by more than 10 us), the two-point residual of a quadratic window against its closed form (0.45918 C at 5 C), the card's factor at -10 C (1.0897575) and the kick current against the square law.

## Known limits

- The drain shift is the straight line through the tables at 0.5 and 1.5 V. The 0.5 um units bend between them, by up to 3.3 mV for the nfet and 1.2 mV for the pfet (listed misses ngspice-drain-shift-nfet-l0p5 and -pfet-l0p5), which is what is left of the CTAT prediction's error (1.4 percent of VDD - VCTAT).
- The 2-T output reads 1.2 to 2.2 percent over ngspice from -10 to 20 C at tt (0.6 to 1.0 mV). M2's drain shift at its Vds of 50 mV is not modelled, since the drain tables start at 0.5 V.
- The start-up sum is a bound, 1.9 times the simulated settling of the PTAT chain at tt (47.4 against 25.1 us at commit b7d3380). In transients of the two cells after a rail ramp the kick drives every line past its operating point as soon as the rail is up, and the lines then settle together with the current source's tail rather than one after another. The sum was compared at tt only, because the combined library's ss and ff sections carry nominal resistors and capacitors while the tool's ss and ff corners do not. The converter chains' settling is for the delay generators' bench.
- The flipped follower's loop takes the drain and source capacitance of its devices from the gate table, at IC 0.01 and vsb 0, so its margin reads 4.6 degrees over ngspice's at tt and 5 C and its step overshoots less than half as much as ngspice's (4.0 against 8.8 percent, commit b7d3380). The 5 degree design margin covers the margin's error. A table at each device's own bias would close it.
- The PTAT copy converter's orbit assumes a constant node capacitance and one slope factor over the period. At 22 percent ripple its current lands 1.5 percent over ngspice's.
- The Tx spread between ss and ff rests on the trim stack against MD1's node A, which both read the bias current against the MIM (Trim stack). The tool's corners move the MIM and the resistor with the MOS devices; in silicon they move apart, which the stack follows because it answers their product, but not a mismatch of the vbp line against the vbn line.
- MD8's drain y is held at its static value. In ngspice MD13 lets go of y between the follower's phase-1 bursts (R35), so the tool's MD7/MD8 gap, the CTAT swap charge and the CTAT ramp current stand only for a y that holds.
- The delay path is evaluated from the range's low end up, and at the other supplies the switch table, measured with phases of 1.8 V, is read up to 0.1 V past its ends along its end segments. Under the range the CTAT node A at sf and -40 C falls under what the pfet pass switch's table holds, and no invariant reads the delays there. The pfet pass switch MWC1's drive at 0.9 times the supply is not checked, only at the nominal supply.
- A series stack is taken as one device of its inverse units' sum, which is the weak-inversion rule; each device's own drain and body are not solved.
- The xhigh_po comparison converter is solved without its follower's drain shift (delay-ngspice-converter-1 and -2).
- The ramp node's junction and wiring capacitance (the precharge switch adds under 0.1 percent of Cp) and the second buffer stage's own delay are not in the delay. The second stage and the digital part are not in the current.

## Run times

CPU seconds (user and system, children included) from `/usr/bin/time` on this machine at commit 7086a67. The tool runs were made one at a time; the ngspice suite ran alone.

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat extract -jobs 5 spec/tsense.spec` (commit 4ed3d94) | 273 | 82 |
| `bin/multat size spec/tsense.spec` | 84.4 | 84.5 |
| `bin/multat size spec/tsense.spec` with the mismatch (commit 1638f03) | 150.6 | 150.6 |
| the same with the cascodes, their lines and the other supplies (commit 61844ee, beside other runs) | 229.1 | 229.2 |
| `bin/multat size -parts core spec/tsense.spec` | 41.9 | 42.0 |
| `bin/multat check spec/tsense.spec` | 65.7 | 65.7 |
| `tclsh tests/tool/delay.test` | 12.7 | 12.8 |
| `tclsh tests/tool/size.test` | 24.1 | 24.1 |
| `tclsh tests/tool/delay_ngspice.test` (five ngspice decks) | 67.0 | 67.0 |
| the same with the corners, the swap, the flatness and the window (commit 61844ee, three runs at a time, beside other runs) | 352.0 | 120.5 |
| `tclsh tests/tool/xhigh_po_ngspice.test` | 9.5 | 9.5 |
| `tclsh tests/all.tcl -ngspice` (every ngspice check, whole sizing included) | 351 | 254 |
| `.ci/run` on a fresh clone of 6c160b3 with an empty HOME, whole | 865 | 519 |
| `.ci/run` on a fresh clone of 17872bf with an empty HOME, whole (five corners in the extraction, the sense stack's checks) | 1093 | 631 |

The whole sizing takes twice the core's time, most of it in the trim and the lead network, which evaluate both paths at every corner and bench temperature for each trial.

### CPU time of a conversion

`make conversion-time` runs tests/tool/conversion_time.tcl: one conversion of both paths with the core cells in ngspice at tt and 5 C, st, the phases and the precharge from sources, from the prediction's node voltages (.ic without uic). It runs the settling stretch of twelve converter periods alone and then with the conversion, and takes the difference. The projection is for the transfer bench, 3 corners and 40 mismatch samples at 5 temperatures each (215 conversions) on 2 cores, each conversion as long as the mean late edge over the bench temperatures, scaled by ngspice's delay against the prediction. The table gives runs of the same command with `-step`, one after another on an otherwise idle machine. The k = 32 columns are the committed point at commit 0812c8b. The k = 16 columns are the point with 5 bias units and smoothing of 1 and 0.3 pF, at commit 4ed3d94 with the loop model and design margin of commit 7086a67, before its buffer lag and the change of k.

| Figure | k = 32, step 1 clock | k = 32, step 0.25 clock | k = 16, step 1 clock | k = 16, step 0.25 clock |
|---|---|---|---|---|
| cpu_s_per_us | 0.0221 | 0.0351 | 0.0541 | 0.0841 |
| cpu_s_per_conversion | 17.2 | 27.3 | 42.2 | 65.6 |
| projected_ci_min | 30.8 | 49.0 | 75.6 | 117.6 |
| settle_us, node A and line x within the ripple | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| settle_tenth_us, within a tenth of the ripple | 0, 0, 12.8 | 0, 0, 12.8 | 0, 0, 6.4 | 0, 0, 6.4 |
| ripple in ngspice, PTAT and CTAT node A (mV) | 73.3, 293.2 | 73.3, 291.2 | 45.7, 180.7 | 45.7, 178.3 |
| delay_us_p, delay_us_c | 765.1, 697.7 | 765.3, 697.5 | 774.2, 695.1 | 774.1, 696.4 |

Started from the prediction, both nodes A are within their ripple of the periodic state at the first sample and the gate line within a tenth of it after one or two periods, so a conversion needs no settling stretch beyond the precharge. Each phase edge forces the simulator down to nanosecond steps, so the CPU time follows the number of converter periods more than the conversion's length, and a largest step of one clock period instead of a quarter saves another third at k = 32 while the delays move by 0.2 us (0.03 percent). Runs of the k = 32 decks of commit 7086a67 read 16.8 and 18.6 CPU s per conversion at one clock and 23.4 and 27.0 at a quarter (30.0 to 48.4 minutes), so the figures move by about 15 percent between runs on this machine. At k = 32 the transfer bench fits 40 minutes on 2 cores with a largest step of one clock period, and not with a quarter. That is why the point moved from k = 16, at the cost of ripple and of the PTAT converter's accuracy (Knob sweep).
