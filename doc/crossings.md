# Block decks at the crossings

The five signed corners leave out some combinations that the specification's ranges allow. We ran each
block's shortest deck at four of them, outside CI, through `crossings/lunaquad.toml` (the signed
configuration plus `crossings/corners.toml`). Every figure here is from the schematic with estimated wire
loads, and each comes from one `signoff sim crossings/lunaquad.toml DECK --corner NAME` run.

| Crossing | Process | vdda, vddd (V) | Temperature (°C) | Passives, HBT |
|---|---|---|---|---|
| `slow_cold` | ss | 2.375, 1.14 | −40 | wcs, wcs |
| `slow_cold_high` | ss | 2.625, 1.26 | −40 | wcs, wcs |
| `fast_cold_slow_rc` | ff | 2.625, 1.26 | −40 | wcs, bcs |
| `fast_hot_high` | ff | 2.625, 1.26 | 125 | bcs, bcs |

`make crossings` runs the seven block decks at every crossing with `scripts/crossings.py` and writes
`doc/crossings_table.md`. The whole set was not run in one go in this release, since it needs about three
CPU hours. The runs below were made one deck at a time.

## pfd, cmfb and bias

The reset pulse keeps a full-swing peak at every crossing, and the window stays inside 0.5 to 1.0 ns.

| Corner | Reset (ps) | Peak share of vddd | Net error near lock (ps) | Window up/dn (ps) | CMFB settle (µs) | CMFB vd shift (mV) | Bias settle (µs) |
|---|---|---|---|---|---|---|---|
| `slow_cold` | 281.0 | 1.039 | 4.8 | 964/948 | 8.99 | 3.0 | 0.477 |
| `slow_cold_high` | 258.4 | 1.032 | 2.7 | 855/839 | 9.10 | 3.0 | 0.442 |
| `fast_cold_slow_rc` | 231.4 | 1.023 | 1.3 | 745/745 | 8.67 | 79 | 0.360 |
| `fast_hot_high` | 168.3 | 1.016 | 3.5 | 605/605 | 9.75 | 3.3 | 0.242 |

