# Column

A column slice holds one charge-transfer sense amplifier, sense_amp, between two open bitlines, BLL and BLR. Each bitline carries 32 storage_cell pairs (64 cells) and one more pair whose first cell is the dummy cell and whose second cell is held off on VWLL. The amplifier follows the reference paper (A One Transistor RAM for MPC Projects, Section 3): a charge-transfer device with its gate near VR sits between each bitline and a small latch node, so that the charge a stored 0 takes from its bitline is paid by the latch node and not by the large bitline. The column exists at schematic level (xschem/cells/column.sch, sense_amp.sch and data_io.sch, kit-neutral, sizes from the kit tables). The sense amplifier is also drawn (design note Sense amplifier), and the rest of the column's layout follows in steps 3 and 4 of the order of work.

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

On SKY130 the plate is on VDD, so a stored level follows VDD. VDD must stay at one level from a write, or the read that last restored a cell, to that cell's next read. A move across the supply range (1.62 to 1.98 V, or back) in between fails the specification's sense margin.

The supplies come first in the port list. ngspice mistakes a late port named like a parameter (VDD, VWLL) on a very long .subckt line for that parameter, which left the sense amplifier without a supply in the first simulations.

## Sense amplifier

The column places sense_amp and beside it data_io (xschem/cells/data_io.sch), which holds the output latch and the data inverter outside the sense strip. The circuit is the one sense_amp used to hold alone, with the output latch now clocked by SENSE_LARGE. The rows marked data_io below are in that cell, and all others are in sense_amp.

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
| write_enable and write_data, each side | series NMOS from a latch node, gates on WE and on DIN or DIN_B | write |
| data inverter (data_io) | DIN to DIN_B | inverse write data |
| reset and set buffers | LATCH_LEFT to RESET, LATCH_RIGHT to SET | buffers of the latch nodes |
| two NOR gates, clocked by SENSE_LARGE, and the output inverter (data_io) | RESET and SET to DOUT | output latch |

A stored 0 on the left pulls BLL down when its word line rises. transfer_left conducts until BLL is back near VR - VT, and takes that charge from LATCH_LEFT. The dummy on the right holds about half the precharge level, so it takes about half as much from LATCH_RIGHT. The small tail then lets the latch pull the lower node down slowly, the large tail finishes it, and the low node pulls its bitline to 0 through the transfer device, which restores the 0. A stored 1 takes no charge, so the right node falls and the left bitline stays at VR - VT, which restores the 1. A write pulls one latch node down through its write stack while WE is high, before the tails fire, and the latch and the bitlines follow as in a restore.

The latch nodes drive two equal inverters, whose outputs RESET and SET reset or set the latch of two NOR gates in data_io, and the output inverter drives DOUT from that latch. RESET and SET reach the latch only while SENSE_LARGE is high, through an NMOS in series with each set or reset device and a PMOS across each of their PMOS. The latch nodes sag toward the bitline level during the transfer, and with the sense delays of this cycle the lower node of a strong 0 passes the inverter's threshold before the tails fire. In a schematic run of the read bench with these delays and the latch unclocked, DOUT crossed half VDD before the small tail on SKY130 at tt and ss_cold and on SG13G2 at ff_hot, as early as 3.8 ns after the word line (`signoff sim signoff/ram_KIT.toml read --schematic` on 2026-12-21, on the working tree before commit 9c21d4a). The data was right, but it came from the inverters' threshold and not from the amplifier. tests/test_column_checks.py now checks after each sign-off that DOUT of every read crosses half VDD after the small tail. We first connected the latch nodes to the inputs of a NAND latch directly. The state of that latch then changed the load on the latch nodes. A sweep of the input of one SKY130 mismatch sample showed the decision flip back and forth between -40 and -10 mV, following the state the output latch had taken at the operating point, and two bisections of that sample gave -31.5 and -15.6 mV. With the buffers the decision is monotonic in the input and the output latch keeps DOUT through precharge and idle, which also makes DOUT move on every read whose data differs from the last.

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
| word line falls, both tails fall | 23.5 |
| EQ rises | 25 |
| dummy word line falls | 28.5 |
| next cycle, or idle with EQ high | 34.5 |

Control edges take 0.2 ns and word-line edges 1 ns. The word line swings from VWLL to VDD. Until the replica exists, SENSE_SMALL fires at a fixed delay after the word line crosses half its swing, one value per kit for every corner: 9 ns on SKY130 and 10 ns on SG13G2 (section Sense delay and restore). The stimulus writes the event times as plain numbers, so a deck never chooses its delay from its supply.

The word line stays high after the large tail is fully on for at least the cycle file's restore time, 2.5 ns, which brings a 0 back to a few millivolts before the word line falls. The cycle file is refused if any kit's delay leaves less than that at the longest PRE.

In idle, PRE is low and EQ stays high, so the bitlines stay shorted at the half level with the transfer gates off. The plan had EQ low in idle with VR on the transfer gates all the time. We changed that after the first simulations, for two reasons measured on SKY130 at tt:

- After a 4 ns equalize at the end of the cycle, the node left low had drawn its bitline down and the node left high had pushed its own up. The bitlines started the next precharge 21 mV apart, and the side that was low in the last cycle crept faster, so that a read of 1 right after a read of 0 gave 10 mV toward a 0, the wrong answer.
- Equalizing during precharge as well put the bitlines back together, but during the equalize at the end of the cycle the latch node left high (held at VDD by the PMOS pair) still poured charge through its transfer device into the shorted bitlines. The dummy took 0.54 V in place of about 0.3 V, and a 1 then read with 36 mV against 189 mV for a 0.

With the transfer gates off while EQ is high, both bitlines start every precharge at one level and the dummy takes the true half level.

## Bitline wire capacitance

The schematic has no wires, so each bench adds the metal of one bitline from BLL and from BLR to ground, the kit table's bitline_wire_capacitance (section Sizing). That is the array's share, which this section works out, plus the run over the sense strip, the spine and the riser (section Bitline budget). In the array the bitline crosses 33 pairs placed by translation, 170.9 um of met1 on SKY130 and 244.2 um of Metal2 on SG13G2, between two grounded shields of the same metal at minimum width, each centred on a long edge of the pair and shared with the next column.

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
| the array's share, one bitline of 33 pairs (kit table, array_wire_capacitance) | 35.9 fF | 46.6 fF |

