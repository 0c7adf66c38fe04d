* ======================================================================
* late_data.sp
* Late input swap near the end of evaluate
* ======================================================================
* Late data bench: dcs_cdcal_buf_1 input swap near the end of evaluate
* Power clocks PC = vdd/2 (1 + sin 2 pi f t) and PCBAR = vdd/2 (1 - sin 2 pi f t) at 400 MHz.
* Evaluate is PC's upper half, t in (k T, (k + 1/2) T), and ends as PC falls through vdd/2.
* A and A_N hold their old value for evaluates 0 to 2 and swap once in evaluate 3, their
* ramp of T/20 centred on (3 + 1/2) T + offset. In the rising pair xrise swaps A from 0 to 1,
* and in the falling pair xfall swaps it from 1 to 0. Each drives a second stage on the
* opposite phase (its PC is pcbar), as in benches/cdcal_hold.sp, which evaluates while the
* first holds. Each output carries 2 fF.
*
* A stage reads a value when its high output is above vdd/2 and its low output below it,
* at the end of hold 3, 4 T - T/50, which is also the end of the second stage's evaluate.
* A pair takes the swap only when both of its stages read the new value. Near the boundary
* the first stage can still read new by a few tens of millivolts while the second stage
* already resolves the old value.
*
* The offset is swept from -1250 ps (the start of evaluate 3) to +250 ps in steps of 50 ps.
* The step after the last offset at which both pairs take the swap is then halved six
* times, to 0.8 ps. A later swap must leave the old value held, because nothing in the
* timing view would flag it. There is no Liberty yet, so no setup or hold of A against PC
* exists to be checked, and cells/dcs_cdcal_buf_1.v has no specify block. That model takes
* A whenever PC is 1, so it reads the new value at every offset below 0.
*
* Prints:
*   late_data_latest_ps           latest offset at which both pairs take the swap
*   failures_before_latest        swept offsets before it at which either pair does not
*   old_data_earliest_ps          earliest swept offset from which every later swap leaves
*                                 all four stages reading the old value
*   late_swap_held_high_v         lowest old high output of xrise and xfall at the end of
*                                 hold 3, for a swap at offset 0
*   late_swap_held_low_v          highest old low output at the same instant
*   late_swap_next_stage_old      1 when both second stages read the old value for that
*                                 swap, else 0

* run BSIM4 on one thread, which ngspice otherwise spreads over several
.options num_threads=1

.param freq   = 400e6
.param cload  = 2f
.param trin   = {0.05/freq}
.param offset = 0
.param tswap  = {3.5/freq + offset}

* ----------------------------------------------------------------------
* Rails and power clocks
* ----------------------------------------------------------------------
VPWR vpwr  0 {vdd}
VPB  vpb   0 {vdd}
VGND vgnd  0 0
VNB  vnb   0 0
VPC  pc    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB pcbar 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)

* ----------------------------------------------------------------------
* Late swap, A rising and A falling
* ----------------------------------------------------------------------
VARISE  a_rise   0 PWL(0 0 {tswap - trin/2} 0 {tswap + trin/2} {vdd})
VANRISE a_n_rise 0 PWL(0 {vdd} {tswap - trin/2} {vdd} {tswap + trin/2} 0)
VAFALL  a_fall   0 PWL(0 {vdd} {tswap - trin/2} {vdd} {tswap + trin/2} 0)
VANFALL a_n_fall 0 PWL(0 0 {tswap - trin/2} 0 {tswap + trin/2} {vdd})

Xrise      a_rise a_n_rise pc pcbar vgnd vnb vpb vpwr y_rise y_n_rise dcs_cdcal_buf_1
Xnext_rise y_rise y_n_rise pcbar pc vgnd vnb vpb vpwr next_rise next_n_rise dcs_cdcal_buf_1
Xfall      a_fall a_n_fall pc pcbar vgnd vnb vpb vpwr y_fall y_n_fall dcs_cdcal_buf_1
Xnext_fall y_fall y_n_fall pcbar pc vgnd vnb vpb vpwr next_fall next_n_fall dcs_cdcal_buf_1

