* frontend_current: DC mean current from vdd of the extracted bank and gain stage over the full scale

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 0
Xbank vin c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss tiq_bank
Xgain c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss gain_stage

.control
set num_threads=1
option numdgt=9
option klu

* The mean over vin from T1 - 2 LSB to T15 + 2 LSB, which a triangle over that range weighs
* evenly, so it is the DC part of the supply bench's figure.
save v(vin) v(vdd) v(t1) v(t15) i(vdd)
dc vin 0.50 1.10 0.001
let half = v(vdd)[0] / 2
meas dc first_level when v(t1)=$&half rise=1
meas dc last_level when v(t15)=$&half rise=1
let lsb = (last_level - first_level) / 14
let low = first_level - 2 * lsb
let high = last_level + 2 * lsb
meas dc mean_current avg i(vdd) from=$&low to=$&high
let frontend_idd_ma = -mean_current * 1000
echo "frontend_idd_ma = $&frontend_idd_ma"
.endc
