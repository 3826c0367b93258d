# Design failures

Each note gives what failed, its cause and its fix. The block notes were met while designing each block on its own deck, the loop notes while joining the blocks in the `loop` bench. The notes of the second release (logic, model, five corners) follow the first release's.

## Loop

- The whole loop's operating point failed with `.ic` on the control lines (gmin and source stepping, then the transient operating point). `.ic` forcing did not hold the lines, which have no DC path of their own when the pump steers into its dummies. The bench now holds the lines with sources through switches that open 1 ps into the run, and `rshunt=1e12` (1.5 pA on a line) lets the rest converge. The switches need the `on` flag, since ngspice starts a switch open and the lines float during the first iterations.
- At the slow corner the loop's operating point still failed in the bias core, with the PFD's reset loop in the netlist. Alone, the PFD settles cleanly with both inputs low. The bench now solves the bias and the PFD alone first and gives their node voltages to the loop as `.nodeset`.
- An `.ic` on the ring nodes also broke the operating point, and without it a noiseless ring sat on its balanced point for the whole run while its crossings counted numerical noise (8.3 GHz read for a ring that did not run). A 100 ps current kick into one ring node now starts it.
- With the divider and buffers built, the ring's top band ran near 10.7 GHz with 290 mV of differential swing, twice what its own deck showed. The deck had kept 60 fF of stand-in load per node on top of the real cells. The stand-in is now a fixed 61 fF cap_cmim per node inside `ring_vco`, which restores the band table (4.24 to 5.13 GHz in band 7 at typical).
- The first transistor loop locked at typical (14.6 ps static error, −79.7 dBc spur), but its common mode fell steadily at about 200 mV/µs, crossed the CMFB window at 530 ns and kept the CMFB on for the last 610 ns. The pump leaves 0.5 to 1.3 fC of common-mode charge per line in each locked cycle (slow PFD edges into the pump's 0.1 pF inputs made it worse), and a line had only 1.3 pF of common-mode capacitance. The PFD's output drivers were enlarged, and the filter now puts 15 pF from each C1 node to vss, with the floating C1 cut to 15 pF so that each half keeps 45 pF. A bench of PFD, pump and filter in lock showed the drift fall from 128 to 53 mV/µs with the new PFD alone.
- The whole transistor loop for 1.5 µs took 37 CPU minutes at typical and 47 at fast in the session's ngspice build, and the stock build that CI runs needs 3.6 times as long (4.7 s a simulated ns), about two hours against the bench's 60 minutes. The `loop` bench now uses the specification's two-run form (a settling run with a behavioural oscillator and divider fitted to the corner's ring measurement around the transistor bias, PFD, pump, CMFB and filter, then ten reference cycles on transistors alone). The whole run stays as `make loop-whole`.
- The kit's VBIC self-heating network returned NaN in ngspice ("The temperature limiting function received NaN") in the divider deck at slow and in the loop's operating point. Self-heating is now off (`selft=0`) on every npn13G2, so that the bias replica and the tails it feeds are modelled alike.

## bias

- **Slow V-to-I after release.** The first cut forced vbg across its own 53 kOhm rppd at 20 µA. The pole at that node required 3.7 pF on `vtoi_gate` with a 5 µA tail, so the gate slewed 1.2 V in about 0.9 µs and the outputs settled 1.0 µs after `pd` fell. We now use the ladder itself as the V-to-I resistor. Its bottom tap (10.4 kOhm, 100 µA) is held at vbg, which moves the pole up, so 1 pF and a 10 µA tail are enough. Settling dropped to 0.33 µs at typical.
- **Core overshoot after release.** The start-up injector (w=1u, l=1u) drove `amp_out` to 1.4 V and vbg to 1.39 V. The amplifier then needed 0.5 µs to pull it back. We lengthened the injector to l=4u and cut the dominant-pole cap from 1 pF to 0.3 pF.
- **Start-up pull-down too strong.** With its gate on `pdb_hv` (2.5 V), xmsw (w=0.5u, l=10u) sank about 10 µA, close to the 10 µA sense copy. At −40 °C the node `start` sat at 2.0 V and the injector stayed partly on. The resulting 14 mV amplifier offset raised vbg to 1.19 V. Its gate now comes from `pdb_lv` (1.2 V), which gives about 1 µA.
- **vbg temperature drift.** With xrc at l=133u, vbg rose by 0.1 mV/K. Trimming xrc to l=123u gives 1.0416 to 1.0432 V from −40 to 125 °C at typical.
- **Operating point fails at the slow corner.** With DC supplies and `pd` low, `op` failed at ss/125 °C ("timestep too small" at xqa) because the amplifier nodes float in the zero-current state. A 1 µA trickle into the core amplifier tail (xmtk, off in power-down) fixes it. The operating point now converges at all three corners.
- **Deck, trap ringing on ammeter currents.** After the `pd` edge, the load currents alternated by ±1.6% from step to step, so a 1% settle test never passed. The deck now averages adjacent points before the settle test and takes each final value as a mean over the last 0.4 µs.
- **Deck, ngspice indexing.** `$signal[last]` is read as an index into a list variable. The trace is copied into a vector first.
- **Deck, op currents.** The first `op` runs reported currents 3% off KCL because the transient fallback had not converged. All figures come from transients started at a trivial operating point (vdda at 0 V, or `pd` high).

## pfd

- Reset through the flops was too long. With the NAND of both Q driving RESET_B through a buffer, the pulse was 373 ps at typical (523 ps slow), because the kit flop needs about 250 ps from RESET_B to Q. We now cut up and dn with the delayed reset (a NAND of Q and rstb) and let the flops clear behind it.
- The pulse window cannot be centred with plain CMOS delays. Every kit gate we tried scales by 1.9 to 2.1 from fast to slow, and the window allows exactly 2.0. The reset pulse is 156 to 312 ps, so slow is over by 12 ps. A slow-rising starved stage in the rising path was tried to subtract a steeper delay, but it swallowed the pulse or left it short of full swing, so it was dropped.
- up and dn widths differed by 6 ps. The reset NAND and the wide NAND load their A and B pins differently. A pin-swapped dummy NAND on each pair brought the mismatch under 1 ps.
- up led upb by 11 to 33 ps. The pass gate that stands in for the missing inversion was too weak on its PMOS. It is now 0.5 um NMOS and 1.2 um PMOS, which leaves under 2.5 ps at every corner.
- The wide window came out at about 370 ps at typical with six delay gates. Each dlygate4sd1 is 113 ps in the chain (146 ps unloaded), and act outlives up by the gating delay. Nine gates are used now.
- Deck bookkeeping in ngspice. A `let` vector made before `tran` is not seen after it, because `tran` opens a new plot. Loop state is kept in `set` variables, and `mid` and `iter` could not be used as vector names.
- With nine gates the wide window is 417 ps at fast, 620 ps at typical and 840 to 870 ps at slow. Fast is below the 500 ps floor. The chain scales like the reset pulse (about 2.05 from fast to slow), so one more gate would bring fast to about 500 ps and slow to about 1000 ps, with no margin at either end.
- The deck exits non-zero at every corner. One bisection run per corner stops with "timestep too small" at 22 ns, the stop time. Also, the `net_*` echo lines do not come out because `$tag{$step}` is not expanded as intended.
- The `net_*` lines were missing because ngspice does not parse `!=` in `if` (it looks for a vector named `!`), so the echo was never reached. `net_{$tag}{$step}_ps` expands as intended. The deck now avoids `!=`.
- The "timestep too small" stops were not metastability. They came at the stop time or at a source breakpoint, with the ideal supply source's branch current named as the trouble node, and they moved with the stop time. One ohm of supply grid between the source and vddd removed every one of them.
- The reset pulse was moved onto an rhigh and cmim RC. With the RC behind the old NAND and two inverters, the pulse was 268, 357 and 425 ps at fast, typical and slow, a spread of 1.59 because about 115 ps of it were still gates. Four inverters now delay Q ahead of the output gate, so their delay is subtracted and offsets the gates in the reset path. The pulse is 185, 234 and 258 ps.
- A plain RC delay of act swallows every pulse shorter than the window, so a flop clocked by the delayed act never clears wide. The flop is now clocked by the end of the pulse with the RC output as D, and wide is the OR of the flop and the RC output.
- The window first came out 140 ps above the estimate from the RC alone (890 ps against 750 ps at typical), because the flop's setup adds to it. The resistor was cut from 32 to 26 kOhm.
- Dead zone gain of about 1.4. Three causes were found. The reset NAND on Q switched only for the later Q, and its Miller load slowed that flop's Q edge by 13 ps (the reset now comes from Q_N through a NOR). The act NAND on upn and dnn loaded the gates by state (act now comes from the outputs through a NOR, with a dummy pair on upb and dnb). At slow the gate drove the whole splitter and had not settled when rstb cut the lagging pulse, which added 30 to 65 ps at 100 ps of offset (an inv_4 now sits between the gate and the splitter). The net width is now within 8 ps of the offset from 5 ps to 3 ns at every corner.
- With the pump's 0.1 pF on each output instead of the 10 fF stand-ins, the inv_4 outputs give up/upb skews up to 20 ps and the lagging pulse turns into a runt at slow (40 ps of excess at 100 ps). The deck keeps 10 fF. The real load needs inv_8 or larger outputs and a new match of the pass gates.
- The 0.1 pF load was then taken into the deck. The outputs are now inv_8, the gate drives an inv_2 and inv_8 pair ahead of the splitter so that the lagging pulse settles before the reset at slow, and the pass gates were matched again (1.8 um NMOS, 4.0 um PMOS). The up/upb and dn/dnb skews are under 1.8 ps and the net width stays within 9 ps of the offset at every corner.

## charge_pump

