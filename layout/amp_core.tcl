# amp_core layout from the kit's device generators, written to amp_core.gds in the working folder

units microns
load amp_core

# Device sizes in um (generator, w, l), one line each
array set size {
    sink         {lv_nmos 0.5 20}
    ref_top      {lv_nmos 2 2}
    gain_n       {lv_nmos 3 2}
    gain_p       {lv_pmos 4 2.5}
    switch_p0    {lv_pmos 4 0.13}
    switch_p1    {lv_pmos 8 0.13}
    switch_p2    {lv_pmos 16 0.13}
    switch_n0    {lv_nmos 1 0.13}
    switch_n1    {lv_nmos 2 0.13}
    switch_n2    {lv_nmos 4 0.13}
    sink_switch  {lv_nmos 0.3 0.13}
    keeper_p     {lv_pmos 0.5 5}
    keeper_n     {lv_nmos 0.5 5.3}
    logic_p      {hv_pmos 0.3 0.45}
    logic_n      {hv_nmos 0.3 0.45}
    rf_p         {lv_pmos 0.5 3}
    rf_n         {lv_nmos 0.5 3}
    rg           {lv_nmos 0.5 100}
    settle       {lv_nmos 0.3 0.5}
    settle_hv    {hv_nmos 0.3 0.45}
    pull_0       {hv_nmos 4.5 6}
    pull_1       {hv_nmos 9 6}
    pull_2       {hv_nmos 18 6}
}

# MIM capacitors (unit w l, columns, rows); a unit stays under the
# 30 um slot limit of Metal5, so the larger ones are arrays
array set mim {
    csn {27.335 27.335 4 7}
    cng {18.25 18.25 2 2}
    cnb {18.3 18.3 1 1}
    crf {18 18 1 1}
}

# Rows from the bottom: name, well net (or none), rotated, then instance, size, drain, gate, source
set rows {
    logic_n none 0 {
        xnand0_n1 logic_n leg0_b EN nand0_mid
        xnand0_n2 logic_n nand0_mid CODE0 VSS
        xinv0_n logic_n leg0 leg0_b VSS
        xnand1_n1 logic_n leg1_b EN nand1_mid
        xnand1_n2 logic_n nand1_mid CODE1 VSS
        xinv1_n logic_n leg1 leg1_b VSS
        xnand2_n1 logic_n leg2_b EN nand2_mid
        xnand2_n2 logic_n nand2_mid CODE2 VSS
        xinv2_n logic_n leg2 leg2_b VSS
    }
    logic_p VDDH 0 {
        xnand0_p1 logic_p leg0_b EN VDDH
        xnand0_p2 logic_p leg0_b CODE0 VDDH
        xinv0_p logic_p leg0 leg0_b VDDH
        xnand1_p1 logic_p leg1_b EN VDDH
        xnand1_p2 logic_p leg1_b CODE1 VDDH
        xinv1_p logic_p leg1 leg1_b VDDH
        xnand2_p1 logic_p leg2_b EN VDDH
        xnand2_p2 logic_p leg2_b CODE2 VDDH
        xinv2_p logic_p leg2 leg2_b VDDH
    }
    bias_p VDDH 0 {
        xrfp rf_p rf_p rf_p VDDH
        xrfm rf_p rf_g rf_p VDDH
        xrgm rf_p rg_g rf_p VDDH
    }
    gain_p VDDA 0 {
        xps2 switch_p2 p2 leg2_b VDDA
        xps1 switch_p1 p1 leg1_b VDDA
        xps0a switch_p0 p0a leg0_b VDDA
        xp2a gain_p XO XI p2
        xp1a gain_p XO XI p1
        xp2b gain_p XO XI p2
        xp0a gain_p XO XI p0a
        xp2c gain_p XO XI p2
        xp1b gain_p XO XI p1
        xp2d gain_p XO XI p2
        xpk keeper_p XO XI VDDA
    }
    gain_n none 0 {
        xref_top ref_top NBIAS NBIAS ref_mid
        xss0 sink_switch SN leg0 s0
        xss1 sink_switch SN leg1 s1
        xss2 sink_switch SN leg2 s2
        xn2a gain_n n2 NG SN
        xn1a gain_n n1 NG SN
        xn2b gain_n n2 NG SN
        xn0a gain_n n0a NG SN
        xn2c gain_n n2 NG SN
        xn1b gain_n n1 NG SN
        xn2d gain_n n2 NG SN
        xns0a switch_n0 XO leg0 n0a
        xns1 switch_n1 XO leg1 n1
        xns2 switch_n2 XO leg2 n2
        xnk keeper_n XO NG SN
    }
    feedback none 0 {
        xrfd rf_n rf_g rf_g XO
        xrf1 rf_n rf_1 rf_g XO
        xrf2 rf_n rf_2 rf_g rf_1
        xrf3 rf_n rf_3 rf_g rf_2
        xrf4 rf_n rf_4 rf_g rf_3
        xrf5 rf_n XI rf_g rf_4
        xswf settle XO SETTLE XI
        xrgd rf_n rg_g rg_g NBIAS
        xrg rg NG rg_g NBIAS
    }
    thick_n none 0 {
        xswg settle_hv NG SETTLE NBIAS
        xcc0 pull_0 XO leg0 XO
        xcc1 pull_1 XO leg1 XO
        xcc2 pull_2 XO leg2 XO
    }
}

