# Houvex datasheet

Houvex is a transmit baseband DAC for SKY130 radio transceivers. A 16-bit word at 20 MHz enters a
fourth-order error-feedback modulator (optimized-zero FIR noise transfer function) that shapes it into
33 levels, data-weighted averaging spreads each level over 32 cascoded NMOS current cells of 20 uA,
and a second-order 4 MHz active-RC filter turns their current into a differential voltage. The band
is 2.5 MHz at an oversampling ratio of 4. At power-up a calibration trims the output offset with a
6-bit current at the filter's virtual grounds, so the part needs no tester trim.

The analog blocks are one SPICE cell, houvex (spice/houvex.spice). The digital front end,
houvex_digital (rtl/houvex_digital.sv with rtl/modulator.sv, rtl/dwa.sv and rtl/cal_ctrl.sv), is
synthesisable SystemVerilog that the radio synthesises with its own logic: the modulator, the DWA
and the calibration under one top, bit-exact with the Python reference (python/houvex/modulator.py
and python/houvex/dwa.py) over 1.24 million words (row rtl_exact).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V (1.71 to 1.89 V) | analog supply and ground; VSS also feeds the array's metal4 plate along its top edge |
| IREF | input | 20 uA into the pin | bias reference, from a current source to VDD |
| CLK | input | 1.8 V CMOS, 20 MHz | sample clock; D0 to D31 are taken on its rising edge |
| D0 to D31 | input | 1.8 V CMOS | the DWA's element bits; each 1 raises OUTP - OUTN by one level |
| TRIM0 to TRIM5 | input | 1.8 V CMOS | trim code from cal_ctrl (32 is zero trim) |
| SWAP, STROBE | input | 1.8 V CMOS | comparator input swap and strobe, from cal_ctrl |
| CMP | output | 1.8 V CMOS | comparator decision, to cal_ctrl |
| OUTP, OUTN | output | common mode about VDD/2 | differential output; full scale (9 levels each side of mid-scale) is about 281 mV peak differential at tt |

## Digital front end (houvex_digital)

| port | direction | function |
|---|---|---|
| clk | input | the sample clock, the same 20 MHz as the analog CLK |
| rst_n | input | active low; asynchronous assert, released through a two-flop synchroniser |
| din[15:0] | input | two's complement, one LSB = 2^-11 of a level; full scale +-18432 (+-9 levels about mid-scale); taken on clk's rising edge |
| cal_req | input | recalibration request, asynchronous: synchronised by two flops, taken on its rising edge while done is high |
| cmp | input | from the analog CMP |
| d[31:0] | output | to D0 to D31, launched on clk's falling edge |
| trim[5:0], swap, strobe | output | to TRIM0 to TRIM5, SWAP, STROBE |
| done | output | high once a calibration has loaded its code |
| sat | output | a search ended at code 0 or 63 (offset outside the trim's range) |
| clip | output | high for a word of din beyond +-18432, which is saturated to it |

- Timing: din is taken on a rising edge; its DWA word leaves on d at the next falling edge, half a
  period before the rising edge on which the elements' registers take it, so d never changes near
  that edge (the logic bench and rtl_exact count d changes on rising edges: 0). The elements need d
  0.3 ns before and 0.4 ns after their edge at ss_cold (`make switches-timing`); the front end's SDC
  asks 0.5 and 0.6 ns and meets them with more than 18 ns to spare.
- Latency: one clock period from the edge that takes din to the elements' switching (about 0.7 ns
  after that edge), then the filter's group delay, about 58 ns at low frequency at tt (1 / (Q w0),
  f0 3.99 MHz, Q 0.69).
- Calibration: reset release, or cal_req rising while done is high, starts it: done falls (on the
  third rising edge after a request), the trim returns to 32 and SWAP is low; 16 cycles of wait,
  search A, one cycle, search B with the inputs swapped, the rounded mean loaded; done rises on the
  139th rising edge after the release or the request. A
  request while done is low is ignored; one held high recalibrates once. While done is low the
  modulator holds mid-scale (y = 16, state cleared) and ignores din; it leaves mid-scale when done
  rises. A recalibration after a 3 mV step of the offset ends within 0.51 mV of zero at every corner
  (row calpath_recal_residual).
- Size: 1,466 standard cells of sky130_fd_sc_hd, 32,122 um2 of die routed by the kit's stock
  OpenROAD flow at 40 % core utilisation, closed at 20 MHz at the slow (-40 C, 1.60 V) and fast
  (-40 C, 1.95 V) Liberty corners with 5 % derate: worst slack 0.299 and 0.133 ns (hold), 0
  violations (rows flow_routed, flow_slack_slow, flow_slack_fast, flow_area and flow_cells in the
  CI run of f11449b).

## Power-up sequence

1. VDD, IREF and CLK come up together; IREF may ramp with the supply.
2. rst_n may be released as the supply ramp ends (the powerup bench releases it at the end of a 1 us
   ramp of both VDD and IREF, and the calibration holds at every corner).
