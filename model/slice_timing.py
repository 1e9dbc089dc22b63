# ==============================================================================
# slice_timing.py    first-rank setup and hold from slice waveforms
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from model.lane_measure import rising_edges
from model.spice import SpiceError

# Capture clock of each first rank inside the retimer (true, complement) and
# the bench phase that fires its slice. Rank r takes slice r on the phase that
# rises three quarters of a period after slice r fires.
RANK_CLOCKS = {0: ("ck3", "ck3b"), 1: ("ck0l", "ck0lb"), 2: ("ck1", "ck1b"), 3: ("ck2", "ck2b")}
BITS = 3


@dataclass
class Plan:
    codes: list           # expected code of each conversion of slice 0, in order
    setup_cases: tuple    # conversions whose late arrival sets setup
    rated_case: int       # a conversion at the comparator's rated input
    period: float         # conversion period of one slice


# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Times where wave passes level in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or not np.all(np.isfinite(wave)):
        raise SpiceError("waveform missing, short or not finite")
    # a falling crossing is a rising one of the negated wave
    sign = 1.0 if rising else -1.0
    return rising_edges(time, sign * wave, sign * level)


def first_crossing(time, wave, level, rising, after, before=np.inf):
    found = crossings(time, wave, level, rising)
    found = found[(found > after) & (found <= before)]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise SpiceError(f"no {direction} crossing of {level:.3g} V between {after:.4g} s and {before:.4g} s")
    return float(found[0])


def last_crossing(time, wave, level, rising, before, after=-np.inf):
    found = crossings(time, wave, level, rising)
    found = found[(found > after) & (found <= before)]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise SpiceError(f"no {direction} crossing of {level:.3g} V between {after:.4g} s and {before:.4g} s")
    return float(found[-1])


