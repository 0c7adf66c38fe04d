* ======================================================================
* cdcal_chain.sp
* Four dcs_cdcal_buf_1 in a chain, each read
* ======================================================================
* Chain bench: four extracted dcs_cdcal_buf_1 on alternating phases, each driven by the one
* before it, and a fifth as the last one's load.
*
* Power clocks PC = vdd/2 (1 + sin 2 pi f t) and PCBAR = vdd/2 (1 - sin 2 pi f t), as in
* cdcal_hold.sp. s1, s3 and s5 evaluate in PC's upper half, t in (k T, (k + 1/2) T), and s2
* and s4 in PCBAR's upper half, ((k + 1/2) T, (k + 1) T). Every output carries 2 fF.
*
* s1 takes A and A_N from rail-to-rail sources, those of cdcal_hold.sp. They swap at the
* middle of s1's hold, (k - 1/4) T before each evaluate k whose data differs, with a ramp of
* T/20. The data of evaluate k is that of cdcal_hold.sp,
*   D[k] = 0 1 0 1 0 1, 0 0 0 0 1 1 1 1 0 1 1 0 0 1 (k = 0 to 19).
* The first six cycles let every stage leave its power-up state. The checked ones, 6 to 19,
* hold runs of one, two and four cycles of each value.
*
* Stage si takes D[k] in the evaluate that ends at (k + i/2) T, the instant its PC falls
* through vdd/2. There the run samples, for every checked k and every stage s1 to s4, the
* output that should be high (xi where D[k] = 1, xi_n where D[k] = 0) and the other one. s5
* is only a load and is not sampled.
*
* The run is at freq, 400 MHz unless signoff's at sets it. It writes cdcal_chain.txt in the
* run folder, which benches/cdcal_chain.py reads:
*   vdd_v, frequency_hz      supply and clock frequency
*   stage_rows               rows of the stage table, 56
* then a table under the header "cycle stage time_s d right_v wrong_v", one row a stage
* sample: k, i, the instant (k + i/2) T, D[k], the output that should be high and the other
* one. The rows run in order of cycle and then stage.

* One thread a run
.options num_threads=1

.param freq  = 400e6
.param cload = 2f
.param trin  = {0.05/freq}

* Supply and frequency for the samples file
.csparam supply_level    = {vdd}
.csparam clock_frequency = {freq}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
VPWR vpwr  0 {vdd}
VPB  vpb   0 {vdd}
VGND vgnd  0 0
VNB  vnb   0 0
VPC  pc    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB pcbar 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)

* A follows D, changing at (k - 1/4) T before each evaluate k whose data differs, as in
* cdcal_hold.sp. The control part holds D as well; change both together.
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

* ----------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------
Xs1 a  a_n  pc    pcbar vgnd vnb vpb vpwr x1 x1_n dcs_cdcal_buf_1
Xs2 x1 x1_n pcbar pc    vgnd vnb vpb vpwr x2 x2_n dcs_cdcal_buf_1
Xs3 x2 x2_n pc    pcbar vgnd vnb vpb vpwr x3 x3_n dcs_cdcal_buf_1
Xs4 x3 x3_n pcbar pc    vgnd vnb vpb vpwr x4 x4_n dcs_cdcal_buf_1
Xs5 x4 x4_n pc    pcbar vgnd vnb vpb vpwr x5 x5_n dcs_cdcal_buf_1

C1  x1   0 {cload}
C1N x1_n 0 {cload}
C2  x2   0 {cload}
C2N x2_n 0 {cload}
C3  x3   0 {cload}
C3N x3_n 0 {cload}
C4  x4   0 {cload}
C4N x4_n 0 {cload}
C5  x5   0 {cload}
C5N x5_n 0 {cload}

.control
* D[k], the data that VA carries; change both together
compose dat values 0 1 0 1 0 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1

* Write the samples to a file of their own: ngspice's notes on stderr can split a line of
* the log.
set figures = cdcal_chain.txt
let fr = const.clock_frequency
let supply = const.supply_level
echo "vdd_v = $&supply" > $figures
echo "frequency_hz = $&fr" >> $figures
echo "stage_rows = 56" >> $figures

* 1000 steps a cycle, to 21 1/4 cycles so that s4's last sample at 21 T has a point past it
let per = 1/fr
let dt = per/1000
let tstop = 21.25*per
tran $&dt $&tstop 0 $&dt
linearize v(x1) v(x1_n) v(x2) v(x2_n) v(x3) v(x3_n) v(x4) v(x4_n)
let dt = time[1] - time[0]
let d = const.dat
echo "cycle stage time_s d right_v wrong_v" >> $figures

* checked cycles, each stage at the end of its evaluate
let k = 6
let right = 0
let wrong = 0
while k < 20
  let dk = d[k]
  foreach stage 1 2 3 4
    let i = floor((k + $stage/2)*per/dt + 0.5)
    let t = time[i]

    * Drop the last levels before each sample, so that a failed let leaves an empty field
    * and not the levels of the stage before.
    unlet right
    unlet wrong
    let right = dk*v(x{$stage})[i] + (1 - dk)*v(x{$stage}_n)[i]
    let wrong = dk*v(x{$stage}_n)[i] + (1 - dk)*v(x{$stage})[i]
    echo "$&k $stage $&t $&dk $&right $&wrong" >> $figures
  end
  let k = k + 1
end
.endc
.end
