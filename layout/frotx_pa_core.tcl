set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

drc off
load frotx_pa_core -silent
tech unlock *
snap internal

# ---------------------------------------------------------------- PRIMITIVES

proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# via1: 0.26 um cut with its surround, met1 pad 0.26 x 0.32, met2 pad 0.32
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# met1 line to a met3 track
proc drop {x y} {
    via1 $x $y
    via2 $x $y
}

# The kit's generators draw at the origin whatever the box, so each device variant is drawn once in
# its own cell and placed as an instance. The generator also shifts a device away from a missing gate
# contact, so the diffusion centre is measured in the cell.
array set offsets {}
proc device_cell {device w topc botc {l 0.15}} {
    global offsets
    set size [expr {$l == 0.15 ? "w${w}" : "w${w}_l${l}"}]
    set name [string map {sky130_fd_pr__ "" . p} "${device}_${size}_t${topc}b${botc}"]
    if {[info exists offsets($name)]} { return $name }
    set contact [expr {[string match *pfet* $device] ? "pdiffc" : "ndiffc"}]
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $topc botc $botc]]
    select top cell
    select area $contact
    set bounds [select bbox]
    select clear
    save $name
    load frotx_pa_core -silent
    set offsets($name) [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 400.0}]
    return $name
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [fmt $x]um [fmt $y]um
}

# One finger, l = 0.15 unless given, its diffusion centred at (x, y). Source strip at x - 0.22, drain at
# x + 0.22, which still lands on the contacts of an l = 0.18 finger.
proc fet {device w x y topc botc {l 0.15}} {
    global offsets
    set name [device_cell $device $w $topc $botc $l]
    place $name $x [expr {$y - $offsets($name)}]
}