# Sink row, every device a sink unit standing upright (upper end, gate, lower end).
# The leg and reference units are interdigitated about the middle, the series
# sinks of the keeper and the pseudo-resistors sit outside them, every second
# one turned over so that each inner node stays on one side, and a dummy closes
# each end.
set half {s2 s1 s2 s0 s2 s1 s2 ref_mid s2 s1 s2}
set order [concat $half s0 [lreverse $half]]
array set sink_names {
    s0 {xsk0a xsk0b xsk0c}
    s1 {xsk1a xsk1b xsk1c xsk1d xsk1e xsk1f}
    s2 {xsk2a xsk2b xsk2c xsk2d xsk2e xsk2f xsk2g xsk2h xsk2i xsk2j xsk2k xsk2l}
    ref_mid {xref_bot1 xref_bot2}
}
set sink_devices {
    xdummy1 sink VSS VSS VSS
    xskk1 sink SN NBIAS kk1
    xskk2 sink kk2 NBIAS kk1
    xskk3 sink kk2 NBIAS kk3
    xskk4 sink kk4 NBIAS kk3
    xskk5 sink kk4 NBIAS VSS
    xrfs1 sink rf_p NBIAS rfs1
    xrfs2 sink rfs2 NBIAS rfs1
    xrfs3 sink rfs2 NBIAS VSS
}
foreach net $order {
    set name [lindex $sink_names($net) 0]
    set sink_names($net) [lrange $sink_names($net) 1 end]
    lappend sink_devices $name sink $net NBIAS VSS
}
lappend sink_devices \
    xrfk1 sink XO NBIAS rfk1 \
    xrfk2 sink rfk2 NBIAS rfk1 \
    xrfk3 sink rfk2 NBIAS VSS \
    xrgk1 sink NBIAS NBIAS rgk1 \
    xrgk2 sink rgk2 NBIAS rgk1 \
    xrgk3 sink rgk2 NBIAS VSS \
    xdummy2 sink VSS VSS VSS
lappend rows sink none 1 $sink_devices

set ports {XI XO NBIAS EN CODE2 CODE1 CODE0 SETTLE VDDA VDDH VSS}

# Net classes for track and trunk order. XI and XO take the trunks nearest the
# rows, and in every channel a supply track lies between the analog tracks and
# the logic ones, to keep the enable edges off the crystal pins.
set supplies {VSS VDDA VDDH}
set logic {EN CODE0 CODE1 CODE2 SETTLE leg0 leg1 leg2 leg0_b leg1_b leg2_b nand0_mid nand1_mid nand2_mid}
set trunk_order {XI XO rf_g NG SN VSS NBIAS ref_mid s0 s1 s2 rf_p VDDA SETTLE VDDH
    leg0 leg1 leg2 leg0_b leg1_b leg2_b EN CODE0 CODE1 CODE2}

proc channel_order {nets} {
    global supplies logic
    set analog {}
    set power {}
    set digital {}
    foreach net $nets {
        if {$net in $supplies} {
            lappend power $net
        } elseif {$net in $logic} {
            lappend digital $net
        } else {
            lappend analog $net
        }
    }
    return [concat $analog $power $digital]
}

# Grid
set track_pitch 0.8
set trunk_pitch 2.0
set row_gap 1.0
set device_gap 1.0

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Straight wire of a given width between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        paint_box $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

