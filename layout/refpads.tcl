# ----------------------------------------------------------------------------
# refpads.tcl        layout of the ANT tap and the tref pads
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/refpads.tcl

# ---- sizes (um), as in the schematic ---------------------------------------
set rsil_w      0.5
set cap_dc      18
set switch_w    4
set switch_l    0.45

# Segments of each arm in the order of the chain, from the DC block through
# the series resistor to the middle node, then through the parallel one to
# bias. Both counts are odd, so the chain starts and ends on upper heads.
set arms {
    a  {rs {93.5}                            rp {91.25 91.25 91.25 91.25 91.25}}
    tx {rs {48.25 48.25 48.25}               rp {54.28 54.28 54.28}}
    bt {rs {48.25 48.25 48.25}               rp {54.28 54.28 54.28}}
    rx {rs {64.06 64.06 64.06 64.06 64.06}   rp {91.82}}
}

# ---- floorplan (um) --------------------------------------------------------
set column_pitch 2.0
set cap_pitch    21.2
set switch_pitch 2.6
set y_switch     0.0
set y_mid        4.6
set mid_pitch    1.2
set y_rsil       8.2
set track_top    -4.0
set track_pitch  0.8
set out_dir      build/layout

# shared procedures and the kit's sheet and via resistances
source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Drawing helpers
# ============================================================================

# Cuts from metal $lo up to metal $hi at one point, pads of the least area
proc via_column {lo hi x y} {
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# A PCell centred on (x, y)
proc place_centred {generator name x y args} {
    place $generator $name $x $y {*}$args
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {($x1 + $x2) / 2 - $x}]
    set dy [expr {($y1 + $y2) / 2 - $y}]
    if {$dx > 1e-4} {move left ${dx}um} elseif {$dx < -1e-4} {move right [expr {-$dx}]um}
    if {$dy > 1e-4} {move down ${dy}um} elseif {$dy < -1e-4} {move up [expr {-$dy}]um}
    select clear
}

# ============================================================================
# Cell
# ============================================================================

load refpads -force
snap internal
drc off

# ---- resistor columns ------------------------------------------------------
# The arms stand side by side, every segment upright with its lower head on
# y_rsil. Each arm's chain runs from right to left, so its middle node comes
# near the switch row in the centre. Link k of a chain joins the lower heads
# when k is even and the upper heads when it is odd.
set head 0.2
set columns [dict create]
set column 0
set y_top 0.0
foreach {arm parts} $arms {
    set chain [concat [dict get $parts rs] [dict get $parts rp]]
    set count_rs [llength [dict get $parts rs]]
    set count [llength $chain]
    set heads {}
    for {set k 0} {$k < $count} {incr k} {
        set length [lindex $chain $k]
        set x [expr {($column + $count - 1 - $k) * $column_pitch}]
        if {$k < $count_rs} {
            set name rs${arm}[expr {$k + 1}]
        } else {
            set name rp${arm}[expr {$k - $count_rs + 1}]
        }
        place rsil $name $x $y_rsil w $rsil_w l $length bar 0 guard 0 vias 0
        set high [expr {$y_rsil + $length + 0.7 - $head}]
        lappend heads [list [expr {$x + $rsil_w / 2}] [expr {$y_rsil + $head}] $high]
        set y_top [expr {max($y_top, $high)}]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $heads $k] xa low_a high_a
        lassign [lindex $heads [expr {$k + 1}]] xb low_b high_b
        set y [expr {$k % 2 ? $high_a : $low_a}]
        rect m1 [expr {$xb - 0.23}] [expr {$y - 0.1}] [expr {$xa + 0.23}] [expr {$y + 0.1}]
        if {$k == $count_rs - 1} {
            dict set columns $arm mid [list [expr {($xa + $xb) / 2}] $y]
        }
    }
    dict set columns $arm first [lindex $heads 0]
    dict set columns $arm last [lindex $heads end]
    incr column $count
}
set x_array [expr {$column * $column_pitch}]

# ---- bias line above the columns -------------------------------------------------
# Every parallel resistor ends on an upper head, which rises on Metal2 beside
# its column. A Metal3 run down the left side takes bias to the lowest track.
set y_bias_top [expr {$y_top + 2.5}]
set x_bias_drop -1.5
set x_bias_end 0.0
dict for {arm info} $columns {
    lassign [dict get $info last] xe low high
    set xr [expr {$xe - 1.0}]
    rect m1 [expr {$xr - 0.15}] [expr {$high - 0.1}] [expr {$xe + 0.23}] [expr {$high + 0.1}]
    via_column 1 2 $xr $high
    rect m2 [expr {$xr - 0.15}] $high [expr {$xr + 0.15}] [expr {$y_bias_top + 0.15}]
    set x_bias_end [expr {max($x_bias_end, $xr + 0.15)}]
}
rect m2 [expr {$x_bias_drop - 0.2}] [expr {$y_bias_top - 0.15}] $x_bias_end [expr {$y_bias_top + 0.15}]
cut 2 $x_bias_drop $y_bias_top

