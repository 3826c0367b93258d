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

Release 0.3 draws the ring. `ring_vco` with its band bank and band decoder is a `klayout.db` script
of IHP PCells and kit standard cells, DRC clean and LVS matched, and every bench simulates its
capacitance-only extraction; the other nine blocks are still schematics with estimated wire loads. It also
mends what the review of release 0.2.1 found: a bias start-up that depended on which blocks a deck
carried, a plot drawn from a planted fault's run, and the cost of the divider-chain deck.

## Results

Figures from the `.ci/run` of commit 4765e99 on a clean clone (empty HOME, stock ngspice 45, 8 cores,
nothing else running but a one-line `ps` logger each minute), started at 11:05 UTC on 25 December 2026. It
ended with status 0 after 76.9 minutes: the spec check of `signoff/lunaquad.toml` took 63.3 minutes with
15 of its 20 items passed (the five rows with no bench yet fail by design, SIGNOFF OPEN), the lock check
passed, and all three faults were caught in 12.2 more minutes (`trim_sweep_modulus` by `logic_bench`,
`filter_c1_half` by `peaking` at fast, `slow_fast_rc` and `fast_hot`, `filter_r1_half` by `peaking` at
all five corners). `signoff/ring_vco.toml` then passed DRC, LVS, extraction and its row, SIGNOFF PASS,
in under a minute. Every row figure below is the same to every printed digit as in the CI run of
a4809d7, which differed in the second circuit fault, in scripts that CI does not run and in documents. Every bench simulated the
drawn ring's capacitance-only extraction with the other nine blocks as schematics. "model" is the
real-number model fitted at that corner by the `model` bench, "settling" the `loop` bench's settling run
(transistor bias, PFD, pump, CMFB and filter around a behavioural oscillator and divider fitted at the
corner), "check" its ten reference cycles of the whole transistor loop.

| Row | Limit | typical | slow | fast | slow_fast_rc | fast_hot | Bench, source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 (GHz) | ≤ 1.6 | 0.977 | 0.909 | 1.094 | 1.323 | 1.265 | `ring` deck |
| Highest frequency, band 7 (GHz) | ≥ 3.2 | 4.034 | 3.343 | 4.852 | 4.247 | 4.594 | `ring` deck |
| Least band overlap (%) | ≥ 10 | 24.7 | 22.9 | 28.1 | 27.5 | 26.8 | `ring` deck |
| Chain counts 32 at both ends of every band | 1 | 1 | 1 | 1 | 1 | 1 | `chain` deck |
| Relock after a rate change (µs) | ≤ 4 | 2.11 | 2.67 | 1.96 | 1.95 | 1.96 | model |
| Peaking after trim, worst rate (dB) | ≤ 2 | 1.01 | 0.91 | 1.17 | 1.18 | 1.22 | model |
| Cold start at 3.2 GHz (µs) | ≤ 15 (stretch) | 13.84 | 14.70 | 13.94 | 13.94 | 14.27 | model |
| Lock at 3.2 GHz | 1 | 1 | 1 | 1 | 1 | 1 | settling and check |
| Static phase error (ps) | ≤ 80 | 20.1 | 32.4 | 10.3 | 30.1 | 15.3 | settling |
| Reference spur (dBc) | ≤ −35 (stretch −45) | −86.8 | −88.2 | −84.0 | −77.2 | −89.3 | settling |
| CMFB on after lock (ns) | 0 | 0 | 0 | 0 | 0 | 0 | settling |
| Model against transistors, 0.5 ns step (%) | ≤ 20 | 4.0 | 10.7 | 5.8 | 14.5 | 7.6 | model and settling |
| Power (mW) | ≤ 60, typical only | 45.1 | | | | | check |
| Drawn ring alone, top band (GHz) | ≥ 3.2 | 3.977 | 3.331 | 4.731 | 4.234 | 4.507 | `ring_alone` deck |

