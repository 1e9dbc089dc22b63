# ==============================================================================
# training_trace.py    trim codes and taps against training cycles
# ==============================================================================

import csv
import dataclasses
from pathlib import Path

import numpy as np

from model import mismatch, trim_line

SLICES          = mismatch.SLICES
COMPARATORS     = mismatch.COMPARATORS
TAPS            = 4
TRIM_LARGEST    = trim_line.LARGEST_TRIM
CTLE_LARGEST    = 2 ** (trim_line.CTLE_TRIM_BITS - 1) - 1
STATE_LARGEST   = 7
TAP_EVERY       = 32        # cycles between rows while no trim moves
TAP_SCALE       = 256       # estimator tap LSBs to one taps_q LSB (16 h)

STATE_NAMES = ("IDLE", "COMPARATORS", "CTLE", "ALIGN", "ESTIMATE", "DECODE", "DONE", "FAILED")
COMPARATOR_COLUMNS = [f"s{index}_c{comparator}" for index in range(SLICES)
                      for comparator in range(1, COMPARATORS + 1)]
TAP_COLUMNS = [f"h{tap}" for tap in range(TAPS)]
COLUMNS = ["cycle", "state", "ctle"] + COMPARATOR_COLUMNS + TAP_COLUMNS


class TraceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Recording
# ------------------------------------------------------------------------------

class Recorder:
    """Keeps a row at every change of state or trim code, and every TAP_EVERY cycles."""

    def __init__(self, every=TAP_EVERY):
        self.every = every
        self.rows = []
        self.held = None
        self.pending = None

    def sample(self, cycle, state, ctle, comparators, taps):
        """comparators: signed codes [slice][comparator - 1]; taps: estimator taps in its own LSBs."""
        codes = tuple(int(code) for row in comparators for code in row)
        if len(codes) != SLICES * COMPARATORS or len(taps) != TAPS:
            raise TraceError(f"cycle {cycle}: {len(codes)} trim codes and {len(taps)} taps")
        row = [int(cycle), int(state), int(ctle), *codes, *(int(tap) / TAP_SCALE for tap in taps)]
        held = row[1:3 + len(codes)]
        if self.held != held or cycle % self.every == 0:
            self.rows.append(row)
            self.held = held
            self.pending = None
        else:
            self.pending = row

    def write(self, path):
        """CSV of the rows kept, the last cycle sampled included."""
        rows = self.rows + ([self.pending] if self.pending else [])
        if not rows:
            raise TraceError("no cycles were sampled")
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow(row[:3 + len(COMPARATOR_COLUMNS)] + [f"{tap:.4f}" for tap in row[-TAPS:]])


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Trace:
    cycles: np.ndarray          # logic clock cycles after reset
    states: np.ndarray          # training state
    ctle: np.ndarray            # signed CTLE trim code
    comparators: np.ndarray     # signed codes [row, slice, comparator - 1]
    taps: np.ndarray            # h0 to h3 in taps_q LSBs (16 h) [row, tap]


def _integer(text, largest, what):
    try:
        value = int(text)
    except ValueError:
        raise TraceError(f"{what} reads {text!r}") from None
    if abs(value) > largest:
        raise TraceError(f"{what} {value} lies outside -{largest} to {largest}")
    return value


def read(path):
    """A trace file; a missing, empty, short or garbled one raises TraceError."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as problem:
        raise TraceError(f"trace {path} unreadable: {problem}") from None
    if not rows or rows[0] != COLUMNS:
        raise TraceError(f"{path}: header is not the trace's columns")
    if len(rows) < 2:
        raise TraceError(f"{path}: no rows")
    cycles, states, ctle, comparators, taps = [], [], [], [], []
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path} line {number}"
        if len(row) != len(COLUMNS):
            raise TraceError(f"{where}: {len(row)} fields where {len(COLUMNS)} are due")
        cycles.append(_integer(row[0], 10 ** 9, f"{where} cycle"))
        state = _integer(row[1], STATE_LARGEST, f"{where} state")
        if state < 0:
            raise TraceError(f"{where}: state {state}")
        states.append(state)
        ctle.append(_integer(row[2], CTLE_LARGEST, f"{where} CTLE trim"))
        comparators.append([_integer(text, TRIM_LARGEST, f"{where} comparator trim")
                            for text in row[3:3 + len(COMPARATOR_COLUMNS)]])
        try:
            values = [float(text) for text in row[-TAPS:]]
        except ValueError:
            raise TraceError(f"{where}: taps read {row[-TAPS:]}") from None
        if not np.all(np.isfinite(values)) or np.any(np.abs(values) > 128):
            raise TraceError(f"{where}: taps {values} outside the 8-bit range")
        taps.append(values)
    cycles = np.array(cycles)
    if cycles[0] < 0 or np.any(np.diff(cycles) <= 0):
        raise TraceError(f"{path}: cycles do not rise")
    return Trace(cycles=cycles, states=np.array(states), ctle=np.array(ctle),
                 comparators=np.array(comparators).reshape(-1, SLICES, COMPARATORS),
                 taps=np.array(taps))
