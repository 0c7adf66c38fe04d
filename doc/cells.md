# decalsize cells

## 1. Template

Every cell is drawn on the template below. The figures are the specification's, held in
src/tech/template.hpp, and each was confirmed against the kit's rule deck as noted after the table.

| item | value |
|---|---|
| site | dcs_site, 0.46 x 2.38 um, CLASS CORE, SYMMETRY Y |
| row | 2.38 um, rows flipped N and FS, sharing rails |
| rails | VGND on met1 centred on y = 0, VPWR on met1 centred on y = 2.38, 0.48 um wide, with li1 rails 0.17 um wide under them |
| signal pins | li1, covering a crossing of x = 0.23 + 0.46 i and y = 0.17 + 0.34 j, with a met1 landing and a met1 lane to a cell edge clear of other nets (reports/layout.md, section 5) |
| clock pins | PC and PCBAR offer the router their met2 bars alone; their li1 and met1 are obstructions in the LEF |
| wells | nwell from y = 1.19 um to 0.19 um past the top edge, and 0.19 um past each side |
| implants | nsdm below and psdm and hvtp above y = 1.19 um, edge to edge in logic cells |
| power clocks | met2 bars 0.28 um wide, PC centred on y = 1.87 um and PCBAR on y = 0.51 um, 0.07 um inside each cell edge |
| devices | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um, W from 0.42 um per finger |
| n diffusion | y from 0.235 um to 0.85 um at most, one finger 0.615 um at most |
| p diffusion | y from 1.37 um to 2.145 um at most, one finger 0.775 um at most |
| vertical stack | an n and a p gate contact share a column only where Wn + Wp <= 0.835 um |
| abutting fingers | two fingers of a row share a diffusion contact only at equal widths |
| bridge | fingers of unequal width on one node join through diffusion across one empty slot, at the narrower width |
| gate contacts | centres 0.275 um over n diffusion and 0.32 um under p diffusion |
| marker | areaid.standardc (81/4) over the whole cell |

The diffusion limits and the well edge passed the kit's KLayout deck and Magic's full rules in the drc
and abutment checks of `signoff run signoff/decalsize.toml` on the three cells below. The vertical stack
is the sum 0.19 + 0.17 + 0.31 + 0.17 + 0.235 um of the 1.91 um between the diffusion limits. The last
term is Magic's rule licon.9 with psdm.5a, poly contact to p diffusion 0.235 um. A generator run that
placed a p gate contact 0.19 um from p diffusion broke it, which confirmed the figure.

The generator keeps five further rules, each found as a drc error of a layout test case and listed in
reports/layout.md, section 4. Fingers of unequal width never abut, because the wider diffusion would run
0.01 um beside the narrower finger's gate against the 0.075 um of poly.4, and a step in it would cut the
0.25 um that poly.7 asks past the wider gate. Such fingers share their node through a bridge instead,
a diffusion of the narrower width across one empty slot, with one diffusion contact on the left side.
Each finger's own diffusion then reaches 0.3 um past its gate at full width, and the step stands
0.47 um from the other gate. Two gate contacts coincide or keep the licon spacing of
0.17 um (licon.2), whatever their nets. A met1 branch keeps the full pad round its mcon where its trunk
lies on the mcon's own track (met1.4). Shapes of one net that merge, directly or through the notch
filling, keep the least width everywhere, judged on each drawn layout (poly.1a, li.1, met1.1). Where
Wn + Wp exceeds 1.315 um the levels of the widest fingers cross, and each gate contact then keeps
licon.14 and licon.9 with psdm.5a from every diffusion near it, as pair clauses of the layout model
(reports/layout.md section 7.3).

The tap cell's implants stop 0.125 um past its taps instead of running to the well edge. Where a tap's
psdm met a logic cell's psdm corner to corner at y = 1.19 um, the abutment check found psdm.1 and psdm.2
faults.

## 2. Cells

The library holds the cells below. Widths come from `decalsize layout`, whose .mag header states the
width found against the lower bound.

| cell | function | ports | width | lower bound |
|---|---|---|---|---|
| dcs_tap_1 | ties the n-well to VPWR and the substrate to VGND | VGND VPWR | 1 site, 0.46 um | fixed |
| dcs_inv_1 | Y = !A | A VGND VNB VPB VPWR Y | 3 sites, 1.38 um | 3 sites |
| dcs_cdcal_buf_1 | Y = A, Y_N = !A while PC evaluates, held otherwise | A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N | 17 sites, 7.82 um | 13 sites |

