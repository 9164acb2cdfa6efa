# Review table

Each finding of the design review of the architecture, and each case of the second review of the
plan, with the change it brought and the test or run that covers it. "Run" means a row that
`signoff run` judges in CI unless it says otherwise.

## Design review of the architecture

| id | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| R1 | The tone record started at the tone's onset | The tone pattern holds mid-scale for 60 words (the bench no longer calibrates: the trim is held at zero), and the record is the last 1024 of 1116 words, so 32 words of tone settle first | tone bench (tone_sndr_typical, tone_sndr); tests/test_sndr.py: a slow leading ringing spoils the first 1024 samples and leaves the last 1024 unchanged | covered |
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
| L1 | The simulator's tolerance, not mismatch, set the sub-millivolt figures | Tolerances set where each figure is read: the unit and inl benches without bypass after 3 us, a looser charge tolerance only over each code's edges, levels read 440 ns later, element 0's two readings at reltol 1e-5; the tone bench with bypass at the default chgtol; the cal and powerup benches with bypass and chgtol 1e-13 up to done and the residual read without bypass at reltol 1e-4; the unit run reads element 0 twice and the cal run reads the residual twice | rows unit_floor (at most 0.05 % at ss_cold), unit_repeat (at most 0.03 % in the 30 runs) and cal_repeat (at most 0.1 mV at every corner); recorded comparisons in docs/design-notes.md, section Numerical floor (unit at ss_cold, inl at tt, cal runs 22 and 3 at tt against reltol 1e-6: 0.003 and 0.002 mV, tone at tt against reltol 1e-5: 0.47 dB, 1.79 dB once dac_switches and the comparator were drawn at chgtol 1e-13, 0.06 dB at the default chgtol that the bench now runs, with neighbouring settings within 0.53 dB; unit run 17 at ss_cold: element 0's readings at reltol 1e-5 read 0.0170 % against 0.0149 % with the whole run at 1e-5) | partly covered: in several of CI's 30 mismatch runs one decision lies within the simulator's error of its threshold and the loaded code follows the search's setting (runs 3, 4, 5 and 30 against reltol 1e-6; the default chgtol, which matched runs 4, 5 and 30, put CI over its budget and moved run 3), so the residual's floor is not shown in those runs (docs/design-notes.md, Open) |
| L2 | The power-up sequence was not covered | The powerup bench: IREF ramps with the supply and reset is released as the ramp ends, the calibration logic acting | powerup bench, rows powerup_residual (at most 2 mV) and powerup_cycles (at most 160) at every corner; the sequence is stated in the README | covered |
| L3 | Trim zero was half an LSB off | One more trim unit always steered to VGN behind a held-on switch the size of bit 0's | trim bench, row trim_zero (within +-0.05 LSB) at every corner | fixed |
| L4 | Phase margin was measured at mid-scale only, with 20 fF for the comparator | The loop bench runs codes 16, 1 and 31, with the comparator subcircuit (its bias from IBCMP) as the outputs' load, and prints the worst | rows ota_pm and cmfb_pm at every corner, worst over the three codes | fixed |
| L5 | Benches with no row were never run | Project rows on the short benches | trim_range and trim_zero (trim), comparator_offset (sigma of 30 runs at tt), comparator_decide, comparator_swap and comparator_noise (comparator), calpath_residual, calpath_cycles and calpath_sat (calpath), at every corner unless named | fixed |
| L6 | Rail drop in the drawn array is invisible to a capacitance-only extraction | A metal4 VSS plate over the whole array, fed along its top edge, with the arithmetic beside the layout script (8 uV between the top and bottom rows at 640 uA; each half's own path is the same in all 64 halves) | layout/dac_array.py's rail arithmetic; array_sigma on the extracted array (signoff/dac_array.toml) and unit_sigma with the array extracted | covered |
| L7 | Extraction renames a drawn cell's inner nets | dac_array is the sources and cascodes alone; latches, drivers and switches stay in the schematic cell dac_switches, whose inner nets keep their names | skew and loop rows run with the array extracted (array_skew, ota_pm, cmfb_pm) | fixed |
| L8 | CI grows past its budget | Bypass and chgtol 1e-13 through the calibration search, the static benches' edges at a looser charge tolerance with 10 settling periods and one lead pulse, the tone at chgtol 1e-13, the comparator's 30 runs from the bisection alone | CI's time and CPU time recorded in the README | met on a clean clone of e408f3f: 26.5 minutes on 8 cores, 168 CPU-minutes (the calibration's 33 runs 94); the search at the default chgtol (fcb9c0f) took 33.6 minutes and 213 CPU-minutes and was taken back (L1); with the model, agree and flow benches CI on 0105c0a took 37.4 minutes and 242 CPU-minutes, the same calibration decks 45 % more CPU than on e408f3f: not met there (signoff/pending) |
| L9 | The bias mirror starved the amplifier at ss_cold | An uncascoded lvt PMOS reference leg at l = 8 um (XMP0, fed by two 7 um halves mirrored from VBN) with lvt outputs 1.5 % narrower than the diode's share; no start-up follower: the leg's sink is uncascoded so that no loop through VBC can hold the mirror off (a cascoded leg with a follower was tried and taken back, docs/design-notes.md, A dead state in the bias mirror) | row bias_ibota (within 1 % of 20 uA) at every corner, printed by the loop bench; startup_cm at every corner | fixed |
| L10 | The start-up bench loaded the filter with NMOS sinks in place of the array | Both starts (release from the held low state, a 1 ms supply ramp) run the whole top cell: bias mirror, array, switches, trim DAC and comparator | row startup_cm at every corner | fixed |
| L11 | The main job did not install what it runs | The Makefile checks the tools first and makes a virtual environment in build/venv with the project's packages (numpy, pytest, matplotlib) before any target that needs it | `make main` on a fresh clone of f24d6e4 with an empty HOME: it made build/venv, ran the tone (62.3 dB at tt) and wrote the spectrum, in 22 minutes; `make test` is CI's own command, run by .ci/run on a clean clone with an empty HOME | fixed |

