# Storage cell

storage_cell is a mirrored pair of one-transistor cells that share one bitline contact, and it is the cell the array places. Each bit is a core NMOS pass device and an NMOS storage capacitor on one diffusion strip. Going out from the shared contact there is the word-line gate, a short storage-node diffusion, and the plate, which covers the end of the strip. The capacitor therefore has a single diffusion terminal, the storage node, and Magic extracts it as a MOSFET with drain and source on that node. A substrate tap on VSS sits beyond the left plate, so the pair passes Magic's full rules on its own, and every pair in the array carries its own tie.

| port | layer (SKY130 / SG13G2) | meaning |
| --- | --- | --- |
| BL | met1 / Metal2 | bitline, runs the full length of the pair |
| WL0, WL1 | li1 / Metal1 pad on the poly line | word lines of the left and right bit |
| PLATE | li1 / Metal1 pad, one on each plate | capacitor plate, taken as joined by the level above |
| VSS | li1 / Metal1 on the tap | substrate tie |
| SN0, SN1 | text on the diffusion, not ports | storage nodes, for probes |

## Plate and storage node

The storage node is the diffusion and the plate is the gate. A stored 0 then sits in strong inversion, and a stored 1 stays inverted as long as the plate minus the stored level is above the capacitor's threshold, which covers VR - VT. The opposite choice (storage node on the gate) leaves a stored 0 in depletion, where the capacitance and the charge of a 0 collapse.

The two kits differ in the capacitor's oxide. On SKY130 the capacitor is the core nfet_01v8 with its plate on VDD. Its 4.1 nm oxide tunnels well under a picoampere per cell at 1.8 V, and the model has gate tunnelling turned off. On SG13G2 the core oxide of sg13_lv_nmos (2.24 nm) tunnels about 1.1 nA into a stored 0 at ff_hot with the plate on VDD (see Plate tunnelling on SG13G2 below), so the capacitor is the thick-oxide sg13_hv_nmos (7.43 nm) with its plate on VPP. The kit table names the oxide (capacitor_oxide), the plate supply (plate_supply) and the reason, and the loader refuses a table whose capacitor device is not the table's own device of that oxide.

## Layout

The word-line and plate poly lines run the full height of the cell, so pairs stacked in y join them. On SG13G2 each plate sits in a ThickGateOx region that also runs the full height. The region keeps 0.34 um from the thin pass gate (TGO.d) and encloses the plate gate by 0.34 um (TGO.c), which sets the storage-node diffusion at 0.68 um and lifts the strip 0.34 um off the lower edge. The left region covers the tap and ends on the left edge, where it merges with the right region of the next pair.

The pair abuts itself in every arrangement below. At each edge a shape either runs onto the edge, where it merges with its neighbour's copy (poly lines, the right plate, implants, ThickGateOx, the bitline and the pads of the contact row), or keeps half its own spacing rule from it. The boundary (prBoundary) is the pitch, and the pitch is an even number of 5 nm grid steps on both axes, so that a wire centred on the cell stays on grid.

| arrangement | junction | signed off as |
| --- | --- | --- |
| translation along the bitline and across the word lines | right edge to left edge, upper edge to lower edge | storage_tile, 3 by 3 pairs |
| mirrored in y | upper edge to upper edge (contact rows meet) and lower edge to lower edge (strips meet) | storage_tile_mirrored, 2 pairs along the bitline by 3 rows, the middle row mirrored |
| mirrored in x | plate to plate and tap to tap | storage_row_mirrored, 3 pairs, the middle one mirrored |

