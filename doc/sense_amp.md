# Sense amplifier

sense_amp is the layout of the charge-transfer sense amplifier of the column (design note Column, section Sense amplifier). It is a compact core, mirror-symmetric about a vertical axis, under the bitline tracks of a sense strip, inside one substrate guard ring. The amplifiers of k neighbouring slices stand side by side in a strip, each k storage pair heights tall, so that the slices stack at the pair height and every word line joins the next slice's by abutment. Each amplifier carries the tracks of all k slices and taps the two tracks of its own slot. The devices, nets and sizes are those of xschem/cells/sense_amp.sch, and LVS holds the layout to that schematic on both kits.

The column's output latch and its data inverter are not in the amplifier. They form the cell data_io (xschem/cells/data_io.sch), which the column schematic places beside the amplifier. The amplifier hands its latch nodes to data_io through the two buffers RESET and SET, and takes both DIN and DIN_B.

## Core

The core is drawn in named steps in motif_ram/cells/sense_amp.py: place the rows, mirror them, wire the latch nodes, run the controls, then add the strip tracks, the ring and the pins. Every row is built from its left half and its mirror image, and every wire of a latch node is drawn together with its mirror image on the other node. The axis devices are symmetric in themselves. latch_pair and transfer_pair are placed on the axis as instances. transfer_pair is a mirror pair, one transfer device on each side of the axis with the large tail between them, their gates 2.56 um apart on SKY130 and 2.72 um on SG13G2. The first layout drew it in common centroid as A B B A, which puts both halves of one device at the outer ends and so gives the two latch nodes wires of different length. A pair that is both common-centroid and mirror-symmetric needs a 2 x 2 cross-quad, whose node and bitline wires cross the axis twice; we chose the mirror pair, and we have not simulated the effect of a process gradient across it.

From the bottom up:

| row | devices | on the axis |
| --- | --- | --- |
| small tail | small_tail, turned upright, its gate contacted on both sides | yes |
| transfer | transfer_pair, with the large tail in two fingers between its halves | yes |
| latch | latch_pair, with the write paths beyond its taps | yes |
| PMOS | precharge and latch PMOS of each node, in the n-well | mirror pair |
| tail precharge | precharge_tail, turned upright, its gate the PRE_B bar that also joins both precharge gates | yes |
| well tap | n-well tap on VDD across the well | |
| inverters | four inverters, PMOS over NMOS: the two buffers on the latch nodes, and outside them the transfer-gate driver (gate_pass, gate_clear) and the PRE inverter | mirror pairs |
| equalize | equalize between the two bitline spines | yes |

Each latch node lines up on one x from the transfer pair through the latch pair to the PMOS row, so its three drains join on a straight column of the local metal. The write path reaches the node under the latch row, and the node's line on the bitline metal reaches its buffer. The latch is cross-coupled on the local metal: each node rises beside its own device and crosses the axis to the other device's gate, the left node one contact row above the right. That crossing is the one place where the two nodes are not mirror images of each other. tests/test_sense_amp_layout.py holds the core to its mirror image on every layer inside the transfer-gate and PRE_B lines, outside that band.

Wires follow one rule. The local metal runs across, and the bitline metal runs up and down. The tail line runs up the axis from the small tail to the tail precharge. The two bitline spines run the core's height on the bitline metal at the transfer pair's outer terminals, reach the equalize at the top, and tap their slot's tracks. The transfer-gate line and the PRE_B line run at mirror places just outside them. The two ground lines run from ring to ring through the write paths' grounds and carry the ties of every shield. Of the controls that switch during a read, TAIL, SENSE_SMALL and SENSE_LARGE run on the axis and WE reaches both write paths as mirrored pieces. PRE_B reaches both precharge gates through its bar, which is symmetric, but comes down to it from the PRE inverter on the right. EQ drives the equalize on the axis and the transfer-gate driver on the left. Section Targets gives what each of them couples into the two nodes.

## Strip

| | SKY130 | SG13G2 |
| --- | --- | --- |
| k, pair heights of one amplifier and slices of one strip | 14 | 10 |
| pair height h | 1.02 um | 1.53 um |
| amplifier | 9.56 x 14.28 um, 136.52 um2 | 10.05 x 15.30 um, 153.77 um2 |
| strip width, k amplifiers | 133.8 um | 100.5 um |
| strip metal, lines of 3k + 1 | met2, 0.14 um at a pitch of 0.335 um | Metal3, 0.20 um at a pitch of 0.495 um |

k is the smallest whole number of pair heights that holds the core with its ring. The strip is k amplifiers wide, so its width is A / h whatever k is.

In every pair height the strip holds a grounded shield, the left bitline and the right bitline of that row's slice, and one more shield closes the top. Both bitlines of every slice run the whole strip width, one reaching its amplifier and continuing past it as a stub, so a slice's left and right bitlines carry the same run. The amplifier of slot s taps row s's tracks from its two spines, and the other rows' tracks are its ports BLL_r and BLR_r. On SKY130 a cut's pad onto a track is wider than the line and the lines sit at a third of a pair height, so the neighbours of a cut step aside by 0.01 um over the pad's length. On SG13G2 the pad is no wider than the line.