# ---- DC blocks -----------------------------------------------------------------
# A row of MIMs above the columns. The series resistor's upper head climbs on
# Metal5 to its block's bottom plate, with jogs at staggered heights where the
# block is not over the column.
set y_cap [expr {$y_bias_top + 4.0 + [llength [dict keys $columns]] * 2.0}]
set cap_size [expr {$cap_dc + 1.2}]
set index 0
dict for {arm info} $columns {
    lassign [dict get $info first] cx low high
    set x_cap [expr {$index * $cap_pitch}]
    place cap_cmim cb$arm $x_cap $y_cap w $cap_dc l $cap_dc
    rect m1 [expr {$cx - 0.23}] [expr {$high - 0.1}] [expr {$cx + 0.23}] [expr {$high + 1.0}]
    via_column 1 5 $cx [expr {$high + 0.7}]
    set x_land [expr {max($x_cap + 2.0, min($cx, $x_cap + $cap_size - 2.0))}]
    set y_jog [expr {$y_bias_top + 2.0 + $index * 2.0}]
    rect m5 [expr {$cx - 0.5}] [expr {$high + 0.5}] [expr {$cx + 0.5}] [expr {$y_jog + 0.5}]
    rect m5 [expr {min($cx, $x_land) - 0.5}] [expr {$y_jog - 0.5}] [expr {max($cx, $x_land) + 0.5}] [expr {$y_jog + 0.5}]
    rect m5 [expr {$x_land - 0.5}] [expr {$y_jog - 0.5}] [expr {$x_land + 0.5}] [expr {$y_cap + 1.0}]
    dict set columns $arm x_cap $x_cap
    incr index
}
set y_cap_top [expr {$y_cap + $cap_size}]

# ant on the tap's top plate, tref joins the three pads' top plates
set x_ant [dict get $columns a x_cap]
inset_port_label ant m6 [expr {$x_ant + 8.6}] [expr {$y_cap + 8.6}] [expr {$x_ant + 10.6}] [expr {$y_cap + 10.6}]
set x_tx [dict get $columns tx x_cap]
set x_rx [dict get $columns rx x_cap]
rect m6 [expr {$x_tx + 1.0}] [expr {$y_cap_top - 3.2}] [expr {$x_rx + $cap_size - 1.0}] [expr {$y_cap_top - 1.0}]
inset_port_label tref m6 [expr {$x_tx + 8.6}] [expr {$y_cap_top - 3.2}] [expr {$x_tx + 10.6}] [expr {$y_cap_top - 1.0}]

# ============================================================================
# Select switches and the tap's dummies, in one row
# ============================================================================
# The columns carry no vias. Each drain and source is taken from the end of
# its column that faces its track, the drain of a select switch up to its
# middle node's Metal2 level and every other terminal down to the tracks
# below, so that no two runs of a device lie side by side. The gate leaves
# its lower contact sideways on Metal2, away from the source. Both gate pads
# get Metal2 of the least area.

set fet_args [list w $switch_w l $switch_l nf 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0]
set half_w [expr {$switch_w / 2.0}]
set d_off 0.415
set g_off 1.1
set y_gate [expr {$y_switch - $half_w - 0.22}]
set ring_low [expr {$y_switch - $half_w - 0.74}]
set y_rail [expr {$ring_low - 0.1}]

set tracks {outa outb det_en ps0 ps1 ps2 bias}
set track_y [dict create]
set i 0
foreach net $tracks {
    dict set track_y $net [expr {$track_top - $i * $track_pitch}]
    incr i
}
set track_x [dict create]

# Column end at (x, toward y_to): Via1, Metal2 of the least area, Via2 and
# a Metal3 run to y_to
proc column_end {x y_to} {
    global y_switch half_w
    set up [expr {$y_to > $y_switch}]
    set y [expr {$up ? $y_switch + $half_w - 0.4 : $y_switch - $half_w + 0.4}]
    cut 1 $x $y
    rect m2 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
    cut 2 $x $y
    rect m3 [expr {$x - 0.1}] [expr {min($y, $y_to)}] [expr {$x + 0.1}] [expr {max($y, $y_to)}]
    cut 2 $x $y_to
}