proc label_on {name layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- ROWS

set row_pitch 16.5
set pfet_bottom 10.8          ;# diffusion bottom of every pfet, row-relative
set nfet_top 1.9              ;# diffusion top of every nfet, row-relative
set rail_top 14.7             ;# vdd rail bottom edge, row-relative
set track_base 2.85           ;# centre of track 0
set track_pitch 0.65

set x_left 0.3
set x_right 170.3

# Channel tracks. unit and selb are cut into one piece a bit under that bit's gates. The PA slices use
# only the tracks from in up, so their nfets sit higher and their in and drain lines are short.
# pa_en and pa_enb, and in and the PA node, are kept four tracks apart.
set t_unit 0
set t_selb 1
set t_in 2                    ;# in in the PAs, pa_en in the gates
set t_en 3                    ;# en of slots a to d
set t_node 7                  ;# na or nb in the PAs, pa_enb in the gates
set t_enb 8                   ;# enb of slots a to d
proc track_y {row_y k} {
    global track_base track_pitch
    return [expr {$row_y + $track_base + $k * $track_pitch}]
}

proc track {row_y k x1 x2} {
    set y [track_y $row_y $k]
    rect metal3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
}

proc row_frame {row_y} {
    global x_left x_right pfet_bottom rail_top

    # vss rail over a ptap strip
    rect psubdiff [expr {$x_left + 0.3}] [expr {$row_y + 0.08}] [expr {$x_right - 0.3}] [expr {$row_y + 0.40}]
    rect psubdiffcont [expr {$x_left + 0.45}] [expr {$row_y + 0.155}] [expr {$x_right - 0.45}] [expr {$row_y + 0.325}]
    rect locali $x_left [expr {$row_y + 0.07}] $x_right [expr {$row_y + 0.41}]
    rect viali [expr {$x_left + 0.45}] [expr {$row_y + 0.155}] [expr {$x_right - 0.45}] [expr {$row_y + 0.325}]
    rect metal1 $x_left $row_y $x_right [expr {$row_y + 0.48}]

    # vdd rail over an ntap strip, in one nwell with every pfet of the row
    set top [expr {$row_y + $rail_top}]
    rect nwell $x_left [expr {$row_y + $pfet_bottom - 0.55}] $x_right [expr {$top + 0.62}]
    rect nsubdiff [expr {$x_left + 0.3}] [expr {$top + 0.08}] [expr {$x_right - 0.3}] [expr {$top + 0.40}]
    rect nsubdiffcont [expr {$x_left + 0.45}] [expr {$top + 0.155}] [expr {$x_right - 0.45}] [expr {$top + 0.325}]
    rect locali $x_left [expr {$top + 0.07}] $x_right [expr {$top + 0.41}]
    rect viali [expr {$x_left + 0.45}] [expr {$top + 0.155}] [expr {$x_right - 0.45}] [expr {$top + 0.325}]
    rect metal1 $x_left $top $x_right [expr {$top + 0.48}]
}

# ---------------------------------------------------------------- SLICE

# A slice holds two pfets (p0 at x0 + 0.6, p1 at x0 + 1.8) with their gate contacts below, and two nfets
# under them with their gate contacts above. Vertical met1 lines cross the channel:
#   a  at p0: the p0 and n0 gates
#   b  at p1: the p1 and n1 gates
#   c  beside p1: the drain strips of p1 and n1
#   d  between the devices: the strap that joins p0's drain to p1's source (or the nfets' straps)
# Each line names its track, or "-" where it does not exist. A line given as {above T} or {below T}
# runs only from the pfet or nfet side to track T.
#   spec: dict with p0 p1 n0 n1 (device w [l]), a b c d (line specs), up (strips to vdd), down (strips to vss)
proc slice {row_y x0 spec {nfet_top ""}} {
    global pfet_bottom rail_top
    if {$nfet_top eq ""} { set nfet_top $::nfet_top }
    set xa [expr {$x0 + 0.6}]
    set xb [expr {$x0 + 1.8}]
    set xc [expr {$xb + 0.55}]
    set xd [expr {$x0 + 1.2}]
    set pb [expr {$row_y + $pfet_bottom}]
    set nt [expr {$row_y + $nfet_top}]
    set rail [expr {$row_y + $rail_top}]
    set ptop [expr {$pb - 0.205}]   ;# top of a pfet gate pad
    set nbot [expr {$nt + 0.205}]   ;# bottom of an nfet gate pad

    # devices
    set widths {}
    foreach slot {p0 p1 n0 n1} {
        if {![dict exists $spec $slot]} continue
        set device [lindex [dict get $spec $slot] 0]
        set w [lindex [dict get $spec $slot] 1]
        set l [lindex [dict get $spec $slot] 2]
        if {$l eq ""} { set l 0.15 }
        dict set widths $slot $w
        set x [expr {[string index $slot 1] == 0 ? $xa : $xb}]
        if {[string index $slot 0] == "p"} {
            fet $device $w $x [expr {$pb + $w / 2.0}] 0 1 $l
        } else {
            fet $device $w $x [expr {$nt - $w / 2.0}] 1 0 $l
        }
    }

    # straps between the two fingers of each pair
    foreach side {p n} {
        if {![dict exists $widths ${side}0]} continue
        set w [expr {min([dict get $widths ${side}0], [dict get $widths ${side}1])}]
        set h [expr {min(0.4, $w)}]
        set mid [expr {$side == "p" ? $pb + $w / 2.0 : $nt - $w / 2.0}]
        rect metal1 [expr {$xa + 0.105}] [expr {$mid - $h / 2}] [expr {$xb - 0.105}] [expr {$mid + $h / 2}]
    }

    # source and drain strips to the rails
    foreach strip [dict get $spec up] {
        set x [strip_x $strip $xa $xb]
        rect metal1 [expr {$x - 0.115}] $pb [expr {$x + 0.115}] [expr {$rail + 0.1}]
    }
    foreach strip [dict get $spec down] {
        set x [strip_x $strip $xa $xb]
        rect metal1 [expr {$x - 0.115}] [expr {$row_y + 0.4}] [expr {$x + 0.115}] $nt
    }

    # gate lines a and b
    foreach name {a b} x [list $xa $xb] {
        set line [dict get $spec $name]
        if {$line eq "-"} continue
        line_run $row_y $x 0.085 $line $ptop $nbot
    }

    # drain line c, jogged clear of p1's and n1's gate pads
    set line [dict get $spec c]
    if {$line ne "-"} {
        set kind [lindex $line 0]
        if {$kind ne "below"} { rect metal1 [expr {$xb + 0.105}] $pb [expr {$xc + 0.08}] [expr {$pb + 0.3}] }
        if {$kind ne "above"} { rect metal1 [expr {$xb + 0.105}] [expr {$nt - 0.3}] [expr {$xc + 0.08}] $nt }
        line_run $row_y $xc 0.08 $line [expr {$pb + 0.3}] [expr {$nt - 0.3}]
    }

    # strap line d
    set line [dict get $spec d]
    if {$line ne "-"} {
        set kind [lindex $line 0]
        set top [expr {$pb + [dict get $widths p0] / 2.0}]
        set bottom [expr {$nt - [dict get $widths n0] / 2.0}]
        line_run $row_y $xd 0.085 $line $top $bottom
    }
}

proc strip_x {strip xa xb} {
    switch $strip {
        s0 { return [expr {$xa - 0.22}] }
        d0 { return [expr {$xa + 0.22}] }
        s1 { return [expr {$xb - 0.22}] }
        d1 { return [expr {$xb + 0.22}] }
    }
}

# A line is {both T}, {above T} or {below T}; it runs from top (pfet side) and/or bottom (nfet side)
# to track T and drops a via there.
proc line_run {row_y x half line top bottom} {
    set kind [lindex $line 0]
    set y [track_y $row_y [lindex $line 1]]
    switch $kind {
        both  { rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top }
        above { rect metal1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] $top }
        below { rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$y + 0.1}] }
    }
    drop $x $y
}

