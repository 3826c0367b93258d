* loop_filter
.subckt loop_filter vcp vcn vtp vtn vss
* ZERO BRANCH
* Each half sees R = 10 kOhm and C1 = 45 pF: 15 pF to vss plus twice the 15 pF floating capacitor
xr1p vcp zp vss rppd w=1u l=38.2u      $ 260 Ohm/sq x 38.2 + contacts = 10.0 kOhm
xc1 zp zn cap_cmim w=100u l=100u       $ 15 pF floating, 30 pF per half
xr1n zn vcn vss rppd w=1u l=38.2u      $ 10.0 kOhm

* COMMON-MODE CAPACITORS
* The pump leaves about 0.7 fC of common-mode charge on each line per locked cycle. With 1.3 pF of
* common mode the lines fell 50 to 130 mV/us and crossed the CMFB window within a microsecond, so
* 15 pF a line holds the drift to a few mV/us while keeping 45 pF per half.
xc1p zp vss cap_cmim w=100u l=100u     $ 15 pF
xc1n zn vss cap_cmim w=100u l=100u     $ 15 pF

* RIPPLE CAPACITORS
xc2p vcp vss cap_cmim w=24.5u l=24.5u  $ C2 = 0.9 pF per line, C1/C2 = 50
xc2n vcn vss cap_cmim w=24.5u l=24.5u

* THIRD POLE
* 20 kOhm with 0.2 pF plus about 45 fF of the ring's control gates puts the pole near 30 MHz
xr3p vcp vtp vss rppd w=1u l=76.7u     $ 20 kOhm
xr3n vcn vtn vss rppd w=1u l=76.7u
xc3p vtp vss cap_cmim w=11.5u l=11.5u  $ 0.2 pF
xc3n vtn vss cap_cmim w=11.5u l=11.5u
.ends