- The `cmfb` deck's operating point, which failed at `slow_cold` in the first release, now converges
  there (the correction pair's common source is clamped while the CMFB is off).
- At `fast_cold_slow_rc` the CMFB's `on` output fell 4.3 ns after it rose at the lower threshold with
  vd = −0.6 V, so `vd_shift_mv` reads 79 mV. The deck's 20 kΩ line drive is the likely cause. This is
  open.
- The worst bias settling, 0.477 µs at `slow_cold`, is under half the logic's 1 µs bias wait.

## ring

| Corner | fmin (GHz) | fmax (GHz) | Least overlap (%) | Status |
|---|---|---|---|---|
| `slow_cold` | 0.854 | 4.297 | 19.1 | rows met |
| `fast_cold_slow_rc` | 0.817 | 4.776 | 19.2 | every band point timed, but the run was voided |

At `fast_cold_slow_rc` all 16 band points timed their six cycles, so the band figures stand, but the
operating point of the gain point at 3.2 GHz failed ("Transient op failed, timestep too small"), and
signoff voids a run with any ngspice error. Its control-port reading of 1.2 µA comes from operating points
that fell back to the transient operating point and is not a leakage. This is open.

## pump, divider and buffer

| Deck | Corner | Result |
|---|---|---|
| `pump` | `slow_cold` | ran, code 0 9.88 µA, code 8 42.2 µA, code 14 123.5 µA, up and down equal |
| `pump` | `fast_cold_slow_rc` | ran, code 0 10.8 µA, code 8 46.0 µA, code 14 134.6 µA, up and down equal |
| `divider` | `slow_cold` | stopped at the 30-minute limit; before that 32 counted at 1.0, 1.3, 1.6 and 3.2 GHz, first divider 2.32 mA |
| `divider` | `fast_cold_slow_rc` | stopped by hand to free a core for CI; before that 32 counted at 1.0, 1.3, 1.6 and 3.2 GHz |
| `buffer` | `slow_cold` | ran, 437 mV amplitude, 50% duty, 24.7 ps delay, 22.2 fF input |
| `buffer` | `fast_cold_slow_rc` | ran, 438 mV amplitude, 50% duty, 22.2 ps delay, 19.6 fF input |

The `divider` deck's top points (4.8 and 7.2 GHz) and its modulus change were not reached at either
crossing. The `chain` deck, which counts the real ring at both ends of every band, was not run at the
crossings.

## Not run in release 0.2

`slow_cold_high` and `fast_hot_high` have only the `pfd`, `cmfb` and `bias` decks. The `chain` deck was
not run at any crossing.

## Ring and chain after the top band was pulled in

The fixed node capacitors of the ring went from 61 to 86.5 fF, so that band 7 stays within the feedback
counter's reach at `slow_cold_fast_rc` (ss, −40 °C, 2.375 V and 1.14 V, bcs passives, wcs HBTs), the
crossing where the `chain` deck read 0 in release 0.2. Every transient of both decks now takes at most
4 ps a step. The runs below are `signoff sim` runs of 23 December on the schematic, at the five signed
corners and at that crossing (through `crossings/lunaquad.toml`).

| Corner | fmin (GHz) | fmax (GHz) | Least overlap (%) | `count_ok` | chain CPU (min) |
|---|---|---|---|---|---|
| typical | 0.992 | 4.115 | 23.0 | 1 | 19.5 |
| slow | 0.920 | 3.390 | 21.5 | 1 | 20.8 |
| fast | 1.115 | 4.989 | 26.3 | 1 | 19.6 |
| `slow_fast_rc` | 1.350 | 4.384 | 25.7 | 1 | 15.2 |
| `fast_hot` | 1.290 | 4.736 | 24.9 | 1 | 15.4 |
| `slow_cold_fast_rc` | 1.172 | 4.579 | 26.3 | 1 | 24.6 |

Driven alone by a 360 mV sine through 316 Ω at `slow_cold_fast_rc`, both dividers divide by 2 up to
9.5 GHz and the level shifter keeps up to 5.4 GHz, but the TSPC counter counts exactly only up to
5.1 GHz of ring rate. Band 7 now tops out 10% under that.

On 24 December the counter's first keepers cut its rate at this crossing, and the `chain` deck lost bands
5 to 7 there; with the keepers' gates made minimum devices it counted 32 at both ends of every band again,
1.178 to 4.667 GHz (`signoff sim crossings/lunaquad.toml chain --corner slow_cold_fast_rc`, 26.7 CPU
minutes; `doc/failures.md`, "Count rate at the cold crossing"). With the level shifter's second stage
tripping below its first (commit 29283dc) the same command counted 32 at both ends of every band again, up
to 4.667 GHz (29.9 CPU minutes beside other runs).

In an earlier run the `ring` deck's control common-mode sweep at tt, 125 °C, 2.375 V with bcs passives
stopped on its first point (vcm = 0.6 V). `make bias-grid` now solves that deck's operating point there
at all three common modes, but the sweep itself was not run again. The `divider` and `loop` decks were not
run at the crossings in this release.

## The drawn ring

Every bench now simulates the drawn ring's capacitance-only extraction, about 25 fF of wiring a ring
node, with the fixed node capacitors cut from 86.5 to 74.8 fF. The extracted figures below are hand
`signoff sim signoff/lunaquad.toml BENCH --corner C` runs of 25 December (`ring` on cb75390, `loop` on
9383e59, the same circuits as the commit that CI ran), beside the schematic's from the clean-clone CI run
of b359a39. Kvco is the `loop` bench's at 3.2 GHz in the band that its calibration chose.

| Corner | fmin (GHz), extracted / schematic | fmax (GHz) | Least overlap (%) | Kvco (MHz/V) | Band |
|---|---|---|---|---|---|
| typical | 0.977 / 0.992 | 4.034 / 4.115 | 24.7 / 23.0 | 638 / 636 | 6 / 6 |
| slow | 0.909 / 0.920 | 3.343 / 3.390 | 22.9 / 21.5 | 484 / 488 | 7 / 7 |
| fast | 1.094 / 1.115 | 4.852 / 4.989 | 28.1 / 26.3 | 733 / 728 | 5 / 5 |
| `slow_fast_rc` | 1.323 / 1.350 | 4.247 / 4.384 | 27.5 / 25.7 | 589 / 606 | 5 / 4 |
| `fast_hot` | 1.265 / 1.290 | 4.594 / 4.736 | 26.8 / 24.9 | 663 / 696 | 5 / 4 |

The drawn ring alone (`ring_alone`, top band, control at +0.6 V, the divider and buffer inputs as their
measured capacitance and 5 fF of wire a port) reaches 3.977, 3.331, 4.731, 4.234 and 4.507 GHz at the
five corners (`signoff run signoff/ring_vco.toml`, 25 December).

On the extracted ring the `chain` deck first read 0 at `slow_cold_fast_rc`. Band 7's upper end, at
4.530 GHz, gave 36.2 ring cycles in its first fb period: the counter missed one narrow clock 2.8 ns after
the ring started, while the ring and dividers were still reaching their running swing, and a 30 ns hand
run of the same point counted 32 in each of the three periods after it. Each band end now counts the
first fb period that starts after 3.5 ns. With that, on a4809d7, the deck counted 32 at both ends of
every band at the five corners and at `slow_cold_fast_rc`, where band 7 reaches 4.529 GHz against
4.669 GHz on the schematic (`signoff sim crossings/lunaquad.toml chain --corner slow_cold_fast_rc`, 20.8
CPU minutes with eight runs sharing the eight cores).

At `sf_hot_mixed_rc` (sf, 125 °C, 2.375 V and 1.14 V, wcs resistors, bcs capacitors and HBTs), the
crossing where the model part of the `loop` bench had lost its operating point, the `loop` bench on the
drawn ring locked: band 6, SPE 23.2 ps, spur −85.0 dBc, no CMFB conduction after lock, 38.1 mW and a
model error of 5.4%, in 23.2 CPU minutes (`signoff sim crossings/lunaquad.toml loop --corner
sf_hot_mixed_rc` on a4809d7, 25 December). The bias grid and `make loop-mismatch` on the drawn ring are in the tables below.

## The drawn divider at the crossings

With the first divider drawn, we ran the `ring`, `chain` and `divider` decks at the six crossings of
`crossings/corners.toml` and at the other skew, `fs_cold_mixed_rc` (fs, −40 °C, 2.625 V and 1.26 V, bcs
resistors, wcs capacitors and HBTs), through `scripts/crossings.py` (`make crossings` runs the same
decks). Both dividers are the drawn divider's extraction in every run. The `chain` and `divider` runs are
on d576eee (25 December, beside a clean-clone CI run); the `ring` runs are on 7b171bf, where the buffer's
input wire took over the 5 fF a node of route to the divider that no bench carried on d576eee. That route
slows band 7 at `slow` from 3.397 to 3.300 GHz (`ring` deck, hand `signoff sim` runs of d576eee with and
without it), so the `chain` figures below are up to about 3% high at the band tops.

| Crossing | fmin (GHz) | fmax (GHz) | Least overlap (%) | Ring rows |
|---|---|---|---|---|
| `slow_cold` | 0.788 | 3.431 | 25.1 | 3 of 3 met |
| `slow_cold_high` | 0.786 | 3.457 | 24.2 | 3 of 3 met |
| `fast_cold_slow_rc` | 0.754 | 3.772 | 25.4 | 3 of 3 met |
| `fast_hot_high` | 1.247 | 4.574 | 25.5 | 3 of 3 met |
| `slow_cold_fast_rc` | 1.143 | 4.377 | 28.5 | 3 of 3 met |
| `sf_hot_mixed_rc` | 1.040 | 3.849 | 26.3 | 3 of 3 met |
| `fs_cold_mixed_rc` | 0.954 | 4.095 | 23.6 | 3 of 3 met |

| Crossing | Band 0 low (GHz) | Band 7 high (GHz) | Bands counted 32 at both ends | `count_ok` |
|---|---|---|---|---|
| `slow_cold` | 0.794 | 3.500 | 8 of 8 | 1 |
| `slow_cold_high` | 0.791 | 3.529 | 8 of 8 | 1 |
| `fast_cold_slow_rc` | 0.758 | 3.826 | 8 of 8 | 1 |
| `fast_hot_high` | 1.279 | 4.795 | 8 of 8 | 1 |
| `slow_cold_fast_rc` | 1.163 | 4.613 | 8 of 8 | 1 |
| `sf_hot_mixed_rc` | 1.038 | 3.913 | 8 of 8 | 1 |
| `fs_cold_mixed_rc` | 0.969 | 4.313 | 8 of 8 | 1 |

The `divider` deck drives the chain from ideal I and Q trapezoids through 200 Ω and biases it from its own
replica on an ideal current, so it has no row. Each input point is its own transient, and a point that
stops counts as 0. The first divider draws 2.31 to 2.37 mA, its clock input loads I with 4.06 to 4.49 fF
and its dummy loads Q with 3.96 to 4.30 fF (0.10 to 0.20 fF less), and it delays by 16.1 to 19.9 ps.

| Crossing | Input points counted 32 (GHz) | Stopped on a time step too small | Modulus change |
|---|---|---|---|
| `slow_cold` | 1.3, 1.6, 3.2, 4.8 (no fb period at 7.2) | 1.0, bias replica | ok |
| `slow_cold_high` | every point, 1.0 to 7.2 | none | ok |
| `fast_cold_slow_rc` | every point, 1.0 to 7.2 | none; the run passed its 30-minute limit after the last count | not reached |
| `fast_hot_high` | 3.2, 4.8, 7.2 | 1.0 and 1.6, bias replica; 1.3, first divider's clock follower | ok |
| `slow_cold_fast_rc` | 1.3, 3.2, 4.8 (no fb period at 7.2) | 1.0, bias replica; 1.6, second divider's clock follower | ok |
| `sf_hot_mixed_rc` | 1.6, 3.2, 4.8, 7.2 | 1.0, bias replica; 1.3, first divider's clock follower | ok |
| `fs_cold_mixed_rc` | every point, 1.0 to 7.2 | none | ok |

At 7.2 GHz at the two slow, cold, low-supply crossings the TSPC counter is past its limit (exact up to
about 4.8 GHz of ring rate there, known since release 0.2.1), and the ring never runs above 4.61 GHz at
those crossings. Every stop came within the first 0.5 ns of its point's transient. The followers in the
drawn divider run with self-heating on, since signoff's extraction drops `selft=0` (`tool_extracted_selft`).

The `quad` deck, new in this release and carrying the bias cell, solved its operating point from nothing
at all 240 range ends on the drawn ring and divider (`scripts/bias_grid.py --decks quad` on d576eee, 5.6
CPU minutes). A partial grid run leaves the table below alone, so the deck is not in it.

## Band 7 lifted for local mismatch

Local mismatch spread the top of band 7 at `slow` with a sigma of 1.7%, mostly through the ring's single
Nx=5 and Nx=4 fixed tails, so that some chips had no band for 3.2 GHz. Every fixed tail is now built of
unit tails, and the fixed node capacitors went from 74.8 to 68.5 fF. Band 7 now tops out 5.9% higher at
`slow` (3.495 against 3.300 GHz, `ring` deck) and 5.5 to 6.9% higher at the other corners, so we ran the
`chain` deck again at the two slow, cold, low-supply crossings, where the TSPC counter is exact up to
about 4.8 GHz of ring rate. It counted 32 at both ends of every band at both (`signoff sim
crossings/lunaquad.toml chain --corner slow_cold`, and `slow_cold_fast_rc`, 26 December, on the drawn
ring and dividers with the level shifter and counter as schematics, beside other runs).

| Crossing | Band 0 low (GHz) | Band 7 high (GHz) | Bands counted 32 at both ends | `count_ok` | CPU (min) |
|---|---|---|---|---|---|
| `slow_cold` | 0.803 | 3.628 | 8 of 8 | 1 | 23.7 |
| `slow_cold_fast_rc` | 1.176 | 4.740 | 8 of 8 | 1 | 21.4 |

- Before the change the same deck reached 4.459 GHz at band 7's top at `slow_cold_fast_rc` (band 7
  alone, `first_band` at 7). The new top is 1.3% under 4.8 GHz.
