# ==============================================================================
# trim_line.py    trim codes, trim lines and threshold tables
# ==============================================================================

import dataclasses
from pathlib import Path

import numpy as np

from model import mismatch
from model.spice import SpiceError

# ------------------------------------------------------------------------------
# Trim settings
# ------------------------------------------------------------------------------
COMPARATOR_TRIM_BITS = 6
CTLE_TRIM_BITS       = 5
LARGEST_TRIM         = 2 ** (COMPARATOR_TRIM_BITS - 1) - 1

SLICES      = mismatch.SLICES
COMPARATORS = mismatch.COMPARATORS
EVERY       = tuple((index, comparator) for index in range(SLICES)
                    for comparator in range(1, COMPARATORS + 1))


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def trim_bits(code, bits):
    """Bit values, LSB first, of a sign-magnitude trim code; the top bit is the sign (1 for a
    positive code)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"a trim code is an integer, not {code!r}")
    largest = 2 ** (bits - 1) - 1
    if abs(code) > largest:
        raise ValueError(f"trim code {code} is outside -{largest} to {largest}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(bits - 1)] + [1 if code > 0 else 0]


def code_name(code):
    return f"p{code}" if code >= 0 else f"m{-code}"


# ------------------------------------------------------------------------------
# Trim lines
# ------------------------------------------------------------------------------

def _line_points(points):
    """Measured (code, threshold) pairs, sorted by code and checked."""
    if not points or any(len(point) != 2 for point in points):
        raise SpiceError("a trim line needs (code, threshold) pairs")
    codes = [point[0] for point in points]
    values = np.array([point[1] for point in points], dtype=float)
    for code in codes:
        trim_bits(code, COMPARATOR_TRIM_BITS)
    if len(set(codes)) != len(codes):
        raise SpiceError(f"a trim code is measured twice: {sorted(codes)}")
    if len(codes) < 2:
        raise SpiceError("a trim line needs at least two codes")
    if not np.all(np.isfinite(values)):
        raise SpiceError("a threshold of the trim line is not finite")
    order = np.argsort(codes)
    return np.array(codes, dtype=float)[order], values[order]


def rising_points(points):
    """The measured points that make the trim line.

    Code 0 is measured with the whole slice at code 0 and the further codes with the
    neighbours near their own nulls, and a neighbour's trim moves a threshold by up to 3.5
    mV (design notes, section 6.12), more than one step of an outer comparator. The trim
    rises with its code, so where the code-0 point breaks that rise and at least two
    further codes rise without it, the further codes alone make the line.
    """
    codes, values = _line_points(points)
    if np.all(np.diff(values) > 0):
        return codes, values
    further = codes != 0
    if np.count_nonzero(further) >= 2 and np.all(np.diff(values[further]) > 0):
        return codes[further], values[further]
    return codes, values


def threshold_at(points, code):
    """Threshold at a trim code from the thresholds measured at other codes.

    Between measured codes the line is piecewise linear. Beyond them it runs straight on
    along the outermost two codes of that end.
    """
    trim_bits(code, COMPARATOR_TRIM_BITS)
    codes, values = rising_points(points)
    if code < codes[0]:
        slope = (values[1] - values[0]) / (codes[1] - codes[0])
        return float(values[0] + slope * (code - codes[0]))
    if code > codes[-1]:
        slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2])
        return float(values[-1] + slope * (code - codes[-1]))
    return float(np.interp(code, codes, values))


def null_code(points, target):
    """Code, not rounded, at which the trim line crosses target, clipped to the trim range.

    Where the line crosses more than once, the crossing nearest code 0 is taken.
    """
    codes = list(range(-LARGEST_TRIM, LARGEST_TRIM + 1))
    error = np.array([threshold_at(points, code) - target for code in codes])
    crossings = []
    for index in range(len(codes) - 1):
        if error[index] == 0:
            crossings.append(float(codes[index]))
        elif error[index] * error[index + 1] < 0:
            crossings.append(codes[index] + error[index] / (error[index] - error[index + 1]))
    if error[-1] == 0:
        crossings.append(float(codes[-1]))
    if crossings:
        return min(crossings, key=lambda crossing: (abs(crossing), crossing))
    return float(codes[int(np.argmin(np.abs(error)))])


@dataclasses.dataclass
class TrimFit:
    step: float          # threshold change per LSB of the trim code, V
    intercept: float     # fitted threshold at code 0, V
    full_range: float    # threshold at the largest code less that at the smallest, V
    monotonic: bool      # every larger code gives a higher threshold
    residual: float      # largest distance from the straight line, V


def fit_trim(codes, thresholds):
    """Straight-line fit of threshold against trim code."""
    codes = np.asarray(codes)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.ndim != 1 or codes.shape != thresholds.shape:
        raise SpiceError("trim codes and thresholds missing or of unequal length")
    if codes.size < 2 or np.unique(codes).size != codes.size:
        raise SpiceError("a trim fit needs at least two distinct codes")
    if not np.all(np.isfinite(thresholds)) or not np.all(codes == np.round(codes)):
        raise SpiceError("a trim code or threshold is garbled")
    order = np.argsort(codes)
    codes = codes[order].astype(float)
    thresholds = thresholds[order]
    step, intercept = np.polyfit(codes, thresholds, 1)
    residual = np.max(np.abs(thresholds - (step * codes + intercept)))
    return TrimFit(step=float(step), intercept=float(intercept),
                   full_range=float(thresholds[-1] - thresholds[0]),
                   monotonic=bool(np.all(np.diff(thresholds) > 0)), residual=float(residual))


def worst(values):
    """Index and value of the entry with the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpiceError("no values, or values that are not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values.flat[index])


# ------------------------------------------------------------------------------
# Threshold tables
# ------------------------------------------------------------------------------
TABLE_HEADER = "slice,comparator,code,threshold_mv"


def write_thresholds(path, thresholds):
    """Write {(slice, comparator): [(code, V)]} as CSV in mV."""
    lines = [TABLE_HEADER]
    for (index, comparator), points in sorted(thresholds.items()):
        lines += [f"{index},{comparator},{code},{1e3 * value:.4f}" for code, value in sorted(points)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_thresholds(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"threshold table missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise SpiceError(f"{path}: not a threshold table")
    thresholds = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            index, comparator, code = (int(field) for field in fields[:3])
            value = float(fields[3]) * 1e-3
        except (ValueError, IndexError) as exc:
            raise SpiceError(f"{path}:{number}: unreadable row {line!r}") from exc
        points = thresholds.setdefault((index, comparator), [])
        if (len(fields) != 4 or index not in range(SLICES) or comparator not in range(1, COMPARATORS + 1)
                or not np.isfinite(value) or code in [point[0] for point in points]):
            raise SpiceError(f"{path}:{number}: bad or repeated row {line!r}")
        trim_bits(code, COMPARATOR_TRIM_BITS)
        points.append((code, value))
    if not thresholds:
        raise SpiceError(f"{path}: no thresholds")
    return thresholds

