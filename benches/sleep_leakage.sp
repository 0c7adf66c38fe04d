* ======================================================================
* sleep_leakage.sp
* Sleep leakage of parkings E, H and Z
* ======================================================================
* Sleep leakage bench: dcs_cdcal_buf_1 and dcs_inv_1 in parkings E, H and Z
* Sleep is VPWR = VPB = vdd and VGND = VNB = 0 V with the power clocks parked
* (architecture.md section 6). Parking E holds a cell's PC pin at vdd and its PCBAR pin at
* 0 V, parking H the reverse, and parking Z both at 0 V.
*
* Groups, each solved on its own in step 2:
*   buffer_e_aA              parking E with A = A and A_N its complement; the cell evaluates
*   buffer_h_heldD_aA        parking H, held value D, inputs at A after the park
*   buffer_z_heldD_aA        parking Z, held value D, inputs at A after the park
*   inverter_aA              dcs_inv_1 with A = A
*   chain_e_heldD_aA         a block parked with pc high and pcbar low. Stage 1 (PC pin on
*                            pcbar) ends an evaluate of D and parks in H, its inputs then at
*                            A. Stage 2 (PC pin on pc) is parked in E, and a dcs_inv_1 takes
*                            stage 1's Y.
*   chain_z_heldD_inputI     a block parked in Z as pc falls from an evaluate. Stage 2 (PC
*                            pin on pcbar) evaluated D and held it while stage 1 (PC pin on
*                            pc) evaluated I. A dcs_inv_1 takes stage 1's Y.
* Stage 2 and the inverter of a chain see the levels that stage 1 settles to. Every output
* of a dcs_cdcal_buf_1 carries 2 fF.
*
* Step 1 settles every state at once. The clocks run the evaluates and park at tpark (the
* chain in E and H at tsecond); inputs that differ from the held value swap at tswap, in
* the park. The transient runs to tend at gmin 1e-21, and the levels of Y, Y_N, head and
* foot of every dcs_cdcal_buf_1 at tend become the .nodeset of step 2. A state in H or Z has
* more than one operating point, and the transient picks the one that the parked state
* reaches.
* Step 2 takes, for one group at a time, an operating point at each gmin of the ladder
* 1e-17 to 1e-21 from the .nodeset of step 1, with the other groups pinned to their settled
* levels. Every source's DC value is its parked value.
*
* Leakage is the sum of V I over the supplies of one cell: VPWR and VPB share one ammeter,
* PC and PCBAR have one each. VGND and VNB are at 0 V and add nothing.
*
* Writes sleep_leakage.txt in the run folder, which benches/sleep_leakage.py reads:
*   abstol_a, vdd_v                     abstol of step 2, and the supply
*   transient_end_s                     last time point of step 1
*   NAME_NODE_v_settled                 Y, Y_N, head and foot (NODE y, y_n, head, foot) of
*                                       every dcs_cdcal_buf_1 at tend
*   NAME_NODE_v_change                  the change of each of them from tsettle to tend
*   settled_change_v                    greatest change of any of them from tsettle to tend
*   NAME_leakage_w_gminG                leakage of each cell at gmin 1e-G
*   NAME_NODE_v_gminG                   its nodes at the same point; y alone for dcs_inv_1
* where NAME is a group above, or chain_..._stage1, _stage2 and _inverter.

* One thread a run
.options num_threads=1

.param cload   = 2f
.param tramp   = 0.5n
.param tedge   = 0.1n
.param tfirst  = 1n
.param tsecond = 2.5n
.param tpark   = 4n
.param tdata   = 1.75n
.param tswap   = 5n
.param tsettle = 2000
.param tend    = 20000
.param pinned  = 0

* ----------------------------------------------------------------------
* Measured cells
* ----------------------------------------------------------------------
* Each supply pin of the cell sits behind a 0 V ammeter, whose current flows into the pin.
.subckt parked_buffer a a_n pc pcbar vdd y y_n
+ level_y=0 level_y_n=0 level_head=0 level_foot=0
Vvdd   vdd   vdd_pin   0
Vpc    pc    pc_pin    0
Vpcbar pcbar pcbar_pin 0
Xcell a a_n pc_pin pcbar_pin 0 0 vdd_pin vdd_pin y y_n dcs_cdcal_buf_1
Cy   y   0 {cload}
Cy_n y_n 0 {cload}
* Pins of 1 Mohm hold each node at its settled level while another group is solved. Open,
* a pin is 1e30 ohm, 1e-9 of the least gmin.
Rpin_y    y          pin_y    {pinned ? 1e6 : 1e30}
Rpin_y_n  y_n        pin_y_n  {pinned ? 1e6 : 1e30}
Rpin_head xcell.head pin_head {pinned ? 1e6 : 1e30}
Rpin_foot xcell.foot pin_foot {pinned ? 1e6 : 1e30}
Vpin_y    pin_y    0 {level_y}
Vpin_y_n  pin_y_n  0 {level_y_n}
Vpin_head pin_head 0 {level_head}
Vpin_foot pin_foot 0 {level_foot}
.ends

.subckt parked_inverter a vdd y
Vvdd vdd vdd_pin 0
Xcell a 0 0 vdd_pin vdd_pin y dcs_inv_1
.ends

* ----------------------------------------------------------------------
* Rails, clocks and inputs
* ----------------------------------------------------------------------
Vvdd vdd 0 {vdd}

