# ==============================================================================
# logic_run.py    lane_logic training on a characterised link
# ==============================================================================

import dataclasses
import json
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))

import logic  # noqa: E402
import logic_link  # noqa: E402

LINK_SEED             = 1         # noise and far-end draws of the link, not a mismatch seed
HOLD_NOISE_V          = 1.7e-3    # 1.5 mV input noise and 0.83 mV kT/C, summed in power
INTERPOLATION_ERROR_V = 0.5e-3    # bracket width of the threshold search
LATENCY_WORDS         = 3
MAX_CYCLES            = 20000
TAP_TOLERANCE         = 2

UNFINISHED = "unfinished"


class LogicRunError(RuntimeError):
    """The logic did not build, or its simulation left no readable result."""

# ------------------------------------------------------------------------------
# Characterised table
# ------------------------------------------------------------------------------


@dataclasses.dataclass
class Table:
    """What the link takes from characterisation, in volts at the hold node.

    thresholds    {(slice, comparator): [(signed trim code, threshold), ...]}, slice 0 to 3,
                  comparator 1 to 7, codes within -31 .. 31, two or more codes each
    taps          the 7 ladder thresholds, rising; the cal bus carries taps[k - 1] for cal_sel k
    ctle_codes    signed CTLE trim codes within -15 .. 15
    ctle_outputs  CTLE output differential at each of ctle_codes with the far end idle
    pulse         held-value pulse, one pre-cursor, the main cursor, then any post-cursors
    noise         rms noise of each held value
    interpolation_error  allowance on top of one trim step when trims are judged

    Thresholds and CTLE outputs are piecewise linear between the codes given and
    straight lines beyond the end ones. A positive code raises the threshold or
    the held value, as model.trim_line.trim_bits sets the sign bit.
    """
    thresholds: dict
    taps: list
    ctle_codes: list
    ctle_outputs: list
    pulse: list = None
    noise: float = None
    interpolation_error: float = INTERPOLATION_ERROR_V


def as_table(source):
    """Table from a Table, a mapping or an object with the same names."""
    if isinstance(source, Table):
        return source
    names = [field.name for field in dataclasses.fields(Table)]
    required = names[:4]
    if isinstance(source, Mapping):
        values = {name: source[name] for name in names if name in source}
    else:
        values = {name: getattr(source, name) for name in names if hasattr(source, name)}
    missing = [name for name in required if name not in values]
    if missing:
        raise logic_link.CaseError(f"the table lacks {', '.join(missing)}")
    return Table(**values)


def _millivolts(values, name):
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as problem:
        raise logic_link.CaseError(f"{name} is not a list of numbers") from problem
    return [1e3 * float(value) for value in array]


def _code(value):
    if (isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer, float, np.floating))
            or not np.isfinite(value)):
        raise logic_link.CaseError(f"trim code {value!r} is not a number")
    return int(value) if float(value) == int(value) else float(value)


def measured_entry(table):
    """The case's measured object, in mV."""
    if not isinstance(table.thresholds, Mapping):
        raise logic_link.CaseError("thresholds must map (slice, comparator) to (code, volts) points")
    entries = []
    for key, points in sorted(table.thresholds.items(), key=lambda item: str(item[0])):
        try:
            slice_index, comparator = (int(value) for value in key)
            pairs = [(_code(code), 1e3 * float(volts)) for code, volts in points]
        except (TypeError, ValueError) as problem:
            raise logic_link.CaseError(f"threshold entry {key!r} is garbled") from problem
        entries.append({"slice": slice_index, "comparator": comparator, "points": pairs})
    try:
        interpolation_error = float(table.interpolation_error)
    except (TypeError, ValueError) as problem:
        raise logic_link.CaseError("interpolation_error must be a number") from problem
    return {
        "taps_mv": _millivolts(table.taps, "taps"),
        "thresholds_mv": entries,
        "ctle_codes": [_code(code) for code in table.ctle_codes],
        "ctle_outputs_mv": _millivolts(table.ctle_outputs, "ctle_outputs"),
        "interpolation_error_mv": 1e3 * interpolation_error,
    }


