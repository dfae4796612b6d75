ptat loop: return ratio of the beta multiplier at its operating point (Middlebrook double injection)

vdd vdda 0 {vdd}
vpd pd 0 0
xdut vdda 0 pd ifs in ib ptat
vfs ifs 0 0.6
vin in 0 0.5
vib gb ib 0
xlib gb gb vdda vdda sg13_lv_pmos w=2u l=2u ng=1

* current injection at the return side of Vprobe
iinj 0 xdut.vgp dc 0 ac 0

* The core is bistable in DC, so guide the operating point to the running state.
.nodeset v(xdut.gn)=0.28 v(xdut.vgp)={vdd-0.5} v(xdut.s)={vdd} v(xdut.vcn)=0.7 v(xdut.gnr)=0.3

.control
op
let ip_ua = -i(vfs)/8*1e6
echo "loop_ip_ua = $&ip_ua"

* voltage injection
alter @v.xdut.vprobe[acmag]=1
alter @iinj[acmag]=0
ac dec 20 1 1g
let vf = v(xdut.vgp1)
let vr = v(xdut.vgp)
let tv = -vr/vf

* current injection
alter @v.xdut.vprobe[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1g
let if = -i(v.xdut.vprobe)
let ir = if - 1
let ti = -ir/if

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(t)
let peak = vecmax(tmag)
let ptat_gain_margin_db = -peak
let tdc = real(t[0])
echo "ptat_loop_dc = $&tdc"
echo "ptat_loop_peak_db = $&peak"
echo "ptat_gain_margin_db = $&ptat_gain_margin_db"
.endc
.end
