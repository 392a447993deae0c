# =============================================================================
# arccap_resamp.tcl  --  residue amplifier layout in Magic
# =============================================================================

# ---------------------------------------------------------------- device sizes

# name        model            W      L     nf
set sizes {
    MTAIL     nfet_01v8        160    1     40
    MINP      nfet_01v8_lvt    60     2     6
    MINN      nfet_01v8_lvt    60     2     6
    MLOADD    pfet_01v8_lvt    48     1.5   3
    MLOAD     pfet_01v8_lvt    48     1.5   3
    MOUT      pfet_01v8_lvt    288    1.5   18
    MSINK     nfet_01v8        224    1     56
    MSINKC    nfet_01v8        224    1     56
    MMILN     nfet_01v8_lvt    8      0.15  2
    MMILP     pfet_01v8_lvt    8      0.35  2
    MHOLDN    nfet_01v8_lvt    0.42   0.15  1
    MHOLDP    pfet_01v8_lvt    0.42   0.35  1
    MMILINVN  nfet_01v8        0.42   0.15  1
    MMILINVP  pfet_01v8        1      0.15  1
    MRSTINVN  nfet_01v8        0.42   0.15  1
    MRSTINVP  pfet_01v8        1      0.15  1
    MNORRSTN  nfet_01v8        0.42   0.15  1
    MNORMILN  nfet_01v8        0.42   0.15  1
    MNORRSTP  pfet_01v8        1      0.15  1
    MNORMILP  pfet_01v8        1      0.15  1
    MORINVN   nfet_01v8        0.42   0.15  1
    MORINVP   pfet_01v8        1      0.15  1
    MS1N      nfet_01v8_lvt    1.5    0.15  1
    MS2N      nfet_01v8_lvt    1      0.15  1
    MS3N      nfet_01v8_lvt    1      0.15  1
    MS1P      pfet_01v8_lvt    3      0.35  1
    MS2P      pfet_01v8_lvt    1      0.35  1
    MS3P      pfet_01v8_lvt    2      0.35  1
}

# name        drain   gate    source  bulk
set terminals {
    MTAIL     TAIL    VBN     VSS     VSS
    MINP      X       VREF    TAIL    VSS
    MINN      MIR     SENSE   TAIL    VSS
    MLOADD    MIR     MIR     VDD     VDD
    MLOAD     X       MIR     VDD     VDD
    MOUT      OUT     X       VDD     VDD
    MSINK     SINK    VBN     VSS     VSS
    MSINKC    OUT     VBNC    SINK    VSS
    MMILN     ZERO    MILOR   EXTRA   VSS
    MMILP     EXTRA   MILB    ZERO    VDD
    MHOLDN    EXTRA   MILB    OUT     VSS
    MHOLDP    EXTRA   MILOR   OUT     VDD
    MMILINVN  MILB    MILOR   VSS     VSS
    MMILINVP  MILB    MILOR   VDD     VDD
    MRSTINVN  RSTB    RST     VSS     VSS
    MRSTINVP  RSTB    RST     VDD     VDD
    MNORRSTN  MILNOR  RST     VSS     VSS
    MNORMILN  MILNOR  MIL     VSS     VSS
    MNORRSTP  NORMID  RST     VDD     VDD
    MNORMILP  MILNOR  MIL     NORMID  VDD
    MORINVN   MILOR   MILNOR  VSS     VSS
    MORINVP   MILOR   MILNOR  VDD     VDD
    MS1N      RES     RST     MID     VSS
    MS2N      MID     RST     SWITCHED VSS
    MS3N      MID     RSTB    VREF    VSS
    MS1P      RES     RSTB    MID     VDD
    MS2P      MID     RSTB    SWITCHED VDD
    MS3P      MID     RST     VREF    VDD
}

# name        top     bottom  W      L
set capacitors {
    CMILLER   ZERO    OUT     26     26
    CRESET1   EXTRA   OUT     30     30
    CRESET2   EXTRA   OUT     30     30
    CRESET3   EXTRA   OUT     30     30
    CRESET4   EXTRA   OUT     30     30
    CRESET5   EXTRA   OUT     30     30
    CRESET6   EXTRA   OUT     30     30
    CBIAS     VBN     VSS     31.5   31.5
    CBIASC    VBNC    VSS     22     22
}

