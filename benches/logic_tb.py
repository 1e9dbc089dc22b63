# ==============================================================================
# logic_tb.py    cocotb test of lane_logic around the link model
# ==============================================================================

import collections
import json
import os
import resource
import time

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

import logic_link
from model import prbs, training_trace

WORD_PERIOD_PS = 1000
RESET_WORDS    = 8
STATE_ALIGN    = 3
STATE_DONE     = 6
SPARE_WORDS    = 64     # decoded words collected beyond the stated count
HISTORY_WORDS  = 64     # fed words kept to place the local sequence

A_CONTROL         = 0x00
A_STATUS          = 0x04
A_SPAN            = 0x08
A_ALIGNMENT       = 0x0C
A_CTLE_TRIM       = 0x24
A_TAPS            = 0x28
A_PRBS_ERRORS     = 0x2C
A_PRBS_BITS       = 0x30
A_UNMAPPED        = 0x3C
A_COMPARATOR_TRIM = 0x40


def resolved(value, name):
    text = str(value)
    if not text or text.strip("01"):
        raise ValueError(f"{name} reads {text}")
    return int(text, 2)


def resolved_signed(value, name):
    text = str(value)
    return resolved(value, name) - (int(text[0]) << len(text))


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.link = logic_link.Link(case)
        self.checks = {}
        self.recording = False
        self.codes = []
        self.sent = []
        self.unknown_controls = 0
        self.checked_bits = 0
        self.decoded_errors = None
        self.delay = None
        self.fed = collections.deque(maxlen=HISTORY_WORDS)
        self.trace = training_trace.Recorder() if os.environ.get("LOGIC_TRACE") else None
        self.unknown_trace = 0

    def check(self, name, passed, detail):
        self.checks[name] = {"pass": bool(passed), "detail": str(detail)}
        self.dut._log.info("%s %s: %s", "pass" if passed else "FAIL", name, detail)

    def read(self, name):
        return resolved(getattr(self.dut, name).value, name)

    def record_trace(self, cycle):
        """Trim codes and the estimator's taps at one logic cycle, when the case is traced."""
        if self.trace is None:
            return
        try:
            taps = [resolved_signed(self.dut.estimator.tap[index].value, f"tap {index}")
                    for index in range(training_trace.TAPS)]
            self.trace.sample(cycle, self.read("train_state"),
                              logic_link.sign_magnitude(self.read("ctle_trim"), logic_link.CTLE_TRIM_BITS),
                              logic_link.signed_trims(self.read("comparator_trim")), taps)
        except ValueError:
            self.unknown_trace += 1

    # ------------------------------------------------------------------------------
    # Far end and front end
    # ------------------------------------------------------------------------------

    async def feed(self):
        while True:
            await FallingEdge(self.dut.clk1)
            try:
                controls = logic_link.Controls(
                    cal_en=self.read("cal_en"),
                    cal_sel=self.read("cal_sel"),
                    comparator_trim=self.read("comparator_trim"),
                    ctle_trim=self.read("ctle_trim"),
                    idle_request=self.read("idle_request"))
            except ValueError:
                self.unknown_controls += 1
                controls = logic_link.Controls()
            codes, bits = self.link.word(controls)
            self.dut.word16.value = logic_link.pack_codes(codes)
            self.fed.append((codes, bits))
            if self.recording and bits is not None:
                self.codes.append(codes)
                self.sent.append(bits)

    # ------------------------------------------------------------------------------
    # APB
    # ------------------------------------------------------------------------------

    async def apb(self, address, data=None):
        """One APB transfer, a write when data is given. Returns read data and the error flag."""
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.psel.value = 1
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await FallingEdge(dut.clk_logic)
        dut.penable.value = 1
        await FallingEdge(dut.clk_logic)
        read = resolved(dut.prdata.value, "prdata")
        error = resolved(dut.pslverr.value, "pslverr")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read, error

    async def apb_read(self, address):
        data, error = await self.apb(address)
        if error:
            raise ValueError(f"APB read of 0x{address:02x} gave an error")
        return data

    # ------------------------------------------------------------------------------
    # Alignment
    # ------------------------------------------------------------------------------

    def main_cursor_delay(self):
        """Codes from a symbol sent to the code that the local sequence puts it on, or None.

        The estimator's local bit i sits on code i of the word it adapts on. The
        word is found among the codes fed, and the local bits among the bits sent.
        """
        dut = self.dut
        word = resolved(dut.word.value, "word")
        local = resolved(dut.estimator.local_bits.value, "local_bits")
        window = logic_link.unpack_codes(word, 32)
        local = np.array([(local >> index) & 1 for index in range(32)])
        codes = np.concatenate([codes for codes, _ in self.fed])
        bits = np.concatenate([np.full(logic_link.WORD_CODES, -1) if sent is None else sent
                               for _, sent in self.fed])
        delays = set()
        for start in range(codes.size - 31):
            if not np.array_equal(codes[start:start + 32], window):
                continue
            for delay in range(prbs.PERIOD):
                if start - delay >= 0 and np.array_equal(bits[start - delay:start - delay + 32], local):
                    delays.add(delay)
        return delays.pop() if len(delays) == 1 else None


