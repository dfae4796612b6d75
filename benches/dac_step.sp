* Phorvo DAC settling on the worst trials: 256 to 384, 384 to 448, 0 to 256
VDDA vdda 0 {vdd}
* start from a cold supply (uic) in power-down; the VBIC bipolar stalls the operating point when cold
VPD pd 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0)
VCLK clk_source 0 pulse(0 {vddd} 0 100p 100p 0.4999u 1u)
RCLK clk_source pre 500
* codes: 256 until 8 us, 384, 448 from 10 us, 0 from 12 us, 256 from 14 us; the CTAT needs
* the first 8 us to settle to a small fraction of an LSB when cold
VB8 b8_source 0 pwl(0 {vddd} 12u {vddd} 12.0001u 0 14u 0 14.0001u {vddd})
VB7 b7_source 0 pwl(0 0 8u 0 8.0001u {vddd} 12u {vddd} 12.0001u 0)
VB6 b6_source 0 pwl(0 0 10u 0 10.0001u {vddd} 12u {vddd} 12.0001u 0)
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
.option method=gear
.control
save i(VAMM)
tran 5n 16u uic
let iout = i(VAMM)
meas tran i_384 avg iout from=9.6u to=10u
meas tran i_448 avg iout from=11.6u to=12u
meas tran i_256 avg iout from=15.6u to=16u
meas tran s_384 find iout at=8.6u
meas tran s_448 find iout at=10.6u
meas tran s_256 find iout at=14.6u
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
