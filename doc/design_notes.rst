.. ==============================================================================
.. design_notes.rst    design failures met while building, with cause and fix
.. ==============================================================================

LAVA-TRELLIS design notes
=========================

Each entry is a failure met while the lane was built, with its cause and the fix taken.

1. Front end
------------

1.1 Error-amplifier offset in the bias
   The first replica amplifier (NMOS inputs, PMOS mirror) left the CTLE output common mode 3 to
   6 mV off vdd/2, and 13 mV off at ss_hot after one resize, because its mirror diode sat away
   from the nbias level. PMOS inputs with an NMOS mirror at the tail's current density bring the
   error under 1 mV.

1.2 CTLE peaking at ss_hot
   The first sizing (Rs 300 ohm, Cs 350 fF, 195 input fins) gave 4.1 dB at ss_hot, because gm/ID
   falls when hot and the output RC grows by 32%. Rs of 470 ohm and 225 input fins give 6.2 dB
   on the stand-in load.

1.3 Trim capacitance on the CTLE output
   A two-level steering tree for the offset trim added 5.4 fF to each output. One level of
   switches with NAND and AND decoding cut the CTLE's own output capacitance from 13.5 to
   10.5 fF.

1.4 CTLE deck printing after a failed analysis
   The deck printed a peak frequency of 0 after a failed analysis, and a dead stage (nbias
   shorted) showed 19.8 dB of peaking. The deck now takes the peak from the swept vector alone
   and prints ``peaking_db`` only when the output common mode and the DC gain are plausible, so
   a dead stage fails on a missing figure.

1.5 CTLE peaking under the real slice load
   On its 40 fF stand-in load the CTLE peaked 6.2 dB at ss_hot. Loaded by four track-and-hold
   slices (20 fF hold capacitors, 24-fin switches, two slices tracking at a time) it peaks
   5.3 dB at tt, 6.1 dB at ff_cold and 3.4 dB at ss_hot, below the 5 dB row. The row stays open
   until the hold capacitor, the switch or the CTLE output pole is rebalanced.

1.6 CTLE output pole under the real load
   Loaded by real comparators in place of 10 fF stand-ins, the CTLE output carried about
   120 fF per side at ss_hot, of which 32 fF is its own drain and trim capacitance, and the
   pole sat at 3.9 GHz. The output common mode fixes I*R and headroom fixes the pair's current
   density, so the pole rises only by scaling the whole stage. The load is now 87 ohm with
   4.0 mA per side at tt, the pair and tail three times wider, the degeneration 157 ohm and
   900 fF (zero still at 1.1 GHz), and the hold capacitors 12 fF in place of 20 fF. The ctle
   bench (transistors) gives a pole of 11.3 GHz at ss_hot and 6.5 dB of peaking. The CTLE and bias now draw 8.4 mA at tt, and the
   trim step falls from 2.5 to 0.9 mV, a range of 13 mV, about eight times the pair's expected
   offset. The ctle bench's holding slices had hold nodes on capacitors alone, so their
   operating point came from ngspice's transient fallback. Each is now tied through 100 Mohm
   to a bench source near vdd/2, which is a bench fixture and not part of the IP.

1.7 Peaking lost with low resistors at the slow corner
   The ctle deck run with ss_hot transistors, supply and temperature but rscale and cscale at
   0.85 peaked only 3.69 dB (4.11 dB with the resistors alone low). The input common mode is
   fixed by the termination at 0.4275 V, and the pair needs 0.30 V of it, so the tails sat with
   0.11 to 0.14 V across them and looked like 55 ohm to ground beside Rdeg/2 of 67 ohm. That
   nearly halved the degeneration and moved the zero up, and low resistors raise the current,
   which pulls the source nodes lower still. The tails are now four times wider (3240 fins) at
   the same current, so they run in weak inversion and show 100 ohm at the worst case, and the
   degeneration capacitor is 1.4 pF, which puts the zero back near 0.9 GHz. The trim sinks and
   the bias replica were scaled with the tails, so the trim step and the common mode hold. More
   degeneration with the zero kept (235 ohm, 600 fF) made the worst case worse (4.34 dB),
   because the tails, not Rdeg, limited it. In one trial the replica's error-amplifier mirror
   was left at 2:1 while the tail density changed, and the output common mode fell to 0.286 V,
   so the mirror now runs at the tail's density. In the CI run of b605da9 (schematic) the ctle
   bench gives 9.36, 7.79 and 9.59 dB at tt, ss_hot and ff_cold, with the output pole at 12.8,
   10.4 and 15.4 GHz, the new ctle_crossed bench holds the worse of the two passive extremes at
   every corner (6.00 dB at ss_hot), and the lane made 0 errors in 212 RTL-decoded bits at
   every corner with the new stage.

2. Slice
--------

2.1 Latch state held the decision
   The previous decision loaded the StrongARM outputs unevenly through the SR latch, so 10 mV
   could not flip it. The latch now drives the lower device of each NAND stack.

2.2 Slow SR latch
   The SR latch took the comparator to 65 ps at ss_hot. Larger slvt devices bring it to 41 ps
   before the kickback fixes below.

2.3 Trim switches on a precharged node
   NMOS trim switches on the precharged integration node never conducted (1 mV full scale), and
   PMOS ones saturated and went non-monotonic. The switches now ground the far plate of each
   trim capacitor, and all 64 codes converge and step monotonically at every corner.

2.4 Kickback in a full slice
   Seven comparators pulled the hold-capacitor common mode 50 to 70 mV below the ladder during a
   decision, so the signal pair lost gain against the reference pair and comparator 7 switched
   near 147 mV in place of 90 mV, beyond any trim. Each pair now has its own current-limited
   tail, the reference gates sit on 3 fF behind 13 kohm so they are kicked like the signal
   side, 0.4 fF cross-coupled capacitors cancel the gate-drain kick, and half-size dummy
   switches take the track switch's charge. Comparator 7 now switches between 86 and 94 mV,
   at a cost of 8 ps at ss_hot.

2.5 Encoder could not drive the code route
   The encoder's last gates, a one-fin pass-gate mux and a two-fin adder sum stage, drove the
   8 fF route to the retimer directly, so a code bit rose with a time constant near 100 ps and
   the first rank captured the previous conversion (section 3.5). Each code bit now leaves
   through a 5-fin inverter and a 22/18-fin inverter. With the first retimer, the slice timing
   bench (transistors) gave an 18.2 ps edge at the retimer pin at ss_hot, a setup margin of
   38.9 ps at ss_hot and a hold margin of 72.1 ps at ff_cold, its worst corners.

2.6 Clock to code above its budget at ss_hot
   From the comparator fire to the code at the first rank takes 145 ps at ss_hot for a 2 mV
   input, against the plan's 100 ps. The comparator takes about 60 ps and the encoder's six
   gate stages about 85 ps. A fourth adder in place of the output mux was slower (84 to 101 ps
   in an encoder-only run). The first rank still has 38.9 ps of setup margin at ss_hot, so the
   budget miss costs no error and stays listed in ``signoff/pending``.

2.7 Start-up in the slice timing bench
   Started with ``uic``, the bench's tap filters (2.2 kohm and 224 fF) began at 0 V and the
   first conversion read code 7 in place of 4. Initial values on the taps and inputs fixed it.
   The clock buffer outputs also rise once at power-up, which read as a fire and understated
   hold by about 40 ps. Edges before slice 0's first conversion are now ignored, and a unit
   test covers it.

2.8 Retimer word latch restored its old value
   Fed by real code drivers and loaded by the real deserializer, the first retimer gave 15
   wrong codes in 72 at tt, all in alternate words, while its input pins were right. Its word
   latch was kept through its own one-fin output, which drives 20 um of route and the
   deserializer's previous-word latches. The output had not flipped when the pulse closed, so
   the keeper wrote the old value back. The word latch now has its own keeper inverter and a
   separate two-fin output stage. The old digital check deck could not see this, because its
   code sources were ideal and its deserializer load was the older, lighter one.

3. Lane bench
-------------

3.1 Lane unpowered through a renamed rail
   With the supply node called ``vdd``, the lane drew only the bench bias current. ngspice's
   parameter pass rewrote the node ``vdd`` on the long lane and front-end instance lines as the
   parameter ``{vdd}``, a separate node. The fault came back one level down once the front end
   became its own subcircuit. The rail is now called ``supply`` in the decks and in the slice,
   front-end and lane levels, and only the leaf blocks keep ``vdd``.

3.2 No operating point for the whole lane
   The operating-point search of the whole lane (gmin stepping, source stepping, then a
   transient ramp) had not finished after 5 minutes. The 28 StrongARM latches and the
   flip-flops give it many metastable solutions. The bench now solves the bias, equaliser,
   ladder and channel alone, which takes under a second, and starts every transient from that
   point with ``uic``. The latches and flip-flops settle within the first nanosecond, before
   the far end leaves electrical idle.

3.3 Baseline drift from the channel's dielectric branches
   A first pulse run started the channel at 0 V, and the slow R-C branches of its dielectric
   model drifted the baseline by 2 mV over 40 UI, which read as a long negative tail. The
   channel's nodes now start from the idle operating point, and the pulse response is a
   least-squares fit over a PRBS7 run with a drift term, in place of one isolated pulse.

3.4 Sampling phase off by 0.3 UI
   The first phase choice took the track switch to open 5 ps after the buffered clock crossed
   vdd/2, and the held pulse came out as 47 and 29 mV where the CTLE peak was 64 mV. The held
   values match the CTLE output 8 ps before that crossing. The bench now fits that delay from
   the held samples of the first run and places the clock with it.

3.5 Lane attempt 1 at tt: 32 errors in 215 bits
   The first whole-lane run at tt (288 PRBS7 symbols after 16 UI of idle, 215 bits compared)
   made 32 errors with taps that the model trained, while the model decoded its own codes
   without error. A rerun gave 22 errors. The hold common mode was first suspected, because the
   hold capacitors average 0.30 V against ladder taps at 0.35 V. That suspicion was wrong. The
   average includes the kick of each decision, and before a decision the hold nodes sit at
   0.355 V. Of the 72 wrong code bits of the rerun, 70 equal the previous conversion of the same
   slice, and bits 1 and 2 carry 69 of them. A 4 ns front-end run that saved slice 0's nodes
   shows the comparators switching 23 to 43 ps after the fire, while the encoder outputs rise
   with a time constant near 100 ps into their 8 fF route, and code bit 2 reaches only 0.49 V in
   250 ps. The first rank takes the slice about 190 ps after the fire, so it captured the
   previous conversion. Codes formed from the same run's held values and the ladder thresholds
   decode with 0 errors in 205 bits. The encoder was rebuilt with output stages for its route
   (section 2.5), and the slice timing bench now holds the first-rank margins with the real
   slice, route and retimer. The old digital check deck fed the retimer from ideal 50 ohm code
   sources, which hid the weak driver, and was removed.

3.6 Lane attempt 2 at tt: 0 errors in 215 bits
   With the encoder's output stages (section 2.5) and the wider CTLE (section 1.6), the lane at
   tt made 0 errors in 215 compared bits of 288 simulated, with the Python decoder and taps
   trained on the model (``signoff sim signoff/lane.toml lane --corner tt``, 2 ps maximum step,
   1,862 CPU-s). The analog energy rose from 0.19 to 0.44 pJ/bit with the CTLE's current. The
   training again placed the main cursor in h1 (taps 0.12, 5.71, 0.83 and -0.20), because
   window energy nearly ties between the pre-cursor window and the main-cursor window. Noise-free,
   that shift costs no error, since the decoder takes the pre-cursor as its h0.

3.7 Lane CPU time
   The first lane transient took 2,262 CPU-s at tt, 7.9 a simulated bit, with 12,061 time
   points at about 190 ms. Short runs (2.5 ns at tt, one thread) show where it went. Device
   evaluation is about 90% of a run and the matrix solve about 1%. The 2 ps maximum step was
   the binding limit on the number of points. The retimer added about a quarter to the cost of
   a point, and the deserializer and divider another quarter. The comparators' static trim
   network, 616 devices, cost only about 11% of the front end's time per iteration, within the
   run-to-run spread of CPU time on a loaded machine, so static decoding was left in place. The
   changes and what each saved are listed in the following table.

   ========================================================  =================================
   Change                                                    Saving
   ========================================================  =================================
   Maximum step 4 ps in place of 2 ps                        35% of Newton iterations
   Deserializer previous-word register as latches on clk1    186 devices
   Retimer as 12 first-rank flip-flops and pulsed latches    256 devices, 6% of iterations
   Phase scan of 40 symbols, pulse fit of 72 symbols         characterisation 364 to about 180 CPU-s
   ========================================================  =================================

   The 4 ps step moved held values by at most 1.45 mV (0.77 mV rms) against 2 ps over a 4 ns
   run, which is at most 0.27 ps of aperture shift, and changed one decision of 364 that sat
   3 mV from its threshold. Steps of 5 ps or more saved nothing, because each point then took
   more iterations, and 10 ps aborted at start-up. A 40-symbol phase scan picks the same phase
   as a 112-symbol one, and a 72-symbol fit gives h0 to h3 and the pre-cursor within 0.11 mV of
   a 112-symbol fit. At 64 symbols the summed tail beyond h3 moved by 2 mV, so 72 were kept.

   Three attempts on the lane's CPU time are recorded at tt, each a whole lane bench run. The
   first (4 ps step, deserializer latches) gave 3.15 CPU-s a simulated bit and 1,231 CPU-s for
   the bench. The second (leaner retimer, shorter characterisation) gave 2.93 and 1,065 CPU-s.
   The third ran every corner at 3 ps, because the ff_cold lane aborted at 4 ps 0.84 ns into
   the run with the timestep too small at the bias current input, and gave 3.18 and 1,110 CPU-s
   at tt (3.05 at ss_hot, 3.27 at ff_cold, three corners side by side). The plan's 2 CPU-s a
   bit and 15 CPU-minutes a corner stay open in ``signoff/pending``. The remaining cost is
   spread over the comparators, encoders, retimer and deserializer, with no single block
   holding most of it. The clean-clone CI run of commit b605da9, with the CTLE of section 1.7
   and the RTL decoding, gave 2.69, 2.54 and 2.75 CPU-s a bit and 1,015, 970 and 1,050 CPU-s
   for the bench at tt, ss_hot and ff_cold. The same deck had given 3.3 to 3.9 CPU-s a bit on a
   machine shared with several other runs, so the figure moves with the machine's load.

