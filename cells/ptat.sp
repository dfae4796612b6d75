* PTAT current source, weak-inversion beta multiplier with switched NMOS sinks
.subckt ptat VDDA VSS PD IFS IN IB

* power-down inverter, long PMOS so it leaks little while PD is high
XMPDBP PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* core PMOS mirror 1:1, unit 1u/4u in strong inversion for matching, cascode 4u/0.5u in weak inversion
XMP1 A1 VGP VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMPC1 N1 VCP A1 VDDA sg13_lv_pmos w=4u l=0.5u ng=1
XMP2 A2 VGP VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMPC2 VGP VCP A2 VDDA sg13_lv_pmos w=4u l=0.5u ng=1

* 1:8 pair in weak inversion, 1.6u/0.2u units: W/L 16 keeps M1 at IC <= 0.05, and the short L keeps
* its V_GS (its own V_DS) near 0.16 V at ff and 110 C, where long NMOS have almost no threshold
XM1_1 GN GN VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM1_2 GN GN VSS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_1 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_2 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_3 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_4 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_5 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_6 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_7 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_8 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_9 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_10 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_11 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_12 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_13 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_14 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_15 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
XM2_16 D2 GN RS VSS sg13_lv_nmos w=1.6u l=0.2u ng=1
* matched cascodes hold V_DS of M2 equal to V_DS of M1 against DIBL
* Each is two stacked short devices: in power-down the VGP clamp puts the whole supply across
* the M2 cascode, and a lone 1.5u/0.13u device passed 6.5 nA there at ff and 110 C.
XMNC1A N1 VCN NC1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMNC1B NC1 VCN GN VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMNC2A VGP VCN NC2 VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMNC2B NC2 VCN D2 VSS sg13_lv_nmos w=3u l=0.13u ng=1

* R_P, 15 rppd stripes of 0.5u x 20u in series (about 155 kohm), width shared with the CTAT
XRP1 RS R1 VSS rppd w=0.5u l=20u b=0
XRP2 R1 R2 VSS rppd w=0.5u l=20u b=0
XRP3 R2 R3 VSS rppd w=0.5u l=20u b=0
XRP4 R3 R4 VSS rppd w=0.5u l=20u b=0
XRP5 R4 R5 VSS rppd w=0.5u l=20u b=0
XRP6 R5 R6 VSS rppd w=0.5u l=20u b=0
XRP7 R6 R7 VSS rppd w=0.5u l=20u b=0
XRP8 R7 R8 VSS rppd w=0.5u l=20u b=0
XRP9 R8 R9 VSS rppd w=0.5u l=20u b=0
XRP10 R9 R10 VSS rppd w=0.5u l=20u b=0
XRP11 R10 R11 VSS rppd w=0.5u l=20u b=0
XRP12 R11 R12 VSS rppd w=0.5u l=20u b=0
XRP13 R12 R13 VSS rppd w=0.5u l=20u b=0
XRP14 R13 R14 VSS rppd w=0.5u l=20u b=0
XRP15 R14 VSS VSS rppd w=0.5u l=20u b=0