# ---------------------------------------------------------------- SLICE TYPES

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# PA unit of weight 1 in slot k: in on p0 and n0 at the rails, enb on p1 (l 0.18) and en on n1, drains to
# the PA node. The enable devices sit at the node so that a unit that is off isolates it from in.
proc pa_slice {row_y x0 k} {
    global pfet nfet pfet_bottom t_in t_en t_node t_enb
    set nfet_top [expr {[track_y 0 $t_in] - 0.785}]
    slice $row_y $x0 [dict create \
        p0 [list $pfet 3.0] p1 [list $pfet 3.6 0.18] n0 [list $nfet 1.0] n1 [list $nfet 1.0] \
        a [list both $t_in] b "-" c [list both $t_node] d "-" up {s0} down {s0}] $nfet_top

    # split line b: enb from above, en from below
    set xb [expr {$x0 + 1.8}]
    line_run $row_y $xb 0.085 [list above [expr {$t_enb + $k}]] [expr {$row_y + $pfet_bottom - 0.205}] 0
    line_run $row_y $xb 0.085 [list below [expr {$t_en + $k}]] 0 [expr {$row_y + $nfet_top + 0.205}]
}

# NAND half of an enable gate: enb = not (pa_en and unit)
proc nand_slice {row_y x0 k} {
    global pfet nfet t_unit t_in t_enb
    slice $row_y $x0 [dict create \
        p0 [list $pfet 0.84] p1 [list $pfet 2.5] n0 [list $nfet 0.84] n1 [list $nfet 0.84] \
        a [list both $t_unit] b [list both $t_in] c [list below [expr {$t_enb + $k}]] \
        d [list above [expr {$t_enb + $k}]] up {s0 d1} down {s0}]
}