Behind the `loop` figures: band 6, 7, 5, 5 and 5 and `icp` code 8, 9, 7, 8 and 7 at typical, slow,
fast, `slow_fast_rc` and `fast_hot`; Kvco near 3.2 GHz 638, 484, 733, 589 and 663 MHz/V; the logic's
own `locked` 1 at every corner; 32 output cycles in every feedback period of the check with a correction
of the right sign; a check drift of 3.3 to 8.1 ps a cycle (0.70 to 1.18 on the schematic ring in the run
of b359a39); a settling spread over the last 20 cycles of 0.43 to 1.40 ps. The check's own ring started
within 87 ppm of 3.2 GHz (−22, −8.5, −87, −11 and −23 ppm). The power at the other corners, not judged,
was 38.9, 52.5, 47.5 and 46.7 mW. The ring swings 300 to 497 mV single-ended over bands and corners.

The CMFB after lock, from the model at each corner (typical, slow, fast, `slow_fast_rc`, `fast_hot`):
a turn-on every 147, 7671, 181, 30.3 and 34.5 µs (`cmfb_interval_us`), each moving the output phase by
0.00086, 0, 0.00052, 0.00054 and 0.00090 ps (`cmfb_disturb_ps`). The transistor settling run saw no
CMFB conduction after lock at any corner.

Outside the five corners (`doc/crossings.md`):

- At `slow_cold_fast_rc` (ss, −40 °C, 2.375 V and 1.14 V, bcs passives, wcs HBTs) the `chain` deck on
  the drawn ring counted 32 at both ends of every band, 1.155 to 4.529 GHz (`signoff sim
  crossings/lunaquad.toml chain --corner slow_cold_fast_rc` on a4809d7, 25 December, 20.8 CPU minutes
  beside seven other runs).
- At `sf_hot_mixed_rc` (sf, 125 °C, 2.375 V and 1.14 V, wcs resistors, bcs capacitors and HBTs), where
  the model part of the `loop` bench had lost its operating point, the `loop` bench locked with SPE 23.1
  ps, spur −81.1 dBc, no CMFB conduction after lock and a model error of 5.4% on cbaba75 (schematic ring),
  and on the drawn ring (a4809d7) with SPE 23.2 ps, spur −85.0 dBc, no CMFB conduction, 38.1 mW and a
  model error of 5.4%, in 23.2 CPU minutes (`signoff sim crossings/lunaquad.toml loop --corner
  sf_hot_mixed_rc`).
- `make bias-grid` over the 26 decks that carry the bias cell solved 6236 of the 6240 range ends from
  nothing on 47bae01 (schematic ring, 133.5 CPU minutes), and again 6236 on the drawn ring (netlists of
  dcd32a8, 241.3 CPU minutes beside other runs); in both the four left are a KLU warning in the settling
  deck at the same ends (Known issues).
- `make loop-mismatch` on the drawn ring (netlists of a624c2f, 25 December): samples 1 to 4 at typical
  each started from nothing and locked, SPE 13.4 to 35.8 ps, spur −78.9 to −89.6 dBc, no CMFB conduction
  after lock, model error 3.2 to 12.8% (table in `doc/crossings.md`). On 29283dc, with the schematic
  ring, the same samples had given SPE 0.6 to 23.2 ps and a model error of 5.6 to 8.6%.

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

`scripts/plots.py` draws the tuning curves and the settling run from the typical `ring` and `loop` runs
in the spec folder of the CI run above, and `scripts/model_plots.py` the model's cold start at 3.2 GHz and
its closed-loop transfer at each rate from `model/run.py` on that run's typical fit (`make plots
RUN=<the run's build/signoff/lunaquad> LABEL="clean-clone CI run of 4765e99, drawn ring extracted"`).
Each title names the run.

## Drawn ring

![ring_vco layout](plots/ring_vco_layout.png)

`layout/ring_vco.py` places the 174 devices of `spice/ring_vco.spice` with IHP's PCells and reads the 14
decoder cells from the kit's own GDS, and draws every wire by explicit coordinates (`make layout` writes
`build/layout/ring_vco.gds`, `make layout-png` the picture). The four ring nodes run in four equal
12.5 µm columns (i_p, i_n, q_n, q_p) under the band bank, whose seven segment rows and fixed-capacitor row
stack each node's capacitors on a TopMetal1 line, with vss TopMetal1 shields between and outside the
columns. Each switch and pull-up sits under its capacitor. The level shifters and the decoder are to
the left of the bank, a row per segment. The core is under the bank, with stage Q drawn as the mirror
image of stage I, and the control transconductor at the bottom. Every cross track is 40.4 µm long and
has its complement on one side and a shield on the other. The ring ports leave on the top edge,
12.5 µm apart, towards the divider and the buffers.

