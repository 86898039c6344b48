* latch_timing: set-up, hold, clk-to-w and the word lines at the set-up boundary of the extracted thermo_latch and onehot_gen, loaded by gray_rom

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 50p 100p 100p 4.9n 10n)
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
option numdgt=9

* KLU in place of the default sparse solver takes about a fifth off each transient. With KLU
* the operating point of four groups in six at the -40 C corners needs gmin stepping after 100
* plain Newton iterations, so noopiter goes straight to gmin stepping there: about 70 iterations
* in place of 170. At the warm corners plain Newton iteration takes 10 to 40 fewer.
option klu
if $temp < 0
  option noopiter
end

* TIMELINE
* In every run clk rises through half the supply at clock_rise and falls through it 5 ns later.
* The edge of t(k) is a 100 ps ramp, timed by its midpoint from the rising clk edge. The latch's
* decision is read 100 ps before the falling edge. The ROM evaluates from the instant its foot
* passes half the supply, read in each run. Nothing moves before the earlier of the clk edge and
* the ramp, so each run starts the earlier one 100 ps in.
* The edge is applied on a grid of 10 fs, to the nearest step. Until 491cc32 the corner times of
* the ramp reached ngspice through the six digits of $& near 1.1 ns to 1.6 ns, which gave the
* same grid (Steps of the edge in doc/thermo_latch.md); the bisection and the offsets stay in
* whole femtoseconds.
setplot const
let supply = @vdd[dc]
let half_supply = supply / 2
let lead = 100e-12
let ramp = 100e-12
echo "latch edge edge_fs l_v vdd_v" > latch_trials.txt
echo "latch edge delay_ns" > clk_to_w.txt
echo "latch edge offset_fs instant vdd_v w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15" > wordline_levels.txt

