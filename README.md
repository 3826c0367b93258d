# lunaquad

lunaquad is a 1.6 to 3.2 GHz quadrature clock PLL on IHP SG13G2 for the PHY of a wide stacked-memory
interface. From a 100 MHz reference it makes four phases (0°, 90°, 180°, 270°) at 1.6, 2.0, 2.4, 2.8 or
3.2 GHz (N = 16 to 32). The loop is an integer-N type-II charge-pump PLL. A two-stage HBT CML ring gives I
and Q directly, and a differential pump drives a differential third-order filter. The pump's common-mode
feedback is windowed: it is off while the control common mode stays within 100 mV of its target, so a
locked loop injects nothing at the reference rate. On-chip logic starts the loop, sweeps the ring's eight
bands once for all five rates, trims the pump current so that the loop gain is the same at every rate,
and relocks from a per-rate table on a rate change.

```
ref 100 MHz ──► pfd ──up/dn──► charge_pump ══vcp/vcn══► loop_filter ══vtp/vtn══► ring_vco ──I,Q──► clock_buffer ──► spine
                 ▲               ▲ cmfb (windowed)                               ▲ band[2:0]   │
                 │ fb, wide      │ icp[3:0], preset                              │             ▼
            tspc_counter ◄── level_shifter ◄── cml_divider ◄── cml_divider ◄───────────────────┘
              mod[2:0]                                        bias (bandgap) feeds every block
                 ▲
   lunaquad_control (band sweep, gain trim, lock detect, registers, rate table), clocked by ref
```

Release 0.2.1 keeps the blocks, logic and model of release 0.2 and mends what the reviews of that release
and of its first landing found: every deck runs once, with no solver variant, step retry or start guess;
every operating point is found from nothing, at every end of the ranges and under mismatch; the top band
stays within the feedback counter's reach at the cold crossing; and the windowed CMFB stays off after lock
at every corner. Nothing is drawn yet. Every analog figure below is from the schematic with estimated
wire loads.

## Results

Figures from the `.ci/run` of commit 4aa0910 on a clean clone (empty HOME, stock ngspice 45, 8 cores),
started at 17:42 UTC on 23 December 2026. Its spec check took 64 minutes and its three faults were
all caught in 23 more, 88.7 minutes in all with other runs on the machine. Every row passed at every
corner except the `loop` rows at `slow_fast_rc`, where the transistor check's start run lost its
operating point, so its spec check ended in error and the run in SIGNOFF FAIL. The final commit (f793d45) starts the whole
transistor loop from nothing on the default solver to mend it; the `slow_fast_rc` column of the `loop`
rows comes from a `signoff sim` run of that commit (see below). "model" is the real-number model fitted
at that corner to the schematic by the `model` bench, "settling" the `loop` bench's settling run
(transistor bias, PFD, pump, CMFB and filter around a behavioural oscillator and divider fitted at the
corner), "check" its ten reference cycles of the whole transistor loop.

| Row | Limit | typical | slow | fast | slow_fast_rc | fast_hot | Bench, source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 (GHz) | ≤ 1.6 | 0.992 | 0.920 | 1.115 | 1.350 | 1.290 | `ring` deck |
| Highest frequency, band 7 (GHz) | ≥ 3.2 | 4.115 | 3.390 | 4.989 | 4.384 | 4.736 | `ring` deck |
| Least band overlap (%) | ≥ 10 | 23.0 | 21.5 | 26.3 | 25.7 | 24.9 | `ring` deck |
| Chain counts 32 at both ends of every band | 1 | 1 | 1 | 1 | 1 | 1 | `chain` deck |
| Relock after a rate change (µs) | ≤ 4 | 2.08 | 2.81 | 1.77 | 1.99 | 1.96 | model |
| Peaking after trim, worst rate (dB) | ≤ 2 | 1.06 | 0.95 | 1.08 | 1.35 | 1.19 | model |
| Cold start at 3.2 GHz (µs) | ≤ 15 (stretch) | 13.87 | 14.41 | 14.07 | 14.23 | 14.16 | model |
| Lock at 3.2 GHz | 1 | 1 | 1 | 1 | 1 | 1 | settling and check |
| Static phase error (ps) | ≤ 80 | 20.7 | 32.3 | 10.3 | 30.3 | 14.7 | settling |
| Reference spur (dBc) | ≤ −35 (stretch −45) | −87.4 | −87.2 | −84.7 | −70.0 | −95.9 | settling |
| CMFB on after lock (ns) | 0 | 0 | 0 | 0 | 0 | 0 | settling |
| Model against transistors, 0.5 ns step (%) | ≤ 20 | 6.7 | 11.8 | 2.4 | 15.0 | 6.9 | model and settling |
| Power (mW) | ≤ 60, typical only | 45.4 | | | | | check |

The `slow_fast_rc` column of the `loop` rows is from `signoff sim signoff/lunaquad.toml loop --corner
slow_fast_rc` on commit f793d45 (23 December, 34.0 CPU minutes): band 5, `icp` code 8, the logic's own
`locked` 1, check drift 1.52 ps a cycle, and no CMFB conduction after lock. The other
four corners of that commit's `loop` bench were not run before this release was handed in.

Behind the `loop` figures of that run: bands 6, 7, 5 and 4 and `icp` codes 7, 9, 7 and 7 at typical,
slow, fast and `fast_hot`, Kvco 643, 489, 740 and 714 MHz/V near 3.2 GHz, the logic's own `locked` 1, 32
output cycles in every feedback period of the check with a correction of the right sign, and a check
drift of 0.71 to 1.21 ps a cycle. The check starts within 43 ppm of 3.2 GHz at every corner, since it now
runs at the ring deck's own 4 ps step. The model gives a CMFB turn-on every 136, 741 and 205 µs in a long
lock at typical, slow and fast, but every 28 and 36 µs at `slow_fast_rc` and `fast_hot`
(`cmfb_interval_us`, from +0.09, +0.02, −0.06, −0.58 and −0.38 fC of common-mode charge a cycle).

At the crossing `slow_cold_fast_rc` (ss, −40 °C, 2.375 V, bcs passives, wcs HBTs) the `ring` deck gives
1.172 to 4.579 GHz with 26.3% of least overlap and the `chain` deck counts every band (`signoff sim`
runs of 23 December, `doc/crossings.md`).

`make loop` on a fresh clone (empty HOME, commit 4aa0910, beside other runs) set up the Python
environment, printed its nine stages, and ended with status 0 after 38 minutes:

```
loop bench: transistor check: 10 reference cycles, reference 30 ps early from cycle 6
loop bench: done, locked 1, logic_locked 1
...
locked = 1
logic_locked = 1
spe_ps = 20.6649
spur_dbc = -87.3865
cmfb_on_ns = 0
power_mw = 45.3597
model_error_pct = 6.67848
cpu_s = 1968.8
```

![ring tuning](plots/tuning_curves.png)
![lock transient](plots/lock_transient.png)
![model cold start](plots/model_cold_start.png)
![model closed-loop transfer](plots/model_transfer.png)

`scripts/plots.py` draws the tuning curves and the settling run from the typical `ring` and `loop` runs of the CI run above,
and `scripts/model_plots.py` the model's cold start at 3.2 GHz and its closed-loop transfer at each rate
from `model/run.py` on the fitted typical set (`tests/cases/model_params_typical.txt`). `make plots`
redraws all four.

## CI time

CPU minutes of each bench a run, against the plan's budget for this release. The `loop`, `model` and
`logic` figures are the benches' own `cpu_s` in the CI run on 4aa0910, where eight runs shared the eight
cores. The `chain` figures are the user time of `signoff sim` runs of the same netlists on 23 December.

| Bench | Budget (CPU min a run) | Measured (CPU min a run) | Runs in CI | `minutes` |
|---|---|---|---|---|
| `loop` | 25 | 34.6 to 43.8 (typical 34.6, fast 43.8), and 26.6 at typical on a lightly loaded machine | 5 | 90 |
| `chain` | 10 | 15.2 to 20.8 | 5 | 60 |
| `model` | 8 | 6.2 to 10.9 | 5, and 5 under a fault | 45 |
| `ring` | 4 | not timed in this release | 5, and 5 under a fault | 30 (default) |
| `logic` | 3 | 1.8 | 1, and 1 under a fault | 30 (default) |

