# Design notes

Each design failure met while building Houvex, with its cause and its fix. Figures are from
`signoff sim` runs of the named bench on the schematic unless a note says otherwise.

## Current array and bias

**The array never switched.** The array's buffered clock net was named `clk`, which SPICE reads as
the port `CLK`, so the clock buffer drove its own input and every element stayed where the operating
point left it. Fix: the internal clock nets are `ckp` and `ckn`.

**Unit spread too close to its limit.** With 49.5 um2 sources (9/5.5) the unit bench read 0.36 to
0.47 % at ss_cold in three mismatch runs, against 0.5 % in each of 30. Fix: 126 um2 sources (14/9)
at the same overdrive, 0.22 to 0.24 % in the same three runs. The bias mirror's replicas follow.

**Slow VBN after start-up.** The VBN low-pass (6.5 kOhm and 20 pF) also carried the 34 pF of the
array's gates, and with the reference diode's 7 kOhm its time constant was about 1 us. The static
levels crept for several microseconds: the unit bench read 1.6 % and the inl bench 0.09 LSB at
ss_cold from settling alone. Fix: 1 kOhm and 5 pF, a time constant of about 0.3 us, and five lead
steps in the static patterns.

**Operating point not found.** With 32 latches and the amplifier, gmin and source stepping failed in
one mismatch run and the transient operating point ran for over nine minutes. Fix: every transistor
bench starts from a supply ramp with all nodes at zero (uic), which also shows start-up.

**Simulation time.** The logic's XSPICE ports make ngspice cut trtol to 1, which doubled the time
points of the whole circuit. Fix: `xtrtol=7`, KLU and device bypass in the transient benches took 3 us
of the calibration bench from 102 s to 33 s. KLU is not used where a bench runs .noise.

**Tone bench over its time limit.** With the 32 data lines skewed over 2 ns inside the tone bench,
every line's edge became its own set of time points and the run had not finished after 20 minutes.
Fix: the tone bench keeps aligned lines, and a short bench of its own (skew) drives the lines skewed
over 20 ns into the array and holds the spread of the elements' switching instants (119 ps at tt,
the rise and fall asymmetry of the make-before-break drivers). The tone bench takes about 14 minutes
at tt.

**IBOTA starved at ss_cold.** The regular PMOS reference diode needed about 1.16 V, which put the NMOS
feeding it in triode: IBOTA was 19.24 uA (-3.8 %), and the short outputs at other source-drain voltages
gave 10.56 uA for IBTRIM and IBCMP. Fix: an lvt diode and lvt outputs at l = 8 um.

**A dead state in the bias mirror.** With the PMOS leg's sink cascoded from VBC (to put its drain where the
replica's is), both cascodes depended on VBC and VBC on the leg they feed, so the whole mirror could sit
off with IREF pushed to the supply. The start-up bench's supply ramp, with the real bias mirror, showed
it: VBC at 0.14 V and no IBOTA. An NMOS follower from IREF to VBC brought it up, but only once IREF had
been pushed high: in the power-up sequence VBN was still 370 mV high at the first strobe and the
residual was 8.0 mV at tt. A weak inverter sensing VBC and driving an injector was tried next and
left VBC stuck near 0.4 V at ss_cold. Fix: the sink is uncascoded again, so nothing holds the mirror
off, and the outputs are 1.5 % narrower than the diode's share, because that sink's drain sits 0.4 to
0.9 V above the replica's and carries 1 to 2 % more than a unit (IBOTA read 20.20 to 20.41 uA before
the correction). IBOTA is 19.90 to 20.11 uA at the three corners (loop bench), and in the power-up
sequence VBN is within 10 mV of its final value at the first strobe.

**The replica did not match the drawn units.** The drawn sources are two 7 um halves, which carry about
1 % less than one 14 um device at ss_cold, so the units ran low against a 14 um replica. Fix: the replica
and the PMOS leg's NMOS are two 7 um halves too; the array bench's mean unit current is 20.00 uA at every
corner without mismatch.

## Filter and amplifier

**PMOS threshold.** The regular pfet_01v8 needs 1.24 V of source-gate voltage at 20 uA at tt, so
nothing fitted on 1.71 V. Fix: pfet_01v8_lvt on the whole PMOS side.

**DC gain of 51 dB in the first cut.** The 0.35 um lvt output PMOS had 390 uS of output conductance,
a second-stage gain of 5.9. Fix: NMOS cascodes in the first stage with a gate that tracks the input
common mode, and 0.5 um output devices: 66.9 dB at tt.

**CMFB loads on the first-stage outputs.** Long devices put a pole near 10 MHz, below the
common-mode crossover, and short ones halved the gain. Fix: the CMFB current is injected at the
cascode sources, which moves that pole to about 300 MHz.

**Output common mode 34 to 42 mV low.** The tail and load mirrors ran at different lengths and
drain voltages. Fix: one long-channel mirror chain in one ratio and twice the CMFB
transconductance: within -8 to +10 mV.

**Sinks clipped at codes 0 and 32.** After the bias diode was lengthened the class-A sinks gave only
335 uA and the level was 6.5 % low. Fix: the sinks hang on the 0.5 um IB diode, 628 uA.

**Start-up latch.** Without a start-up circuit the output common mode stayed at 18 to 54 mV, from
the held low state and from a 1 ms ramp alike. Fix: a common-mode detector with a 0.25 uA pull-up
drives two pull-downs on the first-stage outputs; in operation its output sits near 1 mV and they
are off.

**DC gain at ff_hot at codes 0 and 32.** The lvt output PMOS's source-gate voltage fell to 0.24 V
and the fixed loads went into triode: 48.6 dB. Fix: loads twice as wide and larger sinks, 55.5 dB.
This is still below the 60 dB aim of the architecture at those two codes at ff_hot; INL there is
0.005 LSB.

**Filter at 3.74 MHz and Q 0.672 with ideal values.** The loop gain at f0 is only about 20. Fix: C1
35.4 pF and C2 32.0 pF in place of 36 pF.

**Amplifier offset.** A 96/1 input pair gave 0.90 mV sigma. Fix: 192/1, 0.69 mV in 30 runs.

**The trim step is not R3 + R2.** RL carries part of the trim current, so the trim current's gain to
the output is R2 + R3 + R2 R3 / RL, 1778 Ohm at tt. With the trim DAC sized for 1562 Ohm the step is
0.57 mV and the range 18 mV at tt; the range still exceeds 14 mV at every corner and the residual
budget still holds, so the sizes stay.

## Calibration path

**Trim DAC systematic DNL.** With equal switch sizes the MSB switch dropped 82 mV, so each bit's
units saw a different drain voltage: 0.057 LSB. Fix: switch widths scale with the bit current, 0.004
LSB.

**Comparator wrong for 2 mV inputs.** The latch drove the set-reset latch directly, whose stored
state loaded the latch's two outputs unequally. Fix: equal inverters between them and NOR gates in
the set-reset latch.

**Comparator offset 1.35 mV sigma.** Minimum-length cross-coupled devices and low-drop loads (gain
9.5). Fix: longer cross-coupled pairs, a doubled latch input pair and 75 kOhm loads (gain about 15):
0.795 mV in 30 runs.

**Comparator tail at the edge of triode at ss_cold.** At 0.805 V input the tail had 0.117 V across
it against 0.111 V of saturation voltage. Fix: a wider tail and a wider, shorter input pair of the
same area: 0.147 V against 0.074 V.

**Preamplifier noise 0.127 mV.** Its 25 MHz pole passed too much noise. Fix: the pole at about
9 MHz, 0.067 mV (an estimate from .noise of the preamplifier and swap switches; the latch's own noise
is not simulated).

**Forced comparator offset did not cancel.** A bench offset source ahead of the comparator's inputs
is swapped along with the signal, so it acts as output offset and the calibration trims it in. Fix:
the range-edge runs force the comparator's offset with a source whose sign follows SWAP, as the
offset of the comparator's own pair does.

**Resistor sheet value.** res_high_po is about 320 Ohm a square in these models, not 2 kOhm as first
assumed: 0p35 is 995 Ohm/um plus 964 Ohm of heads, 5p73 is 56.6 Ohm/um plus 73 Ohm.

