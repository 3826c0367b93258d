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
every operating point is found from nothing, at the five corners, under mismatch and at all 2640 ends
of the ranges; the top band stays within the feedback counter's reach at the cold
crossing; and the windowed CMFB stays off after lock at every corner. Nothing is drawn yet. Every analog
figure below is from the schematic with estimated wire loads.

## Results

Figures from the `.ci/run` of commit b359a39 on a clean clone (empty HOME, stock ngspice 45, 8 cores,
nothing else running), started at 22:18 UTC on 24 December 2026. It ended with status 0 after 66.8
minutes: the spec check took 55.2 minutes with 15 of its 20 items passed (the five rows with no bench yet
fail by design), the lock check passed, and the three faults were all caught in 10.7 more minutes; the
verdict was SIGNOFF OPEN. The final commit differs from b359a39 only in documents and in the two plots
redrawn from this run. "model" is the real-number model fitted at
that corner to the schematic by the `model` bench, "settling" the `loop` bench's settling run
(transistor bias, PFD, pump, CMFB and filter around a behavioural oscillator and divider fitted at the
corner), "check" its ten reference cycles of the whole transistor loop.

| Row | Limit | typical | slow | fast | slow_fast_rc | fast_hot | Bench, source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 (GHz) | ≤ 1.6 | 0.992 | 0.920 | 1.115 | 1.350 | 1.290 | `ring` deck |
| Highest frequency, band 7 (GHz) | ≥ 3.2 | 4.115 | 3.390 | 4.989 | 4.384 | 4.736 | `ring` deck |
| Least band overlap (%) | ≥ 10 | 23.0 | 21.5 | 26.3 | 25.7 | 24.9 | `ring` deck |
| Chain counts 32 at both ends of every band | 1 | 1 | 1 | 1 | 1 | 1 | `chain` deck |
| Relock after a rate change (µs) | ≤ 4 | 2.08 | 2.73 | 1.77 | 1.95 | 1.96 | model |
| Peaking after trim, worst rate (dB) | ≤ 2 | 1.06 | 0.95 | 1.08 | 1.21 | 1.19 | model |
| Cold start at 3.2 GHz (µs) | ≤ 15 (stretch) | 14.36 | 14.45 | 13.99 | 14.22 | 14.16 | model |
| Lock at 3.2 GHz | 1 | 1 | 1 | 1 | 1 | 1 | settling and check |
| Static phase error (ps) | ≤ 80 | 21.2 | 33.2 | 10.7 | 29.4 | 14.9 | settling |
| Reference spur (dBc) | ≤ −35 (stretch −45) | −84.5 | −86.1 | −93.4 | −94.8 | −88.7 | settling |
| CMFB on after lock (ns) | 0 | 0 | 0 | 0 | 0 | 0 | settling |
| Model against transistors, 0.5 ns step (%) | ≤ 20 | 6.6 | 11.4 | 2.1 | 11.7 | 5.4 | model and settling |
| Power (mW) | ≤ 60, typical only | 45.4 | | | | | check |

Behind the `loop` figures: band 6, 7, 5, 4 and 4 and `icp` code 7, 9, 7, 7 and 7 at typical, slow,
fast, `slow_fast_rc` and `fast_hot`; Kvco near 3.2 GHz 636, 488, 728, 606 and 696 MHz/V; the logic's
own `locked` 1 at every corner; 32 output cycles in every feedback period of the check with a correction
of the right sign; a check drift of 0.70 to 1.18 ps a cycle; a settling spread over the last 20 cycles of
0.31 to 1.28 ps. The check's own ring started within 52 ppm of 3.2 GHz (−18, −0.2, −51, −3.6 and −5.2
ppm). The power at the other corners, not judged, was 39.2, 53.0, 47.8 and 47.1 mW.

The CMFB after lock, from the model at each corner (typical, slow, fast, `slow_fast_rc`, `fast_hot`):
a turn-on every 147, 1579, 182, 29.1 and 35.0 µs (`cmfb_interval_us`), each moving the output phase by
0.00088, 0, 0.00068, 0.00052 and 0.00090 ps (`cmfb_disturb_ps`). The transistor settling run saw no
CMFB conduction after lock at any corner.

Outside the five corners, on the same netlists (`doc/crossings.md`):

