* clock_buffer
.subckt clock_buffer vdda vss vbn inp inn outp outn
* Self-heating is off on every HBT (selft=0), because the kit's VBIC self-heating network
* returns NaN in ngspice at some operating points and aborts the run.

* SWITCHING PAIR
* The pair sits directly on the ring nodes. Input followers would leave its tail about 0.45 V at
* -40 C and 2.375 V, while the direct pair only sees up to 0.46 V of forward base-collector bias.
* Each side is two separate Nx=1 devices because the HBT mismatch model gives every instance 10% of
* emitter area whatever its Nx. The degeneration holds the Miller load on each ring node near 20 fF.
xqa1 coln inp ea vss npn13G2 Nx=1 selft=0  $ 0.25 mA each at the crossing, below the fT peak to keep Cin low
xqa2 coln inp ea vss npn13G2 Nx=1 selft=0
xqb1 colp inn eb vss npn13G2 Nx=1 selft=0
xqb2 colp inn eb vss npn13G2 Nx=1 selft=0
xrea ea emit vss rppd w=4u l=1.3u       $ 100 Ohm, 100 mV with the whole tail on one side, well inside the 350 mV drive
xreb eb emit vss rppd w=4u l=1.3u
xrlp vdda colp vss rppd w=4u l=5.9u     $ 400 Ohm, 400 mV swing at 1.0 mA, wide for matching
xrln vdda coln vss rppd w=4u l=5.9u
xqt emit vbn emtail vss npn13G2 Nx=5 selft=0  $ 5 units, 1.0 mA
xrt emtail vss vss rppd w=5u l=4u

* OUTPUT FOLLOWERS
* Four Nx=1 instances a side, for the same matching reason as the pair
xqfp1 vdda colp outp vss npn13G2 Nx=1 selft=0
xqfp2 vdda colp outp vss npn13G2 Nx=1 selft=0
xqfp3 vdda colp outp vss npn13G2 Nx=1 selft=0
xqfp4 vdda colp outp vss npn13G2 Nx=1 selft=0
xqfn1 vdda coln outn vss npn13G2 Nx=1 selft=0
xqfn2 vdda coln outn vss npn13G2 Nx=1 selft=0
xqfn3 vdda coln outn vss npn13G2 Nx=1 selft=0
xqfn4 vdda coln outn vss npn13G2 Nx=1 selft=0
xqtp outp vbn eftp vss npn13G2 Nx=7 selft=0  $ 7 units, 1.4 mA, pulls the 170 fF stub down at 4 GHz
xrtp eftp vss vss rppd w=7u l=4u
xqtn outn vbn eftn vss npn13G2 Nx=7 selft=0
xrtn eftn vss vss rppd w=7u l=4u

* WIRE LOADS
* The input wires also carry the route on to the first divider's clock or dummy input, since the
* drawn divider's extraction stops at its own pins.
cwip inp vss 10f                        $ 50 um of M3 from the ring pin to both bases, 50 um on to the divider
cwin inn vss 10f
cwcp colp vss 5f                        $ 40 um, load and four follower bases
cwcn coln vss 5f
cwea ea vss 1f                          $ 10 um, both emitters to the degeneration
cweb eb vss 1f
cwe emit vss 2f                         $ 20 um to the tail, switching at twice the clock
cwop outp vss 3f                        $ 30 um, follower emitters to the cell edge
cwon outn vss 3f
.ends
