* Phorvo wake-up from a cold supply, wakes after three sleeps, and source start-up
.include $ROOT/cells/phorvo.sp
.include $ROOT/benches/converter.inc

* supply up in 1 us from zero with PD high and reset held to 0.2 us, release off a clock
* edge, three conversions; then sleeps of one clock, 4 us and 50 us
.param t_release=2.7u
.param t_sleep1=35.2u t_wake1=36.2u
.param t_sleep2=51.2u t_wake2=55.2u
.param t_sleep3=70.2u t_wake3=120.2u
VDDA vdda_source 0 pwl(0 0 1u {vdd})
VPD pd_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release+2n} 0
+ {t_sleep1} 0 {t_sleep1+2n} {vddd} {t_wake1} {vddd} {t_wake1+2n} 0
+ {t_sleep2} 0 {t_sleep2+2n} {vddd} {t_wake2} {vddd} {t_wake2+2n} 0
+ {t_sleep3} 0 {t_sleep3+2n} {vddd} {t_wake3} {vddd} {t_wake3+2n} 0)

* each source alone on its own supply branch and a bank-sized PMOS diode, so that the
* converter's clock edges do not bounce its supply through the load's gate capacitance
VDP vdd_ptat 0 pwl(0 0 1u {vdd})
VDC vdd_ctat 0 pwl(0 0 1u {vdd})
Xptat_alone vdd_ptat 0 pd_alone ptat_out ptat_in ptat_ib ptat
Xctat_alone vdd_ctat 0 pd_alone ctat_out ctat
RPA pd_source pd_alone 1k
VAP ptat_load ptat_out 0
VAC ctat_load ctat_out 0
XLP ptat_load ptat_load vdd_ptat vdd_ptat sg13_lv_pmos w=76.8u l=18u ng=16
XLC ctat_load ctat_load vdd_ctat vdd_ctat sg13_lv_pmos w=76.8u l=18u ng=16
XLN ptat_in ptat_in vdd_ptat vdd_ptat sg13_lv_pmos w=14.4u l=18u ng=4
XLB ptat_ib ptat_ib vdd_ptat vdd_ptat sg13_lv_pmos w=2.4u l=6u

* A 1 Tohm shunt at every node (1 pA per volt). In power-down many nodes sit between two off
* devices, and at ss_cold their leakage is too small to define them, so without it the run
* crawls at picosecond steps and stops with "timestep too small" before the release.
.option method=gear rshunt=1e12
.control
save v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) i(VAP) i(VAC)
* Steps of at most 20 ns, as in the conversion decks. With 100 ns steps the kit's VBIC card of
* the CTAT bipolar lost Newton at a clock edge now and then (tt and ss_cold), while awake.
tran 20n 135u 0 20n uic
rusage all

* DONE rises once after each release: cold, then the three wakes
let releases = vector(4)
let releases[0] = 2.7e-6
let releases[1] = 36.2e-6
let releases[2] = 55.2e-6
let releases[3] = 120.2e-6
let codes = vector(4)
let times = vector(4)
foreach n 1 2 3 4
  meas tran t_done when v(done)=0.5 rise=$n
  let index = $n - 1
  let times[index] = (t_done - releases[index]) * 1e6
  let code = 0
  foreach k 0 1 2 3 4 5 6 7 8
    let t_look = t_done + 50e-9
    meas tran level find v(c$k) at=$&t_look
    let code = code + (level gt 0.5) * 2^$k
  end
  let codes[index] = code
  if $n = 1
    let t_first = t_done
  end
end

* Conversions repeat every nine cycles while PD stays low, each from the code before, where
* the first starts from idle cycles at code 0. The code of the third after the cold release
* is the settled one; a code more than 1 LSB off it is no code yet.
let later = vector(3)
foreach n 0 1 2
  let t_look = t_first + $n * 9e-6 + 50e-9
  let code = 0
  foreach k 0 1 2 3 4 5 6 7 8
    meas tran level find v(c$k) at=$&t_look
    let code = code + (level gt 0.5) * 2^$k
  end
  let later[$n] = code
end
let code_settled = later[2]
let t_code_us = 99
let n = 2
while n >= 0
  if abs(later[n] - code_settled) le 1
    let t_code_us = times[0] + n * 9
  else
    break
  end
  let n = n - 1
end
let t_wake_us = 0
let n = 1
while n < 4
  let t_this = times[n]
  if abs(codes[n] - code_settled) gt 1
    let t_this = 99
  end
  if t_this gt t_wake_us
    let t_wake_us = t_this
  end
  let n = n + 1
end
let code_first = later[0]
let code_second = later[1]
let code_wake1 = codes[1]
let code_wake4 = codes[2]
let code_wake50 = codes[3]
let t_wake1_us = times[1]
let t_wake4_us = times[2]
let t_wake50_us = times[3]

* source start-up to within 1% of the current it settles to, after the cold release and
* after each wake; that current is taken over the microsecond before the sleep that ends
* at that wake (11.3 us after the cold release), and the worst of the four start-ups counts
let settled_from = vector(4)
let settled_from[0] = 14e-6
let settled_from[1] = 34.2e-6
let settled_from[2] = 50.2e-6
let settled_from[3] = 69.2e-6
let t_ptat_us = 0
let t_ctat_us = 0
let n = 0
while n < 4
  let t_from = releases[n]
  let t_to = releases[n] + 12e-6
  let t_avg = settled_from[n]
  let t_avg_end = t_avg + 1e-6
  meas tran ptat_final avg i(VAP) from=$&t_avg to=$&t_avg_end
  meas tran ctat_final avg i(VAC) from=$&t_avg to=$&t_avg_end
  let window = (time gt t_from) * (time lt t_to)
  let late_ptat = (abs(i(VAP) / ptat_final - 1) gt 0.01) * window * time
  let late_ctat = (abs(i(VAC) / ctat_final - 1) gt 0.01) * window * time
  let t_this = (vecmax(late_ptat) - t_from) * 1e6
  if t_this gt t_ptat_us
    let t_ptat_us = t_this
  end
  let t_this = (vecmax(late_ctat) - t_from) * 1e6
  if t_this gt t_ctat_us
    let t_ctat_us = t_this
  end
  let n = n + 1
end

echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "code_settled = $&code_settled"
echo "code_wake1 = $&code_wake1"
echo "code_wake4 = $&code_wake4"
echo "code_wake50 = $&code_wake50"
echo "t_code_us = $&t_code_us"
echo "t_wake1_us = $&t_wake1_us"
echo "t_wake4_us = $&t_wake4_us"
echo "t_wake50_us = $&t_wake50_us"
echo "t_wake_us = $&t_wake_us"
echo "t_ptat_us = $&t_ptat_us"
echo "t_ctat_us = $&t_ctat_us"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
