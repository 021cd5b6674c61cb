# Layout

## Scripts

Every drawn cell has its own Magic script, layout/CELL.tcl, and the procedures they share are in layout/cells.tcl. A script reads spice/sizes.tcl and draws the cell from its sizes, rows and ports, so the sizes file stays the only place where a device count, a width or a length is written. `make layout` runs each script in its own folder under build/mag and writes build/gds/CELL.gds; the build stops when Magic's DRC count for the cell is not zero. The log also gives the cell's bounding box as `area CELL = N` in um2. Signoff measures the box of the GDS, which is a few um2 larger because the thick-oxide marker grows past the drawn wells.

The drawn cells are tsense_bias, tsense_ptat, tsense_ctat and tsense_2t. LVS compares each one with the netlist that spice/render.tcl writes from the same sizes file.

## Rows

A row is a line of unit devices from the PDK's generators: nfet and pfet are the g5v0d10v5 devices and nvt is the native nfet_05v0_nvt. Each unit takes its W and L from its device in the sizes file, and a dummy takes those of its inner neighbour. Sources and drains run on metal 2 tracks over the devices, gates on tracks above them, and every track drops onto a metal 3 spine. Tracks must land on the narrowest unit of the row, so a row of 5 um units holds seven channel nets and a row of 10 um units fourteen.

A row's well net is the third element of its entry in `rows`, or the rail when there is none: VDD for pfet rows and VSS for nfet and nvt rows. A pfet row sits in its own n-well with an n+ guard ring tied to the well net; nfet and nvt rows have a p+ ring on VSS. Dummies have every terminal on the row's well net, as in the rendered netlist. Rows stacked on the same well net abut and share one well, so each CTAT stage of tsense_ctat has a single n-well on its source net (VDD, c1 or c2). Rows in wells on different nets stand 2.3 um apart, over the 2.0 um that the thick-oxide n-well rule asks between wells at different potentials.

## Placement

Rows keep the order of the sizes file. A cell's rows and resistors stack in columns, columns stand side by side in shelves, and shelves sit one above the other. A bank of spines at the left runs through all shelves and serves the first column of each; any further column has spines of its own, and a metal 4 strap joins each net's spines within a shelf. A strap is placed where none of its spines has a via2, so via3 never lands on via2.

The scripts try every way of splitting the rows into columns and shelves, with each xhigh_po resistor upright or turned across, and keep the smallest bounding box that is at most eight times as long as it is wide. A cell whose shape cannot meet that bound, such as tsense_2t with its single row, keeps the least elongated arrangement. Ports are labelled on their spines in metal 3.

## Areas

Before is the single column that the earlier script drew for tsense_bias and tsense_ptat at commit 92f7b52. tsense_ctat and tsense_2t were not drawn then, so their before is the same rows in one column with the earlier spacing (0.8 um between units, 2.5 um between rows). After is signoff's `CELL.area_um2` with the scripts of commit fc71ad9.

| Cell | Before (um2) | After (um2) | After, W x H (um) | Placement |
|---|---|---|---|---|
| tsense_bias | 10955 | 3533 | 150.2 x 23.5 | the four rows side by side, Rb across below them |
| tsense_ptat | 10287 | 6799 | 200.4 x 33.9 | source and sink rows side by side, the two core rows below |
| tsense_ctat | 6279 | 4549 | 101.5 x 44.8 | stages 1 and 2 side by side, stage 3 beside the load and sink rows below |
| tsense_2t | 1567 | 1459 | 145.8 x 10.0 | one row |

Part of the gain in every cell is the spacing between units, now 0.4 um between diffusions, and rows of one well abutting. At the committed sizes (27 native 5/4 um units and two dummies) tsense_2t is 1509 um2.
