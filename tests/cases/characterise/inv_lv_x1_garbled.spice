* inv_lv_x1, extracted by Magic
.subckt inv_lv_x1 A Y VDDL VPWR VGND
X0 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2856 pd=2.6 as=0.1581 ps=1.33 w=1.02 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_l&%t ad=0.15Q1 pd=1.33 as=0.2856 ps=2.6 w=1.0
#@@~ VDDL pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VDDL 9.26
