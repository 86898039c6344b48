* latch_current: mean supply current of the extracted thermo_latch, onehot_gen and gray_rom at 100 MHz

Vlatch vdd_latch 0 {vdd}
Vonehot vdd_onehot 0 {vdd}
Vrom vdd_rom 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vt1 t1 0 PWL(0 0 1n 0)
Vt2 t2 0 PWL(0 0 1n 0)
Vt3 t3 0 PWL(0 0 1n 0)
Vt4 t4 0 PWL(0 0 1n 0)
Vt5 t5 0 PWL(0 0 1n 0)
Vt6 t6 0 PWL(0 0 1n 0)
Vt7 t7 0 PWL(0 0 1n 0)
Vt8 t8 0 PWL(0 0 1n 0)
Vt9 t9 0 PWL(0 0 1n 0)
Vt10 t10 0 PWL(0 0 1n 0)
Vt11 t11 0 PWL(0 0 1n 0)
Vt12 t12 0 PWL(0 0 1n 0)
Vt13 t13 0 PWL(0 0 1n 0)
Vt14 t14 0 PWL(0 0 1n 0)
Vt15 t15 0 PWL(0 0 1n 0)

Xlatch clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd_latch vss thermo_latch
Xonehot l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd_onehot vss onehot_gen

Xrom clk w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d0 d1 d2 d3 vdd_rom vss gray_rom

* a minimum inverter on each output, as the user's register, fed from the vss and vdd of the bench
Vload vdd_load 0 {vdd}
.subckt register_input d vdd vss
Xn q d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xp q d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
Xload0 d0 vdd_load vss register_input
Xload1 d1 vdd_load vss register_input
Xload2 d2 vdd_load vss register_input
Xload3 d3 vdd_load vss register_input

.control
set num_threads=1
option numdgt=9

* THERMOMETER SEQUENCE
* clk rises through half the supply at 5 ns and falls at 10 ns of every period. From 50 ns on,
* each period applies its count 2.5 ns in: 0 up to 15 and back down to 1, twice. The warm-up
* steps down from 6 to 1 like the end of a pass, which puts the cells in the same state at both
* ends of the window.
setplot const
let supply = @vlatch[dc]
let half_ramp = 50e-12
let pass = 300e-9
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rise = (52.5 + 10 * $j) * 1e-9
  let fall = (362.5 - 10 * $j) * 1e-9
  let rise_a = rise - half_ramp
  let rise_b = rise + half_ramp
  let fall_a = fall - half_ramp
  let fall_b = fall + half_ramp
  let rise2_a = rise_a + pass
  let rise2_b = rise_b + pass
  let fall2_a = fall_a + pass
  let fall2_b = fall_b + pass
  if $j <= 6
    let warm_a = fall_a - pass
    let warm_b = fall_b - pass
    alter @vt{$j}[pwl] = [ 0 $&supply $&warm_a $&supply $&warm_b 0 $&rise_a 0 $&rise_b $&supply $&fall_a $&supply $&fall_b 0 $&rise2_a 0 $&rise2_b $&supply $&fall2_a $&supply $&fall2_b 0 ]
  else
    alter @vt{$j}[pwl] = [ 0 0 $&rise_a 0 $&rise_b $&supply $&fall_a $&supply $&fall_b 0 $&rise2_a 0 $&rise2_b $&supply $&fall2_a $&supply $&fall2_b 0 ]
  end
end

* SUPPLY CURRENTS
* A source's branch current is negative while it delivers, hence the turned sign.
save i(vlatch) i(vonehot) i(vrom)
tran 50p 650n 0 50p
meas tran latch_amps avg i(vlatch) from=50n to=650n
meas tran onehot_amps avg i(vonehot) from=50n to=650n
meas tran rom_amps avg i(vrom) from=50n to=650n
let idd_latch_ua = -latch_amps * 1e6
let idd_onehot_ua = -onehot_amps * 1e6
let idd_rom_ua = -rom_amps * 1e6
let idd_cells_ma = (idd_latch_ua + idd_onehot_ua + idd_rom_ua) * 1e-3
echo "idd_latch_ua = $&idd_latch_ua"
echo "idd_onehot_ua = $&idd_onehot_ua"
echo "idd_rom_ua = $&idd_rom_ua"
echo "idd_cells_ma = $&idd_cells_ma"
.endc
.end
