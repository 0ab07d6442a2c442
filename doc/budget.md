# Simulation budget

CI builds and signs off both kits on two cores (taskset -c 0,1). It must finish within 60 minutes, and we aim for 45. Every ngspice run uses one thread and the KLU solver, and signoff shares the two cores among runs. Most of the time goes into ngspice, so we keep two figures per kit here: the CPU time of one ngspice start, which every Monte Carlo sample pays, and the CPU time of one 40 ns read cycle. Each later issue measures the time of every bench it adds and keeps these tables up to date.

## CI today

| run | wall time on two cores |
| --- | --- |
| .ci/run on a fresh clone, with an empty HOME, under taskset -c 0,1 | 22 min 35 s |

That run (on 2026-12-21, at commit fbe935b, with the sense delays of 9 and 10 ns and the offset search in the transient) installs the Python packages, builds storage_cell, its three tiles, the sense-amplifier primitives, sense_amp, sense_strip, sense_strip_stacked, sense_column_piece and the column schematics and benches on both kits, runs pytest (34 s), signs off both kits side by side and then runs the checks that follow the sign-off (4 min 8 s). The spec check took 800 s on SKY130 and 994 s on SG13G2, side by side on the two cores, almost all of it the 40 margin samples of each kit. DRC of the eleven laid-out cells took 72 s on SKY130 and 163 s on SG13G2, LVS and extraction 93 s and 60 s, and the two faults (cell_spacing and no_guard_ring) 67 s and 45 s. The run before (commit 2aa62d0, the latch-only steps and the early sense delays) took 30 min 31 s, with spec checks of 1007 s and 1328 s.

Of those checks, the sense amplifier's targets take most of the time: the capacitance deck at three corners on each kit, and for the offset the margin bench without mismatch at three corners on each kit, run once as the schematic and once with the extracted amplifier. The two make targets that measure the same outside CI, `make sense-amp-caps` and `make sense-amp-extracted` (the read and margin benches at three corners, each twice), took 4 to 5 minutes on SKY130 and about 9 minutes on SG13G2, one corner after another on one core. The 40-sample margin with the extracted amplifier (design note Sense amplifier, section Targets) runs outside CI. Its 40 schematic runs took about 11 minutes on SKY130 and 19 minutes on SG13G2 on two cores, and the 40 reruns with the extracted amplifier about 4 and 6 minutes on five, read from the times of the run folders on a machine shared with other runs.

## Column benches

The column benches of the schematic column are the first real benches. Their cycles are counted from the sequences in benches/column_stimulus.py, and a cycle is the 34.5 ns of benches/column_cycle.toml.

| bench | one run | runs a kit |
| --- | --- | --- |
| read | 11 cycles (a write, four reads, two reads with the tails off, two writes, two ratio probes) and two idles of 10 us | 3 corners |
| retention | 4 cycles and two holds of 10 us, at 85 C | 3 corners |
| margin | 3 cycles (a priming write and two reads), then in the same transient the offset search: a first step and eight to ten decision steps of 3.5 ns | 40 samples at tt |

We timed each run's deck of the `make test` sign-off at commit 0664ce4 on 2026-12-21, as signoff wrote it (run.sp, with the sign-off's .spiceinit), in copies of the run folders, pinned with `taskset -c 4` (SKY130) and `taskset -c 5` (SG13G2), CPU time from `/usr/bin/time` (user plus system), with little else running on the machine. The margin samples ran twice each, and the reads alone are a copy of sample 1 of the same cycle stopped before its offset search.

| CPU seconds | SKY130 | SG13G2 |
| --- | --- | --- |
| read at tt, ss_cold, ff_hot | 23.9, 24.2, 24.8 | 32.3, 89.9, 35.8 |
| retention at tt, ss_cold, ff_hot | 22.0, 21.8, 21.2 | 37.1, 37.2, 34.4 |
| margin, samples 1 to 3, two runs each | 11.8 and 11.3, 10.7 and 12.2, 12.5 and 11.8 | 17.8 and 16.0, 15.3 and 18.0, 17.4 and 17.1 |
| margin, the reads alone | 5.3 | 6.8 |
| all column benches of a kit, with 40 margin samples at the mean of the six | 10.1 minutes | 15.7 minutes |

A margin sample costs 11.7 CPU seconds on SKY130 and 16.9 on SG13G2 on the mean, against the 6 s that the plan's budget allows, which it misses on both kits. Its three cycles alone take 5.3 and 6.8 s, so even a free search would leave SG13G2 over 6 s. In a run with `rusage all` the SG13G2 reads took 1366 transient iterations over 402 time points, most of the CPU in loading the device models, and 1.7 s went into reading and expanding the netlist before the transient. Each step of the search needs some 80 time points of its own for its reset, forcing, release and decision. The read and retention runs cost more than in the previous version of this table (17 and 12 CPU seconds on SKY130, timed at commit 84a6527 on a busier machine), with the longer cycle and the later tails. We have not separated those causes. The SG13G2 read at ss_cold is the slowest run, at about three times its tt time, and we have not found out which part of its idle or hold makes it so.