An edge that faces a storage array carries a riser in every row, from the pairs' bitline on the bitline metal up to that row's track. The strip's outer amplifiers have risers on their outer edges only; an amplifier signed off alone has them on both. Every layer at the edges runs onto the edge or stays at least half its spacing inside, and the ring's p implant runs onto all four edges. On SG13G2 the ring keeps 0.27 um (TGO.b) from the left and right edges, where a storage pair's thick-oxide marker runs onto its edge.

| cell | contents |
| --- | --- |
| sense_strip | k amplifiers side by side, amplifier j in slot j, cells sense_amp_slot0 to sense_amp_slot(k - 1) |
| sense_strip_stacked | two strips, the upper one mirrored in y |
| sense_column_piece | the amplifier of slot 0 with two storage pairs abutted on each side in its own row, plate edge towards it, the right side the mirror image of the left |

Every slot's bitlines run the full strip, so no slot has longer bitlines than another, and the piece uses slot 0.

## Ports

| port | layer | meaning |
| --- | --- | --- |
| BLL, BLR | strip metal, the slot's row | bitlines of the amplifier's slice |
| BLL_r, BLR_r | strip metal, row r | bitlines of the other slices of the strip |
| PRE, SENSE_SMALL, SENSE_LARGE, VR, DIN, DIN_B | local metal | controls, reference and write data |
| EQ, WE | local metal, two pieces | equalize and write enable, joined by the level above |
| RESET, SET | local metal | buffered latch nodes, to data_io |
| VDD | local metal, on the well tap | supply, joined by the level above |
| VSS | local metal, on the ring | ground, also on every shield |

The controls end inside the amplifier. Carrying them to the strip's edge, and the per-slice data out of the strip, belongs to the macro's layout.

## Checks

