hq tuning: bank code search and varactor span in both ranges
.include ../spice/hq_bias.spice
.include ../spice/hq_vco_core.spice
.include ../spice/hq_varactor.spice
.include ../spice/hq_capbank.spice
.include ../spice/hq_rangebank.spice
.include ../spice/hq_coupler.spice
.include ../spice/hq_divider.spice
.include ../spice/hq_latch.spice
.include ../spice/hq_inductor.spice

.param range=0
.param code=8
.param vc=0.9

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
* en is held high so that every run starts from a biased operating point, because pbias settles slowly behind its filter
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 {vdd*range}
rrange range_src range 1k
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*floor(code/8)}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

* LOOP FILTER
* the filter capacitor holds vctrl while the varactors pump charge at start-up
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl 10k
cfilt vctrl 0 20p

* REFERENCE CURRENT
ib 0 ibias 100u
rb 0 ibias 1meg

* OSCILLATOR AND TANK
xbias vdd 0 en range ibias pbias nbias vclk hq_bias
xcore vdd 0 pbias tank_p tank_n hq_vco_core
xvaractor vdd tank_p tank_n vctrl hq_varactor
xbank vdd 0 tank_p tank_n code0 code1 code2 code3 hq_capbank
xrange vdd 0 tank_p tank_n range hq_rangebank
xl tank_p tank_n 0 hq_inductor fq={2.1e9+0.4e9*range}
* tank bus between the blocks, as estimated in the top level
cw_bus_p tank_p 0 60f
cw_bus_n tank_n 0 60f

* DIVIDER LOAD
xcoupler 0 vclk tank_p tank_n clk_p clk_n hq_coupler
xdivider vdd 0 clk_p clk_n i_p i_n q_p q_n hq_divider

* START-UP KICKS
ikick tank_n tank_p pulse(0 2m 0.2n 20p 20p 100p 1)
* the divider must run, not hold its symmetric state, so that its clock gates load the tank as they do in use
ikickdiv 0 i_p pulse(0 20u 1n 50p 50p 100p 1)

.save v(tank_p) v(tank_n)

.control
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
    meas tran ta when v(tank_p)=v(tank_n) rise=1 from=5n > /dev/null
    meas tran tb when v(tank_p)=v(tank_n) rise=7 from=5n > /dev/null
    let f = 6 / (tb - ta)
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
      meas tran ta when v(tank_p)=v(tank_n) rise=1 from=5n > /dev/null
      meas tran tb when v(tank_p)=v(tank_n) rise=7 from=5n > /dev/null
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
