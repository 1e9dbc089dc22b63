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

The figures below were measured on the committed circuits. Each names its run and says whether it comes from the transistors or the model. A short transient proves no low error rate: the PRBS7 count is the number of bits simulated and compared, and ngspice's devices are noiseless in transient.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Channel loss at 8 GHz, pads included | 14.51 dB | >= 14 dB | channel model (ngspice AC) | `signoff sim signoff/lane.toml channel`, every corner |
| Symbol rate | 16 GBd | >= 16 GBd | transistors | lane bench at tt |
| Far-end driver swing, open circuit | 450 mVppd | <= 450 mVppd | bench source | lane bench at tt |
| PRBS7 errors, Python decoder | 32 in 215 bits | 0 in >= 127 bits | transistors, pad to 1 GHz word | lane bench at tt, 304 UI simulated |
| Analog energy, all blocks and clock buffers | 0.190 pJ/bit | <= 1 pJ/bit (stretch 0.6) | transistors | lane bench at tt |
| CTLE peaking at 8 GHz over DC | 5.33 / 3.40 / 6.12 dB | >= 5 dB | transistors (schematic) | `signoff sim ... ctle` at tt / ss_hot / ff_cold; ss_hot missed |
| Comparator, 10 mV to SR latch output | 37.9 / 52.6 / 28.6 ps | <= 80 ps | transistors (schematic) | `signoff sim ... comparator` at tt / ss_hot / ff_cold |
| CTLE output, hold and ladder common modes | 0.351 / 0.299 / 0.347 V | vdd/2 +- 25 mV | transistors | lane bench at tt (time averages) |
| Lane bench CPU time | 1,877 CPU-s, 6.5 per lane symbol | none | ngspice, one thread per run | lane bench at tt, all of its runs |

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