CYRISE  y_rise      0 {cload}
CYNRISE y_n_rise    0 {cload}
CNRISE  next_rise   0 {cload}
CNNRISE next_n_rise 0 {cload}
CYFALL  y_fall      0 {cload}
CYNFALL y_n_fall    0 {cload}
CNFALL  next_fall   0 {cload}
CNNFALL next_n_fall 0 {cload}

.control
* ----------------------------------------------------------------------
* Sweep and halving
* ----------------------------------------------------------------------
* Each run's figures go on as variables, since vectors belong to the plot of one run and
* each plot is destroyed before the next. The period repeats freq, 400 MHz.
set period    = 2.5e-9
set step      = 50
set offset    = -1250
set latest    = -9999
set earliest  = -9999
set successes = 0
set runs      = 0

* 31 swept offsets, then six halvings of the step after the latest one
repeat 37
  let offset = $offset
  alterparam offset = {$offset}p
  reset
  * Cap the step at 2 ps, below the 2.5 ps output step. With a cap of 2.5 ps some offsets
  * broke off with a time step too small at the stop time.
  tran 2.5p 10n 0 2p
  linearize v(y_rise) v(y_n_rise) v(y_fall) v(y_n_fall) v(next_rise) v(next_n_rise)
  + v(next_fall) v(next_n_fall) v(vpwr)
  let dt    = time[1] - time[0]
  let vhalf = v(vpwr)[0]/2
  let ih    = floor((4*$period - $period/50)/dt + 0.5)

  * the rising pair's new value is Y high, the falling pair's Y_N high
  let rise_y        = v(y_rise)[ih]
  let rise_y_n      = v(y_n_rise)[ih]
  let fall_y        = v(y_fall)[ih]
  let fall_y_n      = v(y_n_fall)[ih]
  let next_rise_y   = v(next_rise)[ih]
  let next_rise_y_n = v(next_n_rise)[ih]
  let next_fall_y   = v(next_fall)[ih]
  let next_fall_y_n = v(next_n_fall)[ih]

  let next_new = (next_rise_y gt vhalf)*(next_rise_y_n lt vhalf)
  let next_new = next_new*(next_fall_y_n gt vhalf)*(next_fall_y lt vhalf)
  let new      = (rise_y gt vhalf)*(rise_y_n lt vhalf)*(fall_y_n gt vhalf)*(fall_y lt vhalf)
  let new      = new*next_new
  let next_old = (next_rise_y_n gt vhalf)*(next_rise_y lt vhalf)
  let next_old = next_old*(next_fall_y gt vhalf)*(next_fall_y_n lt vhalf)
  let old      = (rise_y_n gt vhalf)*(rise_y lt vhalf)*(fall_y gt vhalf)*(fall_y_n lt vhalf)
  let old      = old*next_old

  if offset = 0
    let held_high = min(rise_y_n, fall_y)
    let held_low  = max(rise_y, fall_y_n)
    set held_high = "$&held_high"
    set held_low  = "$&held_low"
    set next_old  = "$&next_old"
  end

  let runs = $runs + 1
  set runs = "$&runs"

  if runs < 31.5
    * sweep: note the offset, then step on
    if new > 0.5
      let successes = $successes + 1
      set successes = "$&successes"
      set latest    = $offset
    end
    if old > 0.5
      if $earliest < -9998
        set earliest = $offset
      end
    else
      set earliest = -9999
    end
    let next = offset + $step
    if runs > 30.5
      let failures = ($latest + 1250)/$step + 1 - $successes
      set failures = "$&failures"
      let step = $step/2
      let next = $latest + step
      set step = "$&step"
    end
    set offset = "$&next"
  else
    * halving: keep the offset if it reads new, then halve the step
    if new > 0.5
      set latest = $offset
    end
    let step = $step/2
    let next = $latest + step
    set step   = "$&step"
    set offset = "$&next"
  end
  destroy all
end

echo "late_data_latest_ps = $latest"
echo "failures_before_latest = $failures"
echo "old_data_earliest_ps = $earliest"
echo "late_swap_held_high_v = $held_high"
echo "late_swap_held_low_v = $held_low"
echo "late_swap_next_stage_old = $next_old"
.endc
.end
