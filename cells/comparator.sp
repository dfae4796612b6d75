* Class-AB current comparator: Traff-style input stage, preset decision node
.subckt comparator VDDA VSS PD PRE IB IN OUT

* control gates
* PREB is NOR(PRE, PD) and the first NOR takes PD as well, because the clock keeps running
* in power-down and would otherwise charge our own nodes at every edge.
XMpdbp PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 $ long, low leakage in power-down
XMpdbn PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMpreb_pd PREBX PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 $ long, a short PMOS leaks 9 nA/um hot
XMpreb_p PREB PRE PREBX VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMpreb_n PREB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ short, short NMOS leaks least
XMpreb_npd PREB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* delayed preset
* The sequencer samples OUT on the clock edge that starts the preset, and the preset lifted OUT
* about 0.1 ns after that edge at ff_hot. A weak pull-up into a gate capacitor holds the start of
* the preset off by a few ns, so OUT keeps its decision through the edge; the end of the preset
* goes through the short pull-down and is not delayed. PREB is low in power-down, so the running
* clock does not toggle these nodes, and the capacitor is a PMOS on VDDA, because a 1 um2 gate
* with the supply across it leaked 6 nA at ff_hot.
XMdly_p PRED PREB VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, sets the delay
XMdly_n1 PRED PREB DLYM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked, off in power-down
XMdly_n2 DLYM PREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMdly_cap VDDA PRED VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 $ about 15 fF, no field across it in power-down
XMdlyb_p PREBD PRED VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long, off in power-down
XMdlyb_n PREBD PRED VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* bias from IB
XMbias1 IB IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1 $ 4-unit diode, long L for matching
XMbias2 IB IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1
XMbias3 IB IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1
XMbias4 IB IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1
XMbias_off IB PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch

XMbn_src BN IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1 $ 1 unit, IB/4
XMbn_diode1 BN BN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 $ long L for matching
XMbn_diode2 BN BN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMbn_off BN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch

* inverting gain stage
* The input device runs in strong inversion at IB, a PTAT current, so its V_GS (the rest level
* of IN) rises with temperature: 0.54 V at ss, -20 C and 0.64 V at ss, 110 C. It is wide enough
* that the numerator's cascode keeps about 80 mV under IN when cold. At ss, 1.08 V and above
* about 90 C the bit cascodes above IN run with only 30 to 40 mV, so the decision relies on IN
* being still by then. IB into GN lets GN cross the class-AB dead band early in the preset.
XMamp GN IN VSS VSS sg13_lv_nmos w=0.4u l=10u ng=1 $ strong inversion
XMload1 GN IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1 $ 4 units, IB
XMload2 GN IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1
XMload3 GN IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1
XMload4 GN IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1
XMgn_off GN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch

* class-AB level shift from GN down to GP
* The shift copies the follower pair (same W/L, same body bias), so the quiescent current
* of the followers tracks the sink current. The follower form (drain on VDDA) instead of a
* diode keeps its gate below its source in power-down, so the stack does not leak.
XMshift_n VDDA GN SHX VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ replica of the NMOS followers
XMshift_p GP GP SHX SHX sg13_lv_pmos w=12u l=0.3u ng=1 $ replica of the PMOS followers
XMbypass GP GN GP VSS sg13_lv_nmos w=8u l=8u ng=1 $ about 0.5 pF gate cap, GP follows GN at speed
XMshift_sink1 GP BN SINKM VSS sg13_lv_nmos w=0.3u l=5u ng=1 $ stacked, about 30 nA, low leakage
XMshift_sink2 SINKM BN VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1
XMgp_off GP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch

* source followers on IN, main and sense
XMfn VDDA GN IN VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ short, sources 10 uA at ss_cold
XMfn_sense SN GN IN VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ equal to main, offsets its lower V_DS
XMfp VSS GP IN IN sg13_lv_pmos w=8u l=0.3u ng=1 $ own well, sinks 4 uA at ss_cold
XMfp_sense SP GP IN IN sg13_lv_pmos w=4u l=0.3u ng=1 $ one third of the sink

* sense mirrors onto DEC, 1:3
* Small, short-ish diodes keep V_GS above 4 kT/q at nanoampere currents at 110 C, so
* the copies stay accurate near the trip point.
XMsn_diode SN SN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 $ high V_T, low capacitance
XMsn_out1 DEC SN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1
XMsn_out2 DEC SN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1
XMsn_out3 DEC SN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1
XMsn_off SN PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 $ long, its leak would offset the trip
XMsp_diode SP SP VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 $ high V_T, low capacitance
XMsp_out1 DEC SP VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsp_out2 DEC SP VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsp_out3 DEC SP VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMsp_off SP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch

* first gain stage, input and output shorted while PRE is high
XMstarve AMP1 IB VDDA VDDA sg13_lv_pmos w=0.5u l=2u ng=1 $ 1 unit, IB/4
XMgain1 AMP1 DEC VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak inversion, high gain
XMaz_n DEC PRED AMP1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, small charge injection
XMaz_p DEC PREBD AMP1 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum
XMdec_off DEC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch
XMamp1_off AMP1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch

* NOR of AMP1, the delayed preset and PD
* AMP1 sits mid-rail after the preset, so the long PMOS limits the crowbar current.
XMn2_pd N2Y PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 $ long, low leakage in power-down
XMn2_pa N2X AMP1 N2Y VDDA sg13_lv_pmos w=0.3u l=1u ng=1 $ long, crowbar limit
XMn2_pb N2 PRED N2X VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
XMn2_na N2 AMP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMn2_nb N2 PRED VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMn2_npd N2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* output NOR with PD
XMo_pa OX N2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 $ stacked pull-up, 2x
XMo_pb OUT PD OX VDDA sg13_lv_pmos w=0.6u l=0.3u ng=1 $ L = 0.3 um, a short PMOS leaks 9 nA/um hot
XMo_na OUT N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 2x minimum
XMo_nb OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends comparator
