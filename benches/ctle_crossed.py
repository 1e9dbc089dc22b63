#!/usr/bin/env python3
# ==============================================================================
# ctle_crossed.py    CTLE peaking with the passives at both extremes
# ==============================================================================

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

DECK = ROOT / "benches" / "ctle.sp"

# passive extremes, each run with rscale = cscale
EXTREMES = {"low": 0.85, "high": 1.15}

# Probe nodes read the parameters back, so that a run whose rscale or cscale
# lost to the corner header, or whose wire lost to the bench's own default,
# fails instead of repeating the corner.
SCALE_PROBES = ["Iscale_r 0 scale_r 1", "Rscale_r scale_r 0 {rscale}",
                "Iscale_c 0 scale_c 1", "Rscale_c scale_c 0 {cscale}",
                "Iscale_w 0 scale_w 1", "Rscale_w scale_w 0 {wire}"]
SCALE_ECHO = ['let rscale_used = v(scale_r)', 'echo "rscale_used = $&rscale_used"',
              'let cscale_used = v(scale_c)', 'echo "cscale_used = $&cscale_used"',
              'let wire_used = v(scale_w)', 'echo "wire_used = $&wire_used"']


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def deck(bench_text, header, netlist, scale):
    """The ctle deck at the corner, with both passive scales set after the header.

    The bench's own lines, .param wire=1 among them, go ahead of the header, because the
    last .param wins and the corner's wire must.
    """
    lines = bench_text.splitlines()
    body = lines[1:]
    try:
        control = body.index(".control")
        first_op = body.index("op", control)
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    except ValueError as exc:
        raise spice.SpiceError(f"{DECK.name}: no .control, op or .end line") from exc
    parameters = [f".param rscale={scale:g}", f".param cscale={scale:g}"]
    text = [lines[0] + f", passives at {scale:g}", *body[:control],
            f".include {header}", *parameters, f".include {netlist}", *SCALE_PROBES,
            *body[control:first_op + 1], *SCALE_ECHO,
            *body[first_op + 1:end], *parameters, ".end"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def peaking(log_text, scale, wire=1.0):
    """Peaking of one run; the run must show that it used the requested scales and wire."""
    values = spice.measures(log_text, ["rscale_used", "cscale_used", "wire_used", "peaking_db"])
    for name, wanted in (("rscale_used", scale), ("cscale_used", scale), ("wire_used", wire)):
        if abs(values[name] - wanted) > 1e-6:
            raise spice.SpiceError(f"{name} is {values[name]:g}, not {wanted:g}")
    if len(re.findall(r"^\s*peaking_db\s*=", log_text, re.MULTILINE)) != 1:
        raise spice.SpiceError("peaking_db printed more than once")
    return values["peaking_db"]


def worst(peakings):
    """Name and value of the lowest peaking."""
    if not peakings:
        raise spice.SpiceError("no peaking to compare")
    name = min(peakings, key=peakings.get)
    return name, peakings[name]


def main():
    setting = spice.signoff_corner("ctle_crossed")
    wire = spice.corner_wire()
    folder = setting["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    if not DECK.is_file():
        raise spice.SpiceError(f"bench deck missing: {DECK}")
    bench_text = DECK.read_text()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    peakings = {}
    for name, scale in EXTREMES.items():
        log = spice.run(deck(bench_text, setting["header"], setting["netlist"], scale),
                        folder, f"ctle_{name}")
        peakings[name] = peaking(log, scale, wire)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in peakings.items():
        print(f"peaking_{name}_db = {value:.6g}")
    print(f"peaking_worst_db = {worst(peakings)[1]:.6g}")
    print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as exc:
        sys.exit(f"ctle_crossed: {exc}")
