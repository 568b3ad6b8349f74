* tap_dw supply current
Xtap vpwr 0 tap_dw
Vpwr vpwr 0 {vdd}

.control
op
let tap_leak_na = 0 - i(Vpwr) * 1e9
print tap_leak_na
.endc
.end
