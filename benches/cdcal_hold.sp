* ======================================================================
* cdcal_hold.sp
* Held levels of dcs_cdcal_buf_1 after a swap
* ======================================================================
* CDCAL hold bench: dcs_cdcal_buf_1 held levels after an input swap, second stage resolving
* Power clocks PC = vdd/2 (1 + sin 2 pi f t) and PCBAR = vdd/2 (1 - sin 2 pi f t).
* Evaluate is PC's upper half, t in (k T, (k + 1/2) T); hold is its lower half.
* A and A_N are complementary and swap only at the middle of a hold, (k + 3/4) T; a swap
* joins the held-high output to the discharged foot node through MN1 or MN2. The data of
* evaluate k is D[k] = 0 1 0 1 0 1, 0 0 0 0 1 1 1 1 0 1 1 0 0 1 (k = 0 to 19): the first six
* cycles let both stages leave their power-up state, and the checked ones, 6 to 19, hold
* runs of one, two and four cycles of each value, so that xnext must also flip after a run.
* xdut drives xnext, an identical stage on the opposite phase (its PC is pcbar),
* which evaluates while xdut holds. Each output carries 2 fF.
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

* One thread a run
.options num_threads=1

.param freq = 400e6
.param cload = 2f
.param trin = {0.05/freq}

VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VGND vgnd 0 0
VNB  vnb  0 0
VPC  pc    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB pcbar 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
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
Xnext y y_n pcbar pc vgnd vnb vpb vpwr y2 y2_n dcs_cdcal_buf_1
CY   y    0 {cload}
CYN  y_n  0 {cload}
CY2  y2   0 {cload}
CY2N y2_n 0 {cload}

.control
compose dat values 0 1 0 1 0 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1
foreach fr 400e6 1e9
  set tag = "400mhz"
  if $fr > 500e6
    set tag = "1ghz"
  end
  alterparam freq = $fr
  reset
  let per = 1/$fr
  let dt = per/1000
  let tstop = 20*per
  tran $&dt $&tstop 0 $&dt
  linearize v(y) v(y_n) v(y2) v(y2_n) v(xdut.foot) v(vpwr)
  let dt = time[1] - time[0]
  let vhalf = v(vpwr)[0]/2
  let d = const.dat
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
.endc
.end