| Figure | Value | Run |
|---|---|---|
| Size | 91.3 × 180.8 µm (16,507 µm²) | `signoff run signoff/ring_vco.toml` |
| DRC (kit KLayout deck), LVS (Magic and netgen) | zero errors, unique match of 222 devices and 101 nets | same |
| Extracted wiring | 750 fF in all; 25.1 to 25.2 fF a ring node, 16.9 fF of it to vss | same, and `build/extracted/ring_vco.spice` |
| Coupling, I to its complement and Q to its complement | 1.38 and 1.47 fF; I to Q at most 0.37 fF a pair | extraction |
| Fixed node capacitors | 74.8 fF a node (86.5 fF before the drawing) | schematic |
| `ring_alone` top band, control +0.6 V (GHz) | typical 3.977, slow 3.331, fast 4.731, `slow_fast_rc` 4.234, `fast_hot` 4.507 (at least 3.2) | extracted, `signoff run signoff/ring_vco.toml` |

The drawn ring runs 1.4 to 3.1% slower at band 7 than the schematic with its old wire estimates did
(`doc/crossings.md`, the drawn ring). The wire from the ring's ports to the first divider and the
buffers is not drawn, so the divider's and the buffer's schematics each carry 5 fF of it on their inputs,
equal on I and Q.

## CI time

CPU minutes of each bench a run. The `loop`, `model` and `logic` figures are the benches' own `cpu_s` in
the clean-clone CI run of 4765e99, where up to ten processes, some runs with two workers, shared the eight
cores. Signoff gives no CPU time for a deck, so the `chain` figure is how long each run was alive in that
run, from a `ps` log taken each minute, with the user time of quiet hand `signoff sim` runs on a4809d7
beside it; the `ring` and `ring_alone` figures are from hand runs.

| Bench | Budget (CPU min a run) | Measured (CPU min a run) | Runs in CI | `minutes` |
|---|---|---|---|---|
| `loop` | 30 on the drawn ring | 34.4 to 44.2 in CI (typical 39.1: model part 7.3, settling run 12.9, check start 2.1, check 15.2; slow 38.8, fast 44.2, `slow_fast_rc` 34.4, `fast_hot` 35.2); 23.1 to 27.5 in quieter hand runs on a4809d7 | 5 | 90 |
| `chain` | 16 on the drawn ring | alive 28 to 34 minutes each in CI; 15.2 to 20.3 CPU minutes in hand runs | 5 | 60 |
| `model` | 8 | 7.4 to 8.4 | 5, and 10 under the two circuit faults | 45 |
| `ring` | 4 | 3.7 to 4.0 | 5 | 30 (default) |
| `logic` | 3 | 1.9 | 1, and 1 under a fault | 30 (default) |
| `ring_alone` | 3 | 0.1 to 0.2 | 5 | 3 |

The whole run took 76.9 minutes on 8 cores: the spec check of `signoff/lunaquad.toml` 63.3, its faults
12.2, `signoff/ring_vco.toml` under a minute (DRC 9 s, LVS and extraction 2 s each), against the plan's
60 minutes for release 0.3 (`review_w4_budget`); it is under the 90 that CI allows with margin. Signoff
started the five `ring` runs and three `chain` runs first, then the other two `chain` runs and the
`model` runs, and the `loop` runs last, as cores came free (minutes 13, 18, 19, 31 and 32 of the run).
Each `loop` run then took 31 to 42 minutes of wall time with every core busy, and the last ended at
minute 64, so the longest path is a `model` run followed by the last `loop` run, then the faults (ten
`model` runs and one `logic` run). The faults took 4.4 minutes longer than in the run of a4809d7, whose
second circuit fault reran the `ring` deck. The `chain` deck runs each band end as its own transient from
a static counter state through one counted feedback period (16.6 CPU minutes at typical at a 4 ps cap
and 10.6 at 5 ps on the schematic ring, against 28.2 before), but on the drawn ring and with the cores
shared it costs up to twice its quiet figure.

