* frontend_lag: delay of t1 to t15 behind a slow vin ramp, extracted bank and gain stage

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 PWL(0 0 1n 0)
Xbank vin c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss tiq_bank
Xgain c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss gain_stage

.control
set num_threads=1
option numdgt=9
save t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
setplot const
let half = @vdd[dc] / 2
let threshold = vector(16)

* COARSE THRESHOLDS
dc vin 0.3 1.3 0.005
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas dc coarse_t$k when v(t$k) = half rise=1
  let threshold[{$k}] = coarse_t$k
end
destroy all

* BISECTION
* The 10 mV bracket around each coarse crossing is halved 13 times, to 1.2 uV, by op. This takes
* about a third of the time of 0.1 mV windows followed by 2 uV sweeps. The source's value is
* given as a vector because $& keeps only 6 digits.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let low = threshold[{$k}] - 0.005
  let high = threshold[{$k}] + 0.005
  while high - low > 2e-6
    let middle = (low + high) / 2
    alter vin dc = middle
    op
    set above = 0
    if v(t$k) > half
      set above = 1
    end
    setplot const
    if $above = 1
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  let threshold[{$k}] = (low + high) / 2
end

* RAMP
* 4 samples per LSB at 100 MS/s: 1 LSB every 40 ns, 18 LSB each way, 50 ns holds
let lsb = (threshold[15] - threshold[1]) / 14
let start = threshold[1] - 2 * lsb
let stop = threshold[15] + 2 * lsb
let lsb_mv = lsb * 1e3
print lsb_mv
alter @vin[pwl] = [ 0 $&start 50e-9 $&start 770e-9 $&stop 820e-9 $&stop 1540e-9 $&start ]
alter vin dc = start

* The corner values are read back as the source holds them, after $& rounded them.
let corner = @vin[pwl]
let bottom = corner[1]
let top = corner[5]
let rise_start = corner[2]
let fall_start = corner[6]
let ramp = corner[4] - corner[2]

* LAG
* At the default trtol of 7 the step stays at its 0.5 ns maximum through the t(k) edges, and
* the lag moves by up to 0.2 ns when it is halved. A tighter trtol and reltol make the step
* follow the edges.
option reltol=1e-4 trtol=1
tran 0.5n 1540n 0 0.5n
echo "bit edge vin_ns t_ns" > lag_crossings.txt
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran up_t$k when v(t$k) = half rise=1
  meas tran down_t$k when v(t$k) = half fall=1
  let passed = (threshold[{$k}] - bottom) / (top - bottom) * ramp
  let vin_ns = (rise_start + passed) * 1e9
  let t_ns = up_t$k * 1e9
  echo "$k rise $&vin_ns $&t_ns" >> lag_crossings.txt
  let vin_ns = (fall_start + ramp - passed) * 1e9
  let t_ns = down_t$k * 1e9
  echo "$k fall $&vin_ns $&t_ns" >> lag_crossings.txt
end
.endc
.end
