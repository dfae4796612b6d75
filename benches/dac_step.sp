* Phorvo DAC settling on the worst trials: 256 to 384, 384 to 448, 0 to 256, 480 to 464
* start from a cold supply (uic) in power-down; the VBIC bipolar stalls the operating point when
* cold, and a supply step stalled it at ss_cold, so the supply ramps in 0.5 us
VDDA vdda 0 pwl(0 0 0.5u {vdd})
VPD pd 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)
VCLK clk_source 0 pulse(0 {vddd} 0 100p 100p 0.4999u 1u)
RCLK clk_source pre 500

* codes: 256 until 8 us, 384, 448 from 10 us, 0 from 12 us, 256 from 14 us, 480 from 16 us and
* 464 from 17 us, the trial after a rejected one, where bit 5 turns off as bit 4 turns on
* The trials start 7.4 us after release. By then the CTAT, the slowest source, has settled at
* every corner to well under 1/4 LSB over a trial (ifs_drift_lsb below reads it).
VB8 b8_source 0 pwl(0 {vddd} 12u {vddd} 12.0001u 0 14u 0 14.0001u {vddd})
VB7 b7_source 0 pwl(0 0 8u 0 8.0001u {vddd} 12u {vddd} 12.0001u 0 16u 0 16.0001u {vddd})
VB6 b6_source 0 pwl(0 0 10u 0 10.0001u {vddd} 12u {vddd} 12.0001u 0 16u 0 16.0001u {vddd})
VB5 b5_source 0 pwl(0 0 16u 0 16.0001u {vddd} 17u {vddd} 17.0001u 0)
VB4 b4_source 0 pwl(0 0 17u 0 17.0001u {vddd})
VBZ bz_source 0 0
RB6 b6_source b6 1k
RB7 b7_source b7 1k
RB8 b8_source b8 1k
RB5 b5_source b5 1k
RB4 b4_source b4 1k
RB0 bz_source b0 1k
RB1 bz_source b1 1k
RB2 bz_source b2 1k
RB3 bz_source b3 1k

* sources, each sink through its own ammeter
Xptat vdda 0 pd ptat_fs num ib ptat
Xctat vdda 0 pd ctat_fs ctat
VFSP ptat_fs dref 0
VFSC ctat_fs dref 0
VNUM sum num 0

* DAC
Xref vdda 0 pd gref dref dac_ref
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 out dac_switch
* ammeter between the DAC and its comparator load
VAMM out sum 0
Xcmp vdda 0 pd pre ib sum cmp comparator
CCMP cmp 0 3f

* A 1 Tohm shunt at every node (1 pA per volt, far below 1/4 LSB of 7 nA) lets the start get
* past the stall at power-down release that hit tt and ss_cold with either start.
.option method=gear rshunt=1e12
.control
save i(VAMM) i(VFSP) i(VFSC) i(VNUM) v(dref) v(gref)
tran 5n 19u uic
let iout = i(VAMM)
let ifs = -(i(VFSP) + i(VFSC))
let inum = i(VNUM)

* final values from the last 400 ns of each trial
meas tran i_384 avg iout from=9.6u to=10u
meas tran i_448 avg iout from=11.6u to=12u
meas tran i_256 avg iout from=15.6u to=16u
meas tran i_464 avg iout from=18.6u to=19u
let lsb = i_448 / 448

* reads 500 ns (comparator starts) and 600 ns after the bits change
meas tran a_384 find iout at=8.5u
meas tran a_448 find iout at=10.5u
meas tran a_256 find iout at=14.5u
meas tran a_464 find iout at=17.5u
meas tran s_384 find iout at=8.6u
meas tran s_448 find iout at=10.6u
meas tran s_256 find iout at=14.6u
meas tran s_464 find iout at=17.6u
let e5_384 = (a_384 - i_384) / lsb
let e5_448 = (a_448 - i_448) / lsb
let e5_256 = (a_256 - i_256) / lsb
let e5_464 = (a_464 - i_464) / lsb
let e_384 = (s_384 - i_384) / lsb
let e_448 = (s_448 - i_448) / lsb
let e_256 = (s_256 - i_256) / lsb
let e_464 = (s_464 - i_464) / lsb

* larger of two: (a + b + |a - b|) / 2
let worst_a = (abs(e_384) + abs(e_448) + abs(abs(e_384) - abs(e_448))) / 2
let worst_c = (abs(e_256) + abs(e_464) + abs(abs(e_256) - abs(e_464))) / 2
let settle_lsb = (worst_a + worst_c + abs(worst_a - worst_c)) / 2
let worst_b = (abs(e5_384) + abs(e5_448) + abs(abs(e5_384) - abs(e5_448))) / 2
let worst_d = (abs(e5_256) + abs(e5_464) + abs(abs(e5_256) - abs(e5_464))) / 2
let settle_500_lsb = (worst_b + worst_d + abs(worst_b - worst_d)) / 2

* DREF's lowest level and the numerator sink in each trial
meas tran dref_min_384 min v(dref) from=8u to=10u
meas tran dref_min_448 min v(dref) from=10u to=12u
meas tran dref_min_256 min v(dref) from=14u to=16u
meas tran dref_min_464 min v(dref) from=17u to=19u
meas tran num_384 avg inum from=9.6u to=10u
meas tran num_448 avg inum from=11.6u to=12u
meas tran num_256 avg inum from=15.6u to=16u
meas tran num_464 avg inum from=18.6u to=19u
let num_ua_384 = num_384 * 1e6
let num_ua_448 = num_448 * 1e6
let num_ua_256 = num_256 * 1e6
let num_ua_464 = num_464 * 1e6

* full-scale drift across the trials, from the sinks themselves
meas tran ifs_a avg ifs from=7.6u to=8u
meas tran ifs_b avg ifs from=18.6u to=19u
let ifs_ua = ifs_b * 1e6
let ifs_drift_lsb = (ifs_b - ifs_a) / (ifs_b / 512)

echo "err_384_lsb = $&e_384"
echo "err_448_lsb = $&e_448"
echo "err_256_lsb = $&e_256"
echo "err_464_lsb = $&e_464"
echo "err500_384_lsb = $&e5_384"
echo "err500_448_lsb = $&e5_448"
echo "err500_256_lsb = $&e5_256"
echo "err500_464_lsb = $&e5_464"
echo "settle_500_lsb = $&settle_500_lsb"
echo "settle_lsb = $&settle_lsb"
echo "dref_min_384 = $&dref_min_384"
echo "dref_min_448 = $&dref_min_448"
echo "dref_min_256 = $&dref_min_256"
echo "dref_min_464 = $&dref_min_464"
echo "num_ua_384 = $&num_ua_384"
echo "num_ua_448 = $&num_ua_448"
echo "num_ua_256 = $&num_ua_256"
echo "num_ua_464 = $&num_ua_464"
echo "ifs_ua = $&ifs_ua"
echo "ifs_drift_lsb = $&ifs_drift_lsb"
wrdata dac_step_wave.dat v(gref) v(dref) iout ifs inum
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
