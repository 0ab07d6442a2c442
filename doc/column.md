# Column

A column slice holds one charge-transfer sense amplifier, sense_amp, between two open bitlines, BLL and BLR. Each bitline carries 32 storage_cell pairs (64 cells) and one more pair whose first cell is the dummy cell and whose second cell is held off on VWLL. The amplifier follows the reference paper (A One Transistor RAM for MPC Projects, Section 3): a charge-transfer device with its gate near VR sits between each bitline and a small latch node, so that the charge a stored 0 takes from its bitline is paid by the latch node and not by the large bitline. The column exists at schematic level (xschem/cells/column.sch and sense_amp.sch, kit-neutral, sizes from the kit tables). The layout follows in steps 3 and 4 of the order of work.

A read of a cell on the left side raises the right dummy word line, and the other way round. Data on the left side is stored true and on the right side inverted, so DOUT and DIN always carry the true data and the latch nodes need no side select.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| VDD, VSS | supply | core supply and ground |
| VWLL | supply | low rail of unselected word lines, and the gate of each unused cell of a dummy pair |
| PLATE | supply | capacitor plates, on VDD on SKY130 and on VPP on SG13G2 |
| BLL, BLR | inout | the two bitlines, for the wire capacitance of the testbench until the column is extracted |
| WLL[63:0], WLR[63:0] | in | word lines of the left and right cells, VWLL to VDD |
| DWL, DWR | in | dummy word lines, high from the word line rising to the end of the dummy write |
| PRE | in | precharge of both latch nodes and the tail node to VDD |
| EQ | in | equalize: shorts the bitlines and turns the transfer gates off |
| SENSE_SMALL, SENSE_LARGE | in | small and large tail, from a fixed delay until the replica exists |
| WE, DIN | in | write enable and write data |
| VR | in | charge-transfer gate reference |
| DOUT | out | read data, held from one sense to the next |

The supplies come first in the port list. ngspice mistakes a late port named like a parameter (VDD, VWLL) on a very long .subckt line for that parameter, which left the sense amplifier without a supply in the first simulations.

## Sense amplifier

| device | connection | role |
| --- | --- | --- |
| transfer_left, transfer_right | latch node to bitline, gate on TRANSFER_GATE | charge transfer |
| gate_pass, gate_clear | TRANSFER_GATE to VR (PMOS) or VSS (NMOS), gates on EQ | transfer gates at VR, off while EQ is high |
| latch_left, latch_right | cross-coupled NMOS to the tail node | latch |
| dummy_left, dummy_right | drain on a latch node, gate and source on VSS | end dummies of the latch pair |
| latch_pmos_left, latch_pmos_right | cross-coupled PMOS to VDD | restore of the high node, and writes |
| precharge_left, precharge_right, precharge_tail | PMOS from VDD, gates on PRE through an inverter | precharge |
| small_tail, large_tail | tail node to VSS | sense enable, small first |
| equalize | BLL to BLR, gate on EQ | equalize and dummy write |
| write_enable and write_data, each side | series NMOS from a latch node, gates on WE and on DIN or its inverse | write |
| reset and set buffers, two NOR gates, output inverter | latch nodes to DOUT | output latch |

A stored 0 on the left pulls BLL down when its word line rises. transfer_left conducts until BLL is back near VR - VT, and takes that charge from LATCH_LEFT. The dummy on the right holds about half the precharge level, so it takes about half as much from LATCH_RIGHT. The small tail then lets the latch pull the lower node down slowly, the large tail finishes it, and the low node pulls its bitline to 0 through the transfer device, which restores the 0. A stored 1 takes no charge, so the right node falls and the left bitline stays at VR - VT, which restores the 1. A write pulls one latch node down through its write stack while WE is high, before the tails fire, and the latch and the bitlines follow as in a restore.

The latch nodes drive two equal inverters, which set or reset a latch of two NOR gates that drives DOUT. We first connected the latch nodes to the inputs of a NAND latch directly. The state of that latch then changed the load on the latch nodes, and a sweep of one SKY130 mismatch sample showed the latch offset jump between about -16 and -31 mV with the previous data, so that the offset search did not converge. With the buffers the decision is monotonic in the input and the output latch keeps DOUT through precharge and idle, which also makes DOUT move on every read whose data differs from the last.

## Cycle

