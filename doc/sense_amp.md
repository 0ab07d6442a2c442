# Sense amplifier

sense_amp is the layout of the charge-transfer sense amplifier of the column schematic (design note Column, section Sense amplifier). It is drawn from three primitives, latch_pair, transfer_pair and guard_ring, and from transistors that motif_ram/route.py draws and joins. Every primitive is a cell of both configurations and is signed off alone. The amplifier's devices, nets and sizes are those of xschem/cells/sense_amp.sch, and LVS holds the layout to that schematic on both kits.

## Primitives

**latch_pair** is the cross-coupled NMOS pair on one diffusion: dummy, left device, shared tail, right device, dummy. The dummies sit at both ends so that each latch device sees a gate on either side. Their gates are tied to their outer sources on the local metal, so no substrate track runs beside the latch nodes. The cross-coupling runs through the cell's own two channels, from each drain below to the other device's gate above, at the two ends of the cell. A substrate tap stands at each end. LEFT and RIGHT come out on the bitline metal at both edges, and TAIL and VSS at the lower edge.

**transfer_pair** holds the two charge-transfer devices in common centroid, each split into two halves of W/2, as A B B A. Every half has its bitline side outwards of its pair. The four terminal tracks run over the full width of the cell in mirror order (BLL, LEFT, RIGHT, BLR, with VSS below them), so that the two latch-node wires and the two bitline wires have equal length, equal vias and the same kind of neighbours. LVS merges the parallel halves, so the schematic keeps one device each. We chose A B B A over a cross-quad because one row fits the amplifier's rows.

**guard_ring** is a closed ring of substrate tap, or of n-well tap in its own n-well for PMOS, around a given box. The ring is one contact wide with the tap's end enclosure on both sides (0.41 um on SKY130, 0.30 um on SG13G2). Contacts sit at the kit's contact pitch, and local metal covers the whole ring, labelled VSS or VDD. The cell signed off alone is a ring around an empty 2 x 2 um box.

## Layout of the amplifier

The amplifier has three rows between four routing channels, all inside one substrate guard ring:

| row | contents | faces |
| --- | --- | --- |
| bitline row | transfer_pair and equalize turned over, gate_clear, the two tails | the transfer pair's latch-node and bitline terminals up, towards the latch |
| NMOS row | reset buffer, left write stack, latch_pair, right write stack, set buffer; then the NMOS half of the output logic | sources and drains down, gates up |
| PMOS row | reset buffer, PMOS latch pair, set buffer, precharge pair, gate_pass, precharge_tail; then the PMOS half of the output logic | gates down, sources and drains up, inside an n-well guard ring |

The transfer pair, the latch pair and the PMOS latch pair line up on one vertical axis. The left latch node's devices sit to the left of it and the right node's to the right. The precharge pair, the tails and their control nets sit to the right of the latch, which keeps PRE_B, the control that swings just before the word line, off the latch nodes (0.02 and 0.10 fF on SKY130). The placement before it (commit b672767) had the precharge control on the left, and coupled 0.60 fF from PRE_B into LATCH_LEFT against 0.09 fF into LATCH_RIGHT. TAIL still couples unequally, as the section on capacitance shows.

Every transistor is its own cell. Its source and drain stubs leave on the vertical metal (the bitline metal: metal1 on SKY130, Metal2 on SG13G2) to one side, and its gate stubs to the other. The channels carry one horizontal track per net on the metal above (metal2 on SKY130, Metal3 on SG13G2). Where a stub from below and one from above come closer than the vertical pitch, the lower one's net takes the lower track. A cycle of such constraints is broken by doglegs. A net that is needed on both sides of a row crosses it as a feed, a stub through a free column. In the output logic, each NMOS sits under its PMOS with their gates in line.

