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
the mean, so the comparator's own offset cancels, and again whenever the radio asks (cal_req). The
digital front end, houvex_digital (the modulator, the DWA and the calibration under one top), is
synthesisable SystemVerilog, bit-exact with the Python reference whose thermometer patterns drive the
transistor benches, and closed at 20 MHz in the kit's stock OpenROAD flow; the analog blocks are
hand-written SPICE on the SKY130 kit. The calibration logic runs inside ngspice through d_cosim and
Icarus in every calibration bench, and the whole front end drives the transistors in `make tone-rtl`.
The in-band SNDR is judged on a Python behavioural model (python/houvex/model.py) whose unit
currents, filter poles, output noise and offsets come from block simulations that CI makes at each
corner and mismatch run, and whose static levels are held to the transistors' within 0.1 LSB.

```
 +- houvex_digital (SystemVerilog, routed: 1,466 cells, 32,122 um2) --+
 | din[15:0] -> modulator -y-> DWA -> falling-edge register -d[31:0]---+-> dac_switches* ==IOP/ION==> lpf (R2, R3, C1, C2, ota) ==> OUTP/OUTN
 | cal_req -> cal_ctrl -done-> (modulator holds mid-scale until done)  |   CLK ---^      ^ C0..C31              ^ VGP/VGN                        |
 +-------------|------------------------------------------------------+   dac_array* ---+                      |                                |
               |                                   IREF -> bias_mirror -VBN VBC-+--> ota, trim_dac, comparator*                         |
               +- TRIM[5:0] -----------------------------------------> trim_dac -+   comparator* <------------------------------------+
               +- SWAP, STROBE --------------------------------------------------> comparator* -CMP-> cal_ctrl
 * drawn by a klayout.db script and extracted in every whole-circuit row:
   dac_array 110.7 x 105.9 um (11,720 um2), dac_switches 110.9 x 38.6 um (4,282 um2),
   comparator 41 x 142 um (5,812 um2); the others are schematics
```

Three blocks are drawn, each by a short klayout.db script under layout/, each with its own
configuration of kind analog (DRC in KLayout and Magic, LVS with Netgen, capacitance extraction and
one row on the block alone), and each extracted in every whole-circuit row:

- **dac_array**, the unit current array and matching core: 32 cascoded NMOS sources, each in two
  halves placed point-symmetric about the array's centre, inside a ring of dummies and under a
  metal4 VSS plate. The level above must tie VSS to the plate along the array's top edge, where the
  rail arithmetic assumes its feed; VBN, VBC and C0 to C31 leave on metal2 at the bottom edge, which
  faces the switches. Row array_sigma (signoff/dac_array.toml).
- **dac_switches**, the 32 elements' master-slave registers, make-before-break drivers and NMOS
  switch pairs with the clock buffer, under the array at its width: each element is one drawn cell
  placed 32 times in a 2.34 um column under its C<k> pin, so every C<k> strap is the same straight
  metal2 line; D<k> enter along the bottom edge, CLK at the centre of the elements' span into one buffer and two balanced
  H-trees (ckp, ckn) to the eight groups of four; in the strap gaps between the groups, dummy
  diffusions tied to their wells give the end elements a middle element's surroundings; IOP and
  ION leave on 1.5 um metal3 at the right edge, toward the filter. Row switch_spread (signoff/dac_switches.toml): the 32 switching instants,
  read at C<k> on mid-scale edges, within 100 ps at ss_cold in 30 mismatch runs.
- **comparator**: the input pair as 8 fingers a side, common-centroid in two rows with end dummies;
  the preamplifier's loads as 8 interleaved series segments a side; the latch's pairs, the swap's
  transmission gates and the two capacitors drawn as mirror images. Row comparator_uncancelled
  (signoff/comparator.toml): the part of its offset that the swap does not cancel, within
  +-0.25 mV in 30 mismatch runs at tt.

Benches read a drawn block at its ports only: each element's slave output (S0 to S31 of
dac_switches) and the preamplifier's outputs (PA, PB of the comparator) are ports, labelled in the
drawn top cells and left open one level up.

