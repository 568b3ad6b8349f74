# SUPPLIES FIRST
# pdngen's global connection skips instances marked dont_touch, so their
# supply pins are joined here before the marks.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect

# LOW-SIDE INSTANCES AND NETS
# No repair step may buffer, size or move a cell of ours or the nets on its
# pins, so that no kit cell lands on a 0.5 V net.
foreach inst [get_cells *] {
    if { [lsearch -exact {inv_lv_x1 lsup_x1 isolo_x1} [get_property $inst ref_name]] < 0 } {
        continue
    }
    set_dont_touch $inst
    foreach pin [get_pins -of_objects $inst] {
        set net [get_nets -quiet -of_objects $pin]
        if { $net ne "" } {
            set_dont_touch $net
        }
    }
}
