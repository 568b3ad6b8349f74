* inv_lv_x1 switching point
Xdut a y vddl vpwr 0 inv_lv_x1
Vddl vddl 0 {vddl}
Vpwr vpwr 0 {vdd}
Va a 0 0

.dc Va 0 {vddl} {vddl/1000}
.meas dc switch_point_v find v(a) when v(y)=v(a)
.end
