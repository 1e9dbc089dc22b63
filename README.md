# LAVA-TRELLIS

LAVA-TRELLIS is receiver IP for accelerator-to-accelerator links across a board: one 16 GBd NRZ
lane on ASAP7 at 0.7 V. An ADC-based front end (termination, CTLE, quarter-rate track-and-hold,
3-bit flash) digitises every symbol, and an 8-state Viterbi decoder takes out the post-cursor ISI
of a 14 dB board trace. The analog path is hand-written SPICE from pad to a 16-code word at
1 GHz, and a Python link model trains the decoder from block simulations.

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

RESULTS_TABLE

## 3. Running it

The project needs the sign-off command `signoff`, installed on this machine, together with
ngspice 45 and the ASAP7 models under `$PDK_ROOT`. The last line that `signoff run` prints is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending` with its reason.

On a fresh machine, these two commands run the lane at the typical corner and every test as CI
does:

```
make lane          # signoff sim signoff/lane.toml lane --corner tt
.ci/run            # installs the Python packages, then make ci: unit tests and signoff run
```

`make ci` is the test command. It runs the unit tests (`python3 -m pytest -q tests`), then
`signoff run signoff/lane.toml` whole, then prints `signoff/pending`, with the wall time of each
stage.

## 4. Open items

The lane runs with every trim at zero and every `delvtrand` at zero, so no mismatch is simulated
in it yet. Calibration, the logic in SystemVerilog, the model bench, the offset bench and the
flow are not built. Every row and part that is not met or not built stands in
`signoff/pending`, which CI prints.
