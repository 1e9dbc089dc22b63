# ==============================================================================
# test_decoder.py    Viterbi decoder checks
# ==============================================================================

import itertools
import time

import numpy as np
import pytest

from model import decoder, prbs, training

# Channel C of Table II of "A Maximum Likelihood Sequence Equalizing
# Architecture Using Viterbi Algorithm for ADC-Based Serial Link", chapter III
CHANNEL_C = np.array([1.0, 0.72, 0.36, 0.21, 0.03])
LEAD      = 8


def link_codes(bits, snr_db=None, seed=0):
    """Flash codes of channel C, levels scaled to +-7, SNR as a power ratio.

    The first LEAD bits only fill the channel memory and give no code.
    """
    symbols = prbs.symbols(bits).astype(float)
    levels = np.convolve(symbols, CHANNEL_C)[: symbols.size]
    if snr_db is not None:
        rng = np.random.default_rng(seed)
        sigma = np.sqrt(np.var(levels[LEAD:]) / 10 ** (snr_db / 10))
        levels = levels + rng.normal(0.0, sigma, levels.size)
    gain = decoder.SAMPLE_MAX / np.abs(CHANNEL_C).sum()
    return decoder.flash_codes(gain * levels)[LEAD:]


def trained_taps(snr_db=None, seed=0, count=4096):
    codes = link_codes(prbs.prbs7(count + LEAD), snr_db, seed)
    alignment = training.align(codes)
    assert alignment.clear
    return training.lms(codes, alignment.lag)[1]


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count + LEAD).astype(np.uint8)

# ------------------------------------------------------------------------------
# Branch metric, Table I
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("r", [0.37, -1.25])
def test_table_one(r):
    s = (0.6, 0.2)
    rows = [(-1, (-1, -1), -r - 0.8),
            (-1, (-1, +1), -r - 0.4),
            (-1, (+1, +1), -r + 0.8),
            (+1, (+1, +1), +r - 0.8)]
    for b, past, expected in rows:
        assert decoder.branch_metric(r, b, past, s) == pytest.approx(expected, abs=1e-12)

    # b_k flipped against the first row
    assert decoder.branch_metric(r, +1, (-1, -1), s) == pytest.approx(r + 0.8, abs=1e-12)

# ------------------------------------------------------------------------------
# Fixed-point terms
# ------------------------------------------------------------------------------


def test_tap_format():
    assert decoder.quantize_taps([3.0, -1.0, 0.03125, -0.03125]).tolist() == [48, -16, 1, 0]
    assert decoder.quantize_taps([7.97, -8.5, 100.0, 0.0]).tolist() == [127, -128, 127, 0]
    with pytest.raises(ValueError):
        decoder.quantize_taps([1.0, np.nan, 0.0, 0.0])
    with pytest.raises(ValueError):
        decoder.check_taps_q([128, 0, 0, 0])


def test_terms_known_answer():
    taps_q = np.array([48, 32, 16, 16])
    assert decoder.autocorrelation(taps_q).tolist() == [48 * 32 + 32 * 16 + 16 * 16,
                                                       48 * 16 + 32 * 16,
                                                       48 * 16]
    codes = np.array([7, 0, 3, 4, 5])
    r = 2 * codes - 7
    z = decoder.matched_filter(codes, taps_q)
    assert z[0] == 48 * r[0] + 32 * r[1] + 16 * r[2] + 16 * r[3]
    assert z[4] == 48 * r[4]
    assert decoder.samples([0, 7]).tolist() == [-7, 7]
    assert decoder.flash_codes([-9.0, -6.0, -5.9, 0.0, 0.1, 6.1]).tolist() == [0, 0, 1, 3, 4, 7]


