source $::env(PLATFORM_DIR)/pdn.tcl

# VDDL
# pdngen cannot bring a second supply to cell pins, so VDDL gets only its
# global connection here and its wires in vddl.tcl after detailed placement.
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect
