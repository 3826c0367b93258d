# lunaquad

lunaquad is a 1.6 to 3.2 GHz quadrature clock PLL on IHP SG13G2 for the PHY of a wide stacked-memory
interface. From a 100 MHz reference it makes four phases (0°, 90°, 180°, 270°) at 1.6, 2.0, 2.4, 2.8 or
3.2 GHz (N = 16 to 32). The loop is an integer-N type-II charge-pump PLL. A two-stage HBT CML ring gives I
and Q directly, and a differential pump drives a differential third-order filter. The pump's common-mode
feedback is windowed: it is off while the control common mode stays within 100 mV of its target, so a
locked loop injects nothing at the reference rate.

```
ref 100 MHz ──► pfd ──up/dn──► charge_pump ══vcp/vcn══► loop_filter ══vtp/vtn══► ring_vco ──I,Q──► clock_buffer ──► spine
                 ▲               ▲ cmfb (windowed)                               ▲ band[2:0]   │
                 │ fb            │ icp[3:0], preset                              │             ▼
            tspc_counter ◄── level_shifter ◄── cml_divider ◄── cml_divider ◄───────────────────┘
              mod[2:0]                                        bias (bandgap) feeds every block
```

Release 0.1 is the whole loop on first-cut transistors, locking at 3.2 GHz at the typical, slow and fast
corners. Nothing is drawn yet, and the logic and the model are not written (see Status).

## Results

All figures are from the schematic with estimated wire loads, from one `signoff run signoff/lunaquad.toml`
in CI (stock ngspice 45). Loop figures come from the `loop` bench in the two-run form described under
Blocks. Rows not listed here are open (see `signoff/pending`).

| Row | Limit | Typical | Slow | Fast | Bench and run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 (GHz) | ≤ 1.6 | 1.350 | 1.267 | 1.519 | `ring` deck |
| Highest frequency, band 7 (GHz) | ≥ 3.2 | 5.130 | 4.177 | 6.332 | `ring` deck |
| Least band overlap (%) | ≥ 10 | 30.4 | 30.1 | 31.8 | `ring` deck |
| Lock at 3.2 GHz | 1 | 1 | 1 | 1 | `loop`, settling run and transistor check |
| Static phase error (ps) | ≤ 80 | 0.45 | 5.18 | 0.56 | `loop`, settling run |
| Reference spur (dBc) | ≤ −35 (stretch −45) | −87.7 | −85.4 | −90.7 | `loop`, settling run |
| CMFB on after lock (ns) | 0 | 0 | 0 | 0 | `loop`, settling run |
| Power (mW) | ≤ 60 | 45.4 | | | `loop`, transistor check |

Behind those figures, from the same run:

| Loop bench figure | Typical | Slow | Fast |
|---|---|---|---|
| band, `icp` code (µA) | 5, 8 (43.1) | 5, 9 (44.4) | 4, 6 (35.3) |
| Kvco near 3.2 GHz (MHz/V) | 636 | 613 | 694 |
| settling: 0.5 ns step settled to 10 ps (ns) | 540 | 580 | 680 |
| settling: spread about the mean, last 20 cycles (ps) | 0.18 | 0.38 | 0.35 |
| check: output cycles per feedback period | 32 | 32 | 32 |
| check: mean phase error (ps) and control change (mV) | −58.8, −7.1 | −32.2, −3.1 | −91.9, −9.2 |
| CPU seconds of the bench (stock ngspice) | 994 | 970 | 1221 |

The whole transistor loop (`make loop-whole`, typical, schematic, session build of ngspice) locked from the same
0.5 ns step: spread 0.84 ps, period within 8 ppm, 870 ns to settle, static phase error 21.7 ps, spur
−78.9 dBc, power 45.4 mW and the CMFB never on after lock. Its 1.5 µs took 1288 CPU seconds (21 minutes)
in that build, under the plan's 25 minutes, and about 77 minutes in the stock build (3.6 times as long),
over both the 25 minutes and the 60 minutes of a row's bench.
The whole loop's static phase error (21.7 ps) is larger than the settling run's (0.45 ps). The cause has
not been traced. The check run's mean phase error (−58.8 ps at typical, against about +30 ps at its start)
shows the transistor ring running ahead of the fitted oscillator at the settled control.