## Running it

The sign-off tool `signoff` is required (it is installed on the project's machines, not by this
repository), together with ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with
`read_slang`, KLayout, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF
PASS is signed off. `signoff/ring_vco.toml` ends on SIGNOFF PASS; `signoff/lunaquad.toml` ends on SIGNOFF
OPEN, since the open items in `signoff/pending` fail by design.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment, draws the ring and runs the `loop` bench at typical (about 24 CPU minutes), printing each stage as it starts and the loop's figures at the end; it ends with status 0 exactly when the loop locks |
| `make test` | sets up, runs the Python tests and `make rtl`, draws the ring, then `signoff run` whole on every configuration in `signoff/` (`lunaquad.toml`, `ring_vco.toml`) |
| `make layout` | writes `build/layout/ring_vco.gds` from `layout/ring_vco.py` |
| `make layout-png` | redraws `plots/ring_vco_layout.png` |
| `make rtl` | Yosys reads the logic with every slang warning an error, then a generic synthesis |
| `make logic` | the `logic` bench by hand: Icarus reset test, Verilator bench around the model, d_cosim decks |
| `make crossings` | each block's shortest deck at the crossings of `crossings/corners.toml`, outside CI |
| `make bias-grid` | the operating point from nothing of every deck with an npn13G2 replica, the decks of the `model` and `loop` benches and the whole loop among them (26 decks), at the 240 ends of the ranges, on the netlists that signoff hands the benches, outside CI; writes its table into `doc/crossings.md` and ends with status 1 when a point fails |
| `make loop-mismatch` | the `loop` bench at typical over fixed-seed mismatch samples 1 to 4, outside CI (about 40 CPU minutes a sample on the drawn ring beside other runs); writes its table into `doc/crossings.md` and ends with status 1 when a sample does not lock |
| `make plots RUN=... LABEL=...` | redraws the tuning, settling and model plots from the typical runs of the sign-off run in `RUN` (default `build/signoff/lunaquad`), with `LABEL` naming that run in every title; a fault's rerun folder is refused |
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

Measured figures are from the clean-clone CI run of 4765e99, on the drawn ring's extraction and the other blocks' schematics (Results).

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Analog supply `vdda` | 2.375 | 2.5 | 2.625 | V | |
| Logic supply `vddd` | 1.14 | 1.2 | 1.26 | V | |
| Temperature | −40 | 27 | 125 | °C | |
| Reference | | 100 | | MHz | |
| Output | 1.6 | | 3.2 | GHz | |
| Ring range, lowest band bottom | 0.909 | 0.977 | 1.323 | GHz | `ring` deck, five corners |
| Ring range, highest band top | 3.343 | 4.034 | 4.852 | GHz | `ring` deck, five corners |
| Kvco at 3.2 GHz | 484 | 638 | 733 | MHz/V | `loop` bench's model part, five corners |
| Bias settling after `pd` | 0.271 | 0.356 | 0.420 | µs | `model` bench, five corners |
| PFD reset pulse | 161.4 | 210.2 | 243.1 | ps | `model` bench, five corners |
| Cold start to lock at 3.2 GHz | 13.84 | 13.84 | 14.70 | µs | model, five corners |
| Relock after a rate change | 1.95 | 2.11 | 2.67 | µs | model, five corners |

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
| `ring_vco` (drawn) | `ring`, `chain`, `ring_alone` | two CML stages with tail steering from a degenerated hv transconductor, seven thermometer band segments of 71.5 down to 27.3 fF a node, 74.8 fF fixed a node |
| `cml_divider` | `divider`, `chain` | CML master-slave divide-by-2 with a matched dummy clock input |
| `level_shifter` | `divider`, `chain` | CML to 1.2 V CMOS |
| `tspc_counter` | `divider`, `chain` | TSPC divide by 4 to 8, modulus taken at the terminal count |
| `clock_buffer` | `buffer` | CML buffer with emitter followers into a spine stub |