# name        L      top     bottom
set resistors {
    RZERO     3      X       ZERO
    RSERIES   15     SWITCHED SENSE
}

# coarse CDAC unit cell for C2
set unit_cap 2.1

# ---------------------------------------------------------------- floorplan

# Each group is one guard ring. A token is a device, D for a shorted dummy
# finger, and a device written NAME:F contributes single fingers, so that the
# matched pairs interleave finger by finger. The SENSE and RES halves of the
# T-switch sit in rings of their own with the VREF hold between them, because
# any coupling from RES or OUT to SENSE adds to C2 and moves the gain. Every
# SENSE connection lies left of every RES and OUT connection, so that no RES
# or OUT line crosses the SENSE track. The series resistor, whose body is
# SENSE, stands between the tail and the input pair, where no gate switches:
# beside the RST gates of MS2N it took 0.29 fF from RST. A group of kind r is
# one resistor.
set groups {
    tail     n  {MTAIL}
    series   r  {RSERIES}
    pair     n  {D MINP:1 MINN:1 MINN:1 MINP:1 MINP:1 MINN:1 MINN:1 MINP:1 MINP:1 MINN:1 MINN:1 MINP:1 D}
    sensen   n  {MS2N}
    sensep   p  {MS2P}
    holdn    n  {MS3N MRSTINVN}
    holdp    p  {MS3P MRSTINVP}
    resn     n  {MS1N}
    resp     p  {MS1P}
    load     p  {D MLOADD:1 MLOAD:1 MLOAD:1 MLOADD:1 MLOADD:1 MLOAD:1 D}
    output   p  {MOUT}
    sink     n  {MSINK MSINKC}
    milnmos  n  {MMILN MHOLDN MMILINVN}
    milpmos  p  {MMILP MHOLDP MMILINVP}
    milorn   n  {MNORRSTN MNORMILN MORINVN}
    milorp   p  {MNORRSTP MNORMILP MORINVP}
    zero     r  {RZERO}
}

# channel tracks from the bottom up, and the ports. SENSE runs between VREF
# and VSS, two quiet tracks that shield it along its whole length, and above
# every line that switches or carries bias on its side of the row (RST, RSTB,
# MIL, MID, SWITCHED, VBN), so that none of their verticals crosses it. With
# SENSE between SWITCHED and VBN, VBN put 4.6 fF on SENSE and RSTB 0.37 fF,
# and a reset step at RES that rested on RSTB's edge cancelling the switch's
# charge; shielded, RST and RSTB are under 0.01 fF and VBN 0.18 fF.
set tracks {TAIL X MIR SINK MILB NORMID MILNOR MILOR MID SWITCHED RSTB RST MIL VBN VREF SENSE VSS VBNC ZERO EXTRA RES OUT VDD}
set shields {VREF VSS}
set ports  {SENSE RES OUT VREF RST MIL VBN VBNC VDD VSS}

set track_pitch     0.9
set vertical_pitch  0.8
set bar_pitch       0.7
set group_gap       2.5

# ---------------------------------------------------------------- drawing helpers

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc internal_bbox {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    set result {}
    foreach value $bbox {lappend result [expr {$value * 0.005}]}
    return $result
}

# via1 on a vertical metal1 line landing on a horizontal metal2 bar
proc via1_at {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box m1   [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    paint_box m2   [expr {$x - 0.19}] [expr {$y - 0.18}] [expr {$x + 0.19}] [expr {$y + 0.18}]
}

# via2 from a horizontal metal2 bar to a vertical metal3 line
proc via2_at {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box m2   [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}]
    paint_box m3   [expr {$x - 0.2}]  [expr {$y - 0.23}] [expr {$x + 0.2}]  [expr {$y + 0.23}]
}

proc via3_at {x y} {
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box m4   [expr {$x - 0.3}]  [expr {$y - 0.3}]  [expr {$x + 0.3}]  [expr {$y + 0.3}]
}

