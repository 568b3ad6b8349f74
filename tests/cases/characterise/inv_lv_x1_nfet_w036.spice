* inv_lv_x1 with its nfet fingers at w=0.36, which no lvt model bin of the kit covers
.subckt inv_lv_x1 A Y VDDL VPWR VGND
X0 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2856 pd=2.6 as=0.1581 ps=1.33 w=0.36 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1581 pd=1.33 as=0.2856 ps=2.6 w=0.36 l=0.15
X2 Y A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VDDL 9.268e-17
Cw1 A VGND 4.3321e-16
Cw2 A VPWR 2.372e-17
Cw3 A Y 5.446e-17
Cw4 VDDL VGND 7.8786e-16
Cw5 VDDL VPWR 2.5502e-16
Cw6 VDDL Y 4.577e-17
Cw7 VGND VPWR 9.1187e-16
Cw8 VGND Y 1.7567e-16
Cw9 VPWR Y 1.505e-17
.ends inv_lv_x1
