* ======================================================================
* cdcal_hold.sp
* Held levels, resolve delay and energy of dcs_cdcal_buf_1
* ======================================================================
* CDCAL hold bench: dcs_cdcal_buf_1 held levels after an input swap, second stage resolving
* Power clocks PC = vdd/2 (1 + sin 2 pi f t) and PCBAR = vdd/2 (1 - sin 2 pi f t).
* Evaluate is PC's upper half, t in (k T, (k + 1/2) T); hold is its lower half.
* A and A_N are complementary and swap only at the middle of a hold, (k + 3/4) T; a swap
* joins the held-high output to the discharged foot node through MN1 or MN2. The data of
* evaluate k is D[k] = 0 1 0 1 0 1, 0 0 0 0 1 1 1 1 0 1 1 0 0 1 (k = 0 to 19): the first six
* cycles let both stages leave their power-up state, and the checked ones, 6 to 19, hold
* runs of one, two and four cycles of each value, so that xnext must also flip after a run.
* xdut drives xnext, an identical stage on the opposite phase (its PC is pcbar_next),
* which evaluates while xdut holds. Each output carries 2 fF. xnext has power clocks and
* rails of its own, with the same waveforms as xdut's, so that xdut's energy leaves out
* xnext's own supply energy.
* Runs at 400 MHz and 1 GHz in one process and prints, for each frequency F (400mhz, 1ghz):
*   held_high_min_v_F   lowest held high level of Y and Y_N at the end of a hold with a swap
*   held_low_max_v_F    highest held low level at the same instants
*   swing_v_F           least (high - low) of Y and Y_N at the end of evaluate
*   eval_high_min_v_F, eval_low_max_v_F   the levels that make up that swing
*   droop_high_v_F      greatest fall of the high output from the end of evaluate to the end of a
*                       hold with a swap
*   low_change_v_F      greatest change of the low output over the same half-cycle; signed,
*                       negative when the swap pulled it down
*   first_stage_ok_F    1 when xdut's right output is above vdd/2 and the other below it at the
*                       end of every checked evaluate, else 0
*   second_stage_swing_v_F  least (right - wrong) output of xnext at the end of its evaluate
*   second_stage_ok_F   1 when xnext reads right in the same sense in every checked cycle, else 0
*   share_y_mid_v_F, share_foot_mid_v_F     Y and the foot node of xdut when A_N crosses vdd/2
*                       in hold 16 (Y held high, A falling, A_N rising)
*   share_y_after_v_F, share_foot_after_v_F the same at the end of A_N's ramp plus T/50
*                       (the charge-sharing point that tests/hold_hand_calc.py checks)
*   resolve_ok_F        1 when every checked evaluate of xdut resolves, else 0
*   resolve_cycles_F    how many of the 14 checked evaluates resolve
*   resolve_delay_ps_F  greatest resolve delay over the checked evaluates, printed only when
*                       resolve_ok_F is 1
*   energy_steady_fj_F  energy that xdut's sources deliver over cycle 8, in a run of equal data
*   energy_change_fj_F  the same over cycle 10, whose data differs from cycle 9's
*   energy_next_steady_fj_F, energy_inputs_steady_fj_F  xnext's sources and the sources of A
*                       and A_N over cycle 8, for tests/hold_rerun_check.py
* and a third transient at 400 MHz with a tenth of the time step, which prints only
*   resolve_ok_fine_400mhz, resolve_delay_fine_ps_400mhz   as above, for the step comparison
*
* Resolve delay
*   From PC rising through vdd/2 at k T to the right output of evaluate k (Y when D[k] = 1)
*   crossing resolve_level upward for the last time before the evaluate ends, (k + 1/2) T.
*   Evaluate k resolves when that output ends it at or above resolve_level and, where D[k]
*   differs from D[k - 1], crosses resolve_level within it. An output that stays above the
*   level through an evaluate of unchanged data resolves and adds no delay. A run in which
*   any checked evaluate fails to resolve prints no delay.
* Energy per cycle
*   Cycle k runs from k T to (k + 1) T, evaluate k and then hold k. Its energy is the integral
*   of -V I over the cycle, summed over xdut's sources VPC, VPCB, VPWR, VPB, VGND and VNB; VGND
*   and VNB are at 0 V and add nothing. It takes in the charge of both 2 fF loads and of
*   xnext's inputs, and leaves out xnext's own sources and the input sources VA and VAN,
*   whose energy belongs to the stage that drives A and A_N.