* per-state H and Z: one evaluate, then the park at tpark
Vpark_h_pc    park_h_pc    0 DC 0     PWL(0 {vdd} {tpark} {vdd} {tpark + tramp} 0)
Vpark_h_pcbar park_h_pcbar 0 DC {vdd} PWL(0 0 {tpark} 0 {tpark + tramp} {vdd})
Vpark_z_pc    park_z_pc    0 DC 0     PWL(0 {vdd} {tpark} {vdd} {tpark + tramp} 0)

* chain in E and H: pc high, then pcbar high, then pc high from tsecond on
Vblock_e_pc    block_e_pc    0 DC {vdd}
+ PWL(0 {vdd} {tfirst} {vdd} {tfirst + tramp} 0 {tsecond} 0 {tsecond + tramp} {vdd})
Vblock_e_pcbar block_e_pcbar 0 DC 0
+ PWL(0 0 {tfirst} 0 {tfirst + tramp} {vdd} {tsecond} {vdd} {tsecond + tramp} 0)

* chain in Z: pc high, pcbar high, pc high, then both at 0 V from tpark on
Vblock_z_pc    block_z_pc    0 DC 0
+ PWL(0 {vdd} {tfirst} {vdd} {tfirst + tramp} 0 {tsecond} 0 {tsecond + tramp} {vdd}
+ {tpark} {vdd} {tpark + tramp} 0)
Vblock_z_pcbar block_z_pcbar 0 DC 0
+ PWL(0 0 {tfirst} 0 {tfirst + tramp} {vdd} {tsecond} {vdd} {tsecond + tramp} 0)

* inputs that swap in the park, and stage 1's data of the Z chain, which swaps in hold
Vswap_rise swap_rise 0 DC {vdd} PWL(0 0 {tswap} 0 {tswap + tedge} {vdd})
Vswap_fall swap_fall 0 DC 0     PWL(0 {vdd} {tswap} {vdd} {tswap + tedge} 0)
Vdata_rise data_rise 0 DC {vdd} PWL(0 0 {tdata} 0 {tdata + tedge} {vdd})
Vdata_fall data_fall 0 DC 0     PWL(0 {vdd} {tdata} {vdd} {tdata + tedge} 0)

* corners at tsettle and tend put time points there; the transient of step 1 ends at tend
Vmark mark 0 PWL(0 0 {tsettle} 0 {tend} 0)

* ----------------------------------------------------------------------
* Per-state cells, inputs at the rails
* ----------------------------------------------------------------------
* parked_buffer pins: A A_N PC PCBAR VPWR, then Y Y_N

Xbuffer_e_a1 vdd 0 vdd 0 vdd
+ buffer_e_a1_y buffer_e_a1_y_n parked_buffer
+ level_y={n_buffer_e_a1_y} level_y_n={n_buffer_e_a1_y_n}
+ level_head={n_buffer_e_a1_head} level_foot={n_buffer_e_a1_foot}
.nodeset v(buffer_e_a1_y) = {n_buffer_e_a1_y}
+ v(buffer_e_a1_y_n) = {n_buffer_e_a1_y_n}
+ v(xbuffer_e_a1.xcell.head) = {n_buffer_e_a1_head}
+ v(xbuffer_e_a1.xcell.foot) = {n_buffer_e_a1_foot}

Xbuffer_e_a0 0 vdd vdd 0 vdd
+ buffer_e_a0_y buffer_e_a0_y_n parked_buffer
+ level_y={n_buffer_e_a0_y} level_y_n={n_buffer_e_a0_y_n}
+ level_head={n_buffer_e_a0_head} level_foot={n_buffer_e_a0_foot}
.nodeset v(buffer_e_a0_y) = {n_buffer_e_a0_y}
+ v(buffer_e_a0_y_n) = {n_buffer_e_a0_y_n}
+ v(xbuffer_e_a0.xcell.head) = {n_buffer_e_a0_head}
+ v(xbuffer_e_a0.xcell.foot) = {n_buffer_e_a0_foot}

Xbuffer_h_held1_a1 vdd 0 park_h_pc park_h_pcbar vdd
+ buffer_h_held1_a1_y buffer_h_held1_a1_y_n parked_buffer
+ level_y={n_buffer_h_held1_a1_y} level_y_n={n_buffer_h_held1_a1_y_n}
+ level_head={n_buffer_h_held1_a1_head} level_foot={n_buffer_h_held1_a1_foot}
.nodeset v(buffer_h_held1_a1_y) = {n_buffer_h_held1_a1_y}
+ v(buffer_h_held1_a1_y_n) = {n_buffer_h_held1_a1_y_n}
+ v(xbuffer_h_held1_a1.xcell.head) = {n_buffer_h_held1_a1_head}
+ v(xbuffer_h_held1_a1.xcell.foot) = {n_buffer_h_held1_a1_foot}

Xbuffer_h_held1_a0 swap_fall swap_rise park_h_pc park_h_pcbar vdd
+ buffer_h_held1_a0_y buffer_h_held1_a0_y_n parked_buffer
+ level_y={n_buffer_h_held1_a0_y} level_y_n={n_buffer_h_held1_a0_y_n}
+ level_head={n_buffer_h_held1_a0_head} level_foot={n_buffer_h_held1_a0_foot}
.nodeset v(buffer_h_held1_a0_y) = {n_buffer_h_held1_a0_y}
+ v(buffer_h_held1_a0_y_n) = {n_buffer_h_held1_a0_y_n}
+ v(xbuffer_h_held1_a0.xcell.head) = {n_buffer_h_held1_a0_head}
+ v(xbuffer_h_held1_a0.xcell.foot) = {n_buffer_h_held1_a0_foot}

