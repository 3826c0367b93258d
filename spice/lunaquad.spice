* lunaquad
.subckt lunaquad vdda vddd vss ref i_p i_n q_p q_n band0 band1 band2 icp0 icp1 icp2 icp3
+ mod0 mod1 mod2 preset0 preset1 cmfb_force pd fb wide
* REFERENCES
xbias vdda vddd vss pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi bias

* PHASE DETECTOR AND PUMP
xpfd vddd vss ref fb up upb dn dnb wide pfd
xpump vdda vddd vss up upb dn dnb vcp vcn icp0 icp1 icp2 icp3 preset0 preset1 vcm_ref vpre_lo vpre_hi ib_cp
+ charge_pump
xcmfb vdda vddd vss vcp vcn vcm_ref vwin_lo vwin_hi ib_cm cmfb_force cmfb_on cmfb
xfilter vcp vcn vtp vtn vss loop_filter

* OSCILLATOR AND OUTPUTS
xvco vdda vddd vss vtp vtn band0 band1 band2 ring_i_p ring_i_n ring_q_p ring_q_n vbn ib_vco ring_vco
xbuf_i vdda vss vbn ring_i_p ring_i_n i_p i_n clock_buffer
xbuf_q vdda vss vbn ring_q_p ring_q_n q_p q_n clock_buffer

* FEEDBACK DIVIDER
* The first divider clocks on I and puts its dummy input on Q. The second hangs on the
* first's I output with its dummy on the first's Q output, so both are loaded alike.
xdiv1 vdda vss vbn ring_i_p ring_i_n ring_q_p ring_q_n div1_i_p div1_i_n div1_q_p div1_q_n cml_divider
xdiv2 vdda vss vbn div1_i_p div1_i_n div1_q_p div1_q_n div2_i_p div2_i_n div2_q_p div2_q_n cml_divider
xshift vdda vddd vss vbn div2_i_p div2_i_n count_clk level_shifter
xcount vddd vss count_clk mod0 mod1 mod2 fb tspc_counter
.ends
