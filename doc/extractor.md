# Device extractor

`multat extract SPEC` measures the devices the solver sizes with. It sweeps one unit nfet_g5v0d10v5 and one unit pfet_g5v0d10v5 (5/1 um in spec/tsense.spec) in ngspice through libs.tech/combined/sky130.lib.spice, at every corner of the spec and every extraction temperature, and writes one table per device and corner. Two more decks per corner give the xhigh_po sheet resistance and the thresholds of the buffer stages the delay generators will use. The solver reads only these tables, so what they get wrong the tool gets wrong.

| Output | Rows | Columns |
|---|---|---|
| build/extract/nfet_CORNER.tsv, pfet_CORNER.tsv | temperature, source-bulk voltage, inversion coefficient | temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v |
| build/extract/xhigh_po_CORNER.tsv | temperature | temp_c rsh_ohm r_end_ohm rsh_fit_ohm rsh25_ohm tc1 tc2 card_tc1 card_tc2 |
| build/extract/buffer_CORNER.tsv | temperature | temp_c vm_v vm_n_v vm_p_v |

Every table starts with a line naming the command that wrote it. Voltages and currents of the pfet are magnitudes.

## Sweeps

| Quantity | Sweep |
|---|---|
| temperature | -40 to 85 C in 5 C steps |
| source-bulk voltage | 0 to 1.2 V in 0.1 V steps, each also at 10 mV below and above |
| gate-source voltage | 0 to 2 V in 5 mV steps |
| drain-source voltage | 0.5 V, held while the source moves |
| inversion coefficients written | 0.001, 0.003, 0.01, 0.03, 0.1 |
| corners | tt, ss, ff (res and cap sections nominal, high, low) |
| resistors | two xhigh_po_0p35 bodies, 20 and 200 um long, at 0.1 V |
| buffer input | 0 to 1.8 V in 1 mV steps |

Each device, resistor and buffer deck at one corner is one ngspice run in its own folder under build/extract/run, with a .spiceinit that sets one thread. Up to `-jobs` runs (default 4, at most nproc) go at once. A run that exits with an error, writes no output, leaves a line the reader cannot parse or stops before its last temperature stops the extraction with the device, corner and temperature, and no table is written.

## Device figures

At each temperature and source-bulk voltage the reader builds gm/Id = VT d(ln Id)/dVgs from the gate sweep. Its peak is the weak-inversion value, and the specific current ispec is the drain current where gm/Id has fallen to 2/(1 + sqrt 5) = 0.618 of that peak, which is IC = 1 in the EKV model. Each row is then taken at Id = IC ispec:

- eta is 1/(VT d(ln Id)/dVgs) over plus and minus 10 mV of Vgs at fixed source.
- m is the source-referred slope, 20 mV over VT times the drop of ln Id when the source rises by 20 mV at fixed gate and bulk. Vds stays at 0.5 V, so the drain moves with the source as it does in the stacked stages.
- vth is the gate voltage at IC 0.01 plus eta VT ln 100, the weak-inversion line carried up to IC 1.

Currents under 10 pA are not used, because gmin leakage sits near 1 pA. The plan's threshold of about 0.78 V is for W/L 1/1 and another definition, so it is not comparable with vth here.

Figures below are from `bin/multat extract spec/tsense.spec` at commit 1f0386b, at 5 C, IC 0.01.

| Figure | nfet tt | nfet ss | nfet ff | pfet tt | pfet ss | pfet ff |
|---|---|---|---|---|---|---|
| eta, vsb 0 | 2.170 | 2.171 | 2.169 | 1.906 | 1.902 | 1.911 |
| m, vsb 0 | 1.533 | 1.533 | 1.533 | 1.405 | 1.402 | 1.409 |
| m, vsb 0.4 V | 1.541 | 1.542 | 1.541 | 1.364 | 1.362 | 1.367 |
| ispec (uA), vsb 0 | 6.20 | 6.04 | 6.36 | 1.57 | 1.50 | 1.65 |
| vth (V), vsb 0 | 0.933 | 0.968 | 0.899 | 1.107 | 1.150 | 1.063 |
| vth (V), vsb 0.4 V | 1.063 | 1.098 | 1.029 | 1.211 | 1.255 | 1.168 |
| vth drift -10 to 20 C (mV/K) | -0.87 | -0.87 | -0.88 | -1.41 | -1.40 | -1.41 |

The plan's device facts hold in shape. eta is about 2.2 for the nfet and about 1.9 for the pfet, where the plan has 2.0. The nfet's m is 1.53 against the plan's 1.45 (84 mV/decade). The drawn PTAT cell's VPTAT corresponds to m = 1.60 over its drawn ratio (tsense_bias and tsense_ptat, PTAT generator), so the stacked stages see more than the plan's 1.45, and the table is the closer guide. eta and m hardly move with corner, while the corners move vth by about 35 mV (nfet) and 44 mV (pfet) each way.

## Resistor

