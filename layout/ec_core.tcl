set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
drc off
catch {crashbackups stop}

# RULES AND PITCHES (um)
set pitch 0.7           ;# metal3 track pitch
set track 0.2           ;# metal3 track width
set pad_size 0.3        ;# via pads and metal4 risers
set stub 0.2            ;# metal2 drops from the device contacts
set finger_gap 0.3      ;# active to active inside a group
set group_gap 0.8
set well_gap 2.6        ;# nwell to nwell on another net
set margin 3.4          ;# cell edge to the first finger
set link_gap 0.0        ;# between two chain stages, whose rings sit 1.2 apart

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pad {layer x y} {
    set half [expr {$::pad_size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y} {
    set half [expr {$::track / 2.0}]
    set end [expr {$::pad_size / 2.0}]
    rect $layer [expr {min($x1, $x2) - $end}] [expr {$y - $half}] [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::pad_size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A via onto a track, as wide as the track across it, so that two vias close together on
# one track leave no notch. Its ends along the track and the riser give the endcaps.
proc track_via {via x y} {
    set half [expr {$::track / 2.0}]
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
}

# A metal2 drop from a device contact at y_from to the via on its track at y_to.
proc drop {x from to} {
    set end [expr {$to > $from ? $to + 0.15 : $to - 0.15}]
    rect metal2 [expr {$x - $::stub / 2.0}] $from [expr {$x + $::stub / 2.0}] $end
    track_via via2 $x $to
}

# The same in metal4, for the upper row of a compact cell, so that its drops never meet the
# metal2 drops of the row below in the channel they share.
proc drop4 {x from to} {
    set away [expr {$to > $from ? 1 : -1}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.15}] [expr {$from - 0.15 * $away}] [expr {$x + 0.15}] [expr {$from + 0.35 * $away}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$from - 0.1}] [expr {$x + 0.1}] [expr {$from + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$from - 0.1}] [expr {$x + 0.1}] [expr {$from + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$from - 0.15 * $away}] [expr {$x + 0.1}] [expr {$to + 0.15 * $away}]
    track_via via3 $x $to
}

proc port_label {name x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c metal3
    select area label
    port make
    select clear
}

# SIZES
# W, L and fingers come from the LVS netlists of the schematics, so a resized cell is redrawn
# by rerunning. Every device must be in the cell's table with the same type and nets, since the
# floorplan places devices by name.
proc read_sizes {cell devices} {
    set file [open [file join $::root build lvs $cell.spice]]
    set sizes [dict create]
    foreach line [split [read $file] \n] {
        if {![regexp -nocase {^X(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np])mos\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=([0-9]+)\s+m=([0-9]+)} \
                $line -> name drain gate source type w l ng m]} {
            continue
        }
        if {![dict exists $devices $name]} { error "$cell: $name is not in the floorplan" }
        if {[list $type $drain $gate $source] ne [dict get $devices $name]} {
            error "$cell: $name is $type $drain $gate $source, the floorplan has [dict get $devices $name]"
        }
        if {$m != 1} { error "$cell: $name has m=$m, only fingers are drawn" }
        # Each finger is drawn as W over ng, which must fall on the 10 nm grid to match.
        if {abs(fmod($w * 100.0 / $ng + 1e-6, 1.0)) > 1e-4} {
            error "$cell: $name has fingers of [expr {double($w) / $ng}] um, off the 10 nm grid"
        }
        dict set sizes $name [list $w $l $ng]
    }
    close $file
    foreach name [dict keys $devices] {
        if {![dict exists $sizes $name]} { error "$cell: no $name in $cell.spice" }
    }
    return $sizes
}

# DEVICE CELLS
# Gate contacts on one side only (down or up), so that drains and sources leave on the other.
set made [dict create]
proc device_cell {type w l fingers side} {
    set key $type/$w/$l/$fingers/$side
    if {![dict exists $::made $key]} {
        # No source or drain vias from the generator: each strip gets its own via beyond
        # the end of the diffusion, which keeps metal2 away from the gate contact's via
        # and from the side of the gate.
        if {$side eq "down"} {
            set contacts {topc 0 botc 1 viasrc 0 viadrn 0}
        } else {
            set contacts {topc 1 botc 0 viasrc 0 viadrn 0}
        }
        set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
        dict set ::made $key [magic::gencell_makecell $generator w $w l $l nf $fingers m 1 guard 0 {*}$contacts]
    }
    return [dict get $::made $key]
}

# UNITS
# A group is {kind device ...}. cc interleaves two devices ABBA, row keeps the listed order,
# halves puts each device whole between dummies, all three with a dummy at each end; plain has
# no dummies; island sits in a well of its own, tied to the net named last.
# A unit of two or more fingers shares its inner diffusions and
# puts the drain in the middle: {device type w l fingers outer inner gate}. With mirror, every
# second single-finger unit of a cc group is turned round, so that neighbours face each other
# with the same net.
proc group_units {group devices sizes {mirror 0}} {
    set kind [lindex $group 0]
    set names [lrange $group 1 end]
    if {$kind eq "island"} {
        set names [lrange $group 1 end-1]
    }
    set order {}
    if {$kind eq "cc"} {
        lassign $names first second
        set count [lindex [dict get $sizes $first] 2]
        set per [expr {$count % 2 == 0 && $count >= 4 ? 2 : 1}]
        for {set index 0} {$index < 2 * $count / $per} {incr index} {
            lappend order [list [expr {$index % 4 == 0 || $index % 4 == 3 ? $first : $second}] $per]
        }
    } elseif {$kind eq "row"} {
        foreach name $names {
            for {set index 0} {$index < [lindex [dict get $sizes $name] 2]} {incr index} {
                lappend order [list $name 1]
            }
        }
    } elseif {$kind eq "halves"} {
        foreach name $names {
            lappend order [list $name [lindex [dict get $sizes $name] 2]] {dummy 1}
        }
        set order [lrange $order 0 end-1]
    } else {
        foreach name $names {
            lappend order [list $name [lindex [dict get $sizes $name] 2]]
        }
    }
    set units {}
    foreach entry $order index [lsearch -all $order *] {
        lassign $entry name per
        if {$name eq "dummy"} {
            lappend units dummy
            continue
        }
        lassign [dict get $sizes $name] w l count
        lassign [dict get $devices $name] type drain gate source
        set finger [expr {double($w) / $count}]
        if {$per == 1 && $mirror && $kind eq "cc" && $index % 2 == 1} {
            lappend units [list $name $type $finger $l 1 $source $drain $gate]
        } elseif {$per == 1} {
            lappend units [list $name $type $finger $l 1 $drain $source $gate]
        } else {
            lappend units [list $name $type $finger $l $per $source $drain $gate]
        }
    }
    if {$kind in {cc row halves}} {
        lassign [lindex $units 0] name type w l
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        set dummy [list dummy $type $w $l 1 $rail $rail $rail]
        set units [list $dummy {*}[lmap unit $units {expr {$unit eq "dummy" ? $dummy : $unit}}] $dummy]
    }
    return $units
}

proc finger_pitch {l} { return [expr {$l + 0.38}] }
proc half_width {l fingers} { return [expr {$fingers * [finger_pitch $l] / 2.0 + 0.15}] }

# Unit centres along a row from x0. Returns {units islands main_end end}.
proc place_row {groups devices sizes x0 {mirror 0}} {
    set cursor $x0
    set placed {}
    set islands {}
    set main_end $x0
    foreach group $groups {
        if {[lindex $group 0] eq "island"} {
            set cursor [expr {$cursor - $::group_gap + $::well_gap + 3.2}]
            set start $cursor
        }
        foreach unit [group_units $group $devices $sizes $mirror] {
            set half [half_width [lindex $unit 3] [lindex $unit 4]]
            set centre [expr {$cursor + $half}]
            lappend placed [list $centre {*}$unit]
            set cursor [expr {$centre + $half + $::finger_gap}]
        }
        if {[lindex $group 0] eq "island"} {
            lappend islands [list $start [expr {$cursor - $::finger_gap}] [lindex $group end]]
        } else {
            set main_end [expr {$cursor - $::finger_gap}]
        }
        set cursor [expr {$cursor - $::finger_gap + $::group_gap}]
    }
    return [list $placed $islands $main_end [expr {$cursor - $::group_gap}]]
}

# FRAME
# A cell is a stack of bands from the bottom: {channel NAME NETS}, {row TYPE SIDE GROUPS SD GATE
# ?right?} (SIDE is where the gate contacts are, right aligns the row's end with the longest
# row), {well} and {endwell} around the PMOS rows, and {bar}, a substrate tap across the cell.
# Nets whose tracks never overlap may share one, written a|b, and a track written - stays empty.
# Each band gets its height here, so that cells drawn from one stack and one set of row widths
# share the heights of their tracks, and the bias and supply tracks of chain stages line up.
proc frame {stack widths} {
    global pitch
    set frame [dict create ptap_bottom 0.6]
    set y 1.1
    foreach band $stack index [lsearch -all $stack *] {
        switch [lindex $band 0] {
            channel {
                set y [expr {$y + 0.5}]
                dict set frame [lindex $band 1] $y
                set y [expr {$y + ([llength [lindex $band 2]] - 1) * $pitch + 0.5}]
            }
            row {
                set y [expr {$y + 0.3}]
                set wide [lindex $widths $index]
                dict set frame wide$index $wide
                if {[lindex $band 2] eq "down"} {
                    dict set frame row$index [expr {$y + 0.37 + $wide}]
                } else {
                    dict set frame row$index $y
                }
                set y [expr {$y + 0.37 + $wide + 0.3}]
            }
            bar {
                set y [expr {$y + 0.55}]
                dict set frame pbar $y
                set y [expr {$y + 0.55}]
            }
            well {
                set y [expr {$y + 0.3}]
                dict set frame ntap_bottom $y
                set y [expr {$y + 1.0}]
            }
            endwell {
                set y [expr {$y + 0.7}]
                dict set frame ntap_top $y
                set y [expr {$y + 0.5}]
            }
        }
    }
    dict set frame ptap_top [expr {$y + 0.5}]
    return $frame
}

# Widest finger of each row band, over every cell drawn from the stack.
proc row_widths {stack devices size_list} {
    set widths {}
    foreach band $stack {
        set wide 0
        if {[lindex $band 0] eq "row"} {
            foreach sizes $size_list {
                foreach group [lindex $band 3] {
                    foreach unit [group_units $group $devices $sizes] {
                        set wide [expr {max($wide, [lindex $unit 2])}]
                    }
                }
            }
        }
        lappend widths $wide
    }
    return $widths
}

proc channel_nets {stack channel} {
    foreach band $stack {
        if {[lindex $band 0] eq "channel" && [lindex $band 1] eq $channel} {
            return [lindex $band 2]
        }
    }
    error "no channel $channel"
}

proc track_index {stack channel net} {
    set index 0
    foreach slot [channel_nets $stack $channel] {
        if {$net in [split $slot |]} { return $index }
        incr index
    }
    return -1
}

proc track_y {frame stack channel net} {
    set index [track_index $stack $channel $net]
    if {$index < 0} { error "net $net has no track in channel $channel" }
    set y [expr {[dict get $frame $channel] + $index * $::pitch}]
    if {[dict exists $frame lift $channel] && $net ni [dict get $frame lift $channel]} {
        set y [expr {$y + [lindex [dict get $frame lift $channel] 0]}]
    }
    return $y
}

# TAP RINGS
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    foreach y [list $y1 $y2] {
        rect $diffusion [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        rect $contact [expr {$x1 - 0.08}] [expr {$y - 0.08}] [expr {$x2 + 0.08}] [expr {$y + 0.08}]
        rect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
    foreach x [list $x1 $x2] {
        rect $diffusion [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.5}] [expr {$x + 0.08}] [expr {$y2 - 0.5}]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
}

# A metal2 drop from a ring's metal1 to a track.
proc ring_pin {x ring_y track_y} {
    pad via1 $x $ring_y
    drop $x $ring_y $track_y
}

# Risers and metal4 drops are {x y1 y2}.
proc clear_of {x y1 y2 others gap} {
    foreach other $others {
        lassign $other other_x other_y1 other_y2
        if {abs($other_x - $x) < $gap && min($y1, $y2) < max($other_y1, $other_y2) + 0.5
                && max($y1, $y2) > min($other_y1, $other_y2) - 0.5} {
            return 0
        }
    }
    return 1
}

proc option {options key default} {
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
}

# CELL
# Draws one cell from its stack: device rows, metal2 drops to the channel tracks, metal4
# risers between channels and the tap rings. Nets in global run across the whole cell at
# the channel named; ends takes a net's track in a channel to the left (l) or right (r) edge.
# The options of a compact cell:
#   ties     diode-connected devices join gate and drain in metal2 on the spot; per row type,
#            the drop kept is the drain's (sd) or the gate's (gate)
#   rails    per row type, the net whose strips run in metal1 to the tap on their side
#   local    nets that only join neighbouring strips, with metal1 bridges and no track
#   mirror   turn every second single-finger unit of a cc group round
#   start    the left end of the NMOS rows, nearer the edge than the well may come
proc draw_cell {name devices sizes stack frame global ends {options {}}} {
    global margin
    set ties [option $options ties {}]
    set rails [option $options rails {}]
    set local [option $options local {}]
    set compact [expr {[dict size $options] > 0}]
    set start [option $options start $margin]

    set placed {}
    set widest 0
    foreach band $stack index [lsearch -all $stack *] {
        if {[lindex $band 0] ne "row"} { continue }
        lassign $band kind type side groups sd gate_channel align
        set x0 [expr {$type eq "p" ? $margin : $start}]
        set row [place_row $groups $devices $sizes $x0 [option $options mirror 0]]
        lappend placed [list $index $type $side $sd $gate_channel $align {*}$row]
        set widest [expr {max($widest, [lindex $row 3])}]
    }
    set right [expr {$widest + $margin}]
    set rows {}
    set p_start $right
    set p_end 0
    set islands {}
    foreach row $placed {
        lassign $row index type side sd gate_channel align units row_islands main_end end
        set shift [expr {$align eq "right" ? $widest - $end : 0}]
        set units [lmap unit $units {lreplace $unit 0 0 [expr {[lindex $unit 0] + $shift}]}]
        lappend rows [list $index $type $side $sd $gate_channel $units]
        if {$type eq "p"} {
            set p_start [expr {min($p_start, $margin + $shift)}]
            set p_end [expr {max($p_end, $main_end + $shift)}]
            foreach island $row_islands {
                lassign $island island_start island_end net
                lappend islands [list [expr {$island_start + $shift}] [expr {$island_end + $shift}] $net]
            }
        }
    }

    # A compact cell whose fingers are shorter than the frame's lifts the local tracks of a
    # gate channel by the difference, to keep their drops short. Only a channel whose local
    # tracks all lie nearer the row than its global ones is lifted, since a lifted track must
    # not pass a global one.
    if {$compact} {
        foreach row $rows {
            lassign $row index type side sd gate_channel units
            set wide [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 3}]]
            set toward [expr {$side eq "down" ? 1 : -1}]
            set fixed [dict keys [dict filter $global value $gate_channel]]
            set kinds [lmap slot [channel_nets $stack $gate_channel] {
                expr {[llength [lmap net [split $slot |] {expr {$net in $fixed ? $net : [continue]}}]] ? "fixed" : "local"}
            }]
            lassign [expr {$toward > 0 ? {fixed local} : {local fixed}}] below above
            set lower [lsearch -all $kinds $below]
            set upper [lsearch -all $kinds $above]
            set lift [expr {([dict get $frame wide$index] - $wide) * $toward}]
            if {[llength $lower] && [llength $upper]
                    && [tcl::mathfunc::max {*}$lower] > [tcl::mathfunc::min {*}$upper]} {
                set lift 0
            }
            dict set frame lift $gate_channel [list $lift {*}$fixed]
        }
    }

    # Device cells are generated before the cell is opened, since generating one
    # changes the edit cell.
    foreach row $rows {
        foreach unit [lindex $row 5] {
            lassign $unit centre device type w l fingers
            device_cell $type $w $l $fingers [lindex $row 2]
        }
    }
    cellname create $name
    load $name
    box values 0 0 0 0

    # DEVICES
    set points [dict create]
    set blocked {}
    foreach row $rows {
        lassign $row index type side sd gate_channel units
        set edge [dict get $frame row$index]
        set toward [expr {$side eq "down" ? 1 : -1}]
        set inside [expr {$edge - 0.1 * $toward}]
        set via_y [expr {$edge + 0.2 * $toward}]
        set beyond [expr {$edge + 0.35 * $toward}]
        set rail_net [option $rails $type ""]
        set rail_y [expr {$type eq "n" ? [option $frame pbar 0] : [option $frame ntap_bottom 0]}]
        set keep [option $ties $type ""]
        set strips {}
        set gates {}
        set bars {}
        set barred {}
        foreach unit $units {
            lassign $unit centre device type w l fingers outer inner gate
            set origin [expr {$edge - ($w / 2.0 + 0.095) * $toward}]
            box values [snap $centre]um [snap $origin]um [snap $centre]um [snap $origin]um
            getcell [device_cell $type $w $l $fingers $side] child 0 0
            set step [finger_pitch $l]
            set first [expr {$centre - $fingers * $step / 2.0}]
            set nets {}
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                lappend nets [expr {$strip % 2 == 0 ? $outer : $inner}]
                lappend strips [list [expr {$first + $strip * $step}] [lindex $nets end]]
            }
            # The outer strips of a multi-finger unit in the metal4 row meet on a metal3 bar
            # below their vias and drop once, to the left of the unit, so that no drop runs
            # beside the inner one.
            if {$compact && $type eq "p" && $fingers > 1 && $outer ne $rail_net} {
                lappend bars [list $first [expr {$first + $fingers * $step}] $outer]
                for {set strip 0} {$strip <= $fingers} {incr strip 2} {
                    lappend barred [snap [expr {$first + $strip * $step}]]
                }
            }
            set gate_y [expr {$edge - ($w + 0.22) * $toward}]
            # The generator leaves 0.15 um between the gate contacts of short fingers (M1.b),
            # so a compact cell joins them and drops once for the unit.
            if {$compact && $fingers > 1} {
                rect metal1 [expr {$first + 0.5 * $step - 0.1}] [expr {$gate_y - 0.105}] \
                    [expr {$first + ($fingers - 0.5) * $step + 0.1}] [expr {$gate_y + 0.105}]
            }
            for {set finger 0} {$finger < $fingers} {incr finger} {
                set x [expr {$first + ($finger + 0.5) * $step}]
                # A tie needs room for its metal2 between the strips, hence the length.
                set tie ""
                if {$keep ne "" && $device ne "dummy" && $l >= 0.45} {
                    foreach offset {-0.5 0.5} strip [list $finger [expr {$finger + 1}]] {
                        if {$tie eq "" && [lindex $nets $strip] eq $gate} {
                            set tie [expr {$x + $offset * $step}]
                        }
                    }
                }
                lappend gates [list $x $gate $gate_y $tie [expr {$compact && $finger > 0}]]
            }
        }

        # Neighbouring strips of one net are bridged, and the first of them keeps the drop.
        set tied {}
        foreach entry $gates {
            if {[lindex $entry 3] ne ""} { lappend tied [snap [lindex $entry 3]] }
        }
        set previous {}
        foreach strip [lsort -real -index 0 $strips] {
            lassign $strip x net
            set joined 0
            if {$compact && $previous ne "" && [lindex $previous 1] eq $net && $x - [lindex $previous 0] < 0.75} {
                rect metal1 [expr {[lindex $previous 0] - 0.13}] $inside [expr {$x + 0.13}] $beyond
                set joined 1
            }
            set previous $strip
            set target [expr {[snap $x] in $tied}]
            if {$net eq $rail_net} {
                rect metal1 [expr {$x - 0.13}] $inside [expr {$x + 0.13}] $rail_y
            } else {
                rect metal1 [expr {$x - 0.13}] $inside [expr {$x + 0.13}] $beyond
            }
            set dropped [expr {!$joined && $net ne $rail_net && $net ni $local && !($target && $keep eq "gate")}]
            if {$dropped || $target} {
                rect via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
            }
            if {$dropped && [snap $x] in $barred} {
                set bar_y [expr {$via_y + 0.75 * $toward}]
                rect metal2 [expr {$x - 0.15}] [expr {$via_y - 0.15 * $toward}] [expr {$x + 0.15}] [expr {$via_y + 0.35 * $toward}]
                rect via2 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
                rect metal3 [expr {$x - 0.15}] [expr {$via_y - 0.15 * $toward}] [expr {$x + 0.15}] $bar_y
            } elseif {$dropped && $compact && $type eq "p"} {
                set y [track_y $frame $stack $sd $net]
                drop4 $x $via_y $y
                lappend blocked [list $x $y $via_y]
                dict lappend points $net [list $sd $x]
            } elseif {$dropped} {
                drop $x [expr {($via_y + $inside) / 2.0}] [track_y $frame $stack $sd $net]
                dict lappend points $net [list $sd $x]
            } elseif {$target} {
                rect metal2 [expr {$x - 0.1}] [expr {$via_y - 0.15}] [expr {$x + 0.1}] [expr {$via_y + 0.15}]
            }
        }
        foreach bar $bars {
            lassign $bar bar_left bar_right net
            set bar_y [expr {$via_y + 0.75 * $toward}]
            set x [expr {$bar_left - 0.6}]
            set y [track_y $frame $stack $sd $net]
            if {![clear_of $x $bar_y $y $blocked 0.6]} { error "no room for the $net drop at $x" }
            rect metal3 [expr {$x - 0.15}] [expr {$bar_y - 0.15}] [expr {$bar_right + 0.15}] [expr {$bar_y + 0.15}]
            rect via3 [expr {$x - 0.1}] [expr {$bar_y - 0.1}] [expr {$x + 0.1}] [expr {$bar_y + 0.1}]
            rect metal4 [expr {$x - 0.1}] [expr {$bar_y - 0.15 * $toward}] [expr {$x + 0.1}] [expr {$y + 0.15 * $toward}]
            track_via via3 $x $y
            lappend blocked [list $x $y $bar_y]
            dict lappend points $net [list $sd $x]
        }
        foreach entry $gates {
            lassign $entry x gate gate_y tie joined
            if {$tie ne ""} {
                rect metal2 [expr {$x - 0.1}] [expr {$gate_y - 0.15 * $toward}] [expr {$x + 0.1}] $via_y
                rect metal2 [expr {min($x - 0.1, $tie - 0.15)}] [expr {$via_y - 0.15}] \
                    [expr {max($x + 0.1, $tie + 0.15)}] [expr {$via_y + 0.15}]
            }
            if {$joined} {
                # The joined gate's own via keeps the minimum metal2 area (M2.d).
                rect metal2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [expr {$gate_y - 0.8 * $toward}]
            } elseif {$tie eq "" || $keep eq "gate"} {
                drop $x $gate_y [track_y $frame $stack $gate_channel $gate]
                dict lappend points $gate [list $gate_channel $x]
            }
        }
    }

    # TAP RINGS AND SUPPLY PINS
    set pin_x [expr {$start - 0.6}]
    set ptap_bottom [dict get $frame ptap_bottom]
    ring p 0.6 $ptap_bottom [expr {$right - 0.6}] [dict get $frame ptap_top]
    if {[dict exists $frame pbar]} {
        set y [dict get $frame pbar]
        rect psd 0.6 [expr {$y - 0.2}] [expr {$right - 0.6}] [expr {$y + 0.2}]
        rect psc 1.1 [expr {$y - 0.08}] [expr {$right - 1.1}] [expr {$y + 0.08}]
        rect metal1 0.6 [expr {$y - 0.15}] [expr {$right - 0.6}] [expr {$y + 0.15}]
    }
    set lowest [lindex [lsearch -inline -index 0 $stack channel] 1]
    ring_pin $pin_x $ptap_bottom [track_y $frame $stack $lowest vss]
    dict lappend points vss [list $lowest $pin_x]

    set ntap_bottom [dict get $frame ntap_bottom]
    set ntap_top [dict get $frame ntap_top]
    set ntap_right [expr {$p_end + 1.0}]
    ring n [expr {$p_start - 1.0}] $ntap_bottom $ntap_right $ntap_top
    rect nwell [expr {$p_start - 1.6}] [expr {$ntap_bottom - 0.6}] [expr {$ntap_right + 0.6}] [expr {$ntap_top + 0.6}]
    set well [lsearch -index 0 $stack well]
    set below [lindex [lsearch -index 0 -inline -all [lrange $stack 0 $well] channel] end 1]
    set above [lindex [lsearch -index 0 -inline [lrange $stack $well end] channel] 1]
    set vdd_x [expr {$p_start - 0.6}]
    if {[track_index $stack $below vdd] >= 0} {
        ring_pin $vdd_x $ntap_bottom [track_y $frame $stack $below vdd]
        dict lappend points vdd [list $below $vdd_x]
    } else {
        ring_pin $vdd_x $ntap_top [track_y $frame $stack $above vdd]
        dict lappend points vdd [list $above $vdd_x]
    }

    foreach island $islands {
        lassign $island start end net
        set left [expr {$start - 1.0}]
        set island_right [expr {$end + 1.0}]
        ring n $left $ntap_bottom $island_right $ntap_top
        rect nwell [expr {$left - 0.6}] [expr {$ntap_bottom - 0.6}] [expr {$island_right + 0.6}] [expr {$ntap_top + 0.6}]
        set x [expr {$start - 0.5}]
        ring_pin $x $ntap_bottom [track_y $frame $stack $below $net]
        dict lappend points $net [list $below $x]
    }

    # RISERS
    # A net with drops in more than one channel gets a metal4 riser through all of them,
    # and an edge net one at the edge's end of its tracks. A compact cell puts it where
    # the net's spans in the channels meet, or in the middle of the gap between them.
    set risers {}
    set gap [expr {$compact ? 1.6 : 0.8}]
    dict for {net list} $points {
        set used [lsort -unique [lmap point $list {lindex $point 0}]]
        if {[llength $used] < 2} { continue }
        set xs [lmap point $list {lindex $point 1}]
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        if {$compact} {
            set low -1e9
            set high 1e9
            foreach channel $used {
                lassign [span $net $channel $list $global $ends $right] from to
                set low [expr {max($low, $from)}]
                set high [expr {min($high, $to)}]
            }
            # On a 0.01 um grid: Magic wrote no via3 into the GDS for a riser centred between
            # grid points.
            set x [expr {round(($low + $high) * 50.0) / 100.0}]
        } elseif {[dict exists $ends $net]} {
            set x [expr {[lindex [dict get $ends $net] 1] eq "l" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        }
        set ys [lmap channel $used {track_y $frame $stack $channel $net}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$compact} {
            # Clear of other risers, the metal4 drops and the net's own vias.
            set own [lmap point $list {list [lindex $point 1] $y1 $y2}]
            while {![clear_of $x $y1 $y2 $risers $gap] || ![clear_of $x $y1 $y2 [concat $own $blocked] 0.6]} {
                set x [expr {$x + 0.2}]
            }
            lappend risers [list $x $y1 $y2]
        } else {
            while {![clear_of $x -1e9 1e9 $risers $gap]} {
                set x [expr {$x + $gap}]
            }
            lappend risers [list $x -1e9 1e9]
        }
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach y $ys {
            track_via via3 $x $y
        }
        foreach channel $used {
            dict lappend points $net [list $channel $x]
        }
    }

    # TRACKS
    # Nets that share a slot must stay apart along it.
    set taken [dict create]
    dict for {net list} $points {
        foreach channel [lsort -unique [lmap point $list {lindex $point 0}]] {
            lassign [span $net $channel $list $global $ends $right] low high
            # A track under the minimum metal3 area is lengthened.
            if {$high - $low < 0.6} {
                set centre [expr {($low + $high) / 2.0}]
                set low [expr {$centre - 0.3}]
                set high [expr {$centre + 0.3}]
            }
            set slot $channel/[track_index $stack $channel $net]
            foreach other [option $taken $slot {}] {
                if {$low < [lindex $other 1] + 0.8 && $high > [lindex $other 0] - 0.8} {
                    error "$net meets [lindex $other 2] on its shared track in $channel"
                }
            }
            dict lappend taken $slot [list $low $high $net]
            hwire metal3 $low $high [track_y $frame $stack $channel $net]
        }
    }
    return $right
}

# Extent of a net's track in a channel: its drops, or the whole cell for a global net, with
# an edge net taken to its edge.
proc span {net channel list global ends right} {
    set xs [lmap point $list {expr {[lindex $point 0] eq $channel ? [lindex $point 1] : [continue]}}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[dict exists $global $net] && [dict get $global $net] eq $channel} {
        set low 0.15
        set high [expr {$right - 0.15}]
    }
    if {[dict exists $ends $net] && [lindex [dict get $ends $net] 0] eq $channel} {
        if {[lindex [dict get $ends $net] 1] eq "l"} {
            set low 0.15
        } else {
            set high [expr {$right - 0.15}]
        }
    }
    return [list $low $high]
}

# CHAIN STAGE
set stage_devices {
    MDP    {n iip iip vss}
    MDN    {n iin iin vss}
    MPP    {n src_n iip tail}
    MPN    {n src_p iin tail}
    MTAIL  {n tail vbn vss}
    MCASB  {n cas_gate vbn vss}
    MLIMP1 {n iip iip lim_p}
    MLIMP2 {n lim_p lim_p iin}
    MLIMN1 {n iin iin lim_n}
    MLIMN2 {n lim_n lim_n iip}
    MSRCP  {p src_p vbp vdd}
    MSRCN  {p src_n vbp vdd}
    MCASP  {p iop cas_gate src_p}
    MCASN  {p ion cas_gate src_n}
    MCASD  {p cas_gate cas_gate vdd}
}
# One NMOS row: input diodes and limiters at the input end, the pair under the PMOS sources,
# tail and cascode bias under the cascodes. The PMOS row ends at the output end, so that a
# stage's outputs and the next stage's inputs share one straight track in the link channel.
# The limiters are ordered so that their inner nodes join neighbouring strips only. The pair's
# gate tracks lie above the bias and supply tracks of their channel, so that they can be lifted
# under the shorter rows of the later stages. The p and n links take the two edge tracks of the
# link channel, which cuts their coupling to each other.
set stage_stack {
    {channel ngate {vbn vss iin - iip}}
    {row n down {{cc MDP MDN} {plain MLIMN1 MLIMN2 MLIMP1 MLIMP2} {cc MPP MPN} {plain MTAIL} {plain MCASB}} link ngate}
    {bar}
    {channel link {iip|iop tail src_p cas_gate src_n iin|ion}}
    {well}
    {row p up {{plain MCASD} {cc MSRCP MSRCN} {halves MCASP MCASN}} link pgate right}
    {endwell}
    {channel pgate {vdd cas_gate vbp}}
}
set stage_global {vbn ngate vss ngate vdd pgate vbp pgate}
set stage_ends {iip {link l} iin {link l} iop {link r} ion {link r}}
set stage_options {ties {n sd p gate} rails {n vss p vdd} local {lim_p lim_n} mirror 1 start 2.0}

# The chain's order comes from its netlist, so that a stage cell added there is drawn too.
proc chain_order {} {
    set file [open [file join $::root spice ec_chain.spice]]
    set order {}
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^x\S+\s.*\s(\S+)\s*$} $line -> cell]} {
            lappend order $cell
        }
    }
    close $file
    if {[llength $order] < 2} { error "no chain read from ec_chain.spice" }
    return $order
}
set order [chain_order]
set stages [lsort -unique $order]
foreach stage $stages {
    set sizes($stage) [read_sizes $stage $stage_devices]
}

