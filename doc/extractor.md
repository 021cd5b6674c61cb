# Device extractor

`multat extract SPEC` measures the devices the solver sizes with. It sweeps the unit nfet_g5v0d10v5 and pfet_g5v0d10v5 (W 5 um) at every length of the spec's unit grid, at every corner of the spec and every extraction temperature, in ngspice through libs.tech/combined/sky130.lib.spice, and writes one table per device, length and corner at the reference drain-source voltage, with a smaller table at each further one. The solver builds every ratio from a single unit length and chooses that length from these tables, because the corners move the nfet threshold by an amount that depends on L. Further decks per corner give the xhigh_po sheet resistance, the thresholds of the buffer stages the delay generators will use, the MIM capacitance per area and perimeter for sizing Cp and Cc, the gate capacitance of every unit for the start-up times of the gate lines, and the charge the converter switches draw per clock cycle. The solver reads only these tables, so what they get wrong the tool gets wrong.

| Output | Rows | Columns |
|---|---|---|
| build/extract/nfet_lL_CORNER.tsv, pfet_lL_CORNER.tsv | temperature, source-bulk voltage, inversion coefficient | temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v |
| build/extract/nfet_lL_vdsV_CORNER.tsv, pfet_lL_vdsV_CORNER.tsv | temperature, inversion coefficient, at source-bulk voltage 0 | temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v |
| build/extract/xhigh_po_CORNER.tsv | temperature | temp_c rsh_ohm r_end_ohm rsh_fit_ohm rsh25_ohm tc1 tc2 card_tc1 card_tc2 |
| build/extract/buffer_CORNER.tsv | temperature | temp_c vm_v vm_n_v vm_p_v |
| build/extract/mim_CORNER.tsv | one | area_ff_um2 perimeter_ff_um c5_ff c10_ff c20_ff c30_ff fit_miss_pct |
| build/extract/gate_CORNER.tsv | device and unit length | device w_um l_um vgs_v cgg_ff cgg_off_ff cdd_ff css_ff |
| build/extract/switch_CORNER.tsv | S1 type, temperature, node voltage the S1 passes | device w_um l_um temp_c v_v q_fc |
| build/extract/nvt_lL_CORNER.tsv, nvt_lL_vdsV_CORNER.tsv | as the nfet tables | temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v |
| build/extract/floor_CORNER.tsv | device, unit length, temperature | device l_um temp_c vds_v floor_a |