- A hand copy of the extracted netlist with the fixed capacitors at 6.4 µm a side took band 7 to
  4.872 GHz there, and the chain still counted 32 (band 7 alone, at a 3 ps step), so the counter's
  reach in the chain is above that.
- The `ring_top` deck without mismatch gives 3.667 GHz at `slow_cold` and 4.662 GHz at
  `slow_cold_fast_rc` (3.431 and 4.377 GHz for the `ring` deck before the change).

<!-- bias-grid start -->
## Bias operating point at the range ends

Operating points from `scripts/bias_grid.py` (`make bias-grid`) on the netlists of commit dcd32a8 (started on 2b3854f, whose circuits and benches are the same; 25 December, beside `make loop-mismatch` for its first 45 minutes). Each deck is built from the header and netlist that `signoff sim` hands its bench, so a drawn block enters with its extracted netlist. Each point is solved from nothing by one `op` with the signed `[spice]` options, at one end of every range (process, supplies, temperature, resistor, capacitor and HBT corner), under the header that signoff writes for that corner. Where the deck holds the bias cell running, vbg must lie from 0.95 to 1.15 V. A point counts as failed on any ngspice error.

The model and loop decks are built by the benches' own code at the typical lock point (vcm 1.45 V, vd -0.04 V, band 6, code 7), each in the state of its first analysis. At the operating point `divider_ring` stands for the loop bench's `ring_start` too, `settling_start` for `settling`, and `loop_start` for the check and the whole loop. The `pump`, `cmfb` and `pfd` block decks hold ideal stand-ins for the bias cell, and `bias_settle` starts in power-down.

