* Phorvo comparator decisions after a 64 LSB step of the other sign, on the real sum-node load
VDDA vdda 0 {vdd}
* start from a cold supply (uic) in power-down; the VBIC bipolar stalls the operating point when cold
VPD pd 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0)
VBZ bz 0 0
RB0 bz b0 1k
RB1 bz b1 1k
RB2 bz b2 1k
RB3 bz b3 1k
RB4 bz b4 1k
RB5 bz b5 1k
RB6 bz b6 1k
RB7 bz b7 1k
RB8 bz b8 1k
* preset while the clock is high; each cycle starts with the DAC step
VCLK clk_source 0 pulse(0 {vddd} 0 100p 100p 0.4999u 1u)
RCLK clk_source pre 500
Xptat vdda 0 pd dref nsink ib ptat
VNS nsink 0 0.5
Xctat vdda 0 pd dref ctat
Xref vdda 0 pd gref dref dac_ref
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 sum dac_switch
* net current into the sum node, 20 ns edges; 1 LSB taken as 28 nA
IIN 0 sum pwl(0 0 2.0000u 0.0000e+00 2.0200u 1.7920e-06 3.0000u 1.7920e-06 3.0200u -1.4000e-08 4.0000u -1.4000e-08 4.0200u -1.7920e-06 5.0000u -1.7920e-06 5.0200u 1.4000e-08 6.0000u 1.4000e-08 6.0200u -1.0000e-05 7.0000u -1.0000e-05 7.0200u 1.4000e-08 8.0000u 1.4000e-08 8.0200u 4.0000e-06 9.0000u 4.0000e-06 9.0200u -1.4000e-08)
Xcmp vdda 0 pd pre ib sum cmp comparator
CCMP cmp 0 3f
.option method=gear
.control
save v(cmp) v(sum) v(vdda)
tran 2n 10.0u uic
let vtop = v(vdda)[length(v(vdda)) - 1]
let vhalf = vtop / 2
* decision: last sample on the wrong side of half supply after the preset releases
let wrong_c0 = (v(cmp) gt vhalf) * (time gt 3.5000e-06) * (time lt 3.9980e-06)
let t_c0 = vecmax(time * wrong_c0) - 3.5000e-06
let t_c0 = (t_c0 + abs(t_c0)) / 2 * 1e9
let wrong_c1 = (v(cmp) lt vhalf) * (time gt 5.5000e-06) * (time lt 5.9980e-06)
let t_c1 = vecmax(time * wrong_c1) - 5.5000e-06
let t_c1 = (t_c1 + abs(t_c1)) / 2 * 1e9
let wrong_c2 = (v(cmp) lt vhalf) * (time gt 7.5000e-06) * (time lt 7.9980e-06)
let t_c2 = vecmax(time * wrong_c2) - 7.5000e-06
let t_c2 = (t_c2 + abs(t_c2)) / 2 * 1e9
let wrong_c3 = (v(cmp) gt vhalf) * (time gt 9.5000e-06) * (time lt 9.9980e-06)
let t_c3 = vecmax(time * wrong_c3) - 9.5000e-06
let t_c3 = (t_c3 + abs(t_c3)) / 2 * 1e9
let worst_a = (t_c0 + t_c1 + abs(t_c0 - t_c1)) / 2
let worst_b = (t_c2 + t_c3 + abs(t_c2 - t_c3)) / 2
let t_decide_ns = (worst_a + worst_b + abs(worst_a - worst_b)) / 2
meas tran sum_max max v(sum) from=3.0u to=10.0u
meas tran sum_min min v(sum) from=3.0u to=10.0u
echo "t_c0_ns = $&t_c0"
echo "t_c1_ns = $&t_c1"
echo "t_c2_ns = $&t_c2"
echo "t_c3_ns = $&t_c3"
echo "t_decide_ns = $&t_decide_ns"
echo "sum_max_v = $&sum_max"
echo "sum_min_v = $&sum_min"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
