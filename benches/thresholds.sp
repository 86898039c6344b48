* thresholds: DC transfer of the extracted bank and gain stage, t1 to t15 against vin

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 0
Xbank vin c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss tiq_bank
Xgain c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss gain_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* FULL SCALE
* 5 mV steps find the first and last transitions, then 0.5 mV steps cover T1 - 2 LSB to
* T15 + 2 LSB with 5 mV to spare
dc vin 0.3 1.3 0.005
let half = v(vdd)[0] / 2
meas dc coarse_t01 when v(t1) = half rise=1
meas dc coarse_t15 when v(t15) = half rise=1
let margin = 2 * (coarse_t15 - coarse_t01) / 14 + 0.005
let low = coarse_t01 - margin
let high = coarse_t15 + margin
dc vin $&low $&high 0.0005
wrdata thresholds.txt v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
let half = v(vdd)[0] / 2

* TRANSITIONS
* 0.1 mV steps over 3 mV around each transition. With the kit's HSPICE compatibility mode
* ngspice solves every DC step from scratch, so a 0.1 mV sweep of the whole range would
* cost three times as long.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot dc2
  meas dc range_t$k when v(t$k) = half rise=1
  let low = range_t$k - 0.0015
  let high = range_t$k + 0.0015
  dc vin $&low $&high 0.0001
  wrdata thresholds_t{$k}.txt v(vdd) v(t$k)
end
.endc
.end
