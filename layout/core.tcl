# leopix core layout: CSA, Krummenacher network and discriminator input pair, drawn into one cell

# device sizes of the schematics (um): {W L}, per finger where a device is split

# csa
set csa_input {5.0 0.5}          ;# M1, nf=2
set csa_cascode {2.0 0.5}        ;# M2
set csa_source {1.0 4.0}         ;# M3 (nf=4) and M4
set csa_load_cascode {2.0 0.5}   ;# M5
set csa_follower {4.0 1.0}       ;# M6
set csa_sink {1.0 4.0}           ;# M7
set cf_side 2.1                  ;# XC1
set vsf_cap_side 10.0            ;# XC5

# krummenacher
set krum_tail {0.42 20.0}        ;# M1 and M5
set krum_pair_finger {1.0 4.0}   ;# M2 and M3, two fingers each
set krum_leak {0.45 20.0}        ;# M4, and its replica M11
set krum_mirror {0.45 20.0}      ;# M6, M7 and M8
set cl_size {120.0 13.4}         ;# XC1, W and L
set precharge_source {0.42 20.0} ;# M9 and M13
set follower_replica {2.0 1.0}   ;# M10
set follower {0.5 1.0}           ;# M12
set timer_switch {0.42 1.0}      ;# M14
set timer_cap_side 12.0          ;# XC2

# disc_input
set replica {4.0 1.0}            ;# M1
set replica_sink {1.0 4.0}       ;# M2
set disc_tail_finger {1.0 4.0}   ;# M3, nf=4
set disc_pair_finger {2.0 2.0}   ;# M4 and M5, two fingers each
set vthf_cap_side 10.0           ;# XC4

set out build/layout
file mkdir $out

# drawing rules in use (um)
set contact 0.17
set gate_space 0.08      ;# gate edge to diffusion contact
set end_space 0.06       ;# diffusion end to contact
set poly_contact 0.40    ;# diffusion edge to poly contact centre
set stub 0.26            ;# metal1 stubs, one via1 wide
set track_pitch 0.7
set track_width 0.3
set link_width 0.4
set link_pitch 0.9

drc off
units internal
snap internal
load core -silent
box values 0 0 0 0

proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# terminals: {row x y net}; row is n or p, y is where its stub starts
set terminals {}
set rail_stubs {}
set extent [dict create]

proc note_extent {group x1 y1 x2 y2} {
    global extent
    if {[dict exists $extent $group]} {
        lassign [dict get $extent $group] a b c d
        set x1 [expr {min($a,$x1)}]; set y1 [expr {min($b,$y1)}]
        set x2 [expr {max($c,$x2)}]; set y2 [expr {max($d,$y2)}]
    }
    dict set extent $group [list $x1 $y1 $x2 $y2]
}

