* Phorvo DAC settling on the worst trials: 256 to 384, 384 to 448, 0 to 256
VDDA vdda 0 {vdd}
VPD pd 0 0
VCLK clk_source 0 pulse(0 {vddd} 0 100p 100p 0.4999u 1u)
RCLK clk_source pre 500
* codes: 256 until 2 us, 384, 448 from 4 us, 0 from 6 us, 256 from 8 us
VB8 b8_source 0 pwl(0 {vddd} 6u {vddd} 6.0001u 0 8u 0 8.0001u {vddd})
VB7 b7_source 0 pwl(0 0 2u 0 2.0001u {vddd} 6u {vddd} 6.0001u 0)
VB6 b6_source 0 pwl(0 0 4u 0 4.0001u {vddd} 6u {vddd} 6.0001u 0)
VBZ bz_source 0 0
RB6 b6_source b6 1k
RB7 b7_source b7 1k
RB8 b8_source b8 1k
RB0 bz_source b0 1k
RB1 bz_source b1 1k
RB2 bz_source b2 1k
RB3 bz_source b3 1k
RB4 bz_source b4 1k
RB5 bz_source b5 1k
Xptat vdda 0 pd dref sum ib ptat
Xctat vdda 0 pd dref ctat
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 out dac_switch
* ammeter between the DAC and its comparator load
VAMM out sum 0
Xcmp vdda 0 pd pre ib sum cmp comparator
CCMP cmp 0 3f
.option method=gear reltol=1e-4
.control
save i(VAMM)
tran 2n 10u
let iout = i(VAMM)
meas tran i_384 avg iout from=3.6u to=4u
meas tran i_448 avg iout from=5.6u to=6u
meas tran i_256 avg iout from=9.6u to=10u
meas tran s_384 find iout at=2.6u
meas tran s_448 find iout at=4.6u
meas tran s_256 find iout at=8.6u
let lsb = i_448 / 448
let e_384 = (s_384 - i_384) / lsb
let e_448 = (s_448 - i_448) / lsb
let e_256 = (s_256 - i_256) / lsb
* larger of two: (a + b + |a - b|) / 2
let worst_a = (abs(e_384) + abs(e_448) + abs(abs(e_384) - abs(e_448))) / 2
let settle_lsb = (worst_a + abs(e_256) + abs(worst_a - abs(e_256))) / 2
echo "err_384_lsb = $&e_384"
echo "err_448_lsb = $&e_448"
echo "err_256_lsb = $&e_256"
echo "settle_lsb = $&settle_lsb"
.endc
.end
