Design review
=============

The plan was broken by working concrete cases through it before any design work. The table keeps each
finding with its failing case, its severity, the fix that the plan now carries and the test or run that
covers it. Where the covering part is not built yet, the row says so and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pump that switches its mirrors by parking their gates at a rail turns on after about 1.3 ns at
       40 µA (5 ns at 10 µA). Near lock no charge flows, a dead zone of about ±1 ns, and an unmatched
       sink drags the common mode so that the CMFB stays on.
     - serious
     - Mirrors always biased. Differential switches steer each output between the line and a dummy node
       that a unity-gain buffer holds at the line voltage. Aim: 90% of the current within 100 ps at slow.
     - ``pump`` deck (``ton_up_ps``, ``ton_dn_ps``) at every corner. ``loop`` figures ``spe_ps`` and
       ``cmfb_on_ns``.
   * - R2
     - A binary band search at mid control keeps a band whose top can lie below the target (band mid
       2.88 GHz, top 3.15 GHz, target 3.2 GHz). The control rails and no ``cal_fail`` is raised.
     - serious
     - Sweep every band at the low and high presets and keep the band that brackets the target with the
       largest margin. ``cal_fail`` when none does.
     - ``logic`` bench case with a target just beyond band 4 (rate 4 takes band 5) and the case with no
       band bracketing 3.2 GHz (``cal_fail`` rises). The model's cold start at every rate and corner.
   * - R3
     - Cold start filled only the starting rate's entry, so the first change to another rate searched and
       trimmed again (9.4 µs against 4 µs).
     - serious
     - One sweep at cold start calibrates all five rates and writes every entry.
     - Model ``relock_us`` over the 20 rate changes, each after a cold start at rate 0. ``logic`` bench,
       every ordered rate change relocks from the table without a sweep.
   * - R4
     - A band drifts about 3% after calibration. A target near the band edge rails, and a relock from the
       same stale entry repeats forever.
     - serious
     - A table relock that has not locked in 3 µs, or a loss of lock in operation, invalidates the entry
       and reruns the sweep. The ring aims at 25% band overlap or more.
     - ``ring`` figure ``overlap_pct``. ``logic`` bench case with the oscillator curve shifted 3% after
       calibration: the time-out and the loss of lock each invalidate the entry, sweep again and relock.
   * - R5
     - With the trim holding the loop gain within 0.5 to 2 times nominal and R·C moving ±20%, peaking
       reaches 2.36 dB (fast) and 2.80 dB (slow).
     - serious
     - C1/C2 = 50 and a third pole at 30 MHz. Pump codes in steps of about 20%, counts of 64 cycles, gain
       within 10% of nominal after trim.
     - Model ``peaking_db`` at every rate and corner after trim, with ``trim_ratio_0`` to ``trim_ratio_4``
       printed. The behavioural loop decks (design aid).
   * - R6
     - An npn steering pair on the control lines draws 4 to 9 µA of common mode and 2 to 4 µA of
       difference at 125 °C. At −40 °C its tail falls out of saturation.
     - serious
     - A degenerated sg13_hv transconductor on the lines. Control port at most 0.1 µA differential and
       0.4 µA common mode at 125 °C. ``vcm_ref`` raised to 1.45 V for the transconductor's tail.
     - ``ring`` figures ``control_leak_ua`` and ``control_leak_cm_ua`` at every corner and at the
       crossings. The kit's MOS models carry no gate current, so the figure reads only the convergence
       shunts and does not show the limit.
   * - R7
     - The first divider loads only the I phase, about 30 fF on a 300 to 650 fF node, giving 2 to 4.5° of
       systematic quadrature error.
     - serious
     - A matched dummy clock input on Q, and the second divider's dummy on the first divider's Q output.
     - The ``ring`` deck and the ``loop`` bench carry the dummy. The ``quad`` deck, with the drawn ring, the
       drawn divider with its dummy on Q and both buffers on their stubs at 3.2 GHz, gives 0.14° of I-to-Q
       error without mismatch at typical, and 0.14 to 0.17° at the other four corners at the same band and
       control (hand ``signoff sim`` runs of d576eee and 7b171bf, 25 December). The drawn divider's clock and
       dummy inputs match within 0.03 fF of wiring.
   * - R8
     - 1° systematic and 1.3° random sigma give some one of 20 fixed samples a 19% chance to fail 4°.
     - serious
     - At most 0.5° systematic and 0.9° sigma.
     - ``quad`` row with 20 fixed-seed samples at typical on the drawn ring and divider: I-to-Q error
       within 2.51°, sigma 0.88° about a mean of −0.28° (CI run of 7b171bf). The four quarter spacings,
       which also carry each phase's duty-cycle error, reach 9.53° in the same samples and stay open
       (``review_quad_spacing``).
   * - R9
     - A 1 µs transistor run is too short for a 0.5 ns step to settle, and 30 minutes a corner does not
       fit once the block benches run in the same command.
     - serious
     - Start from the corner's measured band, pump code and lock voltage with a 0.5 ns step, and run
       1.5 µs. The whole transistor loop needs about 77 CPU minutes for 1.5 µs in the stock ngspice, so the ``loop`` bench uses the specification's two-run form: a settling run
       with the oscillator and dividers behavioural, fitted to the corner's ring measurement, then ten
       reference cycles on transistors alone, started in lock.
     - ``loop`` bench at every corner, with its CPU seconds printed. ``make loop-whole`` runs the whole
       transistor loop for 1.5 µs.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Bands are calibrated cold and drift 3% when the chip warms. A target in mid-overlap of a band pair
       with 25% overlap has 3% of margin, and one count in 64 can pick the worse band. A later rate change
       then misses lock, waits 3 µs and sweeps again (15.5 µs against 4 µs), yet ``relock_us`` passes
       because every change follows a cold start at the same temperature.
     - serious
     - ``relock_us`` shifts the model's bands by 3% either way between calibration and the rate changes.
       The ring aims at about 40% overlap, for drift plus one count on each side.
     - Model ``relock_us``, the worst of the 20 changes run with the ring at 1.00, 1.03 and 0.97 times its
       calibrated frequency. The ring's overlap is 18 to 23%, not 40%, and no fitted corner needed a sweep
       under either shift.
   * - S2
     - The window of ``wide`` had no value. A window shorter than the locked pulse (300 ps reset plus
       80 ps of error) raises ``wide`` in every locked cycle, so ``locked`` never rises and the sequencer
       sweeps forever while every row passes.
     - serious
     - The window is 0.5 to 1.0 ns at every corner. ``loop`` reports a loop as locked only if ``wide``
       stayed low over the 20 cycles of its lock window. The model fits the window from the PFD deck.
     - ``pfd`` deck (``window_ps``, ``wide_at_lock``). ``loop`` figure ``wide_ns``. The ``model`` bench
       measures ``wide_window_s`` at each corner.
   * - S3
     - No run released ``pd`` on transistors, yet the sequencer trusts the bias after a fixed 1 µs. A
       bandgap that needs 3 µs at one corner corrupts the first bands' counts, and one that never starts
       passes every row.
     - serious
     - The ``bias`` deck ramps the supply and releases ``pd`` at every corner and prints ``settle_us``.
       The model takes the worst result and the sequencer's wait is set from it.
     - ``bias`` deck at every corner and crossing (worst 0.477 µs at ss, −40 °C, 2.375 V). The sequencer
       waits 1 µs (``BIAS_WAIT_CYCLES`` = 100), and the model starts its blocks ``bias_settle_s`` after
       ``pd`` falls.

