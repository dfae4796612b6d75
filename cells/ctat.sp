* CTAT source, I_C = gain x V_BE / R_C sunk at IFS
.subckt ctat VDDA VSS PD IFS

* power-down inverter
XIPD pdb PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XINPD pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* pmos mirror
* The cascode gates sit on pgate, so the diode units and the resistor feed units keep the same
* V_SD at any supply. The cascodes are wide to stay in weak inversion, which leaves the units
* about 0.17 V and the base feed 0.24 V of headroom at ss, 1.08 V, -20 C.
* diode, 2 units of w=1u l=4u at 0.45 uA each
XMP0a mid_diode pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMP0b mid_diode pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMC0 pgate pgate mid_diode VDDA sg13_lv_pmos w=16u l=0.5u ng=2
* collector feed, 1 unit
* No cascode here. Its current only sets V_BE through a logarithm, and a cascode would take
* headroom from the collector node.
XMP1 coll pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
* resistor feed, 2 units
XMP2a mid_base pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMP2b mid_base pgate VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMC2 base pgate mid_base VDDA sg13_lv_pmos w=16u l=0.5u ng=2

* vbe core
* Nx=8 at 0.45 uA, low density for a steeper CTAT slope. Self-heating is off
* because it is negligible at 0.3 uW and its thermal node stalls the operating point.
XQ1 coll base VSS VSS npn13G2 Nx=8 selft=0
* R_C about 650k in 8 equal segments, same width as the PTAT resistor
XRC1 base rc1 VSS rppd w=0.5u l=160u b=0
XRC2 rc1 rc2 VSS rppd w=0.5u l=160u b=0
XRC3 rc2 rc3 VSS rppd w=0.5u l=160u b=0
XRC4 rc3 rc4 VSS rppd w=0.5u l=160u b=0
XRC5 rc4 rc5 VSS rppd w=0.5u l=160u b=0
XRC6 rc5 rc6 VSS rppd w=0.5u l=160u b=0
XRC7 rc6 rc7 VSS rppd w=0.5u l=160u b=0
XRC8 rc7 VSS VSS rppd w=0.5u l=160u b=0

* miller compensation, collector to base
* about 0.5 pF
XCM coll comp cap_cmim w=18u l=18u
* nulling resistor, 150k puts the zero in the left half-plane
XRZ comp base VSS rppd w=0.5u l=300u b=0

* loop nmos, 2 units of w=0.3u l=16u, long for matching and a high gate voltage
XMN1a refmid coll VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMN1b refmid coll VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
* cascode at the output cascode's current density, L = 1 um like it
XMN1c pgate coll refmid VSS sg13_lv_nmos w=6u l=1u ng=1

* output gate switch, on rail is the loop nmos gate
XSWP outgate PD coll VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XSWN outgate pdb coll VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSWOFF outgate PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output mirror, 13 units against 2 in the loop; the count sets the gain, chosen for the straightest code with K = 11
XMO1 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO2 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO3 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO4 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO5 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO6 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO7 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO8 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO9 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO10 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO11 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO12 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
XMO13 outmid outgate VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
* cascode, wide for weak inversion
* L = 1 um because the loop and output units run just below saturation, so their ratio follows
* the two cascode sources, and at L = 0.5 um those drifted apart with the supply.
XMOC IFS outgate outmid VSS sg13_lv_nmos w=40u l=1u ng=4

* start-up
* long pull-up, about 240 nA; at 60 nA the injector gate rose so slowly that the start
* took 2 us after release at ss_cold
XSUP kick PD VDDA VDDA sg13_lv_pmos w=0.15u l=25u ng=1
* short for a high threshold, so the injector stays on until the base is up
XSUN kick base VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* injector from the mirror gate into the collector node. It is stacked so that
* its leakage stays far below 0.1% of the core current at 110 C.
XSUI pgate kick stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSUI2 stack kick coll VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSUOFF kick PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* power-down clamps
XPDG pgate pdb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XPDC coll PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPDB base PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ctat
