* ======================================================================
* sleep_driven.sp
* Parking E leakage with floating inputs
* ======================================================================
* Sleep driven bench: parking E leakage with floating inputs
* Park a two-stage pipeline as a block does, pc at vdd and pcbar at 0. Stage 1 is a
* dcs_cdcal_buf_1 on the opposite phase (its PC pin is pcbar), so it ends an evaluate and
* parks in H with floating outputs. Those drive stage 2, a dcs_cdcal_buf_1 parked in E
* (its PC pin is pc), and a dcs_inv_1 from stage 1's Y. Each output of stage 1 carries 2 fF.
* Both data values run side by side: data 1 parks Y high and Y_N low, data 0 the reverse.
*
* Step 1 finds the settled levels of stage 1's outputs with a transient from the last
* evaluate through the park to 100 s. An operating point gives the same levels only at a
* gmin of 1e-17 or less, and there it has more than one solution, so the transient picks
* the one that the parked state reaches.
* Step 2 drives a second copy of stage 2 and the inverter from sources, first at the rails
* (the per-state leakage of architecture.md section 6) and then at the settled levels, and
* takes operating points at gmin 1e-15 and 1e-14.
*
* Leakage power is the sum of V I over the supply sources of the block: VPWR, VPB and the
* power clocks. The sources at 0 V add nothing to that sum, so VGND, VNB and the PCBAR pin
* of stage 2 share one source.
*
* Prints, for data D (data1, data0) and gmin G (gmin15, gmin14):
*   settled_high_v_D, settled_low_v_D   stage 1's held high and low outputs at 100 s
*   high_v_D_at_10s, low_v_D_at_10s     the same at 10 s
*   settled_change_v                    greatest change of any of them from 10 s to 100 s
*   buffer_leakage_rail_inputs_w_D_G    stage 2 with A and A_N at the rails
*   buffer_leakage_driven_inputs_w_D_G  stage 2 with A and A_N at the settled levels
*   inverter_leakage_rail_inputs_w_D_G, inverter_leakage_driven_inputs_w_D_G
*                                       the same for the inverter, whose input is Y
*   gmin_difference_rail_inputs, gmin_difference_driven_inputs
*                                       greatest relative difference of the four figures of
*                                       each kind between gmin 1e-15 and 1e-14
* and, from the mean over both data values at gmin 1e-15:
*   buffer_leakage_rail_inputs_w, buffer_leakage_driven_inputs_w, buffer_leakage_ratio
*   inverter_leakage_rail_inputs_w, inverter_leakage_driven_inputs_w, inverter_leakage_ratio

* run BSIM4 on one thread, which ngspice otherwise spreads over several
.options num_threads=1

.param tpark = 1n
.param tramp = 1.25n
.param cload = 2f

* ----------------------------------------------------------------------
* Rails and parked power clocks
* ----------------------------------------------------------------------
VPWR vpwr  0 {vdd}
VPB  vpb   0 {vdd}
VGND vgnd  0 0
VNB  vnb   0 0
* pc rises to vdd and pcbar falls to 0 over half a 400 MHz cycle, then both stay parked.
* The last corner, at 10 s, only puts a time point there.
VPC  pc    0 PWL(0 0 {tpark} 0 {tpark + tramp} {vdd} 10 {vdd})
VPCB pcbar 0 PWL(0 {vdd} {tpark} {vdd} {tpark + tramp} 0 10 0)

* ----------------------------------------------------------------------
* Step 1: pipeline
* ----------------------------------------------------------------------
VA1  a1   0 {vdd}
VAN1 a1_n 0 0
Xstage1_data1 a1 a1_n pcbar pc vgnd vnb vpb vpwr y1 y1_n dcs_cdcal_buf_1
Xstage2_data1 y1 y1_n pc pcbar vgnd vnb vpb vpwr z1 z1_n dcs_cdcal_buf_1
Xload_inverter_data1 y1 vgnd vnb vpb vpwr w1 dcs_inv_1
CY1  y1   0 {cload}
CYN1 y1_n 0 {cload}

