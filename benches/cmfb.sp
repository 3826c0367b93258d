cmfb block deck: window thresholds, correction, leakage and closed-loop settling
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/cmfb.spice
.include ../spice/loop_filter.spice

.param vcm=1.45 rdrive=20k rladder=10k
.option method=trap

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_lv}
vdda_sweep vdda_sweep 0 {vdd}
vddd_sweep vddd_sweep 0 {vdd_lv}

* BIAS STAND-INS
* The bias cell is not in this deck. Each CMFB gets an ideal 10 uA sink on ib_cm, and the
* references come from sources behind 10 kOhm in place of the bias ladder. The sweep copy has its
* own set, so that the other copies cannot kick its thresholds.
.subckt reference_ladder vcm_ref vwin_lo vwin_hi
vref_cm ref_cm_src 0 {vcm}
vref_win_lo ref_win_lo_src 0 {vcm-0.1}
vref_win_hi ref_win_hi_src 0 {vcm+0.1}
rref_cm ref_cm_src vcm_ref {rladder}
rref_win_lo ref_win_lo_src vwin_lo {rladder}
rref_win_hi ref_win_hi_src vwin_hi {rladder}
.ends

xladder_sweep sweep_cm_ref sweep_win_lo sweep_win_hi reference_ladder
xladder vcm_ref vwin_lo vwin_hi reference_ladder
iib_sweep ib_sweep 0 10u
iib_settle ib_settle 0 10u
iib_static ib_static 0 10u

* LOGIC INPUTS
* force of the sweep copy stays low. The settling copy gets one pulse at 20 us and the static
* copy is held until 60 us, each through a kit inverter. At ss and 125 C the settling copy was
* still 32 mV above vcm_ref at 10 us, so its pulse waits until 20 us.
rforce_sweep force_sweep 0 1k
vforce_static force_static_src 0 pwl(0 0 60u 0 60.1u 1.2)
rforce_static force_static_src force_static_in 1k
xforce_static force_static force_static_in vddd 0 sg13g2_inv_1
vforce_pulse force_pulse 0 pwl(0 1.2 20u 1.2 20.1u 0 22u 0 22.1u 1.2)
rforce_pulse force_pulse force_in 1k
xforce_drive force_settle force_in vddd 0 sg13g2_inv_1

* SWEEP STIMULUS
* Common-mode offset and differential voltage, each line driven through 20 kOhm. The on and
* off thresholds are read at the lines, so the drop across the drive resistor does not matter.
vcm_drive cm_drive 0 pwl(
+ 0 {vcm} 2u {vcm} 4u {vcm+0.09} 9u {vcm+0.09} 11u {vcm-0.09} 13u {vcm-0.09} 14u {vcm}
+ 22u {vcm+0.16} 38u {vcm-0.16} 46u {vcm}
+ 56u {vcm} 64u {vcm+0.16} 80u {vcm-0.16} 88u {vcm}
+ 98u {vcm} 106u {vcm+0.16} 122u {vcm-0.16} 130u {vcm})
vhalf_p drive_p cm_drive pwl(
+ 0 0 4u 0 6u 0.3 7u 0.3 9u -0.3 11u -0.3 13u 0
+ 46u 0 48u 0.3 88u 0.3 90u -0.3 130u -0.3 132u 0)
vhalf_n drive_n cm_drive pwl(
+ 0 0 4u 0 6u -0.3 7u -0.3 9u 0.3 11u 0.3 13u 0
+ 46u 0 48u -0.3 88u -0.3 90u 0.3 130u 0.3 132u 0)
rdrive_p drive_p line_p {rdrive}
rdrive_n drive_n line_n {rdrive}

* Pump-like kicks while the common mode wanders inside the window: 1 ns of 40 uA up, then
* 1 ns down, every 10 ns. They move vd by about 40 mV a kick and leave the common mode alone.
ikick_up_p 0 line_p pulse(0 40u 5u 0.1n 0.1n 1n 10n 800)
ikick_up_n line_n 0 pulse(0 40u 5u 0.1n 0.1n 1n 10n 800)
ikick_dn_p line_p 0 pulse(0 40u 5.005u 0.1n 0.1n 1n 10n 800)
ikick_dn_n 0 line_n pulse(0 40u 5.005u 0.1n 0.1n 1n 10n 800)

