ptat check: DC figures against temperature and supply, M1 inversion, start-up and restart, power-down

* restart after sleeps of 1, 4 and 50 us, on its own supply and a bank-sized load
* This source has no clock and its own supply branch, so its load current is read point by point;
* each window starts 10 ns after release, clear of the PD edge.
.param t_on1=1u t_off1=15u t_on2=16u t_off2=26u t_on3=30u t_off3=40u t_on4=90u t_end=100u
vdd vdda 0 {vdd}
vpd pd 0 pwl(0 {vddd} {t_on1} {vddd} {t_on1+10n} 0 {t_off1} 0 {t_off1+10n} {vddd} {t_on2} {vddd} {t_on2+10n} 0
+ {t_off2} 0 {t_off2+10n} {vddd} {t_on3} {vddd} {t_on3+10n} 0 {t_off3} 0 {t_off3+10n} {vddd} {t_on4} {vddd} {t_on4+10n} 0)
xa vdda 0 pd fsa ina iba ptat
vfsa dfsa fsa 0
xlfsa dfsa dfsa vdda vdda sg13_lv_pmos w=153.6u l=6u ng=32
vina dina ina 0
xlina dina dina vdda vdda sg13_lv_pmos w=28.8u l=6u ng=8
viba gba iba 0
xliba gba gba vdda vdda sg13_lv_pmos w=2.4u l=6u ng=1

* start-up from a cold supply ramp, PD low
vddr vddr 0 pwl(0 0 1u {vdd})
xb vddr 0 0 fsb inb ibb ptat
vfsb dfsb fsb 0
xlfsb dfsb dfsb vddr vddr sg13_lv_pmos w=153.6u l=6u ng=32
xlinb inb inb vddr vddr sg13_lv_pmos w=28.8u l=6u ng=8
xlibb ibb ibb vddr vddr sg13_lv_pmos w=2.4u l=6u ng=1

* DC figures, output nodes held by sources
vddc vddc 0 {vdd}
vpdc pdc 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
xc vddc 0 pdc fsc inc ibc ptat
vfsc fsc 0 0.6
vinc inc 0 0.5
vibc gbc ibc 0
xlibc gbc gbc vddc vddc sg13_lv_pmos w=2u l=2u ng=1

* lone copy of M1 for its inversion coefficient
vgm gm 0 0.2
vdm dm 0 0.2
xm1a dm gm 0 0 sg13_lv_nmos w=1.6u l=0.2u ng=1
xm1b dm gm 0 0 sg13_lv_nmos w=1.6u l=0.2u ng=1

* kT/q at the simulation temperature
bkt ktq 0 v=8.617333e-5*(temper + 273.15)

.option method=gear
.csparam ton1={t_on1}
.csparam toff1={t_off1}
.csparam ton2={t_on2}
.csparam toff2={t_off2}
.csparam ton3={t_on3}
.csparam toff3={t_off3}
.csparam ton4={t_on4}
.csparam tend={t_end}

.control
save i(vfsa) i(vina) i(viba) i(vdd) i(vfsb) v(vdda)
save @n.xa.xminj.nsg13_lv_pmos[ids] @n.xa.xminjc.nsg13_lv_pmos[ids]

* start-up, restart, injector, supply and power-down currents at the corner
tran 20n $&tend
let ifs = i(vfsa)
compose ton values $&ton1 $&ton2 $&ton3 $&ton4
compose toff values $&toff1 $&toff2 $&toff3 $&tend
let k = 0
while k < 4
  let t_a = ton[k] + 10n
  let t_b = toff[k] - 10n
  let t_f = toff[k] - 1u
  meas tran ifinal avg ifs from=$&t_f to=$&t_b
  let late = (abs(ifs/ifinal - 1) gt 0.01) * (time gt t_a) * (time lt t_b) * time
  let t_us = (vecmax(late) - ton[k])*1e6
  if k = 0
    echo "t_start_us = $&t_us"
    let ifs_end = ifinal
  end
  if k = 1
    echo "t_restart_1us_us = $&t_us"
  end
  if k = 2
    echo "t_restart_4us_us = $&t_us"
  end
  if k = 3
    echo "t_restart_50us_us = $&t_us"
    let drift_pct = (ifinal/ifs_end - 1)*100
    echo "restart_drift_pct = $&drift_pct"
  end
  let k = k + 1
