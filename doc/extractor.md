# Device extractor

`multat extract SPEC` measures the devices the solver sizes with. It sweeps the unit nfet_g5v0d10v5 and pfet_g5v0d10v5 (W 5 um) at every length of the spec's unit grid, at every corner of the spec and every extraction temperature, in ngspice through libs.tech/combined/sky130.lib.spice, and writes one table per device, length and corner. The solver builds every ratio from a single unit length and chooses that length from these tables, because the corners move the nfet threshold by an amount that depends on L. Further decks per corner give the xhigh_po sheet resistance, the thresholds of the buffer stages the delay generators will use, the MIM capacitance per area and perimeter for sizing Cp and Cc, and the gate capacitance of every unit for the start-up times of the gate lines. The solver reads only these tables, so what they get wrong the tool gets wrong.

| Output | Rows | Columns |
|---|---|---|
| build/extract/nfet_lL_CORNER.tsv, pfet_lL_CORNER.tsv | temperature, source-bulk voltage, inversion coefficient | temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v |
| build/extract/xhigh_po_CORNER.tsv | temperature | temp_c rsh_ohm r_end_ohm rsh_fit_ohm rsh25_ohm tc1 tc2 card_tc1 card_tc2 |
| build/extract/buffer_CORNER.tsv | temperature | temp_c vm_v vm_n_v vm_p_v |
| build/extract/mim_CORNER.tsv | one | area_ff_um2 perimeter_ff_um c5_ff c10_ff c20_ff c30_ff fit_miss_pct |
| build/extract/gate_CORNER.tsv | device and unit length | device w_um l_um vgs_v cgg_ff cgg_off_ff |

In a device table name, L is the unit length in um with the point written as p, so the 0.5 um nfet at tt is nfet_l0p5_tt.tsv and the 4 um pfet at ss is pfet_l4_ss.tsv. `device_table::path DIR DEVICE L CORNER` returns that path, and the solver should call it rather than build the name itself. Every table starts with a line naming the command that wrote it, and a device table's line also gives W and L (for example `(sky130_fd_pr__nfet_g5v0d10v5 W 5 um L 4 um, corner tt)`). Voltages and currents of the pfet are magnitudes.

## Unit lengths

The `unit` block of the spec gives each device a list of lengths:

```
unit {
    nfet       {w_um 5 l_um {0.5 1 2 4 8}}
    pfet       {w_um 5 l_um {0.5 1 4 8}}
}
```

A single length is still legal. The spec reader refuses an empty list, a length under the 0.5 um floor, a word that is not a number and a list that does not rise, and names the key, for example `key 'unit nfet l_um': lengths must rise, 2 follows 4`. Two lengths that agree to six significant digits count as a repeat, because they would share a table name. The buffer devices keep a single length.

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
| drain-source voltage | 0.5 V, held while the source moves |
| inversion coefficients written | 0.001, 0.003, 0.01, 0.03, 0.1 |
| corners | tt, ss, ff (res and cap sections nominal, high, low) |
| resistors | two xhigh_po_0p35 bodies, 20 and 200 um long, at 0.1 V |
| buffer input | 0 to 1.8 V in 1 mV steps |
| MIM squares | 5, 10, 20 and 30 um on a side, at 27 C |
| gate capacitance | every unit length, at 27 C, Vds 0.5 V, gate at IC 0.01 and at 0 V |

The device deck of one corner holds one instance per unit length. Each instance has its own drain source, and the gate, source and bulk sources are shared, so a single DC sweep measures every length. At tt the nfet deck with all five lengths takes 22.5 s in ngspice, while five decks of one length each take 60.1 s together (Run times), so the extractor keeps the shared deck.

Each device, resistor, buffer, MIM and gate deck at one corner is one ngspice run in its own folder under build/extract/run, with a .spiceinit that sets one thread. Up to `-jobs` runs (default 4, at most nproc) go at once. The gate decks are biased from the device rows, so they start only after every other run has finished and passed its checks. A run that exits with an error, writes no output, leaves a line the reader cannot parse or stops before its last temperature stops the extraction with the device, corner and temperature, and no table is written. A fit that fails also names the length and the source-bulk voltage.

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

## Checks of the extractor

The extraction itself refuses tables that break physics: eta outside 1.2 to 3, m outside 1 to eta, a threshold that does not fall with temperature, a slower corner whose threshold is not above the faster one's, a longer unit whose ispec is not below a shorter unit's at the same corner, temperature, vsb and IC, a higher res section whose sheet resistance is not above the lower one's, a fit that misses a sheet resistance by more than 0.1 percent, a buffer threshold outside its band of the supply, starved thresholds that move against their input device, a MIM area term outside 1.5 to 2.5 fF/um2 or perimeter term outside 0 to 0.5 fF/um, a MIM fit that misses a square by more than 1 percent, a higher cap section whose area term or any square is not above the lower one's, a Cgg outside 0.5 to 4 fF/um2 of drawn gate, and a Cgg (either column) that does not grow with L for the same device and corner. The checks of one table run on every length, and the length check compares every pair of lengths. The tests try each ordering check with unequal values in both orders.

The checks below compare the tables with a second reading. Figures are from `tclsh tests/all.tcl -ngspice` at commit 3652219, and for the last two at commit 9a37a1f.

| Check | Test | Tolerance | Result |
|---|---|---|---|
| Table model against a fresh ngspice operating point, three weak-inversion points per device, corner and length (27 tables), one on a raised source | ngspice-feedback-* | 5 percent | worst 0.59 percent (pfet 0.5 um ff, 12.5 C, vsb 0.45 V) |
| eta at tt, 27 C, 1 um, from two currents 100 mV apart by hand (2.1675) | extract-hand-1 | 1 percent | 2.1701 |
| Starved thresholds against the gate voltage at 10 nA from the 1 um device tables, -10, 5 and 20 C | ngspice-starved-1 | 5 mV | worst 2.5 mV |
| card_tc1 and card_tc2 against the kit's expression by hand | ngspice-card-1 | 1e-9 | agrees |
| MIM area term against the card's ca, and the 10 um square against ca (10 + dw)^2 by hand (206.045, 234.061 and 179.963 fF), at every corner | ngspice-mim-hand-1 | 1 and 0.1 percent | area terms within 0.06 percent, squares agree to 0.001 percent |
| Gate bias of every unit against the gate voltage at IC 0.01 and 27 C read back from the written device tables | ngspice-full-3 | 0.1 mV | agrees |

The feedback deck of one device and corner holds every length, each with its own gate and drain source, so the 27 tables take six ngspice runs.

The tests without ngspice read a small committed extraction (tt at -13, 7 and 27 C, source-bulk voltages 0 to 1.2 V in 0.2 V steps, units at 1 and 4 um) in tests/cases/extract, written by `bin/multat extract -out tests/cases/extract tests/cases/extract/small.spec`. `make extract-test` runs both sets, and `make test` includes it.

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
