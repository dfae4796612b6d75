comparator check: decisions, trip point, supply, power-down
.param tr=20n

* shared drive, PRE and PD from the logic supply
Vpre pre 0 PWL(0 0 1u 0 1.002u {vddd} 1.5u {vddd} 1.502u 0 2u 0) r=1u
Vlow low 0 0
Vhigh high 0 {vddd}
Vana ana 0 {vdd}

* decisions after large and small previous bits, then input steps
Vdd1 vdd1 0 {vdd}
Bib1 ib1 0 I=0.85e-6*(temper+273.15)/300
Cin1 in1 0 100f
Iin1 0 in1 PWL(0 0 2u 0 {2u+tr} 1.8u 3u 1.8u {3u+tr} -14n 4u -14n {4u+tr} -1.8u 5u -1.8u {5u+tr} 14n
+ 6u 14n {6u+tr} -10u 7u -10u {7u+tr} 14n 8u 14n {8u+tr} 4u 9u 4u {9u+tr} -14n
+ 10u -14n {10u+tr} 1u 11u 1u {11u+tr} -1u 12u -1u)
Cout1 out1 0 5f
X1 vdd1 0 low pre ib1 in1 out1 comparator

* trip point, PRE held low
Vdd2 vdd2 0 {vdd}
Bib2 ib2 0 I=0.85e-6*(temper+273.15)/300
Iin2 0 in2 0
X2 vdd2 0 low low ib2 in2 out2 comparator

* power-down with IN forced low, mid and high
Vdd3 vdd3 0 {vdd}
Vin3 in3 0 0
X3 vdd3 0 high low ib3 in3 out3 comparator
Vdd4 vdd4 0 {vdd}
Vin4 in4 0 {vdd/2}
X4 vdd4 0 high low ib4 in4 out4 comparator
Vdd5 vdd5 0 {vdd}
Vin5 in5 0 {vdd}
X5 vdd5 0 high low ib5 in5 out5 comparator

.option method=gear
.control
save v(ana) v(in1) v(out1) v(out2) v(out3) v(out4) v(out5) i(vdd1) i(vdd3) i(vdd4) i(vdd5) i(vin3) i(vin4) i(vin5) v(high)

dc Iin2 -100n 100n 0.25n
let half = v(ana)[0]/2
meas dc trip when v(out2)=half cross=1
let trip_na = trip*1e9
echo "trip_offset_na = $&trip_na"

tran 0.5n 12u
let half = v(ana)[0]/2

* decision time: last time OUT was on the wrong side after the preset release
let release = vector(4)
let release[0] = 3.5u
let release[1] = 5.5u
let release[2] = 7.5u
let release[3] = 9.5u
let want_high = vector(4)
let want_high[0] = 0
let want_high[1] = 1
let want_high[2] = 1
let want_high[3] = 0
let tdec = vector(4)
let npts = length(time)
let k = 0
while k < 4
  let tstart = release[k]
  let tend = release[k] + 0.5u
  let last_wrong = tstart
  let i = 0
  while i < npts
    if time[i] > tstart
      if time[i] < tend
        if want_high[k] = 1
          if v(out1)[i] < half
            let last_wrong = time[i]
          end
        else
          if v(out1)[i] > half
            let last_wrong = time[i]
          end
        end
      end
    end
    let i = i + 1
  end
  let tdec[k] = (last_wrong - tstart)*1e9
  let k = k + 1
end
let t_pos64_neg_half = tdec[0]
let t_neg64_pos_half = tdec[1]
let t_neg10u_pos_half = tdec[2]
let t_pos4u_neg_half = tdec[3]
echo "dec_after_pos64_ns = $&t_pos64_neg_half"
echo "dec_after_neg64_ns = $&t_neg64_pos_half"
echo "dec_after_neg10u_ns = $&t_neg10u_pos_half"
echo "dec_after_pos4u_ns = $&t_pos4u_neg_half"

* IN level at rest and with each full-scale input held
meas tran in_rest find v(in1) at=1.49u
meas tran in_pos4u find v(in1) at=8.99u
meas tran in_neg10u find v(in1) at=6.99u
let in_rest_v = in_rest
let in_hold_pos_mv = (in_pos4u - in_rest)*1e3
let in_hold_neg_mv = (in_neg10u - in_rest)*1e3
echo "in_rest_v = $&in_rest_v"
echo "in_hold_pos4u_mv = $&in_hold_pos_mv"
echo "in_hold_neg10u_mv = $&in_hold_neg_mv"

* ringing after +1 uA and -1 uA steps: excursions across the settled level, 1 mV band
let ring = vector(2)
let k = 0
while k < 2
  let tstart = 10u + k*1u + 20n
  let tend = 11u + k*1u - 10n
  meas tran settled find v(in1) at=tend
  let side = 0
  let count = 0
  let i = 0
  while i < npts
    if time[i] > tstart
      if time[i] < tend
        let dev = v(in1)[i] - settled
        if dev > 1m
          if side < 0
            let count = count + 1
          end
          let side = 1
        end
        if dev < -1m
          if side > 0
            let count = count + 1
          end
          let side = -1
        end
      end
    end
    let i = i + 1
  end
  let ring[k] = count
  let k = k + 1
end
let ring_up = ring[0]
let ring_down = ring[1]
echo "in_step_crossings_up = $&ring_up"
echo "in_step_crossings_down = $&ring_down"

* supply with zero input, preset clock running
meas tran idd_avg avg i(vdd1) from=1u to=2u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* power-down currents
meas tran ipd3 avg i(vdd3) from=2u to=12u
meas tran ipd4 avg i(vdd4) from=2u to=12u
meas tran ipd5 avg i(vdd5) from=2u to=12u
meas tran iin3 avg i(vin3) from=2u to=12u
meas tran iin4 avg i(vin4) from=2u to=12u
meas tran iin5 avg i(vin5) from=2u to=12u
meas tran pd_out_max max v(out4) from=2u to=12u
let pd_idd_in_low_na = -ipd3*1e9
let pd_idd_in_mid_na = -ipd4*1e9
let pd_idd_in_high_na = -ipd5*1e9
let pd_iin_low_na = abs(iin3)*1e9
let pd_iin_mid_na = abs(iin4)*1e9
let pd_iin_high_na = abs(iin5)*1e9
echo "pd_idd_in_low_na = $&pd_idd_in_low_na"
echo "pd_idd_in_mid_na = $&pd_idd_in_mid_na"
echo "pd_idd_in_high_na = $&pd_idd_in_high_na"
echo "pd_iin_in_low_na = $&pd_iin_low_na"
echo "pd_iin_in_mid_na = $&pd_iin_mid_na"
echo "pd_iin_in_high_na = $&pd_iin_high_na"
echo "pd_out_max_v = $&pd_out_max"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
