* the PTAT comes first, as in the DAC deck, so that it draws the same mismatch there
VDDA vdda 0 {vdd}
VPD pd 0 0
Xptat vdda 0 pd ptat_fs numerator ib ptat
XFSL ptat_fs ptat_fs vdda vdda sg13_lv_pmos w=76.8u l=18u ng=16
VNUM numerator 0 0.5

* comparator deciding, fed by a swept current for its trip point
Xcmp vdda 0 pd 0 ib sum cmp comparator
ITRIP 0 sum 0
CCMP cmp 0 3f

* straight to Newton from the guided start: gmin stepping fails here and costs most of the run
.option method=gear gminsteps=0
.control
dc ITRIP -24n 24n 2n temp 110 -20 -10
wrdata comparator_trip.txt v(cmp)
.endc
