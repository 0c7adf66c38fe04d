* ======================================================================
* garbled.cdl
* Test input: a device line cut short
* ======================================================================
.SUBCKT garbled A VGND VNB VPB VPWR Y
XMN Y A VGND
.ENDS