proc via {layer x y {edge 0.2}} {
    set half [expr {$edge / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Gate contact offset from the channel. The generator's default leaves the gate
# contact's Metal1 0.16 um from the drain's (M1.b) on narrow devices, and on short
# narrow ones its Metal2 0.12 um from the drain pad (M2.b).
proc gate_offset {w l} {
    if {$w < 0.5 && $l < 0.3} {return 0.35}
    if {$w < 0.3} {return 0.28}
    if {$w < 0.5} {return 0.25}
    return 0.22
}

# Device from the kit's generator, centred on (x, y)
proc place {name role x y rotated} {
    global size
    lassign $size($role) type w l
    box 0 0 0 0
    set parameters [sg13g2::sg13_${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters gate_to_polycont [gate_offset $w $l]
    magic::gencell sg13g2::sg13_$type $name {*}$parameters
    select cell $name
    if {$rotated} {rotate 90}
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [snap [expr {$x - $width / 2.0}]] [snap [expr {$y - $height / 2.0}]]
    select clear
    patch $role $x $y $rotated
}

# Rectangle given in a device's own frame (x along the channel), turned with it
proc local_box {layer cx cy rotated x1 y1 x2 y2} {
    if {$rotated} {
        paint_box $layer [expr {$cx - $y2}] [expr {$cy + $x1}] [expr {$cx - $y1}] [expr {$cy + $x2}]
    } else {
        paint_box $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
    }
}

# Metal the generator draws under the minimum area (M1.d, M2.d): the drain and
# source pads grow outwards, and short gate strips grow away from the channel.
proc patch {role cx cy rotated} {
    global size
    lassign $size($role) type w l
    set end [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
    foreach sign {-1 1} {
        set inner [expr {$sign * ($end - 0.1)}]
        set outer [expr {$sign * ($end + 0.4)}]
        local_box metal2 $cx $cy $rotated [expr {min($inner, $outer)}] -0.145 [expr {max($inner, $outer)}] 0.145
        if {$w <= 0.3} {
            set inner [expr {$sign * ($end - 0.15)}]
            set outer [expr {$sign * ($end + 0.31)}]
            local_box metal1 $cx $cy $rotated [expr {min($inner, $outer)}] -0.105 [expr {max($inner, $outer)}] 0.105
        }
    }
    set strip [expr {max($l / 2.0 - 0.11, 0.1)}]
    set grow [gate_grow $l]
    if {$grow > 0} {
        set gate_y [expr {($w < 0.3 ? 0.075 : $w / 2.0) + [gate_offset $w $l]}]
        set near [expr {$gate_y - 0.145}]
        set far [expr {$gate_y + 0.145 + $grow}]
        local_box metal2 $cx $cy $rotated [expr {-$strip}] $near $strip $far
        local_box metal2 $cx $cy $rotated [expr {-$strip}] [expr {-$far}] $strip [expr {-$near}]
    }
}

proc gate_grow {l} {
    set strip [expr {max($l / 2.0 - 0.11, 0.1)}]
    return [expr {max(0.144 / (2.0 * $strip) - 0.29 + 0.02, 0)}]
}

# Via2 landing points on a device's Metal2 (drain, source, gate), relative to its centre
proc terminals {role rotated} {
    global size
    lassign $size($role) type w l
    set offset [expr {$w < 0.3 ? 0.22 : 0.19}]
    set gate_y [expr {($w < 0.3 ? 0.075 : $w / 2.0) + [gate_offset $w $l]}]
    set end [expr {$l / 2.0 + $offset}]
    if {$rotated} {
        return [list [list 0 $end up] [list 0 [expr {-$end}] down] \
            [list [expr {-$gate_y}] [expr {$l / 2.0 - 0.26}] up]]
    }
    set grow [gate_grow $l]
    if {$grow > 0} {
        # on a grown strip, away from the drain and source vias
        set gate_y [expr {$gate_y + $grow - 0.02}]
    }
    return [list [list [expr {-$end}] 0 up] [list $end 0 up] [list 0 [expr {-$gate_y}] down]]
}

# Pass 1: place the devices and collect every pin by row, side and net
set y 0
set x_right 0
set row_index 0
set pins {}
set row_geometry {}
foreach {row well rotated devices} $rows {
    set height 0
    set widths {}
    set thick 0
    foreach {name role drain gate source} $devices {
        lassign $size($role) type w l
        if {[string match hv_* $type]} {set thick 1}
        if {$rotated} {
            lappend widths [expr {max($w, 0.3) + 0.74}]
            set height [expr {max($height, $l + 0.7)}]
        } else {
            lappend widths [expr {$l + 0.68}]
            set height [expr {max($height, max($w, 0.3) + 1.24)}]
        }
    }

    # A row whose devices reach more than 20 um beyond its tap's Activ gets a
    # second tap above it, so that every part of an Activ lies within 20 um of
    # a tie (LU.a, LU.b); of these rows only the upright sink units, 20.7 um tall.
    set top_tap [expr {$height + 0.62 > 20.0}]

    # below channel: gate nets (source nets when rotated) and the tap net
    set below {}
    set above {}
    set tap_net [expr {$well eq "none" ? "VSS" : $well}]
    lappend below $tap_net
    if {$top_tap} {lappend above $tap_net}
    foreach {name role drain gate source} $devices {
        set nets [expr {$rotated ? [list $drain $gate $source] : [list $drain $source $gate]}]
        foreach net [lrange $nets 0 1] {
            if {$net ni $above} {lappend above $net}
        }
        set last [lindex $nets 2]
        if {$last ni $below} {lappend below $last}
    }
    set below [channel_order $below]
    set above [channel_order $above]
    set below_y0 [expr {$y + 0.6}]
    set tap_y [expr {$below_y0 + [llength $below] * $track_pitch + 0.6}]
    set center [expr {$tap_y + 0.8 + $height / 2.0}]
    set above_y0 [expr {$center + $height / 2.0 + 0.8}]
    if {$top_tap} {
        set top_tap_y $above_y0
        set above_y0 [expr {$top_tap_y + 1.4}]
    }

    set x 2.0
    set tap_x 0.8
    lappend pins [list $row below $tap_net $tap_x $tap_y down]
    if {$top_tap} {lappend pins [list $row above $tap_net $tap_x $top_tap_y up]}
    foreach {name role drain gate source} $devices width $widths {
        set x [expr {$x + $width / 2.0}]
        place $name $role $x $center $rotated
        foreach point [terminals $role $rotated] net [list $drain $source $gate] {
            lassign $point dx dy direction
            set side [expr {$direction eq "up" ? "above" : "below"}]
            lappend pins [list $row $side $net [expr {$x + $dx}] [expr {$center + $dy}] $direction]
        }
        set x [expr {$x + $width / 2.0 + ($rotated ? 0.7 : $device_gap)}]
    }
    set x_right [expr {max($x_right, $x)}]

    # Substrate or well tap under the devices. Under thick-oxide devices the tap
    # is thick-oxide too, so the ThickGateOx that Magic grows covers it whole.
    set tap [expr {$well eq "none" ? "ps" : "ns"}]
    if {$thick} {set tap hv$tap}
    set tap_ys [expr {$top_tap ? [list $tap_y $top_tap_y] : [list $tap_y]}]
    foreach ty $tap_ys {
        paint_box ${tap}d 0.4 [expr {$ty - 0.18}] [expr {$x - 0.4}] [expr {$ty + 0.18}]
        paint_box ${tap}c 0.52 [expr {$ty - 0.08}] [expr {$x - 0.52}] [expr {$ty + 0.08}]
        paint_box metal1 0.45 [expr {$ty - 0.13}] [expr {$x - 0.45}] [expr {$ty + 0.13}]
        via via1 $tap_x $ty
        paint_box metal2 [expr {$tap_x - 0.2}] [expr {$ty - 0.2}] [expr {$tap_x + 0.2}] [expr {$ty + 0.2}]
    }
    if {$well ne "none"} {
        set well_top [expr {$top_tap ? $top_tap_y + 0.9 : $center + $height / 2.0 + 0.5}]
        paint_box nwell -0.5 [expr {$tap_y - 0.9}] [expr {$x + 0.3}] $well_top
    }

    lappend row_geometry $row [list $below $below_y0 $above $above_y0]
    set y [expr {$above_y0 + [llength $above] * $track_pitch + $row_gap}]
}

# Track heights per row, side and net
array set track_y {}
foreach {row geometry} $row_geometry {
    lassign $geometry below below_y0 above above_y0
    set index 0
    foreach net $below {
        set track_y($row,below,$net) [expr {$below_y0 + ([llength $below] - 1 - $index) * $track_pitch}]
        incr index
    }
    set index 0
    foreach net $above {
        set track_y($row,above,$net) [expr {$above_y0 + $index * $track_pitch}]
        incr index
    }
}

# Capacitor column beside the trunks, top plate first
set caps {
    xcsn csn SN VSS
    xcng cng XI NG
    xcrf crf rf_g XO
    xcnb cnb NBIAS VSS
}

# Nets that need a vertical trunk: on more than one track, a port, or on a capacitor
array set tracks_of {}
foreach key [array names track_y] {
    lassign [split $key ,] row side net
    lappend tracks_of($net) $key
}
set wanted {}
foreach net [lsort [array names tracks_of]] {
    if {[llength $tracks_of($net)] > 1 || $net in $ports} {lappend wanted $net}
}
foreach {name role top bottom} $caps {
    lappend wanted $top $bottom
}
set trunk_nets {}
foreach net [concat $trunk_order [lsort -unique $wanted]] {
    if {$net in $wanted && $net ni $trunk_nets} {lappend trunk_nets $net}
}
array set trunk_x {}
set x [expr {$x_right + 2.0}]
foreach net $trunk_nets {
    set trunk_x($net) $x
    set x [expr {$x + $trunk_pitch}]
}
set cap_left [expr {$x + 6.0}]

# Pass 2: stubs from every pin to its track
array set span {}
foreach pin $pins {
    lassign $pin row side net px py direction
    set ty $track_y($row,$side,$net)
    via via2 $px $py
    set end [expr {$direction eq "up" ? $ty + 0.15 : $ty - 0.15}]
    set start [expr {$direction eq "up" ? $py - 0.15 : $py + 0.15}]
    wire metal3 $px $start $px $end 0.2
    via via3 $px $ty
    lappend span($row,$side,$net) $px
}

# Tracks, each reaching its net's trunk
array set reach {}
foreach key [array names track_y] {
    lassign [split $key ,] row side net
    set xs $span($key)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via via4 $trunk_x($net) $track_y($key)
        lappend reach($net) $track_y($key)
    }
    wire metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] $track_y($key) \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $track_y($key) 0.3
}

# Capacitors, each strapped on TopMetal1 to its trunks
set y 0
foreach {name role top bottom} $caps {
    lassign $mim($role) w l columns rows_count
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nx $columns
    dict set parameters ny $rows_count
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [snap $cap_left] [snap $y]
    select clear

    # The generator joins the units of a column only, so the top strap runs
    # across every column and a Metal5 strip below it joins the bottom plates.
    set base [expr {$y + ($rows_count > 1 ? 0.3 : 0)}]
    set top_y [snap [expr {$base + ($l + 1.2) / 2.0 + (($rows_count - 1) / 2) * ($l + 1.8)}]]
    set bottom_y [expr {$base + 3.0}]
    wire metal6 [expr {$trunk_x($top) - 0.82}] $top_y [expr {$cap_left + $width - 1.0}] $top_y 1.64
    via via5 $trunk_x($top) $top_y 0.62
    lappend reach($top) $top_y
    paint_box metal5 [expr {$cap_left - 3.5}] [expr {$bottom_y - 1.0}] [expr {$cap_left + $width}] [expr {$bottom_y + 1.0}]
    via via5 [expr {$cap_left - 2.5}] $bottom_y 0.62
    wire metal6 [expr {$trunk_x($bottom) - 0.82}] $bottom_y [expr {$cap_left - 1.68}] $bottom_y 1.64
    via via5 $trunk_x($bottom) $bottom_y 0.62
    lappend reach($bottom) $bottom_y
    set y [expr {$y + $height + 4.0}]
}

# Trunks on Metal5, each port labelled at its top end
foreach net $trunk_nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set index [lsearch $ports $net]
    wire metal5 $trunk_x($net) [expr {$low - 0.5}] $trunk_x($net) [expr {$high + 1.5}] 0.8
    if {$index >= 0} {
        box [snap [expr {$trunk_x($net) - 0.3}]] [snap [expr {$high + 0.7}]] \
            [snap [expr {$trunk_x($net) + 0.3}]] [snap [expr {$high + 1.3}]]
        label $net c metal5
        port make [expr {$index + 1}]
    }
}

select top cell
gds write amp_core.gds
quit -noprompt
