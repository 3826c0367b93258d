# Control logic

`lunaquad_control` holds the start-up sequencer, the band sweep, the gain trim, the lock detector, the register file and the per-rate table of band and pump codes. It is synthesisable SystemVerilog in `rtl/`, one module a file, clocked by the 100 MHz reference. The only other clock is `fb`, which clocks the frequency counters and nothing else.

| Module | Contents |
|---|---|
| `lunaquad_control` | top level, with the reset and `wide` synchronizers |
| `lunaquad_registers` | CTRL, BAND, PUMP, STATUS and the five table entries |
| `lunaquad_sequencer` | state machine, sweep counts, band choice, analog control outputs |
| `lunaquad_gain_trim` | pump code from a band's count span, nearest in log on the nominal code table |
| `lunaquad_fb_counter` | fb-clocked counter with a reference-domain window and handshake, used twice by the sweep and once by the lock detector |
| `lunaquad_lock_detect` | lock and loss of lock |
| `lunaquad_sync`, `lunaquad_reset_sync` | two-flop level synchronizer, reset with synchronous release |
| `cosim/lunaquad_cosim` | manual-mode wrapper for d_cosim in the transistor loop |

## Counting fb

The reference never samples `fb`, because that would count only its alias. Each counter is clocked by `fb` and enabled by a window from the reference domain:

- The window is a reference-domain flop clocked on the falling edge. In lock the `fb` edges sit on the rising reference edge, so the window never changes next to an `fb` edge and the lock count is exact.
- Two `fb` flops synchronize the window. The counter restarts on the first `fb` edge with the synchronized window high and counts every edge while it stays high, saturating at 255.
- The synchronized window returns through two reference flops as an acknowledge. Once the acknowledge has been seen high and then low after the window closed, the count no longer moves and is read in that cycle as a quasi-static bus.
- If `fb` never answers (powered down or stopped), the read gives up 32 reference cycles after the window closed and marks the count as not valid.

The same two-flop synchronizer delays both ends of the window by two `fb` edges. A count is therefore the number of `fb` edges between the window's two reference-domain edges, give or take one for metastability, and it does not depend on when the `fb` side sees the window close. The sweep uses this to overlap the bands:

- Two counters take even and odd bands in turn. Each has its own window, synchronizers, acknowledge and 32-cycle give-up.
- A counter raises `closing` in the last cycle of its window. The sequencer then steps to the next band, and the band output changes half a cycle after the window falls.
- The next window opens on the other counter once the band output has held the new band for a cycle (`band == sweep_band`), which is 1.5 cycles before that window rises. A band therefore costs `COUNT_CYCLES` + 2 = 66 reference cycles, as in the start-up budget.
- Each read lands up to 32 cycles after its window, during the next window, and is stored under the pass and band recorded when its window opened. The two counters never read in the same cycle. The last read of the low pass overlaps the settling of the high preset, and CHOOSE waits for both counters to be idle.

The lock detector uses a third counter in the plain form, closing each window with the full handshake before the next one opens.

The flow must treat `fb` as a second clock, the windows and acknowledges as two-flop crossings and the count buses into the reference domain as false paths. The three window flops run on the falling reference edge.

## Sequencer

| Code | State | Outputs | Leaves for |
|---|---|---|---|
| 0 | OFF | `pd` 1, preset mid | MANUAL, or BIAS when `start` |
| 1 | MANUAL | loop closed, band and `icp` from BAND and PUMP when overridden, otherwise from the table entry of `rate`, `mod` from `rate`, lock detector on | BIAS when `start` |
| 2 | BIAS | preset mid, waits `BIAS_WAIT_CYCLES` from `pd` falling | CMFB |
| 3 | CMFB | `cmfb_force`, preset mid, `CMFB_CYCLES` | LOAD when the entry of `rate` is valid, FAIL when that rate has failed, otherwise SETTLE |
| 4 | SETTLE | preset low (first pass) or high (second pass), band 0, `mod` 4, `PRESET_CYCLES` | COUNT |
| 5 | COUNT | bands 0 to 7, 66 cycles each | SETTLE after the low pass, CHOOSE after the high pass |
| 6 | CHOOSE | preset mid, weighs eight bands for all rates, writes five entries | as CMFB |
| 7 | LOAD | entry's band and `icp`, `mod` from `rate`, preset mid | ACQUIRE |
| 8 | ACQUIRE | loop closed, lock detector on | LOCKED, or on time-out SETTLE (FAIL when the sweep before was itself a retry) |
| 9 | LOCKED | loop closed | SETTLE on loss of lock |
| 10 | FAIL | preset mid, loop open | a new rate, or a valid entry written for this rate |

