.. ==============================================================================
.. datasheet.rst    LAVA-TRELLIS receiver lane datasheet
.. ==============================================================================

LAVA-TRELLIS receiver lane
==========================

1. Design
---------

LAVA-TRELLIS receives one 16 GBd NRZ lane on ASAP7 at 0.7 V. The far end drives a 14.5 dB board
trace into a 50 ohm termination. A one-stage source-degenerated CTLE equalises lightly, and four
track-and-hold slices at 4 GHz sample it in turn. Each slice holds its sample on seven
StrongARM comparators against a shared resistor ladder, and an encoder counts the comparators
that read high. The four 3-bit codes are retimed to 2 GHz and deserialised to a 16-code word at
1 GHz, oldest code in bits [2:0]. An 8-state Viterbi decoder with a matched filter and
autocorrelation taps removes the post-cursor ISI that the CTLE leaves.

The bias block forces one replica of a CTLE half circuit to put its output at vdd/2, so the CTLE
output, the hold capacitors and the ladder midpoint share one common mode at every corner. The
ladder is a resistor string symmetric about its midpoint, so its taps hold vdd/2 over rscale
and the supply, and its span register sets the LSB.

2. Blocks
---------

Every block is one subcircuit in ``circuits/``. Its ports are given in the following table, each
followed by ``vdd vss``. Buses are flattened with bit 0 first.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Ports
   * - term
     - padp padn vcm
   * - bias
     - ibias nbias_ctle nbias_ladder
   * - ctle
     - inp inn outp outn nbias_ctle trim_0..trim_4 (trim_4 is the sign)
   * - track_hold
     - inp inn clk cal_en calp caln outp outn (clk high holds)
   * - ref_ladder
     - refp_1..refp_7 refn_1..refn_7 calp caln cal_sel_0..2 span_0 span_1 nbias_ladder
   * - comparator
     - inp inn refp refn clk trim_0..trim_5 q qb (trim_5 is the sign)
   * - encoder
     - t_1..t_7 code_0..code_2
   * - retimer
     - code0_0..code3_2 clk4_0..clk4_3 clk2 word8_0..word8_23
   * - deserializer
     - word8_0..word8_23 clk2 clk1 word16_0..word16_47
   * - clock_buffer
     - in out (inverting)
   * - divider
     - clk4 clk2 clk1

3. Operating conditions
-----------------------

The lane is signed off at the three corners in the following table. The far end is
AC-coupled. The termination holds the pads at 9/14 of vdd, the common mode for which the CTLE
and its bias replica are designed, and every bench drives the channel about it. Resistors and
capacitors are ideal and carry the spread as rscale and cscale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - vdd (V)
     - Temperature (C)
     - rscale, cscale
   * - tt
     - typical
     - 0.700
     - 25
     - 1.00
   * - ss_hot
     - slow
     - 0.665
     - 105
     - 1.15
   * - ff_cold
     - fast
     - 0.735
     - 0
     - 0.85

4. Logic
--------