proc draw_switch {name x gate drain source y_drain} {
    global fet_args y_switch y_gate d_off g_off track_y track_x y_rail
    place_centred sg13_hv_nmos $name $x $y_switch {*}$fet_args
    set xd [expr {$x - $d_off}]
    set xs [expr {$x + $d_off}]
    if {$drain eq "bias"} {
        set y_drain [dict get $track_y bias]
        dict lappend track_x bias $xd
    }
    column_end $xd $y_drain
    column_end $xs [dict get $track_y $source]
    dict lappend track_x $source $xs

    set y_top [expr {2 * $y_switch - $y_gate}]
    rect m2 [expr {$x - 0.115}] [expr {$y_top - 0.145}] [expr {$x + 0.115}] [expr {$y_top + 0.5}]
    if {$gate eq "vss"} {
        rect m2 [expr {$x - 0.115}] [expr {$y_rail - 0.15}] [expr {$x + 0.115}] [expr {$y_gate + 0.145}]
        cut 1 $x $y_rail
    } else {
        set xg [expr {$x - $g_off}]
        set yj [expr {$y_gate - 0.35}]
        rect m2 [expr {$x - 0.115}] [expr {$yj - 0.15}] [expr {$x + 0.115}] [expr {$y_gate + 0.145}]
        rect m2 [expr {$xg - 0.1}] [expr {$yj - 0.15}] [expr {$x + 0.115}] [expr {$yj + 0.15}]
        cut 2 $xg $yj
        set yg [dict get $track_y $gate]
        rect m3 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] $yj
        cut 2 $xg $yg
        dict lappend track_x $gate $xg
    }
    return $xd
}

# Middle nodes whose runs do not overlap share a Metal2 level.
set order {mdum0 vss bias outa {} msa det_en a_mid outa a mdum1 vss bias outa {}
           mstx ps0 tx_mid outb tx msbt ps1 bt_mid outb bt msrx ps2 rx_mid outb rx}
set levels {a 0 tx 1 bt 0 rx 1}
set x0 [expr {$x_array / 2 - 2.5 * $switch_pitch}]
set index 0
foreach {name gate drain source arm} $order {
    set x [expr {$x0 + $index * $switch_pitch}]
    if {$arm eq ""} {
        draw_switch $name $x $gate $drain $source 0
    } else {
        # middle node: down from its link on Metal3, across on Metal2
        set y_level [expr {$y_mid + [dict get $levels $arm] * $mid_pitch}]
        set xd [draw_switch $name $x $gate $drain $source $y_level]
        lassign [dict get $columns $arm mid] xm ym
        drop13 $xm $ym
        rect m3 [expr {$xm - 0.1}] $y_level [expr {$xm + 0.1}] $ym
        cut 2 $xm $y_level
        rect m2 [expr {min($xm, $xd) - 0.1}] [expr {$y_level - 0.15}] [expr {max($xm, $xd) + 0.1}] [expr {$y_level + 0.15}]
        node_label $drain m1 $xm $ym
    }
    incr index
}

# bias drop to the lowest track
set y_bias [dict get $track_y bias]
rect m3 [expr {$x_bias_drop - 0.1}] $y_bias [expr {$x_bias_drop + 0.1}] $y_bias_top
cut 2 $x_bias_drop $y_bias
dict lappend track_x bias $x_bias_drop

# ground rail on Metal1 along the bottom of the guard rings
set x_row0 [expr {$x0 - 1.5 - $g_off}]
set x_row1 [expr {$x0 + 5 * $switch_pitch + 1.5}]
rect m1 $x_row0 [expr {$y_rail - 0.4}] $x_row1 [expr {$ring_low + 0.23}]
inset_port_label vss m1 $x_row0 [expr {$y_rail - 0.4}] [expr {$x_row0 + 0.6}] [expr {$ring_low + 0.23}]

# ---- tracks below the row, on Metal2 ------------------------------------------
foreach net $tracks {
    set y [dict get $track_y $net]
    set xs [dict get $track_x $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    inset_port_label $net m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]
}

# vdd is a port of the cell only
set y_vdd [expr {$track_top - [llength $tracks] * $track_pitch}]
rect m2 $x_row0 [expr {$y_vdd - 0.15}] [expr {$x_row0 + 0.6}] [expr {$y_vdd + 0.15}]
inset_port_label vdd m2 $x_row0 [expr {$y_vdd - 0.15}] [expr {$x_row0 + 0.6}] [expr {$y_vdd + 0.15}]

# ============================================================================
# Output
# ============================================================================

file mkdir $out_dir
select top cell
puts "refpads bbox (um): [select bbox]"
gds write $out_dir/refpads.gds
quit -noprompt