| Parameter | Value | Time |
|---|---|---|
| `BIAS_WAIT_CYCLES` | 100 | 1 µs |
| `CMFB_CYCLES` | 50 | 0.5 µs |
| `PRESET_CYCLES` | 20 | 0.2 µs |
| `COUNT_CYCLES` | 64 | 0.64 µs |
| `LOCK_CYCLES` | 32 | 0.32 µs |
| `LOSS_CYCLES` | 4 | 40 ns |
| `RELOCK_CYCLES` | 300 | 3 µs |

The bias wait is 2.1 times the worst settling measured by the bias cell's testbench (0.477 µs at ss, −40 °C and 2.375 V). The worst of the five signed corners is 0.402 µs, at slow.

The mid preset before the loop closes starts on entry to CHOOSE and runs on through LOAD. CHOOSE holds it for its 14 cycles, so after a sweep the loop closes with the same 0.2 µs of mid preset but 14 cycles sooner. A LOAD from any other state waits the full `PRESET_CYCLES`.

`pd` in CTRL sends every state to OFF, and `start` low sends every started state to MANUAL. A write of a new rate in LOAD, ACQUIRE, LOCKED or FAIL goes through the same dispatch as the end of CMFB, and `mod` changes at once (the divider takes it at its own terminal count). A rate change during the sweep takes effect when the sweep ends.

The relock time-out runs from entry to LOAD. A time-out or a loss of lock invalidates the entry of the active rate and runs the whole sweep again. A second time-out before anything has locked raises `cal_fail` for that rate instead, so a rate that cannot lock is retried once and never sweeps forever. With an override set, a time-out or loss invalidates nothing, because the table is not in use, and the loop simply keeps acquiring.

After reset every entry is invalid, so the first start sweeps. A power-down keeps the table, and a start relocks from it, with the time-out catching an entry that the die temperature has made stale. This follows the preloaded register for fast acquisition in *A Mixed Signal Frequency Synthesiser for Configurable Communication Systems*, sections 3.1 and 4.

## Band choice and gain trim

The sweep counts `fb` at `mod` = 4 (N = 32), so one count is 50 MHz of ring frequency, and the target count of rate r is 2N (32, 40, 48, 56 and 64). A band qualifies for a rate when its count at the low preset is below the target and its count at the high preset is above it, both strictly. Among qualifying bands the one with the largest margin to the nearer edge is kept, and the lower band wins a tie. A rate with no qualifying band gets an invalid entry and `cal_fail`.

The pump target is 19.2 µA × N / (high count − low count). The code is the nearest in log on the nominal table

I(code) = 10 µA × {1, 1.2, 1.45, 1.75}[code[1:0]] × {1, 2.1, 4.3, 8.9}[code[3:2]],

found by comparing the span with per-rate limits at the geometric means of neighbouring codes. The limits come from a constant function at elaboration, so the hardware is 75 comparators on an 8-bit span. A target below 10 µA or above 155.75 µA gives `cal_fail`.

## Lock detection

Windows of `LOCK_CYCLES` reference cycles run back to back while the loop is closed. A window locks when its `fb` count is exactly 32 and the synchronized `wide` stayed low from its start to the read. Once locked, `wide` high for `LOSS_CYCLES` consecutive cycles drops `locked`, sets the sticky `lost` bit and, in a started loop, sends the sequencer back to the sweep. `wide` from the PFD is a level held from the first long pulse to the first short one, so a level synchronizer is enough.

Because each lock window closes with the full handshake, `locked` rises in steps of about 39 cycles.

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | `[2:0]` rate (a write above 4 keeps the old rate), `[3]` start, `[4]` pd | 0x10 |
| 1 | BAND | `[7]` override, `[2:0]` band | 0x00 |
| 2 | PUMP | `[7]` override, `[3:0]` icp | 0x00 |
| 3 | STATUS | `[7]` locked, `[6]` lost (sticky, any write clears it), `[5]` cal_fail of the selected rate, `[4]` busy, `[3:0]` state | 0x00 |
| 4 to 8 | TABLE0 to TABLE4 | `[7]` valid, `[6:4]` band, `[3:0]` icp | 0x00 |
| 9 to 15 | | read as 0 | |

The table can also be written from the port, to preload entries. A sequencer write or clear in the same cycle wins.

