* PTAT and comparator; the PTAT comes first, as in the DAC deck, so that it draws the same mismatch there
VDDA vdda 0 {vdd}
VPD pd 0 0
Xptat vdda 0 pd ptat_fs numerator ib ptat
XFSL ptat_fs ptat_fs vdda vdda sg13_lv_pmos w=76.8u l=18u ng=16
VNUM numerator 0 0.5

* comparator deciding, fed by a swept current for its trip point
* As v(x) goes from 0 to 4 span (in nA) the current rises from -span to +span and falls
* back, so the output must cross once each way at the same current.
Xcmp vdda 0 pd 0 ib sum cmp comparator
VX x 0 0
BTRIP 0 sum I=1e-9*({trip_span_na}-abs(v(x)-{2*trip_span_na}))
CCMP cmp 0 3f
