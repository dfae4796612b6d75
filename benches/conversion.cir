* one conversion from the operating point, PD low
VDDA vdda_source 0 {vdd}
VPD pd_source 0 0
.option method=gear reltol=1e-4
.control
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
tran 5n 15.9u
meas tran t_done when v(done)=0.5 rise=1
let code = 0
foreach k 0 1 2 3 4 5 6 7 8
  meas tran level find v(c$k) at=15.8u
  let code = code + (level gt 0.5) * 2^$k
end
let t_done_us = t_done * 1e6
echo "t_done_us = $&t_done_us"
echo "code = $&code"
.endc
