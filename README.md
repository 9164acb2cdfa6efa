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
The in-band SNDR is judged on a Python behavioural model (python/houvex/model.py) whose unit
currents, filter poles, output noise and offsets come from block simulations that CI makes at each
corner and mismatch run, and whose static levels are held to the transistors' within 0.1 LSB.

```
 din[15:0] -> modulator -y-> DWA -d[31:0]-> dac_switches ==IOP/ION==> lpf (R2, R3, C1, C2, ota) ==> OUTP/OUTN
 (Python, bit-exact)              CLK ---^      ^ C0..C31             ^ VGP/VGN                         |
                                  dac_array ----+ (drawn)             |                                 |
                   IREF -> bias_mirror -VBN VBC-+--> ota, trim_dac, comparator                          |
                                             trim_dac <- TRIM[5:0] -+   comparator <-------------------+
                                                                    |     | SWAP STROBE       CMP
                                             cal_ctrl (SystemVerilog) <---+-------------------+
```

The unit current array (dac_array) is the matching core and the one drawn block: 32 cascoded NMOS
sources, each in two halves placed point-symmetric about the array's centre, inside a ring of dummies
and under a metal4 VSS plate, drawn by the klayout.db script layout/dac_array.py. Its registers,
make-before-break drivers and switch pairs (dac_switches) stay schematic. The level above must tie
VSS to the plate along the array's top edge, where the rail arithmetic assumes its feed; VBN, VBC and
C0 to C31 leave on metal2 at the bottom edge, which faces the switches.

![the drawn unit current array](docs/dac_array.png)

## Power-up sequence

Supply, IREF and CLK come up together: IREF may ramp with the supply, and reset (rst_n, active low)
may be released as the supply ramp ends. The calibration then waits 16 cycles, runs its two searches
and raises done 139 clock cycles after the release; the modulator leaves mid-scale on done. The
powerup bench holds this sequence at every corner (a 1 us ramp of supply and IREF, reset released at
its end); the other whole-circuit benches release reset 1 us after the ramp ends.

## Results

From the CI run on a clean clone of commit 0105c0a with an empty HOME (`bash .ci/run`, which runs
`make test`): `signoff run` on signoff/dac_array.toml and signoff/houvex.toml, which left
build/signoff/NAME/spec/table.md. Every whole-circuit row runs with the
unit current array extracted from its layout (capacitance only, build/signoff/houvex/netlists/dac_array.spice)
and every other block on its schematic; signoff's table prints such a row as "met on the schematic".
Worst is the worst value over the corners (tt; ss_cold: ss, 1.71 V, -40 C,
resistors and capacitors high; ff_hot: ff, 1.89 V, 85 C, low) and the mismatch runs the row names.

| row | limit | worst | where | status |
|---|---|---|---|---|
| residual offset after calibration | at most 2 mV | 0.615 mV | tt | met |
| residual offset, 30 mismatch runs at tt | at most 2 mV | 1.06 mV | tt sample 30 | met; floor in the mismatch runs not yet shown (docs/design-notes.md, Open) |
| cycles from reset release to done | at most 160 | 139 | every corner | met |
| offset before calibration, 30 runs at tt | reported | -1.79 to 2.25 mV | tt | reported |
| residual offset (stretch), corners and 30 runs | at most 0.5 mV | 1.06 mV (9 of 33 runs over) | | missed (stretch, gates nothing) |
| unit current spread, extracted array alone, 30 runs at ss_cold (signoff/dac_array.toml) | at most 0.5 % | 0.279 % | ss_cold sample 3 | met |
| unit current spread, whole circuit with the array extracted, 30 runs at ss_cold | at most 0.5 % | 0.283 % | ss_cold sample 14 | met |
| INL at typical | at most 0.25 LSB | 0.000939 LSB | tt | met |
| INL at every corner | at most 0.5 LSB | 0.00508 LSB | ff_hot | met |
| tone SNDR at -3 dBFS, transistors, typical | at least 59 dB | 62.4 dB | tt | met |
| tone SNDR at -3 dBFS, transistors, every corner | at least 57 dB | 62.2 dB | ff_hot | met |
| power at typical | at most 8 mW | 4.33 mW | tt | met |
| amplifier phase margin, differential loop, codes 1, 16 and 31 | at least 55 deg | 67.3 deg | ff_hot | met |
| amplifier phase margin, common-mode loop, codes 1, 16 and 31 | at least 55 deg | 67.2 deg | ff_hot | met |
| in-band SNDR at -3 dBFS on the model, 30 mismatch runs at each corner | at least 57 dB | 61.2 dB | ff_hot sample 18 | met |
| in-band SNDR on the model (stretch) | at least 60 dB | 61.2 dB | ff_hot sample 18 | met (stretch, gates nothing) |
| model levels against the transistors' over the 33 codes | at most 0.1 LSB | 0.0117 LSB | ff_hot | met |
| calibration logic: self-checking bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | Icarus | met |
| calibration logic through the stock OpenROAD flow, sky130hd, 20 MHz, 5 % derate | 0 violations, slack at least 0 | 0 violations; 0.441 ns slow, 0.110 ns fast | slow and fast Liberty | met |

