* Phorvo power-down current, PD high with every bit high
.include $ROOT/cells/phorvo.sp
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCLK clk_source 0 pulse(0 {vddd} 0.5u 100p 100p 0.4999u 1u)
RCLK clk_source clk 500
VPD pd_source 0 {vddd}
RPD pd_source pd 1k
VB b_source 0 {vddd}
RB0 b_source b0 1k
RB1 b_source b1 1k
RB2 b_source b2 1k
RB3 b_source b3 1k
RB4 b_source b4 1k
RB5 b_source b5 1k
RB6 b_source b6 1k
RB7 b_source b7 1k
RB8 b_source b8 1k
CCMP cmp 0 3f
Xtop vdda vddd 0 pd clk b0 b1 b2 b3 b4 b5 b6 b7 b8 cmp phorvo
.option method=gear
.control
save i(VDDA) v(cmp)
tran 10n 8u uic
meas tran ipd avg i(VDDA) from=4u to=8u
meas tran cmp_level max v(cmp) from=4u to=8u
let ipd_na = -ipd * 1e9
let cmp_out_mv = cmp_level * 1e3
echo "ipd_na = $&ipd_na"
echo "cmp_out_mv = $&cmp_out_mv"
.endc
.end