## d_cosim in the transistor loop

`rtl/cosim/lunaquad_cosim.sv` puts the control in manual mode. The control's own reset synchronizer releases on the second reference edge, and the wrapper then writes BAND and PUMP with their overrides and CTRL with the rate, `pd` = 0 and `start` = 0. From then on the outputs are the given band and `icp`, `mod` from the rate, preset 0 (closed), `cmfb_force` 0 and `pd` 0, and `locked` follows the lock detector.

| Vector | Bits, most significant first |
|---|---|
| input, 14 bits | rate[2:0], icp[3:0], band[2:0], rst_n, wide, fb, ref |
| output, 15 bits | locked, pd, cmfb_force, preset[1:0], mod[2:0], icp[3:0], band[2:0] |

The vlnggen shim maps the first net of the instance list to the most significant bit of the vector. The library is built from the project root with:

```
mkdir -p build/cosim && cd build/cosim
ngspice $(dirname $(command -v ngspice))/../share/ngspice/scripts/vlnggen -- --top-module lunaquad_cosim \
    ../../rtl/cosim/lunaquad_cosim.sv ../../rtl/lunaquad_*.sv
mv .so lunaquad_cosim.so
```

vlnggen names the library after the first `.v` source. The sources are `.sv`, so it writes `.so` and `_obj_dir`, and the library must be renamed. The shim keeps its output history in static storage, so a deck can hold one instance only.

The deck lines below come from `tests/logic/cosim_manual.inc`. The bridge delays are set explicitly because XSPICE defaults to 1 ns.

```
aadc [high low low high low low low high low high rst wide fb ref]
+ [r2 r1 r0 i3 i2 i1 i0 b2 b1 b0 drst dwide dfb dref] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12
acontrol [r2 r1 r0 i3 i2 i1 i0 b2 b1 b0 drst dwide dfb dref]
+ [dlocked dpd dcmfb dp1 dp0 dm2 dm1 dm0 dc3 dc2 dc1 dc0 dn2 dn1 dn0] control
.model control d_cosim simulation="./lunaquad_cosim.so" delay=10e-12
adac [dlocked dpd dcmfb dp1 dp0 dm2 dm1 dm0 dc3 dc2 dc1 dc0 dn2 dn1 dn0]
+ [locked pd cmfb_force preset1 preset0 mod2 mod1 mod0 icp3 icp2 icp1 icp0 band2 band1 band0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=50e-12 t_fall=50e-12
```

This example holds band 5, `icp` 8 and rate 4 with static levels. `tests/logic/cosim_locks.sp` runs it with `fb` at the reference rate and `tests/logic/cosim_other_rate.sp` with `fb` at 90 MHz, each with `ngspice -b` from `build/cosim`.

## Running it

| Command | Action |
|---|---|
| `make rtl` | Yosys with `read_slang -Weverything -Werror` on `rtl/*.sv`, then `synth -flatten -noabc`, log in `build/rtl/yosys.log`; fails on any warning in the log |
| `make logic` | `python3 benches/logic.py`, the logic bench, in `build/logic` |
| `python3 benches/logic.py --typical FILE` | the same with another typical parameter set |

`synth -noabc` is used because abc's default script prints `ABC: Warning: The network is combinational` for any design, which would fail the warning check. The last `make rtl` passed with no warning and gave 3456 generic cells with 474 flip-flops, three of them on the falling reference edge.

The logic bench builds three things and prints `failures`, `unknown_outputs`, `checks` and `cpu_s`:

- the Icarus reset test (`tests/logic/lunaquad_reset_tb.sv`), which counts every X or Z bit on any output at each reference cycle from reset assertion, through a sweep, manual mode, power-down and a second reset;
- the Verilator testbench (`tests/logic/lunaquad_logic_tb.sv`) around `lunaquad_model` from `model/`, one run per case, built at -O0 because -Os on the model's coroutines takes over 4 CPU minutes;
- the d_cosim library and the two decks above.

The typical set is `tests/cases/model_params_typical.txt`, the file the model bench writes at the typical corner. It must begin with its origin line (`# Generated file, do not edit: python3 benches/model.py --params-only ...`). The cases `reach`, `no_bracket`, `drift` and `extremes` use synthetic sets from `tests/logic/make_params.py`.

Every check prints `pass NAME` or `FAIL NAME` with its detail. Each of the following counts as a failure and makes the bench exit non-zero: a run that stops without its closing counts, a build that fails, a figure that cannot be read, a reset test that cannot be built or run, and a typical set that is missing or lacks its origin line.