def first_departure(time, wave, start, distance):
    """First time after start where wave has moved more than distance from its value at start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    origin = np.interp(start, time, wave)
    later = time > start
    moved = later & (np.abs(wave - origin) > distance)
    if not np.any(moved):
        return np.inf
    index = int(np.argmax(moved))
    previous = index - 1
    # interpolate between the last point inside the band and the first outside
    target = origin + np.sign(wave[index] - origin) * distance
    span = wave[index] - wave[previous]
    fraction = 0.0 if span == 0 else (target - wave[previous]) / span
    return float(max(start, time[previous] + np.clip(fraction, 0, 1) * (time[index] - time[previous])))


def transition_time(time, wave, vdd, rising, after):
    """10-90% time of the first full transition after a given time."""
    low, high = 0.1 * vdd, 0.9 * vdd
    if rising:
        start = first_crossing(time, wave, low, True, after)
        end = first_crossing(time, wave, high, True, start)
    else:
        start = first_crossing(time, wave, high, False, after)
        end = first_crossing(time, wave, low, False, start)
    return end - start


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def fire_times(time, ckb, vdd):
    """Rising edges of a slice clock, the instants its comparators fire."""
    return crossings(time, ckb, vdd / 2, True)


def capture_window(time, clock, complement, vdd, launch):
    """Closing of a master latch on the first clock rise after launch.

    The master starts to close as the complement falls through vdd/2, and is
    shut once the clock has passed 90% and the complement 10% of vdd.
    """
    rise = first_crossing(time, clock, vdd / 2, True, launch)
    opening = last_crossing(time, complement, vdd / 2, False, rise + 1e-12, launch)
    shut = max(first_crossing(time, clock, 0.9 * vdd, True, rise),
               first_crossing(time, complement, 0.1 * vdd, False, opening))
    return opening, shut


def rank_delays(waves, vdd, period, start):
    """Fire of each slice to its first-rank closing, (opening, shut), for every capture after start."""
    time = waves["time"]
    delays = {}
    for rank, (clock, complement) in RANK_CLOCKS.items():
        fires = fire_times(time, waves[f"v(ckb_{rank})"], vdd)
        # a buffer output that rises at power-up is no fire
        fires = fires[fires >= start]
        capture_phase = waves[f"v(ckb_{(rank + 3) % 4})"]
        opening_delays, shut_delays = [], []
        for fire in fires:
            # the capture phase rises three quarters of a period after the fire
            launch = fire + 0.5 * period
            if launch + 0.5 * period > time[-1]:
                break
            try:
                phase_edge = first_crossing(time, capture_phase, vdd / 2, True, launch, launch + 0.5 * period)
                opening, shut = capture_window(time, waves[f"v(xretimer.{clock})"],
                                               waves[f"v(xretimer.{complement})"], vdd, phase_edge)
            except SpiceError:
                continue
            opening_delays.append(opening - fire)
            shut_delays.append(shut - fire)
        if not opening_delays:
            raise SpiceError(f"first rank {rank} closed on no clock edge")
        delays[rank] = (np.array(opening_delays), np.array(shut_delays))
    return delays


# ------------------------------------------------------------------------------
# Slice 0 through its route into rank 0
# ------------------------------------------------------------------------------

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def required_vectors():
    names = ["time", "v(xslice.t_4)"] + [f"v(ckb_{phase})" for phase in range(4)]
    names += [f"v(xretimer.{name})" for pair in RANK_CLOCKS.values() for name in pair]
    for bit in range(BITS):
        names += [f"v(code0_{bit})", f"v(xretimer.xa0.x{bit}.mf)", f"v(xretimer.a0_{bit})"]
    return names


def measure(waves, vdd, plan):
    """Setup and hold margins at the first rank, code edges and clock-to-code, in ps."""
    missing = [name for name in required_vectors() if name not in waves]
    if missing:
        raise SpiceError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    fires = fire_times(time, waves["v(ckb_0)"], vdd)
    if fires.size < len(plan.codes):
        raise SpiceError(f"slice 0 fired {fires.size} times, the plan has {len(plan.codes)} conversions")
    # a buffer output that starts high gives no edge for the first conversion
    fires = fires[-len(plan.codes):] if fires.size > len(plan.codes) else fires
    if np.any(np.abs(np.diff(fires) - plan.period) > 0.1 * plan.period):
        raise SpiceError("slice 0 fires are not one period apart")
    delays = rank_delays(waves, vdd, plan.period, fires[0])
    pins = [waves[f"v(code0_{bit})"] for bit in range(BITS)]
    masters = [waves[f"v(xretimer.xa0.x{bit}.mf)"] for bit in range(BITS)]
    held = [waves[f"v(xretimer.a0_{bit})"] for bit in range(BITS)]

    # rank 0 closing for each conversion
    windows = []
    for fire in fires:
        launch = fire + 0.5 * plan.period
        if launch + 0.5 * plan.period > time[-1]:
            windows.append(None)
            continue
        phase_edge = first_crossing(time, waves["v(ckb_3)"], vdd / 2, True, launch, launch + 0.5 * plan.period)
        windows.append(capture_window(time, waves["v(xretimer.ck3)"], waves["v(xretimer.ck3b)"], vdd, phase_edge))

    # Other ranks close at other delays after their own fire. Their slices match
    # slice 0, so their margins are slice 0's moved by the difference.
    earliest_opening = min(values[0].min() for values in delays.values())
    latest_shut = max(values[1].max() for values in delays.values())

    def arrival(case):
        """Instants the master took the last moved bit and the pin passed vdd/2, and the comparator's."""
        fire = fires[case]
        before, after = code_bits(plan.codes[case - 1]), code_bits(plan.codes[case])
        moved = [bit for bit in range(BITS) if before[bit] != after[bit]]
        if not moved:
            raise SpiceError(f"conversion {case} changes no code bit")
        # the last crossing before the next fire, so that a glitch counts as late
        settle = fire + plan.period
        taken = max(last_crossing(time, masters[bit], vdd / 2, bool(after[bit]), settle, fire) for bit in moved)
        pin = max(last_crossing(time, pins[bit], vdd / 2, bool(after[bit]), settle, fire) for bit in moved)
        decided = last_crossing(time, waves["v(xslice.t_4)"], vdd / 2, plan.codes[case] >= 4, settle, fire)
        return taken - fire, pin - fire, decided - fire

    setup, clock_to_code, encoder = [], [], []
    for case in plan.setup_cases:
        taken, pin, decided = arrival(case)
        setup.append(earliest_opening - taken)
        clock_to_code.append(pin)
        encoder.append(pin - decided)
    _, rated_clock_to_code, _ = arrival(plan.rated_case)

    hold, wrong = [], 0
    for case in range(len(plan.codes) - 1):
        window = windows[case]
        if window is None:
            continue
        change = min(first_departure(time, pin, fires[case + 1], 0.1 * vdd) for pin in pins)
        if not np.isfinite(change):
            raise SpiceError(f"the code did not move after conversion {case + 1}")
        hold.append((change - fires[case]) - latest_shut)
        read = window[1] + 0.25 * plan.period
        captured = [int(np.interp(read, time, wave) > vdd / 2) for wave in held]
        wrong += int(captured != code_bits(plan.codes[case]))
    if not hold:
        raise SpiceError("no capture is followed by a code change inside the run")

    # Full-scale steps move seven comparators at staggered times, so the count
    # passes through other codes on the way and the pin carries a hazard that is
    # no measure of drive. Edges are taken where one comparator moves.
    edges = []
    for case in (*plan.setup_cases, plan.rated_case):
        before, after = code_bits(plan.codes[case - 1]), code_bits(plan.codes[case])
        for bit in range(BITS):
            if before[bit] != after[bit]:
                edges.append(transition_time(time, pins[bit], vdd, bool(after[bit]), fires[case]))

    return {
        "setup_margin_ps": 1e12 * min(setup),
        "hold_margin_ps": 1e12 * min(hold),
        "code_edge_ps": 1e12 * max(edges),
        "clock_to_code_ps": 1e12 * max(clock_to_code),
        "clock_to_code_rated_ps": 1e12 * rated_clock_to_code,
        "encoder_ps": 1e12 * max(encoder),
        "first_rank_wrong_codes": wrong,
        "rank_opening_spread_ps": 1e12 * (max(values[0].max() for values in delays.values()) - earliest_opening),
    }


def clock_load(waves, vdd):
    """Charge a slice's clock pin draws on one rising edge of its phase, over vdd, in F."""
    time = waves["time"]
    current = waves["i(vclkpin)"]
    rises = fire_times(time, waves["v(ckb_0)"], vdd)
    if rises.size < 2:
        raise SpiceError("the slice clock rose fewer than twice")
    start, stop = rises[-2] - 40e-12, rises[-2] + 80e-12
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside])) / vdd
