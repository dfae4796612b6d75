* Phorvo DC currents across temperature: bits, numerator and comparator trip
VDDA vdda 0 {vdd}
VPD pd 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
VB6 b6 0 0
VB7 b7 0 0
VB8 b8 0 0
Xptat vdda 0 pd dref numerator ib ptat
* numerator and DAC output held near the sum-node level
VNUM numerator 0 0.5
Xctat vdda 0 pd dref ctat
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 out dac_switch
VOUT out 0 0.5
* comparator deciding, fed by a swept current for its trip point
Xcmp vdda 0 pd 0 ib sum cmp comparator
ITRIP 0 sum 0
CCMP cmp 0 3f
.control
op
let vhigh = v(vdda)
dc temp -20 110 10
wrdata dac_base.txt i(VOUT) i(VNUM)
alter VB0 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit0.txt i(VOUT)
alter VB0 dc = 0
alter VB1 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit1.txt i(VOUT)
alter VB1 dc = 0
alter VB2 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit2.txt i(VOUT)
alter VB2 dc = 0
alter VB3 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit3.txt i(VOUT)
alter VB3 dc = 0
alter VB4 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit4.txt i(VOUT)
alter VB4 dc = 0
alter VB5 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit5.txt i(VOUT)
alter VB5 dc = 0
alter VB6 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit6.txt i(VOUT)
alter VB6 dc = 0
alter VB7 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit7.txt i(VOUT)
alter VB7 dc = 0
alter VB8 dc = $&vhigh
dc temp -20 110 10
wrdata dac_bit8.txt i(VOUT)
alter VB8 dc = 0
dc ITRIP -200n 200n 1n temp -20 110 10
wrdata comparator_trip.txt v(cmp)
echo "vhigh = $&vhigh"
.endc
.end
