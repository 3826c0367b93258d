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

Release 1.0 routes the control logic through the kit's stock OpenROAD flow (Logic flow) and ships the
real-number model as a drop-in with a file list, a parameter set for each corner and an example
testbench (Model drop-in), and estimates the random jitter from simulated sensitivities and device noise
(`jitter` bench), which is still over its limit. The datasheet and the integration notes are still to come
(`signoff/pending`).

Release 0.3 draws the ring and the first divider. `ring_vco` with its band bank and band decoder, and
`cml_divider`, are `klayout.db` scripts of IHP PCells (and kit standard cells for the decoder), DRC clean
and LVS matched, and every bench simulates their capacitance-only extraction; the other eight blocks are
still schematics with estimated wire loads. The quadrature error is measured at the buffer outputs on the
drawn ring and divider under 20 fixed-seed mismatch samples, and a slip in the divider's layout script is
the fourth planted fault. The release also mends what the review of release 0.2.1 found: a bias start-up
that depended on which blocks a deck carried, a plot drawn from a planted fault's run, and the cost of
the divider-chain deck.

## Results

Figures from the `.ci/run` of commit b37c4ae on a clean clone (empty HOME, stock ngspice 45, 8 cores),
started at 20:11 UTC on 27 December 2026 beside hand runs of the `loop`, `chain`, `model` and `ring`
benches. It ended with status 0 after 138.5 minutes. The tests, the logic's synthesis and
`signoff/cml_divider.toml` ran first, side by side, in 2.5 minutes: 494 tests passed, and the divider
passed DRC, LVS, extraction, its row at all five corners and its layout fault, SIGNOFF PASS. The spec
check of `signoff/lunaquad.toml` took 111.5 minutes with 21 of its 22 items passed (`jitter` is over its
limit and pending, SIGNOFF OPEN), the lock check passed, and all three of its faults were caught in 24.6 more minutes. `signoff/ring_vco.toml`,
beside it, passed, SIGNOFF PASS. Every bench simulated the capacitance-only extraction of the drawn ring
and of both instances of the drawn divider, with the other eight blocks as schematics. The commits
after b37c4ae run the `chain` bench's band ends and the `model` bench's ring points in more processes and
drop two ring points that no row read; in hand runs at typical they left every `chain`, `ring` and
`model` figure as it was at its printed digits (cold start 14.53 µs, relock 2.12 µs, peaking 1.041 dB). "model" is the real-number model fitted at that corner by the `model` bench, "settling" the
`loop` bench's settling run (transistor bias, PFD, pump, CMFB and filter around a behavioural oscillator
and divider fitted at the corner), "check" its ten reference cycles of the whole transistor loop.

| Row | Limit | typical | slow | fast | slow_fast_rc | fast_hot | Bench, source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 (GHz) | ≤ 1.6 | 0.994 | 0.926 | 1.114 | 1.348 | 1.287 | `ring` deck |
| Highest frequency, band 7 (GHz) | ≥ 3.2 | 4.234 | 3.495 | 5.104 | 4.419 | 4.796 | `ring` deck |
| Band 7 at slow, lowest of 20 mismatch samples (GHz) | ≥ 3.3 | | 3.392 | | | | `ring_top` deck, slow only |
| Least band overlap (%) | ≥ 10 | 23.5 | 21.8 | 26.9 | 26.4 | 25.8 | `ring` deck |
| Chain counts 32 at both ends of every band | 1 | 1 | 1 | 1 | 1 | 1 | `chain` deck |
| Relock after a rate change (µs) | ≤ 4 | 2.12 | 2.75 | 1.77 | 1.98 | 1.97 | model |
| Peaking after trim, worst rate (dB) | ≤ 2 | 1.04 | 0.90 | 1.21 | 1.19 | 1.19 | model |
| Cold start at 3.2 GHz (µs) | ≤ 15 (stretch) | 14.53 | 13.73 | 14.14 | 14.34 | 14.14 | model |
| Random jitter, 10 kHz to 50 MHz (ps rms) | ≤ 5, slow only | | 6.38 (missed) | | | | `jitter` bench, an estimate from simulated sensitivities and device noise |
| Lock at 3.2 GHz | 1 | 1 | 1 | 1 | 1 | 1 | settling and check |
| Static phase error (ps) | ≤ 80 | 20.3 | 33.4 | 10.4 | 30.0 | 14.4 | settling |
| Reference spur (dBc) | ≤ −35 (stretch −45) | −87.8 | −80.7 | −84.4 | −94.6 | −92.0 | settling |
| CMFB on after lock (ns) | 0 | 0 | 0 | 0 | 0 | 0 | settling |
| CMFB off again after a 170 mV common-mode step, in each of 20 mismatch samples | 1 | 1 | | | | | `cmfb_release` deck, typical only |
| Model against transistors, 0.5 ns step (%) | ≤ 20 | 6.0 | 9.7 | 9.0 | 12.1 | 10.0 | model and settling |
| Power (mW) | ≤ 60, typical only | 45.7 | | | | | check |
| Quadrature error, I to Q, worst of 20 mismatch samples (°) | ≤ 4 | 1.36 | | | | | `quad` deck, typical only |
| Drawn ring alone, top band (GHz) | ≥ 3.2 | 4.235 | 3.530 | 5.053 | 4.469 | 4.773 | `ring_alone` deck |
| Drawn divider alone, highest input divided by two (GHz) | ≥ 4.8 | 12 | 12 | 12 | 12 | 12 | `divider_alone` deck, top of its list |
| Violations after detailed routing of the logic | 0 | 0 | | | | | `flow`, no corners |
| Setup slack of the routed logic, slow Liberty, 5% derate (ns) | ≥ 0 | 0.419 | | | | | `flow`, no corners |
| Hold slack of the routed logic, fast Liberty, 5% derate (ns) | ≥ 0 | 0.0661 | | | | | `flow`, no corners |

