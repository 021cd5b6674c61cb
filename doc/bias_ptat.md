# tsense_bias and tsense_ptat

## Current source

tsense_bias is a beta multiplier in weak inversion. The PMOS mirror MbP1/MbP2 forces equal currents into the diode stack MbN3 over MbN1 and into MbN2, which is four units wide and has Rb in its source. The loop settles where Rb carries m VT ln 4, with m the source-referred slope of the NMOS units, so the branch current is about 47 mV over 7.5 MOhm. Rb is 1010 um of xhigh_po, 0.35 um wide, drawn as one serpentine of 10 segments. The gate lines vbp and vbn leave the cell for the mirrors of the other blocks.

The start-up circuit is static, so a DC operating point never lands in the zero-current state. MS2 pulls node x up while the stack node vc is low, and x turns on MS1, which pulls vbp down, and MS4, which injects into vbn. Once vc has risen to about two NMOS gate voltages, MS2 is 0.3 V or more below its threshold and MS3, a mirror of the branch current, holds x at ground. The start-up then draws only the leakage of MS2.

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp | PMOS mirror gate line |
| vbn | NMOS mirror gate line |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MbP1, MbP2 | pfet | 5/2 | 1 | vc vbp VDD, vbp vbp VDD |
| MbN1, MbN3 | nfet | 5/2 | 1 | vbn vbn VSS, vc vc vbn |
| MbN2 | nfet | 5/2 | 4 | vbp vbn vr |
| MS1, MS4 | nfet | 5/0.5 | 1 | vbp x VSS, VDD x vbn |
| MS3 | nfet | 5/2 | 1 | x vbn VSS |
| MS2 | pfet | 5/4 | 1 | x vc VDD |
| Rb | xhigh_po | 0.35/1010 | 1 | vr VSS |

## PTAT generator

tsense_ptat holds the two cascaded stages of eq. 4 of the reference paper (section II.A). MP1 carries the currents of MP2 and MP3, so twice the unit current, and its drain is the first-stage output v1. MP4 follows g2 and puts VPTAT on its source, loaded by the sink MN5. MPS1 and MPS2 feed g1 and g2 from vbp. All four core devices are NMOS with their bulk at VSS, so MP2, MP3 and MP4 sit on raised sources and the slope that sets VPTAT is the source-referred one, not eta.

| Port | Use |
|---|---|
| VDD, VSS | 1.8 V supply |
| vbp, vbn | mirror gates from tsense_bias |
| vptat | output |

| Device | Type | W/L (um) | Units | Nets (D G S) |
|---|---|---|---|---|
| MP1 | nfet | 5/16 | 2 | v1 g1 VSS |
| MP2 | nfet | 5/1 | 10 | g1 g1 v1 |
| MP3 | nfet | 5/16 | 2 | g2 g2 v1 |
| MP4 | nfet | 5/1 | 10 | VDD g2 vptat |
| MN5 | nfet | 5/2 | 1 | vptat vbn VSS |
| MPS1, MPS2 | pfet | 5/2 | 1 | g1 vbp VDD, g2 vbp VDD |

The size ratio of eq. 4 is 2 (W/L)P2 (W/L)P4 / ((W/L)P1 (W/L)P3) = 2 x 50 x 50 / 0.625^2 = 12800, and ln 12800 = 9.46. At tt and 5 C (VT = 23.97 mV) this gives:

| VPTAT at tt, 5 C | Value |
|---|---|
| eq. 4 with eta = 2.2 | 0.499 V |
| eq. 4 with the source-referred slope m = 1.45 | 0.329 V |
| ngspice, extracted layout | 0.362 V |

eq. 4 with eta is 38 percent high, which is the body effect of finding R2 of the design review. The simulated value corresponds to m = 1.60 over the drawn ratio. The rest of the gap is the difference between the effective and drawn sizes of the L = 1 and L = 16 units, and it is what the extractor's tables are for.

## Layout

Each cell is drawn by layout/tsense.tcl from spice/sizes.tcl. Every device is a row of 5 um units from the PDK's generator, with a dummy at each row end tied to the row's rail. The PTAT row is placed as a mirror-symmetric sequence (MP2 and MP4 alternating, MP1 MP3 MP3 MP1 at the centre), so all four devices share one centroid. Each row sits in its own guard ring, a p+ ring on VSS around the NMOS rows and an n+ ring on VDD in the well of the PMOS rows. Channel nets run on metal 2 tracks over the devices, gates on tracks above them, and every net drops onto a metal 3 spine at the left edge, where the ports are labelled.

## Rows and figures

The rows below are in signoff/tsense.toml and hold on the extracted netlists at tt (5 C), ss_cold (-10 C) and ff_hot (20 C). Figures are from `signoff run signoff/tsense.toml` at commit d86b790.

| Row | Figure | Limit | Worst | Range over corners |
|---|---|---|---|---|
| bias_current | bias.i_total_na | at most 25 nA | 15.7 nA at ff_hot | 9.5 to 15.7 |
| bias_startup | bias.t_start_us | at most 60 us | 44.0 us at ss_cold | 31.6 to 44.0 |
| bias_headroom | bias.vds_margin_mv | at least 50 mV | 152 mV at ss_cold | 152 to 347 |
| ptat_voltage | ptat.vptat_5 | 0.30 to 0.40 V | 0.385 V at ff_hot | 0.340 to 0.385 |
| ptat_slope | ptat.vptat_slope_uv_k | at least 900 uV/K | 1102 uV/K at ss_cold | 1102 to 1104 |
| ptat_headroom | ptat.vds_margin_mv | at least 50 mV | 76.9 mV at ss_cold | 76.9 to 98.6 |

Where the limits come from:
- bias_current is the current-source and start-up line of the current budget in the plan (25 nA), held at every corner rather than only at tt.
- bias_startup is the 60 us start-up sum that the plan allows at ss_cold, applied here to the bias alone. The bench ramps the rail from 0 to 1.8 V in 10 us and reads the branch current through a unit NMOS mirror on vbn.
- The two headroom rows are the design margin of the plan, 4 VT plus 50 mV on every core device, taken at each bench temperature.
- ptat_voltage brackets VPTAT at 5 C around the design value, so that Rp of the PTAT converter (about 20 MOhm for 15 nA) can be sized now. The window is about 10 percent either side of the simulated spread.
- ptat_slope asks for most of the ideal 1/T slope (1240 uV/K at 0.344 V and 278 K), because the window's gain is the sum of the relative slopes of Ip and Ic. With xhigh_po flat as ngspice simulates it (finding R17 of the design review), Ip = VPTAT/Rp rises only with VPTAT, by about 0.30 percent per kelvin at 1102 uV/K and 0.362 V.

At tt the mirrored branch current is 5.9 nA and Rb carries 47 mV, from `signoff sim signoff/tsense.toml bias --corner tt` at the same commit.

## Run times

CPU seconds from `/usr/bin/time` at commit d86b790 on the 8-core machine. Each figure includes the model load of about 3 s per ngspice run.

| Run | CPU s | Wall s |
|---|---|---|
| `signoff sim ... bias --corner ss_cold` | 3.7 | 3.0 |
| `signoff sim ... ptat --corner ss_cold` | 3.2 | 2.6 |
| `signoff run signoff/tsense.toml`, whole | 12.7 | 5.0 |
