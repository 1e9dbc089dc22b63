#!/usr/bin/env python3
# ==============================================================================
# margins.py    every corner bench at wire = 1 and 2
# ==============================================================================

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lane.toml"
RUNS = ROOT / "build" / "margins" / "runs"

# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------
CORNERS = ("tt", "ss_hot", "ff_cold")
WIRES   = (1, 2)

# CPU-minutes of one run in all and the ngspice processes it holds at once, the
# mean over the runs of the scan of c5ba1ad that ended without error. The offset
# bench simulates two seeds at once, and the lane and model benches run their
# threshold session beside the front end.
BENCHES = {
    "offset":       {"cpu_minutes": 40.0, "processes": 2},
    "lane":         {"cpu_minutes": 23.0, "processes": 2},
    "model":        {"cpu_minutes": 10.0, "processes": 2},
    "ctle_crossed": {"cpu_minutes": 0.6,  "processes": 1},
    "ctle":         {"cpu_minutes": 0.3,  "processes": 1},
    "slice_timing": {"cpu_minutes": 0.3,  "processes": 1},
    "word_timing":  {"cpu_minutes": 0.7,  "processes": 1},
    "comparator":   {"cpu_minutes": 0.1,  "processes": 1},
    "channel":      {"cpu_minutes": 0.1,  "processes": 1},
}

# signoff sim refuses --at wire for a deck that never uses it, and the channel
# carries no wire load, so its runs at both wire values are made without it.
WIRELESS = ("channel",)


def run_name(corner, wire):
    return f"{corner}-wire{wire:g}"


def run_folder(bench, corner, wire, runs=RUNS):
    """signoff sim's --out of one run, which it empties first; every run has its own."""
    return Path(runs) / bench / run_name(corner, wire)


def status_path(bench, corner, wire, runs=RUNS):
    return Path(runs) / bench / f"{run_name(corner, wire)}.json"


def plan(benches, corners=CORNERS, wires=WIRES):
    """Runs longest first, so that the short ones fill the gaps at the end."""
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        raise SystemExit(f"margins: no bench {', '.join(unknown)} in the scan")
    runs = [(bench, corner, float(wire)) for bench in benches for corner in corners for wire in wires]
    return sorted(runs, key=lambda run: -BENCHES[run[0]]["cpu_minutes"])


def estimate(runs, processes):
    """CPU-minutes of the scan and the wall minutes of the scan's own schedule: the first
    waiting run that fits the budget starts whenever one ends."""
    cpu = sum(BENCHES[bench]["cpu_minutes"] for bench, _, _ in runs)
    pending = [bench for bench, _, _ in runs]
    busy = []           # (end, processes) of runs in flight
    clock = wall = 0.0
    while pending:
        held = sum(need for _, need in busy)
        fitting = [bench for bench in pending if held + BENCHES[bench]["processes"] <= processes]
        if fitting:
            bench = fitting[0]
            pending.remove(bench)
            need = BENCHES[bench]["processes"]
            busy.append((clock + BENCHES[bench]["cpu_minutes"] / need, need))
            wall = max(wall, busy[-1][0])
            continue
        clock = min(end for end, _ in busy)
        busy = [(end, need) for end, need in busy if end > clock]
    return cpu, wall


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if dirty else "")


def command(bench, corner, wire, runs=RUNS):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if bench not in WIRELESS:
        words += ["--at", f"wire={wire:g}"]
    return words + ["--out", str(run_folder(bench, corner, wire, runs).relative_to(ROOT)), "-j", "1"]


def start(bench, corner, wire, runs=RUNS):
    folder = run_folder(bench, corner, wire, runs)
    folder.parent.mkdir(parents=True, exist_ok=True)
    status_path(bench, corner, wire, runs).unlink(missing_ok=True)
    log = open(folder.parent / f"{run_name(corner, wire)}.log", "w")
    words = command(bench, corner, wire, runs)
    process = subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return {"bench": bench, "corner": corner, "wire": wire, "process": process,
            "command": " ".join(words), "started": time.time()}


def finish(run, status, usage, runs=RUNS):
    """Status of a finished run, with the CPU time of signoff and everything under it."""
    exit_code = os.waitstatus_to_exitcode(status)
    record = {"bench": run["bench"], "corner": run["corner"], "wire": run["wire"],
              "exit": exit_code, "command": run["command"], "commit": run["commit"], "scan": run["scan"],
              "wall_s": round(time.time() - run["started"], 1),
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}
    path = status_path(run["bench"], run["corner"], run["wire"], runs)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def scan(runs_planned, processes, runs=RUNS):
    pending = list(runs_planned)
    flying = {}
    head = commit()
    while pending or flying:
        held = sum(BENCHES[run["bench"]]["processes"] for run in flying.values())
        fitting = [item for item in pending if held + BENCHES[item[0]]["processes"] <= processes]
        if fitting:
            bench, corner, wire = fitting[0]
            pending.remove(fitting[0])
            run = start(bench, corner, wire, runs)
            run["commit"] = head
            run["scan"] = " ".join(["python3", "benches/margins.py", *sys.argv[1:]])
            flying[run["process"].pid] = run
            print(f"started  {bench:13s} {corner:8s} wire={wire:g}", flush=True)
            continue
        pid, status, usage = os.wait4(-1, 0)
        run = flying.pop(pid, None)
        if run is None:
            continue
        run["process"].returncode = os.waitstatus_to_exitcode(status)
        record = finish(run, status, usage, runs)
        print(f"finished {record['bench']:13s} {record['corner']:8s} wire={record['wire']:g}  "
              f"exit {record['exit']}  {record['cpu_s'] / 60:6.1f} CPU-min  {record['wall_s'] / 60:6.1f} min",
              flush=True)


def main():
    parser = argparse.ArgumentParser(description="corner benches at wire = 1 and 2, one folder a run")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--wires", default=",".join(f"{wire:g}" for wire in WIRES))
    parser.add_argument("--processes", type=int, default=8, help="ngspice processes at once")
    parser.add_argument("--dry-run", action="store_true", help="print the runs and the estimate")
    arguments = parser.parse_args()
    benches = [name for name in arguments.benches.split(",") if name]
    corners = [name for name in arguments.corners.split(",") if name]
    wires = [float(wire) for wire in arguments.wires.split(",") if wire]
    if arguments.processes < max(BENCHES[name]["processes"] for name in benches if name in BENCHES):
        raise SystemExit("margins: the process budget is smaller than one run")

    runs = plan(benches, corners, wires)
    cpu, wall = estimate(runs, arguments.processes)
    print(f"margins: {len(runs)} runs of {', '.join(benches)} at {', '.join(corners)}, "
          f"wire {', '.join(f'{wire:g}' for wire in wires)}; about {cpu:.0f} CPU-minutes, "
          f"{wall:.0f} minutes with {arguments.processes} ngspice processes at once "
          f"(scan of c5ba1ad)", flush=True)
    if arguments.dry_run:
        for bench, corner, wire in runs:
            print(" ".join(command(bench, corner, wire)))
        return
    began = time.time()
    scan(runs, arguments.processes)
    print(f"margins: scan took {(time.time() - began) / 60:.1f} minutes", flush=True)


if __name__ == "__main__":
    main()