![ring tuning](plots/tuning_curves.png)
![lock transient](plots/lock_transient.png)

The plots are drawn by `scripts/plots.py` from the CI run above: the band edges of the `ring` deck and the
settling run of the `loop` bench, both at typical.

## Running it

The sign-off tool `signoff` is required (it is installed on the project's machines, not by this
repository), together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off. Release 0.1 ends on SIGNOFF OPEN, since the open items in
`signoff/pending` fail by design.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment, then runs the transistor loop at the typical corner and prints its figures |
| `make test` | sets up, runs the measurement tests (pytest) and `signoff run signoff/lunaquad.toml` whole, at every corner |
| `make plots` | redraws `plots/*.png` from the last typical `loop` run (`scripts/plots.py`) |
| `make behavioural` | runs the behavioural loop decks in `benches/behavioural/` (a design aid, never signed) |

`.ci/run` installs what it needs, calls `make test` and prints `signoff/pending`.

## Signal interface

| Port | Dir | Level | Meaning |
|---|---|---|---|
| `vdda`, `vddd`, `vss` | supply | 2.5 V, 1.2 V, 0 | analog, logic, ground |
| `ref` | in | 1.2 V CMOS | 100 MHz reference |
| `i_p i_n q_p q_n` | out | CML, about 400 mV differential | phases at 0°, 180°, 90°, 270°, each driving a clock-spine stub |
| `band[2:0]` | in | 1.2 V | ring band, 0 slowest |
| `icp[3:0]` | in | 1.2 V | pump current per half, 10 µA × about 1.19^code (10 to 152 µA) |
| `mod[2:0]` | in | 1.2 V | counter modulus, N/4 − 4 |
| `preset[1:0]` | in | 1.2 V | 0 loop closed, 1 mid, 2 low, 3 high control preset |
| `cmfb_force`, `pd` | in | 1.2 V | hold the CMFB on, power down |
| `fb`, `wide` | out | 1.2 V | divided clock, phase-error window flag |

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply `vdda` | 2.375 | 2.5 | 2.625 | V |
| Logic supply `vddd` | 1.14 | 1.2 | 1.26 | V |
| Temperature | −40 | 27 | 125 | °C |
| Reference | | 100 | | MHz |
| Output | 1.6 | | 3.2 | GHz |

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reasons for its sizes beside the
devices, and a deck in `benches/` that shows what its neighbours rely on. `spice/lunaquad.spice` joins them
and holds no device of its own.

| Cell | Deck | Contents |
|---|---|---|
| `bias` | `bias` | bandgap on npn13G2 with start-up, V-to-I on rppd, unit-tail line `vbn`, reference currents, rppd ladder for `vcm_ref`, presets and window thresholds |
| `pfd` | `pfd` | tri-state PFD of kit flip-flops with a delayed reset and the `wide` flag |
| `charge_pump` | `pump` | two always-biased current-mirror halves steered between the line and a buffered dummy, exponential `icp` DAC, preset buffers |
| `cmfb` | `cmfb` | windowed common-mode feedback, on outside ±100 mV of `vcm_ref`, off inside ±25 mV, at most 0.74 µA per line |
| `loop_filter` | | differential third-order filter of rppd and cap_cmim (10 kΩ and 45 pF per half, C2 0.9 pF, third pole near 30 MHz) |
| `ring_vco` | `ring` | two CML stages with tail steering from a degenerated hv transconductor, seven thermometer band segments |
| `cml_divider` | `divider` | CML master-slave divide-by-2 with a matched dummy clock input |
| `level_shifter` | `divider` | CML to 1.2 V CMOS |
| `tspc_counter` | `divider` | TSPC divide by 4 to 8, modulus taken at the terminal count |
| `clock_buffer` | `buffer` | CML buffer with emitter followers into a spine stub |

