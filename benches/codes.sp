* codes: every thermometer count through the extracted thermo_latch, onehot_gen and gray_rom at 100 MHz

Vdd vdd 0 {vdd}
Vss vss 0 0
* clk rises through half the supply at 5.05 ns and every 10 ns after. Count n is applied at
* 10n + 1 ns, while clk is low, so sample n is taken at rising edge n and shows on d from the
* falling edge after it.
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Vt1 t1 0 PWL(0 0 11n 0 11.1n {vdd})
Vt2 t2 0 PWL(0 0 21n 0 21.1n {vdd})
Vt3 t3 0 PWL(0 0 31n 0 31.1n {vdd})
Vt4 t4 0 PWL(0 0 41n 0 41.1n {vdd})
Vt5 t5 0 PWL(0 0 51n 0 51.1n {vdd})
Vt6 t6 0 PWL(0 0 61n 0 61.1n {vdd})
Vt7 t7 0 PWL(0 0 71n 0 71.1n {vdd})
Vt8 t8 0 PWL(0 0 81n 0 81.1n {vdd})
Vt9 t9 0 PWL(0 0 91n 0 91.1n {vdd})
Vt10 t10 0 PWL(0 0 101n 0 101.1n {vdd})
Vt11 t11 0 PWL(0 0 111n 0 111.1n {vdd})
Vt12 t12 0 PWL(0 0 121n 0 121.1n {vdd})
Vt13 t13 0 PWL(0 0 131n 0 131.1n {vdd})
Vt14 t14 0 PWL(0 0 141n 0 141.1n {vdd})
Vt15 t15 0 PWL(0 0 151n 0 151.1n {vdd})

Xlatch clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss thermo_latch
Xonehot l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd vss onehot_gen
Xrom clk w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d0 d1 d2 d3 vdd vss gray_rom

* a minimum inverter on each output, as the user's register
.subckt register_input d vdd vss
Xn q d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xp q d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
Xload0 d0 vdd vss register_input
Xload1 d1 vdd vss register_input
Xload2 d2 vdd vss register_input
Xload3 d3 vdd vss register_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd clk xrom.ck xrom.bl0 xrom.bl1 xrom.bl2 xrom.bl3 d0 d1 d2 d3
tran 10p 167n 0 100p
wrdata codes.txt v(vdd) v(clk) v(xrom.ck) v(xrom.bl0) v(xrom.bl1) v(xrom.bl2) v(xrom.bl3) v(d0) v(d1) v(d2) v(d3)
.endc
.end
