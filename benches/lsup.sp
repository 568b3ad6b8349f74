* lsup_x1 levels, delays and static power
Xdrive in a vddl_drive vpwr_drive 0 inv_lv_x1
Xdut a x vddl vpwr 0 lsup_x1
Cload x 0 10f

* SUPPLIES
* The driver has its own sources, so that Vddl and Vpwr carry lsup_x1 alone.
Vddl vddl 0 {vddl}
Vpwr vpwr 0 {vdd}
Vddl_drive vddl_drive 0 {vddl}
Vpwr_drive vpwr_drive 0 {vdd}

* INPUT
* A low to 10 us, high to 20 us, low to 30 us
Vstep step 0 pwl(0 1 10u 1 10.001u 0 20u 0 20.001u 1)
Bin in 0 v={vddl}*v(step)

* SUPPLY POWER OF LSUP_X1 IN NW
Bpower power 0 v=-(v(vpwr)*i(Vpwr)+v(vddl)*i(Vddl))*1e9

* The default gmin of 1e-12 S draws a few pA per junction at 1.8 V, a sizeable part of
* the leakage, so it is lowered as in the characteriser.
.option gmin=1e-15

* STATIC POWER
* Taken from operating points, because the supply power of the mirror is still falling
* at the end of a 10 us state (0.51 nW against 0.37 nW settled, A high at tt).
.meas dc leak_high_nw find v(power) at=0
.meas dc leak_low_nw find v(power) at=1

* LEVELS BEFORE EACH INPUT EDGE
* A step above 2 ns moves the delays by more than 1%.
.tran 0.1n 30u 0 2n
.meas tran x_high avg v(x) from=19u to=19.9u
.meas tran x_low avg v(x) from=29u to=29.9u
.meas tran x_high_frac param='x_high/vdd'
.meas tran x_low_frac param='x_low/vdd'

* DELAYS
.meas tran delay_rise trig v(a) val={vddl/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran delay_fall trig v(a) val={vddl/2} fall=1 targ v(x) val={vdd/2} fall=1
.meas tran delay_rise_ns param='delay_rise*1e9'
.meas tran delay_fall_ns param='delay_fall*1e9'

* In batch mode ngspice drops the measures of a .dc that stands beside a .tran, so the
* sweep is run from here. The .tran runs after it.
.control
dc Vstep 0 1 1
.endc
.end