The figures per um were taken on the pairs with the 1.0 um capacitor on SKY130 and the 1.8 um capacitor on SG13G2. On SKY130 a Magic 8.3.629 extraction of 33 of those pairs, abutted with the two shields drawn, gave 26.87 fF, and a 40 um test line matched the coupling formula within 0.1 %. On SG13G2 the same check of the 0.3 um strip matched within 1.2 %. Those extractions were made on 2026-12-20 with the kits' magicrc in a scratch folder, from test structures that are not part of the project. The SG13G2 figures are for the 0.8 um strip, computed with the same formula from the built pair, and the in-pair part comes from `make storage-cap KIT=sg13g2`. The kit tables' array share is the figure of those shorter pairs scaled with the pair's width (section Capacitor length). On SKY130 it follows the extraction, so it lies 0.1 fF under the total per um times the bitline's length. The longer pairs have not been extracted.

## Sizing

We sized the column from its schematic on both kits with the read and margin benches and probes of the same decks. The levers are the storage capacitance Cs, the latch-node capacitance C0 and VR. The sizes live in the kit tables ([storage_cell], [sense_amp] and [column]).

| device or setting | SKY130 | SG13G2 |
| --- | --- | --- |
| storage strip, pass device and capacitor | 0.42 / 0.15 and 0.42 / 1.65 um | 0.8 / 0.13 and 0.8 / 2.0 um (thick oxide) |
| transfer devices | 1.0 / 0.3 um | 1.0 / 0.3 um |
| latch NMOS pair and its dummies | 1.4 / 0.4 um | 1.0 / 0.3 um |
| latch PMOS pair | 0.42 / 0.3 um | 0.3 / 0.3 um |
| precharge devices | 0.6 / 0.15 um | 1.0 / 0.13 um |
| small and large tail | 0.42 / 0.5 and 2.0 / 0.15 um | 0.3 / 0.5 and 2.0 / 0.13 um |
| equalize | 1.0 / 0.15 um | 1.0 / 0.13 um |
| write devices | 0.6 / 0.15 um | 0.6 / 0.13 um |
| logic NMOS and PMOS, output inverter (sense_amp and data_io) | 0.42 and 0.84 / 0.15, 0.84 and 1.68 / 0.15 um | 0.3 and 0.6 / 0.13, 0.6 and 1.2 / 0.13 um |
| VR | 1.4 V | 1.0 V |
| sense delay, every corner | 9 ns | 10 ns |
| required signal (retention bench) | 57 mV | 48 mV |
| bitline wire added by the benches (bitline_wire_capacitance) | 75.0 fF | 86.8 fF |

### Signal

The charge that a stored 0 takes from its bitline is about V1 Cs, where V1 is the bitline's precharge level, and the transfer device takes it from C0. The dummy at half level takes half of that from the other node, so the latch sees about V1 Cs / (2 C0), independent of the bitline capacitance once the transfer has settled. C0 is the sum of everything on a latch node: the drains of the transfer, precharge, write and dummy devices, both gates and drains of the latch pairs and the buffer's input. The latch pair sets the offset and most of C0 together, so we sized it for the best margin row, the signal less three sigma of signal minus offset. On SKY130, `signoff sim signoff/ram_sky130.toml margin --schematic --samples 12` gave, on 2026-12-20 on commit d3d4a5a with the kit table edited (the 40-sample figure is the run that preceded that commit, with the same design):

| latch NMOS W / L | precharge and write W | mean less 3 sigma of the margin |
| --- | --- | --- |
| 1.0 / 0.3 um | 1.0, 0.84 um | 70.3 mV (40 samples) |
| 2.0 / 0.5 um | 1.0, 0.84 um | 59.8 mV |
| 1.4 / 0.4 um | 0.6, 0.6 um | 74.0 mV |

The larger pair halved the offsets but took the signals from about 115 to about 80 mV. We kept 1.4 / 0.4 um with the smaller precharge and write devices on SKY130. On SG13G2 the first choice, 1.0 / 0.3 um, already gave 77.7 mV over 40 samples with VR at 1.1 V, and 91.6 mV with the final VR of 1.0 V. A larger PMOS pair (0.84 um on SKY130) left the offsets of the same samples unchanged, so the NMOS pair sets the offset. These figures were taken with the 1.0 um (SKY130) and 1.8 um (SG13G2) capacitors and the array wire alone, and have not been rerun.

### Storage capacitance on SG13G2

With the 0.3 um strip of the first storage cell, SG13G2 had 3.1 fF of storage node against 71 fF of shielded bitline metal, a ratio of about 23 before any junction, and the latch signal at tt was 41 mV for a 0 and 26 mV for a 1. A longer capacitor lengthens the bitline by twice as much as it gains. A wider strip adds capacitance without lengthening the bitline and widens the pitch, which moves the bitline away from its shields. We widened the strip to 0.8 um, which with the 1.8 um capacitor of that time gave a pair of 7.0 x 1.53 um, 8.7 fF at the half level and 44.1 fF of array wire. The pair misses the stretch area row either way. The capacitor has since grown to 2.0 um for the bitline's run over the sense strip (section Bitline budget).

### VR and the stored 1

A stored 1 is written from the bitline at VR - VT through a pass device whose gate is only at VDD, and the word line's falling edge takes a little more off it. A 1 stored below the bitline's precharge level pulls the bitline down like a weak 0, which shrinks the signal of a 1. On SKY130 the pass device has headroom to spare, and the stored 1 lands 23 to 28 mV above the precharge level at every corner (section Results). On SG13G2 the pass device's gate at 1.2 V limits the 1. With VR at VDD the bitline precharged to 0.81 V while the 1 sat at 0.72 V, and a 1 read with 26 mV (with the 0.3 um strip). A lower VR lowers the precharge level and with it the signal of a 0, so we chose VR on SG13G2 by the worst of the eight signals of the read bench (a 0 and a 1, fresh and after idle, at three corners), with `signoff sim signoff/ram_sg13g2.toml read --schematic` on 2026-12-20, on commit 53dfab5 with the kit table's wire at 44.1 fF and VR edited:

| VR on SG13G2 | worst signal | where |
| --- | --- | --- |
| 1.1 V | 77 mV | ss_cold, first 1 after idle |
| 1.0 V | 87 mV | ff_hot, first 1 after idle |
| 0.9 V | 75 mV | ff_hot, first 1 after idle |

These figures were taken with the 1.8 um capacitor and the array wire alone, and have not been rerun. VR is 1.0 V on SG13G2, where the 1 still sits 9 to 31 mV below the precharge level, and 1.4 V on SKY130.

On SKY130 the capacitor leaves inversion above about VDD minus its threshold, near 0.9 to 1.1 V (design note Storage cell). With VR at 1.4 V the stored 1 is 0.60 to 0.72 V over the corners, so the capacitor keeps its inversion charge. We did not simulate VR at VDD on SKY130; the plan's lumped probe found that it takes the 1 out of inversion at ff_hot. On SG13G2 the plate on VPP keeps the capacitor inverted over the whole swing.