# The NMOS rows share the height of the tallest, which keeps the link tracks straight through
# the chain. Each PMOS row takes its own, in steps of three track pitches below the tallest.
# The supply and bias tracks of neighbouring stages then stay on one grid, and no stage's vdd
# track lies level with the next one's vbp where the tracks meet at the boundary.
set tallest [row_widths $stage_stack $stage_devices [lmap stage $stages {set sizes($stage)}]]
foreach stage $stages {
    set own [row_widths $stage_stack $stage_devices [list $sizes($stage)]]
    set widths {}
    foreach band $stage_stack all $tallest one $own {
        if {[lindex $band 0] eq "row" && [lindex $band 1] eq "p"} {
            set step [expr {3 * $pitch}]
            lappend widths [expr {$all - floor(($all - $one) / $step + 1e-6) * $step}]
        } else {
            lappend widths $all
        }
    }
    set stage_frame($stage) [frame $stage_stack $widths]
    set stage_width($stage) [draw_cell $stage $stage_devices $sizes($stage) $stage_stack \
        $stage_frame($stage) $stage_global $stage_ends $stage_options]
}

# CHAIN
cellname create ec_chain
load ec_chain
set first [lindex $order 0]
lassign [lmap net {iip iin iop ion} {track_y $stage_frame($first) $stage_stack link $net}] iip_y iin_y iop_y ion_y
set x 0
set previous ""
foreach stage $order {
    if {$previous ne ""} {
        foreach y [list $iop_y $ion_y] {
            hwire metal3 [expr {$x - 0.3}] [expr {$x + 0.3}] $y
        }
        lassign [lmap net {vdd vbp} {track_y $stage_frame($previous) $stage_stack pgate $net}] left_vdd left_vbp
        lassign [lmap net {vdd vbp} {track_y $stage_frame($stage) $stage_stack pgate $net}] right_vdd right_vbp
        # Supply and bias jog on metal4 risers either side of the boundary, vdd's on the left.
        if {abs($left_vdd - $right_vdd) < 0.01} {
            foreach y [list $left_vdd $left_vbp] {
                hwire metal3 [expr {$x - 0.3}] [expr {$x + 0.3}] $y
            }
        } else {
            foreach left [list $left_vdd $left_vbp] right [list $right_vdd $right_vbp] side {-1 1} {
                set riser [expr {$x + 0.4 * $side}]
                hwire metal3 [expr {$x - 0.3}] $riser $left
                hwire metal3 $riser [expr {$x + 0.3}] $right
                vwire metal4 $riser $left $right
                track_via via3 $riser $left
                track_via via3 $riser $right
            }
        }
    }
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $stage child 0 0
    set x [expr {$x + $stage_width($stage) + $link_gap}]
    set previous $stage
}
set chain_width [expr {$x - $link_gap}]