![the drawn unit current array](docs/dac_array.png)

![the drawn switches, under the array at its width](docs/dac_switches.png)

![the drawn comparator](docs/comparator.png)

## Power-up sequence

Supply, IREF and CLK come up together: IREF may ramp with the supply, and reset (rst_n, active low)
may be released as the supply ramp ends. The calibration then waits 16 cycles, runs its two searches
and raises done 139 clock cycles after the release; the modulator leaves mid-scale on done. The
powerup bench holds this sequence at every corner (a 1 us ramp of supply and IREF, reset released at
its end); the cal bench releases reset 1 us after the ramp ends. The tone bench runs no calibration:
its SNDR excludes DC and the cal rows judge the calibration, so it holds the trim at its zero code,
lets the bias settle for 60 words of mid-scale and records the last 1024 of 1116 words.

## Results

From the CI run on a clean clone of commit f11449b with an empty HOME (`bash .ci/run`, which runs
`make test`): `signoff run` on signoff/houvex.toml and, beside it, on the drawn blocks'
signoff/dac_array.toml, signoff/dac_switches.toml and signoff/comparator.toml, which left
build/signoff/NAME/spec/table.md. Every whole-circuit row runs with the unit current array, the
switches and the comparator extracted from their layouts (capacitance only,
build/signoff/houvex/netlists) and the bias mirror, the filter and its amplifier and the trim DAC
on their schematics; signoff's table prints such a row as "met on the schematic". Worst is the
worst value over the corners (tt; ss_cold: ss, 1.71 V, -40 C, resistors and capacitors high;
ff_hot: ff, 1.89 V, 85 C, low) and the mismatch runs the row names. That run ended SIGNOFF PASS on
houvex (every row met, 4 of 4 planted faults caught) and on the three drawn blocks, exit 0; every
figure below that this table gave from the earlier run of 466e191 reads the same in it to the digits
shown, and the flow's rows now route the whole front end, houvex_digital. The datasheet's plots are
drawn from the run of 466e191. The commit after f11449b changes only the docs and signoff/pending's
text.

| row | limit | worst | where | status |
|---|---|---|---|---|
| residual offset after calibration | at most 2 mV | 0.715 mV | ss_cold | met |
| residual offset, 30 mismatch runs at tt | at most 2 mV | 0.544 mV | tt sample 26 | met |
| cycles from reset release to done | at most 160 | 139 | every corner | met |
| offset before calibration, 30 runs at tt | reported | -1.65 to 1.91 mV | tt | reported |
| residual offset (stretch), corners and 30 runs | at most 0.5 mV | 0.715 mV (6 of 33 runs over) | ss_cold | missed (stretch, gates nothing) |
| unit current spread, extracted array alone, 30 runs at ss_cold (signoff/dac_array.toml) | at most 0.5 % | 0.279 % | ss_cold sample 3 | met |
| unit current spread, whole circuit, 30 runs at ss_cold | at most 0.5 % | 0.285 % | ss_cold sample 14 | met |
| INL at typical | at most 0.25 LSB | 0.000956 LSB | tt | met |
| INL at every corner | at most 0.5 LSB | 0.00508 LSB | ff_hot | met |
| tone SNDR at -3 dBFS, transistors, typical | at least 59 dB | 62.95 dB | tt | met |
| tone SNDR at -3 dBFS, transistors, every corner | at least 57 dB | 62.51 dB (62.95 at tt, 63.27 at ss_cold) | ff_hot | met |
| power at typical | at most 8 mW | 4.37 mW | tt | met |
| amplifier phase margin, differential loop, codes 1, 16 and 31 | at least 55 deg | 67.1 deg | ff_hot | met |
| amplifier phase margin, common-mode loop, codes 1, 16 and 31 | at least 55 deg | 67.2 deg | ff_hot | met |
| in-band SNDR at -3 dBFS on the model, 30 mismatch runs at each corner | at least 57 dB | 61.2 dB | ff_hot sample 18 | met |
| in-band SNDR on the model (stretch) | at least 60 dB | 61.2 dB | ff_hot sample 18 | met (stretch, gates nothing) |
| model levels against the transistors' over the 33 codes | at most 0.1 LSB | 0.0117 LSB | ff_hot | met |
| calibration logic: self-checking bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | Icarus | met |
| digital front end (houvex_digital) through the stock OpenROAD flow, sky130hd, 20 MHz, 5 % derate | 0 violations, slack at least 0 | 0 violations; 0.299 ns slow, 0.133 ns fast (hold) | slow and fast Liberty | met |