Xbuffer_h_held0_a1 swap_rise swap_fall park_h_pc park_h_pcbar vdd
+ buffer_h_held0_a1_y buffer_h_held0_a1_y_n parked_buffer
+ level_y={n_buffer_h_held0_a1_y} level_y_n={n_buffer_h_held0_a1_y_n}
+ level_head={n_buffer_h_held0_a1_head} level_foot={n_buffer_h_held0_a1_foot}
.nodeset v(buffer_h_held0_a1_y) = {n_buffer_h_held0_a1_y}
+ v(buffer_h_held0_a1_y_n) = {n_buffer_h_held0_a1_y_n}
+ v(xbuffer_h_held0_a1.xcell.head) = {n_buffer_h_held0_a1_head}
+ v(xbuffer_h_held0_a1.xcell.foot) = {n_buffer_h_held0_a1_foot}

Xbuffer_h_held0_a0 0 vdd park_h_pc park_h_pcbar vdd
+ buffer_h_held0_a0_y buffer_h_held0_a0_y_n parked_buffer
+ level_y={n_buffer_h_held0_a0_y} level_y_n={n_buffer_h_held0_a0_y_n}
+ level_head={n_buffer_h_held0_a0_head} level_foot={n_buffer_h_held0_a0_foot}
.nodeset v(buffer_h_held0_a0_y) = {n_buffer_h_held0_a0_y}
+ v(buffer_h_held0_a0_y_n) = {n_buffer_h_held0_a0_y_n}
+ v(xbuffer_h_held0_a0.xcell.head) = {n_buffer_h_held0_a0_head}
+ v(xbuffer_h_held0_a0.xcell.foot) = {n_buffer_h_held0_a0_foot}

Xbuffer_z_held1_a1 vdd 0 park_z_pc 0 vdd
+ buffer_z_held1_a1_y buffer_z_held1_a1_y_n parked_buffer
+ level_y={n_buffer_z_held1_a1_y} level_y_n={n_buffer_z_held1_a1_y_n}
+ level_head={n_buffer_z_held1_a1_head} level_foot={n_buffer_z_held1_a1_foot}
.nodeset v(buffer_z_held1_a1_y) = {n_buffer_z_held1_a1_y}
+ v(buffer_z_held1_a1_y_n) = {n_buffer_z_held1_a1_y_n}
+ v(xbuffer_z_held1_a1.xcell.head) = {n_buffer_z_held1_a1_head}
+ v(xbuffer_z_held1_a1.xcell.foot) = {n_buffer_z_held1_a1_foot}

Xbuffer_z_held1_a0 swap_fall swap_rise park_z_pc 0 vdd
+ buffer_z_held1_a0_y buffer_z_held1_a0_y_n parked_buffer
+ level_y={n_buffer_z_held1_a0_y} level_y_n={n_buffer_z_held1_a0_y_n}
+ level_head={n_buffer_z_held1_a0_head} level_foot={n_buffer_z_held1_a0_foot}
.nodeset v(buffer_z_held1_a0_y) = {n_buffer_z_held1_a0_y}
+ v(buffer_z_held1_a0_y_n) = {n_buffer_z_held1_a0_y_n}
+ v(xbuffer_z_held1_a0.xcell.head) = {n_buffer_z_held1_a0_head}
+ v(xbuffer_z_held1_a0.xcell.foot) = {n_buffer_z_held1_a0_foot}

Xbuffer_z_held0_a1 swap_rise swap_fall park_z_pc 0 vdd
+ buffer_z_held0_a1_y buffer_z_held0_a1_y_n parked_buffer
+ level_y={n_buffer_z_held0_a1_y} level_y_n={n_buffer_z_held0_a1_y_n}
+ level_head={n_buffer_z_held0_a1_head} level_foot={n_buffer_z_held0_a1_foot}
.nodeset v(buffer_z_held0_a1_y) = {n_buffer_z_held0_a1_y}
+ v(buffer_z_held0_a1_y_n) = {n_buffer_z_held0_a1_y_n}
+ v(xbuffer_z_held0_a1.xcell.head) = {n_buffer_z_held0_a1_head}
+ v(xbuffer_z_held0_a1.xcell.foot) = {n_buffer_z_held0_a1_foot}

Xbuffer_z_held0_a0 0 vdd park_z_pc 0 vdd
+ buffer_z_held0_a0_y buffer_z_held0_a0_y_n parked_buffer
+ level_y={n_buffer_z_held0_a0_y} level_y_n={n_buffer_z_held0_a0_y_n}
+ level_head={n_buffer_z_held0_a0_head} level_foot={n_buffer_z_held0_a0_foot}
.nodeset v(buffer_z_held0_a0_y) = {n_buffer_z_held0_a0_y}
+ v(buffer_z_held0_a0_y_n) = {n_buffer_z_held0_a0_y_n}
+ v(xbuffer_z_held0_a0.xcell.head) = {n_buffer_z_held0_a0_head}
+ v(xbuffer_z_held0_a0.xcell.foot) = {n_buffer_z_held0_a0_foot}

Xinverter_a1 vdd vdd inverter_a1_y parked_inverter

Xinverter_a0 0 vdd inverter_a0_y parked_inverter

* ----------------------------------------------------------------------
* Chains parked with pc high and pcbar low
* ----------------------------------------------------------------------
* Stage 1 holds D from its evaluate with pcbar high; its inputs are at A after tswap.