* SWEEP COPY
* The zero-volt sources only read the line currents of the CMFB.
xfilter_sweep line_p line_n tune_p tune_n 0 loop_filter
vprobe_p line_p sweep_p 0
vprobe_n line_n sweep_n 0
xcmfb_sweep vdda_sweep vddd_sweep 0 sweep_p sweep_n sweep_cm_ref sweep_win_lo sweep_win_hi ib_sweep
+ force_sweep on_sweep cmfb
xon_load on_sweep_b on_sweep vddd 0 sg13g2_inv_1

* SETTLING COPY
* Lines left floating from 150 mV above vcm_ref with vd = 0.6 V, corrected by the CMFB alone. Sources
* hold them at the start through switches that open after 1 ps, since an .ic on the lines was not held
* at the fast corner.
xfilter_settle settle_p settle_n settle_tune_p settle_tune_n 0 loop_filter
vprobe_settle_p settle_p cmfb_settle_p 0
vprobe_settle_n settle_n cmfb_settle_n 0
xcmfb_settle vdda vddd 0 cmfb_settle_p cmfb_settle_n vcm_ref vwin_lo vwin_hi
+ ib_settle force_settle on_settle cmfb
* START
.model release sw vt=0.6 vh=0.1 ron=1 roff=1e15
vrelease release 0 pulse(1.2 0 1p 1p)
vstart_p start_p 0 {vcm+0.15+0.3}
sstart_p start_p settle_p release 0 release on
vstart_n start_n 0 {vcm+0.15-0.3}
sstart_n start_n settle_n release 0 release on

* STATIC COPY
* Lines held by stiff sources, so the line currents carry no filter transients. With force held,
* the common mode sweeps 0.4 V either side of vcm_ref at vd = 0, +0.6 and -0.6 V. From 60 us
* force is low and the leakage is read with the common mode at vcm_ref, +90 mV and -90 mV, each
* at vd = +0.6 and -0.6 V.
vstatic_cm static_cm 0 pwl(
+ 0 {vcm-0.4} 18u {vcm+0.4} 20u {vcm+0.4} 38u {vcm-0.4} 40u {vcm-0.4} 58u {vcm+0.4} 62u {vcm}
+ 82u {vcm} 84u {vcm+0.09} 94u {vcm+0.09} 96u {vcm-0.09})
vstatic_half_p static_drive_p static_cm pwl(
+ 0 0 18u 0 20u 0.3 38u 0.3 40u -0.3 62u -0.3 66u 0.3 70u 0.3 78u -0.3
+ 87u -0.3 91u 0.3 99u 0.3 103u -0.3)
vstatic_half_n static_drive_n static_cm pwl(
+ 0 0 18u 0 20u -0.3 38u -0.3 40u 0.3 62u 0.3 66u -0.3 70u -0.3 78u 0.3
+ 87u 0.3 91u -0.3 99u -0.3 103u 0.3)
vprobe_static_p static_drive_p static_p 0
vprobe_static_n static_drive_n static_n 0
xcmfb_static vdda vddd 0 static_p static_n vcm_ref vwin_lo vwin_hi ib_static
+ force_static on_static cmfb

.control
set num_threads=1
tran 5n 132u 0 10n

let cm_err = 1000*((v(line_p)+v(line_n))/2 - v(sweep_cm_ref))
let settle_err = 1000*((v(settle_p)+v(settle_n))/2 - v(vcm_ref))
let on_level = 0.5*v(vddd)
let i_settle_sum = i(vprobe_settle_p) + i(vprobe_settle_n)

* INSIDE THE WINDOW
meas tran on_inside_max max v(on_sweep) from=0 to=14u
let on_inside = on_inside_max gt 0.5*v(vddd)[0]

* THRESHOLDS AT VD = 0, +0.6 AND -0.6 V
* A failed edge leaves its time at -1 and its threshold at 9999.
let results = vector(12)
let start = 14u
let sweep_index = 0
while sweep_index < 3
  let stop = start + 32u
  let t_on_hi = -1
  let t_off_hi = -1
  let t_on_lo = -1
  let t_off_lo = -1
  let th_on_hi = 9999
  let th_off_hi = 9999
  let th_on_lo = 9999
  let th_off_lo = 9999
  meas tran t_on_hi when v(on_sweep)=on_level rise=1 from=$&start to=$&stop
  meas tran t_off_hi when v(on_sweep)=on_level fall=1 from=$&start to=$&stop
  meas tran t_on_lo when v(on_sweep)=on_level rise=2 from=$&start to=$&stop
  meas tran t_off_lo when v(on_sweep)=on_level fall=2 from=$&start to=$&stop
  meas tran th_on_hi find cm_err at=$&t_on_hi
  meas tran th_off_hi find cm_err at=$&t_off_hi
  meas tran th_on_lo find cm_err at=$&t_on_lo
  meas tran th_off_lo find cm_err at=$&t_off_lo
  let results[4*sweep_index] = th_on_hi
  let results[4*sweep_index+1] = th_off_hi
  let results[4*sweep_index+2] = th_on_lo
  let results[4*sweep_index+3] = th_off_lo
  let start = start + 42u
  let sweep_index = sweep_index + 1
