* bias
.subckt bias vdda vddd vss pd vbn ib_cp ib_cm ib_vco vcm_ref vpre_lo vpre_hi vwin_lo vwin_hi
* Self-heating is off on every HBT (selft=0), because the kit's VBIC self-heating network
* returns NaN in ngspice at some operating points and aborts the run.

* POWER-DOWN LEVEL SHIFT
xinvp pdb_lv pd vddd vddd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; minimum inverter, drives two gates
xinvn pdb_lv pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlsn1 pdb_hv pd vss vss sg13_hv_nmos w=8u l=0.45u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; must overpower the latch pmos at vddd 1.14 V
xlsn2 pd_hv pdb_lv vss vss sg13_hv_nmos w=8u l=0.45u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; as xlsn1
xlsp1 pdb_hv pd_hv vdda vdda sg13_hv_pmos w=0.5u l=0.9u ad=0.3p as=0.3p pd=2.2u ps=2.2u  ; latch, about 10 uA, so that no leakage path can hold the cell in power-down
xlsp2 pd_hv pdb_hv vdda vdda sg13_hv_pmos w=0.5u l=0.9u ad=0.3p as=0.3p pd=2.2u ps=2.2u  ; as xlsp1
* The core's pmos power-down switches are driven by this inverter rather than by the latch. Gmin stepping
* from nothing held the latch output pdb_hv, behind its 10 uA pmos, near 1 V down to a few uS, which left the
* core half off and ended at a turning point in decks that load the outputs with the pump, filter and ring.
xsbp pdb_sw pd_hv vdda vdda sg13_hv_pmos w=2u l=0.45u ad=1.2p as=1.2p pd=5.2u ps=5.2u  ; strong, so no node conductance holds the switches on
xsbn pdb_sw pd_hv vss vss sg13_hv_nmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u

* BANDGAP CORE
* Every core pmos is the 10 uA unit with W/L 2, which leaves headroom at -40 C and vdda 2.375 V.
* Each branch is four copies of the 10 uA cell, which puts a quarter of the core's own noise power on vbg.
* The copies keep every current density, so vbg and its trim over temperature are unchanged.
xmdrv core_gate amp_out vss vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; same density as xmn4, so no systematic offset
xmpg core_gate core_gate vdda vdda sg13_hv_pmos w=4u l=2u m=4 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; four units
xmpa node_a core_gate vdda vdda sg13_hv_pmos w=4u l=2u m=4 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; four units, 40 uA
xmpb node_b core_gate vdda vdda sg13_hv_pmos w=4u l=2u m=4 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; four units, 40 uA
xmpc vbg core_gate vdda vdda sg13_hv_pmos w=4u l=2u m=4 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; four units, 40 uA
xqa node_a node_a vss vss npn13G2 Nx=4 selft=0  ; reference emitters
xqb1 node_b_e node_b_e vss vss npn13G2 Nx=8 selft=0  ; 4:32 gives 54 mV of delta VBE
xqb2 node_b_e node_b_e vss vss npn13G2 Nx=8 selft=0
xqb3 node_b_e node_b_e vss vss npn13G2 Nx=8 selft=0
xqb4 node_b_e node_b_e vss vss npn13G2 Nx=8 selft=0
xrb node_b node_b_e vss rppd w=1u l=21.25u m=4  ; 5.5 kOhm each, 40 uA from delta VBE
xqc vbg_e vbg_e vss vss npn13G2 Nx=4 selft=0  ; matches xqa
xrc vbg vbg_e vss rppd w=1u l=123u m=4  ; 31.7 kOhm each, ratio to xrb trimmed for a flat vbg from -40 to 125 C
xcbg vbg vss cap_cmim w=40u l=40u  ; 2.4 pF, filters the amplifier input of the V-to-I, pole near 8 MHz against xrc