In a device table name, L is the unit length in um with the point written as p, so the 0.5 um nfet at tt is nfet_l0p5_tt.tsv and the 4 um pfet at ss is pfet_l4_ss.tsv. A table at a further drain-source voltage carries that voltage the same way after the length, so the 0.5 um nfet at 1.5 V and tt is nfet_l0p5_vds1p5_tt.tsv. `device_table::path DIR DEVICE L CORNER ?VDS?` returns either path (the reference's without VDS), and the solver should call it rather than build the name itself. Every table starts with a line naming the command that wrote it, and a device table's line also gives W and L (for example `(sky130_fd_pr__nfet_g5v0d10v5 W 5 um L 4 um, corner tt)`). Voltages and currents of the pfet are magnitudes.

## Unit lengths

The `unit` block of the spec gives each device a list of lengths:

```
unit {
    nfet       {w_um 5 l_um {0.5 1 2 4 8}}
    pfet       {w_um 5 l_um {0.5 1 4 8}}
}
```

The 2-T element is built on the kit's thick-oxide native nfet, sky130_fd_pr__nfet_05v0_nvt, which gets a line of its own (`nvt {w_um 5 l_um {4}}`). Its floor is the kit's least length of 0.9 um, and the spec reader asks for it whenever the spec has a size block. A single length is still legal. The spec reader refuses an empty list, a length under the 0.5 um floor, a word that is not a number and a list that does not rise, and names the key, for example `key 'unit nfet l_um': lengths must rise, 2 follows 4`. Two lengths that agree to six significant digits count as a repeat, because they would share a table name. The buffer devices keep a single length.

The pfet has no 2 um unit. The kit's 2 um pfet carries more specific current than its 4 um pfet in the cold, so the extraction refuses a set that holds both. With 2 um added to the pfet list of spec/tsense.spec, `bin/multat extract -jobs 2 SPEC` at commit 3652219 stops with

```
multat: pfet tt at -40 C, vsb 0 V, IC 0.001: ispec 2.673e-07 A at L 4 um is not below 2.369e-07 A at L 2 um
```

and writes nothing. The 2 um pfet's gm/Id has no weak-inversion plateau. It keeps falling from the low-current end of the sweep, so its knee comes early and its ispec lands near the 4 um unit's. The test ngspice-length-kit-1 repeats this refusal on a short sweep, so we notice when a new kit changes it.

## Sweeps

| Quantity | Sweep |
|---|---|
| unit length | the spec's list per device |
| temperature | -40 to 85 C in 5 C steps |
| source-bulk voltage | 0 to 1.2 V in 0.1 V steps, each also at 10 mV below and above |
| gate-source voltage | 0 to 2 V in 5 mV steps |
| drain-source voltage | 0.5 V (the reference), held while the source moves; 1.5 V at source-bulk voltage 0 |
| inversion coefficients written | 0.001, 0.003, 0.01, 0.03, 0.1 |
| corners | tt, ss, ff (res and cap sections nominal, high, low), sf and fs (both nominal) |
| resistors | two xhigh_po_0p35 bodies, 20 and 200 um long, at 0.1 V |
| buffer input | 0 to 1.8 V in 1 mV steps |
| MIM squares | 5, 10, 20 and 30 um on a side, at 27 C |
| gate capacitance | every unit length, at 27 C, Vds 0.5 V, gate at IC 0.01 and at 0 V; drain and source capacitance at IC 0.01 |
| switch node voltage | 0.1 to 1.7 V in 0.1 V steps |
| switch temperatures | -40, 22.5 and 85 C |

The native nfet conducts about 1.3 nA per 5/4 um unit at Vgs 0 and 5 C (tt), so its gate sweep starts at -0.6 V, where the unit is at the floor. Every other figure of its tables is measured as for the nfet, and its corners rank as the nfet's do (fs slowest, sf fastest). The floor table gives each unit's least drain current over its gate sweep at vsb 0 and the reference Vds, which is the model's off current plus the simulator's gmin, about 0.51 pA at 0.5 V for every unit. The solver holds the 2-T element's current at 100 times the floor or more. The mismatch table gains the native device's Vth coefficient, 6 mV um, which the kit states under the thin-oxide native's name (sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat).

The device deck of one corner holds one instance per unit length. Each instance has its own drain source, and the gate, source and bulk sources are shared, so a single DC sweep measures every length. At tt the nfet deck with all five lengths takes 22.5 s in ngspice, while five decks of one length each take 60.1 s together (Run times), so the extractor keeps the shared deck.

Each device, resistor, buffer, MIM, gate and switch deck at one corner is one ngspice run in its own folder under build/extract/run, with a .spiceinit that sets one thread. Up to `-jobs` runs (default 4, at most nproc) go at once. The gate decks are biased from the device rows, so they start only after every other run has finished and passed its checks. A run that exits with an error, writes no output, leaves a line the reader cannot parse or stops before its last temperature stops the extraction with the device, corner and temperature, and no table is written. A fit that fails also names the length and the source-bulk voltage.

## Device figures

At each temperature, source-bulk voltage and length the reader builds gm/Id = VT d(ln Id)/dVgs from the gate sweep. The weak-inversion value is the first maximum of gm/Id met when walking down the gate sweep from 2 V, and the specific current ispec is the drain current where gm/Id has fallen to 2/(1 + sqrt 5) = 0.618 of that value, which is IC = 1 in the EKV model. Each row is then taken at Id = IC ispec:

- eta is 1/(VT d(ln Id)/dVgs) over plus and minus 10 mV of Vgs at fixed source.
- m is the source-referred slope, 20 mV over VT times the drop of ln Id when the source rises by 20 mV at fixed gate and bulk. Vds stays at 0.5 V, so the drain moves with the source as it does in the stacked stages.
- vth is the gate voltage at IC 0.01 plus eta VT ln 100, the weak-inversion line carried up to IC 1.

We walk down from strong inversion because the kit's nfet at 2 um and longer shows gm/Id dipping a little below its maximum near moderate inversion and then rising again toward the low-current end of the sweep. The greatest gm/Id, which the extractor used while it measured only the 1 um units, then sits near the low-current end of the sweep and puts the long units' ispec far too low. At 0.5 and 1 um, and for the pfet, both rules give the same tables, so the 1 um figures below agree with those of commit 1f0386b. Test extract-ekv-7 checks the rule on a synthetic device bent the same way.

Currents under 10 pA are not used, because gmin leakage sits near 1 pA. The plan's threshold of about 0.78 V is for W/L 1/1 and another definition, so it is not comparable with vth here.

The figures below are from `bin/multat extract -jobs 2 spec/tsense.spec` at commit 3652219, at 5 C, vsb 0 and IC 0.01.

| nfet L (um) | Corner | eta | m | ispec (uA) | vth (V) |
|---|---|---|---|---|---|
| 0.5 | tt | 2.163 | 1.669 | 18.86 | 0.934 |
| 0.5 | ss | 2.161 | 1.657 | 18.02 | 0.985 |
| 0.5 | ff | 2.164 | 1.681 | 19.75 | 0.883 |
| 1 | tt | 2.170 | 1.533 | 6.20 | 0.933 |
| 1 | ss | 2.171 | 1.533 | 6.04 | 0.967 |
| 1 | ff | 2.169 | 1.533 | 6.36 | 0.899 |
| 2 | tt | 2.163 | 1.490 | 2.78 | 0.930 |
| 2 | ss | 2.164 | 1.490 | 2.74 | 0.956 |
| 2 | ff | 2.162 | 1.489 | 2.82 | 0.903 |
| 4 | tt | 2.194 | 1.497 | 1.44 | 0.934 |
| 4 | ss | 2.195 | 1.497 | 1.42 | 0.957 |
| 4 | ff | 2.193 | 1.496 | 1.46 | 0.912 |
| 8 | tt | 2.228 | 1.512 | 0.723 | 0.933 |
| 8 | ss | 2.228 | 1.513 | 0.715 | 0.953 |
| 8 | ff | 2.227 | 1.512 | 0.731 | 0.912 |

| pfet L (um) | Corner | eta | m | ispec (uA) | vth (V) |
|---|---|---|---|---|---|
| 0.5 | tt | 1.948 | 1.486 | 2.87 | 1.020 |
| 0.5 | ss | 1.943 | 1.479 | 2.80 | 1.076 |
| 0.5 | ff | 1.954 | 1.494 | 2.95 | 0.964 |
| 1 | tt | 1.906 | 1.405 | 1.57 | 1.107 |
| 1 | ss | 1.902 | 1.402 | 1.50 | 1.150 |
| 1 | ff | 1.911 | 1.409 | 1.65 | 1.063 |
| 4 | tt | 1.946 | 1.428 | 0.343 | 1.121 |
| 4 | ss | 1.946 | 1.428 | 0.335 | 1.162 |
| 4 | ff | 1.946 | 1.427 | 0.352 | 1.081 |
| 8 | tt | 1.955 | 1.431 | 0.163 | 1.125 |
| 8 | ss | 1.955 | 1.431 | 0.160 | 1.165 |
| 8 | ff | 1.954 | 1.431 | 0.167 | 1.086 |

The corner spread of the threshold is what the unit length is chosen for:

| L (um) | nfet vth ss minus ff (mV) | pfet vth ss minus ff (mV) |
|---|---|---|
| 0.5 | 102.6 | 112.5 |
| 1 | 68.5 | 86.4 |
| 2 | 53.2 | not extracted |
| 4 | 44.9 | 80.7 |
| 8 | 41.1 | 79.3 |

At tt, from the same run:

| Figure | nfet 0.5 | nfet 1 | nfet 2 | nfet 4 | nfet 8 | pfet 0.5 | pfet 1 | pfet 4 | pfet 8 |
|---|---|---|---|---|---|---|---|---|---|
| m, vsb 0.4 V, 5 C | 1.664 | 1.541 | 1.502 | 1.511 | 1.529 | 1.440 | 1.364 | 1.387 | 1.391 |
| vth drift -10 to 20 C (mV/K) | -0.84 | -0.88 | -0.87 | -0.93 | -1.00 | -1.32 | -1.41 | -1.19 | -1.21 |

The nfet's ss to ff spread shrinks from 103 mV at 0.5 um to 41 mV at 8 um, while vth at tt stays within 3 mV of 0.933 V, so a ratio that mixes two lengths sees the difference of their spreads at every corner. The pfet spread settles near 80 mV from 4 um on. The nfet's ispec follows 1/L within 11 percent from 1 um up, and m is lowest at 2 um.

The plan's device facts hold in shape. eta is about 2.2 for the nfet and about 1.9 for the pfet, where the plan has 2.0. The 1 um nfet's m is 1.53 against the plan's 1.45 (84 mV/decade). The drawn PTAT cell's VPTAT corresponds to m = 1.60 over its drawn ratio (tsense_bias and tsense_ptat, PTAT generator), so the stacked stages see more than the plan's 1.45, and the table is the closer guide. eta and m hardly move with corner.

## Resistor

The xhigh_po body is measured at two lengths, so the head resistance drops out. The sheet resistance per drawn square is the slope of R against L times the drawn width of 0.35 um, and r_end is what is left at zero length (two heads of about 112 ohm, less the 0.059 um of body length the kit takes off). The tc1 and tc2 columns are a least-squares fit of the sheet resistance from -40 to 85 C about 25 C, and card_tc1 and card_tc2 are read from the body's model card in ngspice's expanded listing (`listing e`), where the kit states tc1 = -1.47e-3 - 5e-7 rsh and tc2 = 2.7e-6 with tnom 25 C.

Figures are from `bin/multat extract spec/tsense.spec` at commit 1f0386b. The resistor deck has not changed since.

| Figure | nominal (tt) | high (ss) | low (ff) |
|---|---|---|---|
| rsh per drawn square (ohm) | 2581.6 | 2968.8 | 2194.3 |
| r_end (ohm) | -212 | -250 | -175 |
| fitted tc1 (1/K) | 1e-13 | 1e-13 | 2e-13 |
| card_tc1 (1/K) | -2.47e-3 | -2.62e-3 | -2.32e-3 |
| card_tc2 (1/K2) | 2.7e-6 | 2.7e-6 | 2.7e-6 |

The sheet resistance per drawn square is 29 percent above the plan's 2000 ohm because the kit narrows the body to an effective 0.271 um (2000 x 0.35 / 0.2712 = 2581.6 ohm). The fitted coefficients are zero because ngspice applies no tc1 or tc2 to the body, whose value is an expression of node voltages (finding R17 of the design review). The solver sizes with the flat figures that ngspice proves, and predicts silicon from the card's. The tests that expect the card's tc1 in the fit stay as listed misses (extract-kit-tc-1, ngspice-kit-tc-1).

## Buffer thresholds

The buffer deck holds three stages on the buffer devices (W 5 um, L 1 um in spec/tsense.spec):

| Stage | Pull-down | Pull-up | Threshold |
|---|---|---|---|
| inverter | nfet, input | pfet, input | vm_v, where vout = vin |
| nfet input | nfet, input | pfet mirror at 10 nA | vm_n_v, where vout falls through 0.9 V |
| pfet input | nfet mirror at 10 nA | pfet, input | vm_p_v, where vout falls through 0.9 V |

The mirrors are fed by an ideal current into a kit diode of the same size, which is allowed in an extraction deck and never in a cell. A starved stage switches where its input device carries the starving current, so vm_n is the nfet's gate voltage at 10 nA and vm_p is the supply less the pfet's. This makes the starved thresholds follow one device, and they drift by about 2 mV/K as finding R21 expects. The plain inverter sits near 0.77 V and hardly moves, but it is not the stage the delay generators will use.

Figures are from `bin/multat extract spec/tsense.spec` at commit 1f0386b. The buffer deck has not changed since.

| Figure (V) | tt -10 C | tt 5 C | tt 20 C | ss 5 C | ff 5 C |
|---|---|---|---|---|---|
| vm_v | 0.767 | 0.770 | 0.773 | 0.765 | 0.775 |
| vm_n_v | 0.628 | 0.596 | 0.564 | 0.631 | 0.561 |
| vm_p_v | 0.890 | 0.927 | 0.963 | 0.881 | 0.972 |

## MIM and gate capacitance

The delay generators charge MIM capacitors (sky130_fd_pr__cap_mim_m3_1), and the start-up time of every gate line is a sum of C dV / I over the gates it drives. Both capacitances come from an AC analysis at 1 kHz. Each capacitor or gate is driven by its own source with 1 V of AC, and the capacitance is the imaginary part of that source's current over 2 pi f. Both kinds of element are quasi-static in the kit, and a trial gate deck gave the same figures at 1 kHz and 1 MHz.

The MIM deck holds four squares, 5, 10, 20 and 30 um on a side (30 um is the kit's largest), and reads the library section whose res and cap levels both match the corner's. The combined library pairs them as tt, hh, ll, hl and lh, so a corner such as res nominal with cap high has no section and the extraction refuses it before any run. The squares are fitted with C = area_ff_um2 a^2 + perimeter_ff_um 4a over the relative misses, so the small square counts as much as the large one. fit_miss_pct is the largest of those misses. The kit's card is C = ca (w + dw)(l + dw) with no temperature term, so one reading at 27 C serves every temperature. Its area term is ca and its perimeter term is ca dw / 2, and the fit also takes up the small constant ca dw^2, which puts the fitted perimeter term up to 3 percent above ca dw / 2.

The gate deck holds every unit length of both devices twice, with the source on the bulk and the drain at 0.5 V (magnitudes for the pfet). One copy has its gate at the voltage of IC 0.01 at 27 C and vsb 0, which the extractor interpolates from the device rows of the same corner (the grid of spec/tsense.spec has 25 and 30 C but no 27 C). This is vgs_v, and the reading there is cgg_ff. The other copy has its gate at 0 V, where a line starts at power-up, and gives cgg_off_ff. Cgg is the gate's capacitance to all other terminals, overlaps included. The deck gives the units no drain or source area (the card's default is 0), so no junction capacitance enters.

Figures are from `bin/multat extract -jobs 2 spec/tsense.spec` at commit 9a37a1f.

| MIM figure | tt (section tt) | ss (section hh) | ff (section ll) |
|---|---|---|---|
| area_ff_um2 | 1.9996 | 2.2288 | 1.7800 |
| perimeter_ff_um | 0.1527 | 0.2811 | 0.0493 |
| 5 um square (fF) | 53.05 | 61.35 | 45.48 |
| 10 um square (fF) | 206.05 | 234.06 | 179.96 |
| 30 um square (fF) | 1818.1 | 2039.9 | 1607.9 |
| fit_miss_pct | 0.010 | 0.025 | 0.001 |

The area term is the card's ca (2.00, 2.23 and 1.78 fF/um2) within 0.06 percent, and the cap corners move it by 11 percent either way. A 10 um square lies 3 percent above its area term alone at tt, 5 percent at ss and 1 percent at ff, because dw grows with the cap level.

| Unit | vgs_v tt | cgg_ff tt | cgg_ff ss | cgg_ff ff | cgg_off_ff tt | cgg_off_ff ss | cgg_off_ff ff |
|---|---|---|---|---|---|---|---|
| nfet L 0.5 | 0.658 | 6.99 | 6.87 | 7.12 | 5.38 | 5.30 | 5.48 |
| nfet L 1 | 0.655 | 12.24 | 12.11 | 12.38 | 8.48 | 8.42 | 8.58 |
| nfet L 2 | 0.653 | 22.59 | 22.45 | 22.74 | 14.70 | 14.67 | 14.76 |
| nfet L 4 | 0.653 | 42.16 | 42.02 | 42.31 | 27.15 | 27.19 | 27.15 |
| nfet L 8 | 0.647 | 81.68 | 81.51 | 81.86 | 52.07 | 52.23 | 51.98 |
| pfet L 0.5 | 0.760 | 4.39 | 4.31 | 4.47 | 4.52 | 4.56 | 4.51 |
| pfet L 1 | 0.849 | 7.27 | 7.16 | 7.37 | 7.61 | 7.81 | 7.46 |
| pfet L 4 | 0.864 | 23.62 | 23.52 | 23.72 | 26.42 | 27.50 | 25.49 |
| pfet L 8 | 0.867 | 45.74 | 45.63 | 45.86 | 51.61 | 53.82 | 49.70 |

Cgg at the bias moves less than 4 percent between corners, so the MIM corners dominate any ratio of the two. Per drawn gate area it runs from 2.80 fF/um2 (nfet 0.5 um, where the overlaps weigh most) down to 1.14 fF/um2 (pfet 8 um), all below the oxide's 3.0 fF/um2 (toxe 11.6 nm in the nfet card), because in weak inversion the depletion layer sits in series with the oxide. The nfet reads a quarter to a third less at 0 V than at its bias. The pfet reads more at 0 V (13 percent at 8 um and tt), and its cgg_off spreads 8 percent between corners at 8 um. Note that a line charging from 0 V passes through every gate voltage in between, and the two columns are only its ends.

Two more copies of every unit sit at the same bias with the AC source moved to the unit's own drain (cdd_ff) and to its own source (css_ff), the other terminals held. The flipped follower's loop needs them, because MD6's drains and MD9's drains sit on the gate line of MD7 and MD8 and MD6's sources on node A, and MD6 has tens of units. The drain reads 1.73 to 1.98 fF per 5 um unit at every length, and the source follows the gate area like Cgg does, from 2.6 fF (pfet 0.5 um) to 57 fF (nfet 8 um) at tt, because in weak inversion a step of the source moves the channel's charge against the gate as well as the bulk. The readings are held to 0.1 to 1 fF per um of width for the drain and 0.1 to 4 fF per um2 of gate for the source. The test ngspice-terminal-* reads cdd of the pfet at 0.5 um and css of the pfet at 0.5 um and the nfet at 4 um again from a deck of one unit at ten times the frequency and finds the table's figures. These are small-signal figures at IC 0.01 and vsb 0. At MD6's own bias (vsb -0.07 V, a lower IC) an AC run of one unit gave 1.68 fF of drain and 1.92 fF of source capacitance against the table's 1.73 and 2.62 fF.

## Drain-source voltage

The spec key `extract vds_v` is a rising list of drain-source voltages, `{0.5 1.5}` in spec/tsense.spec. The first is the reference. Every deck and table described above uses it, and its device tables hold exactly what they held when the key was a single voltage: the 39 tables of spec/tsense.spec at commit 128a81e agree line for line with those of commit b71d4f1 below their generator line. Each further voltage adds one table per device, length and corner with the reference's columns and the same fit, but at source-bulk voltage 0 only. Its m column still comes from the 10 mV steps of the source about 0. The spec reader refuses an empty list, a list that does not rise and a further voltage above supply_v, and the reference alone stays subject to the check that the top source-bulk voltage plus Vds is under the supply. Errors name the key, for example `key 'extract vds_v': 1.801 V is above supply_v 1.8 V`.

After the reference sweeps of a temperature, the device deck moves every drain source to the further voltage with `alter`, sweeps the gate once at vsb 0 and moves the sources back. We timed three ways of adding 1.5 V to the nfet deck at tt, each run alone with `ngspice -b deck.sp`. The first two decks are what the deck writers of commits b71d4f1 and 128a81e write, and the last two were derived from the first by a script:

| nfet deck at tt, five lengths | ngspice s |
|---|---|
| reference sweeps only, as at commit b71d4f1 | 19.5 |
| drain sources moved to 1.5 V for one more sweep per temperature | 20.9 |
| a second instance per length at 1.5 V, in the same sweeps | 33.8 |
| a deck of its own at 1.5 V and vsb 0 | 5.7 |

The second instances are swept at all 13 source-bulk voltages although only vsb 0 is kept, and a deck of its own spends most of its time reading the model library. So the extractor moves the drain sources, which costs 1.4 s per device deck.

The drain current rises with Vds at a fixed gate, through drain-induced lowering and through the output conductance. The output conductance lifts the whole gate sweep, the knee of gm/Id included, so ispec at 1.5 V lies 1.2 to 19.5 percent above the reference's and does not stay within a few percent of it. A row of the further table then carries more current than the reference's row at the same IC. We therefore take the drain shift at the same current. `device_table::drain_shift TABLES TEMP IC VDS` takes the current of IC at the reference and returns the change of the gate-source voltage at vsb 0 when the drain moves from the reference to VDS, negative above the reference. It is piecewise linear in Vds through the tables and continues along the end segments outside them. TABLES is the list `{vds table vds table ...}` that `device_table::drain_tables DIR DEVICE L CORNER VOLTAGES` loads, the reference first. A further table is read at that current along its weak-inversion line, and `device_table::gate_at` refuses a current more than a factor of two past its IC range.

The figures below are from `bin/multat extract -jobs 3 spec/tsense.spec` at commit 128a81e, read with `device_table::drain_shift`. The shift is given as the gate voltage saved per volt of Vds from 0.5 to 1.5 V, at vsb 0.

| Unit | tt 5 C IC 0.01 (mV/V) | ss | ff | tt IC 0.001 | tt IC 0.1 | tt -10 C | tt 20 C | ispec rise tt 5 C (%) | ss | ff |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet 0.5 | 37.02 | 35.40 | 38.70 | 37.44 | 34.39 | 35.87 | 38.13 | 14.5 | 15.3 | 13.9 |
| nfet 1 | 2.88 | 2.70 | 3.07 | 3.06 | 2.27 | 2.82 | 2.94 | 4.3 | 4.1 | 4.6 |
| nfet 2 | 1.10 | 1.10 | 1.10 | 1.17 | 0.91 | 1.07 | 1.13 | 2.2 | 2.2 | 2.2 |
| nfet 4 | 0.84 | 0.83 | 0.85 | 0.92 | 0.67 | 0.82 | 0.86 | 1.6 | 1.6 | 1.6 |
| nfet 8 | 0.71 | 0.71 | 0.71 | 0.80 | 0.54 | 0.70 | 0.72 | 1.3 | 1.3 | 1.3 |
| pfet 0.5 | 27.63 | 26.14 | 29.41 | 27.18 | 27.47 | 27.29 | 27.96 | 15.7 | 14.4 | 17.1 |
| pfet 1 | 6.58 | 6.42 | 6.80 | 6.48 | 6.22 | 6.40 | 6.76 | 11.4 | 11.2 | 11.6 |
| pfet 4 | 2.87 | 2.88 | 2.87 | 2.98 | 2.43 | 2.84 | 2.91 | 4.7 | 4.7 | 4.7 |
| pfet 8 | 4.96 | 4.96 | 4.96 | 5.17 | 4.03 | 4.95 | 4.97 | 3.1 | 3.1 | 3.1 |

The 0.5 um units save 26 to 39 mV per volt, against at most 6.8 mV for any longer unit, and the corners move that by about 5 percent. The 8 um pfet shifts more than the 4 um one. For the 0.5 um units the shift bends with Vds. Fresh ngspice points at 1 V lie up to 3.1 mV (nfet) and 1.2 mV (pfet) off the straight line through 0.5 and 1.5 V, and at 0.35 V the nfet lies up to 3.3 mV off, while every longer unit stays within 0.7 mV at both voltages. The tests that hold the shift to 1 mV for the 0.5 um units stay as listed misses (ngspice-drain-shift-nfet-l0p5, ngspice-drain-shift-pfet-l0p5).

## Switch charge

The converters of the delay generators switch a MIM capacitor Csc between node A and VSS on two non-overlapping clock phases, and draw f (Csc V + q(V)) from A, where q is the charge per cycle that the switches themselves take from A. The spec's `switch` block sizes the switches (W 0.42 um, L 0.5 um for both types in spec/tsense.spec, the kit's narrowest thick-oxide devices, with the buffer's floors). The node voltage sweep `extract switch_v` must start above 0 V and end at most at supply_v, and the temperatures `extract switch_temp_c` must lie inside `extract temp_c`. The switch deck measures q with no capacitor on the switched node:

| Element | Between | Gate | Bulk |
|---|---|---|---|
| source | node A and VSS, ideal DC at V | | |
| S1 as nfet | A and the switched node | phase 1 | VSS |
| S1 as pfet | A and the switched node | phase 1 inverted, supply_v while phase 1 is low | supply |
| S2, nfet | the switched node and VSS | phase 2 | VSS |

The phases swing 0 to 1.8 V with 10 ns edges in a period of 1 us. Phase 1 rises at 50 ns and has fallen at 450 ns, phase 2 does the same 500 ns later, so each is shortened by 50 ns at both ends of its half and they never overlap. The model card gives a switch no drain or source area, which would leave the junctions out, so the deck draws both 0.29 um long as the kit's schematic symbols do (ad = as = 0.29 W um2, pd = ps = 2 (W + 0.29) um).

Every voltage of `extract switch_v` and both S1 types sit in one deck per corner, each pair with its own source, so one transient per temperature of `extract switch_temp_c` reads all 34 pairs. Each source's current is copied into a 1 fF meter capacitor, whose voltage then falls by 1 V per fC delivered, and the meter is integrated with the simulator's own steps. The transient starts from zero node voltages, so the first cycle carries the initial charging, and the extractor takes q as the meter's fall from 2 to 6 us over 4 cycles.

Both choices were checked on the switch deck at tt and 27 C with the nodes at 0.1, 0.4, 1.0 and 1.5 V, its meters also read at every cycle end and the trapezoid rule applied to the saved source current beside them, at steps of 2, 0.5 and 0.2 ns (`tclsh tests/all.tcl -ngspice` at commit 773a173, tests ngspice-switch-settle-1 and ngspice-switch-step-1). The nfet pair at 0.4 V draws 0.328 fC in cycle 1 and 0.398 fC in each later cycle, and the pfet pair at 1.5 V 0.873 fC and 2.543 fC. Cycles 2 to 6 agree within 0.00001 fC. The meter at 0.5 ns agrees with 0.2 ns within 0.001 fC, while at 2 ns it moves by up to 0.034 fC, a quarter of the reading at 0.1 V. The trapezoid rule misses the meter by up to 0.20 fC at 0.5 ns and 0.034 fC at 0.2 ns, which is why the deck carries meters.

An S1 cannot pass every voltage. The nfet's overdrive shrinks as the node rises and the pfet's as it falls, and near the end of its range each switch settles too slowly for phase 1. A voltage passes when the switched node ends phase 1 within 1 mV of it, and the table lists only the voltages each S1 passes at that temperature. The reader also requires S2 to leave the node within 1 mV of VSS at the end of phase 2, the passed voltages to be one run of the sweep and each S1 to pass one voltage at least. `switch_table::load PATH` and `switch_table::charge TABLE DEVICE TEMP V` (package multat::switch_table, path from `switch_table::path DIR CORNER`) return q in coulombs, linear in V and in temperature between the rows. They refuse a temperature outside the table and a voltage the S1 does not pass at either temperature around it.

Figures are from `bin/multat extract -jobs 3 spec/tsense.spec` at commit 128a81e, when the spec's switches were 1/0.5 um pairs. q at 27 C is interpolated between 22.5 and 85 C. The 0.42/0.5 um pairs of commit 4ed3d94 take about half as much: at 27 C the nfet S1 takes 0.167, 0.188 and 0.144 fC at 0.35 V and the pfet S1 1.051, 1.115 and 0.979 fC at 1.3 V at tt, ss and ff (`bin/multat extract -jobs 5 spec/tsense.spec` at that commit).

| Figure | tt | ss | ff |
|---|---|---|---|
| nfet S1 passes, -40 / 22.5 / 85 C (V) | 0.1-0.9 / 0.1-1.0 / 0.1-1.1 | 0.1-0.9 / 0.1-1.0 / 0.1-1.1 | 0.1-1.0 / 0.1-1.1 / 0.1-1.1 |
| pfet S1 passes, -40 / 22.5 / 85 C (V) | 1.1-1.7 / 1.0-1.7 / 0.8-1.7 | 1.1-1.7 / 1.0-1.7 / 0.9-1.7 | 1.0-1.7 / 0.9-1.7 / 0.8-1.7 |
| nfet S1 q at 0.35 V, -40 C (fC) | 0.352 | 0.390 | 0.309 |
| nfet S1 q at 0.35 V, 27 C (fC) | 0.349 | 0.393 | 0.300 |
| nfet S1 q at 0.35 V, 85 C (fC) | 0.345 | 0.384 | 0.317 |
| pfet S1 q at 1.3 V, -40 C (fC) | 2.409 | 2.514 | 2.277 |
| pfet S1 q at 1.3 V, 27 C (fC) | 2.322 | 2.447 | 2.179 |
| pfet S1 q at 1.3 V, 85 C (fC) | 2.236 | 2.359 | 2.111 |
| largest q / V, nfet S1 (fF) | 1.09 | 1.24 | 1.02 |
| largest q / V, pfet S1 (fF) | 1.96 | 2.03 | 1.88 |

The nfet pair takes about 1 fF times V and the pfet pair 1.5 to 2 fF times V, and ss draws 4 to 13 percent more than tt. At -40 C at tt and ss neither S1 passes 1.0 V.

## Checks of the extractor

The extraction itself refuses tables that break physics: eta outside 1.2 to 3, m outside 1 to eta, a threshold that does not fall with temperature, a slower corner whose threshold is not above the faster one's (speed order below), a longer unit whose ispec is not below a shorter unit's at the same corner, temperature, vsb and IC, a higher res section whose sheet resistance is not above the lower one's, a fit that misses a sheet resistance by more than 0.1 percent, a buffer threshold outside its band of the supply, starved thresholds that move against their input device, a MIM area term outside 1.5 to 2.5 fF/um2 or perimeter term outside 0 to 0.5 fF/um, a MIM fit that misses a square by more than 1 percent, a higher cap section whose area term or any square is not above the lower one's, a Cgg outside 0.5 to 4 fF/um2 of drawn gate, and a Cgg (either column) that does not grow with L for the same device and corner. The checks of one table run on every length, and the length check compares every pair of lengths.

The corner order is the kit's, not the names'. For the thick-oxide devices the kit's fs parameter file shifts the nfet's vth0 by +45 mV with 5 percent less mobility and the pfet's by +80 mV (a lower threshold magnitude) with 10 percent more, and sf the other way round. fs is therefore the slowest nfet corner and the fastest pfet corner, and both skewed corners lie outside ss and ff, which shift the nfet by only 20 mV and the pfet by 40 mV. From slow to fast the check ranks the nfet fs, ss, tt, ff, sf and the pfet sf, ss, tt, ff, fs. The tables at a further Vds go through the same checks of one table and of corner order, under a label that names the Vds.

Two checks hold the further tables against the lower Vds. At each temperature and IC of the higher table, its gate voltage must lie below the lower table's gate voltage for the same current, the lower table being carried to that current along its weak-inversion slope, and the error names device, length, corner, temperature and IC. ispec at a further Vds must rise above the reference's, by at most 25 percent per volt of Vds. The rise seen runs from 1.2 percent at the 8 um nfet to 19.5 percent at the 0.5 um nfet at ss, so the band holds every unit with room and still catches a sign error or a table from the wrong drain voltage.

The switch tables are refused for a q that is not positive, a q that does not rise with V for the same S1 and temperature, and a q at or above 5 fF per um2 of the pair's drawn gate times V, which is 5 fF times V for the 1/0.5 pairs. The gate oxide holds 3 fF/um2 (toxe 11.6 nm), and the junctions and overlaps on the switched node add less than 1 fF for a pair 1 um wide, while the largest reading is 2.03 fF times V. Each error names corner, S1, temperature and V. The tests try each ordering check with unequal values in both orders.

The checks below compare the tables with a second reading. Figures are from `tclsh tests/all.tcl -ngspice` at commit 3652219, for the MIM and gate rows at commit 9a37a1f, and for the last three at commit 11b4f00.

| Check | Test | Tolerance | Result |
|---|---|---|---|
| Table model against a fresh ngspice operating point, three weak-inversion points per device, corner and length (27 tables), one on a raised source | ngspice-feedback-* | 5 percent | worst 0.59 percent (pfet 0.5 um ff, 12.5 C, vsb 0.45 V) |
| eta at tt, 27 C, 1 um, from two currents 100 mV apart by hand (2.1675) | extract-hand-1 | 1 percent | 2.1701 |
| Starved thresholds against the gate voltage at 10 nA from the 1 um device tables, -10, 5 and 20 C | ngspice-starved-1 | 5 mV | worst 2.5 mV |
| card_tc1 and card_tc2 against the kit's expression by hand | ngspice-card-1 | 1e-9 | agrees |
| MIM area term against the card's ca, and the 10 um square against ca (10 + dw)^2 by hand (206.045, 234.061 and 179.963 fF), at every corner | ngspice-mim-hand-1 | 1 and 0.1 percent | area terms within 0.06 percent, squares agree to 0.001 percent |
| Gate bias of every unit against the gate voltage at IC 0.01 and 27 C read back from the written device tables | ngspice-full-3 | 0.1 mV | agrees |
| Table at 1.5 V against a fresh ngspice operating point at 1.5 V and vsb 0, at -10, 12.5 and 20 C (IC 0.002, 0.02 and 0.05), every device, corner and length, as a gate voltage miss eta VT ln(I ngspice / I table) | ngspice-drain-table-* | 1 mV | worst 0.38 mV (pfet 0.5 um ss, 20 C) |
| Reference moved by the drain shift against fresh points at 1 V and 0.35 V, the same points | ngspice-drain-shift-* | 1 mV | worst 0.70 mV from 1 um up; 0.5 um units listed misses (3.3 mV nfet, 1.2 mV pfet) |
| Switch charge with an ideal 100 fF on every switched node less the bare switches, against 100 fF times V, tt and 27 C | ngspice-switch-load-1 | 1 percent | 0.07 percent (nfet S1, 0.2 and 0.4 V), 0.46 percent (pfet S1, 1.4 and 1.6 V) |

The feedback deck of one device and corner holds every length, each with its own gate and drain source, so the 27 tables take six ngspice runs, and the drain feedback deck holds every length at all three drain voltages. The pfet S1 takes 0.64 fC more than 100 fF times V at 1.4 V. That excess stays within 0.001 fC at a step of 0.2 ns, with a 1 pF meter and with reltol 1e-5, so it belongs to the circuit and not the numerics: with Csc on the switched node the switches draw about 0.6 fC per cycle more than q(V) alone, and the converters' designer should allow for it.

The tests without ngspice read a small committed extraction (tt at -13, 7 and 27 C, source-bulk voltages 0 to 1.2 V in 0.2 V steps, units at 1 and 4 um, drain-source voltages 0.5 and 1.5 V, switches at the same three temperatures) in tests/cases/extract, written by `bin/multat extract -out tests/cases/extract tests/cases/extract/small.spec`. `make extract-test` runs both sets, and `make test` includes it.

## Run times

Measured at commit 3652219 on the 8-core machine, which other jobs shared at the time. CPU seconds are user plus system from `/usr/bin/time`, including the ngspice children. The single-length decks were written by the extractor's deck writer from the spec with the device's lengths cut to one, and each deck ran alone as `ngspice -b deck.sp`.

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat extract -jobs 2 spec/tsense.spec` | 224.0 | 125.7 |
| `bin/multat extract -jobs 2 -out DIR tests/cases/extract/small.spec` | 18.6 | 10.0 |
| ngspice, nfet deck at tt with five lengths | 22.5 | 22.5 |
| ngspice, five nfet decks at tt with one length each, together | 60.1 | 60.1 |
| ngspice, pfet deck at tt with four lengths | 18.8 | 18.8 |
| ngspice, four pfet decks at tt with one length each, together | 43.6 | 43.6 |
| `tclsh tests/all.tcl -ngspice` (tables present), held to 3 cores with taskset | 77.8 | 41.0 |

With the MIM and gate decks, at commit 9a37a1f on the 8-core machine:

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat extract -jobs 2 spec/tsense.spec` | 264.6 | 144.8 |
| `bin/multat extract -jobs 2 -out DIR -work DIR tests/cases/extract/small.spec` | 31.1 | 20.3 |
| ngspice, MIM deck at tt | 5.2 | 5.2 |
| ngspice, gate deck at tt with all nine units | 4.5 | 4.5 |
| `tclsh tests/all.tcl -ngspice` (tables present), held to 2 cores with taskset | 104.6 | 63.1 |

The MIM and gate runs are short, and almost all of their time is ngspice reading the model library. The gate decks add one round of runs after the rest, three runs of about 4.5 s each for spec/tsense.spec.

With the tables at 1.5 V and the switch decks, on the 8-core machine, at the commits named:

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat extract -jobs 3 spec/tsense.spec`, commit b71d4f1 | 212.7 | 81.8 |
| `bin/multat extract -jobs 3 spec/tsense.spec`, commit 128a81e | 285.4 | 103.8 |
| `bin/multat extract -jobs 3 -out tests/cases/extract tests/cases/extract/small.spec`, commit 2d3419a | 36.2 | 16.8 |
| ngspice, nfet deck at tt with five lengths and the sweeps at 1.5 V, commit 128a81e | 20.9 | 20.9 |
| ngspice, switch deck at tt, three temperatures, commit 128a81e | 13.6 | 13.6 |
| `tclsh tests/all.tcl -ngspice` (tables present), held to 3 cores with taskset, commit 27e5a40 | 186.4 | 105.9 |

The sweeps at 1.5 V add about 1.4 s to each of the six device decks. The three switch decks add about 14 s each and start with the long runs, so the whole extraction grows by a third in CPU time and by 22 s of wall time at `-jobs 3`. The ngspice tests add the drain feedback runs, six of a few seconds, the switch deck with and without the 100 fF loads, and the three runs of the settle and step tests.