The project's own rows, each from a case found in review or at a crossing:

| row | limit | worst | where |
|---|---|---|---|
| startup_cm: filter output common mode after release from the held low state and after a 1 ms supply ramp | at least 0.8 V | 0.847 V | ss_cold |
| startup_cm_low_supply: the same at ff_hot with 1.71 V | at least 0.8 V | 0.861 V | ff_hot, 1.71 V |
| array_skew: spread of the switching instants, data lines skewed over 20 ns | at most 200 ps | 165 ps | ss_cold |
| trim_range, trim_range_cold_low_res: trim DAC half range | at least 14 mV | 16.2 mV, 15.3 mV at ff_hot, -40 C, 1.71 V | ff_hot |
| trim_zero: trim at code 32 | within 0.05 LSB | 0.0208 LSB | ss_cold |
| comparator_offset: sigma of the trip point, 30 runs at tt | at most 1 mV | 0.795 mV | tt |
| comparator_decide, comparator_swap, comparator_noise | 10 ns, 1, 0.15 mV | 0.829 ns, 1, 0.0831 mV (a .noise estimate) | ss_cold, every corner, ff_hot |
| calpath_residual, calpath_cycles, calpath_sat: logic, comparator and trim DAC around a filter stand-in with 7 mV of offset | 1.25 mV, 160, 0 | 0.215 mV, 139, 0 | ff_hot |
| bias_ibota: the amplifier's bias current | 19.8 to 20.2 uA | 19.90 to 20.11 uA | every corner |
| powerup_residual, powerup_cycles: IREF ramping with the supply, reset released as the ramp ends | 2 mV, 160 | 0.615 mV, 139 | tt |
| powerup_vbn_short: VBN's final value less its value at the first strobe | reported | -10.2 to -9.2 mV (VBN a little above its final value) | every corner |
| unit_floor: unit spread of a run without mismatch at ss_cold | at most 0.05 % | 7.58e-05 % | ss_cold |
| unit_repeat: two readings of element 0 in each of the 30 unit runs | at most 0.03 % | 0.00439 % | ss_cold |
| cal_repeat: two successive readings of the residual | at most 0.1 mV | 6.33e-05 mV | tt |

The drawn array is 110.7 by 105.9 um (11,720 um2) and passes KLayout's and Magic's DRC and the LVS
match; the crossings of the supply, temperature and process ranges are in docs/crossings.md, and the
simulator's floor under each judged figure is recorded in docs/design-notes.md (section Numerical
floor).