def test_saturated_format():
    assert decoder.saturate_taps([-5, 100, -100, 3]).tolist() == [0, 63, -64, 3]
    assert decoder.saturate_taps([127, -64, 63, -128]).tolist() == [127, -64, 63, -64]
    # 48 * 32 + 32 * 16 + 16 * 16 = 2304 is 72 in units of 1/8; 1280 is 40 and 768 is 24
    assert decoder.correlation([48, 32, 16, 16]).tolist() == [72, 40, 24]
    # rounding half up on either sign: 16 -> 1, 15 -> 0, -16 -> 0, -17 -> -1
    assert decoder.correlation([16, 1, 0, 0]).tolist() == [1, 0, 0]
    assert decoder.correlation([15, 1, 0, 0]).tolist() == [0, 0, 0]
    assert decoder.correlation([16, -1, 0, 0]).tolist() == [0, 0, 0]
    assert decoder.correlation([17, -1, 0, 0]).tolist() == [-1, 0, 0]


def test_width_bound():
    # 3 * (7 * 319 + 2 * (510 + 382 + 254)) + 2 * 254
    assert decoder.metric_bound() == (14083, 15)
    assert decoder.METRIC_BITS == 16
    assert decoder.metric_bound()[0] < 2 ** (decoder.METRIC_BITS - 1)
    # 3 * (7 * 111 + 2 * (43 + 6 + 0)) + 0 for the taps of the logic bench
    assert decoder.metric_bound([94, 15, -2, 0]) == (2625, 13)


@pytest.mark.parametrize("codes", [[0, 8], [-1, 3], [1.0, np.nan], [1.5, 2.0], []])
def test_bad_codes_raise(codes):
    with pytest.raises(ValueError):
        decoder.decode(np.array(codes), [48, 32, 16, 16])


def test_bad_block_raises():
    with pytest.raises(ValueError):
        decoder.decode(np.zeros(100, int), [48, 32, 16, 16], block=32)

# ------------------------------------------------------------------------------
# Trellis
# ------------------------------------------------------------------------------


def test_matches_exhaustive_search():
    # every sequence of 9 symbols and 3 unknown ones ahead, float metric
    count = 9
    sequences = np.array(list(itertools.product((-1, 1), repeat=count + 3)))
    rng = np.random.default_rng(11)
    checked = 0
    for _ in range(16):
        codes = rng.integers(0, 8, count)
        taps_q = np.concatenate([rng.integers(0, 128, 1), rng.integers(-60, 61, 3)])
        z = decoder.matched_filter(codes, taps_q) / 16
        s = decoder.correlation(taps_q) / 8

        total = np.zeros(len(sequences))
        for k in range(count):
            past = sequences[:, k + 2::-1][:, :3].T
            total += decoder.branch_metric(z[k], sequences[:, k + 3], past, s)
        expected = (sequences[np.argmax(total), 3:] > 0).astype(np.uint8)
        if np.sort(total)[-2] == total.max():
            continue    # a tie, which the float search does not order
        assert np.array_equal(decoder.decode_whole(codes, taps_q), expected)
        assert np.array_equal(decoder.decode(codes, taps_q), expected)
        checked += 1
    assert checked >= 12


def reference_decode(codes, taps_q, block, exchange=True):
    """Plain block-parallel Viterbi over unbounded integers and whole paths, written apart.

    Metrics are twice the decoder's, less z on every branch: b z - 2 b isi. With
    exchange, symbol k is taken from the best path at step k + 25 and a block cut
    short by the stream's end takes the rest from its best final path; without,
    every block takes its symbols from its best final path (traceback).
    """
    count = len(codes)
    r = [2 * int(code) - 7 for code in codes] + [0, 0, 0]
    h = [min(max(int(tap), low), high) for tap, low, high in zip(taps_q, (0, -64, -64, -64), (127, 63, 63, 63))]
    s = [(sum(h[i] * h[i + j] for i in range(4 - j)) + 16) >> 5 for j in (1, 2, 3)]
    z = [sum(h[j] * r[k + j] for j in range(4)) for k in range(count)]
    states = list(itertools.product((-1, 1), repeat=3))

    def best(metric):
        return max(states, key=lambda state: (metric[state], -states.index(state)))

    decided = [None] * count
    for first in range(0, count, block):
        last = min(first + block, count)
        start = max(first - 16, 0)
        stop = min(last + 25, count)
        metric = {state: 0 for state in states}
        paths = {state: [] for state in states}
        for k in range(start, stop):
            new_metric, new_paths = {}, {}
            for b, b1, b2 in states:
                candidates = []
                for b3 in (-1, 1):
                    value = (metric[(b1, b2, b3)] + b * z[k]
                             - 2 * b * (s[0] * b1 + s[1] * b2 + s[2] * b3))
                    candidates.append((value, (b1, b2, b3)))
                lower, upper = candidates
                value, previous = upper if upper[0] > lower[0] else lower
                new_metric[(b, b1, b2)] = value
                new_paths[(b, b1, b2)] = paths[previous] + [b]
            metric, paths = new_metric, new_paths
            if exchange and first <= k - 25:
                decided[k - 25] = paths[best(metric)][k - 25 - start]
        final = paths[best(metric)]
        for k in range(first, last):
            if decided[k] is None:
                decided[k] = final[k - start]
    return (np.array(decided) > 0).astype(np.uint8)