## Review of the second landing

| id | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| M1 | The review table described a bias mirror that the netlist no longer has | L9 above now says what spice/bias_mirror.spice holds: an uncascoded lvt PMOS leg at l = 8 um and no start-up follower | this table read against spice/bias_mirror.spice | fixed |
| M2 | The loop bench depended on Newton from starting points inside the switches and the comparator | The loop bench holds each element's slave output S<k> (a port of dac_switches) with a source in the element's state, the clock low; it reads the code back from the currents at the switches' ports IOP and ION and voids a run whose code or data differ; no starting point lies inside the switches or the comparator (its preamplifier's starting points sit on its ports PA and PB, refreshed from each code's first operating point, which was what failed at the crossing) | rows ota_pm, cmfb_pm and bias_ibota at every corner with both blocks extracted; the crossing ss, 1.71 V, -40 C with low resistors and capacitors run by `signoff sim signoff/crossings/houvex.toml loop --corner ss_low_rc`: 70.7 deg, 68.3 deg, 19.90 uA (the pending row removed) | fixed |
| M3 | The trim bench's range read 13 % low | The trim bench runs the trim DAC in the real filter (amplifier, load, the array at mid-scale as two 320 uA sinks) and reads all 64 codes at the differential output against the trim DAC's bias off; it prints the transresistance rtrim_ohm (1778 Ohm at tt against 1562 for R2 + R3) | rows trim_range, trim_range_cold_low_res and trim_zero on the output-referred figure; the planted fault trim_msb_short still fails trim_zero (-10.7 LSB) | fixed |
| M4 | Start-up at low supply was not understood | Explained and mended: below about 1.6 V at ss_cold the input pair cannot carry the loads and its current follows the input common mode, a positive common-mode path stronger than the common-mode feedback (the loop bench found +34 and +33 dB of that sign at 1.3 and 1.4 V), and the start-up node on 13 Mohm closed a 9 to 14 MHz limit cycle; the start-up's current now goes through a diode and its mirror (SU at 1/gm) with its threshold raised to 0.77 V at ss_cold | `signoff sim signoff/houvex.toml loop --corner ss_cold --at vdd=1.3,1.4,1.5,1.6`: output common mode 0.741 to 0.787 V, no common-mode crossover below 1.6 V, 60.5 deg at 1.6 V; rows startup_cm, startup_cm_low_supply and the common-mode margin in CI of 466e191 ; the start-up bench's 1 ms ramp at ss_cold read by hand: 25 mV of common-mode movement over 1.28 to 1.45 V, no ringing; the same ramp with low resistors and capacitors read by hand: monotonic from 1.0 V of supply, 0.720 to 0.850 V; `make startup-mc` (10 mismatch runs at ss_cold, ac5b452): every run ends at 0.842 to 0.853 V, and their waveforms read by hand show no ringing from 1.6 V on, five runs held at VSS below the supply range until 1.17 to 1.48 V (docs/design-notes.md, Open) | covered |
| M5 | The main job gave no sign of life | `make main` says what it runs and how long it takes before it starts, and prints the tone deck's progress line every 5 us of circuit time while the run goes on | `make main` on a fresh clone of 33d9ab8 with an empty HOME, beside a CI run: it made build/venv, said what it runs and how long, printed a progress line every 5 us of circuit time, and wrote the spectrum (61.0 dB) after 22.9 minutes (16.7 CPU-minutes) | fixed |
| M6 | The model misses the circuit's dynamic error | The model carries the switches' transition charges from a short block run of the extracted array and dac_switches at each run's corner and sample (benches/model_switches.sp): rise, fall, stay, and the toggle part that DWA folds at mid-scale (0.043 fC at tt, -94.6 dBc); the filter's distortion measured and left out (the filter alone within 0.07 dB of the model's biquad on the tone's words; H3 -85.7 dBc worst at 0.8 MHz) | the model on the tone bench's 1024 words at tt: 62.92 dB with the term, 62.88 dB without, against 62.95 dB on the transistors (CI of 466e191), by hand with the model bench's tone_record_sndr_db; the sndr_model rows in CI | covered |
| M7 | CI was over its budget, and each drawn block adds to it | Where a run's time goes was measured first; the first profiles (22 s of netlist expansion a cal run, 41 % more device evaluation with the logic) were made without the kit's start-up setting, and with it a run pays about 3 s before its first time point and the logic costs nothing measurable, so the cost is the transient itself (a mismatch cal run: 64 % of its iterations in the search). Cut what no row reads: the 30 mismatch cal runs end after one four-period reading, read from 0.25 us after done and end 0.5 us after it (the repeat and the power are read at the corners); the powerup runs read the same way; the tone bench runs without the search. The drawn blocks' configurations run at the lowest priority beside the whole circuit's. No row, sample count or judged tolerance was cut; the tone's charge tolerance and element 0's unit readings were tightened for their floors | CI on a fresh clone of f11449b with an empty HOME on a quiet machine: 43.7 minutes on 8 cores, 327.3 CPU-minutes; ac5b452: 41.1 minutes, 260.8 CPU-minutes; 35b14c0: 29.4 minutes, 212.8 CPU-minutes; three recorded attempts and the analysis in docs/design-notes.md (Open); the ledger in the README | not met after three attempts (signoff/pending, ci-time) |
| M8 | The transistors' residual is wider than the search's arithmetic and than the model's calibration | not built here: the strobe-by-strobe comparison and the digital half step come later | none yet | open |

