* Phorvo off-unit leakage into the sum node, every bit off; inversion coefficient of a lone unit
VDDA vdda 0 {vdd}
* start from a cold supply (uic) in power-down; the VBIC bipolar stalls the operating point when cold
VPD pd 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0)
* bits off until 6 us, then all on to give the LSB
VB b_source 0 pwl(0 0 6u 0 6.0001u {vddd})
RB0 b_source b0 1k
RB1 b_source b1 1k
RB2 b_source b2 1k
RB3 b_source b3 1k
RB4 b_source b4 1k
RB5 b_source b5 1k
RB6 b_source b6 1k
RB7 b_source b7 1k
RB8 b_source b8 1k
Xptat vdda 0 pd ptat_fs sum ib ptat
Xctat vdda 0 pd ctat_fs ctat
VFSP ptat_fs dref 0
VFSC ctat_fs dref 0
Xref vdda 0 pd gref dref dac_ref
Xarray vdda gref dref g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array
Xswitch vdda 0 pd gref dref b0 b1 b2 b3 b4 b5 b6 b7 b8 g0 g1 g2 g3 g4 g5 g6 g7 g8 d0 d1 d2 d3 d4 d5 d6 d7 d8 out dac_switch
* DAC output held at the lowest sum-node level, where the off units see most V_SD
VOUT out 0 0.4
Xcmp vdda 0 pd 0 ib sum cmp comparator
CCMP cmp 0 3f

.option method=gear
.control
save i(VOUT) i(VFSP) i(VFSC)
tran 10n 9u uic
meas tran off avg i(VOUT) from=5u to=6u
meas tran full avg i(VOUT) from=8u to=9u
meas tran ifs avg i(VFSP) from=8u to=9u
meas tran ifsc avg i(VFSC) from=8u to=9u
let lsb = full / 511
* magnitude: at ss_cold the off current is a few pA out of the held node, and either sign is an error
let off_lsb = abs(off) / lsb
let off_pa = off * 1e12
let lsb_na = lsb * 1e9
let iu = -(ifs + ifsc) / 512
let iu_na = iu * 1e9

echo "off_lsb = $&off_lsb"
echo "off_pa = $&off_pa"
echo "lsb_na = $&lsb_na"
echo "iu_na = $&iu_na"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