* The bits below the one under test are high and those above it low, so the word lines go
* between counts k - 1 and k.
foreach k 1 8 15
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $j < $k
      alter @vt{$j}[pwl] = [ 0 $&supply 1 $&supply ]
    else
      alter @vt{$j}[pwl] = [ 0 0 1 0 ]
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
    * Bisection of the edge time in whole femtoseconds, from a bracket of 2^21 fs (+-1,048.576 ps)
    * to 1 fs. The first two runs are the bracket's ends, which the post script must find on
    * both sides of the boundary. The last steps of the bisection often give the applied edge of
    * one end of the bracket again. Such a trial is not run again but takes over that end's
    * result.
    let early_fs = -1048576
    let late_fs = 1048576
    let step = 0
    while (step < 2) | (late_fs - early_fs > 1)
      setplot const
      if step = 0
        let edge_fs = early_fs
      else
        if step = 1
          let edge_fs = late_fs
        else
          let edge_fs = (early_fs + late_fs) / 2
        end
      end
      let applied = floor(edge_fs / 10 + 0.5) * 10
      set taken = -1
      if step >= 2
        if applied = early_applied
          set taken = 1
          set held = "$early_held"
        end
        if applied = late_applied
          set taken = 0
          set held = "$late_held"
        end
      end
      if $taken < 0
        let clock_rise = lead + ramp / 2
        if applied < 0
          let clock_rise = clock_rise - applied * 1e-15
        end
        let clock_delay = clock_rise - ramp / 2
        alter @vclk[pulse] = [ 0 $&supply $&clock_delay 100p 100p 4.9n 10n ]
        let start = clock_rise + applied * 1e-15 - ramp / 2
        let stop = start + ramp
        alter @vt{$k}[pwl] = [ 0 $&before $&start $&before $&stop $&after ]
        let judge = clock_rise + 4.9e-9
        let tstop = judge + 50e-12
        save l$k
        tran 5p $&tstop 0 50p
        meas tran latch_level find v(l$k) at=$&judge
        set held = "$&latch_level"
        set taken = 0
        if $rising = 1
          if latch_level > supply / 2
            set taken = 1
          end
        else
          if latch_level < supply / 2
            set taken = 1
          end
        end
      end

      * echo gives six digits, too few for the bracket's ends, so the edge is written as its
      * thousands and a remainder padded to three digits.
      let thousands = floor(abs(edge_fs) / 1000)
      let rest = abs(edge_fs) - 1000 * thousands
      set digits = "$&rest"
      if thousands > 0
        if rest < 100
          set digits = "0$digits"
        end
        if rest < 10
          set digits = "0$digits"
        end
        set digits = "$&thousands$digits"
      end
      if edge_fs < 0
        set digits = "-$digits"
      end
      echo "$k $edge $digits $held $&supply" >> latch_trials.txt

      setplot const
      if step = 0
        set taken = 1
      end
      if step = 1
        set taken = 0
      end
      if $taken = 1
        let early_fs = edge_fs
        let early_applied = applied
        set early_held = "$held"
      else
        let late_fs = edge_fs
        let late_applied = applied
        set late_held = "$held"
      end
      let step = step + 1
      destroy all
    end

    * CLOCK TO WORD LINE
    * The edge comes 2 ns into the holding phase, so the word lines move only once the latch
    * opens at the falling clk edge. Nothing is read after the crossings, which come less than
    * 1.3 ns after that edge at every corner, so the run ends 2 ns after it.
    setplot const
    let clock_rise = lead + ramp / 2
    let clock_fall = clock_rise + 5e-9
    let clock_delay = clock_rise - ramp / 2
    alter @vclk[pulse] = [ 0 $&supply $&clock_delay 100p 100p 4.9n 10n ]
    let start = clock_rise + 2e-9
    let stop = start + ramp
    alter @vt{$k}[pwl] = [ 0 $&before $&start $&before $&stop $&after ]
    let older = $k - 1
    if older > 0
      save w$k w$&older
    else
      save w$k
    end
    let tstop = clock_fall + 2e-9
    tran 5p $&tstop 0 50p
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

    * WORD LINES AROUND THE BOUNDARY
    * The edge at the latest time taken and at offsets from it, with all 15 word lines read at
    * the ROM's evaluate instant and at the falling clk edge. The offsets run in order, so an
    * offset whose applied edge repeats the one before takes over its levels.
    let last_applied = 1
    foreach offset -10000 -1000 -100 -10 -1 0 1 10 100 1000 10000
      setplot const
      let applied = floor((early_fs + $offset) / 10 + 0.5) * 10
      if applied = last_applied
        echo "$k $edge $offset evaluate $&supply $levels_evaluate" >> wordline_levels.txt
        echo "$k $edge $offset clk_fall $&supply $levels_clk_fall" >> wordline_levels.txt
      else
        let clock_rise = lead + ramp / 2
        if applied < 0
          let clock_rise = clock_rise - applied * 1e-15
        end
        let clock_fall = clock_rise + 5e-9
        let clock_delay = clock_rise - ramp / 2
        alter @vclk[pulse] = [ 0 $&supply $&clock_delay 100p 100p 4.9n 10n ]
        let start = clock_rise + applied * 1e-15 - ramp / 2
        let stop = start + ramp
        alter @vt{$k}[pwl] = [ 0 $&before $&start $&before $&stop $&after ]
        save w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 xrom.foot
        let tstop = clock_fall + 50e-12
        tran 5p $&tstop 0 50p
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
          set levels_$name = "$&level1 $&level2 $&level3 $&level4 $&level5 $&level6 $&level7 $&level8 $&level9 $&level10 $&level11 $&level12 $&level13 $&level14 $&level15"
        end
        echo "$k $edge $offset evaluate $&supply $levels_evaluate" >> wordline_levels.txt
        echo "$k $edge $offset clk_fall $&supply $levels_clk_fall" >> wordline_levels.txt
        setplot const
        let last_applied = applied
        destroy all
      end
    end
  end
end
.endc
.end