3.8 Lane attempt 3 at every corner
   With the 3 ps step, the leaner retimer and deserializer and the shorter characterisation,
   the lane made 0 errors at tt (215 bits compared of 288 simulated), at ss_hot (215) and at
   ff_cold (199), with the Python decoder and taps trained on the model at each corner. The
   hold nodes sit at 0.352, 0.336 and 0.368 V just before the comparators fire, within 25 mV
   of vdd/2 at each corner, and fall by 108 to 155 mV within 30 ps of the fire.


3.9 Main cursor in h0
   The training now places h0 at the lag of the largest single correlation, and window
   energy only judges whether the peak is clear. The lane at tt then trained taps of 5.72,
   0.83, -0.23 and 0.08 (units of r) with the main cursor in h0, and made 0 errors in 215
   bits (lane bench at tt, commit f6d910c, schematic). A unit test builds a pulse of
   (1, 3, 2, 1) whose pre-cursor window holds more energy than the main-cursor window (15
   against 14) and checks that h0 lands on the main cursor.

3.10 RTL decoding of the lane
   The lane bench decodes its codes with the RTL decoder in Icarus. With B = 128 and about 250
   valid codes, only one block would have its look-ahead inside the stream, so the stream is
   padded past its end with code 3 until every block that holds a decision with 16 codes before
   and 28 after it is complete. Decisions without that context are discarded, and the RTL must
   agree with the Python decoder on the padded stream or the bench fails. The saved waves of
   the tt run above decode with 0 errors in 212 bits this way, against 215 bits for the
   unpadded Python decoding, which counted three decisions whose matched filter reached past
   the last code.

3.11 Lane at the named seed with the logic's trims
   The lane now runs with the named seed's mismatch on every input pair, the comparator and
   CTLE trims that lane_logic's calibration found on the characterised link as static levels,
   and the taps of its LMS (89, 22, -6, -3 at tt; 85, 27, -2, -3 at ss_hot; 80, 2, -2, -2 at
   ff_cold). In the CI run of e73b9dd it made 0 errors in 212 RTL-decoded bits at every
   corner, and the model's eye at the track-and-hold output, with three bits of ISI removed
   (section 6.9), agreed with the transistors' within 2.6% in height and 0.8% in width. The trimmed thresholds of the model table lie within 5.0,
   4.0 and 4.1 mV of their taps, and the CTLE residual within 0.4 mV.

3.12 One training a corner
   The lane and model benches of a corner characterised and trained the same lane at the same
   seed, each on its own, so that training was made twice a corner. It was then made once,
   through a store that has since been withdrawn (section 3.13). The bench that started first
   took a lock in ``build/shared``, trained and stored the result under a digest of the
   corner's header and netlist and of every model, RTL and circuit source, and the other bench
   waited for the lock and read it. A planted fault in a circuit or in the logic changed the
   digest, so its copy trained afresh. The threshold session also runs in a second process
   beside the front-end runs, which it does not depend on. At tt, on the code of
   commit 68eb779 outside CI with a six-thread OpenROAD run on the machine, the lane bench
   trained in 5 minutes 23 s (front end 160 CPU-s, thresholds 279, logic 43) and took
   1,230 CPU-s and 17 minutes 48 s in all, and the model bench read the training after
   5 minutes 8 s and took 66 CPU-s and 6 minutes 14 s. Every row figure at tt was the same as before (0 errors in 212 bits,
   0.443 pJ/bit, eye errors 0.96 and 0.33%, phase range 0.625 UI).

   signoff runs each planted fault as its own run of two jobs, so the CTLE fault's copy runs
   its model bench two corners at a time, and that fault set the length of the faults stage
   (2,260 s in the CI run of 5c61bd3). In a ``signoff run --only faults`` of commit 68eb779,
   with the same OpenROAD run on the machine, the copy's model benches took 7 minutes 40 s,
   6 minutes 49 s and 7 minutes 38 s at tt, ss_hot and ff_cold, and the fault was caught in
   871 s (phase range 0 to 0.125 UI). That run was stopped there, before its clean baseline
   had finished. The clean-clone CI run of 9dece84 took 2,654 s and 221.3 CPU-minutes against
   5,530 s and 424.3 for that of 5c61bd3 (spec 1,646 against 3,062 s, faults 944 against
   2,260 s) and printed the same value for every row. Its threshold sessions took 288 to 388
   CPU-s for the same 56 to 71 conversions that took 531 to 731 in the run of 5c61bd3, so a
   conversion costs about half as much with fewer sessions on the machine at once.

3.13 Training withdrawn from sharing
   The store of section 3.12 is withdrawn, because benches share no results and write no
   cache. The lane and model benches of a corner each characterise the front end and the
   comparators and train the logic for themselves, and every bench writes only in the run
   folder that signoff gives it. The logic and reset benches stop when no run folder is given,
   and the offset bench, when run outside signoff, needs its own with ``--folder``. The
   threshold session still runs in a second process beside the front-end runs. The model
   bench's budget is 10 CPU-minutes a corner, its own training included.

   The model bench was run once at tt with ``signoff sim signoff/lane.toml model --corner
   tt`` on the uncommitted tree of 22 December 2026 (commit 8cf57f7 with the store withdrawn
   and decoder RTL changes in progress), on the schematic, with short logic, reset and
   decoder bench runs on the machine at the same time. It took 6 minutes 14 s wall and met
   every one of its rows, with a phase range of 0.625 UI (0.8125 retrained) and taps of 88,
   22, -6 and -3. Its CPU seconds are given in the following table.

   ============================  =====
   Step                          CPU-s
   ============================  =====
   Front end                     149
   Thresholds, 59 conversions    267
   Logic training                35
   Training in all               451
   Phase sweeps                  61
   Counts                        7
   Bench (``cpu_s``)             521
   ============================  =====

4. Logic
--------

4.1 Comparator search took a neighbour's step
   The first comparator search read comparator k as high when its slice's code was k or more.
   At the named seed, comparator 6 of slice 1 sits 46 mV low, more than one LSB, so it read high
   on tap 5 and looked like comparator 5 toggling, and comparator 5's search then ran to full
   scale and raised a false failure. The search now takes each comparator's decision from the
   step in its slice's summed codes between its two extreme trims, read against their
   midpoint, and a comparator that shows no step between the extremes fails at once.

4.2 Decoder size
   The plan budgets lane_logic at 35,000 cells, and the decoder alone takes about eight times
   that. At 32 decisions a 2 ns cycle the block-parallel trellis runs 42.25 steps a cycle at
   B = 128 (52.5 at B = 64), each of eight add-compare-select units on 21-bit modulo metrics.
   Three designs were synthesised with Yosys against the worst-case asap7 Liberty. Engines of
   five unrolled steps a cycle came to 30,395 cells an engine and about 334,000 for the decoder,
   with one step taking 3.0 ns. Engines of one step a cycle, with a three-operand compare
   against 2*b*s3 and the tap products formed once, came to 511,000 to 516,000. A pipeline of one
   trellis step a stage, 43 stages at B = 128, with codes and survivors read at fixed places and
   one shared best-state tree and traceback, came to 271,830 cells (4,956 a stage and 58,722
   around them, 51,326 flip-flops), and is the design kept. The trellis arithmetic is 81% of
   the count, so an exact 21-bit decoder at this throughput stays far above the budget, which is
   listed as open. A stage closes 2 ns at the slow corner with a 5% derate only without the
   flow's full-adder mapping (+468 ps against -785 ps, because the mapping turns the prefix
   adders into ripple segments), so the flow script must leave adders to ABC.

4.3 Synthesis and simulator traps
   ABC stalled on the tap tables while the autocorrelation multipliers and the code-product
   multipliers shared register inputs, so the autocorrelation is taken from the taps port. A
   flat synthesis of the whole decoder did not finish its first ABC pass in 15 minutes, so the
   count is one stage times the stages plus the decoder around black-box stages. In Icarus 13,
   $isunknown flagged a fully known concatenation, so the testbenches test an XOR reduction
   against 1'bx.

4.4 One model error at the stated noise
   The decoder bench's quiet stream, the lane's whole held-value pulse at tt with 1.7 mV rms at
   the hold node, gave one decoder error in about 1e5 symbols (model codes, decoder bench in
   the CI run of b605da9). The 3-bit flash leaves up to
   half an LSB (15 mV) of quantisation on every sample, and the tail beyond h3 (6.9 mV, 0.086
   of h0) and the pre-cursor (1.5 mV) are not in the trellis. The model bench's phase sweep
   judges exactly this, so the figure is kept as an early sign that the 1e-12 estimate will be
   tight at tt. In the CI run of e73b9dd the model bench, on the whole pulse of each corner
   with the logic's taps, decoded 1e6 random symbols at the stated noise without an error at
   every phase inside the range, and the range came to 0.625 UI at tt. The decoder bench's one
   error belongs to its older typed pulse (commit f6d910c) and its own training, which were not
   examined further.

4.5 Decoder as whole-block units
   The pipeline of 4.2 could not be hardened as one repeated macro, so the decoder is now 43
   copies of ``viterbi_unit``, each decoding one block of B = 128 at one trellis step a cycle
   (169 steps in a period of 172 cycles), dealt a block in turn every 4 cycles. A unit loads
   its 172 codes from the broadcast word into a shift register that brings code k to place 0
   at step k, keeps its survivor rows in a shift register whose direction turns at every
   block's end, so that one block's rows enter at one end while the previous block's leave
   newest first at the other, traces back one step a cycle during the next block's forward
   pass, and hands out its 128 decisions 32 a cycle. Its ports are the word, seven-bit taps,
   the rounded autocorrelation, start, first and the 32 decided bits, 195 pins.

   The metrics are 16 bits. The decoder saturates h0 to 0..127 and h1 to h3 to -64..63 in
   units of r/16, rounds the autocorrelation to units of 1/8 and carries each branch as
   (1 + b) z - b isi, so every candidate compare differs by at most 14,083 against 2^15, and
   the model's decoder uses the same format, widths, wrap and tie rules. The RTL matched the
   Python decoder on 2,944 decisions of 3,000 random codes with four tap sets, two of them
   beyond the format, and the decoder bench gave 0 mismatches in 200,192 model symbols
   (190 CPU-s, commit 3016722).
   Narrower metrics did not cost range at tt. The model bench gave a phase range of 0.625 UI at
   the new format (``signoff sim signoff/lane.toml model --corner tt`` on commit 3016722) and
   0.625 UI at the old 21-bit format (CI run of 5c61bd3), and 0.8125 UI at both with the taps
   retrained at every phase. In the CI run of 915ab26 the range at the new format came to
   0.625 / 0.6875 / 0.6875 UI at tt / ss_hot / ff_cold, as at the old one, and the lane made
   0 errors in 212 RTL-decoded bits at every corner.

4.6 Decoder unit above its budget
   ``make cells`` gives 11,561 cells for a unit (2,309 flip-flops), 15,199 in lane_logic
   beside its 43 units and 512,322 in all, against the plan's 8,000 a unit and 40,000 in the
   top. The first unit came to 12,293. Handing out from a free-running decision register
   instead of a held one, and ABC's area script, gave 12,021 and 11,953. Computing four ISI
   terms and negating them, and sharing one metric difference between the two compares of a
   butterfly, gave 11,561, the unit kept. The floor is set by storage. The asap7 library has no
   multiplexer, so ABC maps each 2:1 selection onto two cells, and the 1,232 survivor bits
   with their direction select take about 3,700 cells and the 501 code bits with their loads
   about 1,500 before any arithmetic. A unit holds a whole block's codes and survivors, which
   is also why the decoder now has more cells than the pipeline of 4.2. The unit budget is
   listed as open.

4.7 Icarus time of the code register
   The first code register chose each place's load with a function called inside an
   ``always_ff`` loop, and Icarus spent about 40 ms a cycle on it, 130 CPU-s for 3,000 codes.
   Each place's loading words are now found by a constant function at elaboration, which
   brought the same run to 20 CPU-s.