end
meas tran ifsb_end avg i(vfsb) from=13u to=14u
let errb = (abs(i(vfsb)/ifsb_end - 1) gt 0.01) * (time lt 14u) * time
let t_start_ramp_us = vecmax(errb)*1e6
echo "t_start_ramp_us = $&t_start_ramp_us"
let iinj = abs(@n.xa.xminj.nsg13_lv_pmos[ids]) + abs(@n.xa.xminjc.nsg13_lv_pmos[ids])
meas tran iinj_off avg iinj from=13u to=14u
let t_injector_na = iinj_off*1e9
let t_injector_ppm = iinj_off/(ifs_end/8)*1e6
echo "t_injector_na = $&t_injector_na"
echo "t_injector_ppm = $&t_injector_ppm"
let ifs_ua = ifs_end*1e6
echo "ifs_load_ua = $&ifs_ua"
meas tran idd_end avg i(vdd) from=13u to=14u
meas tran iin_end avg i(vina) from=13u to=14u
meas tran iib_end avg i(viba) from=13u to=14u
let iown_ua = (-idd_end - ifs_end - iin_end - iib_end)*1e6
echo "iown_ua = $&iown_ua"
let ib_ua = iib_end*1e6
echo "ib_ua = $&ib_ua"
meas tran idd_pd avg i(vdd) from=80u to=89u
meas tran iin_pd avg i(vina) from=80u to=89u
meas tran ifs_pd avg i(vfsa) from=80u to=89u
meas tran iib_pd avg i(viba) from=80u to=89u
let ipd_na = -idd_pd*1e9
let ipd_own_na = (-idd_pd - ifs_pd - iin_pd - iib_pd)*1e9
let ipd_in_na = iin_pd*1e9
let ipd_ifs_na = ifs_pd*1e9
let ipd_ib_na = iib_pd*1e9
echo "ipd_na = $&ipd_na"
echo "ipd_own_na = $&ipd_own_na"
echo "ipd_ifs_na = $&ipd_ifs_na"
echo "ipd_in_na = $&ipd_in_na"
echo "ipd_ib_na = $&ipd_ib_na"

* held outputs at the corner temperature
save all @n.xc.xm1_1.nsg13_lv_nmos[ids] @n.xc.xm1_2.nsg13_lv_nmos[ids] @n.xc.xm1_1.nsg13_lv_nmos[vdss]
tran 10n 4u
meas tran ifsc find i(vfsc) at=3.9u
meas tran iinc find i(vinc) at=3.9u
meas tran vgn find v(xc.gn) at=3.9u
meas tran vd2 find v(xc.d2) at=3.9u
meas tran vrs find v(xc.rs) at=3.9u
meas tran im1a find @n.xc.xm1_1.nsg13_lv_nmos[ids] at=3.9u
meas tran im1b find @n.xc.xm1_2.nsg13_lv_nmos[ids] at=3.9u
meas tran ut find v(ktq) at=3.9u
meas tran vdss find @n.xc.xm1_1.nsg13_lv_nmos[vdss] at=3.9u
let ip_ua = -ifsc/8*1e6
echo "ip_ua = $&ip_ua"
let m1_vds_v = vgn
let m1_vds_margin_kt = (vgn - vdss)/ut
let m2_vds_offset_mv = (vd2 - vrs - vgn)*1e3
echo "m1_vds_v = $&m1_vds_v"
echo "m1_vds_margin_kt = $&m1_vds_margin_kt"
echo "m2_vds_offset_mv = $&m2_vds_offset_mv"