- The first current DAC stopped at 52 uA for every code above 11. The quarter-size steering switch in the source master could not pass more than about 18 uA from its CML gate level. We sized the switches for 160 uA and took the on level from a resistor divider at vdda/2.
- A resistor-load CML level shifter on the PMOS steering gates turned the source on in 740 ps, and a version fast enough for 100 ps needed about 0.5 mA for each signal. We replaced it by a capacitive kick from a 1.2 V inverter with the DC level from a resistor divider.
- With a CML network holding the DC level, a kick larger than the DC swing moved the source node by 0.3 V and put 45 fC too much on the line in a 3 ns pulse. Each gate is now a compensated divider (kick capacitor equal to trim capacitor plus gate), so the DC and edge ratios agree.
- The sink switches driven straight from 0 and 1.2 V crossed at 0.6 V, collapsed the sink node and turned on about 30 ps after the sources. That left 1.8 fC of common-mode charge on each line per lock cycle. The sink gates now sit on dividers to vddd and swing from vddd/2 to vddd, which cut the charge to 0.5 fC.
- With one inverter driving both the source and sink dividers the turn-on was 126 ps at the slow corner. A separate inv_16 for the sink dividers brought it to 90 ps.
- The dummy buffer with a tail of 1.25 Icp left the dummy 0.23 V off the line at full current. At the fast corner and -40 C the moving dummy pulled charge from the line through the buffer input gate and from the source node through the dummy switch junction, giving a 10 % tail that lasted 3 ns. The tail is now 2 Icp and each dummy has 1 pF.
- The lv switch under the preset output sink leaked 48 nA into the line at 125 C. It is now an hv device, and the worst idle leakage is 7 nA.
- After the DAC moved to unit devices, the preset output sink, still mirrored from the unit reference, carried 25 uA and vcn slewed at 0.8 V/us. The sinks now have their own short diode and carry 150 uA.
- The preset buffer loaded each line with 0.44 pF, mostly its 400-unit output sink and the Miller capacitor. A short dense output sink and a 216 fF Miller capacitor bring the pump's own load to 0.2 pF a line.
- In the bench, the code-table operating point at the fast corner and -40 C fell back to source stepping on the filter nodes and returned with `up` low. `rshunt=1e12` fixed the convergence. The ideal ammeter sources also rang under trap, so they now sit behind 20 Ohm.
- Turn-on measured at the first 90 % crossing hid the slow tails above. The bench now takes the last entry of the current into its 90 % band.

## cmfb

- The sensed common mode sat 5.3 mV above the threshold replicas at vd = 0. The sense followers were drawn as one two-finger device (w=20u ng=2) and the replicas as one finger (w=10u), which the model does not treat as an exact 2:1. The sense followers and their sinks are now two copies (m=2) of the replica device.
- With 2 uA comparator stages and a 50 mV/us sweep, each turn-off point lagged by about 8 mV (off_hi read 11.8 mV, on_lo -115 mV). A slow ramp into a weak-inversion pair needs time to swing the first-stage node. The stages now run at 4 uA with lighter loads, and the bench sweeps at 20 mV/us, which brings every threshold within 1.5 mV of its nominal value.
- The largest correction read 1.07 uA per line, above the 1 uA limit. Part of it was trapezoidal ringing in the probe current of the filter-driven copy at the corners of the ramp, and part was channel-length modulation of the 2 um line mirrors at the line extremes. The current is now read on a copy whose lines are held by stiff sources, and the line mirrors are 4 um long with a ratio of 0.35, giving 0.70 to 0.74 uA.
- Dc sweeps of correction and leakage did not converge at their first point. The floating lines of the settling copy and the window latch defeated gmin and source stepping, and the first point kept a 1 to 3 nA residue that looked like leakage. Both readings moved into the transient on the stiff-source copy, and the dc sweeps were dropped.
- The first leakage reading of 4 nA was gate-capacitance current during the vd ramps (about 40 fF at 0.15 V/us). Leakage is now read only in holds, at vcm_ref and +-90 mV with vd = +-0.6 V, where it is under 20 pA at 125 C.
- `let x = a > b` in an ngspice control block redirects output to a file named after b instead of comparing. The deck uses `gt` and `lt`.
- The follower sinks sat near the edge of saturation with the lower line at 1.05 V at the slow and cold corners (source at 0.23 V), which added about 0.3 mV to the vd shift. The nmos bias units were widened to w=4u.

## ring_vco

- Steering the full tail with a stacked npn pair under the signal and latch pairs failed on headroom in the hand estimate. At −40 °C and 2.375 V the tail collector would sit 0.45 to 0.65 V below its base. The signal and latch pairs now have their own tails (fixed units on `vbn` plus one replica unit each on the steered lines), so nothing is stacked under the pairs.
- The first ring (308 Ω loads, latch share 0.37 to 0.43) ran at 7.2 GHz in band 7 with a 234 mV swing, and at 265 Ω with a share of 0.42 to 0.48 the top of every band still swung only 226 to 271 mV. The swing follows the latch current times the load and falls as the frequency rises. The loads went to 316 Ω, the latch share to 0.43 to 0.47, and the steered share was cut so that a band spans about 25%.
- The band sweep would not start from `.ic` at band 0 and vd = −0.6 V (the operating point failed in gmin and source stepping). A 100 ps current kick into `i_p` now starts every point from the balanced operating point.
- A `.control` vector made after an `op` or `tran` lives in that plot, and `destroy all` removed the loop counters. Results are now kept in the const plot. The spinit's two-argument `min`/`max` hide the vector forms, so the deck uses `vecmin`/`vecmax` and its own `minof`/`maxof`.
- Supply current read 13 mA because the divider and buffers (now populated) shared `vdda`. They have their own supply source in the bench. Their tails also shared the `vbn` stand-in and pulled the ring tails 7% low through base current, so they get their own replica, since the bias cell buffers `vbn`.
- The n-side transconductor tail (L = 1 µm) moved the steered current by 1.5% per 100 mV of common mode, and the 4 µm pmos diodes left the input drains only 0.1 V above the triode edge at the 1.75 V gate. Tails went to 40/2 µm and the pmos diodes to 12/0.9 µm, which widened the common-mode range to about 1.25 to 1.8 V.
- Equal geometric segments gave 13% overlap at the bottom bands at the slow corner and 40 to 50% at the top. The segments were resized from the measured steps and spans at all three corners, which gave 24 to 27%. Cutting the degeneration from 56 to 51 kΩ widened every band by about 8% and brought the overlap to 29 to 33%.
- The 3 mV (2%) limit on the steered lines first caught the slow drift from tail output conductance rather than the tail leaving saturation. At ss, −40 °C and 2.375 V the range was 1.33 to 1.69 V. Tails of 80/2 µm in weak inversion move the saturation edge about 40 mV lower, and the range there is now 1.32 to 1.67 V, which still holds the CMFB window of vcm_ref ± 0.1 V.
- A 4 ps step gave only 41 points a cycle at 6 GHz (fast corner, band 7). The upper four bands now run at 3 ps and the lower four at 5 ps. Each point runs to 12 ns, so six cycles can still be timed down to about 1 GHz once the ring is extracted.
- Failed points left the index values that `vector(8)` starts with in the band tables. They now start at 99 GHz (`f_lo`) and 0 (`f_hi`), so a missing point fails the rows.

## cml_divider

- The first cut loaded the dummy clock followers with a full replica of the clock pairs and their 1.6 mA tail, to copy the input capacitance. That cost 1.6 mA per divider for nothing, because the followers isolate the clock-pair load. Without the replica, ckp presents 2.04 fF and dckp 1.92 fF at 3.2 GHz, so the replica was removed and only the followers with their own tails are kept.
- Followers at two units (0.4 mA) were sized for the falling-edge slew of two clock bases. One unit still divides correctly at 9 GHz at typical, so one unit is used and each divider draws 2.3 mA instead of 3.2 mA.
- The divider deck failed its operating point with "timestep too small" on the bias replica. The source node was named `sin`, which ngspice reads as the sine keyword on a source line. The source nodes are now `src_ip`, `src_in`, `src_qp` and `src_qn`.
- In the deck a failed `meas` keeps the value from the previous run, even in a new plot, so a missing fb edge could pass as a good count. Every measured vector is now set to zero right after each `tran`, before its `meas`.
- The mod sweep printed no verdict, because `nexp` was first made in a `tran` plot and was gone after the next `tran`. Loop vectors that outlive a run are now created before the first `tran`.
- `&` and `<` in a `let` expression were rejected. Checks are written with `lt`, `eq` and products.
- The 1.3 GHz run at the slow corner stopped with "timestep too small" (at 0.52 ns, later at 3.6 ns with a 10 ps step cap, 1.35 GHz too, while 1.4 GHz ran). The device named varied between the bench replica, a clock follower and a follower tail, and the log showed "The temperature limiting function received NaN". The cause is the self-heating network of the kit's VBIC model in ngspice, not the circuit. Neither trap damping, tighter tolerances, itl4 nor gear helped. Every npn13G2 in the divider, the level shifter and the bench replica now has selft=0, and the 1.3 GHz point counts 32 at slow. The self-heating left out is at most about 10 K, in the clock switches at 0.8 mA.

## level_shifter

- A cross-coupled keeper between the two second-stage outputs resolved either way at DC. It resolved with out high, which left the counter clock high at DC and the whole chain without an operating point. The keeper was removed, and the second stage got a higher trip point (1.0/2.6 um against 1.0/2.0 um) so that both y nodes sit high at DC and out starts low.
- The duty cycle first read 36 to 45%. It was measured before the coupling capacitors had settled, about 4 ns with the self-biased first stage. Measured at the end of the 3.2 GHz run it is 49.3% at typical. A trip-point replica instead of self-bias gave 49.2% but settles with 22 ns, which is too slow for the deck, so self-bias is kept.
- The shifter's three HBTs also got selft=0, for the VBIC self-heating NaN that stopped the slow-corner 1.3 GHz run (see the divider notes). The shifter was changed together with the divider, so that no HBT in the chain keeps the self-heating network that produced the NaN.

## tspc_counter

- The operating point failed whenever the counter was in the deck. With the clock held static, the TSPC stages leave x, y and qb floating, and the next-state loop through them has no unique DC solution. Weak keepers (0.15/0.5 um) were added on all three dynamic nodes of each flip-flop. With the clock low at DC the operating point then converges, but with the clock high it still needed the transient operating point and failed in the full chain.
- mod was first meant to be sampled at the terminal count. In lock the fb edge lines up with the reference edge on which the control logic moves mod, so the sample would land on a changing input. The pins are sampled on leaving state 5 instead, at least two counter cycles from the fb edge, and the new modulus is loaded at the following terminal count.
- At the slow corner the chain counted 16 instead of 32 at 5.0 GHz (1.25 GHz on the counter). The count itself was right, but the modulus register never took the pins and stayed at 000. The state-5 enable went through an inverter, a NOR3 and the mux before the kit flip-flop, which is too long for 0.8 ns at 1.14 V and 125 °C. The enable is now a state-4 decode registered in a kit flip-flop, so only the mux sits between it and the register. 5.0 GHz at slow then loads 100 and divides by 32.