* One thread a run
.options num_threads=1

.param freq = 400e6
.param cload = 2f
.param trin = {0.05/freq}

* Resolve level: the lowest 1 that dcs_cdcal_buf_1 states for Y and Y_N in the levels of
* signoff/decalsize.toml. Change it with those levels.
.param resolve_level = 1.15
.csparam resolve_level = {resolve_level}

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

* A follows D, changing at (k - 1/4) T before each evaluate k whose data differs
VA   a   0 PWL(
+ 0 0 {0.75/freq - trin/2} 0 {0.75/freq + trin/2} {vdd} {1.75/freq - trin/2} {vdd}
+ {1.75/freq + trin/2} 0 {2.75/freq - trin/2} 0 {2.75/freq + trin/2} {vdd}
+ {3.75/freq - trin/2} {vdd} {3.75/freq + trin/2} 0 {4.75/freq - trin/2} 0
+ {4.75/freq + trin/2} {vdd} {5.75/freq - trin/2} {vdd} {5.75/freq + trin/2} 0
+ {9.75/freq - trin/2} 0 {9.75/freq + trin/2} {vdd} {13.75/freq - trin/2} {vdd}
+ {13.75/freq + trin/2} 0 {14.75/freq - trin/2} 0 {14.75/freq + trin/2} {vdd}
+ {16.75/freq - trin/2} {vdd} {16.75/freq + trin/2} 0 {18.75/freq - trin/2} 0
+ {18.75/freq + trin/2} {vdd})
VAN  a_n 0 PWL(
+ 0 {vdd} {0.75/freq - trin/2} {vdd} {0.75/freq + trin/2} 0 {1.75/freq - trin/2} 0
+ {1.75/freq + trin/2} {vdd} {2.75/freq - trin/2} {vdd} {2.75/freq + trin/2} 0
+ {3.75/freq - trin/2} 0 {3.75/freq + trin/2} {vdd} {4.75/freq - trin/2} {vdd}
+ {4.75/freq + trin/2} 0 {5.75/freq - trin/2} 0 {5.75/freq + trin/2} {vdd}
+ {9.75/freq - trin/2} {vdd} {9.75/freq + trin/2} 0 {13.75/freq - trin/2} 0
+ {13.75/freq + trin/2} {vdd} {14.75/freq - trin/2} {vdd} {14.75/freq + trin/2} 0
+ {16.75/freq - trin/2} 0 {16.75/freq + trin/2} {vdd} {18.75/freq - trin/2} {vdd}
+ {18.75/freq + trin/2} 0)

Xdut  a a_n pc pcbar vgnd vnb vpb vpwr y y_n dcs_cdcal_buf_1
Xnext y y_n pcbar_next pc_next vgnd_next vnb_next vpb_next vpwr_next y2 y2_n dcs_cdcal_buf_1
CY   y    0 {cload}
CYN  y_n  0 {cload}
CY2  y2   0 {cload}
CY2N y2_n 0 {cload}

.control
compose dat values 0 1 0 1 0 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1
let level = const.resolve_level

