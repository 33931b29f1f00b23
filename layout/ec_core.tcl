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
set link_gap 2.4        ;# between two chain stages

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

proc port_label {name x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c metal3
    select area label
    port make
    select clear
}

# SIZES
# W, L and fingers come from the netlisted schematics, so a resized cell is redrawn by rerunning.
proc read_sizes {cell} {
    set file [open [file join $::root build xschem $cell.spice]]
    set sizes [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^X(M\S+)\s.*\sw=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=([0-9]+)} $line -> name w l ng]} {
            dict set sizes $name [list $w $l $ng]
        }
    }
    close $file
    if {[dict size $sizes] == 0} { error "no devices read from $cell.spice" }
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
# both with a dummy at each end; plain has no dummies; island sits in a well of its own,
# tied to the net named last. A unit of two or more fingers shares its inner diffusions and
# puts the drain in the middle: {device type w l fingers outer inner gate}.
proc group_units {group devices sizes} {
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
    } else {
        foreach name $names {
            lappend order [list $name [lindex [dict get $sizes $name] 2]]
        }
    }
    set units {}
    foreach entry $order {
        lassign $entry name per
        lassign [dict get $sizes $name] w l count
        lassign [dict get $devices $name] type drain gate source
        set finger [expr {$w / $count}]
        if {$per == 1} {
            lappend units [list $name $type $finger $l 1 $drain $source $gate]
        } else {
            lappend units [list $name $type $finger $l $per $source $drain $gate]
        }
    }
    if {$kind eq "cc" || $kind eq "row"} {
        lassign [lindex $units 0] name type w l
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        set dummy [list dummy $type $w $l 1 $rail $rail $rail]
        set units [list $dummy {*}$units $dummy]
    }
    return $units
}

proc finger_pitch {l} { return [expr {$l + 0.38}] }
proc half_width {l fingers} { return [expr {$fingers * [finger_pitch $l] / 2.0 + 0.15}] }