# one diffusion strip: items alternate diffusion and gate nets, NET:out takes the rail side
proc strip {row kind x base width length items group} {
    global contact gate_space end_space poly_contact stub terminals rail_stubs
    if {$row eq "n"} {
        set y1 $base; set y2 [expr {$base + $width}]
        set diff ndiff; set diffcont ndc; set inside 1
    } else {
        set y1 [expr {$base - $width}]; set y2 $base
        set diff pdiff; set diffcont pdc; set inside -1
    }
    set count [llength $items]
    set cursor $x
    set columns {}
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            set left [expr {$i == 0 ? $end_space : $gate_space}]
            set right [expr {$i == $count - 1 ? $end_space : $gate_space}]
            lappend columns [expr {$cursor + $left + $contact / 2.0}] [lindex $items $i]
            set cursor [expr {$cursor + $left + $contact + $right}]
        } else {
            lappend gates $cursor [lindex $items $i]
            set cursor [expr {$cursor + $length}]
        }
    }
    rect $diff $x $y1 $cursor $y2
    note_extent $group $x $y1 $cursor $y2

    foreach {gx token} $gates {
        lassign [split $token :] net side
        set gx2 [expr {$gx + $length}]
        set centre [expr {$gx + $length / 2.0}]
        rect $kind $gx $y1 $gx2 $y2
        set toward [expr {$side eq "out" ? -$inside : $inside}]
        set edge [expr {$toward > 0 ? $y2 : $y1}]
        set far [expr {$toward > 0 ? $y1 : $y2}]
        set pad [expr {$edge + $toward * $poly_contact}]
        rect poly $gx $edge $gx2 [expr {$pad + $toward * 0.165}]
        rect poly $gx $far $gx2 [expr {$far - $toward * 0.13}]
        rect li [expr {$centre - 0.085}] [expr {$pad - 0.2}] [expr {$centre + 0.085}] [expr {$pad + 0.2}]
        square pc $centre $pad $contact
        square mcon $centre $pad $contact
        rect m1 [expr {$centre - $stub / 2}] [expr {$pad - 0.145}] [expr {$centre + $stub / 2}] [expr {$pad + 0.145}]
        if {$side eq "out"} { lappend rail_stubs $row $centre $pad $net } else { lappend terminals $row $centre $pad $net }
    }

    foreach {cx token} $columns {
        lassign [split $token :] net side
        set c1 [expr {$y1 + $end_space}]; set c2 [expr {$y2 - $end_space}]
        rect li [expr {$cx - 0.085}] [expr {$c1 - 0.08}] [expr {$cx + 0.085}] [expr {$c2 + 0.08}]
        rect $diffcont [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
        rect mcon [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
        rect m1 [expr {$cx - $stub / 2}] $y1 [expr {$cx + $stub / 2}] $y2
        set toward [expr {$side eq "out" ? -$inside : $inside}]
        set start [expr {$toward > 0 ? $y2 : $y1}]
        if {$side eq "out"} { lappend rail_stubs $row $cx $start $net } else { lappend terminals $row $cx $start $net }
    }
    return $cursor
}

# a well tap column inside a pair's own n-well, wired to the channel like a terminal
proc well_tap {x base height net group} {
    global terminals stub
    set y1 [expr {$base - $height}]
    set cx [expr {$x + 0.205}]
    rect nsd $x $y1 [expr {$x + 0.41}] $base
    rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$base - 0.04}]
    rect nsc [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$base - 0.12}]
    rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$base - 0.12}]
    rect m1 [expr {$cx - $stub / 2}] $y1 [expr {$cx + $stub / 2}] $base
    note_extent $group $x $y1 [expr {$x + 0.41}] $base
    lappend terminals p $cx $y1 $net
    return [expr {$x + 0.41}]
}

# a row: {gap N} entries space the devices, {strip kind W L items}, {tap height net}
proc row {row x base entries group} {
    foreach entry $entries {
        set what [lindex $entry 0]
        if {$what eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
        } elseif {$what eq "group"} {
            set group [lindex $entry 1]
        } elseif {$what eq "tap"} {
            set x [well_tap $x $base [lindex $entry 1] [lindex $entry 2] $group]
        } else {
            lassign $entry - kind width length items
            set x [strip $row $kind $x $base $width $length $items $group]
        }
    }
    return $x
}

# nets that a row brings into its channel
proc row_nets {entries} {
    set nets {}
    foreach entry $entries {
        set what [lindex $entry 0]
        if {$what eq "strip"} {
            foreach token [lindex $entry 4] {
                lassign [split $token :] net side
                if {$side ne "out" && $net ni $nets} { lappend nets $net }
            }
        } elseif {$what eq "tap"} {
            if {[lindex $entry 2] ni $nets} { lappend nets [lindex $entry 2] }
        }
    }
    return $nets
}

# channel nets in track order; - stands for a free track, * for the nets not named
proc ordered {nets order} {
    set result {}
    foreach net $order {
        if {$net eq "*"} {
            foreach other $nets { if {$other ni $order} { lappend result $other } }
        } elseif {$net in $nets || $net eq "-"} {
            lappend result $net
        }
    }
    return $result
}

