#!/usr/bin/env python3
# ==============================================================================
# characterise_run.py    comparator thresholds, trim steps and CTLE offset
# ==============================================================================

import argparse
import concurrent.futures
import multiprocessing
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, mismatch, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
# Two ngspice sessions at once, each with its own trim codes. The first holds code 0,
# so that its later codes start from measured thresholds. Code 16 is the first with the
# largest magnitude bit, between 8 and 31 where the step grows.
CODE_GROUPS = ((0, 8, 16, 31), (-8, -16, -31))
WORKERS     = 2


def cpu_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Corner setting
# ------------------------------------------------------------------------------

def corner_setting(name):
    """The header and netlist that signoff hands a command bench, built from the limits and
    the circuits when the bench runs outside signoff."""
    limits = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if name not in corners:
        raise SystemExit(f"characterise: no corner {name} in the limits ({', '.join(corners)})")
    corner = corners[name]
    cells = tomllib.loads((ROOT / "signoff/lane.toml").read_text())["library"]["cells"]
    folder = ROOT / "build/characterise" / name
    folder.mkdir(parents=True, exist_ok=True)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
    if not models.is_file():
        raise SystemExit(f"characterise: device models missing: {models}")
    header = [f"* {name}", f".include {models}", ".option seed=1", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    header += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    netlist = [(ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells]
    (folder / "cells.spice").write_text("\n".join(netlist))
    return {"name": name, "vdd": float(corner["vdd"]), "header": str(folder / "header.spice"),
            "netlist": str(folder / "cells.spice"), "folder": folder}


def setting_for(corner):
    if corner is None and "SIGNOFF_HEADER" in os.environ:
        return spice.signoff_corner("characterise")
    return corner_setting(corner or "tt")


# ------------------------------------------------------------------------------
# Threshold searches, one session a worker
# ------------------------------------------------------------------------------

def search_worker(setting, seed, common_mode, taps, ladder, codes, comparators, known, name):
    before = cpu_seconds(resource.RUSAGE_SELF)
    plan = characterise.Plan(codes=list(codes), taps=np.asarray(taps),
                             comparators=tuple(comparators))
    for (index, comparator, code), value in known.items():
        plan.known.setdefault((index, comparator), []).append((code, value))
    finished, conversions = characterise.run_plan(setting, mismatch.draw(seed), common_mode, plan, name,
                                                  ladder)
    rows = [(item.slice, item.comparator, item.code, item.search.threshold, len(item.search.levels))
            for item in finished if not item.error]
    failures = [item.history() for item in finished if item.error]
    return rows, conversions, cpu_seconds(resource.RUSAGE_SELF) - before, failures


def run_searches(setting, seed, operating, groups, comparators, known):
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:
        futures = [pool.submit(search_worker, setting, seed, operating.output_common, operating.taps,
                               operating.ladder, codes, comparators, known, f"thresholds_{index}")
                   for index, codes in enumerate(groups)]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def threshold_table(results, known):
    table = dict(known)
    for rows, *_ in results:
        for index, comparator, code, threshold, _ in rows:
            table[(index, comparator, code)] = threshold
    return table


def figures(operating, table, codes, comparators, results):
    """Figures of the run; comparators whose search failed are left out of the summaries."""
    taps = operating.taps
    lsb = float(np.mean(np.diff(taps)))
    values = {"lsb_mv": 1e3 * lsb,
              "ctle_offset_mv": 1e3 * operating.offset,
              "ctle_output_common_v": operating.output_common,
              "pad_common_v": operating.pad_common,
              "ladder_common_v": operating.tap_common}
    for k in range(1, 8):
        values[f"ladder_threshold_{k}_mv"] = 1e3 * taps[k - 1]

    ctle = characterise.fit_trim(operating.codes, operating.outputs)
    values.update({"ctle_trim_step_mv": 1e3 * ctle.step, "ctle_trim_range_mv": 1e3 * ctle.full_range,
                   "ctle_trim_monotonic": int(ctle.monotonic),
                   "ctle_trim_residual_mv": 1e3 * ctle.residual})

    if 0 in codes:
        raw = []
        for index in range(characterise.SLICES):
            for comparator in comparators:
                if (index, comparator, 0) in table:
                    offset = table[(index, comparator, 0)] - (comparator - 4) * lsb
                    values[f"raw_s{index}_c{comparator}_mv"] = 1e3 * offset
                    raw.append(offset)
        _, worst = characterise.worst(raw)
        values["raw_worst_mv"] = 1e3 * worst
        values["raw_rms_mv"] = 1e3 * float(np.sqrt(np.mean(np.square(raw))))

    if len(codes) >= 2:
        steps, ranges, monotonic = [], [], 0
        for index in range(characterise.SLICES):
            for comparator in comparators:
                if any((index, comparator, code) not in table for code in codes):
                    continue
                fit = characterise.fit_trim(codes, [table[(index, comparator, code)] for code in codes])
                inner = [code for code in codes if abs(code) <= min(abs(c) for c in codes if c)]
                step = characterise.fit_trim(inner, [table[(index, comparator, code)] for code in inner]).step
                values[f"trim_step_s{index}_c{comparator}_mv"] = 1e3 * step
                values[f"trim_range_s{index}_c{comparator}_mv"] = 1e3 * fit.full_range
                steps.append(step)
                ranges.append(fit.full_range)
                monotonic += int(fit.monotonic)
        values.update({"trim_fits": len(steps),
                       "trim_step_min_mv": 1e3 * min(steps), "trim_step_max_mv": 1e3 * max(steps),
                       "trim_step_mean_mv": 1e3 * float(np.mean(steps)),
                       "trim_range_min_mv": 1e3 * min(ranges), "trim_range_max_mv": 1e3 * max(ranges),
                       "trim_monotonic_count": monotonic})

        # threshold change from code 0, the mean of every comparator
        if 0 in codes:
            for code in codes:
                shifts = [table[(index, comparator, code)] - table[(index, comparator, 0)]
                          for index in range(characterise.SLICES) for comparator in comparators
                          if (index, comparator, code) in table and (index, comparator, 0) in table]
                if shifts:
                    values[f"trim_shift_{characterise.code_name(code)}_mv"] = 1e3 * float(np.mean(shifts))

    conversions = sum(result[1] for result in results)
    searches = sum(len(result[0]) + len(result[3]) for result in results)
    search_cpu = sum(result[2] for result in results)
    values.update({"conversions": conversions, "searches": searches,
                   "search_cpu_s": search_cpu,
                   "cpu_s_per_conversion": search_cpu / conversions,
                   "cpu_s_per_search": search_cpu / searches,
                   "conversions_per_search": float(np.mean([row[4] for result in results
                                                            for row in result[0]]))})
    return values


def parse_groups(text):
    return tuple(tuple(int(code) for code in group.split(",")) for group in text.split("/"))


def main():
    parser = argparse.ArgumentParser(description="comparator thresholds, trim steps and CTLE offset")
    parser.add_argument("--corner", help="corner of the limits, when not run by signoff")
    parser.add_argument("--codes", default="/".join(",".join(str(c) for c in g) for g in CODE_GROUPS),
                        help="trim codes, one session per group: 0,8,31/-8,-31")
    parser.add_argument("--comparators", default="1,2,3,4,5,6,7")
    parser.add_argument("--seed", type=int, default=mismatch.NAMED_SEED)
    parser.add_argument("--known", help="threshold table of an earlier run at the same corner and seed, "
                                        "merged into this one and used to start its searches")
    arguments = parser.parse_args()
    groups = parse_groups(arguments.codes)
    comparators = tuple(int(k) for k in arguments.comparators.split(","))
    if len(groups) > WORKERS:
        raise SystemExit(f"characterise: at most {WORKERS} code groups")

    setting = setting_for(arguments.corner)
    setting["folder"].mkdir(parents=True, exist_ok=True)
    lane = mismatch.draw(arguments.seed)
    known = characterise.read_thresholds(arguments.known) if arguments.known else {}

    # operating point and CTLE trim table
    operating = characterise.operating_point(setting, lane)
    operating_cpu = cpu_seconds(resource.RUSAGE_CHILDREN)
    print(f"operating_point_cpu_s = {operating_cpu:.6g}", flush=True)

    # thresholds through the track switch
    results = run_searches(setting, arguments.seed, operating, groups, comparators, known)
    failures = []
    for index, (_, conversions, spent, failed) in enumerate(results):
        print(f"session_{index}_cpu_s = {spent:.6g}")
        print(f"session_{index}_conversions = {conversions}")
        failures += failed
    for failure in failures:
        print(f"failed search, {failure}")
    table = threshold_table(results, known)
    characterise.write_thresholds(setting["folder"] / "thresholds.csv", table)
    codes = sorted({code for group in groups for code in group} | {code for (_, _, code) in known})
    expected = characterise.SLICES * len(comparators) * len(codes)

    values = figures(operating, table, codes, comparators, results)
    values["seed"] = arguments.seed
    values["thresholds_missing"] = expected - len(table)
    values["cpu_s"] = (cpu_seconds(resource.RUSAGE_CHILDREN) + cpu_seconds(resource.RUSAGE_SELF))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if len(table) != expected:
        raise SystemExit(f"characterise: {expected - len(table)} of {expected} thresholds not found")


if __name__ == "__main__":
    main()
