* Phorvo active supply current over one whole conversion
.include $ROOT/cells/phorvo.sp
.include $ROOT/benches/converter.inc
VDDA vdda_source 0 {vdd}
VPD pd_source 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0)
.option method=gear
.control
save v(done) i(VDDA)
tran 20n 24u uic
meas tran t_first when v(done)=0.5 rise=1
* conversions run back to back, nine cycles each
let t_next = t_first + 9e-6
meas tran idd avg i(VDDA) from=$&t_first to=$&t_next
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
