ring_vco drawn alone at its top band, control at its upper extreme
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.option method=trap

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd_lv}

* BIAS
* The bias cell is not drawn, so its schematic sets the tails here as it does in the ring deck
vbiassup vdda_bias 0 {vdd}
vpd pd 0 0
xbias vdda_bias vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
rcp vdda_bias ib_cp 10k
rcm vdda_bias ib_cm 10k

* CONTROL
* vd = +0.6 V about a 1.45 V common mode
vcm cm 0 1.45
vtpd vtp cm 0.3
vtnd vtn cm -0.3

* BAND BITS
* Band 7, so no band capacitance is switched in
vb0 bit0 0 {vdd_lv}
vb1 bit1 0 {vdd_lv}
vb2 bit2 0 {vdd_lv}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

xvco vdda vddd 0 vtp vtn band0 band1 band2 i_p i_n q_p q_n vbn ib_vco ring_vco

* LOADS
* Input capacitance of one cml_divider clock input (on I), its dummy clock input (on Q) and one
* clock_buffer input (on every phase), measured at typical by driving the inputs in antiphase with
* a 4 GHz sine of 0.167 V amplitude about 2.17 V (the drawn ring's own swing and common mode at
* this point), vbn at its 1.033 V operating point, and taking the quadrature part of the input
* current over eight cycles: 1.91, 1.82 and 18.2 fF, the buffer's with its own 5 fF of input wire.
* Small-signal AC at the same bias gives 1.91, 1.82 and 20.4 fF; the buffer pair's Miller gain is
* lower over a full swing than at its balance point. Each port also gets 5 fF for the route on from
* the buffer to the divider, which is not drawn and which the buffer's schematic now carries.
cdiv_ip i_p 0 1.91f
cdiv_in i_n 0 1.91f
cdiv_qp q_p 0 1.82f
cdiv_qn q_n 0 1.82f
cbuf_ip i_p 0 18.2f
cbuf_in i_n 0 18.2f
cbuf_qp q_p 0 18.2f
cbuf_qn q_n 0 18.2f
cwire_ip i_p 0 5f
cwire_in i_n 0 5f
cwire_qp q_p 0 5f
cwire_qn q_n 0 5f

* START-UP KICK
ikick i_p 0 pulse(0 300u 20p 20p 20p 100p)

.control
set num_threads=1

* 5 ps steps are about 50 a cycle at the top band's 4 GHz
tran 5p 8n 0 5p
let vdiff = v(i_p) - v(i_n)
let tstart = 0
let tstop = 0
meas tran tstart when vdiff=0 rise=1 from=4n
meas tran tstop when vdiff=0 rise=9 from=4n
if tstop > tstart
  let fmax_ghz = 8/(tstop - tstart)/1e9
  print fmax_ghz
else
  echo "ring did not give eight cycles after 4 ns"
end
.endc
.end