### Transfer window and PRE width

During precharge the transfer devices charge the bitlines from the half level toward VR - VT, and they keep conducting after PRE falls, more and more weakly. The latch nodes then sag together, and a stored 0 or the dummy adds its charge on one side. The longer PRE lasts, the deeper the transfer devices are in subthreshold when the word line rises, and the more slowly the charge of a 0 moves to the latch node. benches/cycle_probe.py runs the built read bench with every PRE of the sequence at one width, both bounds included, and the later edges moved along. We ran it on the schematic column with this cycle, `python3 benches/cycle_probe.py --kit KIT --corner CORNER --width 4 5 6 8 10 --work DIR`, on 2026-12-21 with the cycle of commit b8f698f. The table gives the weakest of the four reads, which is the first 1 after idle in every run, and the worst access:

| PRE width | SKY130 tt | SKY130 ss_cold | SKY130 ff_hot | SG13G2 tt | SG13G2 ss_cold | SG13G2 ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| 4 ns | 422 mV, 10.34 ns | 138 mV, 11.60 ns | 723 mV, 10.28 ns | 458 mV, 11.36 ns | 247 mV, 11.54 ns | 555 mV, 11.28 ns |
| 5 ns | 243 mV, 10.33 ns | 142 mV, 11.58 ns | 594 mV, 10.28 ns | 394 mV, 11.36 ns | 213 mV, 11.54 ns | 499 mV, 11.28 ns |
| 6 ns | 174 mV, 10.33 ns | 141 mV, 10.98 ns | 418 mV, 10.28 ns | 384 mV, 11.36 ns | 176 mV, 11.54 ns | 447 mV, 11.28 ns |
| 8 ns | 148 mV, 10.33 ns | 133 mV, 10.47 ns | 213 mV, 10.28 ns | 362 mV, 11.36 ns | 135 mV, 11.54 ns | 365 mV, 11.28 ns |
| 10 ns | 137 mV, 10.33 ns | 125 mV, 10.47 ns | 162 mV, 10.28 ns | 281 mV, 11.36 ns | 105 mV, 11.54 ns | 331 mV, 11.28 ns |

Every width down to 5 ns gives more signal than the next longer one at every corner of both kits, and 4 ns more again everywhere but on SKY130 at ss_cold (138 against 142 mV). A long PRE is the hazard that the plan found. An earlier run of this probe (then benches/precharge_probe.py, at commit 84a6527, with the 1.0 um capacitor and the early sense delay) took a read of 0 and 1 on SKY130 at tt from 117 / 117 mV at a 4 ns PRE down to 13 / 6 mV after 200 ns and 1.3 / 0.1 mV after 2 us. Below 4 ns the latch nodes and the bitlines have less and less time to precharge, and on SKY130 at ss_cold the reads at 4 and 5 ns already take 11.6 ns to DOUT against 10.5 ns at 8 ns, because the latch nodes start lower. The bounds stay at 5 and 8 ns. The read bench takes the first read after each idle at one of the two bounds (the 0 at 5 ns, the 1 at 8 ns), at every corner.

The read bench also runs two reads with both tails held off and prints the signal 1 to 12 ns after the word line (window_zero_mv and window_one_mv). Each is followed by a write, because a read with no sense leaves the bitlines, and so the dummy, at the precharge level. Signal of a 0 / a 1, in mV, after the word line crosses half its swing, from the sign-off of section Results:

| kit | corner | 2 ns | 4 ns | 6 ns | 8 ns | 10 ns | 12 ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| SKY130 | tt | 95 / 60 | 149 / 100 | 222 / 129 | 345 / 156 | 507 / 217 | 670 / 318 |
| SKY130 | ss_cold | 82 / 49 | 122 / 89 | 143 / 112 | 150 / 127 | 158 / 135 | 177 / 144 |
| SKY130 | ff_hot | 105 / 63 | 234 / 110 | 474 / 200 | 590 / 329 | 688 / 449 | 787 / 546 |
| SG13G2 | tt | 89 / 56 | 252 / 146 | 390 / 248 | 432 / 341 | 472 / 391 | 505 / 415 |
| SG13G2 | ss_cold | 66 / 34 | 109 / 66 | 150 / 96 | 197 / 129 | 250 / 169 | 302 / 214 |
| SG13G2 | ff_hot | 163 / 88 | 345 / 255 | 433 / 331 | 492 / 390 | 550 / 437 | 574 / 485 |

The transfer devices leave the precharge in weak inversion and pass the charge of a 0 slowly, so the signal still grows at the sense delays of 9 and 10 ns. At tt the 0 passes the hand value V1 Cs / (2 C0) of section Hand checks 7 to 8 ns after the word line on SKY130 and 6 to 7 ns after it on SG13G2, and the 1 stays under it through 12 ns on both kits. Past that point the 0 goes on rising on SKY130 to twice the hand value, which the transfer alone does not explain, and we have not looked into it yet.

### Sense delay and restore

The charge of a 0 and the dummy's half share reach the latch nodes slowly, so the signal at sense enable grows with the delay of the small tail. At every corner and delay the weakest of the read bench's four reads is the first 1 after idle, which takes the longest PRE. We swept the delay with the extracted sense amplifier in the column schematic, using benches/cycle_probe.py, which runs the built read bench with the kit's delay at each value and the word line's fall and every later edge moved along by the same amount. The runs were `python3 benches/cycle_probe.py --kit KIT --corner CORNER --sense-delay 3 4 5 6 7 8 9 10 11 12 --extracted build/KIT/sense_amp_caps/net/sense_amp.spice --work DIR` on 2026-12-21 at commit b8f698f, with the amplifier as `make sense-amp-caps` extracts it with `signoff extract` (its layout has not changed since commit a300a41, where we extracted it). The table gives the weakest signal and the worst access of each run.

