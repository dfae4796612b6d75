ptat check: DC figures against temperature and supply, start-up, injector, power-down

* start-up from power-down, realistic loads
vdd vdda 0 {vdd}
vpd pd 0 pulse({vdd} 0 1u 10n 10n 1 2)
xa vdda 0 pd fsa ina iba ptat
vfsa dfsa fsa 0
xlfsa dfsa dfsa vdda vdda sg13_lv_pmos w=154u l=6u ng=8
vina ina 0 0.5
viba gba iba 0
xliba gba gba vdda vdda sg13_lv_pmos w=2u l=2u ng=1

* start-up from a supply ramp, PD low
vddr vddr 0 pwl(0 0 1u {vdd})
xb vddr 0 0 fsb inb ibb ptat
vfsb dfsb fsb 0
xlfsb dfsb dfsb vddr vddr sg13_lv_pmos w=154u l=6u ng=8
vinb inb 0 0.5
vibb gbb ibb 0
xlibb gbb gbb vddr vddr sg13_lv_pmos w=2u l=2u ng=1

* DC figures, output nodes held by sources
vddc vddc 0 {vdd}
xc vddc 0 pd fsc inc ibc ptat
vfsc fsc 0 0.6
vinc inc 0 0.5
vibc gbc ibc 0
xlibc gbc gbc vddc vddc sg13_lv_pmos w=2u l=2u ng=1

.option method=gear

.control
save v(vdda) i(vfsa) i(vina) i(viba) i(vdd) i(vfsb) i(vfsc) i(vinc) i(vibc) i(vddc)
save @n.xa.xminj.nsg13_lv_pmos[ids] @n.xa.xminjc.nsg13_lv_pmos[ids]

* start-up, injector, supply and power-down currents at the corner
tran 5n 14u
meas tran ifs_end find i(vfsa) at=13.9u
let err = abs(i(vfsa)/ifs_end - 1)
meas tran t_last when err=0.01 cross=last
let t_start_us = (t_last - 1.01u)*1e6
echo "t_start_us = $&t_start_us"
meas tran ifsb_end find i(vfsb) at=13.9u
let errb = abs(i(vfsb)/ifsb_end - 1)
meas tran tb_last when errb=0.01 cross=last
let t_start_ramp_us = tb_last*1e6
echo "t_start_ramp_us = $&t_start_ramp_us"
let iinj = abs(@n.xa.xminj.nsg13_lv_pmos[ids]) + abs(@n.xa.xminjc.nsg13_lv_pmos[ids])
meas tran iinj_on max iinj from=1u to=2u
meas tran iinj_off find iinj at=5u
let t_injector_na = iinj_off*1e9
let t_injector_ppm = iinj_off/(ifs_end/8)*1e6
echo "t_injector_na = $&t_injector_na"
echo "t_injector_ppm = $&t_injector_ppm"
let ifs_ua = ifs_end*1e6
echo "ifs_load_ua = $&ifs_ua"
meas tran idd_end find i(vdd) at=13.9u
meas tran iib_end find i(viba) at=13.9u
let iown_ua = (-idd_end - ifs_end - iib_end)*1e6
echo "iown_ua = $&iown_ua"
let ib_ua = iib_end*1e6
echo "ib_ua = $&ib_ua"
meas tran idd_pd find i(vdd) at=0.9u
meas tran iin_pd find i(vina) at=0.9u
meas tran ifs_pd find i(vfsa) at=0.9u
meas tran iib_pd find i(viba) at=0.9u
let ipd_na = (-idd_pd - iin_pd)*1e9
let ipd_own_na = (-idd_pd - ifs_pd - iib_pd)*1e9
let ipd_ifs_na = ifs_pd*1e9
let ipd_in_na = -iin_pd*1e9
let ipd_ib_na = iib_pd*1e9
echo "ipd_na = $&ipd_na"
echo "ipd_own_na = $&ipd_own_na"
echo "ipd_ifs_na = $&ipd_ifs_na"
echo "ipd_in_na = $&ipd_in_na"
echo "ipd_ib_na = $&ipd_ib_na"
meas tran ifsc find i(vfsc) at=13.9u
meas tran iinc find i(vinc) at=13.9u
let ip_ua = -ifsc/8*1e6
echo "ip_ua = $&ip_ua"

* output ratio over the node ranges, at the corner temperature
set rerr_max = 0
foreach vfs 0.45 0.6 0.8
  foreach vin 0.4 0.5 0.65
    alter vfsc dc=$vfs
    alter vinc dc=$vin
    tran 10n 6u
    meas tran ifsc find i(vfsc) at=5.9u
    meas tran iinc find i(vinc) at=5.9u
    let rerr = abs(iinc/ifsc/1.5 - 1)*100
    if rerr > $rerr_max
      set rerr_max = "$&rerr"
    end
  end
end
echo "ratio_err_max_pct = $rerr_max"
alter vfsc dc=0.6
alter vinc dc=0.5

* power-down leakage with IN and IFS pulled to the supply
let vsup = v(vdda)[length(v(vdda))-1]
alter vfsc dc=$&vsup
alter vinc dc=$&vsup
tran 10n 0.9u
meas tran ipd_c find i(vddc) at=0.85u
meas tran ipd_cfs find i(vfsc) at=0.85u
meas tran ipd_cin find i(vinc) at=0.85u
let ipd_high_na = -(ipd_c + ipd_cfs + ipd_cin)*1e9
echo "ipd_outputs_high_na = $&ipd_high_na"
alter vfsc dc=0.6
alter vinc dc=0.5

* I_P against temperature
* names carry m for minus
foreach t -20 0 27 50 80 100 110
  set nm = $t
  strcmp neg $t "-20"
  if $neg = 0
    set nm = m20
  end
  option temp=$t
  tran 10n 6u
  meas tran ifsc find i(vfsc) at=5.9u
  meas tran iinc find i(vinc) at=5.9u
  let ipn = -ifsc/8*1e9
  set ip_$nm = "$&ipn"
  echo "ip_na_$nm = $&ipn"
  let rt = iinc/ifsc
  echo "ratio_$nm = $&rt"
end
compose ipv values $ip_m20 $ip_0 $ip_27 $ip_50 $ip_80 $ip_100 $ip_110
compose tv values -20 0 27 50 80 100 110
let line = ipv[1] + (ipv[5] - ipv[1])*tv/100
let linerr = (ipv/line - 1)*100
let k = 0
foreach nm m20 0 27 50 80 100 110
  let ek = linerr[k]
  echo "lin_err_pct_$nm = $&ek"
  let k = k + 1
end
let lin_max = vecmax(abs(linerr))
echo "lin_err_max_pct = $&lin_max"

* supply sensitivity at 27 C
option temp=27
alter vddc dc=1.08
tran 10n 6u
meas tran i108 find i(vfsc) at=5.9u
set i108 = "$&i108"
alter vddc dc=1.32
tran 10n 6u
meas tran i132 find i(vfsc) at=5.9u
let ip_supply_pct = (i132/$i108 - 1)*100
echo "ip_supply_pct = $&ip_supply_pct"
.endc
.end