Behind the `loop` figures: band 6, 7, 5, 5 and 4 and `icp` code 7, 9, 6, 8 and 7 at typical, slow,
fast, `slow_fast_rc` and `fast_hot`; Kvco near 3.2 GHz 646, 487, 746, 591 and 712 MHz/V; the logic's
own `locked` 1 at every corner; 32 output cycles in every feedback period of the check with a correction
of the right sign; a check drift of −2.7 to 6.3 ps a cycle; a settling spread over the last 20 cycles of
0.45 to 1.50 ps. The check, started at the model's lock, had its own ring within 82 ppm of 3.2 GHz
(−23, 6.3, −82, −14 and −26 ppm). The power at the other corners, not judged, was 39.6, 53.1, 48.5 and
47.6 mW.

The CMFB after lock, from the model at each corner (typical, slow, fast, `slow_fast_rc`, `fast_hot`):
a turn-on every 143, 558, 189, 21.9 and 28.4 µs (`cmfb_interval_us`), each moving the output phase by
0.00080, 0.00064, 0.00064, 0.00082 and 0.00062 ps (`cmfb_disturb_ps`). The model's window from the
`cmfb_sweep` of each corner is on at 97.2 to 101.1 mV and off inside 22.0 to 35.0 mV, the widest at
125 °C. The transistor settling run saw no CMFB conduction after lock at any corner. In the
`cmfb_release` deck all 20 mismatch samples turned the CMFB off again, settling 8.9 to 26.7 mV above
`vcm_ref` from the start above it and 21.6 to 40.2 mV below it from the start below.

Outside the five corners (`doc/crossings.md`):

- On the drawn ring and divider, the `ring` deck met its three rows at all seven crossings (7b171bf:
  band 0 from 0.754 to 1.247 GHz, band 7 from 3.431 to 4.574 GHz, least overlap 23.6%), and the `chain`
  deck counted 32 at both ends of every band at all seven (d576eee, before the buffer's input wire took
  over the divider route). The `divider` block deck stopped at some of its low input points there (Known
  issues).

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
  deck at the same ends (Known issues). The new `quad` deck solved all 240 on the drawn ring and divider
  (d576eee, `--decks quad`); the other 26 decks have not been run on the drawn divider.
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
RUN=<the run's build/signoff/lunaquad> LABEL="CI run of 7b171bf, drawn blocks extracted"`).
Each title names the run.

## Drawn ring

![ring_vco layout](plots/ring_vco_layout.png)

`layout/ring_vco.py` places the 188 devices of `spice/ring_vco.spice` with IHP's PCells and reads the 14
decoder cells from the kit's own GDS, and draws every wire by explicit coordinates (`make layout` writes
`build/layout/ring_vco.gds`, `make layout-png` the picture). The four ring nodes run in four equal
12.5 µm columns (i_p, i_n, q_n, q_p) under the band bank, whose seven segment rows and fixed-capacitor row
stack each node's capacitors on a TopMetal1 line, with vss TopMetal1 shields between and outside the
columns. Each switch and pull-up sits under its capacitor. The level shifters and the decoder are to
the left of the bank, a row per segment. The core is under the bank, with stage Q drawn as the mirror
image of stage I, and the control transconductor at the bottom. Every cross track is 40.4 µm long and
has its complement on one side and a shield on the other. The ring ports leave on the top edge,
12.5 µm apart, towards the divider and the buffers. No part of an nmos lies more than 20 µm from a
substrate tie, nor of a pmos from a well tie: the control transconductor's nmos row has a tie in each
gap beside its tail pair, strapped down to the vss rail, and its pmos row a third well tie between the
reference and steering mirrors. Each bank row's vdda rail ends 0.22 µm below the next row's vss rail,
the space beside Metal1 lines wider than 0.3 µm.

| Figure | Value | Run |
|---|---|---|
| Size | 91.3 × 194.45 µm (17,753 µm²) | `signoff run signoff/ring_vco.toml` on 87edc49 |
| DRC (kit KLayout decks) | zero errors; also zero from the kit's `run_drc.py` with every rule set but density | same, and `run_drc.py --no_density` by hand on 87edc49 |
| Latch-up ties and wide-line spaces (LU.a, LU.b, M1.e, M1.f, Mn.e, Mn.f) | none missed | by hand on 87edc49 with KLayout's Region functions: distance from every part of P+ active in a well and N+ active outside one to a tie, and every pair of Metal1 to Metal5 edges beside a wide line |
| LVS (Magic and netgen) | 236 devices and 14 ports matched | `signoff run signoff/ring_vco.toml` on 87edc49 |
| Extracted wiring | 776 fF in all, 159 fF of it between supplies; 24.6 to 24.7 fF a ring node, 16.3 to 16.4 fF of it to vss | `signoff extract signoff/ring_vco.toml`, summed a net |
| Coupling, I to its complement and Q to its complement | 1.38 and 1.47 fF; I to Q at most 0.37 fF a pair | extraction |
| Fixed node capacitors | 68.5 fF a node, a 6.7 µm square MIM | schematic |
| `ring_alone` top band, control +0.6 V (GHz) | typical 4.235, slow 3.530, fast 5.053, `slow_fast_rc` 4.469, `fast_hot` 4.773 (at least 3.2) | extracted, `signoff run signoff/ring_vco.toml` on 87edc49, SIGNOFF PASS |