| sense delay | SKY130 tt | SKY130 ss_cold | SKY130 ff_hot | SG13G2 tt | SG13G2 ss_cold | SG13G2 ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| 3 ns | 41 mV, 4.33 ns | 36 mV, 4.47 ns | 42 mV, 4.28 ns | 34 mV, 4.36 ns | 21 mV, 4.54 ns | 46 mV, 4.28 ns |
| 4 ns | 53 mV, 5.34 ns | 47 mV, 5.47 ns | 54 mV, 5.28 ns | 45 mV, 5.36 ns | 31 mV, 5.53 ns | 75 mV, 5.28 ns |
| 5 ns | 62 mV, 6.34 ns | 56 mV, 6.47 ns | 64 mV, 6.28 ns | 56 mV, 6.36 ns | 38 mV, 6.53 ns | 118 mV, 6.28 ns |
| 6 ns | 70 mV, 7.34 ns | 64 mV, 7.47 ns | 73 mV, 7.28 ns | 71 mV, 7.36 ns | 45 mV, 7.54 ns | 173 mV, 7.28 ns |
| 7 ns | 77 mV, 8.33 ns | 71 mV, 8.48 ns | 80 mV, 8.28 ns | 90 mV, 8.36 ns | 50 mV, 8.51 ns | 226 mV, 8.28 ns |
| 8 ns | 83 mV, 9.33 ns | 77 mV, 9.49 ns | 88 mV, 9.28 ns | 115 mV, 9.36 ns | 55 mV, 9.52 ns | 257 mV, 9.28 ns |
| 9 ns | 88 mV, 10.33 ns | 82 mV, 10.52 ns | 95 mV, 10.28 ns | 148 mV, 10.36 ns | 59 mV, 10.53 ns | 288 mV, 10.28 ns |
| 10 ns | 93 mV, 11.33 ns | 86 mV, 11.62 ns | 101 mV, 11.28 ns | 187 mV, 11.36 ns | 63 mV, 11.51 ns | 306 mV, 11.28 ns |
| 11 ns | 97 mV, 12.34 ns | 90 mV, 12.83 ns | 108 mV, 12.28 ns | 230 mV, 12.36 ns | 68 mV, 12.52 ns | 316 mV, 12.28 ns |
| 12 ns | 100 mV, 13.33 ns | 94 mV, 14.60 ns | 117 mV, 13.28 ns | 267 mV, 13.36 ns | 76 mV, 13.54 ns | 323 mV, 13.28 ns |

The weakest signal has no peak inside the access row. It still grows at 12 ns, but only by 4 to 5 mV a nanosecond at ss_cold on both kits, which is the corner that limits it. We took the latest whole nanosecond at which a sense enable one quarter late, our allowance for the replica's spread until it is built, still meets the specification's 15 ns at every corner, both with the extracted amplifier and on the schematic column that the sign-off simulates today. That is 10 ns on SG13G2 (11.51 ns worst, 14.0 ns a quarter late). On SKY130 10 ns passes with the extracted amplifier (11.62 ns), but not on the schematic, where the first 0 after idle at ss_cold, which takes the shortest PRE, reaches DOUT 12.58 ns after the word line, so SKY130 senses at 9 ns. The schematic figures come from `python3 benches/cycle_probe.py --kit KIT --corner ss_cold --sense-delay D1 D2 --work DIR` at the same commit:

| worst access on the schematic, ss_cold | SKY130 | SG13G2 |
| --- | --- | --- |
| 9 ns | 11.58 ns | |
| 10 ns | 12.58 ns | 11.54 ns |
| 11 ns | | 12.54 ns |

The word line must stay high long enough after the large tail for the low latch node to pull the cell of a 0 back down through the transfer device and the bitline. The same runs print the cell of the first read of a 0 every half nanosecond after the large tail is fully on, with the word line still high:

| after the large tail | 0.5 ns | 1 ns | 1.5 ns | 2 ns | 2.5 ns | 3 ns |
| --- | --- | --- | --- | --- | --- | --- |
| SKY130 tt, 9 ns | 209 mV | 78 mV | 26 mV | 7.3 mV | 2.1 mV | 0.3 mV |
| SKY130 ss_cold, 9 ns | 464 mV | 242 mV | 92 mV | 30 mV | 6.6 mV | 1.5 mV |
| SKY130 ff_hot, 9 ns | 186 mV | 64 mV | 20 mV | 5.8 mV | 2.1 mV | 0.6 mV |
| SG13G2 tt, 10 ns | 187 mV | 72 mV | 27 mV | 8.9 mV | 2.6 mV | 0.6 mV |
| SG13G2 ss_cold, 10 ns | 229 mV | 89 mV | 29 mV | 8.8 mV | 2.7 mV | 0.8 mV |
| SG13G2 ff_hot, 10 ns | 226 mV | 98 mV | 38 mV | 14 mV | 4.4 mV | 1.9 mV |

The cell is under 50 mV 2 ns after the large tail at every corner, so the cycle keeps the word line up for at least 2.5 ns after it, at the longest PRE and the later of the two delays. The word line's falling edge then takes the cell below ground, to -31 to -37 mV on SKY130 and -48 to -55 mV on SG13G2 in these runs. The read bench prints that level for each read of a 0 (restored_zero_mv), and tests/test_column_checks.py holds it to 50 mV at every corner after each sign-off.

### Dummy level

The dummy takes the level of the shorted bitlines when its word line falls during EQ, less the coupling of its own word line's falling edge. The margin bench prints the level after the priming write's equalize (dummy_mv in the margin tables of section Results). It lies 58 mV above half the read bench's precharge level at tt on SKY130, and 23 mV above it on SG13G2. The read bench prints it after each read, and there it is 16 to 22 mV higher after a read of 0 than after a read of 1 on both kits. We have not yet separated the causes, and the level trim will centre it.

## Benches

| bench | sequence | figures |
| --- | --- | --- |
| read | write a 1, read a 0, read a 1, 10 us idle, read the 0 (PRE 5 ns), 10 us idle, read the 1 (PRE 8 ns), a read of the 0 with the tails off, rewrite the 0, a read of the 1 with the tails off, ratio probe of the 0, rewrite the 1, ratio probe of the 1 | access_ns (each read), bitline_ratio, energy_fj (a read of 0 and of 1), signals, dummy levels, restored_zero_mv (each read of 0), transfer window |
| margin | priming write of a 1 with equalize, read a 0, read a 1, then the offset search, all in one transient | margin_mv, offset_mv, signals, dummy_mv |
| retention | write a 0, hold 10 us, read it, write a 1, hold 10 us, read it, at 85 C | differences, signals, and from benches/retention.py retention_us |

Access time runs from the word line at half its swing to DOUT at half of VDD, for every read, and the row takes the worst. DOUT changes on each read because the reads alternate their data.

The bitline ratio comes from two charge-sharing probes onto the floating left bitline with VR at 0, so that the transfer devices are off. One probe shares a 0 and the other a 1, each from the bitline's precharge level, with VR taken to 0 as PRE falls. The word line's coupling onto the bitline is the same in both and drops out of the difference: with the bitline moving by d0 and d1 and the cells at c0 and c1 against bitline levels b0 and b1, the share is (d1 - d0) / ((c1 - b1) - (c0 - b0)), and the ratio is (1 - share) / share.

