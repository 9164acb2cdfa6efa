# Houvex

Houvex is a transmit baseband DAC for SKY130 radio transceivers. It holds 57 dB in-band SNDR over
2.5 MHz at an oversampling ratio of 4, clocked at 20 MHz, and removes its own output offset at
power-up, so the upconverter's carrier leakage stays low without tester trim. It replaces the
binary-weighted current DAC whose element mismatch sets the spurs and whose offset is trimmed on the
tester.

A fourth-order error-feedback modulator with an optimized-zero FIR noise transfer function, after
the paper "Stable high-order delta-sigma DACs" by Kiss, Arias, Li and
Boccuzzi, shapes a 16-bit input into 33 levels. Data-weighted averaging rotates 32 cascoded NMOS
current cells of 20 uA, whose current enters a second-order 4 MHz current-input active-RC filter
around a fully differential two-stage Miller amplifier. At power-up a calibration searches a 6-bit
trim current at the filter's virtual grounds twice, with the comparator's inputs swapped, and loads
the mean, so the comparator's own offset cancels. The modulator is bit-exact Python (its
thermometer patterns drive the transistor benches), the analog blocks are hand-written SPICE on the
SKY130 kit and the calibration logic is SystemVerilog, run inside ngspice through d_cosim and Icarus.

```
 din[15:0] -> modulator -y-> DWA -d[31:0]-> dac_array ==IOP/ION==> lpf (R2, R3, C1, C2, ota) ==> OUTP/OUTN
 (Python, bit-exact)                        ^ VBN VBC CLK           ^ VGP/VGN                         |
                   IREF -> bias_mirror -----+--> ota, trim_dac, comparator                            |
                                             trim_dac <- TRIM[5:0] -+   comparator <-----------------+
                                                                    |     | SWAP STROBE       CMP
                                             cal_ctrl (SystemVerilog) <---+-------------------+
```

## Results

All rows judged on the schematic (the array is not drawn yet), from the CI run of `make test` on a
clean clone: `signoff run signoff/houvex.toml`, which left build/signoff/houvex/spec/table.md. Worst
is the worst value over the corners (tt; ss_cold: ss, 1.71 V, -40 C; ff_hot: ff, 1.89 V, 85 C) and
mismatch runs the row names.

| row | limit | worst | where | status |
|---|---|---|---|---|
| residual offset after calibration | at most 2 mV | 0.318 mV | tt | met |
| residual offset, 30 mismatch runs at tt | at most 2 mV | 0.642 mV | tt, run 21 | met |
| cycles from reset release to done | at most 160 | 139 | every corner | met |
| offset before calibration, 30 runs at tt | reported | -2.48 to 2.06 mV | tt | reported |
| residual offset at the corners (stretch) | at most 0.5 mV | 0.318 mV | tt | met (stretch) |
| residual offset, 30 runs (stretch) | at most 0.5 mV | 0.642 mV | tt, run 21 | missed (stretch, gates nothing) |
| unit current spread, 30 runs at ss_cold | at most 0.5 % | 0.448 % | ss_cold, run 14 | met on the schematic; extraction not built |
| INL at typical | at most 0.25 LSB | 0.0035 LSB | tt | met |
| INL at every corner | at most 0.5 LSB | 0.012 LSB | ff_hot | met |
| tone SNDR at -3 dBFS, transistors, typical | at least 59 dB | 62.8 dB | tt | met |
| tone SNDR at -3 dBFS, transistors, every corner | at least 57 dB | 62.4 dB | ff_hot | met |
| power at typical | at most 8 mW | 4.31 mW | tt | met |
| amplifier phase margin, differential loop | at least 55 deg | 68.1 deg | ff_hot | met |
| amplifier phase margin, common-mode loop | at least 55 deg | 69.9 deg | ff_hot | met |
| filter start-up from the latched low state (own row) | at least 0.8 V | 0.846 V | ss_cold | met |
| array switching spread with lines skewed over 20 ns (own row) | at most 200 ps | 162 ps | ss_cold | met |
| SNDR on the model, model agreement | 57 dB, 0.1 LSB | | | model not built (signoff/pending) |
| logic bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack 0 | | | not built (signoff/pending) |

The spectrum below is from an earlier run of the tone bench at tt on the same circuit (62.7 dB, H2
-70.2 dBc, H3 -69.2 dBc; docs/tone_spectrum_tt.png, made by benches/plot_tone.py from that run's
record).

![tone spectrum at typical](docs/tone_spectrum_tt.png)

CI takes about 35 minutes on 8 cores, 27 of them in the sign-off's spec check, where the three tone
runs (about 14 minutes each) and the 33 calibration runs (about 2 minutes each) dominate. This is
over the 30 minutes the architecture aims at.

## Use

Two commands, from the project's root after the set-up below:

    make main     # the tone through the whole circuit at typical; spectrum in build/main/tone_spectrum.png
    make test     # pytest, then signoff run on every configuration in signoff/

`make test` is the test command that CI runs (`.ci/run` installs the Python packages first). Its
last line is signoff's verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed stands in signoff/pending, the list of rows not met and parts not built yet.

## Tools

The project needs, on PATH: `signoff` (the sign-off command; `signoff help`), ngspice with XSPICE
and d_cosim, Icarus Verilog, GNU make and Python 3.10 or newer, and the SKY130 kit under $PDK_ROOT.
Python packages: numpy, pytest, and matplotlib for the spectrum plot (`pip install -e '.[test,plot]'`).

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file: dac_unit, dac_array, bias_mirror, ota, lpf, trim_dac, comparator, houvex |
| rtl/ | cal_ctrl.sv, the calibration logic |
| benches/ | ngspice decks and their post-processing scripts |
| python/houvex/ | modulator, DWA, bench patterns, SNDR and static-level measurements |
| tests/ | pytest tests; faults/ holds the planted faults, applied to a copy by signoff |
| signoff/ | houvex.toml, the locked limits and the pending list |
| docs/ | design notes and the review table |
