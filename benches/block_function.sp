* ======================================================================
* block_function.sp
* Function of the extracted routed block dcs_block
* ======================================================================
* Block function bench: extracted dcs_block against its two-cycle delay, and its wake from Z
* The block is build/block/dcs_block.spice, which block/extract.tcl writes from the routed GDS
* (make build/block/dcs_block.spice). Its ports are d pc pcbar q VPWR VGND.
*
* Power clocks PC = vdd/2 (1 + sin 2 pi f t) and PCBAR = vdd/2 (1 - sin 2 pi f t) at 400 MHz,
* T = 2.5 ns, as in cdcal_hold.sp. s1 and s3 evaluate in PC's upper half, t in (k T, (k + 1/2) T),
* and s2 and s4 in PCBAR's upper half, ((k + 1/2) T, (k + 1) T). d carries the data of s1's
* evaluate k, D[k], and changes only at (k - 1/4) T, the middle of s1's hold before evaluate k,
* with a ramp of T/20. q carries 2 fF and the input of a dcs_inv_1, the next cell of a row.
*
* The data of evaluate k, k = 0 to 19, is
*   D[k] = 0 1 0 1, 0 0 1 1 0 1 0 0 0 1 1 1 1 0 1 0
* The first four cycles let every stage leave its power-up state. The checked ones, 4 to 19,
* hold runs of one, two, three and four cycles of each value.
*
* Run 1, function. The clocks run from t = 0. Evaluate k reaches q at the end of s4's evaluate,
* t = (k + 2) T, which is the instant PCBAR falls through vdd/2. The run samples q there for
* every checked k.
*
* Run 1 also samples the stage outputs. Stage si takes D[k] in the evaluate that ends at
* (k + i/2) T, the instant its PC falls through vdd/2. So s1 ends it at (k + 1/2) T, s2 at
* (k + 1) T, s3 at (k + 3/2) T and s4 at (k + 2) T. For every checked k and every stage the run
* samples there the output that should be high, xi where D[k] = 1 and xi_n where D[k] = 0.
*
* Run 2, wake from Z. Both clocks stay at 0 V (parking Z) for the first park_cycles = 4 cycles.
* Each then takes up its sine at its own trough, PCBAR at (park_cycles + 1/4) T and PC at
* (park_cycles + 3/4) T, so that neither steps. The first evaluate of s1 after waking is
* evaluate W = park_cycles + 1 = 5. The run samples q at (k + 2) T for k = W to 19, the
* evaluates that s1 takes after waking.
*
* Writes block_function.txt in the run folder, which benches/block_function.py reads:
*   vdd_v, frequency_hz      supply and clock frequency
*   function_rows            rows of run 1, 16
*   wake_rows                rows of run 2, 15
*   wake_evaluate            W, the first evaluate of s1 after waking
*   stage_rows               rows of the stage table, 64
* then a table under the header "run cycle time_s d q_v", one row a sample: the run (function or
* wake), k, the instant (k + 2) T, D[k] and q at that instant. A second table follows under the
* header "cycle stage time_s d level_v". Each of its rows is a stage sample of run 1 and holds
* k, i, the instant (k + i/2) T, D[k] and the level of the output that should be high at that
* instant. The rows run in order of cycle and then stage.

* One thread a run
.options num_threads=1

.param freq  = 400e6
.param cload = 2f
.param trin  = {0.05/freq}

* Cycles in parking Z before the clocks start; 0 runs them from t = 0
.param park_cycles = 0
.param start_pc    = {park_cycles > 0 ? (park_cycles + 0.75)/freq : -1}
.param start_pcbar = {park_cycles > 0 ? (park_cycles + 0.25)/freq : -1}

* Supply and frequency for the samples file
.csparam supply_level    = {vdd}
.csparam clock_frequency = {freq}

.include $ROOT/build/block/dcs_block.spice

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* ----------------------------------------------------------------------
* Power clocks
* ----------------------------------------------------------------------
* Each clock is 0 V before its start and the sine of cdcal_hold.sp after it. In run 1 both
* starts lie before t = 0.
BPC  pc    0 V = time < {start_pc}    ? 0 : {vdd/2}*(1 + sin({2*pi*freq}*time))
BPCB pcbar 0 V = time < {start_pcbar} ? 0 : {vdd/2}*(1 - sin({2*pi*freq}*time))

