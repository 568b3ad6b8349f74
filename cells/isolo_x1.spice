* isolo_x1 clamp-to-zero isolation cell on VDDL, X = A & !SLEEP, A at VPWR levels
.subckt isolo_x1 A SLEEP X VDDL VPWR VGND
* SLEEP INVERTER
XMN0 sb SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMP0 sb SLEEP VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* NAND2 OF A AND SB
* A takes 1.8 V on its gates. XMN2 breaks the only path through the A stack.
XMN1 m A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMN2 n1 sb m VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMP1 n1 A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 n1 sb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT INVERTER AS INV_LV_X1
XMN3 X n1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMN4 X n1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15
XMP3 X n1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
