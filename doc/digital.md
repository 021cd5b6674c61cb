# Digital part

The sensor's digital part is the st/done sequencer, the XOR of the two buffer outputs, the 9-bit window counter and the converter clock. It is written once in Verilog (digital/*.v). The RTL runs stand-alone in Icarus, and the same source runs inside ngspice as an XSPICE d_cosim element, compiled by Verilator (`ngspice vlnggen`), next to the analog cells. The XOR is the XSPICE d_xor gate of the ngspice distribution, and adc_bridge and dac_bridge elements join the digital nodes to the analog ones with their thresholds at half the supply. digital/tsense_digital.spice holds the subcircuits, and the including deck defines the model tsense_digital_cosim with the path of the library that `make digital` builds (build/digital/tsense_digital.so).

The sequencer, the counter and the phases share one d_cosim library. Two libraries from Verilator in one ngspice run end the run (glibc reports "munmap_chunk(): invalid pointer" for a deck with the sequencer and the phases as separate libraries), so the three RTL blocks sit behind one top module, tsense_digital, whose ports are all scalars because d_cosim maps nodes to ports by order.

| Subcircuit | Nodes | Holds |
|---|---|---|
| tsense_xor | doutp doutc dwindow | d_xor, the window |
| tsense_logic | dclk dpor doutp doutc dwindow, then dst ddone dphi1 dphi2 dovf dc0 to dc8 | the d_cosim element of tsense_digital |
| tsense_digital | clk por outp outc st done phi1 phi2 overflow code0 to code8, parameter vdd | both, between analog nodes |

## Sequencer

The sequencer counts clock periods from the tag's power-on reset (por, active high, released at the end of the rail ramp). Every state change is on a rising clock edge, and a buffer output has switched once it has risen: each delay generator holds its ramp at VSS while st is low, so its output is low through the hold and the precharge, and it rises when the ramp reaches the buffer's threshold.

| State | st | done | Leaves | To |
|---|---|---|---|---|
| hold | low | low | on the 256th edge after por falls (102.4 us) | convert, st rises |
| convert | high | low | on the first edge at which outp and outc are both high | precharge, done rises |
| convert | high | low | on the 4096th edge after st rose, an edge missing (1.64 ms) | precharge, done and timeout rise |
| precharge | low | high | on the 8th edge (3.2 us) | convert, st rises, done and timeout fall |

## Counter

| Port | Direction | Use |
|---|---|---|
| clk | in | 2.5 MHz clock |
| por | in | power-on reset, clears the count and the overflow bit |
| st | in | the count and the overflow bit are cleared on the first edge after st rises |
| window | in | outp XOR outc |
| timeout | in | from the sequencer, forces the code to 0 |
| code[8:0] | out | the count, or 0 after a time-out |
| overflow | out | sticky until the next conversion |

| Register | Bits | Meaning |
|---|---|---|
| count | 9 | rising clock edges at which the window was high, since st rose; stops at 511 |
| overflow | 1 | set at an edge that would pass 511 |
| st_seen | 1 | st at the edge before, to find its rise |

The count is the number of clock edges inside the window, floor(late / T) - floor(early / T) with the edges in clock periods T after st rose, as multat's delay::code predicts it, so both window edges are truncated against the clock. The code is held until the next rise of st, 8 periods after done.

## Converter clock

tsense_phases divides the clock by the spec's clock_division (32). phi1 is high for 15 periods, both phases are low for one, phi2 is high for 15 and both are low for one, so the phases never overlap and each is 6.0 us long at 2.5 MHz. They run from the release of por whenever the sensor is powered.

## Tests

`make digital-test` builds the library and runs tests/digital/digital.test and tests/digital/loop.test, which `make test` includes.

### Windows

Each window of tests/cases/digital/windows.txt gives the two buffer edges in clock periods after st rose, the output that switches first, the sense of both edges, and the code, overflow bit and done time of every conversion. Each window runs as two conversions in a row after its own power-on reset, in Icarus (tests/digital/tb_digital.v, iverilog and vvp) and in ngspice on the XSPICE models. The outputs rest through the hold and the precharge, switch at the window's edges after st rises, and are back at rest a quarter period after st falls. In ngspice each output is a 1 pF ramp reset while st is low and charged after st rises so that it crosses half the supply at its edge, and the code is read a quarter period after done rises. Both are held against the hand figures, and then against each other window by window.

