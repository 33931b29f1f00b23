set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
drc off
catch {crashbackups stop}

# RULES AND PITCHES (um)
set pitch 0.6           ;# metal3 track pitch
set width 0.3           ;# tracks, jumpers and via pads
set stub 0.2            ;# metal2 drops from the device contacts
set finger_gap 0.42     ;# active to active inside a group
set group_gap 1.2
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
    set half [expr {$::width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y} {
    set half [expr {$::width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# A metal2 drop from a device contact at y_from to the via on its track at y_to.
proc drop {x from to} {
    set end [expr {$to > $from ? $to + 0.15 : $to - 0.15}]
    rect metal2 [expr {$x - $::stub / 2.0}] $from [expr {$x + $::stub / 2.0}] $end
    pad via2 $x $to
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
set made [dict create]
proc device_cell {type w l} {
    set key $type/$w/$l
    if {![dict exists $::made $key]} {
        # Source and drain vias sit at the end away from the gate contact, which
        # keeps them clear of the gate via on narrow fingers.
        if {$type eq "n"} {
            set name [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 m 1 guard 0 \
                topc 0 botc 1 viasrc +60 viadrn +60]
        } else {
            set name [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 m 1 guard 0 \
                topc 1 botc 0 viasrc -60 viadrn -60]
        }
        dict set ::made $key $name
    }
    return [dict get $::made $key]
}

# FINGERS
# A group is {kind device ...}: cc interleaves two devices ABBA, row keeps the listed order,
# both with a dummy at each end; plain has no dummies; island sits in its own well.
proc group_fingers {group devices sizes} {
    set kind [lindex $group 0]
    set names [lrange $group 1 end]
    if {$kind eq "island"} {
        set names [lrange $group 1 end-1]
    }
    set order {}
    if {$kind eq "cc"} {
        lassign $names first second
        set count [lindex [dict get $sizes $first] 2]
        for {set index 0} {$index < 2 * $count} {incr index} {
            lappend order [expr {$index % 4 == 0 || $index % 4 == 3 ? $first : $second}]
        }
    } else {
        foreach name $names {
            for {set index 0} {$index < [lindex [dict get $sizes $name] 2]} {incr index} {
                lappend order $name
            }
        }
    }
    set fingers {}
    foreach name $order {
        lassign [dict get $sizes $name] w l count
        lassign [dict get $devices $name] type drain gate source
        lappend fingers [list $name $type [expr {$w / $count}] $l $drain $gate $source]
    }
    if {$kind eq "cc" || $kind eq "row"} {
        lassign [lindex $fingers 0] name type w l
        set rail [expr {$type eq "n" ? "vss" : "vdd"}]
        set dummy [list dummy $type $w $l $rail $rail $rail]
        set fingers [list $dummy {*}$fingers $dummy]
    }
    return $fingers
}

proc half_width {l} { return [expr {$l / 2.0 + 0.34}] }

# Finger centres along a row, from x0. Returns {fingers-with-x islands end}.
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
        foreach finger [group_fingers $group $devices $sizes] {
            set half [half_width [lindex $finger 3]]
            set centre [expr {$cursor + $half}]
            lappend placed [list $centre {*}$finger]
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
# Heights shared by every cell drawn with the same channels, so that the bias and supply
# tracks of neighbouring chain stages line up.
proc frame {channels wide_n wide_p} {
    global pitch
    set y 0.6
    set frame [dict create ptap_bottom $y]
    set y [expr {$y + 1.0}]
    foreach channel {ngate nsd psd pgate} {
        set count($channel) [llength [dict get $channels $channel]]
    }
    dict set frame ngate $y
    set y [expr {$y + ($count(ngate) - 1) * $pitch + 0.8 + 0.37 + $wide_n}]
    dict set frame n_top $y
    set y [expr {$y + 0.9}]
    dict set frame nsd $y
    set y [expr {$y + $count(nsd) * $pitch}]
    dict set frame psd $y
    set y [expr {$y + ($count(psd) - 1) * $pitch + 1.0}]
    dict set frame ntap_bottom $y
    set y [expr {$y + 1.2}]
    dict set frame p_bottom $y
    set y [expr {$y + $wide_p + 0.37 + 1.0}]
    dict set frame ntap_top $y
    set y [expr {$y + 1.0}]
    dict set frame pgate $y
    set y [expr {$y + ($count(pgate) - 1) * $pitch + 1.0}]
    dict set frame ptap_top $y
    dict set frame height [expr {$y + 0.6}]
    return $frame
}

proc track_y {frame channels channel net} {
    set index [lsearch -exact [dict get $channels $channel] $net]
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
# Draws one cell: device rows, channel tracks, jumpers between channels and the tap rings.
# Nets in global run across the whole cell; ends lists nets taken to the left (l) or right (r) edge.
proc draw_cell {name devices sizes rows channels frame global ends} {
    global pitch width stub margin
    set n_row [place_row [dict get $rows n] $devices $sizes $margin]
    set p_row [place_row [dict get $rows p] $devices $sizes $margin]
    set right [expr {max([lindex $n_row 3], [lindex $p_row 3]) + $margin}]

    set cells {}
    foreach {row kind} [list $n_row n $p_row p] {
        foreach finger [lindex $row 0] {
            lassign $finger centre device type w l drain gate source
            lappend cells [list [device_cell $type $w $l] $centre $type $w $l $drain $gate $source]
        }
    }

    cellname create $name
    load $name
    box values 0 0 0 0

    # DEVICES AND DROPS
    set points [dict create]
    foreach placed $cells {
        lassign $placed cell centre type w l drain gate source
        set offset [expr {$l / 2.0 + 0.19}]
        if {$type eq "n"} {
            set middle [expr {[dict get $frame n_top] - $w / 2.0}]
            set origin [expr {$middle - 0.095}]
            set gate_y [expr {$middle - $w / 2.0 - 0.22}]
            set sd nsd
            set gc ngate
        } else {
            set middle [expr {[dict get $frame p_bottom] + $w / 2.0}]
            set origin [expr {$middle + 0.095}]
            set gate_y [expr {$middle + $w / 2.0 + 0.22}]
            set sd psd
            set gc pgate
        }
        box values [snap $centre]um [snap $origin]um [snap $centre]um [snap $origin]um
        getcell $cell child 0 0
        # Metal1 runs on past the diffusion on the drop side, since a narrow finger's contact
        # metal alone is under the minimum metal1 area.
        set beyond [expr {$type eq "n" ? $middle + $w / 2.0 + 0.3 : $middle - $w / 2.0 - 0.3}]
        foreach x [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
            rect metal1 [expr {$x - 0.13}] $middle [expr {$x + 0.13}] $beyond
        }
        foreach {x net channel from} [list [expr {$centre - $offset}] $drain $sd $middle \
                                          [expr {$centre + $offset}] $source $sd $middle \
                                          $centre $gate $gc $gate_y] {
            drop $x $from [track_y $frame $channels $channel $net]
            dict lappend points $net [list $channel $x]
        }
    }

    # TAP RINGS AND SUPPLY PINS
    set ptap_bottom [dict get $frame ptap_bottom]
    ring p 0.6 $ptap_bottom [expr {$right - 0.6}] [dict get $frame ptap_top]
    set pin_x [expr {$margin - 0.6}]
    ring_pin $pin_x $ptap_bottom [track_y $frame $channels ngate vss]
    dict lappend points vss [list ngate $pin_x]

    set ntap_bottom [dict get $frame ntap_bottom]
    set ntap_top [dict get $frame ntap_top]
    set ntap_right [expr {[lindex $p_row 2] + 1.0}]
    ring n [expr {$margin - 1.0}] $ntap_bottom $ntap_right $ntap_top
    rect nwell [expr {$margin - 1.6}] [expr {$ntap_bottom - 0.6}] [expr {$ntap_right + 0.6}] [expr {$ntap_top + 0.6}]
    ring_pin $pin_x $ntap_bottom [track_y $frame $channels psd vdd]
    dict lappend points vdd [list psd $pin_x]

    foreach island [lindex $p_row 1] {
        lassign $island start end net
        set left [expr {$start - 1.0}]
        set island_right [expr {$end + 1.0}]
        ring n $left $ntap_bottom $island_right $ntap_top
        rect nwell [expr {$left - 0.6}] [expr {$ntap_bottom - 0.6}] [expr {$island_right + 0.6}] [expr {$ntap_top + 0.6}]
        set x [expr {$start - 0.5}]
        ring_pin $x $ntap_bottom [track_y $frame $channels psd $net]
        dict lappend points $net [list psd $x]
    }

    # JUMPERS
    # A net with drops in more than one channel gets a metal4 riser through all of them.
    set risers {}
    dict for {net list} $points {
        set used [lsort -unique [lmap point $list {lindex $point 0}]]
        if {[llength $used] < 2} { continue }
        set xs [lmap point $list {lindex $point 1}]
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        while {![clear_of $x $risers]} {
            set x [expr {$x + 0.8}]
        }
        lappend risers $x
        set ys [lmap channel $used {track_y $frame $channels $channel $net}]
        vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach y $ys {
            pad via3 $x $y
        }
        foreach channel $used {
            dict lappend points $net [list $channel $x]
        }
    }

    # TRACKS
    dict for {net list} $points {
        foreach channel [lsort -unique [lmap point $list {lindex $point 0}]] {
            set xs [lmap point $list {expr {[lindex $point 0] eq $channel ? [lindex $point 1] : [continue]}}]
            set y [track_y $frame $channels $channel $net]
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
set stage_rows {
    n {{cc MDP MDN} {row MLIMP1 MLIMP2 MLIMN2 MLIMN1} {cc MPP MPN} {plain MTAIL} {plain MCASB}}
    p {{plain MCASD} {cc MCASP MCASN} {cc MSRCP MSRCN}}
}
# Tracks from the bottom of each channel. The p and n signal tracks sit side by side in the
# same order in every channel, so that the links between stages are alike.
set stage_channels {
    ngate {vbn vss iip iin lim_p lim_n}
    nsd   {vss tail lim_p lim_n iip iin src_p src_n cas_gate}
    psd   {cas_gate src_p src_n iop ion vdd}
    pgate {vdd cas_gate vbp}
}
set stage_global {vbn ngate vss nsd vdd psd vbp pgate}
set stage_ends {iip {nsd l} iin {nsd l} iop {psd r} ion {psd r}}

set stages {ec_limamp_first ec_limamp_early ec_limamp}
set wide_n 0
set wide_p 0
foreach stage $stages {
    set sizes($stage) [read_sizes $stage]
    dict for {device size} $sizes($stage) {
        lassign $size w l count
        if {[lindex [dict get $stage_devices $device] 0] eq "n"} {
            set wide_n [expr {max($wide_n, $w / $count)}]
        } else {
            set wide_p [expr {max($wide_p, $w / $count)}]
        }
    }
}
set stage_frame [frame $stage_channels $wide_n $wide_p]
foreach stage $stages {
    set stage_width($stage) [draw_cell $stage $stage_devices $sizes($stage) $stage_rows \
        $stage_channels $stage_frame $stage_global $stage_ends]
}

# CHAIN
cellname create ec_chain
load ec_chain
set x 0
set order {ec_limamp_first ec_limamp_early ec_limamp_early ec_limamp ec_limamp ec_limamp}
set channel_y [lmap net {iip iin iop ion} {
    track_y $stage_frame $stage_channels [expr {[string match io* $net] ? "psd" : "nsd"}] $net
}]
lassign $channel_y iip_y iin_y iop_y ion_y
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
            pad via3 $riser $from
            vwire metal4 $riser $from $to
            pad via3 $riser $to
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
    set y [track_y $stage_frame $stage_channels $channel $net]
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
set icomp_rows {
    n {{row Mcopy_p Mrcv_p Mrcv_n Mcopy_n} {plain Mclamp_n} {plain Minv_n} {plain Mstarve_n}}
    p {{cc Mturn_d Mturn_o} {plain Minv_p} {plain Mstarve_p} {island Mclamp_p sum}}
}
set icomp_channels {
    ngate {vbn vss iip iin sum cmp}
    nsd   {vss iip iin turn sum cmp supply_n vdd}
    psd   {vss turn sum cmp supply_p vdd}
    pgate {vdd turn sum cmp vbp}
}
set icomp_ends {iip {nsd l} iin {nsd l} cmp {nsd r}}
set icomp_sizes [read_sizes ec_icomp]
set wide_n 0
set wide_p 0
dict for {device size} $icomp_sizes {
    lassign $size w l count
    if {[lindex [dict get $icomp_devices $device] 0] eq "n"} {
        set wide_n [expr {max($wide_n, $w / $count)}]
    } else {
        set wide_p [expr {max($wide_p, $w / $count)}]
    }
}
set icomp_frame [frame $icomp_channels $wide_n $wide_p]
set icomp_width [draw_cell ec_icomp $icomp_devices $icomp_sizes $icomp_rows $icomp_channels \
    $icomp_frame $stage_global $icomp_ends]
load ec_icomp
foreach {net channel} $stage_global {
    port_label $net 0.3 [track_y $icomp_frame $icomp_channels $channel $net]
}
port_label iip 0.3 [track_y $icomp_frame $icomp_channels nsd iip]
port_label iin 0.3 [track_y $icomp_frame $icomp_channels nsd iin]
port_label cmp [expr {$icomp_width - 0.3}] [track_y $icomp_frame $icomp_channels nsd cmp]
gds write [file join $out ec_icomp.gds]
quit -noprompt