VA0  a0   0 0
VAN0 a0_n 0 {vdd}
Xstage1_data0 a0 a0_n pcbar pc vgnd vnb vpb vpwr y0 y0_n dcs_cdcal_buf_1
Xstage2_data0 y0 y0_n pc pcbar vgnd vnb vpb vpwr z0 z0_n dcs_cdcal_buf_1
Xload_inverter_data0 y0 vgnd vnb vpb vpwr w0 dcs_inv_1
CY0  y0   0 {cload}
CYN0 y0_n 0 {cload}

* ----------------------------------------------------------------------
* Step 2: stage 2 and the inverter on their own sources
* ----------------------------------------------------------------------
* inputs, at the rails until step 2 moves them to the settled levels
Vinput_a_data1   input_a_data1   0 {vdd}
Vinput_a_n_data1 input_a_n_data1 0 0
Vinput_a_data0   input_a_data0   0 0
Vinput_a_n_data0 input_a_n_data0 0 {vdd}

Vbuffer_vpwr_data1    buffer_vpwr_data1    0 {vdd}
Vbuffer_vpb_data1     buffer_vpb_data1     0 {vdd}
Vbuffer_pc_data1      buffer_pc_data1      0 {vdd}
Xbuffer_data1 input_a_data1 input_a_n_data1 buffer_pc_data1 vgnd vgnd vnb
+ buffer_vpb_data1 buffer_vpwr_data1 buffer_y_data1 buffer_y_n_data1 dcs_cdcal_buf_1
Vinverter_vpwr_data1  inverter_vpwr_data1  0 {vdd}
Vinverter_vpb_data1   inverter_vpb_data1   0 {vdd}
Xinverter_data1 input_a_data1 vgnd vnb inverter_vpb_data1 inverter_vpwr_data1
+ inverter_y_data1 dcs_inv_1

Vbuffer_vpwr_data0    buffer_vpwr_data0    0 {vdd}
Vbuffer_vpb_data0     buffer_vpb_data0     0 {vdd}
Vbuffer_pc_data0      buffer_pc_data0      0 {vdd}
Xbuffer_data0 input_a_data0 input_a_n_data0 buffer_pc_data0 vgnd vgnd vnb
+ buffer_vpb_data0 buffer_vpwr_data0 buffer_y_data0 buffer_y_n_data0 dcs_cdcal_buf_1
Vinverter_vpwr_data0  inverter_vpwr_data0  0 {vdd}
Vinverter_vpb_data0   inverter_vpb_data0   0 {vdd}
Xinverter_data0 input_a_data0 vgnd vnb inverter_vpb_data0 inverter_vpwr_data0
+ inverter_y_data0 dcs_inv_1

.control
* ----------------------------------------------------------------------
* Step 1: park and settle
* ----------------------------------------------------------------------
* Run the transient at gmin 1e-20. At 1e-15 the gmin current is as large as the
* leakage that sets the floating levels, and it moves the held low by about 0.15 V.
option gmin=1e-20
tran 0.1n 100 0 1

* last point, at 100 s, and the first point at 10 s
let last  = length(time) - 1
let early = floor(mean(time lt 10)*length(time) + 0.5)
let high1 = v(y1)[last]
let low1  = v(y1_n)[last]
let high0 = v(y0_n)[last]
let low0  = v(y0)[last]
let high1_early = v(y1)[early]
let low1_early  = v(y1_n)[early]
let high0_early = v(y0_n)[early]
let low0_early  = v(y0)[early]