Xchain_e_held1_a1_stage1 vdd 0 block_e_pcbar block_e_pc vdd
+ chain_e_held1_a1_stage1_y chain_e_held1_a1_stage1_y_n parked_buffer
+ level_y={n_chain_e_held1_a1_stage1_y} level_y_n={n_chain_e_held1_a1_stage1_y_n}
+ level_head={n_chain_e_held1_a1_stage1_head} level_foot={n_chain_e_held1_a1_stage1_foot}
Xchain_e_held1_a1_stage2 chain_e_held1_a1_stage1_y chain_e_held1_a1_stage1_y_n
+ block_e_pc block_e_pcbar vdd
+ chain_e_held1_a1_stage2_y chain_e_held1_a1_stage2_y_n parked_buffer
+ level_y={n_chain_e_held1_a1_stage2_y} level_y_n={n_chain_e_held1_a1_stage2_y_n}
+ level_head={n_chain_e_held1_a1_stage2_head} level_foot={n_chain_e_held1_a1_stage2_foot}
Xchain_e_held1_a1_inverter chain_e_held1_a1_stage1_y vdd
+ chain_e_held1_a1_inverter_y parked_inverter
.nodeset v(chain_e_held1_a1_stage1_y) = {n_chain_e_held1_a1_stage1_y}
+ v(chain_e_held1_a1_stage1_y_n) = {n_chain_e_held1_a1_stage1_y_n}
+ v(xchain_e_held1_a1_stage1.xcell.head) = {n_chain_e_held1_a1_stage1_head}
+ v(xchain_e_held1_a1_stage1.xcell.foot) = {n_chain_e_held1_a1_stage1_foot}
.nodeset v(chain_e_held1_a1_stage2_y) = {n_chain_e_held1_a1_stage2_y}
+ v(chain_e_held1_a1_stage2_y_n) = {n_chain_e_held1_a1_stage2_y_n}
+ v(xchain_e_held1_a1_stage2.xcell.head) = {n_chain_e_held1_a1_stage2_head}
+ v(xchain_e_held1_a1_stage2.xcell.foot) = {n_chain_e_held1_a1_stage2_foot}

Xchain_e_held1_a0_stage1 swap_fall swap_rise block_e_pcbar block_e_pc vdd
+ chain_e_held1_a0_stage1_y chain_e_held1_a0_stage1_y_n parked_buffer
+ level_y={n_chain_e_held1_a0_stage1_y} level_y_n={n_chain_e_held1_a0_stage1_y_n}
+ level_head={n_chain_e_held1_a0_stage1_head} level_foot={n_chain_e_held1_a0_stage1_foot}
Xchain_e_held1_a0_stage2 chain_e_held1_a0_stage1_y chain_e_held1_a0_stage1_y_n
+ block_e_pc block_e_pcbar vdd
+ chain_e_held1_a0_stage2_y chain_e_held1_a0_stage2_y_n parked_buffer
+ level_y={n_chain_e_held1_a0_stage2_y} level_y_n={n_chain_e_held1_a0_stage2_y_n}
+ level_head={n_chain_e_held1_a0_stage2_head} level_foot={n_chain_e_held1_a0_stage2_foot}
Xchain_e_held1_a0_inverter chain_e_held1_a0_stage1_y vdd
+ chain_e_held1_a0_inverter_y parked_inverter
.nodeset v(chain_e_held1_a0_stage1_y) = {n_chain_e_held1_a0_stage1_y}
+ v(chain_e_held1_a0_stage1_y_n) = {n_chain_e_held1_a0_stage1_y_n}
+ v(xchain_e_held1_a0_stage1.xcell.head) = {n_chain_e_held1_a0_stage1_head}
+ v(xchain_e_held1_a0_stage1.xcell.foot) = {n_chain_e_held1_a0_stage1_foot}
.nodeset v(chain_e_held1_a0_stage2_y) = {n_chain_e_held1_a0_stage2_y}
+ v(chain_e_held1_a0_stage2_y_n) = {n_chain_e_held1_a0_stage2_y_n}
+ v(xchain_e_held1_a0_stage2.xcell.head) = {n_chain_e_held1_a0_stage2_head}
+ v(xchain_e_held1_a0_stage2.xcell.foot) = {n_chain_e_held1_a0_stage2_foot}

Xchain_e_held0_a1_stage1 swap_rise swap_fall block_e_pcbar block_e_pc vdd
+ chain_e_held0_a1_stage1_y chain_e_held0_a1_stage1_y_n parked_buffer
+ level_y={n_chain_e_held0_a1_stage1_y} level_y_n={n_chain_e_held0_a1_stage1_y_n}
+ level_head={n_chain_e_held0_a1_stage1_head} level_foot={n_chain_e_held0_a1_stage1_foot}
Xchain_e_held0_a1_stage2 chain_e_held0_a1_stage1_y chain_e_held0_a1_stage1_y_n
+ block_e_pc block_e_pcbar vdd
+ chain_e_held0_a1_stage2_y chain_e_held0_a1_stage2_y_n parked_buffer
+ level_y={n_chain_e_held0_a1_stage2_y} level_y_n={n_chain_e_held0_a1_stage2_y_n}
+ level_head={n_chain_e_held0_a1_stage2_head} level_foot={n_chain_e_held0_a1_stage2_foot}
Xchain_e_held0_a1_inverter chain_e_held0_a1_stage1_y vdd
+ chain_e_held0_a1_inverter_y parked_inverter
.nodeset v(chain_e_held0_a1_stage1_y) = {n_chain_e_held0_a1_stage1_y}
+ v(chain_e_held0_a1_stage1_y_n) = {n_chain_e_held0_a1_stage1_y_n}
+ v(xchain_e_held0_a1_stage1.xcell.head) = {n_chain_e_held0_a1_stage1_head}
+ v(xchain_e_held0_a1_stage1.xcell.foot) = {n_chain_e_held0_a1_stage1_foot}
.nodeset v(chain_e_held0_a1_stage2_y) = {n_chain_e_held0_a1_stage2_y}
+ v(chain_e_held0_a1_stage2_y_n) = {n_chain_e_held0_a1_stage2_y_n}
+ v(xchain_e_held0_a1_stage2.xcell.head) = {n_chain_e_held0_a1_stage2_head}
+ v(xchain_e_held0_a1_stage2.xcell.foot) = {n_chain_e_held0_a1_stage2_foot}

