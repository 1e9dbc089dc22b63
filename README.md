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

The figures below come from the bench runs of one `.ci/run` on a clean clone of commit
66d4a9e (the decoder as a chain of units, each bench training for itself) with an empty HOME,
on 8 cores with nothing else running, unless a row names another run. The clean-clone CI runs
of commits 9b416d7, 5c61bd3, 915ab26 (the decoder as whole-block units) and 9dece84 (one
training a corner) printed the same value for every sign-off row of this table. The verdict
and times of the run of 66d4a9e are given below. The analog figures are from the schematic
(transistors with estimated wire loads, no layout), and each names its bench and says whether
it comes from the transistors or the model. A short transient proves no low error rate: the
PRBS7 count is the number of bits compared, and ngspice's devices are noiseless in transient.
The lane, model and offset benches run with the named mismatch seed 7001 (`delvtrand` on every
input pair), and the lane with the trims and decoder taps that `lane_logic` found on the link
model characterised at that seed.

| Figure | Value (tt / ss_hot / ff_cold) | Limit | Source | Run |
|---|---|---|---|---|
| Channel loss at 8 GHz, pads included | 14.51 dB | >= 14 dB | channel model (ngspice AC) | `channel` bench |
| PRBS7 errors, RTL decoder | 0 in 212 / 0 in 212 / 0 in 212 bits | 0 in >= 127 bits | transistors from pad to the 1 GHz word, RTL in Icarus | `lane` bench, 288 symbols after 16 UI of idle |
| Plain eye height, model against transistors | 0.96 / 1.18 / 1.77 % (transistors 89.9 / 80.0 / 124.2 mV) | <= 20 % | transistors and model, track-and-hold output, every bit's ISI left in | `lane` bench |
| Plain eye width, model against transistors | 0.33 / 2.09 / 0.77 % (transistors 0.858 / 0.860 / 0.910 UI) | <= 20 % | transistors and model | `lane` bench |
| Eye with three bits of ISI removed, height and width errors | 0.83 / 0.07 / 2.47 %; 0.44 / 0.80 / 0.38 % | watch | transistors and model | `lane` bench |
| Sampling-phase range, ten times the estimated BER <= 1e-12 | 0.625 / 0.6875 / 0.6875 UI | >= 0.25 UI (stretch 0.35) | model estimate, 1.5 mV rms input noise plus kT/C, 0.015 UI rms jitter, taps frozen | `model` bench |
| The same range without the allowance | 0.625 / 0.6875 / 0.6875 UI | watch | model estimate | `model` bench |
| Direct count over the estimate, worst of both ends and the nominal phase | 1.73 / 2.70 / 1.35 | watch | model, 1.5 decades below the last fitted point | `model` bench |
| Range with the taps retrained at every phase | 0.8125 / 0.8125 / 0.8125 UI | none | model estimate | `model` bench |
| Held-value residual to a 20-tap linear fit | 1.17 / 1.40 / 1.00 mV rms | watch | transistors | `model` bench |
| Worst comparator offset after trim, five seeds | 5.61 / 6.78 / 5.35 mV | <= 10 mV | transistors, through the track switch, 1 mV bracket | `offset` bench, 140 comparators |
| Worst comparator offset before trim | 40.5 / 38.4 / 41.0 mV | reported | transistors, 2 mV bracket | `offset` bench |
| Analog energy, all blocks and clock buffers | 0.443 pJ/bit at tt | <= 1 pJ/bit (stretch 0.6) | transistors | `lane` bench at tt |
| CTLE peaking at 8 GHz over DC | 9.36 / 7.79 / 9.59 dB | >= 5 dB | transistors | `ctle` bench |
| CTLE peaking, passives at 0.85 and 1.15, the lower | 8.53 / 6.00 / 9.59 dB | >= 5 dB (own row) | transistors | `ctle_crossed` bench |
| Comparator, 10 mV to SR latch output | 40.1 / 54.8 / 30.7 ps | <= 80 ps | transistors | `comparator` bench |
| First-rank setup margin | 95.0 / 65.0 / 109.0 ps | >= 20 ps (own row) | transistors | `slice_timing` bench |
| First-rank hold margin | 86.0 / 91.5 / 81.4 ps | >= 20 ps (own row) | transistors | `slice_timing` bench |
| Hold-node common mode before the fire | 0.342 / 0.324 / 0.360 V | plan: 0.35 V +- 25 mV | transistors | `lane` bench |
| RTL against Python decoder | 0 mismatches in 200192 symbols | 0 in >= 1e5 | RTL in Icarus, model symbols | `decoder` bench |
| Distinct blocks started by the 43 units, first round and after an enable toggle | 43 and 43 | own rows: 43 each | RTL in Icarus | `decoder` bench |
| Decoder latency, word with the first symbol to the first decided word | 215 cycles of 500 MHz | none | RTL in Icarus | `decoder` bench, CI run of e1e4ac4 |
| Logic around the link model | 0 failed checks, calibration failure flagged (1) | 0 failures, flag set | RTL in Icarus under cocotb | `logic` bench |
| Unknown outputs after reset | 0 of 1640360 bits | 0 | RTL in Icarus | `reset` bench |
| Threshold session of one seed, conversions and CPU | 59 / 56 / 71; 290 / 269 / 347 CPU-s | plan: 150 CPU-s | ngspice session, four slices | `lane` bench, named seed |
| Lane transient CPU per simulated bit | 2.67 / 2.48 / 2.76 CPU-s | plan: 2 CPU-s | ngspice, one thread, machine shared with the other benches | `lane` bench |
| Lane bench CPU time, whole bench with its own training | 1275 / 1191 / 1375 CPU-s (training 493 / 464 / 565) | plan: 1,320 CPU-s | ngspice and Icarus | `lane` bench |
| Model bench CPU time, whole bench with its own training | 554 / 527 / 732 CPU-s (training 487 / 458 / 660) | plan: 600 CPU-s | ngspice, Icarus and the estimate | `model` bench |
| Offset bench CPU time, five seeds | 1906 / 1963 / 2242 CPU-s | plan: 780 CPU-s | ngspice and Icarus | `offset` bench |
| Logic size: decoder unit, lane_logic beside its 43 units, total | 7,426 / 11,916 / 331,234 cells | plan: 8,000 a unit, 40,000 beside the units | Yosys, worst-case asap7 Liberty, the flow's adder mapping | `make cells` on the uncommitted tree of 2026-12-23, not in CI |
| lane_logic with its 43 units through the stock flow | about 37 minutes and 190 CPU-minutes; 0 routing violations in the router's count; setup / hold +29.7 / +44.2 ps at slow, +507.2 / +10.5 ps at fast | slack >= 0; 30 minutes and 100 CPU-minutes | extracted layout, 5% derate, read by the flow's own report and by the flow bench without its route check | runs C3 and T26 by hand (design notes, section 4.14), uncommitted tree of 2026-12-23, not in CI |
| Decoder unit through the stock flow, alone | 689 s and 30.2 CPU-minutes on 4 threads beside another run; 0 routing violations; setup / hold +38.6 / +37.1 ps at slow, +311.1 / +1.9 ps at fast | slack >= 0 | extracted layout of the unit, 5% derate | run C3 by hand (design notes, section 4.14), the register-exchange unit, not in CI |

