* Phorvo power-down current, PD high with every bit high, each analog block on its own supply

* supplies ramp up from a cold start, one source a block
* A 0.5 us ramp instead of a step, because the CTAT's bipolar stalls the solver on a cold step.
.param t_ramp=0.5u
VPTAT vdda_ptat 0 pwl(0 0 {t_ramp} {vdd})
VCTAT vdda_ctat 0 pwl(0 0 {t_ramp} {vdd})
VCMP vdda_cmp 0 pwl(0 0 {t_ramp} {vdd})
VDAC vdda_dac 0 pwl(0 0 {t_ramp} {vdd})
VREF vdda_ref 0 pwl(0 0 {t_ramp} {vdd})
VDDD vddd 0 pwl(0 0 {t_ramp} {vddd})

* sequencer outputs in power-down: sleep high, bits as held
VCLK clk_source 0 pulse(0 {vddd} 1u 100p 100p 0.4999u 1u)
RCLK clk_source clk 500
VPD pd_source 0 pwl(0 0 {t_ramp} {vddd})
RPD pd_source pd 1k
VB b_source 0 pwl(0 0 {t_ramp} {vddd})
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

* blocks wired as in cells/phorvo.sp
Xptat vdda_ptat 0 pd dref sum ib ptat
Xctat vdda_ctat 0 pd dref ctat
Xarray vdda_dac gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda_dac 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 sum dac_switch
Xref vdda_ref 0 pd gref dref dac_ref
XCK1N clkb clk 0 0 sg13_lv_nmos w=0.3u l=0.13u
XCK1P clkb clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XCK2N pre clkb 0 0 sg13_lv_nmos w=0.3u l=0.13u
XCK2P pre clkb vddd vddd sg13_lv_pmos w=0.6u l=0.13u
Xcmp vdda_cmp 0 pd pre ib sum cmp comparator

* wire loads of the top between blocks; the array's own come from its layout
Cw_sum sum 0 60f
Cw_ib ib 0 20f

.option method=gear
.control
save i(VPTAT) i(VCTAT) i(VCMP) i(VDAC) i(VREF) v(cmp) v(sum) v(dref) v(gref) v(ib)
tran 10n 8u uic

* each branch averaged over four whole clock periods, so edge charge cancels
meas tran iptat avg i(VPTAT) from=4u to=8u
meas tran ictat avg i(VCTAT) from=4u to=8u
meas tran icmp avg i(VCMP) from=4u to=8u
meas tran idac avg i(VDAC) from=4u to=8u
meas tran iref avg i(VREF) from=4u to=8u
meas tran cmp_level max v(cmp) from=4u to=8u
meas tran v_sum find v(sum) at=8u
meas tran v_dref find v(dref) at=8u
meas tran v_ib find v(ib) at=8u
let ipd_ptat_na = -iptat*1e9
let ipd_ctat_na = -ictat*1e9
let ipd_cmp_na = -icmp*1e9
let ipd_dac_na = -idac*1e9
let ipd_ref_na = -iref*1e9
let ipd_na = ipd_ptat_na + ipd_ctat_na + ipd_cmp_na + ipd_dac_na + ipd_ref_na
let cmp_out_mv = cmp_level*1e3
echo "ipd_ptat_na = $&ipd_ptat_na"
echo "ipd_ctat_na = $&ipd_ctat_na"
echo "ipd_cmp_na = $&ipd_cmp_na"
echo "ipd_dac_na = $&ipd_dac_na"
echo "ipd_ref_na = $&ipd_ref_na"
echo "ipd_na = $&ipd_na"
echo "cmp_out_mv = $&cmp_out_mv"
echo "sum_v = $&v_sum"
echo "dref_v = $&v_dref"
echo "ib_v = $&v_ib"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