The margin bench runs one transient per sample, with the sample's mismatch: the priming write, the read of 0, the read of 1, and then the search for the latch offset. The margin is the worse of the 0's signal less the offset and the 1's signal plus the offset. The CPU cost is in the note Simulation budget, section Column benches.

During the search FORCE ties each bitline through 10 mS to a source of its own, whose level the control script sets between steps. A step of 3.5 ns raises VR to VDD + 0.8 V and ties the left bitline to VSS for 0.4 ns (CLEAR), which takes the left latch node low and DOUT with it. The tails of the last decision stay on through CLEAR, because the output latch follows RESET only while SENSE_LARGE is high. PRE then resets the latch nodes and the tail, and the transfer devices set the latch nodes to the forced levels. VR falls to 0 while EQ rises, which turns the transfer gates off, and the tails fire 0.2 and 0.7 ns after the nodes are set, as in the latch-only steps of the old bench. The decision is the difference of the latch nodes 1.5 ns after the small tail fires. The turn-off takes the nodes down by about 0.15 V and changes their difference by up to a few mV, so the script reads the difference and the common level where each step set the nodes, bisects on that difference, and corrects the forced levels from step to step until the nodes sit at the common level that the reads had at sense enable. A first step without tails calibrates the forcing. The second decision tests 20 mV on the side the first one found, which holds the offset of nearly every sample, and the later ones halve the interval until it is at most 200/512 mV (0.39 mV), as wide as that of the old bisection over -100 to +100 mV. That takes eight decisions for an offset within 20 mV and at most ten otherwise. A run prints no offset, and fails, if the interval ends wider than 0.78 mV or the last step set the nodes more than 5 mV from the reads' common level.

VR goes above VDD during a step because the nodes must be set some 0.15 V above the common level they should keep, and with VR at VDD + 0.5 V the transfer devices of SKY130 did not pass that level within the step. At VDD + 0.8 V the source-to-well junction of gate_pass conducts about 9 uA from VR on SKY130. VR has a point of its own 20 ps before each release: without it the simulator crossed the release in steps that depended on the steps before, and the charge left on the nodes of SG13G2 changed by up to 1 mV in their difference and 20 mV in their common level from step to step with the same forced levels.

The state of the output latch in data_io moves the offset. With DOUT high in place of low before each decision, the decision of the same sample flips at an input 0.31 to 0.55 mV lower on SG13G2 and -0.13 to +0.07 mV away on SKY130 (table below), and a search that left the output latch as the last decision had set it gave decisions that were not monotonic in the input. The search therefore takes DOUT low before every decision. The old bench set the latch nodes by .ic at an operating point that left the output latch where the solver found it, in most of a sample's steps low on SG13G2 samples 1 and 2 and SKY130 sample 4, high on SG13G2 samples 3 and 4, and halfway on the others (0.61 of 1.2 V on SG13G2, 0.86 to 0.89 of 1.8 V on SKY130). The old steps ran in a latch-only window in the first 3 ns of every sequence. That window is gone, and every bench now starts its first precharge at the operating point with PRE high, 3 ns earlier than before. The dummy levels and signals of the margin runs below moved by at most 0.37 mV with it.

We compared the new search with the old bench of commit a300a41 on the first five samples of each kit, with the same design, cycle and seeds, by `signoff sim signoff/ram_<kit>.toml margin --schematic --samples 5 -j 1` on both trees on 2026-12-21. The new runs used the bench of commit 4d50c6a, from the working tree just before that commit. Offsets in mV:

| kit | sample | old bench | new search | new less old |
| --- | --- | --- | --- | --- |
| SKY130 | 1 | -11.133 | -10.964 | +0.169 |
| SKY130 | 2 | 5.664 | 5.781 | +0.117 |
| SKY130 | 3 | 4.102 | 4.097 | -0.004 |
| SKY130 | 4 | 2.539 | 2.756 | +0.217 |
| SKY130 | 5 | 15.430 | 15.690 | +0.260 |
| SG13G2 | 1 | 2.930 | 3.117 | +0.187 |
| SG13G2 | 2 | 8.789 | 8.552 | -0.237 |
| SG13G2 | 3 | -1.367 | -1.148 | +0.219 |
| SG13G2 | 4 | -0.977 | -0.345 | +0.632 |
| SG13G2 | 5 | -0.977 | -0.656 | +0.321 |

Every search took eight decisions. Nine of the ten offsets lie within the old bisection's 0.39 mV, and SG13G2 sample 4 lies 0.63 mV away. Each figure is the middle of an interval of up to 0.39 mV, so two runs that agree on where the decision flips may still differ by up to 0.39 mV. To see where the decisions flip we narrowed each search to about 0.01 mV with fifteen decisions, in the old bench and in copies of the new run with DOUT low (as the bench has it) and with DOUT high, on the same day, from decks that are not committed. Flip points in mV:

| kit | sample | old bench | output latch in the old bench | new, DOUT low | new, DOUT high |
| --- | --- | --- | --- | --- | --- |
| SKY130 | 1 | -11.105 | halfway | -11.180 | -11.289 |
| SKY130 | 2 | 5.722 | halfway | 5.693 | 5.566 |
| SKY130 | 3 | 4.208 | halfway | 4.107 | 4.180 |
| SKY130 | 4 | 2.658 | low | 2.688 | 2.558 |
| SKY130 | 5 | 15.610 | halfway | 15.658 | 15.612 |
| SG13G2 | 1 | 2.945 | low | 3.046 | 2.663 |
| SG13G2 | 2 | 8.658 | low | 8.619 | 8.305 |
| SG13G2 | 3 | -1.559 | high | -1.168 | -1.718 |
| SG13G2 | 4 | -0.839 | high | -0.472 | -0.906 |
| SG13G2 | 5 | -1.089 | halfway | -0.710 | -1.104 |

Where the old operating point left the output latch low or high (SKY130 sample 4, SG13G2 samples 1 to 4), the new search with the latch in the same state flips within 0.16 mV of the old bench. Where it was halfway, the old flip point lies within 0.08 mV of the nearer of the two new ones. SG13G2 sample 4 is off because its old operating point had DOUT high. We keep DOUT low rather than follow the solver's choice, so the offsets of SG13G2 samples that the old bench took with DOUT high or halfway move by about 0.4 mV.

