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

RESULTS_TABLE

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
