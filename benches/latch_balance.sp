* latch_balance: balance point of latch 8 and threshold of its reader, extracted thermo_latch and onehot_gen

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vforce l8 0 0
Xlatch clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss thermo_latch
Xonehot l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd vss onehot_gen

.control
set num_threads=1
option numdgt=9

* With clk high the latch holds, and a source on l8 draws no current where the loop is at
* balance. The same sweep moves the reader through its threshold.
let supply = @vdd[dc]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
dc vforce 0 $&supply 0.001
meas dc balance_v when i(vforce) = 0 cross=1 from=$&low to=$&high
meas dc reader_v when v(xonehot.s8) = half fall=1
let skew = (balance_v - reader_v) * 1e3
echo "skew_mv = $&skew"
.endc
.end