# NOR half: en = not (pa_enb or selb)
proc nor_slice {row_y x0 k} {
    global pfet nfet t_selb t_node t_en
    slice $row_y $x0 [dict create \
        p0 [list $pfet 1.68] p1 [list $pfet 1.68] n0 [list $nfet 0.84] n1 [list $nfet 0.42] \
        a [list both $t_node] b [list both $t_selb] c [list above [expr {$t_en + $k}]] \
        d [list below [expr {$t_en + $k}]] up {s0} down {s0 d1}]
}

# unit select inverter: selb = not unit
proc select_slice {row_y x0 k} {
    global pfet nfet t_unit t_selb
    slice $row_y $x0 [dict create \
        p1 [list $pfet 0.42] n1 [list $nfet 0.42] \
        a "-" b [list both $t_unit] c [list both $t_selb] d "-" up {s1} down {s1}]
}

# ---------------------------------------------------------------- FLOORPLAN

set pa_pitch 2.6
set gate_pitch 2.4
set xa_start 2.6
set xa_end [expr {$xa_start + 15 * $pa_pitch}]
set x_na 42.5                 ;# na trunk centre
set x_pa_en 43.6
set x_pa_enb 44.6
set xg_start 45.6
set xg_end [expr {$xg_start + 34 * $gate_pitch}]
set x_nb [expr {$xg_end + 0.9}]
set xb_start [expr {$x_nb + 1.2}]
set xb_end [expr {$xb_start + 15 * $pa_pitch}]
set x_in_a 1.8
set x_in_b [expr {$xb_end + 0.6}]
set x_vdd 0.7
set x_vss [expr {$x_right - 0.4}]

set y_in 0.75                 ;# centre of the input line under the rows
set row_low 2.0
set row_high [expr {$row_low + $row_pitch}]

# Row bits, slots a to d, weights 8 4 2 1
set bits [dict create $row_high {7 5 3 1} $row_low {6 4 2 0}]
set weights {8 4 2 1}