Logic cells carry no taps. A row needs a dcs_tap_1 within 15 um of every cell.

## 3. dcs_cdcal_buf_1

### 3.1 Structure

The cell is the CDCAL buffer of "Low power combinational and sequential logic circuits using clocked
differential cascode adiabatic logic (CDCAL)", section 2.1. Its devices are listed below.

| device | drain | gate | source | bulk | W/L, um |
|---|---|---|---|---|---|
| MN1 | Y_N | A | foot | VNB | 0.61/0.15, two fingers |
| MN2 | Y | A_N | foot | VNB | 0.61/0.15, two fingers |
| MN3 | foot | PC | PCBAR | VNB | 0.61/0.15, two fingers |
| MP1 | Y_N | Y | head | VPB | 0.70/0.15 |
| MP2 | Y | Y_N | head | VPB | 0.70/0.15 |
| MP3 | head | PCBAR | PC | VPB | 0.77/0.15, three fingers |

The project reads the paper's Fig. 1 connection of the control transistors as follows. PC drives the
gate of MN3, whose source is PCBAR. PCBAR drives the gate of MP3, whose source is PC. Both conduct
while PC is in its upper half and PCBAR in its lower half, which is the evaluate phase. Both are off in
hold, when the outputs float. VPWR and VGND pass through the cell as rails and reach no device.

The paper shows the modified control connection of its Fig. 2 only as a figure. Its reading, and the
bench that shows the difference in gate overdrive, come with dcs_cdcal_inv_m_1, which is not built.

### 3.2 Phase and Liberty view

In Liberty a CDCAL cell is a latch whose enable is PC and whose data is the cell's function. PCBAR is an
input that switches against PC. The Verilog model cells/dcs_cdcal_buf_1.v holds Y and Y_N while PC is
0. signoff's logic check drives the cell with `legal = "(A ^ A_N) & (PC ^ PCBAR)"`.

### 3.3 Sizes

The sizes above are the start of architecture.md section 5.1, from which the sizer begins. They were
chosen so that the extracted routed block reads every cycle at tt and ss at 400 MHz, with the reason
and figure of each in the header of cells/dcs_cdcal_buf_1.cdl. reports/start.md section 4 gives the
candidates evaluated, and its section 5 the larger candidates that read a chain of the cell at 1 GHz
but broke other rows. Its sections 2 and 3 compare the first start, 12 sites wide, with the
all-minimum cell and move each of its groups one step at a time on the extracted layout. The
all-minimum cell is kept as tests/cases/dcs_case_minimum.cdl. No sizing run of
reports/size-dcs_cdcal_buf_1.md has written a tuned cell, so the committed cell is the start.

### 3.4 Held levels

In hold the outputs float, and an input swap shares the held-high output's charge with the foot node.
The cell states its held levels in signoff's `levels` as 0.65 V for the highest 0 and 1.15 V for the
lowest 1. reports/held-levels.md gives the run they come from.

The specification's rows in signoff/decalsize.limits.toml ask for a held high of 1.10 V and a held low
of 0.35 V from benches/cdcal_hold.sp, with sinusoidal power clocks, 2 fF loads, a second stage that
must resolve, and A and A_N from rail-to-rail sources. Each row holds one corner and one frequency.
With those inputs the start meets every 400 MHz row at tt, and at ss every one but the held high,
1.089 V. The rows that it misses stand in signoff/pending. When A and A_N come from another
dcs_cdcal_buf_1, as in every stage of a pipeline but the first, the held low at tt at 400 MHz is over
the 0.35 V row. The datasheet, section 5, gives that level and the loads with which the held levels
hold.

At the end of an evaluate the low output follows PCBAR up until MN3 turns off, near 0.4 V, and the
input swap in hold pulls it down through the gate of MN1 or MN2 and the wiring. That pull moves with
the wiring that z3 draws, so every new layout of the cell must be run through the bench again.
reports/start.md section 3 shows two layouts of nearby sizes whose held low rose to 0.37 V.

## 4. dcs_inv_1

The inverter has one n finger of 0.52 um and one p finger of 0.77 um on a shared poly column, with its
gate contact in the middle band.

## 5. dcs_tap_1

The tap cell holds a p tap under VGND and an n tap in the well under VPWR, each 0.19 um wide so that
abutted taps keep the 0.27 um diffusion spacing. It has no devices, and its schematic has the ports VGND
and VPWR only.

## 6. Sleep

### 6.1 Parkings