A bench named here runs as `signoff sim signoff/lane.toml BENCH --corner CORNER`, or in the
whole `signoff run`. The eye rows compare the plain eye, every bit's ISI left in, and the
phase range is judged on ten times the estimated BER, one decade of allowance for the
extrapolation, where a direct count 1.5 decades below the last fitted point came to 0.9 to
2.9 times the estimate (design notes, sections 6.9 and 6.10).

The last `.ci/run`, on a clean clone of commit e1e4ac4 (register exchange in the units, the
half-cycle crossings and the delayed LMS step, with the flow's changes, which CI does not run)
with an empty HOME on 8 cores with nothing else running, ended in SIGNOFF OPEN (exit 0: 574
unit tests passed, 29 of 37 spec items met, the other eight the flow's rows, which stand in
`signoff/pending`; 3 of 3 planted faults caught). Every sign-off row printed the same worst
value and range over the corners as the figures recorded from the run of 401e0a3, and the
lane made 0 errors in 212 RTL-decoded bits at every corner. The lane benches took 1,189 to
1,366 CPU-s a corner, the model benches 602 to 732 and the offset benches 1,906 to 2,277. The
faults stage took 313 s longer than in the run of 401e0a3, which was not traced further. Its
stage timer printed the following figures, beside those of the run of commit 401e0a3.

| Stage | e1e4ac4, wall | CPU | 401e0a3, wall | CPU | Budget |
|---|---|---|---|---|---|
| Unit tests | 67 s | 5.0 CPU-minutes | 60 s | 4.5 CPU-minutes | 2 minutes |
| `signoff run` | 2,895 s (spec 1,834 s, faults 1,061 s) | 247.1 CPU-minutes | 2,585 s (spec 1,837 s, faults 748 s) | 242.4 CPU-minutes | spec 35 and faults 20 minutes |
| All of CI | 2,962 s (49 minutes) | 252.1 CPU-minutes | 2,645 s (44 minutes) | 246.9 CPU-minutes | below 100 minutes a landing; 170 CPU-minutes for 2 cores |
| `make flow`, by hand, not in CI | about 37 minutes (runs C3 and T26) | about 190 CPU-minutes | about 47 minutes (run T22) | about 270 CPU-minutes | 30 minutes and 100 CPU-minutes |

The flow's figure sums the register-exchange unit of run C3 (689 s and 30.2 CPU-minutes on 4
threads beside another run) and the stages of the top's run T26 (design notes, section 4.14),
each run by hand on 8 threads: synthesis and floorplan 56 s and 1.0 CPU-minutes, placement
64 s and 3.5, the tree with setup repair 31 s and 1.5, hold repair one corner a session 35 s
and 0.9, global routing with setup repair 89 s and 6.4, detailed routing 1,199 s and 147.3, and
the finishing step with its reports 37 s and 0.9.

