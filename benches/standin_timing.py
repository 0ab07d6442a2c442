"""CPU time of ngspice starts and read cycles on the stand-ins, and the CI budget they imply."""

from __future__ import annotations

import argparse
import os
import queue
import statistics
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import standin  # noqa: E402
from motif_ram import kits, simulation  # noqa: E402

# Budget items per kit. Layout checks keep fixed estimates in minutes, and every
# simulation run costs one ngspice start and some read cycles of a stand-in.
FIXED_MINUTES = {
    "DRC, LVS and extraction of 11 cells": 10.0,
    "other faults, one check on a rebuilt copy each": 8.0,
}
SIMULATION_ITEMS = [
    # name, runs, stand-in, cycles per run
    ("read, retention, timing, decoder, trim and load-sweep benches at 3 corners", 18, "column", 4),
    ("sense_margin, 40 samples", 40, "column", 5),
    ("cap_halved and latch_skew, 40 samples each", 80, "column", 5),
    ("pattern short form, 5 runs", 5, "array", 16),
]
TARGET_MINUTES = 45
LIMIT_MINUTES = 60
CORES = 2


def write_decks(kit: str, out: Path, cycles: list[int]) -> dict:
    """The stand-in decks of one kit by (kit, block, cycles), with their folder and transistor count."""
    folder = out / kit
    folder.mkdir(parents=True, exist_ok=True)
    simulation.write_spiceinit(kits.load(kit), folder)
    decks = {}
    for block, count in [("start", 0)] + [(block, n) for block in standin.BLOCKS for n in cycles]:
        deck = standin.make_deck(kit, block, count or 1)
        decks[(kit, block, count)] = (deck, folder, standin.transistors(deck))
    return decks


def check_end(name: str, end_ns: float, cycles: int):
    """Fail a transient that did not stop at the end of its last cycle."""
    if abs(end_ns - cycles * standin.CYCLE) > standin.TIME_STEP:
        raise simulation.BenchError(f"{name}: the transient stopped at {end_ns:g} ns, "
                                    f"not at the end of cycle {cycles}")


def timed(key: tuple, deck: simulation.Deck, folder: Path, repeat: int, core: str) -> float:
    """CPU seconds of one run pinned to one core."""
    kit, block, cycles = key
    name = f"{block}-{cycles}.{repeat}"
    result = simulation.run(deck, folder, name, core)
    if block != "start":
        check_end(f"{kit} {name}", result.figures["end_ns"], cycles)
    return result.cpu_seconds


def run_all(jobs: list, cores: list[str]) -> dict:
    """Run (key, deck, folder, repeat) jobs with one worker per core, each pinned to its core."""
    pending = queue.Queue()
    for job in jobs:
        pending.put(job)
    results: dict = {}
    failures: list = []

    def worker(core: str):
        while True:
            try:
                key, deck, folder, repeat = pending.get_nowait()
            except queue.Empty:
                return
            try:
                seconds = timed(key, deck, folder, repeat, core)
            except simulation.BenchError as error:
                failures.append(str(error))
                continue
            results.setdefault(key, []).append(seconds)
            print(f"{key[0]}/{key[1]}-{key[2]}.{repeat} core={core} cpu={seconds:.2f}", flush=True)

    threads = [threading.Thread(target=worker, args=(core,)) for core in cores]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise SystemExit("\n".join(failures))
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kits", nargs="+", default=["sky130", "sg13g2"])
    parser.add_argument("--cores", default="2,3", help="cores to pin runs to, one run on each at a time")
    parser.add_argument("--repeats", type=int, default=5)
    parser.add_argument("--cycles", type=int, nargs=2, default=[1, 5])
    parser.add_argument("--out", type=Path, required=True, help="scratch folder for decks and logs")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    cores = args.cores.split(",")
    few, many = args.cycles

    # decks
    decks = {}
    for kit in args.kits:
        decks.update(write_decks(kit, args.out, [few, many]))
    jobs = [(key, deck, folder, repeat) for key, (deck, folder, _) in decks.items() for repeat in range(args.repeats)]
    # longest runs first, so the two workers finish together
    jobs.sort(key=lambda job: (job[0][1] == "start", -job[0][2]))

    # runs
    results = run_all(jobs, cores)
    statistic = {"median": statistics.median, "minimum": min}

    # figures
    figures = {}
    print()
    for kit in args.kits:
        for label, pick in statistic.items():
            figures[(label, kit, "start")] = pick(results[(kit, "start", 0)])
            for block in standin.BLOCKS:
                slope = (pick(results[(kit, block, many)]) - pick(results[(kit, block, few)])) / (many - few)
                figures[(label, kit, block)] = slope
        spread = results[(kit, "start", 0)]
        print(f"{kit}.start_seconds = {figures[('median', kit, 'start')]:.2f}"
              f" (minimum {min(spread):.2f}, maximum {max(spread):.2f})")
        for block in standin.BLOCKS:
            print(f"{kit}.{block}_transistors = {decks[(kit, block, few)][2]}")
            print(f"{kit}.{block}_seconds_per_cycle = {figures[('median', kit, block)]:.2f}"
                  f" (from minimums {figures[('minimum', kit, block)]:.2f})")

    # budget, CPU minutes from medians and from minimums
    print()
    totals = {label: 0.0 for label in statistic}
    for kit in args.kits:
        kit_totals = {label: 0.0 for label in statistic}
        for name, minutes in FIXED_MINUTES.items():
            print(f"{kit} | {name} | architecture estimate | {minutes:.1f} | {minutes:.1f}")
            for label in statistic:
                kit_totals[label] += minutes
        for name, runs, block, cycles in SIMULATION_ITEMS:
            minutes = {label: runs * (figures[(label, kit, "start")] + cycles * figures[(label, kit, block)]) / 60
                       for label in statistic}
            print(f"{kit} | {name} | {runs} x (start + {cycles} {block} cycles)"
                  f" | {minutes['median']:.1f} | {minutes['minimum']:.1f}")
            for label in statistic:
                kit_totals[label] += minutes[label]
        print(f"{kit} | total CPU minutes | | {kit_totals['median']:.1f} | {kit_totals['minimum']:.1f}")
        for label in statistic:
            totals[label] += kit_totals[label]
    print(f"all kits | CPU minutes | | {totals['median']:.1f} | {totals['minimum']:.1f}")
    print(f"all kits | minutes on {CORES} cores | target {TARGET_MINUTES}, limit {LIMIT_MINUTES}"
          f" | {totals['median'] / CORES:.1f} | {totals['minimum'] / CORES:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
