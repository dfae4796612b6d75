* conversions after release from power-down, started from a cold supply (uic), because
* the VBIC bipolar of the CTAT stalls the operating point when cold; the supply ramps in
* 0.5 us, since an instant step stalled the same bipolar at ff_hot
VDDA vdda_source 0 pwl(0 0 0.5u {vdd})
VPD pd_source 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)
.option method=gear
.control
* ngspice cuts trtol to 1 for the sequencer's XSPICE devices; set back to 7, the CTAT's bipolar
* stalled every start at ss_cold, -20 and 0 C, so the cut stays.
* Conversions run back to back, nine cycles each. The sweep sets how many follow the first,
* because the first starts from three idle cycles at code 0 and a later one from the code before.
let repeats = 0
let t_stop = 15.9e-6 + repeats * 9e-6
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
tran 20n $&t_stop uic
meas tran t_done when v(done)=0.5 rise=1
let t_done_us = t_done * 1e6
echo "t_done_us = $&t_done_us"
let n = 0
while n <= repeats
  let t_look = t_done + n * 9e-6 + 50e-9
  let code = 0
  foreach k 0 1 2 3 4 5 6 7 8
    meas tran level find v(c$k) at=$&t_look
    let code = code + (level gt 0.5) * 2^$k
  end
  if n = 0
    echo "code = $&code"
  else
    echo "code_repeat$&n = $&code"
  end
  let n = n + 1
end
.endc
