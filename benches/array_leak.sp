* Phorvo DAC array alone: off leakage of the bit units as a share of one LSB
VDDA vdda 0 {vdd}

* bank diode connected (GREF on DREF), carrying the full scale of 512 units at 27 nA
IFS ref 0 13.824u

* bit gates on GREF for the LSB, then lifted to VDDA for the off current
VGATE gbits ref 0

* bit drains held at the lowest sum-node level, where off units see the most V_SD
VOUT out 0 0.4

Xarray vdda ref ref gbits gbits gbits gbits gbits gbits gbits gbits gbits
+ out out out out out out out out out dac_array

.control
op
let on = i(VOUT)
let vsg_ref = v(vdda) - v(ref)
set on_current = "$&on"
set vsg = "$&vsg_ref"
alter VGATE dc = $vsg
op
let off = i(VOUT)
let lsb = $on_current / 511
let off_lsb = off / lsb
let lsb_na = lsb * 1e9
let off_pa = off * 1e12
echo "off_lsb = $&off_lsb"
echo "lsb_na = $&lsb_na"
echo "off_pa = $&off_pa"
echo "vsg_ref = $vsg"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
