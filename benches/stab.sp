* Phorvo loop stability: PTAT and CTAT return ratios at their operating points
VDDA vdda 0 {vdd}
VPD pd 0 0

* PTAT on its loads
Xptat vdda 0 pd ptat_fs ptat_in ptat_ib ptat
VPFS ptat_fs 0 0.6
VPIN ptat_in 0 0.5
VPIB ptat_bias ptat_ib 0
XPLB ptat_bias ptat_bias vdda vdda sg13_lv_pmos w=2u l=2u ng=1
IPINJ 0 xptat.vgp dc 0 ac 0
* the beta multiplier is bistable in DC, so the operating point is guided to the running state
.nodeset v(xptat.gn)=0.28 v(xptat.vgp)={vdd-0.5} v(xptat.s)={vdd} v(xptat.vcn)=0.7 v(xptat.gnr)=0.3

* CTAT on a bank-sized PMOS diode
Xctat vdda 0 pd ctat_fs ctat
XCLD ctat_fs ctat_fs vdda vdda sg13_lv_pmos w=154u l=6u ng=8
ICINJ 0 xctat.pmir dc 0 ac 0

.control
* a failed operating point at -20 C falls back to a transient one and leaves the
* bipolar badly linearised, so we retry with other gmin until the CTAT loop gain is plausible
set found = 0
foreach g 1e-13 1e-12 1e-14 1e-11
  if $found = 0
    option gmin=$g
    op
    set oplot = $curplot
    alter @v.xctat.vprobe_loop[acmag] = 1
    alter @icinj[acmag] = 0
    ac dec 40 1k 1g
    set cvplot = $curplot
    let tv = -v(xctat.pgate) / v(xctat.pmir)
    if abs(tv[0]) > 10
      set found = 1
    end
  end
end
alter @v.xctat.vprobe_loop[acmag] = 0
alter @icinj[acmag] = 1
ac dec 40 1k 1g
set ciplot = $curplot
alter @icinj[acmag] = 0

* PTAT: Middlebrook double injection at Vprobe
alter @v.xptat.vprobe[acmag] = 1
ac dec 20 1 1g
set pvplot = $curplot
let tv = -v(xptat.vgp) / v(xptat.vgp1)
alter @v.xptat.vprobe[acmag] = 0
alter @ipinj[acmag] = 1
ac dec 20 1 1g
let ifwd = -i(v.xptat.vprobe)
let ti = -(ifwd - 1) / ifwd
let tp = ({$pvplot}.tv * ti - 1) / ({$pvplot}.tv + ti + 2)
let ptat_peak_db = vecmax(db(tp))
let ptat_gain_margin_db = -ptat_peak_db
let x = {$oplot}.i(vpfs)
let ptat_ip_ua = -x / 8 * 1e6

* CTAT: Tian
let a = {$cvplot}.i(v.xctat.vprobe_loop)
let b = {$cvplot}.v(xctat.pmir)
let c = {$ciplot}.i(v.xctat.vprobe_loop)
let d = {$ciplot}.v(xctat.pmir)
let t = -1 / (1 - 1 / (2 * (a * d - b * c) - b - c))
let mag = abs(t)
let ph = cph(t) * 180 / pi
meas ac phu find ph when mag=1 fall=1
let ctat_phase_margin_deg = 180 + phu

echo "ctat_op_found = $found"
echo "ptat_ip_ua = $&ptat_ip_ua"
echo "ptat_gain_margin_db = $&ptat_gain_margin_db"
echo "ctat_phase_margin_deg = $&ctat_phase_margin_deg"
.endc
.end
