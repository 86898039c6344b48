* rom_timing: delays of the extracted gray_rom's clock paths, the flip-flops' clock, the precharge and the foot

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
* w8 stays high, so bit lines 2 and 3 discharge in every evaluate phase
Xrom clk 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 d0 d1 d2 d3 vdd vss gray_rom

.control
set num_threads=1
option numdgt=9
tran 10p 20n 0 50p
let half = v(vdd)[0] / 2

* clk rises through half the supply at 5.05 ns and falls at 10.05 ns
meas tran ck_fall_ns trig v(clk) val=$&half fall=1 targ v(xrom.ck) val=$&half fall=1
meas tran pre_fall_ns trig v(clk) val=$&half fall=1 targ v(xrom.pre) val=$&half fall=1
meas tran pre_rise_ns trig v(clk) val=$&half rise=1 targ v(xrom.pre) val=$&half rise=1
meas tran foot_rise_ns trig v(clk) val=$&half rise=1 targ v(xrom.foot) val=$&half rise=1
meas tran foot_fall_ns trig v(clk) val=$&half fall=1 targ v(xrom.foot) val=$&half fall=1
let ck_fall_ns = ck_fall_ns * 1e9
let pre_fall_ns = pre_fall_ns * 1e9
let pre_rise_ns = pre_rise_ns * 1e9
let foot_rise_ns = foot_rise_ns * 1e9
let foot_fall_ns = foot_fall_ns * 1e9
let chain_gap_ns = pre_fall_ns - ck_fall_ns
let low = 0.1 * v(vdd)[0]
meas tran ck_at when v(xrom.ck) = half fall=1
meas tran bl3_at when v(xrom.bl3) = $&low rise=1
let rom_gap_ns = (bl3_at - ck_at) * 1e9
echo "ck_fall_ns = $&ck_fall_ns"
echo "pre_fall_ns = $&pre_fall_ns"
echo "pre_rise_ns = $&pre_rise_ns"
echo "foot_rise_ns = $&foot_rise_ns"
echo "foot_fall_ns = $&foot_fall_ns"
echo "chain_gap_ns = $&chain_gap_ns"
echo "rom_gap_ns = $&rom_gap_ns"
.endc
.end