async def reset(dut):
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.word16.value = 0
    dut.rst_n.value = 0
    for _ in range(RESET_WORDS):
        await FallingEdge(dut.clk1)
    dut.rst_n.value = 1


async def wait_for_end(bench, limit):
    """Cycles to the end of training, or to the end of the trim searches for a calibration run."""
    dut = bench.dut
    for cycle in range(limit):
        await FallingEdge(dut.clk_logic)
        bench.record_trace(cycle + 1)
        if bench.read("train_done") or bench.read("train_failed"):
            return cycle + 1
        if bench.case.stop == "calibration" and bench.read("train_state") == STATE_ALIGN:
            return cycle + 1
    return None

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def check_trims(bench):
    link = bench.link
    trims = bench.read("comparator_trim")
    residual = np.abs(link.residual_offsets_mv(trims))
    margin = link.residual_limits_mv(trims) - residual
    slice_index, comparator = np.unravel_index(np.argmin(margin), margin.shape)
    bench.check("comparator_trims", np.all(margin >= 0),
                f"worst residual offset {residual.max():.2f} mV, least margin {margin.min():.2f} mV "
                f"(slice {slice_index} comparator {comparator + 1}), raw worst "
                f"{float(np.max(np.abs(link.offsets_mv))):.2f} mV")
    # the CTLE search balances the trimmed zero-threshold comparators, not zero
    ctle_trim = bench.read("ctle_trim")
    ctle = link.residual_ctle_mv(ctle_trim)
    target = link.ctle_target_mv(trims)
    bench.check("ctle_trim", abs(ctle - target) <= link.ctle_limit_mv(ctle_trim),
                f"residual {ctle:.2f} mV against {target:.2f} mV of the zero-threshold comparators, "
                f"untrimmed {link.ctle_offset_mv:.2f} mV")


async def check_calibrated(bench, cycles):
    bench.check("outcome", bench.read("train_state") == STATE_ALIGN and not bench.read("train_failed"),
                f"state {bench.read('train_state')}, failure code {bench.read('failure_code')} "
                f"after {cycles} cycles")
    if bench.checks["outcome"]["pass"]:
        check_trims(bench)


