* the self-biased sources on their loads, each with its loop probe and a current injector
VDDA vdda 0 {supply}
VPD pd 0 {release}

* PTAT with its outputs held and IB on a PMOS diode
Xptat vdda 0 pd ptat_fs ptat_in ptat_ib ptat
VPFS ptat_fs 0 0.6
VPIN ptat_in 0 0.5
VPIB ptat_bias ptat_ib 0
XPLB ptat_bias ptat_bias vdda vdda sg13_lv_pmos w=2u l=2u ng=1
IPINJ 0 xptat.vgp dc 0 ac 0

* CTAT on a bank-sized PMOS diode
Xctat vdda 0 pd ctat_fs ctat
XCLD ctat_fs ctat_fs vdda vdda sg13_lv_pmos w=154u l=6u ng=8
ICINJ 0 xctat.pmir dc 0 ac 0
.option method=gear