Each tile places storage_cell as instances and gets its schematic from the same tiling data (motif_ram/cells/storage_tile.py). The column and the macro use translation. The mirrored arrangements cost about 1 % of the SKY130 pair (0.135 um between the strip and the lower edge) and 3 % of the SG13G2 pair (0.40 um from the plate to the right edge, where a mirrored neighbour's tap implant starts, and 0.02 um of height so that facing contact rows keep their spacing).

The storage-node texts sit on the diffusion drawing layer on both kits. On SKY130 Magic attaches text on the diffusion text layer (65/6) to a zero-area node of its own, so a probe by that name missed the storage node. tests/test_storage_labels.py finds each text in Magic's netlist and requires it on a device terminal.

## Sizes and results

| figure | SKY130 | SG13G2 |
| --- | --- | --- |
| pass device W / L | 0.42 / 0.15 um | 0.8 / 0.13 um |
| capacitor | nfet_01v8, 0.42 / 1.65 um, plate on VDD | sg13_hv_nmos, 0.8 / 2.0 um, plate on VPP |
| pair pitch | 5.18 x 1.02 um | 7.4 x 1.53 um |
| area (bounding box, signoff figure) | 5.284 um2 (stretch 4.0, missed) | 11.32 um2 (stretch 2.4, missed) |
| storage node capacitance at 0 V / half / stored 1 | 7.74 / 7.01 / 4.57 fF | 9.91 / 9.49 / 9.15 fF |
| stored 1 used for the sweep | 1.1 V | 0.7 V |
| plate-to-node part at 0 V, and its hand value Cox W L | 5.57 fF, 5.77 fF | 6.79 fF, 7.44 fF |
| leakage into a stored 0 at ff_hot (BL at the stored 1) | 5.9 pA | 17.5 pA |
| leakage out of a stored 1 at ff_hot (BL at 0 V) | 9.6 pA | 18.7 pA |
| gate current of the capacitor at ff_hot | 0 (model) | 0 (model) |
| time for 150 mV of droop at ff_hot, stored 0 / stored 1 | 197 / 94 us | 88 / 76 us |
| the same with the word line at 0 V in place of VWLL | | 1.6 / 1.5 us |

The figures come from `make storage-cap KIT=sky130` and `make storage-cap KIT=sg13g2`, and the pitch from `python3 -m motif_ram.build --kit sky130` and the same for sg13g2, all run on 2026-12-21 on the working tree on top of commit 94eeec3, which brought the present capacitor lengths. The target extracts the cell with `signoff extract` and runs benches/storage_cap.py at tt for capacitance and at the specification's ff_hot corner for leakage, with the word line on VWLL and the plate on the kit's plate supply. The node capacitance includes the channel's depletion charge and the junctions, which is why it lies above the plate part. On SKY130 it falls steeply above 0.9 V, where the capacitor leaves inversion, so the stored 1 should stay near 0.9 V there. The SG13G2 capacitor stays inverted over the whole swing (0.92 of its 0 V value at 0.7 V), because VPP lies far above the stored 1. The hold test (tests/test_storage_hold.py) requires 10 us for 150 mV on both kits, and its hand check holds the plate part within 25 % of Cox W L. That part comes out at 0.97 of Cox W L on SKY130 and 0.91 on SG13G2.

The capacitor used to be 1.0 um long on SKY130 and 1.8 um on SG13G2. It is longer now because each bitline also runs over the sense strip, with the amplifier's spine and riser, and everything on it has to stay within the specification's bitline_ratio row (design note Column, section Bitline budget). The lengths are the shortest that keep that row with room left for the extraction. They cost pair area and, with it, array length along the bitline. The SKY130 pair grows by a third from 3.958 um2 and now misses the specification's stretch cell_area row, which the 1.0 um pair met. The SG13G2 pair, which missed that row already, grows by 6 % from 10.71 um2.

The SG13G2 strip was widened to 0.8 um for the column (design note Column), before the bitline's run over the sense strip was counted. The 64-cell bitline needed more storage capacitance than the narrow strip gave, and we chose a wider strip over a longer capacitor. A longer capacitor lengthens the pair and with it the bitline, while a wider strip widens the pitch across the bitlines, which keeps each bitline farther from its shields. With the 0.3 um strip the 1.8 um capacitor gave about the node capacitance of the thin capacitor it replaced (3.1 fF at the half level against 2.8 fF), the pair measured 7.11 x 1.08 um (7.679 um2), and a stored 0 and a stored 1 held 68 and 59 us at ff_hot. At the same length the 0.8 um strip gave 2.8 times that capacitance at the half level. Widening cost no binding row, because the pair already missed its stretch area. With the 2.0 um capacitor the pair is 3.7 times the thin pair's 3.08 um2. Of its 7.4 um, the thick-oxide spacing takes 0.68 um a side between pass gate and plate, and the tap with its clearances 1.00 um (0.43 um of pSD clearance to the thick plate gate, a 0.30 um tap set by its contact and enclosure, and 0.27 um of ThickGateOx enclosure). The tap is 0.11 um shorter than on the narrow strip, where Activ's minimum area set its length.

The row with the word line at 0 V shows why VWLL sits at -0.2 V on SG13G2. The pass device's subthreshold current at ff_hot would empty the cell in about 1.5 us.

## Plate tunnelling on SG13G2

This section records the probe that chose the thick-oxide capacitor. The thin oxide of sg13_lv_nmos (2.24 nm) tunnels. With the plate at VDD, a stored 0 sees the full supply across the oxide and charges up by 150 mV in 0.42 us at ff_hot, far short of the 10 us the retention row asks for. Because both the capacitance and the current scale with gate area, a larger capacitor does not help, and only a lower voltage across the oxide or a thicker oxide does.

We probed three ways out with `python3 benches/plate_oxide.py --work build/plate_oxide`, on a lone capacitor with token junctions, at tt for capacitance and at ff_hot for current. The thin capacitor of the probe is the 0.3 / 0.6 um device of the first pair.

| option | capacitance | current into a stored 0 at ff_hot | 150 mV droop of a stored 0 |
| --- | --- | --- | --- |
| thin oxide, plate at VDD (the first pair) | 2.52 fF average | 1078 pA | 0.55 us |
| thin oxide, plate at 0.8 V | 0.67 of the first pair, half value at 0.47 V | 75 pA | 8.9 us |
| thin oxide, plate at 0.6 V | 0.46 of the first pair, half value at 0.29 V | 19.5 pA | 36.7 us |
| thick oxide (sg13_hv_nmos, 7.43 nm), plate at VPP | 5.45 fF/um2, stays inverted (0.93 of its 0 V value at 0.7 V) | 0 pA, the model has no gate current | no droop in the model |
| thin PMOS, for comparison | | about 0.1 of the NMOS per um2 | about 6 us, from Cox (17.5 fF/um2) and 415 pA/um2 at 1.32 V |

A lower plate buys retention only by giving up the stored 1. At the 0.78 V that just reaches 10 us, the signal of a stored 1 is about 0.38 of the first pair's. The thick-oxide capacitor on VPP is the only option here that holds both levels. The model of sg13_hv_nmos has gate tunnelling switched off, so its zero current is the model's answer. The 7.43 nm oxide tunnels some twenty decades less than the thin one at 2.5 V (motif-ram architecture, section The storage cell and the bitline), and we have not compared that with foundry data.

## Extraction caveat

Magic extracts the one-terminal capacitor with more storage-node junction than is drawn. On SKY130 it gives the capacitor's diffusion twice (ad = 0.0567, as = 0.1134 um2). On SG13G2 it writes as = 0 on the capacitor's shared terminal, and the device's model wrapper (sg13_hv_nmos as well as sg13_lv_nmos) then replaces as and ad by its default junction, 0.272 um2 each at the 0.8 um width. The extra junction adds to every simulation of the extracted cell about 0.1 to 0.2 fF and a little leakage on SKY130, and about 0.3 fF on SG13G2. We took the SG13G2 figure on 2026-12-20, with the 1.8 um capacitor, by running benches/storage_cap.py again on the extracted netlist with the capacitor's as and ps set just above 0, which the wrapper takes as given. The node capacitance fell by 0.30 fF at 0 V and 0.27 fF at the half level, and the leakage at ff_hot did not change. signoff found nothing failing under the two rows that listed this as a fault of the tool, so the rows were removed from signoff/pending, and the caveat stays here.