foreach row_y [list $row_low $row_high] {
    row_frame $row_y

    # PA-A and PA-B
    foreach x_start [list $xa_start $xb_start] {
        set x $x_start
        foreach k {0 1 2 3} w $weights {
            for {set i 0} {$i < $w} {incr i} {
                pa_slice $row_y $x $k
                set x [expr {$x + $pa_pitch}]
            }
        }
    }

    # enable gates with their unit selects
    set x $xg_start
    set bit_x {}
    foreach k {0 1 2 3} w $weights {
        lappend bit_x $x
        select_slice $row_y [expr {$x - 1.2}] $k
        set x [expr {$x + $gate_pitch}]
        for {set i 0} {$i < $w} {incr i} {
            nand_slice $row_y $x $k
            set x [expr {$x + $gate_pitch}]
            nor_slice $row_y $x $k
            set x [expr {$x + $gate_pitch}]
        }
    }
    lappend bit_x $x

    # tracks
    foreach k {0 1 2 3} {
        track $row_y [expr {$t_en + $k}] [expr {$xa_start + 0.2}] [expr {$xb_end - 0.2}]
        track $row_y [expr {$t_enb + $k}] [expr {$xa_start + 0.2}] [expr {$xb_end - 0.2}]
    }
    track $row_y $t_in [expr {$x_in_a - 0.2}] [expr {$xa_end - 0.2}]
    track $row_y $t_in [expr {$xb_start + 0.2}] [expr {$x_in_b + 0.2}]
    track $row_y $t_node [expr {$xa_start + 0.2}] [expr {$x_na + 0.3}]
    track $row_y $t_node [expr {$x_nb - 0.3}] [expr {$xb_end - 0.2}]
    track $row_y $t_in [expr {$x_pa_en - 0.2}] [expr {$xg_end - 0.2}]
    track $row_y $t_node [expr {$x_pa_enb - 0.2}] [expr {$xg_end - 0.2}]
    foreach x1 [lrange $bit_x 0 end-1] x2 [lrange $bit_x 1 end] {
        track $row_y $t_unit [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
        track $row_y $t_selb [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
    }

    # trunk joints
    foreach x [list $x_in_a $x_in_b] { via2 $x [track_y $row_y $t_in] }
    via2 $x_na [track_y $row_y $t_node]
    via2 $x_nb [track_y $row_y $t_node]
    via2 $x_pa_en [track_y $row_y $t_in]
    via2 $x_pa_enb [track_y $row_y $t_node]
    via1 $x_vdd [expr {$row_y + $rail_top + 0.24}]
    via1 $x_vss [expr {$row_y + 0.24}]
}

# ---------------------------------------------------------------- TRUNKS AND INPUT LINE

rect metal3 [expr {$x_in_a - 0.2}] [expr {$y_in - 0.25}] [expr {$x_in_b + 0.2}] [expr {$y_in + 0.25}]
foreach x [list $x_in_a $x_in_b] {
    rect metal2 [expr {$x - 0.2}] [expr {$y_in - 0.25}] [expr {$x + 0.2}] [expr {[track_y $row_high $t_in] + 0.2}]
    via2 $x $y_in
}
foreach x [list $x_pa_en $x_pa_enb] k [list $t_in $t_node] {
    rect metal2 [expr {$x - 0.2}] [expr {[track_y $row_low $k] - 0.2}] [expr {$x + 0.2}] [expr {[track_y $row_high $k] + 0.2}]
}

# ---------------------------------------------------------------- COUPLING CAPACITORS

# Units at an 18.7 x 17.5 um pitch, ABBA over BAAB. Every unit has its bottom plate (met3) tied by the
# same via2 bar to a met2 line under it: na lines 4 um below the unit centres, nb lines 4 um above, so
# an A unit and a B unit see mirror images of the same wiring. The top plates join on met5.
set cap_w 15.6
set cap_pitch_x 18.7
set cap_pitch_y 17.5
set cap_left [expr {($x_na + $x_nb) / 2.0 - 2 * $cap_pitch_x}]
set cap_bottom [expr {$row_high + $rail_top + 2.3}]
set column_x {}
for {set i 0} {$i < 4} {incr i} { lappend column_x [expr {$cap_left + (0.5 + $i) * $cap_pitch_x}] }
set row_cy [list [expr {$cap_bottom + 8.5}] [expr {$cap_bottom + 8.5 + $cap_pitch_y}]]
set pattern [list {b a a b} {a b b a}]

load cap_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [sky130::sky130_fd_pr__cap_mim_m3_1_check \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cap_w l $cap_w]]]
rect metal4 -0.8 -0.8 0.8 0.8
rect via4 -0.59 -0.59 0.59 0.59
rect metal5 -0.8 -0.8 0.8 0.8
save cap_unit
load frotx_pa_core -silent

foreach cy $row_cy units $pattern {
    set y_na [expr {$cy - 4.0}]
    set y_nb [expr {$cy + 4.0}]
    rect metal2 [expr {$x_na - 0.3}] [expr {$y_na - 0.3}] [expr {[lindex $column_x 3] + 8.0}] [expr {$y_na + 0.3}]
    rect metal2 [expr {[lindex $column_x 0] - 8.0}] [expr {$y_nb - 0.3}] [expr {$x_nb + 0.3}] [expr {$y_nb + 0.3}]
    foreach cx $column_x unit $units {
        place cap_unit $cx $cy
        set y [expr {$unit == "a" ? $y_na : $y_nb}]
        rect via2 [expr {$cx + 7.3}] [expr {$y - 0.14}] [expr {$cx + 7.9}] [expr {$y + 0.14}]
    }
    rect metal5 [expr {[lindex $column_x 0] - 1.0}] [expr {$cy - 1.0}] [expr {[lindex $column_x 3] + 1.0}] [expr {$cy + 1.0}]
}
set x_mid [expr {$cap_left + 2 * $cap_pitch_x}]
rect metal5 [expr {$x_mid - 1.0}] [lindex $row_cy 0] [expr {$x_mid + 1.0}] [lindex $row_cy 1]