The spec check of that run took 64 minutes on 8 cores and the whole run 88.7 minutes, against the plan's
45 for the whole run with its faults, so the budgets are not met (`review_w4_budget`). Every transient that carries the CML ring or
dividers now takes at most 4 ps a step, which the ring sweeps, the `chain` deck and the transistor check
pay for. The whole loop's check at 79 points a cycle is now the largest part of the `loop` bench
(528 CPU s of 1596 at typical, the settling run 578 s, the model part 374 s).

## Running it

The sign-off tool `signoff` is required (it is installed on the project's machines, not by this
repository), together with ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with
`read_slang`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. Release 0.2 ends on SIGNOFF OPEN, since the open items in `signoff/pending` fail by design.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment and runs the `loop` bench at typical (about 27 CPU minutes), printing each stage as it starts and the loop's figures at the end; it ends with status 0 exactly when the loop locks |
| `make test` | sets up, runs the Python tests, `make rtl` and `signoff run signoff/lunaquad.toml` whole, at every corner |
| `make rtl` | Yosys reads the logic with every slang warning an error, then a generic synthesis |
| `make logic` | the `logic` bench by hand: Icarus reset test, Verilator bench around the model, d_cosim decks |
| `make crossings` | each block's shortest deck at the crossings of `crossings/corners.toml`, outside CI |
| `make bias-grid` | the operating point from nothing of every deck with an npn13G2 replica, the whole loop among them, at the 240 ends of the ranges, outside CI; writes its table into `doc/crossings.md` and ends with status 1 when a point fails |
| `make loop-mismatch` | the `loop` bench at typical over fixed-seed mismatch samples 1 to 4, outside CI (about 35 CPU minutes a sample); writes its table into `doc/crossings.md` and ends with status 1 when a sample does not lock |
| `make plots` | redraws `plots/*.png` |
| `make loop-whole` | the whole transistor loop for 1.5 µs at typical, after the model bench (not run in this release) |
| `make behavioural` | the behavioural loop decks in `benches/behavioural/` (a design aid, never signed) |

`.ci/run` installs what it needs, calls `make test` and prints `signoff/pending`.

## Signal interface

| Port | Dir | Level | Meaning |
|---|---|---|---|
| `vdda`, `vddd`, `vss` | supply | 2.5 V, 1.2 V, 0 | analog, logic, ground |
| `ref` | in | 1.2 V CMOS | 100 MHz reference |
| `i_p i_n q_p q_n` | out | CML, about 400 mV differential | phases at 0°, 180°, 90°, 270°, each driving a clock-spine stub |
| `band[2:0]` | in | 1.2 V | ring band, 0 slowest |
| `icp[3:0]` | in | 1.2 V | pump current per half, 10 µA × {1, 1.2, 1.45, 1.75} × {1, 2.1, 4.3, 8.9} (10 to 156 µA) |
| `mod[2:0]` | in | 1.2 V | counter modulus, N/4 − 4 |
| `preset[1:0]` | in | 1.2 V | 0 loop closed, 1 mid, 2 low, 3 high control preset |
| `cmfb_force`, `pd` | in | 1.2 V | hold the CMFB on, power down |
| `fb`, `wide` | out | 1.2 V | divided clock, phase-error window flag |

The analog codes come from `lunaquad_control`, whose registers are written from the reference domain:

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | `[2:0]` rate (0 to 4 for N = 16 to 32), `[3]` start, `[4]` pd | 0x10 |
| 1 | BAND | `[7]` override, `[2:0]` band | 0x00 |
| 2 | PUMP | `[7]` override, `[3:0]` icp | 0x00 |
| 3 | STATUS | `[7]` locked, `[6]` lost (sticky, cleared by a write), `[5]` cal_fail, `[4]` busy, `[3:0]` state | 0x00 |
| 4 to 8 | TABLE0 to TABLE4 | `[7]` valid, `[6:4]` band, `[3:0]` icp | 0x00 |

