# ==============================================================================
# decoder.py    block-parallel fixed-point Viterbi decoder
# ==============================================================================

import numba
import numpy as np

# ------------------------------------------------------------------------------
# Formats
# ------------------------------------------------------------------------------
#
# Quantity           Symbol  Format                        Bound
# flash code         c       3-bit unsigned                0 .. 7
# sample             r       2c - 7, 4-bit signed          -7 .. 7, odd
# tap register       h_q     16 h rounded, 8-bit signed    -128 .. 127, saturated
# main cursor        h_q0    as decoded, 7-bit unsigned    0 .. 127, saturated
# post-cursors       h_q1-3  as decoded, 7-bit signed      -64 .. 63, saturated
# matched filter     z_q     13-bit signed, unit 1/16      |z_q| <= 2233
# autocorrelation    s_c     11-bit signed, unit 1/8       s_q / 32 rounded half up
# ISI term           isi     12-bit signed, unit 1/8       |isi| <= 1146
# branch             bm      13-bit signed, unit 1/8       b = +1: z_q - isi, b = -1: isi
# path metric        pm      16-bit modulo, unit 1/8       see below
#
# Taps are in units of r. The branch metric b z - b sum(s_j b_j) is carried
# with z added to every branch, which no difference sees: (1 + b) z - b isi,
# with z = z_q / 16 and isi in units of 1/8, so the unit of the metric is 1/8.
#
# Path metric width. Any state reaches any other in three steps, so the
# metrics of one step never spread by more than three steps' branch ranges
# (|z_q| + 2 max|isi| each), and the two candidates of a compare differ by
# at most that plus 2|s_c3|. Over the saturated format this is
# 3 * (2233 + 2 * 1146) + 2 * 254 = 14083 < 2^15, so 16-bit metrics compared
# by their wrapped difference decide exactly as unbounded ones, for every
# block length.
#
# metric_bound() gives the bound for a given tap set and metric_ranges() the
# figures observed on a stream.
#
# Decisions. Every state keeps a survivor register of its path's compare
# decisions, b(k-3) in bit 0 back to b(k-25) in bit 22, because the state
# index itself holds b(k), b(k-1) and b(k-2). At step k a state's register
# becomes its chosen predecessor's, shifted up by one with the new decision
# in bit 0, and symbol k - LOOK_AHEAD is read from the top bit of the best
# state's register. Near the end of the stream, where a block has fewer than
# LOOK_AHEAD symbols after it, the rest of the block is read from the path of
# the best final state.
#
# Ties. On equal candidates the predecessor with b(k-3) = -1 wins. On equal
# metrics the lowest state index is the best, at every step.

TAP_COUNT         = 4
TAP_FRACTION_BITS = 4
TAP_BITS          = 8
TAP_MIN           = -(1 << (TAP_BITS - 1))
TAP_MAX           = (1 << (TAP_BITS - 1)) - 1
MAIN_MIN          = 0
MAIN_MAX          = 127
POST_MIN          = -64
POST_MAX          = 63
CORRELATION_SHIFT = 5
CODE_MAX          = 7
SAMPLE_MAX        = 7
METRIC_BITS       = 16
STATES            = 8

BLOCK             = 64
BLOCKS_ALLOWED    = (64, 128)
PRE_RUN           = 16
LOOK_AHEAD        = 25

# ------------------------------------------------------------------------------
# Inputs and fixed-point terms
# ------------------------------------------------------------------------------


def check_codes(codes):
    """Codes as int64, or ValueError for anything but integers 0..7."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D array")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.issubdtype(codes.dtype, np.floating) or not np.isfinite(codes).all():
            raise ValueError("codes must be integers 0..7")
        if (codes != np.round(codes)).any():
            raise ValueError("codes must be integers 0..7")
    codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() > CODE_MAX:
        raise ValueError("codes must be integers 0..7")
    return codes


def check_taps_q(taps_q):
    """Fixed-point taps as int64, or ValueError outside the 8-bit format."""
    taps_q = np.asarray(taps_q)
    if taps_q.shape != (TAP_COUNT,) or not np.issubdtype(taps_q.dtype, np.integer):
        raise ValueError(f"taps must be {TAP_COUNT} integers")
    if taps_q.min() < TAP_MIN or taps_q.max() > TAP_MAX:
        raise ValueError(f"taps must lie in {TAP_MIN}..{TAP_MAX}")
    return taps_q.astype(np.int64)


def quantize_taps(taps):
    """Taps in units of r to 8-bit fixed point, rounded half up and saturated."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAP_COUNT,) or not np.isfinite(taps).all():
        raise ValueError(f"taps must be {TAP_COUNT} finite numbers")
    scaled = np.floor(taps * (1 << TAP_FRACTION_BITS) + 0.5)
    return np.clip(scaled, TAP_MIN, TAP_MAX).astype(np.int64)


