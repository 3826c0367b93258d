# Real-number model

The model replaces every analog block of lunaquad by a short SystemVerilog module that works on event times and real values, and runs the control RTL (`lunaquad_control`) unchanged around them. `lunaquad_analog` joins the blocks as in the top-level netlist, and `lunaquad_model` adds the control logic. Nothing is sampled on a fixed time step. The filter is solved exactly between events, and the oscillator and dividers are one phase integrator that yields only the divided edges, so a full run of the testbench takes about 3 s of CPU.

Its parameters are measured block by block on the schematic at each corner by the model bench, described at the end.

## Equations

- **Loop filter**, differential half circuit. The states are the half voltages on C2 (vcp), on C1 behind R1, and on C3 behind R3 (the ring's control node). With `A` the nodal matrix of R1, C1, C2, R3 and C3 and a constant drive `u` (pump current into C2, minus `port_leak_a` at C3), `x(h) = m0 + m1 h + m2 exp(l2 h) + m3 exp(l3 h)`. One eigenvalue is zero because the half circuit has no DC path, and the other two come from a quadratic. The modal terms come from the residues of Sylvester's formula, computed once.
- **Common mode**, one capacitor `filter_ccm` per line. It ramps with the pump's common-mode current (`cm_charge_c` spread over the reset pulse, while both switches conduct) plus the CMFB current. The CMFB turns on when the common mode leaves `vcm_ref_v` by `cmfb_on_v`, drives `cmfb_i` toward the target, and turns off inside `cmfb_off_v`. Crossing times are solved from the ramps. `cmfb_force` holds it on.
- **Presets** park the pump, pull every half node to half the preset's vd and the common mode to `vcm_ref_v`, with a time constant of `preset_settle_s / ln(1.2 V / 1 mV)`.
- **Ring and dividers.** `f(vd)` is linear between the five table points of the band and extends the end segments. The ring phase is the integral of `f(2 v3(t))`, taken in closed form on pieces of at most 1 ns with the segment of the piece's midpoint. The terminal count is found by Newton's method on that integral. `mod` is loaded at each terminal count, and `fb` rises `div_delay_s` later.
- **PFD**, tri-state. Both flops clear `pfd_reset_s` after the lagging edge. A switch conducts once its pulse has lasted `pfd_dead_s` or the other edge has arrived, so errors below the dead zone move no net charge. `wide` rises `wide_window_s` after a leading edge and clears at the end of the first shorter pulse.
- **Pump.** `icp_up_<c>` flows into the half circuit while up conducts and `icp_dn_<c>` out of it while down conducts.
- **Bias.** The blocks start `bias_settle_s` after `pd` falls.

The model stops with `$fatal` when a closed loop puts either line outside `line_min_v` to `line_max_v` (a preset may hold it there), when `band`, `icp` or `mod` is unknown or `mod` exceeds 4, when a PFD pulse has no width, and when the ring frequency falls to zero. A parameter that is missing, repeated or not a plain number stops the run, both in `model/run.py` and in the model's own reader.

## Files

| File | Contents |
|---|---|
| `model/lunaquad_model_pkg.sv` | parameter file reader, trajectory arithmetic |
| `model/lunaquad_bias.sv`, `lunaquad_pfd.sv`, `lunaquad_charge_pump.sv`, `lunaquad_cmfb.sv`, `lunaquad_loop_filter.sv`, `lunaquad_ring.sv` | one block each |
| `model/lunaquad_analog.sv` | the analog blocks joined as in the netlist |
| `model/lunaquad_model.sv` | the analog blocks with the control RTL |
| `model/tb/lunaquad_model_tb.sv` | scenarios, writes a trace of edges and control values |
| `model/loop_figures.py` | measurements on the trace |
| `model/run.py` | build, run and figures |

The model files carry no `timescale` and every delay is in seconds, so they must be built with `--timescale-override 1s/1fs`. `model/run.py` also builds with `--unroll-count 1`, and the pure arithmetic functions are marked not to be inlined, because Verilator otherwise unrolls the parameter loops and inlines every call, which made a 173 MB build of 4 CPU minutes.

The logic bench reaches into the model by name (`dut.control`, the control nets of `lunaquad_model` such as `dut.band`, and `dut.analog.ring_vco.frequency` to shift the oscillator curve), so these names must stay.

## Running

```
.venv/bin/python model/run.py PARAMS OUTDIR
```

The script builds with Verilator in `OUTDIR/build` (no shared cache), runs the testbench, prints one `name = number` line per figure and writes `OUTDIR/step_3g2.json` (the step response at 3.2 GHz, for the loop bench), `OUTDIR/relock.json` and the logs.

## Scenarios

Every limit in the testbench is a count of reference cycles.

1. Cold start at rate 4, timed from `pd` falling, recorded until 300 cycles after `locked`. The table and STATUS are then read back.
2. A 0.5 ns reference phase step at each rate (rate 4 last), after 400 cycles in lock. The record holds 20 cycles before the step for the static error and 160 after it. Each step writes its rate, so the loop is always at the intended rate.
3. A long lock at 3.2 GHz, watched until the CMFB has turned on twice or for 200 000 cycles.
4. Relock under a band shift (case S1 of the design review's second round). Bands are calibrated cold, and rppd moves about 3% from −40 to 125 °C, so a band can drift out from under a stored target. Each of the 20 ordered rate changes (a, b) runs three times, once per shift set below. Every pair starts from its own reset and cold start at rate 0, changes to a and waits for lock, then changes to b. The shift is written into `dut.analog.ring_vco.frequency` together with the change to b. The change presets the control to mid, so the loop starts from the same state as after a slow drift. The frequencies are restored before the next reset.

| Shift set | Ring frequency after calibration |
|---|---|
| `nominal` | as calibrated |
| `up` | every `ring_f_<b>_<k>` times 1.03 |
| `down` | every `ring_f_<b>_<k>` times 0.97 |

A relock record runs until `locked` rises (at most 3000 cycles) and 300 cycles beyond, and never shorter than 1000 cycles. That leaves room for an entry that times out after 3 µs, a full sweep and the lock that follows. The testbench writes a `sweep` line whenever SETTLE is entered from any state but COUNT, so each record carries its number of sweeps. The cold start of the first pair of the nominal set is recorded too and printed as `cold_start_rate0_us`.

## Output lines

| Line | Meaning |
|---|---|
| `cold_start_us`, `cold_start_settled` | cold start at rate 4 from `pd` falling, and whether it settled in its record |
| `cold_start_rate0_us` | the same at rate 0 |
| `relock_us`, `relock_settled` | worst of all 60 changes, so never below `relock_nominal_us` |
| `relock_worst_shift`, `relock_worst_from`, `relock_worst_to`, `relock_worst_sweeps` | the worst change, its shift factor (1, 1.03 or 0.97) and its sweeps |
| `relock_nominal_us`, `relock_up_us`, `relock_down_us` | worst of each set of 20 |
| `relock_<set>_settled`, `relock_<set>_sweeps` | whether that worst settled, and the sweeps over the set |
| `peaking_db`, `peaking_db_<r>` | worst peaking over the rates, and that of each rate |
| `band_<r>`, `icp_<r>`, `table_valid_<r>`, `trim_ratio_<r>` | table entry of each rate and its trimmed gain over nominal |
| `cal_fail` | STATUS `cal_fail`, or any table entry invalid |
| `lock_vd_v`, `lock_vcm_v` | control at lock at 3.2 GHz |
| `cmfb_turn_ons`, `cmfb_interval_us`, `cmfb_interval_simulated` | time between CMFB turn-ons in the long lock |
| `cmfb_disturb_ps`, `cmfb_disturb_measured` | largest change of phase error over 300 cycles from a turn-on |
| `model_cpu_s`, `build_cpu_s` | CPU of the simulation and of the build |

`OUTDIR/relock.json` holds every change as `<set>_<from>_<to>` with its time and sweep count.

## Measurements

A lock time (cold start or relock) is the later of two instants:

- the first reference edge after which every cycle of the record has a phase error within 50 ps and an `fb` period within 100 ppm of the reference period, where the last 100 cycles must all qualify;
- the last rise of the logic's `locked`.

A record that never qualifies counts as its full length, with `cold_start_settled = 0` or `relock_settled = 0`.

The peaking comes from the phase step. The output phase is the input step minus the error, its first difference over the step is the impulse response, and the largest FFT magnitude (zero-padded to 8192 points) is the peaking.

`cmfb_interval_us` is simulated when two turn-ons fall in the long lock (`cmfb_interval_simulated = 1`), and otherwise comes from the common-mode charge per cycle and the CMFB window.

`trim_ratio_<r>` is the mean of `icp_up` and `icp_dn` at the chosen code, times the segment slope of the chosen band at the lock vd, over N and over 40 µA × 640 MHz/V / 32.

## Parameter measurement

The model bench measures every block at one corner, writes the parameter file and runs the model on it. The decks are in `benches/blocks.py`, which the loop bench can share, and the pure measurement functions (pulse widths, charges, dead zone, chain delay, filter fit, compliance, thresholds, settling) are in `measure/fit.py`, with known-answer tests in `tests/test_fit.py`. Every deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the figures belong to the corner and to the netlist that signoff hands over. Each block is driven by the bias cell and loaded by its next stage, and clocks enter through a source impedance with 50 ps edges.

```
signoff sim signoff/lunaquad.toml model --corner NAME --out FOLDER
python3 benches/model.py --params-only tests/cases/model_params_typical.txt
```

The first writes `model_params.txt` in the run folder and `model_run/step_3g2.json` with the model's step response. The second regenerates the typical set used by the logic bench, with a header that names the command and the corner, and deletes any earlier parameter file before it starts so that a run that stops early cannot leave an old file behind.

| Parameter | Run | Method |
|---|---|---|
| `ring_f_<b>_<k>` | `ring_lower`, `ring_upper` | Ring with both clock buffers on spine stubs, both dividers and the level shifter (5 fF in place of the counter's clock pin), control held by sources. Each point is parsed again (`alterparam`, `reset`) and runs from its own operating point, with a kick of 200 µA, 2.2 periods of start-up and one timed period, at 55 steps a period of the point before. |
| `port_leak_a` | `ring_lower` | Operating point at vd = −0.6, 0 and +0.6 V in band 4. Current drawn from `vtp` less current drawn from `vtn`, halved, so positive leaves `vtp` and enters `vtn`. The largest magnitude is kept. |
| `icp_up_<c>`, `icp_dn_<c>` | `pump_codes` | Operating points of the pump on the bias cell, lines held at `vcm_ref` ± vd/2 of the 3.2 GHz lock point. Each is the mean of the source on one line and the sink on the other. |
| `line_min_v`, `line_max_v` | `pump_codes` | Each line swept from its lock voltage down to 0 V and up to 2.5 V in 50 mV steps, with the other line at its lock voltage, for up and for down, at codes 0 and 15. The narrowest range in which the current stays within 10% of its value at `vcm_ref` is kept. Headroom is least at the largest current and leakage counts most against the smallest, so the middle codes lie inside. |
| `pfd_reset_s`, `cm_charge_c` | `pfd_pump` | PFD driving the pump at code 8, lines held at the lock point. Mean width of `up` and `dn` at half `vddd` over three coincident cycles, and the mean charge of the two lines per 10 ns cycle (positive raises the common mode). |
| `pfd_dead_s` | `pfd_pump` | Differential charge per cycle at `fb` offsets of ±2, ±10, ±30 and ±100 ps. The largest offset whose charge gains less than half the slope of the ±100 ps points, or 0 when there is none. |
| `wide_window_s` | `pfd_pump` | Offsets of ±2 ns. Time from the leading `up` or `dn` edge to the rise of `wide`, which is the pulse length at which `wide` rises. The phase error that raises `wide` is that time less the reset pulse, printed as `wide_error_ns`. |
| `div_delay_s` | `divider_ring`, `divider_count` | Ring I crossing to first-divider crossing in the ring deck, plus first-divider crossing to `fb` in a run of the second divider, level shifter and counter (N = 32) clocked by a source with the first divider's measured swing and edge behind 430 Ω. Each edge is traced back to the last edge of the stage before it. |
| `filter_*` | `filter_ac` | AC run of the netlist's `loop_filter` loaded by the ring's control stage (its tails without `vbn`, so it cannot oscillate), in differential and in common mode, 100 kHz to 100 MHz. C1, C2 and C3 come from a least-squares fit of I/(jω) on the line, zero-node and tuning-node voltages, and R1 and R3 from the RC time constants of the two voltage ratios. `filter_ccm` is the sum of the three capacitances of the common-mode fit. |
| `vcm_ref_v` | `bias_op` | Operating point of the bias cell. |
| `preset_lo_vd`, `preset_hi_vd`, `preset_settle_s` | `presets` | Pump on the filter and the ring's control stage, at the low preset from the operating point, switched to the high preset at 20 ns. Settling is to 1 mV of the final value. |
| `cmfb_on_v`, `cmfb_off_v`, `cmfb_i` | `cmfb_sweep` | DC sweep of the common mode with `force` held. The thresholds are where the four window comparators switch, referred to the lines and averaged over both sides. The current is the mean correction per line between the off and on thresholds. |
| `bias_settle_s` | `bias_settle` | Release of `pd` at 50 ns, 90 unit tails on `vbn`. Time until `vcm_ref`, `vbn`, both presets and the three reference currents stay within 1%. |

### Convergence settings

Every deck shunts each node with 1 TΩ (`rshunt`), which the operating points of the bias core need. It also sets a floor of about 0.6 pA on `port_leak_a`. The decks differ in their junction gmin and start guess:

| Runs | gmin | Start guess |
|---|---|---|
| `ring_lower`, `ring_upper`, `divider_ring` | 1e-11 | none |
| `presets` | 1e-11 | `.nodeset` of the bias core near its running state |
| `divider_count` | default | `.nodeset` of the bias core, and of the level shifter's inner nodes at half `vddd` |
| `bias_op`, `bias_settle`, `pump_codes`, `pfd_pump`, `filter_ac`, `cmfb_sweep` | default | none |

The reasons are these:

- Without the junction gmin the ring's balanced point is unstable at `slow_fast_rc`. Gmin and source stepping fail, and the transient operating point starts the ring oscillating and ends on a time step too small. With 1e-11 every one of the 40 ring points converges there.
- The pump decks keep the default gmin because with 1e-11 the pump's operating points at `fast` fall back to the transient operating point and fail at codes 7, 8 and 15. Where that fallback did pass it gave 43.28 µA at code 7 up against 42.15 µA from gmin stepping, so a DC current from the transient operating point should not be trusted.
- The level shifter's self-biased inverters make the `divider_count` operating point fragile. At `fast` it converged with the default gmin and failed with 1e-11 in release 0.2, so the deck keeps the default.
- A kick current held on at DC and released at 20 ps converged every ring point at `slow_fast_rc`, but at `fast` one point failed and the port current read 0.12 to 0.6 µA, so the ring decks keep the kick from rest.

Every deck runs once. Each transient that carries the ring, its buffers or a divider takes at most 4 ps a step (`CML_STEP`), because the CML edges take about 20 ps and longer steps stopped the kit's HBT model on a time step too small in the low bands. A deck that stops on an ngspice error fails the bench: the error lines of ngspice fail the deck, a ring point echoes a frequency only when its transient reached its stop time and both edges were found, and a missing value fails the bench, so a failed measurement never leaves an earlier value in place.

Each ring point also times the period that starts at 1.2 periods, one earlier than the measured one, and the bench prints the largest relative change as `ring_startup_change_pct`. It is 1.3% at typical and 2.4 to 2.7% at the other corners that ran, always at the first point of a band or at vd = +0.6 V, and below 0.13% elsewhere. The 2.2 periods of start-up may therefore leave an error near 1% at those points.

## Results

All figures below are from the model fitted to the schematic with wire loads, not to a layout.

Model bench runs, `signoff sim signoff/lunaquad.toml model --corner NAME --out FOLDER` (typical through `benches/model.py --params-only`):

| Corner | Folder | Result |
|---|---|---|
| typical | `build/model_params` | passed |
| slow | `build/fit2_slow` | passed |
| fast | `build/fit2_fast` | failed in `divider_count`, on the bench revision that ran it with gmin 1e-11 only |
| slow_fast_rc | `build/fit2_slow_fast_rc` | passed, on the earlier revision with gmin 1e-11 in every deck |
| fast_hot | `build/fit2_fast_hot` | passed |

The `fast` corner has not been run since `divider_count` was changed to try the default gmin first. The `slow_fast_rc` column is from the earlier revision. At `slow` that revision agrees with the final one within 0.002% in every parameter, but `slow_fast_rc` was not run again.

| Parameter | typical | slow | slow_fast_rc | fast_hot |
|---|---|---|---|---|
| `vcm_ref_v` (V) | 1.452 | 1.456 | 1.47 | 1.443 |
| ring, lowest and highest (GHz) | 1.06, 4.977 | 0.988, 4.081 | 1.452, 5.173 | 1.384, 5.661 |
| band at 3.2 GHz, its vd (V) | 5, −0.078 | 6, −0.272 | 3, 0.350 | 3, 0.368 |
| Kvco at 3.2 GHz (MHz/V) | 699.1 | 594.9 | 781.3 | 852.2 |
| icp code 8, up and down (µA) | 43.05, 43.05 | 37.31, 37.29 | 45.22, 45.26 | 47.33, 47.36 |
| line range (V) | 0.662 to 2.241 | 0.642 to 2.092 | 0.645 to 2.044 | 0.677 to 2.009 |
| PFD reset pulse (ps) | 210.2 | 243.1 | 161.4 | 166.4 |
| dead zone (ps) | 0 | 0 | 0 | 0 |
| `wide` pulse length, phase error (ns) | 1.009, 0.799 | 1.28, 1.036 | 0.997, 0.835 | 0.835, 0.669 |
| ring edge to `fb` (ps) | 449 | 625.1 | 608.3 | 367.2 |
| R1 (kΩ), C1 (pF) | 9.884, 45.05 | 11.08, 49.57 | 9.077, 40.57 | 9.077, 40.57 |
| common-mode C per line (pF) | 16.16 | 17.78 | 14.56 | 14.56 |
| preset settling to 1 mV (ns) | 157.1 | 220.1 | 216.1 | 205 |
| common-mode charge per cycle (fC) | −0.712 | −0.715 | −1.059 | −0.969 |
| bias settling (µs) | 0.358 | 0.423 | 0.346 | 0.271 |
| bench CPU (s) | 523.7 | 684.4 | 926.2 | 698.8 |

Model figures from the same runs:

| Figure | typical | slow | slow_fast_rc | fast_hot |
|---|---|---|---|---|
| `cold_start_us` | 14.26 | 14.97 | 14.37 | 14.35 |
| `relock_us` | 2.33 | 2.71 | 1.98 | 1.97 |
| `peaking_db` | 0.981 | 0.954 | 1.261 | 1.139 |
| `trim_ratio_0` to `_4` | 1.01 1.02 1.06 1.03 0.98 | 0.77 0.93 0.76 0.84 0.87 | 1.02 1.04 0.91 0.93 1.16 | 1.15 1.19 1.08 1.04 1.33 |
| `band_4`, `icp_4` | 5, 7 | 6, 8 | 3, 7 | 3, 7 |
| `cal_fail` | 0 | 0 | 0 | 0 |
| `lock_vcm_v` | 1.434 | 1.44 | 1.441 | 1.417 |
| `cmfb_interval_us` | 25.19 | 34.44 | 24.4 | 22.69 |
| `cmfb_disturb_ps` | 0.00072 | 0.00094 | 0.00068 | 0.00062 |

A later run of `model/run.py tests/cases/model_params_typical.txt build/model_plot`, with the RTL and model as they stand, repeats the typical column and adds:

| Figure | Value |
|---|---|
| `cold_start_rate0_us` | 14.63 |
| `relock_nominal_us`, `relock_up_us`, `relock_down_us` | 2.24, 2.07, 2.33 |
| worst change | rate 0 to 1 under the 0.97 shift, no sweep |
| sweeps in any relock set | 0 |
| `peaking_db_0` to `_4` | 0.964, 0.954, 0.925, 0.947, 0.981 |
| bands of rates 0 to 4 | 1 2 3 4 5, all at code 7 |
| `lock_vd_v` | −0.078 |
| `cmfb_turn_ons`, simulated | 2, yes |
| `build_cpu_s`, `model_cpu_s` | 33.8, 3.37 |

No relock on a fitted set has needed a sweep under either shift, because the re-centred band bank leaves a wide band margin. The cost of a stale entry shows on the synthetic drift set of the logic bench (band 5 ends 2.5% above 3.2 GHz, band 6 starts above it): under the down shift each of the four changes to rate 4 times out after 3 µs and sweeps again, and `relock_us` reads 16.27 µs. `tests/test_model_run.py::test_shift_out_of_band_costs_a_sweep` holds that answer.

The cold start is bounded by the loop's acquisition from the mid preset. The phase error decays with a time constant near 0.45 µs (R1·C1), and it starts larger the further the lock voltage lies from mid. The slow cold start at 14.97 µs lies close to the 15 µs stretch limit.

## Tests

- `tests/test_model.py` checks `relock_figures` on a known set of shifted relocks, including the same worst when the changes and shifts are given in reverse order, a sweep that makes its change the worst, and a change that never settled counting as its record.
- `tests/test_model_run.py` runs the model and checks every printed line, `relock_us` against the largest of its three parts and its entry in `relock.json`, the 60 entries there, the rate 0 cold start within the 15 µs stretch and the drift set's four sweeps under the down shift.
- `tests/test_fit.py` holds the known-answer tests of the measurement functions.

## Open points

- The CMFB model is symmetric and the ring frequency does not depend on the common mode, so `cmfb_disturb_ps` is zero up to rounding. A real disturbance needs a parameter that the fit does not give (CMFB mismatch between the lines, or the ring's common-mode sensitivity).
- The pump currents do not depend on the line voltage inside the compliance range.
- The `fb` pulse falls half a count after its rise, at the frequency of that moment. A band change that more than doubled the frequency within a count could hide an `fb` edge, which band steps of about 11% cannot do.
- The control-port current is below the shunt floor at every corner that ran, so `port_leak_a` is the floor (−0.6 pA) and not a leakage. The ring's control port has gates only.
- The second divider, level shifter and counter are clocked by a source that copies the first divider's swing and edge, not by the first divider itself.
- The PFD and pump gain at `slow_fast_rc` (68.1 µA) lies well above the other corners (45 to 49 µA), while the pump currents agree. It comes from the dead-zone fit on the earlier bench revision and has not been checked.
- The bench takes 9 to 15 CPU minutes a corner. The ring points take 55 to 65% of it and the pump sweeps 11 to 17%. A shorter ring start-up would change the frequency by up to 2.7%, so no cut was made.