# metal3 links claim columns so that no two of them touch
set link_columns {}
proc claim {x} {
    global link_columns link_pitch
    for {set k 0} {$k < 200} {incr k} {
        set step [expr {($k + 1) / 2 * $link_pitch * ($k % 2 ? 1 : -1)}]
        set try [expr {$x + $step}]
        set free 1
        foreach used $link_columns {
            if {abs($used - $try) < $link_pitch - 1e-6} { set free 0; break }
        }
        if {$free} { lappend link_columns $try; return $try }
    }
    error "no free link column near $x"
}

proc via1_at {x y} { square via1 $x $y 0.26 }
proc via2_at {x y} { square via2 $x $y 0.28 }

# rail to metal3: via1 and via2 stacked on a metal2 pad
proc rail_drop {x y} {
    square m2 $x $y 0.5
    via1_at $x $y
    via2_at $x $y
    square m3 $x $y 0.5
}

# rows
set nmos_row [list \
    [list strip nfet {*}$csa_input {VSSA:out VSSA:out VSSA:out IN XD IN VSSA:out VSSA:out VSSA:out}] \
    {gap 1.0} \
    [list strip nfet {*}$krum_leak {IN K VSSA:out}] \
    {gap 1.0} \
    [list strip nfet {*}$csa_cascode {XD VCN VCSA}] \
    {gap 1.0} \
    [list strip nfetlvt {*}$csa_follower {VDDA VCSA VSF}] \
    {gap 1.0} \
    [list strip nfetlvt {*}$replica {VTHF VTH VDDA}] \
    {gap 1.0} \
    [list strip nfet {*}$csa_sink {VSF VBN VSSA:out}] \
    {gap 1.0} \
    [list strip nfet {*}$replica_sink {VSSA:out VBN VTHF}] \
    {gap 1.0} \
    [list strip nfet {*}$krum_mirror {K KN VSSA:out KN KN KN VSSA:out}] \
    {gap 1.0} \
    [list strip nfet {*}$krum_leak {KR KR VSSA:out}] \
    {gap 1.0} \
    [list strip nfet {*}$follower_replica {KR KG KG}] \
    {gap 1.0} \
    [list strip nfet {*}$follower {K KG VDDA}] \
    {gap 1.0} \
    [list strip nfet {*}$timer_switch {KG KP VSSA:out}] \
]

set pair_gap 0.4
set well_gap 2.2
set pmos_row [list \
    {group kt_well} \
    [list tap [lindex $krum_pair_finger 0] KT] {gap 0.4} \
    [list strip pfetlvt {*}$krum_pair_finger {KT KT KT}] [list gap $pair_gap] \
    [list strip pfetlvt {*}$krum_pair_finger {IN VREF KT VCSA K VCSA KT VREF IN}] [list gap $pair_gap] \
    [list strip pfetlvt {*}$krum_pair_finger {KT KT KT}] {gap 0.4} \
    [list tap [lindex $krum_pair_finger 0] KT] \
    [list gap $well_gap] {group dt_well} \
    [list tap [lindex $disc_pair_finger 0] DT] {gap 0.4} \
    [list strip pfetlvt {*}$disc_pair_finger {DT DT DT}] [list gap $pair_gap] \
    [list strip pfetlvt {*}$disc_pair_finger {OUTA VSF DT VTHF OUTB VTHF DT VSF OUTA}] [list gap $pair_gap] \
    [list strip pfetlvt {*}$disc_pair_finger {DT DT DT}] {gap 0.4} \
    [list tap [lindex $disc_pair_finger 0] DT] \
    [list gap $well_gap] {group vdda_well} \
    [list strip pfet {*}$disc_tail_finger {VDDA:out VBP DT VBP VDDA:out VBP DT VBP VDDA:out}] \
    {gap 1.0} \
    [list strip pfet {*}$csa_load_cascode {VCSA VCP XP}] \
    {gap 1.0} \
    [list strip pfet {*}$csa_source {XP VBP VDDA:out VBP XD VBP VDDA:out VBP XD VBP VDDA:out}] \
    {gap 1.0} \
    [list strip pfet {*}$krum_tail {KT VBK VDDA:out VBK KN}] \
    {gap 1.0} \
    [list strip pfet {*}$precharge_source {KG VBK VDDA:out VBK KP}] \
]