| Deck | Points | Converged | Through transient op | Failed |
|---|---|---|---|---|
| `bias` | 240 | 240 | 0 | none |
| `ring vcm 0.6 vd -0.6` | 240 | 240 | 0 | none |
| `ring vcm 0.6 vd 0.6` | 240 | 240 | 0 | none |
| `ring vcm 1.45 vd -0.6` | 240 | 240 | 0 | none |
| `ring vcm 1.45 vd 0.6` | 240 | 240 | 0 | none |
| `ring vcm 2.4 vd -0.6` | 240 | 240 | 0 | none |
| `ring vcm 2.4 vd 0.6` | 240 | 240 | 0 | none |
| `divider` | 240 | 240 | 0 | none |
| `chain` | 240 | 240 | 0 | none |
| `buffer` | 240 | 240 | 0 | none |
| `pump` | 240 | 240 | 0 | none |
| `cmfb` | 240 | 240 | 236 | none |
| `pfd` | 240 | 240 | 0 | none |
| `bias_op` | 240 | 240 | 0 | none |
| `bias_settle` | 240 | 240 | 0 | none |
| `ring_lower` | 240 | 240 | 0 | none |
| `ring_upper` | 240 | 240 | 0 | none |
| `filter_ac` | 240 | 240 | 0 | none |
| `cmfb_sweep` | 240 | 240 | 0 | none |
| `presets` | 240 | 240 | 0 | none |
| `pump_codes` | 240 | 240 | 0 | none |
| `pfd_pump` | 240 | 240 | 0 | none |
| `divider_ring` | 240 | 240 | 0 | none |
| `divider_count` | 240 | 240 | 0 | none |
| `settling_start` | 240 | 236 | 0 | `sf_2.625_125_res-wcs_cap-wcs_hbt-wcs`, `sf_2.625_125_res-wcs_cap-wcs_hbt-bcs`, `sf_2.625_125_res-wcs_cap-bcs_hbt-wcs`, `sf_2.625_125_res-wcs_cap-bcs_hbt-bcs` |
| `loop_start` | 240 | 240 | 0 | none |

