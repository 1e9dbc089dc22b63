# ==============================================================================
# rtl_decoder.py    code streams decoded by the RTL decoder in Icarus
# ==============================================================================

import dataclasses
import re
import resource
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from model import decoder

ROOT           = Path(__file__).resolve().parent.parent
BLOCK          = 128    # the RTL's default, chosen from the cell count
CONTEXT_BEFORE = decoder.PRE_RUN
CONTEXT_AFTER  = decoder.LOOK_AHEAD + decoder.TAP_COUNT - 1
PAD_CODE       = 3      # r = -1, the smallest level a code can stand for
SOURCES        = ("rtl/viterbi_unit.sv", "rtl/viterbi_decoder.sv")
WORD_CODES     = 32
DRAIN_CYCLES   = 400
RESET_CYCLES   = 3
TIMEOUT_S      = 1800


class RtlError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class RtlRun:
    """Decisions for every symbol whose block has its context in the stream.

    latency is the count of word cycles from the word that carries symbol 0
    to the first valid output word.
    """
    bits: np.ndarray
    latency: int
    cpu_s: float


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

# Words come from a hex file, one a line, and every output word is printed.
# After the stream, zero words keep the decoder running until the last block
# with context has left it.
TESTBENCH = """\
`timescale 1ns/1ps
module decoder_tb;
    parameter int BLOCK = 128;

    logic        clk = 1'b0, rst_n = 1'b1, enable = 1'b0, word_valid = 1'b0;
    logic [95:0] word = '0;
    logic [31:0] taps = '0;
    logic        bits_valid;
    logic [31:0] bits;
    int          cycle = -1, first = -1, file;
    bit          reset_seen = 1'b0;
    string       path;

    viterbi_decoder #(.BLOCK(BLOCK)) dut (.*);

    always #1 clk = ~clk;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        if (enable) cycle = cycle + 1;
        if (reset_seen && (^{bits_valid, bits}) === 1'bx) $display("unknown output at cycle %0d", cycle);
        else if (bits_valid) begin
            if (first < 0) first = cycle;
            $display("%h", bits);
        end
    end

    initial begin
        if (!$value$plusargs("words=%s", path)) $fatal(1, "no word file");
        if (!$value$plusargs("taps=%h", taps)) $fatal(1, "no taps");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        #0.5 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        enable     = 1'b1;
        word_valid = 1'b1;
        while ($fscanf(file, "%h\\n", word) == 1) @(negedge clk);
        word = '0;
        repeat (DRAIN_CYCLES) @(negedge clk);
        $display("latency %0d", first);
        $display("end");
        $finish(0);
    end
endmodule
""".replace("RESET_CYCLES", str(RESET_CYCLES)).replace("DRAIN_CYCLES", str(DRAIN_CYCLES))

# ------------------------------------------------------------------------------
# Stream formats
# ------------------------------------------------------------------------------


def decided_count(count, block=BLOCK):
    """Symbols from 0 on whose block has its look-ahead and filter samples in the stream."""
    blocks = (count - CONTEXT_AFTER) // block
    return max(blocks, 0) * block