4.8 Logic flow not closed
   ``flow/flow.sh`` (``make flow``) takes one decoder unit through the stock asap7 flow as a
   block, writes its abstract and its slow and fast Liberty views in one session a corner,
   takes lane_logic through the same flow with the 43 copies as macros on a 7 by 7 grid with
   the logic in the middle, and ends in a finishing step (``flow/finish.tcl``) that places the
   fillers and writes the final database. The unit closes. The top has not yet reached a
   routed database, so the finishing step and the read-back have never run on it and the
   ``flow`` bench fails on the missing database. The attempts were made outside CI with six
   OpenROAD threads and other runs on the machine, on the RTL of commit ec86a76, whose unit
   configuration is F2's. The top's configuration is committed in 4c4774f as T6 left it,
   without the two settings of T7 that skip the repair after the tree. The runs are given in
   the following table.

   ====  ===================================================  ==========================================
   Run   Change                                               Result
   ====  ===================================================  ==========================================
   U1    unit at 45% utilization, untimed placement           558 s, 2,217 CPU-s, 0 violations,
                                                              slow setup +26.2 ps
   F1    unit at 35%, ABC's buffers removed                   917 s, 2,849 CPU-s, hold repair 241 s
   F2    unit die 64.8 um square (46%), density 0.55          583 s, 2,456 CPU-s, 0 violations
   T1    top die 509.76 um square, 71.28 um slots             placement 50 s a pass, legaliser failed
                                                              (DPL-0036) on 34 buffers over units
   T2    legaliser reach 60 um                                placed; repair after the tree at -166 ps
   T3    ports on the bottom edge between 140 and 370 um      trim select a 28-buffer chain, -705 ps
   T4    fanout limit of 16 before resizing                   repair from -985 to -302 ps (prdata)
   T5    repair ended at 5% of the total negative slack       still -302 ps after 7 minutes
   T6    repair after the tree limited to 150 moves           setup -418 ps; 1,018 hold endpoints,
                                                              worst -1,571 ps
   T7    no repair after the tree, to reach the routers       global route 279 s and 0 overflow;
                                                              detailed route 30% of its first pass
                                                              after 8 minutes at 13.6 GB, stopped
   ====  ===================================================  ==========================================

   The unit F2 kept has 0 routing violations and, timed on its own layout and parasitics one
   corner at a time, setup and hold slack of +31.9 and +50.8 ps at slow and +744 and +24.4 ps
   at fast. It takes 583 s and 41 CPU-minutes, of which detailed routing is 292 s and
   1,537 CPU-s at 46% or at 35% utilization alike, so the unit alone nearly fills the plan's
   45 CPU-minutes for the whole flow. The top takes about 8.2 minutes and 830 CPU-s through
   global routing without repair after the tree.

   Three causes keep the top open. The divider's output also feeds the word assembler in the
   flow's netlist, so its buffering put six buffers and an inverter ahead of the clock
   buffer, and with the three delay buffers that the tree builder added at its root to balance
   the 43 macros, clk_logic reaches the assembler's registers 720 ps after clk1 at the fast
   corner (hold -637 ps on ``word[1]``, T7's tree database, one corner a session). The APB
   read data passes through the trim select, whose 170 loads the flow spread along the port
   edge, so ``prdata`` stays about 300 ps short at the slow corner after repair. The
   estimator's tap update is about 800 ps short at the slow corner before repair. The next
   attempts are a phase signal of its own for the assembler, so that the clock buffer sits
   alone on the divider, registered read data and trim outputs, a register stage on the
   nets broadcast to the 43 units, and a pipelined tap update.

4.9 Logic flow after the first attempts
   A second series of attempts, outside CI after the CI run of 9dece84, tried the first of the
   fixes of section 4.8 on the unit views of F2, with six OpenROAD threads. Its RTL and
   configuration changes are not in this release. They gave the following results, with the
   timing read one corner a session on the database of each step.

   ====  ===================================================  ==========================================
   Run   Change                                               Result
   ====  ===================================================  ==========================================
   T8    a phase toggle of the assembler's own, so that the   six buffers gone, but clk_logic still
         divider drives only the clock buffer                 721 ps late at the assembler (fast)
   T8c   the clock buffer fixed beside the divider before     hold -400 ps at fast, -757 ps at slow;
         the tree, which otherwise moves it to its sinks      setup -856 ps at slow (prdata)
   T9    T8c from synthesis with repair after the tree        legaliser failed (DPL-0036) on 196 cells
                                                              at the port edge
   T10   the logic's six slots in the bottom two rows,        first tree database with repair; global
         beside its ports                                     route 897 s, 0 overflow; after it hold
                                                              -325 ps at fast, -603 ps at slow, setup
                                                              -479 ps at slow (an APB write); detailed
                                                              route 40% of its first pass after
                                                              13 minutes at 15.5 GB, stopped
   A1    read data registered in the APB setup phase          logic bench 0 failures, but two register
                                                              reads changed (sampled two cycles
                                                              earlier), so not kept
   H1    hold repair at the fast corner alone, in its own     fast hold +20.8 ps, slow hold +53.0 ps
         session, on T10's tree database                      with 3,370 buffers in 12.6 CPU-s, not
                                                              legalised
   ====  ===================================================  ==========================================

   The remaining skew is the clk_logic tree itself. The tree builder adds seven delay buffers
   at its root and ten levels down to the registers, 348 ps at fast, to match the top's
   registers to the units' own clock latency, against 50 ps of clk1 at the assembler, so
   every clk1 to clk_logic crossing and every input port is short of hold. In one session
   with both corners the flow's hold repair never moved its worst endpoint (about -900 ps),
   because the divided clock takes the slow corner's latency to its divider at both corners,
   while the same repair at the fast corner alone closed hold at both corners in seconds. The
   hold buffers it added before then lengthened the APB write paths from the input ports by
   about 900 ps at slow, because the ports' delays count from clk_logic's source while its
   registers sit at the end of a tree balanced to the units. The next attempts are hold repair
   one corner a session in the flow's repair hooks, port delays taken from the tree's mean
   arrival, and the tap update of section 4.8. At T10's pace the top's first detailed-routing
   pass alone would take about 33 minutes and 15 GB, beyond the plan's budget for the whole
   flow.

4.10 Chained decoder unit through the flow
   The units now pass the broadcast along a chain. A unit registers enable, token_valid,
   token_first, token_index, word, taps and correlation from its ``*_in`` ports and drives its
   registered copy on the matching ``*_out`` ports, the token index decremented, and it ORs its
   decisions into a registered 33-bit bus (bit 32 valid). Every output is driven from a
   register, the token index through a 6-bit decrement. ``flow/flow.sh unit``
   (``make flow-unit``) takes the unit and its slow and fast views through the stock flow alone
   and then times the final layout with its extracted parasitics, one corner a session.
   Without NUM_CORES the flow now uses every core of the machine.

   The ports are fixed on M4 tracks (y = 0.012 + 0.048 k um) on every fifth track, each pin
   0.24 um long at its edge. The inputs lie on the west edge and the outputs on the east edge,
   each output at exactly the y of the input it feeds, so the net between two units is a
   straight M4 run across the channel. Clock and reset sit in the middle of the west edge,
   20 tracks clear of the bundle, where the top can reach them from the channel along M4
   tracks that carry no chained net. A unit mirrored left to right has its inputs on the east
   edge at the same y, so alternate rows can run right to left. The pin script fails if a port
   is off its layer, track or edge, or if an output and its input differ in y. The pins are
   listed in the following table from the bottom edge up.

   ======================================  ============  ================
   Ports (input west, output east)         Track k       y (um)
   ======================================  ============  ================
   enable, token_valid, token_first        130 to 140    6.252 to 6.732
   token_index[0] to [5]                   145 to 170    6.972 to 8.172
   word[0] to [95]                         175 to 650    8.412 to 31.212
   rst_n (west only)                       670           32.172
   clk (west only)                         680           32.652
   taps[0] to [27]                         700 to 835    33.612 to 40.092
   correlation[0] to [32]                  840 to 1000   40.332 to 48.012
   bus[0] to [32]                          1005 to 1165  48.252 to 55.932
   ======================================  ============  ================

   A chained input comes from the previous unit's output register, so it cannot arrive
   earlier than the unit's own smallest clock-to-output delay. The minimum input delay is
   therefore 145.9 ps, the earliest output arrival at the fast corner in the final-layout
   report of run C1, which had the earlier port delays (0 minimum input delay). That figure
   includes the 0.95 early derate at a 2 fF load. The smallest arc of C1's fast Liberty view is
   160.4 ps (correlation_out[18] falling at 1.44 fF, without derate), so the smaller figure
   was taken. The maximum input delay is C1's latest arrival at the slow corner, 544.0 ps,
   plus 50 ps. The channel wire takes less than 1 ps of that allowance, and the rest is left for
   the clock skew between neighbours and for changes from run to run. The outputs are held to
   the same range (1,406 ps maximum and -145.9 ps minimum output delay), because the next
   unit's input registers are closed against exactly those input delays. Each output carries
   3 fF, which covers 6.5 um of M4 (1.2 fF) and one neighbour pin (at most 1.9 fF in C1's
   views). The reset keeps 600 ps and 0.

   The two runs are compared in the following table. Both are ``flow/flow.sh unit`` on the
   uncommitted tree of 2026-12-22, C1 with the earlier SDC and C2 with the delays above. No
   ngspice or other heavy process ran beside C2. C1's views stage was rerun alone after a fault
   in the new timing step. Slack is read on the extracted layout with the 5% derate.

   ======================================  ==================  ==================
   Figure                                  C1                  C2
   ======================================  ==================  ==================
   Port delays                             earlier, 0 minimum  chained, above
   NUM_CORES                               4                   8
   Unit stage                              637 s, 2,041 CPU-s  424 s, 2,095 CPU-s
   of which detailed routing               421 s, 1,565 CPU-s  243 s, 1,604 CPU-s
   Views and timing stage                  27 s, 35 CPU-s      25 s, 35 CPU-s
   Cells after synthesis (flip-flops)      11,744 (2,414)      11,744 (2,414)
   Final instances with filler and tap     32,843              31,403
   Final cells without them (flip-flops)   14,744 (2,414)      12,928 (2,414)
   Hold buffers                            2,292               476
   Die                                     64.8 um square      64.8 um square
   Utilization after synthesis, final      46%, 54%            46%, 50%
   Routing violations                      0                   0
   Setup and hold slack at slow (ps)       +44.9, +46.5        +43.5, +32.3
   Setup and hold slack at fast (ps)       +724.7, +23.3       +315.2, +7.8
   Clock to output at fast, earliest (ps)  145.9               153.7
   Clock to output at slow, latest (ps)    544.0               550.5
   ======================================  ==================  ==================

   The unit closes at both corners. At slow the worst setup path runs from token_index[2]
   through the decrement to token_index_out[5] against the output budget, and the tightest
   register path is the new start compare, from token_index[2] through a fanout chain of 14
   buffers into the top bit of the metric of state 7 (lead[127] in the netlist), +49.3 ps. At
   fast the worst hold check is word_out[24] against the -145.9 ps output delay.

   The inputs are still padded for hold, though far less than in C1. C2 ends with 476 hold
   buffers, 423 on chained inputs, 12 on the reset and 53 behind registers. The input buffers
   serve the slow corner, where the unit's own tree reaches the input registers about 165 ps
   after clk against 96 ps at fast, while the minimum input delay is the fast figure. With the
   delay of these buffers taken out of the final paths, every chained input keeps at least
   +46.7 ps of hold slack at fast but falls to -22.6 ps at slow (token_first_in), an estimate
   that ignores the change in load. A minimum input delay for each corner would drop them,
   but the flow repairs hold with both corners in one session and the SDC holds one figure.

4.11 Block token along the chain
   A chain that passes the broadcast on unchanged gives every unit the same choice one cycle
   later, so all 43 units would take block 0. The token therefore changes at each hop. The
   decoder deals a token with every fourth word, carrying the block's index modulo 43 (counted
   from 0 at every rise of enable) and the first-block flag, and each unit decrements the index
   of its registered copy on the way out, so the unit that sees 0 takes the block and unit n
   takes blocks n, n + 43 and so on. Every unit reads only its registered copy of the bundle,
   and ORs its four decision words into the registered bus in the cycles that belong to its
   block, so the words leave unit 42 in block order without collision. The decisions are
   unchanged bit for bit, and the latency grows from 329 to 371 cycles of 500 MHz (one Icarus
   run each of the RTL of commit 8cf57f7 and of the chain, the same 1,500 random codes).

   The decoder bench decodes its quiet and noisy streams in one Icarus run, with enable
   dropped for 120 cycles between them and the taps changed while it is low, and identifies
   each block that a unit starts by its start cycle less the unit's index. In
   ``signoff sim signoff/lane.toml decoder`` on the uncommitted tree of 2026-12-22 it gave 0
   mismatches in 200,192 model symbols, 43 distinct blocks in the first round and 43 after
   the toggle, in 50 CPU-s. ``tests/test_decoder_chain.py`` drops enable after 23 blocks of a
   round, then checks two whole rounds, the flag on block 0 alone and the decisions after the
   toggle against the Python decoder from equal metrics. With the index passed on unchanged the
   test fails. ``make cells`` at commit 66d4a9e gives 10,817 cells for the chained unit (2,414 flip-flops),
   12,021 in lane_logic beside its units and 477,152 in all, against 11,561, 15,199 and
   512,322 before. The unit reads its taps and autocorrelation from the registered copy
   without registering them again, and the top no longer merges 43 outputs.