The project's own rows, each from a case found in review or at a crossing, and the drawn blocks'
rows on each block alone:

| row | limit | worst | where |
|---|---|---|---|
| switch_spread: the 32 switching instants of the extracted switches alone, mid-scale edges, 30 runs (signoff/dac_switches.toml) | at most 100 ps | 29.3 ps | ss_cold |
| comparator_uncancelled: the trip points' midpoint without and with swap, extracted comparator alone, 30 runs (signoff/comparator.toml) | within 0.25 mV | 0.0195 mV | tt sample 25 |
| startup_cm: filter output common mode after release from the held low state and after a 1 ms supply ramp | at least 0.8 V | 0.847 V | ss_cold |
| startup_cm_low_supply: the same at ff_hot with 1.71 V | at least 0.8 V | 0.861 V | ff_hot, 1.71 V |
| array_skew: spread of the switching instants read at C<k>, data lines skewed over 20 ns | at most 200 ps | 10.2 ps | tt |
| trim_range, trim_range_cold_low_res: trim DAC half range at the filter's output | at least 14 mV | 18.5 mV, 17.4 mV at ff_hot, -40 C, 1.71 V | ff_hot |
| trim_zero: trim at code 32 | within 0.05 LSB | 0.0145 LSB | ss_cold |
| comparator_offset: sigma of the trip point, 30 runs at tt | at most 1 mV | 0.663 mV | tt |
| comparator_decide, comparator_swap, comparator_noise | 10 ns, 1, 0.15 mV | 2.46 ns, 1, 0.0718 mV (a .noise estimate) | ss_cold, every corner, ff_hot |
| calpath_residual, calpath_cycles, calpath_sat: logic, comparator and trim DAC around a filter stand-in with 7 mV of offset | 1.25 mV, 160, 0 | 0.215 mV, 139, 0 | ff_hot |
| calpath_recal_residual: the same after the offset steps to 10 mV and cal_req recalibrates | 1.25 mV | 0.506 mV | tt |
| rtl_exact: words where houvex_digital differs from the Python modulator and DWA, 1.24 million words | 0 | 0 | logic simulation |
| flow_area, flow_cells: houvex_digital as routed | reported | 32,122 um2, 1,466 cells | sky130hd |
| adjacent_noise: 2.5 to 7.5 MHz at the output against a -3 dBFS tone, the model's 90 runs | reported | -27.1 to -20.4 dBc | ss_cold to ff_hot |
| bias_ibota: the amplifier's bias current | 19.8 to 20.2 uA | 19.90 to 20.11 uA | every corner |
| powerup_residual, powerup_cycles: IREF ramping with the supply, reset released as the ramp ends | 2 mV, 160 | 0.029 mV (code 32), 139; the first decision sits at the comparator's threshold, so the sequence can load code 31, as the cal bench does (0.715 mV) | ss_cold |
| powerup_vbn_short: VBN's final value less its value at the first strobe | reported | -9.9 to -8.9 mV (VBN a little above its final value) | every corner |
| unit_floor: unit spread of a run without mismatch at ss_cold | at most 0.05 % | 0.000176 % | ss_cold |
| unit_repeat: two readings of element 0 in each of the 30 unit runs | at most 0.03 % | 0.0170 % | ss_cold sample 17 |
| cal_repeat: two successive readings of the residual, four periods each | at most 0.1 mV | 0.00013 mV | ss_cold |

