* lsup_x1 up-shifter from VDDL to VPWR, Wilson current mirror with a VDDL-off clamp
.subckt lsup_x1 A X VDDL VPWR VGND
* INPUT INVERTER ON VDDL
XMN0 ab A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0 ab A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* PULL-DOWNS
XMN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
XMN2 n2 ab VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* WILSON MIRROR
XMP1 n1 n3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMP2 n3 n3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 n2 n1 n3 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* VDDL-OFF DETECTOR
XMN6 VPWR VPWR src VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMP7 det VDDL src VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=2
XMN7 det VDDL VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* OUTPUT, X = !(ob | det)
XMN3 ob n2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP4 ob n2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 X ob VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN5 X det VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP5 mid det VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP6 X ob mid VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
