* the sources on their real load: dac_ref holding DREF under the bank, every bit from VB, the
* DAC's output and the numerator held near the sum-node level, IB on a PMOS diode
VDDA vdda 0 {supply}
VPD pd 0 {release}
VB b 0 {bits}

Xptat vdda 0 pd dref ptat_in ptat_ib ptat
VPIN ptat_in 0 0.5
VPIB ptat_bias ptat_ib 0
XPLB ptat_bias ptat_bias vdda vdda sg13_lv_pmos w=2u l=2u ng=1
IPINJ 0 xptat.vgp dc 0 ac 0

Xctat vdda 0 pd dref ctat
ICINJ 0 xctat.pmir dc 0 ac 0

Xref vdda 0 pd gref dref dac_ref
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b b b b b b b b b g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 out dac_switch
VOUT out 0 0.55
IGINJ 0 gref dc 0 ac 0
.option method=gear