The logic (`rtl/`, SystemVerilog, one module a file) is described in `doc/logic.md` and the model
(`model/`) in `doc/model.md`.

## Benches

| Bench | Form | Figures judged |
|---|---|---|
| `ring` | deck: the drawn ring with its real loads and the bias cell, eight bands at both control extremes | `fmin_ghz`, `fmax_ghz`, `overlap_pct` |
| `chain` | deck: the drawn ring driving both dividers, the level shifter and the counter at N = 32, each band end its own transient from a static counter state, counting the first fb period after 3.5 ns | `count_ok` |
| `ring_alone` (`signoff/ring_vco.toml`) | deck: the drawn ring alone at its top band with the control at +0.6 V, its loads as their measured input capacitance | `fmax_ghz` |
| `model` | command (`benches/model.py`): every block measured at the corner through the netlist that signoff hands it (the drawn ring's extraction, the other blocks' schematics), the parameter file, then the model built with Verilator and run | `relock_us`, `peaking_db`, `cold_start_us` |
| `loop` | command (`benches/loop.py`): the `model` bench, then the settling run from the model's band, `icp` code and lock voltage with a 0.5 ns step and the logic in d_cosim, then ten reference cycles of the whole transistor loop | `locked`, `spe_ps`, `spur_dbc`, `cmfb_on_ns`, `power_mw`, `model_error_pct` |
| `logic` | command, no corners (`benches/logic.py`) | `failures`, `unknown_outputs` |

The settling run's fb reaches the PFD through the counter's own output stage, and its oscillator carries
the control port's measured capacitance and current. `locked` needs the settling run locked (spread under
10 ps and period within 100 ppm over its last 20 cycles, `wide` low) and the transistor check counting 32
output cycles in every feedback period with a correction of the right sign. The lock, spur, CMFB and
agreement figures are measured by `measure/`, which has its own tests in `tests/`.

Three faults are planted in copies by `signoff run` and must be caught. The second was moved from the
ring's band bank, since the ring's schematic no longer reaches a bench, to the loop filter. A slip that
moves the drawn ring's operating point stopped the simulation of its extracted netlist on a time step too small (Known issues):

| Fault | Patch | Row that must fail |
|---|---|---|
| the filter's zero resistors drawn at half their length | `tests/faults/filter_r1_half.patch` | `peaking` (model) |
| the loop filter's floating zero capacitor drawn at half its side | `tests/faults/filter_c1_half.patch` | `peaking` (model) |
| the gain trim using the sweep's N for every rate | `tests/faults/trim_sweep_modulus.patch` | `logic_bench` |

## Status

| View | Status |
|---|---|
| Schematics of the ten blocks | every block simulated on its own deck at the five corners (the ring as drawn); the `bias`, `pfd` and `cmfb` decks and the ring also at the crossings, the `chain` deck at `slow_cold_fast_rc`; operating points from nothing at 6236 of 6240 range ends over 26 decks (schematic ring) |
| Logic (`lunaquad_control`) | written, synthesises with Yosys with no warning, self-checking bench and reset test pass |
| Real-number model | written, fitted at each corner by the `model` bench |
| Transistor loop | two-run form with the logic in d_cosim (settling run and transistor check), every deck run once; starts from nothing and locks at the five corners and at `sf_hot_mixed_rc` on the drawn ring, and under four mismatch samples at typical on the drawn ring |
| Logic through OpenROAD, jitter bench and noise budget, quad bench | not built |
| Layout | `ring_vco` drawn: DRC clean, LVS matched, capacitance-only extraction in every bench; the first divider not drawn |
| Datasheet, integration notes, model drop-in | not written |

## Known issues

- Every deck runs once. A transient that carries the ring, its buffers or a divider takes at most 4 ps a
  step (5 ps in the `chain` deck), because longer steps in the low bands stopped the kit's HBT model on a
  time step too small; the ring, chain, model and check runs cost more for it.