**Trim zero half an LSB off.** 63 switched units make code c give 2c - 63 units, so code 32 was one unit
toward VGP (zero_lsb 0.502 at tt). Fix: one more unit always steered to VGN behind a held-on switch the
size of bit 0's, so its drain sits where theirs do: zero_lsb 0.002, 0.021 and 0.0002 at tt, ss_cold and
ff_hot (trim bench).

**Trim range short at a crossing.** With low resistors at -40 C and 1.71 V the trim bench read a
range of 13.65 mV against 14 mV: the output step follows R3 + R2, which is 17 % low there. Fix: the trim
DAC's reference is 54 units instead of 60, so each unit carries 11 % more: 15.2 mV there and 18.4 mV at
tt. The case stays as the row trim_range_cold_low_res.

## Measurements

**A short leading transient did not test the SNDR measurement.** The Blackman-Harris window tapers
the record's start, so a 70 mV transient decaying over 4 clocks moved the figure by 0.3 dB only.
Fix: a second test uses a ringing that decays over about 60 clocks, which spoils the first 1024
samples by more than 10 dB and leaves the last 1024 unchanged.

**A rectangular window read the ideal modulator at 45 dB.** The shaped noise above the band leaked
in through its sidelobes. Fix: a 4-term Blackman-Harris window, 62.5 dB for the ideal 1024-word
record.

**The zero-mean test failed on 1024 samples** (1.95e-3 level against 1e-3), since the first and last
error samples do not average out in a short record. Fix: 2^16 samples, 0.67e-3 level, which comes
from the flooring shifts of the specified arithmetic.

## Loop bench

**The operating point lost the array's code.** With the transistor array as the filter's load and
only .nodeset on the latches, Newton failed on the amplifier, and gmin and source stepping pulled
every slave latch to mid-supply or all to one side (code 0 at ss_cold) with no warning. Fix:
starting points that let Newton converge directly, gmin and source stepping off with a transient
operating point as fallback, a second pass started from the first one's solution, and a check that
voids the run when the latches do not hold the intended code.

**Slow operating points at ss_cold.** About 80 Newton iterations a run, from the bias mirror's PMOS
reference leg. Fix: a starting point on its node (now VDD - 0.85 V for the lvt diode), about 10 iterations.

**Operating point at the end codes with the comparator as the load.** At code 1 and ss_cold one side of
the comparator's preamplifier takes the whole tail with its pair in triode, and Newton fell back to a slow
transient operating point. Fix: starting points on the preamplifier's outputs that follow the code.

**Operating point at code 16 after the bias start-up device went in.** The transient operating point that
took over left the bias unsettled (IBOTA 20.21 uA). Fix: starting points on IREF, VBN and VBC.

**Start-up bench with an ideal reference current.** With the real bias mirror as the filter's load, an
ideal 20 uA IREF had no path at near-zero supply during the ramp and drove its node to about 120 V. Fix:
the bench's reference source cannot push its node above its own supply, as a bench current source would.

**Held copy's operating point failed at a crossing.** At ff, 1.71 V, 85 C with low resistors the start-up
bench's operating point (hold switches and starting points on 64 latch nodes) failed and the transient
fallback stopped with "timestep too small". Fix: no operating point. The bench starts from zero, ramps the
held copy's supply in 1 us, loads mid-scale with one clock pulse and holds the low state until 10 us.

**The held copy sat in the complementary code.** The old operating point left elements 0 to 15 with s
high although their data was high; the check, which only counted 16 latches low, accepted it (the level
is the same, so the old figures stand). Fix: the check compares each element with its own data.

