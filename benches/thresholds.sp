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

* KLU in place of the default sparse solver: each dc command orders the matrix afresh, and KLU
* does that and every step in about half the time, with the same levels.
option klu

* Below 0 C plain Newton iteration from scratch rarely converges near the transitions, and going
* straight to gmin stepping takes about 30% off the run there. At 27 C and above it makes the run
* three times as long, so it is set only for the cold corners.
if $temp < 0
  option noopiter
end

* Only the vectors that the passes read are kept, which saves about a tenth of the run.
save v(vin) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* COARSE PASS
* 20 mV steps from 0.45 V to 1.15 V, which holds T1 to T15 at every locked corner with more than
* 120 mV to spare, find the first and the last step in which a tk rises. A step is found by
* counting the points at which tk is still below half the supply, since tk rises once.
dc vin 0.45 1.15 0.02
let fewest = length(v(vin))
let most = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let below = v(t$k) lt v(vdd)[0] / 2
  let count = mean(below) * length(below)
  if count < fewest
    let fewest = count
  end
  if count > most
    let most = count
  end
end
let first = 0.45 + (fewest - 1) * 0.02
let stop = 0.45 + most * 0.02 + 0.001
set first = "$&first"

* FULL SCALE
* 2 mV steps from the start of the first coarse step to the end of the last
dc vin $first $&stop 0.002
wrdata thresholds.txt v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* TRANSITIONS
* In the kit's HSPICE compatibility mode ngspice solves every step of a DC sweep from scratch,
* and each sweep costs about six steps more to start. So each tk gets two short sweeps on the same
* grid: 0.5 mV steps inside the 2 mV step in which tk rises, and 0.1 mV steps inside the 0.5 mV
* step in which it rises. Each solves only the points inside its step, whose ends an earlier
* sweep has solved, and the post script reads the crossing off the points of all three. Each
* stop lies half a step past the last point, so that rounding neither drops nor adds a point.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot dc2
  let below = v(t$k) lt v(vdd)[0] / 2
  let low = $first + (mean(below) * length(below) - 1) * 0.002
  set low = "$&low"
  let start = $low + 0.0005
  let stop = $low + 0.00175
  dc vin $&start $&stop 0.0005
  wrdata thresholds_s{$k}.txt v(vdd) v(t$k)
  let below = v(t$k) lt v(vdd)[0] / 2
  let low = $low + mean(below) * length(below) * 0.0005
  let start = low + 0.0001
  let stop = low + 0.00045
  dc vin $&start $&stop 0.0001
  wrdata thresholds_t{$k}.txt v(vdd) v(t$k)
end
.endc
.end