The logic top is ``lane_logic`` in ``rtl/``. It takes the 16-code word at 1 GHz, assembles
32-code words at 500 MHz (``clk_logic``, clk1 divided by 2), trains the front end and the
decoder, and decodes. The decoder reads r = 2c - 7 from each code, forms the matched filter
z(k) = sum h(j) r(k+j) over four taps and maximises b*z - b*sum s(j) b(k-j) with the
autocorrelation taps s(j), in 16-bit modulo metrics. It saturates h0 to 0..127 and h1 to h3 to
-64..63 (units of r/16) and rounds s(j) to units of 1/8, which bounds every compare below
2^15. Each block of B = 128 decisions starts 16 symbols early with equal metrics and runs 25
symbols past its end. Every state keeps the last 23 compare decisions of its survivor path in
a register (register exchange), and symbol k is read from the register of the best state after
step k + 25, the lowest state index among equal metrics. The blocks go to 43 copies of
``viterbi_unit``, each running one trellis step a cycle and deciding each symbol of its block
25 steps after the symbol's own. The copies form a chain. Each registers the word, the block
token, the taps and the enable, passes its copy to the next, and merges its decisions into a
registered 33-bit bus that runs the same way. The token carries the block's index modulo 43,
counted from 0 at every rise of enable and decremented at each hop, so unit n takes blocks n,
n + 43 and so on. The decoder launches unit 0's inputs on the falling edge of clk_logic and
takes unit 42's outputs on the falling edge and then on the rising one, so that the two
crossings between the units' branch of the clock tree and the logic's keep half a cycle of
margin against the skew between the branches. The decisions leave the decoder in block order
215 cycles of 500 MHz after the word that carries the first symbol (``decoder`` bench, CI run
of e1e4ac4). The RTL decoder matches ``model/decoder.py`` bit for bit. Its
ports are given in the following table.
Every output except ``clk_logic`` is clocked by ``clk_logic``. word16 is taken on clk1 in
registers beside the ports, on a short branch of the tree, and the 96-bit pair formed there
holds for 2 ns while the 500 MHz registers take it on the edge that loaded it. word16's input
delays count from clk1 at the port: 110 ps at most and 40 ps at least, the bounds of the
``word_timing`` bench's rows on the deserializer (section 6). The other ports count from the
registers' mean clock arrival on the balanced tree, about 1.5 ns after clk1 at the slow
corner.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Function
   * - clk1
     - in
     - 1
     - 1 GHz word clock from the deserializer
   * - rst_n
     - in
     - 1
     - asynchronous reset, released through two flip-flops in each clock domain
   * - word16
     - in
     - 48
     - 16 codes, oldest in [2:0]; the slice is the code position modulo 4; taken on clk1
       beside the ports, input delay 40 to 110 ps from clk1
   * - clk_logic
     - out
     - 1
     - clk1 divided by 2, held low in reset
   * - cal_en, cal_sel
     - out
     - 1, 3
     - cal bus; cal_sel = k during the search of comparator k, otherwise 0
   * - span
     - out
     - 2
     - ladder span, 2 after reset
   * - comparator_trim
     - out
     - 168
     - slice s, comparator k at bits [(7s+k-1)*6 +: 6]; bit 5 is the sign and raises the threshold
   * - ctle_trim
     - out
     - 5
     - bit 4 is the sign and raises the held value
   * - idle_request
     - out
     - 1
     - the far end holds electrical idle while it is high (IDLE, COMPARATORS, CTLE and FAILED)
   * - bits_valid, bits
     - out
     - 1, 32
     - decoded bits, oldest in bit 0
   * - train_done, train_failed, failure_code, train_state
     - out
     - 1, 1, 4, 3
     - training status
   * - psel, penable, pwrite, paddr, pwdata
     - in
     - 1, 1, 1, 8, 32
     - APB slave on clk_logic
   * - prdata, pready, pslverr
     - out
     - 32, 1, 1
     - pready is always 1, and pslverr marks an unmapped address

Training runs through the states in the following table. Each state has a time-out register in
500 MHz cycles, and a time-out or a failed search ends training in FAILED with a failure code.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - State
     - Name
     - Action
   * - 0
     - IDLE
     - waits for train_enable
   * - 1
     - COMPARATORS
     - for k = 1 to 7, cal_sel = k and all four slices search at once: eight steps of 64
       conversions per slice. A comparator's decision is the step in its slice's summed codes
       between its two extreme trims, read against their midpoint.
   * - 2
     - CTLE
     - line idle, cal_en low; sign, then four magnitude bits, until the four zero-threshold
       comparators read high half the time
   * - 3
     - ALIGN
     - waits for data, correlates r with the local PRBS7 at all 127 lags and places h0 at the
       largest single correlation; the four-lag window at h0 must hold more than 4 times the
       energy of the best window sharing no lag with it
   * - 4
     - ESTIMATE
     - LMS of h0 to h3 against the aligned local sequence, one update a word: 1,024 at 2^-5,
       then 2,048 at 2^-9
   * - 5
     - DECODE
     - decoder enabled, waits for its first valid word
   * - 6
     - DONE
     - the PRBS7 checker counts errors and bits
   * - 7
     - FAILED
     - the far end is asked for idle again

The trim codes and taps of one training run are shown in Figure 1. The run is the mission case
of the logic bench, in which ``lane_logic`` trains on the link model in Icarus
(``signoff sim signoff/lane.toml logic --corner tt`` at commit 70db234). The logic testbench
writes ``mission_trace.csv`` to its run folder, and ``doc/figures/plot_training.py`` draws the
figure from it. The comparator searches end at cycle 957, the CTLE search at cycle 1,044 and
alignment at cycle 2,154. LMS ends at cycle 5,321 with h0 to h3 at 94.4, 15.1, -1.6 and 0.4
taps_q LSBs, which the register holds as 94, 15, -2 and 0.

.. figure:: figures/training_trace.png
   :width: 90%

   Figure 1. Trim codes and taps against clk_logic cycles, mission case of the logic bench
   (link model)

The failure codes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - none
   * - 1
     - a comparator reached full-scale trim without a toggle (slice and comparator in STATUS)
   * - 2
     - comparator search time-out
   * - 3
     - the CTLE reached full-scale trim without a toggle
   * - 4
     - CTLE search time-out
   * - 5
     - alignment found no clear peak
   * - 6
     - alignment time-out
   * - 7
     - estimation time-out
   * - 8
     - decoder time-out