6240 points over 26 decks, 6236 converged, on extracted ring_vco and schematic netlists: 241.3 CPU minutes on 4 jobs, 71.2 minutes.
<!-- bias-grid end -->

<!-- loop-mismatch start -->
## Whole loop under mismatch

`make loop-mismatch` on the netlists of commit 18cb468 (started on 2b3854f with the table's wording changed, whose circuits and benches are the same; 25 December, beside a bias-grid run and hand `ring` runs, so the CPU figures are high): the `loop` bench at typical on the extracted ring_vco and schematic netlists that `signoff sim` handed it, one fixed-seed mismatch sample a run, each deck of a sample drawing its own mismatch. `start_ring_ppm` is the whole loop's own ring against 3.2 GHz in the check's start run.

| Sample | Start | locked | logic_locked | spe_ps | spur_dbc | cmfb_on_ns | model_error_pct | start_ring_ppm | drift_ps_cycle | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | solved | 1 | 1 | 13.4 | -83.3 | 0 | 7.1 | -823 | 9.63 | 40.2 |
| 2 | solved | 1 | 1 | 17.5 | -89.6 | 0 | 3.2 | +151 | 5.32 | 40.4 |
| 3 | solved | 1 | 1 | 35.8 | -81.0 | 0 | 12.8 | -459 | 10.47 | 40.4 |
| 4 | solved | 1 | 1 | 23.4 | -78.9 | 0 | 8.1 | -397 | 12.21 | 40.3 |
<!-- loop-mismatch end -->