The testbench reaches into the model by name (`dut.analog.ring_vco.frequency` for the drift, and `dut.band`, `dut.icp`, `dut.mod`, `dut.preset`, `dut.cmfb_force`, `dut.pd` for the outputs). A rename in `model/` stops the build, which counts as a failure.

## Cases and results

| Case | Set | Checks | Failed | What it shows |
|---|---|---|---|---|
| `cold_start` | typical | 215 | 0 | a cold start at each rate: one sweep, every sweep count within one count of f / 50 MHz, all five entries valid and bracketing, each code nearest in log, trimmed gain within 0.7 to 1.4 of nominal, `fb` at the reference rate in lock, STATUS |
| `rate_changes` | typical | 182 | 0 | the 20 ordered changes in one walk (0 1 0 2 0 3 0 4 1 2 1 3 1 4 2 3 2 4 3 4 0) after a cold start at rate 0: lock drops, relock from the table without a sweep, codes equal to the entry |
| `overrides` | typical | 22 | 0 | BAND and PUMP overrides reach the outputs and hold lock, manual mode from a running loop, release back to the table, a rate above 4 ignored, addresses 9 to 15 read 0 |
| `manual` | typical | 3 | 0 | manual mode straight after reset, as the transistor loop uses it |
| `loss` | typical | 13 | 0 | a 4 ns reference step at rate 3: loss declared within 100 cycles, sticky `lost`, new sweep, relock, `lost` cleared by a STATUS write |
| `pd_reset` | typical | 57 | 0 | `pd` during the low pass and reset during the high pass: outputs at once, table cleared by reset, then a full cold start |
| `reach` | reach | 43 | 0 | band 4 tops out 1% below 3.2 GHz, rate 4 takes band 5 |
| `no_bracket` | no_bracket | 44 | 0 | no band reaches 3.2 GHz: `cal_fail`, FAIL with the loop open, TABLE4 invalid, rate 3 still locks, a return to rate 4 fails without a sweep |
| `drift` | drift | 29 | 0 | the ring drifts 3% in 30 steps after calibration: a change to rate 4 times out, sweeps and locks on band 6, a lock at rate 4 is lost during the drift, sweeps and locks on band 6, and a loss followed by a time-out before any lock ends in `cal_fail` after one sweep |
| `extremes` | extremes | 22 | 0 | sweep counts with `fb` from 30 to 200 MHz, each within one count |
| d_cosim decks | | 2 | 0 | `locked` rises with `fb` at the reference rate and stays at 0 V over 3 µs with `fb` at 90 MHz |
| reset test (Icarus) | | 3480 samples | 0 unknown | every output bit known from reset assertion to the second reset |

These are from `make logic` with the RTL as it stands and the fitted typical set. The bench ended with 632 checks, 0 failures, 0 unknown outputs and 158.5 CPU s. It also printed these figures, from the real-number model fitted to the schematic at typical:

| Figure | Value |
|---|---|
| cold start, CTRL write to `locked`, rates 0 to 4 | 13.90, 13.90, 13.90, 13.51, 13.49 µs |
| worst relock of the 20 rate changes in one walk | 1.79 µs |
| lock in manual mode after reset | 1.41 µs |

An Icarus run of the RTL alone, with a stand-in `fb` of 40 to 110 MHz, gave 66 cycles a band, 10.99 µs for the sweep from SETTLE to CHOOSE and 12.69 µs from `pd` falling to the loop closing.

## Open points

- The model stops with `$fatal` when the closed loop leaves the pump compliance, and it extends f(vd) linearly past the table ends. A loop held at a rail (the `drift` case) therefore cannot run on a realistic set. The drift set puts its table points at ±1.2 V with a flat curve beyond the presets, and opens `line_min_v` and `line_max_v` to −6 and 9 V.
- The cold start is bounded by the loop's acquisition from the mid preset, not by the sweep. A further cut needs a preset nearer the lock voltage or a faster acquisition, which are analog changes.
- The lock detector could use the same two-counter overlap as the sweep, which would cut its steps from about 39 to 34 cycles.
- The fitted `preset_settle_s` is 205 ns at fast_hot and 220 ns at slow, longer than the 200 ns of `PRESET_CYCLES`. In the model the remainder is about 2 mV at the start of a count, far below one count, but `PRESET_CYCLES` should still be set from the worst corner.