def case_text(table, stop, seed, noise_v, decode_bits, latency_words=LATENCY_WORDS, max_cycles=MAX_CYCLES):
    """JSON of a case of the logic bench on a characterised table."""
    table = as_table(table)
    if noise_v is None:
        noise_v = HOLD_NOISE_V if table.noise is None else table.noise
    if stop == "calibration":
        # the far end idles through both trim searches, so no pulse is needed
        pulse_mv, far_end = [0.0, 1.0], "idle"
        pulse_source = "Unused, because the far end idles until the trim searches end."
    else:
        if table.pulse is None:
            raise logic_link.CaseError("training needs the held-value pulse")
        pulse_mv, far_end = _millivolts(table.pulse, "pulse"), "prbs7"
        pulse_source = "Held-value pulse of the characterised link, one pre-cursor first."
    case = {
        "name": f"characterised_{stop}",
        "seed": int(seed),
        "far_end": far_end,
        "stop": stop,
        "pulse_mv": pulse_mv,
        "noise_mv": 1e3 * float(noise_v),
        "control_latency_words": int(latency_words),
        "max_cycles": int(max_cycles),
        "measured": measured_entry(table),
        "expect": {"outcome": "done", "checked_bits": int(decode_bits), "tap_tolerance": TAP_TOLERANCE},
        "sources": {
            "seed": "Seed of the link's noise and far-end draws, apart from the transistor mismatch seed.",
            "pulse_mv": pulse_source,
            "noise_mv": "Noise of each held value as handed to model.logic_run.",
            "measured": "Thresholds, ladder taps and CTLE outputs of the characterised link.",
        },
    }
    return json.dumps(case, indent=1)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Found:
    failure: str                 # "none" when the run ended where it was asked to
    failure_code: int
    comparator_trims: np.ndarray # signed, [slice][comparator - 1]
    ctle_trim: int               # signed
    taps: tuple                  # 8-bit fixed point as decoder.quantize_taps, None before LMS ends
    main_cursor_delay: int       # codes from a symbol sent to the code carrying it in h0
    lag_register: int
    cycles: int
    decoded_errors: int
    checked_bits: int
    failed_checks: tuple
    cpu_seconds: float

    @property
    def ok(self):
        return self.failure == "none"


def _runner(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = Path(folder) / "sim_build"
    sources = logic.SOURCES + logic.DECODER_SOURCES
    try:
        runner.build(sources=[str(path) for path in sources], hdl_toplevel="lane_logic",
                     build_dir=str(build_dir), timescale=("1ps", "1ps"), always=False,
                     log_file=str(Path(folder) / "build.log"))
    except (Exception, SystemExit) as problem:
        raise LogicRunError(f"lane_logic did not compile, see {folder}/build.log: {problem}") from problem
    return runner


def run_case(text, folder, name):
    """Run one case of the logic bench in folder and return its result object.

    A folder holds one build and one run at a time.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_path = folder / f"{name}_case.json"
    result_path = folder / f"{name}_result.json"
    case_path.write_text(text)
    logic_link.load_case(case_path)
    result_path.unlink(missing_ok=True)

    runner = _runner(folder)
    try:
        logic.run_test(runner, folder, case_path, result_path, name)
    except SystemExit:
        # a failed check ends the cocotb test, and the result file tells it from a crash
        pass
    result = logic.read_result(result_path)
    if result is None:
        raise LogicRunError(f"the {name} run left no result, see {folder}/{name}.log")
    return result


def _found(result, stop, cpu):
    try:
        cycles = result["cycles"]
        failure = result["failure"] if cycles is not None else UNFINISHED
        trims = np.array(result["comparator_trims"], dtype=np.int64)
        if trims.shape != (logic_link.SLICES, logic_link.COMPARATORS):
            raise ValueError("comparator trims of the wrong shape")
        estimated = stop == "estimate" and failure == "none"
        return Found(
            failure=failure,
            failure_code=int(result["failure_code"]),
            comparator_trims=trims,
            ctle_trim=int(result["ctle_trim"]),
            taps=tuple(int(tap) for tap in result["taps"]) if estimated else None,
            main_cursor_delay=result.get("main_cursor_delay"),
            lag_register=int(result["lag_register"]),
            cycles=cycles,
            decoded_errors=result.get("decoded_errors"),
            checked_bits=int(result.get("checked_bits", 0)),
            failed_checks=tuple(name for name, check in result["checks"].items() if not check.get("pass")),
            cpu_seconds=cpu)
    except (KeyError, TypeError, ValueError) as problem:
        raise LogicRunError(f"the logic result is garbled: {problem}") from problem


def train(table, folder, seed=LINK_SEED, noise_v=None, decode_bits=0, latency_words=LATENCY_WORDS):
    """Train lane_logic on the table's link to the end of LMS.

    With decode_bits, the decoder then runs over at least that many PRBS7 bits
    and their errors are counted. noise_v, when given, replaces the table's
    noise, and HOLD_NOISE_V serves where neither is. A failed training returns
    its failure, and only a build or simulator crash raises.
    """
    before = logic.cpu_seconds()
    text = case_text(table, "estimate", seed, noise_v, decode_bits, latency_words)
    result = run_case(text, folder, "train")
    return _found(result, "estimate", logic.cpu_seconds() - before)


def calibrate(table, folder, seed=LINK_SEED, noise_v=None, latency_words=LATENCY_WORDS):
    """Comparator and CTLE trims only, the run ending where alignment would start."""
    before = logic.cpu_seconds()
    text = case_text(table, "calibration", seed, noise_v, 0, latency_words)
    result = run_case(text, folder, "calibrate")
    return _found(result, "calibration", logic.cpu_seconds() - before)
