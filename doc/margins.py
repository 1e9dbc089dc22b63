#!/usr/bin/env python3
# ==============================================================================
# margins.py    writes margins.rst and margin_scan.csv from the scan
# ==============================================================================

import csv
import importlib.util
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "margins.rst"
TABLE = ROOT / "doc" / "figures" / "margin_scan.csv"
GENERATOR = "doc/margins.py"

_spec = importlib.util.spec_from_file_location("margin_scan", ROOT / "benches" / "margins.py")
scan = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(scan)


class MarginError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    own: bool

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {number(self.minimum)}")
        if self.maximum is not None:
            parts.append(f"at most {number(self.maximum)}")
        return " and ".join(parts)

    def margin(self, value):
        """Distance from the limit, positive where the row holds, in the row's unit."""
        if not math.isfinite(value):
            raise MarginError(f"{self.name}: figure {value} is not finite")
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)


def load_rows(config=ROOT / scan.CONFIG, benches=tuple(scan.BENCHES)):
    """Binding rows of the limits and the configuration's own rows whose bench is scanned,
    in the order they are written; stretch rows gate nothing and are left out."""
    own = tomllib.loads(Path(config).read_text())
    included = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    rows = []
    for source, is_own in ((included, False), (own, True)):
        for entry in source.get("spec", []):
            bench = entry["figure"].split(".", 1)[0]
            if entry.get("stretch") or bench not in benches:
                continue
            if "min" not in entry and "max" not in entry:
                raise MarginError(f"row {entry['name']} has no limit")
            rows.append(Row(name=entry["name"], bench=bench, figure=entry["figure"],
                            minimum=entry.get("min"), maximum=entry.get("max"),
                            unit=entry.get("unit", ""), corners=tuple(entry.get("corners", scan.CORNERS)),
                            own=is_own))
    return rows


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    state: str                  # "not run", "bench failed" or "ran"
    values: dict                # row name: figure
    reasons: dict               # row name: why signoff has no value
    record: dict


