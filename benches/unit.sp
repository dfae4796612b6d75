* Phorvo DAC unit alone: inversion coefficient from its gm/Id at 27 nA and at 27 pA
VDDA vdda 0 {vdd}

* drawn as the array's unit, its drain 0.4 V below VDDA as under the cascodes
XUNITA unit_d unit_g unit_s vdda sg13_lv_pmos w=0.15u l=11u ng=1
XUNITB unit_s unit_g vdda vdda sg13_lv_pmos w=0.15u l=11u ng=1
VUD unit_d 0 {vdd-0.4}
VSG vdda unit_g 0

.control
dc VSG -0.05 0.9 0.5m
let unit_ln = ln(abs(i(VUD)) + 1e-18)
let unit_vsg = v(vdda) - v(unit_g)

* gm/Id between the V_SG at which the current crosses I/1.1 and 1.1 I, read on ln(I)
let current = vector(4)
let current[0] = 27e-9 / 1.1
let current[1] = 27e-9 * 1.1
let current[2] = 27e-12 / 1.1
let current[3] = 27e-12 * 1.1
let level = vector(4)
let k = 0
while k < 4
  let ln_k = ln(current[k])
  meas dc vsg_k find unit_vsg when unit_ln=$&ln_k
  let level[k] = vsg_k
  let k = k + 1
end
let gm_id_high = 2 * ln(1.1) / (level[1] - level[0])
let gm_id_low = 2 * ln(1.1) / (level[3] - level[2])
let r = gm_id_low / gm_id_high
let ic = r * (r - 1)
let vsg_on = (level[0] + level[1]) / 2
echo "gm_id_high = $&gm_id_high"
echo "gm_id_low = $&gm_id_low"
echo "vsg_on = $&vsg_on"
echo "ic = $&ic"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