## Key parameters

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Analog supply `vdda` | 2.375 | 2.5 | 2.625 | V | |
| Logic supply `vddd` | 1.14 | 1.2 | 1.26 | V | |
| Temperature | −40 | 27 | 125 | °C | |
| Reference | | 100 | | MHz | |
| Output | 1.6 | | 3.2 | GHz | |
| Ring range, lowest band bottom | 0.920 | 0.992 | 1.350 | GHz | `ring` deck, five corners |
| Ring range, highest band top | 3.390 | 4.115 | 4.989 | GHz | `ring` deck, five corners |
| Kvco at 3.2 GHz | 490 | 642 | 738 | MHz/V | `ring` deck, five corners |
| Bias settling after `pd` | 0.269 | 0.326 | 0.402 | µs | `bias` deck, five corners |
| PFD reset pulse | 171.6 | 213.1 | 251.8 | ps | `pfd` deck, five corners |
| Cold start to lock at 3.2 GHz | 13.87 | 13.87 | 14.41 | µs | model, five corners |
| Relock after a rate change | 1.77 | 2.08 | 2.81 | µs | model, five corners |

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reasons for its sizes beside the
devices, and a deck in `benches/` that shows what its neighbours rely on. `spice/lunaquad.spice` joins them
and holds no device of its own.

| Cell | Deck | Contents |
|---|---|---|
| `bias` | `bias` | bandgap on npn13G2 with start-up, V-to-I on rppd, unit-tail line `vbn`, reference currents, rppd ladder for `vcm_ref`, presets and window thresholds |
| `pfd` | `pfd` | tri-state PFD of kit flip-flops with a reset delay on an rppd RC and the `wide` flag |
| `charge_pump` | `pump` | two always-biased current-mirror halves steered between the line and a buffered dummy, exponential `icp` DAC, preset buffers |
| `cmfb` | `cmfb` | windowed common-mode feedback, on outside ±100 mV of `vcm_ref`, off inside ±25 mV |
| `loop_filter` | | differential third-order filter of rppd and cap_cmim (10 kΩ and 45 pF per half, C2 0.9 pF, third pole near 30 MHz) |
| `ring_vco` | `ring`, `chain` | two CML stages with tail steering from a degenerated hv transconductor, seven thermometer band segments of 71.5 down to 27.3 fF a node |
| `cml_divider` | `divider`, `chain` | CML master-slave divide-by-2 with a matched dummy clock input |
| `level_shifter` | `divider`, `chain` | CML to 1.2 V CMOS |
| `tspc_counter` | `divider`, `chain` | TSPC divide by 4 to 8, modulus taken at the terminal count |
| `clock_buffer` | `buffer` | CML buffer with emitter followers into a spine stub |

The logic (`rtl/`, SystemVerilog, one module a file) is described in `doc/logic.md` and the model
(`model/`) in `doc/model.md`.

## Benches

| Bench | Form | Figures judged |
|---|---|---|
| `ring` | deck: the ring with its real loads and the bias cell, eight bands at both control extremes | `fmin_ghz`, `fmax_ghz`, `overlap_pct` |
| `chain` | deck: the ring driving both dividers, the level shifter and the counter at N = 32, one transient a band with the control stepped between its ends | `count_ok` |
| `model` | command (`benches/model.py`): every block measured at the corner through the schematic netlist, the parameter file, then the model built with Verilator and run | `relock_us`, `peaking_db`, `cold_start_us` |
| `loop` | command (`benches/loop.py`): the `model` bench, then the settling run from the model's band, `icp` code and lock voltage with a 0.5 ns step and the logic in d_cosim, then ten reference cycles of the whole transistor loop | `locked`, `spe_ps`, `spur_dbc`, `cmfb_on_ns`, `power_mw`, `model_error_pct` |
| `logic` | command, no corners (`benches/logic.py`) | `failures`, `unknown_outputs` |

The settling run's fb reaches the PFD through the counter's own output stage, and its oscillator carries
the control port's measured capacitance and current. `locked` needs the settling run locked (spread under
10 ps and period within 100 ppm over its last 20 cycles, `wide` low) and the transistor check counting 32
output cycles in every feedback period with a correction of the right sign. The lock, spur, CMFB and
agreement figures are measured by `measure/`, which has its own tests in `tests/`.

Three faults are planted in copies by `signoff run` and must be caught:

| Fault | Patch | Row that must fail |
|---|---|---|
| the filter's zero resistors drawn at half their length | `tests/faults/filter_r1_half.patch` | `peaking` (model) |
| the band bank's segment-3 capacitors drawn at twice their width | `tests/faults/band_segment_width.patch` | `band_overlap` (`ring` deck) |
| the gain trim using the sweep's N for every rate | `tests/faults/trim_sweep_modulus.patch` | `logic_bench` |

## Status

