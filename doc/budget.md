# Simulation budget

CI builds and signs off both kits on two cores (taskset -c 0,1). It must finish within 60 minutes, and we aim for 45. Every ngspice run uses one thread and the KLU solver, and signoff shares the two cores among runs. Most of the time goes into ngspice, so we keep two figures per kit here: the CPU time of one ngspice start, which every Monte Carlo sample pays, and the CPU time of one 40 ns read cycle. Each later issue measures the time of every bench it adds and keeps these tables up to date.

## CI today

| run | wall time on two cores |
| --- | --- |
| .ci/run on a fresh clone, with an empty HOME, under taskset -c 0,1 | 44 s |

That run (on 2026-12-20) builds storage_cell on both kits, runs pytest (14 s, of which the hold test of the storage cell is most, with four short ngspice runs a kit) and signs off both kits side by side (DRC, LVS and extraction of storage_cell, about 20 s).

## Stand-ins

Until the real column and ram16x16 exist, we time stand-ins that benches/standin.py writes from the kit tables. They use the kit's devices at the planned sizes (pass device 0.42 / 0.15 um and capacitor 0.42 / 1.0 um on SKY130, 0.3 / 0.13 um and 0.3 / 0.6 um on SG13G2, as in the kit tables, amplifier devices 1 um wide at the kit's minimum gate length, thick-oxide drivers 1 um wide at 0.5 um on SKY130 and 0.45 um on SG13G2), so the transistor count and the device kinds match the planned column and macro. They are not meant to read a stored value correctly, and their storage nodes start at the operating point.

| stand-in | contents | transistors |
| --- | --- | --- |
| column | two bitlines of 64 cells and a dummy, each with 30 fF of metal in four pieces, a charge-transfer pair with gates on VR, a cross-coupled latch, a precharge pair, a tail and an equalize device | 270 |
| array | 16 slices with 8 cells and a dummy a side and the same amplifier, 16 word lines and 2 dummy word lines, each driven by a thick-oxide inverter | 772 |

One read cycle is 40 ns. The latch nodes precharge from 0 to 8 ns, the selected word line and the opposite dummy word line rise at 8 ns, the tail turns on at 18 ns, the word line and the tail fall at 28 ns, and equalize runs from 29 to 38 ns with the dummy word line falling at 37.6 ns. Word lines swing from VWLL to VDD. In the array the inverter inputs swing from VWLL to VPP and their PMOS sources sit on VDD, because a word line above VDD would overstress the core pass devices. The transient uses a 0.1 ns step, which is also its largest step.

The SKY130 decks load `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, with the kit's ngspice init file as .spiceinit. The SG13G2 decks load section mos_tt of cornerMOSlv.lib and cornerMOShv.lib, with the kit's .spiceinit, which loads the PSP model through OSDI. Both add `set num_threads=1`. The decks set `.options klu`. Without it ngspice 45 falls back to Sparse 1.3, so the timing script fails any run whose log lacks "Using KLU as Direct Linear Solver".

The array stand-in has no decoder, replica, write or output devices, so a cycle of the extracted ram16x16 will cost more than the array figure below.

## Measured figures

The figures below were measured on 2026-12-20 with ngspice 45 by

```
python3 benches/standin_timing.py --out "$SCRATCH/standin" --cores 4,5
```

with PDK_ROOT set. The script runs each deck 5 times, at most two at a time, each pinned to its own core with taskset, and takes CPU time (user plus system) from the process's own resource usage. A start is a deck with the models, one pass device and an operating point. The cost of a cycle is the slope between runs of 1 and 5 cycles, so the start and the operating point drop out. Figures are medians of the 5 runs.

| figure | SKY130 | SG13G2 | range over four passes, SKY130 / SG13G2 |
| --- | --- | --- | --- |
| ngspice start, CPU s | 6.65 | 0.18 | 5.46 to 8.18 / 0.18 to 0.31 |
| column, CPU s per cycle | 2.73 | 3.37 | 1.66 to 2.73 / 2.16 to 3.95 |
| array, CPU s per cycle | 8.00 | 8.76 | 5.17 to 8.07 / 7.20 to 8.96 |
| column transistors | 270 | 270 | |
| array transistors | 772 | 772 | |

The machine was a shared 8-core virtual machine with other jobs running, and its speed drifted by up to a factor of two within minutes. The same 3-cycle SG13G2 column deck took 15.8, 11.8 and 7.4 CPU s in three runs back to back on one core. The work itself is steady, because `rusage all` after the run in a copy of the SG13G2 column deck gives 1100 transient iterations for one cycle and 5586 for five. The range column comes from four passes of the same script that day, one with 3 repeats and 1 and 3 cycles, two with 3 repeats and 1 and 5 cycles, and the pass in the table. The pass in the table fell at the slow end of that range, so the projection below may run high by up to a third.

The cycle figures agree with the probe in motif-ram architecture, section Budgets (about 8 s per cycle on SKY130 and 9 s on SG13G2 for 688 transistors). The SKY130 start came out below the probe's 9 s because we load the combined model library. The start deck pointed at libs.tech/ngspice/sky130.lib.spice in its place took 31 and 34 CPU s in two runs, against 8.5 and 9.7 s for the combined library in runs alternating with them. We have not compared the device results of the two libraries, and the benches must settle on one.

## Projected CI budget

The projection takes the estimates of motif-ram architecture, section Budgets, for DRC, LVS, extraction and the layout-only faults, and recomputes each simulation item from the measured start and cycle costs. How many runs and cycles each item needs is our assumption until its bench exists.

| item, per kit | runs | each run |
| --- | --- | --- |
| read, retention, timing, decoder, trim and load-sweep benches at 3 corners | 18 | start and 4 column cycles |
| sense_margin, 40 samples | 40 | start and 5 column cycles (a read of 0, a read of 1, and an offset search worth about 3 cycles) |
| cap_halved and latch_skew, 40 samples each | 80 | the same as sense_margin |
| pattern short form | 5 | start and 16 array cycles |

| item, CPU minutes | SKY130 | SG13G2 | source |
| --- | --- | --- | --- |
| DRC, LVS and extraction of 11 cells | 10.0 | 10.0 | architecture estimate |
| benches at 3 corners | 5.3 | 4.1 | projected |
| sense_margin | 13.5 | 11.3 | projected |
| cap_halved and latch_skew | 27.1 | 22.7 | projected |
| other faults, one check on a rebuilt copy each | 8.0 | 8.0 | architecture estimate |
| pattern short form | 11.2 | 11.7 | projected |
| total | 75.1 | 67.8 | |

| both kits | from medians | from the fastest of 5 runs | target | limit |
| --- | --- | --- | --- | --- |
| CPU minutes | 142.9 | 123.7 | | |
| minutes on two cores | 71.4 | 61.9 | 45 | 60 |

The two-core figure assumes that the runs pack perfectly on both cores. Even so, the projection is past the 45-minute target and past the 60-minute limit, with medians and with the fastest runs alike.

The 120 Monte Carlo samples per kit make up 52 % of the projected time. Each column cycle taken out of a sample saves about 12 CPU minutes over both kits, or 6 minutes on two cores. The SKY130 starts alone (143 runs of 6.65 s) cost 16 CPU minutes, so every run that can share a start through alterparam counts. The later issues shorten cycles and benches until the total fits, and the CI timing under taskset -c 0,1 replaces this projection once the configuration runs.