The spectrum below is the tone bench's record at tt from the CI run of 0105c0a, the whole circuit
with the array extracted: 62.4 dB, H2 -70.1 dBc, H3 -69.2 dBc (docs/tone_spectrum_tt.png, drawn by
`make datasheet-plots` from that run; the datasheet's other plots come from the same run).

![tone spectrum at typical](docs/tone_spectrum_tt.png)

CI on a clean clone of 0105c0a with an empty HOME took 37.4 minutes on 8 cores and 242 CPU-minutes
(user and system time of `.ci/run`), over the 30 minutes and 200 CPU-minutes aimed at, and both
configurations end SIGNOFF PASS. The 33 calibration runs took 135 CPU-minutes, the tone's three 45,
the unit bench's 31 runs 21, the model's 90 runs 8, the agree bench's three 2.4 and the flow 3
(per-run times from the runs' files). The same calibration decks with the same results (run 22 at
tt reads 0.152025 mV in both) took 93 CPU-minutes in the CI run of e408f3f, which took 26.5 minutes
and 168 CPU-minutes in all, so the machine ran about 45 % slower in this run. At this run's speed a 2-core machine would need
about 121 minutes, at CI's limit of 120. The budget is not met and stands in signoff/pending. The calibration's floor in the mismatch runs is open
(docs/design-notes.md, Open): the search at the default chgtol, which matched the reference in four
of five marginal runs, took 33.6 minutes and 213 CPU-minutes in CI on a clean clone of fcb9c0f and
was taken back.

## Use

The datasheet, docs/datasheet.md, gives the pins, the power-up sequence, the calibration's timing
and the results with their sources. Two commands, from the project's root:

    make main     # the tone through the whole circuit at typical; spectrum in build/main/tone_spectrum.png
    make test     # pytest, then signoff run on every configuration in signoff/

Both first check that the tools below are on PATH and stop with a message naming the one that is
missing, then make a virtual environment in build/venv with the project's Python packages (numpy,
pytest, matplotlib), so nothing needs to be installed by hand beyond the tools. `make test` is the
test command that CI runs. Its last line is signoff's verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed stands in signoff/pending, the list of rows not met
and parts not built yet. That list also holds open items that no row checks (CI's time, a crossing
case), which signoff does not judge; `make test` prints it before the signoff runs.

Other targets: `make layout` builds build/gds/dac_array.gds, `make layout-png` draws docs/dac_array.png
from it, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges and writes docs/crossings.md, `make trim-edges` runs the calibration path with the offsets
at plus and minus three sigma at ff_hot, `make logic-bench` runs the calibration logic's
self-checking bench and reset test, `make flow` runs the logic through the OpenROAD flow into
build/flow, and `make datasheet-plots` redraws the datasheet's plots from a signoff run.

## Tools

The project needs, on PATH: `signoff` (the sign-off command; `signoff help`), ngspice with XSPICE
and d_cosim, Icarus Verilog, KLayout, Magic and Netgen, GNU make and Python 3.10 or newer with its
venv module, the SKY130 kit under $PDK_ROOT, and OpenROAD-flow-scripts under $FLOW_HOME with its
yosys and openroad on PATH (the flow's own scripts need python3 with PyYAML; flow/run.sh stops with a
message when it is missing).

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file: dac_array, dac_switches, bias_mirror, ota, lpf, trim_dac, comparator, houvex |
| layout/ | dac_array.py, the array's klayout.db script, and plot_array.py for its picture |
| rtl/ | cal_ctrl.sv, the calibration logic |
| flow/ | the logic's OpenROAD flow: run.sh, its configuration, constraints and timing script |
| benches/ | ngspice decks, their post-processing scripts and the crossings script |
| python/houvex/ | modulator, DWA, bench patterns, SNDR and static-level measurements, the behavioural model |
| tests/ | pytest tests; logic/ holds the logic's testbench and reset test; faults/ holds the planted faults, applied to a copy by signoff |
| signoff/ | houvex.toml and dac_array.toml, the locked limits, the pending list, crossings/ for `make crossings` |
| mk/ | make fragments: set-up, logic, layout, crossings, flow |
| docs/ | design notes, the review table, the crossings and the PNG plots |
