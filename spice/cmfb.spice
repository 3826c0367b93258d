* cmfb
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt cmfb vdda vddd vss vcp vcn vcm_ref vwin_lo vwin_hi ib_cm force on

* BIAS
xbias_diode ib_cm ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=5 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 2 uA a unit, long for matching
xbias_nmos_feed nbias_gate ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=5 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 10 uA
xbias_nmos_diode nbias_gate nbias_gate vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ 5 uA a unit, wide for a low saturation voltage
xbias_lv_feed lv_bias_gate nbias_gate vss vss sg13_hv_nmos w=1.6u l=1u ad=0.54p as=0.54p pd=4.1u ps=4.1u   $ 2.2 to 2.7 uA over the corners, narrower than the diode
xbias_lv_diode lv_bias_gate lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ long lv device for the comparator loads

* COMMON-MODE SENSE
* Followers and the resistor tap average the lines on gates only. The tap is 210 kOhm a side so
* that the follower currents stay within 12% of each other at vd = 0.6 V. The sensed common mode
* then moves about 3 mV at the lines, and most of that is the followers' body effect, which no
* larger resistor removes. The sense has a gain of about 0.8, so comparator offsets count 1.25
* times at the lines.
xfollow_p vdda vcp sense_p vss sg13_hv_nmos w=10u l=1u m=2 ad=3.4p as=3.4p pd=21u ps=21u   $ two replica fingers, wide for a low drop at 1.05 V lines
xfollow_n vdda vcn sense_n vss sg13_hv_nmos w=10u l=1u m=2 ad=3.4p as=3.4p pd=21u ps=21u
xsink_p sense_p nbias_gate vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ 10 uA, still saturated at 0.23 V
xsink_n sense_n nbias_gate vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.7u ps=8.7u
xaverage_p sense_p sense vss rppd w=0.5u l=400u   $ 800 squares, 210 kOhm
xaverage_n sense sense_n vss rppd w=0.5u l=400u

* THRESHOLD REPLICAS
* Each replica is half a sense follower at half its current, so the gate-source drops match.
xreplica_ref vdda vcm_ref ref_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xreplica_win_lo vdda vwin_lo win_lo_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xreplica_win_hi vdda vwin_hi win_hi_s vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=21u ps=21u
xsink_ref ref_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ 5 uA
xsink_win_lo win_lo_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xsink_win_hi win_hi_s nbias_gate vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u

* OUTER WINDOW COMPARATORS
* Each output is high when the first input is below the second.
* above vwin_hi
xcomp_win_hi_tail cwh_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 4 uA
xcomp_win_hi_in1 cwh_d1 win_hi_s cwh_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u   $ weak inversion for gain
xcomp_win_hi_in2 cwh_d2 sense cwh_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_win_hi_ld1 cwh_d1 cwh_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u   $ small, keeps the first node light
xcomp_win_hi_ld2 cwh_d2 cwh_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_win_hi_gain above_win cwh_d2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ twice a load device, 4 uA at the load's drop
xcomp_win_hi_pull above_win lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ 4 uA, output swings on vddd

* below vwin_lo
xcomp_win_lo_tail cwl_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xcomp_win_lo_in1 cwl_d1 sense cwl_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_win_lo_in2 cwl_d2 win_lo_s cwl_tail vdda sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xcomp_win_lo_ld1 cwl_d1 cwl_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_win_lo_ld2 cwl_d2 cwl_d1 vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u
xcomp_win_lo_gain below_win cwl_d2 vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xcomp_win_lo_pull below_win lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* INNER WINDOW
* Read from the correction pair's own branch currents, so that the window is centred on the
* correction's zero whatever the offsets of the sense, the replicas and the pair. Each detector node
* compares five copies of one branch with two copies of the tail, from the same mirrors as the pair,
* and rises while that branch carries less than 0.4 of the tail. A gain stage inverts it onto vddd.
xdetect_above above_hv source_d vss vss sg13_hv_nmos w=2u l=4u m=5 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ five copies of the sourcing branch
xdetect_above_ref above_hv ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ two tails, 4 uA
xdetect_above_gain not_above above_hv vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xdetect_above_pull not_above lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xdetect_below below_hv sink_gate vss vss sg13_hv_nmos w=2u l=4u m=10 ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ five copies of the sinking branch
xdetect_below_ref below_hv ib_cm vdda vdda sg13_hv_pmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xdetect_below_gain not_below below_hv vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xdetect_below_pull not_below lv_bias_gate vddd vddd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* WINDOW LATCH
* The latch is released inside the window, and also whenever it is off, since the sinking detector
* then sees its branch clamped and the latch would otherwise have two states. Outside wins over both.
xoutside outside above_win below_win vddd vss sg13g2_or2_1
xinside inside_b not_above not_below vddd vss sg13g2_nand2_1
xkeep keep inside_b enable vddd vss sg13g2_and2_1
xrelease release outside keep vddd vss sg13g2_nor2_1
xhold held held_b release vddd vss sg13g2_nor2_1
xhold_b held_b outside held vddd vss sg13g2_nor2_1
xenable enable held force vddd vss sg13g2_or2_1
xenable_b enable_b enable vddd vss sg13g2_inv_1
xon_buffer on enable vddd vss sg13g2_buf_1

* LEVEL SHIFTER
xshift_down_1 enable_hv_b enable vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ overpowers the pmos at vddd = 1.14 V
xshift_down_2 enable_hv enable_b vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xshift_up_1 enable_hv_b enable_hv vdda vdda sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u   $ weak
xshift_up_2 enable_hv enable_hv_b vdda vdda sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.7u ps=1.7u

* CORRECTION TRANSCONDUCTOR
* The pair stays biased while off, so that switching moves neither its common source nor the
* sense and vcm_ref replica nodes that its gates hang on.
xgm_tail gm_tail ib_cm vdda vdda sg13_hv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 2 uA, so 0.7 uA a line at full steering
xgm_in_sense source_d sense gm_tail vdda sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.7u ps=32.7u   $ wide, so the inner window is about 25 mV at the lines
xgm_in_ref sink_gate ref_s gm_tail vdda sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* SOURCING PATH
xsource_diode source_d source_d vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ long, as the line mirrors
xsource_turn source_pgate source_d vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ 1:1
xsource_pdiode source_pgate source_pgate vdda vdda sg13_hv_pmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xsource_p vcp source_pgate vdda vdda sg13_hv_pmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u   $ 0.35 of the diode, long against the line swing
xsource_n vcn source_pgate vdda vdda sg13_hv_pmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u

* SINKING PATH
xsink_diode sink_gate sink_gate vss vss sg13_hv_nmos w=2u l=4u m=2 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xsink_line_p vcp sink_gate vss vss sg13_hv_nmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u   $ 0.35 of the diode
xsink_line_n vcn sink_gate vss vss sg13_hv_nmos w=1.4u l=4u ad=0.48p as=0.48p pd=3.5u ps=3.5u

* OFF CLAMPS
* Both line mirrors have their gates clamped to the rails while off, so the line devices see zero
* gate drive and no series switch sits on the lines to share charge with them. The sinking clamp
* takes the pair's branch current meanwhile.
xclamp_sink sink_gate enable_b vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u   $ small, holds the gate at 2 uA
xclamp_pgate source_pgate enable_hv vdda vdda sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
.ends