## clock_buffer

- Input load too high. A single Nx=2 device a side presented 37 fF to each ring node at the crossing, because the collector gain of about 8 multiplies the base-collector capacitance. We moved to Nx=1 devices and added 100 Ohm of emitter degeneration a side, which brings the load to 21 fF at typical and 23 fF at slow.
- Edge timing spread too large. With one device per pair side and one follower a side, 60 mismatch samples gave 1.06 ps sigma on a single edge (1.2 degrees at 3.2 GHz). The HBT mismatch model draws 10% of emitter area for every instance, whatever its Nx, so a larger Nx does not match better in simulation. Each pair side is now two separate Nx=1 instances, each follower four, and the loads are 4 um wide, which gives 0.50 ps on a single edge and 0.18 ps on the mean of both edges over 200 samples. Four instances per pair side did not help further, because their extra input capacitance behind the 200 Ohm source adds as much spread as the offset removes.
- Control-block vectors lost between runs. Vectors made with `let` before a `tran` belong to the previous plot and are not found afterwards, so every measure window came out empty. The deck now keeps window times and running figures in shell variables (`set`).
- Tail current low at the slow corner. The tails draw 13 uA of base current from `vbn` at 125 C, out of the 200 uA fed to the replica, so the buffer draws 3.53 mA instead of 3.70 mA. The swing still meets its figure with the ideal stand-in, but a bias cell that feeds many tails from one replica will need a base-current helper on `vbn`.

## Behavioural loop

- An XSPICE PFD (adc_bridge, d_dff, d_and, dac_bridge) gave settling times that moved by up to 0.12 µs between 10 ps and 2 ps maximum steps, and a static error of 1 to 3 ps. The adc_bridge fires at the first time step past its threshold, so every pump pulse carried up to one step of timing error. The PFD and both clocks are now B-sources built on a smooth staircase of the continuous phases, and the 10 ps and 2 ps runs agree within 0.6 ps on every cycle of the trajectory.
- Phase errors read from two `meas ... when` edge times were quantized to 1 ps at 1 µs, because a `meas` result keeps seven digits. Each error is now one trig-targ measure, which returns the difference directly.
- `let error_$case[k] = ...` inside `foreach` collapsed each record to a scalar without an error, because ngspice reads `$case[k]` as an index into the list variable. The records are built in a plain vector and copied afterwards.
- The operating point of both decks failed Newton, gmin and source stepping, and the r3_cmc models of the filter printed thousands of vmax warnings. The oscillator phase integrator and the differential control had only 1 Tohm paths to DC, so the matrix was nearly singular. The oscillator phase is now set by `.ic`, and each control line goes to vcm through 100 Mohm (a time constant of milliseconds).
- Filter instances named `flow` and `fnominal` were read as current-controlled current sources. All wrapper instances now start with `x`.

# Second release: logic, model and five corners

## ring_vco

- Band 0 started at 1.936 GHz at `slow_fast_rc` and 1.821 GHz at `fast_hot`, and the band 6/7 overlap at ff, −40 °C, 2.625 V with wcs passives was 9.1%. The bank had been sized at the three first corners, where capacitance moves the ring about equally. Hot and with low rppd the latch pairs regenerate weakly and the HBT delay takes a larger share of the period, so a fF of bank moves the period about half as much at ss, 125 °C with bcs passives as at ff, −40 °C with wcs passives. The segments went from 243 to 322 fF a node (71.5 down to 27.3 fF), each switch was sized for the same R·C of about 10 ps, and the degeneration went from 51 to 43 kΩ so that every band spans 28 to 34%.
- The `ring` deck fed the tails from an ideal 200 µA reference, so the swing and the steered share followed rppd. That made `slow_fast_rc` look stiffer and the cold crossing narrower than the chip will be (overlap 9.1% with the ideal reference, 15.7% with the bias cell and the same bank). The deck now uses the `bias` cell.
- With the bias cell in the deck, some operating points failed in gmin and source stepping with every node at NaN at `slow_fast_rc`. A `.nodeset` near the running bias with junction gmin 1e-11 and 100 GΩ node shunts converged every point at the five corners. At ff, −40 °C with wcs passives the gain point still falls back to the transient operating point (open).
- A gain point that lost its operating point still printed 16 252 MHz/V, because the measures kept their old values. Every point now presets its crossing times in its own plot and is checked before a figure uses it. `if {$tranname}.fnow = 0` is not expanded inside an `if` and voided the run, so the value is copied into the const plot first.
- With segment 0 at 76.5 fF the band 0/1 overlap was 13.8% at slow. Segment 0 went to 71.5 fF.

## Divider chain

- The `divider` deck's fb "stopped" at `fast_hot` (1.3 and 2.2 GHz) and at `slow_fast_rc` (1.3 GHz). The transient itself had stopped ("timestep too small" on the deck's own bias replica `xq_ref`), and the deck printed a count from the edges found before the stop. No stage miscounted: the `chain` deck, with the real ring, counts every band at these corners. Decoupling the replica let 50 to 60 ns hand runs count 32, but the whole `divider` deck still stops at 1.0 and 1.3 GHz when hot, with a last step near 2e-23 s that points at the breakpoints of its four pulse sources (open, outside CI).
- The `divider` deck chose its top test frequency from the supply, so `fast_hot` (2.375 V) tested 4.8 GHz while its ring reaches 5.7 GHz. The points are now 1.0 to 7.2 GHz at every corner, and the ring's own top is counted in the `chain` deck.
- Counting ring edges strictly between two fb edges left 7 ps of margin in band 1 at slow, because the chain delay put the fb edge just after a ring edge. The `chain` deck's window now starts half a ring period before the first ring edge after fb.
- `(e1 > 0)` in a `let` line wrote a file named `0)*(e2`, because ngspice reads `>` as redirection. Comparisons use `gt` and `lt`.
- `.option klu` made the divider chain's operating point diverge (NaN on `vddd`), so the `chain` deck keeps the default solver.
- The `chain` deck takes about 25 CPU minutes a corner against the plan's 10, and the first runs were stopped at the 30-minute default. The bench has its own `minutes = 60`.

## pfd

- The reset pulse ran from 117 to 392 ps over the corners and crossings, and at ss, 125 °C with bcs passives no pulse reached half the supply with coincident edges, a dead zone. The reset RC was on rhigh, which moves about 2.4:1 over corner and temperature, and the outputs were too weak for the pump's 0.1 pF at slow gates. The RC is now rppd (7.7 kΩ) read by an inv_4, the splitter is doubled and the pass gates were matched again (3.1 µm NMOS, 9.2 µm PMOS). The pulse is 171.6 to 281.0 ps with a full-swing peak at every corner and crossing.
- An inv_8 after the output NAND slowed `upn` until the pulse vanished at `slow_fast_rc`. The gate keeps an inv_4.
- At `slow_fast_rc` the output chain still shrinks a coincident-width pulse by about 30 ps and a long one by much less, so the PFD gain within about 40 ps of lock is close to twice nominal there (net width 39, 89 and 238 ps at 20, 50 and 200 ps of offset). There is no dead zone and the lock point does not move. Two NAND2_2 in parallel into an inv_8 is the next candidate (open).

## cmfb

- The operating point failed at ss, −40 °C, 2.375 V, with NaN on the correction mirror gates. While the CMFB is off, the correction pair's common source touched only off devices, whose leakage at −40 °C is too small to set it, so the DC solution was not unique. This was a circuit fault. An NMOS clamps the node to vss while the CMFB is off.
- At slow the settling copy was still 32 mV high at 10 µs, so the settling measure found nothing and the run was void. The measures moved to 20 µs.
- At ff, −40 °C, 2.625 V with wcs passives the `on` output fell 4.3 ns after it rose at the lower threshold (`vd_shift_mv` 79 mV). The deck's 20 kΩ line drive is the likely cause and has not been checked (open).

## Logic

- The target count of rate 4 read 0, because `{choose_rate + 3'd4, 3'd0}` wraps in 3 bits. It is widened before the shift.
- A cold start at rate 4 swept twice (27.8 µs), because the dispatch after the sweep read TABLE4 one cycle before its write landed. The dispatch now waits for the write, and the logic bench checks one sweep a cold start.
- After a drift, a change to a rate unused since calibration went straight to `cal_fail`. `cal_fail` is now raised only on a second time-out before any lock.
- After a retry, an entry cleared on the way into FAIL still read valid for one cycle, so a time-out relocked from the retired entry. FAIL ignores a valid bit that is being cleared.
- Icarus would not elaborate an enum from a conditional operator or a variable index into a packed two-dimensional array. Both were rewritten with casts and a row multiplexer.
- Verilator wrote C++ that did not compile for `wait fork` after `fork ... join_none` in the bench. The drift process is driven by a flag.
- abc's default script prints a warning on every design, so `make rtl` synthesises with `-noabc` and fails on any other warning.

## Model

- Verilator inlined every function and unrolled the parameter loops, a 173 MB build that took 4 CPU minutes. Pure arithmetic functions are kept out of line and `--unroll-count 1` keeps the loops, so the build takes about 45 s.
- `$sscanf` returns −1 when a line ends before its last field, so it cannot tell a short line from a good one. The parameter reader splits each line into two words and checks the number itself.
- The 3.2 GHz step first ran at 2.8 GHz, because the testbench skipped the rate change while locked. Every step now writes its rate, and a test checks the lock point against the band table.
- The first peaking figure was 6.02 dB, a factor of two in gain, because the step record started one cycle before the step. The record now starts at a falling reference edge.

## Model bench