The search in the transient was first compared with the old latch-only steps on the design of commit a300a41 (30 ns cycle, early sense delays). We timed both on 2026-12-21 on the same samples, from the run.sp of `signoff sim signoff/ram_<kit>.toml margin --schematic --samples 5 -j 1` on each tree (the new one at commit 4d50c6a), rerun by hand in copies of the run folders with the sign-off's .spiceinit, with `taskset -c 6 /usr/bin/time ngspice -b run.sp` for SKY130 and `taskset -c 7` for SG13G2, CPU time user plus system. Each deck ran five times, in turn with the others (old, new and the reads alone, sample after sample). Other simulations ran on the remaining cores all along, and the times of one deck spread by up to 40 %, so the table gives the median of the five runs and, in brackets, the least.

| CPU seconds, samples 1 to 3 | SKY130 | SG13G2 |
| --- | --- | --- |
| old bench, commit a300a41 | 13.1 (11.8), 11.9 (11.4), 12.9 (9.8) | 23.2 (18.7), 22.8 (19.1), 24.8 (22.2) |
| new search, commit 4d50c6a | 12.7 (11.7), 11.6 (11.2), 12.3 (10.1) | 17.1 (14.4), 17.4 (16.2), 17.7 (12.3) |
| the reads alone: the new deck stopped where its search begins | 4.7 (4.3), 4.0 (3.5), 4.5 (3.1) | 6.5 (4.3), 6.5 (4.9), 6.3 (4.4) |

A margin sample now costs about 12 CPU seconds on SKY130 and 17 on SG13G2: as much as the old bench on SKY130, and a quarter less on SG13G2. Its reads take about 4.4 and 6.4 s, and each of the nine steps of its search (the first step and eight decisions) about 0.9 s on SKY130 and 1.2 s on SG13G2, where an old latch-only step, with its reset and operating point, took about 0.9 and 1.9 s. A step in the transient needs no operating point, but it simulates its own reset, forcing and release besides the decision, some 80 time points in 3.5 ns. The 6 CPU seconds a sample that the plan's budget needs are out of reach that way: the reads alone leave 1.6 s for the search on SKY130, and nothing on SG13G2. The old bench took 23.6 s on SG13G2 in these runs, against 16.8 s in the table before, which timed the design of commit 84a6527; we have not looked into what made the SG13G2 sample dearer since.

## Stand-ins

Until the real column and ram16x16 exist, we time stand-ins that benches/standin.py writes from the kit tables. They use the kit's devices at the planned sizes, so the transistor count and the device kinds match the planned column and macro. On SKY130 the pass device is 0.42 / 0.15 um and the capacitor 0.42 / 1.0 um with its gate on VDD. On SG13G2 the pass device is 0.3 / 0.13 um and the capacitor the thick-oxide sg13_hv_nmos at 0.3 / 1.8 um with its gate on VPP, as in the kit table of the run below. Amplifier devices are 1 um wide at the kit's minimum gate length, and the thick-oxide drivers 1 um wide at 0.5 um on SKY130 and 0.45 um on SG13G2. The stand-ins are not meant to read a stored value correctly, and their storage nodes start at the operating point.

| stand-in | contents | transistors |
| --- | --- | --- |
| column | two bitlines of 64 cells and a dummy, each with 30 fF of metal in four pieces, a charge-transfer pair with gates on VR, a cross-coupled latch, a precharge pair, a tail and an equalize device | 270 |
| array | 16 slices with 8 cells and a dummy a side and the same amplifier, 16 word lines and 2 dummy word lines, each driven by a thick-oxide inverter | 772 |

One read cycle is 40 ns. The latch nodes precharge from 0 to 8 ns, the selected word line and the opposite dummy word line rise at 8 ns, the tail turns on at 18 ns, the word line and the tail fall at 28 ns, and equalize runs from 29 to 38 ns with the dummy word line falling at 37.6 ns. Word lines swing from VWLL to VDD. In the array the inverter inputs swing from VWLL to VPP and their PMOS sources sit on VDD, because a word line above VDD would overstress the core pass devices. The transient uses a 0.1 ns step, which is also its largest step.

The decks come from motif_ram/simulation.py, which every bench uses. It loads the models as the sign-off tool writes them. For each library in the kit table it reads the section of the process (tt of the combined sky130.lib.spice on SKY130, mos_tt of cornerMOSlv.lib and cornerMOShv.lib on SG13G2) and writes out its own .param lines and its .include lines with whole paths, and any .lib call inside the section the same way. No deck calls a library with .lib. Each run's folder holds the kit's ngspice init as .spiceinit with `set num_threads=1` added, and the decks set `.options klu`. Without that option ngspice 45 falls back to Sparse 1.3, so a run fails unless its log says "Using KLU as Direct Linear Solver" once for each analysis, which ngspice 45 does for op, ac, dc and tran alike. The start deck reports the supply current at its operating point, and each cycle deck reports the time its transient reached, which the timing script checks against the end of the last cycle.