unit_repeat reads element 0's first and last levels at reltol 1e-5, as its figure compares two
readings microvolts apart (run 17 read 0.0322 % at the default and 0.0170 % so; docs/design-notes.md). The loop bench also reads real margins at the crossing ss, 1.71 V,
-40 C with low resistors and capacitors, which it voided before: 70.7 and 68.3 deg (`signoff sim
signoff/crossings/houvex.toml loop --corner ss_low_rc`, both blocks extracted).

The three drawn blocks pass KLayout's and Magic's DRC and the LVS match: dac_array 11,720 um2 (1,070 fF of
extracted wiring), dac_switches 4,282 um2 (579 fF), comparator 5,812 um2 (483 fF); the planted
layout faults vbn_strap_short (the array) and ckp_leaf_via (the switches' clock tree) fail LVS. The
crossings of the supply, temperature and process ranges are in docs/crossings.md (from an earlier
circuit, with the array alone drawn), and the simulator's floor under each judged figure is recorded
in docs/design-notes.md (section Numerical floor).

The spectrum below is the tone bench's record at tt from the CI run of 466e191: 62.95 dB, H2
-70.0 dBc, H3 -71.8 dBc (docs/tone_spectrum_tt.png, drawn by `make datasheet-plots` from that run;
the datasheet's other plots come from the same run). The tone bench runs at the default charge
tolerance: at chgtol 1e-13 it read 1.8 dB low on the drawn blocks, and at its present setting the
same deck at tt read 62.74 dB against 62.80 dB at reltol 1e-5 without bypass, the settings beside it
within 0.53 dB (docs/design-notes.md, The tone's charge tolerance).

![tone spectrum at typical](docs/tone_spectrum_tt.png)

The final CI run, on a fresh clone of f11449b with ../shared beside it and an empty HOME, on a quiet
machine, ended SIGNOFF PASS on houvex and on the three drawn blocks, exit 0, in 43.7 minutes on 8
cores and 327.3 CPU-minutes (user and system time of `.ci/run`), against the budget of 30 minutes and
200 CPU-minutes (a first run of the same commit took 41.7 minutes and 311.9 CPU-minutes): ci-time
stays in signoff/pending after three recorded attempts (docs/design-notes.md, Open). The ledger of
that run, from the run folders' own times (run.log less run.sp, or command.log less its .cmd, summed
over each bench's runs), in minutes:

| configuration | bench | runs | minutes |
|---|---|---|---|
| houvex | cal | 33 | 136.4 |
| houvex | tone | 3 | 75.7 |
| houvex | unit | 31 | 34.9 |
| houvex | model | 90 | 19.8 |
| houvex | powerup | 3 | 9.0 |
| houvex | flow | 1 | 8.8 |
| houvex | calpath | 3 | 5.4 |
| houvex | startup | 4 | 5.3 |
| houvex | loop | 3 | 4.0 |
| houvex | skew, comparator_offset, inl, agree, comparator, rtl_exact, trim, logic | 1 to 30 each | 17.4 in all |
| houvex | faults (4 planted) | 4 | 1.2 |
| dac_switches | switches, and DRC, LVS, extraction, fault | 30 | 4.9, and 0.3 |
| comparator | comparator_offset, and DRC, LVS, extraction | 30 | 79.8, most of it waiting at the lowest priority, and 0.1 |
| dac_array | array, and DRC, LVS, extraction, fault | 30 | 0.3, and 0.4 |

Signoff now starts the runs in the locked rows' order, the three tone runs and the flow first: the
tone runs end 23 to 28 minutes into the whole circuit's configuration, the cal runs 29 minutes in,
and the configuration ends 41.3 minutes in, close to CI's CPU time over eight cores (327.3 / 8 = 40.9
minutes), so it is the CPU time, not the tone's place in the order, that sets CI's time now. Against the quiet run of ac5b452 (41.1 minutes, 260.8 CPU-minutes; cal 108.9, tone 61.8,
unit 39.2, the model not in its ledger) the 67 CPU-minutes more are the benches added with
houvex_digital (flow 8.8, rtl_exact 0.6), the model's switching term, and cal and tone runs that took
longer (136.4 and 75.7 minutes), a rise not traced to its cause.

## Use

The datasheet, docs/datasheet.md, gives the pins, the power-up sequence, the calibration's timing
and the results with their sources. Two commands, from the project's root:

    make main     # the tone through the whole circuit at typical; spectrum in build/main/tone_spectrum.png
    make test     # pytest, then signoff run on every configuration in signoff/

Both first check that the tools below are on PATH and stop with a message naming the one that is
missing, then make a virtual environment in build/venv with the project's Python packages (numpy,
pytest, matplotlib), so nothing needs to be installed by hand beyond the tools. `make test` is the
test command that CI runs. It runs signoff/houvex.toml on every core and, beside it, the drawn
blocks' configurations one after another on two; it then prints each report, the whole circuit's
last, and a list of the four verdicts, the whole circuit's on the last line. Only SIGNOFF PASS is
signed off. `make main` says how long its run takes before it starts and prints the tone deck's
progress every 5 us of circuit time.
SIGNOFF OPEN means that every check that failed stands in signoff/pending, the list of rows not met
and parts not built yet. That list also holds open items that no row checks (CI's time, a crossing
case), which signoff does not judge; `make test` prints it before the signoff runs.

Other targets: `make layout` builds the drawn blocks' GDS in build/gds (never committed), `make
layout-png` draws docs/dac_array.png, docs/dac_switches.png and docs/comparator.png from them, `make crossings` runs each block's shortest bench at the crossings of the specification's
ranges and writes docs/crossings.md, `make startup-mc` runs the start-up bench in 10 mismatch runs at
ss_cold, `make trim-edges` runs the calibration path with the offsets
at plus and minus three sigma at ff_hot, `make logic-bench` runs the calibration logic's
self-checking bench and reset test, `make rtl-exact` lints houvex_digital and runs it word for word
against the Python (1.24 million words), `make flow` runs houvex_digital through the OpenROAD flow
into build/flow, `make tone-rtl` runs the tone through the whole circuit at tt with houvex_digital
driving it in d_cosim (about 20 minutes of one core), `make switches-timing` sweeps the drawn
elements' setup and hold, `make model-spectrum` draws docs/model_spectrum.png and prints the
filtering needed after the DAC, and `make datasheet-plots` redraws the datasheet's plots from a
signoff run.

## Tools

The project needs, on PATH: `signoff` (the sign-off command; `signoff help`), ngspice with XSPICE
and d_cosim, Icarus Verilog, Verilator (the front end's lint), KLayout, Magic and Netgen, GNU make and Python 3.10 or newer with its
venv module, the SKY130 kit under $PDK_ROOT, and OpenROAD-flow-scripts under $FLOW_HOME with its
yosys and openroad on PATH (the flow's own scripts need python3 with PyYAML; flow/run.sh stops with a
message when it is missing).

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file: dac_array, dac_switches, bias_mirror, ota, lpf, trim_dac, comparator, houvex |
| layout/ | the drawn blocks' klayout.db scripts (dac_array.py, dac_switches.py, comparator.py, with comparator_devices.tcl, which has the kit's Magic generators draw its resistors and capacitors) and plot_layout.py for their pictures |
| rtl/ | the digital front end: houvex_digital.sv, the top, with modulator.sv, dwa.sv and cal_ctrl.sv, the calibration logic |
| flow/ | the front end's OpenROAD flow: run.sh, its configuration, constraints, timing and area scripts |
| benches/ | ngspice decks, their post-processing scripts and the crossings script |
| python/houvex/ | modulator, DWA, bench patterns, SNDR and static-level measurements, the behavioural model |
| tests/ | pytest tests; logic/ holds the calibration logic's testbench and reset test, rtl/ the front end's bit-exact bench; faults/ holds the planted faults, applied to a copy by signoff |
| signoff/ | houvex.toml and the drawn blocks' dac_array.toml, dac_switches.toml and comparator.toml, the locked limits, the pending list, crossings/ for `make crossings` |
| mk/ | make fragments: set-up, logic, rtl, layout, crossings, flow, model |
| docs/ | design notes, the review table, the crossings and the PNG plots |
