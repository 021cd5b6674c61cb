# CTAT generator and 2-T element

tsense_ctat is the three-stage CTAT generator of eq. 5 of the reference paper. Each stage is a pfet pair in its own n-well: the A device copies the stage's input down onto the B device, which is a diode (stage 1) or a follower (stages 2 and 3), and the B device's gate line is the stage's output. Every stage hangs from the one above it, so VCTAT sits a few hundred millivolts under VDD and falls with temperature. MCS1 to MCS3 sink each stage's current into vbn's mirror and MCL2, MCL3 feed the lower stages from vbp. tsense_2t is the same-type 2-T sensing element of the 2-T reference (section II, eq. 5), a proof block that sits outside the sensor's top cell. Both cells are sized by `multat size`, drawn by layout/tsense_ctat.tcl and layout/tsense_2t.tcl from spice/sizes.tcl, and signed off after extraction in CI.

## tsense_ctat

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| vbp, vbn | input | mirror lines of tsense_bias |
| vctat | output | VCTAT, the third stage's source |
| h3 | output | the third stage's gate line, for MD6 of the CTAT delay path |
| c2 | output | the third stage's well and input, MD6's well net |

| Device | Type | W/L (um) | Units | D G S B |
|---|---|---|---|---|
| MC1 | pfet | 5/0.5 | 1 | c1 h1 VDD VDD |
| MC2 | pfet | 5/0.5 | 48 | h1 h1 c1 VDD |
| MCS1 | nfet | 5/2 | 1 | h1 vbn VSS VSS |
| MC3 | pfet | 5/0.5 | 1 | h2 h2 c1 c1 |
| MC4 | pfet | 5/0.5 | 48 | VSS h2 c2 c1 |
| MCS2 | nfet | 5/2 | 1 | h2 vbn VSS VSS |
| MCL2 | pfet | 5/4 | 2 | c2 vbp VDD VDD |
| MC5 | pfet | 5/0.5 | 1 | h3 h3 c2 c2 |
| MC6 | pfet | 5/0.5 | 48 | VSS h3 vctat c2 |
| MCS3 | nfet | 5/2 | 1 | h3 vbn VSS VSS |
| MCL3 | pfet | 5/4 | 1 | vctat vbp VDD VDD |

The stage wells are VDD (MC1, MC2), c1 (MC3, MC4) and c2 (MC5, MC6), each tied to the source of its A device, so no stage sees the body effect of a shared well at VDD (R2). Every MC ratio is built from the one 0.5 um unit (R18). Each pair is split over two rows of 24 or 25 units, with the single A unit at the centre of the first, and every row has a dummy at each end on its well net. The layout packs the six stage rows, the load row and the sink row into two columns (doc/layout.md), 4549 um2.

## tsense_2t

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| vout | output | the element's PTAT output |

| Device | Type | W/L (um) | Units | D G S B |
|---|---|---|---|---|
| M1 | nvt | 5/4 | 26 | VDD VSS vout VSS |
| M2 | nvt | 5/4 | 1 | vout vout VSS VSS |

M1 has its gate on VSS and its source on the output, and M2 is a diode, so one current flows through both and the output settles where M1's width advantage is used up by its gate-source voltage of -vout, its body effect and M2's drain term. The 27 units and two dummies sit in one row in a p+ ring on VSS, 1509 um2.

### Why the native device

On nfet_g5v0d10v5 the element cannot carry a channel current at all. With its gate at VSS, M1 of 25 units against one 5/4 um unit carries about 0.14 pA at tt and 5 C, where the model's off current and the simulator's gmin are of the same size, and ngspice read 0.16 mV against the 70 mV that eq. 5 gave (R34). The thick-oxide native nfet, sky130_fd_pr__nfet_05v0_nvt, conducts near 1 nA per unit at Vgs 0, so the same pair becomes a working element. The extractor measures it like the other units (doc/extractor.md), and the solver adds M2's drain term and M1's drain shift to eq. 5 (doc/solver.md).

| Figure at tt, one ngspice operating point per temperature | nfet_g5v0d10v5, M1 25 units | nfet_05v0_nvt, equal 5/4 um units | nfet_05v0_nvt, M1 26 units |
|---|---|---|---|
| current at -10, 5, 20 C | about 0.14 pA at 5 C | 0.56, 1.19, 2.32 nA | 3.61, 7.58, 14.67 nA |
| output at -10, 5, 20 C | 0.16 mV at 5 C | 12.4, 13.2, 14.1 mV | 46.0, 49.3, 52.7 mV |

