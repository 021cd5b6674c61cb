# Crossings study

The specification holds its rows at three corners (tt at 5 C, ss_cold and ff_hot), but its ranges allow more: five process corners, -10 to 20 C for the sensor and -40 to 85 C for the stretch rows, a supply of 1.62 to 1.98 V for the supply row, and the resistor and capacitor sections at low, nominal and high. The study runs the benches and rows of the built cells at every crossing of those ranges, so that a block which only works at the three corners is found before the sensor is assembled. A block that stops working or misses a row at a crossing is mended, or the case is listed on signoff/pending with its figure.

## Runs

signoff/tsense_crossings.toml includes signoff/tsense.blocks.toml, the cells, benches and rows that signoff/tsense.toml uses too, and replaces the specification's corners by the crossings. It is written by signoff/crossings.tcl and run by `make crossings`, outside CI.

| Range | Values |
|---|---|
| process | tt, ss, ff, sf, fs |
| temperature | -40, -10, 20, 85 C |
| supply | 1.62, 1.8, 1.98 V |
| res and cap | low, nominal, high (both at the same level, as the kit's files pair them) |

That is 180 crossings, plus tt at 5 C and 1.8 V. The rows that carry their own conditions add runs: bias_headroom_low runs every crossing again at 1.62 V and bias_startup_cold at -40 C. The ptat bench sweeps its own five temperatures from -10 to 20 C at each crossing's process, supply and sections, and its post script reads the prediction of the crossing's process (build/predict/ptat_PROCESS.tsv, from the spec corner of that name). The spec's ss and ff corners carry the high and low sections, so at the other sections the proof compares against a prediction at other resistors and capacitors. VPTAT hardly depends on them, and proof_ptat stays under 0.5 percent. Every bench runs on the extracted netlists.

## Results

Figures are from `make crossings` (`signoff run signoff/tsense_crossings.toml` after `make netlists layout`) at commit cbac12c, whose cells are those of commit b7d3380. The run took 210 s of wall time and 791 CPU s on 8 cores, of which the rows took 87 s of wall time and `multat size` most of the rest. It ends in SIGNOFF FAIL because of the listed miss below.

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| bias_current | at most 25 nA | 22.8 nA | sf, 85 C, 1.98 V, low | 7.5 to 22.8 |
| bias_startup | at most 60 us | 57.0 us | sf, 85 C, 1.62 V, nominal | 26.0 to 57.0 |
| bias_headroom | at least 50 mV | -41.3 mV | fs, -40 C, 1.62 V, low | -41.3 to 574.9 |
| bias_headroom_low | at least 50 mV | -41.3 mV | fs, -40 C, 1.62 V, low | -41.3 to 430.2 |
| bias_startup_cold | at most 60 us | 50.7 us | sf, -40 C, 1.98 V, high | 27.4 to 50.7 |
| ptat_voltage | 0.30 to 0.40 V | 0.3498 V and 0.3509 V | sf, 1.62 V, high and fs, 1.62 V, low | 0.3498 to 0.3509 |
| ptat_slope | at least 900 uV/K | 1091 uV/K | fs, 1.62 V, high | 1091 to 1121 |
| ptat_headroom | at least 50 mV | 80.0 mV | ff, 1.62 V, low | 80.0 to 80.1 |
| ptat_shift | -2 to 2 percent | -0.27 percent | sf, 1.62 V, high | -0.27 to 0.06 |
| proof_ptat | at most 3 percent | 0.49 percent | ss, 1.62 V, high | 0.21 to 0.49 |

The worst figure of each process, over its temperatures, supplies and sections:

| Process | Largest bias_current (nA) | Least headroom (mV) | Slowest start-up (us) | Largest proof_ptat (percent) |
|---|---|---|---|---|
| tt | 21.4 at 85 C, 1.98 V, low | 114.3 at -40 C, 1.62 V, low | 49.1 at -40 C, 1.62 V, high | 0.45 |
| ss | 20.9 at 85 C, 1.98 V, low | 29.2 at -40 C, 1.62 V, low | 49.8 at -40 C, 1.62 V, high | 0.49 |
| ff | 22.1 at 85 C, 1.98 V, low | 200.7 at -40 C, 1.62 V, low | 48.9 at 20 C, 1.98 V, high | 0.39 |
| sf | 22.8 at 85 C, 1.98 V, low | 150.9 at 85 C, 1.62 V, high | 57.0 at 85 C, 1.62 V, nominal | 0.47 |
| fs | 20.3 at 85 C, 1.98 V, low | -41.3 at -40 C, 1.62 V, low | 48.8 at -10 C, 1.62 V, high | 0.42 |

The least headroom and the slowest start-up are over bias_headroom, bias_headroom_low, bias_startup and bias_startup_cold together. The PTAT generator meets every row at every crossing. Its figures do not depend on the crossing's temperature, since its bench sweeps its own, so their places above name the process, supply and sections only.

## CTAT generator and 2-T element

A second run, `make crossings` at commit 928037e with tsense_ctat and tsense_2t drawn, held their rows at every crossing. The bias and PTAT rows held as before on the repacked layouts, with the slowest bias_startup at 51.9 us (57.0 us above), proof_ptat's worst unchanged at 0.49 percent, and the same listed headroom miss at -40 C.

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| ctat_depth | 0.39 to 0.50 V | 0.4250 V | ss, 1.62 V, high | 0.4250 to 0.4542 |
| ctat_slope | at most -1000 uV/K | -1379.8 uV/K | sf, 1.62 V, high | -1405.0 to -1379.8 |
| ctat_headroom | at least 50 mV | 60.4 mV | fs, 1.62 V, high | 60.4 to 66.1 |
| ctat_shift | -2 to 2 percent | 0.97 percent | ss, 1.62 V, high | -0.06 to 0.97 |
| proof_ctat | at most 3 percent | 1.75 percent | fs, 1.98 V, high | 1.13 to 1.75 |
| sense2t_headroom | at least 50 mV | 1464.2 mV | sf, 1.62 V, low | 1464.2 to 1827.8 |
| proof_sense2t | at most 1 tolerance | 0.834 | fs, 1.98 V, low | 0.217 to 0.834 |

Both benches sweep their own temperatures, so the places name the process, supply and sections only.

## What was mended

The first run, on the cells of commit e69e4d1 with a configuration of the two failing crossings, found the current source failing twice. Both cases are kept as crossings of the study.

| Crossing | Figure at commit e69e4d1 | Figure at commit cbac12c | Row |
|---|---|---|---|
| fs, -10 C, 1.62 V, res and cap nominal | vds_margin_mv -21.3 mV | 73.6 mV | bias_headroom_low, at least 50 mV |
| ff, 85 C, 1.8 V, res and cap low | i_total_na 48.5 nA | 21.5 nA | bias_current, at most 25 nA |

The start-up sensed the stack node vc, so one stack had to leave MbP1 its headroom in the cold at fs and keep MS2 off in the heat, which no size does. The start-up now senses a node of its own and MbN3 is sized for headroom alone (tsense_bias and tsense_ptat, The earlier start-up). multat extracts and predicts sf and fs as well, so MbN3's rule sees the fs crossing, and the ptat post script, which stopped at sf and fs, reads their predictions.

## Still open

The headroom at -40 C and 1.62 V misses at ss and fs, in five crossings: 29.2 and 43.5 mV at ss with low and nominal sections, and -41.3, -34.1 and -26.3 mV at fs with low, nominal and high. -40 C is the stretch range's cold end, and no row of the specification holds the current source's headroom there. MbN3 sits on vbn with its bulk at VSS, so at -40 C its gate voltage with body effect leaves MbP1 little Vds. The solver's MbN3 rule over the bench temperatures gives four units of 5/0.5, for which it predicts -66 mV at fs, -40 C and 1.62 V for that stack (ngspice reads -34 mV on the extracted cell), -12 mV for 16 units and 31 mV for 48, the rule's unit limit. Without MbN3 the headroom there is above 400 mV, but the start-up's kick ends too early for the PTAT generator (tsense_bias and tsense_ptat, the trials with MbN3 removed). The case is listed as miss:crossings-bias-headroom-m40.

The sensor's top cell is not built yet, so unbuilt:study:crossings stays on signoff/pending until it has been run at the crossings too.