- At `slow_cold_fast_rc` (ss, −40 °C, 2.375 V and 1.14 V, bcs passives, wcs HBTs) the `chain` deck
  counted 32 at both ends of every band, 1.178 to 4.667 GHz (`signoff sim crossings/lunaquad.toml chain
  --corner slow_cold_fast_rc` on commit 29283dc, 24 December, 29.9 CPU minutes beside other runs).
- `make loop-mismatch` ran the `loop` bench at typical under mismatch samples 1 to 4 (commit 29283dc):
  each sample's whole loop started from nothing and locked, with SPE 0.6 to 23.2 ps, spur −80.8 to
  −88.1 dBc, no CMFB conduction after lock and a model error of 5.6 to 8.6%; the whole loop's rings
  started −362 to +252 ppm off 3.2 GHz.
- `make bias-grid` solved the operating point from nothing at all 2640 range ends over eleven decks, the
  whole loop among them (clean clone of commit 29283dc, 24 December, 92.7 CPU minutes).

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
`logic` figures are the benches' own `cpu_s` in the clean-clone CI run of b359a39, where up to eight runs
shared the eight cores. Signoff gives no CPU time for a deck, so the `chain` and `ring` figures are the
user time of `signoff sim` runs at typical on b359a39 with nothing else running (24 December), with each
deck's wall time in the CI run beside it.

| Bench | Budget (CPU min a run) | Measured (CPU min a run) | Runs in CI | `minutes` |
|---|---|---|---|---|
| `loop` | 25 | 27.5 to 35.2 (typical 32.0, fast 35.2) | 5 | 90 |
| `chain` | 13 | 28.2 at typical; 25.6 to 34.1 wall minutes a corner in the CI run | 5 | 60 |
| `model` | 8 | 6.1 to 7.2 | 5, and 5 under a fault | 45 |
| `ring` | 4 | 3.2 at typical; 3.2 to 3.6 wall minutes a corner in the CI run | 5, and 5 under a fault | 30 (default) |
| `logic` | 3 | 1.7 | 1, and 1 under a fault | 30 (default) |

The whole run took 66.8 minutes on 8 cores: spec check 55.2, faults 10.7, against the plan's 45 for the
whole run with its faults, so the target is not met (`review_w4_budget`); its total CPU time was not
measured. The `loop` and `chain` benches are over their budgets. The `loop` bench at typical spent 643
CPU s in its settling run, 736 s in the check and 101 s in the check's start run, and the rest in its
model part. The `chain` deck costs more than before (20.1 CPU minutes at typical on d18e634; 23.4 against
31.8 wall minutes at typical in the clean-clone CI runs of ceb29c1 and b359a39): with the level shifter's
new trip margin the counter clock starts high, and each band's first fb edge comes about one feedback
period later (32.5 against 8.4 ns in band 0 at typical), so every band runs about a quarter longer in
simulated time. The deck's `.ic` start state (state 5) was written for a clock low at DC and no
longer holds with the clock high; a start state that is static with the clock high is not written yet.
A second clean-clone run, of 58eccab, gave the same row figures in 73.0 minutes (spec 60.4, faults 11.6). The `loop` runs at
`slow_fast_rc` and `fast_hot` start when a `chain` run ends, so this lengthens the longest path.
Three attempts at the longest path are recorded: the model part's block measurements on two workers
(kept); KLU for the whole loop (18% off a 20 ns run, taken back since it found the matrix singular within
gmin stepping at two range ends); a check window moved up to the control step (taken back, it broke the
exact-count test); a longer settling step (no saving). Every transient that carries the CML ring or
dividers takes at most 4 ps a step, which the ring sweeps, the `chain` deck and the transistor check pay
for.

## Running it

The sign-off tool `signoff` is required (it is installed on the project's machines, not by this
repository), together with ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with
`read_slang`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. Release 0.2.1 ends on SIGNOFF OPEN, since the open items in `signoff/pending` fail by design.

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

