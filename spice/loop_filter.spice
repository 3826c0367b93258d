* loop_filter
.subckt loop_filter vcp vcn vtp vtn vss
* ZERO BRANCH
* R and C1 float between the lines, so each half sees R = 10 kOhm and C1 = 45 pF
xr1p vcp zp vss rppd w=1u l=38.2u      $ 260 Ohm/sq x 38.2 + contacts = 10.0 kOhm
xc1 zp zn cap_cmim w=122.5u l=122.5u   $ 22.5 pF floating = 45 pF per half, zero at 354 kHz
xr1n zn vcn vss rppd w=1u l=38.2u      $ 10.0 kOhm
* RIPPLE CAPACITORS
xc2p vcp vss cap_cmim w=24.5u l=24.5u  $ C2 = 0.9 pF per line, C1/C2 = 50; also the common-mode capacitance
xc2n vcn vss cap_cmim w=24.5u l=24.5u
* THIRD POLE
* 20 kOhm with 0.2 pF plus about 70 fF of the ring's control gates puts the pole near 30 MHz
xr3p vcp vtp vss rppd w=1u l=76.7u     $ 20 kOhm
xr3n vcn vtn vss rppd w=1u l=76.7u
xc3p vtp vss cap_cmim w=11.5u l=11.5u  $ 0.2 pF
xc3n vtn vss cap_cmim w=11.5u l=11.5u
.ends
