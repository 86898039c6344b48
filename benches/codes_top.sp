* codes_top: one DC level in each of the 16 code bins through the extracted tiq_flash4 at 100 MHz

* Transition levels at tt_1v80_27 from the thresholds bench (.ci/run on a clean clone at b13050c).
* Count m is held at the middle of its bin, and counts 0 and 15 half an LSB outside T1 and T15.
.param t01=0.6370500 t02=0.6488500 t03=0.6622500 t04=0.6746502 t05=0.6880500
.param t06=0.6998500 t07=0.7120500 t08=0.7243500 t09=0.7364500 t10=0.7496500
.param t11=0.7611500 t12=0.7742500 t13=0.7859500 t14=0.7988500 t15=0.8115500
.param lsb={(t15 - t01) / 14}
.param v00={t01 - lsb / 2} v15={t15 + lsb / 2}
.param v01={(t01 + t02) / 2} v02={(t02 + t03) / 2} v03={(t03 + t04) / 2} v04={(t04 + t05) / 2}
.param v05={(t05 + t06) / 2} v06={(t06 + t07) / 2} v07={(t07 + t08) / 2} v08={(t08 + t09) / 2}
.param v09={(t09 + t10) / 2} v10={(t10 + t11) / 2} v11={(t11 + t12) / 2} v12={(t12 + t13) / 2}
.param v13={(t13 + t14) / 2} v14={(t14 + t15) / 2}

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk rises through half the supply at 5.05 ns and every 10 ns after. Count m is applied at
* 30m + 6 ns, just after a rising edge, and held for three periods. Rising edge 3m + 2 samples
* it with 19 ns to settle, the falling edge after it puts it on d, and rising edge 3m + 3, at
* 30m + 35.05 ns, reads it.
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Vin vin 0 PWL(0 {v00}
+ 36n {v00} 36.1n {v01} 66n {v01} 66.1n {v02} 96n {v02} 96.1n {v03}
+ 126n {v03} 126.1n {v04} 156n {v04} 156.1n {v05} 186n {v05} 186.1n {v06}
+ 216n {v06} 216.1n {v07} 246n {v07} 246.1n {v08} 276n {v08} 276.1n {v09}
+ 306n {v09} 306.1n {v10} 336n {v10} 336.1n {v11} 366n {v11} 366.1n {v12}
+ 396n {v12} 396.1n {v13} 426n {v13} 426.1n {v14} 456n {v14} 456.1n {v15})

Xdut vin clk d0 d1 d2 d3 vdd vss tiq_flash4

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
save vdd vin clk d0 d1 d2 d3
tran 100p 486n 0 1n
wrdata codes_top.txt v(vdd) v(vin) v(clk) v(d0) v(d1) v(d2) v(d3)

* READ AT THE RISING EDGES
* A bit between 0.2 and 0.8 of the supply counts as undecided and is read as 0.
let supply = v(vdd)[0]
compose gray values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
let code_errors = 0
let undecided_bits = 0
foreach m 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let instant = 30n * $m + 35.05n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3
    meas tran level find v(d$bit) at=$&instant
    if level > 0.2 * supply
      if level < 0.8 * supply
        let undecided_bits = undecided_bits + 1
      end
    end
    if level >= 0.8 * supply
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo "code_$m = $&code"
  if code ne gray[$m]
    let code_errors = code_errors + 1
  end
end
echo "code_errors = $&code_errors"
echo "undecided_bits = $&undecided_bits"
.endc
.end