Measured figures are from the clean-clone CI run of b359a39 on the schematic (Results).

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Analog supply `vdda` | 2.375 | 2.5 | 2.625 | V | |
| Logic supply `vddd` | 1.14 | 1.2 | 1.26 | V | |
| Temperature | −40 | 27 | 125 | °C | |
| Reference | | 100 | | MHz | |
| Output | 1.6 | | 3.2 | GHz | |
| Ring range, lowest band bottom | 0.920 | 0.992 | 1.350 | GHz | `ring` deck, five corners |
| Ring range, highest band top | 3.390 | 4.115 | 4.989 | GHz | `ring` deck, five corners |
| Kvco at 3.2 GHz | 488 | 636 | 728 | MHz/V | `loop` bench's model part, five corners |
| Bias settling after `pd` | 0.271 | 0.356 | 0.420 | µs | `model` bench, five corners |
| PFD reset pulse | 156.6 | 210.2 | 243.1 | ps | `model` bench, five corners |
| Cold start to lock at 3.2 GHz | 13.99 | 14.36 | 14.45 | µs | model, five corners |
| Relock after a rate change | 1.77 | 2.08 | 2.73 | µs | model, five corners |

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
| Schematics of the ten blocks | every block simulated on its own deck at the five corners; the `bias`, `pfd` and `cmfb` decks and the ring also at the crossings, the `chain` deck at `slow_cold_fast_rc`; operating points from nothing at all 2640 range ends |
| Logic (`lunaquad_control`) | written, synthesises with Yosys with no warning, self-checking bench and reset test pass |
| Real-number model | written, fitted at each corner by the `model` bench |
| Transistor loop | two-run form with the logic in d_cosim (settling run and transistor check), every deck run once; starts from nothing and locks at the five corners and under four mismatch samples at typical |
| Logic through OpenROAD, jitter bench and noise budget, quad bench | not built |
| Layout | not drawn |
| Datasheet, integration notes, model drop-in | not written |

## Known issues

- Every deck runs once. A transient that carries the ring, its buffers or a divider takes at most 4 ps a
  step, because longer steps in the low bands stopped the kit's HBT model on a time step too small; the
  ring, chain, model and check runs cost more for it.
- The benches are over the plan's CPU budgets (`loop` 27.5 to 35.2 CPU minutes against 25, `chain` 28.2
  at typical against 13) and the whole CI run over its 45 minutes, at 66.8 (see CI time).
- With the pump's sink kicks at 80 fF the CMFB stays off after lock at every corner, but the model gives
  a turn-on every 29 and 35 µs in a long lock at `slow_fast_rc` and `fast_hot`, each moving the output
  phase by under 0.001 ps. The trim also slows the pump's turn-on at code 0 to 353 to 379 ps at fast
  (98 ps at slow, where the plan asks 100 ps; release 0.2 runs).
- At `slow_fast_rc` the PFD's gain within about 40 ps of lock is close to twice nominal (the model
  bench's PFD and pump gain reads 67 µA there against 45 to 49 µA elsewhere in the CI run). There is no dead zone.
- Kvco at 3.2 GHz is 488 to 728 MHz/V against the 640 MHz/V that the filter was designed for, because the
  bands are wider. The gain trim absorbs it (trimmed ratios 0.77 to 1.31 of nominal in the model).
- The model's cold start at 3.2 GHz is 14.0 to 14.5 µs, close to the 15 µs stretch limit.
- The preset settles to 1 mV in 205 to 220 ns at `slow`, `slow_fast_rc` and `fast_hot`, a little over the
  logic's 200 ns.
- At ss, −40 °C, 1.14 V the TSPC counter counted exactly up to 4.8 GHz of ring rate (hand runs with pulse
  drive), and band 7 tops out at 4.667 GHz there, which leaves band 7 at 3.39 GHz at slow, 6% above the
  top rate. A faster counter would give that margin back.
- The `divider` deck stops in its own bias replica at 1.0 and 1.3 GHz when hot, while the `chain` deck
  counts every band at those corners.
- The model bench times each ring point after 2.2 periods of start-up. One period earlier the frequency
  differs by up to 2.7% at the first point of a band, so those points may carry an error near 1%.
- The control port's leakage is not shown by simulation, because the kit's MOS models carry no gate
  current. The benches read only the 10 GΩ convergence floor from every node (`gshunt`): 119 to 156 pA
  a control line in the CI run, which the settling run's oscillator carries.
- Self-heating is off on every npn13G2 (`selft=0`), because the kit's VBIC network returns NaN in ngspice.
  The estimated rise is 4 to 5 K in the ring's pairs and up to 3.2 K in the first divider, which moved
  the band edges by under 0.5% at slow.
- The ring swings 285 to 500 mV single-ended over bands and corners, above the 300 to 400 mV aim in the
  low bands at −40 °C.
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