The drawn ring runs 1.4 to 3.1% slower at band 7 than the schematic with its old wire estimates did
(`doc/crossings.md`, the drawn ring). The wire from the ring's ports to the buffers and on to the first
divider is not drawn, so the buffer's schematic carries 10 fF of it on each input, equal on I and Q. The
divider's own input risers are in its extraction.

## Drawn divider

![cml_divider layout](plots/cml_divider_layout.png)

`layout/cml_divider.py` places the 32 devices of `spice/cml_divider.spice` with IHP's PCells and draws
every wire by explicit coordinates, sharing its drawing primitives with the ring's script
(`layout/primitives.py`). The master latch takes the two columns left of the centre line and the slave
is its mirror image, so the outputs leave the top edge as ip, in, qn and qp. Each column holds its load,
the track transistor, a Metal4 cross channel, the hold transistor and one clock switch, and each latch
has its four-emitter tail under its clock pair. In the cross channel every output line lies between two
vss lines and all four tracks are the same length, and each output's two base risers add up to the same
length in both latches. The clock followers stand in two columns on the left and the dummy followers are
their mirror image on the right, so the clock and dummy inputs leave the bottom edge alike.

| Figure | Value | Run |
|---|---|---|
| Size | 59.6 × 48.0 µm (2,862.6 µm²) | `signoff run signoff/cml_divider.toml` |
| DRC (kit KLayout deck), LVS (Magic and netgen) | zero errors, 32 devices and 11 ports matched | same |
| Latch-up ties and wide-line spaces (LU.a, LU.b, M1.e, M1.f, Mn.e, Mn.f) | none missed | by hand on 87edc49, as for the ring |
| Extracted wiring | 126.2 fF in all | same |
| Wiring a net | outputs 9.7 to 9.9 fF (about 7.0 fF to vss), clock follower outputs 7.5 and 7.8 fF, dummy follower outputs 1.9 fF, inputs 2.46 to 2.49 fF | `build/extracted/cml_divider.spice`, summed a net |
| `divider_alone`, highest input at which it divides by two (GHz) | 12, the top of the deck's list, at all five corners (at least 4.8) | extracted, CI run of b37c4ae |

The clock and dummy inputs match within 0.03 fF of wiring. The dummy followers drive only their own
tails, so their outputs carry about 6 fF less than the clock followers' outputs, which the followers
keep off the ring: the `quad` deck's error without mismatch is 0.14° at typical with the divider on I.

## Quadrature

The `quad` deck runs the drawn ring at band 6 and a fixed control, which give 3.2001 GHz at typical, with
both clock buffers on their spine stubs and the drawn first divider clocked on I with its dummy on Q. The
quadrature error is the I-to-Q phase error at the buffer outputs: the mean of the rising and the falling
I-to-Q spacings against 90°, over eight cycles. The deck also prints the four quarter spacings and each
phase's duty cycle. Every figure below is on the capacitance-only extraction of the drawn ring and
divider, with the bias cell, buffers and level shifter as schematics.

| Figure | Value | Run |
|---|---|---|
| Without mismatch, typical | 0.14° (Q early), duty cycle 50.00% | hand `signoff sim signoff/lunaquad.toml quad --corner typical --samples 0` on 7b171bf |
| Without mismatch, other corners, same band and control | 0.14 to 0.17° | hand runs of the same deck on the drawn blocks, 25 December |
| 20 fixed-seed samples, typical (the row) | worst 1.36° (sample 11), mean −0.05°, sigma 0.78° | CI run of eab9146 |
| Same samples, worst quarter spacing | 1.66 to 7.84° | same |
| Same samples, duty cycle of I and of Q | 47.5 to 52.3% | same |

The 20 I-to-Q errors, samples 1 to 20, are −0.25, 0.70, 0.16, 0.16, 0.74, −0.98, 0.33, −1.17, 0.44,
−0.64, −1.36, −0.34, −0.70, −0.64, −0.29, 1.12, 0.95, 1.05, 0.70 and −0.88° (positive when Q lags); the
sigma is Python's `statistics.stdev` over them. The systematic error meets the plan's 0.5° and the
sigma its 0.9°. The quarter spacings carry each phase's duty-cycle error, which the ring's own mismatch
sets, and stay open (Known issues).

## CI time

This machine ran ngspice about 1.8 times slower on 27 December than the one behind the earlier
figures (the `loop` bench took 58.7 CPU minutes at typical on c3c6d61, against 32.5 in the CI run of
eab9146), and the CI's machine was slow too: the CI run of c3c6d61 did not end within its 120 minutes,
where the landing run of 7e47d0e had ended in 90.7, and `divider_alone` ran out of its 2-minute
time-out at all five corners (doc/failures.md, CI past its time limit on a slower machine). CPU
minutes of each bench a run on this machine follow. The `loop` figures are the bench's own `cpu_s` in hand runs of
`signoff sim` at the five corners (06477a0, five at once beside a `chain` run, the ring points in two
processes); the deck figures are from a `ps` log taken every 30 s in the clean-clone CI run of b37c4ae,
where up to sixteen processes shared the eight cores.