Xchain_e_held0_a0_stage1 0 vdd block_e_pcbar block_e_pc vdd
+ chain_e_held0_a0_stage1_y chain_e_held0_a0_stage1_y_n parked_buffer
+ level_y={n_chain_e_held0_a0_stage1_y} level_y_n={n_chain_e_held0_a0_stage1_y_n}
+ level_head={n_chain_e_held0_a0_stage1_head} level_foot={n_chain_e_held0_a0_stage1_foot}
Xchain_e_held0_a0_stage2 chain_e_held0_a0_stage1_y chain_e_held0_a0_stage1_y_n
+ block_e_pc block_e_pcbar vdd
+ chain_e_held0_a0_stage2_y chain_e_held0_a0_stage2_y_n parked_buffer
+ level_y={n_chain_e_held0_a0_stage2_y} level_y_n={n_chain_e_held0_a0_stage2_y_n}
+ level_head={n_chain_e_held0_a0_stage2_head} level_foot={n_chain_e_held0_a0_stage2_foot}
Xchain_e_held0_a0_inverter chain_e_held0_a0_stage1_y vdd
+ chain_e_held0_a0_inverter_y parked_inverter
.nodeset v(chain_e_held0_a0_stage1_y) = {n_chain_e_held0_a0_stage1_y}
+ v(chain_e_held0_a0_stage1_y_n) = {n_chain_e_held0_a0_stage1_y_n}
+ v(xchain_e_held0_a0_stage1.xcell.head) = {n_chain_e_held0_a0_stage1_head}
+ v(xchain_e_held0_a0_stage1.xcell.foot) = {n_chain_e_held0_a0_stage1_foot}
.nodeset v(chain_e_held0_a0_stage2_y) = {n_chain_e_held0_a0_stage2_y}
+ v(chain_e_held0_a0_stage2_y_n) = {n_chain_e_held0_a0_stage2_y_n}
+ v(xchain_e_held0_a0_stage2.xcell.head) = {n_chain_e_held0_a0_stage2_head}
+ v(xchain_e_held0_a0_stage2.xcell.foot) = {n_chain_e_held0_a0_stage2_foot}

* ----------------------------------------------------------------------
* Chains parked in Z
* ----------------------------------------------------------------------
* Stage 1 takes D in the first evaluate and I in the last; stage 2 holds D.

Xchain_z_held1_input1_stage1 vdd 0 block_z_pc block_z_pcbar vdd
+ chain_z_held1_input1_stage1_y chain_z_held1_input1_stage1_y_n parked_buffer
+ level_y={n_chain_z_held1_input1_stage1_y} level_y_n={n_chain_z_held1_input1_stage1_y_n}
+ level_head={n_chain_z_held1_input1_stage1_head} level_foot={n_chain_z_held1_input1_stage1_foot}
Xchain_z_held1_input1_stage2 chain_z_held1_input1_stage1_y chain_z_held1_input1_stage1_y_n
+ block_z_pcbar block_z_pc vdd
+ chain_z_held1_input1_stage2_y chain_z_held1_input1_stage2_y_n parked_buffer
+ level_y={n_chain_z_held1_input1_stage2_y} level_y_n={n_chain_z_held1_input1_stage2_y_n}
+ level_head={n_chain_z_held1_input1_stage2_head} level_foot={n_chain_z_held1_input1_stage2_foot}
Xchain_z_held1_input1_inverter chain_z_held1_input1_stage1_y vdd
+ chain_z_held1_input1_inverter_y parked_inverter
.nodeset v(chain_z_held1_input1_stage1_y) = {n_chain_z_held1_input1_stage1_y}
+ v(chain_z_held1_input1_stage1_y_n) = {n_chain_z_held1_input1_stage1_y_n}
+ v(xchain_z_held1_input1_stage1.xcell.head) = {n_chain_z_held1_input1_stage1_head}
+ v(xchain_z_held1_input1_stage1.xcell.foot) = {n_chain_z_held1_input1_stage1_foot}
.nodeset v(chain_z_held1_input1_stage2_y) = {n_chain_z_held1_input1_stage2_y}
+ v(chain_z_held1_input1_stage2_y_n) = {n_chain_z_held1_input1_stage2_y_n}
+ v(xchain_z_held1_input1_stage2.xcell.head) = {n_chain_z_held1_input1_stage2_head}
+ v(xchain_z_held1_input1_stage2.xcell.foot) = {n_chain_z_held1_input1_stage2_foot}

