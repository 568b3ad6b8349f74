# LOW-SIDE CELLS
# The low-side cells are placed side by side on the first row pair, right of
# the endcap, and fixed before the taps go in, so that one short VDDL wire
# serves them all.
set block [ord::get_db_block]
set core [$block getCoreArea]
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set x [expr { [$core xMin] + $site_width }]
set low_side {}
foreach inst [$block getInsts] {
    if { [[$inst getMaster] findMTerm VDDL] ne "NULL" } {
        lappend low_side [list [$inst getName] $inst]
    }
}
foreach entry [lsort -index 0 $low_side] {
    set inst [lindex $entry 1]
    $inst setOrient R0
    $inst setLocation $x [$core yMin]
    $inst setPlacementStatus FIRM
    set x [expr { $x + [[$inst getMaster] getWidth] }]
}

# TAPS AND ENDCAPS
# tap_dw also ends every row, because the side well of a low-side cell is
# narrower than nwell.1 without a neighbour.
tapcell -distance 14 -tapcell_master tap_dw -endcap_master tap_dw