4.12 Chained top through the flow
   lane_logic now goes through the stock flow with the units as macros from the flow's BLOCKS
   mechanism. The unit's results lie under ``lane_logic_viterbi_unit``, the name that BLOCKS
   looks for, and ``flow/flow.sh`` writes its typical view from the kit's typical Liberty
   beside the slow and fast views, one corner a session. The units sit in two rows
   (``flow/macro_placement.tcl``): unit 0 to unit 21 run east along the lower row, and unit 22
   to unit 42 run back west along the upper row, each mirrored left to right with setOrient
   and setLocation. Neighbours and the two rows are 6.48 um apart, the row turn keeps a
   21.6 um strip at the east end, and lane_logic's cells fill a 20.5 um strip west of unit 0
   and the free slot above it, where unit 42 ends the chain. The die is 1,614.6 by 154.44 um.
   The clock ports sit mid-west, and the divider and the clock buffer are fixed beside them
   before placement (``flow/clock_root.tcl``).

   The clock tree sets the design of the top. A tree balanced over 1.6 mm of units reaches
   them and the registers about 1.5 ns after clk1 at the slow corner, close to a clk_logic
   cycle, and the following changes answer it. The word assembler takes the 1 GHz words on both
   edges of clk_logic, so that clk1 clocks only the divider and the first reset synchroniser
   and no data crosses between the two trees. The port delays count from the registers' mean
   clock arrival (``at_mean_arrival`` of the sign-off tool's ``sdc.tcl``), and
   ``flow/post_cts.tcl`` reads the constraints again once the tree exists. The units' reset,
   released while every unit is idle, has a two-cycle path across the rows. The assembler's
   falling-edge half carries no reset, so that it maps to the library's falling-edge
   flip-flop (DFFLQx4) and not to a rising-edge one behind an inverter. The logic bench (0
   failures, calibration failure flagged) and the reset bench (0 unknown outputs in 1,640,360
   bits) passed on this RTL, run by hand on the uncommitted tree of 2026-12-22.

   Hold is repaired one corner a session between the tree and global routing
   (``flow/hold_repair.tcl``, fast corner first), and the flow's own repairs after the tree and
   after global routing fix setup alone, with at most 600 moves. In one session with both
   corners the hold repair stalled at -190 ps at unit 0's inputs (run T17). The hold session
   uses the flow's list of cells not to use, because the kit's hold cells (HB4xp67) are three
   times slower at the slow corner than at the fast one and took the 1 GHz inputs' setup margin
   at slow (T19 to T21). The tree builder estimates clock wires with M5's resistance, since
   the platform's clock estimate of 2.5 times that made it balance the registers to the units
   with delay buffers whose delay moves with the corner while the wire's does not (T15, T16).
   The balance still moves with the corner and with routing (T22, T23), and it decides the
   one interface that both corners bind, unit 42's bus into the PRBS checker.

   The attempts were made by hand, one stage at a time with ``make`` in ``$FLOW_HOME`` and the
   project's configuration, on the uncommitted tree of 2026-12-22, with 8 OpenROAD threads and
   the unit of run C2. Slack before routing is the placement estimate, read one corner a
   session. The runs are given in the following table.

   ====  ===================================================  ==========================================
   Run   Change                                               Result
   ====  ===================================================  ==========================================
   T11   two rows, no repair after the tree                   tree in 226 s; clk_logic's buffer placed
                                                              mid-die behind five gates, 1.77 ns of
                                                              source latency at fast
   T12   assembler's own phase register, divider and buffer   source latency 0.3 ns at slow; 45 delay
         fixed at the clock ports, 150 um wire limit          buffers balance registers to units at
                                                              2.0 ns; prdata -1.4 ns, clk1 to clk_logic
                                                              hold -0.93 ns
   T13   both-edge assembler on clk_logic, port delays from   hold -406 ps at unit 0's inputs, 1,570
         the mean arrival, reset crossing bound               endpoints
   T14   clock net kept from the long-wire repair             no change: the repeaters came from the
                                                              tree builder's own net repair
   T15   tree buffers every 100 um                            no change: registers 430 ps ahead of the
                                                              units at fast, 615 ps behind at slow
   T16   clock wires estimated on M5                          34 delay buffers; hold -181 ps at fast,
                                                              -42 ps at slow
   T17   the flow's route step, repair of both corners        hold repair stalled at -190 ps; stopped
   T18   setup-only repair (600 moves), hold a corner a       hold met; setup -101 ps at slow (units'
         session                                              reset across the rows)
   T19   two-cycle release of the units' reset                setup -55 ps at slow: up to three hold
                                                              cells on a 1 GHz input
   T20   falling-edge half without reset (DFFLQx4)            setup -60 ps at slow, the same cause
   T21   hold session without the hold cells                  setup -0.2 ps at slow, hold +18.5 and
                                                              +45.6 ps; 7,476 hold buffers
   T22   T21 routed and finished                              0 routing violations after 7 detailed
                                                              passes; on the extracted layout setup /
                                                              hold +14.2 / -111.7 ps at slow and
                                                              +522.9 / +13.0 ps at fast
   T23   clock wires estimated on M7                          28 delay buffers, 4,437 hold buffers;
                                                              after global routing setup -198 ps at
                                                              slow (unit 42's bus into the PRBS
                                                              checker); stopped
   ====  ===================================================  ==========================================

   T22 missed hold at the slow corner on unit 42's bus into the PRBS checker. Routed, the
   units' tree came about 250 ps earlier than its estimate on M5, while the registers' delay
   buffers stayed as estimated, so the registers lagged unit 42 by about 540 ps. T22 took the
   following time by stage, on 8 threads.

   ======================================  ==================  ==================
   Stage                                   Wall                CPU
   ======================================  ==================  ==================
   Unit, with its views (run C2)           449 s               35.5 CPU-minutes
   Synthesis and floorplan                 59 s                1.0 CPU-minutes
   Placement                               147 s               6.9 CPU-minutes
   Tree and setup repair                   274 s               21.1 CPU-minutes
   Hold, one session a corner (T23)        42 s                1.4 CPU-minutes
   Global routing and setup repair         331 s               23.2 CPU-minutes
   Detailed routing, 7 passes              1,502 s             179.4 CPU-minutes
   Finishing step and reports              47 s                1.2 CPU-minutes
   All                                     about 47 minutes    about 270 CPU-minutes
   ======================================  ==================  ==================

   The flow is therefore 1.6 times its 30-minute budget and 2.7 times its 100 CPU-minutes, and
   with it CI would pass 100 minutes, so it stays out of CI. Detailed routing takes 60% of
   the wall time at up to 13.3 GB. Its first pass left 5,972 violations, and 7,476 hold buffers
   sat beside the logic's 12,000 cells. The route check of the
   flow bench (``drt::check_drc`` on the whole final database) rose past 22 GB on this 24 GB
   machine and was stopped, so route_violations has no read-back figure yet and the router's
   own count of 0 stands in no row. With the attempts of sections 4.8 and 4.9 (T7 and T10,
   stopped in the first detailed-routing pass) and T22, three recorded attempts leave the
   top's routing beyond its budget, so register exchange over the 25-symbol window is the next
   lever. A register stage on unit 42's bus would take that interface out of the balance
   between the two trees, and a route check by region or by the kit's KLayout deck would fit
   the machine.

4.13 Register exchange in the decoder unit
   The traceback of section 4.5 held 154 rows of eight decisions in every unit, 1,232
   flip-flops each behind a two-way select, and it handed a block out only during the next
   block's period. The unit now decides by register exchange
   over the same 25-symbol window. Every state keeps a register of the last 23 compare
   decisions of its survivor path, b(k-3) back to b(k-25), because the state index already
   holds b(k), b(k-1) and b(k-2). At each step a state's register becomes that of its chosen
   predecessor, shifted by one with the new decision in bit 0. Symbol k is read from the top
   bit of the best state's register after step k + 25, and the best state is the lowest index
   among equal metrics, as in the traceback. Registers of 25 bits would hold two bits that are
   never read and that synthesis removes. ``model/decoder.py`` follows the same rule, and where
   the end of a stream cuts a block short it reads the remaining symbols from the path of the
   best final state. The RTL never meets that case, because it decides only blocks with their
   whole look-ahead.

   The best-state tree reads the registered metrics and registers, so the decision of step k is
   taken in the following cycle with no adder ahead of the tree, and the window stays at 25
   symbols. In OpenSTA on the Yosys netlist of the unit (slow Liberty, ideal clock, no wires,
   uncommitted tree of 2026-12-22) the path through the tree into the decision register
   arrives at 1,634 ps, 342 ps inside the 2 ns cycle. The metric update behind the start
   compare, which is unchanged, arrives at 2,410 ps in the same netlist and was closed by the
   flow's own synthesis and repair in run C2 of section 4.10. Symbol j of a block is decided in
   phase 44 + j and waits in a 125-bit shift register for the four hand-out cycles, phases 169
   to 171 and phase 0 of the next period. Blocks, pre-run, look-ahead, the token schedule, the
   ports and the bus order are unchanged, and the words leave unit 42 in block order 157 cycles
   earlier.

   The two designs are compared in the following table. The traceback column is commit
   89c197b and the other the same commit with register exchange alone (uncommitted tree of
   2026-12-22, before the half-cycle stages of section 4.14, which add one cycle of latency). The cell counts come from the
   three Yosys runs of ``make cells``, made one at a time (worst-case asap7 Liberty, full
   adders on FAx1 as in the stock asap7 flow). The decoder figures come from ``python3 benches/decoder.py`` with
   ``SIGNOFF_DIR`` set, on the RTL in Icarus with model symbols.

   ======================================  ==================  ==================
   Figure                                  Traceback           Register exchange
   ======================================  ==================  ==================
   Unit cells (flip-flops)                 10,817 (2,414)      7,426 (1,356)
   Unit area (um^2)                        1,648.6             1,055.6
   Flip-flop area in the unit (um^2)       880.6               494.9
   lane_logic in all                       476,676             330,863
   RTL against Python decoder              0 in 200,192        0 in 200,192
   Latency (cycles of 500 MHz)             371                 214
   Model errors, quiet and noisy stream    1 and 97            1 and 97
   Noisy model error rate                  9.69e-4             9.69e-4
   Decoder bench CPU time                  53 CPU-s            67 CPU-s
   ======================================  ==================  ==================

   On the bench's two streams of 100,200 symbols the register-exchange decisions equal those
   of the traceback and those of one trellis over the whole stream, at B = 64 and 128 (the
   Python decoders of both trees). The rules part only where two paths stay apart for more
   than 25 steps, and ``tests/test_decoder.py`` holds a case checked by hand. With taps (1, 1)
   an alternating stream ties its two phases until an equal pair of samples at step 88 picks
   one. Traceback from the end of block 0 then decides 1, 0, 1 and so on to 0 at symbol 63,
   while register exchange sees the pair for symbol 63 alone and decides 1 for every other
   symbol of the block, so the two differ on the odd symbols 1 to 61. The window-edge test
   places the pair on either side of each edge, and a reference with whole paths, written
   apart, checks both block lengths on random samples of +-1, where the two rules differ.

   In this count the unit meets the plan's 8,000 cells, while the flow's own synthesis maps it
   to 8,483 (run C3 of section 4.14). The model and lane benches, whose figures also come from
   ``model/decoder.py``, ran on it in the CI run given in the README.

4.14 Half-cycle crossings, smaller units and the estimator's step
   Run T22 missed hold at the slow corner where unit 42's bus enters the PRBS checker, because
   the registers' branch of the tree lagged the units' by about 540 ps there. The decoder now
   launches unit 0's inputs on the falling edge of clk_logic and takes unit 42's outputs on
   the falling edge, then on the rising one. Each crossing between the two branches keeps
   half a cycle of margin against their skew, and the logic no longer needs hold buffers at
   either end of the chain. On T22's extracted layout the checker's logic behind unit 42's
   bus takes 1,460 ps at the slow corner, more than the half cycle that a falling-edge stage
   alone would leave it, so the rising-edge stage follows, and the decisions leave one cycle
   later (215 cycles of 500 MHz with register exchange). Unit 0's inputs keep their timing.
   The decoder bench (0 mismatches in 200,192 symbols), the logic bench (0 failures,
   calibration failure flagged) and the reset bench (0 unknown outputs in 1,640,360 bits)
   passed on this RTL, run by hand on the uncommitted tree of 2026-12-22.

   The unit with register exchange (section 4.13) went through the flow as run C3 on a square
   of 54 um, 25 times 2.16 um, at 46% utilization. It routed with 0 violations, and its
   extracted layout gave setup / hold slack of +38.6 / +37.1 ps at the slow corner and
   +311.1 / +1.9 ps at the fast one. It took 689 s and 30.2 CPU-minutes on 4 threads while
   run T24 routed beside it. The top's die shrank with it to 1,377.0 by 132.84 um, and the
   clock ports and the clock root moved to the channel between the rows at 65.88 um.

   Hold between neighbouring units is the one hold repair left in the top. With the tree of
   T24 (traceback units, the floorplan of T22), the neighbours' hold slack at the fast corner
   on the placement estimate was 45 to 159 ps at most hops and -116, -40, -19, +4 and +6 ps
   from units 17, 9, 29, 41 and 37 to their successors. The tree builder gathers the units in
   11 clusters of up to four before it builds their tree. The fast session inserted 4,513
   hold buffers on 1,218 chained inputs, against the 20 ps margin. Trial trees with clusters of two, or of eight within
   300 um, brought the worst neighbour to -55 ps but left three to eight hops negative, so the
   stock clustering stays. The trials and run C3 ran beside T24's detailed routing, each trial
   loading the design with both corners, and the machine ran out of memory, so the kernel
   stopped T24's router in its second pass after 24 minutes. T24 was not repeated, and no
   other OpenROAD session runs beside the detailed router since.

   The first attempt at T25 stopped in the global placement before the pins were placed, where
   RePlAce diverged (GPL-0305) after 3,290 steps at a target density of 0.50. At 0.45 it
   converged in 358 steps, and at 0.60 it converged too, so the top now places at 0.45. T25
   routed with 0 violations after 5 detailed passes, in 22.6 minutes and 156 CPU-minutes of
   detailed routing. The first pass took 9.5 minutes against T22's 9.7, although the die is a
   quarter smaller, so the top's routing time is not set by its area.
   Its finishing step's own reports gave setup / hold slack of -76.2 / +44.4 ps at the slow
   corner and +547.9 / +11.7 ps at the fast one. Hold now holds at both corners, and the one
   miss is setup at the slow corner in the channel estimator's LMS update.

   The LMS update ran in one cycle from the local sequence's state through the error sum, the
   choice of step and the tap's add and saturation back into the tap, about 1,880 ps of logic
   at the slow corner. The error of each word is now registered with the four signs it was
   formed on, and the taps take its step in the following cycle. Every error is therefore
   formed on taps that still lack the step of the word before it, which is the delayed LMS
   w(n+1) = w(n) + mu e(n-1) x(n-1). The step sizes, the 1,024 coarse and 2,048 fine updates,
   the saturation and the final quantization to ``taps_q`` are unchanged. ADAPT ends on the
   edge that applies the last step, one cycle later than before, and the word on that edge is
   not taken. An error is pending only when its word arrived in ADAPT, so no step uses an
   error formed in SEEK or in an earlier training. The model's LMS in ``model/training.py``
   keeps the undelayed step, since no figure compares the two bit for bit. In OpenSTA on the
   Yosys netlist of lane_logic with black-box units (slow Liberty, ideal clock, no wires,
   uncommitted tree of 2026-12-23) the path into the taps arrived at 2,541 ps before the
   change, and after it the error stage arrives at 1,434 ps and the step at 1,414 ps. The
   correlator's sum into its accumulator, at 1,934 ps, is now the worst path of that netlist.
   In the logic bench every case passes, training ends after 5,538 cycles against 5,537, and
   ``taps_q`` is unchanged at 94, 15, -2, 0 on the mission case and 48, 32, 16, 16 on the
   closed eye.

   Run T26 repeated T25 with the delayed LMS. The repair after the tree found little to do
   and took 31 s against T25's 334, and the setup repair after global routing 24 s. The fast
   hold session inserted 3,144 hold buffers on 1,050 endpoints, and the slow session found
   no violation. In run T27's database, which reproduced T26, the buffer chains end at 617
   unit input pins and the rest in lane_logic's own cells, on the word16 and APB paths. The router reached 0 violations after 5 passes. On the extracted layout the
   finishing step's reports gave setup / hold slack of +29.7 / +44.2 ps at the slow corner and
   +507.2 / +10.5 ps at the fast one. The flow bench, run by hand on T26's final database with
   its route check left out (``benches/flow.py`` with the route check step removed from a copy
   outside the project), printed the same four slacks, a derate of 5.000 %, periods of 2.0 and
   1.0 ns and 0.689 mW of logic power at the slow corner with an input activity of 0.5. The
   power leaves out the 43 units, whose Liberty views carry no power tables.
   ``doc/figures/layout.png`` is drawn from T26's GDS. T26 took the following time by stage
   on 8 threads, read from the flow's logs and its stage timer. The hold row is the rest of the
   timer's figure for the steps up to routing.

   ======================================  ==================  ==================
   Stage                                   Wall                CPU
   ======================================  ==================  ==================
   Synthesis and floorplan                 56 s                1.0 CPU-minutes
   Placement                               64 s                3.5 CPU-minutes
   Tree and setup repair                   31 s                1.5 CPU-minutes
   Hold, one session a corner              35 s                0.9 CPU-minutes
   Global routing and setup repair         89 s                6.4 CPU-minutes
   Detailed routing, 5 passes              1,199 s             147.3 CPU-minutes
   Finishing step and reports              37 s                0.9 CPU-minutes
   Top, all                                1,512 s             161.4 CPU-minutes
   ======================================  ==================  ==================

   With the unit of run C3 (689 s and 30.2 CPU-minutes, on 4 threads beside another run) the
   flow comes to about 37 minutes and 190 CPU-minutes, against its budget of 30 minutes and 100.
   Detailed routing alone is 79% of the top's time and uses more CPU than the whole flow's
   budget, so with T22, T25 and T26 and the attempts of sections 4.8 and 4.9 the budget stays
   open and the flow stays out of CI. The route check of the flow bench still has no figure.
   ``drt::check_drc`` rose past 22 GB on T22's database with ``-box`` limited to 200 um as well,
   and on the unit of run C2 alone it took 12.9 GB and 166 CPU-s and found 159 markers, 108 of
   them end-of-line keep-outs on M2 to M4, where the router's last pass had counted 0. The
   kit's KLayout deck held 13 GB after 22 minutes at line 160 of its 561 on T22's GDS and was
   stopped.

4.15 Word interface on clk1
   The 1 GHz word crossed between clock trees that no check covered. The deserializer
   launches word16 on the analog clk1, while the assembler took it on both edges of
   clk_logic, whose tree reaches the registers 0.67 ns after the clk1 edge at the fast corner
   and 1.22 ns at the slow one, and the falling-edge half 0.81 and 1.58 ns. The falling-edge
   sample therefore moved by 0.78 ns over the corners against a 1 ns word, so a part between
   the corners could sample on the change, while the constraints, which counted word16's
   delays from the registers' mean arrival, showed positive slack at both corners.

   word16 is now taken on clk1 in two ranks beside the ports (``rtl/word_assembler.sv``).
   ``previous`` holds each word for one cycle, and the 96-bit pair is loaded with the new word
   and ``previous`` on the clk1 edge that raises clk_logic, so that it then holds for 2 ns.
   Its load enable is a copy of the divider kept apart from the clock root. clk_logic reaches
   its registers 0.7 to 1.6 ns after that same edge, so ``word`` in ``rtl/lane_logic.sv``
   takes the pair on the edge that loaded it. No clock relation states that capture, because
   the timer launches from clk1 on every 1 ns edge while the pair changes on every other one,
   so ``flow/lane_logic.sdc`` bounds the crossing from the launching edge with both clock
   latencies counted: ``set_max_delay 0`` (the pair settles before clk_logic arrives) and
   ``set_min_delay -2000`` (it stays until clk_logic has passed, 2 ns before its next change).
   word16's input delays now count from clk1 at the port, 110 ps at most and 40 ps at least,
   the bounds of the own rows ``word_delay_max`` and ``word_delay_min``. The ``word_timing``
   bench measures them on the real clock buffer, divider, retimer and deserializer, with each
   bit loaded by its 10 um route and the charge that the two kit input pins it drives in
   lane_logic take up to vdd/2: 66.5 to 73.6 ps at tt, 95.1 to 107.1 ps at ss_hot and 49.6 to
   55.1 ps at ff_cold (100 transitions a corner, 39 to 43 CPU-s, run by hand on the
   uncommitted tree of 2026-12-23). Against the kit cells themselves on all 48 bits, which
   took four to five times the CPU, the delays came within 0.2 ps. The reset crossing's
   max-delay and hold exceptions now name the first reset synchroniser alone, where they had
   covered every path from clk1 to clk_logic.

   The logic bench (0 failures, calibration failure flagged, 227 CPU-s) and the reset bench
   (0 unknown outputs in 1,640,360 bits) passed on this RTL by hand. Run T28 took the top of
   this RTL through the stock flow by hand, with the unit of run T27 (``make flow`` of fd339ad
   by hand, section 4.18) and input delays of 300 and 50 ps, set before the bench had
   measured them. The tree builder gave clk1 a branch of its
   own with 148 sinks, which reaches the assembler about 57 ps after the port at the fast
   corner. The fast hold session inserted 2,466 hold buffers and the slow one 10. The router
   reached 0 violations after five passes (5,118, 420, 149, 4 and 0 violations), and the
   finishing step's reports gave setup / hold slack of +66.1 / +30.9 ps at the slow corner
   and +529.1 / +3.3 ps at the fast one. The flow bench, run by hand on T28's final
   database after the finishing step was rerun with its record, printed the same four
   slacks, 0 violations and the word crossing's worst paths, which are given in the
   following table. Clock arrivals count from the clk1 edge at the port, with the 5% derate.

   ==========  =======  ============  ==================  ==================  ==========
   Corner      Check    Pair's Q      clk_logic at word   Bound               Slack
   ==========  =======  ============  ==================  ==================  ==========
   slow        setup    210 ps        1,200 ps (late)     max delay 0         +969 ps
   slow        hold     167 ps        1,403 ps (early)    min delay -2 ns     +748 ps
   fast        setup    110 ps        648 ps (late)       max delay 0         +529 ps
   fast        hold     90 ps         769 ps (early)      min delay -2 ns     +1,312 ps
   ==========  =======  ============  ==================  ==================  ==========

   The fast corner's setup row is also that corner's worst setup path of the whole top. The
   clk1 registers cost power at 1 GHz: lane_logic's own cells now draw 1.07 mW at the slow
   corner with an input activity of 0.5, against 0.689 mW in run T26.

4.16 Route row, the finishing step's record and the units' power
   ``drt::check_drc`` left the flow bench. On the unit alone it took 9 to 13 GB and printed
   markers at the edges of its own tiles where the router had counted 0, and on the whole top
   it passed 22 GB. ``route_violations`` is now the detailed router's own count in the report
   that the stock step writes (``5_route_drc.rpt``), and it must equal the last pass's
   "Number of violations" in the router's log. The bench fails when the report or the log is
   missing or garbled, when the report is not newer than the global router's database that
   the detailed router read, and when any file differs from the finishing step's record. That
   record (``build/flow/final/route_record.txt``, written by ``flow/finish.tcl``) gives the
   routed database, the global router's database, the router's report and log and the final
   database, each with its path inside the project, its size and its SHA-256, and it is the
   one place where the bench finds those files. An age check against the databases that the
   stock flow writes after the report would have failed on every clean run, and the layout
   fault's copy, whose rerun finishing step makes a newer final database, would have failed
   it too. The reader's tests in ``tests/test_flow_reports.py`` include a real report of 256
   markers from the router on the unit's global routes (``-droute_end_iter 1``, 269 s and 924
   CPU-s by hand), a report older than the global router's database and a record of another
   run, which must fail. The finishing step ran twice by hand on a copy of run T27's routed
   database (41 s and 59 CPU-s each), and both records and final databases came out
   identical, so a rerun on the same routed database passes the check.

   The units' Liberty views carry no power tables, so the bench also opens the unit's own
   final database. On run T28 a vectorless estimate there gave 20.66 mW a unit and 888.2 mW
   for 43 units, with propagated densities of up to 72 transitions a ns inside the
   add-compare-select adders against 0.5 at the inputs. The units' figure now comes from a
   simulated workload instead. The unit's final netlist (``6_final.v`` beside its database)
   takes the place of unit 21 in the RTL chain of ``rtl/viterbi_decoder.sv``, in Icarus with
   the kit's typical RVT cell models, and the other 42 units stay in RTL. The stream is the
   decoder bench's quiet stream on the tt channel case. The VCD holds that instance alone over
   688 cycles (4 unit periods of 172 cycles), from cycle 344 after enable rises, when every
   unit has taken its first block. The unit's RTL runs beside the netlist on the same inputs,
   and the bench fails unless the two agree on every output at every cycle of the window and
   the chain's decisions equal the Python decoder's. OpenSTA's ``read_vcd`` then annotates
   the unit's extracted database at the slow and at the typical Liberty, and at least 98% of
   the unit's pins must take their activity from the VCD. The synthesised netlist in place of
   the final one gave 93.5% and failed. Each corner's unit figure is multiplied by the number
   of unit instances in the top's final database. The simulation has zero delay, so it counts
   no glitches, and the figure is low by their share of the switching power. A timed
   simulation by hand, with OpenSTA's SDF of the unit at the typical corner annotated in
   Icarus and the unit's inputs delayed by 0.45 ns, gave 3.60 mW at slow and 4.58 mW at
   typical, 43% more, nearly all in the combinational group. In that run the unit handed out
   the decisions of two of its blocks differently from its RTL (16 of 688 cycles), and 1,524
   of the 22,096 wire delays found no net, so it only suggests the size of the glitch share.

   A trial of the bench's unit part (``--unit-only``) on a unit flow of commit f31d558 (made
   on a machine that was shut down before it landed, see section 4.19) gave
   2.516 mW a unit at the slow corner (43% sequential, 33% combinational, 24% clock) and
   3.178 mW at typical, so 108.2 mW and 136.6 mW for 43 units, from an extracted layout. All
   31,839 pins were annotated. The simulation took 28.6 CPU-s and the three OpenROAD sessions
   14 CPU-s. The top's own power at typical stays vectorless at the same input activity as at
   the slow corner. The whole bench in the clean-clone CI runs of 80bd820 and 1be176e
   printed the same unit figures, with lane_logic's own cells at 1.08 mW at slow and 1.33 mW at typical, so
   the logic draws 109.3 mW and 138.0 mW in all.

