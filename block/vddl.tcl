# VDDL WIRES
# Each row pair that holds low-side cells gets a met2 wire over their VDDL
# bars, from the first to the last of them, read from each instance through
# odb because an MX instance has its bar lower in the pair. A met4 strap
# ties the wires to the VDDL block pin at the bottom edge of the die.
proc vddl_fail { message } {
    puts "VDDL: $message"
    error "VDDL: $message"
}

proc vddl_um { value } {
    return [format %.3f [expr { double($value) / [[ord::get_db_block] getDefUnits] }]]
}

proc vddl_bars { block } {
    set bars {}
    foreach inst [$block getInsts] {
        set iterm [$inst findITerm VDDL]
        if { $iterm eq "NULL" } {
            continue
        }
        set shapes {}
        foreach mpin [[$iterm getMTerm] getMPins] {
            foreach box [$mpin getGeometry] {
                lappend shapes $box
            }
        }
        if { [llength $shapes] != 1 || [[[lindex $shapes 0] getTechLayer] getName] ne "met2" } {
            vddl_fail "[$inst getName]: VDDL is not a single met2 shape"
        }
        set pin [$iterm getBBox]
        set cell [$inst getBBox]
        lappend bars [list [$cell yMin] [$pin xMin] [$pin yMin] [$pin xMax] [$pin yMax] [$inst getName]]
    }
    return $bars
}

proc vddl_wires { bars } {
    set wires {}
    foreach bar [lsort -integer -index 0 $bars] {
        lassign $bar base x1 y1 x2 y2 name
        if { [dict exists $wires $base] } {
            lassign [dict get $wires $base] wx1 wy1 wx2 wy2 first
            if { $y1 != $wy1 || $y2 != $wy2 } {
                vddl_fail "the VDDL bars of $first and $name do not line up in the row pair at y = [vddl_um $base] um"
            }
            dict set wires $base [list [expr { min($x1, $wx1) }] $wy1 [expr { max($x2, $wx2) }] $wy2 $first]
        } else {
            dict set wires $base [list $x1 $y1 $x2 $y2 $name]
        }
    }
    return $wires
}

proc vddl_strap_x { block wires width } {
    set tech [[ord::get_db] getTech]
    set met4 [$tech findLayer met4]
    set pitch [$met4 getPitchX]
    set offset [$met4 getOffsetX]

    # Nearest met4 track two pitches into the lowest wire's first cell
    lassign [dict get $wires [lindex [lsort -integer [dict keys $wires]] 0]] x1
    set target [expr { $x1 + 2 * $pitch }]
    set track [expr { $offset + round(double($target - $offset) / $pitch) * $pitch }]

    set clearance [expr { 2 * [$met4 getSpacing] + $width }]
    set die [$block getDieArea]
    foreach step {0 1 -1 2 -2 3 -3} {
        set x [expr { $track + $step * $pitch }]
        set free [expr { $x - $width / 2 >= [$die xMin] && $x + $width / 2 <= [$die xMax] }]
        foreach net [$block getNets] {
            if { ![$net isSpecial] } {
                continue
            }
            foreach swire [$net getSWires] {
                foreach box [$swire getWires] {
                    if { [$box getTechLayer] ne $met4 } {
                        continue
                    }
                    if { [$box xMax] + $clearance > $x && [$box xMin] - $clearance < $x } {
                        set free 0
                    }
                }
            }
        }
        if { $free } {
            return $x
        }
    }
    vddl_fail "no free met4 track near x = [vddl_um $track] um for the strap"
}

proc draw_vddl { } {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set dbu [$block getDefUnits]
    set bars [vddl_bars $block]
    if { [llength $bars] == 0 } {
        vddl_fail "no instance has a VDDL pin"
    }
    set wires [vddl_wires $bars]

    set net [$block findNet VDDL]
    if { $net eq "NULL" } {
        vddl_fail "no VDDL net; pdn.tcl connects the pins"
    }
    foreach bar $bars {
        set name [lindex $bar 5]
        if { [[[$block findInst $name] findITerm VDDL] getNet] ne $net } {
            vddl_fail "$name: pin VDDL is not on the VDDL net"
        }
    }
    $net setSpecial
    $net setSigType POWER
    foreach iterm [$net getITerms] {
        $iterm setSpecial
    }

    set met2 [$tech findLayer met2]
    set met3 [$tech findLayer met3]
    set met4 [$tech findLayer met4]
    set via2 [$tech findVia M2M3_PR_R]
    set via3 [$tech findVia M3M4_PR]
    set strap_width [expr { round(0.8 * $dbu) }]
    set pad [expr { round(0.3 * $dbu) }]  ;# met3 landing, 0.36 um2 against met3.6
    set x [vddl_strap_x $block $wires $strap_width]

    set swire [odb::dbSWire_create $net ROUTED]
    set top 0
    dict for {base wire} $wires {
        lassign $wire x1 y1 x2 y2
        set x1 [expr { min($x1, $x - $pad) }]
        set x2 [expr { max($x2, $x + $pad) }]
        odb::dbSBox_create $swire $met2 $x1 $y1 $x2 $y2 STRIPE
        set y [expr { ($y1 + $y2) / 2 }]
        odb::dbSBox_create $swire $via2 $x $y STRIPE
        odb::dbSBox_create $swire $met3 [expr { $x - $pad }] [expr { $y - $pad }] \
            [expr { $x + $pad }] [expr { $y + $pad }] STRIPE
        odb::dbSBox_create $swire $via3 $x $y STRIPE
        set top [expr { max($top, $y + $pad) }]
        puts [format "VDDL: wire at y = %.3f um from x = %.3f to %.3f um" \
            [expr { double($y) / $dbu }] [expr { double($x1) / $dbu }] [expr { double($x2) / $dbu }]]
    }

    # Strap and block pin
    set half [expr { $strap_width / 2 }]
    set die [$block getDieArea]
    odb::dbSBox_create $swire $met4 [expr { $x - $half }] [$die yMin] [expr { $x + $half }] $top STRIPE
    set bterm [odb::dbBTerm_create $net VDDL]
    $bterm setIoType INOUT
    $bterm setSigType POWER
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $met4 [expr { $x - $half }] [$die yMin] [expr { $x + $half }] \
        [expr { [$die yMin] + $strap_width }]
    $bpin setPlacementStatus FIRM
    puts [format "VDDL: strap at x = %.3f um, pin at the bottom edge" [expr { double($x) / $dbu }]]
}

draw_vddl
