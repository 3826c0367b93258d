ring_vco with its clock buffers and divider chain at 3.2 GHz, quadrature at the buffer outputs
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=2.5 vdd_lv=1.2
.include ../spice/bias.spice
.include ../spice/ring_vco.spice
.include ../spice/clock_buffer.spice
.include ../spice/cml_divider.spice
.include ../spice/level_shifter.spice
.option method=trap

* Band 6 and vd = -155 mV put the typical ring at 3.2 GHz with these loads and the drawn divider.
* Both stay fixed at every corner and sample, so the other corners run off 3.2 GHz and print their
* own f_ghz.
.param vd=-0.155 b0=0 b1=1 b2=1

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vdd_lv}

* BIAS
vbiassup vdda_bias 0 {vdd}
vpd pd 0 0
xbias vdda_bias vddd 0 pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias
rcp vdda_bias ib_cp 10k
rcm vdda_bias ib_cm 10k

* CONTROL
vcm cm 0 1.454
vline_p line_p cm {vd/2}
vline_n line_n cm {-vd/2}
rline_p line_p vtp 1k
rline_n line_n vtn 1k
cline_p vtp 0 0.5p
cline_n vtn 0 0.5p

* BAND BITS
vb0 bit0 0 {b0*vdd_lv}
vb1 bit1 0 {b1*vdd_lv}
vb2 bit2 0 {b2*vdd_lv}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

xvco vdda vddd 0 vtp vtn band0 band1 band2 ring_i_p ring_i_n ring_q_p ring_q_n vbn ib_vco ring_vco

* CLOCK BUFFERS
* Each buffer's schematic also carries the undrawn route from its ring pins on to the divider, the
* same on I and Q.
xbuf_i vdda 0 vbn ring_i_p ring_i_n i_p i_n clock_buffer
xbuf_q vdda 0 vbn ring_q_p ring_q_n q_p q_n clock_buffer

* SPINE STUBS
* 60 Ohm and 150 fF per line in three sections, then 20 fF at the far end
rsip1 i_p sip1 20
csip1 sip1 0 50f
rsip2 sip1 sip2 20
csip2 sip2 0 50f
rsip3 sip2 sip3 20
csip3 sip3 0 50f
cendip sip3 0 20f
rsin1 i_n sin1 20
csin1 sin1 0 50f
rsin2 sin1 sin2 20
csin2 sin2 0 50f
rsin3 sin2 sin3 20
csin3 sin3 0 50f
cendin sin3 0 20f
rsqp1 q_p sqp1 20
csqp1 sqp1 0 50f
rsqp2 sqp1 sqp2 20
csqp2 sqp2 0 50f
rsqp3 sqp2 sqp3 20
csqp3 sqp3 0 50f
cendqp sqp3 0 20f
rsqn1 q_n sqn1 20
csqn1 sqn1 0 50f
rsqn2 sqn1 sqn2 20
csqn2 sqn2 0 50f
rsqn3 sqn2 sqn3 20
csqn3 sqn3 0 50f
cendqn sqn3 0 20f

* DIVIDER CHAIN
xdiv1 vdda 0 vbn ring_i_p ring_i_n ring_q_p ring_q_n div1_i_p div1_i_n div1_q_p div1_q_n cml_divider
xdiv2 vdda 0 vbn div1_i_p div1_i_n div1_q_p div1_q_n div2_i_p div2_i_n div2_q_p div2_q_n cml_divider
xshift vdda vddd 0 vbn div2_i_p div2_i_n count_clk level_shifter
ccount count_clk 0 40f    $ counter clock gates and spine

* START-UP KICK
ikick ring_i_p 0 pulse(0 300u 20p 20p 20p 100p)

.control
set num_threads=1

* TRANSIENT
* The 4 ps step gives 78 points a 3.2 GHz cycle, and halving it moved error_deg by less than 0.01 deg.
* Eight cycles are timed from 4 ns on, and starting them at 10 ns moved error_deg by 0.03 deg at most.
* The stop time leaves room for the eight cycles down to 2.3 GHz at the slow corners.
let settle = 4e-9
let cycles = 8
tran 4p 8.2n 0 4p

* EDGES
* Each cycle is taken from its own I rise: the next Q rise, I fall and Q fall, and the next I rise.
* A cycle is clean only when the four edges come in that order.
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let sum_iq_rise = 0
let sum_qi_fall = 0
let sum_iq_fall = 0
let sum_qi_rise = 0
let clean = 1
let t_first = 0
meas tran t_first when vi=0 rise=1 from=$&settle
if t_first <= settle
  let clean = 0
  echo "no I rise after $&settle s"
end
let t_ir = t_first
let k = 0
while (k < cycles) & (clean = 1)
  let t_qr = 0
  let t_if = 0
  let t_qf = 0
  let t_next = 0
  meas tran t_qr when vq=0 rise=1 from=$&t_ir
  meas tran t_if when vi=0 fall=1 from=$&t_ir
  meas tran t_qf when vq=0 fall=1 from=$&t_if
  meas tran t_next when vi=0 rise=1 from=$&t_qf
  if (t_qr > t_ir) & (t_if > t_qr) & (t_qf > t_if) & (t_next > t_qf)
    let sum_iq_rise = sum_iq_rise + t_qr - t_ir
    let sum_qi_fall = sum_qi_fall + t_if - t_qr
    let sum_iq_fall = sum_iq_fall + t_qf - t_if
    let sum_qi_rise = sum_qi_rise + t_next - t_qf
    let t_ir = t_next
  else
    let clean = 0
    echo "cycle $&k after $&settle s has its I and Q edges out of order or missing"
  end
  let k = k + 1
end

* FIGURES
* Each spacing is summed over the cycles and taken as a share of their whole span, so the four
* deviations from 90 deg add up to zero. The quadrature error is the I-to-Q phase error, the mean of
* the rising and falling I-to-Q deviations (positive when Q lags), which a duty-cycle error of I or Q
* does not move. spacing_error_deg, the worst of the four quarter spacings, carries the duty-cycle
* errors too, and is printed for the record.
if clean = 1
  let span = t_ir - t_first
  let f_ghz = cycles/span/1e9
  let dev_iq_rise = 360*sum_iq_rise/span - 90
  let dev_qi_fall = 360*sum_qi_fall/span - 90
  let dev_iq_fall = 360*sum_iq_fall/span - 90
  let dev_qi_rise = 360*sum_qi_rise/span - 90
  let spacing_error_deg = abs(dev_iq_rise)
  if abs(dev_qi_fall) > spacing_error_deg
    let spacing_error_deg = abs(dev_qi_fall)
  end
  if abs(dev_iq_fall) > spacing_error_deg
    let spacing_error_deg = abs(dev_iq_fall)
  end
  if abs(dev_qi_rise) > spacing_error_deg
    let spacing_error_deg = abs(dev_qi_rise)
  end
  let iq_error_deg = (dev_iq_rise + dev_iq_fall)/2
  let error_deg = abs(iq_error_deg)
  let duty_i_pct = 100*(sum_iq_rise + sum_qi_fall)/span
  let duty_q_pct = 100*(sum_iq_fall + sum_qi_fall)/span
  print dev_iq_rise dev_qi_fall dev_iq_fall dev_qi_rise
  print f_ghz error_deg iq_error_deg spacing_error_deg duty_i_pct duty_q_pct
else
  echo "no clean cycles, so no quadrature figures"
end
.endc
.end