# track order from the row outward: the high-impedance signal nets get the shortest stubs, and VCSA
# goes to the far side of both channels, since any coupling from IN to it adds to Cf
set channel_a_order {IN - VSF XD - VTHF * VCSA}
set channel_b_order {IN - OUTA VSF - VTHF OUTB * VCSA}

# capacitors: {top plate, bottom plate, width, height, space before}; Cf's bottom plate leaves on its left.
# C_K is long and low, so that it fills the row's width instead of adding height.
set capacitors [list \
    [list IN VCSA $cf_side $cf_side 0.0] \
    [list VSF VSSA $vsf_cap_side $vsf_cap_side 3.4] \
    [list VTHF VSSA $vthf_cap_side $vthf_cap_side 3.6] \
    [list K VSSA {*}$cl_size 3.6] \
    [list KP VSSA $timer_cap_side $timer_cap_side 3.6] \
]

# vertical plan, bottom up: capacitors, VSSA rail, NMOS row, channel A, channel B, PMOS row, VDDA rail
set channel_a [row_nets $nmos_row]
set channel_b [row_nets $pmos_row]
foreach cap $capacitors {
    foreach net [lrange $cap 0 1] { if {$net ne "VSSA" && $net ni $channel_a} { lappend channel_a $net } }
}
if {"VDDA" ni $channel_a} { lappend channel_a VDDA }

set cap_top 0.0
set vssa_rail 2.0
set nmos_base 3.3
set nmos_reach 0
foreach entry $nmos_row {
    if {[lindex $entry 0] eq "strip"} { set nmos_reach [expr {max($nmos_reach, [lindex $entry 2])}] }
}
set pmos_reach 0
foreach entry $pmos_row {
    switch [lindex $entry 0] {
        strip { set pmos_reach [expr {max($pmos_reach, [lindex $entry 2])}] }
        tap { set pmos_reach [expr {max($pmos_reach, [lindex $entry 1])}] }
    }
}
set tracks_a [llength [ordered $channel_a $channel_a_order]]
set tracks_b [llength [ordered $channel_b $channel_b_order]]
set channel_a_base [expr {$nmos_base + $nmos_reach + $poly_contact + 0.8}]
set channel_b_base [expr {$channel_a_base + $tracks_a * $track_pitch + 0.6}]
set pmos_base [expr {$channel_b_base + ($tracks_b - 1) * $track_pitch + 1.0 + $poly_contact + $pmos_reach}]
set vdda_rail [expr {$pmos_base + 1.3}]

set track_y [dict create]
set k 0
foreach net [ordered $channel_a $channel_a_order] {
    if {$net ne "-"} { dict set track_y a,$net [expr {$channel_a_base + $k * $track_pitch}] }
    incr k
}
set channel_b_top [expr {$channel_b_base + ($tracks_b - 1) * $track_pitch}]
set k 0
foreach net [ordered $channel_b $channel_b_order] {
    if {$net ne "-"} { dict set track_y b,$net [expr {$channel_b_top - $k * $track_pitch}] }
    incr k
}

# draw the rows
set nmos_end [row n 0.0 $nmos_base $nmos_row nmos]
set pmos_end [row p 0.0 $pmos_base $pmos_row kt_well]
set right [expr {max($nmos_end, $pmos_end)}]