The APB registers are listed in the following table, with reset values in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 12 24 8 56

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - [0] train_enable (1), [1] trim_override (0, skips both trim searches), [2] write 1 to
       clear the PRBS counters
   * - 0x04
     - STATUS
     - ro
     - [0] done, [1] failed, [2] idle_request, [3] checker locked, [6:4] state, [11:8] failure
       code, [14:12] failed comparator, [17:16] failed slice
   * - 0x08
     - SPAN
     - rw
     - [1:0] (2)
   * - 0x0C
     - ALIGNMENT
     - ro
     - [6:0] lag, [26:16] peak correlation
   * - 0x10 to 0x20
     - TIMEOUT_COMPARATORS, _CTLE, _ALIGN, _ESTIMATE, _DECODE
     - rw
     - [19:0] in 500 MHz cycles (2048, 256, 4096, 8192, 1024)
   * - 0x24
     - CTLE_TRIM
     - rw
     - [4:0]; a write sets the override value, a read returns the trim in use
   * - 0x28
     - TAPS
     - ro
     - h_q0 [7:0] to h_q3 [31:24], 16 times the tap in units of r
   * - 0x2C, 0x30
     - PRBS_ERRORS, PRBS_BITS
     - ro
     - 32 bits each, saturating
   * - 0x40 + 4(k-1)
     - COMPARATOR_TRIM_k
     - rw
     - slice s at [6s+5:6s]; written and read as CTLE_TRIM

The size of the logic from Yosys (``make cells`` at c5ba1ad, worst-case asap7 Liberty, full
adders mapped onto FAx1 as in the stock asap7 flow, 46 CPU-s) is given in the following table.
The flow's own synthesis maps the unit to 8,483 cells (run C3 of the design notes, section
4.14). The unit is mapped once and lane_logic is read with its units
as black boxes.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
   * - One decoder unit (1,356 flip-flops, 1,056 um^2, 400 pins)
     - 7,426 (plan: 8,000)
   * - lane_logic beside its 43 units
     - 12,120 (plan: 40,000)
   * - lane_logic
     - 331,438

The logic's layout places the 43 units in two rows of 22 and 21 on a die of 1,377.0 by
132.84 um, the upper row mirrored left to right and running back west, with lane_logic's own
cells beside unit 0 and unit 42 (``doc/figures/layout.png``). The flow runs in CI, and the
``flow`` bench reads its final database back: the router's own violation count, setup and
hold slack at the slow and the fast corner with a 5% derate on the extracted layout, the
word crossing's worst paths, and the logic's power at the slow and the typical corner
(sections 6 and 8). Signal routing of the top stops at M5, as in the unit. In the clean-clone
CI run of 1be176e it routed with 0 violations in the router's own report and met setup and
hold at both corners, and ``doc/figures/layout.png`` is drawn from that run's final
database.

``make unit_drc`` runs the flow's ASAP7 KLayout deck on the decoder unit's final GDS, outside
CI. The deck runs flat, because in its own deep mode the latch-up rule did not finish on the
unit (design notes, section 4.21). Its markers on the unit of the CI run of e7c5a62, whose
pins are streamed to the drawing datatype as well, are summarised in the following table.
Every rule with markers is one that stock ASAP7 blocks also break, by the list that
``signoff`` keeps for its own DRC of ASAP7 blocks.

==========================  =======  ==============================================
Rules                       Markers  Source of the markers
==========================  =======  ==============================================
Cell rules (9 rules)        3,288    the kit's cells, their abutment and pin vias
M4.S.3, M4.S.4, M4.S.5      154      wire spacing that the router's LEF does not give
V2.M3.AUX.2, V4.M5.AUX.2    10,147   vias under the supply straps
All 258 rules               13,589   1,677 s, 27.1 CPU-minutes, 1.65 GB
==========================  =======  ==============================================

5. Model, training and offsets
------------------------------

The model and lane benches share one sequence of steps (``model/lane_training.py``), run at
each corner at the named mismatch seed 7001 (``delvtrand`` on one transistor of every input
pair, 40 mV over the square root of the fin count). Two front-end runs on transistors choose
the sampling phase and fit the held-value pulse. The same pulse-fit run, read at 32 bins of the
last UI of each track window, gives the pulse at every phase of a UI, mapped to held values
with a gain and offset fitted at the switch opening. A shared ngspice session then finds every
comparator's threshold through the track switch, with four slices searching at once and the
input at the CTLE output common mode, at code 0 and at the codes either side of the one that
nulls its offset. Each slice in that session is loaded up to the encoder's first rank
(``benches/lib/threshold_slice.sp``), and each search starts at a threshold predicted from the
tap, the delvtrand of the comparator's two pairs and the thresholds already found in the same
session. The CTLE output is taken at every trim code with the far end idle.
lane_logic then runs under cocotb on the link model built from these tables, as the logic bench
runs it, and its trims, alignment and taps are used by the estimate and, as static levels and
decoder taps, by the transistor lane.

