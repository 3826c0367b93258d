.param vdd_lv=1.2

* SOURCES
vref ref 0 pulse(0 {vdd_lv} 0 50p 50p 4.95n 10n)
vrst rst 0 pwl(0 0 52n 0 52.05n {vdd_lv})
vwide wide 0 0

* static codes: band 5, icp 8, rate 4
vhigh high 0 {vdd_lv}
vlow low 0 0

* BRIDGES AND LOGIC
* Vector bit 13 comes first: rate[2:0] icp[3:0] band[2:0] rst_n wide fb ref.
aadc [high low low high low low low high low high rst wide fb ref]
+ [r2 r1 r0 i3 i2 i1 i0 b2 b1 b0 drst dwide dfb dref] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12

acontrol [r2 r1 r0 i3 i2 i1 i0 b2 b1 b0 drst dwide dfb dref]
+ [dlocked dpd dcmfb dp1 dp0 dm2 dm1 dm0 dc3 dc2 dc1 dc0 dn2 dn1 dn0] control
.model control d_cosim simulation="./lunaquad_cosim.so" delay=10e-12

adac [dlocked dpd dcmfb dp1 dp0 dm2 dm1 dm0 dc3 dc2 dc1 dc0 dn2 dn1 dn0]
+ [locked pd cmfb_force preset1 preset0 mod2 mod1 mod0 icp3 icp2 icp1 icp0 band2 band1 band0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=50e-12 t_fall=50e-12