* Runs 1 and 2 print every figure at 400 MHz and 1 GHz; run 3 repeats 400 MHz at a tenth
* of the step and prints only the resolve figures, under names with fine_.
foreach run 1 2 3
  let fr = 400e6
  let steps = 1000
  set tag = "400mhz"
  set fine = ""
  if $run = 2
    let fr = 1e9
    set tag = "1ghz"
  end
  if $run = 3
    let steps = 10000
    set fine = "fine_"
  end
  alterparam freq = $&fr
  reset

  * Save only what run 3 reads: its 200000 steps of every node would take some 60 MB
  if $run = 3
    save v(pc) v(y) v(y_n) v(vpwr)
  end
  let per = 1/fr
  let dt = per/steps
  let tstop = 20*per
  tran $&dt $&tstop 0 $&dt
  if $run = 3
    linearize v(pc) v(y) v(y_n) v(vpwr)
  else
    linearize
  end
  let dt = time[1] - time[0]
  let vhalf = v(vpwr)[0]/2
  let d = const.dat

  * ---- Resolve delay -------------------------------------------------
  * Crossings come from vector sums rather than meas: an evaluate without a crossing is then
  * unresolved, where a failed meas would void the run.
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
  echo "resolve_ok_{$fine}$tag = $&rok"
  if $run < 3
    echo "resolve_cycles_$tag = $&nres"
  end
  if rok > 0.5
    echo "resolve_delay_{$fine}ps_$tag = $&rps"
  end

  if $run < 3
    * ---- Energy per cycle --------------------------------------------
    * power that each group of sources delivers, -V I summed over the group
    let pdut = -(v(pc)*i(vpc) + v(pcbar)*i(vpcb) + v(vpwr)*i(vpwr) + v(vpb)*i(vpb) + v(vgnd)*i(vgnd) + v(vnb)*i(vnb))
    let pnext = -(v(pc_next)*i(vpc_next) + v(pcbar_next)*i(vpcb_next) + v(vpwr_next)*i(vpwr_next) + v(vpb_next)*i(vpb_next) + v(vgnd_next)*i(vgnd_next) + v(vnb_next)*i(vnb_next))
    let pin = -(v(a)*i(va) + v(a_n)*i(van))
    let edut = integ(pdut)
    let enext = integ(pnext)
    let ein = integ(pin)
    * steady: cycle 8 (D[7] = D[8] = D[9] = 0); change: cycle 10 (D[9] = 0, D[10] = D[11] = 1)
    let is0 = floor(8*per/dt + 0.5)
    let is1 = floor(9*per/dt + 0.5)
    let ic0 = floor(10*per/dt + 0.5)
    let ic1 = floor(11*per/dt + 0.5)
    let esteady = (edut[is1] - edut[is0])*1e15
    let echange = (edut[ic1] - edut[ic0])*1e15
    let enexts = (enext[is1] - enext[is0])*1e15
    let eins = (ein[is1] - ein[is0])*1e15
    echo "energy_steady_fj_$tag = $&esteady"
    echo "energy_change_fj_$tag = $&echange"
    echo "energy_next_steady_fj_$tag = $&enexts"
    echo "energy_inputs_steady_fj_$tag = $&eins"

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
      * held levels count only in a hold with a swap; the last checked hold has none
      let swk = 0
      if k < 19
        let swk = abs(d[k + 1] - dk)
      end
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
    * charge-sharing point, hold 16: Y is high (D[16] = 1) and MN2 joins it to the foot as
    * A_N rises. mid: A_N at vdd/2, where MN2 starts to conduct; after: the ramp's end
    * (trin = T/20, so T/40 after its middle) plus T/50.
    let im = floor(16.75*per/dt + 0.5)
    let ia = floor((16.75*per + per/40 + per/50)/dt + 0.5)
    let ymid = v(y)[im]
    let fmid = v(xdut.foot)[im]
    let yaft = v(y)[ia]
    let faft = v(xdut.foot)[ia]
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
    echo "share_y_mid_v_$tag = $&ymid"
    echo "share_foot_mid_v_$tag = $&fmid"
    echo "share_y_after_v_$tag = $&yaft"
    echo "share_foot_after_v_$tag = $&faft"
  end
end
.endc
.end
