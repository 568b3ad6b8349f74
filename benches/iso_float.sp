* isolo_x1 output and supply current with SLEEP asserted and A swept from 0 V to VPWR
Xdut a sleep x vddl vpwr 0 isolo_x1

* SUPPLIES
* SLEEP has a source of its own, so that Vddl and Vpwr carry the cell's supply current alone.
Vddl vddl 0 {vddl}
Vpwr vpwr 0 {vdd}
Vsleep sleep 0 {vddl}
Va a 0 0

* FIGURES
Bx_frac x_frac 0 v=v(x)/{vddl}
Bsupply supply 0 v=-(i(Vddl)+i(Vpwr))*1e9

* The default gmin of 1e-12 S draws a few pA per junction at 1.8 V, so it is lowered as in
* the characteriser.
.option gmin=1e-15

* SWEEP OF A
* No device current grows faster than e-fold per kT/q (25.7 mV at 25 C). With a 1 mV step
* a current peak between two points is at most 0.5 mV from one of them and so at most 2%
* above it.
.dc Va 0 {vdd} 1m
.meas dc isolo_x_frac max v(x_frac)
.meas dc isolo_supply_na max v(supply)
.end