**The loop bench set the switches' state from starting points inside them.** Once dac_switches is
drawn its latches exist only under the names that signoff maps while LVS matches, and under a layout
fault not at all. Fix: each element's slave output S<k> is a port and the bench holds it with a
source in the element's state, the clock low so that the master follows its data line and the
slave's write path is off; the code is read back from the currents at the switches' ports IOP and
ION (32 I_IOP / (I_IOP + I_ION), rounded), and the run is voided if it or the data differ from the
intended code. The comparator's set-reset latch, which the loop does not see, has no starting point;
its preamplifier's starting points sit on its ports PA and PB. The margins moved by at most 0.2 deg
(the operating point's own tolerance).

**The loop bench's operating point at the crossing ss, 1.71 V, -40 C with low resistors.** The cause
was the comparator's preamplifier starting point, not the switches: its low side was started at
0.2 V where that device sits in triode at about 0.55 V, and Newton failed from every start at codes 1
and 31, the second pass too, since PA and PB were never refreshed. Fix: that side starts 0.45 V under
its gate's nominal voltage, and PA and PB are refreshed from each code's first operating point. The
crossing reads 70.7 deg differential and 68.3 deg common mode with IBOTA 19.90 uA, with both blocks
extracted (`signoff sim signoff/crossings/houvex.toml loop --corner ss_low_rc`).

**The trim bench read its range at R2 + R3.** RL carries part of the trim current, so the trim's gain
to the output is R2 + R3 + R2 R3 / RL (1778 Ohm at tt against 1562). Fix: the trim DAC sits in the
real filter (the amplifier, the 10 kOhm and 2 pF load, the array at mid-scale as two 320 uA sinks),
and all 64 codes are read at the differential output against the same filter with the trim DAC's
bias off; the bench prints rtrim_ohm, the transresistance. The ranges read 13.8 to 14.1 % higher:
20.9, 23.0 and 18.5 mV at tt, ss_cold and ff_hot, 17.4 mV at the cold low-resistor crossing; the zero
moved by at most 0.006 LSB. With the filter in the bench every operating point first needed gmin or
source stepping (about 110 s a run); starting points on the filter's nets and the amplifier's
first-stage outputs, refreshed from the trim-off reference, bring it to about 3 s. At reltol 1e-6 the
zero reads 1.4e-5 LSB from the bench's default.

## Numerical floor

**Device bypass, not reltol, set the unit spread's floor.** With bypass on, the bias devices were left
up to 0.14 mV off on VBN and the static levels wandered by up to 0.59 mV: the unit bench read 0.411 % at
ss_cold without mismatch. Without bypass, reltol 1e-3 agrees with reltol 1e-5 to well under a microvolt,
while reltol 1e-4 with bypass still read 0.037 %. Fix: no device bypass in the unit, inl, cal (after reset)
and powerup benches, and a 50 ns step limit on the static benches in place of 20 ns, which buys the time
back on the static steps.

**Bypass off only before each reading did not help.** VBN's error decays with its filter's time
constant, so windows of 200, 300 and 600 ns before each reading still left 0.19, 0.16 and 0.064 %. Fix:
bypass off for the whole static run.

**The first unit reading came before the new bias had settled.** After five lead steps element 0 read
31 uV off its repeated reading at the end of the run (repeat_pct 0.093 %). Fix: six lead steps, 0.002 %.

**A marginal decision follows the tolerance.** In cal run 21 at tt one decision lies within the
simulator's floor of its threshold: the bench's setting loads code 27 (0.050 mV), reltol 1e-6 without
bypass code 26 (0.528 mV), one trim step apart. Such a decision is a coin toss in silicon too, and both
residuals are far inside 2 mV. Run 22 loads the same code in both (0.019 and 0.047 mV).

**Recorded comparisons.** Each pair below is one run at the bench's own setting and the same deck
(same mismatch draw) at tight tolerances, made with `signoff sim` at tt on the circuit before the bias
mirror's lvt leg (the floor is the simulator's, not the circuit's).

| bench | run | bench's setting | tight | difference |
|---|---|---|---|---|
| unit, ss_cold | no mismatch | spread 1.1e-6 %, repeat 5.9e-6 % | spread 0.0000 % at reltol 1e-5, no bypass | under 1e-5 % (0.411 % with the old bypass) |
| inl, tt | no mismatch | 0.00095 LSB | 0.00095 LSB at reltol 1e-6, no bypass (318 s) | levels within 0.06 uV (147 uV with the old bypass) |
| cal, tt | run 22 | 0.019 mV, code 29 | 0.047 mV, code 29, reltol 1e-6, no bypass | 0.028 mV |
| cal, tt | run 21 | 0.050 mV, code 27 | 0.528 mV, code 26, reltol 1e-6, no bypass (34 min) | one trim step: a marginal decision |
| tone, tt | run 1 | 62.99 dB (bypass on, 945 s) | 62.82 dB at reltol 1e-5 without bypass (79 min); 63.08 dB without bypass at the bench's reltol (1228 s) | 0.17 dB |

The tone keeps device bypass: without it the run takes 30 % longer and moves the figure by 0.09 dB. A
tone run at reltol 1e-6 without bypass was stopped unfinished after about two hours, so the tone's
reference is the reltol 1e-5 run.

**Recorded comparisons at the present settings** (the settings of the notes below; `signoff sim` or
the same deck by hand, on the circuit with the lvt bias leg and the extracted array).

| bench | run | bench's setting | tight | difference |
|---|---|---|---|---|
| unit, ss_cold | no mismatch | spread 7.6e-5 %, repeat 3.6e-4 % | 8.0e-6 %, 4.5e-5 % at reltol 1e-5, no bypass (190 s) | levels within 0.14 uV |
| unit, ss_cold | run 1 | 0.24738 %, repeat 7.8e-4 % | 0.24748 %, 3.3e-4 % at reltol 1e-5, no bypass (181 s) | 0.0001 %; levels within 1.04 uV |
| inl, tt | no mismatch | 0.000939 LSB | 0.000969 LSB at reltol 1e-5, no bypass (172 s) | levels within 4.1 uV |
| cal, tt | run 22 | 0.152 mV | 0.149 mV at reltol 1e-6, no bypass (34 min) | 0.003 mV |
| cal, tt | run 3 | 0.105 mV | 0.107 mV at reltol 1e-6, no bypass (36 min) | 0.002 mV |
| tone, tt | no mismatch | 62.39 dB (bypass, chgtol 1e-13, 598 s of analysis) | 62.86 dB at reltol 1e-5, no bypass | 0.47 dB |

**Recorded comparisons with the switches and the comparator drawn** (both extracted, `signoff sim`
or the same deck with only its options changed, no mismatch unless named).

| bench | run | bench's setting | tight | difference |
|---|---|---|---|---|
| skew, ff_hot | no mismatch | 0.1 ps (bypass, default trtol) | 2.2 ps with trtol 1 | 2.1 ps, against a limit of 200 ps |
| skew, tt | no mismatch | 8.1 ps | 3.9 ps with trtol 1 | 4.2 ps |
| switches, ss_cold | no mismatch | 7.3 ps (0.2 ns step, trtol 1) | 4.9 ps with 5 ps steps throughout | 2.4 ps, against 100 ps |
| trim, tt | no mismatch | zero at the default reltol | reltol 1e-6 | 1.4e-5 LSB |
| unit, ss_cold | run 17 | spread 0.229462 %, repeat 0.032217 % | 0.229444 %, 0.0149 % at reltol 1e-5 | 0.00002 % on the spread; the repeat misses (Open) |
| tone, tt | no mismatch | 61.01 dB (bypass, chgtol 1e-13) | 62.80 dB at reltol 1e-5, no bypass, default chgtol | 1.79 dB: over the floor (Open) |
| cal, tt | no mismatch and runs 1 and 2 | residual over 12 periods: 0.02095, 0.12371, 0.27480 mV | over 4 periods: 0.02094, 0.12337, 0.27468 mV | 0.0003 mV at most (a reading, not a tolerance) |

**Tone bench over its run budget, and its old setting outside the floor.** Three tone runs took 16 to
21 minutes each under CI's load (about 346,000 Newton iterations at tt), and on the present circuit
that setting read 62.28 dB at tt against 62.86 dB at reltol 1e-5 without bypass: 0.58 dB, outside the
0.5 dB allowed (the 0.17 dB recorded above was on an earlier circuit). Fix: chgtol 1e-13 with the
device bypass it had, 252,000 iterations (598 s of analysis at tt under load) and 62.39 dB, 0.47 dB
from the reference; the in-band difference from the reference falls from -67.9 to -74.2 dBc. Each
clock period's four PWL breakpoints restart the step at a tenth of the last one, about 30 points a
period whatever the tolerances, so further loosening (reltol 2e-3 or 3e-3, xtrtol 14, chgtol 3e-13)
saved 3 to 4 % each and vntol and abstol nothing. A search at reltol 1e-2 loaded a code one step
away and moved H2 by 2.7 dB, so the search keeps the bench's tolerances.

**A marginal decision read as bypass's error.** An earlier note here said that device bypass through
the search moves the loaded code (0.66 mV in place of 0.004 mV at tt). At tt without mismatch the
offset sits about 0.01 mV from the first decision's threshold, so any change of setting can flip that
run; ss_cold and ff_hot without mismatch sit within 0.2 mV of a threshold too. It was a marginal
decision, not bypass's error.

**Cal and powerup benches over their run budget.** A cal run took 165 s of CPU on an idle core and
about 4.5 minutes under CI's load; the 139 cycles of search alone cost 128 s without bypass. Each clock
edge takes about 22 time points at about 4.5 Newton iterations, each evaluating about 1270 transistors.
Fix: device bypass and chgtol 1e-13 up to done, then no bypass, the default chgtol and reltol 1e-4 for
the reading. On run 22 at tt the comparator's input at every strobe (40 ns after each rising edge)
stayed within 0.046 mV (0.015 mV rms) of the same run without bypass and at the default chgtol, under
the comparator's own noise of 0.065 mV rms: the two halves of the mid-scale alternation share VBN, so
the bias error that bypass leaves cancels in the differential output (the unit bench's one-hot
levels do not cancel it). Runs 1, 2, 14 and 22 load the codes they loaded before. Run 3 moved from
0.455 to 0.105 mV, and reltol 1e-6 without bypass gives 0.107 mV: the old setting was the one off.
The reading at reltol 1e-3 was 0.05 to 0.1 mV off reltol 1e-6 (runs 22 and 3), at 1e-4 within
0.003 mV. Not used: chgtol 1e-12 (moved offset_before by 0.1 to 0.3 mV), xtrtol 15 (flipped run 22's
decision), reltol 1e-4 with bypass through the search (slower than no bypass). A cal run now takes
about 140 s under a load of five runs.
That evidence was too thin: in CI's 30 mismatch runs (e408f3f) runs 4, 5, 6, 23 and 30 loaded codes
0.4 to 0.9 mV away from the previous setting's. See Open.

**Static benches over their run budget.** The edges cost the time, not the settling: about 350 of a
code's 390 Newton iterations fall within 60 ns of its data change and clock pulse, and the six lead
pulses cost as much as six codes. Fix: 10 settling periods in place of 20, one clock pulse in the lead
(after the supply ramp) in a lead of eleven 500 ns steps, bypass only until 3 us (VBN then settles
with its 0.26 us for 3 us before the first reading), and chgtol 1e-11 with trtol 30 from 5 ns before
each data change to 10 ns after its clock pulse, the levels read 440 ns later at the default
tolerances. The unit run takes 0.66 and the inl run 0.74 of their old time (about 30 and 33 s on an
idle core). Not used: bypass over the edges (windows of 25 to 120 ns left the levels 0.1 to 0.25 mV
off 450 ns later, VBN again), reltol 1e-2 over the edges (repeat 0.021 %), a clock idling high (3 to
15 % saved, levels moved by up to 1 uV), a 100 ns step limit, itl4 30 and Gear (same or more
iterations).

**ngspice's stop and resume.** `stop at $&var` is a syntax error (`stop when time > $&var` works), and a
`resume` after the run has ended silently starts a new run from zero and overwrites the first. The cal
bench stops once, at reset, turns bypass off and resumes; ngspice copies the options again on resume.

## Drawn array

**Latch-up rule in the first drawing.** With only a tap ring around the 110 um array, Magic's DRC found
126 places where n-diffusion lay more than 15 um from a p-tap. Fix: a p-tap beside every source half,
joined to the source on li.

**Vias off the manufacturing grid.** The via stacks from the tap ring to the VSS plate were spaced at a
tenth of the ring's length, which fell off the 5 nm grid. Fix: each position is rounded to 5 nm.

**Two halves carry less than one whole device.** In the kit's model two w=7 halves carry less current
than one w=14 device (-0.59 % at tt, -1.18 % at ss_cold, -0.09 % at ff_hot), so the drawn array ran low
against a w=14 schematic. Fix: the schematic of dac_array splits each source into its two drawn halves,
so the schematic and the extraction agree (19.882 uA a unit at tt in both).

**Cascodes in one row, not beside their units.** The cascodes stand in one row along the edge that faces
the switches, each at the end of its unit's track. The sources then keep uniform surroundings and the 32
C<k> lines stay short and alike; the long wires are on the source drains, which the cascodes isolate from
the outputs.

**A bench's current read as a variable.** In an ngspice `foreach`, `vc$k#branch` is read as the variable
`k#branch`. Fix: the array bench reads `i(vc$k)`.

## Model

**The block deck's operating point took 4.4 s, and a 64-code trim sweep 5 minutes.** Without starting
points for the amplifier, the bias and the comparator's latches Newton needed 5,600 iterations. Fix:
node starting values as in the loop bench, 20 iterations and 0.09 s.

**The comparator's trip point as its own bench finds it took 6.6 s a run.** Its 22 transients of
12 ns each start from an unguided operating point. Fix: a lean deck with the strobe at 0.5 ns, 3 ns
transients, starting values and 7 bisection steps over +-5.12 mV (0.08 mV, about a sixth of a trim
step), 0.9 s. A first version never fired its branch because the decision flag was not declared in
the constants plot before the loop.

**The first biquad fit read Q = 0.76, 7 % high at 2.5 MHz.** An unweighted fit up to 10 MHz followed
the amplifier's higher poles. Fix: the fit over 0.1 to 5 MHz, weighted by the response's magnitude,
f0 = 3.99 MHz and Q = 0.693 at tt.

**The agree bench's static deck could not find its includes.** The benches' includes name $ROOT, which
signoff sets for its own decks but not for a command's. Fix: the script passes ROOT in ngspice's
environment.

**The trim step is larger than the trim bench's scale.** The trim current's output-referred gain is
R2 + R3 + R2 R3 / RL, because RL's current moves with the virtual ground, and the trim bench scales by
R2 + R3 alone. The whole-circuit sweep in the model's block run reads -21.3 to +20.6 mV at tt, a step
of 0.66 mV, so the trim bench and the residual budget of the design review (one step) understate both
the range and the step by about 13 %. The range rows are on the safe side of it, and the trim bench
keeps its scale for now. The trim bench now reads at the filter's output (Loop bench, above).

**The model's dynamic term (design review M6).** benches/model_switches.sp runs the extracted
array and the extracted dac_switches at the run's corner and sample with IOP and ION held at the
summing nodes' voltage, clocks in one state and then five transitions (alternate, stay, alternate
back, all on, back to half), and reads each transition's charge beyond its ideal step. At tt without
mismatch an element's rise moves -24.83 fC and its fall +24.92 fC (a common delay, which only delays
the output), staying on +0.012 and off -0.012 fC; the part not linear in the states, q_toggle =
(q01 + q10 - q11 - q00) / 2, is 0.043 fC (0.044 at ss_cold, 0.021 at ff_hot, 0.024 and 0.048 fC in
two mismatch runs at tt), 2e-5 of an element's charge a period: -94.6 dBc. Under DWA the toggling
count 32 - |y[n-1] + y[n] - 32| folds at mid-scale, so the model carries it per element. On the tone
bench's own 1024 words at tt the model reads 62.92 dB with the term and 62.88 dB without; the
transistors read 62.95 dB (CI of 466e191; 62.80 dB at reltol 1e-5): within 0.5 dB, as M6 asks, and
the 0.45 dB once missed is no longer there to carry, the tone bench at the default charge tolerance
having lost its own 0.5 dB of error (Numerical floor). The filter's distortion does not count: the
filter alone driven by the ideal array's staircase on the same words reads within 0.07 dB of the
model's biquad at the three corners (hand runs, not a bench), and a 0.8 MHz tone at -3 dBFS gives
H3 of -88.6, -90.8 and -85.7 dBc, H2 under -124 dBc, 23 dB under the quantization noise. A model run
now takes 10.6 s alone (15 s budget), the 90 runs about 17 CPU-minutes against 8.

