# tsense and multat

tsense is a delay-line temperature sensor for passive UHF cold-chain tags (-10 to 20 C, 9-bit counter at 2.5 MHz) on SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 at 1.8 V). A nanoampere current source biases a PTAT and a CTAT generator, two delay generators turn their voltages into discharge times, and a counter measures the difference. multat is the Tcl tool that sizes the sensor and predicts every block before simulation. Four cells, the current source, the PTAT and CTAT generators and the 2-T element (tsense_bias, tsense_ptat, tsense_ctat, tsense_2t), are sized by multat, drawn and run through sign-off in CI, and their benches hold the tool's predictions against the extracted cells. The 2-T element is built on the kit's thick-oxide native nfet (nfet_05v0_nvt). `multat extract SPEC` measures the unit devices at each of their lengths, the converter resistor and the buffer stages in ngspice at every corner and temperature of the spec (spec/tsense.spec: tt, ss, ff, sf and fs), the MIM capacitor and the gate, drain and source capacitance of every unit, the unit devices again at a higher drain-source voltage, and the charge per clock cycle of the converter switches at each corner. `multat size SPEC` sizes the current source, the PTAT and CTAT generators, the 2-T element and both delay paths (converters, capacitors and buffers) from those tables, predicts the delays, the window, the code, Tx, the residuals, the analog current and the start-up at every corner, checks the invariants, and writes spice/sizes.tcl and its predictions to build/predict; `multat check SPEC` re-checks the current spice/sizes.tcl. Both delay paths use switched-capacitor converters clocked from the counter's clock divided by 32. `multat size` also predicts the mismatch spread of Tx, of the window and of the residual from the kit's coefficients and holds the code range with it, and `multat map SPEC` sweeps the delay path's knobs and writes doc/feasibility.md. At the committed point every invariant holds but the code range with mismatch, which is a listed miss (Mismatch). The delay cells are sized and predicted but not drawn yet. The sequencer, the window counter and the converter phases are written in Verilog (digital/), run in Icarus and, through ngspice's d_cosim, beside the analog cells; the sequencer ends a conversion when both buffer outputs have risen, the sense the delay generators give. The design notes under doc are tsense_bias and tsense_ptat, CTAT generator and 2-T element, Layout, Device extractor, Solver, Mismatch, Feasibility map of the delay path, Crossings study and Digital part.

## Commands

| Command | Does |
|---|---|
| `make sensor` | runs `bin/multat size spec/tsense.spec` (which extracts first when build/extract is empty), renders the netlists from spice/sizes.tcl and draws the layouts (build/spice, build/gds) |
| `make extract` | runs `bin/multat extract spec/tsense.spec` into build/extract: one table per unit device, length and corner (nfet_l0p5_tt.tsv, pfet_l4_ss.tsv, nvt_l4_tt.tsv) and one at each further drain-source voltage (nfet_l0p5_vds1p5_tt.tsv), and the xhigh_po, buffer, MIM, gate (gate, drain and source capacitance), switch charge and floor (each unit's least drain current) tables per corner |
| `make tool-test` | the tool's tests on the committed small extraction, without ngspice |
| `make extract-test` | the extraction, then the checks that run ngspice (`tclsh tests/all.tcl -ngspice`) |
| `make conversion-time` | outside CI: one conversion of both switched paths with the core in ngspice at tt and 5 C, from the prediction's node voltages, at a largest step of one clock period and of a quarter, printed as `name = number` lines (CPU seconds per microsecond, settling before st, projected CI time of the transfer bench) |
| `make delay-uncascoded` | outside CI: the ramp-flatness and swap-charge checks of tests/tool/delay_ngspice.test once on the delay path of commit 6066796, without cascodes and with swap switches added (tests/tool/uncascoded.tcl), printed as `name = number` lines |
| `make map` | outside CI: `bin/multat map spec/tsense.spec`, every point of the spec's map block sized in its own process, then doc/feasibility.md |
| `make mismatch-test` | after the layouts: the predicted sigma of VPTAT and VCTAT against 30 samples of `signoff sim` on the extracted cells (tests/tool/mismatch_signoff.tcl) |
| `make digital-test` | builds the digital part's d_cosim library (`make digital`, build/digital), runs its RTL in Icarus and its XSPICE models in ngspice on the same windows (tests/digital/digital.test), and runs it in ngspice in the loop with the sized output stages of both delay generators (tests/digital/loop.test) |
| `make crossings` | outside CI: the benches and rows of the built cells at every crossing of the specification's ranges (process, -40 to 85 C, 1.62 to 1.98 V, res and cap), `signoff run signoff/tsense_crossings.toml`, whose configuration signoff/crossings.tcl writes |
| `make test` | everything CI runs: the tool's tests, the extraction and its checks, the digital tests, `make sensor`, the mismatch test, a check that the committed spice/sizes.tcl is what multat writes, and `signoff run signoff/tsense.toml` |

## Tools

The project needs `signoff`, the machine's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

| Tool | Use |
|---|---|
| signoff | DRC, LVS, extraction and the specification rows |
| ngspice 45 | benches and the extractor |
| Magic 8.3 | layout, with the PDK's device generators |
| Netgen, KLayout | run by signoff |
| tclsh 8.6 with tcllib and tcltest | multat and its tests (Debian packages tcl and tcllib) |
| Icarus Verilog, Verilator 5 and g++ | the digital RTL's testbench and the d_cosim library (Debian packages iverilog, verilator, g++) |
| sky130A under PDK_ROOT | models and device generators |

.ci/run installs the Debian packages when they are missing and stops with a message when an EDA tool or the PDK is absent.
