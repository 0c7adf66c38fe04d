* ======================================================================
* cdcal_load.sp
* Hold bench of dcs_cdcal_buf_1 under the block's greatest load
* ======================================================================
* The arrangement is that of cdcal_hold.sp at 400 MHz alone. xdut drives xnext, an identical stage
* on the opposite phase with power clocks and rails of its own. PC = vdd/2 (1 + sin 2 pi f t) and
* PCBAR = vdd/2 (1 - sin 2 pi f t). Evaluate k is PC's upper half, t in (k T, (k + 1/2) T), and
* hold k its lower half.
*
* Load. Each output of xdut carries block_load, the greatest load of a CDCAL output net in the
* routed block, which block/load.py writes to build/block/load.spice from the block's flat
* extraction. It is the sum of every capacitor on that net, the cells' own parasitics on the net
* included, so it also holds some of what xdut and xnext already carry. xnext's outputs carry 2 fF.
*
* Data. D[k] = 0 1 0 1 ... (k = 0 to 20) flips at every cycle, so every evaluate follows a flip
* and every hold has a swap. A and A_N swap at the middle of each hold, (k + 3/4) T, with a ramp
* of T/20, the last swap at 19.75 T. The checked cycles are 6 to 19, as in cdcal_hold.sp, after
* six cycles that let both stages leave their power-up state.
*
* Prints, by the definitions of cdcal_hold.sp, with the tag load_400mhz:
*   held_high_min_v_load_400mhz    lowest held high level of Y and Y_N at the end of a hold
*   held_low_max_v_load_400mhz     highest held low level at the same instants
*   swing_v_load_400mhz            least (high - low) of Y and Y_N at the end of evaluate
*   eval_high_min_v_load_400mhz, eval_low_max_v_load_400mhz   the levels of that swing
*   droop_high_v_load_400mhz       greatest fall of the high output from the end of evaluate to
*                                  the end of the hold
*   low_change_v_load_400mhz       greatest signed change of the low output over the same span
*   first_stage_ok_load_400mhz     1 when xdut's right output is above vdd/2 and the other below
*                                  it at the end of every checked evaluate, else 0
*   second_stage_swing_v_load_400mhz  least (right - wrong) output of xnext at the end of its
*                                  evaluate
*   second_stage_ok_load_400mhz    1 when xnext reads right in every checked cycle, else 0
*   resolve_ok_load_400mhz         1 when every checked evaluate of xdut resolves, else 0
*   resolve_cycles_load_400mhz     how many of the 14 checked evaluates resolve
*   resolve_delay_ps_load_400mhz   greatest resolve delay over the checked evaluates, printed
*                                  only when resolve_ok_load_400mhz is 1
* Resolve delay runs from PC rising through vdd/2 at k T to the right output crossing
* resolve_level upward for the last time in evaluate k. Every checked evaluate follows a flip,
* so each resolves only by ending at or above the level after crossing it within the evaluate.

* One thread a run
.options num_threads=1

.param freq  = 400e6
.param cload = 2f
.param trin  = {0.05/freq}
.csparam clock_frequency = {freq}

* Resolve level: the lowest 1 that dcs_cdcal_buf_1 states for Y and Y_N in the levels of
* signoff/decalsize.toml, as in cdcal_hold.sp. Change it with those levels.
.param resolve_level = 1.15
.csparam resolve_level = {resolve_level}

* block_load, written by block/load.py
.include $ROOT/build/block/load.spice

* ----------------------------------------------------------------------
* Sources
VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VGND vgnd 0 0
VNB  vnb  0 0
VPC  pc    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB pcbar 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)

* xnext's own sources, the same waveforms
VPWR_NEXT vpwr_next  0 {vdd}
VPB_NEXT  vpb_next   0 {vdd}
VGND_NEXT vgnd_next  0 0
VNB_NEXT  vnb_next   0 0
VPC_NEXT  pc_next    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB_NEXT pcbar_next 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)

* A follows D = k mod 2: low in evaluate 0, each ramp centred on (k - 1/4) T, period 2 T
VA  a   0 PULSE(0 {vdd} {0.75/freq - trin/2} {trin} {trin} {1/freq - trin} {2/freq})
VAN a_n 0 PULSE({vdd} 0 {0.75/freq - trin/2} {trin} {trin} {1/freq - trin} {2/freq})

* ----------------------------------------------------------------------
* Stages and loads
Xdut  a a_n pc pcbar vgnd vnb vpb vpwr y y_n dcs_cdcal_buf_1
Xnext y y_n pcbar_next pc_next vgnd_next vnb_next vpb_next vpwr_next y2 y2_n dcs_cdcal_buf_1
CY   y    0 {block_load}
CYN  y_n  0 {block_load}
CY2  y2   0 {cload}
CY2N y2_n 0 {cload}