A block sleeps with VPWR and VPB at vdd and VGND and VNB at 0 V, and parks its power clocks. Each
parking below sets the PC and PCBAR pins of a dcs_cdcal_buf_1.

| parking | PC pin | PCBAR pin | state of the cell |
|---|---|---|---|
| E | vdd | 0 V | evaluates, outputs driven from its inputs |
| H | 0 V | vdd | holds, outputs floating |
| Z | 0 V | 0 V | both control devices off, every output settled near 0 V |

A block parked with pc high and pcbar low holds both E and H. Its cells with the PC pin on pc sit in
E, and those with the PC pin on pcbar sit in H.

### 6.2 Sleep parking of a block

A block should sleep in parking Z. At tt a dcs_cdcal_buf_1 in Z leaks 2.5e-3 times its figure in E
with inputs at the rails, and 7.7e-9 times that of an E stage driven by an H stage. A block enters Z
when pc falls at the end of an evaluate and pcbar stays at 0 V. In Z the outputs of every
dcs_cdcal_buf_1 settle at 3.2 to 5.4 mV and its head node at 0.24 V, so no stage drives another from a
floating level. A stage's power then comes from VPB alone, into its n-well, as PC and PCBAR sit at 0 V
and VPWR reaches no device, and it draws 7.27 to 7.37 fW whatever it holds.

A block parked with pc high and pcbar low wastes far more. Its H stages float at levels between the
rails, 1.71 V and 0.60 V in one state at the end of the settling transient. Inputs at those levels turn
on both pull-down branches of the E stage that they drive, and a dcs_inv_1 on the output at 0.60 V
conducts from VPWR to VGND.

The table below gives the leakage of one cell, the sum of V I over its own supplies. Each figure is
the mean over the states named, and each state's figure comes from the gmin pair of architecture.md
section 6, from 1e-17 and 1e-18 down. No figure is withheld.

| cell and parking | inputs | states | leakage |
|---|---|---|---|
| dcs_cdcal_buf_1, Z | from an identical Z-parked stage | held 0 and 1, with stage 1 holding 0 and 1 | 7.344 fW |
| dcs_cdcal_buf_1, Z | at the rails | held 0 and 1, A 0 and 1 | 7.369 fW |
| dcs_cdcal_buf_1, E | at the rails | A 0 and 1 | 2.958 pW |
| dcs_cdcal_buf_1, H | at the rails | held 0 and 1, A 0 and 1 | 7.853 pW |
| dcs_cdcal_buf_1, E | from an H-parked stage | the four states of stage 1 | 0.956 uW |
| dcs_inv_1 | at the rails | A 0 and 1 | 1.372 pW |
| dcs_inv_1 | from the Y of a Z-parked stage | as the first row | 0.132 pW |
| dcs_inv_1 | from the Y of an H-parked stage | as the fifth row | 0.279 uW |

The driven E stage draws 1.06 to 1.39 uW in three states and 11.5 pW in the fourth, where stage 1
holds 0.77 V and 0.12 V. A dcs_inv_1 on the Y of an H stage draws 1.8 pW where Y holds 1.67 V and
0.56 uW where it holds 0.60 V.

tests/sleep_currents.py, a stage of .ci/run, rebuilds the parking E figure from the devices' own
terminal currents. It agreed with the sum over the supplies within 1.1e-4 on the run below.

All figures come from benches/sleep_leakage.sp and benches/sleep_leakage.py in
`signoff run signoff/decalsize.toml` at tt 1.80 V 25 C, on the extracted cells of the start of
dcs_cdcal_buf_1, c6, at the commit that holds this text. The sizer's objective is the first row,
printed as sleep_leakage.buffer_leakage_z_w. At ss 1.60 V 100 C the bench gives no figure yet
(plan:row:sleep_leakage_ss in signoff/pending).

### 6.3 Waking from Z

The power clocks resume from 0 V. In the first evaluate every stage after the first sees both rails of
its input pair near 0 V, an input that the cell's `legal` condition excludes, so its outputs are not
data. The first
stage reads the block's inputs, which are driven, and holds valid data after its first evaluate.
Stage k holds valid data from its k-th evaluate on, so a pipeline flushes one stage a cycle and a
pipeline of n stages gives valid outputs after n evaluates. The routed block's bench,
benches/block_function.sp, parks both clocks at 0 V for four cycles and starts them again. At tt, with
the cell views of commit 3f0705c, and again with the views that the discrete model draws, its q
followed d from s1's first evaluate after waking, two cycles on (doc/block.md, reports/block.md).