# wells: the pairs' n-wells on their own tails, the rest on VDDA
foreach group {kt_well vdda_well dt_well} {
    lassign [dict get $extent $group] x1 y1 x2 y2
    if {$group eq "vdda_well"} { set y2 [expr {$vdda_rail + 0.205}] }
    rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

# rails with their taps
rect m1 -0.5 [expr {$vssa_rail - 0.5}] [expr {$right + 0.5}] [expr {$vssa_rail + 0.5}]
rect psd -0.2 [expr {$vssa_rail - 0.205}] [expr {$right + 0.2}] [expr {$vssa_rail + 0.205}]
rect li -0.22 [expr {$vssa_rail - 0.085}] [expr {$right + 0.22}] [expr {$vssa_rail + 0.085}]
rect psc -0.14 [expr {$vssa_rail - 0.085}] [expr {$right + 0.14}] [expr {$vssa_rail + 0.085}]
rect mcon -0.14 [expr {$vssa_rail - 0.085}] [expr {$right + 0.14}] [expr {$vssa_rail + 0.085}]

rect m1 -0.5 [expr {$vdda_rail - 0.5}] [expr {$right + 0.5}] [expr {$vdda_rail + 0.5}]
lassign [dict get $extent vdda_well] x1 - x2 -
rect nsd $x1 [expr {$vdda_rail - 0.205}] $x2 [expr {$vdda_rail + 0.205}]
rect li [expr {$x1 - 0.02}] [expr {$vdda_rail - 0.085}] [expr {$x2 + 0.02}] [expr {$vdda_rail + 0.085}]
rect nsc [expr {$x1 + 0.06}] [expr {$vdda_rail - 0.085}] [expr {$x2 - 0.06}] [expr {$vdda_rail + 0.085}]
rect mcon [expr {$x1 + 0.06}] [expr {$vdda_rail - 0.085}] [expr {$x2 - 0.06}] [expr {$vdda_rail + 0.085}]

# stubs to the rails
foreach {row x y net} $rail_stubs {
    set rail [expr {$row eq "n" ? $vssa_rail : $vdda_rail}]
    rect m1 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $rail
}

# stubs to the channel tracks
set track_span [dict create]
proc reach {key x} {
    global track_span
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] a b
        dict set track_span $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}
foreach {row x y net} $terminals {
    set key [expr {$row eq "n" ? "a" : "b"}],$net
    set ty [dict get $track_y $key]
    set end [expr {$row eq "n" ? $ty + 0.16 : $ty - 0.16}]
    rect m1 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $end
    via1_at $x $ty
    reach $key $x
}

# capacitors below the VSSA rail; metal3 keeps 1.34 um from any other MIM
set x 0.0
foreach cap $capacitors {
    lassign $cap top bottom width height space
    set x [expr {$x + $space}]
    set plate_right [expr {$x + $width + 0.4}]
    set plate_bottom [expr {$cap_top - $height - 0.4}]
    rect m3 $x $plate_bottom $plate_right $cap_top
    rect mimcap [expr {$x + 0.2}] [expr {$plate_bottom + 0.2}] [expr {$plate_right - 0.2}] [expr {$cap_top - 0.2}]
    # One top-plate contact at the plate's edge: Magic counts metal4 over the bottom plate as wiring on top
    # of the MIM device, which on Cf would add straight to the feedback capacitance.
    set top_x [claim [expr {$plate_right - 0.6}]]
    set via_y [expr {$cap_top + 1.5}]
    square mimcc $top_x [expr {$cap_top - 0.56}] 0.32
    rect m4 [expr {$top_x - 0.17}] [expr {$cap_top - 0.725}] [expr {$top_x + 0.17}] $via_y
    rect m4 [expr {$top_x - 0.2}] [expr {$via_y - 0.2}] [expr {$top_x + 0.2}] [expr {$via_y + 0.2}]
    square via3 $top_x $via_y 0.32
    set ty [dict get $track_y a,$top]
    rect m3 [expr {$top_x - $link_width / 2}] [expr {$via_y - 0.2}] [expr {$top_x + $link_width / 2}] [expr {$ty + 0.2}]
    via2_at $top_x $ty
    reach a,$top $top_x

    if {$bottom eq "VSSA"} {
        set bottom_x [claim [expr {$x + 0.6}]]
        rect m3 [expr {$bottom_x - 0.25}] $cap_top [expr {$bottom_x + 0.25}] $vssa_rail
        rail_drop $bottom_x $vssa_rail
    } else {
        # a signal bottom plate leaves on the far side, away from the top plate's link
        set bottom_x [claim [expr {$x - 2.0}]]
        rect m3 [expr {$bottom_x - $link_width / 2}] [expr {$cap_top - 1.0}] $x $cap_top
        set ty [dict get $track_y a,$bottom]
        rect m3 [expr {$bottom_x - $link_width / 2}] [expr {$cap_top - 1.0}] [expr {$bottom_x + $link_width / 2}] [expr {$ty + 0.2}]
        via2_at $bottom_x $ty
        reach a,$bottom $bottom_x
    }
    set x $plate_right
}