Xchain_z_held1_input0_stage1 data_fall data_rise block_z_pc block_z_pcbar vdd
+ chain_z_held1_input0_stage1_y chain_z_held1_input0_stage1_y_n parked_buffer
+ level_y={n_chain_z_held1_input0_stage1_y} level_y_n={n_chain_z_held1_input0_stage1_y_n}
+ level_head={n_chain_z_held1_input0_stage1_head} level_foot={n_chain_z_held1_input0_stage1_foot}
Xchain_z_held1_input0_stage2 chain_z_held1_input0_stage1_y chain_z_held1_input0_stage1_y_n
+ block_z_pcbar block_z_pc vdd
+ chain_z_held1_input0_stage2_y chain_z_held1_input0_stage2_y_n parked_buffer
+ level_y={n_chain_z_held1_input0_stage2_y} level_y_n={n_chain_z_held1_input0_stage2_y_n}
+ level_head={n_chain_z_held1_input0_stage2_head} level_foot={n_chain_z_held1_input0_stage2_foot}
Xchain_z_held1_input0_inverter chain_z_held1_input0_stage1_y vdd
+ chain_z_held1_input0_inverter_y parked_inverter
.nodeset v(chain_z_held1_input0_stage1_y) = {n_chain_z_held1_input0_stage1_y}
+ v(chain_z_held1_input0_stage1_y_n) = {n_chain_z_held1_input0_stage1_y_n}
+ v(xchain_z_held1_input0_stage1.xcell.head) = {n_chain_z_held1_input0_stage1_head}
+ v(xchain_z_held1_input0_stage1.xcell.foot) = {n_chain_z_held1_input0_stage1_foot}
.nodeset v(chain_z_held1_input0_stage2_y) = {n_chain_z_held1_input0_stage2_y}
+ v(chain_z_held1_input0_stage2_y_n) = {n_chain_z_held1_input0_stage2_y_n}
+ v(xchain_z_held1_input0_stage2.xcell.head) = {n_chain_z_held1_input0_stage2_head}
+ v(xchain_z_held1_input0_stage2.xcell.foot) = {n_chain_z_held1_input0_stage2_foot}

Xchain_z_held0_input1_stage1 data_rise data_fall block_z_pc block_z_pcbar vdd
+ chain_z_held0_input1_stage1_y chain_z_held0_input1_stage1_y_n parked_buffer
+ level_y={n_chain_z_held0_input1_stage1_y} level_y_n={n_chain_z_held0_input1_stage1_y_n}
+ level_head={n_chain_z_held0_input1_stage1_head} level_foot={n_chain_z_held0_input1_stage1_foot}
Xchain_z_held0_input1_stage2 chain_z_held0_input1_stage1_y chain_z_held0_input1_stage1_y_n
+ block_z_pcbar block_z_pc vdd
+ chain_z_held0_input1_stage2_y chain_z_held0_input1_stage2_y_n parked_buffer
+ level_y={n_chain_z_held0_input1_stage2_y} level_y_n={n_chain_z_held0_input1_stage2_y_n}
+ level_head={n_chain_z_held0_input1_stage2_head} level_foot={n_chain_z_held0_input1_stage2_foot}
Xchain_z_held0_input1_inverter chain_z_held0_input1_stage1_y vdd
+ chain_z_held0_input1_inverter_y parked_inverter
.nodeset v(chain_z_held0_input1_stage1_y) = {n_chain_z_held0_input1_stage1_y}
+ v(chain_z_held0_input1_stage1_y_n) = {n_chain_z_held0_input1_stage1_y_n}
+ v(xchain_z_held0_input1_stage1.xcell.head) = {n_chain_z_held0_input1_stage1_head}
+ v(xchain_z_held0_input1_stage1.xcell.foot) = {n_chain_z_held0_input1_stage1_foot}
.nodeset v(chain_z_held0_input1_stage2_y) = {n_chain_z_held0_input1_stage2_y}
+ v(chain_z_held0_input1_stage2_y_n) = {n_chain_z_held0_input1_stage2_y_n}
+ v(xchain_z_held0_input1_stage2.xcell.head) = {n_chain_z_held0_input1_stage2_head}
+ v(xchain_z_held0_input1_stage2.xcell.foot) = {n_chain_z_held0_input1_stage2_foot}

Xchain_z_held0_input0_stage1 0 vdd block_z_pc block_z_pcbar vdd
+ chain_z_held0_input0_stage1_y chain_z_held0_input0_stage1_y_n parked_buffer
+ level_y={n_chain_z_held0_input0_stage1_y} level_y_n={n_chain_z_held0_input0_stage1_y_n}
+ level_head={n_chain_z_held0_input0_stage1_head} level_foot={n_chain_z_held0_input0_stage1_foot}
Xchain_z_held0_input0_stage2 chain_z_held0_input0_stage1_y chain_z_held0_input0_stage1_y_n
+ block_z_pcbar block_z_pc vdd
+ chain_z_held0_input0_stage2_y chain_z_held0_input0_stage2_y_n parked_buffer
+ level_y={n_chain_z_held0_input0_stage2_y} level_y_n={n_chain_z_held0_input0_stage2_y_n}
+ level_head={n_chain_z_held0_input0_stage2_head} level_foot={n_chain_z_held0_input0_stage2_foot}
Xchain_z_held0_input0_inverter chain_z_held0_input0_stage1_y vdd
+ chain_z_held0_input0_inverter_y parked_inverter
.nodeset v(chain_z_held0_input0_stage1_y) = {n_chain_z_held0_input0_stage1_y}
+ v(chain_z_held0_input0_stage1_y_n) = {n_chain_z_held0_input0_stage1_y_n}
+ v(xchain_z_held0_input0_stage1.xcell.head) = {n_chain_z_held0_input0_stage1_head}
+ v(xchain_z_held0_input0_stage1.xcell.foot) = {n_chain_z_held0_input0_stage1_foot}
.nodeset v(chain_z_held0_input0_stage2_y) = {n_chain_z_held0_input0_stage2_y}
+ v(chain_z_held0_input0_stage2_y_n) = {n_chain_z_held0_input0_stage2_y_n}
+ v(xchain_z_held0_input0_stage2.xcell.head) = {n_chain_z_held0_input0_stage2_head}
+ v(xchain_z_held0_input0_stage2.xcell.foot) = {n_chain_z_held0_input0_stage2_foot}