* CORE AMPLIFIER
* The input pair is pmos because node_a sits between 0.6 and 0.8 V.
* The amplifier's input noise reaches vbg about six times larger (xrc over xrb), and from there every tail
* on vbn and every reference current. An 80 uA tail and a wide pair keep that noise low.
xmpt amp_tail core_gate vdda vdda sg13_hv_pmos w=4u l=2u m=8 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; eight units, 80 uA tail
* A trickle of about 1 uA keeps the amplifier biased in the zero-current state. Without it the operating point fails to converge at the slow corner.
xmtk amp_tail pd_hv vdda vdda sg13_hv_pmos w=0.5u l=20u ad=0.3p as=0.3p pd=2.2u ps=2.2u  ; long for about 1 uA
xmi1 amp_mirror node_a amp_tail vdda sg13_hv_pmos w=128u l=2u ad=76.8p as=76.8p pd=257.2u ps=257.2u  ; wide for gm and low offset, and for its area against flicker
xmi2 amp_out node_b amp_tail vdda sg13_hv_pmos w=128u l=2u ad=76.8p as=76.8p pd=257.2u ps=257.2u  ; as xmi1
xmn3 amp_mirror amp_mirror vss vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; 40 uA at the density of xmdrv
xmn4 amp_out amp_mirror vss vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; as xmn3
xcamp amp_out vss cap_cmim w=20u l=20u  ; 0.6 pF dominant pole, no peaking at the fast corner with the faster pair

* START-UP
* The sense copy lifts node start to the rail once the core conducts, which turns the injector off.
xmps start core_gate vdda vdda sg13_hv_pmos w=4u l=2u ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; unit, ten times the pull-down
xmsw start pdb_lv vss vss sg13_hv_nmos w=0.5u l=10u ad=0.3p as=0.3p pd=2.2u ps=2.2u  ; about 1 uA from its 1.2 V gate
xmsi amp_out start vdda vdda sg13_hv_pmos w=1u l=4u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; long to limit the overshoot after release

* CORE POWER-DOWN
xmpx start pdb_sw vdda vdda sg13_hv_pmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; switch
xmpy core_gate pdb_sw vdda vdda sg13_hv_pmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; switch
xmny amp_out pd_hv vss vss sg13_hv_nmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; switch

* NMOS BIAS LINE
xmpn nbias core_gate vdda vdda sg13_hv_pmos w=4u l=2u ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; unit
xmnb nbias nbias vss vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; wide, so the V-to-I tail keeps headroom under vbg

* V-TO-I
* The amplifier holds the ladder tap vtoi_sense at vbg, so the ladder current and every copy of vtoi_gate is vbg over rppd.
xmn5 vtoi_tail nbias vss vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; 10 uA tail
xmi3 vtoi_mirror vtoi_sense vtoi_tail vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; wide for low offset and headroom
xmi4 vtoi_gate vbg vtoi_tail vss sg13_hv_nmos w=8u l=2u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; as xmi3
xmp6 vtoi_mirror vtoi_mirror vdda vdda sg13_hv_pmos w=2u l=2u ad=1.2p as=1.2p pd=5.2u ps=5.2u  ; 5 uA at the density of the output units
xmp7 vtoi_gate vtoi_mirror vdda vdda sg13_hv_pmos w=2u l=2u ad=1.2p as=1.2p pd=5.2u ps=5.2u  ; as xmp6
xcvi vtoi_gate vdda cap_cmim w=26u l=26u  ; 1 pF dominant pole, slews 1.2 V in 0.2 us after release
xmpv vpre_hi vtoi_gate vdda vdda sg13_hv_pmos w=4u l=2u m=10 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; ten units, 100 uA ladder current
xmpz vtoi_gate pdb_sw vdda vdda sg13_hv_pmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; power-down switch