let change = abs(high1 - high1_early)
let change = max(change, abs(low1 - low1_early))
let change = max(change, abs(high0 - high0_early))
let change = max(change, abs(low0 - low0_early))
echo "settled_high_v_data1 = $&high1"
echo "settled_low_v_data1 = $&low1"
echo "settled_high_v_data0 = $&high0"
echo "settled_low_v_data0 = $&low0"
echo "high_v_data1_at_10s = $&high1_early"
echo "low_v_data1_at_10s = $&low1_early"
echo "high_v_data0_at_10s = $&high0_early"
echo "low_v_data0_at_10s = $&low0_early"
echo "settled_change_v = $&change"

* vectors belong to the plot that made them, so the levels go on as variables
set high1 = "$&high1"
set low1  = "$&low1"
set high0 = "$&high0"
set low0  = "$&low0"

* ----------------------------------------------------------------------
* Step 2: leakage, rails then settled levels, at each gmin
* ----------------------------------------------------------------------
* driven is 0 for inputs at the rails and 1 for inputs at the settled levels
foreach driven 0 1
  set inputs = "rail"
  set difference = 0
  if $driven = 1
    set inputs = "driven"
    alter vinput_a_data1   dc = $high1
    alter vinput_a_n_data1 dc = $low1
    alter vinput_a_data0   dc = $low0
    alter vinput_a_n_data0 dc = $high0
  end

  foreach g 1e-15 1e-14
    set tag = "gmin15"
    if $g > 5e-15
      set tag = "gmin14"
    end
    option gmin=$g
    op

    let vsupply   = v(vpwr)
    let buffer1   = -vsupply*(i(vbuffer_vpwr_data1) + i(vbuffer_vpb_data1) + i(vbuffer_pc_data1))
    let buffer0   = -vsupply*(i(vbuffer_vpwr_data0) + i(vbuffer_vpb_data0) + i(vbuffer_pc_data0))
    let inverter1 = -vsupply*(i(vinverter_vpwr_data1) + i(vinverter_vpb_data1))
    let inverter0 = -vsupply*(i(vinverter_vpwr_data0) + i(vinverter_vpb_data0))
    echo "buffer_leakage_{$inputs}_inputs_w_data1_$tag = $&buffer1"
    echo "buffer_leakage_{$inputs}_inputs_w_data0_$tag = $&buffer0"
    echo "inverter_leakage_{$inputs}_inputs_w_data1_$tag = $&inverter1"
    echo "inverter_leakage_{$inputs}_inputs_w_data0_$tag = $&inverter0"

    if $g < 5e-15
      set buffer1   = "$&buffer1"
      set buffer0   = "$&buffer0"
      set inverter1 = "$&inverter1"
      set inverter0 = "$&inverter0"
    else
      let difference = $difference
      let difference = max(difference, abs(buffer1/$buffer1 - 1))
      let difference = max(difference, abs(buffer0/$buffer0 - 1))
      let difference = max(difference, abs(inverter1/$inverter1 - 1))
      let difference = max(difference, abs(inverter0/$inverter0 - 1))
      set difference = "$&difference"
    end
  end

  let difference = $difference
  echo "gmin_difference_{$inputs}_inputs = $&difference"

  * means over both data values at gmin 1e-15
  let buffer_mean   = ($buffer1 + $buffer0)/2
  let inverter_mean = ($inverter1 + $inverter0)/2
  if $driven = 0
    set buffer_rail   = "$&buffer_mean"
    set inverter_rail = "$&inverter_mean"
  end
end

let buffer_rail    = $buffer_rail
let inverter_rail  = $inverter_rail
let buffer_ratio   = buffer_mean/buffer_rail
let inverter_ratio = inverter_mean/inverter_rail
echo "buffer_leakage_rail_inputs_w = $&buffer_rail"
echo "buffer_leakage_driven_inputs_w = $&buffer_mean"
echo "buffer_leakage_ratio = $&buffer_ratio"
echo "inverter_leakage_rail_inputs_w = $&inverter_rail"
echo "inverter_leakage_driven_inputs_w = $&inverter_mean"
echo "inverter_leakage_ratio = $&inverter_ratio"
.endc
.end