The array stand-in has no decoder, replica, write or output devices, so a cycle of the extracted ram16x16 will cost more than the array figure below.

## Measured figures

The figures below were measured on 2026-12-20 with ngspice 45 by

```
python3 benches/standin_timing.py --out "$SCRATCH/standin_timing" --cores 6,7 --repeats 3 --cycles 1 3
```

with PDK_ROOT set. The script runs each deck 3 times, at most two at a time, each pinned to its own core with taskset, and takes CPU time (user plus system) from the process's own resource usage. A start is a deck with the models, one pass device and an operating point. The cost of a cycle is the slope between runs of 1 and 3 cycles, so the start and the operating point drop out. Figures are medians of the 3 runs, and the slopes between the fastest runs are given too.

| figure | SKY130 | SG13G2 |
| --- | --- | --- |
| ngspice start, CPU s | 0.43 | 0.06 |
| ngspice start, fastest and slowest run, CPU s | 0.38 and 0.43 | 0.06 and 0.06 |
| column, CPU s per cycle | 2.56 | 3.49 |
| column, CPU s per cycle from the fastest runs | 1.86 | 3.46 |
| array, CPU s per cycle | 6.16 | 11.44 |
| array, CPU s per cycle from the fastest runs | 5.76 | 10.55 |
| column transistors | 270 | 270 |
| array transistors | 772 | 772 |

The machine is a shared 8-core virtual machine with other jobs running. In earlier passes of this script its speed drifted by up to a factor of two within minutes, and in this run the three SKY130 column decks of 3 cycles took 7.57 to 9.51 CPU s.

The SKY130 start was 6.65 CPU s in the previous version of this table, when the decks called the combined library with `.lib`. Right after the run above we ran the SKY130 start deck three times against a copy whose model lines were that one `.lib` call, alternating the two, each under `taskset -c 6` and `/usr/bin/time`. The copy took 10.99, 8.18 and 8.82 CPU s, and the start deck 0.25, 0.33 and 0.38 s, with the same supply current (184.892 uA) in all six runs. The SG13G2 start, which called section mos_tt of its two libraries with `.lib`, was 0.18 CPU s in the previous table and is 0.06 s now.

The SG13G2 array cycle rose from 8.76 to 11.44 CPU s since the previous table, in which the capacitor was the core sg13_lv_nmos at 0.3 / 0.6 um on VDD. We have not separated the change of device from the drift of the machine. The array figures lie on either side of the probe in motif-ram architecture, section Budgets (about 8 s per cycle on SKY130 and 9 s on SG13G2 for 688 transistors).

## Projected CI budget

The projection takes the estimates of motif-ram architecture, section Budgets, for DRC, LVS, extraction and the layout-only faults. It takes the column benches as measured above, on the schematic, and scales the benches that do not exist yet from them. The extracted column will cost more per cycle than its schematic.

| item, per kit | runs | each run |
| --- | --- | --- |
| read and retention at 3 corners, margin 40 samples | 46 | as measured above |
| timing, decoder, trim and load-sweep benches at 3 corners | 12 | as a read at tt |
| cap_halved and latch_skew, 40 samples each | 80 | as a margin sample |
| pattern short form | 5 | start and 16 array cycles of the stand-in |

| item, CPU minutes | SKY130 | SG13G2 | source |
| --- | --- | --- | --- |
| DRC, LVS and extraction of 11 cells | 10.0 | 10.0 | architecture estimate |
| read, retention and margin | 10.1 | 15.7 | measured |
| timing, decoder, trim and load-sweep benches | 4.8 | 6.5 | scaled |
| cap_halved and latch_skew | 15.6 | 22.6 | scaled |
| other faults, one check on a rebuilt copy each | 8.0 | 8.0 | architecture estimate |
| pattern short form | 8.3 | 15.3 | stand-in |
| total | 56.8 | 78.1 | |

| both kits | CPU minutes | minutes on two cores | target | limit |
| --- | --- | --- | --- | --- |
| projection | 134.9 | 67.5 | 45 | 60 |

The projection takes the column benches of the present design as timed above, 11.7 and 16.9 CPU seconds a margin sample. It is past the 60-minute limit on two cores, and well past the 45-minute target, even if the runs pack perfectly on both cores. The Monte Carlo samples are the cost: 120 a kit are 57 of the 135 CPU minutes. The search in the transient saved about 0.4 CPU seconds a sample on SKY130 and 6 on SG13G2 against the old steps (section Column benches), not the 12 that we had hoped for, because a step costs about as much as before. What is left to win back lies in the number of steps, eight decisions a sample now, and in the three cycles of a sample, which alone take 6.8 s on SG13G2. Until then the CI time of the real configuration, at the top of this note, is what counts, and it is inside the limit because only the margin row runs samples today.