4.17 Layout fault in the finishing step
   The planted layout fault (``tests/faults/finish_hold_buffers.patch``) is an area-recovery
   step slipped into ``flow/finish.tcl`` ahead of the fillers. It removes every hold buffer of
   the top after routing and moves each buffer's loads onto the net that fed it, so the paths
   that hold repair padded lose that delay and the loads keep no wire to their new driver. A
   first trial called the resizer's ``remove_buffers`` with the hold buffers as one list, which
   matched no instance, and the resizer then removed 3,594 buffers, more than the 2,476 hold
   buffers, and sent setup slack to -6.2 ns at the slow corner, a slip of another kind. With
   the pattern itself (``remove_buffers hold*``) it removes the hold buffers alone and gave the
   same figures as the patch on the CI run's database. An ECO that reroutes the touched nets
   incrementally was tried on the decoder unit alone, where its detailed route swept the whole
   unit in 251 s and 4 GB on 3 threads, so over the whole top it would cost about as much as
   the router's first pass, which the faults stage cannot afford. The patch therefore edits the
   netlist alone. Shown by hand on a copy of run T28 (finishing step 37 s, flow bench 24 s and
   33 CPU-s), it removed 2,476 hold buffers, and the bench read the damaged database to the
   end: hold slack fell from +30.9 to -66.3 ps at the slow corner and from +3.3 to -62.0 ps at
   the fast one, while setup slack, the router's count and the word crossing stayed as they
   were. The fault's build reruns only the finishing step in signoff's copy (``flow/flow.sh
   finish``), with the routed database, the global router's database and the unit's final
   database and GDS named as its needs, and it fails ``hold_slack_fast``.

4.18 Where the top's detailed routing spends its time
   The top's first two detailed-routing passes sweep the whole die, and in the clean-clone
   flow of fd339ad they took 8.5 and 9.9 minutes against 1.1 and 1.2 minutes for the unit
   alone. Before anything was changed for it, the passes were sampled in run T27, ``make
   flow`` of fd339ad by hand, which reproduced run T26 (5,038, 522, 299, 15 and 0 violations
   after the five passes, the same 3,144 hold buffers and the same slacks). A debugger was
   attached to the router every 5 s or so, and for every thread inside a routing worker it
   recorded the call stack and the worker's route box, read from the worker object at the
   offset where its 3.99 um tile lies. The sampler and a second flow run beside it slowed the
   passes to 14.6 and 15.2 minutes (75 and 82 CPU-minutes), so only the shares below are
   figures of this run, not its times. The samples cover the last 40% of the first pass and
   the whole second pass, 766 and 1,555 worker samples, and the first pass of run T28 (544
   samples, section 4.15) gave shares within eight points of these. Each worker tile was
   placed in one region of the floorplan by its route box. The shares by region are given in
   the following table, beside each region's share of the 11,730 worker tiles of a pass.

   ============================  ===========  ============  =============
   Region                        First pass   Second pass   Worker tiles
   ============================  ===========  ============  =============
   Inside a unit                 43.0 %       40.5 %        55.2 %
   Over a unit's edge            24.3 %       18.4 %        19.2 %
   Free slot above unit 0        13.4 %        9.8 %         2.2 %
   West strip (lane_logic)       10.7 %       11.1 %         1.7 %
   Channel between the rows       1.6 %       11.6 %         2.8 %
   Channels between neighbours    2.6 %        6.1 %         2.9 %
   East strip (row turn)          2.6 %        1.0 %         2.3 %
   Strips below and above rows    1.8 %        1.5 %        13.7 %
   ============================  ===========  ============  =============

   Both passes spend 85 to 86% of their samples in the workers' set-up
   (``FlexDRWorker::init``), 10 to 11% in maze routing and 1 to 3% in the design-rule
   check. The set-up is the building of each tile's routing grid (``FlexGridGraph::initGrids``
   and ``initEdges``, about 20% of all samples) and the marking of the fixed objects on it
   (``initMazeCost_fixedObj`` with the spacing look-ups below it, about 50%). The largest part
   is the tiles inside the 43 units, 41 to 43% of both passes, whose samples lie 97% in that
   set-up: they route nothing, and each builds its grid over the unit's obstruction on M1 to
   M5 and marks it. The strips below and above the rows, with 14% of the tiles and no unit,
   cost 1.5 to 1.8%, so it is the units' obstructions on the grid and not the die's area that
   sets the time. lane_logic's own cells (the west strip and the free slot above unit 0) take
   21 to 24% on 3.9% of the tiles, about half of it routing. The second pass moves time from
   the units' edges to the channels, where the first pass left most of its violations. An
   earlier estimate that counted only the tiles outside the units does not hold, because the
   tiles inside them cost about three quarters of an average tile each.

   The one attempt at the largest part, run T29 by hand on the tree of 4a54eca with the unit of
   run T27, capped the top's routing at M5 (``MAX_ROUTING_LAYER``), so that every worker's grid
   loses the tracks of M6 and M7 and the supply stripes and vias above M5, over the units as
   everywhere else. The hold sessions inserted the same 2,501 buffers as the CI run. The
   detailed router reached 0 violations after seven passes in 16.6 minutes and 121.5
   CPU-minutes against the CI run's 19.0 and 141.5, the two whole-die passes in 6.9 and 7.6
   minutes (52 and 57 CPU-minutes, 4,764 and 468 violations left) against 8.4 and 8.9. The
   finishing step's reports and the flow bench gave setup / hold slack of +45.3 / +22.6 ps at
   the slow corner and +527.2 / +6.5 ps at the fast one, so every flow row stayed met with the
   top's nets on M2 to M5 alone. The cap takes about 15% off the two passes. T29 was not
   sampled, so how that saving splits between the units' interiors and the rest is not known.
   The cap is part of the flow since commit 53b6ca2, which landed as 4eaff6a (section 4.19).
   In the clean-clone CI run of 80bd820 the hold sessions again inserted 2,501 buffers, the router left the same 4,764 and 468
   violations after its two whole-die passes and reached 0 after seven, and the flow bench
   printed the slacks of T29. The passes took 7.1 and 8.3 minutes (54 and 63 CPU-minutes) and
   the whole detailed routing 1,087 s and 132.3 CPU-minutes, against 1,142 s and 141.5 in the
   CI run of 4a54eca, about 6% less. The saving is smaller than T29's, likely because every
   step ran slower on that machine: the lane, model and offset benches took 8 to 17% more CPU
   than in the CI run of 4a54eca with no change to their circuits. The machine's speed was not
   measured. In the clean-clone CI run of 1be176e, on another machine, the router left the
   same 4,764 and 468 violations after the two passes and reached 0 after seven, the passes
   taking 9.0 and 9.2 minutes (68 and 70 CPU-minutes) and the whole detailed routing 1,223 s
   and 150.4 CPU-minutes at a peak of 12.7 GB, 13% more than in the run of 80bd820 with the
   same work, as the unit tests, the unit's flow and the spec stage of that run took more
   too. The flow stays above its aim.