* ----------------------------------------------------------------------
* Settled levels, for the node sets and pins; step 1 sets them
* ----------------------------------------------------------------------
.param n_buffer_e_a1_y = 0 n_buffer_e_a1_y_n = 0
+ n_buffer_e_a1_head = 0 n_buffer_e_a1_foot = 0
.param n_buffer_e_a0_y = 0 n_buffer_e_a0_y_n = 0
+ n_buffer_e_a0_head = 0 n_buffer_e_a0_foot = 0
.param n_buffer_h_held1_a1_y = 0 n_buffer_h_held1_a1_y_n = 0
+ n_buffer_h_held1_a1_head = 0 n_buffer_h_held1_a1_foot = 0
.param n_buffer_h_held1_a0_y = 0 n_buffer_h_held1_a0_y_n = 0
+ n_buffer_h_held1_a0_head = 0 n_buffer_h_held1_a0_foot = 0
.param n_buffer_h_held0_a1_y = 0 n_buffer_h_held0_a1_y_n = 0
+ n_buffer_h_held0_a1_head = 0 n_buffer_h_held0_a1_foot = 0
.param n_buffer_h_held0_a0_y = 0 n_buffer_h_held0_a0_y_n = 0
+ n_buffer_h_held0_a0_head = 0 n_buffer_h_held0_a0_foot = 0
.param n_buffer_z_held1_a1_y = 0 n_buffer_z_held1_a1_y_n = 0
+ n_buffer_z_held1_a1_head = 0 n_buffer_z_held1_a1_foot = 0
.param n_buffer_z_held1_a0_y = 0 n_buffer_z_held1_a0_y_n = 0
+ n_buffer_z_held1_a0_head = 0 n_buffer_z_held1_a0_foot = 0
.param n_buffer_z_held0_a1_y = 0 n_buffer_z_held0_a1_y_n = 0
+ n_buffer_z_held0_a1_head = 0 n_buffer_z_held0_a1_foot = 0
.param n_buffer_z_held0_a0_y = 0 n_buffer_z_held0_a0_y_n = 0
+ n_buffer_z_held0_a0_head = 0 n_buffer_z_held0_a0_foot = 0
.param n_chain_e_held1_a1_stage1_y = 0 n_chain_e_held1_a1_stage1_y_n = 0
+ n_chain_e_held1_a1_stage1_head = 0 n_chain_e_held1_a1_stage1_foot = 0
.param n_chain_e_held1_a1_stage2_y = 0 n_chain_e_held1_a1_stage2_y_n = 0
+ n_chain_e_held1_a1_stage2_head = 0 n_chain_e_held1_a1_stage2_foot = 0
.param n_chain_e_held1_a0_stage1_y = 0 n_chain_e_held1_a0_stage1_y_n = 0
+ n_chain_e_held1_a0_stage1_head = 0 n_chain_e_held1_a0_stage1_foot = 0
.param n_chain_e_held1_a0_stage2_y = 0 n_chain_e_held1_a0_stage2_y_n = 0
+ n_chain_e_held1_a0_stage2_head = 0 n_chain_e_held1_a0_stage2_foot = 0
.param n_chain_e_held0_a1_stage1_y = 0 n_chain_e_held0_a1_stage1_y_n = 0
+ n_chain_e_held0_a1_stage1_head = 0 n_chain_e_held0_a1_stage1_foot = 0
.param n_chain_e_held0_a1_stage2_y = 0 n_chain_e_held0_a1_stage2_y_n = 0
+ n_chain_e_held0_a1_stage2_head = 0 n_chain_e_held0_a1_stage2_foot = 0
.param n_chain_e_held0_a0_stage1_y = 0 n_chain_e_held0_a0_stage1_y_n = 0
+ n_chain_e_held0_a0_stage1_head = 0 n_chain_e_held0_a0_stage1_foot = 0
.param n_chain_e_held0_a0_stage2_y = 0 n_chain_e_held0_a0_stage2_y_n = 0
+ n_chain_e_held0_a0_stage2_head = 0 n_chain_e_held0_a0_stage2_foot = 0
.param n_chain_z_held1_input1_stage1_y = 0 n_chain_z_held1_input1_stage1_y_n = 0
+ n_chain_z_held1_input1_stage1_head = 0 n_chain_z_held1_input1_stage1_foot = 0
.param n_chain_z_held1_input1_stage2_y = 0 n_chain_z_held1_input1_stage2_y_n = 0
+ n_chain_z_held1_input1_stage2_head = 0 n_chain_z_held1_input1_stage2_foot = 0
.param n_chain_z_held1_input0_stage1_y = 0 n_chain_z_held1_input0_stage1_y_n = 0
+ n_chain_z_held1_input0_stage1_head = 0 n_chain_z_held1_input0_stage1_foot = 0
.param n_chain_z_held1_input0_stage2_y = 0 n_chain_z_held1_input0_stage2_y_n = 0
+ n_chain_z_held1_input0_stage2_head = 0 n_chain_z_held1_input0_stage2_foot = 0
.param n_chain_z_held0_input1_stage1_y = 0 n_chain_z_held0_input1_stage1_y_n = 0
+ n_chain_z_held0_input1_stage1_head = 0 n_chain_z_held0_input1_stage1_foot = 0
.param n_chain_z_held0_input1_stage2_y = 0 n_chain_z_held0_input1_stage2_y_n = 0
+ n_chain_z_held0_input1_stage2_head = 0 n_chain_z_held0_input1_stage2_foot = 0
.param n_chain_z_held0_input0_stage1_y = 0 n_chain_z_held0_input0_stage1_y_n = 0
+ n_chain_z_held0_input0_stage1_head = 0 n_chain_z_held0_input0_stage1_foot = 0
.param n_chain_z_held0_input0_stage2_y = 0 n_chain_z_held0_input0_stage2_y_n = 0
+ n_chain_z_held0_input0_stage2_head = 0 n_chain_z_held0_input0_stage2_foot = 0