The xhigh_po body is measured at two lengths, so the head resistance drops out. The sheet resistance per drawn square is the slope of R against L times the drawn width of 0.35 um, and r_end is what is left at zero length (two heads of about 112 ohm, less the 0.059 um of body length the kit takes off). The tc1 and tc2 columns are a least-squares fit of the sheet resistance from -40 to 85 C about 25 C, and card_tc1 and card_tc2 are read from the body's model card in ngspice's expanded listing (`listing e`), where the kit states tc1 = -1.47e-3 - 5e-7 rsh and tc2 = 2.7e-6 with tnom 25 C.

| Figure | nominal (tt) | high (ss) | low (ff) |
|---|---|---|---|
| rsh per drawn square (ohm) | 2581.6 | 2968.8 | 2194.3 |
| r_end (ohm) | -212 | -250 | -175 |
| fitted tc1 (1/K) | 1e-13 | 1e-13 | 2e-13 |
| card_tc1 (1/K) | -2.47e-3 | -2.62e-3 | -2.32e-3 |
| card_tc2 (1/K2) | 2.7e-6 | 2.7e-6 | 2.7e-6 |

The sheet resistance per drawn square is 29 percent above the plan's 2000 ohm because the kit narrows the body to an effective 0.271 um (2000 x 0.35 / 0.2712 = 2581.6 ohm). The fitted coefficients are zero because ngspice applies no tc1 or tc2 to the body, whose value is an expression of node voltages (finding R17 of the design review). The solver sizes with the flat figures that ngspice proves, and predicts silicon from the card's. The tests that expect the card's tc1 in the fit stay as listed misses (extract-kit-tc-1, ngspice-kit-tc-1).

## Buffer thresholds

The buffer deck holds three stages on the unit devices:

| Stage | Pull-down | Pull-up | Threshold |
|---|---|---|---|
| inverter | nfet, input | pfet, input | vm_v, where vout = vin |
| nfet input | nfet, input | pfet mirror at 10 nA | vm_n_v, where vout falls through 0.9 V |
| pfet input | nfet mirror at 10 nA | pfet, input | vm_p_v, where vout falls through 0.9 V |

The mirrors are fed by an ideal current into a kit diode of the same size, which is allowed in an extraction deck and never in a cell. A starved stage switches where its input device carries the starving current, so vm_n is the nfet's gate voltage at 10 nA and vm_p is the supply less the pfet's. This makes the starved thresholds follow one device, and they drift by about 2 mV/K as finding R21 expects. The plain inverter sits near 0.77 V and hardly moves, but it is not the stage the delay generators will use.

| Figure (V) | tt -10 C | tt 5 C | tt 20 C | ss 5 C | ff 5 C |
|---|---|---|---|---|---|
| vm_v | 0.767 | 0.770 | 0.773 | 0.765 | 0.775 |
| vm_n_v | 0.628 | 0.596 | 0.564 | 0.631 | 0.561 |
| vm_p_v | 0.890 | 0.927 | 0.963 | 0.881 | 0.972 |

## Checks of the extractor

The extraction itself refuses tables that break physics: eta outside 1.2 to 3, m outside 1 to eta, a threshold that does not fall with temperature, a slower corner whose threshold is not above the faster one's, a higher res section whose sheet resistance is not above the lower one's, a fit that misses a sheet resistance by more than 0.1 percent, a buffer threshold outside its band of the supply, and starved thresholds that move against their input device. The tests try each ordering check with unequal values in both orders.

Three checks compare the tables with a second reading. Figures are from `tclsh tests/all.tcl -ngspice` at commit 1f0386b.

| Check | Test | Tolerance | Result |
|---|---|---|---|
| Table model against a fresh ngspice operating point, three weak-inversion points per device and corner, one on a raised source | ngspice-feedback-* | 5 percent | worst 0.51 percent (pfet ss, 12.5 C, vsb 0.45 V) |
| eta at tt, 27 C from two currents 100 mV apart by hand (2.1675) | extract-hand-1 | 1 percent | 2.1701 |
| Starved thresholds against the gate voltage at 10 nA from the device tables, -10, 5 and 20 C | ngspice-starved-1 | 5 mV | worst 2.5 mV |
| card_tc1 and card_tc2 against the kit's expression by hand | ngspice-card-1 | 1e-9 | agrees |

The tests without ngspice read a small committed extraction (tt at -13, 7 and 27 C, source-bulk voltages 0 to 1.2 V in 0.2 V steps) in tests/cases/extract, written by `bin/multat extract -out tests/cases/extract tests/cases/extract/small.spec`. `make extract-test` runs both sets, and `make test` includes it.

## Run times

Measured with `/usr/bin/time` at commit 1f0386b on the 8-core machine, figures in CPU seconds (user plus system) and wall seconds.

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat extract spec/tsense.spec`, -jobs 1 | 126.6 | 126.6 |
| the same, -jobs 2 | 137.5 | 78.0 |
| the same, -jobs 4 (default) | 130.8 | 41.5 |
| one corner alone: nfet, pfet, buffer, xhigh_po | 12.3, 10.9, 10.9, 3.6 | 12.3, 10.9, 10.9, 3.6 |
| `bin/multat extract -out DIR tests/cases/extract/small.spec` | 19.3 | 5.3 |
| `tclsh tests/all.tcl -ngspice` (tables present) | 44.0 | 14.3 |

The ngspice runs take about 105 of the 127 CPU seconds, and reading and fitting the tables in Tcl the rest.
