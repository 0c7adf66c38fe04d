* ======================================================================
* dcs_cdcal_buf_1.cdl
* CDCAL buffer with dual-rail outputs
* ======================================================================
*
* Function   Y = A, Y_N = !A, evaluated while PC is in its upper half and
*            PCBAR in its lower half; Y and Y_N float and hold in the other
*            half-cycle. A and A_N are complementary and may swap in hold.
* Ports      A, A_N      dual-rail data inputs
*            PC, PCBAR   power clocks, vdd/2 (1 +/- sin 2 pi f t)
*            Y, Y_N      dual-rail outputs, driven from PC and PCBAR only
*            VPB, VNB    n-well and substrate bias (VPWR and VGND)
*            VPWR, VGND  rails of the template; no device of this cell uses them
* Structure  MN1/MN2 pull Y_N/Y down to the internal node foot, MN3 joins
*            foot to PCBAR; MP1/MP2 cross-couple Y_N/Y up from the internal
*            node head, MP3 joins head to PC.
* Control    Fig. 1 connection of "Low power combinational and sequential
*            logic circuits using clocked differential cascode adiabatic
*            logic (CDCAL)", section 2.1: PC drives the gate of MN3 (source
*            PCBAR) and PCBAR drives the gate of MP3 (source PC). Both
*            conduct while PC - PCBAR exceeds their threshold (evaluate) and
*            both are off while PC is low and PCBAR high (hold).
* Sizes      the start of architecture.md section 5.1, from a first
*            analysis of the circuit. Each group was moved one step from
*            these sizes, one at a time, and the extracted cell run through
*            benches/cdcal_hold.sp at 400 MHz (reports/start.md, section 3).
*   head     MP3 0.70 um, two fingers. MP3 carries the charge of the
*            evaluating output from PC, and at ss a narrow one leaves the
*            output short of PC when PC turns back. One finger holds the
*            high at 1.075 V at ss, under the 1.10 V row; two hold 1.207 V.
*   latch    MP1, MP2 0.70 um. At 0.55 um the layout holds the low at
*            0.374 V at tt, over the 0.35 V row; at 0.70 um 0.322 V.
*   foot     MN3 0.61 um, the widest single n finger. At 0.52 um the
*            layout holds the low at 0.369 V at tt, over the row.
*   pulldown MN1, MN2 0.52 um. At 0.42 um the low holds at 0.335 V at tt,
*            15 mV inside the row, and the second stage's least swing at
*            ss falls from 1.074 V to 1.006 V.
*            The all-minimum cell is tests/cases/dcs_case_minimum.cdl.
*
*.GROUP pulldown  MN1 MN2
*.GROUP foot      MN3
*.GROUP latch     MP1 MP2
*.GROUP head      MP3
.SUBCKT dcs_cdcal_buf_1 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I PC:I PCBAR:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=1
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=1
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=1
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=2
.ENDS
