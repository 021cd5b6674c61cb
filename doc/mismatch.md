# Mismatch

A tt sample of the sensor differs from the tt prediction by the Vth of every device and the value of every MIM capacitor, each drawn once per instance. The two-point trim takes out the offset and the gain this gives, so mismatch costs accuracy only through the residual's curvature. It costs the code range directly. A sample whose Tx moves up overflows the counter at -10 C, and one whose Tx moves down closes or flips the window at 20 C. Such a sample reads err 30 on the transfer bench. multat predicts the spread of Tx, of the window at the range's ends and of the two-point error, and holds the code range with it. Figures below come from `bin/multat size spec/tsense.spec` at commit 61844ee, the cascoded point of doc/solver.md, unless another run is named.

## Coefficients

The kit draws each instance's Vth with a sigma of a coefficient over sqrt(W L), and the area term of each MIM capacitor the same way. `multat extract` reads the coefficients from the kit's model files into build/extract/mismatch.tsv. Each is taken only where the model uses it in that form, and a missing coefficient or another form stops the extraction with the parameter's name.

| Device | Kit parameter | Coefficient |
|---|---|---|
| nfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 | 8.2 mV um |
| pfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 | 12 mV um |
| cap_mim_m3_1 | sw_mm_cmim | 0.47 percent um |

A device of n units is n instances, so its sigma is the coefficient over sqrt(n W L). One 5/4 um nfet unit has 1.83 mV, and MP2's 35 units 0.31 mV.

## Method

For each device of a group the solver raises its Vth by one sigma and solves again. At the device's current, a Vth higher by sigma is the same as its units scaled by exp(-sigma / s), where s = eta VT over the EKV factor of its inversion coefficient, the same dVgs/dln I that the converter's small-signal figures use. A capacitor's units are scaled by 1 + sigma. A core device re-solves its chain (or the whole core for the current source) and both paths that depend on it, a delay-cell device its own path. The buffer's input device moves the threshold itself, so its |Vth| one sigma up lowers vm by sigma and the ramp reaches it C sigma / I earlier. This is done at tt at the five bench temperatures and at Tx, and the shifts of each group add in quadrature.

| Figure | From the shifts |
|---|---|
| sigma of Tx | sigma of ln(tp / tc) at Tx over p + s, the slope of ln(tp / tc) there (0.357 percent per kelvin) |
| sigma of the window at -10 and 20 C | sigma of tp - tc |
| sigma of the two-point error | the window trimmed at -10 and 20 C, at -2.5, 5 and 12.5 C, the largest |
| sigma of VPTAT and VCTAT | at 5 C, for the second simulation |

| Group | Devices |
|---|---|
| current_source | MbP1, MbP2, MbN1, MbN2, MbN3 |
| ptat_sources | MPS1, MPS2, MN5 |
| ptat_stages | MP1 to MP4 |
| ctat_sources | MCS1 to MCS3, MCL2, MCL3 |
| ctat_stages | MC1 to MC6 |
| ptat_copy | MD1 (against MP4) |
| ctat_copy | MD6 (against MC6), MD9, MD10 |
| ptat_mirror | MD2, MD3 |
| ptat_trim | MDT1 to MDTn, the trim stack (against the vbn line) |
| ctat_mirror | MD7, MD8 |
| switched_caps | CWP, CWC |
| ramp_caps | Cp, Cc |
| buffers | MBP, MSP, MBC, MSC |

The switches, inverters, smoothing capacitors, the lead network, the cascodes and their lines set no ratio and are left out. MP4, MN5, MC6 and MCL3 come out at zero, as they should: MD1 and MD6 copy the gate lines g2 and h3, which the last follower does not set.

## Invariants

| Invariant | Limit (spec delay mismatch) | Figure at the spec point |
|---|---|---|
| runs of 40 tt samples that hold a closed or overflowing window | under 1 percent | 5.15 percent (one sample in 758), listed miss |
| two-point residual at tt, its 3 sigma and 2 LSB together | 0.75 C | 0.186 + 0.042 + 0.250 = 0.478 C |
| code at -10 C with Tx at the band's top plus 3 sigma, at every corner | 505 or less | 473 (sf) to 573 (fs), listed miss |
| code at 20 C with Tx at the band's bottom less 3 sigma, at every corner | 1 or more | -1 (tt, ss, ff, sf) and 0 (fs), listed miss |

