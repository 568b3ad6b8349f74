[tap_dw]
physical = true

[inv_lv_x1]
pins = {A = "VDDL", Y = "VDDL"}
outputs = {Y = "!A"}
slews_ns = [5, 85]
loads_ff = [0.5, 3.2]

# No such cell is drawn: clamp_x1 only gives the arc tests a second input.
[clamp_x1]
pins = {A = "VDDL", SLEEP = "VPWR", X = "VDDL"}
outputs = {X = "A&!SLEEP"}
slews_ns = [5, 85]
loads_ff = [0.5, 3.2]

# shift_x1 stands for lsup_x1 with the same index points as the cases above.
[shift_x1]
pins = {A = "VDDL", X = "VPWR"}
outputs = {X = "A"}
slews_ns = [5, 85]
loads_ff = [0.5, 3.2]

# iso_x1 stands for isolo_x1 with the same index points as the cases above.
[iso_x1]
pins = {A = "VPWR", SLEEP = "VDDL", X = "VDDL"}
outputs = {X = "A & !SLEEP"}
isolation_enable = "SLEEP"
slews_ns = [5, 85]
loads_ff = [0.5, 3.2]