- signoff's extraction of the drawn ring drops `selft=0` from its npn13G2 devices, so they run with the
  kit's self-heating network, which every schematic turns off (`tool_extracted_selft` in
  `signoff/pending`). Restoring it in a hand copy moved `ring_alone` at slow by 0.02%. The design's own
  runs pass at every corner, but a planted slip that raised the ring's tail currents (fast) or loaded its
  nodes (slow) stopped the extracted ring on a time step too small in a latch pair, so both circuit
  faults now sit in the loop filter.
- `make bias-grid` over the 26 decks that carry the bias cell converged at 6236 of 6240 range ends on
  47bae01 with the schematic ring, and at the same 6236 on the drawn ring (dcd32a8). The settling deck,
  the only one on KLU, gives a singular-matrix warning in a rejected gmin step at the four sf, 2.625 V,
  125 °C, wcs-resistor ends, where its operating point converges (`review_h1_grid`).
- Right after the ring starts, the counter missed a narrow clock at band 7's top at
  `slow_cold_fast_rc`, while the ring and dividers were reaching their running swing. The `chain` deck
  counts the first fb period after 3.5 ns; a later period counted 32 there.
- The benches are over the plan's CPU budgets in CI (`loop` 34.4 to 44.2 CPU minutes against 30, `chain`
  alive about 30 minutes against 16; `model` at 7.4 to 8.4 against 8) and the whole CI run over its 60
  minutes, at 76.9 (see CI time).
- In the transistor check the phase drifts 3.3 to 8.1 ps a cycle on the drawn ring at the five corners
  and 5.3 to 12.2 under the four mismatch samples, against 0.70 to 1.18 on the schematic ring, while its
  counts and correction pass. Under mismatch the whole loop's ring starts 2.5 to 3.7% away from the ring
  deck's at the same control, since each deck draws its own mismatch, and the check's start run is run
  once more at a corrected control.
- With the pump's sink kicks at 80 fF the CMFB stays off after lock at every corner, but the model gives
  a turn-on every 29 and 35 µs in a long lock at `slow_fast_rc` and `fast_hot`, each moving the output
  phase by under 0.001 ps. The trim also slows the pump's turn-on at code 0 to 353 to 379 ps at fast
  (98 ps at slow, where the plan asks 100 ps; release 0.2 runs).
- At `slow_fast_rc` the PFD's gain within about 40 ps of lock is close to twice nominal (the model
  bench's PFD and pump gain reads 67 µA there against 45 to 49 µA elsewhere in the CI run). There is no dead zone.
- Kvco at 3.2 GHz is 484 to 733 MHz/V on the drawn ring against the 640 MHz/V that the filter was
  designed for, because the bands are wider. The gain trim absorbs it (trimmed ratios 0.77 to 1.31 of nominal in the model).
- The model's cold start at 3.2 GHz is 13.8 to 14.7 µs, close to the 15 µs stretch limit.
- The preset settles to 1 mV in 205 to 220 ns at `slow`, `slow_fast_rc` and `fast_hot`, a little over the
  logic's 200 ns.
- At ss, −40 °C, 1.14 V the TSPC counter counted exactly up to 4.8 GHz of ring rate (hand runs with pulse
  drive), and the drawn ring's band 7 tops out at 4.529 GHz there, which leaves band 7 at 3.32 to 3.34
  GHz at slow, 4% above the top rate. A faster counter would give that margin back.
- The `divider` deck stops in its own bias replica at 1.0 and 1.3 GHz when hot, while the `chain` deck
  counts every band at those corners.
- The model bench times each ring point after 2.2 periods of start-up. One period earlier the frequency
  differs by up to 2.7% at the first point of a band, so those points may carry an error near 1%.
- The control port's leakage is not shown by simulation, because the kit's MOS models carry no gate
  current. The benches read only the 10 GΩ convergence floor from every node (`gshunt`): 119 to 156 pA
  a control line in the CI run, which the settling run's oscillator carries.
- Self-heating is off on every schematic npn13G2 (`selft=0`), because the kit's VBIC network returns NaN in ngspice.
  The estimated rise is 4 to 5 K in the ring's pairs and up to 3.2 K in the first divider, which moved
  the band edges by under 0.5% at slow.
- The drawn ring swings 300 to 497 mV single-ended over bands and corners, above the 300 to 400 mV aim
  in some bands at typical, fast and `fast_hot`.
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