The `loop` bench (`benches/loop.py`) measures the ring with its real loads and the pump codes at its own
corner, picks the band that brackets 3.2 GHz with the largest margin, the pump code that sets
`icp` × Kvco to the plan's 40 µA × 640 MHz/V, and the control voltage for 3.2 GHz. The whole transistor
loop needs about 77 CPU minutes for 1.5 µs in the stock ngspice, past the bench's 60 minutes, so the bench
uses the specification's two-run form:

- The settling run (1.5 µs) has the bias, PFD, pump, CMFB and filter as transistors, and a behavioural
  oscillator and divider whose f(vd) is a quadratic fit to the corner's ring measurement with its real
  loads. The reference leads the first feedback edge by 0.5 ns. `locked`, `spe_ps`, `spur_dbc` and
  `cmfb_on_ns` come from this run.
- The check run has every block as transistors for ten reference cycles, started from the settled control
  lines with the reference 30 ps off the locked alignment. It must show 32 output cycles in every
  feedback period and a control change of the sign of the phase error. `power_mw` comes from this run,
  and `locked` is 1 only when both runs pass.

`make loop-whole` runs the whole transistor loop for 1.5 µs instead. The lock, static phase error, spur
and power are measured by `measure/`, which has its own tests in `tests/`.

## Status

| View | Status |
|---|---|
| Schematics of the ten blocks | first cut, every block simulated at typical, slow and fast on its own deck |
| Transistor loop | locks at 3.2 GHz at typical, slow and fast in the two-run form (`loop` bench) |
| Logic (`lunaquad_control`) | not written |
| Real-number model and noise budget | not written |
| Layout | not drawn |
| Datasheet, integration notes | not written |

## Known issues

- The loop rows rest on the two-run form, because the whole transistor loop does not fit a row's bench in
  the stock ngspice. `make loop-whole` runs it, and its last result is in the table above.
- The model, the logic, the jitter and quad benches and the layout are not built, so their rows stay in
  `signoff/pending`. `lock`, `spe_ps` and `spur_dbc` come from static 1.2 V code levels, not from the
  calibration that the logic will run.
- Self-heating is off on every npn13G2 (`selft=0`). The kit's VBIC self-heating network returns NaN in
  ngspice at some operating points.
- The control port reads 0 µA of leakage in the `ring` deck because the kit's MOS models carry no gate
  current. The limit (0.1 µA differential, 0.4 µA common mode at 125 °C) is therefore not shown.
- The ring swings 292 to 439 mV single-ended over bands and corners, a little outside the 300 to 400 mV
  aim, and the top bands at slow overlap by 44%.
- The CMFB's sensed common mode moves 3 to 4 mV with ±0.6 V of differential control.
- The PFD's net pulse runs about 6 ps past the phase error above 200 ps, with a gain near 1.2 within
  20 ps of lock.
- Preset settling was 208 ns at fast process, 2.375 V and 125 °C against a 200 ns aim, and has not been
  measured again since the filter gained its common-mode capacitors.
- The second divider draws 2.31 mA against 2.0 mA in the budget, since one cell serves both dividers.
- One clock buffer alone spreads a single edge by 0.50 ps sigma (0.58°) in a 200-sample hand run, most
  of the 0.9° allowed for random quadrature error.
- The `bias` ladder outputs are held near 0 Ω by its loop at low frequency and show 11.5 to 17.5 kΩ
  above its bandwidth. The bias starts only once `vddd` is up.

## Documents

- `doc/design_review.rst`: the review of the plan, with the failing case, fix and covering run of each finding.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.

The circuits follow section 2.1 (the pump) and section 2.2 (the windowed CMFB) of *Frequency Synthesizer for
On-Chip Testing and Automated Tuning* (Valero-López, Valdes-Garcia, Sánchez-Sinencio). The calibration that
the logic will carry follows sections 3 and 4 of *A Mixed Signal Frequency Synthesiser for Configurable
Communication Systems* (Gray, Hendry, Cambio, Ma).
