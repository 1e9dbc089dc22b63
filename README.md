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
 450 mVppd,         14.5 dB at 8 GHz                   |    (4 GHz, 4 phases)  (per slice)              (2 GHz)     (1 GHz, 16 codes)
 AC-coupled                      ref_ladder (taps, cal bus)+
bench: 4 x 4 GHz phases -> clock_buffer x4 -> divider (2 GHz, 1 GHz); bench bias current -> bias (replica of the load resistor)
```

Every leaf block is one subcircuit in `circuits/`. The slice and lane levels are in
`benches/lib/`, together with the channel, which belongs to the testbench and not to the IP.

## 2. Results

The figures below come from the bench runs of one `.ci/run` on a clean clone of commit
1be176e (the flow inside CI with the top routed on M2 to M5, the units' power from a
simulated workload) with an empty HOME, on 8 cores with nothing else running, unless a row
names another run. The clean-clone CI runs of commits 9b416d7, 5c61bd3, 915ab26, 9dece84,
66d4a9e, 401e0a3, e1e4ac4, 4a54eca and 80bd820 printed the same worst value and range for
every sign-off row that they had, except the flow's slacks, which moved with the routing
layers. Commits 4a54eca, f31d558, 53b6ca2 and 80bd820 were made on a machine that was shut
down before they landed, so they are not in the history: their work landed as 4eaff6a, and
80bd820's tree differs from 1be176e's only in documents and in a clean-up of shared helpers
with no change of behaviour. The runs named by them ran on those trees. The clean-clone CI
run of e7c5a62 printed the same 42 sign-off figures as that of 1be176e, the derate at five
decimals, and its verdict and times are given below. The analog
figures are from the schematic (transistors with estimated wire loads, no layout), the flow's
from the extracted layout of the logic, and each names its bench and says whether it comes
from the transistors, the model or the layout. A short transient proves no low error rate:
the PRBS7 count is the number of bits compared, and ngspice's devices are noiseless in
transient. The lane, model and offset benches run with the named mismatch seed 7001
(`delvtrand` on every input pair), and the lane with the trims and decoder taps that
`lane_logic` found on the link model characterised at that seed.

| Figure | Value (tt / ss_hot / ff_cold) | Limit | Source | Run |
|---|---|---|---|---|
| Channel loss at 8 GHz, pads included | 14.51 dB | >= 14 dB | channel model (ngspice AC) | `channel` bench |
| PRBS7 errors, RTL decoder | 0 in 212 / 0 in 212 / 0 in 212 bits | 0 in >= 127 bits | transistors from pad to the 1 GHz word, RTL in Icarus | `lane` bench, 288 symbols after 16 UI of idle |
| Plain eye height, model against transistors | 0.96 / 1.18 / 1.77 % (transistors 89.9 / 80.0 / 124.2 mV) | <= 20 % | transistors and model, track-and-hold output, every bit's ISI left in | `lane` bench |
| Plain eye width, model against transistors | 0.33 / 2.09 / 0.77 % (transistors 0.858 / 0.860 / 0.910 UI) | <= 20 % | transistors and model | `lane` bench |
| Eye with three bits of ISI removed, height and width errors | 0.83 / 0.07 / 2.47 %; 0.44 / 0.80 / 0.38 % | watch | transistors and model | `lane` bench |
| Sampling-phase range, ten times the estimated BER <= 1e-12 | 0.625 / 0.6875 / 0.6875 UI | >= 0.25 UI (stretch 0.35) | model estimate, 1.5 mV rms input noise plus kT/C, 0.015 UI rms jitter, taps frozen | `model` bench |
| The same range without the allowance | 0.625 / 0.6875 / 0.6875 UI | watch | model estimate | `model` bench |
| Direct count over the estimate, worst of both ends and the nominal phase | 1.73 / 2.65 / 1.35 | watch | model, 1.5 decades below the last fitted point | `model` bench |
| Range with the taps retrained at every phase | 0.8125 / 0.8125 / 0.8125 UI | none | model estimate | `model` bench |
| Held-value residual to a 20-tap linear fit | 1.17 / 1.40 / 1.00 mV rms | watch | transistors | `model` bench |
| Worst comparator offset after trim, five seeds | 5.61 / 6.78 / 5.35 mV | <= 10 mV | transistors, through the track switch, 1 mV bracket | `offset` bench, 140 comparators |
| Worst comparator offset before trim | 40.5 / 38.4 / 41.0 mV | reported | transistors, 2 mV bracket | `offset` bench |
| Analog energy, all blocks and clock buffers | 0.443 pJ/bit at tt | <= 1 pJ/bit (stretch 0.6) | transistors | `lane` bench at tt |
| CTLE peaking at 8 GHz over DC | 9.36 / 7.79 / 9.59 dB | >= 5 dB | transistors | `ctle` bench |
| CTLE peaking, passives at 0.85 and 1.15, the lower | 8.53 / 6.00 / 9.59 dB | >= 5 dB (own row) | transistors | `ctle_crossed` bench |
| Comparator, 10 mV to SR latch output | 40.1 / 54.8 / 30.7 ps | <= 80 ps | transistors, comparator alone at a zero threshold, clocked by two kit inverters in place of the clock buffer | `comparator` bench |
| First-rank setup margin | 95.0 / 65.0 / 109.0 ps | >= 20 ps (own row) | transistors | `slice_timing` bench |
| First-rank hold margin | 86.0 / 91.5 / 81.4 ps | >= 20 ps (own row) | transistors | `slice_timing` bench |
| Hold-node common mode before the fire | 0.342 / 0.324 / 0.360 V | plan: 0.35 V +- 25 mV | transistors | `lane` bench |
| RTL against Python decoder | 0 mismatches in 200192 symbols | 0 in >= 1e5 | RTL in Icarus, model symbols | `decoder` bench |
| Distinct blocks started by the 43 units, first round and after an enable toggle | 43 and 43 | own rows: 43 each | RTL in Icarus | `decoder` bench |
| Decoder latency, word with the first symbol to the first decided word | 215 cycles of 500 MHz | none | RTL in Icarus | `decoder` bench |
| Logic around the link model | 0 failed checks, calibration failure flagged (1) | 0 failures, flag set | RTL in Icarus under cocotb | `logic` bench |
| Unknown outputs after reset | 0 of 1640360 bits | 0 | RTL in Icarus | `reset` bench |
| Threshold session of one seed, conversions and CPU | 59 / 56 / 71; 307 / 276 / 383 CPU-s | plan: 150 CPU-s | ngspice session, four slices | `lane` bench, named seed |
| Lane transient CPU per simulated bit | 2.55 / 2.36 / 2.72 CPU-s | plan: 2 CPU-s | ngspice, one thread, machine shared with the other benches | `lane` bench |
| Lane bench CPU time, whole bench with its own training | 1272 / 1182 / 1401 CPU-s (training 520 / 483 / 602) | plan: 1,320 CPU-s | ngspice and Icarus | `lane` bench |
| Model bench CPU time, whole bench with its own training | 613 / 590 / 687 CPU-s (training 521 / 492 / 572) | plan: 600 CPU-s | ngspice, Icarus and the estimate | `model` bench |
| Offset bench CPU time, five seeds | 1917 / 1981 / 2341 CPU-s | plan: 780 CPU-s | ngspice and Icarus | `offset` bench |
| Logic size: decoder unit, lane_logic beside its 43 units, total | 7,426 / 12,120 / 331,438 cells | plan: 8,000 a unit, 40,000 beside the units | Yosys, worst-case asap7 Liberty, full adders on FAx1 as in the stock asap7 flow | `make cells` at c5ba1ad, not in CI |
| Deserializer, clk1 to word16, smallest and largest | 66.5 to 73.6 / 95.1 to 107.1 / 49.6 to 55.1 ps | own rows: <= 110 ps, >= 40 ps (word16's input delays) | transistors, real divider, retimer and deserializer, 100 transitions | `word_timing` bench |
| lane_logic routed with its 43 units, violations in the router's report | 0 | 0 | extracted layout | `flow` bench |
| lane_logic setup / hold slack | +45.3 / +22.6 ps at slow, +527.2 / +6.5 ps at fast; derate 5.00000 % as the timer holds it (CI run of e7c5a62) | >= 0 at both, 5% derate | extracted layout, OpenSTA | `flow` bench |
| Word crossing, clk1 pair to clk_logic, setup / hold slack | +967.2 / +749.4 ps at slow, +527.2 / +1,314.0 ps at fast | inside the slack rows | extracted layout, OpenSTA | `flow` bench |
| Logic power at the slow / typical corner | 43 units 108.2 / 136.6 mW (2.516 / 3.178 mW each); lane_logic's own cells 1.08 / 1.33 mW; sum 109.3 / 138.0 mW | none | extracted layout, OpenSTA; the units' activity from a zero-delay gate-level simulation of unit 21 in the RTL chain (decoder bench's quiet stream, 688 cycles, every pin annotated, glitches not counted), lane_logic's own cells vectorless at 0.5 transitions a clk1 cycle (design notes, section 4.16) | `flow` bench |
| Energy per bit at tt, analog and logic | 9.07 pJ/bit: analog 0.443, units 8.54, lane_logic's own cells 0.08 | analog row only | transistors for the analog part, extracted layout for the logic (datasheet, section 8) | `lane` and `flow` benches |
| BER against SNR, Viterbi against MMSE FFE 4 / DFE 3 | 14.7 against 14.8 dB at 1e-6, 12.2 against 12.3 dB at 1e-4 (FFE 7 alone 15.6 dB at 1e-6) | comparison, no limit | model at tt, noise on the held value, no jitter, 100 errors or 3e8 bits a point (`doc/ber_snr.rst`) | `make ber_snr` of 4eaff6a |
| `make flow` on 8 cores | 2,292 s and 213.4 CPU-minutes (unit 509 s, top 1,708 s, detailed routing 1,223 s and 150.4 CPU-minutes) | aim: 30 minutes and 100 CPU-minutes | stock flow | CI stage timer |
| Decoder unit through the stock flow, alone | 0 routing violations; setup / hold +38.6 / +37.1 ps at slow, +311.1 / +1.9 ps at fast | slack >= 0 | extracted layout of the unit, 5% derate | flow in CI, the unit's own reports |
| Decoder unit, the flow's KLayout deck run flat | 13,589 markers in 14 of 258 rules, each a rule that stock ASAP7 blocks break (13,653 in 15 before the pins were streamed as drawn metal, design notes, section 4.21) | none | the unit's final GDS, same shapes as that of the CI run of e7c5a62 | `make unit_drc`, not in CI (1,677 s, 27.1 CPU-minutes) |

A bench named here runs as `signoff sim signoff/lane.toml BENCH --corner CORNER`, or in the
whole `signoff run`. The eye rows compare the plain eye, every bit's ISI left in, and the
phase range is judged on ten times the estimated BER, one decade of allowance for the
extrapolation, where a direct count 1.5 decades below the last fitted point came to 0.9 to
2.9 times the estimate (design notes, sections 6.9 and 6.10).

The last `.ci/run`, on a clean clone of commit e7c5a62 with an empty HOME on 8 cores and the
lock beside it, ended in SIGNOFF PASS (exit 0: 738 unit tests passed, the lock's 2 items,
39 of 39 spec items met, 4 of 4 planted faults caught). Every one of its 42 sign-off figures
equals that of the run of 1be176e, and the lane made 0 errors in 212 RTL-decoded bits at
every corner. The flow bench now prints the derate as the timer holds it, 5.00000 %
(design notes, section 4.20), and the final GDS holds each of its 17,550 M4 pins under one
piece of drawn metal (section 4.21). The layout fault moved hold slack at the fast corner to
-63.3 ps. A single-threaded KLayout run shared the machine during the first 20 minutes of
the flow. Its stage timer printed the following figures, beside those of the run of 1be176e
on the same machine.

| Stage | e7c5a62, wall | CPU | 1be176e, wall | CPU | Budget |
|---|---|---|---|---|---|
| Unit tests | 65 s | 4.8 CPU-minutes | 75 s | 6.0 CPU-minutes | 2 minutes |
| `make flow` | 2,188 s (unit 426 s, views 25 s, top 1,693 s, finishing 44 s) | 206.0 CPU-minutes | 2,292 s | 213.4 CPU-minutes | aim: 30 minutes and 100 CPU-minutes |
| `signoff run` | 2,850 s (spec 1,946 s, faults 904 s) | 260.6 CPU-minutes | 2,724 s (spec 1,911 s, faults 812 s) | 246.8 CPU-minutes | spec 35 and faults 20 minutes |
| All of CI | 5,108 s (85 minutes) | 471.4 CPU-minutes | 5,090 s (85 minutes) | 466.3 CPU-minutes | below 100 minutes a landing; 170 CPU-minutes for 2 cores |

The flow runs inside CI at its measured time, and its aim of 30 minutes and 100 CPU-minutes
stays open in `signoff/pending` (`flow_time`). The top's detailed routing took 1,275 s and
150.7 CPU-minutes at up to 12.8 GB, with 4,764 and 468 violations after its first two passes
and 0 after the seventh, as in the run of 1be176e. The runs of 1be176e and e7c5a62 took 15%
more wall time than that of 80bd820 on another machine, with the same routing and figures. On
this machine a landing with the flow takes 85 minutes on 8 cores, inside the 100 allowed with
15 to spare. CI misses the 170 CPU-minutes that would keep a 2-core machine near 100 minutes
by more than a factor of two, so the project stays on 8 cores. The threshold sessions, the
lane transient and bench, the offset bench and the model bench stay above their budgets and
are listed in `signoff/pending` with the logic's size.

`signoff run signoff/lane.toml --release` ran in the clone of e7c5a62 after its CI run, on
that run's flow, and ended in SIGNOFF PASS (exit 0, 2,919 s: the lock's 2 items, 39 of 39
spec items in 1,995 s, 4 of 4 faults in 923 s), with every one of the 42 sign-off figures
equal to those of the CI run. The earlier release run, in the clone of 80bd820, which did not
land, also ended in SIGNOFF PASS. The release bars judge signoff's own items, and no item of
signoff's is pending. The rows of `signoff/pending` are the project's own (the plan's CPU,
size and flow-time budgets, the rows at wire = 2 from `make margins` and three departures
from the plan's tables), which signoff does not judge. Not every one of them has three
recorded attempts, so the release is not claimed to meet the plan beyond the specification.

The `make margins` run of commit c5ba1ad (54 runs outside CI, 79 minutes and 452
CPU-minutes with 8 ngspice processes and a KLayout run beside them) ran every corner bench at wire = 1 and wire = 2 and
wrote `doc/margins.rst` and `doc/figures/margin_scan.png`. Every row holds at wire = 2 at tt
and ff_cold. At ss_hot with wire = 2 the offset, lane and model benches fail with
comparator_range: the comparator's trim step falls from about 3 to 1.7 mV a code with wire
= 2 and its range at ss_hot to about 25 mV, short of one comparator of the named seed
(design notes, section 7.5). There the deserializer's clk1 to word16 delay also reaches
158.4 ps against the 110 ps input delay of the logic's SDC, which the logic's +789.7 ps of
setup slack on those paths absorbs (design notes, section 7.6, and datasheet, section 7).

## 3. Running it

The project needs the sign-off command `signoff`, installed on this machine, together with
ngspice 45, Icarus Verilog, the ASAP7 models under `$PDK_ROOT`, and OpenROAD-flow-scripts at
`$FLOW_HOME` with Yosys, OpenROAD and KLayout on the path. The last line that
`signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending` with its reason.

On a fresh machine, these two commands run the lane at the typical corner and every test as CI
does. Each installs the pinned Python packages of `requirements.txt` first (`make setup`), so
neither needs any other set-up.

```
make lane          # signoff sim signoff/lane.toml lane --corner tt
.ci/run            # installs make and time, then make ci: unit tests, the flow and signoff run
```

`make lane` characterises the front end and the comparators at the named mismatch seed, trains
`lane_logic` on the link model built from them, runs the whole transistor lane with the trims
and taps that the logic found, and prints every lane figure. It starts with the time that a
measured run took, and while signoff runs it shows the bench's steps from `progress.txt` in the
run folder, each with its wall time and CPU seconds, the transient every 5% of its simulated
time. `make bench BENCH=model` runs the model bench, which estimates the BER over the sampling
phase after the same training and writes the same file. Each of the two benches
characterises the front end and the comparators and trains the logic for itself, with the
threshold session in a second process beside the front-end runs, and reads nothing from the
other's run. Both print the CPU seconds of each training step and `training_cpu_s`, and the
`cpu_s` of each includes its own training.

`make ci` is the test command. It runs the unit tests (`python3 -m pytest -q -n auto tests`,
one worker a core), then `make flow` on every core of the machine, then `signoff run
signoff/lane.toml` whole, then prints `signoff/pending`, the wall time and CPU-minutes of each
stage and those of the flow's own steps. A flow that fails stops CI.

`make flow` runs the stock OpenROAD flow of the logic into `build/flow` (design notes,
sections 4.8 to 4.19) on every core unless NUM_CORES is set: the decoder unit with its slow,
fast and typical views, then lane_logic with the 43 units as macros through the flow's
BLOCKS, hold repair one corner a session after the tree, routing, and the finishing step
(`flow/finish.tcl`), which places the fillers, writes `build/flow/final` and records the
routed database that it read. The `flow` bench reads that final database back. `make
flow-unit` runs the decoder unit alone, and `make flow-finish` reruns the finishing step on
the routed database.

Six targets run outside CI. `make ber_snr` runs the model bench at tt into `build/ber_snr`
and then compares the Viterbi decoder with MMSE FFE/DFE receivers on the link that this run
characterised, over SNR from 0 to 17 dB, and writes `doc/ber_snr.rst` and
`doc/figures/ber_snr.png` (about 16 CPU-minutes and 10 minutes on 3 processes). `make cells` synthesises one decoder unit, and the decoder and
lane_logic around black-box units, with Yosys and prints the unit, the top and the total.
`make crossings` runs the short benches at crossed corners (slow transistors cold, fast
transistors hot at low supply, passives against transistors). `make margins` runs every corner bench at wire = 1 and 2 at the three
corners, each run in its own folder under `build/margins/runs` with at most 8 ngspice processes
at once, and writes `doc/margins.rst`, its CSV and `doc/figures/margin_scan.png`. It prints its
estimate of the time when it starts. `make bathtub MODEL_RUNS=... RUN=...` draws
`doc/figures/bathtub.png` from model bench run folders, and `make layout RUN=...` draws
`doc/figures/layout.png` from the GDS that the flow writes from its final database. Beside
them, `make flow-unit` and `make flow-finish` rerun parts of the flow by hand.

The plots in `doc/figures/` are drawn by the scripts beside them from run folders: the channel
loss (`plot_channel.py`), the plain eyes at tt (`plot_eyes.py`, a lane run's `eyes.npz`), the
bathtub (`plot_bathtub.py`, the model runs' `bathtub.csv`), the training trace
(`plot_training.py`, the logic run's `mission_trace.csv`) and the margin scan
(`plot_margins.py`, the generated `margin_scan.csv`) and BER against SNR (`plot_ber_snr.py`,
`make ber_snr`'s points). Each PNG's title names its run.

## 4. Open items

The decoder is built as a chain of 43 copies of one whole-block unit with 16-bit metrics and
register exchange over the 25-symbol window (design notes, sections 4.5 to 4.7, 4.10 and
4.13). Each unit registers the word, the block token, the taps and the enable and passes them
to the next, and the decisions run along a registered bus to the last unit, so every net
between two units joins neighbours. lane_logic takes word16 on clk1 beside its ports and hands
the 96-bit word to the 500 MHz registers on the edge that loaded it (design notes, section 4.15). The flow
runs in CI, and the `flow` bench (`benches/flow.py`) reads its final database back in
OpenROAD: the detailed router's own violation count, checked against the finishing step's
record of the routed run, setup and hold slack at the slow and at the fast corner one corner
at a time with the project's SDC and parasitics from the kit's extraction rules, the derate,
the word crossing's worst paths, and the power of lane_logic and of its 43 units at the slow
and the typical corner, the units' from a simulated workload (design notes, sections 4.16
and 4.17). The flow's time stays above its aim of 30 minutes and 100
CPU-minutes (`flow_time`), and its detailed routing spends most of its first two passes
setting up the router's workers over the units (design notes, section 4.18). The lane takes 9.07 pJ/bit at tt,
0.443 of it analog, and `make ber_snr` puts the Viterbi decoder 0.1 dB ahead of an MMSE
FFE/DFE on this link (design notes, section 6.15). At doubled wire loads every row
holds at tt and ff_cold, but at ss_hot the offset, lane and model benches fail because the
comparator's capacitor trim runs out of range (design notes, section 7.5), so those rows
stand under wire2 keys. The threshold searches, the lane, model and offset benches and CI miss
the plan's CPU budgets, and the decoder unit its size budget. Every row and part that is not
met or not built stands in `signoff/pending`, which CI prints.