3. cal_ctrl waits 16 cycles, searches the trim code (search A), waits one cycle so that the second
   search strobes on the other phase of the array's mid-scale alternation, searches again with the
   comparator's inputs swapped (search B), and loads the rounded mean of the two codes.
4. done rises 139 clock cycles after the release (6.95 us at 20 MHz; the specification's limit is
   160). The modulator then leaves mid-scale.

A slow supply ramp (1 ms, ss_cold, 10 mismatch runs of `make startup-mc`, their waveforms read by
hand): below the supply range the outputs' common mode may sit at VSS until the supply reaches 1.17
to 1.48 V (five of the ten runs); every run is at its level before 1.5 V and none rings from 1.6 V
on. Release reset only once VDD is inside 1.71 to 1.89 V (docs/design-notes.md, Open).

sat is raised when either search ends at a range edge (code 0 or 63): the offset then exceeds the
trim's range of at least 14 mV each side, and the loaded code is the nearest the trim can reach.
done still rises. The trim holds until the next reset.

## Results

All figures are from the CI run on a clean clone of commit f11449b (`bash .ci/run`, which runs `make
test` and with it `signoff run` on the whole circuit's configuration and on the three drawn blocks'),
at tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.89 V, 85 C, low), and in the fixed-seed mismatch runs that each row names. The source column says
where a figure comes from: the Python model, or ngspice on transistors with the unit current array,
the switches and the comparator extracted from their layouts and the other blocks on their
schematics.