A sample is bad when its window at 20 C is under one clock period or at -10 C over 511 periods, from the sigma of the window at each end. The code range moves Tx to the band's edge and 3 sigma by scaling the PTAT delay up or the CTAT delay down, whichever reads further out, and counts the code as the counter does. A window flipped at 20 C reads a negative code.

| Group | 3 sigma of Tx (K) | before the cascodes (commit 1638f03) |
|---|---|---|
| current_source | 7.37 | 3.31 |
| ptat_sources | 6.87 | 5.22 |
| ptat_stages | 4.77 | 3.63 |
| ctat_sources | 2.75 | 2.76 |
| ctat_stages | 5.50 | 5.53 |
| ptat_copy | 0.95 | 0.73 |
| ctat_copy | 1.17 | 0.91 |
| ptat_mirror | 0.99 | 0.58 |
| ptat_trim | 2.34 | - |
| ctat_mirror | 3.04 | 1.68 |
| switched_caps | 0.62 | 0.47 |
| ramp_caps | 0.09 | 0.07 |
| buffers | 6.81 | 6.60 |
| total | 15.06 | 11.74 |

The cascodes took away a cancellation that the old point had by chance. There MD8 copied MD7 at the ramp's drain voltage, a few percent over MD7, and that excess of MD9's copy of the bias moved tc with the bias current as MD1's node A moves tp, so the current source's error and the resistor corner largely cancelled in Tx. The trim stack restores the cancellation for the corners (Tx within 4.23 K), but not for the current source's mismatch: it sinks a vbn current, while MP4's current comes from vbp, and a mismatch between the two lines moves only tp. The slope p + s also fell from 0.406 to 0.357 percent per kelvin, which spreads every group's share by 14 percent. The 5/4 um mirrors hold half the gate area of the 5/8 um ones and count twice as much, though they swap.

## Swapped mirrors

Without the swap the delay path's mirrors dominate. `bin/multat check` on spec/tsense.spec with mirror_swap 0 on the sizes of commit 1638f03 gives a 3 sigma of Tx of 116 K, with 99 K from MD7 and MD8, 49 K from MD9 and MD10 and 34 K from MD2 and MD3, and every run of 40 samples holds a bad one. Each mirror is one 5/8 um pfet unit in weak to moderate inversion, 1.9 mV of Vth each, or about 3.8 percent of current per device. The CTAT ramp gets MD8's copy of the converter current and of MD9's 28.7 nA of bias less MD10's sink, so an error of MD7 against MD8 reaches the ramp about 3.4 times over on its 12 nA. Sizing cannot close this. MD7 has only VDD - V_A (0.37 V) across it, so it cannot run in strong inversion, and in weak inversion a pair at 0.3 percent needs about 12800 um2 per device, whose gates would hold about 29 pF (45.7 fF per 5/8 um unit in the gate table at tt) on the line x that MD6's bias slews (R24). The plan's long strong-inversion mirror (near 800 um2 per device) fits the PTAT path but not MD7.

The mirrors therefore swap. Every converter period each pair (MD2 and MD3, MD7 and MD8, MD9 and MD10) exchanges its diode and its output, so the ramp sees the pair's error with one sign for half the time and the other sign for the other half. Over a ramp of t the two roles differ by at most one converter period T, so a ramp keeps at most T / t of the error (12.8 us of about 700 us, 1.8 percent), which is how multat counts these six devices when mirror_swap is 1. The swap switches (MXP1 to MXP4, MXC1 to MXC8) sit between each pair and its cascodes, and sw toggles once per converter period, so the digital part must give a square wave at half the converter rate. Each pair's two drains are held within 20 mV of each other, and the charge that a swap still moves, twice the drain capacitance times the gap at the swap rate, counts in the ramp currents (Cascodes and the swap, Swap charge in doc/solver.md). The cascodes and their lines carry the pairs' currents and set no ratio, so their mismatch does not count. The switches' own channel charge is not in the model, and the swap checks of tests/tool/delay_ngspice.test measure it with the rest.