**The switches' excess charges read tens of fC.** The first deck integrated by the trapezoidal rule
with steps of several ns in the quiet time, and the elements' middle nodes rang point to point: the
model read 48.5 dB. Fix: Gear integration, with steps up to 5 ns where nothing moves.

**The default truncation tolerance doubled the toggle charge.** The toggle charge is 0.2 % of 16
rises and 16 falls of about 25 fC each; at the default trtol the two alternations read 3.5 and 3.7 fC
against 1.58 fC with Gear, reltol 1e-5 and 10 ps steps throughout. Fix: trtol 2 from 1 ns before to
5 ns after the judged edges, the default elsewhere: 0.043 fC against 0.049 fC converged (at tt
without mismatch only); the 2^14 SNDR moves under 0.01 dB across the settings.

**One alternation reads the halves' delay mismatch.** In two mismatch runs at tt A to B and B to A
read -0.35 and +1.90 fC, and +2.71 and +0.34 fC: the halves' delays sum differently, by about 56 ps
over 16 elements. Fix: two alternations in opposite directions, as the DWA's rotation runs them,
whose mean cancels it. The term is one table for all elements: each element's own timing mismatch is
not carried, since the ports cannot separate one element's charge.

**The model's trim sweep took 4.1 s of its 15 s.** Each of 64 DC points needed about 32 Newton
iterations. Fix: code 0's level plus each bit's step, eight operating points in 0.7 s, within
0.14 uV of the full sweep at tt; each run prints trim_sum_err_uv (-0.09 uV at tt, +0.29 uV at
ff_hot).

**The adjacent channel.** The model prints adjacent_dbc in every run, the noise and distortion from
2.5 to 7.5 MHz at the filter's output relative to the -3 dBFS tone (reported row adjacent_noise):
-23.8, -27.0 and -20.5 dBc at tt, ss_cold and ff_hot (-13.5 dBc before the filter at each; 7.5 to
10 MHz -24.9, -29.1 and -20.0 dBc), following the filter's f0 (3.99, 3.28 and 4.98 MHz). With ideal
units the model reads -23.54, -13.30 and -24.63 dBc, within 0.07 dB of the design review's figures.
The filtering a radio team must add, from `make model-spectrum` and benches/plot_adjacent.py on each
corner's run (an ideal Butterworth applied bin by bin to the model's output, the tone through the
same filter): at ff_hot, the worst, a 3.0 MHz corner needs order 2 for -30 dBc and 6 for -45 dBc
(0.46 dB lost at 2.5 MHz), a 2.5 MHz corner order 2 and 4 (3.01 dB lost); at tt 3.0 MHz needs order
1 (-30.4 dBc) and 5. At 3.5 MHz -45 dBc is not reached by order 16, as 3.0 to 3.5 MHz alone holds
about -45.6 dBc.

## Logic bench and flow

**Icarus reported known values as unknown.** In Icarus 13, $isunknown on a concatenation such as
{trim, swap, sat} returned 1 with every bit known, and a first logic bench counted 257 false
failures. Fix: $isunknown on each signal alone.

**The flow lost its SDC after clock-tree synthesis.** ORFS clears the variables that a stage does not
own, SDC_FILE among them, before the post-CTS script runs. Fix: the script reads the constraints
under a name of its own (HOUVEX_SDC).

**Synthesis ran without a delay target.** The flow reads the number after -period in the SDC as
picoseconds, and with -period $period it wrote an empty clock_period.txt. Fix: a literal period in
the SDC and ABC_CLOCK_PERIOD_IN_PS = 50000.

**The flow's own Python.** The flow's scripts run python3 and import yaml, which the project's virtual
environment lacks, and make's flags leaked into the flow's own make. Fix: flow/run.sh drops
build/venv/bin from PATH, stops with a message when python3 cannot import yaml, and unsets MAKEFLAGS.
Run from $FLOW_HOME, extraction also wrote a file there, so the script runs the flow from its own run
folder with WORK_HOME set to it.

**An empty route report.** 5_route_drc.rpt is empty when nothing is violated, so its emptiness proves
nothing. Fix: the count is the router's last one in its log, and the report must list exactly that many.

