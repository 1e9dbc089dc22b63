# ==============================================================================
# characterise.py    comparator thresholds of one seed at a corner
# ==============================================================================

import dataclasses
import resource

import numpy as np

from model import mismatch
from model.operating_point import OperatingPoint, operating_point, start_state
from model.spice import SpiceError
from model.threshold_search import CharacterisationPlan, TrimmedPlan, run_plan
from model.trim_line import EVERY, threshold_at, write_thresholds


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# ------------------------------------------------------------------------------
# One seed at one corner
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Characterisation:
    seed: int
    thresholds: dict            # (slice, comparator): [(code, V)], codes rising
    taps: np.ndarray            # ladder thresholds, V
    ctle_codes: list            # CTLE trim codes
    ctle_outputs: np.ndarray    # CTLE output differential at each code, V
    output_common: float        # CTLE output common mode at CTLE code 0, V
    conversions: int            # conversions simulated in the threshold session
    cpu_seconds: float          # operating point, start runs and session
    operating: OperatingPoint = None

    def threshold(self, index, comparator, code):
        return threshold_at(self.thresholds[(index, comparator)], code)

    def raw_offsets(self):
        """Code-0 threshold less its tap, for every comparator, V."""
        offsets = {}
        for (index, comparator), points in self.thresholds.items():
            found = dict(points)
            if 0 not in found:
                raise SpiceError(f"slice {index} comparator {comparator} has no code-0 threshold")
            offsets[(index, comparator)] = found[0] - self.taps[comparator - 1]
        return offsets


def characterise(setting, seed, state=None, name=None):
    """Operating point, and each comparator's threshold at code 0 and at codes near the one
    that nulls its offset, for one mismatch seed at the setting's corner.

    state is a start state from start_state(), which one corner's seeds can share; without
    it the two start runs are made here.
    """
    before = cpu_seconds()
    name = name or f"seed_{seed}"
    lane = mismatch.draw(seed)
    operating = operating_point(setting, lane, f"{name}_ctle_trim")
    if state is None:
        state = start_state(setting, operating, f"{name}_start")
    plan = CharacterisationPlan(operating.taps, lane)
    conversions, _ = run_plan(setting, lane, operating.output_common, plan, state, f"{name}_thresholds")
    if plan.failed:
        raise SpiceError("threshold searches failed:\n" + "\n".join(item.history() for item in plan.failed))
    thresholds = plan.thresholds()
    if len(thresholds) != len(EVERY):
        raise SpiceError(f"{len(EVERY) - len(thresholds)} comparators have no thresholds")
    write_thresholds(setting["folder"] / f"{name}_thresholds.csv", thresholds)
    return Characterisation(seed=seed, thresholds=thresholds, taps=operating.taps.copy(),
                            ctle_codes=list(operating.codes), ctle_outputs=operating.outputs.copy(),
                            output_common=operating.output_common, conversions=conversions,
                            cpu_seconds=cpu_seconds() - before, operating=operating)


@dataclasses.dataclass
class Trimmed:
    codes: dict                 # (slice, comparator): trim code
    brackets: dict              # (slice, comparator): (highest level read low, lowest read high), V
    taps: np.ndarray
    conversions: int
    cpu_seconds: float

    def offsets(self):
        """Bracket midpoint less its tap, for every comparator, V."""
        return {key: (low + high) / 2 - self.taps[key[1] - 1] for key, (low, high) in self.brackets.items()}

    def bounds(self):
        """Bracket edge farther from the tap, as an offset magnitude, for every comparator, V."""
        return {key: max(abs(low - self.taps[key[1] - 1]), abs(high - self.taps[key[1] - 1]))
                for key, (low, high) in self.brackets.items()}


def measure_trimmed(setting, seed, characterisation, codes, ctle_code=0, state=None, name=None):
    """Threshold of every comparator at its given code, through the track switch with the
    input at the CTLE output common mode of ctle_code, read to a TRIMMED_RESOLUTION bracket."""
    before = cpu_seconds()
    name = name or f"seed_{seed}"
    operating = characterisation.operating
    if operating is None:
        raise ValueError("the characterisation carries no operating point")
    if state is None:
        state = start_state(setting, operating, f"{name}_start")
    predicted = {key: characterisation.threshold(*key, codes[key]) for key in EVERY}
    plan = TrimmedPlan(codes, predicted)
    common_mode = float(operating.common[operating.codes.index(ctle_code)])
    conversions, _ = run_plan(setting, mismatch.draw(seed), common_mode, plan, state, f"{name}_trimmed")
    if plan.failed:
        raise SpiceError("trimmed threshold searches failed:\n" + "\n".join(item.history() for item in plan.failed))
    if len(plan.found) != len(EVERY):
        raise SpiceError(f"{len(EVERY) - len(plan.found)} trimmed thresholds not found")
    return Trimmed(codes=dict(plan.trims), brackets=dict(plan.found), taps=characterisation.taps.copy(),
                   conversions=conversions, cpu_seconds=cpu_seconds() - before)
