cmfb_release bench: the windowed CMFB turns itself off after a common-mode step, with bias, pump and filter as in lunaquad
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.include ../spice/charge_pump.spice
.include ../spice/cmfb.spice
.include ../spice/loop_filter.spice
.option method=trap

* Both lines start this far from vcm_ref, outside the outer window either way. The control block sets vcm
* to this run's own vcm_ref, read from a short first transient, since mismatch moves it by tens of mV.
.param vcm=1.45 start=0.17

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_lv}

* BLOCKS
xbias vdda vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
xpump vdda vddd 0 up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp
+ charge_pump
xcmfb vdda vddd 0 vcp vcn vcm_ref vwin_lo vwin_hi ib_cm force cmfb_on cmfb
xfilter vcp vcn vtp vtn 0 loop_filter

* LOADS
* A unit tail on vbn and a diode on ib_vco stand for the ring's reference inputs, and 45 fF a line for
* its control gates.
xtail vdda vbn tail_e 0 npn13G2 Nx=1 selft=0
xtail_r tail_e 0 0 rppd w=1u l=4u
xib_vco_load vdda ib_vco ib_vco vdda sg13_hv_pmos w=2u l=2u
cport_p vtp 0 45f
cport_n vtn 0 45f
xon_load on_b cmfb_on vddd 0 sg13g2_inv_1

* LOGIC INPUTS
* icp code 7, loop closed, force and pd low, each through 1 kOhm
vicp0 icp0_drive 0 {vdd_lv}
ricp0 icp0_drive icp0 1k
vicp1 icp1_drive 0 {vdd_lv}
ricp1 icp1_drive icp1 1k
vicp2 icp2_drive 0 {vdd_lv}
ricp2 icp2_drive icp2 1k
vicp3 icp3_drive 0 0
ricp3 icp3_drive icp3 1k
vpreset0 preset0_drive 0 0
rpreset0 preset0_drive preset0 1k
vpreset1 preset1_drive 0 0
rpreset1 preset1_drive preset1 1k
vforce force_drive 0 0
rforce force_drive force 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* PFD OUTPUTS HELD IDLE
* up and dn low, upb and dnb high, from kit inverters as the PFD drives them
vidle_high idle_high_drive 0 {vdd_lv}
ridle_high idle_high_drive idle_high 1k
vidle_low idle_low_drive 0 0
ridle_low idle_low_drive idle_low 1k
xup up idle_high vddd 0 sg13g2_inv_1
xdn dn idle_high vddd 0 sg13g2_inv_1
xupb upb idle_low vddd 0 sg13g2_inv_1
xdnb dnb idle_low vddd 0 sg13g2_inv_1

* START
* Sources hold both lines at the start through switches that open after 1 ps, since an .ic on the
* lines left the operating point of some mismatch samples unsolved.
.model release sw vt=0.6 vh=0.1 ron=1 roff=1e15
vrelease release 0 pulse(1.2 0 1p 1p)
vstart_p start_p 0 {vcm+start}
sstart_p start_p vcp release 0 release on
vstart_n start_n 0 {vcm+start}
sstart_n start_n vcn release 0 release on

.control
set num_threads=1
tran 0.1n 1n
let reference = v(vcm_ref)[0]
echo "vcm_ref_v = $&reference"
alterparam vcm = $&reference

* ABOVE, THEN BELOW VCM_REF
* Each run must turn the CMFB on from its start and have it off over its last 4 us.
set off = 1
foreach start 0.17 -0.17
  alterparam start=$start
  reset
  tran 10n 40u 0 20n
  set side = high
  if $start lt 0
    set side = low
  end
  let half = 0.5*v(vddd)[0]
  let cm_mv = 1000*((v(vcp)+v(vcn))/2 - v(vcm_ref))
  meas tran start_mv find cm_mv at=0
  meas tran on_max max v(cmfb_on) from=0 to=40u
  meas tran on_tail max v(cmfb_on) from=36u to=40u
  meas tran end_mv find cm_mv at=40u
  meas tran tail_low min cm_mv from=36u to=40u
  meas tran tail_high max cm_mv from=36u to=40u
  let released = (on_max gt half) and (on_tail lt half) and $off
  set off = "$&released"
  let tail_mv = tail_high - tail_low
  echo "start_{$side}_mv = $&start_mv"
  echo "cm_end_{$side}_mv = $&end_mv"
  echo "cm_tail_{$side}_mv = $&tail_mv"
end
echo "off = $off"
.endc
.end