4.19 The flow in CI
   ``make ci`` now runs ``make flow`` on every core of the machine between the unit tests and
   ``signoff run``, and a flow that fails stops CI. The clean-clone ``.ci/run`` of 4a54eca
   (empty HOME, 8 cores, nothing else running) took the flow through in 1,879 s and 185.0
   CPU-minutes: the unit 333 s and 25.6 CPU-minutes, its views 26 s and 0.6, the top 1,481 s
   and 157.9, and the finishing step with its reports 39 s and 0.9. The top's detailed routing
   took 19.0 minutes and 141.5 CPU-minutes at up to 12.8 GB, its first two passes 8.4 and 8.9
   minutes (64 and 68 CPU-minutes) with 5,142 and 477 violations left, and five short passes
   after them to 0. The fast hold session inserted 2,501 hold buffers and the slow one none.
   The finishing step's reports gave setup / hold slack of +60.4 / +23.8 ps at the slow corner
   and +527.7 / +5.6 ps at the fast one, and the flow bench printed the same on the extracted
   layout, with the word crossing at +967.6 / +747.8 ps and +527.7 / +1,311.4 ps. The whole run took 4,288 s and 401.8
   CPU-minutes and ended in SIGNOFF PASS with 39 of 39 spec items and 4 of 4 faults, the
   layout fault caught at -62.9 ps of hold slack at the fast corner. With the flow inside it,
   CI stays below the 100 minutes allowed a landing on 8 cores, and the flow's aim of 30
   minutes and 100 CPU-minutes stays open as ``flow_time``.

   The clean-clone ``.ci/run`` of 80bd820, with the routing capped at M5 and the units'
   workload in the flow bench, took 4,440 s and 417.3 CPU-minutes and ended in SIGNOFF PASS
   with 39 of 39 spec items and 4 of 4 faults. The flow took 1,841 s and 179.4 CPU-minutes
   (unit 359 s, top 1,419 s), and the flow bench 107 CPU-s, of which the unit's workload
   simulation took 30 CPU-s. Setup / hold slack came to +45.3 / +22.6 ps at the slow corner
   and +527.2 / +6.5 ps at the fast one, the word crossing to +967.2 / +749.4 ps and
   +527.2 / +1,314.0 ps, and the layout fault moved hold slack at the fast corner to
   -63.3 ps.

   Commits 4a54eca, f31d558, 53b6ca2 and 80bd820 were made on a machine that was shut down
   before they landed, so the history does not hold them. Their work landed as commit
   4eaff6a, whose tree is that of 80bd820 but for documents and a clean-up of shared helpers
   with no change of behaviour. The runs that this section and sections 4.16 and 4.18 name
   by those commits ran on their trees.

   The clean-clone ``.ci/run`` of 1be176e (4eaff6a with ``doc/ber_snr.rst`` regenerated),
   on another machine, took 5,090 s and 466.3 CPU-minutes and ended in SIGNOFF PASS with 685
   unit tests, the lock's 2 items, 39 of 39 spec items and 4 of 4 faults, every sign-off row
   at the worst value and range of the run of 80bd820. The flow took 2,292 s and 213.4
   CPU-minutes: the unit 509 s and 39.3, its views 35 s and 0.8, the top 1,708 s and 172.4,
   the finishing step 39 s and 0.9. The fast hold session again inserted 2,501 buffers, and
   the flow bench (110.5 CPU-s, the unit's workload simulation 33.9) printed the slacks,
   word crossing and logic power of the run of 80bd820. The unit tests, the flow and the spec
   stage took more than there, the unit's flow 42% more wall time and CI as a whole 15%,
   while the finishing step and the faults stage took the same, so a landing with the flow takes
   about 85 minutes on this machine, 15 inside the 100 allowed.

   The clean-clone ``.ci/run`` of e7c5a62, with the derate of section 4.20 and the pins of
   section 4.21, took 5,108 s and 471.4 CPU-minutes and ended in SIGNOFF PASS with 738 unit
   tests, the lock's 2 items, 39 of 39 spec items and 4 of 4 faults. All 42 sign-off figures
   equal those of the run of 1be176e, and the flow bench printed the derate as 5.00000 %. The
   flow took 2,188 s and 206.0 CPU-minutes (unit 426 s, top 1,693 s, of which detailed routing
   1,275 s and 150.7 CPU-minutes at up to 12.8 GB, with the same violation counts after every
   pass), and the signoff stage 2,850 s (spec 1,946 s, faults 904 s). A single-threaded
   KLayout run shared the machine during the first 20 minutes of the flow.

4.20 Derate read back from the timer
   The flow bench took the derate as the ratio of each corner's worst path delay with the
   SDC's derate to the same path's delay after ``unset_timing_derate``, and printed it to three
   decimals as 5.000 %. At full precision the four paths of the CI run of 4a54eca gave 4.99997
   to 5.00010 %, the slow corner's paths a few 1e-5 below the row's 5. The cause is the timer's
   single precision. OpenSTA holds the derate factor, every arc delay and every arrival as
   32-bit floats (its ``write_sdc -digits 9`` gives back 0.949999988 and 1.049999952), and each
   arrival adds the derated arc delay to the one before and rounds the sum. On the slow
   corner's worst late path in the CI run of c5ba1ad, 1.79 ns of data path ending 3.28 ns
   after the clock edge, the rounding steps are 1.2 to 2.4e-4 ps, and the path's ratio came
   to 1.049999516 where the exact sum of its plain arcs times the held factor gives
   1.0499999523. Replaying the path's 66 arrivals from the timer's own arc delays at single
   precision gave every one of them exactly. The delay calculator's results (``report_dcalc``) are the same with and without the
   derate and from run to run, and ``set_timing_derate 1.0`` gives the same reports as
   ``unset_timing_derate``. Adding 100 ns of clock source latency moved the same paths' ratios
   to 4.99127 and 5.00364 %, so the error follows the size of the arrivals and not the delays.

   The bench now reads the factors back from the timer with ``write_sdc -digits 9``, which
   tells the single-precision numbers near 1 apart, and prints the smallest derate held on any
   cell or net delay of either corner, at five decimals. A factor is written as the shortest
   decimal that single precision holds as the same number, so 1.049999952 reads as 1.05. The
   worst late and early path of each corner must still show the held factor within a bound on
   that rounding (0.0002 to 0.0027 % on the CI run's paths), or the bench stops. On the
   inputs of the CI run of c5ba1ad, rerun outside CI, it printed 5.00000 %, and with a copy of
   the SDC at 0.96 and 1.04 it printed 4.00000 %. The figure resolves one single-precision step
   of the factor, about 1.2e-5 percentage points on the late side, so an SDC value that single
   precision cannot tell from 1.05 passes as 1.05.

4.21 Kit DRC of the decoder unit
   ``make unit_drc`` runs the flow's ASAP7 deck (265 rule outputs) in batch KLayout 0.30.8 on
   the unit's final GDS (12.5 MB, 54 by 54 um, 125,388 placements of 85 cells). The deck sets
   deep mode, eight threads and 1 mm tiles. On the unit of the CI run of c5ba1ad, pinned to two
   cores, its first 43 outputs took about 90 s under 0.94 GB, and the first latch-up rule
   (ACTIVE.LUP.1) then ran on one thread for 1,085 s, growing by 0.46 GB a minute, until it was
   stopped at 9.24 GB. The rule grows every device region by 30 um, more than half the die, so
   in deep mode its ``not_interacting`` relates nearly every placement to every other. The
   tile size has no effect in deep mode, and the deck reads no variable that changes its mode.
   The target therefore runs a copy of the deck whose one change is ``flat`` in place of
   ``deep``. Flat, in ``make unit_drc`` on one core beside the margin scan, the whole deck took
   1,620 s and 27.0 CPU-minutes at 1.65 GB and gave 13,653 markers in 15 of 258 rules.

   Fourteen of those 15 rules are on the list of rules that stock ASAP7 blocks break, which
   ``signoff`` keeps for its own DRC of ASAP7 blocks: the kit's cells and their abutment, wire
   spacing that the router's LEF does not carry, and vias under the supply straps. The
   fifteenth, M4.W.5 (minimum horizontal width of M4, 44 nm), marks 21 M4 shapes 40 nm long at
   x = 53.737 to 53.777 um, where the router's wires end on the outputs along the east edge.
   The pins themselves are 240 nm long.

   Cause. The platform's stream map writes a pin shape only to its pin datatype (M4 to
   40/251), and the deck reads M4 as 40/0 alone. Each marked shape is the M4 landing of the
   unit router's via at the west end of a pin, with no drawn metal over the rest of the pin.
   The top's GDS showed the fault to be wider than the width rule: of its 17,550 M4 pin
   shapes, 17,034 held two separate pieces of drawn M4, the unit's wire and the top's, joined
   only through the pin datatype (bus_out[32] of unit 0, for example, ends at x = 1047.377 um
   and the top's wire begins at 1047.564 um). By the kit's own layers nearly every unit pin of
   lane_logic was open in the GDS, while the database, its extraction and its timing held
   the pins as metal. Every M5 pin was already covered by drawn metal.

   Fix. ``flow/flow.sh`` streams with a copy of the platform's map that also writes each metal
   pin to that metal's drawing datatype, and stops if any of the nine pin layers is not found
   in the platform's map. Streaming the final databases of the CI run of c5ba1ad again with it
   (outside CI) drew all 400 of the unit's pins, and left each of the top's 17,550 M4 pins
   with one piece of drawn metal. ``make unit_drc`` on that unit GDS took 1,677 s and 27.1
   CPU-minutes at 1.65 GB and gave 13,589 markers in 14 rules, every one of them a rule that
   stock ASAP7 blocks break. M4.W.5 has no marker, and M4.S.5 fell from 164 to 142. The unit
   GDS of the CI run of e7c5a62, streamed with the new map, holds the same shapes on all 30
   of its layers (an XOR in KLayout, outside CI), so the count is that unit's as well
   (datasheet, section 4).
   The final GDS of lane_logic in the CI run of e7c5a62 holds each of its 17,550 M4 pins under
   one piece of drawn metal (checked in KLayout outside CI).


5. Crossed corners
------------------

The short benches were run once, outside CI, at the crossings that the specification's ranges
allow beyond the locked corners: slow transistors cold (ss_hot with 0 C), fast transistors hot
at low supply (ff_cold with 105 C and 0.665 V), and passives against transistors (rscale and
cscale at 0.85 with ss_hot, at 1.15 with ff_cold). ``make crossings`` repeats the runs that
signoff sim takes. It refuses rscale for a deck whose resistors sit in the cells, so the
comparator's passive runs were made from its generated deck with the header's rscale and
cscale edited, and the CTLE's passive crossing is now the ctle_crossed bench in CI. The results,
all on the schematic and before the CTLE change of section 1.7, are given in the following
table.

======================  =================  ===================  ====================
Crossing                CTLE peaking (dB)  Comparator (ps)      Setup / hold (ps)
======================  =================  ===================  ====================
ss, 0 C, 0.665 V        7.48               51.6                 45.7 / 96.0
ff, 105 C, 0.665 V      6.57               34.3                 88.8 / 84.0
ss_hot, R and C 0.85    3.69               48.7                 54.7 / 91.4
ff_cold, R and C 1.15   10.16              31.2                 96.3 / 83.9
======================  =================  ===================  ====================

Only the CTLE missed a row, with slow transistors and low resistors, and section 1.7 mends it.
The smallest drain-source voltage in the CTLE stays below 0.1 V at two crossings (0.084 V at
ss_hot with R at 0.85, 0.082 V at ff_cold with R at 1.15) while every locked corner meets it,
because the termination fixes the input common mode at 9/14 of vdd and the pair needs 0.30 V
of it. Both still peak above 6 dB.

6. Model and offsets
--------------------

6.1 Pulse at every phase from the tracked hold nodes
   The estimate needs the held-value pulse at 32 phases of a UI, and one front-end run samples
   at one phase only. The hold node tracks the CTLE output through the last UI of each track
   window, so the pulse-fit run is read at 32 bins of that UI and fitted at each bin (one
   pre-cursor, 14 post-cursors and a constant). The tracked values are mapped to held values
   with a gain and an offset fitted at the opening. The gain comes out near 1.10 (tt) and
   not 1, because the hold node keeps following the input for 8 to 10 ps after ckb crosses
   vdd/2, so the map carries the aperture and not a pedestal. The offset is only 0.1 to 0.2 mV.
   At the opening phase the mapped table's main cursor lies within 1.6% of the held-value fit.
   These figures come from the tt pulse-fit run of the CI run of b605da9 (schematic).

6.2 CTLE trim judged from the balance point
   The logic's CTLE search does not aim at a zero offset. It aims at the level where the four
   trimmed zero-threshold comparators read high half the time, which on the typed table of
   tests/cases/characterised_tt.json lay at -2.38 mV, so a check against zero failed by 2.1 mV while the
   search worked as designed. The logic bench now judges the CTLE trim against that balance
   point, taken with the case's noise.

6.3 Retrained alignment between two equal cursors
   With the taps retrained at every phase, phases 0.34 to 0.47 UI early fail training or
   decoding. There the pulse has two nearly equal cursors (53.3 and 55.1 mV on the tt table),
   and the alignment puts h0 on the later one by the largest single correlation (model, on
   the tt pulse table fitted from the CI run of b605da9), which leaves
   a pre-cursor near h0 that four taps cannot take. The row is judged with the taps frozen at
   the nominal phase, so this limits only the retrained range, which the model bench prints
   beside it.

6.4 A degeneration capacitor in femtofarads
   The planted ctle_degeneration fault writes the 1.4 pF degeneration capacitor as 1.4 fF,
   which moves the zero a thousand times higher. On a tt front-end run with the fault the
   held main cursor fell from 87 to 36 mV, the logic trained taps of 39, 30, 13 and 6, and no
   phase passed, frozen or retrained (model, on a tt front-end run of the b605da9 cells with
   the fault applied). In the fault run of the CI run of e73b9dd the model bench gave 0.1875 UI
   at tt and 0 at ss_hot, so the fault fails phase_range.


6.5 Threshold searches: start-up sag and the cost of a conversion
   The figures of this section come from threshold runs at tt on the schematic while the
   searches were developed, outside CI. The first threshold searches waited 60 conversions (15 ns, about 400 CPU-s a session)
   because the ladder common mode sagged by about 15 mV at the start and recovered with a time
   constant near 3 ns. The sag came from the comparators' reference gates, 2.2 fF behind
   13 kohm each, charging from 0 V out of the tap decoupling. Every session now starts from the
   state at the end of two short loaded runs made once per corner, with an operating point
   solved around it, and the ladder common mode starts within 0.26 mV of its operating point.
   Pauses fall on the clock-edge breakpoints (110 points a conversion, from 121), and the CTLE
   trim table no longer carries the ladder (8.4 CPU-s a seed, from 25). A conversion of four
   loaded slices still costs 5.8 to 8 CPU-s: 110 points, 3.8 Newton iterations each and about
   1,900 BSIM-CMG instances, of which 24 of each comparator's 44 are static trim devices. A
   5 ps maximum step cut the points to 73 but moved the outer thresholds by up to 1.75 mV, and
   the tolerances and the integration method changed neither the points nor the iterations,
   so the step stays at the lane's 3 ps and the model and offset benches stay above their CPU
   budgets.

6.6 Trim step at a magnitude carry
   In threshold runs at tt on the schematic, outside CI, the comparator trim step is about
   2.2 mV a code for comparator 4 and 3.8 to 4.3 mV for
   comparators 1 and 7 at tt, because the two pairs sit unbalanced by the tap, and a step at a
   magnitude carry can be twice the mean (seed 7004, slice 0, comparator 1: 7 mV from -3 to
   -4 against 4.4 mV a code from 0 to -3). Interpolating across that carry left 4.6 mV after
   trim, so the characterisation measures both codes beside each comparator's null, which
   brought that seed to 2.7 mV for about 10% more conversions.

6.7 A second ngspice start in one process
   Loading the ngspice library a second time in one process lost the device models ("Unable
   to find definition of model pmos_slvt"), so each process holds one library session and
   reuses it.

6.8 Parallel seeds and a half-written .spiceinit
   The first CI run of the offset bench lost seed 7002 at tt: its CTLE trim deck found no
   device model ("Unknown model type bsimcmg_va"). Every ngspice run rewrote the folder's
   .spiceinit in place, and the seeds run as parallel processes in one folder, so one ngspice
   read the file while another process had just truncated it. The file is now written only
   when it differs, through a new file that replaces the old one whole. Until then the run had
   given a worst trimmed offset of 5.5 mV at tt (four seeds) and 5.61 mV at ss_hot (five
   seeds), with the trims from the logic's calibration.

6.9 Eye width after ISI removal
   With the post-cursor ISI of three bits removed at every bin, the eye stays open over 0.97
   to 0.98 of a UI on transistors and model alike, and closes only where the main cursor moves
   from one symbol to the next. A width agreement on that eye is met by a wide margin almost
   regardless of the front end. The eye rows therefore compare the plain eye, with every
   bit's ISI left in, as an oscilloscope shows it. At each bin of the last UI of the track
   window the samples are split by the symbol that dominates that bin, and the opening is the
   lowest sample of a +1 less the highest of a -1. The height is read at the switch opening,
   which is the sampling phase, and the width is the span of positive opening. One function
   takes both the transistor samples, mapped to held terms, and the samples that the model's
   pulse table gives for the same symbols. The eye with three bits of ISI removed is still
   printed, under the eye_isi_removed figures, and is not judged.

   One lane bench run at tt gave the figures in the following table (``signoff sim
   signoff/lane.toml lane --corner tt`` at commit 2815c94, the schematic against the model,
   outside CI, 2,758 CPU-s, 272 conversions).

   ======================  ===========  =========  =====
   Eye                     Transistors  Model      Error
   ======================  ===========  =========  =====
   Plain, height           90.07 mV     90.98 mV   1.01%
   Plain, width            0.859 UI     0.861 UI   0.33%
   ISI removed, height     159.82 mV    161.15 mV  0.84%
   ISI removed, width      0.979 UI     0.983 UI   0.44%
   ======================  ===========  =========  =====

   The plain eye closes from 0.38 to 0.24 UI before the sampling phase and is open most,
   127 mV, about 0.22 UI after it. Bin by bin the two openings lie within 2.1 mV of each
   other. doc/figures/eyes_tt.png shows both eyes of the
   lane bench at tt of the CI run of 9b416d7, drawn by doc/figures/plot_eyes.py from its eyes.npz.

6.10 Extrapolated BER low away from the fitted points
   The Gaussian-tail fit with a free intercept reads low as it extrapolates, and more so the
   farther it goes, because the error curve bends toward the slope of the worst pattern. On the
   typical pulse the estimate was 1.7 times low one decade below its last fitted point and 2.3
   times low two decades below. The phase range is therefore judged with the estimate
   multiplied by 10, so a phase counts only when ten times its estimate is at most 1e-12 and it
   is not rejected. The range without that allowance is printed beside it as
   phase_range_without_allowance_ui, a watch figure.

   The fit is also checked against a direct count. At the first and last phase of the judged
   range and at the nominal phase, errors are counted at the scale where the phase's own fit
   lies 1.5 decades below its last fitted point, with noise and jitter scaled together as on
   the ladder, for as many symbols as the fit needs to predict 40 errors. The count over the
   fit's value is printed as count_ratio_first, count_ratio_nominal and count_ratio_last, with
   the errors and symbols behind each, and the largest as count_ratio_worst. A count of fewer
   than 20 errors is flagged as rough. The three counts cost 19 CPU-s of the model bench.

   The counts of the model bench at tt (signoff sim at commit 401f28c, outside CI, model on
   the schematic characterisation) are given in the following table.

   ==========  =========  ======================  ==================  ===================
   Phase       Scale      Errors in symbols       Estimate at scale   Count / estimate
   ==========  =========  ======================  ==================  ===================
   -7/32 UI    1.940      68 in 18,274,803        2.19e-6             1.70
   nominal     5.627      59 in 10,359,682        3.86e-6             1.48
   +12/32 UI   2.168      37 in 5,838,129         6.85e-6             0.93
   ==========  =========  ======================  ==================  ===================

   The counts carry a Poisson spread of 12 to 16%, so the early end and the nominal phase
   confirm a low estimate and the late end is consistent with 1. The decade of allowance moves
   neither end at tt. The range is 0.625 UI with and without it, because the estimate falls by
   six decades or more in each 1/32 UI step at both ends. The end phases lie at 1e-14.5 and
   1e-14.7, so their estimates would have to be about 300 and 540 times low to drop a phase.
   A ratio measured 1.5 decades out does not bound the error at 1e-12, which lies about eight
   decades below the last fitted point, and the allowance is not derived from these ratios.
   The whole bench took 1,475 CPU-s, of which 937 went to the threshold searches.
   doc/figures/bathtub.png is drawn by doc/figures/plot_bathtub.py from the model benches of
   the CI run of 9b416d7 at the three corners.

6.11 Threshold searches from predicted brackets
   Every search now starts at a predicted threshold, and its second level lies one resolution
   beyond it on the side that the first decision shows. A prediction within one resolution
   therefore ends in two conversions, and a miss widens in doubling steps before the bracket
   is halved. A code-0 threshold is predicted from the tap, the delvtrand of the comparator's
   two pairs and the systematic offset of its position, with a least-squares fit, held near
   its priors, to the code-0 thresholds already found in the same session. Both pairs'
   positive devices sit on one integration node, so either delvtrand lowers the threshold. A
   fit to the code-0 thresholds of the old runs below gave gains of 0.93 to 0.98 at the three
   corners, changing by about 0.2 from the inner to the outer taps, within 0.6 to 0.8 mV rms. A
   further code is predicted from a fitted threshold change of each magnitude bit, a scale for
   each position that starts at its shape, and the comparator's own nearest measured code.
   The slices take the comparators in the order 4, 3, 5, 2, 6, 1, 7, each starting at its own
   place in it (4, 5, 6 and 7), so that every position is seen early and the inner ones, whose
   trim scale the shape gets nearest, come first. The resolutions and the rule of section 6.6
   are unchanged, and up to four further codes are allowed, because with three the old
   searches left the rule unmet at one comparator at ss_hot and three at ff_cold. The session
   runs on ``benches/lib/threshold_slice.sp``, a slice that ends at the encoder's first rank,
   which cut a 6-conversion threshold run at tt from 56.1 to 50.5 CPU-s.

   The present searches (main at dfdda29) and the new ones (6b93de4) were run for seed 7001 at
   each corner with ``benches/offset.py --seeds 7001 --workers 1`` on the schematic, outside
   CI, one process a corner on a machine shared with four other development runs. CPU time a conversion
   (7.4 to 10.5 s) is therefore above the 6 to 8 s of section 6.5, and two runs of the same
   code (189af48) at tt gave 581 and 612 CPU-s. The old sessions' figures come from a rerun of
   their characterisation alone, which gave the same tables. The threshold sessions are
   compared in the following table, where CPU seconds cover the seed's CTLE trim table and its
   threshold session.

   ========  ======================  ======================
   Corner    Conversions, old / new  CPU-s, old / new
   ========  ======================  ======================
   tt        89 / 59                 938 / 452
   ss_hot    86 / 56                 829 / 412
   ff_cold   89 / 67                 930 / 574
   ========  ======================  ======================

   Two thresholds agree within their brackets when their brackets overlap, that is when they
   differ by at most 2 mV at code 0 and 1 mV on the trim line. The agreement at the codes that
   both tables hold, and the codes that the logic's calibration then picks, are given in the
   following table.

   ========  ==================  ==================  ====================  ===========
   Corner    Code 0: largest,    Trim line: codes,   Comparator codes      CTLE code
             outside brackets    largest, outside    picked, differing     old / new
   ========  ==================  ==================  ====================  ===========
   tt        2.47 mV, 2 of 28    38, 0.96 mV, none   3 of 28, by one code  -2 / -3
   ss_hot    1.67 mV, none       43, 1.11 mV, 1      2 of 28, by one code  -2 / -2
   ff_cold   2.29 mV, 4 of 28    40, 0.86 mV, none   4 of 28, by one code  -2 / -2
   ========  ==================  ==================  ====================  ===========

   The code-0 thresholds outside their brackets are those that the old searches took with
   trimmed neighbours (section 6.12). Against a session with every trim at 0 and 1 mV brackets
   at each corner (23, 25 and 21 conversions), the new code-0 thresholds lie within the brackets at 83 of 84 comparators
   (the worst is 1.60 mV at tt against 1.5 mV allowed), and the old ones miss at 8. The worst
   trimmed offset went from 3.50 to 3.93 mV at tt, from 4.49 to 5.04 mV at ss_hot and from
   4.57 to 4.66 mV at ff_cold. The trimmed sessions took 21, 17 and 23 conversions (165, 130
   and 181 CPU-s), and the offset bench for this one seed 666, 591 and 805 CPU-s against 1,169,
   1,090 and 1,255 before.

6.12 Thresholds that depend on the search schedule
   A comparator's threshold at a given code moved by up to 3.5 mV with the schedule of its
   session. The likely cause is the trims of the other comparators in its slice, which change
   the kick that each one puts on the shared hold node. At tt, slice 3, comparator 7 read 93.47 mV at code 0 as
   the first search of its slice, 92.47 mV in a session that held every trim at 0 throughout
   (1 mV brackets, 23 conversions, 225 CPU-s), and 91.0 and 91.47 mV in two trimmed sessions,
   where its neighbours sat at their own codes. The old searches took each slice's comparators
   in turn and moved a comparator's trim as soon as its code-0 search ended, so a comparator
   late in its slice saw trimmed neighbours at code 0. With the inner comparators first the
   same happened to the outer ones, and the code-0 thresholds of fc1794a differed from the old
   ones by up to 3.51 mV (ss_hot, slice 0, comparator 1). Every code-0 search now runs with the whole
   slice at code 0, and the further codes wait until the slice's code-0 searches have ended,
   so the raw offset is that of an untrimmed slice. The offset figures were never affected,
   because the trimmed session measures every comparator with each neighbour at its own
   trimmed code, as the lane runs.

6.13 Threshold budget not met
   The plan's 150 CPU-s for one seed's thresholds at a corner is not met. Every comparator
   needs three searches (code 0 and both codes beside its null, or one on it) of at least two
   conversions each, and a slice searches one comparator at a time, so a session takes at
   least 43 conversions, about 300 CPU-s at 7 CPU-s a conversion. The attempts are given in
   the following table, each a whole offset bench run of seed 7001 on the schematic, outside
   CI, with the machine shared as in section 6.11. Figures are given at tt / ss_hot / ff_cold
   where three appear.

   =================================================================  ============  ===============
   Attempt                                                            Conversions   CPU-s
   =================================================================  ============  ===============
   1. Predicted brackets, threshold_slice deck (189af48)              67 / 61 / 71  612 / 529 / 672
   2. Trim scale also fitted to the outward offset (ac7455d)          67            570
   3. Inner comparators first, outer shape 1.7, four codes (fc1794a)  65 / 61 / 63  496 / 470 / 515
   4. Code-0 searches with the whole slice at code 0 (6b93de4)        59 / 56 / 67  452 / 412 / 574
   =================================================================  ============  ===============

   The second attempt saved nothing and was dropped again (6f82796). With ngspice's device
   bypass the 6-conversion run took 52.6 CPU-s against 50.5 without it, because the BSIM-CMG
   devices are evaluated at every iteration either way. In the runs of 6b93de4, 24 to 38% of
   the levels go beyond the first two of their search. The first further code misses most
   (3.1 to 3.9 levels a search against 2.1 to 2.8 at code 0), because its prediction rests on
   a code-0 threshold known to 2 mV and on a trim scale that varies by about 10% rms from one
   comparator to the next.

6.14 Threshold sessions stopped at ff_cold
   The first CI run after the searches from predicted brackets (commit 5517cc1) lost the
   lane bench and two offset seeds at ff_cold. Each threshold session stopped with "Timestep
   too small" at a pause of slice 3, where the slice's first further codes were applied at
   once, 13 trim bits stepped straight from their voltage sources onto the switch gates. The
   old schedule moved one comparator's trim at a time. Every trim bit now drives its net
   through 2 kohm, the output resistance of the register bit that holds it, so a change
   ramps in a few picoseconds and has settled before the conversion that uses it. The next CI
   run (696cf60) still lost the lane's session at ff_cold, at 11.98 ns, where only slice 3's
   input had been changed. ngspice reported a singular matrix at the internal drain node of
   the track switch's charge-injection dummy, whose drain and source are both the hold node,
   on the first step after the pause. Every pause had fallen exactly on the breakpoints of
   two clock phases (one rising, one falling), so the changed sources and the clock edges
   met on one step. The pauses now come 2 ps ahead of the edges, and the session of seed
   7001 at ff_cold ran to its end (71 conversions, offset bench's characterisation alone,
   outside CI), and so did the lane, model and offset benches at ff_cold in the CI run of
   9b416d7.

6.15 Small gain of the decoder over an FFE/DFE on this link
   ``make ber_snr`` of commit 4eaff6a (model at tt, no jitter, noise on the held value)
   found the Viterbi decoder only 0.1 dB ahead of an MMSE FFE of 4 taps with a DFE of 3 at
   1e-6 and at 1e-4 (14.7 against 14.8 dB, 12.2 against 12.3 dB), and 0.9 dB ahead of a
   linear FFE of 7 taps at 1e-6. The technique's own comparison, on a PAM-4 channel with no
   CTLE and no quantiser, reached a little above 1e-6 with MMSE equalisation only above
   12.5 dB as a power ratio and 1e-7 with the sequence detector at 11.5 dB. The cause is the pulse that the CTLE leaves at the nominal phase. Its held row has a main
   cursor of 86.4 mV and a root-sum-square of 90.1 mV, and the trained taps are 88, 22, -6
   and -3, so h1 is a quarter of h0 and h2 and h3 are small. A sequence detector can gain at
   most the ratio of the pulse's energy to its main cursor's over a DFE without noise
   enhancement, (90.1 / 86.4)^2 or 0.36 dB here, and the decoder's four taps leave the
   pre-cursor and the tail beyond h3 out of that. The comparison is recorded and gates
   nothing. A pulse with more ISI left in it, from less CTLE peaking or another sampling
   phase, would widen the gap, but no run has compared the two receivers on one.

7. Doubled wire loads
---------------------

7.1 Crossed CTLE deck held wire at 1
   The ctle_crossed bench wrote its decks with the corner header ahead of the ctle deck's own
   ``.param wire=1``, and ngspice takes the last assignment, so a run at wire = 2 simulated
   wire = 1 without a warning. The bench's own lines now go ahead of the header, the deck
   reads wire back through a probe resistor next to rscale and cscale, and a run whose wire
   differs from SIGNOFF_WIRE fails. A unit test resolves the wire value of every deck that a
   command bench writes under a header holding wire = 2.

7.2 First-rank setup at ss_hot with wire = 2
   At wire = 2 the slice timing bench gave a first-rank setup margin of -9.2 ps at ss_hot (40.3
   ps at wire = 1), and clock to code went from 147 to 193 ps. Waveforms of the 4 to 3 step
   showed where the 46 ps went. The comparator's output fell 19 ps later, because its 4-fin SR
   latch pulls q down only after qb has risen, and both now carry 2 fF of route. The first
   adder's sum rose 11 ps later through its three-high stack of 2-fin pmos, and the output
   inverter into the 16 fF route took 6 ps more. Six variants were run in the bench's ss_hot
   deck with the cells replaced, and gave setup margins at wire = 2 as follows: the sum's
   stacks widened (14.7 ps), with the mux, carry inverter and output stages widened as well
   (16.9 ps), with the SR latch at 6 fins too (19.7 ps), with every adder device widened (28.1
   ps, or 20.3 ps with the 4-fin latch), and with the p stack at 8 fins and the carry inverter
   at 5 (32.6 ps). The last one was taken. The SR latch is at 6 fins, every adder device is 4
   or 5 fins with the three-high p stack at 8, the mux and its gates are at 2 fins, and the
   output stages are 7 fins and 30/24 fins. In the ``make margins`` runs of commit 99fa04a
   (slice timing bench, schematic), setup is now 95.0 / 65.0 / 109.0 ps at wire = 1 and 75.1 /
   32.6 / 101.0 ps at wire = 2 (tt / ss_hot / ff_cold), hold stays at 81 ps or more, and clock
   to code at ss_hot is 123 ps at wire = 1 and 152 ps at wire = 2. The wider adder raises the
   encoder's input from 1.1 to 2.5 fF (tt, mid-rail), so the comparator bench's q load now
   holds 2.5 fF in place of 1 fF. In the make margins runs of commit 9996a3e it gives 40.1 /
   54.8 / 30.7 ps at wire = 1 and 46.0 / 64.0 / 34.5 ps at wire = 2, against 38.4 / 53.0 / 29.0
   and 45.4 / 63.9 / 33.4 ps with the 4-fin latch and the 1 fF load. The make margins run of
   commit eb1308b gave the same short-bench figures and ran the offset, model and lane
   benches on the larger latch and encoder (sections 7.3 to 7.5).

7.3 Threshold sessions at ss_hot with wire = 2
   In the ``make margins`` run of commit 624c8eb the offset bench at ss_hot with wire = 2
   failed every seed: 56 to 64 searches of each seed's session ended with "comparator output
   unresolved". The session read each decision at the slice's own pause, two UI after the
   fire and just before the next track window, and took a pair of outputs as a decision only
   with one above 0.75 vdd and the other below 0.25 vdd. Near its threshold, with its outputs
   carrying twice the route, a comparator's falling output was still at 0.2 to 0.45 V there
   (of 262 such pairs, 200 already leaned one way by more than vdd/4, the rest less). The SR
   latch holds its state until the next fire, and the encoder's first rank captures it three
   UI after the fire, so the lane itself reads these decisions later than the session did. A
   decision still settling at the slice's own pause is now read once more at the next
   slice's pause, one UI later, with the same rule, and the slice holds its level for that one
   conversion, which is not read. A pair still unresolved then fails as before, and a test
   with outputs that never settle fails every search. Decisions that had settled at the
   first read are taken as before, so a session in which every decision settled by its own
   pause gives the same thresholds as before.

7.4 Trim line at an outer comparator with wire = 2
   The same run lost the offset bench at tt with wire = 2 in seed 7002, and the offset, lane
   and model benches at ff_cold with wire = 2: the logic's calibration on the link model
   ended with comparator_range. Slice 0's comparator 7 had read 88.81 mV at code 0, with the
   whole slice at code 0, and 88.35 and 81.31 mV at codes 1 and -3, with its neighbours near
   their nulls. At ff_cold, slice 3's comparator 6 read 60.81 and 60.73 mV at codes 0 and 1
   (seed 7001, in all three benches), and slice 2's comparator 6 58.80 and 58.32 mV (seed
   7005). These were the only falling lines in the scan's threshold tables. A neighbour's
   trim moves a threshold by up to 3.5 mV (section 6.12), more than this comparator's 2.5 mV
   step, so the measured line fell from code 0 to code 1, ran on downward past its last code,
   and never met the 90 mV tap. The trim rises with its code, so where the code-0 point
   breaks that rise and at least two further codes rise without it, the further codes alone
   now make the line, both in the plan that chooses the next code and in the thresholds that
   the lane and model benches take at the logic's codes. The logic's calibration case still
   carries every measured point, and its link interpolates them all; with the further codes
   now measured beside the null, its search met the tap in every run of the scan at tt and
   ff_cold. The raw offset still comes from the code-0 point. A test replays the three points
   above, and a synthetic slice whose comparator reads 3 mV lower once its neighbours are
   trimmed ends with the null within one code, where keeping code 0 in the line left it more
   than one code away. The model bench at ff_cold, which prints a phase range of 0 for a lane that cannot
   train, stopped instead on the cursor delay that a failed calibration never found; it now
   leaves that figure out.

7.5 Comparator trim range at ss_hot with wire = 2
   With the fixes of sections 7.3 and 7.4, the ``make margins`` run of commit eb1308b met every
   row at tt and ff_cold with wire = 2, and lost the offset, lane and model benches at ss_hot
   with wire = 2: the logic's calibration ended with comparator_range in seeds 7001 (the
   named seed of the lane and model benches) and 7005. In seed 7001, slice 0's comparator 2
   read -83.84 mV at code 0 against its -57.0 mV tap, and -68.09, -65.12 and -58.76 mV at
   codes 9, 15 and 31, so even the largest code left it 1.8 mV short of the tap and the search
   ended at full scale without a toggle, which the plan makes a failure. In seed 7005, slice
   1's comparator 4 came no nearer than -2.6 mV to its 0 mV tap. The fitted trim step, median
   over each seed's comparators in the same run, falls from 2.9 to 3.2 mV a code at tt, 3.1 to
   3.5 at ss_hot and 2.7 to 3.0 at ff_cold with wire = 1 to 1.6 to 1.8 mV at every corner
   with wire = 2.

   Cause. Each trim bit hangs a capacitor from the integration node, and a clear bit or the
   unselected side leaves the far plate floating behind two series switches, so the capacitor
   still loads the node through the wire loads and junctions of both switch nodes (0.3 fF a
   bit and side at wire = 1, 0.6 fF at wire = 2, against 0.25 to 1.76 fF of trim capacitor).
   The difference between a set and a clear bit shrinks as those loads grow, most for the
   large switches of the upper bits. A single comparator, clocked at 4 GHz through the
   comparator bench's clock driver, with a differential input ramp of 240 mV over 200 cycles
   from 50 ohm and the threshold read where its decision flips, showed it at ss_hot (an
   experiment deck outside the repository, not a product bench; the threshold at code 0 is
   -0.32 mV in every case):

   ======================================  ======  =======  =======  =======
   Trim, wire                              code 8  code 16  code 31  unit
   ======================================  ======  =======  =======  =======
   present, wire = 1                       21.2    35.6     44.0     mV
   present, wire = 2                       12.8    23.6     24.8     mV
   one gated switch a side, wire = 1       34.4    56.0     93.1     mV
   one gated switch a side, wire = 2       23.6    41.6     63.1     mV
   ======================================  ======  =======  =======  =======

   With wire = 2 the present trim gains only 1.2 mV from code 16 to code 31, so its range
   ends near 25 mV, and a comparator whose pairs draw more offset than that cannot be
   trimmed. The variant grounds each capacitor through one switch whose gate is the AND of
   the bit and its side, made by static gates, so a floating plate carries one node's wire
   load and one small drain; it keeps a range of 63 mV at wire = 2. Its steps are also larger
   at wire = 1 (34 mV at code 8 against 21), so carrying it into the product means scaling the
   capacitors for a step near 3 mV and rerunning the comparator, offset, model and lane
   benches at every corner and both wire loads. That has not been done, and the rows of the
   three benches at ss_hot with wire = 2 stay in ``signoff/pending`` under wire2 keys after
   the three recorded attempts of sections 7.3, 7.4 and this one.

7.6 Deserializer delay at ss_hot with wire = 2
   The ``make margins`` run of commit c5ba1ad, the first to scan the word_timing bench, gave
   every other figure of the run of eb1308b again, to the eye rows' second decimal, and the
   same failures at ss_hot with wire = 2. Its new rows are the deserializer's clk1 to word16
   delays. The largest is 73.6 / 107.1 / 55.1 ps at wire = 1 (tt / ss_hot / ff_cold) and
   102.9 / 158.4 / 72.7 ps at wire = 2, so at ss_hot with wire = 2 it passes the 110 ps input
   delay that the logic's SDC gives word16 by 48.4 ps. The smallest stays at 49.6 ps or more
   against the 40 ps of the SDC's minimum. The logic holds the larger delay: on the final
   database of the CI run of c5ba1ad, rerun outside CI at the slow corner, the worst setup path
   from word16 (word16[20] to assembler.word32[68]) has +789.7 ps of slack with the 110 ps
   input delay. The SDC and the row are left as they are, and the miss stands in
   ``signoff/pending`` as wire2_word_delay_max.