- A whole-chain run for the divider delay (ring, dividers, shifter and counter for 18 ns) cost over 2 CPU minutes and stopped on a time step too small in the bias cell. It is split at the first divider's output, with the rest clocked by a source that copies the first divider's measured swing and edge behind 430 Ω.
- At 125 °C some ring transients stopped on a time step too small in the kit's HBT model at particular points, and the same point passed at a shorter step. A stopped point is run again at 0.6 and then 0.35 of its step, every retry is logged, and `retried_runs` counts them.
- The PFD charge run gave a 150 ps reset pulse at a 100 ps step, against 226 ps at 20 ps. With `trtol=1` the 100 ps run agrees with the 20 ps one within 1%.
- The pump's line sweep first started at 0.2 V, so the low compliance limit was the sweep's. The sweep now starts at 0 V.
- An ngspice note on stderr ("Starting dynamic gmin stepping") landed in the middle of a printed number and failed the pump sweep. Every ngspice that the benches start now writes its output line by line.

## Loop

- In the CI run the settling run's operating point failed at fast in the bias core (`xqa`, time step too small) with KLU, while the same deck converges with the default solver or with gmin 1e-11. The bench now solves that operating point again without KLU when the first attempt fails. The transient keeps KLU.
- At `slow_fast_rc` the ring characterisation's operating point failed (NaN in the bias core), and the following point's measure then read the previous point's plot, so the bench printed 4.30 GHz for a transient that never ran. Every ring point now starts with no plot left, the frequency is computed in Python from its own crossing times, and a missing or disordered crossing stops the bench with the point named.
- At `fast_hot` the transistor start stopped 0.96 ns in, in the bias core's `xqr`, when it started from the bias and PFD solved alone. It now starts from the whole loop's own operating point. The check then stopped on a time step too small in the kit's HBT model (the first divider's hold pair `xdiv1.xq_sh2` at 56.6 ns, or the bias core's `xqr` at 57.8 ns after the start was moved), at 50 points a cycle. KLU off, gmin 1e-11, `itl4` 40, `abstol` 1e-11, gear, a 5 ps step, `trtol` 1 (stopped at 50.3 ns in `xqa`) and `cshunt` 0.1 fF (stopped at 5.4 ns in the second divider) did not help; at 83 points a cycle the same deck ran through. A check that stops so is now run again whole, start run included, at 0.6 and then 0.35 of its step, and `check_steps_per_cycle` is printed; at `fast_hot` it runs at 83 and locks.
- At fast and `slow_fast_rc` the whole loop's operating point failed from the bias and PFD guess with KLU and without, and converged from nothing. At fast the start run's own operating point then failed with KLU from the solved op's `.nodeset` lines and passed without KLU; at `slow_fast_rc` it failed with and without KLU from those lines and passed from nothing. Every operating point and transient of the loop decks now tries, in turn, the deck as written, without KLU, without its `.nodeset` lines and without both, and names each attempt and its kept log.
- signoff voids a command bench's run on ngspice's error text anywhere in its output, and the bench's own notes on a retried run quoted that text, so a run that had recovered was voided. The notes now name the kept log of the failed attempt instead; the measured run is always the one that completed.
- The settling run's static phase error was 0.45 ps against 21.7 ps in the whole transistor loop. Its fb was an ideal edge through 100 Ω (about 25 ps, 10 to 90%), while the counter's output stage gives 83 ps. The loop aligns the PFD flip-flops' switching rather than the 50% crossings, so the slower real edge must arrive earlier. With the counter's own output stage driving the PFD the settling run gives 19.8 ps at typical, which accounts for 19.3 of the 21.3 ps gap. The control port's measured current (tens of pA) and capacitance (27 fF a line) do not move the static error.
- The check run did not start in lock. At the settled control the ring deck puts the ring within 17 to 24 ppm of 3.2 GHz, but in the whole loop the same ring at the same control voltages runs 1093 to 1271 ppm fast at typical (−11 to −13 ps a cycle). The operating points of the two decks agree to 0.1 mV, and driving the ring through the real filter gives the same frequency; the whole loop runs at 50 points a cycle against the ring deck's 4 ps step, and a shorter step moves the whole loop's ring by hundreds of ppm. The check now measures the whole loop's own ring in its start run and, when it is more than 100 ppm off, moves the start control by that and starts again. At typical the start run then reads −7.6 ppm, the check's mean error is 18.1 ps against the settling run's 18.5 ps, and it drifts 0.78 ps a cycle.
- The first typical run of the new bench was stopped at its 60-minute wall limit in the transistor check. The settling run's largest step went from 20 to 40 ps, the long transients use KLU, the start run went from 25 to 14 ns, and the bench has `minutes = 90`.

- At `slow_fast_rc` the settling run locks, but the windowed CMFB still conducts for 865 ns after lock (`loop` bench, schematic, the CI run on c3a2c45), against 0 ns at the four other corners. The cause is not traced yet: the common mode leaves its window there. No fix yet; the row stays in `signoff/pending`.
- Cause of that miss: the model bench put the lock common mode 29 mV below `vcm_ref`, inside the window's hysteresis, where the settling run's operating point has the CMFB on. There the CMFB corrects only 72 nA a line, while the pump left 86 nA a line against it (−0.86 fC a cycle), so it could never reach its inner threshold and turn off. Split with ideal edges at code 8, the charge comes from the sink switches: during the reset overlap the sink draws about 3.9 µA more than the source (−0.41 fC), the two edges net −0.27 fC, and the slow tail after them −0.19 fC. A steering gate whose edge lands off its DC level moves the conducting switch's source node, and the line takes that node's charge while the pulse lasts. Because the switch gate is MOS and the kick capacitors are MIM, the error moves with the corner. A 0.15 µA a line boost of the CMFB outside its inner window (first attempt) gave 0 ns but stopped the `cmfb` deck's transient at fast, so it was not kept. Fix (second attempt): the four sink-gate kick capacitors go from 84 to 80 fF. The model's common-mode charge goes from −0.71 to +0.09 fC a cycle at typical and to −0.52 fC at `slow_fast_rc`, and `cmfb_on_ns` is 0 at both (hand `loop` runs on the release 0.2 bench with only the pump changed, 23 December). The pump deck's `lock_cm_fc` is +0.32, +0.26, −0.01, −0.14 and −0.34 fC at typical, slow, fast, `slow_fast_rc` and `fast_hot` (−0.54 to −1.08 fC before).
- Side effect of that trim, open: the mismatched divider ratio brings back a slow tail on the pump current at low codes. Code 0 turns on in 98 ps at slow (the plan asks 100 ps there), but in 353 to 379 ps at fast and 233 to 266 ps at `fast_hot` (75 to 80 ps before), and code 8 by 10 to 20 ps more. The 0.18 fC aim is also still missed at `slow_fast_rc` and `fast_hot`, because one kick trim cannot follow the MOS gate over the corners. A larger MIM share in the divider would be the second knob.

## Faults

- The first fault on the `ring` deck put the band decoder's segment-5 gate on `band0`, which swaps bands 5 and 6. The deck then lost its timing (each point's step and stop follow the band below it) and printed no band figure, which voids the run rather than failing the row. Segment 3 drawn at half its width only moved the least overlap from 19.2% to 15.2%. The fault now draws segment 3 at twice its width, which gives −8.2% at typical.

## Operating points and time steps

