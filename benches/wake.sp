* Phorvo wake-up from a cold supply, a wake from sleep, and source start-up
.include $ROOT/cells/phorvo.sp
.include $ROOT/benches/converter.inc

* supply up in 1 us with PD high; PD falls at 1.5 us, sleeps from 25 us, wakes at 29 us
.param t_release=1.5u t_sleep=25u t_wake=29u
VDDA vdda_source 0 pwl(0 0 1u {vdd})
VPD pd_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+2n} 0 {t_sleep} 0 {t_sleep+2n} {vddd} {t_wake} {vddd} {t_wake+2n} 0)

* each source alone on a bank-sized PMOS diode, for its start-up
Xptat_alone vdda 0 pd_alone ptat_out ptat_in ptat_ib ptat
Xctat_alone vdda 0 pd_alone ctat_out ctat
VPA pd_alone_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+2n} 0)
RPA pd_alone_source pd_alone 1k
VAP ptat_load ptat_out 0
VAC ctat_load ctat_out 0
XLP ptat_load ptat_load vdda vdda sg13_lv_pmos w=153.6u l=6u ng=32
XLC ctat_load ctat_load vdda vdda sg13_lv_pmos w=153.6u l=6u ng=32
XLN ptat_in ptat_in vdda vdda sg13_lv_pmos w=28.8u l=6u ng=8
XLB ptat_ib ptat_ib vdda vdda sg13_lv_pmos w=2.4u l=6u

.option method=gear
.control
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) i(VAP) i(VAC)
tran 20n 43u uic

* codes: first after release, settled (the next conversion), first after the wake from sleep
meas tran t_first when v(done)=0.5 rise=1
meas tran t_after when v(done)=0.5 rise=2
let t_settled = t_first + 9e-6
let code_first = 0
let code_settled = 0
let code_wake = 0
foreach k 0 1 2 3 4 5 6 7 8
  let t_look = t_first + 50e-9
  meas tran level find v(c$k) at=$&t_look
  let code_first = code_first + (level gt 0.5) * 2^$k
  let t_look = t_settled + 50e-9
  meas tran level find v(c$k) at=$&t_look
  let code_settled = code_settled + (level gt 0.5) * 2^$k
  let t_look = t_after + 50e-9
  meas tran level find v(c$k) at=$&t_look
  let code_wake = code_wake + (level gt 0.5) * 2^$k
end
let t_code_us = (t_first - 1.5e-6) * 1e6
let t_wake_us = (t_after - 29e-6) * 1e6
* a code more than 1 LSB off the settled one is no code yet
if abs(code_first - code_settled) gt 1
  let t_code_us = 99
end
if abs(code_wake - code_settled) gt 1
  let t_wake_us = 99
end

* source start-up to within 1% of the final current
meas tran ptat_final avg i(VAP) from=13u to=14u
meas tran ctat_final avg i(VAC) from=13u to=14u
let ptat_error = abs(i(VAP) / ptat_final - 1)
let ctat_error = abs(i(VAC) / ctat_final - 1)
meas tran t_ptat_end when ptat_error=0.01 cross=last from=1.5u to=14u
meas tran t_ctat_end when ctat_error=0.01 cross=last from=1.5u to=14u
let t_ptat_us = (t_ptat_end - 1.5e-6) * 1e6
let t_ctat_us = (t_ctat_end - 1.5e-6) * 1e6

echo "code_first = $&code_first"
echo "code_settled = $&code_settled"
echo "code_wake = $&code_wake"
echo "t_code_us = $&t_code_us"
echo "t_wake_us = $&t_wake_us"
echo "t_ptat_us = $&t_ptat_us"
echo "t_ctat_us = $&t_ctat_us"
.endc
.end
