* Phorvo top: sources, DAC, switch and comparator on one supply

.subckt phorvo VDDA VDDD VSS PD CLK B0 B1 B2 B3 B4 B5 B6 B7 B8 CMP

* sources
Xptat VDDA VSS PD dref sum ib ptat
Xctat VDDA VSS PD dref ctat

* DAC
Xref VDDA VSS PD gref dref dac_ref
Xarray VDDA gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch VDDA VSS PD gref dref B0 B1 B2 B3 B4 B5 B6 B7 B8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 sum dac_switch

* comparator, preset while CLK is high
XCK1N clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCK1P clkb CLK VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XCK2N pre clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCK2P pre clkb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
Xcmp VDDA VSS PD pre ib sum CMP comparator

* estimated wire loads until the array is drawn
Cw_gref gref VSS 150f
Cw_dref dref VSS 80f
Cw_sum sum VSS 60f
Cw_ib ib VSS 20f
Cw_g0 g0 VSS 20.1f
Cw_g1 g1 VSS 20.2f
Cw_g2 g2 VSS 20.4f
Cw_g3 g3 VSS 20.8f
Cw_g4 g4 VSS 21.6f
Cw_g5 g5 VSS 23.2f
Cw_g6 g6 VSS 26.4f
Cw_g7 g7 VSS 32.8f
Cw_g8 g8 VSS 45.6f
Cw_d0 d0 VSS 20.1f
Cw_d1 d1 VSS 20.2f
Cw_d2 d2 VSS 20.4f
Cw_d3 d3 VSS 20.8f
Cw_d4 d4 VSS 21.6f
Cw_d5 d5 VSS 23.2f
Cw_d6 d6 VSS 26.4f
Cw_d7 d7 VSS 32.8f
Cw_d8 d8 VSS 45.6f

.ends phorvo
