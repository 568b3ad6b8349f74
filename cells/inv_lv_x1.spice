* written by python3 characterise/vtc_sizing.py --schematic cells/inv_lv_x1.spice
.subckt inv_lv_x1 A Y VDDL VPWR VGND
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMP0 Y A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
