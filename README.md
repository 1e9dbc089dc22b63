# LAVA-TRELLIS

LAVA-TRELLIS is receiver IP for accelerator-to-accelerator links across a board: one 16 GBd NRZ
lane on ASAP7 at 0.7 V. An ADC-based front end (termination, CTLE, quarter-rate track-and-hold,
3-bit flash) digitises every symbol, and an 8-state Viterbi decoder takes out the post-cursor ISI
of a 14 dB board trace. The analog path is hand-written SPICE from pad to a 16-code word at
1 GHz. The logic (`lane_logic` in SystemVerilog, `rtl/`) calibrates the comparators and the
CTLE, aligns to PRBS7, estimates the channel and decodes, and a Python link model in `model/`
stands in for the front end around it.

## 1. Block diagram

```
far-end driver -> channel (RLGC, pads) -> term -> ctle -+-> track_hold x4 -> comparator x7 -> encoder -> retimer -> deserializer -> decoder
   450 mVppd        14.5 dB at 8 GHz                   |    (4 GHz, 4 phases)  (per slice)              (2 GHz)     (1 GHz, 16 codes)
                                 ref_ladder (taps, cal bus)+
bench: 4 x 4 GHz phases -> clock_buffer x4 -> divider (2 GHz, 1 GHz); bench bias current -> bias (replica of the load resistor)
```

Every leaf block is one subcircuit in `circuits/`. The slice and lane levels are in
`benches/lib/`, together with the channel, which belongs to the testbench and not to the IP.

## 2. Results

The figures below come from one `.ci/run` on a clean clone of commit e73b9dd with an empty
HOME. The analog figures are from the schematic (transistors with estimated wire loads, no
layout), and each names its bench and says whether it comes from the transistors or the model.
A short transient proves no low error rate: the PRBS7 count is the number of bits compared,
and ngspice's devices are noiseless in transient. The lane, model and offset benches run with
the named mismatch seed 7001 (`delvtrand` on every input pair), and the lane with the trims and
decoder taps that `lane_logic` found on the link model characterised at that seed.

| Figure | Value (tt / ss_hot / ff_cold) | Limit | Source | Run |
|---|---|---|---|---|
| Channel loss at 8 GHz, pads included | 14.51 dB | >= 14 dB | channel model (ngspice AC) | `channel` bench, every corner |
| Symbol rate | 16 GBd | >= 16 GBd | transistors | `lane` bench, every corner |
| Far-end driver swing, open circuit | 450 mVppd | <= 450 mVppd | bench source | `lane` bench, every corner |
| PRBS7 errors, RTL decoder | 0 in 212 / 0 in 212 / 0 in 212 bits | 0 in >= 127 bits | transistors from pad to the 1 GHz word, RTL in Icarus | `lane` bench, 288 symbols after 16 UI of idle |
| Eye height, model against transistors | 0.84 / 0.04 / 2.53 % (transistors 159.8 / 146.2 / 143.4 mV) | <= 20 % | transistors and model, track-and-hold output | `lane` bench |
| Eye width, model against transistors | 0.44 / 0.80 / 0.38 % (transistors 0.979 / 0.967 / 0.984 UI) | <= 20 % | transistors and model | `lane` bench |
| Sampling-phase range at an estimated BER <= 1e-12 | 0.625 / 0.6875 / 0.6875 UI | >= 0.25 UI (stretch 0.35) | model estimate, 1.5 mV rms input noise plus kT/C, 0.015 UI rms jitter, taps frozen | `model` bench |
| The same range with the taps retrained at every phase | 0.8125 / 0.84375 / 0.84375 UI | none | model estimate | `model` bench |
| Held-value residual to a 20-tap linear fit | 1.18 / 1.40 / 1.00 mV rms | watch | transistors | `model` bench, 53 rows |
| Worst comparator offset after trim, five seeds | 5.50 / 5.61 / 5.50 mV | <= 10 mV | transistors, through the track switch, 1 mV bracket | `offset` bench, 140 comparators |
| Worst comparator offset before trim | 39 / 37 / 37 mV | reported | transistors, 2 mV bracket | `offset` bench |
| Analog energy, all blocks and clock buffers | 0.438 pJ/bit at tt | <= 1 pJ/bit (stretch 0.6) | transistors | `lane` bench at tt |
| CTLE peaking at 8 GHz over DC | 9.36 / 7.79 / 9.59 dB | >= 5 dB | transistors | `ctle` bench |
| CTLE peaking, passives at 0.85 and 1.15, the lower | 8.53 / 6.00 / 9.59 dB | >= 5 dB (own row) | transistors | `ctle_crossed` bench |
| CTLE output pole, four loaded slices | 12.8 / 10.4 / 15.4 GHz | plan: > 10 GHz at ss_hot | transistors | `ctle` bench |
| Comparator, 10 mV to SR latch output | 38.4 / 53.0 / 29.0 ps | <= 80 ps | transistors | `comparator` bench |
| First-rank setup margin | 79.7 / 40.3 / 103.2 ps | >= 20 ps (own row) | transistors | `slice_timing` bench |
| First-rank hold margin | 87.4 / 95.9 / 81.9 ps | >= 20 ps (own row) | transistors | `slice_timing` bench |
| Hold-node common mode before the fire | 0.342 / 0.324 / 0.360 V | plan: 0.35 V +- 25 mV | transistors | `lane` bench |
| RTL against Python decoder | 0 mismatches in 200,192 symbols | 0 in >= 1e5 | RTL in Icarus, model symbols | `decoder` bench |
| Logic around the link model | 0 failed checks, calibration failure flagged | 0 failures, flag set | RTL in Icarus under cocotb | `logic` bench |
| Unknown outputs after reset | 0 of 1,640,360 bits | 0 | RTL in Icarus | `reset` bench |
| Lane transient CPU per simulated bit | 3.95 / 3.79 / 4.06 CPU-s | plan: 2 CPU-s | ngspice, one thread, machine shared with the other benches | `lane` bench |
| Lane bench CPU time, whole bench | 2,052 / 1,956 / 2,140 CPU-s | plan: 900 CPU-s | ngspice and Icarus | `lane` bench |
| Model bench CPU time | 999 / 955 / 1,193 CPU-s | plan: 480 CPU-s | ngspice, Icarus and the estimate | `model` bench |
| Offset bench CPU time, five seeds | 4,058 / 4,021 / 4,250 CPU-s | plan: 900 CPU-s | ngspice and Icarus | `offset` bench |
| Logic size, lane_logic | 280,487 cells | plan: 35,000 | Yosys, worst-case asap7 Liberty | `make cells` at commit df47486, not in CI |
| CI, unit tests and `signoff run` | 4,989 s wall, 416.3 CPU-min (unit tests 71 s, 1.3 CPU-min) | plan: 45 min, 200 CPU-min | 8 cores | `make ci` stage times |