**Thin hold margin at the fast corner.** At ff, -40 C, 1.95 V (the fast Liberty, outside the supply's
upper end) the worst hold slack is 0.110 ns, on the reset synchroniser's removal check, after one
hold buffer that repair added with a 0.1 ns margin. It is met; the flow's extraction is nominal RC at
both corners.

## Front end in RTL

**The first DWA took 97 s for the bit-exact bench.** It wrote its thermometer code as an always_comb
loop over the 32 bits, which Icarus ran again on every intermediate change of y, about 100 us a word
on random words. Fix: one shift, ~(32'hffff_ffff << y); `make rtl-exact` (1.24 million words,
generation, compile and simulation) takes 26 s with the same counts.

**The bench counted every mismatch as a y mismatch.** Its first version chose the counter with a case
on a string, and Icarus matched the first item every time; it showed when y_mismatches exceeded the
words under a truncating quantizer. Fix: the counter is chosen by an enum.

**Only the edge count sees the rising-edge race.** With d taken straight from the rising-edge DWA
register every word is still right at the capturing edge (0 y and 0 d mismatches): the race of
design review P3 is in the analog timing, not in the words. The count of d changes while the clock
is high (1,238,059 of them so) carries the check; the planted fault d_rising_launch (a second
rising-edge register in place of the falling-edge one) also shifts d by a word and fails both counts
(1,238,056 d mismatches, 1,238,055 rising changes). A truncating quantizer (1,070,752 y mismatches)
and the pointer advanced by y - 1 (1,199,368 d mismatches), tried on copies and not kept, are caught
too.

**A recalibration re-entered a state machine that only reset set up (design review P5).** cal_ctrl
set its registers only in reset and FINISHED led nowhere; sent back to its wait it kept SWAP high,
its step count and bit index, so search A was one decision and the comparator's offset no longer
cancelled. Fix: one synchronous start for reset release and for a request, loading every register as
reset does; cal_req passes two flops and a rising-edge detector and is taken only when done is high
at the start's edge, so a request during a calibration is ignored and one held high recalibrates
once; done rises on the 139th edge counted from the request as from reset, and the trim is at code 32
from the start, search A's first trial. The logic bench repeats its from-reset checks on 161
requests (on the cycle of done, one and seven cycles after, held high, back to back, before done,
and reset at ten points of a recalibration): 523 runs, 0 failures. On copies it fails the design
review's P5 case (2,844 failures), a level-sensitive request (281), a request not gated by done
(204), a one-flop synchroniser (278) and a trim not reset at the start (2,320). The calpath bench
steps its filter stand-in's offset by 3 mV after done and raises cal_req: the residual after the
recalibration reads 0.506, 0.266 and 0.307 mV at tt, ss_cold and ff_hot (`signoff sim
signoff/houvex.toml calpath`), and at tt a calibration from reset at the stepped offset reads 0.506
mV too. The deck's 7.2 us more add about 42 s a run. Not checked: a request raised in the last two
cycles before done's edge is taken, as the RTL says, but no case raises one there.

**cal_ctrl was not clean under verilator -Wall.** Bit 0 of its sum was unused. Fix: the mean as a
6-bit value, bit for bit the same; `make rtl-exact` now lints the whole front end first.

