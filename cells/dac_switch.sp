* Gate drivers, cascodes and bank link of the switched-current-mirror DAC

.subckt dac_switch VDDA VSS PD GREF DREF B0 B1 B2 B3 B4 B5 B6 B7 B8 G0 G1 G2 G3 G4 G5 G6 G7 G8 D0 D1 D2 D3 D4 D5 D6 D7 D8 OUT

* Every device that is off in power-down with the full supply across it is a long PMOS or a
* stack of two short NMOS. A short PMOS leaks about 10 nA/um and a lone short NMOS about 1.3 nA
* when hot, which summed over nine bits was most of the DAC's sleep current.

* power-down rail
XPDI pdn PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down; it drives the gates of XGUP and XBNS
XPDP pdn PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u

* GREF to VDDA in power-down, so the bank and every unit are off
* dac_ref drives GREF and holds DREF, so there is no bank link here.
XGUP GREF pdn VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* cascode bias from an eight-unit bank copy, segmented like the units
XBCA bn1 GREF bcs VDDA sg13_lv_pmos w=1.2u l=11u
XBCB bcs GREF VDDA VDDA sg13_lv_pmos w=1.2u l=11u
* The mirror is long for matching (at 0.3/0.13 um one sample in 30 moved VCP by 87 mV). A long
* NMOS passes tens of nA at V_GS = 0 when hot, so a short switch opens its output in
* power-down, where it would be the only path out of VCP.
XBN1 bn1 bn1 VSS VSS sg13_lv_nmos w=1u l=8u
XBNS VCP pdn bns VSS sg13_lv_nmos w=0.3u l=0.13u
XBN2 bns bn1 VSS VSS sg13_lv_nmos w=1u l=8u
* weak diode, W/L a fortieth of the unit's, sets the unit V_SD near 0.3 V
XBD VCP VCP VDDA VDDA sg13_lv_pmos w=1.6u l=60u
* MOS reservoir on VCP takes the cascode-gate charge of each switching bit. It is 100 um2,
* because twice that left VCP drifting through the first trials after a wake.
XBR VDDA VCP VDDA VDDA sg13_lv_pmos w=5u l=20u ng=2

* bit 0, 1 units
XI0N b0n B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI0P b0n B0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN0A e0 b0n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN0B e0 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN0C e0 b0n n0s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN0D n0s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE0N e0n e0 e0m VSS sg13_lv_nmos w=0.15u l=0.13u
XE0M e0m e0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE0P e0n e0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 1-unit gate load
XG0U G0 e0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XG0N G0 e0 GREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG0P G0 e0n GREF VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* cascode gate: VCP when on, VDDA when off
XC0U C0 e0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC0N C0 e0 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC0P C0 e0n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode, 0.11 um a unit (the LSB at minimum width), in its own
* n-well on D_k. Tying the well to the source takes the well-to-drain and
* well-to-source gate-edge junction leakage of an off cascode out of the sum node.
XK0 OUT C0 D0 D0 sg13_lv_pmos w=0.15u l=0.13u ng=1

* bit 1, 2 units
XI1N b1n B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI1P b1n B1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN1A e1 b1n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN1B e1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN1C e1 b1n n1s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN1D n1s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE1N e1n e1 e1m VSS sg13_lv_nmos w=0.15u l=0.13u
XE1M e1m e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE1P e1n e1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 2-unit gate load
XG1U G1 e1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XG1N G1 e1 GREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG1P G1 e1n GREF VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* cascode gate: VCP when on, VDDA when off
XC1U C1 e1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC1N C1 e1 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC1P C1 e1n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D1
XK1 OUT C1 D1 D1 sg13_lv_pmos w=0.22u l=0.13u ng=1

* bit 2, 4 units
XI2N b2n B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI2P b2n B2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN2A e2 b2n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2B e2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN2C e2 b2n n2s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN2D n2s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE2N e2n e2 e2m VSS sg13_lv_nmos w=0.15u l=0.13u
XE2M e2m e2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE2P e2n e2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 4-unit gate load
XG2U G2 e2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XG2N G2 e2 GREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG2P G2 e2n GREF VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* cascode gate: VCP when on, VDDA when off
XC2U C2 e2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC2N C2 e2 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC2P C2 e2n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D2
XK2 OUT C2 D2 D2 sg13_lv_pmos w=0.44u l=0.13u ng=1