| Bench | Budget (CPU min a run) | Measured (CPU min a run) | Runs in CI | `minutes` |
|---|---|---|---|---|
| `loop` | 30 on the drawn ring | 49.6 to 51.8 (typical 50.3: model part 9.5, settling run 16.1, check with its start 23.4, side by side with the settling run), 59.7 at fast beside the CI run | 5 | 90 |
| `jitter` | 25 | 42.8 at slow (hand run on c3c6d61, before the ring points changed) | 1, at slow | 60 |
| `chain` | 16 on the drawn ring | 34.9 to 44.3 in one process (b37c4ae); 39.1 in two processes at typical beside that run | 5 | 60 |
| `model` | 10 on the drawn ring | 11.2 at typical in four processes beside that run (ring points 6.8) | 5, and 5 under the filter fault | 45 |
| `ring` | 5 on the drawn ring | 9.7 at typical beside that run | 5 | 30 (default) |
| `quad` | 2 a sample | 0.3 to 0.8 | 20 samples | 30 (default) |
| `cmfb_release` | | 0.4 to 0.9 | 20 samples, and 20 under the CMFB fault | 30 (default) |
| `divider_alone` | 2 | 43 s of wall time at typical by hand | 5 | 2 |

The clean-clone run of b37c4ae took 138.5 minutes on this machine, beside hand runs of about 120 CPU
minutes: 2.5 for the first wave (tests, synthesis and the divider's configuration side by side), 111.5
for the spec check of `signoff/lunaquad.toml` and 24.6 for its faults (five `model` runs, twenty
`cmfb_release` samples and one `logic` run), with the ring's configuration beside them. That is over
the 90 minutes that every landing must keep (`review_w4_budget`). Signoff starts each row's runs in the
order of the rows, so the five `chain` runs, in one process each there, held five of the eight threads
for their first 50 minutes, and three `loop` runs started only behind them. The commits after b37c4ae
run the `chain` band ends and the `model` ring points in more processes and drop the ring deck's two
unread points, and aim the filter fault at `peaking_slow_fast_rc`, the peaking limit at that corner
alone, since signoff reran its row two runs at a time: the fault's five `model` runs took 23 of those
24.6 minutes, and at half length the zero resistors gave 2.32 to 3.09 dB of peaking, the most at
`slow_fast_rc`. None of these has been timed in a whole run.

## Running it

The sign-off tool `signoff` is required (it is installed on the project's machines, not by this
repository), together with ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys with
`read_slang`, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF
PASS is signed off. `signoff/ring_vco.toml` ends on SIGNOFF PASS; `signoff/lunaquad.toml` ends on SIGNOFF
OPEN, since the open items in `signoff/pending` fail by design.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment, draws the ring and the divider and runs the `loop` bench at typical (about 28 CPU minutes), printing each stage as it starts and the loop's figures at the end; it ends with status 0 exactly when the loop locks |
| `make test` | sets up and draws the ring and the divider, then in two waves runs the Python tests, `make rtl` and `signoff run` of `cml_divider.toml` side by side, then `signoff run` of `lunaquad.toml` with `ring_vco.toml` beside it, each whole; the parts' logs are printed as they end, and the status is 1 when any part failed |
| `make layout` | writes `build/layout/ring_vco.gds` and `build/layout/cml_divider.gds` from `layout/ring_vco.py` and `layout/cml_divider.py` |
| `make layout-png` | redraws `plots/ring_vco_layout.png` and `plots/cml_divider_layout.png` |
| `make rtl` | Yosys reads the logic with every slang warning an error, then a generic synthesis |
| `make logic` | the `logic` bench by hand: Icarus reset test, Verilator bench around the model, d_cosim decks |
| `make crossings` | each block's shortest deck and the `chain` deck at the crossings of `crossings/corners.toml`, outside CI |
| `make bias-grid` | the operating point from nothing of every deck with an npn13G2 replica, the decks of the `model`, `loop` and `jitter` benches, the `quad` and `cmfb_release` decks and the whole loop among them (40 decks), at the 240 ends of the ranges, on the netlists that signoff hands the benches, outside CI; writes its table into `doc/crossings.md` and ends with status 1 when a point fails |
| `make loop-mismatch` | the `loop` bench at typical over fixed-seed mismatch samples 1 to 4, outside CI (about 40 CPU minutes a sample on the drawn ring beside other runs); writes its table into `doc/crossings.md` and ends with status 1 when a sample does not lock |
| `make plots RUN=... LABEL=...` | redraws the tuning, settling and model plots from the typical runs of the sign-off run in `RUN` (default `build/signoff/lunaquad`), with `LABEL` naming that run in every title; a fault's rerun folder is refused |
| `make jitter-plot RUN=... LABEL=...` | redraws `plots/phase_noise.png` from the `jitter` bench's run at `slow` in the sign-off run in `RUN` (also part of `make plots`) |
| `make loop-whole` | the whole transistor loop for 1.5 µs at typical, after the model bench (not run in this release) |
| `make flow` | the control logic through the kit's OpenROAD flow in `build/flow`, printing `violations`, `setup_slack_ns`, `hold_slack_ns` and `cpu_s` (about 8 CPU minutes) |
| `make flow-plot` | redraws `plots/lunaquad_control_routed.png` from the last `make flow` |
| `make model-example` | the model's example testbench on one corner's shipped set (`MODEL_CORNER`, default typical), built with Verilator and with Icarus |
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

## Logic flow

![lunaquad_control routed](plots/lunaquad_control_routed.png)

`flow/run.sh` (`make flow`, and the `flow` bench) takes `lunaquad_control` from the RTL in `rtl/` to a
routed layout with the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`) on the platform `ihp-sg13g2`,
with `flow/config.mk` and `flow/constraint.sdc`. The flow repairs both Liberty corners at once (`slow`,
1.08 V and 125 °C, and `fast`, 1.32 V and −40 °C, each a little beyond the logic supply's ±5%). The
reference clock is 100 MHz, and `fb` is a second clock at 303 MHz, the ring's top at the fast corner
over the smallest modulus (4.77 GHz / 16), since the frequency and lock counters run on it. The two
clocks are asynchronous, and every crossing between them is bounded by one `fb` period
(`set_max_delay -ignore_clock_latency`) with its hold check cut. The SDC carries the 5% derate (late
1.05, early 0.95), so the flow's repair and its reports include it. The script then times the final
database one corner at a time in OpenROAD (`flow/corner_sta.tcl`), because with both corners loaded
OpenSTA reports only the worse of the two, and `flow/report.py` reads the figures from the flow's own
reports. A missing or unreadable report fails the bench.

| Figure | Value | Limit | Report |
|---|---|---|---|
| Violations after detailed routing | 0 | 0 | `5_2_route.json`, `detailedroute__route__drc_errors` |
| Worst setup slack, slow corner, 5% derate (ns) | 0.5676 | ≥ 0 | `6_corner_slow.rpt` (an `fb` counter bit) |
| Worst hold slack, fast corner, 5% derate (ns) | 0.0615 | ≥ 0 | `6_corner_fast.rpt` (an acknowledge synchroniser) |
| Cells after synthesis, at finish | 3108, 3237 (474 flip-flops) | | flow logs |
| Core, die | 300 × 300 µm, 340 × 340 µm (64% utilisation) | | `flow/config.mk` |
| CPU | 8.5 minutes (three cores, about 4 minutes wall) | 10 | `cpu_s` |

The figures are from the `flow` bench in the clean-clone CI run of 9778f2e, on the routed netlist with
the flow's extracted parasitics. The flow is deterministic with its fixed seed, and hand runs of
`make flow` and `signoff sim signoff/lunaquad.toml flow` gave the same figures. LVS of the
logic is left out, because the flow's `make lvs` fails as installed; the routed block is not yet part of
a top-level layout. The picture is drawn from `6_final.gds` by `flow/plot.py` (`make flow-plot`).

## Model drop-in

The model runs in Verilator and in Icarus Verilog. `model/files.f` lists its sources with the control
RTL, from the checkout root, and `model/params/` holds a fitted parameter set for each of the five
corners, selected with `+corner=NAME` (or a file with `+params=FILE`). `model/ship_params.py` writes
the sets from a sign-off run's `model` bench, and the shipped ones come from the clean-clone CI run of
8098a97. A missing or garbled file, or a corner with no set, stops the model at time 0 with an error
that names it. `model/example/lunaquad_model_example.sv` instantiates `lunaquad_model`, programs
3.2 GHz, waits for `locked`, changes to 2.4 GHz and checks the relock. `make model-example` runs it
with both simulators (`MODEL_CORNER=slow` for another corner). Compiling, ports, the parameters and
their fits, and what the model leaves out are in `doc/model.md`.

| Corner | Lock at 3.2 GHz (reference cycles) | Relock at 2.4 GHz (reference cycles) |
|---|---|---|
| typical | 1351 | 139 |
| slow | 1391 | 60 |
| fast | 1390 | 136 |
| `slow_fast_rc` | 1349 | 98 |
| `fast_hot` | 1385 | 98 |

Both simulators gave the same counts (`make model-example` at each corner). The model leaves out device
noise, mismatch, supply ripple and power, and it gives `fb` alone, with no quadrature outputs.

## Key parameters

Measured figures are from the clean-clone CI run of eab9146, on the extraction of the drawn ring and divider and the other blocks' schematics (Results).

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Analog supply `vdda` | 2.375 | 2.5 | 2.625 | V | |
| Logic supply `vddd` | 1.14 | 1.2 | 1.26 | V | |
| Temperature | −40 | 27 | 125 | °C | |
| Reference | | 100 | | MHz | |
| Output | 1.6 | | 3.2 | GHz | |
| Ring range, lowest band bottom | 0.926 | 0.994 | 1.348 | GHz | `ring` deck, five corners |
| Ring range, highest band top | 3.495 | 4.234 | 5.104 | GHz | `ring` deck, five corners |
| Kvco at 3.2 GHz | 494 | 648 | 734 | MHz/V | `loop` bench's model part, five corners |
| Bias settling after `pd` | 0.326 | 0.436 | 0.491 | µs | `model` bench, five corners |
| PFD reset pulse | 155.6 | 210.2 | 244.5 | ps | `model` bench, five corners |
| Cold start to lock at 3.2 GHz | 13.82 | 14.49 | 14.49 | µs | model, five corners |
| Relock after a rate change | 1.77 | 2.12 | 2.75 | µs | model, five corners |
| Quadrature error, I to Q, at 3.2 GHz | | 0.14 | 1.36 | ° | `quad` deck: typical without mismatch (hand run on 7b171bf), worst of 20 samples (CI) |
| Duty cycle of each phase at 3.2 GHz | 47.5 | 50.0 | 52.3 | % | `quad` deck, same runs |

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reasons for its sizes beside the
devices, and a deck in `benches/` that shows what its neighbours rely on. `spice/lunaquad.spice` joins them
and holds no device of its own.

| Cell | Deck | Contents |
|---|---|---|
| `bias` | `bias` | bandgap on npn13G2 (four copies of its core cell, an 80 µA amplifier) with start-up, V-to-I on rppd, unit-tail line `vbn`, reference currents, rppd ladder for `vcm_ref`, presets and window thresholds |
| `pfd` | `pfd`, `pfd_gain` | tri-state PFD of kit flip-flops with a reset delay on an rppd RC and the `wide` flag |
| `charge_pump` | `pump` | two always-biased current-mirror halves steered between the line and a buffered dummy, exponential `icp` DAC, preset buffers |
| `cmfb` | `cmfb`, `cmfb_release` | windowed common-mode feedback, on outside ±100 mV of `vcm_ref`, off again once both branches of the correction pair carry more than 0.4 of its tail, which is 15.6 to 29.1 mV from the correction's zero at the lines (hand `cmfb` deck runs on 5a30499 at the five corners and seven crossings, schematic) |
| `loop_filter` | | differential third-order filter of rppd and cap_cmim (10 kΩ and 45 pF per half, C2 0.9 pF, third pole near 30 MHz) |
| `ring_vco` (drawn) | `ring`, `ring_top`, `chain`, `ring_alone` | two CML stages on unit tails with tail steering from a degenerated hv transconductor, seven thermometer band segments of 71.5 down to 27.3 fF a node, 68.5 fF fixed a node |
| `cml_divider` (drawn) | `divider`, `chain`, `quad`, `divider_alone` | CML master-slave divide-by-2 with a matched dummy clock input |
| `level_shifter` | `divider`, `chain` | CML to 1.2 V CMOS |
| `tspc_counter` | `divider`, `chain` | TSPC divide by 4 to 8, modulus taken at the terminal count |
| `clock_buffer` | `buffer` | CML buffer with emitter followers into a spine stub |

The logic (`rtl/`, SystemVerilog, one module a file) is described in `doc/logic.md` and the model
(`model/`) in `doc/model.md`.

## Benches

| Bench | Form | Figures judged |
|---|---|---|
| `ring` | deck: the drawn ring with its real loads and the bias cell, eight bands at both control extremes | `fmin_ghz`, `fmax_ghz`, `overlap_pct` |
| `ring_top` | deck: the `ring` deck's surroundings with band 7 at +0.6 V only, 20 fixed-seed mismatch samples at `slow` | `fmax_ghz` |
| `chain` | command (`benches/chain.py`) around the deck `benches/chain.sp`: the drawn ring driving both dividers, the level shifter and the counter at N = 32, each band end its own transient from a static counter state, the even state whose first fb edge the points before put just after 3.5 ns, counting the first fb period after 3.5 ns; bands 0 to 2 and 3 to 7 run in two processes side by side and their band figures are joined | `count_ok` |
| `ring_alone` (`signoff/ring_vco.toml`) | deck: the drawn ring alone at its top band with the control at +0.6 V, its loads as their measured input capacitance | `fmax_ghz` |
| `divider_alone` (`signoff/cml_divider.toml`) | deck: the drawn divider driven through the ring's 316 Ω loads by I and Q trapezoids (rise and fall 0.3 of a period, 300 mV), loaded by the second divider, at 1.6 GHz for the reference swing, then from 4.0 to 6.4 GHz in 0.8 GHz steps and at 8.0, 9.6 and 12.0 GHz, 20 input cycles a point | `fmax_ghz`, the top of the unbroken run of points that divide by two |
| `quad` | deck: the drawn ring at band 6 and a fixed control (3.2001 GHz at typical), both buffers on their spine stubs, the drawn first divider with its dummy on Q, the second divider and the level shifter, eight cycles timed from 4 ns at a 4 ps step | `error_deg`, the I-to-Q phase error (mean of the rising and falling I-to-Q spacings against 90°); `spacing_error_deg`, `duty_i_pct` and `duty_q_pct` printed beside it |
| `cmfb_release` | deck: the bias cell, pump, CMFB and filter as the top level joins them, `icp` code 7, the PFD outputs idle through kit inverters, 45 fF a line for the ring's control gates; both lines start 170 mV above the sample's own `vcm_ref` and then 170 mV below it, 40 µs each, 20 fixed-seed mismatch samples at typical | `off`, 1 when the CMFB turned on and is off over the last 4 µs of both runs; the settled common mode `cm_end_high_mv` and `cm_end_low_mv` printed beside it |
| `model` | command (`benches/model.py`): every block measured at the corner through the netlist that signoff hands it (the drawn ring's extraction, the other blocks' schematics), the parameter file, then the model built with Verilator and run | `relock_us`, `peaking_db`, `cold_start_us` |
| `loop` | command (`benches/loop.py`): the `model` bench, then side by side the settling run from the model's band, `icp` code and lock voltage with a 0.5 ns step and the logic in d_cosim, and ten reference cycles of the whole transistor loop started at the model's lock (its common mode, the control where the transistor ring measured there runs at 3.2 GHz, and the reference at the model's locked phase error) | `locked`, `spe_ps`, `spur_dbc`, `cmfb_on_ns`, `power_mw`, `model_error_pct` |
| `jitter` | command (`benches/jitter.py`), at `slow` only: the `model` bench, the transistor PFD and pump's gain near lock, the drawn ring's impulse sensitivity from charge kicks and its device noise at eight bias points of the cycle, the ring's slow paths as frequency noise, the noise of pump, filter, bias, PFD and divider chain, then the noise budget (`budget/`) | `rj_ps` |
| `logic` | command, no corners (`benches/logic.py`) | `failures`, `unknown_outputs` |
| `flow` | command, no corners (`flow/run.sh`): the kit's OpenROAD flow on `lunaquad_control`, then each Liberty corner timed on its own | `violations`, `setup_slack_ns` (slow), `hold_slack_ns` (fast) |

The settling run's fb reaches the PFD through the counter's own output stage, and its oscillator carries
the control port's measured capacitance and current. `locked` needs the settling run locked (spread under
10 ps and period within 100 ppm over its last 20 cycles, `wide` low) and the transistor check counting 32
output cycles in every feedback period with a correction of the right sign. The lock, spur, CMFB and
agreement figures are measured by `measure/`, which has its own tests in `tests/`.

Four faults are planted in copies by `signoff run` and must be caught, three in `signoff/lunaquad.toml`
and the layout slip in `signoff/cml_divider.toml`. The second circuit fault sits in a block that stays
schematic, the CMFB, on a short bench: its reruns are the `cmfb_release` deck's 20 samples at typical,
where a second fault on a model row would rerun the `model` bench at five corners. A slip that moves the
drawn ring's operating point stopped the simulation of its extracted netlist on a time step too small
(Known issues):

| Fault | Patch | Row that must fail |
|---|---|---|
| the filter's zero resistors drawn at half their length | `tests/faults/filter_r1_half.patch` | `peaking_slow_fast_rc` (model), the peaking limit at one corner |
| the CMFB's upper inner-window detector with one copy of its branch in place of five, so the window never reads inside and the CMFB never turns off | `tests/faults/cmfb_detect_one_copy.patch` | `cmfb_release_mismatch` |
| the gain trim using the sweep's N for every rate | `tests/faults/trim_sweep_modulus.patch` | `logic_bench` |
| the master latch's hold transistor `xq_mh1` left out of the divider script's table of base risers, so its base is open (rebuilt by `make layout`) | `tests/faults/divider_layout_open.patch` | LVS of `cml_divider` |

## Status

| View | Status |
|---|---|
| Schematics of the ten blocks | every block simulated on its own deck at the five corners (the ring and the first divider as drawn); the `bias`, `pfd` and `cmfb` decks at the crossings, and the `ring`, `chain` and `divider` decks at the seven crossings on the drawn blocks; operating points from nothing at 6236 of 6240 range ends over 26 decks (drawn ring), and at all 240 for the `quad` deck (drawn ring and divider) |
| Logic (`lunaquad_control`) | written, synthesises with Yosys with no warning, self-checking bench and reset test pass |
| Real-number model | written, fitted at each corner by the `model` bench |
| Transistor loop | two-run form with the logic in d_cosim (settling run and transistor check), every deck run once; starts from nothing and locks at the five corners on the drawn ring and divider, and at `sf_hot_mixed_rc` and under four mismatch samples at typical on the drawn ring |
| Quadrature | `quad` deck on the drawn ring and divider with both buffers, 20 fixed-seed samples in CI |
| Layout | `ring_vco` and `cml_divider` drawn: DRC clean, LVS matched, capacitance-only extraction in every bench; no top level yet |
| Logic through OpenROAD | routed with no violation, slack met at slow and fast with the 5% derate; no LVS (the flow's `make lvs` fails as installed) |
| Model drop-in | file list, a parameter set a corner, example testbench in Verilator and Icarus |
| Jitter bench and noise budget | built; the estimate at `slow` is over the specification's 5 ps (`signoff/pending`) |
| Datasheet, integration notes | not written |

## Known issues

- signoff's DRC runs the kit's KLayout decks. Their LU.b accepts a transistor when any part of it lies
  within 20 µm of a substrate tie, and their M1.e, which separates Metal1 from its own wide part, reports
  no space between two wide rails (`doc/failures.md`). The drawn ring and divider meet LU.a, LU.b and the
  wide-line spaces by hand measurement (Drawn ring, Drawn divider), but CI does not measure them, so a
  later layout change is checked against them only by hand.

- Every deck runs once. A transient that carries the ring, its buffers or a divider takes at most 4 ps a
  step (5 ps in the `chain` deck), because longer steps in the low bands stopped the kit's HBT model on a
  time step too small; the ring, chain, model and check runs cost more for it.
- signoff's extraction of the drawn ring and divider drops `selft=0` from their npn13G2 devices, so they
  run with the kit's self-heating network, which every schematic turns off (`tool_extracted_selft` in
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
- On this machine the `chain` bench takes 35 to 44 CPU minutes a run against its 16 and `loop` 50 to 70
  against its 30, and the clean-clone CI run of b37c4ae took 138.5 minutes, over the 90 that a landing
  must keep (see CI time, `review_w4_budget`).
- In the transistor check the phase drifts 3.4 to 8.2 ps a cycle on the drawn blocks at the five corners
  and 5.3 to 12.2 under the four mismatch samples, against 0.70 to 1.18 on the schematic ring, while its
  counts and correction pass. Under mismatch the whole loop's ring starts 2.5 to 3.7% away from the ring
  deck's at the same control, since each deck draws its own mismatch, and the check's start run is run
  once more at a corrected control.
- With the pump's sink kicks at 80 fF the CMFB stays off after lock at every corner, but the model gives
  a turn-on every 21.8 and 28.5 µs in a long lock at `slow_fast_rc` and `fast_hot` (CI run of eab9146),
  where the pump's common-mode charge is largest and the CMFB's inner window widest (35.0 and 33.1 mV),
  each moving the output phase by under 0.001 ps. The trim also slows the pump's turn-on at code 0 to 353
  to 379 ps at fast (98 ps at slow, where the plan asks 100 ps; release 0.2 runs).
- At `slow_fast_rc` the PFD's gain within about 40 ps of lock is close to twice nominal (the model
  bench's PFD and pump gain reads 67 µA there against 45 to 49 µA elsewhere in the CI run). There is no dead zone.
- Kvco at 3.2 GHz is 482 to 729 MHz/V on the drawn blocks against the 640 MHz/V that the filter was
  designed for, because the bands are wider. The gain trim absorbs it (trimmed ratios 0.77 to 1.31 of nominal in the model).
- The model's cold start at 3.2 GHz is 13.7 to 14.8 µs, close to the 15 µs stretch limit.
- The preset settles to 1 mV in 205 to 220 ns at `slow`, `slow_fast_rc` and `fast_hot`, a little over the
  logic's 200 ns.
- At ss, −40 °C, 1.14 V the TSPC counter counted exactly up to 4.8 GHz of ring rate (hand runs with pulse
  drive). The ring's fixed capacitors keep band 7 below that at `slow_cold_fast_rc` (4.377 GHz, `ring`
  deck on 7b171bf, `doc/crossings.md`), which leaves band 7 at 3.30 GHz at slow, 3% above the top rate.
  A faster counter would give that margin back.
- The `divider` block deck, which has no row, stopped on a time step too small within the first 0.5 ns of
  some of its low input points at the crossings on the drawn divider: in its own bias replica at 1.0 GHz
  at `slow_cold`, `fast_hot_high`, `slow_cold_fast_rc` and `sf_hot_mixed_rc` and at 1.6 GHz at
  `fast_hot_high`, and in a drawn divider's clock follower at 1.3 GHz at `fast_hot_high` and
  `sf_hot_mixed_rc` and at 1.6 GHz at `slow_cold_fast_rc`. Those followers run with self-heating on
  (`tool_extracted_selft`). At `fast_cold_slow_rc` the deck ran past its 30-minute limit. The `chain`
  deck, which carries the same dividers from the ring, counted every band end at all seven crossings
  (`doc/crossings.md`).
- The quadrature row is the I-to-Q phase error. The four quarter spacings at the buffer outputs also carry
  each phase's duty-cycle error, 47.5 to 52.3% over the 20 samples, and reach 7.84° in the CI run of eab9146 (`review_quad_spacing`).
  The duty-cycle error comes from the ring's own mismatch, so a strobe on every one of the four edges
  needs the duty-cycle corrector of a later release.
- The `quad` deck holds band and control at their typical 3.2 GHz values, so the mismatch samples run at
  3.05 to 3.27 GHz; the error in degrees moves with frequency by at most that 4%.
- `divider_alone` reads the top of its list, 12 GHz, two and a half times the row's 4.8 GHz. Hand sweeps at
  typical divided up to 40 GHz, but ngspice stopped on a time step too small at 24 and 34 GHz, and every
  point up to 20 GHz divided at all five corners in the CI run of eab9146.
- The model bench times each ring point after 2.2 periods of start-up. One period earlier the frequency
  differs by up to 2.7% at the first point of a band, so those points may carry an error near 1%.
- The control port's leakage is not shown by simulation, because the kit's MOS models carry no gate
  current. The benches read only the 10 GΩ convergence floor from every node (`gshunt`): 119 to 156 pA
  a control line in the CI run, which the settling run's oscillator carries.
- Self-heating is off on every schematic npn13G2 (`selft=0`), because the kit's VBIC network returns NaN in ngspice.
  The estimated rise is 4 to 5 K in the ring's pairs and up to 3.2 K in the first divider, which moved
  the band edges by under 0.5% at slow.
- The drawn ring swings 301 to 498 mV single-ended over bands and corners, above the 300 to 400 mV aim
  in some bands at typical, fast and `fast_hot`.
- The second divider draws 2.3 mA against 2.0 mA in the budget, since one cell serves both dividers.
- Both timing sessions of the `flow` bench read the one SPEF that the flow extracts at its single RC
  corner, so the logic's slack carries no separate resistance and capacitance corner. The hold slack at
  the fast corner is 0.06 ns, at the second stage of an acknowledge synchroniser.

## Documents

- `doc/logic.md`: the control logic, its registers, states and bench.
- `doc/model.md`: the real-number model, its equations, how it is fitted, and how an integrator compiles it and selects a corner.
- `doc/design_review.rst`: the reviews of the plan, with the failing case, fix and covering run of each finding.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: the block decks at the crossings that the five corners leave out.
- `signoff/pending`: every row not met and every part not built yet, with its reason.

The circuits follow section 2.1 (the pump) and section 2.2 (the windowed CMFB) of *Frequency Synthesizer for
On-Chip Testing and Automated Tuning* (Valero-López, Valdes-Garcia, Sánchez-Sinencio). The calibration of
the logic, a preloaded band register for each rate and a frequency count against the reference, follows
sections 3 and 4 of *A Mixed Signal Frequency Synthesiser for Configurable Communication Systems* (Gray,
Hendry, Cambio, Ma).