The estimated BER is a model figure. At each phase the link uses the whole pulse (one
pre-cursor and 14 post-cursors), the trimmed thresholds of the 28 comparators, the CTLE's
residual offset, 1.5 mV rms of input-referred noise plus the hold capacitors' kT/C, both at the
held value, and 0.015 UI rms of random jitter. Errors are counted with the noise and the jitter
scaled up together until at least 100 occur, and Q^-1 of the error rate is fitted as a straight
line in the inverse of the scale, with a free intercept, and read at a scale of 1. A phase is
also rejected when 1e6 random symbols at the stated noise, or a de Bruijn sequence of order 16
(the pulse table's whole span) without noise at each of the four slice alignments, gives an
error. The taps and alignment stay at what the logic found at the nominal phase. Because the
Gaussian-tail fit reads low as it extrapolates, a phase passes only when ten times its
estimate is at most 1e-12, one decade of allowance. The phase range is the run of passing
phases around the nominal one, counted in steps of 1/32 UI, and the range without the
allowance is printed beside it. At both ends of the range and at the nominal phase, errors are
also counted directly at the scale where the fit lies 1.5 decades below its last fitted point,
and the count over the fit's value is printed as ``count_ratio_first``, ``count_ratio_nominal``
and ``count_ratio_last``. The bench also prints the range with the taps retrained at every
phase, and writes ``bathtub.csv`` (every phase with its estimate) to its run folder.

The eye at the track-and-hold output is measured by one function for the transistor lane and
the model (``model/eye.py``). Only the last UI of each track window is folded. The judged eye
is the plain eye, with every bit's ISI left in, as an oscilloscope shows it. At each of the 32
bins the samples are split by the symbol that dominates the bin, and the opening is the lowest
sample of a +1 less the highest sample of a -1. The height is read at the switch opening, which
is the sampling phase, and the width is the span where the opening is positive. The model's
samples come from its pulse table for the same symbols. The eye with the post-cursor ISI of
three bits removed by least-squares taps is printed as a watch figure (``eye_isi_removed_*``).
The lane bench writes both plain eyes to ``eyes.npz`` in its run folder.

The offset bench characterises the named seed and seeds 7002 to 7005 in the same way, lets
lane_logic's calibration choose the trims on each seed's link model, and then measures every
trimmed threshold through the track switch to a 1 mV bracket. The figure is the bracket edge
farther from the tap.

6. Results
----------

The figures in the following table come from the bench runs of one ``.ci/run`` on a clean
clone of commit 1be176e with an empty HOME, with the flow inside CI, its top routed on M2 to
M5 and the units' power from a simulated workload. It ended in SIGNOFF PASS, with 39 of 39
spec items met and 4 of 4 planted faults caught. The clean-clone ``.ci/run`` runs of commits
9b416d7, 5c61bd3, 915ab26, 9dece84, 66d4a9e, 401e0a3, e1e4ac4, 4a54eca and 80bd820 printed the
same worst value and range for every sign-off row that they had, except the flow's slacks,
which moved with the routing layers. Commits 4a54eca, 53b6ca2 and 80bd820 were made on a
machine that was shut down before they landed; their work landed as 4eaff6a, and the runs
named by them ran on those trees. Analog figures are from the schematic (transistors with estimated wire loads),
model figures from the link model characterised on the schematic, logic figures from the RTL
in Icarus, and the flow's figures from the extracted layout of the logic. Values are given at
tt / ss_hot / ff_cold where three appear, and each bench runs as ``signoff sim
signoff/lane.toml BENCH --corner CORNER``. The lane runs at the named mismatch seed 7001 with
the trims and taps that lane_logic found on the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
     - Bench
   * - Channel loss at 8 GHz, pads included
     - 14.51 dB
     - >= 14 dB
     - channel model (ngspice AC)
     - ``channel`` bench
   * - PRBS7 errors, RTL decoder
     - 0 in 212 / 0 in 212 / 0 in 212 bits
     - 0 in >= 127 bits
     - transistors from pad to the 1 GHz word, RTL in Icarus
     - ``lane`` bench, 288 symbols after 16 UI of idle
   * - Plain eye height, model against transistors
     - 0.96 / 1.18 / 1.77 % (transistors 89.9 / 80.0 / 124.2 mV)
     - <= 20 %
     - transistors and model, track-and-hold output, every bit's ISI left in
     - ``lane`` bench
   * - Plain eye width, model against transistors
     - 0.33 / 2.09 / 0.77 % (transistors 0.858 / 0.860 / 0.910 UI)
     - <= 20 %
     - transistors and model
     - ``lane`` bench
   * - Eye with three bits of ISI removed, height and width errors
     - 0.83 / 0.07 / 2.47 %; 0.44 / 0.80 / 0.38 %
     - watch
     - transistors and model
     - ``lane`` bench
   * - Sampling-phase range, ten times the estimated BER <= 1e-12
     - 0.625 / 0.6875 / 0.6875 UI
     - >= 0.25 UI (stretch 0.35)
     - model estimate, 1.5 mV rms input noise plus kT/C, 0.015 UI rms jitter, taps frozen
     - ``model`` bench
   * - The same range without the allowance
     - 0.625 / 0.6875 / 0.6875 UI
     - watch
     - model estimate
     - ``model`` bench
   * - Direct count over the estimate, worst of both ends and the nominal phase
     - 1.73 / 2.65 / 1.35
     - watch
     - model, 1.5 decades below the last fitted point
     - ``model`` bench
   * - Range with the taps retrained at every phase
     - 0.8125 / 0.8125 / 0.8125 UI
     - none
     - model estimate
     - ``model`` bench
   * - Held-value residual to a 20-tap linear fit
     - 1.17 / 1.40 / 1.00 mV rms
     - watch
     - transistors
     - ``model`` bench
   * - Worst comparator offset after trim, five seeds
     - 5.61 / 6.78 / 5.35 mV
     - <= 10 mV
     - transistors, through the track switch, 1 mV bracket
     - ``offset`` bench, 140 comparators
   * - Worst comparator offset before trim
     - 40.5 / 38.4 / 41.0 mV
     - reported
     - transistors, 2 mV bracket
     - ``offset`` bench
   * - Analog energy, all blocks and clock buffers
     - 0.443 pJ/bit at tt
     - <= 1 pJ/bit (stretch 0.6)
     - transistors
     - ``lane`` bench at tt
   * - CTLE peaking at 8 GHz over DC
     - 9.36 / 7.79 / 9.59 dB
     - >= 5 dB
     - transistors
     - ``ctle`` bench
   * - CTLE peaking, passives at 0.85 and 1.15, the lower
     - 8.53 / 6.00 / 9.59 dB
     - >= 5 dB (own row)
     - transistors
     - ``ctle_crossed`` bench
   * - Comparator, 10 mV to SR latch output
     - 40.1 / 54.8 / 30.7 ps
     - <= 80 ps
     - transistors, comparator alone at a zero threshold, clocked by two kit inverters in
       place of the clock buffer
     - ``comparator`` bench
   * - First-rank setup margin
     - 95.0 / 65.0 / 109.0 ps
     - >= 20 ps (own row)
     - transistors
     - ``slice_timing`` bench
   * - First-rank hold margin
     - 86.0 / 91.5 / 81.4 ps
     - >= 20 ps (own row)
     - transistors
     - ``slice_timing`` bench
   * - Hold-node common mode before the fire
     - 0.342 / 0.324 / 0.360 V
     - plan: 0.35 V +- 25 mV
     - transistors
     - ``lane`` bench
   * - RTL against Python decoder
     - 0 mismatches in 200192 symbols
     - 0 in >= 1e5
     - RTL in Icarus, model symbols
     - ``decoder`` bench
   * - Distinct blocks started by the 43 units, first round and after an enable toggle
     - 43 and 43
     - own rows: 43 each
     - RTL in Icarus
     - ``decoder`` bench
   * - Decoder latency, word with the first symbol to the first decided word
     - 215 cycles of 500 MHz (371 with traceback and without the output's half-cycle
       stage)
     - none
     - RTL in Icarus
     - ``decoder`` bench
   * - Logic around the link model
     - 0 failed checks, calibration failure flagged (1)
     - 0 failures, flag set
     - RTL in Icarus under cocotb
     - ``logic`` bench
   * - Unknown outputs after reset
     - 0 of 1640360 bits
     - 0
     - RTL in Icarus
     - ``reset`` bench
   * - Threshold session of one seed, conversions and CPU
     - 59 / 56 / 71; 307 / 276 / 383 CPU-s
     - plan: 150 CPU-s
     - ngspice session, four slices
     - ``lane`` bench, named seed
   * - Lane transient CPU per simulated bit
     - 2.55 / 2.36 / 2.72 CPU-s
     - plan: 2 CPU-s
     - ngspice, one thread, machine shared with the other benches
     - ``lane`` bench
   * - Lane bench CPU time, whole bench with its own training
     - 1272 / 1182 / 1401 CPU-s (training 520 / 483 / 602)
     - plan: 1,320 CPU-s
     - ngspice and Icarus
     - ``lane`` bench
   * - Model bench CPU time, whole bench with its own training
     - 613 / 590 / 687 CPU-s (training 521 / 492 / 572)
     - plan: 600 CPU-s
     - ngspice, Icarus and the estimate
     - ``model`` bench
   * - Offset bench CPU time, five seeds
     - 1917 / 1981 / 2341 CPU-s
     - plan: 780 CPU-s
     - ngspice and Icarus
     - ``offset`` bench
   * - Deserializer, clk1 to word16, smallest and largest
     - 66.5 to 73.6 / 95.1 to 107.1 / 49.6 to 55.1 ps
     - own rows: <= 110 ps and >= 40 ps, word16's input delays
     - transistors, real divider, retimer and deserializer, 100 transitions
     - ``word_timing`` bench
   * - Logic routing violations, the router's own report
     - 0
     - 0
     - extracted layout
     - ``flow`` bench
   * - Logic setup / hold slack, 5% derate
     - +45.3 / +22.6 ps at slow, +527.2 / +6.5 ps at fast
     - >= 0
     - extracted layout, OpenSTA
     - ``flow`` bench
   * - Word crossing setup / hold slack
     - +967.2 / +749.4 ps at slow, +527.2 / +1,314.0 ps at fast
     - inside the slack rows
     - extracted layout, OpenSTA
     - ``flow`` bench
   * - Logic power at the slow / typical corner
     - 43 units 108.2 / 136.6 mW (2.516 / 3.178 mW each), lane_logic's own cells 1.08 /
       1.33 mW, sum 109.3 / 138.0 mW
     - none
     - extracted layout, OpenSTA, the units' activity from a zero-delay gate-level
       simulation of unit 21 in the RTL chain (688 cycles, every pin annotated), lane_logic's
       own cells vectorless at 0.5 transitions a clk1 cycle
     - ``flow`` bench
   * - Energy per bit at tt, analog and logic
     - 9.07 pJ/bit (analog 0.443, logic 8.62)
     - none beyond the analog row
     - transistors for the analog part, extracted layout for the logic (section 8)
     - ``lane`` and ``flow`` benches
   * - Flow time on 8 cores
     - 2,292 s and 213.4 CPU-minutes
     - aim: 30 minutes and 100 CPU-minutes
     - stock flow
     - CI stage timer

The PRBS7 count is the number of bits compared in a noiseless transient, so it proves no low
error rate. The logic bench's cases are the mission case at the link model's own seed 1 (0 errors in 33,792
decoded bits), a closed raw eye (12.6% of raw sign decisions wrong, 0 decoded errors), a
comparator offset beyond the trim range (failure code 1), a line that never leaves idle (code 6)
and random far-end data (code 5). The figures that miss a plan budget are listed in
``signoff/pending`` with their reasons.

The comparator trim reaches about 44 mV at ss_hot with wire = 1, from transistors in a deck of
one comparator outside the repository (design notes, section 7.5), against a worst raw offset
of 38.4 mV in the five seeds of the ``offset`` bench (table above). A lane with a comparator
whose offset exceeds the trim ends calibration with failure code 1, and the share of lanes that
do so at the stated mismatch has not been measured.

The phase range runs from -0.219 to +0.375 UI around the nominal phase at tt (-0.281 to +0.375
at ss_hot, -0.375 to +0.281 at ff_cold). At its late end the pre-cursor reaches 0.23 / 0.33 /
0.42 of h0, and at its early end the tail beyond h3 reaches 0.11 / 0.15 / 0.08 of h0, both
beyond the plan's allowance of 0.05 of h0. The estimate uses the whole pulse, so the range is
judged with them. At the nominal phase the extrapolated BER lies far below the target (about
1e-122 at tt), and 1e6 random symbols at the stated noise decode without error at every phase
of the range. The decade of allowance moves neither end at any corner, and the direct counts
came to 0.9 to 2.9 times the estimate 1.5 decades below the last fitted point.

7. Margins at doubled wire loads
--------------------------------

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. Every net's
stated wire load is multiplied by the parameter wire, which is 1 in the signed-off run, and
``make margins`` runs each corner bench at wire = 1 and wire = 2 at tt, ss_hot and ff_cold
(``signoff sim ... --at wire=2``). The full table, with each row's limit, margin and change,
is the generated ``doc/margins.rst``, and ``doc/figures/margin_scan.png`` plots it. The
figures below come from the ``make margins`` run of commit c5ba1ad, 54 runs outside CI:
the channel, CTLE, comparator, slice timing, deserializer, offset and lane figures from the schematic, the
phase range from the link model characterised on the schematic. Values are given as
wire = 1 / wire = 2 at each corner; the analog energy is judged at tt only.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Channel loss at 8 GHz
     - 14.51 dB / 14.51 dB
     - 14.51 dB / 14.51 dB
     - 14.51 dB / 14.51 dB
     - at least 14 dB
   * - CTLE peaking
     - 9.36 dB / 9.05 dB
     - 7.79 dB / 7.43 dB
     - 9.59 dB / 9.38 dB
     - at least 5 dB
   * - CTLE peaking, passives crossed
     - 8.53 dB / 8.32 dB
     - 6.00 dB / 5.80 dB
     - 9.59 dB / 9.38 dB
     - at least 5 dB
   * - Comparator, 10 mV to SR latch output (transistors, comparator alone at a zero
       threshold, clocked by two kit inverters in place of the clock buffer)
     - 40.1 ps / 46.0 ps
     - 54.8 ps / 64.0 ps
     - 30.7 ps / 34.5 ps
     - at most 80 ps
   * - First-rank setup margin
     - 95.0 ps / 75.1 ps
     - 65.0 ps / 32.6 ps
     - 109.0 ps / 101.0 ps
     - at least 20 ps
   * - First-rank hold margin
     - 86.0 ps / 86.7 ps
     - 91.5 ps / 91.6 ps
     - 81.4 ps / 82.4 ps
     - at least 20 ps
   * - Deserializer, clk1 to word16, largest
     - 73.6 ps / 102.9 ps
     - 107.1 ps / 158.4 ps (missed)
     - 55.1 ps / 72.7 ps
     - at most 110 ps
   * - Deserializer, clk1 to word16, smallest
     - 66.5 ps / 94.4 ps
     - 95.1 ps / 140.0 ps
     - 49.6 ps / 67.5 ps
     - at least 40 ps
   * - Trimmed offset, worst of five seeds
     - 5.61 mV / 5.43 mV
     - 6.78 mV / no figure (bench failed)
     - 5.35 mV / 4.87 mV
     - at most 10 mV
   * - PRBS errors, transistor lane, RTL decoding
     - 0 bits / 0 bits
     - 0 bits / no figure (bench failed)
     - 0 bits / 0 bits
     - at most 0 bits
   * - Plain eye height, model against transistors
     - 0.96 % / 0.56 %
     - 1.16 % / no figure (bench failed)
     - 1.77 % / 0.23 %
     - at most 20 %
   * - Plain eye width, model against transistors
     - 0.33 % / 0.23 %
     - 2.08 % / no figure (bench failed)
     - 0.77 % / 0.78 %
     - at most 20 %
   * - Phase range at BER x 10 < 1e-12
     - 0.625 UI / 0.625 UI
     - 0.688 UI / 0.000 UI (missed)
     - 0.688 UI / 0.562 UI
     - at least 0.25 UI
   * - Analog energy per bit
     - 0.443 pJ/bit / 0.465 pJ/bit
     - not judged
     - not judged
     - at most 1 pJ/bit

Every row holds at wire = 2 at tt and at ff_cold. At ss_hot with wire = 2 the offset, lane
and model benches fail: the logic's calibration ends with comparator_range, because a
comparator's trim reaches only about 25 mV there and the named seed and seed 7005 each hold
a comparator whose offset needs more (design notes, section 7.5). The lane bench gives no
figure, and the model bench prints a phase range of 0 for a lane that cannot train. These
rows stand in ``signoff/pending`` under wire2 keys with that reason; a trim with one gated
switch a side kept 63 mV of range in a block experiment and is not yet in the product. The
slow corner's first-rank setup margin is the smallest of the timing rows, 32.6 ps at wire =
2, after the comparator's SR latch and the encoder were widened (design notes, section 7.2).
The deserializer's largest clk1 to word16 delay at ss_hot rises from 107.1 to 158.4 ps with
wire = 2, past the 110 ps input delay that the logic's SDC gives word16. The logic holds it,
because setup slack on the word16 paths at the slow corner is +789.7 ps with that 110 ps in
the CI run of c5ba1ad (design notes, section 7.6), and the row stands in ``signoff/pending``.
The channel carries no wire load, so its two figures are equal.


8. Energy per bit
-----------------

The lane's energy per bit is its supply power divided by 16 Gb/s. The analog part comes from
the transistor lane at tt and the logic's from the extracted layout of lane_logic and its 43
decoder units at the kit's typical Liberty, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Part
     - Power
     - Energy
     - Source
     - Run
   * - Analog, every block and clock buffer
     - 7.08 mW
     - 0.443 pJ/bit
     - transistors, schematic with estimated wire loads
     - ``lane`` bench at tt, CI run of 1be176e
   * - Decoder units, 43
     - 136.6 mW (3.178 mW each)
     - 8.540 pJ/bit
     - extracted layout, activity from a zero-delay gate-level simulation of one unit
     - ``flow`` bench, CI run of 1be176e
   * - lane_logic's own cells
     - 1.33 mW
     - 0.083 pJ/bit
     - extracted layout, vectorless at 0.5 transitions a clk1 cycle on the inputs
     - ``flow`` bench, CI run of 1be176e
   * - Lane
     - 145.1 mW
     - 9.07 pJ/bit
     - sum
     -

The analog row is the specification's, and it meets both the limit of 1 pJ/bit and the
stretch of 0.6 pJ/bit. The specification sets no limit on the logic, which takes about 95%
of the total. The
units' activity comes from unit 21's final netlist simulated in the RTL chain on the decoder
bench's quiet stream over 688 cycles at 500 MHz, with every pin of the unit annotated. The
simulation has zero delay and counts no glitches, and a timed trial by hand suggests that
they could add about 40% to the units' figure (design notes, section 4.16). At the slow
corner the units draw 108.2 mW and lane_logic's own cells 1.08 mW.

9. BER against SNR
------------------

``make ber_snr`` compares the Viterbi decoder with MMSE FFE/DFE receivers on the lane's own
link at tt, from the model, and writes ``doc/ber_snr.rst`` and ``doc/figures/ber_snr.png``.
The comparison gates nothing. Noise is added to the held value ahead of the flash, the SNR is
the power ratio of the noise-free held value's variance to the noise's, and every receiver
decodes the same codes. The following table gives the SNR that each receiver needs, taken
log-linearly between the 1 dB points around each rate, from the run of ``make ber_snr`` at
commit 4eaff6a.

.. list-table::
   :header-rows: 1

   * - Receiver
     - SNR at BER 1e-4
     - SNR at BER 1e-6
   * - Viterbi decoder, 8 states, trained taps
     - 12.2 dB
     - 14.7 dB
   * - MMSE FFE of 4 taps with a DFE of 3 taps
     - 12.3 dB
     - 14.8 dB
   * - MMSE FFE of 7 taps, linear
     - 13.1 dB
     - 15.6 dB

Each point counts to 100 errors or 3e8 bits, and points with fewer errors are marked in the
generated table. The decoder's gain over the FFE/DFE is small on this link because the CTLE
leaves a main cursor that holds all but 0.36 dB of the pulse's energy (design notes, section
6.15).