end

let on_hi_mv = results[0]
let off_hi_mv = results[1]
let on_lo_mv = results[2]
let off_lo_mv = results[3]
let vd_shift_mv = 0
let column = 0
while column < 4
  let shift = abs(results[4+column]-results[column])
  if shift gt vd_shift_mv
    let vd_shift_mv = shift
  end
  let shift = abs(results[8+column]-results[column])
  if shift gt vd_shift_mv
    let vd_shift_mv = shift
  end
  let column = column + 1
end

* CLOSED-LOOP SETTLING
let t_settle = -1
let cm_off_mv = 9999
let qoff = 9999
meas tran t_settle when v(on_settle)=on_level fall=1 from=0 to=20u
let settle_ns = 1e9*t_settle
meas tran cm_off_mv find settle_err at=$&t_settle
let t_after = t_settle + 0.5u
meas tran qoff integ i_settle_sum from=$&t_settle to=$&t_after
let qoff_fc = 1e15*abs(qoff)
meas tran cm_end_mv find settle_err at=19.9u
meas tran force_on_min min v(on_settle) from=20.5u to=22u
let force_on = force_on_min gt 0.5*v(vddd)[0]
meas tran force_cm_mv find settle_err at=22u
meas tran on_after_force find v(on_settle) at=23u
let force_release_off = on_after_force lt 0.5*v(vddd)[0]

* SUPPLY CURRENT AND BIAS PORT WHILE OFF
meas tran idda_off avg i(vdda_sweep) from=1.5u to=2u
meas tran iddd_off avg i(vddd_sweep) from=1.5u to=2u
let idda_ua = -1e6*idda_off
let iddd_ua = -1e6*iddd_off
meas tran ib_cm_v avg v(ib_sweep) from=1.5u to=2u

echo "on_hi_mv = $&on_hi_mv"
echo "off_hi_mv = $&off_hi_mv"
echo "on_lo_mv = $&on_lo_mv"
echo "off_lo_mv = $&off_lo_mv"
echo "vd_shift_mv = $&vd_shift_mv"
echo "on_inside = $&on_inside"
echo "settle_ns = $&settle_ns"
echo "cm_off_mv = $&cm_off_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "qoff_fc = $&qoff_fc"
echo "force_on = $&force_on"
echo "force_cm_mv = $&force_cm_mv"
echo "force_release_off = $&force_release_off"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "ib_cm_v = $&ib_cm_v"

* CORRECTION CURRENT
let i_static_p = 1e6*abs(i(vprobe_static_p))
let i_static_n = 1e6*abs(i(vprobe_static_n))
meas tran icorr_p max i_static_p from=0 to=58u
meas tran icorr_n max i_static_n from=0 to=58u
let icorr_ua = icorr_p
if icorr_n gt icorr_ua
  let icorr_ua = icorr_n
end
echo "icorr_ua = $&icorr_ua"

* OFF-STATE LEAKAGE
* read in the holds only, away from the ramps and their gate currents
let leaks = vector(12)
let hold_starts = vector(6)
let hold_starts[0] = 67u
let hold_starts[1] = 79u
let hold_starts[2] = 85u
let hold_starts[3] = 92u
let hold_starts[4] = 97u
let hold_starts[5] = 104u
let hold_index = 0
while hold_index < 6
  let hold_start = hold_starts[hold_index]
  let hold_stop = hold_start + 2u
  let leak_p = 9999
  let leak_n = 9999
  meas tran leak_p max i_static_p from=$&hold_start to=$&hold_stop
  meas tran leak_n max i_static_n from=$&hold_start to=$&hold_stop
  let leaks[2*hold_index] = leak_p
  let leaks[2*hold_index+1] = leak_n
  let hold_index = hold_index + 1
end
let leak_off_na = 1e3*vecmax(leaks)
meas tran on_static_max max v(on_static) from=64u to=132u
let leak_state_off = on_static_max lt 0.5*v(vddd)[0]
echo "leak_off_na = $&leak_off_na"
echo "leak_state_off = $&leak_state_off"
.endc
.end