| parameter | condition | limit | value | source |
|---|---|---|---|---|
| in-band SNDR | -3 dBFS, 0.80 MHz, 2.5 MHz band, 2^14 samples, 30 mismatch runs at each corner | at least 57 dB | 61.2 dB worst (ff_hot, run 18) | model |
| in-band SNDR | -3 dBFS, 0.80 MHz, 1024 samples, trim at its zero code, no mismatch | at least 59 dB at tt, 57 dB at every corner | 62.95 dB at tt, 62.51 dB at ff_hot, 63.27 dB at ss_cold (the bench's setting read 62.74 dB at tt where reltol 1e-5 without bypass read 62.80 dB) | transistors, three blocks extracted |
| harmonics | as above, tt | | H2 -70.0 dBc, H3 -71.8 dBc | transistors, three blocks extracted |
| mismatch share of the in-band error | 30 mismatch runs at each corner | | -76.0 dBc worst | model |
| noise share of the in-band error | .noise of the filter and its sources, an estimate | | -74.0 dBc worst (23.3 to 24.4 uV rms in band) | model |
| DC shift during a tone | against mid-scale | | 0.025 mV at most | model |
| model against transistors | static levels of the 33 codes, every corner | at most 0.1 LSB | 0.0117 LSB worst (ff_hot) | model and transistors |
| INL | 33 static codes | at most 0.25 LSB at tt, 0.5 LSB at every corner | 0.00096 LSB at tt, 0.0051 LSB worst | transistors, three blocks extracted |
| LSB | one level, differential | | 31.2 mV at tt (27.5 to 34.5 mV over the corners) | transistors, three blocks extracted |
| unit current spread | 30 mismatch runs at ss_cold | at most 0.5 % | 0.285 % (whole circuit), 0.279 % (array alone) | transistors, three blocks extracted |
| switching instants | the 32 elements, mid-scale edges, 30 mismatch runs at ss_cold | | 29.3 ps spread | transistors, switches extracted alone |
| residual output offset after calibration | every corner, and 30 mismatch runs at tt | at most 2 mV | 0.715 mV at the corners (ss_cold), 0.544 mV in the mismatch runs | transistors, three blocks extracted |
| residual output offset, power-up sequence | IREF ramping with the supply, reset released as the ramp ends | at most 2 mV | 0.029 mV in the powerup bench's runs (code 32); without mismatch the first decision falls at the comparator's threshold, so the sequence can load code 31 as the cal bench does (0.715 mV at ss_cold) | transistors, three blocks extracted |
| offset before calibration | 30 mismatch runs at tt | | -1.65 to 1.91 mV | transistors, three blocks extracted |
| comparator offset | sigma of 30 mismatch runs at tt; the part the swap does not cancel | | 0.663 mV; 0.020 mV at most | transistors, comparator extracted |
| calibration time | reset release to done | at most 160 cycles | 139 cycles | transistors and cal_ctrl |
| trim range | half range at the filter's output, every corner | at least 14 mV | 18.5 mV worst (ff_hot), 17.4 mV at ff_hot, -40 C, 1.71 V | transistors, trim DAC in the filter |
| power | tt, mid-scale | at most 8 mW | 4.37 mW | transistors, three blocks extracted |
| amplifier phase margin | differential and common-mode loops, codes 1, 16 and 31 | at least 55 deg | 67.1 deg, 67.2 deg | transistors, three blocks extracted |
| calibration logic | self-checking bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | Icarus |
| digital front end (houvex_digital), routed | sky130hd, 20 MHz, 5 % derate | 0 violations, slack at least 0 | 0 violations, slack 0.299 ns slow, 0.133 ns fast (hold) | OpenROAD |

The residual stays above the 0.5 mV stretch in some runs (worst 0.715 mV, 6 of 33 runs over 0.5 mV),
as a 6-bit trim with a rounded mean of two searches allows. In some mismatch runs one decision of the
search lies within the simulator's error of its threshold, where the comparator's own noise decides
it in silicon.

A figure from the model uses the Python model with the block runs of its own corner and mismatch
run; a figure from the transistors runs the whole circuit in ngspice with the three drawn blocks
extracted from their layouts (capacitance only) and the others on their schematics. The model's
output noise is an estimate from .noise of the filter and its sources: ngspice has no periodic
noise analysis and its devices are silent in transient, so no transient figure above contains
device noise.

## Out-of-band noise and the filtering after the DAC

The modulator pushes its quantization noise above the band; the 4 MHz filter takes part of it out,
and the rest reaches the upconverter. Relative to a -3 dBFS tone, on the model with each corner's
block runs (row adjacent_noise, reported; figures of the corners' runs without mismatch):

| band | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.5 to 7.5 MHz (the adjacent 5 MHz channel), at the output | -23.8 dBc | -27.0 dBc | -20.5 dBc |
| 2.5 to 7.5 MHz, the array's current before the filter | -13.5 dBc | -13.5 dBc | -13.4 dBc |
| 7.5 to 10 MHz, at the output | -24.9 dBc | -29.1 dBc | -20.0 dBc |

The figure follows the filter's f0 (3.99, 3.28 and 4.98 MHz). A radio that needs the adjacent channel
lower adds a low-pass after the DAC. For an ideal Butterworth of corner fc, applied to the model's
output spectrum with the tone through the same filter, at ff_hot, the worst corner:

| fc | order for -30 dBc | order for -45 dBc | loss at 2.5 MHz of the -45 dBc filter |
|---|---|---|---|
| 3.0 MHz | 2 | 6 | 0.46 dB |
| 2.5 MHz | 2 | 4 | 3.01 dB |

At tt a 3.0 MHz corner needs order 1 (-30.4 dBc) and order 5 (-45.1 dBc). A 3.5 MHz corner does not
reach -45 dBc at any order, as the noise between 3.0 and 3.5 MHz alone is about -45.6 dBc.

![the model's output spectrum](model_spectrum.png)

The model's spectrum at tt without mismatch, 2^14 samples, before and after the filter, with the
bands marked (`make model-spectrum`, benches/plot_adjacent.py; the tt figures above).

## Plots

![tone spectrum at tt](tone_spectrum_tt.png)

The tone through the whole circuit at tt, its last 1024 samples (CI run, tt).

![INL of the static levels](inl.png)

The static levels' deviation from the line through codes 0 and 32 at each corner (CI run).

![calibration at tt](cal_settling.png)

The output at mid-scale during the power-up calibration at tt: the two searches, then the loaded code
(CI run, tt).

![model SNDR over the mismatch runs](model_sndr.png)

The model's in-band SNDR in each mismatch run at each corner (CI run).

![the drawn unit current array](dac_array.png)

The unit current array as drawn by layout/dac_array.py.

![the drawn switches](dac_switches.png)

The switches as drawn by layout/dac_switches.py, under the array at its width.

![the drawn comparator](comparator.png)

The comparator as drawn by layout/comparator.py.

The plots are made by benches/plot_datasheet.py and benches/plot_tone.py from the CI run of 466e191
(`make datasheet-plots SPEC=build/signoff/houvex/spec`), the run before f11449b's; the plotted
benches' figures in the results above read the same in both runs.

## Integration

Three blocks are drawn: the unit current array (layout/dac_array.py, 110.7 by 105.9 um), the
switches under it at its width (layout/dac_switches.py, 110.9 by 38.6 um) and the comparator
(layout/comparator.py, 41 by 142 um). The filter, the amplifier, the trim DAC and the bias mirror
are schematics and must be drawn by the integrator with the same devices. VBN, VBC and C0 to C31
leave the array on metal2 at its bottom edge; the switches take C0 to C31 on metal2 at their top
edge at the same x, D0 to D31 along their bottom edge and CLK at x = 42.75 um, the centre of the
elements' span, and give IOP and ION on metal3 at their right edge, toward the filter's summing
nodes. The array's VSS plate must be
tied along its top edge, where its rail arithmetic assumes the feed. The switches' S0 to S31 and the
comparator's PA and PB are labelled for the benches and left open. The filter's capacitors are
MIM (sky130_fd_pr__cap_mim_m3_1) and its resistors high-resistance poly. Every bench loads the
output with the upconverter's input as 2 pF on each side and 10 kohm across, besides the comparator
and 50 fF of wire on each output.