def saturate_taps(taps_q):
    """Register taps clipped to the decoder's format, h0 to 0..127, h1..h3 to -64..63."""
    taps_q = check_taps_q(taps_q)
    low = np.array([MAIN_MIN] + [POST_MIN] * (TAP_COUNT - 1))
    high = np.array([MAIN_MAX] + [POST_MAX] * (TAP_COUNT - 1))
    return np.clip(taps_q, low, high).astype(np.int64)


def samples(codes):
    """Flash codes to samples r = 2c - 7."""
    return 2 * check_codes(codes) - CODE_MAX


def flash_codes(levels):
    """Codes of a 3-bit flash for levels in units of r (LSB = 2).

    The thresholds sit at 0, +-2, +-4 and +-6, and a level exactly on a
    threshold reads low.
    """
    levels = np.asarray(levels, dtype=float)
    if not np.isfinite(levels).all():
        raise ValueError("levels must be finite")
    thresholds = np.arange(-6, 7, 2)
    return (levels[..., None] > thresholds).sum(axis=-1).astype(np.int64)


def autocorrelation(taps_q):
    """s_q1..s_q3 of the fixed-point taps, unit 1/256."""
    taps_q = check_taps_q(taps_q)
    return np.array([np.dot(taps_q[: TAP_COUNT - j], taps_q[j:])
                     for j in range(1, TAP_COUNT)], dtype=np.int64)


def matched_filter(codes, taps_q):
    """z_q(k) = sum h_q(j) r(k+j), unit 1/16. Samples past the end count as 0."""
    r = np.concatenate([samples(codes), np.zeros(TAP_COUNT - 1, np.int64)])
    taps_q = check_taps_q(taps_q)
    count = r.size - TAP_COUNT + 1
    return sum(taps_q[j] * r[j: j + count] for j in range(TAP_COUNT))


def correlation(taps_q):
    """Autocorrelation of the saturated taps in units of 1/8, rounded half up."""
    s_q = autocorrelation(saturate_taps(taps_q))
    half = 1 << (CORRELATION_SHIFT - 1)
    return (s_q + half) >> CORRELATION_SHIFT


def isi_table(s_q):
    """sum s(j) b(k-j) for each state, state = 4 u1 + 2 u2 + u3, b = 2u - 1."""
    table = np.zeros(STATES, dtype=np.int64)
    for state in range(STATES):
        past = [2 * ((state >> shift) & 1) - 1 for shift in (2, 1, 0)]
        table[state] = int(np.dot(s_q, past))
    return table


def branch_metric(r, b, past, s):
    """Floating-point branch metric b r - b sum s_j b(k-j), to be maximised."""
    return b * r - b * sum(s_j * b_j for s_j, b_j in zip(s, past))