.control
* D[k], k = 0 to 20; D[20] is the data that the swap at 19.75 T brings
compose dat values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let level = const.resolve_level
let per = 1/const.clock_frequency
set tag = "load_400mhz"

let dt = per/1000
let tstop = 20*per
tran $&dt $&tstop 0 $&dt
linearize
let dt = time[1] - time[0]
let vhalf = v(vpwr)[0]/2
let d = const.dat

* ---- Resolve delay -------------------------------------------------
* Crossings come from vector sums rather than meas, as in cdcal_hold.sp: an evaluate without a
* crossing is then unresolved, where a failed meas would void the run.
let nres = 0
let worst = -1
let k = 6
repeat 14
  * right output over evaluate k, and its upward crossings of the level
  let dk = d[k]
  let changed = abs(dk - d[k - 1])
  let i0 = floor(k*per/dt + 0.5)
  let i1 = floor((k + 0.5)*per/dt + 0.5)
  let right = dk*v(y)[i0,i1] + (1 - dk)*v(y_n)[i0,i1]
  let n = length(right)
  let before = right[0,n - 2]
  let after = right[1,n - 1]
  let up = (before lt level)*(after ge level)
  let place = vector(n - 1)
  let last = vecmax(up*(place + 1))
  let resolved = (right[n - 1] ge level)*((1 - changed) + changed*(last gt 0))
  if resolved > 0.5
    let nres = nres + 1
    if last > 0
      * time from k T to the crossing, interpolated within step last - 1
      let j = last - 1
      let delay = (j + (level - before[j])/(after[j] - before[j]))*dt
      if delay > worst
        let worst = delay
      end
    end
  end
  let k = k + 1
end
let rok = 0
if nres = 14
  let rok = 1
end
let rps = worst*1e12
echo "resolve_ok_$tag = $&rok"
echo "resolve_cycles_$tag = $&nres"
if rok > 0.5
  echo "resolve_delay_ps_$tag = $&rps"
end

* ---- Held levels -------------------------------------------------
* running extremes over the checked cycles, and counts of cycles that read right
let hh = 1e3
let hl = -1e3
let sw = 1e3
let eh = 1e3
let el = -1e3
let dr = -1e3
let rl = -1e3
let s2 = 1e3
let nok1 = 0
let nok2 = 0
let k = 6
repeat 14
  * dk is the data of evaluate k: Y is the high output when dk = 1
  let dk = d[k]
  * end of evaluate k, and end of hold k (just before PC returns to mid-rail)
  let ie = floor((k + 0.5)*per/dt + 0.5)
  let ih = floor(((k + 1)*per - per/50)/dt + 0.5)
  let ehk = dk*v(y)[ie] + (1 - dk)*v(y_n)[ie]
  let elk = dk*v(y_n)[ie] + (1 - dk)*v(y)[ie]
  let hhk = dk*v(y)[ih] + (1 - dk)*v(y_n)[ih]
  let hlk = dk*v(y_n)[ih] + (1 - dk)*v(y)[ih]
  * xnext evaluates during hold k and ends its evaluate at (k + 1) T with the data dk
  let r2k = dk*v(y2)[ih] + (1 - dk)*v(y2_n)[ih]
  let w2k = dk*v(y2_n)[ih] + (1 - dk)*v(y2)[ih]
  if ehk - elk < sw
    let sw = ehk - elk
  end
  if ehk < eh
    let eh = ehk
  end
  if elk > el
    let el = elk
  end
  * held levels count only in a hold with a swap, which here is every hold
  let swk = abs(d[k + 1] - dk)
  if swk > 0.5
    if hhk < hh
      let hh = hhk
    end
    if hlk > hl
      let hl = hlk
    end
    if ehk - hhk > dr
      let dr = ehk - hhk
    end
    if hlk - elk > rl
      let rl = hlk - elk
    end
  end
  if r2k - w2k < s2
    let s2 = r2k - w2k
  end
  if ehk > vhalf
    if elk < vhalf
      let nok1 = nok1 + 1
    end
  end
  if r2k > vhalf
    if w2k < vhalf
      let nok2 = nok2 + 1
    end
  end
  let k = k + 1
end
let ok1 = 0
if nok1 = 14
  let ok1 = 1
end
let ok2 = 0
if nok2 = 14
  let ok2 = 1
end
echo "held_high_min_v_$tag = $&hh"
echo "held_low_max_v_$tag = $&hl"
echo "swing_v_$tag = $&sw"
echo "eval_high_min_v_$tag = $&eh"
echo "eval_low_max_v_$tag = $&el"
echo "droop_high_v_$tag = $&dr"
echo "low_change_v_$tag = $&rl"
echo "first_stage_ok_$tag = $&ok1"
echo "second_stage_swing_v_$tag = $&s2"
echo "second_stage_ok_$tag = $&ok2"
.endc
.end
