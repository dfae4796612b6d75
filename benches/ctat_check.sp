ctat check: dc over temperature and supply, start-up, injector, power-down current
vdd vdda 0 pwl(0 {vdd} 1 {vdd})
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xdut vdda 0 pd ifs ctat

* dac bank stand-in, pmos diode from vdda
vifs load ifs 0
xload load load vdda vdda sg13_lv_pmos w=154u l=6u ng=8

* restart after sleeps of 1, 4 and 50 us, on its own supply and a bank-sized load
* The source has no clock and a supply branch of its own, so its load current is read point
* by point; each window starts 10 ns after release, clear of the PD edge.
.param t_on1=1u t_off1=15u t_on2=16u t_off2=26u t_on3=30u t_off3=40u t_on4=90u t_end=100u
vddr vddr 0 {vdd}
vpdr pdr 0 pwl(0 {vddd} {t_on1} {vddd} {t_on1+10n} 0 {t_off1} 0 {t_off1+10n} {vddd} {t_on2} {vddd} {t_on2+10n} 0
+ {t_off2} 0 {t_off2+10n} {vddd} {t_on3} {vddd} {t_on3+10n} 0 {t_off3} 0 {t_off3+10n} {vddd} {t_on4} {vddd} {t_on4+10n} 0)
xr vddr 0 pdr ifsr ctat
vifsr loadr ifsr 0
xloadr loadr loadr vddr vddr sg13_lv_pmos w=154u l=6u ng=8

.option method=gear
.csparam vsup={vdd}
.csparam vpdhi={vddd}
.csparam ton1={t_on1}
.csparam toff1={t_off1}
.csparam ton2={t_on2}
.csparam toff2={t_off2}
.csparam ton3={t_on3}
.csparam toff3={t_off3}
.csparam ton4={t_on4}
.csparam tend={t_end}

.control
save v(pd) i(vifs) i(vifsr) i(vdd) @n.xdut.xsui.nsg13_lv_nmos[ids] @n.xdut.xrc1.nr1[ibody]

* restart after each sleep, timed from release to the last point off the final current by 1%
tran 20n $&tend
let ic = i(vifsr)
compose ton values $&ton1 $&ton2 $&ton3 $&ton4
compose toff values $&toff1 $&toff2 $&toff3 $&tend
let k = 0
while k < 4
  let t_a = ton[k] + 10n
  let t_b = toff[k] - 10n
  let t_f = toff[k] - 1u
  meas tran ifinal avg ic from=$&t_f to=$&t_b
  let late = (abs(ic/ifinal - 1) gt 0.01) * (time gt t_a) * (time lt t_b) * time
  let t_us = (vecmax(late) - ton[k])*1e6
  if k = 0
    echo "t_restart_first_us = $&t_us"
    let ic_first = ifinal
  end
  if k = 1
    echo "t_restart_1us_us = $&t_us"
  end
  if k = 2
    echo "t_restart_4us_us = $&t_us"
  end
  if k = 3
    echo "t_restart_50us_us = $&t_us"
    let drift_pct = (ifinal/ic_first - 1)*100
    echo "restart_drift_pct = $&drift_pct"
  end
  let k = k + 1
end

* the restart copy stays in power-down from here on
alter @vpdr[pwl] = [ 0 $&vpdhi 1 $&vpdhi ]

* power-down, then release at 1 us
tran 5n 8u
let ic = i(vifs)
let idd = -i(vdd) - ic
let icore = abs(@n.xdut.xrc1.nr1[ibody])
meas tran ic_end avg ic from=7.5u to=8u
meas tran icore_end avg icore from=7.5u to=8u
meas tran idd_end avg idd from=7.5u to=8u
meas tran iinj avg @n.xdut.xsui.nsg13_lv_nmos[ids] from=7.5u to=8u
meas tran ipd find idd at=0.9u
meas tran ifspd find ic at=0.9u
let late = (abs(ic - ic_end) gt 0.01 * ic_end) * time
let x = (vecmax(late) - 1.01u) * 1e6
echo "t_start_pd_us = $&x"
let x = ic_end * 1e6
echo "ic_ua = $&x"
let x = icore_end * 1e6
echo "icore_ua = $&x"
let x = ic_end / icore_end
echo "gain = $&x"
let x = idd_end * 1e6
echo "idd_ua = $&x"
let x = abs(iinj) / icore_end * 100
echo "injector_pct_of_core = $&x"
let x = ipd * 1e9
echo "ipd_na = $&x"
let x = ifspd * 1e9
echo "ifs_pd_na = $&x"

* supply ramp from 0 V in 1 us with pd held low, timed from the start of the ramp
alter @vdd[pwl] = [ 0 0 1u $&vsup 1 $&vsup ]
alter @vpd[pwl] = [ 0 0 1 0 ]
tran 5n 8u
let ic = i(vifs)
meas tran ic_ramp avg ic from=7.5u to=8u
let late = (abs(ic - ic_ramp) gt 0.01 * ic_ramp) * time
let x = vecmax(late) * 1e6
echo "t_start_ramp_us = $&x"

* dc over temperature and supply, each from a short start-up
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vpd[pwl] = [ 0 $&vsup 0.1u $&vsup 0.11u 0 ]
foreach t -20 -10 0 10 20 27 30 40 50 60 70 80 90 100 110
  option temp=$t
  tran 5n 4u
  meas tran ic_t avg i(vifs) from=3.7u to=4u
  set name = $t
  strcmp neg $t "-20"
  if $neg = 0
    set name = m20
  end
  strcmp neg $t "-10"
  if $neg = 0
    set name = m10
  end
  let x = ic_t * 1e6
  echo "ic_t{$name}_ua = $&x"
end
option temp=27
foreach v 108 132
  let vs = $v / 100
  alter @vdd[pwl] = [ 0 $&vs 1 $&vs ]
  tran 5n 4u
  meas tran ic_v avg i(vifs) from=3.7u to=4u
  set name = $v
  let x = ic_v * 1e6
  echo "ic_t27_v{$name}_ua = $&x"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