10. Planted faults
------------------

``signoff run`` applies each of four planted faults to a copy of the project and requires
the row named in the following table to fail there. Each patch in ``tests/faults/`` begins by
saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that fails
     - Figure in the copy
   * - comparator_tail_fin
     - comparator tails drawn with one fin in place of six
     - comparator_resolve
     - 109.8 ps at ss_hot against 80 ps (two corners outside)
   * - ctle_degeneration
     - CTLE degeneration capacitor written in femtofarads
     - phase_range (a model row)
     - 0 UI at every corner against 0.25 UI
   * - viterbi_compare
     - add-compare-select compares raw metrics in place of their wrapped difference
     - decoder_match
     - 96,462 symbols differ against 0
   * - finish_hold_buffers
     - area recovery in the finishing step removes the top's hold buffers
     - hold_slack_fast
     - -63.3 ps at the fast corner against 0

11. CI and CPU times
--------------------

CI runs the unit tests, ``make flow`` on every core and ``signoff run``. The following table
gives the stage times of the clean-clone ``.ci/run`` of e7c5a62 on 8 cores, in which a
single-threaded KLayout run shared the machine during the first 20 minutes of the flow.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall
     - CPU
     - Budget
   * - Unit tests
     - 65 s
     - 4.8 CPU-minutes
     - 2 minutes
   * - ``make flow``: unit, its views, top, finishing step
     - 2,188 s (426, 25, 1,693 and 44 s)
     - 206.0 CPU-minutes
     - aim: 30 minutes and 100 CPU-minutes
   * - ``signoff run``: spec, faults
     - 2,850 s (1,946 and 904 s)
     - 260.6 CPU-minutes
     - spec 35 and faults 20 minutes
   * - All of CI
     - 5,108 s (85 minutes)
     - 471.4 CPU-minutes
     - below 100 minutes a landing; 170 CPU-minutes for 2 cores