* bit 3, 8 units
XI3N b3n B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI3P b3n B3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN3A e3 b3n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN3B e3 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN3C e3 b3n n3s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN3D n3s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE3N e3n e3 e3m VSS sg13_lv_nmos w=0.15u l=0.13u
XE3M e3m e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE3P e3n e3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 8-unit gate load
XG3U G3 e3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XG3N G3 e3 GREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG3P G3 e3n GREF VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* cascode gate: VCP when on, VDDA when off
XC3U C3 e3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC3N C3 e3 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC3P C3 e3n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D3
XK3 OUT C3 D3 D3 sg13_lv_pmos w=0.88u l=0.13u ng=1

* bit 4, 16 units
XI4N b4n B4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI4P b4n B4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN4A e4 b4n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN4B e4 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN4C e4 b4n n4s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN4D n4s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE4N e4n e4 e4m VSS sg13_lv_nmos w=0.15u l=0.13u
XE4M e4m e4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE4P e4n e4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 16-unit gate load
XG4U G4 e4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XG4N G4 e4 GREF VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XG4P G4 e4n GREF VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
* cascode gate: VCP when on, VDDA when off
XC4U C4 e4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC4N C4 e4 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC4P C4 e4n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D4
XK4 OUT C4 D4 D4 sg13_lv_pmos w=1.76u l=0.13u ng=1

* bit 5, 32 units
XI5N b5n B5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI5P b5n B5 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN5A e5 b5n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN5B e5 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN5C e5 b5n n5s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN5D n5s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE5N e5n e5 e5m VSS sg13_lv_nmos w=0.15u l=0.13u
XE5M e5m e5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE5P e5n e5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 32-unit gate load
XG5U G5 e5 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XG5N G5 e5 GREF VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XG5P G5 e5n GREF VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
* cascode gate: VCP when on, VDDA when off
XC5U C5 e5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC5N C5 e5 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC5P C5 e5n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D5
XK5 OUT C5 D5 D5 sg13_lv_pmos w=3.52u l=0.13u ng=2

* bit 6, 64 units
XI6N b6n B6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI6P b6n B6 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN6A e6 b6n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN6B e6 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN6C e6 b6n n6s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN6D n6s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE6N e6n e6 e6m VSS sg13_lv_nmos w=0.15u l=0.13u
XE6M e6m e6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE6P e6n e6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 64-unit gate load
XG6U G6 e6 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=2
XG6N G6 e6 GREF VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XG6P G6 e6n GREF VDDA sg13_lv_pmos w=2.4u l=0.13u ng=2
* cascode gate: VCP when on, VDDA when off
XC6U C6 e6 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC6N C6 e6 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC6P C6 e6n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D6
XK6 OUT C6 D6 D6 sg13_lv_pmos w=7.04u l=0.13u ng=4

* bit 7, 128 units
XI7N b7n B7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI7P b7n B7 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN7A e7 b7n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN7B e7 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN7C e7 b7n n7s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN7D n7s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE7N e7n e7 e7m VSS sg13_lv_nmos w=0.15u l=0.13u
XE7M e7m e7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE7P e7n e7 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 128-unit gate load
XG7U G7 e7 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u ng=4
XG7N G7 e7 GREF VSS sg13_lv_nmos w=4.8u l=0.13u ng=4
XG7P G7 e7n GREF VDDA sg13_lv_pmos w=4.8u l=0.13u ng=4
* cascode gate: VCP when on, VDDA when off
XC7U C7 e7 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC7N C7 e7 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC7P C7 e7n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D7
XK7 OUT C7 D7 D7 sg13_lv_pmos w=14.08u l=0.13u ng=8

* bit 8, 256 units
XI8N b8n B8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* long, off in power-down with the bit held high
XI8P b8n B8 VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XN8A e8 b8n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN8B e8 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN8C e8 b8n n8s VDDA sg13_lv_pmos w=0.6u l=0.13u
* long, off in power-down
XN8D n8s PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
* stacked pull-down, off in power-down
XE8N e8n e8 e8m VSS sg13_lv_nmos w=0.15u l=0.13u
XE8M e8m e8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XE8P e8n e8 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* SCM gate: GREF when on, VDDA when off; TG sized for the 256-unit gate load
XG8U G8 e8 VDDA VDDA sg13_lv_pmos w=9.6u l=0.13u ng=8
XG8N G8 e8 GREF VSS sg13_lv_nmos w=9.6u l=0.13u ng=8
XG8P G8 e8n GREF VDDA sg13_lv_pmos w=9.6u l=0.13u ng=8
* cascode gate: VCP when on, VDDA when off
XC8U C8 e8 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC8N C8 e8 VCP VSS sg13_lv_nmos w=0.3u l=0.13u
XC8P C8 e8n VCP VDDA sg13_lv_pmos w=0.3u l=0.13u
* weak-inversion cascode in its own n-well on D8
XK8 OUT C8 D8 D8 sg13_lv_pmos w=28.16u l=0.13u ng=16

.ends dac_switch
