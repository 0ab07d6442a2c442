# motif-ram

motif-ram is a Python library of layout primitives and blocks for a small one-transistor dynamic RAM in plain logic processes. One source builds the same column-sliced macro on SKY130 at 1.8 V and on SG13G2 at 1.2 V. The circuit follows Cherry and Roylance, A One Transistor RAM for MPC Projects (Caltech Conference on VLSI, 1981).

Each bit is a core NMOS pass device and an NMOS storage capacitor. The capacitor's diffusion is the storage node and its gate is the plate, so the channel stays inverted for every stored level from 0 V up to the stored 1 of VR - VT. On SKY130 the capacitor is a core device with its plate on VDD. A stored level therefore follows VDD, which must be held from a write to its read (design note Column, section Ports). On SG13G2 it is a thick-oxide device with its plate on VPP, because the core oxide there tunnels a stored 0 away within a microsecond at the hot corner. Two mirrored bits share one bitline contact and one substrate tap, and that pair, storage_cell, is the cell the array places. A column slice puts one charge-transfer sense amplifier between two open bitlines of 64 cells and a dummy each. The word lines come from a bootstrapped NOR decoder on thick-oxide devices.

Layouts are drawn with klayout.db from one table per kit (motif_ram/kits/), which holds the layers, the design rules the generators use, the device of each role and the device sizes. Schematics are kit-neutral xschem sheets with a symbol folder per kit.

## Status

| cell | SKY130 | SG13G2 |
| --- | --- | --- |
| storage_cell | DRC, LVS and extraction pass | DRC, LVS and extraction pass |
| storage_tile, storage_tile_mirrored, storage_row_mirrored | DRC, LVS and extraction pass | DRC, LVS and extraction pass |
| latch_pair, transfer_pair | DRC, LVS and extraction pass | DRC, LVS and extraction pass |
| guard_ring | DRC and extraction pass; LVS refused by the sign-off, which needs a device (pending as a tool row) | the same |
| sense_amp | DRC, LVS and extraction pass; the guard-ring check passes | DRC, LVS and extraction pass; the guard-ring check passes |
| sense_strip, sense_strip_stacked, sense_column_piece | DRC, LVS and extraction pass; the guard-ring check counts the strip's amplifiers | the same |
| data_io | schematic only | schematic only |
| column | schematic only; access time, bitline ratio, sense margin and retention met on the schematic | the same |

The three storage tiles place storage_cell instances in each way the array may abut the pair (by translation, mirrored in y and mirrored in x), so that the sign-off covers every junction. The planted fault cell_spacing is caught by DRC on both kits.

The sense amplifier is a compact core, mirror-symmetric about a vertical axis and drawn by explicit geometry from the primitives latch_pair and transfer_pair, under the shielded bitline tracks of a sense strip and inside a guard_ring. It is k storage pair heights tall (14 on SKY130, 10 on SG13G2), carries the tracks of all k slices of its strip and taps those of its own slot. The strip cells place it side by side, stacked, and between storage pairs. `make check-structure KIT=...` runs the project's guard-ring check on sense_amp and sense_strip, and the planted fault no_guard_ring is caught by that check. `make sense-amp-caps` measures its latch nodes and couplings at three corners against the plan's targets, and `make sense-amp-extracted` reruns the column's read and margin benches with the extracted amplifier at the same corners. Its layout and figures are in the design note Sense amplifier. The column's output latch and data inverter form the cell data_io, outside the strip.

The column exists at schematic level (xschem/cells), with its read, margin and retention benches (xschem/tb) run by signoff on the schematic at every corner. Its bitline in the benches includes the run over the sense strip, and the storage capacitor is long enough for that run (design note Column, section Bitline budget). Its design, cycle, sizes and results are in the design note Column. Everything else in the plan is open and listed in signoff/pending. The storage cell's design and figures are in the design note Storage cell.

## Set-up

You need KLayout with its Python module, xschem, ngspice, Magic, netgen, the kits under `$PDK_ROOT` (sky130A and ihp-sg13g2), Python 3.11 and `signoff`, the sign-off command installed on the design machines. Then:

```
make cells KIT=sky130     # GDS in build/sky130/gds, schematic netlists in build/sky130/spice
make cells KIT=sg13g2
make test                 # builds both kits, runs pytest, signs off both kits, prints signoff/pending
make storage-cap KIT=sg13g2   # storage capacitance and node leakage of the extracted cell
make strip-track KIT=sky130   # capacitance per um of a shielded strip track, and the bitline budget
signoff sim signoff/ram_sky130.toml read --schematic   # one column bench at every corner, while designing
```

`make test` is what CI runs, through `.ci/run`, which installs the Python packages first. After the sign-off it runs the tests marked after_signoff, which compare the sign-off's own column figures with a second simulation and hold the extracted sense amplifier to the plan's layout targets at every corner.

## Sign-off

`signoff run signoff/ram_sky130.toml` (or ram_sg13g2.toml) runs DRC, LVS, extraction and the specification's benches, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The specification is signoff/ram_sky130.limits.toml and signoff/ram_sg13g2.limits.toml, locked copies that never change. signoff/pending is the one list of unmet rows, cells, faults and studies, with the reason for each. The findings of the design reviews and what covers them are in the table Design review, and the simulation time budget is in the note Simulation budget. The notes are in the doc folder.
