ctat check: dc over temperature and supply, start-up, injector, power-down current
vdd vdda 0 pwl(0 {vdd} 1 {vdd})
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xdut vdda 0 pd ifs ctat

* dac bank stand-in, pmos diode from vdda
vifs load ifs 0
xload load load vdda vdda sg13_lv_pmos w=154u l=6u ng=8

.option method=gear
.csparam vsup={vdd}

.control
save v(pd) i(vifs) i(vdd) @n.xdut.xsui.nsg13_lv_nmos[ids] @n.xdut.xrc1.nr1[ibody]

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
.endc
.end