* REFERENCE CURRENT SINKS
* Degeneration of 0.3 V on rppd keeps each sink within 1% from 0.8 V to vdda - 0.3 V at the port.
xmpi sink_gate vtoi_gate vdda vdda sg13_hv_pmos w=4u l=2u m=2 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; two units, 20 uA
xmnd sink_gate sink_gate sink_ref vss sg13_hv_nmos w=8u l=4u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; long for output resistance
xrd sink_ref vss vss rppd w=1u l=58u  ; 15 kOhm
xmvco ib_vco sink_gate sink_vco vss sg13_hv_nmos w=8u l=4u ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; copy of xmnd, 20 uA
xrvco sink_vco vss vss rppd w=1u l=58u  ; as xrd
xmcp ib_cp sink_gate sink_cp vss sg13_hv_nmos w=4u l=4u ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; half of xmnd, 10 uA
xrcp1 sink_cp sink_cp_mid vss rppd w=1u l=58u  ; two of xrd in series
xrcp2 sink_cp_mid vss vss rppd w=1u l=58u
xmcm ib_cm sink_gate sink_cm vss sg13_hv_nmos w=4u l=4u ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; half of xmnd, 10 uA
xrcm1 sink_cm sink_cm_mid vss rppd w=1u l=58u  ; two of xrd in series
xrcm2 sink_cm_mid vss vss rppd w=1u l=58u
xmnz sink_gate pd_hv vss vss sg13_hv_nmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; power-down switch

* TAIL BIAS VBN
* xqr and xrr are exactly the unit tail, so every tail on vbn copies its 200 uA.
xmpr replica_c vtoi_gate vdda vdda sg13_hv_pmos w=4u l=2u m=20 ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; twenty units, 200 uA
xqr replica_c vbn replica_e vss npn13G2 Nx=1 selft=0  ; unit tail
xrr replica_e vss vss rppd w=1u l=4u  ; unit tail
xqf follower_c replica_c vbn vss npn13G2 Nx=2 selft=0  ; carries up to 300 uA of tail base current
xrf vdda follower_c vss rppd w=1u l=4u  ; keeps xqf below 1.6 V collector-emitter at the fast corner
xmnf vbn nbias vss vss sg13_hv_nmos w=8u l=2u m=10 ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; ten times xmnb, 100 uA follower bias
xcrc replica_c vss cap_cmim w=45u l=45u  ; 3 pF dominant pole of the replica loop
xcvbn vbn vss cap_cmim w=60u l=60u m=2  ; 10.8 pF against base charge kicks
xmnr replica_c pd_hv vss vss sg13_hv_nmos w=1u l=0.45u ad=0.6p as=0.6p pd=3.2u ps=3.2u  ; power-down switch
xmnv vbn pd_hv vss vss sg13_hv_nmos w=4u l=0.45u ad=2.4p as=2.4p pd=9.2u ps=9.2u  ; discharges the 10.8 pF in pd

* REFERENCE LADDER
* The loop holds every tap at low frequency. Above the loop bandwidth each tap sees the ladder below it (source resistance in brackets).
xrl7 vpre_hi vwin_hi vss rppd w=1u l=7.51u  ; 2.0 kOhm, vpre_hi 1.75 V (17.5 kOhm)
xrl6 vwin_hi tap_hi vss rppd w=1u l=2.65u  ; 0.75 kOhm, vwin_hi 1.55 V (15.5 kOhm)
xrl5 tap_hi vcm_ref vss rppd w=1u l=0.70u  ; 0.25 kOhm
xrl4 vcm_ref tap_lo vss rppd w=1u l=0.70u  ; 0.25 kOhm, vcm_ref 1.45 V (14.5 kOhm)
xrl3 tap_lo vwin_lo vss rppd w=1u l=2.65u  ; 0.75 kOhm
xrl2 vwin_lo vpre_lo vss rppd w=1u l=7.51u  ; 2.0 kOhm, vwin_lo 1.35 V (13.5 kOhm)
xrl1 vpre_lo vtoi_sense vss rppd w=1u l=3.92u  ; 1.08 kOhm, vpre_lo 1.15 V (11.5 kOhm)
xrl0 vtoi_sense vss vss rppd w=1u l=40.33u  ; 10.43 kOhm, vbg over it sets 100 uA
.ends