Each of the lane and model benches now characterises and trains for itself (design notes,
section 3.13), which added about 18 CPU-minutes to the spec stage and 2.5 minutes to its wall
time, while the faults stage fell by 140 s. The model bench takes 527 to 732 CPU-s a corner
with its own training, against the plan's 600. CI still misses the 170 CPU-minutes that would
keep a 2-core machine near 100 minutes: at 252.1 CPU-minutes (run of e1e4ac4) it would take
about two hours there. The threshold sessions, the lane transient, the offset bench and the model bench at
ff_cold stay above their budgets and are listed in `signoff/pending` with the logic's size.

The `make margins` run of commit eb1308b (48 runs outside CI, 122 minutes with 8 ngspice
processes) ran every corner bench at wire = 1 and wire = 2 and wrote `doc/margins.rst` and
`doc/figures/margin_scan.png`. Every row holds at wire = 2 at tt and ff_cold. At ss_hot with
wire = 2 the offset, lane and model benches fail with comparator_range: the comparator's trim
step falls from about 3 to 1.7 mV a code with wire = 2 and its range at ss_hot to about
25 mV, short of one comparator of the named seed (design notes, section 7.5, and datasheet,
section 7).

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
phase after the same training and writes the same file. Each of the two benches
characterises the front end and the comparators and trains the logic for itself, with the
threshold session in a second process beside the front-end runs, and reads nothing from the
other's run. Both print the CPU seconds of each training step and `training_cpu_s`, and the
`cpu_s` of each includes its own training.

`make ci` is the test command. It runs the unit tests (`python3 -m pytest -q -n auto tests`,
one worker a core), then `signoff run signoff/lane.toml` whole, then prints `signoff/pending`
and the wall time and CPU-minutes of each stage.