* M1 inversion coefficient from the lone copy at M1's current and V_DS
let i_m1 = im1a + im1b
set i_hi = "$&i_m1"
let i_m1 = i_m1/1000
set i_lo = "$&i_m1"
let vsup = v(vddc)[length(v(vddc))-1]
set vsup = "$&vsup"
alter vdm dc=$&vgn
dc vgm -0.4 0.9 1m
let id = -i(vdm)
let gmid = deriv(ln(id))
meas dc vg_hi when id=$i_hi
meas dc vg_lo when id=$i_lo
meas dc gmid_hi find gmid at=vg_hi
meas dc gmid_lo find gmid at=vg_lo
let r = gmid_lo/gmid_hi
let m1_ic = r*(r - 1)
echo "m1_gm_id = $&gmid_hi"
echo "m1_ic = $&m1_ic"

* output ratio over the node ranges, against the cell's K/8 = 11/8
set rerr_max = 0
foreach vfs 0.45 0.6 0.8
  foreach vin 0.4 0.5 0.65
    alter vfsc dc=$vfs
    alter vinc dc=$vin
    tran 10n 4u
    meas tran ifsc find i(vfsc) at=3.9u
    meas tran iinc find i(vinc) at=3.9u
    let rerr = abs(iinc/ifsc/(11/8) - 1)*100
    if rerr > $rerr_max
      set rerr_max = "$&rerr"
      set rerr_at = "ifs $vfs in $vin"
    end
  end
end
echo "ratio_err_max_pct = $rerr_max"
echo "ratio_err_worst_at: $rerr_at"
alter vfsc dc=0.6
alter vinc dc=0.5

* power-down leakage with IN and IFS pulled to the supply
alter @vpdc[pwl] = [ 0 $vsup 1 $vsup ]
alter vfsc dc=$vsup
alter vinc dc=$vsup
tran 10n 2u
meas tran ipd_c avg i(vddc) from=1.5u to=2u
meas tran ipd_cfs avg i(vfsc) from=1.5u to=2u
meas tran ipd_cin avg i(vinc) from=1.5u to=2u
let ipd_high_na = -(ipd_c + ipd_cfs + ipd_cin)*1e9
echo "ipd_outputs_high_na = $&ipd_high_na"
alter @vpdc[pwl] = [ 0 $vsup 0.5u $vsup 0.51u 0 ]
alter vfsc dc=0.6
alter vinc dc=0.5

* I_P against temperature, every 10 C
* names carry m for minus
foreach t -20 -10 0 10 20 30 40 50 60 70 80 90 100 110
  set nm = $t
  strcmp neg $t "-20"
  if $neg = 0
    set nm = m20
  end
  strcmp neg $t "-10"
  if $neg = 0
    set nm = m10
  end
  option temp=$t
  tran 10n 4u
  meas tran ifsc find i(vfsc) at=3.9u
  meas tran iinc find i(vinc) at=3.9u
  let ipn = -ifsc/8*1e9
  set ip_$nm = "$&ipn"
  echo "ip_na_$nm = $&ipn"
  let rt = iinc/ifsc
  echo "ratio_$nm = $&rt"
end
compose ipv values $ip_m20 $ip_m10 $ip_0 $ip_10 $ip_20 $ip_30 $ip_40 $ip_50 $ip_60 $ip_70 $ip_80 $ip_90 $ip_100 $ip_110
let tv = vector(14)*10 - 20
let line = ipv[2] + (ipv[12] - ipv[2])*tv/100
let linerr = (ipv/line - 1)*100
let lin_max = vecmax(abs(linerr))
echo "lin_err_max_pct = $&lin_max"

* supply sensitivity at 27 C
option temp=27
alter vddc dc=1.08
tran 10n 4u
meas tran i108 find i(vfsc) at=3.9u
set i108 = "$&i108"
alter vddc dc=1.32
tran 10n 4u
meas tran i132 find i(vfsc) at=3.9u
let ip_supply_pct = (i132/$i108 - 1)*100
echo "ip_supply_pct = $&ip_supply_pct"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
