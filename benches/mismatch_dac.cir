* DAC with its sources and dac_ref, bits off; ammeters in each bit's drain, the bank and both sinks
VDDA vdda 0 {vdd}
VPD pd 0 0
VB b 0 0
Xptat vdda 0 pd ptat_fs numerator ib ptat
VPFS ptat_fs dref 0
Xctat vdda 0 pd ctat_fs ctat
VCFS ctat_fs dref 0
Xref vdda 0 pd gref dref dac_ref
* The bank's drain has its own ammeter, so the bits can be held to the bank's current
* rather than to the sinks', which dac_ref's own mismatch moves by a few percent.
Xarray vdda gref bank g0 g1 g2 g3 g4 g5 g6 g7 g8 a0 a1 a2 a3 a4 a5 a6 a7 a8 dac_array
VBANK bank dref 0
VM0 a0 d0 0
VM1 a1 d1 0
VM2 a2 d2 0
VM3 a3 d3 0
VM4 a4 d4 0
VM5 a5 d5 0
VM6 a6 d6 0
VM7 a7 d7 0
VM8 a8 d8 0
Xswitch vdda 0 pd gref dref b b b b b b b b b g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 out dac_switch

* numerator and DAC output held near the sum-node level
VOUT out 0 0.5
VNUM numerator 0 0.5
XIBL ib ib vdda vdda sg13_lv_pmos w=2u l=2u