The longest benches at a corner are the offset bench (2,022 / 2,130 / 2,407 CPU-s for five
seeds at tt / ss_hot / ff_cold), the lane bench (1,357 / 1,265 / 1,474 CPU-s) and the model
bench (637 / 594 / 760 CPU-s), each with its own characterisation and training. The CI run of
1be176e on the same machine took 5,090 s and 466.3 CPU-minutes in all, with the offset, lane
and model benches at 1,917 to 2,341, 1,182 to 1,401 and 590 to 687 CPU-s. ``make ber_snr``
takes 15.7 CPU-minutes, ``make margins`` 79 minutes and 452 CPU-minutes on 8 ngspice
processes and ``make unit_drc`` 27 CPU-minutes on one, all outside CI. The budgets that these
figures miss are listed in ``signoff/pending``.

12. Release
-----------

``signoff run signoff/lane.toml --release`` ran in the clone of e7c5a62 after its CI run and
on that run's flow, and ended in SIGNOFF PASS (exit 0, 2,919 s), with the lock's 2 items, 39
of 39 spec items and 4 of 4 faults, every figure equal to the CI run's. Every row of the
specification is met, the two stretch rows included (0.443 pJ/bit and 0.625 UI). The open rows of
``signoff/pending`` are the project's own and are not judged by the release. They hold the
plan's CPU, size and flow-time budgets, the rows at doubled wire loads at ss_hot (section
7), three figures that depart from the plan's tables (clock to code at ss_hot, the CTLE's
headroom at crossed corners and the hold common mode at ss_hot). Not every one of them has
three recorded attempts, so the release covers the specification and not the whole plan.
