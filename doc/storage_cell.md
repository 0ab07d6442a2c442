# Storage cell

storage_cell is a mirrored pair of one-transistor cells that share one bitline contact, and it is the cell the array places. Each bit is a core NMOS pass device and a core NMOS storage capacitor on one diffusion strip. Going out from the shared contact there is the word-line gate, a short storage-node diffusion, and the plate, which covers the end of the strip. The capacitor therefore has a single diffusion terminal, the storage node, and Magic extracts it as a MOSFET with drain and source on that node. A substrate tap on VSS sits beyond the left plate, so the pair passes Magic's full rules on its own, and so that every pair in the array carries its own tie.

| port | layer (SKY130 / SG13G2) | meaning |
| --- | --- | --- |
| BL | met1 / Metal2 | bitline, runs the full length of the pair |
| WL0, WL1 | li1 / Metal1 pad on the poly line | word lines of the left and right bit |
| PLATE | li1 / Metal1 pad, one on each plate | capacitor plate, taken as joined by the level above |
| VSS | li1 / Metal1 on the tap | substrate tie |
| SN0, SN1 | diffusion text, not ports | storage nodes, for probes |

The poly lines of the word lines and plates run the full height of the cell, so pairs stacked in y join them. Pairs tile by translation in x, and the boundary (prBoundary) is the pitch. A scratch tile of 3 by 3 pairs by translation and 3 by 2 pairs mirrored in y passed DRC on both kits (KLayout and, on SKY130, Magic's full rules). That tile is not part of the build, and the column will check the real array.

## Plate and storage node

The storage node is the diffusion and the plate is the gate, at VDD. A stored 0 then sits in strong inversion, and a stored 1 stays inverted as long as VDD minus the stored level is above the capacitor's threshold, which covers VR - VT. The kit tables record this choice and its reason. The opposite choice (storage node on the gate) leaves a stored 0 in depletion, where the capacitance and the charge of a 0 collapse.

## Sizes and results

| figure | SKY130 | SG13G2 |
| --- | --- | --- |
| pass device W / L | 0.42 / 0.15 um | 0.3 / 0.13 um |
| capacitor W / L | 0.42 / 1.0 um | 0.3 / 0.6 um |
| pair pitch | 3.96 x 1.01 um | 3.44 x 0.895 um |
| area (bounding box, signoff figure) | 4.00 um2 (stretch 4.0) | 3.08 um2 (stretch 2.4, missed) |
| storage node capacitance at 0 V / half / stored 1 | 5.01 / 4.51 / 2.91 fF | 2.97 / 2.80 / 2.38 fF |
| stored 1 used for the sweep | 1.1 V | 0.7 V |
| plate-to-node part at 0 V, and its hand value Cox W L | 3.43 fF, 3.50 fF | 2.26 fF, 2.77 fF |
| leakage into a stored 0 at ff_hot (BL at the stored 1) | 5.9 pA | 1084 pA, of it 1076 pA through the plate |
| leakage out of a stored 1 at ff_hot (BL at 0 V) | 9.6 pA | 21 pA in, through the plate |
| time for 150 mV of droop at ff_hot, stored 0 / stored 1 | 127 / 60 us | 0.42 us / none |

The figures come from `make storage-cap KIT=sky130` and `make storage-cap KIT=sg13g2`, which extract the cell with `signoff extract` and run benches/storage_cap.py at tt for capacitance and at the specification's ff_hot corner for leakage, with the word line on VWLL. The node capacitance includes the channel's depletion charge and the junctions, which is why it lies above the plate part. On SKY130 it falls steeply above 0.9 V, where the capacitor leaves inversion, so the stored 1 should stay near 0.9 V there. The hand check in tests/test_storage_hold.py holds the plate part within 25 % of Cox W L on both kits.

The SKY130 area meets the stretch row by a hair. The SG13G2 pair is dominated by its tap, which needs 0.30 um of pSD clearance from each plate gate, and by the 0.18 um poly end caps, so 2.4 um2 is out of reach while every pair carries its own tie.

## Plate tunnelling on SG13G2

The thin oxide of sg13_lv_nmos (2.24 nm) tunnels. With the plate at VDD, a stored 0 sees the full supply across the oxide and charges up by 150 mV in 0.42 us at ff_hot, far short of the 10 us the retention row asks for. The SKY130 model has gate tunnelling turned off, and its 4.1 nm oxide would tunnel little anyway. Because both the capacitance and the current scale with gate area, a larger capacitor does not help, and only a lower voltage across the oxide or a thicker oxide does. The hold test lists this as a miss in signoff/pending. The choice of fix belongs to the retention step, and the probe below gives the numbers for it.

We probed three ways out with `python3 benches/plate_oxide.py --work build/plate_oxide`, on a lone capacitor of the cell's size with token junctions, at tt for capacitance and at ff_hot for current.

| option | capacitance | current into a stored 0 at ff_hot | 150 mV droop of a stored 0 |
| --- | --- | --- | --- |
| thin oxide, plate at VDD (today) | 2.52 fF average | 1078 pA | 0.55 us |
| thin oxide, plate at 0.8 V | 0.67 of today, half value at 0.47 V | 75 pA | 8.9 us |
| thin oxide, plate at 0.6 V | 0.46 of today, half value at 0.29 V | 19.5 pA | 36.7 us |
| thick oxide (sg13_hv_nmos, 7.43 nm), plate at VPP | 5.45 fF/um2, stays inverted (0.93 of its 0 V value at 0.7 V) | 0 pA, the model has no gate current | no droop in the model |
| thin PMOS, for comparison | | about 0.1 of the NMOS per um2 | about 6 us, from Cox (17.5 fF/um2) and 415 pA/um2 at 1.32 V |

A lower plate buys retention only by giving up the stored 1: at the 0.78 V that just reaches 10 us, the signal of a stored 1 is about 0.38 of today's. The thick-oxide capacitor on VPP is the only option here that holds both levels, but it needs about 0.51 um2 of gate for 2.8 fF, and the ThickGateOx edge must keep 0.34 um from the thin pass gate, so the pair grows to about 6.99 by 0.895 um, twice today's area. A scratch layout of that geometry passed the kit's KLayout rules on the front-end layers. The model of sg13_hv_nmos has gate tunnelling switched off, so its zero current is the model's answer and wants a check against foundry data before we build on it.

## Extraction caveat

Magic extracts the one-terminal capacitor with more storage-node junction than is drawn (SKY130 gives the diffusion twice, and SG13G2 writes as=0, which the model wrapper replaces by its default). The extra junction adds about 0.1 to 0.2 fF and a little leakage to every simulation of the extracted cell. Both are listed as tool rows in signoff/pending.
