# decalsize cells

## 1. Template

Every cell is drawn on the template below. The figures are the specification's, held in
src/tech/template.hpp, and each was confirmed against the kit's rule deck as noted after the table.

| item | value |
|---|---|
| site | dcs_site, 0.46 x 2.38 um, CLASS CORE, SYMMETRY Y |
| row | 2.38 um, rows flipped N and FS, sharing rails |
| rails | VGND on met1 centred on y = 0, VPWR on met1 centred on y = 2.38, 0.48 um wide, with li1 rails 0.17 um wide under them |
| signal pins | li1, covering a crossing of x = 0.23 + 0.46 i and y = 0.17 + 0.34 j |
| wells | nwell from y = 1.19 um to 0.19 um past the top edge, and 0.19 um past each side |
| implants | nsdm below and psdm and hvtp above y = 1.19 um, edge to edge in logic cells |
| power clocks | met2 bars 0.28 um wide, PC centred on y = 1.87 um and PCBAR on y = 0.51 um, 0.07 um inside each cell edge |
| devices | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um, W from 0.42 um per finger |
| n diffusion | y from 0.235 um to 0.85 um at most, one finger 0.615 um at most |
| p diffusion | y from 1.37 um to 2.145 um at most, one finger 0.775 um at most |
| vertical stack | an n and a p gate contact share a column only where Wn + Wp <= 0.835 um |
| abutting fingers | two fingers of a row share a diffusion contact only at equal widths |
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
0.25 um that poly.7 asks past the wider gate. Two gate contacts coincide or keep the licon spacing of
0.17 um (licon.2), whatever their nets. A met1 branch keeps the full pad round its mcon where its trunk
lies on the mcon's own track (met1.4). Two shapes of one net that come closer than the spacing overlap
by the least width across the gap, as the notch filling merges them (poly.1a, li.1, met1.1). Where
Wn + Wp exceeds 1.315 um the levels of the widest fingers cross, and each gate contact then keeps its
distance from the n fingers within one slot and the p fingers within two slots of its column.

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
| dcs_cdcal_buf_1 | Y = A, Y_N = !A while PC evaluates, held otherwise | A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N | 10 sites, 4.60 um | 9 sites |

Logic cells carry no taps. A row needs a dcs_tap_1 within 15 um of every cell.

## 3. dcs_cdcal_buf_1

### 3.1 Structure

The cell is the CDCAL buffer of "Low power combinational and sequential logic circuits using clocked
differential cascode adiabatic logic (CDCAL)", section 2.1. Its devices are listed below.

| device | drain | gate | source | bulk | W/L, um |
|---|---|---|---|---|---|
| MN1 | Y_N | A | foot | VNB | 0.42/0.15 |
| MN2 | Y | A_N | foot | VNB | 0.42/0.15 |
| MN3 | foot | PC | PCBAR | VNB | 0.42/0.15 |
| MP1 | Y_N | Y | head | VPB | 0.42/0.15 |
| MP2 | Y | Y_N | head | VPB | 0.42/0.15 |
| MP3 | head | PCBAR | PC | VPB | 0.42/0.15 |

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

### 3.3 Held levels

In hold the outputs float, and an input swap shares the held-high output's charge with the foot node.
The cell states its held levels in signoff's `levels` as 0.70 V for the highest 0 and 0.95 V for the
lowest 1. reports/held-levels.md gives the run they come from.

The specification's rows in signoff/decalsize.limits.toml ask for a held high of 1.10 V and a held low
of 0.35 V from benches/cdcal_hold.sp, with sinusoidal power clocks, 2 fF loads, and a second stage that
must resolve. The unsized start meets them only in part, as reports/held-levels.md shows, and
signoff/pending holds each unmet row until the sizer is built.

## 4. dcs_inv_1

The inverter has one n finger of 0.52 um and one p finger of 0.77 um on a shared poly column, with its
gate contact in the middle band.

## 5. dcs_tap_1

The tap cell holds a p tap under VGND and an n tap in the well under VPWR, each 0.19 um wide so that
abutted taps keep the 0.27 um diffusion spacing. It has no devices, and its schematic has the ports VGND
and VPWR only.