The output with equal devices is M2's drain term alone, since M2's Vds is only a few VT. The model's floor of one unit is 0.51 pA at 0.5 V (the extractor's floor table), so the committed element runs more than 1700 times over it at its weakest point in the range (fs, -10 C, 1.8 V, 0.89 nA predicted). The native pair's body effect keeps the output near 58 mV at 48 units, so the solver's target is 50 mV, and 26 units give 50.1 mV at tt and 5 C.

## Benches

Both benches run an operating point at -10, -2.5, 5, 12.5 and 20 C in one ngspice run, and the post script benches/proof.tcl compares the printed figures with build/predict.

| Bench | Cells | Prints |
|---|---|---|
| ctat | tsense_bias, tsense_ctat | vctat_m10 to vctat_20, vctat_depth_5 (VDD less VCTAT at 5 C), vctat_slope_uv_k over -10 to 20 C, vds_margin_mv (least Vds less 4 VT of MC1 to MC6, the sinks and the loads); post: vctat_err_pct, vctat_shift_pct |
| sense2t | tsense_2t | vout_m10 to vout_20, vds_margin_mv (M1's Vds less 4 VT); post: vout_err_tol, vout_err_mv |

vctat_err_pct is the largest error of the predicted VDD less VCTAT over the five temperatures, in percent of the prediction at the bench's supply. vctat_shift_pct is VCTAT at 5 C against the tt prediction. For the 2-T element each temperature's error is divided by its tolerance, the larger of 3 percent of the prediction and 2 mV, and vout_err_tol is the largest of these quotients, so the row holds it at 1 or less. At 50 mV the 2 mV floor is the larger branch. M2's Vds is the output itself, by design a few VT, so the headroom figure takes M1 alone.

## Rows

From `signoff run signoff/tsense.toml` at commit 3e4562e, on the extracted cells.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ctat_depth | VDD less VCTAT at 5 C | 0.39 to 0.50 V | 0.4389 | 0.4329 | 0.4458 |
| ctat_slope | vctat_slope_uv_k | at most -1000 uV/K | -1387.5 | -1387.4 | -1389.2 |
| ctat_headroom | vds_margin_mv | at least 50 mV | 63.2 | 62.9 | 63.8 |
| ctat_shift | vctat_shift_pct | -2 to 2 percent | 0.45 | 0.90 | -0.06 |
| proof_ctat | vctat_err_pct | at most 3 percent | 1.43 | 1.58 | 1.25 |
| sense2t_headroom | vds_margin_mv | at least 50 mV | 1646.2 | 1647.0 | 1645.3 |
| proof_sense2t | vout_err_tol | at most 1 | 0.49 | 0.66 | 0.38 |

The ctat_depth row is written on VDD less VCTAT because the stack hangs from VDD, so VCTAT itself moves with the supply (1.189 V at 1.62 V and 1.533 V at 1.98 V, tt) while the depth stays at 0.43 to 0.45 V. The delay path is sized on the tt prediction, 0.445 V. The CTAT headroom is set by MC1, whose Vds is VDD less c1, about 0.155 V.

| Figure at 5 C | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCTAT (V) | 1.3611 | 1.3671 | 1.3542 |
| 2-T output (mV) | 49.30 | 48.63 | 50.08 |
| 2-T error (mV) | 0.99 | 1.33 | 0.76 |

The CTAT proof's 1.3 to 1.6 percent is the drain shift of the 0.5 um units, which bends between the tables' 0.5 and 1.5 V (listed misses ngspice-drain-shift-nfet-l0p5 and -pfet-l0p5). The 2-T prediction reads high by 0.6 to 1.3 mV over the range, since M2's own drain shift at 50 mV is not modelled.

## Run times

CPU seconds of one `signoff sim signoff/tsense.toml BENCH --corner tt` on the extracted cells, post script included, at commit 3e4562e.

| Bench | CPU s per corner |
|---|---|
| ctat | 3.7 |
| sense2t | 1.8 |
| ptat, for comparison | 3.2 |
