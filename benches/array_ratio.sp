* Phorvo DAC array alone: each bit's current against 2^k bank units
.param unit_current = 27n
VDDA vdda 0 {vdd}

* bank diode connected (GREF on DREF) through a sense source, carrying the full scale of 512 units
IFS ref 0 {512 * unit_current}
VBANK dref ref 0

* every bit gate on GREF, every bit drain on its own source
VD0 d0 0 0.6
VD1 d1 0 0.6
VD2 d2 0 0.6
VD3 d3 0 0.6
VD4 d4 0 0.6
VD5 d5 0 0.6
VD6 d6 0 0.6
VD7 d7 0 0.6
VD8 d8 0 0.6

Xarray vdda ref dref ref ref ref ref ref ref ref ref ref
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 dac_array

.control
* DREF's level first, then every drain moved onto it
op
let vref = v(ref)
set drain_level = "$&vref"
foreach bit 0 1 2 3 4 5 6 7 8
  alter VD$bit dc = $drain_level
end
op

* ratio error of each bit, and the one furthest from zero with its sign
let bank_unit = i(VBANK) / 512
let units = 1
let worst = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let error = 100 * (i(VD$bit) / (units * bank_unit) - 1)
  echo "error_bit$bit = $&error"
  if abs(error) > abs(worst)
    let worst = error
  end
  let units = 2 * units
end
let bank_na = bank_unit * 1e9
echo "worst_error = $&worst"
echo "bank_unit_na = $&bank_na"
echo "dref = $drain_level"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
