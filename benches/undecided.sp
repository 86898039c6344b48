* undecided: word lines with t(k) at the latch's set-up boundary, extracted thermo_latch, onehot_gen and gray_rom

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 1.5n 100p 100p 4.9n 10n)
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

Xlatch clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss thermo_latch
Xonehot l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd vss onehot_gen

* the ROM on the word lines, whose foot sets the evaluate instant
Xrom clk w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d0 d1 d2 d3 vdd vss gray_rom

.control
set num_threads=1
option numdgt=12

* TIMELINE
* As in latch_timing: clk rises through half the supply at 1.55 ns and falls through it at
* 6.55 ns, and the latch's decision is read 100 ps before the falling edge. The ROM evaluates
* from the instant its foot passes half the supply, read in each run.
setplot const
let supply = @vdd[dc]
let clock_rise = 1.55e-9
let clock_fall = 6.55e-9
let half_supply = supply / 2
let ramp = 100e-12
let judge = 6.45e-9
let bracket = 1.5e-15
echo "latch edge edge_fs l_v vdd_v" > undecided_bisect.txt
echo "latch edge offset_fs instant vdd_v w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15" > undecided_levels.txt

foreach k 1 8 15
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $j < $k
      alter @vt{$j}[pwl] = [ 0 $&supply 1e-9 $&supply ]
    else
      alter @vt{$j}[pwl] = [ 0 0 1e-9 0 ]
    end
  end
  foreach rising 1 0
    setplot const
    if $rising = 1
      let before = 0
      let after = supply
      set edge = rise
    else
      let before = supply
      let after = 0
      set edge = fall
    end

    * SET-UP BOUNDARY
    * Bisection from a bracket of 2^20 fs to 1 fs, judged as in latch_timing. Every trial
    * falls on a whole femtosecond, which six printed digits hold.
    let early = -524288e-15
    let late = 524288e-15
    let step = 0
    while (step < 2) | (late - early > bracket)
      setplot const
      if step = 0
        let edge = early
      else
        if step = 1
          let edge = late
        else
          let edge = (early + late) / 2
        end
      end
      let start = clock_rise + edge - ramp / 2
      let stop = start + ramp
      alter @vt{$k}[pwl] = [ 0 $&before $&start $&before $&stop $&after ]
      save l$k
      tran 5p 6.5n 0 50p
      meas tran held find v(l$k) at=$&judge
      let edge_fs = edge * 1e15
      echo "$k $edge $&edge_fs $&held $&supply" >> undecided_bisect.txt
      set taken = 0
      if $rising = 1
        if held > supply / 2
          set taken = 1
        end
      else
        if held < supply / 2
          set taken = 1
        end
      end
      setplot const
      if step >= 2
        if $taken = 1
          let early = edge
        else
          let late = edge
        end
      end
      let step = step + 1
      destroy all
    end

    * WORD LINES AROUND THE BOUNDARY
    foreach offset 0 1 -1 10 -10 100 -100 1000 -1000 10000 -10000
      setplot const
      let start = clock_rise + early + $offset * 1e-15 - ramp / 2
      let stop = start + ramp
      alter @vt{$k}[pwl] = [ 0 $&before $&start $&before $&stop $&after ]
      save w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 xrom.foot
      tran 5p 6.6n 0 50p
      meas tran evaluate when v(xrom.foot) = $&half_supply rise=1
      foreach instant 1 2
        if $instant = 1
          let when = evaluate
          set name = evaluate
        else
          let when = clock_fall
          set name = clk_fall
        end
        foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          meas tran level$j find v(w$j) at=$&when
        end
        echo "$k $edge $offset $name $&supply $&level1 $&level2 $&level3 $&level4 $&level5 $&level6 $&level7 $&level8 $&level9 $&level10 $&level11 $&level12 $&level13 $&level14 $&level15" >> undecided_levels.txt
      end
      destroy all
    end
  end
end
.endc
.end