# Unit centres along a row from x0. Returns {units islands main_end end}.
proc place_row {groups devices sizes x0} {
    set cursor $x0
    set placed {}
    set islands {}
    set main_end $x0
    foreach group $groups {
        if {[lindex $group 0] eq "island"} {
            set cursor [expr {$cursor - $::group_gap + $::well_gap + 3.2}]
            set start $cursor
        }
        foreach unit [group_units $group $devices $sizes] {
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
# A cell is a stack of bands from the bottom: {channel NAME NETS}, {row TYPE SIDE GROUPS SD GATE}
# (SIDE is where the gate contacts are), {well} and {endwell} around the PMOS rows.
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
                if {[lindex $band 2] eq "down"} {
                    dict set frame row$index [expr {$y + 0.37 + $wide}]
                } else {
                    dict set frame row$index $y
                }
                set y [expr {$y + 0.37 + $wide + 0.3}]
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

proc track_y {frame stack channel net} {
    set index [lsearch -exact [channel_nets $stack $channel] $net]
    if {$index < 0} { error "net $net has no track in channel $channel" }
    return [expr {[dict get $frame $channel] + $index * $::pitch}]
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

proc clear_of {x others} {
    foreach other $others {
        if {abs($other - $x) < 0.8} { return 0 }
    }
    return 1
}

# CELL
# Draws one cell from its stack: device rows, metal2 drops to the channel tracks, metal4
# risers between channels and the tap rings. Nets in global run across the whole cell at
# the channel named; ends takes a net's track in a channel to the left (l) or right (r) edge.
proc draw_cell {name devices sizes stack frame global ends} {
    global margin
    set rows {}
    set right 0
    set p_end 0
    set islands {}
    foreach band $stack index [lsearch -all $stack *] {
        if {[lindex $band 0] ne "row"} { continue }
        lassign $band kind type side groups sd gate_channel
        set row [place_row $groups $devices $sizes $margin]
        lappend rows [list $index $type $side $sd $gate_channel [lindex $row 0]]
        set right [expr {max($right, [lindex $row 3] + $margin)}]
        if {$type eq "p"} {
            set p_end [expr {max($p_end, [lindex $row 2])}]
            lappend islands {*}[lindex $row 1]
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

    # DEVICES AND DROPS
    set points [dict create]
    foreach row $rows {
        lassign $row index type side sd gate_channel units
        set edge [dict get $frame row$index]
        foreach unit $units {
            lassign $unit centre device type w l fingers outer inner gate
            if {$side eq "down"} {
                set middle [expr {$edge - $w / 2.0}]
                set origin [expr {$middle - 0.095}]
                set gate_y [expr {$middle - $w / 2.0 - 0.22}]
                set inside [expr {$edge - 0.1}]
                set via_y [expr {$edge + 0.2}]
                set beyond [expr {$edge + 0.35}]
            } else {
                set middle [expr {$edge + $w / 2.0}]
                set origin [expr {$middle + 0.095}]
                set gate_y [expr {$middle + $w / 2.0 + 0.22}]
                set inside [expr {$edge + 0.1}]
                set via_y [expr {$edge - 0.2}]
                set beyond [expr {$edge - 0.35}]
            }
            box values [snap $centre]um [snap $origin]um [snap $centre]um [snap $origin]um
            getcell [device_cell $type $w $l $fingers $side] child 0 0
            set step [finger_pitch $l]
            set first [expr {$centre - $fingers * $step / 2.0}]
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set x [expr {$first + $strip * $step}]
                set net [expr {$strip % 2 == 0 ? $outer : $inner}]
                rect metal1 [expr {$x - 0.13}] $inside [expr {$x + 0.13}] $beyond
                rect via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
                drop $x [expr {($via_y + $inside) / 2.0}] [track_y $frame $stack $sd $net]
                dict lappend points $net [list $sd $x]
            }
            for {set finger 0} {$finger < $fingers} {incr finger} {
                set x [expr {$first + ($finger + 0.5) * $step}]
                drop $x $gate_y [track_y $frame $stack $gate_channel $gate]
                dict lappend points $gate [list $gate_channel $x]
            }
        }
    }

    # TAP RINGS AND SUPPLY PINS
    set pin_x [expr {$margin - 0.6}]
    set ptap_bottom [dict get $frame ptap_bottom]
    ring p 0.6 $ptap_bottom [expr {$right - 0.6}] [dict get $frame ptap_top]
    set lowest [lindex [lsearch -inline -index 0 $stack channel] 1]
    ring_pin $pin_x $ptap_bottom [track_y $frame $stack $lowest vss]
    dict lappend points vss [list $lowest $pin_x]

    set ntap_bottom [dict get $frame ntap_bottom]
    set ntap_top [dict get $frame ntap_top]
    set ntap_right [expr {$p_end + 1.0}]
    ring n [expr {$margin - 1.0}] $ntap_bottom $ntap_right $ntap_top
    rect nwell [expr {$margin - 1.6}] [expr {$ntap_bottom - 0.6}] [expr {$ntap_right + 0.6}] [expr {$ntap_top + 0.6}]
    set below [lindex [lsearch -index 0 -inline -all [lrange $stack 0 [lsearch -index 0 $stack well]] channel] end 1]
    ring_pin $pin_x $ntap_bottom [track_y $frame $stack $below vdd]
    dict lappend points vdd [list $below $pin_x]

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
    # and an edge net one at the edge's end of its tracks.
    set risers {}
    dict for {net list} $points {
        set used [lsort -unique [lmap point $list {lindex $point 0}]]
        if {[llength $used] < 2} { continue }
        set xs [lmap point $list {lindex $point 1}]
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        if {[dict exists $ends $net]} {
            set x [expr {[lindex [dict get $ends $net] 1] eq "l" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        }
        while {![clear_of $x $risers]} {
            set x [expr {$x + 0.8}]
        }
        lappend risers $x
        set ys [lmap channel $used {track_y $frame $stack $channel $net}]
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach y $ys {
            track_via via3 $x $y
        }
        foreach channel $used {
            dict lappend points $net [list $channel $x]
        }
    }

    # TRACKS
    dict for {net list} $points {
        foreach channel [lsort -unique [lmap point $list {lindex $point 0}]] {
            set xs [lmap point $list {expr {[lindex $point 0] eq $channel ? [lindex $point 1] : [continue]}}]
            set y [track_y $frame $stack $channel $net]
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
            # A track under the minimum metal3 area is lengthened.
            if {$high - $low < 0.6} {
                set centre [expr {($low + $high) / 2.0}]
                set low [expr {$centre - 0.3}]
                set high [expr {$centre + 0.3}]
            }
            hwire metal3 $low $high $y
        }
    }
    return $right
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
# The input devices sit in the lower NMOS row, below the pair, with their gate tracks. The
# cascodes sit at the output end. The p and n signal tracks are kept apart by the quiet
# tracks between them, and lie alike in every channel, so that both links are alike.
set stage_stack {
    {channel nsd_low {lim_p iip vss iin lim_n}}
    {row n up {{cc MDP MDN} {row MLIMP1 MLIMP2 MLIMN2 MLIMN1}} nsd_low ngate_low}
    {channel ngate_low {lim_p iip vss iin lim_n}}
    {channel ngate {iip vbn vss iin}}
    {row n down {{cc MPP MPN} {plain MTAIL} {plain MCASB}} nsd ngate}
    {channel nsd {cas_gate src_p tail vss src_n}}
    {channel psd {cas_gate iop src_p vdd ion src_n}}
    {well}
    {row p up {{plain MCASD} {cc MSRCP MSRCN} {cc MCASP MCASN}} psd pgate}
    {endwell}
    {channel pgate {vdd cas_gate vbp}}
}
set stage_global {vbn ngate vss ngate vdd psd vbp pgate}
set stage_ends {iip {ngate l} iin {ngate l} iop {psd r} ion {psd r}}

set stages {ec_limamp_first ec_limamp_early ec_limamp}
foreach stage $stages {
    set sizes($stage) [read_sizes $stage]
}
set stage_frame [frame $stage_stack [row_widths $stage_stack $stage_devices [lmap stage $stages {set sizes($stage)}]]]
foreach stage $stages {
    set stage_width($stage) [draw_cell $stage $stage_devices $sizes($stage) $stage_stack \
        $stage_frame $stage_global $stage_ends]
}

# CHAIN
cellname create ec_chain
load ec_chain
set x 0
set order {ec_limamp_first ec_limamp_early ec_limamp_early ec_limamp ec_limamp ec_limamp}
lassign [lmap {channel net} {ngate iip ngate iin psd iop psd ion} {
    track_y $stage_frame $stage_stack $channel $net
}] iip_y iin_y iop_y ion_y
foreach stage $order index {1 2 3 4 5 6} {
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $stage child 0 0
    set right [expr {$x + $stage_width($stage)}]
    if {$index < 6} {
        # Both links make the same metal3 and metal4 lengths: the n riser is further out,
        # and its lower run is as much shorter.
        set next [expr {$right + $link_gap}]
        set p_riser [expr {$right + 0.7}]
        set n_riser [expr {$right + 1.7}]
        foreach riser [list $p_riser $n_riser] from [list $iop_y $ion_y] to [list $iip_y $iin_y] {
            hwire metal3 [expr {$right - 0.3}] $riser $from
            track_via via3 $riser $from
            vwire metal4 $riser $from $to
            track_via via3 $riser $to
            hwire metal3 $riser [expr {$next + 0.3}] $to
        }
        set x $next
    } else {
        set x $right
    }
}
set chain_width $x

# Supply and bias tracks run through the gaps between stages.
foreach {net channel} $stage_global {
    set y [track_y $stage_frame $stage_stack $channel $net]
    hwire metal3 -1.0 [expr {$chain_width + 1.0}] $y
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
set icomp_sizes [read_sizes ec_icomp]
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
