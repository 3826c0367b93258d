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

Release 0.1 is the whole loop on first-cut transistors, locking at 3.2 GHz at the typical corner. Nothing
is drawn yet, and the logic and the model are not written (see Status).

## Results

RESULTS_TABLE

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
`icp` × Kvco to the plan's 40 µA × 640 MHz/V, and the control voltage for 3.2 GHz. It then runs the whole
transistor loop for 1.5 µs with the reference leading the first feedback edge by 0.5 ns. The lock,
static phase error, spur and power are measured by `measure/`, which has its own tests in `tests/`.

## Status

| View | Status |
|---|---|
| Schematics of the ten blocks | first cut, every block simulated at typical, slow and fast on its own deck |
| Transistor loop | STATUS_LOOP |
| Logic (`lunaquad_control`) | not written |
| Real-number model and noise budget | not written |
| Layout | not drawn |
| Datasheet, integration notes | not written |

## Known issues

KNOWN_ISSUES

## Documents

- `doc/design_review.rst`: the review of the plan, with the failing case, fix and covering run of each finding.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet, with its reason.

The circuits follow section 2.1 (the pump) and section 2.2 (the windowed CMFB) of *Frequency Synthesizer for
On-Chip Testing and Automated Tuning* (Valero-López, Valdes-Garcia, Sánchez-Sinencio). The calibration that
the logic will carry follows sections 3 and 4 of *A Mixed Signal Frequency Synthesiser for Configurable
Communication Systems* (Gray, Hendry, Cambio, Ma).