* ----------------------------------------------------------------------
* Data
* ----------------------------------------------------------------------
* d follows D, changing at (k - 1/4) T before each evaluate k whose data differs. The
* control part holds D as well, to write it beside q; change both together.
VD d 0 PWL(
+ 0 0
+ {0.75/freq - trin/2} 0      {0.75/freq + trin/2} {vdd}
+ {1.75/freq - trin/2} {vdd}  {1.75/freq + trin/2} 0
+ {2.75/freq - trin/2} 0      {2.75/freq + trin/2} {vdd}
+ {3.75/freq - trin/2} {vdd}  {3.75/freq + trin/2} 0
+ {5.75/freq - trin/2} 0      {5.75/freq + trin/2} {vdd}
+ {7.75/freq - trin/2} {vdd}  {7.75/freq + trin/2} 0
+ {8.75/freq - trin/2} 0      {8.75/freq + trin/2} {vdd}
+ {9.75/freq - trin/2} {vdd}  {9.75/freq + trin/2} 0
+ {12.75/freq - trin/2} 0     {12.75/freq + trin/2} {vdd}
+ {16.75/freq - trin/2} {vdd} {16.75/freq + trin/2} 0
+ {17.75/freq - trin/2} 0     {17.75/freq + trin/2} {vdd}
+ {18.75/freq - trin/2} {vdd} {18.75/freq + trin/2} 0)

* ----------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------
Xblock d pc pcbar q vpwr vgnd dcs_block

* Load of q. signoff also takes the bench's cells from this instance, since the extracted
* block holds devices alone.
Xload q vgnd vgnd vpwr vpwr q_load dcs_inv_1
CQ    q 0 {cload}

* ----------------------------------------------------------------------
* Stage outputs
* ----------------------------------------------------------------------
* The extracted block names each inner net after a pin of one of Magic's cell instances, and a
* new placement may number the instances otherwise. block/load.py finds each stage output by
* its structure and sets stage_x1 to stage_x4_n to the extracted names in the control section
* of build/block/stage_nets.spice. A name that is not set, or not in the netlist, gives an
* ngspice error and short rows in the stage table, which the post refuses.
.include $ROOT/build/block/stage_nets.spice

.control
* D[k], the data that VD carries; change both together
compose dat values 0 1 0 1 0 0 1 1 0 1 0 0 0 1 1 1 1 0 1 0

* Write the samples to a file of their own: ngspice's notes on stderr can split a line of
* the log.
set figures = block_function.txt
let fr = const.clock_frequency
let supply = const.supply_level
echo "vdd_v = $&supply" > $figures
echo "frequency_hz = $&fr" >> $figures
echo "function_rows = 16" >> $figures
echo "wake_rows = 15" >> $figures
echo "wake_evaluate = 5" >> $figures
echo "stage_rows = 64" >> $figures
echo "run cycle time_s d q_v" >> $figures

* Run 1 is the function run, run 2 the wake run
foreach run 1 2
  set name = function
  if $run = 2
    set name = wake
    alterparam park_cycles = 4
    reset
  end

  * 1000 steps a cycle, to 21 1/4 cycles so that the last sample at 21 T has a point past it
  let per = 1/fr
  let dt = per/1000
  let tstop = 21.25*per
  tran $&dt $&tstop 0 $&dt
  if $run = 1
    * stage outputs, by the names that stage_nets.spice sets
    let x1   = v("xblock.$stage_x1")
    let x1_n = v("xblock.$stage_x1_n")
    let x2   = v("xblock.$stage_x2")
    let x2_n = v("xblock.$stage_x2_n")
    let x3   = v("xblock.$stage_x3")
    let x3_n = v("xblock.$stage_x3_n")
    let x4   = v("xblock.$stage_x4")
    let x4_n = v("xblock.$stage_x4_n")
    linearize v(q) x1 x1_n x2 x2_n x3 x3_n x4 x4_n
    set function_plot = $curplot
  else
    linearize v(q)
  end
  let dt = time[1] - time[0]
  let d = const.dat

  * checked cycles, and from W after waking
  let k = 4
  if $run = 2
    let k = 5
  end
  while k < 20
    let i = floor((k + 2)*per/dt + 0.5)
    let t = time[i]
    let dk = d[k]
    let qk = v(q)[i]
    echo "$name $&k $&t $&dk $&qk" >> $figures
    let k = k + 1
  end
end

* Stage table, from run 1's plot after both runs so that it follows the first table. Take
* the step again, since run 2 set dt in this plot before its own analysis.
setplot $function_plot
let dt = time[1] - time[0]
echo "cycle stage time_s d level_v" >> $figures

* checked cycles, each stage at the end of its evaluate
let k = 4
let level = 0
while k < 20
  let dk = d[k]
  foreach stage 1 2 3 4
    let i = floor((k + $stage/2)*per/dt + 0.5)
    let t = time[i]

    * Drop the last level before each sample, so that a failed let leaves an empty field
    * and not the level of the stage before.
    unlet level
    let level = dk*x{$stage}[i] + (1 - dk)*x{$stage}_n[i]
    echo "$&k $stage $&t $&dk $&level" >> $figures
  end
  let k = k + 1
end
.endc
.end