# na and nb trunks from the PA rows to the capacitor lines
set y_trunk_top [expr {[lindex $row_cy 1] + 4.3}]
rect metal2 [expr {$x_na - 0.3}] [expr {[track_y $row_low $t_node] - 0.2}] [expr {$x_na + 0.3}] $y_trunk_top
rect metal2 [expr {$x_nb - 0.3}] [expr {[track_y $row_low $t_node] - 0.2}] [expr {$x_nb + 0.3}] $y_trunk_top

# ---------------------------------------------------------------- PRE-CHARGE AND PRE-DISCHARGE

# Five pfet fingers of 16 um between vdd and na, two nfet fingers of 12 um between nb and vss.
# Each finger has a gate contact at both ends to halve the poly delay.
set y_mid [expr {([lindex $row_cy 0] + [lindex $row_cy 1]) / 2.0}]
set y_supply [expr {$y_mid + 2.0}]
set y_node [expr {$y_mid - 3.0}]

proc finger_bank {device w xs x_join y_mid y_supply y_node} {
    set half [expr {$w / 2.0}]
    foreach x $xs {
        fet $device $w $x $y_mid 1 1
        via1 [expr {$x - 0.22}] $y_supply
        via1 [expr {$x + 0.22}] $y_node
    }
    set x1 [expr {min([lindex $xs 0], $x_join) - 0.3}]
    set x2 [expr {max([lindex $xs end], $x_join) + 0.3}]
    foreach y [list [expr {$y_mid + $half + 0.32}] [expr {$y_mid - $half - 0.32}]] {
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
    rect metal1 [expr {$x_join - 0.15}] [expr {$y_mid - $half - 0.435}] [expr {$x_join + 0.15}] [expr {$y_mid + $half + 0.435}]
}

set pc_x {30.0 31.2 32.4 33.6 34.8}
finger_bank $pfet 16 $pc_x 28.8 $y_mid $y_supply $y_node
rect nwell 27.2 [expr {$y_mid - 9.0}] 35.8 [expr {$y_mid + 9.0}]
rect nsubdiff 27.6 [expr {$y_mid - 7.0}] 28.0 [expr {$y_mid + 7.0}]
rect nsubdiffcont 27.715 [expr {$y_mid - 6.8}] 27.885 [expr {$y_mid + 6.8}]
rect locali 27.63 [expr {$y_mid - 6.98}] 27.97 [expr {$y_mid + 6.98}]
rect viali 27.715 [expr {$y_mid - 6.8}] 27.885 [expr {$y_mid + 6.8}]
rect metal1 27.64 [expr {$y_mid - 7.0}] 27.96 [expr {$y_mid + 7.0}]
via1 27.8 $y_supply
rect metal2 [expr {$x_vdd - 0.4}] [expr {$y_supply - 0.4}] 35.2 [expr {$y_supply + 0.4}]
rect metal2 29.8 [expr {$y_node - 0.4}] [expr {$x_na + 0.3}] [expr {$y_node + 0.4}]

set pd_x [list [expr {$xb_start + 4.0}] [expr {$xb_start + 5.2}]]
set pd_join [expr {$xb_start + 6.4}]
finger_bank $nfet 12 $pd_x $pd_join $y_mid $y_supply $y_node
set x_ptap [expr {$xb_start + 7.4}]
rect psubdiff [expr {$x_ptap - 0.2}] [expr {$y_mid - 5.0}] [expr {$x_ptap + 0.2}] [expr {$y_mid + 5.0}]
rect psubdiffcont [expr {$x_ptap - 0.085}] [expr {$y_mid - 4.8}] [expr {$x_ptap + 0.085}] [expr {$y_mid + 4.8}]
rect locali [expr {$x_ptap - 0.17}] [expr {$y_mid - 4.98}] [expr {$x_ptap + 0.17}] [expr {$y_mid + 4.98}]
rect viali [expr {$x_ptap - 0.085}] [expr {$y_mid - 4.8}] [expr {$x_ptap + 0.085}] [expr {$y_mid + 4.8}]
rect metal1 [expr {$x_ptap - 0.16}] [expr {$y_mid - 5.0}] [expr {$x_ptap + 0.16}] [expr {$y_mid + 5.0}]
rect metal1 [expr {$x_ptap - 0.16}] [expr {$y_mid + 4.34}] $x_vss [expr {$y_mid + 4.66}]
via1 $x_vss [expr {$y_mid + 4.5}]
rect metal2 [expr {[lindex $pd_x 0] - 0.5}] [expr {$y_supply - 0.4}] [expr {$x_vss + 0.4}] [expr {$y_supply + 0.4}]
rect metal2 [expr {$x_nb - 0.3}] [expr {$y_node - 0.4}] [expr {[lindex $pd_x end] + 0.5}] [expr {$y_node + 0.4}]

# supply trunks
rect metal2 [expr {$x_vdd - 0.4}] [expr {$row_low + $rail_top}] [expr {$x_vdd + 0.4}] [expr {$y_supply + 0.4}]
rect metal2 [expr {$x_vss - 0.4}] $row_low [expr {$x_vss + 0.4}] [expr {$y_mid + 4.9}]

# ---------------------------------------------------------------- LABELS

set y_port [expr {$row_low + 12.0}]
label_on vdd metal2 [expr {$x_vdd - 0.4}] [expr {$y_mid - 1.0}] [expr {$x_vdd + 0.4}] [expr {$y_mid}]
label_on vss metal2 [expr {$x_vss - 0.4}] [expr {$y_mid - 1.0}] [expr {$x_vss + 0.4}] [expr {$y_mid}]
label_on in metal3 10.0 [expr {$y_in - 0.25}] 11.0 [expr {$y_in + 0.25}]
label_on pa_en metal2 [expr {$x_pa_en - 0.2}] $y_port [expr {$x_pa_en + 0.2}] [expr {$y_port + 1.0}]
label_on pa_enb metal2 [expr {$x_pa_enb - 0.2}] $y_port [expr {$x_pa_enb + 0.2}] [expr {$y_port + 1.0}]
label_on pc metal1 28.65 [expr {$y_mid - 0.5}] 28.95 [expr {$y_mid + 0.5}]
label_on pd metal1 [expr {$pd_join - 0.15}] [expr {$y_mid - 0.5}] [expr {$pd_join + 0.15}] [expr {$y_mid + 0.5}]
foreach row_y [list $row_high $row_low] {
    foreach bit [dict get $bits $row_y] k {0 1 2 3} {
        set y [track_y $row_y $t_unit]
        set x [expr {[lindex $bit_x $k] + 0.3}]
        label_on unit$bit metal3 $x [expr {$y - 0.165}] [expr {$x + 0.5}] [expr {$y + 0.165}]
    }
}
label_on out metal5 [expr {$x_mid - 1.0}] [expr {$y_mid - 1.0}] [expr {$x_mid + 1.0}] [expr {$y_mid + 1.0}]

# inner nodes for probes, not ports
box values [fmt [expr {$x_na - 0.3}]]um [fmt $y_port]um [fmt [expr {$x_na + 0.3}]]um [fmt [expr {$y_port + 1.0}]]um
label na c metal2
box values [fmt [expr {$x_nb - 0.3}]]um [fmt $y_port]um [fmt [expr {$x_nb + 0.3}]]um [fmt [expr {$y_port + 1.0}]]um
label nb c metal2

# ---------------------------------------------------------------- WRITE

select top cell
puts "BOUNDS [box values]"
save frotx_pa_core
gds write frotx_pa_core.gds
if {[info exists env(LAYOUT_DRC)]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC_COUNT [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC_WHY $why :: [lrange $boxes 0 3]" }
}
quit -noprompt