def read_values(path):
    """{row: value} from a values.csv that signoff wrote; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"values file missing: {path}")
    reader = csv.reader(io.StringIO(path.read_text()))
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise MarginError(f"{path}: header is {header}")
    values = {}
    for number_, line in enumerate(reader, start=2):
        if len(line) != 5 or not line[0]:
            raise MarginError(f"{path}:{number_}: unreadable line {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise MarginError(f"{path}:{number_}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value) or line[0] in values:
            raise MarginError(f"{path}:{number_}: value {line[2]!r} of {line[0]} repeated or not finite")
        values[line[0]] = value
    return values


def read_reasons(log_path):
    """Why signoff gave a row no value, from the run's log, and the log's last line."""
    path = Path(log_path)
    if not path.is_file():
        return {}
    text = path.read_text(errors="replace")
    found = re.findall(r"^row (\w+), not measured: (.*)$", text, re.MULTILINE)
    reasons = {name: reason.strip() for name, reason in found}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        reasons["last line"] = lines[-1]
    return reasons


def read_run(bench, corner, wire, runs=scan.RUNS):
    status = scan.status_path(bench, corner, wire, runs)
    if not status.is_file():
        return Run("not run", {}, {}, {})
    try:
        record = json.loads(status.read_text())
        exit_code = int(record["exit"])
    except (ValueError, KeyError, TypeError) as exc:
        raise MarginError(f"{status}: unreadable status") from exc
    folder = scan.run_folder(bench, corner, wire, runs)
    reasons = read_reasons(status.with_suffix(".log"))
    values_path = folder / "spec" / "values.csv"
    # signoff writes no values file when it refuses a run outright
    if exit_code != 0 and not values_path.exists():
        return Run("bench failed", {}, reasons, record)
    values = read_values(values_path)
    state = "ran" if values or exit_code == 0 else "bench failed"
    return Run(state, values, reasons, record)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e5 or magnitude < 1e-3:
        return f"{value:.3g}"
    return f"{value:.4g}"


def cell(row, run):
    """Figure and margin of one row in one run, or why there is none."""
    if run.state != "ran":
        return None, None, run.state
    if row.name not in run.values:
        return None, None, "not measured"
    value = run.values[row.name]
    return value, row.margin(value), "met" if row.margin(value) >= 0 else "missed"


def entries(rows, runs):
    """One entry a row and corner: figure, margin and result at each wire, and the change."""
    table = []
    for row in rows:
        for corner in scan.CORNERS:
            if corner not in row.corners:
                continue
            entry = {"row": row.name, "figure": row.figure, "bench": row.bench, "corner": corner,
                     "unit": row.unit, "limit": row.limit_text(),
                     "source": "model" if row.bench == "model" else "schematic"}
            for wire in scan.WIRES:
                value, margin, result = cell(row, runs[(row.bench, corner, float(wire))])
                entry[f"value_{wire}"] = value
                entry[f"margin_{wire}"] = margin
                entry[f"result_{wire}"] = result
            first, second = entry[f"margin_{scan.WIRES[0]}"], entry[f"margin_{scan.WIRES[1]}"]
            entry["change"] = None if first is None or second is None else second - first
            table.append(entry)
    return table


def margin_text(entry, wire):
    margin = entry[f"margin_{wire}"]
    if margin is None:
        return entry[f"result_{wire}"]
    text = number(margin)
    return text if entry[f"result_{wire}"] == "met" else f"{text} (missed)"


def commits(runs):
    found = sorted({run.record.get("commit", "unknown") for run in runs.values() if run.record})
    return ", ".join(found) if found else "none"


def scan_commands(runs):
    found = sorted({run.record.get("scan", "unknown") for run in runs.values() if run.record})
    return "; ".join(found) if found else "none"


def write_csv(table, runs, path=TABLE):
    stream = io.StringIO()
    stream.write(f"# generated by {GENERATOR} from build/margins/runs (make margins), runs of commit "
                 f"{commits(runs)} by {scan_commands(runs)}; do not edit\n")
    writer = csv.writer(stream, lineterminator="\n")
    columns = ["row", "corner", "unit", "limit", "source"]
    for wire in scan.WIRES:
        columns += [f"value_wire{wire}", f"margin_wire{wire}", f"result_wire{wire}"]
    writer.writerow(columns + ["change"])
    for entry in table:
        line = [entry["row"], entry["corner"], entry["unit"], entry["limit"], entry["source"]]
        for wire in scan.WIRES:
            line += [blank(entry[f"value_{wire}"]), blank(entry[f"margin_{wire}"]), entry[f"result_{wire}"]]
        writer.writerow(line + [blank(entry["change"])])
    Path(path).write_text(stream.getvalue())


def blank(value):
    return "" if value is None else f"{value:.6g}"


def grid(header, lines):
    """An RST grid table."""
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = lambda mark: "+" + "+".join(mark * (width + 2) for width in widths) + "+"
    text = lambda items: "| " + " | ".join(str(item).ljust(size) for item, size in zip(items, widths)) + " |"
    out = [rule("-"), text(header), rule("=")]
    for line in lines:
        out += [text(line), rule("-")]
    return "\n".join(out)


def write_document(table, runs, path=DOCUMENT):
    head = commits(runs)
    rows = [[entry["row"], entry["figure"], entry["corner"], f"{entry['limit']} {entry['unit']}".strip(),
             entry["source"],
             margin_text(entry, 1), margin_text(entry, 2),
             "" if entry["change"] is None else number(entry["change"])] for entry in table]
    missed = sorted({f"{entry['row']} at {entry['corner']}" for entry in table
                     if entry["result_2"] == "missed"})
    absent = sum(1 for run in runs.values() if run.state == "not run")
    failed = sorted(f"{bench} at {corner}, wire = {wire:g}" for (bench, corner, wire), run in runs.items()
                    if run.state == "bench failed")
    run_lines = []
    for (bench, corner, wire), run in sorted(runs.items()):
        cpu = run.record.get("cpu_s")
        result = run.state
        if run.state == "bench failed":
            reason = next((text for name, text in run.reasons.items() if name != "last line"),
                          run.reasons.get("last line", "no log"))
            result += ": " + (reason if len(reason) <= 70 else reason[:67] + "...")
        run_lines.append([bench, corner, f"{wire:g}", result, "" if cpu is None else f"{cpu / 60:.1f}"])

    summary = []
    summary.append(f"{len(runs) - absent} of {len(runs)} runs of the scan have been made.")
    if failed:
        summary.append(f"These runs failed and gave no figure: {'; '.join(failed)}.")
    summary.append("Every row that was measured holds at wire = 2." if not missed else
                   f"At wire = 2 these rows miss their limits: {'; '.join(missed)}.")

    generated = textwrap.fill(
        f"Generated by {GENERATOR} (make margins) from the runs in build/margins/runs, which were "
        f"made at {'commits' if ', ' in head else 'commit'} {head} by {scan_commands(runs)}. Do not "
        "edit; rerun make margins, or "
        f"python3 {GENERATOR} on the runs already made.", width=90, initial_indent=".. ",
        subsequent_indent=".. ", break_on_hyphens=False, break_long_words=False)
    wireless = ", ".join(scan.WIRELESS)
    scan_text = textwrap.fill(
        "Every net carries its stated wire load times the parameter wire, which is 1 in the "
        "signed-off run. The scan runs each corner bench of the sign-off configuration at wire = 1 "
        "and at wire = 2, at tt, ss_hot and ff_cold, with ``signoff sim`` and ``--at wire=1`` or "
        f"``--at wire=2``, each run in its own folder. The {wireless} deck carries no wire load, and "
        "signoff refuses ``--at wire`` for it, so its runs at both wire values are made without it. "
        "Figures come from the schematic, except those of the model bench, which come from the "
        f"link model characterised on the schematic. {' '.join(summary)} The numbers behind the "
        "plot are in ``figures/margin_scan.csv``.", width=92, break_on_hyphens=False,
        break_long_words=False)
    text = f""".. ==============================================================================
.. margins.rst    margins of every corner row at wire = 1 and 2
.. ==============================================================================
..
{generated}

LAVA-TRELLIS margins with doubled wire loads
============================================

1. Scan
-------

{scan_text}

2. Margins
----------

The margin is the distance from the limit in the row's unit, positive where the row
holds. The following table gives it at both wire values for every binding and own row
whose bench is in the scan, at each corner at which the row is judged. A run that was not
made, failed, or printed no figure for a row is named in place of the margin.

{grid(["Row", "Figure", "Corner", "Limit", "Source", "Margin, wire = 1", "Margin, wire = 2", "Change"], rows)}

.. image:: figures/margin_scan.png

3. Runs
-------

The following table lists every run of the scan with its result and CPU time.

{grid(["Bench", "Corner", "Wire", "Result", "CPU-minutes"], run_lines)}
"""
    Path(path).write_text(text)


def collect(runs_folder=scan.RUNS, benches=tuple(scan.BENCHES)):
    return {(bench, corner, float(wire)): read_run(bench, corner, wire, runs_folder)
            for bench in benches for corner in scan.CORNERS for wire in scan.WIRES}


def main():
    try:
        runs = collect()
        table = entries(load_rows(), runs)
        write_document(table, runs)
        write_csv(table, runs)
    except MarginError as exc:
        sys.exit(f"margins: {exc}")
    print(f"wrote {DOCUMENT.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}: {len(table)} entries")


if __name__ == "__main__":
    main()