## Review of the plan beyond the specification

| id | finding | fix in the design | test or run | status |
|---|---|---|---|---|
| P1 | Drawing a block removes the inner nets that benches probe, set or cut | Before drawing, each net a deck probed inside dac_switches or the comparator became a port or is read at one: S0 to S31 (each element's slave output) and PA, PB (the preamplifier's outputs), left open one level up and labelled in the drawn top cells; the loop bench sets the switches' states at S<k> and reads the code at IOP and ION, the start-up bench reads S<k> one level up, the skew and switches benches read each element's instant at its port C<k>, the comparator bench reads the preamplifier's gain and noise at PA and PB, and the model's comparator and block decks set starting points only on PA and PB. No bench names an inner net of dac_switches or the comparator (searched in benches/). The filter is not drawn here, so its cut at lpf_rc and at CMS stays as it is | every row that read an inner net runs with both blocks extracted (array_skew, ota_pm, cmfb_pm, bias_ibota, startup_cm, comparator_offset, comparator_decide, comparator_swap, comparator_noise, calpath_*, the model rows); the layout fault ckp_leaf_via is caught by LVS, its own check | covered for dac_switches and the comparator |
| P2 | CI was already over its budget and the plan adds to it | The ledger is kept in the README from the CI run's own folders; the cuts of M7 landed before the blocks were drawn, the instants are read on mid-scale edges (16 each way at once), the comparator's uncancelled offset comes from the trip-point runs, and one cal run and one tone run were timed with dac_switches extracted before the comparator went in (cal 240 s at tt and 205 to 224 s for two mismatch runs against about 195 s before; tone 16.8 CPU-minutes against 12.6) | CI's time and CPU time with the per-bench ledger in the README (CI of f58a3db); switch_spread's 30 runs sum to 8.8 minutes of run time in that CI (5.0 on a quiet machine), comparator_uncancelled's to 5.3, over the 5 CPU-minutes aimed at for a block-alone bench under CI's load | recorded; the budget is not met (M7) |
| P3 | A rising-edge d register races the elements' master latch | houvex_digital launches d from a falling-edge register behind the rising-edge DWA register; its SDC times d against the elements' capturing edge with their setup and hold from `make switches-timing` (0.3 and 0.4 ns at ss_cold, asked as 0.5 and 0.6 ns) | rtl_exact counts d changes on rising edges (0), and the planted fault d_rising_launch fails it; the flow's timing of d (flow_slack_slow, flow_slack_fast) | covered |
| P4 | Power-down cannot reach 1 uA by cutting bias currents alone | not built here: power-down comes after the filter is drawn | none yet | open |
| P5 | A recalibration re-enters a state machine that only reset initialises | One synchronous start for reset release and cal_req sets every register as reset does; cal_req synchronised by two flops, edge-detected and taken only while done is high; the modulator holds mid-scale with its state cleared until done rises | the logic bench's from-reset checks on 161 requests (on the cycle of done, one and seven cycles after, held high, back to back, before done, reset during a recalibration): logic_bench and logic_reset; the calpath bench's recalibration after a 3 mV step, row calpath_recal_residual at every corner | covered |