@pytest.mark.parametrize("block", decoder.BLOCKS_ALLOWED)
def test_matches_reference_schedule(block):
    # Random samples of +-1 against large taps leave paths apart for long, so
    # that decisions hang on the exact window edges and the two rules differ.
    assert (decoder.PRE_RUN, decoder.LOOK_AHEAD) == (16, 25)
    taps_q = np.array([48, 35, 17, 10])
    codes = np.random.default_rng(block).integers(3, 5, 5 * block + 37)
    expected = reference_decode(codes, taps_q, block)
    assert not np.array_equal(expected, reference_decode(codes, taps_q, block, exchange=False))
    assert np.array_equal(decoder.decode(codes, taps_q, block=block), expected)
    assert np.array_equal(decoder.decode(codes, taps_q, block=block, width=None), expected)


def alternating_codes(pair, value, count=200):
    """Alternating samples r = +-1 with one equal pair, r(pair) = r(pair + 1) = value."""
    index = np.arange(count)
    distance = np.where(index <= pair, pair - index, index - pair - 1)
    r = value * (1 - 2 * (distance % 2))
    assert r[pair] == r[pair + 1] == value
    return (r + 7) // 2


@pytest.mark.parametrize("pair, value, span, seen", [
    (88, +1, slice(0, 64), slice(63, 64)),      # last step of block 0 (63 + 25), seen by symbol 63 alone
    (89, +1, slice(0, 64), slice(0, 0)),        # one step past it
    (48, +1, slice(0, 64), slice(23, 64)),      # symbols 23 to 63 of block 0 look 25 ahead onto it
    (48, +1, slice(64, 128), slice(64, 128)),   # first step of block 1 (64 - 16)
    (48, -1, slice(64, 128), slice(64, 128)),
    (47, +1, slice(64, 128), slice(0, 0)),      # one step ahead of it
    (47, -1, slice(64, 128), slice(0, 0)),
])
def test_window_edges(pair, value, span, seen):
    # With taps (1, 1) an alternating r gives z = 0, and the two phases of an
    # alternating b, which end in states 2 and 5, tie at every step until an
    # equal pair of samples picks the one whose b(pair) has the pair's sign.
    # Before that the best state is 2, with b(k) = 0, so a symbol read 25
    # steps back from it (an odd distance) is 1 whatever its place.
    taps_q = [16, 16, 0, 0]
    codes = alternating_codes(pair, value)
    decided = decoder.decode(codes, taps_q)
    index = np.arange(span.start, span.stop)
    phase = ((1 + value) // 2) ^ ((pair - index) % 2)
    expected = np.where((index >= seen.start) & (index < seen.stop), phase, 1)
    assert decided[span].tolist() == expected.tolist()
    assert np.array_equal(decided, reference_decode(codes, taps_q, 64))


def test_exchange_and_traceback_differ_before_a_late_pair():
    # Block 0 with the pair on its last step. Traceback from the block's end
    # sees the pair for every symbol, so it decides the alternating phase
    # 1, 0, 1, ..., 0. Register exchange sees it for symbol 63 alone, and the
    # tie decides 1 for every other symbol, so the two differ on the 31 odd
    # symbols 1 to 61.
    taps_q = [16, 16, 0, 0]
    codes = alternating_codes(88, +1)
    exchange = decoder.decode(codes, taps_q)[:64]
    traceback = reference_decode(codes, taps_q, 64, exchange=False)[:64]
    assert traceback.tolist() == [1, 0] * 32
    assert exchange.tolist() == [1] * 63 + [0]
    assert np.flatnonzero(exchange != traceback).tolist() == list(range(1, 62, 2))


def test_ties_pick_lower_predecessor_and_state():
    # zero taps tie every compare, so the rules alone set the decisions
    decided = decoder.decode(np.full(300, 5), np.zeros(4, np.int64))
    assert not decided.any()


def test_constant_codes_both_polarities():
    taps_q = [48, 32, 16, 16]
    assert decoder.decode(np.full(200, 7), taps_q).all()
    assert not decoder.decode(np.full(200, 0), taps_q).any()


@pytest.mark.parametrize("source", ["prbs", "random"])
def test_channel_c_noise_free(source):
    taps_q = trained_taps()
    assert taps_q.tolist() == [48, 32, 16, 16]
    bits = prbs.prbs7(20000 + LEAD) if source == "prbs" else random_bits(20000, seed=3)
    codes = link_codes(bits)
    assert np.mean(decoder.slicer(codes) != bits[LEAD:]) > 0.10
    for block in decoder.BLOCKS_ALLOWED:
        assert np.array_equal(decoder.decode(codes, taps_q, block=block), bits[LEAD:])


def test_channel_c_noisy_beats_slicer():
    # SNR 14 dB as the ratio of level power to noise power
    snr_db = 14.0
    taps_q = trained_taps(snr_db, seed=1)
    bits = random_bits(20000, seed=5)
    codes = link_codes(bits, snr_db, seed=6)
    sent = bits[LEAD:]
    decoder_errors = int(np.sum(decoder.decode(codes, taps_q) != sent))
    slicer_errors = int(np.sum(decoder.slicer(codes) != sent))
    assert 0 < decoder_errors < slicer_errors / 20


@pytest.mark.parametrize("snr_db", [8.0, 11.0, 14.0])
def test_blocks_equal_whole_trellis(snr_db):
    taps_q = trained_taps(snr_db, seed=2)
    bits = random_bits(8000, seed=int(snr_db))
    codes = link_codes(bits, snr_db, seed=9)
    sent = bits[LEAD:]
    whole = decoder.decode_whole(codes, taps_q)
    for block in decoder.BLOCKS_ALLOWED:
        blocks = decoder.decode(codes, taps_q, block=block)
        assert np.sum(blocks != sent) == np.sum(whole != sent) > 0
        assert np.array_equal(blocks, whole)


def test_modulo_metrics_equal_unbounded():
    taps_q = trained_taps()
    bits = random_bits(50000, seed=8)
    codes = link_codes(bits, 10.0, seed=4)

    # whole trellis wraps the 16-bit metrics many times
    ranges = decoder.metric_ranges(codes, taps_q, block=None)
    assert ranges["path"] > 20 * 2 ** decoder.METRIC_BITS
    assert np.array_equal(decoder.decode_whole(codes, taps_q),
                          decoder.decode_whole(codes, taps_q, width=None))

    # blocks at the width these taps need wrap in every block
    bound, width = decoder.metric_bound(taps_q)
    ranges = decoder.metric_ranges(codes, taps_q)
    assert ranges["compare"] <= bound and ranges["spread"] <= bound
    assert ranges["path"] > 2 ** width
    unbounded = decoder.decode(codes, taps_q, width=None)
    assert np.array_equal(decoder.decode(codes, taps_q, width=width), unbounded)

    # too narrow a width must show
    assert not np.array_equal(decoder.decode(codes, taps_q, width=width - 4), unbounded)


def test_decode_speed():
    taps_q = [48, 32, 16, 16]
    decoder.decode(np.zeros(200, int), taps_q)
    codes = link_codes(random_bits(100000, seed=12), 14.0, seed=13)
    started = time.perf_counter()
    decided = decoder.decode(codes, taps_q)
    elapsed = time.perf_counter() - started
    assert decided.size == 100000
    assert elapsed < 3.0
