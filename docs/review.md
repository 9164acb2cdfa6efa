# Review table

Each finding of the design review of the architecture, and each case of the second review of the
plan, with the change it brought and the test or run that covers it. "Run" means a row that
`signoff run` judges in CI unless it says otherwise.

## Design review of the architecture

| id | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| R1 | The tone record started at the tone's onset | The tone pattern holds mid-scale until word 181, after done, and the record is the last 1024 of 1237 words, so 32 words settle first | tone bench (tone_sndr_typical, tone_sndr); tests/test_sndr.py: a slow leading ringing spoils the first 1024 samples and leaves the last 1024 unchanged | covered |
| R2 | DC was inside the band | The SNDR measurement drops bins 0 to 4 (the window's DC lobe) | tests/test_sndr.py: adding DC leaves the figure unchanged | covered |
| R3 | Array headroom and filter noise excluded each other in a voltage-mode filter | Current-input multiple-feedback filter: the array's current enters the summing nodes, held at the virtual ground at DC; RL carries the common-mode 320 uA | inl rows at every corner (codes 0 and 32 included); loop bench, with the transistor array, bias and trim DAC as the filter's load; its .noise prints noise_uv (differential output noise in 2.5 MHz of the filter with the array, bias and trim DAC) | covered |
| R4 | A low crossing turned both NMOS switches off | Each element has its own register with a cross-coupled slave, so both phases leave together, and drivers with a strong pull-up and a weak pull-down: the rising gate leads the falling one by about 0.12 ns at tt | tone bench prints h2_dbc and h3_dbc | covered |
| R5 | The trim range must hold the offset plus the comparator's offset | Comparator offset sigma below 1 mV, trim range above 14 mV at every corner, sat flag in the logic | calpath bench (logic, comparator and trim DAC around a bench stand-in for the filter); recorded run `make trim-edges` at ff_hot with the untrimmed offset at +-10.5 mV and a comparator offset of +-3 mV forced (its sign follows SWAP, as the offset behind the swap switches does): residual 0.058 mV in all four runs, sat low; the review's own case (+12 mV, -5.5 mV) ends with sat raised and 1.56 mV; the logic bench (row logic_bench) raises sat with done still rising for offsets of +-16.5 and +-20 mV and for +-15 mV with a comparator offset of +-1.2 mV, where only one search reaches the edge | covered |
| R6 | A truncating quantizer moved the offset once the signal started | Rounding quantizer y = (v + 1024) >> 11 | tests/test_modulator.py: the mean of y - 16 - din/2048 of a zero-mean tone stays within 1e-3 level; the model prints the DC during the tone against mid-scale in each of its 90 runs: 0.018 to 0.025 mV (CI run of 0105c0a) | covered |
| R7 | Both searches strobed on one phase of the mid-scale alternation | One extra cycle between the searches | cal bench with 30 mismatch runs (offset_residual_mc); the logic bench (row logic_bench) checks in each of its 239 calibrations that search A's six strobes fall on one phase and search B's on the other; the planted fault gap_dropped (the idle cycle removed) fails it | covered |
| R8 | CI time overran 30 minutes | Per-run budgets, faults aimed at short benches | CI duration is recorded in the README's results | recorded |
| R9 | The SNDR budget did not reach the stretch | Thermal noise budget -74 dBc all-in, an RC filter on VBN | loop bench's noise_uv (filter, array, bias and trim DAC: 24 uV at mid-scale, 58 uV at codes 0 and 32 at tt, where the bias noise no longer cancels); the model prints its noise and mismatch shares in each of its 90 runs: noise -76.7 to -74.0 dBc (a .noise estimate, 23 to 24 uV rms in band), mismatch -85.4 to -76.0 dBc, against quantisation at -62.1 to -61.6 dBc; the model's SNDR 61.2 dB worst meets the 60 dB stretch (CI run of 0105c0a) | covered |
| R10 | The calibration residual was understated | Residual budget 1.25 mV against 2 mV | cal bench at every corner and in 30 mismatch runs; the logic bench sweeps the offset over 32 points across one trim step and 37 across the range, with comparator offsets of both signs: the residual stays within one trim step (largest 1.000 step where both thresholds fall exactly on a code) | covered |

## Second review of the plan

| case | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| 1 | The amplifier's common mode could latch low at power-up | A common-mode detector in the amplifier pulls the first-stage outputs down while the output common mode is low, and is off in operation | startup bench, row startup_cm at every corner: release from the held low state, and a 1 ms supply ramp from zero | fixed |
| 2 | Nothing held the modulator at mid-scale during calibration | The modulator's enable input: while it is low, din is forced to 0 and the error delays are held at zero, so y = 16 exactly; the modulator is enabled by done | tests/test_modulator.py: a nonzero din and a nonzero error state while enable is low give y = 16 every cycle | fixed |
| 3 | The tone frequency was open, so distortion could fall out of band | The tone is at bin 41 of 1024 (0.80 MHz), so H2 and H3 fall in band | tone bench; tests/test_patterns.py; the model must use the same tone (signoff/pending) | fixed |
| 4 | Data changed on the edge that closed the array's latches | Each element's register is a master latch, open while CLK is low, ahead of the slave open while CLK is high; the static benches clock each code in with one pulse | inl and unit benches use pulsed codes; the tone bench skews its 32 data lines over 2 ns | fixed |

## Review of the first landing

| id | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| L1 | The simulator's tolerance, not mismatch, set the sub-millivolt figures | Tolerances set where each figure is read: the unit and inl benches without bypass after 3 us, a looser charge tolerance only over each code's edges, levels read 440 ns later; the cal and powerup benches with bypass and chgtol 1e-13 up to done and the residual read without bypass at reltol 1e-4; the unit run reads element 0 twice and the cal run reads the residual twice | rows unit_floor (at most 0.05 % at ss_cold), unit_repeat (at most 0.03 % in the 30 runs) and cal_repeat (at most 0.1 mV at every corner); recorded comparisons in docs/design-notes.md, section Numerical floor (unit at ss_cold, inl at tt, cal runs 22 and 3 at tt against reltol 1e-6: 0.003 and 0.002 mV, tone at tt against reltol 1e-5: 0.47 dB) | partly covered: in several of CI's 30 mismatch runs one decision lies within the simulator's error of its threshold and the loaded code follows the search's setting (runs 3, 4, 5 and 30 against reltol 1e-6; the default chgtol, which matched runs 4, 5 and 30, put CI over its budget and moved run 3), so the residual's floor is not shown in those runs (docs/design-notes.md, Open) |
| L2 | The power-up sequence was not covered | The powerup bench: IREF ramps with the supply and reset is released as the ramp ends, the calibration logic acting | powerup bench, rows powerup_residual (at most 2 mV) and powerup_cycles (at most 160) at every corner; the sequence is stated in the README | covered |
| L3 | Trim zero was half an LSB off | One more trim unit always steered to VGN behind a held-on switch the size of bit 0's | trim bench, row trim_zero (within +-0.05 LSB) at every corner | fixed |
| L4 | Phase margin was measured at mid-scale only, with 20 fF for the comparator | The loop bench runs codes 16, 1 and 31, with the comparator subcircuit (its bias from IBCMP) as the outputs' load, and prints the worst | rows ota_pm and cmfb_pm at every corner, worst over the three codes | fixed |
| L5 | Benches with no row were never run | Project rows on the short benches | trim_range and trim_zero (trim), comparator_offset (sigma of 30 runs at tt), comparator_decide, comparator_swap and comparator_noise (comparator), calpath_residual, calpath_cycles and calpath_sat (calpath), at every corner unless named | fixed |
| L6 | Rail drop in the drawn array is invisible to a capacitance-only extraction | A metal4 VSS plate over the whole array, fed along its top edge, with the arithmetic beside the layout script (8 uV between the top and bottom rows at 640 uA; each half's own path is the same in all 64 halves) | layout/dac_array.py's rail arithmetic; array_sigma on the extracted array (signoff/dac_array.toml) and unit_sigma with the array extracted | covered |
| L7 | Extraction renames a drawn cell's inner nets | dac_array is the sources and cascodes alone; latches, drivers and switches stay in the schematic cell dac_switches, whose inner nets keep their names | skew and loop rows run with the array extracted (array_skew, ota_pm, cmfb_pm) | fixed |
| L8 | CI grows past its budget | Bypass and chgtol 1e-13 through the calibration search, the static benches' edges at a looser charge tolerance with 10 settling periods and one lead pulse, the tone at chgtol 1e-13, the comparator's 30 runs from the bisection alone | CI's time and CPU time recorded in the README | met on a clean clone of e408f3f: 26.5 minutes on 8 cores, 168 CPU-minutes (the calibration's 33 runs 94); the search at the default chgtol (fcb9c0f) took 33.6 minutes and 213 CPU-minutes and was taken back (L1); with the model, agree and flow benches CI on 0105c0a took 37.4 minutes and 242 CPU-minutes, the same calibration decks 45 % more CPU than on e408f3f: not met there (signoff/pending) |
| L9 | The bias mirror starved the amplifier at ss_cold | An lvt reference leg at l = 8 um, cascoded like the replica, and a start-up follower for the dead state that the cascoded leg brought | row bias_ibota (within 1 % of 20 uA) at every corner, printed by the loop bench; startup_cm at every corner | fixed |
| L10 | The start-up bench loaded the filter with NMOS sinks in place of the array | Both starts (release from the held low state, a 1 ms supply ramp) run the whole top cell: bias mirror, array, switches, trim DAC and comparator | row startup_cm at every corner | fixed |
| L11 | The main job did not install what it runs | The Makefile checks the tools first and makes a virtual environment in build/venv with the project's packages (numpy, pytest, matplotlib) before any target that needs it | `make main` on a fresh clone of f24d6e4 with an empty HOME: it made build/venv, ran the tone (62.3 dB at tt) and wrote the spectrum, in 22 minutes; `make test` is CI's own command, run by .ci/run on a clean clone with an empty HOME | fixed |