Review of the first release and of the changed plan
---------------------------------------------------

The first release was run with its own decks at crossings that no signed corner covered. Two of them
became signed corners (``slow_fast_rc`` and ``fast_hot``), and the failures became the repairs V1 to V8.
The changed plan was then reviewed once more by reading and hand calculation (C1 to C4). Figures below
are from the schematic, each from the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ss, 125 °C, 2.375 V with bcs passives: band 0 starts at 1.936 GHz (ff, 125 °C, 2.375 V, bcs:
       1.821 GHz), so 1.6 GHz is out of reach. ff, −40 °C, 2.625 V with wcs passives: least overlap 9.1%.
     - serious
     - Band bank of 322 fF a node with switches sized for equal R·C, degeneration 43 kΩ, and the
       ``ring`` deck on the real bias cell. fmin 0.99 to 1.45 GHz, fmax 4.08 to 6.05 GHz, overlap 18.2
       to 22.8% at the five corners. 0.82 GHz, 4.78 GHz and 19.2% at ff, −40 °C, 2.625 V, wcs.
     - ``ring`` rows ``range_low``, ``range_high``, ``band_overlap`` at five corners. ``make crossings``.
   * - V2
     - ff, 125 °C, 2.375 V, bcs: the ``divider`` deck's fb stops at 2.2 and 1.3 GHz. Its top point
       was chosen from the supply.
     - serious
     - No stage miscounts. The deck's transient stopped in its own bias replica, and a stopped run was
       read as a count. The ``divider`` deck's points no longer depend on the supply, and the new
       ``chain`` deck counts the real ring at both ends of every band.
     - ``chain.count_ok`` (row ``divider_count``) at five corners.
   * - V3
     - The settling run gives 0.45 ps of static phase error against 21.7 ps in the whole transistor
       loop.
     - serious
     - fb reaches the PFD through the counter's own output stage, and the behavioural oscillator
       carries the port's measured current and capacitance. 19.8 ps at typical. 19.3 of the 21.3 ps gap
       is the slower real fb edge. The control port does not bear on it.
     - ``loop`` figures ``spe_ps`` (settling run) and ``check_spe_ps`` (transistor check).
   * - V4
     - The check run drifts about 12 ps a cycle at fast, because the fit misses the transistor ring
       by about 0.1%.
     - minor
     - The check started from the transistor ring measured with its loads at the settled control, then
       from the whole loop's own ring measured in its start run at the check's step, which ran 1093 ppm
       faster than the ring deck at typical. The check then starts within 8 ppm of 3.2 GHz and drifts
       0.78 ps a cycle at typical, with a mean error of 18.1 ps against the settling run's 18.5 ps. The
       check now starts at the model's lock (common mode, control and locked phase error), so that it
       runs beside the settling run; the ring measured with its loads is the one at the model's lock
       control.
     - ``loop`` figures ``first_start_ring_ppm``, ``start_ring_ppm``, ``drift_ps_cycle``,
       ``check_spe_ps`` and ``check_offset_ps``.
   * - V5
     - 0.5 to 1.3 fC of common-mode charge a cycle turns the CMFB on every few tens of µs in a long
       lock.
     - serious
     - The locked drift is printed by the settling run and carried into the model, which prints the
       interval and the disturbance. The drift is −5.4 to −5.9 mV/µs and the model gives a turn-on every
       23 to 34 µs, against the aim of at most one in 100 µs. Open.
     - ``loop`` figure ``cm_drift_mv_us``. ``model`` figures ``cmfb_interval_us``, ``cmfb_disturb_ps``.
   * - V6
     - Self-heating is off on every npn13G2, since the kit's network returns NaN.
     - minor
     - The rise was estimated from each device's dissipation and the kit's thermal resistance (3.26
       kK/W × (4/Nx)^0.9): 4 to 5 K in the ring's pairs, up to 3.2 K in the first divider. The ``ring``
       deck at 130 °C moved fmin by +0.5% and fmax by −0.2% at slow. The first divider's delay moved
       from 21.90 to 22.06 ps at slow. The ``ring`` deck at 130 °C and ``slow_fast_rc`` lost its
       operating point (open).
     - Hand runs of the ``ring`` deck and the first divider at 130 °C.
   * - V7
     - The reset pulse is 392 ps at ss, −40 °C, 1.14 V and 117 ps at ff, 125 °C, bcs. At ss, 125 °C,
       bcs no pulse reaches half the supply with coincident edges, a dead zone.
     - serious
     - Reset RC on rppd read by an inv_4, a stronger splitter. 171.6 to 281.0 ps with a full-swing peak
       at the five corners and four crossings. The gain within 40 ps of lock is near twice nominal at
       ``slow_fast_rc`` (open).
     - ``pfd`` deck at five corners and at the crossings (``make crossings``).
   * - V8
     - The ``cmfb`` deck's operating point fails at ss, −40 °C, 2.375 V.
     - minor
     - A circuit fault. The correction pair's common source floated while the CMFB was off. It is now
       clamped to vss while off.
     - ``cmfb`` deck at the crossings (``make crossings``).
   * - C1
     - Reference-clocked sweep and lock counters count only the alias of fb: ``cal_fail`` everywhere
       and ``locked`` never.
     - serious
     - The counters are clocked by fb and enabled by a window from the reference domain through a
       synchronizer, and read after the window closes.
     - ``logic`` bench with fb at its true rate from 30 to 200 MHz; ``flow`` bench with fb a second
       clock at 303 MHz, its crossings bounded by one fb period.
   * - C2
     - Counting at both ends of every band in the ``ring`` deck triples it, and the CI total reaches
       about 385 CPU minutes.
     - serious
     - A separate ``chain`` deck, one transient a band with the control stepped, and a CI time table.
       Benches over 30 minutes have their own ``minutes``.
     - The CI time table in the README.
   * - C3
     - One count is 50 MHz of ring frequency, so the trimmed gain lands within 0.70 to 1.38 of nominal,
       not within 10%.
     - minor
     - The plan states 0.7 to 1.4. The model prints each rate's trimmed ratio, and the logic bench
       checks it.
     - ``model`` figures ``trim_ratio_0`` to ``trim_ratio_4`` and ``peaking_db``.
   * - C4
     - The jitter bench would take the power from the ``loop`` bench, and benches share no results.
     - minor
     - The datasheet computes the figure of merit from the two recorded figures.
     - The datasheet, not written yet.

