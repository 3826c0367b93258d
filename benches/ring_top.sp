ring_vco top of band 7 with its real loads
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.include ../spice/ring_vco.spice
.include ../spice/cml_divider.spice
.include ../spice/clock_buffer.spice
.option method=trap

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd_lv}

* BIAS
* As in the ring deck, the bias cell sets the tails of the ring and of its loads
vbiassup vdda_bias 0 {vdd}
vpd pd 0 0
xbias vdda_bias vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
rcp vdda_bias ib_cp 10k
rcm vdda_bias ib_cm 10k

* CONTROL
* vd = +0.6 V about 1.45 V, the ring deck's upper extreme
vcm cm 0 1.45
vtpd vtp cm 0.3
vtnd vtn cm -0.3

* BAND BITS
vb0 bit0 0 {vdd_lv}
vb1 bit1 0 {vdd_lv}
vb2 bit2 0 {vdd_lv}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

xvco vdda vddd 0 vtp vtn band0 band1 band2 i_p i_n q_p q_n vbn ib_vco ring_vco

* LOADS
* First divider clocked by I with its dummy input on Q, and one clock buffer per phase
vload vdda_load 0 {vdd}
xdiv vdda_load 0 vbn i_p i_n q_p q_n d1ip d1in d1qp d1qn cml_divider
xbi vdda_load 0 vbn i_p i_n bip bin clock_buffer
xbq vdda_load 0 vbn q_p q_n bqp bqn clock_buffer

* SPINE STUBS
* 60 Ohm and 150 fF per line in three sections, then 20 fF at the far end
rsbip1 bip sbip1 20
csbip1 sbip1 0 50f
rsbip2 sbip1 sbip2 20
csbip2 sbip2 0 50f
rsbip3 sbip2 sbip3 20
csbip3 sbip3 0 50f
cendbip sbip3 0 20f
rsbin1 bin sbin1 20
csbin1 sbin1 0 50f
rsbin2 sbin1 sbin2 20
csbin2 sbin2 0 50f
rsbin3 sbin2 sbin3 20
csbin3 sbin3 0 50f
cendbin sbin3 0 20f
rsbqp1 bqp sbqp1 20
csbqp1 sbqp1 0 50f
rsbqp2 sbqp1 sbqp2 20
csbqp2 sbqp2 0 50f
rsbqp3 sbqp2 sbqp3 20
csbqp3 sbqp3 0 50f
cendbqp sbqp3 0 20f
rsbqn1 bqn sbqn1 20
csbqn1 sbqn1 0 50f
rsbqn2 sbqn1 sbqn2 20
csbqn2 sbqn2 0 50f
rsbqn3 sbqn2 sbqn3 20
csbqn3 sbqn3 0 50f
cendbqn sbqn3 0 20f

* START-UP KICK
ikick i_p 0 pulse(0 300u 20p 20p 20p 100p)

.control
set num_threads=1

* TOP OF BAND 7
* The 4 ps step is the one the ring deck takes at this point at slow, about 70 steps a cycle there
* and 49 at the fast corner's top. Six cycles are timed after 4 ns of settling, and the stop time
* leaves room for them down to 2.6 GHz.
tran 4p 6.7n
let vdiff = v(i_p)-v(i_n)
let tstart = 0
let tstop = 0
meas tran tstart when vdiff=0 rise=1 from=4n
meas tran tstop when vdiff=0 rise=7 from=4n
if tstop > tstart
  meas tran ipmax max v(i_p) from=tstart to=tstop
  meas tran ipmin min v(i_p) from=tstart to=tstop
  meas tran qpmax max v(q_p) from=tstart to=tstop
  meas tran qpmin min v(q_p) from=tstart to=tstop
  let fmax_ghz = 6/(tstop-tstart)/1e9
  let swing_i_mv = 1e3*(ipmax-ipmin)
  let swing_q_mv = 1e3*(qpmax-qpmin)
  print fmax_ghz swing_i_mv swing_q_mv
else
  echo "band 7 at vd = 0.6 V did not give six cycles after 4 ns"
end
.endc
.end
