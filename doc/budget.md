# Simulation budget

CI builds and signs off both kits on two cores (taskset -c 0,1). It must finish within 60 minutes, and we aim for 45. Every ngspice run uses one thread and the KLU solver, and signoff shares the two cores among runs. Most of the time goes into ngspice, so we keep two figures per kit here: the CPU time of one ngspice start, which every Monte Carlo sample pays, and the CPU time of one 40 ns read cycle. Each later issue measures the time of every bench it adds and keeps these tables up to date.

## CI today

| run | wall time on two cores |
| --- | --- |
| .ci/run on a fresh clone, with an empty HOME, under taskset -c 0,1 | 77 s |

That run (on 2026-12-20, at the commit that brought the thick-oxide storage cell) installs the Python packages, builds storage_cell and its three tiles on both kits, runs pytest (8.5 s, of which the extraction and hold test of the storage cell are most) and signs off both kits side by side. Each sign-off runs DRC, LVS and extraction of the four cells and the fault cell_spacing, which rebuilds the GDS in a copy and runs DRC again (10 to 15 s a kit).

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

The projection takes the estimates of motif-ram architecture, section Budgets, for DRC, LVS, extraction and the layout-only faults, and recomputes each simulation item from the measured start and cycle costs of the run above, as the timing script prints them. How many runs and cycles each item needs is our assumption until its bench exists.

| item, per kit | runs | each run |
| --- | --- | --- |
| read, retention, timing, decoder, trim and load-sweep benches at 3 corners | 18 | start and 4 column cycles |
| sense_margin, 40 samples | 40 | start and 5 column cycles (a read of 0, a read of 1, and an offset search worth about 3 cycles) |
| cap_halved and latch_skew, 40 samples each | 80 | the same as sense_margin |
| pattern short form | 5 | start and 16 array cycles |

| item, CPU minutes | SKY130 | SG13G2 | source |
| --- | --- | --- | --- |
| DRC, LVS and extraction of 11 cells | 10.0 | 10.0 | architecture estimate |
| benches at 3 corners | 3.2 | 4.2 | projected |
| sense_margin | 8.8 | 11.7 | projected |
| cap_halved and latch_skew | 17.7 | 23.3 | projected |
| other faults, one check on a rebuilt copy each | 8.0 | 8.0 | architecture estimate |
| pattern short form | 8.3 | 15.3 | projected |
| total | 55.9 | 72.4 | |

| both kits | from medians | from the fastest of 3 runs | target | limit |
| --- | --- | --- | --- | --- |
| CPU minutes | 128.4 | 118.4 | | |
| minutes on two cores | 64.2 | 59.2 | 45 | 60 |

The two-core figure assumes that the runs pack perfectly on both cores. Even so, the projection from medians is still past the 60-minute limit, and the one from the fastest runs is just under it. Both are well past the 45-minute target.

The starts no longer matter. The 143 runs of a kit pay 1.0 CPU minute of starts on SKY130 and 0.1 on SG13G2, against 16 CPU minutes of SKY130 starts in the previous table. The cycles are now the whole cost. The 120 Monte Carlo samples per kit make up 48 % of the projected time, and each column cycle taken out of a sample saves about 12 CPU minutes over both kits, or 6 minutes on two cores. The later issues shorten cycles and benches until the total fits, and the CI timing under taskset -c 0,1 replaces this projection once the configuration runs.