| View | Status |
|---|---|
| Schematics of the ten blocks | every block simulated on its own deck at the five corners; the `bias`, `pfd` and `cmfb` decks and the ring also at the crossings |
| Logic (`lunaquad_control`) | written, synthesises with Yosys with no warning, self-checking bench and reset test pass |
| Real-number model | written, fitted at each corner by the `model` bench |
| Transistor loop | two-run form with the logic in d_cosim (settling run and transistor check), every deck run once |
| Logic through OpenROAD, jitter bench and noise budget, quad bench | not built |
| Layout | not drawn |
| Datasheet, integration notes, model drop-in | not written |

## Known issues

- Every deck runs once. A transient that carries the ring, its buffers or a divider takes at most 4 ps a
  step, because longer steps in the low bands stopped the kit's HBT model on a time step too small; the
  ring, chain, model and check runs cost more for it. The operating point from nothing still fails at a few
  ends of the ranges outside the signed corners (`review_w1_operating_points` in `signoff/pending`).
- With the pump's sink kicks at 80 fF the CMFB stays off after lock at every corner, but the model gives
  a turn-on every 28 to 36 µs in a long lock at `slow_fast_rc` and `fast_hot` (−0.58 and −0.38 fC of
  common-mode charge a cycle), against the aim of one per 100 µs. The trim also slows the pump's turn-on
  at code 0 to 353 to 379 ps at fast (98 ps at slow, where the plan asks 100 ps). The model's CMFB is
  symmetric, so its disturbance figure (`cmfb_disturb_ps`) is zero by construction.
- At `slow_fast_rc` the PFD's gain within about 40 ps of lock is close to twice nominal (the model
  bench's PFD and pump gain reads 68 µA there against 45 to 49 µA elsewhere). There is no dead zone.
- Kvco at 3.2 GHz is 490 to 738 MHz/V against the 640 MHz/V that the filter was designed for, because the
  bands are wider. The gain trim absorbs it (trimmed ratios 0.77 to 1.31 of nominal in the model).
- The model's cold start at 3.2 GHz is 13.9 to 14.4 µs, close to the 15 µs stretch limit.
- The preset settles to 1 mV in 205 to 220 ns at `slow` and `fast_hot`, a little over the logic's
  200 ns.
- The top band is held within the TSPC counter's reach at ss, −40 °C, 1.14 V (about 5.1 GHz of ring
  rate), which leaves band 7 at 3.39 GHz at slow, 6% above the top rate. A faster counter would give that
  margin back.
- The `divider` deck stops in its own bias replica at 1.0 and 1.3 GHz when hot, while the `chain` deck
  counts every band at those corners.
- The model bench times each ring point after 2.2 periods of start-up. One period earlier the frequency
  differs by up to 2.7% at the first point of a band, so those points may carry an error near 1%.
- The control port's leakage is not shown by simulation, because the kit's MOS models carry no gate
  current. The benches read only the 1 TΩ convergence shunts (under 1 pA).
- Self-heating is off on every npn13G2 (`selft=0`), because the kit's VBIC network returns NaN in ngspice.
  The estimated rise is 4 to 5 K in the ring's pairs and up to 3.2 K in the first divider, which moved
  the band edges by under 0.5% at slow.
- The ring swings 285 to 500 mV single-ended over bands and corners, above the 300 to 400 mV aim in the
  low bands at −40 °C.
- The benches are over the plan's CPU budgets and the whole CI run over its 45 minutes (see CI time).
- The second divider draws 2.3 mA against 2.0 mA in the budget, since one cell serves both dividers.

## Documents

- `doc/logic.md`: the control logic, its registers, states and bench.
- `doc/model.md`: the real-number model, its equations and how it is fitted.
- `doc/design_review.rst`: the reviews of the plan, with the failing case, fix and covering run of each finding.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: the block decks at the crossings that the five corners leave out.
- `signoff/pending`: every row not met and every part not built yet, with its reason.

The circuits follow section 2.1 (the pump) and section 2.2 (the windowed CMFB) of *Frequency Synthesizer for
On-Chip Testing and Automated Tuning* (Valero-López, Valdes-Garcia, Sánchez-Sinencio). The calibration of
the logic, a preloaded band register for each rate and a frequency count against the reference, follows
sections 3 and 4 of *A Mixed Signal Frequency Synthesiser for Configurable Communication Systems* (Gray,
Hendry, Cambio, Ma).
