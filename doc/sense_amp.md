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

The transfer pair, the latch pair and the PMOS latch pair line up on one vertical axis. The left latch node's devices sit to the left of it and the right node's to the right. The precharge pair, the tails and their control nets sit to the right of the latch, so that PRE_B and TAIL, which swing just before and during sense, do not run beside one latch node only. The placement before it (commit b672767) had the precharge control on the left, and coupled 0.60 fF from PRE_B into LATCH_LEFT against 0.09 fF into LATCH_RIGHT. In the read bench at tt with that extracted amplifier, run on 2026-12-21, the SKY130 signal of a 0 fell to 7 mV while that of a 1 stayed at 77 mV.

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

These are the cells' bounding boxes as built at commit 7ffd8c6. The amplifier takes the area of some 140 SKY130 storage_cell pairs. Most of it is channel, because every net runs on its own track.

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

The column schematic assumed the devices alone on each node. `make sense-amp-caps KIT=...` measures the small-signal capacitance of both latch nodes and both bitline terminals by an AC source at 1 MHz, in the state of the transfer. The precharge is released, the tails are off, the transfer gate is at VR, the latch nodes and the tail are at VDD, and the bitlines are at their precharge level. It measures the schematic netlist, the extracted netlist, and the extracted netlist with its wiring capacitors removed. Run on 2026-12-21 at commit 7ffd8c6, in fF:

| node | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| LATCH_LEFT | 6.62 | 17.04 | 7.43 | 20.01 |
| LATCH_RIGHT | 6.62 | 16.42 | 7.43 | 18.81 |
| BLL terminal | 2.07 | 7.51 | 1.99 | 10.25 |
| BLR terminal | 2.07 | 7.46 | 1.99 | 10.08 |

The schematic's 6.62 and 7.43 fF agree with the C0 that the column's signal check computes (6.6 and 7.4 fF, design note Column, section Hand checks).

The wiring adds 10.2 to 14.1 fF to each latch node, 2.5 to 2.7 times the schematic's value. About 3.6 fF of that lies inside the two primitives on SKY130 (1.8 fF in latch_pair and 1.8 fF in transfer_pair, by extraction of each alone). The rest is the channels. Each latch node runs as tracks several micrometres long in three channels, which also carry the controls and the logic, and as stubs across the two channels between the rows. The bitline terminals add 5.4 fF on SKY130 and 8.4 fF on SG13G2, which is small against the bitline (some 50 fF on SKY130, design note Column, section Results).

The two latch nodes differ by 0.6 fF on SKY130 and 1.2 fF on SG13G2. Their couplings differ too, for example 1.13 fF from LATCH_LEFT to BLL against 0.83 fF from LATCH_RIGHT to BLR on SKY130, and 1.16 fF to RESET against 0.92 fF to SET.

As a hand check of the measurement, the extracted value less the devices-only value must equal the sum of the netlist's capacitors on the node. On the extractions of commit b672767 the two agreed within 0.2 % for LATCH_LEFT and BLL on both kits. tests/test_sense_amp_caps.py makes that comparison after each sign-off, within 5 %.

## Column benches with the extracted amplifier

`make sense-amp-extracted KIT=...` runs the read bench at tt and one margin run at tt without mismatch on the column schematic, with `signoff sim ... --schematic`. It then reruns the same decks with the extracted sense_amp in place of its schematic (benches/extracted_sense_amp.py). Run on 2026-12-21 at commit 7ffd8c6:

| figure at tt | SKY130 schematic | SKY130 extracted | SG13G2 schematic | SG13G2 extracted |
| --- | --- | --- | --- | --- |
| signal of a 0 | 105.9 mV | 48.1 mV | 157.3 mV | 53.4 mV |
| signal of a 1 | 97.8 mV | 36.1 mV | 121.5 mV | 57.6 mV |
| first 0 after 10 us idle | 114.5 mV | 51.3 mV | 248.8 mV | 55.6 mV |
| first 1 after 10 us idle | 66.1 mV | 21.9 mV | 91.7 mV | 39.7 mV |
| access time, worst | 4.61 ns | 5.30 ns | 4.54 ns | 5.40 ns |
| latch offset, no mismatch | 0.2 mV | 13.9 mV | 0.2 mV | 10.7 mV |
| margin of the run, no mismatch | 98.0 mV | 34.3 mV | 121.7 mV | 42.7 mV |
| dummy level after equalize | 342 mV | 358 mV | 308 mV | 302 mV |

The signal falls with the larger C0 as the charge-transfer relation expects. With the tails held off, the extracted SKY130 signal of a 0 settles near 60 mV by 8 ns after the word line, where the schematic reaches 137 mV. The layout also gives the latch an offset of 11 to 14 mV, from the unequal node capacitance and couplings above.

The specification's margin row asks for at least 20 mV over 40 samples, as the mean less three sigma. With the offset sigma of the schematic (9.7 mV on both kits, design note Column), the figures above leave about 5 mV on SKY130 and 14 mV on SG13G2. The extracted amplifier as drawn would therefore miss the row. We did not run the 40 samples with the extracted amplifier. The margin, retention, access-time and ratio rows stay in signoff/pending until the extracted column holds them, and their reasons now give these figures.

## What comes next

The amplifier is correct and clean, and the guard-ring check guards it, but its latch nodes are too large and not matched. Before the column is laid out, the core around the latch needs its own placement. The latch-node devices and their wires should be mirror images about the latch's axis, and the latch nodes should stay off the shared channels, for example on short direct wires between stacked primitives. The channel router then serves the logic and the controls only. We have not drawn or measured such a core yet.