Seven targets run outside CI. `make cells` synthesises one decoder unit, and the decoder and
lane_logic around black-box units, with Yosys and prints the unit, the top and the total.
`make crossings` runs the short benches at crossed corners (slow transistors cold, fast
transistors hot at low supply, passives against transistors). `make margins` runs every corner bench at wire = 1 and 2 at the three
corners, each run in its own folder under `build/margins/runs` with at most 8 ngspice processes
at once, and writes `doc/margins.rst`, its CSV and `doc/figures/margin_scan.png`. It prints its
estimate of the time when it starts. `make bathtub MODEL_RUNS=... RUN=...` draws
`doc/figures/bathtub.png` from model bench run folders, and `make layout RUN=...` draws
`doc/figures/layout.png` from the GDS that the flow writes from its final database. `make flow`
runs the stock OpenROAD flow of the logic into `build/flow` (design notes, sections 4.8 to
4.14), with OpenROAD-flow-scripts at `$FLOW_HOME` and Yosys and OpenROAD on the path, on every
core unless NUM_CORES is set: the decoder unit with its slow, fast and typical views, then
lane_logic with the 43 units as macros through the flow's BLOCKS, hold repair one corner a
session after the tree, routing, and the finishing step (`flow/finish.tcl`), which places
the fillers and writes `build/flow/final`. `make flow-unit` runs the decoder unit alone, and
`make flow-finish` reruns the finishing step on the routed database. The flow is not part of
CI (section 4).

The plots in `doc/figures/` are drawn by the scripts beside them from run folders: the channel
loss (`plot_channel.py`), the plain eyes at tt (`plot_eyes.py`, a lane run's `eyes.npz`), the
bathtub (`plot_bathtub.py`, the model runs' `bathtub.csv`), the training trace
(`plot_training.py`, the logic run's `mission_trace.csv`) and the margin scan
(`plot_margins.py`, the generated `margin_scan.csv`). Each PNG's title names its run.

## 4. Open items

The decoder is built as a chain of 43 copies of one whole-block unit with 16-bit metrics and
register exchange over the 25-symbol window (design notes, sections 4.5 to 4.7, 4.10 and
4.13). Each unit registers the word, the block token, the taps and the enable and passes them
to the next, and the decisions run along a registered bus to the last unit, so every net
between two units joins neighbours. The decoder crosses between the units' branch of the clock
tree and the logic's on the falling edge at both ends of the chain (section 4.14). The `flow`
bench (`benches/flow.py`) reads a final database back in OpenROAD: it counts routing
violations again with the detailed router's check, times the layout at the slow and at the
fast corner one corner at a time with the project's SDC and parasitics from the kit's
extraction rules, measures the derate from the timer and prints the logic's power at the slow
corner. lane_logic routes around the 43 unit macros in two rows of 22 and 21 (design notes,
section 4.14, and `doc/figures/layout.png`): run T26, made by hand on 8 threads, reached 0
violations in the router's count, with setup and hold slack of +29.7 and +44.2 ps at the slow
corner and +507.2 and +10.5 ps at the fast corner on the extracted layout, as the flow bench
read them without its route check. The route check itself ran out of memory, and the kit's
KLayout deck, tried on T22's GDS, held 13 GB after 22 minutes at line 160 of its 561 and was
stopped. The flow took about 37 minutes and 190
CPU-minutes with the unit, 147 CPU-minutes of them in the top's detailed routing, against its
budget of 30 minutes and 100 CPU-minutes. It therefore stays out of CI, which would pass 100
minutes with it, and the eight flow rows fail on the missing database and stand in
`signoff/pending` with the layout fault, the units' missing power and the BER-against-SNR
comparison. At doubled wire loads every row holds at tt and ff_cold, but at
ss_hot the offset, lane and model benches fail because the comparator's capacitor trim runs
out of range (design notes, section 7.5), so those rows stand under wire2 keys. The threshold
searches, the lane, model and offset benches and CI miss the plan's CPU budgets, and the
decoder unit its size budget. Every row and part that is not met or not built stands in
`signoff/pending`, which CI prints.
