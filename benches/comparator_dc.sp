* comparator_dc: threshold and first-stage gain of the three bounding comparators

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 dc 0 ac 1

X16 vin out16 vdd vss tiq_comp_n16p1
X4 vin out4 vdd vss tiq_comp_n4p4
X1 vin out1 vdd vss tiq_comp_n1p16

.control
set num_threads=1

* DC SWEEP
* 0.1 mV steps; every threshold of the bank lies well inside 0.3 V to 1.4 V at every corner
dc vin 0.3 1.4 1e-4
let half = v(vdd)[0] / 2
let g16 = -deriv(v(x16.mid))
let g4 = -deriv(v(x4.mid))
let g1 = -deriv(v(x1.mid))
meas dc n16p1_threshold_v when v(out16) = half cross=1
meas dc n4p4_threshold_v when v(out4) = half cross=1
meas dc n1p16_threshold_v when v(out1) = half cross=1
meas dc n16p1_gain max g16
meas dc n4p4_gain max g4
meas dc n1p16_gain max g1
meas dc n16p1_peak_v max_at g16
meas dc n4p4_peak_v max_at g4
meas dc n1p16_peak_v max_at g1
set peak16 = "$&n16p1_peak_v"
set peak4 = "$&n4p4_peak_v"
set peak1 = "$&n1p16_peak_v"

* AC GAIN AT EACH PEAK
* a second simulation of the same gain, from the small-signal model at the sweep's peak
alter vin dc = $peak16
ac lin 1 1 1
let gain = mag(v(x16.mid))
echo "n16p1_gain_ac = $&gain"
alter vin dc = $peak4
ac lin 1 1 1
let gain = mag(v(x4.mid))
echo "n4p4_gain_ac = $&gain"
alter vin dc = $peak1
ac lin 1 1 1
let gain = mag(v(x1.mid))
echo "n1p16_gain_ac = $&gain"
.endc
.end