Review of release 0.2
---------------------

Release 0.2 was read as landed and run from a fresh clone, with its own decks at crossings that no signed
corner covers (W1 to W7). The budgets were then recomputed against the measured CPU times (B1 to B5).
Figures below are from the schematic, each from the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Diode-connected npn13G2 devices lose the operating point at crossings (``ring`` deck at tt,
       125 °C, 2.375 V, bcs passives; ``loop`` at ss, −40 °C, 2.375 V, bcs passives, wcs HBTs;
       ``divider`` deck at sf, 125 °C, 2.375 V), and transients stop on a time step too small at
       ``fast``, ``slow_fast_rc`` and ``fast_hot``.
     - serious
     - Transients: the step, not the device, was the common cause. Every transient that carries the
       ring, its buffers or a divider takes at most 4 ps (``CML_STEP``). Operating points: see M1.
     - ``loop``, ``model``, ``ring`` and ``chain`` at five corners with no rerun; ``make bias-grid``.
   * - W2
     - A failed ngspice run inside the ``loop`` and ``model`` benches is run again in another solver
       variant or at a shorter step, with its error text kept off the output.
     - serious
     - The solver variants, the step retries of the check and of the block measurements, and the
       second gmin of ``divider_count`` are gone. Every deck runs once, and an ngspice error fails the
       bench.
     - ``loop`` bench at five corners; tests in ``tests/test_loop_netlist.py``.
   * - W3
     - ``make loop`` follows a log that ``signoff sim`` never writes, shows no stage and ends in a
       make error although the loop locks.
     - serious
     - It follows ``build/signoff/lunaquad.sim.loop/spec/loop/typical/command.log``, prints each stage
       and the figures, and ends with status 0 exactly when ``locked = 1``.
     - A fresh-clone ``make loop`` (README).
   * - W4
     - The sign-off took 66 of CI's 120 minutes with the drawn blocks, quadrature, jitter and flow
       still to come.
     - serious
     - Not met in this release. The 4 ps step rule of W1 makes the ring, chain, model and check runs
       longer, and the bench budgets were not reached (README, CI time).
     - CI time table in the README (``review_w4_budget`` in ``signoff/pending``).
   * - W5
     - ``cmfb_quiet`` misses at ``slow_fast_rc`` (865 ns on after lock), and the pump leaves −0.71 fC
       of common-mode charge a cycle at typical.
     - serious
     - The CMFB sat in its hysteresis with less correction (72 nA a line) than the pump's locked
       common-mode current (86 nA). The pump's sink kicks were cut from 84 to 80 fF, which takes the
       charge to +0.09 fC at typical and −0.52 fC at ``slow_fast_rc``. The 0.18 fC aim was withdrawn
       (W5b).
     - ``loop.cmfb_on_ns`` at five corners, ``model.cmfb_interval_us``.
   * - W6
     - The PFD's gain within 50 ps of lock is 1.3 to 1.45 times nominal at three crossings and about
       twice at ``slow_fast_rc``.
     - minor
     - Kept with its figures for the jitter budget.
     - ``review_pfd_gain`` in ``signoff/pending``.
   * - W7
     - At ss, −40 °C, 2.375 V, bcs passives, wcs HBTs band 7 reaches 5.48 GHz and the ``chain`` deck
       reads ``divider_count`` = 0.
     - serious
     - The limit is the TSPC counter (exact to 5.1 GHz of ring rate there, 1.31 GHz at its clock), not
       the dividers, which divide to 9.5 GHz. The fixed node capacitors go from 61 to 86.5 fF, so band
       7 tops out at 4.58 GHz there and at 3.39 GHz at ``slow``.
     - ``chain`` and ``ring`` decks at five corners and at ``slow_cold_fast_rc`` (the ``chain`` deck
       there again after the counter's keepers changed: 32 counted in every band, up to 4.667 GHz).
   * - B1 to B4
     - The plan's bench budgets and wall targets did not hold against the measured ``loop`` breakdown
       (model part 5, settling run 9, check 9 CPU minutes at typical) and quoted three wall targets.
     - serious
     - One budget table a release in the plan (``loop`` 25, ``chain`` 10, ``model`` 8, ``ring`` 4,
       ``logic`` 3 CPU minutes; 45 minutes on 8 cores for this release). Not reached yet (W4).
     - CI time table in the README.
   * - B5
     - Once the ring is drawn, the ``band_segment_width`` fault patches a schematic that no row
       simulates.
     - serious
     - The ring is drawn in release 0.3 and every bench simulates its extraction, so the fault left the
       band bank. A slip in the bias cell's tail replica, which moved the band overlap to −19.0% on the
       schematic ring, stopped the extracted ring at fast on a time step too small (its HBTs keep their
       self-heating in signoff's extraction), so it was not counted as caught in the CI run of a4809d7.
       The fault is now the loop filter's floating zero capacitor at half its side
       (``tests/faults/filter_c1_half.patch``), which fails ``peaking`` at fast, ``slow_fast_rc`` and
       ``fast_hot`` with every run giving its figures (``signoff sim`` of ``model`` on a patched copy,
       25 December). Both circuit faults now meet model rows. Two bias slips that lower the currents
       moved no ring row (hand ``signoff sim`` of ``ring`` at typical and slow, and fast for the second):
       the ring's control reference sink resistor at twice its length, and the tail replica's source
       at half its units, which widened the band overlap to 47.7% and over,
       and a slip that only loads the ring (the clock buffer's emitter degeneration ten times too wide)
       moved fmax at slow by 0.6%. The second circuit fault now sits in the CMFB, which stays schematic,
       on the short ``cmfb_release`` bench: its upper inner-window detector with one copy of its branch
       in place of five (``tests/faults/cmfb_detect_one_copy.patch``), so the window never reads inside
       and the CMFB stays on (``off`` 0 at typical and in two fixed-seed samples, ``signoff sim`` of
       ``cmfb_release`` on a patched copy, 27 December). The filter capacitor fault it replaces met the
       model's ``peaking`` row too, whose reruns were the ``model`` bench at five corners.
     - Faults in the clean-clone CI run of 4765e99: 3 of 3 caught, ``filter_c1_half`` by ``peaking``
       at fast, ``slow_fast_rc`` and ``fast_hot`` (up to 2.17 dB).

Review of release 0.2.1, first landing
--------------------------------------

The first landing of release 0.2.1 was run from a clean clone and under fixed-seed mismatch, and the
transistor PFD with pump was measured near lock (M1, P1, G1, W5b).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The whole loop's operating point at typical under mismatch sample 1 is lost after gmin stepping,
       source stepping and the transient operating point, while samples 2 to 4 lock. A signed corner
       passes only while the operating point happens to solve.
     - serious
     - Three causes, each mended in the circuit or by one solver setting for every deck. The
       power-down level shifter's latch is strong enough that no node conductance can hold the bias cell
       in power-down. Each TSPC stage holds its y node low as well as high while the clock is high, so the
       counter has a static state with its clock at either level. Every operating point is found by gmin
       stepping from nothing down to a 10 GΩ floor that stays in place. The start guesses, junction gmin
       and per-deck shunts are gone (``doc/failures.md``). Each TSPC keeper's gate on qb is a minimum
       device, since a 2 µm gate there stopped the count from 3.3 GHz of ring rate up at
       ``slow_cold_fast_rc``. The level shifter's second stage trips below its first, so the counter
       clock sits high at DC, the state towards which the node conductance of gmin stepping pushes it,
       and no path from nothing passes through the counter's switching region, where the last turning
       points were.
     - ``make bias-grid``: 2640 of 2640 points over eleven decks (commit 29283dc).
       ``signoff sim crossings/lunaquad.toml chain --corner slow_cold_fast_rc``: 32 counted in every
       band up to 4.667 GHz.
       ``make loop-mismatch``: samples 1 to 4 at typical (``doc/crossings.md``).
   * - P1
     - The wall time of CI is set by the longest sequential path: the ``loop`` bench takes 28.5 to 38.0
       CPU minutes in one thread, and the ``model`` fault's five reruns add 12.3 minutes after the rows.
     - serious
     - The ``loop`` bench's model part runs its block measurements on two workers. Operating points
       now solve at once, with no failed homotopy before them. Tried and taken back: KLU for the whole
       loop (18% less CPU in a 20 ns run at typical), which found the matrix singular within gmin
       stepping at two ends of the ranges; a check window moved up to the control step, which broke the
       exact-count test; a longer settling step, which saved nothing (``signoff/pending``,
       ``review_w4_budget``). The level shifter's new trip margin (M1) lengthened the ``chain`` deck
       from 20.1 to 28.2 CPU minutes at typical, since each band's first fb edge comes one feedback
       period later; the whole CI run of b359a39 took 66.8 minutes.
     - CI time table in the README.
   * - G1
     - Near lock the PFD and pump's gain is 1.05 to 1.15 times the large-signal gain at typical and
       ``fast`` but 1.68 to 1.75 times at ``slow_fast_rc``, which moves the jitter estimate's noise
       shaping.
     - minor for ``peaking``, serious for ``jitter``
     - The jitter budget takes the gain measured over ±10 ps about the offset where the PFD and pump's
       net charge is zero, with the lines at the corner's lock voltages and the trimmed code, and checks
       it against a run at half the step. The ``pfd_gain`` deck gives the gain near lock beside the
       large-signal gain at the five corners.
     - ``jitter`` bench at ``slow`` (``pd_gain_a`` against ``pd_gain_large_a``). ``pfd_gain`` deck at
       the five corners (README, loop near lock). ``review_pfd_gain`` in ``signoff/pending`` keeps the
       1.84 times at ``slow_fast_rc``.
   * - W5b
     - The 0.18 fC aim (one CMFB turn-on per 100 µs) is missed at ``slow_fast_rc`` and ``fast_hot``,
       and the kick trim that reached it elsewhere slowed code 0's turn-on at ``fast``.
     - minor
     - The aim is withdrawn. ``cmfb_quiet`` stays met at every corner, and the README gives the interval
       and the disturbance of a turn-on at each corner.
     - ``model`` figures ``cmfb_interval_us`` and ``cmfb_disturb_ps``.


Review of release 0.2.1, second part
------------------------------------

Release 0.2.1 as landed was run from a clean clone and at two skew crossings that no signed corner
names (H1 to H3). Each was mended before the ring was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At sf, 125 °C, 2.375 V and 1.14 V, wcs resistors, bcs capacitors and HBTs, the ``loop`` bench
       stopped in its model part's ``presets`` deck (gmin and source stepping failed, then the transient
       operating point in ``xbias.xqa``). The grid covered none of the model and loop benches' decks.
     - serious
     - The grid runs every deck that carries the bias cell (26 decks, the model and loop benches' among
       them) on the header and netlist that signoff hands each bench. The core's pmos power-down switches
       were gated by a latch node that only a weak pmos holds up, so the node conductance of gmin stepping
       held the core half off. An inverter on ``pd_hv`` now drives them (``doc/failures.md``, bias cell
       power-down switches). The settling deck's KLU still warns of a singular matrix at four range ends
       whose operating point converges (``review_h1_grid`` in ``signoff/pending``).
     - ``scripts/bias_grid.py`` on 47bae01: 6236 of 6240 points. ``loop`` at ``sf_hot_mixed_rc``
       (``crossings/lunaquad.toml``) locked on cbaba75 and on the drawn ring on a4809d7. On the drawn
       ring (netlists of dcd32a8) the grid again gave 6236 of 6240 at the same four ends, and ``make
       loop-mismatch`` locked all four samples (``doc/crossings.md``).
   * - H2
     - ``plots/tuning_curves.png`` showed the ``band_segment_width`` fault's ring, because the plot
       script took the newest ring log under ``build/signoff``, which after a whole run is a fault's rerun.
     - serious
     - ``scripts/plots.py`` reads the spec folder of the one run that ``make plots RUN=... LABEL=...``
       names and refuses a fault's folder, and every title names its run, the model plots included,
       which now draw that run's own typical fit.
     - ``tests/test_plots.py`` (a fault's folder refused, a missing or short ring log fails).
   * - H3
     - The ``chain`` deck took 28.2 CPU minutes at typical against 13: its start state was not static
       with the counter clock high, and each band ran about three and a half feedback periods.
     - serious
     - Each band end is its own transient from state 6, which is static with the clock at either level,
       and runs one counted feedback period, at a 5 ps step cap (``doc/failures.md``, cost of the chain
       deck).
     - ``signoff sim`` of ``chain`` at the five corners on the schematic ring: 9.2 to 13.4 CPU minutes,
       count_ok 1. CI time table in the README for the extracted ring.


Review of releases 0.3 and 1.0, logic and model
-----------------------------------------------

The landings that drew the ring and the first divider, measured quadrature, routed the logic and shipped
the model were read as landed and run from a clean clone, under mismatch at ``slow`` and at crossings
that no script names (K1 to K6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Ten fixed-seed samples of the ``ring`` deck at ``slow`` put band 7's top between 3.193 and
       3.358 GHz (sigma 1.7%) against 3.300 GHz without mismatch. The band sweep takes a band for
       3.2 GHz only above 64 counts at the high preset (3.25 GHz), and a count may be one short, so some
       chips would have no band for the top rate, and no row judged the top under mismatch.
     - serious
     - The locked row ``range_high_mismatch`` (band 7 at ``slow`` at least 3.30 GHz in each of 20
       samples) on the new ``ring_top`` deck. The kit draws 10% of emitter area for each npn13G2
       instance whatever its Nx, so each fixed tail of the ring is now five or four Nx=1 unit tails,
       each the bias replica with its own emitter resistor, and the fixed node capacitors went from
       74.8 to 68.5 fF, which lifts band 7 at ``slow`` from 3.300 to 3.495 GHz. The drawn ring carries
       three rows of tail units under each stage. The ``quad`` deck's control moved to −155 mV for
       3.2 GHz at typical and the SDC's fb clock to 3.1 ns (``doc/failures.md``, top band under local
       mismatch).
     - ``ring_top`` at ``slow``, 20 samples (README). ``chain`` at ``slow_cold`` and
       ``slow_cold_fast_rc`` counted 32 up to 3.628 and 4.740 GHz (``doc/crossings.md``).
   * - K2
     - The transistor check drifts 3.4 to 8.2 ps a reference cycle on the drawn ring, about what a small
       charge kick moves the phase, so a kick read against a fixed clock or a twin run without kick
       sources would carry the drift into the impulse sensitivity.
     - serious for ``jitter``
     - One kick every four ring cycles and a twenty-fourth of a cycle later each time, 24 in a run, each
       read as half the difference of a +q and a −q run that carry the same source, so both take the same
       time steps; a pair at half the charge must read half the shift. The drift follows the extracted
       HBTs' self-heating: with ``selft=0`` restored in a hand copy the ring's period settled within 6 ns,
       against a rise of 207 ppm over 38 ns as signoff extracts it (``tool_extracted_selft``).
     - ``jitter`` bench (``kick_halving_ratio``, ``kick_same_steps``).
   * - K3
     - The README's results table started past its 4,000th character, behind the release paragraphs.
     - minor
     - The results table follows the block diagram; the run and the releases come after it.
     - README.
   * - K4
     - The tuning-curve plot draws each band from its two ends.
     - minor
     - The datasheet's curves take five points a band at the five corners. Not built in this release.
     - ``datasheet`` in ``signoff/pending``.
   * - K5
     - ``verilator --lint-only -Wall`` on the model's file list gives 12 warnings, and the documented
       compile line turns lint off.
     - minor
     - Lint clean, or each waiver a ``lint_off`` comment with its reason. Not built in this release.
     - ``review_k5_lint`` in ``signoff/pending``.
   * - K6
     - Nothing says how far the temperature may move after the band sweep before the locked control
       leaves its band.
     - minor
     - The integration notes give it for each rate at typical and ``slow``. Not built in this release.
     - ``integration_notes`` in ``signoff/pending``.
   * - K7
     - Under local mismatch the inner-window comparators' offset matched the inner half-window, so on some
       dies the correction settled outside it and the CMFB never turned off.
     - minor
     - Inner window read from the correction pair's own branch currents.
     - ``cmfb_release_mismatch``, 20 samples.