# Ground and vbn run through the whole chain on the stages' shared tracks. The stages join
# their own vdd and vbp tracks at the jogs, so those get port stubs only.
foreach {net channel} $stage_global {
    set y [track_y $stage_frame($first) $stage_stack $channel $net]
    if {$channel eq "ngate"} {
        hwire metal3 -1.0 [expr {$chain_width + 1.0}] $y
    } else {
        hwire metal3 -1.0 0.3 $y
    }
    port_label $net -0.9 $y
}
hwire metal3 -1.0 0.3 $iip_y
hwire metal3 -1.0 0.3 $iin_y
port_label iip -0.9 $iip_y
port_label iin -0.9 $iin_y
hwire metal3 [expr {$chain_width - 0.3}] [expr {$chain_width + 1.0}] $iop_y
hwire metal3 [expr {$chain_width - 0.3}] [expr {$chain_width + 1.0}] $ion_y
port_label iop [expr {$chain_width + 0.9}] $iop_y
port_label ion [expr {$chain_width + 0.9}] $ion_y
gds write [file join $out ec_chain.gds]

# CURRENT COMPARATOR
set icomp_devices {
    Mrcv_p    {n iip iip vss}
    Mrcv_n    {n iin iin vss}
    Mcopy_p   {n sum iip vss}
    Mcopy_n   {n turn iin vss}
    Mclamp_n  {n vdd cmp sum}
    Minv_n    {n cmp sum supply_n}
    Mstarve_n {n supply_n vbn vss}
    Mturn_d   {p turn turn vdd}
    Mturn_o   {p sum turn vdd}
    Mstarve_p {p supply_p vbp vdd}
    Minv_p    {p cmp sum supply_p}
    Mclamp_p  {p vss cmp sum}
}
# The p and n receivers mirror each other about the middle of their group. The PMOS clamp's
# body is its source, so it sits in a well of its own tied to sum.
set icomp_stack {
    {channel ngate {vbn iip vss iin sum cmp}}
    {row n down {{row Mcopy_p Mrcv_p Mrcv_n Mcopy_n} {plain Mclamp_n} {plain Minv_n} {plain Mstarve_n}} nsd ngate}
    {channel nsd {iip vss iin turn sum cmp supply_n vdd}}
    {channel psd {vss turn sum cmp supply_p vdd}}
    {well}
    {row p up {{cc Mturn_d Mturn_o} {plain Minv_p} {plain Mstarve_p} {island Mclamp_p sum}} psd pgate}
    {endwell}
    {channel pgate {vdd turn sum cmp vbp}}
}
set icomp_global {vbn ngate vss ngate vdd psd vbp pgate}
set icomp_ends {iip {ngate l} iin {ngate l} cmp {nsd r}}
set icomp_sizes [read_sizes ec_icomp $icomp_devices]
set icomp_frame [frame $icomp_stack [row_widths $icomp_stack $icomp_devices [list $icomp_sizes]]]
set icomp_width [draw_cell ec_icomp $icomp_devices $icomp_sizes $icomp_stack \
    $icomp_frame $icomp_global $icomp_ends]
foreach {net channel} $icomp_global {
    port_label $net 0.3 [track_y $icomp_frame $icomp_stack $channel $net]
}
port_label iip 0.3 [track_y $icomp_frame $icomp_stack ngate iip]
port_label iin 0.3 [track_y $icomp_frame $icomp_stack ngate iin]
port_label cmp [expr {$icomp_width - 0.3}] [track_y $icomp_frame $icomp_stack nsd cmp]
gds write [file join $out ec_icomp.gds]
quit -noprompt