* PMOS cascode bias, narrow long diode at about I_P/20, sunk by a copy of the core NMOS gate
XMBP VCP VCP VDDA VDDA sg13_lv_pmos w=0.15u l=8u ng=1
XMBPN1 VCP GN BP VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMBPN2 BP GN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* output reference, low-voltage cascode, two units of 1u/4u at I_P/2 like every output unit
* It runs at I_P rather than I_P/2 because GNR carries about 1.3 pF of output gates, and at
* I_P/2 its settling alone took 1 us after a restart.
XMP3_1 A3 VGP VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMP3_2 A3 VGP VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMPC3 GNR VCP A3 VDDA sg13_lv_pmos w=8u l=0.5u ng=1
XMNCR GNR VCN XR VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMNR_1 XR GNR VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMNR_2 XR GNR VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* core cascode bias at I_P/8: a replica of M1, 4 R_P and a stacked cascode diode like MNC2
* put D2 at GN + V(RS), so both halves of the pair see the same V_DS at every corner. The output
* cascodes share VCN, which tracks GN and keeps the output units saturated at ff and 110 C.
XMP4 VCN VGP VDDA VDDA sg13_lv_pmos w=1u l=16u ng=1
XMBCA VCN VCN XBC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBCB XBC VCN XB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRX1 XB XX1 VSS rppd w=0.5u l=80u b=0
XRX2 XX1 XX2 VSS rppd w=0.5u l=80u b=0
XRX3 XX2 XX3 VSS rppd w=0.5u l=80u b=0
XRX4 XX3 XX4 VSS rppd w=0.5u l=80u b=0
XRX5 XX4 XX5 VSS rppd w=0.5u l=80u b=0
XRX6 XX5 XX6 VSS rppd w=0.5u l=80u b=0
XRX7 XX6 XX7 VSS rppd w=0.5u l=80u b=0
XRX8 XX7 XX8 VSS rppd w=0.5u l=80u b=0
XRX9 XX8 XX9 VSS rppd w=0.5u l=80u b=0
XRX10 XX9 XX10 VSS rppd w=0.5u l=80u b=0
XRX11 XX10 XX11 VSS rppd w=0.5u l=80u b=0
XRX12 XX11 XX12 VSS rppd w=0.5u l=80u b=0
XRX13 XX12 XX13 VSS rppd w=0.5u l=80u b=0
XRX14 XX13 XX14 VSS rppd w=0.5u l=80u b=0
XRX15 XX14 XBR VSS rppd w=0.5u l=80u b=0
XMBU XBR XBR VSS VSS sg13_lv_nmos w=0.8u l=0.2u ng=1


* power-down clamps, short devices so they stay off when hot
XMOFFP VGP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMOFFC VCP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMOFFN GN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFR GNR PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFV VCN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* start-up: a PMOS copy of the core against a small NMOS copy of the output reference
XMSEN S VGP VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1
XMSNK S GNR VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMSRST S PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* S must start low on a supply ramp: a gate capacitor holds it, an off device drains it
XMSCAP VSS S VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMSLK S VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* NOR of S and PD, then invert to the injector gate; long PMOS on PD for leakage
XMNORP1 NO1 PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNORP2 NOR S NO1 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNORN1 NOR PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNORN2 NOR S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMINVP INJB NOR VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINVN INJB NOR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* two injectors, since the M2 cascode needs VCN before the core can run
* About 1 uA each: stronger ones (20 uA) held GN 0.16 V above its running level, so their
* release yanked the core, and ngspice lost the step there after a 50 us sleep.
XMINJ GN INJB VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1
XMINJC VCN INJB VDDA VDDA sg13_lv_pmos w=0.15u l=2u ng=1

* IFS sink, 16 units of I_P/2, switched at the mirror gate
* Output cascodes in weak inversion; narrower ones starve the units' V_DS at ff and 110 C.
* The on side of each switch is a transmission gate, because GNR is too low to turn a lone PMOS on.
XMSFSP GFS PD GNR VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSFST GFS PDB GNR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSFSN GFS PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCFS IFS VCN XFS VSS sg13_lv_nmos w=8u l=0.13u ng=1
XMFS_1 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_2 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_3 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_4 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_5 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_6 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_7 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_8 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_9 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_10 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_11 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_12 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_13 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_14 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_15 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMFS_16 XFS GFS VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* IN sink, 22 units of I_P/2 (K = 11), switched at the mirror gate
XMSINP GIN PD GNR VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSINT GIN PDB GNR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSINN GIN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCIN IN VCN XIN VSS sg13_lv_nmos w=12u l=0.13u ng=1
XMIN_1 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_2 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_3 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_4 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_5 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_6 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_7 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_8 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_9 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_10 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_11 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_12 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_13 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_14 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_15 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_16 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_17 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_18 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_19 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_20 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_21 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIN_22 XIN GIN VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* IB sink, 2 units of I_P/2, switched at the mirror gate
XMSIBP GIB PD GNR VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSIBT GIB PDB GNR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSIBN GIB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCIB IB VCN XIB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIB_1 XIB GIB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMIB_2 XIB GIB VSS VSS sg13_lv_nmos w=1u l=4u ng=1

.ends ptat
