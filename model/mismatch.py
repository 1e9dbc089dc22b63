# ==============================================================================
# mismatch.py    seeded threshold offsets of every input pair
# ==============================================================================

import dataclasses

import numpy as np

# ------------------------------------------------------------------------------
# Seeds and pair sizes
# ------------------------------------------------------------------------------
NAMED_SEED     = 7001                        # model and lane, every corner
OFFSET_SEEDS   = (7002, 7003, 7004, 7005)    # offset bench
SIGMA_PER_FIN  = 40e-3                       # V times sqrt(nfin)

SLICES         = 4
COMPARATORS    = 7
COMPARATOR_FIN = 16
CTLE_FIN       = 675


def sigma(nfin):
    """Threshold sigma of one transistor of nfin fins."""
    if nfin <= 0:
        raise ValueError(f"a transistor has at least one fin, not {nfin}")
    return SIGMA_PER_FIN / np.sqrt(nfin)


@dataclasses.dataclass(frozen=True)
class Draw:
    seed: int
    signal: np.ndarray       # delvtrand of each signal pair [slice, comparator - 1], V
    reference: np.ndarray    # delvtrand of each reference pair, V
    ctle: float              # delvtrand of the CTLE pair, V


def draw(seed):
    """One lane's offsets; the order of the draws is fixed, so a seed always gives the same lane."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"a mismatch seed is a non-negative integer, not {seed!r}")
    generator = np.random.Generator(np.random.PCG64(int(seed)))
    comparator_sigma = sigma(COMPARATOR_FIN)
    pairs = generator.normal(0.0, comparator_sigma, size=(SLICES, COMPARATORS, 2))
    ctle = float(generator.normal(0.0, sigma(CTLE_FIN)))
    return Draw(seed=int(seed), signal=pairs[:, :, 0].copy(), reference=pairs[:, :, 1].copy(),
                ctle=ctle)


def zero():
    """A lane without mismatch."""
    empty = np.zeros((SLICES, COMPARATORS))
    return Draw(seed=-1, signal=empty, reference=empty.copy(), ctle=0.0)


# ------------------------------------------------------------------------------
# Instance parameters
# ------------------------------------------------------------------------------

def slice_parameters(lane, index):
    """Parameters of one slice instance (dvt_sig_k, dvt_ref_k)."""
    if index not in range(SLICES):
        raise ValueError(f"slice index {index} is outside 0 to {SLICES - 1}")
    values = {}
    for k in range(1, COMPARATORS + 1):
        values[f"dvt_sig_{k}"] = float(lane.signal[index, k - 1])
        values[f"dvt_ref_{k}"] = float(lane.reference[index, k - 1])
    return values


def front_end_parameters(lane):
    """Parameters of a front_end or lane instance (s<i>_dvt_sig_k, s<i>_dvt_ref_k, ctle_dvt)."""
    values = {}
    for index in range(SLICES):
        for name, value in slice_parameters(lane, index).items():
            values[f"s{index}_{name}"] = value
    values["ctle_dvt"] = float(lane.ctle)
    return values


def parameter_text(values):
    """name=value pairs for a SPICE instance line, in volts."""
    return " ".join(f"{name}={value:.6e}" for name, value in values.items())