# links between the channels, near the middle of each net's terminals
foreach net $channel_a {
    if {$net ni $channel_b} { continue }
    lassign [dict get $track_span a,$net] a1 a2
    lassign [dict get $track_span b,$net] b1 b2
    set lo [expr {max($a1, $b1)}]; set hi [expr {min($a2, $b2)}]
    set middle [expr {$lo <= $hi ? ($lo + $hi) / 2.0 : ($a1 + $a2 + $b1 + $b2) / 4.0}]
    set lx [claim $middle]
    set ya [dict get $track_y a,$net]
    set yb [dict get $track_y b,$net]
    rect m3 [expr {$lx - $link_width / 2}] [expr {$ya - 0.2}] [expr {$lx + $link_width / 2}] [expr {$yb + 0.2}]
    via2_at $lx $ya
    via2_at $lx $yb
    reach a,$net $lx
    reach b,$net $lx
}

# VDDA from channel A up to its rail
lassign [dict get $track_span a,VDDA] a1 a2
set lx [claim [expr {($a1 + $a2) / 2.0}]]
set ya [dict get $track_y a,VDDA]
rect m3 [expr {$lx - $link_width / 2}] [expr {$ya - 0.2}] [expr {$lx + $link_width / 2}] $vdda_rail
via2_at $lx $ya
rail_drop $lx $vdda_rail
reach a,VDDA $lx

# tracks
dict for {key span} $track_span {
    lassign $span x1 x2
    set ty [dict get $track_y $key]
    rect m2 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$ty + $track_width / 2}]
}

# ports, labelled on metal in the order of the core subcircuit
set index 1
foreach port {VDDA VSSA IN VREF VTH VBN VBP VCP VCN VBK OUTA OUTB} {
    if {$port eq "VDDA"} {
        box values [u 0.0] [u [expr {$vdda_rail - 0.4}]] [u 1.0] [u [expr {$vdda_rail + 0.4}]]
        set layer metal1
    } elseif {$port eq "VSSA"} {
        box values [u 0.0] [u [expr {$vssa_rail - 0.4}]] [u 1.0] [u [expr {$vssa_rail + 0.4}]]
        set layer metal1
    } else {
        set key [expr {[dict exists $track_span a,$port] ? "a" : "b"}],$port
        lassign [dict get $track_span $key] x1 x2
        set ty [dict get $track_y $key]
        box values [u $x1] [u [expr {$ty - 0.1}]] [u [expr {$x1 + 0.2}]] [u [expr {$ty + 0.1}]]
        set layer metal2
    }
    label $port c $layer
    port make $index
    port use [expr {$port in {VDDA VSSA} ? ($port eq "VDDA" ? "power" : "ground") : "signal"}]
    port class inout
    incr index
}

select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "drc: $why ([llength $boxes]) [lrange $boxes 0 1]"
}
puts "core: magic drc errors $errors"

cd $out
save core
gds write core.gds
quit -noprompt
