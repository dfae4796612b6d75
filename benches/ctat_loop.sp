ctat loop: return ratio by Tian's method at the pmos mirror gate
vdd vdda 0 {vdd}
vpd pd 0 0
xdut vdda 0 pd ifs ctat

* dac bank stand-in, pmos diode from vdda
xload ifs ifs vdda vdda sg13_lv_pmos w=154u l=6u ng=8

* current injection beside the cell's Vprobe_loop (pgate to pmir)
iinj 0 xdut.pmir dc 0 ac 0

.control
* The operating point at -20 C sometimes falls back to a transient op, which
* leaves the bipolar badly linearized, so we retry with other gmin values
* until the low-frequency loop gain is plausible.
set found = 0
foreach g 1e-13 1e-12 1e-14 1e-11
  if $found = 0
    option gmin=$g
    op
    set oplot = $curplot
    let ibase = @q.xdut.xq1.qnpn13g2[ib]
    let vcoll = v(xdut.coll)
    let vifs = v(ifs)
    alter @v.xdut.vprobe_loop[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 1k 1g
    set vplot = $curplot
    let tv = -v(xdut.pgate) / v(xdut.pmir)
    if abs(tv[0]) > 30
      set found = 1
      set gfound = $g
    end
  end
end

alter @v.xdut.vprobe_loop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
set iplot = $curplot

* Tian: A, B from voltage injection, C, D from current injection
let a = {$vplot}.i(v.xdut.vprobe_loop)
let b = {$vplot}.v(xdut.pmir)
let c = {$iplot}.i(v.xdut.vprobe_loop)
let d = {$iplot}.v(xdut.pmir)
let t = -1 / (1 - 1 / (2 * (a * d - b * c) - b - c))
let mag = abs(t)
let ph = cph(t) * 180 / pi
meas ac fu when mag=1 fall=1
meas ac phu find ph when mag=1 fall=1

echo "op_found = $found"
echo "op_gmin = $gfound"
let x = {$oplot}.vifs
echo "op_ifs_v = $&x"
let x = {$oplot}.vcoll
echo "op_coll_v = $&x"
let x = {$oplot}.ibase * 1e9
echo "op_ib_na = $&x"
let x = db(mag[0])
echo "ctat_dc_gain_db = $&x"
let x = fu / 1e6
echo "ctat_ugf_mhz = $&x"
let x = 180 + phu
echo "ctat_phase_margin_deg = $&x"
meas ac f180 when ph=-180 fall=1
meas ac m180 find mag when ph=-180 fall=1
let x = -db(m180)
echo "ctat_gain_margin_db = $&x"
.endc
.end