| Window | Sense | Edges (periods after st) | Code | Overflow | Done (periods) |
|---|---|---|---|---|---|
| zero | rise | 100.1, 100.3 | 0 | 0 | 101 |
| one, two | rise | 100.1, 101.1 and 102.1 | 1, 2 | 0 | 102, 103 |
| trunc_a, trunc_b | rise | 100.1 to 150.9, 100.9 to 150.1 | 50 | 0 | 151 |
| flip (outc first) | rise | 200.5, 300.5 | 100 | 0 | 301 |
| gap10, gap160 (outc first) | rise | 50.1 to 60.1, 50.1 to 210.1 | 10, 160 | 0 | 61, 211 |
| full511, over512 | rise | 10.1 to 521.1, 10.1 to 522.1 | 511 | 0, 1 | 522, 523 |
| inside_timeout | rise | 4090.1, 4094.9 | 4 | 0 | 4095 |
| missing | rise | 300.5, none | 0 | 1 | 4096 |
| fall_zero to fall_missing | fall | the edges of the rise rows | 0 | 0 | 1 |

A missing edge leaves the window open until the time-out, so the counter saturates and sets its overflow bit, and the code reads 0. Outputs that are high when st rises, as after a precharge that failed, end the conversion on the first edge with code 0, which the code range of 1 to 511 flags. digital-generator-1 runs the ngspice ramps alone from an st source and holds each edge, as the digital part's input bridge sees it, within 0.05 periods of its time (0.026 and 0.017 periods late); the window file keeps its edges 0.1 periods from the clock edges. A further ngspice deck holds the hold after power-up (st rises 256 periods after por falls) and the phases (never high together, a period of 32 clocks, 15 high and one low between) over 60 converter periods, and the window file's parser has its own cases (a short line, a garbled number, a sense other than rise or fall, an empty file), as do the generator's limit and the reader of the runs' figures.

### The loop with the output stages

tests/digital/loop.test runs tsense_digital in ngspice with the sized output stages of both delay generators as kit devices: the starved buffers, Cp and Cc, the precharge switches and st's inverters (MBP, MSP, MOP1, MOP2, Cp, MQP, MIP1, MIP2 and the CTAT set), with vbn from the committed tsense_bias and fixed currents of 100 and 70 nA into the ramps in place of the converters. A 2.5 MHz clock runs, por is released at 2 us, and the digital part drives st through the hold and three conversions at tt, 5 C and 1.8 V.

| Check | Holds | Reads |
|---|---|---|
| loop-rest-1 | both outputs under a tenth of the supply when st rises | 2.8 nV |
| loop-edges-1 | both outputs rise after st in every conversion | outp 82.15 us, outc 140.76 us |
| loop-done-1 | done within one clock period after the later edge | 0.10 periods |
| loop-code-1 | the code equals the clock edges inside the simulated window within one, and lies in 1 to 511 | 146 against 146 |
| loop-repeat-1 | st back 8 periods after done, the codes within one of the one before | 8 periods, 146, 146, 146 |
| loop-hand-1 | each output's delay within 3 percent of the hand figure | outp 82.15 against 80.28 us, outc 140.76 against 138.8 us |

The hand figure is the ramp's capacitance (the MIM, the input device's gate and the precharge switch's drain, from the tables at tt) times the starved threshold over the fixed current, plus the buffer's lag at that ramp rate (Solver, Ramp, buffer and delay), with the starving current from the committed bias. Each rule of the table is a procedure with its own cases on made-up conversions, just inside and just past its limit, in both edge orders, with a missing edge and a garbled figure.

All 55 tests of digital.test and the 17 of loop.test pass at commit 55a90db (`make digital-test`). The decks did not change from commit 7f1b851, where their CPU seconds were taken, each an ngspice run of its own with `/usr/bin/time`:

| Run | CPU s | Wall s |
|---|---|---|
| window zero (102.4 us of hold, then two conversions of 101 periods) | 0.41 | 0.42 |
| window over512 (the hold, then two of 523) | 1.24 | 1.24 |
| window missing (the hold, then two of 4096) | 6.02 | 6.02 |
| window fall_missing (the hold, then two of 1) | 0.31 | 0.31 |
| the generator alone (160 periods) | 0.05 | 0.06 |
| hold and phases (the hold, then 1920 periods) | 1.19 | 1.20 |
| the loop (the hold, then three conversions, kit devices) | 29.31 | 29.32 |
| `ngspice vlnggen`, the library | 8.45 | 8.49 |
| tests/digital/digital.test, whole (d51bea4) | 18.2 | 18.2 |
| tests/digital/loop.test, whole (d51bea4) | 28.4 | 28.4 |