The bitline terminals sit on the bitline metal at the left and right edges, in the second row of the storage_cell pitch (the pair's height from the lower edge), at the same height and width as the storage cell's bitline. The amplifier's height is a whole number of pair heights, so that a column of storage cells abuts it on both sides. The other ports are labelled on their tracks, VSS on the substrate ring and VDD on the n-well ring.

## Ports

| port | layer | meaning |
| --- | --- | --- |
| BLL, BLR | bitline metal, at the left and right edges | bitlines |
| PRE, EQ, SENSE_SMALL, SENSE_LARGE, WE, DIN, VR | horizontal metal, on their tracks | controls and reference |
| DOUT | horizontal metal | read data |
| VDD | local metal, on the n-well ring | supply |
| VSS | local metal, on the substrate ring | ground |

## Area

| cell | SKY130 | SG13G2 |
| --- | --- | --- |
| latch_pair | 5.44 x 4.06 um, 22.06 um2 | 5.55 x 4.44 um, 24.64 um2 |
| transfer_pair | 5.92 x 4.50 um, 26.64 um2 | 6.26 x 4.94 um, 30.89 um2 |
| guard_ring around 2 x 2 um | 3.09 x 3.09 um, 9.55 um2 | 2.81 x 2.81 um, 7.90 um2 |
| sense_amp | 23.73 x 23.46 um, 556.7 um2 | 28.07 x 26.01 um, 730.0 um2 |

These are the cells' bounding boxes as built at commit 2cc344b, the figures that the sign-off prints as CELL.area_um2. The amplifier takes the area of some 140 SKY130 storage_cell pairs. Most of it is channel, because every net runs on its own track.

## Checks

| check | result on both kits |
| --- | --- |
| DRC (the kit's KLayout deck, and Magic on SKY130) | latch_pair, transfer_pair, guard_ring and sense_amp clean |
| LVS | latch_pair, transfer_pair and sense_amp match; guard_ring has no device, which the sign-off refuses (signoff/pending holds it as a tool row) |
| extraction | all four |
| guard ring, `make check-structure KIT=...` | sense_amp in a closed ring of the kit's width |
| planted fault no_guard_ring | the ring left out of sense_amp fails the guard-ring check with "no closed guard ring" |

motif_ram.structure finds every placement of a cell named sense_amp. It requires a closed substrate ring around all of its diffusion and poly, at least the kit's ring width everywhere, and the number of amplifiers that the caller expects. A missing, unreadable or empty GDS fails.

## Capacitance against the schematic

The column schematic assumed the devices alone on each node. `make sense-amp-caps KIT=...` measures the small-signal capacitance of both latch nodes and both bitline terminals by an AC source at 1 MHz, in the state of the transfer. The precharge is released, the tails are off, the transfer gate is at VR, the latch nodes and the tail are at VDD, and the bitlines are at their precharge level. It measures the schematic netlist, the extracted netlist, and the extracted netlist with its wiring capacitors removed. Run on 2026-12-21 at commit 2cc344b, in fF:

| node | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| LATCH_LEFT | 6.62 | 16.15 | 7.43 | 18.86 |
| LATCH_RIGHT | 6.62 | 16.33 | 7.43 | 18.58 |
| BLL terminal | 2.07 | 7.33 | 1.99 | 9.91 |
| BLR terminal | 2.07 | 7.45 | 1.99 | 10.01 |

The schematic's 6.62 and 7.43 fF agree with the C0 that the column's signal check computes (6.6 and 7.4 fF, design note Column, section Hand checks).

The wiring adds 10.0 fF to each latch node on SKY130 and 12.7 to 13.0 fF on SG13G2, so C0 is 2.4 to 2.5 times the schematic's. About 3.6 fF of that lies inside the two primitives on SKY130 (1.8 fF in latch_pair and 1.8 fF in transfer_pair, by extraction of each alone). The rest is the channels. Each latch node runs as tracks several micrometres long in three channels, which also carry the controls and the logic, and as stubs across the two channels between the rows. The bitline terminals add 5.3 to 5.4 fF on SKY130 and 8.1 to 8.3 fF on SG13G2, which is small against the bitline (some 50 fF on SKY130, design note Column, section Results).

The two latch nodes differ by 0.2 to 0.3 fF in all, but their couplings do not match. On SKY130, LATCH_LEFT couples 0.31 fF to TAIL and LATCH_RIGHT 0.61 fF, 2.00 against 1.36 fF to VDD, and 0.59 fF to RESET against 0.92 fF to SET. On SG13G2 the couplings to VDD are 2.49 and 1.42 fF.

As a hand check of the measurement, the extracted value less the devices-only value must equal the sum of the netlist's capacitors on the node. On the extractions of commit b672767 the two agreed within 0.2 % for LATCH_LEFT and BLL on both kits. tests/test_sense_amp_caps.py makes that comparison after each sign-off, within 5 %.

## Column benches with the extracted amplifier

`make sense-amp-extracted KIT=...` runs the read bench at tt and one margin run at tt without mismatch on the column schematic, with `signoff sim ... --schematic`. It then reruns the same decks with the extracted sense_amp in place of its schematic (benches/extracted_sense_amp.py). Run on 2026-12-21 at commit 2cc344b:

| figure at tt | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| signal of a 0 | 105.9 mV | 61.4 mV | 157.3 mV | 62.7 mV |
| signal of a 1 | 97.8 mV | 26.7 mV | 121.5 mV | 54.2 mV |
| first 0 after 10 us idle | 114.5 mV | 66.9 mV | 248.8 mV | 66.8 mV |
| first 1 after 10 us idle | 66.1 mV | 13.5 mV | 91.7 mV | 36.9 mV |
| access time, worst | 4.61 ns | 5.28 ns | 4.54 ns | 5.36 ns |
| latch offset, no mismatch | 0.2 mV | 19.7 mV | 0.2 mV | 2.5 mV |
| margin of the run, no mismatch | 98.0 mV | 41.7 mV | 121.7 mV | 56.7 mV |
| dummy level after equalize | 342 mV | 359 mV | 308 mV | 301 mV |

The signal falls with the larger C0 as the charge-transfer relation expects, and on SKY130 it no longer treats a 0 and a 1 alike. With the tails held off, the extracted SKY130 signal of a 0 reaches 79 mV 8 ns after the word line and that of a 1 only 30 mV, where the schematic gives 137 and 98 mV. The latch offset of the run without mismatch is systematic, from the unmatched couplings above, and it moves with small changes of the placement. Before the bitline row took the implant spacing between its turned and unturned parts, a run of the same benches on the working tree between commits 7ffd8c6 and 2cc344b gave an offset of 1.8 mV on SKY130. The placement of commit b672767, with the precharge control on the left, gave signals of 7 mV for a 0 and 77 mV for a 1.

The specification's margin row asks for at least 20 mV over 40 samples at tt, as the mean less three sigma. We reran the 40 samples of the margin bench in the same way, from `signoff sim signoff/ram_KIT.toml margin --schematic --corner tt --samples 40` with the extracted netlist of commit 2cc344b (`benches/extracted_sense_amp.py --points` on five groups of samples at a time), on 2026-12-21:

| margin over 40 samples at tt | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| mean | 92.8 mV | 37.4 mV | 122.4 mV | 48.2 mV |
| sigma | 6.8 mV | 5.3 mV | 10.3 mV | 7.8 mV |
| mean less 3 sigma | 72.3 mV | 21.6 mV | 91.6 mV | 24.7 mV |
| smallest sample | 78.3 mV | 20.8 mV | 97.8 mV | 15.4 mV |
| offset, mean and sigma | | 17.5 and 8.4 mV | | 3.7 and 12.1 mV |

The schematic columns equal the figures that signoff prints for the row (72.33 and 91.57 mV), which checks the way we computed them. To find the source of the SKY130 offset, we reran sample 1 with the capacitors between the latch nodes and one other net taken out of the extracted netlist. Its offset is 13.5 mV as extracted, -2.9 mV without the couplings to TAIL, 3.3 mV without those to VDD, 10.0 mV without those to the bitlines and 20.9 mV without those to RESET and SET. TAIL falls hard when the tails fire, and it couples 0.31 fF into LATCH_LEFT against 0.61 fF into LATCH_RIGHT, because its tracks and feeds run to the right of the latch. The signal of a 1 stays near 27 to 31 mV in every one of these runs, so the weak 1 comes from the transfer and not from the latch. With the extracted amplifier the row still holds on both kits, but with 1.6 and 4.7 mV to spare rather than 52 and 72 mV. We have not run the other corners. The margin, retention, access-time and ratio rows stay in signoff/pending until the extracted column holds them, and their reasons now give these figures.

## What comes next

The amplifier is correct and clean, the guard-ring check guards it, and with its extracted netlist the column still holds the margin row at tt. But its latch nodes are too large and not matched, and the row holds by less than 5 mV. The router places each net where its pins and constraints lead, so the two latch nodes get different neighbours, and the offset changes by tens of millivolts between placements that differ by less than a micrometre. Before the column is laid out, the core around the latch needs a placement that is mirror-symmetric by construction: the latch-node devices and their wires as mirror images about the latch's axis, with the controls that swing during a read (PRE_B, TAIL, the word-line side of the bitlines) reaching both nodes alike, and the latch nodes on short direct wires between stacked primitives rather than in the shared channels. We have not drawn or measured such a core yet.
