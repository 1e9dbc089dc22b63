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

The figures in the following table were measured on the committed circuits, each from the run named beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
     - Run
   * - Channel loss at 8 GHz, pads included
     - 14.51 dB
     - >= 14 dB
     - channel model (ngspice AC)
     - ``signoff sim signoff/lane.toml channel``, every corner
   * - Symbol rate
     - 16 GBd
     - >= 16 GBd
     - transistors
     - lane bench at tt
   * - Far-end driver swing, open circuit
     - 450 mVppd
     - <= 450 mVppd
     - bench source
     - lane bench at tt
   * - PRBS7 errors, Python decoder
     - 32 in 215 bits
     - 0 in >= 127 bits
     - transistors, pad to 1 GHz word
     - lane bench at tt, 304 UI simulated
   * - Analog energy, all blocks and clock buffers
     - 0.190 pJ/bit
     - <= 1 pJ/bit (stretch 0.6)
     - transistors
     - lane bench at tt
   * - CTLE peaking at 8 GHz over DC
     - 5.33 / 3.40 / 6.12 dB
     - >= 5 dB
     - transistors (schematic)
     - ``signoff sim ... ctle`` at tt / ss_hot / ff_cold; ss_hot missed
   * - Comparator, 10 mV to SR latch output
     - 37.9 / 52.6 / 28.6 ps
     - <= 80 ps
     - transistors (schematic)
     - ``signoff sim ... comparator`` at tt / ss_hot / ff_cold
   * - CTLE output, hold and ladder common modes
     - 0.351 / 0.299 / 0.347 V
     - vdd/2 +- 25 mV
     - transistors
     - lane bench at tt (time averages)
   * - Lane CPU time
     - 1,877 CPU-s, 6.5 per lane symbol
     - none
     - ngspice, one thread
     - lane bench at tt
