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
* Sizes      the start of architecture.md section 5.1, chosen so that the
*            extracted routed block reads every cycle at tt and ss at
*            400 MHz and the sleep bench gives every figure of section 6.
*            The first start (pulldown 0.52 um, foot 0.61 um, latch
*            0.70 um, head two fingers of 0.70 um, 12 sites) met the hold
*            bench's 400 MHz rows, but in the block it misread 7 of 16
*            cycles at ss. There a stage whose inputs come from another
*            stage's held levels could not flip its latch within the
*            evaluate. Each size below was set by evaluating the candidate
*            with decalsize size (reports/start.md, section 4). The start
*            holds the high at ss at 400 MHz at 1.089 V, under the 1.10 V
*            row, and fails signoff's logic items after one or two input
*            swaps in one hold, which the sizer's repair phase of section
*            5.1 takes up.
*   pulldown MN1, MN2 two fingers of 0.61 um, the widest n finger. One
*            finger of 0.61 um misread 3 cycles at ss. Two of 0.52 um, with
*            the latch at 0.70 um, held the low at tt at 0.357 V, over the
*            0.35 V row, and left two chain figures of parking E without an
*            agreeing gmin pair.
*   foot     MN3 two fingers of 0.61 um. One finger misread 9 cycles at ss,
*            and two of 0.52 um misread 3.
*   latch    MP1, MP2 0.70 um. At 0.77 um with the pulldown at 2x0.52 um,
*            parking H with a held 0 and A high settled at 1.36 V on Y_N,
*            a level that has no operating point at gmin 1e-17, so section
*            6 gives no parking H figure. Two fingers hold the old state
*            against the pull-down. With one finger each of pulldown and
*            foot at 0.61 um they misread 4 cycles at tt and 8 at ss.
*   head     MP3 three fingers of 0.77 um. Three of 0.70 um left the least
*            stage level at ss at 1.160 V, under the 1.20 V row, and four
*            of 0.70 um misread 2 cycles at ss.
*            The all-minimum cell is tests/cases/dcs_case_minimum.cdl.
*
*.GROUP pulldown  MN1 MN2
*.GROUP foot      MN3
*.GROUP latch     MP1 MP2
*.GROUP head      MP3
.SUBCKT dcs_cdcal_buf_1 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I PC:I PCBAR:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=1
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=1
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=3
.ENDS