That comparison was made on the design of commit a300a41, whose output latch was not yet clocked. With the clocked latch of section Sense amplifier, CLEAR alone left DOUT at the last decision, and in the first sign-off of the present cycle SG13G2 sample 30 ended its search with the nodes 6.4 mV off the common level and printed no offset. The tails now stay on through CLEAR, and a rerun of that sample's deck with the stimulus of commit 0664ce4 held every step within 0.2 mV of the common level and found -26.11 mV.

The retention bench holds the latch with the write devices and both tails on for 10 us, which keeps one bitline at VR - VT and the other at 0 with every word line on VWLL. For the 0 the left bitline is high, which charges the 0, and the right bitline is low, which drains the dummy. For the 1 it is the other way round. The post script benches/retention.py takes the difference between cell and dummy at the start and end of the hold and the read's signal after it, and extrapolates linearly to the time at which the difference has shrunk so far that the read's signal, taken as proportional to it, falls to the required signal. The required signal is 20 mV plus three sigma of the margin row's figure, as the plan's timing section defines it, without the half level-trim step until the trim exists. The kit tables' required_signal (section Sizing) comes from the 40-sample margin runs of section Results, whose three sigma are 37.2 mV on SKY130 and 27.9 mV on SG13G2, which makes it 57 and 48 mV. The retention figures of section Results were taken again with these values.

## Results

The figures come from the `make test` run on 2026-12-21 at commit 0664ce4, whose sign-off steps were `signoff run signoff/ram_sky130.toml` and `signoff run signoff/ram_sg13g2.toml`, on the schematic, and the tables were printed from those runs by `python3 benches/column_report.py build/signoff/ram_<kit>`. Access time is the worst of the four reads at each corner, read energy the worse of the read of 0 and of 1 (the stretch row, which both kits miss), and retention the post script's figure at 85 C with the process and supply of each corner. The retention column comes from a later run of the retention bench alone with the required signals of 57 and 48 mV that this sign-off's margin runs give (section Benches), `signoff sim signoff/ram_<kit>.toml retention --schematic` on the same day with those values in the kit tables.

### SKY130

The signal of a 1 and the margin below are those of a 1 written in the first cycle from the operating point (design note Sense amplifier, section Targets).

| corner | access time, worst | bitline ratio | read energy, worst | signal of a 0 / a 1 | first 0 / 1 after idle | dummy after a read of 0 / 1 | precharged bitline | stored 1 | retention at 85 C (0 / 1) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 10.33 ns | 13.72 | 302 fJ | 380 / 237 mV | 673 / 146 mV | 317 / 298 mV | 639 mV | 670 mV | 728 / 1254 us |
| ss_cold | 11.58 ns | 13.98 | 189 fJ | 168 / 194 mV | 159 / 132 mV | 276 / 259 mV | 574 mV | 603 mV | 1348 / 1445 us |
| ff_hot | 10.28 ns | 13.41 | 670 fJ | 742 / 457 mV | 802 / 190 mV | 348 / 326 mV | 695 mV | 731 mV | 203 / 478 us |