def slicer(codes):
    """Sign decisions of the codes, as bits."""
    return (check_codes(codes) > CODE_MAX // 2).astype(np.uint8)


def metric_bound(taps_q=None):
    """Largest compare difference, and the path-metric width that holds it.

    Without taps the bound is taken over the saturated format, with every tap
    and autocorrelation term at its largest magnitude at once.
    """
    if taps_q is None:
        magnitudes = np.array([MAIN_MAX] + [-POST_MIN] * (TAP_COUNT - 1), dtype=np.int64)
        s_q = np.array([np.dot(magnitudes[: TAP_COUNT - j], magnitudes[j:])
                        for j in range(1, TAP_COUNT)], dtype=np.int64)
        s_c = (s_q + (1 << (CORRELATION_SHIFT - 1))) >> CORRELATION_SHIFT
    else:
        magnitudes = np.abs(saturate_taps(taps_q))
        s_c = np.abs(correlation(taps_q))
    matched = SAMPLE_MAX * int(magnitudes.sum())
    step_range = matched + 2 * int(s_c.sum())
    bound = (TAP_COUNT - 1) * step_range + 2 * int(s_c[-1])
    return bound, bound.bit_length() + 1

# ------------------------------------------------------------------------------
# Trellis kernels
# ------------------------------------------------------------------------------
#
# The kernels compile without a cache, so that no compiled file is written
# into the source tree.


@numba.njit(cache=False)
def _wrap(value, width):
    if width == 0:
        return value
    half = np.int64(1) << (width - 1)
    return ((value + half) & (2 * half - 1)) - half


@numba.njit(cache=False)
def _add_compare_select(metrics, z, isi, width, row, stats):
    update = np.empty(STATES, np.int64)
    for state in range(STATES):
        low = (state & 3) << 1
        high = low | 1
        if state >> 2:
            branch_low = z - isi[low]
            branch_high = z - isi[high]
        else:
            branch_low = isi[low]
            branch_high = isi[high]
        stats[2] = max(stats[2], abs(branch_low), abs(branch_high))
        candidate_low = _wrap(metrics[low] + branch_low, width)
        candidate_high = _wrap(metrics[high] + branch_high, width)
        difference = _wrap(candidate_high - candidate_low, width)
        stats[1] = max(stats[1], abs(difference))
        row[state] = difference > 0
        update[state] = candidate_high if row[state] else candidate_low
    metrics[:] = update

    # observed ranges
    for state in range(STATES):
        stats[3] = max(stats[3], abs(metrics[state]))
        for other in range(state):
            stats[0] = max(stats[0], abs(_wrap(metrics[state] - metrics[other], width)))


@numba.njit(cache=False)
def _best(metrics, width):
    best = 0
    for state in range(1, STATES):
        if _wrap(metrics[state] - metrics[best], width) > 0:
            best = state
    return best


@numba.njit(cache=False)
def _path_bit(state, survivor, age):
    """b(k - age) on the path that ends in state at step k."""
    if age < 3:
        return (state >> (2 - age)) & 1
    return (survivor >> (age - 3)) & 1


@numba.njit(cache=False)
def _decode_blocks(z, isi, block, pre, post, width, stats):
    count = z.size
    decided = np.zeros(count, np.uint8)
    top = post - 3
    mask = (np.int64(1) << (post - 2)) - 1
    metrics = np.zeros(STATES, np.int64)
    survivors = np.zeros(STATES, np.int64)
    exchanged = np.zeros(STATES, np.int64)
    row = np.zeros(STATES, np.int64)
    for first in range(0, count, block):
        last = min(first + block, count)
        start = max(first - pre, 0)
        stop = min(last + post, count)
        metrics[:] = 0
        survivors[:] = 0

        for t in range(start, stop):
            _add_compare_select(metrics, z[t], isi, width, row, stats)

            # register exchange
            for state in range(STATES):
                predecessor = ((state & 3) << 1) | row[state]
                exchanged[state] = ((survivors[predecessor] << 1) | row[state]) & mask
            survivors[:] = exchanged

            # b(t - post) of the best path
            if t - post >= first:
                decided[t - post] = (survivors[_best(metrics, width)] >> top) & 1

        # stream end
        best = _best(metrics, width)
        for k in range(max(stop - post, first), last):
            decided[k] = _path_bit(best, survivors[best], stop - 1 - k)
    return decided


@numba.njit(cache=False)
def _decode_whole(z, isi, width, stats):
    count = z.size
    rows = np.empty((count, STATES), np.uint8)
    metrics = np.zeros(STATES, np.int64)
    for t in range(count):
        _add_compare_select(metrics, z[t], isi, width, rows[t], stats)

    decided = np.zeros(count, np.uint8)
    state = _best(metrics, width)
    for t in range(count - 1, -1, -1):
        decided[t] = state >> 2
        state = ((state & 3) << 1) | rows[t, state]
    return decided

# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------


def _prepare(codes, taps_q, width):
    taps_q = saturate_taps(taps_q)
    metric = matched_filter(codes, taps_q)
    isi = isi_table(correlation(taps_q))
    if width is None:
        width = 0
    elif not 2 <= int(width) <= 62:
        raise ValueError(f"metric width must be 2..62 bits, got {width}")
    return np.ascontiguousarray(metric, dtype=np.int64), isi, int(width)


def decode(codes, taps_q, block=BLOCK, width=METRIC_BITS):
    """Block-parallel decisions (bits) of a code stream.

    Block n decides symbols nB .. nB+B-1. It starts PRE_RUN symbols earlier
    with equal metrics and runs LOOK_AHEAD symbols past its end, and symbol k
    is read from the survivor register of the best state at step k +
    LOOK_AHEAD. The first block starts at symbol 0, and a block cut short by
    the end of the stream reads its remaining symbols from the path of the
    best final state. width=None runs unbounded int64 metrics.
    """
    if block not in BLOCKS_ALLOWED:
        raise ValueError(f"block length must be one of {BLOCKS_ALLOWED}, got {block}")
    metric, isi, width = _prepare(codes, taps_q, width)
    stats = np.zeros(4, np.int64)
    return _decode_blocks(metric, isi, block, PRE_RUN, LOOK_AHEAD, width, stats)


def decode_whole(codes, taps_q, width=METRIC_BITS):
    """Decisions of one trellis over the whole stream, traced back from its end."""
    metric, isi, width = _prepare(codes, taps_q, width)
    stats = np.zeros(4, np.int64)
    return _decode_whole(metric, isi, width, stats)


def metric_ranges(codes, taps_q, block=BLOCK):
    """Observed ranges of unbounded metrics, block-parallel or (block=None) whole.

    Returns the largest path-metric spread within a step, compare difference,
    branch-metric magnitude and path-metric magnitude.
    """
    metric, isi, _ = _prepare(codes, taps_q, None)
    stats = np.zeros(4, np.int64)
    if block is None:
        _decode_whole(metric, isi, 0, stats)
    else:
        if block not in BLOCKS_ALLOWED:
            raise ValueError(f"block length must be one of {BLOCKS_ALLOWED}, got {block}")
        _decode_blocks(metric, isi, block, PRE_RUN, LOOK_AHEAD, 0, stats)
    return {"spread": int(stats[0]), "compare": int(stats[1]),
            "branch": int(stats[2]), "path": int(stats[3])}