def pack_words(codes):
    """Hex lines of 96-bit words, 32 codes each, oldest in bits 2:0."""
    codes = decoder.check_codes(codes)
    padded = np.zeros(-(-codes.size // WORD_CODES) * WORD_CODES, np.int64)
    padded[:codes.size] = codes
    lines = []
    for group in padded.reshape(-1, WORD_CODES):
        value = 0
        for index, code in enumerate(group):
            value |= int(code) << (3 * index)
        lines.append(f"{value:024x}")
    return lines


def taps_word(taps_q):
    """h_q0 in bits 7:0 up to h_q3 in bits 31:24, two's complement."""
    taps_q = decoder.check_taps_q(taps_q)
    value = 0
    for index, tap in enumerate(taps_q):
        value |= (int(tap) & 0xFF) << (8 * index)
    return f"{value:08x}"


def parse_output(text, words_needed):
    """Output words as bits in stream order, and the latency; RtlError on any fault."""
    words, latency, ended = [], None, False
    for line in text.splitlines():
        line = line.strip()
        if re.fullmatch(r"[0-9a-f]{8}", line):
            words.append(int(line, 16))
        elif match := re.fullmatch(r"latency (-?\d+)", line):
            latency = int(match.group(1))
        elif line == "end":
            ended = True
        elif line.startswith("VCD info") or not line:
            continue
        else:
            raise RtlError(f"unexpected simulator line: {line[:80]!r}")
    if not ended:
        raise RtlError("simulation ended before its last line")
    if latency is None or latency < 0:
        raise RtlError("no valid output word")
    if len(words) < words_needed:
        raise RtlError(f"{len(words)} output words, {words_needed} needed")
    bits = np.array([(value >> shift) & 1 for value in words[:words_needed]
                     for shift in range(WORD_CODES)], dtype=np.uint8)
    return bits, latency

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------


def _tool(name, given):
    path = shutil.which(given or name)
    if path is None:
        raise RtlError(f"{given or name} not found")
    return path


def _run(command, folder, timeout_s):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            timeout=timeout_s)
    if result.returncode != 0:
        raise RtlError(f"{Path(command[0]).name} failed ({result.returncode}): "
                       f"{(result.stderr or result.stdout).strip()[:400]}")
    return result.stdout


def decode(codes, taps_q, block=BLOCK, folder=None, iverilog=None, vvp=None,
           timeout_s=TIMEOUT_S):
    """Decode a code stream with the RTL decoder in Icarus.

    The stream starts with enable, one word a cycle. Returns an RtlRun whose
    bits cover every symbol that decided_count() allows.
    """
    if block not in decoder.BLOCKS_ALLOWED:
        raise ValueError(f"block length must be one of {decoder.BLOCKS_ALLOWED}, got {block}")
    codes = decoder.check_codes(codes)
    needed = decided_count(codes.size, block)
    if needed == 0:
        raise ValueError(f"{codes.size} codes hold no whole block with its context")
    compiler = _tool("iverilog", iverilog)
    runner = _tool("vvp", vvp)
    sources = [ROOT / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise RtlError(f"RTL source missing: {source}")

    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = Path(scratch)
        (scratch / "decoder_tb.sv").write_text(TESTBENCH)
        (scratch / "words.hex").write_text("\n".join(pack_words(codes)) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        _run([compiler, "-g2012", "-o", "decoder.vvp", "-s", "decoder_tb",
              f"-Pdecoder_tb.BLOCK={block}", "decoder_tb.sv", *map(str, sources)],
             scratch, timeout_s)
        text = _run([runner, "-n", "decoder.vvp", "+words=words.hex",
                     f"+taps={taps_word(taps_q)}"], scratch, timeout_s)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bits, latency = parse_output(text, needed // WORD_CODES)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return RtlRun(bits=bits, latency=latency, cpu_s=cpu)


def decode_in_context(codes, taps_q, block=BLOCK, folder=None, **tools):
    """RTL decisions of every code with CONTEXT_BEFORE codes before it and CONTEXT_AFTER after it.

    The stream is padded past its end until every block that holds such a decision is
    complete, wherever the block grid falls, and the RTL must agree with the Python
    decoder on the padded stream. Returns (decisions, first index, RtlRun).
    """
    codes = decoder.check_codes(codes)
    last = codes.size - CONTEXT_AFTER
    if last <= CONTEXT_BEFORE:
        raise ValueError(f"{codes.size} codes leave no decision with its context")
    padded = np.concatenate([codes, np.full(block + CONTEXT_AFTER, PAD_CODE, np.int64)])
    run = decode(padded, taps_q, block=block, folder=folder, **tools)
    if run.bits.size < last:
        raise RtlError(f"RTL decided {run.bits.size} symbols, {last} needed")
    reference = decoder.decode(padded, taps_q, block=block)[:last]
    differ = int(np.count_nonzero(run.bits[:last] != reference))
    if differ:
        raise RtlError(f"RTL and Python decoders differ on {differ} of {last} decisions")
    return run.bits[CONTEXT_BEFORE:last], CONTEXT_BEFORE, run