One cycle is used by both kits and by every bench. Its times live once, in benches/column_cycle.toml, which benches/column_stimulus.py turns into the sources of each bench. Times are in ns from the start of a cycle.

| edge | time |
| --- | --- |
| PRE rises, EQ falls (EQ overlaps PRE by one edge) | 0 |
| PRE falls | 6 (at least 5, at most 8) |
| word line and the opposite dummy word line start to rise | PRE falling + 1 |
| word line at half its swing | PRE falling + 1.5 |
| SENSE_SMALL rises | word line at half swing + sense delay |
| SENSE_LARGE rises | SENSE_SMALL + 1 |
| word line falls, both tails fall | 19 |
| EQ rises | 20.5 |
| dummy word line falls | 24 |
| next cycle, or idle with EQ high | 30 |

Control edges take 0.2 ns and word-line edges 1 ns. The word line swings from VWLL to VDD. Until the replica exists, SENSE_SMALL fires at a fixed delay after the word line crosses half its swing, one value per process corner: 4 ns at tt, 6 ns at ss and 3 ns at ff, on both kits (kit tables, [column]). A deck learns its corner only through its supply and the corner parameters, so the stimulus chooses the delay from VDD (below 0.95 or above 1.05 of the kit's nominal VDD).

In idle, PRE is low and EQ stays high, so the bitlines stay shorted at the half level with the transfer gates off. The plan had EQ low in idle with VR on the transfer gates all the time. We changed that after the first simulations, for two reasons measured on SKY130 at tt:

- During equalize, the latch node left high by the read (held at VDD by the PMOS pair) poured charge through its transfer device into the shorted bitlines. The dummy took 0.54 V in place of about 0.3 V, and a 1 then read with 36 mV against 189 mV for a 0.
- After equalize, the node left low drew its bitline down while the other node pushed its own up. The bitlines started the next precharge about 20 mV apart, and the side that was low in the last cycle crept faster, which turned a read of 1 into +10 mV toward a 0.

With the transfer gates off while EQ is high, both bitlines start every precharge at one level and the dummy takes the true half level.

## Bitline wire capacitance

The schematic has no wires, so each bench adds the metal of one bitline from BLL and from BLR to ground. The bitline crosses 33 pairs placed by translation, 128.0 um of met1 on SKY130 and 231.0 um of Metal2 on SG13G2, between two grounded shields of the same metal at minimum width, each centred on a long edge of the pair and shared with the next column.

Magic takes the coupling between facing edges of one metal as k L / (s + d), with k and d from the kit's sidewall rule (SKY130 met1: k = 44 aF/um, d = 0.25 um; SG13G2 Metal2: k = 40.981 aF/um, d = -0.033 um). A shield also takes over most of the bitline's fringe to the substrate. What is left of one edge's fringe is (2/π) atan(0.02 a s) of it, where a is the metal's area capacitance in aF/um² and s the gap. The rest of the bitline's wire capacitance within the pair (to the plate, the word lines and the storage nodes) comes from the extracted pair.

| figure | SKY130 | SG13G2 |
| --- | --- | --- |
| bitline metal and width | met1, 0.23 um | Metal2, 0.20 um |
| shield width | 0.14 um | 0.20 um |
| gap to the lower and upper shield | 0.16 and 0.49 um | 0.54 and 0.59 um |
| coupling to both shields | 166.8 aF/um | 154.4 aF/um |
| fringe and area to the substrate, shielded | 14.4 aF/um | 12.6 aF/um |
| plate, word lines and storage nodes, from the extracted pair | 29.4 aF/um | 23.8 aF/um |
| total | 210.6 aF/um | 190.8 aF/um |
| one bitline of 33 pairs (kit table, bitline_wire_capacitance) | 26.9 fF | 44.1 fF |

On SKY130 a Magic extraction of 33 abutted pairs with the two shields drawn gave 26.87 fF, and a 40 um test line matched the coupling formula within 0.1 %. On SG13G2 the same check of the 0.3 um strip matched within 1.2 %. The SG13G2 figure above is for the 0.8 um strip, computed with the same formula from the built pair; its in-pair part comes from `make storage-cap KIT=sg13g2`.

## Sizing

We sized the column from its schematic on both kits with the read and margin benches and probes of the same decks. The levers are the storage capacitance Cs, the latch-node capacitance C0 and VR.

### Signal

The charge that a stored 0 takes from its bitline is about V1 Cs, where V1 is the bitline's precharge level, and the transfer device takes it from C0. The dummy at half level takes half of that from the other node, so the latch sees about V1 Cs / (2 C0), independent of the bitline capacitance once the transfer has settled. C0 is the sum of everything on a latch node: the drains of the transfer, precharge, write and dummy devices, both gates and drains of the latch pairs and the buffer's input. The latch pair sets the offset and most of C0 together, so we sized it for the best margin row, the signal less three sigma of signal minus offset. On SKY130, 12 mismatch samples gave:

| latch NMOS W / L | precharge and write W | signal of a 0 and a 1 (sample 1) | 3 sigma bound of the margin |
| --- | --- | --- | --- |
| 1.0 / 0.3 um | 1.0, 0.84 um | 111, 106 mV | 70.3 mV (40 samples) |
| 2.0 / 0.5 um | 1.0, 0.84 um | 78, 79 mV | 59.8 mV |
| 1.4 / 0.4 um | 0.6, 0.6 um | 98, 101 mV | 74.0 mV |

We kept 1.4 / 0.4 um with the smaller precharge and write devices on SKY130. On SG13G2 the first choice, 1.0 / 0.3 um, already gave 77.7 mV over 40 samples. A larger PMOS pair (0.84 um on SKY130) left the offsets of the same samples unchanged, so the NMOS pair sets the offset.

### Storage capacitance on SG13G2

With the 0.3 um strip of the first storage cell, SG13G2 had 3.1 fF of storage node against 71 fF of shielded bitline metal, a ratio of about 23 before any junction, and the latch signal at tt was 41 mV for a 0 and 26 mV for a 1. A longer capacitor lengthens the bitline by twice as much as it gains. A wider strip adds capacitance without lengthening the bitline and widens the pitch, which moves the bitline away from its shields. We widened the strip to 0.8 um (pair 7.0 x 1.53 um), which gives 8.7 fF at the half level and 44.1 fF of wire. The pair misses the stretch area row either way.

### VR and the stored 1

A stored 1 is written from the bitline at VR - VT through a pass device whose gate is only at VDD, and the word line's falling edge takes a little more off it. A 1 stored below the bitline's precharge level pulls the bitline down like a weak 0, which shrinks the signal of a 1. With VR at VDD on SG13G2 the bitline precharged to 0.81 V and the 1 sat at 0.72 V. VR is 1.1 V on SG13G2 and 1.4 V on SKY130, which keeps the stored 1 above the precharge level at every corner (table below).

On SKY130 the capacitor leaves inversion above about VDD minus its threshold, near 0.9 to 1.1 V (design note Storage cell). The stored 1 stays at or below about 0.9 V at every corner with VR at 1.4 V, so the capacitor keeps its inversion charge. With VR at VDD the bitline would rise toward 1.2 V at ff_hot and take the 1 out of inversion. On SG13G2 the plate on VPP keeps the capacitor inverted over the whole swing.

### Transfer window and PRE width

During precharge the transfer devices charge the bitlines from the half level toward VR - VT, and they keep conducting after PRE falls, more and more weakly. The latch nodes then sag together, and a stored 0 or the dummy adds its charge on one side. The longer PRE lasts, the deeper the transfer devices are in subthreshold when the word line rises, and the more slowly the charge of a 0 moves to the latch node. We measured the signal at sense enable against the PRE width with the read bench's deck, the stimulus written from a copy of the cycle file with a longer or shorter PRE and the later edges moved along:

| PRE width | SKY130 tt, a 0 / a 1 | SKY130 ff_hot, first 1 after idle | SG13G2 ss_cold, first 0 after idle |
| --- | --- | --- | --- |
| 4 ns | 117 / 117 mV | 78 mV | 45 mV |
| 5 ns | 111 / 106 mV | 71 mV | 82 mV |
| 6 ns | 106 / 98 mV | | |
| 8 ns | 96 / 84 mV | 56 mV | 133 mV |
| 10 ns | 88 / 74 mV | 49 mV | 134 mV |
| 20 ns | 63 / 46 mV | | |
| 200 ns | 13 / 6 mV | | |
| 2 us | 1.3 / 0.1 mV | | |

A long PRE is the hazard that the plan found: after 2 us of precharge a read still resolves, but with nothing left to resolve against the offset. A short PRE leaves the bitlines too low on SG13G2 at ss_cold, where the first 0 after idle gives only 45 mV at 4 ns. The cycle therefore allows PRE from 5 to 8 ns, and the read bench takes the first read after each idle at one of those bounds (the 0 at 5 ns, the 1 at 8 ns), at every corner.

The read bench also runs two reads with both tails held off and prints the signal 1 to 12 ns after the word line (window_zero_mv and window_one_mv), which shows the window that sense enable must hit. RESULTS_WINDOW

### Dummy level

The dummy takes the level of the shorted bitlines when its word line falls during EQ, less the coupling of its own word line's falling edge. The margin bench prints the level after the priming write's equalize, and the read bench after each read. RESULTS_DUMMY

## Benches

| bench | sequence | figures |
| --- | --- | --- |
| read | write a 1, read a 0, read a 1, 10 us idle, read the 0 (PRE 5 ns), 10 us idle, read the 1 (PRE 8 ns), two reads with the tails off, rewrite the 0, two ratio probes with a read between | access_ns (each read), bitline_ratio, energy_fj (a read of 0 and of 1), signals, dummy levels, transfer window |
| margin | priming write of a 1 with equalize, read a 0, read a 1 in one transient, then ten latch-only steps | margin_mv, offset_mv, signals, dummy_mv |
| retention | write a 0, hold 10 us, read it, write a 1, hold 10 us, read it, at 85 C | differences, signals, and from benches/retention.py retention_us |

Access time runs from the word line at half its swing to DOUT at half of VDD, for every read, and the row takes the worst. DOUT changes on each read because the reads alternate their data.

The bitline ratio comes from two charge-sharing probes onto the floating left bitline with VR at 0, so that the transfer devices are off. One probe shares a 0 and the other a 1, each from the equalized level. The word line's coupling onto the bitline is the same in both and drops out of the difference: with the bitline moving by d0 and d1 and the cells at c0 and c1 against bitline levels b0 and b1, the share is (d1 - d0) / ((c1 - b1) - (c0 - b0)), and the ratio is (1 - share) / share.

The margin bench runs one transient per sample with the priming write, a read of 0 and a read of 1, and then searches the latch offset in ten latch-only steps of 2.5 ns in the same ngspice start, with the sample's mismatch. Each step sets the latch nodes by .ic around the common level that the reads had at sense enable, with VR at 0 and PRE low, fires the tails and bisects on the input between -100 and +100 mV (0.2 mV resolution). The margin is the worse of the 0's signal less the offset and the 1's signal plus the offset. The plan asks for the offset search inside the one transient. We run it as short transients after alterparam and reset, because a control script cannot feed a decision back into a running transient. The CPU cost is in doc/budget.md.

The retention bench holds the latch with the write devices and both tails on for 10 us, which keeps one bitline at VR - VT and the other at 0 with every word line on VWLL. For the 0 the left bitline is high, which charges the 0, and the right bitline is low, which drains the dummy. For the 1 it is the other way round. The post script benches/retention.py takes the difference between cell and dummy at the start and end of the hold and the read's signal after it, and extrapolates linearly to the time at which the difference has shrunk so far that the read's signal, taken as proportional to it, falls to the required signal. The required signal is 20 mV plus three sigma of the margin row's figure (kit tables, required_signal: 50 mV on SKY130 and 52 mV on SG13G2, from the 40-sample margin runs of this issue), as the plan's timing section defines it, without the half level-trim step until the trim exists.

## Results

RESULTS_TABLE

## Hand checks

RESULTS_CHECKS

## Hazards of the lumped probe

| hazard | answer |
| --- | --- |
| a precharge held for microseconds stops the transfer | PRE has a maximum of 8 ns; the bitlines idle shorted with the transfer gates off, and the first read after 10 us of idle is checked at every corner |
| a stored 1 lies below the bitline level while the dummy sits at half of it | VR below VDD keeps the precharge level under the stored 1; with the transfer gates off during EQ the dummy takes the true half level |
| SG13G2 at ss_cold is the slowest read | its access time is the worst of both kits; see the results |
| SKY130 with VR at VDD takes a stored 1 out of inversion at ff_hot | VR is 1.4 V and the stored 1 stays near 0.9 V |
