"""CPU time of ngspice starts and read cycles on the stand-ins, and the CI budget they imply."""

from __future__ import annotations

import argparse
import os
import queue
import re
import statistics
import subprocess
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


def run(deck: Path, repeat: int, core: str) -> float:
    """Run one deck pinned to one core and return its CPU seconds."""
    log = deck.with_suffix(f".{repeat}.log")
    with log.open("w") as output:
        process = subprocess.Popen(["taskset", "-c", core, "ngspice", "-b", deck.name],
                                   cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise RuntimeError(f"{deck}: ngspice failed, see {log}")
    # ngspice falls back to Sparse 1.3 quietly if the option is not taken
    if "Using KLU as Direct Linear Solver" not in text:
        raise RuntimeError(f"{deck}: ngspice did not use KLU, see {log}")
    return usage.ru_utime + usage.ru_stime


def write_decks(kit: str, out: Path, cycles: list[int]) -> dict:
    folder = out / kit
    folder.mkdir(parents=True, exist_ok=True)
    simulation.write_spiceinit(kits.load(kit), folder)
    decks = {}
    for block, count in [("start", 0)] + [(block, n) for block in standin.BLOCKS for n in cycles]:
        decks[(kit, block, count)] = standin.write_deck(kit, block, count or 1, folder)
    return decks


def run_all(jobs: list, cores: list[str]) -> dict:
    """Run (key, deck, repeat) jobs with one worker per core, each pinned to its core."""
    pending = queue.Queue()
    for job in jobs:
        pending.put(job)
    results: dict = {}
    failures: list = []

    def worker(core: str):
        while True:
            try:
                key, deck, repeat = pending.get_nowait()
            except queue.Empty:
                return
            try:
                seconds = run(deck, repeat, core)
            except RuntimeError as error:
                failures.append(str(error))
                continue
            results.setdefault(key, []).append(seconds)
            print(f"{deck.parent.name}/{deck.name} core={core} cpu={seconds:.2f}", flush=True)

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
    jobs = [(key, path, repeat) for key, (path, _) in decks.items() for repeat in range(args.repeats)]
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
            print(f"{kit}.{block}_transistors = {decks[(kit, block, few)][1]}")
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