proc via4_at {x y} {
    paint_box via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    paint_box m4   [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    paint_box m5   [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
}

# m3 line from a bar up to its channel track
set verticals {}
array set track_reach {}
proc vertical_m3 {x y1 net} {
    global verticals track_reach
    set y2 [track_y $net]
    via2_at $x $y1
    via2_at $x $y2
    paint_box m3 [expr {$x - 0.2}] [expr {$y1 - 0.23}] [expr {$x + 0.2}] [expr {$y2 + 0.23}]
    lappend verticals [list $x $y1 $y2]
    lappend track_reach($net) $x
}

# first free x at or right of x for an m3 landing at height y
proc free_landing {x y} {
    global verticals
    while {1} {
        set clear 1
        foreach line $verticals {
            lassign $line lx ly1 ly2
            if {abs($lx - $x) < 1.0 && $y > $ly1 - 1.0 && $y < $ly2 + 1.0} {
                set clear 0
                break
            }
        }
        if {$clear} {return [snapped $x]}
        set x [expr {$x + 0.4}]
    }
}

proc track_y {net} {
    global tracks track_pitch channel_bottom
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no channel track for net $net"}
    return [expr {$channel_bottom + $index * $track_pitch}]
}

# ---------------------------------------------------------------- device cells

array set cell_cache {}

proc mos_cell {model w l nf} {
    global cell_cache
    set key "$model $w $l $nf"
    if {![info exists cell_cache($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]
        set gate_type [expr {[string match nfet* $model] ? "allnfets" : "allpfets"}]
        set cell_cache($key) [list $name [internal_bbox $name $gate_type] [internal_bbox $name pc]]
    }
    return $cell_cache($key)
}

proc place_cell {cell x y {orientation 0}} {
    load arccap_resamp
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell $cell $orientation child 0 0
}

# ---------------------------------------------------------------- transistor groups

array set size_of {}
foreach {name model w l nf} $sizes {set size_of($name) [list $model $w $l $nf]}
array set nets_of {}
foreach {name drain gate source bulk} $terminals {set nets_of($name) [list $drain $gate $source $bulk]}

# split a group into units: {model w l nf drain gate source}
proc group_units {tokens} {
    global size_of nets_of
    set units {}
    set dummy_of {}
    foreach token $tokens {
        if {$token eq "D"} {
            lappend units dummy
            continue
        }
        lassign [split $token :] name fingers
        lassign $size_of($name) model w l nf
        lassign $nets_of($name) drain gate source bulk
        set finger_w [expr {double($w) / $nf}]
        if {$fingers ne ""} {
            lappend units [list $model $finger_w $l $fingers $drain $gate $source]
            set dummy_of [list $model $finger_w $l 1 $bulk $bulk $bulk]
        } elseif {$l < 0.26 && $nf > 1} {
            # short gates get one unit a finger, the generator alternates their contacts otherwise
            for {set i 0} {$i < $nf} {incr i} {
                lappend units [list $model $finger_w $l 1 $drain $gate $source]
            }
        } else {
            lappend units [list $model $finger_w $l $nf $drain $gate $source]
        }
    }
    set result {}
    foreach unit $units {
        if {$unit eq "dummy"} {set unit $dummy_of}
        lappend result $unit
    }
    return $result
}

# every finger of every device placed exactly once
proc check_fingers {} {
    global groups sizes
    array set placed {}
    foreach {group kind tokens} $groups {
        if {$kind eq "r"} continue
        foreach token $tokens {
            if {$token eq "D"} continue
            lassign [split $token :] name fingers
            if {$fingers eq ""} {set fingers [lindex $sizes [expr {[lsearch -exact $sizes $name] + 4}]]}
            if {![info exists placed($name)]} {set placed($name) 0}
            incr placed($name) $fingers
        }
    }
    foreach {name model w l nf} $sizes {
        if {![info exists placed($name)] || $placed($name) != $nf} {
            error "$name has $nf fingers but the floorplan places [expr {[info exists placed($name)] ? $placed($name) : 0}]"
        }
    }
}

proc add_unique {listname value} {
    upvar $listname items
    if {[lsearch -exact $items $value] < 0} {lappend items $value}
}

proc draw_group {tokens kind left} {
    global bar_pitch vertical_pitch

    set bulk [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set units [group_units $tokens]

    # unit cells and their reach
    set cells {}
    set gate_nets {}
    set diffusion_nets {}
    set reach 0
    set tallest 0
    foreach unit $units {
        lassign $unit model w l nf drain gate source
        lassign [mos_cell $model $w $l $nf] cell gate_box contact_box
        lappend cells [list $cell $gate_box $contact_box]
        add_unique gate_nets $gate
        add_unique diffusion_nets $source
        add_unique diffusion_nets $drain
        set height [expr {[lindex $gate_box 3] - [lindex $gate_box 1]}]
        if {$height > $tallest} {set tallest $height}
        set above [expr {[lindex $contact_box 3] - [lindex $gate_box 3]}]
        if {$above > $reach} {set reach $above}
    }

    # units side by side, diffusion tops at y = 0
    set x [expr {$left + 1.2}]
    set origins {}
    foreach entry $cells {
        lassign $entry cell gate_box contact_box
        set origin_x [expr {$x - [lindex $gate_box 0] + 0.29}]
        set origin_y [expr {-[lindex $gate_box 3]}]
        place_cell $cell $origin_x $origin_y
        lappend origins [list $origin_x $origin_y]
        set x [expr {$origin_x + [lindex $gate_box 2] + 0.29 + 0.6}]
    }
    set slots [expr {[llength $gate_nets] + [llength $diffusion_nets] + 1}]
    set right [expr {max($x + 0.6, $left + 1.2 + $slots * $vertical_pitch + 0.6)}]
    load arccap_resamp

    # bars
    set gate_base [expr {$reach + 0.6}]
    set diffusion_base [expr {-$tallest - 0.6}]
    set bars {}
    set index 0
    foreach net $gate_nets {
        set y [expr {$gate_base + $index * $bar_pitch}]
        paint_box m2 [expr {$left + 0.3}] [expr {$y - 0.18}] [expr {$right - 0.3}] [expr {$y + 0.18}]
        lappend bars [list $net $y]
        set gate_y($net) $y
        incr index
    }
    set top_bar [expr {$gate_base + ($index - 1) * $bar_pitch}]
    set index 0
    foreach net $diffusion_nets {
        set y [expr {$diffusion_base - $index * $bar_pitch}]
        paint_box m2 [expr {$left + 0.3}] [expr {$y - 0.18}] [expr {$right - 0.3}] [expr {$y + 0.18}]
        lappend bars [list $net $y]
        set diffusion_y($net) $y
        incr index
    }
    set bottom_bar [expr {$diffusion_base - ($index - 1) * $bar_pitch}]

    # gate stubs and source and drain strips
    foreach unit $units entry $cells origin $origins {
        lassign $unit model w l nf drain gate source
        lassign $entry cell gate_box contact_box
        lassign $origin origin_x origin_y
        set pitch [expr {$l + 0.29}]
        set contact_y [expr {$origin_y + ([lindex $contact_box 1] + [lindex $contact_box 3]) / 2.0}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set fx [expr {$origin_x + [lindex $gate_box 0] + $l / 2.0 + $finger * $pitch}]
            set by $gate_y($gate)
            paint_box m1 [expr {$fx - 0.115}] $contact_y [expr {$fx + 0.115}] $by
            via1_at $fx $by
        }
        set bottom [expr {$origin_y + [lindex $gate_box 1]}]
        for {set column 0} {$column <= $nf} {incr column} {
            set cx [expr {$origin_x + [lindex $gate_box 0] - 0.145 + $column * $pitch}]
            set net [expr {$column % 2 == 0 ? $source : $drain}]
            set by $diffusion_y($net)
            paint_box m1 [expr {$cx - 0.115}] $by [expr {$cx + 0.115}] [expr {$bottom + 0.1}]
            via1_at $cx $by
        }
    }

    # guard ring, tied at its top side
    set ring_bottom [expr {$bottom_bar - 0.9}]
    set ring_top [expr {$top_bar + 0.9}]
    box [snapped $left]um [snapped $ring_bottom]um [snapped $right]um [snapped $ring_top]um
    if {$kind eq "n"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    foreach side [list $ring_top $ring_bottom] {
        paint_box mcon [expr {$left + 0.4}] [expr {$side - 0.085}] [expr {$right - 0.4}] [expr {$side + 0.085}]
        paint_box m1 [expr {$left + 0.34}] [expr {$side - 0.145}] [expr {$right - 0.34}] [expr {$side + 0.145}]
    }
    set tie_x [expr {$left + 0.6 + [llength $bars] * $vertical_pitch}]
    via1_at $tie_x $ring_top
    lappend bars [list $bulk $ring_top]

    # one m3 line a bar to the channel
    set vx [expr {$left + 0.6}]
    foreach bar $bars {
        lassign $bar net y
        vertical_m3 $vx $y $net
        set vx [expr {$vx + $vertical_pitch}]
    }
    return [list $right $ring_top $ring_bottom]
}

# ---------------------------------------------------------------- resistors

# a high-po resistor standing in the row, its ends taken up to their tracks
proc draw_resistor {name left} {
    global resistors
    set index [lsearch -exact $resistors $name]
    lassign [lrange $resistors $index [expr {$index + 3}]] name length top bottom
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l $length guard 0]
    set ends [internal_bbox $cell xpc]
    set x [expr {$left + 1.0}]
    set y -6.0
    place_cell $cell $x $y
    load arccap_resamp
    set end_top [expr {$y + [lindex $ends 3] - 1.0}]
    set end_bottom [expr {$y - [lindex $ends 3] + 1.0}]
    via1_at $x $end_top
    vertical_m3 $x $end_top $top
    via1_at $x $end_bottom
    paint_box m2 [expr {$x - 0.18}] [expr {$end_bottom - 0.18}] [expr {$x + 1.0}] [expr {$end_bottom + 0.18}]
    vertical_m3 [expr {$x + 0.8}] $end_bottom $bottom
    return [expr {$x + 2.0}]
}

# ---------------------------------------------------------------- capacitor cells

proc cap_cell {w l} {
    global cell_cache
    set key "mim $w $l"
    if {![info exists cell_cache($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        set cell_cache($key) [list $name [internal_bbox $name mimcap] \
            [internal_bbox $name mimcc] [internal_bbox $name via3] [internal_bbox $name m3]]
    }
    return $cell_cache($key)
}

# m4 line from a plate down to its channel track
proc landing {x y_from net} {
    global track_reach
    set y [track_y $net]
    lappend track_reach($net) $x
    paint_box m4 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] $y_from
    via3_at $x $y
    via2_at $x $y
}

proc landings_free {pairs} {
    foreach {x net} $pairs {
        if {[free_landing $x [track_y $net]] != [snapped $x]} {return 0}
    }
    return 1
}

# ---------------------------------------------------------------- start

load arccap_resamp
snap internal
set channel_bottom 7.0
set channel_top [expr {$channel_bottom + ([llength $tracks] - 1) * $track_pitch}]

# ---------------------------------------------------------------- transistor row

check_fingers
set left 0.0
array set group_left {}
foreach {name kind tokens} $groups {
    set group_left($name) $left
    if {$kind eq "r"} {
        set right [draw_resistor [lindex $tokens 0] $left]
    } else {
        lassign [draw_group $tokens $kind $left] right ring_top ring_bottom
    }
    set left [expr {$right + $group_gap}]
}

# ---------------------------------------------------------------- C2 array

# The four C2 units stand in one column, ringed by dummy units whose plates
# are tied to VSS. Their bottom plates face a metal3 spine on the right, which
# leaves downwards as RES. Their top plates leave from the left corners on
# metal4 to two via4 pads in a wide gap and go out to the left on metal5, so
# that SENSE stays beyond the fringe reach of RES. Each exit still crosses
# the unit's own metal3 rim, which extracts near 0.05 fF of SENSE to RES.
set cap_bottom [expr {$channel_top + 4.0}]
lassign [cap_cell $unit_cap $unit_cap] unit plate contact via m3
set unit_width [expr {[lindex $m3 2] - [lindex $m3 0]}]
set pitch_y    [expr {[lindex $m3 3] - [lindex $m3 1] + 3.0}]
set side_gap   8.0
set spine_gap  1.4
set rows       6
set plate_cx [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
set plate_cy [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
set via_cx   [expr {([lindex $via 0] + [lindex $via 2]) / 2.0}]

proc column_left {column} {
    global array_x unit_width side_gap spine_gap
    set widths [list 0 [expr {$unit_width + $side_gap}] [expr {2 * $unit_width + $side_gap + $spine_gap}]]
    return [expr {$array_x + [lindex $widths $column]}]
}

# x in the array of a point of a unit cell, the right column mirrored
proc unit_x {column child_x} {
    global m3
    set left [column_left $column]
    if {$column == 2} {
        return [expr {$left + [lindex $m3 2] - $child_x}]
    }
    return [expr {$left - [lindex $m3 0] + $child_x}]
}

proc unit_y {row child_y} {
    global array_y pitch_y m3
    return [expr {$array_y + $row * $pitch_y - [lindex $m3 1] + $child_y}]
}

# the RES landing sits over the RES half of the T-switch
set x [expr {$group_left(resn) - 2 * $unit_width - $side_gap - $spine_gap}]
while {1} {
    set array_x $x
    set dummy_x [unit_x 0 $plate_cx]
    set sense_x [expr {$array_x - 2.0}]
    set res_x   [expr {[unit_x 1 [lindex $m3 2]] + 0.5 * $spine_gap}]
    if {[landings_free [list $dummy_x VSS $sense_x SENSE $res_x RES]]} {break}
    set x [expr {$x + 0.4}]
}
set array_y $cap_bottom
set last_row [expr {$rows - 1}]
for {set column 0} {$column < 3} {incr column} {
    set orientation [expr {$column == 2 ? "h" : "0"}]
    for {set row 0} {$row < $rows} {incr row} {
        place_cell $unit [unit_x $column 0] [unit_y $row 0] $orientation
    }
}
load arccap_resamp

# dummy plates shorted and tied together
foreach row [list 0 $last_row] {
    set y [unit_y $row $plate_cy]
    paint_box m4 [unit_x 0 $plate_cx] [expr {$y - 0.4}] [unit_x 2 $plate_cx] [expr {$y + 0.4}]
}
foreach column {0 2} {
    set cx [unit_x $column $plate_cx]
    paint_box m4 [expr {$cx - 0.4}] [unit_y 0 $plate_cy] [expr {$cx + 0.4}] [unit_y $last_row $plate_cy]
    set vx [unit_x $column $via_cx]
    for {set row 1} {$row < $last_row} {incr row} {
        set y [unit_y $row $plate_cy]
        paint_box m4 [expr {min($cx, $vx)}] [expr {$y - 0.4}] [expr {max($cx, $vx)}] [expr {$y + 0.4}]
    }
}
landing $dummy_x [unit_y 0 $plate_cy] VSS

# C2 bottom plates to the spine on metal3
set spine_bottom [expr {$array_y - 1.2}]
for {set row 1} {$row < $last_row} {incr row} {
    paint_box m3 [unit_x 1 [lindex $m3 2]] [unit_y $row [lindex $m3 1]] [expr {$res_x + 0.2}] [unit_y $row [lindex $m3 3]]
}
paint_box m3 [expr {$res_x - 0.2}] $spine_bottom [expr {$res_x + 0.2}] [unit_y [expr {$last_row - 1}] [lindex $m3 3]]
via3_at $res_x [expr {$spine_bottom + 0.3}]
landing $res_x [expr {$spine_bottom + 0.3}] RES

# C2 top plates, one metal4 exit each from a left corner to the pad of its pair
set pad_x [expr {[unit_x 0 [lindex $m3 2]] + 1.1}]
proc pad_y {row} {
    global m3
    set lower [expr {$row % 2 ? $row : $row - 1}]
    return [expr {([unit_y $lower [lindex $m3 3]] + [unit_y [expr {$lower + 1}] [lindex $m3 1]]) / 2.0}]
}
proc top_plate_exit {row} {
    global contact pad_x
    set gap_y [pad_y $row]

    # flush with the plate's metal4, which overhangs its contact cuts by 5 nm
    if {$row % 2} {
        set y1 [unit_y $row [expr {[lindex $contact 3] - 0.295}]]
        set y2 [unit_y $row [expr {[lindex $contact 3] + 0.005}]]
    } else {
        set y1 [unit_y $row [expr {[lindex $contact 1] - 0.005}]]
        set y2 [unit_y $row [expr {[lindex $contact 1] + 0.295}]]
    }
    paint_box m4 [expr {$pad_x - 0.3}] $y1 [unit_x 1 [expr {[lindex $contact 0] + 0.3}]] $y2
    paint_box m4 [expr {$pad_x - 0.3}] [expr {min($y1, $gap_y)}] [expr {$pad_x + 0.3}] [expr {max($y2, $gap_y)}]
}
set c2_rows {1 2 3 4}
foreach row $c2_rows {
    top_plate_exit $row
}

# SENSE leaves to the left and down past the dummy column
set drop_y [expr {$array_y - 2.6}]
foreach row {1 3} {
    set y [pad_y $row]
    via4_at $pad_x $y
    paint_box m5 [expr {$sense_x - 0.8}] [expr {$y - 0.8}] [expr {$pad_x + 0.8}] [expr {$y + 0.8}]
}
paint_box m5 [expr {$sense_x - 0.8}] [expr {$drop_y - 0.8}] [expr {$sense_x + 0.8}] [expr {[pad_y 3] + 0.8}]
via4_at $sense_x $drop_y
landing $sense_x $drop_y SENSE

# ---------------------------------------------------------------- capacitor row

# right of C2, so that no OUT landing comes down across the SENSE track
set x [expr {[unit_x 2 [lindex $m3 0]] + 2.0}]
foreach {name top bottom w l} $capacitors {
    lassign [cap_cell $w $l] cell plate contact via m3
    while {1} {
        set origin_x [expr {$x - [lindex $m3 0]}]
        set top_x [expr {$origin_x + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
        set bottom_x [expr {$origin_x + ([lindex $via 0] + [lindex $via 2]) / 2.0}]
        if {[landings_free [list $top_x $top $bottom_x $bottom]]} {break}
        set x [expr {$x + 0.4}]
    }
    set origin_y [expr {$cap_bottom - [lindex $m3 1]}]
    place_cell $cell $origin_x $origin_y
    load arccap_resamp
    landing $top_x [expr {$origin_y + [lindex $contact 1] + 0.5}] $top
    landing $bottom_x [expr {$origin_y + [lindex $via 1] + 0.5}] $bottom
    set x [expr {$origin_x + [lindex $m3 2] + 2.0}]
}

# ---------------------------------------------------------------- channel and ports

# each track runs between its outermost connections, its port at the left
# end; the shields of SENSE run 1 um beyond both of its ends
set sense_reach [lsort -real $track_reach(SENSE)]
foreach net $shields {
    lappend track_reach($net) [expr {[lindex $sense_reach 0] - 1.0}] [expr {[lindex $sense_reach end] + 1.0}]
}
array set track_start {}
foreach net $tracks {
    set y [track_y $net]
    set reach [lsort -real $track_reach($net)]
    set track_start($net) [expr {[lindex $reach 0] - 0.5}]
    paint_box m2 $track_start($net) [expr {$y - 0.2}] [expr {[lindex $reach end] + 0.5}] [expr {$y + 0.2}]
}
set index 1
foreach net $ports {
    set y [track_y $net]
    set start $track_start($net)
    box [snapped $start]um [snapped [expr {$y - 0.2}]]um [snapped [expr {$start + 1.0}]]um [snapped [expr {$y + 0.2}]]um
    label $net c m2
    port make $index
    incr index
}

# ---------------------------------------------------------------- write out

select top cell
writeall force
gds write arccap_resamp.gds
quit -noprompt