**The flow on the whole front end.** houvex_digital first routed with 12 metal3 spacing violations
that the detailed router's iterations did not clear (40 % core utilisation, the flow's default pin
spacing, 63 pins; a run on a cal_ctrl without the recalibration had routed clean). Fix: pins at least
four tracks apart (PLACE_PINS_ARGS); 30 % utilisation also routed clean, in 28.7 minutes of one core
and 42,700 um2. As committed (flow/run.sh by hand on this tree, 472 s of one core): 1,466 cells,
die 32,122 um2, 0 routing and antenna violations, setup slack 17.4 ns slow and 23.8 ns fast, hold
slack 0.299 and 0.133 ns. CI has not run it yet. d's constraints come from the drawn elements' setup
and hold (below, The elements' setup and hold): launched on the falling edge, each line has 25 ns to
the capturing edge less 0.5 ns.

**The tone through the IP's own RTL.** `make tone-rtl` runs the tone bench's circuit at tt with
houvex_digital in d_cosim driving the 32 data lines, trim, swap and strobe, din read from a
Python-written file with the tone bench's words after done, the calibration searching on the
transistors: 62.56 dB, H2 -69.7 and H3 -70.5 dBc (20.7 CPU-minutes, done at 8.925 us, sat 0, clip
0), against the tone bench's 62.95 dB, -70.0 and -71.8 dBc (CI of 466e191): 0.39 dB apart, within
the 0.5 dB asked. The last 1024 y words equal the tone bench's; three things differ: the search
runs here (the tone bench holds the trim at 32), the 137-word hold is odd so the pointer starts the
tone 16 elements round, and the data lines come from d_cosim's bridges rather than PWL sources
behind 50 ohm. The ideal modulator reads 62.61 dB on the same words.

## Drawn switches and comparator

**Poly contacts too close to p-diffusion.** Magic's full rules ask 0.235 um from a poly contact to
p-diffusion, p-taps included (licon.9 with psdm.5a); KLayout's deck does not flag it. In the first
drawing of dac_switches the latch's upper gate contact sat 0.205 um away, the switch gates' contacts
0.225 um from the p-tap and the clock contacts 0.225 um from the master's pmos. Fix: the latch's pmos
and every row above it 0.03 um higher, the switch contacts 0.04 um, the clock contacts moved out.

**Gate contacts between gates 0.44 um apart.** A 0.27 um contact beside a 0.15 um gate that runs on
across the gap left 0.11 um of poly spacing against 0.21. Fix: a 0.4 um middle node (gates 0.55 um
apart), contacts offset 0.195 um from the gate edge and staggered.

**The switching bench took 68 s a run.** ngspice caps its internal step at the transient's print
step, so `.tran 10p` gave 10,938 time points; with 0.2 ns and the default trtol the instants read
40 ps late and the spread 17 ps. Fix: 0.2 ns with trtol 1, about 11 s a run, within 3.6 ps of a run
with 5 ps steps throughout (spread 7.3 against 4.9 ps without mismatch).

**The skew bench read the drivers, not the switches.** It timed each element's switch gate gp at
VDD/2, where the strong pull-up and the weak pull-down of the make-before-break drivers differ by
about 120 ps between a rising and a falling gate: 165 ps of spread at ss_cold, most of it that
asymmetry. Once dac_switches is drawn gp is an inner net. Fix: both the skew bench and the switches
bench read each element's instant at its port C<k>, where both switches conduct at the crossing and
C<k> steps up some 60 mV for about 50 ps: the instant is C<k>'s first rise through half that step.
array_skew now reads 6 ps at ss_cold with the block extracted.

**A schematic without its wire loads lost the alternation.** With the estimated wire loads dropped
from dac_switches (the extraction brings them) but the layout not yet in the configuration, the
cal bench at tt read 0.86 mV of offset before calibration without mismatch (0.002 mV before) and one
mismatch run -8.8 mV, its output repeating every four periods instead of two. With the extracted
block the same runs read 0.002, 2.28 and 0.17 mV. A schematic's wire loads go only when its layout
key comes in.

**The switches' own power.** The switches bench with a reading of its supply current added, over
its 100 ns of mid-scale edges (16 elements switching each way at 55 and 105 ns, the clock running):
40.0 uA at tt (72 uW), 34.5 uA at ss_cold (59 uW) and 51.8 uA at ff_hot (98 uW), latches, drivers and
the clock buffer with the extracted wiring, against the 0.4 mW of the architecture's budget (`signoff
sim` on a copy of the deck with that reading, no mismatch).

**The switches bench's summing node.** It holds IOP and ION at VDD/2, as the array bench holds the
array's outputs; in the whole circuit at ss_cold the summing nodes sit higher and C<k> at about
1.05 V, where the same bench with IOP and ION at 1.04 V read a spread of 7.5 ps against 7.3 ps
without mismatch. The row keeps VDD/2.

**Shorted dummies counted by LVS.** The comparator's input-pair end dummies (gate to VSS, drain tied
to source) were extracted as devices: 23 nfets against 21. Fix: the four dummies are in the
schematic too, which also puts their capacitance in its simulations.

**Strobe coupling gave 0.73 mV of offset.** In the comparator's first drawing each net had one spine
on one side, and the STROBE track ran beside PB's for half the width: 1.54 fF to PB against 0.07 fF
to PA, so each strobe edge kicked PB by about 10 mV. Fix: shared nets have mirrored spines on both
sides, each pair of mirror nets lies side by side between VSS tracks, and the swap inverter moved so
that the latch rows are exact mirror images; the offset without mismatch fell to 0.03 mV or less
at every corner.

**Set-reset latch coupling broke the swap's cancellation.** With q and qb routed beside the latch,
the uncancelled offset reached 0.186 mV over 30 runs, in two groups: exactly 0, or up to 0.19 mV. The
operating point sometimes left the set-reset latch at its metastable point in one swap pass only,
and its 0.9 V swing during the decision reached ya and yb unequally (about 1 fF more to one side).
Fix: the set-reset latch and the driver in rows of their own, INN and INP on the outermost tracks,
which no other stub crosses: 0.020 mV worst.

**The drawn comparator decides three times slower.** ya and yb carried 33 fF with their spines at
the sides. Fix: the latch's own nets have spines over the latch's middle: 2.5 ns at ss_cold (3.9 ns
before, 0.8 ns on the schematic, limit 10 ns). The model's comparator deck read a trip point of
0.28 mV at ss_cold where the bisection finds about 0, because at 3 ns the decision was unfinished;
it reads CMP at 5 ns.

**End elements faced the strap gaps.** The 1.44 um gaps between the groups of four, where the
supply straps come down, left each group's end elements with no neighbour's diffusion beside them:
2.5 um of STI where a middle element sees 1.06 um. Fix: in each of the nine gaps every row of the
element (device rows and ties) gets a dummy diffusion, edges where the neighbours' rows would stand,
so the STI beside an end element is the STI between two elements (M13's row, 1.61 um between
neighbours, gets a 0.15 um strip at the gap's centre, 1.45 um from either side). No poly crosses a
dummy, so they are not devices: the extraction keeps its 622 devices. The neighbours' own gates,
1.28 um or more from an end element's, would cross the dummies and make transistors, and are left
out (the gap is 0.2 um short of holding both neighbours' edge diffusion and gate); so is their
clock poly (below). `signoff run signoff/dac_switches.toml`: DRC clean, LVS match, 579.0 fF of
wiring against 577.8, the area unchanged, switch_spread 29.3 ps worst against 27.2 ps before. The
extraction carries no layout-dependent effects, so no figure here can show what the dummies do for
the silicon.

**Floating dummies slowed the loop bench fourfold.** The first dummies were diffusions with the
device rows' own implants (n+ in the substrate, p+ in the n-well) and poly copies of the
neighbours' clock branches, all unconnected: 108 nodes that only capacitance held, to which signoff
adds 1e15 ohm to ground. CI's loop runs took about 9 minutes each against 1.4 (a tt run by hand: 358
s against 85 s on the earlier netlist, the same figures to the fifth digit). Fix: each dummy
diffusion is a tie of the well it stands in (p+ in the substrate, n+ in the n-well, implants of one
kind closer than their 0.38 um spacing merged), so it holds its well's potential, and the poly
copies are gone, as a dummy could only hold them floating: the extracted block has no floating node,
and the loop run at tt takes 93 s.

**The switches bench's floor in mismatch runs.** Samples 4, 9 and 25 at ss_cold (the row's own draws,
the deck run by hand with signoff's start-up file) read 21.19, 25.34 and 20.69 ps at the bench's
0.2 ns step and trtol 1, 24.44, 24.81 and 16.50 ps with 20 ps steps, 24.65, 24.99 and 16.52 ps with
5 ps steps (sample 25 at 5 ps and the default trtol: 16.52 ps): the bench reads within 4.2 ps of the
converged figure, under a tenth of the 100 ps limit. A 20 ps step would cost 33 s a run against 8 s.
At the bench's setting sample 25 read 11.99 ps on the layout before the dummies and 20.69 ps with
the first, floating ones (a few aF apart); its converged figure on the earlier layout was not run.
The row's worst over 30 runs read 27.2 ps before the dummies, 26.7 ps with the floating ones and
29.3 ps with the ties.

**unit_repeat missed in one mismatch run.** With the switches and the comparator extracted, CI's
run 17 of the unit bench at ss_cold read the two readings of element 0 0.0322 % apart (limit
0.03 %); the other 29 runs read 0.0029 % or less. The last reading is settled: after the last code
change the output rings down (-521.14 mV at 21.6 us, -518.07 at 21.7, -517.62 at 21.8, -517.729 at
21.9) and stays at -517.733 mV from 21.95 us, 11 uV from the first reading's -517.722 mV. The same
deck (`signoff sim ... unit --corner ss_cold` with MC_MM_SWITCH=1 and seed 17, run by hand with
signoff's start-up file) read 0.0322 % as the bench stood, 0.0230 % with reltol 1e-4 in every
reading window, 0.0225 % with reltol 1e-4 in element 0's two readings alone and 0.0170 % with
reltol 1e-5 in those two (0.0149 % at reltol 1e-5 throughout); the spread read 0.229462, 0.229533,
0.229436 and 0.229436 % (0.229444 % at reltol 1e-5 throughout). So 6 uV of the 11 was the
simulator's, over a fifth of the limit, in the one figure that compares two readings microvolts
apart. Fix: element 0's two readings, the first and the last, run at reltol 1e-5 (45.9 s a run against
42.5 s before, on a loaded machine); the rest stays at the default. The remaining 5 uV, a real
change of that element's level over 16 us in that draw (its cascode drain 18 uV higher at the end,
VBN 1 uV), is within the limit; its cause is not found.

**The elements' setup and hold.** `make switches-timing` (benches/switches_timing.sp on the extracted
dac_switches alone, as the switches bench holds it) takes mid-scale's first half on one clock edge and
moves all 32 data lines to the other half at tdata about the next rising edge, both at the kit
buffers' inputs, and counts at the ports S<k> the elements that took the new word. Without mismatch
(the target's sweep run by hand on this tree, 14 points at each corner): every element takes the new
word with the data 0.3 ns before the edge at ss_cold, 0.15 ns at tt and 0.1 ns (the nearest point
swept) at ff_hot, and keeps the old one with the data 0.4 ns after it at ss_cold, 0.35 ns at tt and
0.3 ns at ff_hot; between those the elements part 16 and 16 by the direction of their data. The
front end launches d on the falling edge, 25 ns from either capturing edge, and its SDC asks for
0.5 ns of setup and 0.6 ns of hold at the elements (the worst figures above with 0.2 ns for mismatch
and wiring).

## CI budget with drawn blocks

**Where a calibration run's time goes.** One cal run at tt, profiled with ngspice's rusage after each
phase on a quiet machine (the circuit before dac_switches was drawn): 22 s of netlist parsing and
subcircuit expansion, 84 s of analysis from the ramp to done (7,697 time points, 37,423 Newton
iterations, 58.6 s of device evaluation with bypass) and 77 s for the 1.72 us after done (4,810 time
points, 19,939 iterations, 58.7 s of device evaluation without bypass at reltol 1e-4). The reading
after done cost 45 s per microsecond of circuit time against 9.5 s before done, and most of it was
the repeated reading and the end of the record, which no mismatch row reads. Fix: the 30 mismatch
runs end after their one reading and write no record; the reading is four periods long, not twelve
(on the same runs 2, 4, 8 and 12 periods read within 0.0001 mV of each other, and four against
twelve moved three runs by 0.0001 to 0.0003 mV), and the corners read the repeat over the next four
periods and the power over twelve. A mismatch run ends 0.7 us after done, a corner run 1.1 us after.

**Profiles made without the kit's start-up setting.** The profile above, the logic's share and the
expansion's growth, as first recorded here, were run by hand in folders that held a start-up file of
their own (`set num_threads=1` alone), which ngspice reads in place of signoff's: they ran without
`ngbehavior=hsa`, the kit's compatibility mode, which also drops each device instance's unused model
bins. They had read 22 s of netlist expansion in a cal run, expansion growing with the square of
the kit device count (16.5 s for 1,200 nfet_01v8 instances) and 41 % more device-evaluation time
with the logic in co-simulation. Run again with signoff's start-up file in clean folders: the unit
deck's subcircuit and parameter expansion takes 2.4 s, 1,200 nfet_01v8 instances 2.2 s all told,
and the cal deck up to 2.5 us took 24.23 s of analysis with the logic, its bridges and buffers
against 24.24 s with fixed levels in their place (1,889 and 1,886 time points, 10,081 and 9,631
iterations). A whole-circuit run pays about 3 s before its first time point and the logic costs
nothing measurable: neither is a place to cut. The time-point and iteration counts stand; the cuts
made stand on their own comparisons of the readings. Hand runs now go in folders without a start-up
file of their own.

**dac_switches extracted slows every whole-circuit run.** Its extraction brings 2,467 capacitors
(577.8 fF of wiring) into the netlist. The same 2.5 us of the cal deck took 13 % more time points
(2,139 against 1,889), 8 % more iterations and about 20 % more device-evaluation time (that
profile without the kit's start-up setting too); a cal run at tt went from about 195 s to 240 s and
a mismatch run to 205 to 225 s on a machine with five runs at once (signoff's own runs).

**A second round of cuts.** The profiles corrected above leave the transient itself as the cost:
a mismatch cal run at tt (seed 22) spends 9.6 % of its Newton iterations on the ramp, 9.6 % up to
reset, 64 % on the search and 17 % in the 0.7 us after done. Tried and dropped: device bypass for
the first 0.3 us after done (144.7 s against 142.1 s, the residual the same to 0.00001 mV), vntol
1e-5 with abstol 1e-11 and Gear integration on the cal deck to 5 us (no fewer iterations or time
points); releasing reset sooner in the mismatch runs would move offset_before_mc's reading window.
Cut: the cal and powerup benches read the residual from 0.25 us after done (in mismatch runs 3, 22
and 30 the reading from 0.25 us and from 0.45 us agree within 0.0004 mV), a mismatch run ends 0.5 us
after done instead of 0.7, a corner run 0.9 instead of 1.1, a powerup run 0.52 instead of 1.12. Added:
the tone at the default charge tolerance, about a quarter more CPU a tone run (below), and element
0's two unit readings at reltol 1e-5. make test now runs the drawn blocks' configurations at the
lowest priority, so that they fill the cores the whole circuit leaves idle rather than slow the tone
runs, which signoff starts last (it takes the runs in the order of the locked rows, the tone's after
the 33 cal and 31 unit runs) and which set CI's time.

**The tone bench's setting reads 1.8 dB low on the drawn blocks.** The tone bench without its
search, at its own setting (device bypass, chgtol 1e-13), read 62.81 dB at tt (H2 -70.7, H3 -69.7 dBc)
with dac_switches on its schematic stripped of its estimated wire loads, 61.44 dB with dac_switches
extracted and 61.01 dB (H2 -70.0, H3 -68.6 dBc) with the comparator extracted too (`signoff sim
signoff/houvex.toml tone --corner tt` on each; CI's run of f58a3db reads 61.0, 62.4 and 61.7 dB at
tt, ss_cold and ff_hot). The same deck with both blocks extracted at reltol 1e-5 without bypass and
at the default chgtol, run by hand with signoff's start-up file (about 95 minutes of one core), reads
62.80 dB, H2 -70.4 and H3 -69.3 dBc, where the bench's setting read on the schematic switches: no
loss from the drawn wiring is seen at that setting; the bench's setting loses, and its error under the tone figure grew from 0.47 dB on the schematic
switches to 1.79 dB with the extracted ones, over the 0.5 dB that the floor allows. The rows hold at
the bench's setting (61.0 dB against 59), which reads low, but the figure's floor is not shown: it
stood in signoff/pending (tone-floor).

**The tone's charge tolerance.** Which part of the bench's setting lost the 1.8 dB: the same deck at
tt (both blocks extracted, 1024 words, the deck run by hand with signoff's start-up file in a clean
folder, one core each, four or five at once on the machine), SNDR against the 62.80 dB reference:

| setting | SNDR | H2, H3 | CPU |
|---|---|---|---|
| bypass, chgtol 1e-13 (the bench as it stood) | 61.01 dB | -70.0, -68.6 dBc | about 740 s |
| no bypass, chgtol 1e-13 | 62.38 dB | -70.2, -68.6 dBc | 888 s |
| bypass, chgtol 2e-14 | 60.84 dB | -69.9, -68.3 dBc | 850 s |
| bypass, chgtol 3e-14 | 62.60 dB | -67.8, -71.3 dBc | 829 s |
| bypass, default chgtol (1e-14) | 62.74 dB | -69.9, -71.9 dBc | 893 s |
| bypass, default chgtol, reltol 5e-4 | 62.27 dB | -71.5, -70.2 dBc | 1,087 s |
| no bypass, default chgtol | 63.28 dB | -70.3, -72.0 dBc | 1,141 s |
| reltol 1e-5, no bypass, default chgtol (reference) | 62.80 dB | -70.4, -69.3 dBc | about 95 min |

A loose charge tolerance lets the step after each edge grow while the extracted blocks' small
nodes are still moving, and the figure falls by up to 2 dB, not steadily with the tolerance (2e-14
read lower than 3e-14). At the default chgtol every setting reads within 0.53 dB of the reference and
the bench's own (bypass, reltol 1e-3) within 0.06 dB. Fix: the tone bench runs at the default
chgtol with bypass, about 25 % more CPU than before (see CI budget); the settings beside it scatter
by +-0.5 dB, so a tone figure counts to about half a decibel.

**The tone bench searched for nothing.** Its SNDR excludes DC and the cal and powerup rows judge the
calibration, yet each tone run ran the 139-cycle search with the logic in co-simulation before its
record. Fix: the trim is held at its zero code 32 by kit buffers, as in the static benches, the
modulator holds mid-scale for 60 words (1 us of supply ramp and 2 us for the bias, VBN's time
constant being 0.26 us) and the record is the last 1024 of 1116 words, 32 words of tone settling
first.

**make main gave no sign of life.** The tone bench ran for minutes after one line. Fix: the deck runs
in eleven pieces with a stop and resume between them, printing a line of progress every 5 us of
circuit time; make main says what it runs and how long it takes, then prints those lines from the
run's log while signoff runs.

## Open

**Residual offset over the 0.5 mV stretch.** In CI's runs (0105c0a) 9 of the 33 calibration runs end
above 0.5 mV, the worst 1.06 mV (tt, run 30), within the 2 mV limit. The architecture expects the
stretch to stay out of reach of a 6-bit trim with this search (design review R10); the model's own
calibration ends at most 0.64 mV off in its 90 runs.

**Common-mode ringing during a slow supply ramp at ss and -40 C (explained and mended).** In the start-up bench's 1 ms ramp
both outputs swung together at 9 to 12 MHz between about 0.24 and 0.92 V for about 7 us (supply 1.42
V, ss_cold with nominal resistors) and 22 us (1.33 to 1.37 V, low resistors). The loop bench at
ss_cold, code 16, with the supply at 1.3, 1.4, 1.5 and 1.6 V found the common-mode loop's gain at 10
Hz at +34.2 and +32.8 dB with a phase of 180 degrees at 1.3 and 1.4 V, positive feedback around an
unstable equilibrium (output common mode 0.62 V), -9.8 dB of that sign at 1.5 V and a normal loop
with 63 deg at 1.6 V. Cause: below about 1.6 V at ss_cold the input pair cannot carry the loads with
the output common mode at half the supply; its tail, at 17 to 25 mV, acts as a resistor, so the
pair's current follows the input common mode and with it the output's through R2, a positive
common-mode path stronger than the common-mode feedback. There the start-up path holds the common
mode, and its node SU sat on 13 Mohm with a 2 MHz pole, slow enough to close a 9 to 14 MHz limit
cycle. Fix (spice/ota.spice): the start-up's current (about 10 uA from PB) goes into a diode and its
mirror pulls O1P and O1N down, so SU sits at 1/gm (14 kohm at 1.3 V, ss_cold), and the detector's
threshold rises to 0.77 V at ss_cold (0.72 V at tt, 0.67 V at ff_hot), 75 mV under the lowest
operating common mode; in operation SU sits under 50 mV and the pull-downs are off. The loop bench
at ss_cold with the supply at 1.3, 1.4, 1.5 and 1.6 V now holds the output common mode at 0.741,
0.756, 0.768 and 0.787 V and finds no common-mode crossover at 1.3 to 1.5 V and 60.5 deg at 1.6 V
(`signoff sim signoff/houvex.toml loop --corner ss_cold --at vdd=1.3,1.4,1.5,1.6`, read from its run
logs); CI's rows with it: startup_cm 0.847 V, startup_cm_low_supply 0.861 V, common-mode margin 67.2
deg worst, power 4.37 mW at tt. The start-up bench's 1 ms ramp at ss_cold (CI's deck of 466e191 run
by hand with peak-to-peak readings added) now moves the output common mode from 0.738 to 0.762 V
while the supply passes 1.28 to 1.45 V, its least at the window's start and its most at its end
(25 mV peak to peak, against the 0.24 to 0.92 V ringing before), 35 mV from 1.03 to 1.28 V and 85 mV
from 1.45 to 1.71 V as it rises to 0.847 V (the run took 84 s in CI).

The same deck with low resistors and capacitors (ss, 1.71 V, -40 C, the case that rang for 22 us
before; run by hand in a clean folder with signoff's start-up file, 75 s) moves the output common
mode from 0.720 V at 1.03 V of supply to 0.745 V at 1.28 V, 0.764 V at 1.45 V and 0.850 V at 1.71 V
without one reversal above 1.0 V; its one dip, 53 mV and smooth, lies at 0.70 to 0.80 V of supply as
the devices turn on. `make startup-mc` on this circuit (10 mismatch runs at ss_cold, CI's tree of
ac5b452, 1,165 CPU-seconds in all on two cores) ends every run at 0.842 to 0.853 V (row limit 0.8 V).
Its waveforms, written by the same decks with the ramp copy's common mode added to the record and
run again by hand: above 1.6 V of supply no run moves more than 1.3 mV about its trend and none
reverses. Five runs never fall to VSS and rise monotonically through 1.28 to 1.45 V (0.736 to 0.778
V). In the other five (samples 2, 3, 5, 6 and 9) the output common mode falls to about 15 mV, at VSS,
when the supply passes 0.95 to 1.02 V, stays there, and returns to its level when it reaches 1.17,
1.22, 1.44, 1.38 and 1.48 V, within 1 to 2 us and with a few reversals on the way up; samples 2 and 3
are back before 1.28 V and rise monotonically from there, and sample 3 moves 5.8 mV about its trend
at 1.58 V. That is a second state of
the amplifier below the supply's range: the outputs held low until the start-up detector, whose
threshold sits 75 mV under the operating common mode, trips as the pair gains headroom. No run rings
within the specification's 1.71 to 1.89 V, and every run is at its level before 1.5 V. The ramp
bench's steps are at most 1 us, so a ringing at 10 MHz is seen only through the step control, which
shortened the steps to 0.3 us at each jump and nowhere else. What a radio team needs from this is in
the datasheet (power-up): at ss_cold the outputs' common mode is valid from about 1.5 V of supply.

**A start-up mismatch run that does not finish.** With three mismatch runs at tt the start-up bench's
second run passed signoff's 30-minute time-out, its ramp copy's supply between about 0.72 and 1.08 V. The
startup_cm row has no mismatch runs, so CI does not meet it; the cause is open. The 10 runs of `make startup-mc` at ss_cold, with both blocks drawn, all finished within 2 minutes each; the tt case is not run again.

**The residual's floor in the mismatch runs.** In several of the 30 mismatch runs at tt one decision
of the search lies within the simulator's error of its threshold, so the loaded code follows the
search's setting. Each run below is the same deck (CI's mismatch draw) with the search at four
settings and the residual read without bypass at reltol 1e-4, against reltol 1e-6 without bypass:

| run | bypass, chgtol 1e-13 (CI, e408f3f) | bypass, default chgtol (CI, fcb9c0f) | no bypass, chgtol 1e-13 | no bypass, default chgtol | reltol 1e-6, no bypass |
|---|---|---|---|---|---|
| 3 | 0.105 mV | 0.558 mV | | | 0.107 mV |
| 4 | 0.676 mV | 0.009 mV | | | 0.006 mV |
| 5 | 0.804 mV | 0.129 mV | 0.804 mV | 0.130 mV | 0.133 mV |
| 22 | 0.152 mV | 0.152 mV | | | 0.149 mV |
| 30 | 1.064 mV | 0.288 mV | 0.388 mV | 0.288 mV | 0.286 mV |

The default chgtol through the search agrees with the reference in four of these five runs, but CI
with it took 33.6 minutes and 213 CPU-minutes (the 33 calibration runs 129 minutes against 93), over
the budget, and it moved run 3 a step away from its reference. The bench therefore keeps chgtol
1e-13 through the search. Where a decision is this close to its threshold, the comparator's own
noise (0.065 mV rms) decides it in silicon, and every outcome seen lies inside the 2 mV limit (the
worst 1.064 mV), but the offset_residual_mc figure of such a run is the setting's draw, not a figure
under a tenth of the limit. The recorded comparisons of runs 22 and 3 hold at CI's setting.
In run 30 the filter output at the first strobe of each search (trim code 32) reads 0.381 and
0.314 mV at CI's setting against 0.397 and 0.375 mV at reltol 1e-6, 0.016 and 0.062 mV apart, and
the two settings decide both first comparisons the opposite way: both sit within those amounts of
the comparator's threshold, inside its own noise (both runs' waveforms compared strobe by strobe).

**CI over its time budget (three attempts, unmet).** CI on a fresh clone of ac5b452 with an empty
HOME on a quiet machine (nothing else running but the drawn blocks' own configurations) took 41.1
minutes on 8 cores and 260.8 CPU-minutes (user and system of `.ci/run`), against 30 and 200; every
configuration ended SIGNOFF PASS. The attempts: (1) the cuts of 0c42ca8 (one reading after done in
the mismatch runs, no record, no search in the tone) took 40f0ba4's 34.3 minutes and 227.7 to 29.4
and 212.8 (35b14c0); (2) the cuts of d165915 (the mismatch readings from 0.25 us after done, the runs
ending sooner) came with two settings that the floors needed, the tone at the default charge
tolerance (its figure read 1.8 dB low at chgtol 1e-13) and element 0's two unit readings at reltol
1e-5 (unit_repeat read 0.0322 % at the default against its 0.03 % limit), and the quiet run of
ac5b452 shows what they cost: the tone runs 36.2 to 61.8 minutes, the unit runs 23.6 to 39.2, the
cal runs 104.1 to 108.9; (3) element 0's readings at reltol 1e-5 for their last 150 ns only (run 17
at ss_cold by hand, CI's deck) read 0.0255 % against 0.0170 % and took 59.5 s against 52.4 s: no
gain. Analysis: signoff starts runs in the order of the locked rows, so the three tone runs start
after the 33 cal, 31 unit and 3 inl runs, 18 minutes into the run, and take 20.6 minutes each with
eight runs at once (the same deck alone took 893 s): wall time is about 18 + 21 minutes whatever the
other benches do. Eight runs at once also cost more CPU each: run 17's unit deck took 52 s alone and
85 s in CI, so the 260.8 CPU-minutes are about 170 of single-run time. To meet 30 minutes the
pre-tone runs would have to fall to about 96 CPU-minutes or the tone to under 10 minutes, and to meet
200 CPU-minutes about a quarter of all runs would have to go; no row, sample count or floor-bearing
setting may be cut, and the remaining knobs (the tone's 60 held words, the ramp's tolerance) are
worth under 2 % each. It stays in signoff/pending (ci-time) with this figure.
Since the locked rows put the tone runs and the flow first, a fresh clone of f11449b took 43.7 minutes
and 327.3 CPU-minutes (a first run of it 41.7 and 311.9): the tone runs end 23 to 28 minutes in and
the configuration 41.3 minutes in, about its CPU time over eight cores, so the order no longer sets
the time and only less CPU would. Against ac5b452 the front end's benches (flow 8.8, rtl_exact 0.6
minutes), the model's switching term (model 19.8) and cal and tone runs of 136.4 and 75.7 minutes
against 108.9 and 61.8, a rise not traced to its cause, added 67 CPU-minutes (README, ledger).