| check | result on both kits |
| --- | --- |
| DRC (the kit's KLayout deck, and Magic on SKY130) | sense_amp, sense_strip, sense_strip_stacked, sense_column_piece, latch_pair and transfer_pair clean |
| LVS | all six match |
| guard ring, `make check-structure KIT=...` | one ring around sense_amp, and k rings in sense_strip |
| planted fault no_guard_ring | the ring left out of sense_amp fails the guard-ring check with "no closed guard ring" |

## Targets

`make sense-amp-caps KIT=...` extracts the amplifier with signoff and measures both latch nodes by an AC source at 1 MHz in the state of the transfer, as extracted and with the wiring capacitors removed (devices alone), at tt, ss_cold and ff_hot. The couplings come from the extracted netlist's capacitors. `make sense-amp-extracted KIT=...` reruns the column's read bench and its margin bench without mismatch at the three corners with the extracted amplifier in place of its schematic. tests/test_sense_amp_targets.py holds each target after the sign-off.

The figures below come from runs on 2026-12-21 with the storage capacitors of the kit tables (1.65 um on SKY130, 2.0 um on SG13G2) and the bitline wire that includes the run over the strip. The capacitances and couplings come from `make sense-amp-caps KIT=sky130` and the same for sg13g2 on the working tree on top of commit aa04863, with the bitlines at the precharge levels of design note Column, section Results. The offsets and the column benches come from `make sense-amp-extracted KIT=... BUILD=...` on 2026-12-21 at commit 0664ce4, with the sense delay, restore and offset search of that commit (design note Column, sections Sense delay and restore, and Benches).

| target, at tt / ss_cold / ff_hot | SKY130 | SG13G2 | plan |
| --- | --- | --- | --- |
| LATCH_LEFT, extracted against devices alone | 9.14 / 5.98, 9.30 / 6.13, 9.02 / 5.86 fF | 9.56 / 5.75, 9.61 / 5.80, 9.52 / 5.71 fF | |
| ratio, worse node | 1.53, 1.52, 1.54 | 1.66, 1.66, 1.67 | at most 1.4, missed |
| the two latch nodes apart | 0.71, 0.35, 0.35 % | 0.36, 0.36, 0.33 % | within 2 % |
| summed coupling of TAIL, SENSE_SMALL, SENSE_LARGE, PRE_B, EQ and WE, left less right | +0.011 fF | -0.0004 fF | within 0.025 fF |
| systematic offset, margin bench without mismatch | 2.4, 2.1, 2.4 mV | 2.0, 1.8, 1.9 mV | at most 3 mV |
| area of one amplifier | 136.52 um2 | 153.77 um2 | within the budget, 154.7 and 160 um2 |

The couplings come from the wiring alone and so are the same at every corner. Per net, into the left and the right node, in fF:

| net | SKY130 | SG13G2 |
| --- | --- | --- |
| TAIL | 0.140 / 0.151 | 0.113 / 0.130 |
| SENSE_LARGE | 0.014 / 0.015 | 0.025 / 0.027 |
| PRE_B | 0.041 / 0.035 | 0.026 / 0.024 |
| EQ | 0.018 / 0 | 0.017 / 0.002 |
| WE | 0.013 / 0.013 | 0.010 / 0.010 |
| SENSE_SMALL | 0 / 0 | 0 / 0 |

The latch nodes carry half again their devices' capacitance on SKY130 and two thirds on SG13G2, against 2.4 to 2.5 times in the first layout. Of the wiring on LATCH_LEFT at tt (3.16 fF on SKY130, 3.80 fF on SG13G2), about a third is to ground and a sixth to VDD, then the other latch node (0.42 and 0.61 fF) and the bitline (0.38 and 0.52 fF). The node's column through the three rows, its line to the buffer and its run under the latch row to the write path make up most of it. Reaching 1.4 would take the write path onto the node's own diffusion and the buffer next to the PMOS row, which we have not drawn. The coupling from EQ reaches the left node only, from the transfer-gate driver's input, and stays within the target. The bitline terminal carries 7.6 fF on SKY130 and 9.3 fF on SG13G2 at tt, most of it the spine that runs the amplifier's height to the equalize at the top, and the budget counts it (design note Column, section Bitline budget). BLR carries 0.18 fF less than BLL on SKY130 and 0.92 fF less on SG13G2 (7.40 and 8.34 fF), because the transfer-gate line runs beside the left spine over the core's full height while the PRE_B line beside the right spine starts at the PRE_B bar. Over a whole bitline, about 100 fF on SKY130 and 137 fF on SG13G2, that is 0.2 and 0.7 %, inside the plan's 2 % between a slice's two bitlines. Running PRE_B down the full height would match the spines but would put PRE_B beside the right latch node only.

With the extracted amplifier in the column schematic, a margin run without mismatch gives:

| figure, at tt / ss_cold / ff_hot | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| signal of a 0 | 380.3, 168.4, 742.5 mV | 189.8, 159.5, 363.0 mV | 441.6, 237.8, 547.7 mV | 416.1, 213.1, 483.6 mV |
| signal of a 1 | 236.8, 193.8, 456.5 mV | 152.4, 132.2, 175.1 mV | 386.0, 180.7, 462.8 mV | 349.3, 101.1, 352.4 mV |
| margin | 237.0, 168.5, 456.7 mV | 154.8, 134.3, 177.5 mV | 386.2, 180.3, 463.0 mV | 351.3, 102.9, 354.3 mV |
| dummy level after equalize | 377, 327, 418 mV | 369, 318, 409 mV | 332, 287, 371 mV | 322, 278, 363 mV |

The extracted amplifier reads with less signal than the schematic at every corner, most of all the 0 on SKY130 at tt and ff_hot, where the schematic's 0 has grown past the hand value by the sense delay (design note Column, section Transfer window and PRE width). The weaker of a 0 and a 1 is the 1 at every corner on both kits.

The specification's margin row over 40 samples at tt, mean less three sigma, with the extracted amplifier in place of its schematic: we took the 40 margin runs of the `make test` sign-off at commit 0664ce4 and reran them with `benches/extracted_sense_amp.py --points` in four groups on 2026-12-21. On SKY130 the margin and read benches write their 1 in the first cycle from the operating point, where both bitlines start above their precharged level, so that 1 is stored higher than any later write or restore leaves it. A 1 written or restored by a later cycle reads with less signal, so these margins overstate the row.

| margin over 40 samples at tt | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| mean | 233.9 mV | 155.3 mV | 390.4 mV | 354.6 mV |
| sigma | 12.4 mV | 9.5 mV | 9.3 mV | 10.5 mV |
| mean less 3 sigma | 196.8 mV | 126.7 mV | 362.4 mV | 323.1 mV |
| smallest sample | 207.0 mV | 135.9 mV | 373.4 mV | 326.1 mV |
| offset, mean and sigma | -0.7 and 10.0 mV | 3.1 and 9.8 mV | 1.6 and 9.8 mV | 1.8 and 9.5 mV |

The schematic columns equal the figures that signoff prints for the row. The first layout held the row by 1.6 and 4.7 mV. The compact core, with the sense delays of 9 and 10 ns, holds it by 107 and 303 mV, and its mean offset over the samples is within 3.1 mV, close to the systematic offset found without mismatch.

## The first layout

The first layout placed the same devices in three rows joined by a channel router, with the output latch inside the amplifier. It was clean and matched its schematic, but did not fit the slice pitch and did not match its latch nodes. Its figures, measured at commit 2cc344b with the storage capacitor of 1.0 um on SKY130 and 1.8 um on SG13G2:

| figure | SKY130 | SG13G2 |
| --- | --- | --- |
| amplifier | 23.73 x 23.46 um, 556.7 um2, 23 pair heights | 28.07 x 26.01 um, 730.0 um2, 17 pair heights |
| latch node, extracted against devices alone | 16.15 against 6.62 fF | 18.86 against 7.43 fF |
| TAIL into LATCH_LEFT and LATCH_RIGHT | 0.31 and 0.61 fF | |
| offset of the margin run without mismatch, tt | 19.7 mV | 2.5 mV |
| margin over 40 samples at tt, mean less 3 sigma | 21.6 mV | 24.7 mV |
| abutment with storage pairs and with itself | fails DRC (psdm.1, pSD.b, TGO.b) | |