| margin run at tt, 40 samples | mean | sigma |
| --- | --- | --- |
| margin_mv | 233.9 | 12.4 |
| offset_mv | -0.7 | 10.0 |
| signal_zero_mv | 385.2 | 42.6 |
| signal_one_mv | 234.6 | 6.0 |
| dummy_mv | 377.4 | 3.9 |
| margin, mean less 3 sigma (the row's figure) | 196.8 | |

### SG13G2

| corner | access time, worst | bitline ratio | read energy, worst | signal of a 0 / a 1 | first 0 / 1 after idle | dummy after a read of 0 / 1 | precharged bitline | stored 1 | retention at 85 C (0 / 1) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.36 ns | 13.64 | 187 fJ | 442 / 386 mV | 508 / 362 mV | 267 / 250 mV | 618 mV | 608 mV | 407 / 1354 us |
| ss_cold | 11.54 ns | 14.09 | 128 fJ | 238 / 181 mV | 272 / 135 mV | 214 / 198 mV | 528 mV | 502 mV | 6905 / 15400 us |
| ff_hot | 11.28 ns | 13.15 | 315 fJ | 548 / 463 mV | 587 / 365 mV | 323 / 303 mV | 704 mV | 701 mV | 77 / 184 us |

| margin run at tt, 40 samples | mean | sigma |
| --- | --- | --- |
| margin_mv | 390.4 | 9.3 |
| offset_mv | 1.6 | 9.8 |
| signal_zero_mv | 438.7 | 11.1 |
| signal_one_mv | 389.1 | 8.9 |
| dummy_mv | 332.5 | 2.2 |
| margin, mean less 3 sigma (the row's figure) | 362.4 | |

Every read of a 0 leaves its cell at -30 to -37 mV on SKY130 and -49 to -55 mV on SG13G2, and DOUT crosses half VDD 1.2 to 2.6 ns after the small tail on SKY130 and 1.2 to 1.5 ns after it on SG13G2. The slowest read is the first 0 after idle on SKY130 at ss_cold, which takes the shortest PRE.

| row | SKY130 | SG13G2 | limit |
| --- | --- | --- | --- |
| sense_margin/schematic (mean less 3 sigma, 40 samples at tt) | 196.8 mV | 362.4 mV | at least 20 mV |
| access_time/schematic, worst corner | 11.58 ns (ss_cold) | 11.54 ns (ss_cold) | at most 15 ns |
| bitline_ratio/schematic, worst corner | 13.98 (ss_cold) | 14.09 (ss_cold) | at most 15 |
| retention/schematic, worst corner | 203.2 us (ff_hot, a 0) | 76.7 us (ff_hot, a 0) | at least 10 us |
| read_energy/schematic (stretch), worst corner | 670 fJ (ff_hot) | 315 fJ (ff_hot) | at most 100 and 50 fJ, missed |

The rows themselves stay open in signoff/pending until the extracted column holds them (step 4). The read energy misses its stretch limit on both kits. By hand, a bitline pulled to 0 and charged back to the precharge level from VDD costs C_BL V1 VDD, about 113 fJ on SKY130 (98 fF, 0.64 V, 1.8 V), and each latch node that swings costs about C0 VDD squared, some 20 fJ. We have not broken the simulated figure down further, nor tried to lower it.

## Hand checks

tests/test_column_checks.py compares one figure of each kind that signoff does not re-simulate with a second simulation of the schematic cells, after each sign-off run (`python3 -m pytest -m after_signoff`, which `make test` runs after signoff). It also holds the restored 0 to 50 mV and DOUT to move after the small tail at every corner (section Sense delay and restore). The figures below come from `python3 -m pytest -q -m after_signoff tests/test_column_checks.py -s`, run on 2026-12-21 at commit 0664ce4 on the sign-off runs of section Results and the netlists they checked.

| check | SKY130 | SG13G2 | test's limit |
| --- | --- | --- | --- |
| bitline ratio: bench against C_BL / Cs from small-signal capacitances (bitline at the precharge level with the word lines on VWLL and the transfer gates off, plus the wire; storage node averaged over 0, the precharge level and the stored 1) | 13.72 against 14.02 (0.978) | 13.64 against 13.81 (0.988) | within 20 % |
| signal at sense enable against V1 Cs / (2 C0), a 0 and a 1, at tt | 380 and 237 mV against 344 mV (1.11, 0.69) | 442 and 386 mV against 411 mV (1.07, 0.94) | 0.55 to 1.5 |
| retention droop at ff_hot and 85 C: bench against I / Cs from the leakage of one storage node with its bitline at the held level, a 0 and a 1 | 1.68 against 1.82 mV/us (0.92), -0.88 against -0.88 mV/us (0.99) | 4.10 against 4.35 mV/us (0.94), -1.90 against -1.90 mV/us (1.00) | within a factor 1.5, same sign |

C0 is the small-signal capacitance of one latch node with the nodes at VDD, the tails off and the transfer gate at VR: 6.6 fF on SKY130 and 7.4 fF on SG13G2. The hand value assumes that the transfer has finished. At the sense delays of 9 and 10 ns the 0 has passed it and the 1 has not, and on SG13G2 the stored 1 also sits below the precharged bitline (section VR and the stored 1), which shrinks the signal of a 1.

## Hazards of the lumped probe

| hazard | answer |
| --- | --- |
| a precharge held for microseconds stops the transfer | PRE has a maximum of 8 ns; the bitlines idle shorted with the transfer gates off, and the first read after 10 us of idle is checked at every corner |
| a stored 1 lies below the bitline level while the dummy sits at half of it | VR below VDD brings the precharge level under the stored 1 on SKY130 and close to it on SG13G2 (section VR and the stored 1). With the transfer gates off during EQ the dummy takes about half the precharge level in the read bench (section Dummy level) |
| SG13G2 at ss_cold is the slowest read | it is as slow as SKY130 at ss_cold (11.54 against 11.58 ns), and both leave 3.4 ns of the 15 ns row (section Results). SG13G2's weakest read at ss_cold is the first 1 after idle at the longest PRE |
| SKY130 with VR at VDD takes a stored 1 out of inversion at ff_hot | VR is 1.4 V, and the stored 1 stays below the level where the capacitor leaves inversion (section VR and the stored 1) |

## Bitline budget

The sense amplifiers of k neighbouring slices stand side by side in a sense strip between the left and the right array, each amplifier k pair heights tall, with k = 14 on SKY130 and 10 on SG13G2. The bitlines of all k slices cross the strip on the strip metal (met2 on SKY130, Metal3 on SG13G2), above the amplifiers' own wiring on the local metal and the bitline metal. Each pair height h (1.02 um on SKY130, 1.53 um on SG13G2) holds three lines at a pitch of h/3, a grounded shield and the left and right bitline of its row's slice. Both bitlines of a slice run the whole strip, one of them continuing past its amplifier as a stub, so each carries a strip run of A / h for an amplifier of area A whatever k is. Everything on a bitline has to stay within 15 times the storage capacitance Cs (the specification's bitline_ratio row).

### Strip track

benches/strip_track.py draws lines at the metal's minimum width over a grounded plane on the metal below, which covers the whole structure, and extracts them with `signoff extract` from a configuration of its own that includes the kit's limits file and lists only the test cells, each with a schematic of its ports and no device. A 20 um and a 40 um copy of each arrangement give the figure per um as their difference over 20 um, so that the ends cancel. The capacitors of the extracted netlist give the total and its parts.

| arrangement | lines, from the bottom | metal and pitch | plane | measures |
| --- | --- | --- | --- | --- |
| shielded | shield, track, shield | strip metal, h/3 | bitline metal | one shielded track |
| strip | shield, left bitline, right bitline, shield | strip metal, h/3 | bitline metal | the strip as built, for the left bitline and its coupling to the right |
| terminal | shield, wire, shield | bitline metal, minimum width and space | local metal | the worst case for a wire on the bitline metal at the strip's edge and in the amplifier |

The figures of this section, other than those quoted from other sections, come from runs on 2026-12-21 on the working tree on top of commit 7bd84a7. The strip track and the budget at the drawn area come from `make strip-track KIT=sky130 BUILD=build/budget/sky130` and the same for sg13g2 (Magic 8.3.629 through signoff).

| fF per um | SKY130 | SG13G2 |
| --- | --- | --- |
| strip metal, width and pitch | met2, 0.14 and 0.34 um | Metal3, 0.20 and 0.51 um |
| shielded track: to the plane | 0.0607 | 0.0384 |
| shielded track: to both shields | 0.200 | 0.279 |
| shielded track: total | 0.261 | 0.318 |
| strip, left bitline: to the plane | 0.0607 | 0.0384 |
| strip, left bitline: to its shield | 0.100 | 0.140 |
| strip, left bitline: to the right bitline | 0.100 | 0.140 |
| strip, left bitline: total | 0.261 | 0.318 |
| terminal wire on the bitline metal: total | 0.265 | 0.486 |

No track keeps any capacitance to the substrate under the plane. The two arrangements give the same total, because Magic treats the right bitline like a shield at the same distance. The right bitline counts in full, as it does in the read bench's ratio probe, where it holds its level. The plan assumed 0.2 fF/um. A plane is the worst case for what lies below the strip, and it is about a quarter of the SKY130 figure and an eighth of the SG13G2 one.

### Budget

The cells and the amplifier's device terminals come from a small-signal analysis of the schematic column at each corner of the specification, with the method and code of the hand check of the bitline ratio (tests/test_column_checks.py, reused in benches/strip_track.py). The left bitline sits at the read bench's precharged level with the word lines on VWLL and the transfer gates off. The amplifier alone gives the terminals of its transfer and equalize devices, with DIN_B held at VDD as data_io holds it, and the column less the amplifier gives the cells. Cs is the storage node's capacitance averaged over 0, the precharged level and the stored 1, with the levels of the sign-off at commit 84a6527, which the bench holds. The array wire is the kit table's array share, bitline_wire_capacitance at the time of these runs and array_wire_capacitance now, an estimate until the column is extracted.

Inside the amplifier each bitline reaches its track through a spine on the bitline metal. We count the spine as k h long, the amplifier's height, where the drawn spines run 12.6 to 12.9 um on SKY130 and 13.5 to 13.7 um on SG13G2, so the spine row is slightly on the safe side. The riser at the strip's edge is a jog of h/2 on the bitline metal. Spine and riser each end in one cut to the strip metal, whose two pads count as wire of their length (0.32 um on SKY130, 0.29 um on SG13G2). Wires on the bitline metal take the terminal wire's figure and pads on the strip metal the strip's. The amplifier's area A is the drawn cell's, 9.56 by 14.28 um on SKY130 and 10.05 by 15.30 um on SG13G2, as `python3 -m motif_ram.build` prints it.

SKY130, in fF:

| part | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 64 cells and the dummy pair | 21.71 | 23.73 | 19.45 |
| amplifier's device terminals | 1.49 | 1.63 | 1.33 |
| array wire | 26.9 | 26.9 | 26.9 |
| strip run, A / h with A = 136.52 um2 | 34.89 | 34.89 | 34.89 |
| spine | 3.95 | 3.95 | 3.95 |
| riser | 0.30 | 0.30 | 0.30 |
| sum | 89.24 | 91.41 | 86.83 |
| 15 Cs (Cs = 4.455, 4.467, 4.430 fF) | 66.83 | 67.01 | 66.45 |
| ratio | 20.03 | 20.46 | 19.60 |

SG13G2, in fF:

| part | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 64 cells and the dummy pair | 47.04 | 48.37 | 45.76 |
| amplifier's device terminals | 1.72 | 1.78 | 1.67 |
| array wire | 44.1 | 44.1 | 44.1 |
| strip run, A / h with A = 153.77 um2 | 31.90 | 31.90 | 31.90 |
| spine | 7.67 | 7.67 | 7.67 |
| riser | 0.60 | 0.60 | 0.60 |
| sum | 133.03 | 134.42 | 131.71 |
| 15 Cs (Cs = 9.002, 8.806, 9.231 fF) | 135.03 | 132.09 | 138.47 |
| ratio | 14.78 | 15.26 | 14.27 |

ss_cold is the worst corner on both kits. On SKY130 the budget cannot be met with the 1.0 um capacitor. The amplifier as drawn gives a ratio of 20.46, and the largest amplifier that would keep 15 is 41.0 um2, under a third of the drawn one. The output latch and the data inverter have already left the strip for data_io, so the remaining choice is a larger storage capacitance (section Capacitor length). SG13G2 misses the specification's 15 by a little at ss_cold, and the largest amplifier that would keep it there is 142.5 um2. The spine's safe side is worth 0.8 fF on SG13G2, which brings the ratio down by 0.09 and does not close the gap.

Without the strip, the spine and the riser, this calculation gives 11.24 and 10.32 at tt, against 11.24 and 10.31 from the hand check of the sign-off at commit 84a6527. At ss_cold it gives 11.70 and 10.70, where that sign-off's bench gave 11.34 and 10.57, so the budget is about 3 % and 1 % on the safe side.

### Capacitor length

benches/capacitor_budget.py reruns the budget with the storage capacitor's length passed to the schematics, leaving the kit table as it is. It simulates the column at lengths from 1.0 to 3.0 um in steps of 0.25 um, interpolates on the kit's grid, confirms by simulation the shortest length on the grid that keeps every corner at or under 14.5, and rounds it up to 0.05 um. The 0.5 under the specification's 15 leaves room for the extraction. A longer capacitor widens the pair along the bitline, so the array wire grows with the pair's width. The pair's height, and with it the strip run, stays. The runs were `python3 benches/capacitor_budget.py budget --kit sky130 --netlists build/budget/sky130/strip_track/net --work build/budget/capacitor_sky130 --areas 136.52` and the same for sg13g2 with `--areas 153.765`.

| figure | SKY130 | SG13G2 |
| --- | --- | --- |
| capacitor length in the kit table | 1.0 um | 1.8 um |
| shortest length at or under 14.5, on the grid | 1.625 um | 1.955 um |
| rounded up | 1.65 um | 2.0 um |
| Cs at tt, ss_cold, ff_hot | 7.00, 6.99, 7.00 fF | 9.82, 9.60, 10.08 fF |
| array wire | 35.9 fF | 46.6 fF |
| ratio at tt, ss_cold, ff_hot | 14.03, 14.36, 13.69 | 13.80, 14.27, 13.32 |
| pair width and area | 5.18 um, 5.28 um2 | 7.40 um, 11.32 um2 |
| pair area at the table's length | 3.96 um2 | 10.71 um2 |
| the specification's stretch cell_area | at most 4.0 um2 | at most 2.4 um2 |

On SKY130 the longer capacitor costs a pair a third larger, which misses the stretch cell_area row that the 1.0 um pair meets, and an array a third longer along the bitline. On SG13G2 the pair misses that row already at 1.8 um, and 2.0 um adds another 6 %.

### With the lengths now in the kit tables

The kit tables now hold the rounded-up lengths, 1.65 um on SKY130 and 2.0 um on SG13G2. Both benches take the array's share of the bitline metal from the tables' array_wire_capacitance and scale it with the pair's width from the table's own length. The tables' bitline_wire_capacitance, which the column's benches add to each bitline, is that share plus the strip run, the spine and the riser. We netlisted the column from the tables with `make spice KIT=sky130` and reran the budget at the drawn areas with `python3 benches/strip_track.py budget --kit sky130 --netlists build/budget/sky130/strip_track/net --column build/sky130/spice/column.spice --work build/lead/budget2_sky130`, and the same for sg13g2, on 2026-12-21 on the working tree on top of commit aa04863, with the bitline levels of section Results. The tables before this one took the levels of the sign-off at commit 84a6527, before the capacitors changed. Every corner keeps the specification's 15. The bench's own sum of the four wire parts is 75.05 fF on SKY130 and 86.78 fF on SG13G2, which the tables round to one decimal. The sign-off of section Results ran the column's benches with these tables, and its bitline ratios lie 1 to 3 % under the ones below.

| kit | figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| SKY130 | Cs | 7.021 fF | 7.015 fF | 7.016 fF |
| SKY130 | sum | 98.39 fF | 100.57 fF | 95.98 fF |
| SKY130 | ratio | 14.01 | 14.34 | 13.68 |
| SG13G2 | Cs | 9.826 fF | 9.604 fF | 10.09 fF |
| SG13G2 | sum | 135.7 fF | 137.0 fF | 134.4 fF |
| SG13G2 | ratio | 13.81 | 14.27 | 13.32 |

The largest amplifier that keeps 15 at every corner is then 154.7 um2 on SKY130 and 187.6 um2 on SG13G2, which the kit tables hold as area_budget, capped at the plan's 160 um2 on SG13G2.