## Code range

The code range with mismatch is still out of reach. At the cascoded point the corners need a band of 35 to 40 C (4.23 K, against 6.65 K before), but 3 sigma of Tx grew from 11.74 to 15.06 K, so the band's top plus 3 sigma gives 573 codes at fs and -10 C against 505, and its bottom less 3 sigma closes the 20 C window (code -1). The runs of 40 tt samples with a bad one went from 0.13 to 5.15 percent for the same reason. Both stand as listed misses (code_range and bad_runs in the spec's delay mismatch listed_misses, miss:mismatch-code-range and miss:mismatch-bad-runs in signoff/pending), and multat prints them on every run. The matching knobs of R30 to R32 (larger buffer inputs, the units of each matched group under the area limit and the start-up sum) and a trim against the vbp line as well as the vbn line are the changes that would close them.

The rounds below are those of the point before the cascodes (commit 1638f03), where Tx spanned 32.25 C (fs) to 38.9 C (sf), because the buffer threshold moved the two delays by different amounts at the skewed corners.

The sweep of doc/feasibility.md is the last of four. The three before it ran `bin/multat map` with other map blocks on the working tree before commit 2c7a6f4, the first two with the band rounded out to 0.5 C.

| Map round | Best code range (cold, hot) | What failed besides |
|---|---|---|
| Tx at 35.5 C and 690 us, one knob moved at a time (23 points) | 533, 2 | nothing |
| converter current of the CTAT path raised to 15 nA (16 points) | 566, 11 at 650 us | nothing, but the cold end is further off |
| CTAT A devices of 2 to 6 units (12 points) | none | node A reaches MD6's well at every point |
| 660 to 680 us, Tx 35.2 to 35.8 C, band in 0.1 C steps (13 points) | 514, 0 at Tx 35.2 C, 516, 2 at 670 us | the hot end, or the residual (0.200 to 0.201 C at ss) |

In the last sweep 650 us holds the code range (501, 2), but its least gain is 6.59 codes/K at sf and its residual 0.208 C at ss.

There the cold end needed about 28 codes, 3.3 K of band and 3 sigma.

## Second simulation

tests/tool/mismatch_signoff.tcl (`make mismatch-test`, part of `make test` after the layouts) compares the predicted sigma of VPTAT and VCTAT at tt, 1.8 V and 5 C with 30 fixed-seed samples of `signoff sim`. Both run on the drawn and extracted cells, VPTAT through the ptat bench and VCTAT through the ctat bench (CTAT generator and 2-T element). The figures are from `make mismatch-test` at commit 928037e. Before tsense_ctat was drawn, VCTAT ran on the schematics and gave 13.70 mV.

| Figure | Predicted | signoff sim, 30 samples | Limit | Result |
|---|---|---|---|---|
| sigma of VPTAT | 4.53 mV | 4.57 mV | 25 percent | met (0.9 percent) |
| sigma of VCTAT | 12.82 mV | 11.30 mV | 25 percent | met (13.4 percent) |

Thirty samples give the sigma within about 13 percent (one standard error), so the 25 percent limit is about two standard errors. The Tx sigma itself is compared with samples only on the transfer bench (trim2_error_mc), which comes with tsense_top.

## Known limits

- The prediction is first order in each device and takes every device as independent.
- Tx's sigma is taken at tt and applied at every corner.
- The buffer's input device is counted as a shift of vm alone, without its effect on the lag.
- A swapped pair is counted at its worst imbalance of one converter period. Its switches' channel charge is not in the model, only the drain charge that each swap moves between the pair's two nodes.

## CPU time

| Run | CPU s | Wall s |
|---|---|---|
| `bin/multat size spec/tsense.spec` (mismatch included) | 150.6 | 150.6 |
| `tclsh tests/tool/mismatch.test` | 0.1 | 0.1 |
| `tclsh tests/tool/mismatch_signoff.tcl` | 31.3 | 6.9 |
