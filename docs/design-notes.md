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
