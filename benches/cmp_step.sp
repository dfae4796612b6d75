* Phorvo comparator decisions after a 64 LSB step of the other sign, on the real sum-node load
VDDA vdda 0 {vdd}
VPD pd 0 0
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
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 sum dac_switch
* net current into the sum node, 20 ns edges; 1 LSB taken as 28 nA
IIN 0 sum pwl(0 0 0.0200u 1.7920e-06 1.0000u 1.7920e-06 1.0200u -1.4000e-08 2.0000u -1.4000e-08 2.0200u -1.7920e-06 3.0000u -1.7920e-06 3.0200u 1.4000e-08 4.0000u 1.4000e-08 4.0200u -1.0000e-05 5.0000u -1.0000e-05 5.0200u 1.4000e-08 6.0000u 1.4000e-08 6.0200u 4.0000e-06 7.0000u 4.0000e-06 7.0200u -1.4000e-08)
Xcmp vdda 0 pd pre ib sum cmp comparator
CCMP cmp 0 3f
.option method=gear reltol=1e-4
.control
save v(cmp) v(sum)
tran 1n 9u
let vtop = v(vdda)[0]
let vhalf = vtop / 2
meas tran lvl_c0 find v(cmp) at=1.99u
let ok_c0 = 1 - lvl_c0 / vtop
meas tran x_c0 when v(cmp)=$&vhalf cross=last from=1.50u to=1.99u
let t_c0 = (x_c0 - 1.500e-06) * 1e9
meas tran lvl_c1 find v(cmp) at=3.99u
let ok_c1 = lvl_c1 / vtop
meas tran x_c1 when v(cmp)=$&vhalf cross=last from=3.50u to=3.99u
let t_c1 = (x_c1 - 3.500e-06) * 1e9
meas tran lvl_c2 find v(cmp) at=5.99u
let ok_c2 = lvl_c2 / vtop
meas tran x_c2 when v(cmp)=$&vhalf cross=last from=5.50u to=5.99u
let t_c2 = (x_c2 - 5.500e-06) * 1e9
meas tran lvl_c3 find v(cmp) at=7.99u
let ok_c3 = 1 - lvl_c3 / vtop
meas tran x_c3 when v(cmp)=$&vhalf cross=last from=7.50u to=7.99u
let t_c3 = (x_c3 - 7.500e-06) * 1e9
* a wrong final level counts as the whole half cycle
if ok_c0 lt 0.5
  let t_c0 = 500
end
if ok_c1 lt 0.5
  let t_c1 = 500
end
if ok_c2 lt 0.5
  let t_c2 = 500
end
if ok_c3 lt 0.5
  let t_c3 = 500
end
let worst_a = (t_c0 + t_c1 + abs(t_c0 - t_c1)) / 2
let worst_b = (t_c2 + t_c3 + abs(t_c2 - t_c3)) / 2
let t_decide_ns = (worst_a + worst_b + abs(worst_a - worst_b)) / 2
meas tran sum_max max v(sum) from=1u to=9u
meas tran sum_min min v(sum) from=1u to=9u
echo "t_c0_ns = $&t_c0"
echo "t_c1_ns = $&t_c1"
echo "t_c2_ns = $&t_c2"
echo "t_c3_ns = $&t_c3"
echo "t_decide_ns = $&t_decide_ns"
echo "sum_max_v = $&sum_max"
echo "sum_min_v = $&sum_min"
.endc
.end