- The block measurements and the `loop` bench ran a transient that stopped on a time step too small again at 0.6 and then 0.35 of its step, and ran a lost operating point again without KLU or without its `.nodeset` lines. With those reruns taken out, the `loop` bench at typical stopped in its ring sweep (`ring_lower`, band 0 at vd = 0 V) on a time step too small 0.92 ns in, ngspice naming the first divider's tail `xdiv1.xq_mt`. Run alone from the same deck the point passes, so the failure depends on the exact step sequence, and no tolerance, `itl4`, `gmin`, `cshunt`, KLU or gear setting cleared the smallest reproducing deck (the ring with its loads at `fast_hot`, band 0, which failed in every variant). Cause: the sweep took its step from the ring period, 11 to 18 ps in the low bands, while the CML edges of the dividers and buffers in the same deck take about 20 ps. Removing the second divider's clock followers, so that it never toggled, cleared the failure, and so did any maximum step of 6.7 ps or less. Fix: every transient that carries the ring, its buffers or a divider takes at most 4 ps a step (`CML_STEP`), and the whole loop runs at 79 points a 3.2 GHz cycle. The ring sweep of the `loop` bench stopped at 2, 19, 0, 6 and 20 of its 20 lower points at typical, slow, fast, `slow_fast_rc` and `fast_hot` with the old step. With the new one, 47 of those points were run (typical 13, slow 10, fast 8, `slow_fast_rc` 5, `fast_hot` 11, until the runs were stopped to free the cores) and none stopped (hand runs of the `loop` bench's `ring_lower` deck at each corner, control common mode held at its typical value).
- The operating point from nothing still fails at a few range ends. Over the 240 ends of process (tt, ss, ff, sf, fs), supply, temperature, passives and HBT corner, the `bias` deck fails at 2 (tt, 2.375 V, −40 °C, bcs resistors, wcs HBTs, both capacitor corners) and the `ring` deck at vcm = 0.6 V at 4 of the 8 points at ss and fs, 2.375 V, 125 °C with bcs resistors. Direct Newton fails, and dynamic gmin stepping stops at a turning point near a node shunt of 1 to 2 µS, where the bias cell's off state, held by the shunts, ends. Source stepping and the transient operating point then go to NaN, and ngspice names the first npn13G2 of the netlist (`xbias.xqa`), which is not the device at fault. A start-up pull-down five times stronger cleared those 4 ring points but broke 2 others. The causes and the repair are in the next section.
- `make loop` followed a log under `build/signoff/lunaquad/spec/`, while `signoff sim` writes under `build/signoff/lunaquad.sim.loop/spec/`, so it showed no stage and ended in an error although the loop locked. It now follows the folder that `signoff sim` writes.
- At ss, −40 °C, 2.375 V, bcs passives and wcs HBTs the `chain` deck saw fewer than three fb edges in band 7 (5.48 GHz there). Driven alone by a 360 mV sine through 316 Ω, both dividers divide to 9.5 GHz and the level shifter keeps up to 5.4 GHz, but the TSPC counter counts exactly only up to 5.1 GHz of ring rate (a 1.31 GHz clock at 1.14 V and −40 °C) and gives no fb edge from 5.5 GHz. The fixed node capacitors went from 61 to 86.5 fF, which holds band 7 to 4.58 GHz there and 3.39 GHz at slow. A first try at 100 fF put band 7 at slow at 3.12 GHz, under the 3.2 GHz row. A faster counter would let the top band go back up.
- A `chain` deck with one transient a point, at up to 10 ps a step, stopped on a time step too small at 10 of its 16 points at slow. The deck keeps one transient a band, now with the 4 ps cap of every deck that carries the CML dividers.
- The whole loop's ring ran 1093 to 1271 ppm faster at typical than the ring deck at the same control, with the loop at 50 points a cycle and the ring deck at 4 ps. With the whole loop at 79 points a cycle (3.96 ps), its start run lands −14 ppm from 3.2 GHz at typical and −1.6 ppm at `fast_hot` (hand `loop` runs of 23 December), so the step was the cause.
- With every rerun gone, the whole loop's operating point at slow failed from the bias and PFD guess with KLU, and at fast from nothing with KLU, while from nothing on the default solver it converged at all five corners (hand op runs of the `loop_op` deck). In the CI run on 4aa0910 the operating point, solved that way, then failed again at `slow_fast_rc` as the start run's `.nodeset` lines with KLU, as it had in release 0.2. The whole transistor loop (start run, check and `loop-whole`) now starts from nothing on the default solver, and only the settling run keeps KLU. The check costs about a fifth more for it.

## Operating points from nothing

- The whole grid of `make bias-grid` on the first landing of release 0.2.1 failed at 72 of 2400 points: `bias` 2, `ring` 34 (at all three common modes, among them tt, 2.375 V, 27 °C), `divider` 16 and `chain` 16 (sf, 125 °C and −40 °C), `buffer` none. The hand-made start guesses did not help. Without the `ring` deck's bias `.nodeset` lines, or without its junction gmin of 1e-11, one failing point passed and others failed, and a 1 GΩ node shunt cleared some points and broke others. A trace of gmin stepping (`set ngdebug`) showed three distinct causes.
- Turning point near 1.2 µS (the `ring` deck at `slow_fast_rc`). The power-down level shifter's latch pmos (0.5/2 µm, about 2 µA) lost to the homotopy's node conductance, which held `pdb_hv` low and the cell in power-down, so the continuation followed that off state until it ended at 1.2 µS. The latch pmos are now 0.5/0.9 µm (about 10 µA) and the nmos 8 µm, so no conductance that the homotopy passes through can hold the cell.
- Turning point at 1.8 pS, or a failed last step from 1 pS to none (the `divider` and `chain` decks at sf). A node whose DC value is set by leakage alone has no operating point near zero conductance. Every operating point is now found by gmin stepping from nothing (`noopiter`) down to a floor of 10 GΩ from every node (`gshunt=1e-10`), which stays in place in every analysis. It adds about 30 pA of differential current at the control port at vd = ±0.6 V and 29 nA to the bias cell's power-down current (the `bias` deck at typical, 24 December).
- Turning point at 1.56 nS in the whole loop under mismatch (sample 1 at typical, the M1 case). The TSPC counter's y nodes are held only while high when the clock is high, and in that sample the level shifter's output, the counter clock, sat high at DC, because the second stage's trip-point margin over the first (pmos 2.6 against 2.0 µm) is about as large as the mismatch. One in 60 samples sat high at each of tt 27 °C, sf −40 °C and fs 125 °C (level shifter alone, operating point). Each TSPC stage now has a weak nmos keeper that holds y low while qb is high, so every y node is held at either level while the clock is high (first 0.15/2 µm with its gate on qb, now a 0.15/0.13 µm nmos on qb in series with an always-on 0.15/2 µm nmos; see the next section).
- Tried and taken back: a 4 µm second-stage pmos in the level shifter. It held out within 3 mV of ground in all 1000 samples (200 at each of tt, ff and sf at −40 °C, fs and ss at 125 °C), but the chain lost its top band at `slow_cold_fast_rc`: band 7 stopped counting at 4.58 GHz, since a skewed trip point narrows the counter clock's high time when the first stage no longer swings rail to rail (the shifter alone kept 0.84 V of its 1.14 V swing at 5 GHz of ring rate, against 1.16 V before). A 3 µm pmos left 2 of 200 samples high. Also taken back: an nmos keeper that holds x low while y is high, which stopped the counter (fb never rose at typical) at every length tried from 0.5 to 8 µm.
- Tried and not used: the transient operating point with the supplies ramped, as the chip starts. It stopped on a time step too small wherever the CML tails came on at its coarse step, with trap and with gear, as the kit's HBT model does above about 6.7 ps (the 4 ps rule above). At the 4 ps step a ramped start costs the bias cell's 0.4 µs of settling, about 100,000 steps in every deck.
- With the three repairs (and the 4 µm level-shifter pmos, since taken back) and the start guesses, junction gmin and per-deck shunts removed, every point of the grid converged: 2640 of 2640 over eleven decks, the whole loop among them (`make bias-grid`, 24 December, 22.7 minutes on 4 jobs). The whole loop's operating point solved at the five corners and at typical under samples 1 to 6, in 8 to 15 CPU s, with KLU as well.
- With the TSPC keepers in place of the 4 µm pmos, the grid failed at 2 of 2640 points, both in the whole loop at fs, 2.375 V, 125 °C with wcs resistors and HBTs (commit f98724b). The operating point solved (vbg 1.0503 V), but KLU found the matrix singular at one gmin step of 12.6 µS and ngspice printed a singular-matrix warning on `xpump.preset_tail_n_low`, which the grid counts as a failure. On the default solver the same decks step through with no warning to the same vbg. The whole loop is back on the default solver, as every deck but the settling run is; KLU had taken 18% off a 20 ns run of it.
- On commit d18e634 (the first keepers, default solver) the grid converged at 2639 of 2640 points. The whole loop at ff, 2.625 V, 27 °C with wcs resistors, bcs capacitors and bcs HBTs stopped on "Transient op failed, timestep too small": dynamic gmin stepping met a turning point near 70 nS, and true gmin and source stepping failed. The state that ended there and the one the solver reached by other routes differed in the counter clock's level and in the CMFB's enable. The same deck converged on KLU and with direct Newton first (vbg 1.0353 V in both; hand runs, 24 December).
- With the keepers' gates made minimum devices (section "Count rate at the cold crossing") the grid converged at 2638 of 2640 points (`make bias-grid`, 24 December, 110 CPU minutes): the point above now converges, and the whole loop at fs, 2.625 V, 125 °C with wcs resistors and bcs HBTs fails at both capacitor corners, where gmin stepping fails, source stepping meets a singular matrix in the CMFB comparator, and the transient operating point stops in the bias cell (`xbias.xqa`). Both converge on KLU and with direct Newton first (vbg 1.0311 V; hand runs).
- Tried and not adopted: direct Newton first in every deck (`noopiter` dropped). In a grid run stopped after 2522 points, the `chain` deck failed at sf, 2.625 V, 125 °C with wcs resistors and wcs HBTs at both capacitor corners, which gmin stepping from nothing solves. So none of the three solver settings tried (gmin stepping from nothing on the default solver, the same on KLU, direct Newton first) solves every point, and each change to the circuit moves the failing points. The cause, a turning point on the path from nothing in the whole loop with its many bistable logic nodes, was then traced as follows.
- Cause. A trace of gmin stepping (`set ngdebug`) at fs, 2.625 V, 125 °C, wcs resistors and capacitors, bcs HBTs ended at a turning point at 79.6 nS. Operating points solved with the node floor held at 1 µS, 85 nS and 80 nS (`gshunt`) showed what moved on the way: the counter clock fell from 1.24 to 0.99 to 0.77 V, and the first TSPC stage's y node rose from 0 to 0.44 V, with the CMFB comparators' inner nodes following. At DC the dividers sit at their balanced point, so each inverter of the AC-coupled level shifter sits at its own trip point, and the state of the counter clock is set only by the second stage's small trip margin. The node conductance of gmin stepping pulls the first stage's input node down through its 100 kΩ feedback resistor, so its output up, which drove the counter clock high at large gmin; the trip margin (second-stage pmos 2.6 against 2.0 µm) drove it low at none. So on every path from nothing the counter clock passed through the counter's switching region, where the TSPC stages turn over, and wherever that happened at a fold the path ended. This also explains why each change to the counter moved the failing points.
- Fix: the second stage's trip point now sits below the first's (nmos 1.3 against 1.0 µm, pmos 2.0 µm in both), so the counter clock is high at DC, the same state that the node conductance pushes it towards, and it stays high from the first gmin step to the last. The counter's keepers hold every node with its clock high. The grid then converged at every point (`make bias-grid` on a clean clone of commit 29283dc, 24 December, 31.6 minutes on 3 jobs, 92.7 CPU minutes; `doc/crossings.md`), and the `chain` deck at `slow_cold_fast_rc` counted 32 at both ends of every band, up to 4.667 GHz (`signoff sim crossings/lunaquad.toml chain --corner slow_cold_fast_rc`, 24 December, 29.9 CPU minutes beside other runs). The cost: the counter starts with its clock high, and each band of the `chain` deck gives its first fb edge about one feedback period later (32.5 against 8.4 ns in band 0 at typical), so the deck took 28.2 CPU minutes at typical against 20.1 before (`signoff sim signoff/lunaquad.toml chain --corner typical` on b359a39 and d18e634), and 25.6 to 34.1 wall minutes a corner in the clean-clone CI run of b359a39.
- The level shifter alone under mismatch (operating point only, 60 fixed seeds at each of tt 27 °C 1.2 V, sf −40 °C 1.14 and 1.26 V, fs 125 °C 1.14 and 1.26 V, ss 125 °C 1.14 V, ff −40 °C 1.26 V and tt −40 °C 1.14 V, typical passives and HBTs, 20 fF load; hand runs, 24 December): with the new margin the output sat below 90% of `vddd` in 0 to 4 of 60 samples at each point, 13 of 480 in all; with the old margin it sat above 10% of `vddd` in 3 to 9 of 60, 46 of 480 in all. A sample whose counter clock sits against the node conductance may still meet a turning point, so `make loop-mismatch` stays the test of the whole loop under mismatch.


## Lock test of the loop bench

- The clean-clone CI run of aab35fd ended with `lock` 0 at `fast` and at one more corner; its logs were not kept. In the clean-clone run of f98724b, stopped after its rows, the `loop` bench gave `locked` 0 at `slow` and `slow_fast_rc`, for two causes, both in the bench.
- The settling run's spread over its last 20 cycles was 10.8 ps at `slow` and 11.9 ps at `slow_fast_rc`, against the lock test's 10 ps. The phase error alternated from cycle to cycle between about −31 and −47 ps at `slow` with no trend, so the loop was not moving: the behavioural counter clock's tanh edges (15 ps) were narrower than the settling run's 40 ps step, and the fb edge moved with where a step fell on the clock edge. The same deck without the TSPC keepers jumped in the same way (−27 against −34 ps). With 40 ps edges the errors over the last 20 cycles lay within 1.3 ps of their mean, at 560 CPU s against 638 (hand runs of the `slow` settling deck, 24 December).
- The transistor check at `slow_fast_rc` started 465 ps off its locked error, with the control turning the loop back at 70 ps a cycle, so its correction test failed. The check opened the control lines at 1 ps while the start run held them, and from that difference in the first time steps the dividers left their operating point the other way: fb came 622 ps, two ring periods, after the start run's first edge at 9.5657 ns, with the control unmoved until the first reference edge. The check and the whole-loop run now hold the lines until 1 ns before the first reference ramp, and the first fb edge came at 9.5657 ns in both runs (hand run of the `slow_fast_rc` check deck to 11 ns, 24 December).

## Count rate at the cold crossing

- The first TSPC keepers (0.15/2 µm nmos, gate on qb) cut the counter's rate at `slow_cold_fast_rc`. On commit d18e634 the `chain` deck there counted bands 0 to 4, but band 5 gave only two fb edges, both at the low end of its control, and bands 6 and 7 gave none, so `divider_count` read 0 (`signoff sim crossings/lunaquad.toml chain --corner slow_cold_fast_rc`, 24 December). The five signed corners still counted every band in the clean-clone CI run of that commit, which does not include this crossing.
- Driven alone at that crossing by quadrature pulses of 350 mV through 200 Ω, the two dividers, the level shifter and the counter counted 32 at 3.0 GHz of ring rate but not at 3.3, 3.6 or 4.2 GHz; with the keepers 4 or 8 µm long, not at 3.6 GHz either; without them, up to 4.8 GHz (hand runs, 24 December). In a trace at 3.6 GHz bit 1 never reached a full level, and bit 0's y and qb nodes rested at 0.72 and 0.49 V while the clock was high. Since a longer, weaker keeper failed as well, the keeper's current was not the cause; its long gate on qb was (about 0.3 µm² at 2 µm, comparable to qb's other gate loads, estimated from the sizes and not simulated apart). A slower qb leaves y floating longer at the rising clock edge, and y and qb settle at a middle level.
- Fix: the keeper's gate on qb is a minimum device (0.15/0.13 µm) in series with an always-on 0.15/2 µm nmos whose gate is on the logic supply, so the keeper is as weak as before and adds only a minimum gate to qb. The same hand bench then counted 32 at 3.6, 4.2 and 4.8 GHz, and the `chain` deck at `slow_cold_fast_rc` counted 32 at both ends of every band, up to 4.667 GHz in band 7 (`signoff sim` of the same command on the fixed counter, 24 December, 26.7 CPU minutes).

## Cost of the chain deck

- With the counter clock high at DC, the `chain` deck took 28.2 CPU minutes at typical, against a budget of 13. Its start state (state 5) was not static with the clock high. A TSPC bit at 1 holds its first-stage node low only through its input pair, so only while its next value is 1 as well, and otherwise that node floats while the clock is high. Bit 0 of state 5 turns over to 0 at the next count, so its node rose at the operating point and the counter left state 5 for state 4 before the ring started (qb_s0 high against s0 = 1 at tt, 27 °C). Each band's first fb edge then came about a feedback period later (32.5 against 8.4 ns in band 0).
- Even a start that held left the deck at 19.5 to 20.8 CPU minutes, because each band ran to its first fb edge and then through about three and a half feedback periods (the low end, a settling period after the control step, and the high end).
- Fix: every band end is now its own transient from state 6, which is static with the clock at either level (both of its set bits stay set at the next count) and gives the first fb edge two counter clocks after the ring starts (6.3 ns in band 0 at typical). Every stage node of the counter is set in the start state, so the operating point has no choice to make. Each transient runs to the first fb edge, through one feedback period, and 1.3 ring periods on, past the 33rd ring edge. The step cap went from 4 to 5 ps. A first version at 4 ps took 16.6 CPU minutes at typical.
- `signoff sim signoff/lunaquad.toml chain --corner C` on the schematic (25 December, three runs at a time beside two other workers' runs): count_ok 1 at every corner, in 10.6 (typical), 11.8 (slow), 13.4 (fast), 10.8 (`slow_fast_rc`) and 9.2 (`fast_hot`) CPU minutes. At `slow_cold_fast_rc` (`crossings/lunaquad.toml`) it counted 32 at both ends of every band, up to 4.669 GHz, in 13.7 CPU minutes. No run stopped on an ngspice error.

## ring_vco layout

- A standard cell placed with `pya.DTrans(40, 0)` landed at the origin on top of an npn13G2, because KLayout reads two integers as rotation and mirror. Cells are now placed with `DTrans(DVector(x, y))`.
- Act.b: the Activ rings of a four-emitter tail and its one-emitter steered tail stood 0.15 µm apart. Rings must merge or stand 0.21 µm apart, so the steered tail moved by 0.1 µm.
- pSD.b, EXTB.c and CntB: substrate taps sat under rppd heads, and the npn pSD regions stood 0.14 to 0.19 µm apart. The taps moved clear of the resistors, and the core rows are spaced so that the pSD regions merge or stand 0.31 µm apart.
- NW.e1: an ntap1 inside ThickGateOx needs 0.62 µm of NWell around it, so the control block's well was widened.
- Pin centres taken from the kit cells' pin boxes are off the 5 nm grid, which put vias off grid. The access points are snapped.
- V3.b1 and V4.b1: a 4 by 4 via stack at the Metal3 to TopMetal1 transition needs wider spacing. It is two cuts wide.
- M2.d: the Metal2 pads at the degeneration resistor's contacts were 0.138 µm². They are 0.4 µm wide.
- A vss strap ended below the top channel shield, so the shield floated. LVS passes a net with no devices, and only the extraction showed it, as an unnamed net with 1.8 fF to q_p. The strap was extended.
- The first wiring gave 29.5 fF a ring node and 3.6 to 5.5 fF a plate, and the drawn ring alone reached only 2.92 GHz at `slow` (`ring_alone`, limit 3.2 GHz). A bank cell redrawn around its switch, equal channel tracks with base risers on Metal2, and the bank moved above the core brought the wiring to 25.1 fF a node and 2.7 to 4.7 fF a plate, and `slow` to 3.087 GHz. The TopMetal1 shields between the node columns cost about 3.6 fF a node, mostly to the capacitors' top plates, but without them i_n and q_n couple 1.1 fF one-sided.
- Fix: the fixed node capacitors went from 7.54 to 7.0 µm (86.5 to 74.8 fF), giving way to the drawn wiring. `ring_alone` then gives 3.331 GHz at `slow` (`signoff run signoff/ring_vco.toml`, 25 December), within 1.3% of the schematic with its old wire estimates in the same deck.
- With base risers on Metal3 beside the Metal3 node lines, the complement coupling was unequal (1.68 fF for I, 2.15 fF for Q) with a one-sided 0.6 fF from I to Q. On Metal2 it is 1.38 and 1.47 fF, and at most 0.37 fF between an I and a Q node.
- The clock buffer's input capacitance is 20.4 fF small-signal but 18.2 fF over the ring's swing, because the pair's Miller gain is lower across a full swing. `ring_alone` uses the large-signal value.

## Bias cell power-down switches

- At sf, 125 °C, 2.375 V and 1.14 V with wcs resistors and bcs capacitors and HBTs (`sf_hot_mixed_rc` in `crossings/corners.toml`), the model part of the `loop` bench stopped in its `presets` deck: gmin stepping met a turning point at 4.57 µS, source stepping failed, and the transient operating point stopped in `xbias.xqa`. The grid over every deck that carries the bias cell found the deck failing at 10 of 240 range ends. Bias, pump and filter converged there, and so did bias, filter and the ring's control stage; only all three loads together failed.
- Cause: the core's three pmos power-down switches (xmpx, xmpy, xmpz) took their gate from `pdb_hv`, the power-down level shifter's latch node, which only a weak pmos of about 10 µA holds up. The node conductance of gmin stepping held it near 1 V instead of vdda down to a few µS (0.97 V at 4.6 µS, with vbg at 0.38 V), so the switches held the core, its start-up and the V-to-I half off, and with enough load on the bias outputs that state ran into a turning point. ngspice names `xbias.xqa`, which is not the device at fault.
- Fix: an inverter on `pd_hv` (hv pmos 2/0.45 µm, hv nmos 1/0.45 µm) drives a new node `pdb_sw`, which gates the three switches. `pd_hv` is pulled low by an 8 µm nmos in the running state, so the switches stay off at any node conductance the solver passes through (`pdb_sw` 2.22 V and vbg 0.80 V at 4.6 µS). Power-down is unchanged, and its current rises from 28.7 to 30.2 nA at typical. Every block bench at typical gave the same figures as before (`bias`, `pump`, `cmfb`, `pfd`, `model`; hand `signoff sim` runs on 47bae01).
- After the fix the grid converged at 6236 of 6240 points over 26 decks (`scripts/bias_grid.py --jobs 3` on 47bae01, 133.5 CPU minutes, 45.5 minutes wall). The four left are the settling deck at sf, 2.625 V, 125 °C with wcs resistors, where the operating point converges but KLU, which that deck alone uses, gives a singular-matrix warning in one rejected gmin step. On the default solver the same deck is clean, and neither of two changes to the pump's preset sinks cleared the warning (it moved to another device each time).
- The `loop` bench at `sf_hot_mixed_rc` then locked: SPE 23.1 ps, spur −81.1 dBc, no CMFB conduction after lock, 38.4 mW, model error 5.4%, 1248 CPU s (`signoff sim crossings/lunaquad.toml loop --corner sf_hot_mixed_rc` on cbaba75, schematic ring).
- On the drawn ring the deck read 0 at `slow_cold_fast_rc`: band 7's upper end gave 36.2 ring cycles in its fb period. In a trace the counter held state 0 through the clock edge 2.85 ns after start, whose low phase was narrow while the ring and dividers were still reaching their running swing, and a 30 ns hand run of the same point counted 32 in each later period. Each band end now counts the first fb period that starts after 3.5 ns, which costs one more period at the band ends above about 2.9 GHz. On a4809d7, with eight runs sharing the cores, the deck counted 32 everywhere in 17.0 (typical), 17.0 (slow), 20.3 (fast), 15.2 (`slow_fast_rc`) and 16.0 (`fast_hot`) CPU minutes, and in 20.8 at `slow_cold_fast_rc`.

## Faults on the drawn ring

- The second circuit fault moved from the ring's band bank to the bias cell's tail replica (emitter resistor at twice its length), which on the schematic ring gave a band overlap of −19.0% at typical. In the clean-clone CI run of a4809d7 its rerun of the `ring` deck at fast stopped on a time step too small in the drawn ring's Q latch pair (`xvco.xqlq_p`), so the row gave no value there and signoff did not count the fault as caught. The tail currents near twice their design value drive the extracted ring's HBTs, whose self-heating network signoff's extraction leaves on. A buffer input pair with four emitters a device stopped the `ring` deck at slow in the same way (`xvco.xqli_n`) and moved no row at the other corners.
- The fault is now in the loop filter: its floating zero capacitor at half its side, so C1 falls from 45 to 22.5 pF a half. On a patched copy of a4809d7 the `model` bench gave peaking of 1.93, 1.76, 2.16, 2.17 and 2.09 dB at typical, slow, fast, `slow_fast_rc` and `fast_hot` (limit 2), every run with its figures (`signoff sim signoff/lunaquad.toml model --corner C`, 25 December). It meets the same row as `filter_r1_half`, since every other analog row's bench carries the drawn ring. In the clean-clone CI run of 4765e99 signoff counted it caught (2.17 dB at `slow_fast_rc`, three corners over the limit).
- Three more slips were tried by hand on the `ring` bench: the ring's control reference sink resistor at twice its length, the tail replica's source at half its units, and the clock buffer's emitter degeneration at ten times its width. Each ran at every corner it was run at, and none moved a ring row: lower tail currents widen the bands, and the buffer's Miller load changes the top band by 0.6% at slow.

## cml_divider layout

- M3.d: the Metal2 to Metal4 stacks that tie the vss lines beside the clock input risers to the lowest clock-channel shield had Metal3 pads of 0.4 by 0.3 µm (0.12 µm² against the rule's 0.144 µm²). The pads are now 0.4 µm square, which also fits the 0.3 µm shield.

## Divider alone past 20 GHz

- Hand sweeps of the `divider_alone` deck at typical divided by two up to 40 GHz on both the schematic and the drawn divider, and failed at 42 GHz. ngspice stopped on a time step too small in the tail (`xq_mt`) at 24 GHz on the drawn divider and at 34 GHz on both, each time just as a Q input edge ended.
- A step of a 64th of the period, or Q moved by 0.01% of a period, cleared the 34 GHz point, but neither is a rule that holds at every point. The deck's list ends at 20 GHz, four times the 4.8 GHz that the row asks, and its `fmax_ghz` reads 20 where every point divides.

## Quadrature under mismatch

- We first took the worst of the four quarter spacings (I rise to Q rise, Q rise to I fall, I fall to Q fall, Q fall to I rise) as the `quad` figure. Over the 20 fixed-seed samples at typical on the drawn ring and divider it reached 9.53°, with 12 samples over 4°, while the nominal gave 0.15°.
- Cause: the spread is the duty-cycle error of each phase (46.8 to 52.6%), and it is already at the ring's nodes (measured there on 20 other samples, the worst spacing was 4.1° on average). The I-to-Q phase error in the same samples, the mean of the rising and falling I-to-Q spacings, stays within 2.51° with a sigma of 0.88°.
- The row's figure is now that I-to-Q phase error, which is what the plan's allocation (0.5° systematic from the divider's load, 0.9° random) budgets. The quarter spacings are printed beside it (`spacing_error_deg`, `duty_i_pct`, `duty_q_pct`) and stay an open item (`review_quad_spacing`), since a strobe on each of the four edges needs the duty-cycle corrector of a later release.

## Route to the divider lost with its wire estimates

- When the divider was drawn, its schematic lost its wire estimates, among them 5 fF on each clock and dummy input for the route from the ring's pins, which the drawn divider's extraction does not cover (it stops at the cell's own pins). Every bench then ran the ring with 5 fF less on each node than before, and band 7 at `slow` read 3.397 GHz instead of 3.300 GHz with the route in place (`ring` deck, hand `signoff sim` runs of d576eee with and without 5 fF on each node).
- Fix: the clock buffer's input wire estimate, which already carried the route from the ring's pins to its own bases, now also carries the route on to the divider (10 fF a pin, the same on I and Q), so every bench that carries the ring keeps it until a top level is drawn. The `quad` deck dropped its own copy of the route.

## Divider deck at the crossings

- The `divider` block deck, which has no row, stopped on a time step too small within the first 0.5 ns of some low input points at the crossings on the drawn divider: in its own bias replica (an ideal 200 µA into one npn13G2) at 1.0 GHz at four crossings and at 1.6 GHz at one, and in a drawn divider's clock follower at 1.3 GHz at two and at 1.6 GHz at one (`make crossings` decks on d576eee). The followers in the extraction run with self-heating on.
- Not mended in this release. The `chain` deck, which carries the same dividers from the ring and the bias cell, counted every band end at all seven crossings, and no bench with a row stopped. The stops are recorded under `tool_extracted_selft`.

## Logic flow floorplan

- The first flow run of `lunaquad_control` on a 100 µm core stopped in global placement (GPL-0301, utilisation 593%). Synthesis gives 3108 cells and 51,710 µm² of cell area, mostly the 474 flip-flops of the registers, the rate table, the sweep's per-band counts and the two fb counters.
- Fix: a 300 µm core in a 340 µm die (64% utilisation at finish), which routes with no violation after five detailed-routing passes.

## Crossing bounds in the flow's reports

- With the crossings bounded by `set_max_delay` in place of asynchronous clock groups, OpenSTA puts those paths in a group named `path delay`, and `flow/report.py` stopped on its header line as unreadable, since it took a group name to be one word.
- Fix: a group name may hold spaces. `tests/test_flow_report.py` reads that group with its worst slack both first and last.

## Logic bench build after the model's reader changed

- The model's parameter reader lost its associative array for Icarus, which has none, and now searches a name table in order. Every parameter lookup inlines the reader and its completeness check, and the `logic` bench's Verilator build unrolled the check's loops, so its C++ grew from 24 to 102 MB and the bench took 5.3 CPU minutes in the CI run of 9778f2e against 1.3 before. Verilator refuses to keep these functions out of line, since they read the package's table.
- Fix: the `logic` bench builds with `--unroll-count 1`, as the `model` bench and `make model-example` already did. The C++ is back to 25 MB, and the bench took 1.8 CPU minutes with the same 632 checks, none failed (hand run).

# Release 1.0: top band under mismatch and the jitter estimate

## Top band under local mismatch

- Band 7 at `slow` reached 3.300 GHz without mismatch, but 20 fixed-seed samples of the `ring_top` deck spread it from 3.158 to 3.355 GHz (sigma 1.7%), 14 of them under the 3.30 GHz that the band sweep needs for 3.2 GHz.
- Cause: the kit draws 10% of emitter area for each npn13G2 instance whatever its Nx, so each single Nx=5 or Nx=4 fixed tail carried about 1.2% of current error, and the band's top follows the signal-to-latch ratio steeply (about 5 MHz per µA). With each group's mismatch alone, the fixed tails gave 58 MHz of sigma, the bias cell 20 and the pairs 18 (hand copies of the extracted `ring_top` deck at `slow`, 20 samples a group).
- Fix: every fixed tail is five or four Nx=1 unit tails, each the bias replica with its own emitter resistor (tails alone 21 MHz), and the fixed node capacitors went from 74.8 to 68.5 fF. Band 7 at `slow` is now 3.495 GHz, and the 20 samples run from 3.384 to 3.548 GHz (mean less three sigma 3.344 GHz). The chain still counts 32 at 4.740 GHz at `slow_cold_fast_rc`.

## Operating points of the held ring

- With the four ring nodes held at a bias point of the cycle and the clock buffers on them, gmin stepping from nothing stopped in the bias cell's bandgap (`xbias.xqa`) at 5 of 8 points at `slow`, because a gmin step needed more than the default 50 iterations. Nodesets from the transient and the other gmin stepping also failed, while the ring with the bias alone, or with the dividers only, converged.
- Fix: the noise decks of the held ring allow 1000 iterations a gmin step (`itl2`). With 200, three of eight points still failed.

## Noise vectors that are not schematic devices

- The ring's device grouping stopped on two noisy elements that no schematic holds: the 1e15 Ω ties that signoff's extraction puts on floating nets, and the kit's 55 mΩ series resistor inside `cap_cmim`. Both now go to the ring's "other" group, or to their block's group.
- The pump's per-device parts did not add up at first: VBIC's total differs from the sum of its parts by up to 1.2%, and a device name (`rref_b`) looked like a part of another (`rref`). The reader now takes the white part as the total less the flicker parts, holds the parts to 5% of the total, and counts any vector with parts of its own as a device.

## Held logic stages

- A PFD flip-flop with its clock held between the rails has both latches half open, and its operating point failed from nothing. The held copies are each input's flip-flop alone, held in reset, and inside it the latch nodes are held at their values before the edge, since the latch loops otherwise settled either way and moved the threshold by 50 mV.
- The counter's clocked stage showed 54 mV of hysteresis between an upward and a downward sweep of its input, through its keeper loops. Its keeper gates are now held as before the edge, and every held stage must find the same threshold sweeping up and down within 1 mV.
- The level shifter's output stage found no operating point with the real counter as its load, since a counter with its clock at mid-rail has none. Its load is the counter's clock input as gate capacitance to the rails, with the flip-flops held in reset.
- In the first edge transient the dn path never switched, since the operating point left dn high at `slow`. Reference and fb now rise together once to clear the PFD, and the slopes come from the second pair of edges.

## Silent `.noise`

- A `.noise` run whose input source had no AC value wrote no plot and no error. Each noise deck has its own input source with `ac 1`, and the reader requires the noise-density plot.

## Random jitter over its limit

- The first run of the `jitter` bench on the lifted ring read 8.19 ps at `slow` against 5 ps. The ring's groups of the phase-current table took 7.8 ps of it, largest the bias cell (5.14 ps) and the control stage (3.31 ps). Both reach the ring's core through slow lines (vbn, steer_s, steer_l), and the table's mean square over the cycle is only a bound for slow noise, whose samples add with their sign. A hand AC check gave the signed average 0.27 of the mean square for a current into vbn at 1 MHz.
- Second attempt, the estimate: the bias cell and the control stage now enter as frequency noise through those three lines, with weights from pushed-current runs that are checked against the ring gain (within 1.2% at `slow`), and each device is counted once. The bias cell fell to 2.39 ps and the control stage to 3.16 ps, 6.73 ps in all (dev run at `slow`).
- Third attempt, the design: 86% of the bias cell's part came from the bandgap's core amplifier, whose input noise reaches vbg six times larger. The amplifier now runs at 80 µA with a wide pair and the core at four copies of its cell, so the noise on vbn and ib_vco fell 7.9 and 6.5 dB from 0.3 to 5 MHz. The amplifier's current alone gained only 3.4 dB, because the faster bandgap loop then passed the core's own noise, and a filter pole low enough to help cost more settling than the logic's 1 µs wait allows. The bias cell fell to 1.06 ps and the whole to 6.38 ps; bias settling is 0.33 to 0.49 µs at the five corners.
- Studied, not drawn: the control stage's noise is almost all white, from its weak-inversion tails and mirror diodes, and degeneration, strong inversion or longer devices gained at most 1.1 dB within its headroom. Hv source followers on the lines driving a pmos pair whose drains are the steering lines, with no mirror, cut it by 7.2 to 7.7 dB at the same Kvco, band ends and power, and would take the whole to about 5.7 ps (hand copies of the extracted ring at `slow`, typical and `fast`).
- What remains is the ring's own white noise: the pairs, tails and loads give 5.3 ps together at 9.2 mW in a loop of 4.6 MHz near lock, more than the row alone. The row needs that noise about 3 dB lower, which is twice the ring's current at the same swing, or a loop about 1.5 times wider, which the gain near lock of 1.84 times at `slow_fast_rc` does not allow today. The row stays in `signoff/pending` with its best figure.

## CMFB turn-off under local mismatch

- The `cmfb_release` deck (bias cell, pump, CMFB and filter as the top level joins them, both lines started 170 mV above and then below the sample's own `vcm_ref`) left the CMFB on to the end of the run in 3 of 20 fixed-seed samples at typical. From above, samples 5 and 18 settled 14.8 and 8.5 mV above `vcm_ref`. From below, sample 19 settled 23.0 mV below it.
- Cause: the inner window had comparators of its own against `vin_lo` and `vin_hi`, each with an offset as large as the inner half-window (about 20 mV at the sense). The correction transconductor settles at its own zero, with offsets of its own, so on some dies that zero lay outside the effective inner window and nothing released the latch.
- Fix: the inner window is read from the correction pair's own branch currents, as the control of section 2.2 of *Frequency Synthesizer for On-Chip Testing and Automated Tuning* reads its detector's output currents. Each branch is copied five times against two copies of the tail, so it reads inside while both branches carry more than 0.4 of the tail. Its centre is then the correction's zero on every die. The `vin_lo` and `vin_hi` taps, their replicas and both inner comparators went. The pair is four times wider (16/1 µm), which narrows the window to 16 to 29 mV at the lines over the corners and crossings. All 20 samples turn off at typical, settling 8.9 to 40.2 mV from `vcm_ref`, and all 20 at `slow` in a hand run, 20.3 to 42.6 mV.
- First version: a 2 µA pull-up from the comparators' 1.2 V bias line set the detectors' threshold. That line is a narrow 1.6 µm copy of a 4 µm diode and carries 2.16 to 2.73 µA over the corners, so the threshold moved from 0.35 to 0.48 of the tail and the window from 6 to 48 mV (DC sweeps of the block). The threshold now compares copies of the same hv mirrors as the pair, and a gain stage takes the detector onto vddd.
- The latch then had no reset while the tail was off, so its operating point could sit at its metastable point (`held` at 0.59 V in the `cmfb` deck, with 53 µA from vddd). The latch is now also released whenever it is off and the common mode is not outside, which leaves one state inside the window. Outside wins over release, since the branches start from nothing when the tail turns on.
- With the wider pair, switching its tail on and off kicked the sense node and `vcm_ref` by up to 65 and 9 mV through the pair's gates, and the `cmfb` deck stopped on a time step too small at typical. The pair now stays biased while off, and only the line mirrors' gates are clamped, as before.
- The first form of the deck started the lines with an .ic, which one sample did not hold (it began 66 mV below `vcm_ref`, not 170 mV above) and which left the operating point of three others unsolved after the start moved by 16 mV. Sources held through switches that open after 1 ps replaced it, as in the `loop` bench. The `cmfb` block deck's settling copy had the same fault at `fast`, where its .ic was not held either, and now starts the same way.
- The new window is wider at 125 °C than the old comparators' (33.1 and 35.0 mV against 24.5 and 24.9 mV half-width in the model's sweep at `fast_hot` and `slow_fast_rc`), so the model's time between CMFB turn-ons in a long lock fell from 35.0 and 28.9 µs to 28.5 and 21.8 µs there (hand `model` runs on 86caa6c, and the CI run of eab9146). Each turn-on still moves the output phase by under 0.001 ps, and the relock, peaking and cold-start figures are the same to the digit.

## Latch-up ties and wide-rail spacing in the drawn ring

- The drawn ring broke three kit rules, though the kit's KLayout decks that signoff runs passed it:
  - LU.b: the tops of the control transconductor's 20 µm nmos fingers lay 20.2 to 22 µm from a substrate tie
  - LU.a: a corner of the `os` pmos lay about 22 µm from a well tie
  - M1.e: each bank row's 0.4 µm vdda rail lay 0.20 µm below the next row's 0.4 µm vss rail, in seven rows
- Cause: the ties stood only on the rails above and below the control block's rows, and the rails were spaced for narrow Metal1 (0.18 µm). The kit deck's LU.b accepts a transistor when any part of it lies within 20 µm of a tie. Its M1.e separates Metal1 from its own wide part, and it found none of the seven gaps. The ring therefore passed DRC in every run.
- Fix (87edc49):
  - a 0.5 × 1 µm substrate tie in each gap beside the tail pair, strapped to the vss rail
  - a well tie between the reference and steering mirrors
  - each vdda rail ends 0.22 µm below the next vss rail
- Measured by hand with KLayout's Region functions, with each rule as written (every point of active against a 20 µm circle, every edge pair beside a wide line), there is now no miss on the ring or the divider. The ring's extracted node capacitance moved by under 0.01 fF.

## CI past its time limit on a slower machine

- The clean-clone CI run of c3c6d61 did not end within its 120 minutes, and `cml_divider`'s `divider_alone` ran out of its 2-minute time-out at all five corners, where the landing run of 7e47d0e had ended in 90.7 minutes. Neither the decks nor the blocks had changed.
- Cause: the machines ran ngspice about 1.8 times slower than those behind the CI time table. On this machine on 27 December the `loop` bench took 58.7 CPU minutes at typical (32.5 in the CI run of eab9146), `chain` about 41, the `model` bench 12.3 and `jitter` 42.8 at slow, and the old `divider_alone` deck about 2.5. Summed over the runs that a whole `signoff run` makes, that is about 820 CPU minutes, 100 minutes of eight cores before any queueing.
- Fix, each measuring what its row needs and no more:
  - `divider_alone`: eight input points (1.6 GHz, then 4.0 to 6.4 GHz in 0.8 GHz steps, 8.0, 9.6 and 12.0 GHz) in place of 22 up to 20 GHz, 43 s at typical
  - the second circuit fault moved from the model's `peaking` row, which reran the `model` bench at five corners, to the `cmfb_release` row, whose reruns are 20 short samples at typical
  - `chain`: each band end starts its counter in the even state whose first fb edge comes just after the 3.5 ns settling, foretold from the points before, instead of always in state 6, which at the upper bands waited a whole fb period more
  - the `model` bench's ring points stop at the second rising crossing after their 2.2-period wait instead of at a fixed 4.7 periods, set their sources by `alter` with no reset, keep only the ring's output vectors, and take steps of up to 5 ps (the chain deck's cap on the same ring and dividers) instead of 4 ps
  - the `loop` bench starts its transistor check at the model's lock (common mode, the control corrected by the ring measured there, and the model's locked phase error) instead of the settling run's, so the two run side by side
  - `make test` runs the tests, the logic's synthesis and the divider's configuration side by side, then lunaquad's and the ring's
  - `chain`'s band ends in two processes, bands 0 to 2 and 3 to 7, and the `model` bench's ring points in four
  - the filter fault aimed at `peaking_slow_fast_rc`, the peaking limit at that corner alone, since signoff reran the fault's row two runs at a time
- The clean-clone run of b37c4ae, beside about 120 CPU minutes of hand runs, still took 138.5 minutes: the five `chain` runs held five of the eight threads for their first 50 minutes, three `loop` runs started behind them, and the faults took 24.6 minutes, 23 of them the filter fault's five `model` reruns. The last two items above came after that run, as did dropping the ring deck's two unread gain points, and have not been timed in a whole run.
