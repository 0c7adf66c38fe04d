* ======================================================================
* dcs_tap_1.cdl
* Well and substrate tap
* ======================================================================
*
* Function   none; ties the n-well to VPWR and the substrate to VGND
* Ports      VGND, VPWR  supply rails
* Structure  no devices: the layout's n and p taps are wires to netgen,
*            so the well (VPB of the logic cells) is VPWR and the
*            substrate (VNB) is VGND.
*
.SUBCKT dcs_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS
