* latch_timing: set-up, hold and clk-to-w of the extracted thermo_latch and onehot_gen, loaded by gray_rom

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

* the ROM on the word lines
Xrom clk w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d0 d1 d2 d3 vdd vss gray_rom

.control
set num_threads=1
option numdgt=9

* TIMELINE
* clk rises through half the supply at 1.55 ns and falls through it at 6.55 ns. The edge of
* t(k) is a 100 ps ramp, timed by its midpoint from the rising clk edge. The latch's decision
* is read 100 ps before the falling edge.
setplot const
let supply = @vdd[dc]
let clock_rise = 1.55e-9
let clock_fall = 6.55e-9
let ramp = 100e-12
let judge = 6.45e-9
let bracket = 1.5e-12
echo "latch edge edge_ns l_v vdd_v" > latch_trials.txt
echo "latch edge delay_ns" > clk_to_w.txt

* The bits below the one under test are high and those above it low, so the word lines go
* between counts k - 1 and k.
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
    else
      let before = supply
      let after = 0
    end

    * SET-UP BOUNDARY
    * Bisection of the edge time from a 2,048 ps bracket to 1 ps, so every trial falls on a
    * whole picosecond. The first two runs are the bracket's ends, which the post script must
    * find on both sides of the boundary.
    let early = -1024e-12
    let late = 1024e-12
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
      let edge_ns = edge * 1e9
      set taken = 0
      if $rising = 1
        echo "$k rise $&edge_ns $&held $&supply" >> latch_trials.txt
        if held > supply / 2
          set taken = 1
        end
      else
        echo "$k fall $&edge_ns $&held $&supply" >> latch_trials.txt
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

    * CLOCK TO WORD LINE
    * The edge comes 2 ns into the holding phase, so the word lines move only once the latch
    * opens at the falling clk edge.
    setplot const
    let start = clock_rise + 2e-9
    let stop = start + ramp
    alter @vt{$k}[pwl] = [ 0 $&before $&start $&before $&stop $&after ]
    let older = $k - 1
    if older > 0
      save w$k w$&older
    else
      save w$k
    end
    tran 5p 9.5n 0 50p
    let half = supply / 2
    if $rising = 1
      meas tran word_up when v(w$k) = half rise=1 from=$&clock_fall
      let delay = (word_up - clock_fall) * 1e9
      echo "$k rise $&delay" >> clk_to_w.txt
      if older > 0
        meas tran word_down when v(w$&older) = half fall=1 from=$&clock_fall
        let delay = (word_down - clock_fall) * 1e9
        echo "$k rise $&delay" >> clk_to_w.txt
      end
    else
      meas tran word_down when v(w$k) = half fall=1 from=$&clock_fall
      let delay = (word_down - clock_fall) * 1e9
      echo "$k fall $&delay" >> clk_to_w.txt
      if older > 0
        meas tran word_up when v(w$&older) = half rise=1 from=$&clock_fall
        let delay = (word_up - clock_fall) * 1e9
        echo "$k fall $&delay" >> clk_to_w.txt
      end
    end
    destroy all
  end
end
.endc
.end
