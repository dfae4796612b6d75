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

* estimated loads of the wires between blocks; the array's own wiring comes from its layout
Cw_sum sum VSS 60f
Cw_ib ib VSS 20f

.ends phorvo