.control
* ----------------------------------------------------------------------
* Groups
* ----------------------------------------------------------------------
* Step 2 takes them in this order and tells them apart by their count: ten buffers, two
* inverters, then eight chains.
set buffers = ( buffer_e_a1 buffer_e_a0
+ buffer_h_held1_a1 buffer_h_held1_a0 buffer_h_held0_a1 buffer_h_held0_a0
+ buffer_z_held1_a1 buffer_z_held1_a0 buffer_z_held0_a1 buffer_z_held0_a0 )
set inverters = ( inverter_a1 inverter_a0 )
set chains = ( chain_e_held1_a1 chain_e_held1_a0 chain_e_held0_a1 chain_e_held0_a0
+ chain_z_held1_input1 chain_z_held1_input0 chain_z_held0_input1 chain_z_held0_input0 )

* Write the figures to a file of their own: ngspice's notes on stderr can split a line of
* the log.
set figures = sleep_leakage.txt

* Keep abstol below 1 % of the least figure, about 3 fA in parking Z. At 1e-22 the Newton
* iteration of a group failed to converge, and the gmin stepping that followed lost the
* node sets.
set least_current = 1e-18
echo "abstol_a = $least_current" > $figures

* ----------------------------------------------------------------------
* Step 1: park and settle
* ----------------------------------------------------------------------
option gmin=1e-21

* The transient runs to tend, 20000 s. The held lows of parking H drift about 1 mV a decade
* and came to 1.05 mV over the decade to 10000 s on the start of dcs_cdcal_buf_1. Keep the
* largest step at 2 s: ngspice takes 1e-11 of it as the least step, and at 100 s that least
* step of 1 ns stopped the transient at 2 ns.
tran 0.1n 20000 0 2
let supply = v(vdd)[0]
echo "vdd_v = $&supply" >> $figures

* last point, at tend, and the point at tsettle
let last  = length(time) - 1
let early = floor(mean(time lt 1999)*length(time) + 0.5)
let change = 0
let end_time = time[last]
echo "transient_end_s = $&end_time" >> $figures
set stages = ( )
foreach chain $chains
  set stages = ( $stages {$chain}_stage1 {$chain}_stage2 )
end
foreach name $buffers $stages
  foreach node y y_n
    let level = v({$name}_{$node})[last]
    let node_change = abs(level - v({$name}_{$node})[early])
    let change = max(change, node_change)
    echo "{$name}_{$node}_v_settled = $&level" >> $figures
    echo "{$name}_{$node}_v_change = $&node_change" >> $figures
    alterparam n_{$name}_{$node} = $&level
  end
  foreach node head foot
    let level = v(x{$name}.xcell.{$node})[last]
    let node_change = abs(level - v(x{$name}.xcell.{$node})[early])
    let change = max(change, node_change)
    echo "{$name}_{$node}_v_settled = $&level" >> $figures
    echo "{$name}_{$node}_v_change = $&node_change" >> $figures
    alterparam n_{$name}_{$node} = $&level
  end
end
echo "settled_change_v = $&change" >> $figures

* ----------------------------------------------------------------------
* Step 2: operating points down the gmin ladder, one group at a time
* ----------------------------------------------------------------------
* With every group free in one circuit, the operating point of buffer_h_held1_a0 at gmin
* 1e-18 left the held state for another solution, so each group is solved alone and the
* others are pinned. reset reloads the circuit with the node sets and pin levels of
* step 1, every pin closed; each group's pins then open for its own points.
alterparam pinned = 1
reset

set count = 0
foreach group $buffers $inverters $chains
  let counter = $count + 1
  set count = "$&counter"

  * cells of the group
  set cells = $group
  set static = ( )
  if $count > 10
    set cells = ( )
    set static = $group
  end
  if $count > 12
    set cells = ( {$group}_stage1 {$group}_stage2 )
    set static = {$group}_inverter
  end

  foreach name $cells
    foreach node y y_n head foot
      alter @r.x{$name}.rpin_{$node}[resistance] = 1e30
    end
  end

  foreach exponent 17 18 19 20 21
    option gmin=1e-{$exponent} abstol=$least_current
    op

    foreach name $cells
      let power = v(x{$name}.vdd_pin)*i(v.x{$name}.vvdd)
      let power = power + v(x{$name}.pc_pin)*i(v.x{$name}.vpc)
      let power = power + v(x{$name}.pcbar_pin)*i(v.x{$name}.vpcbar)
      echo "{$name}_leakage_w_gmin{$exponent} = $&power" >> $figures
      foreach node y y_n
        let level = v({$name}_{$node})
        echo "{$name}_{$node}_v_gmin{$exponent} = $&level" >> $figures
      end
      foreach node head foot
        let level = v(x{$name}.xcell.{$node})
        echo "{$name}_{$node}_v_gmin{$exponent} = $&level" >> $figures
      end
    end

    foreach name $static
      let power = v(x{$name}.vdd_pin)*i(v.x{$name}.vvdd)
      let level = v({$name}_y)
      echo "{$name}_leakage_w_gmin{$exponent} = $&power" >> $figures
      echo "{$name}_y_v_gmin{$exponent} = $&level" >> $figures
    end
  end

  foreach name $cells
    foreach node y y_n head foot
      alter @r.x{$name}.rpin_{$node}[resistance] = 1e6
    end
  end
end
.endc
.end
