hq tuning: bank code search and varactor span in both ranges
.include tank_rig.spice

.save v(tank_p) v(tank_n)

.control
set numdgt=12
foreach r 0 1
  if $r = 0
    set band = low
    set fc = 2.1e9
  else
    set band = high
    set fc = 2.5e9
  end
  alterparam range = $r

  * BINARY SEARCH AT 0.9 V
  * ends on the largest code that still runs above the centre
  set code = 0
  foreach bit 8 4 2 1
    let trial = $code + $bit
    alterparam code = $&trial
    alterparam vc = 0.9
    reset
    tran 5p 10n 4n 5p
    meas tran ta when v(tank_p)=v(tank_n) rise=1 from=6n > /dev/null
    meas tran tb when v(tank_p)=v(tank_n) rise=7 from=6n > /dev/null
    let f = 6 / (tb - ta)
    set trialname = "$&trial"
    wrdata tuning_{$band}_{$trialname}_search.txt v(tank_p) v(tank_n)
    if f > $fc
      set code = "$&trial"
    end
    destroy all
  end

  * WALK TO THE LARGEST MARGIN
  * the margin is the lesser of two monotonic sides, so the walk stops at the first code that does not improve it
  set best = -1
  set margin = -1e12
  set step = 0
  set c = $code
  repeat 16
    foreach v 0.3 1.5
      alterparam code = $c
      alterparam vc = $v
      reset
      tran 5p 10n 4n 5p
      meas tran ta when v(tank_p)=v(tank_n) rise=1 from=6n > /dev/null
      meas tran tb when v(tank_p)=v(tank_n) rise=7 from=6n > /dev/null
      let f = 6 / (tb - ta)
      if $v = 0.3
        set fup = "$&f"
        wrdata tuning_{$band}_{$c}_up.txt v(tank_p) v(tank_n)
      else
        set fdown = "$&f"
        wrdata tuning_{$band}_{$c}_down.txt v(tank_p) v(tank_n)
      end
      destroy all
    end
    let up = $fup - $fc
    let down = $fc - $fdown
    let m = up
    if down < up
      let m = down
    end
    if m > $margin
      set best = $c
      set margin = "$&m"
    else
      break
    end
    if $step = 0
      set step = 1
      if up < down
        set step = -1
      end
    end
    let next = $c + $step
    if next < 0
      break
    end
    if next > 15
      break
    end
    set c = "$&next"
  end

  * NEIGHBOURS AT 0.9 V
  foreach k -1 0 1
    let trial = $best + $k
    if trial >= 0
      if trial <= 15
        alterparam code = $&trial
        alterparam vc = 0.9
        reset
        tran 5p 10n 4n 5p
        set trialname = "$&trial"
        wrdata tuning_{$band}_{$trialname}_mid.txt v(tank_p) v(tank_n)
        destroy all
      end
    end
  end

  * the margins, reach and frequencies are measured from these waveforms by the post step
  echo {$band}_code = $best
  destroy all
end
.endc
.end
