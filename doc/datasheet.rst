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

The lane is signed off at the three corners in the following table. Resistors and capacitors
are ideal and carry the spread as rscale and cscale.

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

4. Results
----------

The figures in the following table come from one ``make ci`` run on a clean clone of commit
c952273, on the schematic (transistors with estimated wire loads). Values are given at tt /
ss_hot / ff_cold where three appear, and each bench runs as
``signoff sim signoff/lane.toml BENCH --corner CORNER``. The lane runs with every trim and
every ``delvtrand`` at zero.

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
     - ``channel``, every corner
   * - Symbol rate
     - 16 GBd
     - >= 16 GBd
     - transistors
     - ``lane``, every corner
   * - Far-end driver swing, open circuit
     - 450 mVppd
     - <= 450 mVppd
     - bench source
     - ``lane``, every corner
   * - PRBS7 errors, Python decoder
     - 0 in 215 / 0 in 215 / 0 in 199 bits
     - 0 in >= 127 bits
     - transistors, pad to 1 GHz word
     - ``lane``, 288 symbols
   * - Analog energy, all blocks and clock buffers
     - 0.434 pJ/bit at tt
     - <= 1 pJ/bit (stretch 0.6)
     - transistors
     - ``lane`` at tt
   * - CTLE peaking at 8 GHz over DC
     - 8.11 / 6.49 / 8.20 dB
     - >= 5 dB
     - transistors
     - ``ctle``
   * - CTLE output pole, four loaded slices
     - 13.6 / 11.3 / 16.6 GHz
     - plan: > 10 GHz at ss_hot
     - transistors
     - ``ctle``
   * - Comparator, 10 mV to SR latch output
     - 38.4 / 53.0 / 29.0 ps
     - <= 80 ps
     - transistors
     - ``comparator``
   * - First-rank setup margin
     - 79.7 / 40.3 / 103.2 ps
     - >= 20 ps
     - transistors
     - ``slice_timing``
   * - First-rank hold margin
     - 87.4 / 95.9 / 81.9 ps
     - >= 20 ps
     - transistors
     - ``slice_timing``
   * - Comparator fire to code at the first rank, 2 mV
     - 109 / 147 / 85 ps
     - plan: <= 100 ps at ss_hot
     - transistors
     - ``slice_timing``
   * - Hold-node common mode before the fire
     - 0.351 / 0.336 / 0.367 V
     - vdd/2 +- 25 mV
     - transistors
     - ``lane``
   * - Lane transient CPU per simulated bit
     - 3.15 / 3.02 / 3.21 CPU-s
     - plan: 2 CPU-s
     - ngspice, one thread
     - ``lane``

The PRBS7 count is the number of bits compared in a noiseless transient, so it proves no low
error rate. The figures that miss a plan budget are listed in ``signoff/pending`` with their
reasons.