A bench named here runs as `signoff sim signoff/lane.toml BENCH --corner CORNER`, or in the
whole `signoff run`, which ended in SIGNOFF OPEN with 27 of 35 specification items met (all
but the eight flow rows) and all three planted faults caught. The CPU times of the lane, model
and offset benches and the logic's size miss the plan's budgets (design notes, sections 3.7, 4.2 and 6.5). The lane's
CPU rates above were taken with every bench of the run sharing the machine; alone, the lane
transient ran at 2.5 to 2.75 CPU-s a bit in the CI run of b605da9. CI passes the plan's 45
minutes and 200 CPU-minutes in `signoff run`: the offset bench takes 206 CPU-minutes over the
three corners, the lane 102, the model 52, and the CTLE fault's model reruns about 45. The
offset and model benches are long because a conversion of four loaded slices costs 6 to 8
CPU-s in ngspice, which a coarser step cannot cut without moving the thresholds.

## 3. Running it

The project needs the sign-off command `signoff`, installed on this machine, together with
ngspice 45, Icarus Verilog and the ASAP7 models under `$PDK_ROOT`. The last line that
`signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending` with its reason.

On a fresh machine, these two commands run the lane at the typical corner and every test as CI
does. Each installs the pinned Python packages of `requirements.txt` first (`make setup`), so
neither needs any other set-up.

```
make lane          # signoff sim signoff/lane.toml lane --corner tt
.ci/run            # installs make and time, then make ci: unit tests and signoff run
```

`make lane` characterises the front end and the comparators at the named mismatch seed, trains
`lane_logic` on the link model built from them, runs the whole transistor lane with the trims
and taps that the logic found, and prints every lane figure. It starts with the time that a
measured run took, and while signoff runs it shows the bench's steps from `progress.txt` in the
run folder, each with its wall time and CPU seconds, the transient every 5% of its simulated
time. `make bench BENCH=model` runs the model bench, which estimates the BER over the sampling
phase after the same training and writes the same file.

`make ci` is the test command. It runs the unit tests (`python3 -m pytest -q tests`), then
`signoff run signoff/lane.toml` whole, then prints `signoff/pending` and the wall time and
CPU-minutes of each stage.

Three targets run outside CI. `make cells` synthesises one decoder stage, the decoder at B = 64 and
128, and lane_logic with Yosys and prints their cell counts. `make crossings` runs the short
benches at crossed corners (slow transistors cold, fast transistors hot at low supply, passives
against transistors). `make margins` runs every corner bench at wire = 1 and 2 at the three
corners and writes `doc/margins.rst`, its CSV and `doc/figures/margin_scan.png`.

## 4. Open items

The logic's OpenROAD flow and its eight rows, the layout fault and the BER-against-SNR
comparison are not built. The doubled-wire margin study has run the short benches only. The
lane, model and offset benches miss the plan's CPU budgets, and
lane_logic its size budget.
Every row and part that is not met or not built stands in `signoff/pending`, which CI prints.