async def check_done(bench, cycles):
    dut, case = bench.dut, bench.case
    bench.check("outcome", bench.read("train_done") and not bench.read("train_failed"),
                f"state {bench.read('train_state')}, failure code {bench.read('failure_code')} "
                f"after {cycles} cycles")
    if not bench.checks["outcome"]["pass"]:
        return
    check_trims(bench)

    bench.delay = bench.main_cursor_delay()
    bench.check("alignment", bench.delay == logic_link.PRE_CURSORS,
                f"local sequence puts each symbol on the code {bench.delay} after it, "
                f"main cursor {logic_link.PRE_CURSORS} after it")

    # decoded bits
    bench.recording = True
    decoded = []
    words = case.checked_bits // 32 + SPARE_WORDS
    for _ in range(case.max_cycles):
        await FallingEdge(dut.clk_logic)
        if bench.read("bits_valid"):
            word = bench.read("bits")
            decoded.extend((word >> index) & 1 for index in range(32))
            if len(decoded) >= 32 * words:
                break
    bench.recording = False
    # the first words come from blocks that start without a pre-run
    try:
        errors, checked = logic_link.prbs_errors(np.array(decoded[32 * SPARE_WORDS // 2:]))
    except ValueError as problem:
        errors, checked = None, 0
        bench.check("decoded_bits", False, problem)
    else:
        bench.check("decoded_bits", errors == 0 and checked >= case.checked_bits,
                    f"{errors} errors in {checked} bits")
    bench.checked_bits = checked
    bench.decoded_errors = errors

    # model taps
    codes = np.concatenate(bench.codes)
    sent = np.concatenate(bench.sent)
    expected = logic_link.least_squares_taps(codes, sent)
    taps = logic_link.taps_from_word(await bench.apb_read(A_TAPS))
    bench.check("taps", np.max(np.abs(taps - expected)) <= case.tap_tolerance,
                f"RTL {taps.tolist()}, least squares {expected.tolist()}")
    if case.closed_eye:
        rate = logic_link.raw_sign_error_rate(codes, sent)
        bench.check("closed_eye", rate >= 0.05, f"raw sign decisions wrong on {rate:.3f} of codes")
    if case.stop != "checks":
        return

    # registers
    trims = bench.read("comparator_trim")
    status = await bench.apb_read(A_STATUS)
    bench.check("status_register", status & 1 and (status >> 4) & 7 == STATE_DONE and status & 8,
                f"STATUS 0x{status:08x}")
    errors_rtl = await bench.apb_read(A_PRBS_ERRORS)
    bits_rtl = await bench.apb_read(A_PRBS_BITS)
    bench.check("checker", errors_rtl == 0 and bits_rtl >= case.checked_bits,
                f"{errors_rtl} errors in {bits_rtl} bits")
    read_back = 0
    for index in range(logic_link.COMPARATORS):
        word = await bench.apb_read(A_COMPARATOR_TRIM + 4 * index)
        for slice_index in range(logic_link.SLICES):
            code = (word >> (6 * slice_index)) & 0x3F
            read_back |= code << ((slice_index * logic_link.COMPARATORS + index) * 6)
    ctle_read = await bench.apb_read(A_CTLE_TRIM)
    bench.check("trim_registers", read_back == trims and ctle_read == bench.read("ctle_trim"),
                "registers match the trim outputs" if read_back == trims else "registers differ")
    await check_writes(bench, trims)


async def check_writes(bench, calibrated):
    """Trim override, span and an unmapped address, after the decoded bits are checked."""
    problems = []
    await bench.apb(A_COMPARATOR_TRIM + 8, 0x15 << 6)
    await bench.apb(A_CTLE_TRIM, 0x13)
    await bench.apb(A_CONTROL, 0b011)
    await FallingEdge(bench.dut.clk_logic)
    if bench.read("comparator_trim") != 0x15 << ((1 * 7 + 2) * 6) or bench.read("ctle_trim") != 0x13:
        problems.append("override values do not reach the trim outputs")
    await bench.apb(A_CONTROL, 0b001)
    await FallingEdge(bench.dut.clk_logic)
    if bench.read("comparator_trim") != calibrated:
        problems.append("calibrated trims do not return after the override")
    if bench.read("train_state") != STATE_DONE:
        problems.append("the override write disturbed training")

    await bench.apb(A_SPAN, 3)
    if bench.read("span") != 3 or await bench.apb_read(A_SPAN) != 3:
        problems.append("span does not take a write")
    await bench.apb(A_SPAN, 2)
    _, error = await bench.apb(A_UNMAPPED)
    if not error:
        problems.append("an unmapped address gives no slave error")
    bench.check("register_writes", not problems, "; ".join(problems) or "override, span and slave error")


async def check_failed(bench, cycles):
    case = bench.case
    code = logic_link.FAILURE_CODES[case.failure]
    bench.check("outcome", bench.read("train_failed") and bench.read("failure_code") == code,
                f"state {bench.read('train_state')}, failure code {bench.read('failure_code')} "
                f"(expected {code}) after {cycles} cycles")
    bench.check("far_end_idle", bench.read("idle_request") == 1, "idle requested after the failure")
    status = await bench.apb_read(A_STATUS)
    bench.check("status_register", (status >> 1) & 1 and (status >> 8) & 15 == code,
                f"STATUS 0x{status:08x}")
    if case.failure == "comparator_range":
        planted = {(s, k) for s, k, _ in getattr(case.front, "planted_offsets", ())}
        flagged = ((status >> 16) & 3, (status >> 12) & 7)
        bench.check("failed_comparator", flagged in planted,
                    f"slice {flagged[0]} comparator {flagged[1]} flagged, planted {sorted(planted)}")

# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------


async def found_values(bench):
    """Trims, taps, alignment and failure as the logic holds them when training ends.

    lag_register counts slips of the local sequence from an arbitrary start, so
    only main_cursor_delay ties the alignment to the symbols sent.
    """
    code = bench.read("failure_code")
    alignment = await bench.apb_read(A_ALIGNMENT)
    peak = (alignment >> 16) & 0x7FF
    return {
        "failure": logic_link.FAILURE_NAMES.get(code, f"unknown_{code}"),
        "failure_code": code,
        "state": bench.read("train_state"),
        "comparator_trims": logic_link.signed_trims(bench.read("comparator_trim")).tolist(),
        "ctle_trim": logic_link.sign_magnitude(bench.read("ctle_trim"), logic_link.CTLE_TRIM_BITS),
        "taps": logic_link.taps_from_word(await bench.apb_read(A_TAPS)).tolist(),
        "lag_register": alignment & 0x7F,
        "peak_correlation": peak - 0x800 if peak & 0x400 else peak,
    }


@cocotb.test()
async def logic_case(dut):
    started = time.process_time()
    case = logic_link.load_case(os.environ["LOGIC_CASE"])
    bench = Bench(dut, case)
    Clock(dut.clk1, WORD_PERIOD_PS, unit="ps").start()
    await reset(dut)
    cocotb.start_soon(bench.feed())

    cycles = await wait_for_end(bench, case.max_cycles)
    found = {}
    try:
        found = await found_values(bench)
        if cycles is None:
            bench.check("outcome", False, f"training did not end within {case.max_cycles} cycles")
        elif case.stop == "calibration" and case.outcome == "done":
            await check_calibrated(bench, cycles)
        elif case.outcome == "done":
            await check_done(bench, cycles)
        else:
            await check_failed(bench, cycles)
    except ValueError as problem:
        bench.check("bench", False, f"a check could not run: {problem}")

    bench.check("controls_known", bench.unknown_controls == 0,
                f"{bench.unknown_controls} words read an unknown analog control")
    if bench.trace is not None:
        try:
            bench.trace.write(os.environ["LOGIC_TRACE"])
            written = f"{len(bench.trace.rows)} rows"
        except (OSError, training_trace.TraceError) as problem:
            written = f"not written: {problem}"
        bench.check("trace", bench.unknown_trace == 0 and "rows" in written,
                    f"{written}, {bench.unknown_trace} cycles read unknown values")

    result = {
        "case": case.name,
        "stop": case.stop,
        "expected_failure": case.failure,
        **found,
        "main_cursor_delay": bench.delay,
        "cycles": cycles,
        "checks": bench.checks,
        "checked_bits": bench.checked_bits,
        "decoded_errors": bench.decoded_errors,
        "cpu_s": time.process_time() - started,
        "peak_rss_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
    }
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(result, handle, indent=2)
    failed = [name for name, check in bench.checks.items() if not check["pass"]]
    assert not failed, f"failed checks: {', '.join(failed)}"
