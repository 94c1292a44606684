# ----------------------------------------------------------------------------
# lna_core.tcl       layout of the LNA core
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl

# ---- sizes (um) ------------------------------------------------------------
set input_w         240
set input_nf        48
set input_l         0.13
set cascode_w       200
set cascode_nf      20
set switch_w        100
set switch_nf       10
set hv_l            0.45
set boost_w         10
set timer_l         4
set rsil_w          0.5
set rsil_row        181.825
set rppd_w          0.5
set rppd_row        116.75
set res_rows        4
set cap_vcas        40
set cap_tank        40
set cap_timer       50

# ---- floorplan (um) --------------------------------------------------------
set input_x         3.0
set input_y         6.0
set cascode_y       13.5
set clamp_x         30.3
set boost_x         41.5
set boost_y         9.0
set ring_box        {0.3 0.4 45.4 27.4}
set logic_x         48.0
set x_channel       60.0
set track_pitch     1.2
set row_pitch       1.5
set cap_y           29.0
set cap_gap         5.0
set out_dir         build/layout


# shared procedures and the kit's sheet and via resistances
source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Drawing helpers
# ============================================================================

# MOS with its gate contacts joined on top. Returns the stripe centres, the
# stripes' span, the gate bar and the right edge.
proc mos {generator name x y w nf l args} {
    set wf [expr {double($w) / $nf}]
    place $generator $name $x $y w $wf l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x + ($generator eq "sg13_hv_pmos" ? 0.62 : 0.0)}]
    set y0 [expr {$y + ($generator eq "sg13_lv_nmos" ? 0.37 : ($generator eq "sg13_hv_pmos" ? 0.62 : 0.18))}]
    set width [expr {$nf * $pitch + 0.3}]
    set stripes {}
    for {set f 0} {$f <= $nf} {incr f} {
        lappend stripes [expr {$x0 + 0.15 + $pitch * $f}]
    }
    set bar_x [list [expr {$x0 + 0.15}] [expr {$x0 + $width - 0.15}]]
    return [dict create stripes $stripes wf $wf \
                low [expr {$y0 + 0.07}] high [expr {$y0 + $wf - 0.07}] mid [expr {$y0 + $wf / 2}] \
                bar_y [list [expr {$y0 + $wf + 0.14}] [expr {$y0 + $wf + 0.30}]] bar_x $bar_x \
                left $x0 right [expr {$x0 + $width}] top [expr {$y0 + $wf + 0.37}]]
}

# Via1 on the stripes of the given fingers between y1 and y2.
proc stripe_vias {points fingers y1 y2} {
    foreach f $fingers {
        set xc [lindex [dict get $points stripes] $f]
        rect m2 [expr {$xc - 0.1}] [expr {$y1 - 0.1}] [expr {$xc + 0.1}] [expr {$y2 + 0.1}]
        rect via1 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
    }
}

proc fingers {points parity} {
    set list {}
    set count [llength [dict get $points stripes]]
    for {set f $parity} {$f < $count} {incr f 2} {
        lappend list $f
    }
    return $list
}

# Resistor rows lie along x, rows downward from y, joined at alternate ends,
# so an even number of rows has both ends on the left. Each row is its own
# PCell with its own heads, and the schematic holds the same rows. The kit's
# snake geometry is not used, because Magic extracts a bent rsil or rppd with
# a negative width and both ends on one node. Returns both head centres.
set row_cells [dict create]
proc res_row {device width length x y} {
    global row_cells
    set key "$device $width $length"
    box ${x}um ${y}um ${x}um ${y}um
    if {![dict exists $row_cells $key]} {
        set name $device[dict size $row_cells]
        set before [cellname list children lna_core]
        magic::gencell sg13g2::$device $name w $width l $length bar 0 guard 0 vias 0
        select cell $name
        rotate 90
        move to ${x}um ${y}um
        select clear
        foreach def [cellname list children lna_core] {
            if {[lsearch $before $def] < 0} {dict set row_cells $key $def}
        }
    } else {
        getcell [dict get $row_cells $key] 90
    }
}

proc folded {device width length rows x y} {
    global row_pitch
    # far head centre past the body: rsil heads 0.35 long, rppd 0.43 with its clearance
    set far [expr {$length + ($device eq "rppd" ? 0.715 : 0.555)}]
    set right [expr {$x + $far}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y - $r * $row_pitch}]
        res_row $device $width $length $x $yr
        if {$r < $rows - 1} {
            set hx [expr {$r % 2 == 0 ? $right : $x + 0.15}]
            rect m1 [expr {$hx - 0.15}] [expr {$yr - $row_pitch + 0.02}] [expr {$hx + 0.15}] [expr {$yr + $width - 0.02}]
        }
    }
    set last [expr {$rows - 1}]
    set centre [expr {$width / 2}]
    return [list [expr {$x + 0.15}] [expr {$y + $centre}] [expr {$x + 0.15}] [expr {$y - $last * $row_pitch + $centre}]]
}

# every net gathers its points (x, y) and the layer of the stub that joins
# each to its track: Metal2 or Metal4
set reach [dict create]
proc reach {net layer x y} {
    global reach
    dict lappend reach $net [list $layer $x $y]
}

# ============================================================================
# Cell
# ============================================================================

load lna_core -force
snap internal
drc off

# ============================================================================
# Input device: one row, shared sources, gate bars at both ends of the fingers
# ============================================================================

set input [mos sg13_lv_nmos M1 $input_x $input_y $input_w $input_nf $input_l botc 1]
set in_left [dict get $input left]
set in_right [dict get $input right]
set in_mid [dict get $input mid]
set in_centre [expr {($in_left + $in_right) / 2}]

# sources on the lower half, drains on the upper half, one Metal2 sheet each
set source_band [list [expr {[dict get $input low] + 0.05}] [expr {$in_mid - 0.45}]]
set drain_band [list [expr {$in_mid + 0.35}] [expr {[dict get $input high] - 0.05}]]
stripe_vias $input [fingers $input 0] {*}$source_band
stripe_vias $input [fingers $input 1] {*}$drain_band

# ---- source sheet down to the s bus ----
set s_bus {1.6 3.6}
rect m2 [expr {$in_left + 0.05}] [lindex $s_bus 0] [expr {$in_right - 0.05}] [expr {[lindex $source_band 1] + 0.1}]
stack 2 4 [expr {$in_left + 0.25}] [expr {[lindex $s_bus 0] + 0.2}] [expr {$in_right - 0.25}] [expr {[lindex $s_bus 1] - 0.2}]
set s_tap [list [expr {$in_centre - 2.0}] [expr {$in_centre + 2.0}]]
rect m3 [lindex $s_tap 0] 0 [lindex $s_tap 1] [lindex $s_bus 1]
rect m4 [lindex $s_tap 0] 0 [lindex $s_tap 1] [lindex $s_bus 1]
rect via3 [expr {[lindex $s_tap 0] + 0.2}] 0.2 [expr {[lindex $s_tap 1] - 0.2}] [expr {[lindex $s_bus 0] - 0.1}]

# ---- gate: bars joined by straps at both ends of the row ----
# The bottom bar is widened to 2 um below the poly. The top bar stays as drawn
# to keep its overlap with the drain sheet (x) small, and the Metal4 bus
# stays below the drain band for the same reason.
set g_bus {3.9 8.4}
set bottom_bar [list 4.2 [expr {$input_y + 0.23}]]
set top_bar [dict get $input bar_y]
set strap_left [list [expr {$in_left - 1.2}] [expr {$in_left - 0.3}]]
set strap_right [list [expr {$in_right + 0.3}] [expr {$in_right + 1.2}]]
rect m1 [lindex $strap_left 0] [lindex $bottom_bar 0] [lindex $strap_right 1] [lindex $bottom_bar 1]
rect m1 [lindex $strap_left 0] [lindex $top_bar 0] [lindex $strap_right 1] [lindex $top_bar 1]
foreach strap [list $strap_left $strap_right] {
    lassign $strap sx1 sx2
    rect m1 $sx1 [lindex $g_bus 0] $sx2 [lindex $top_bar 1]
    stack 1 4 [expr {$sx1 + 0.1}] [expr {[lindex $g_bus 0] + 0.15}] [expr {$sx2 - 0.1}] [expr {[lindex $top_bar 0] - 0.4}]
}

# ============================================================================
# Cascode: sources share the input's drain sheet (x)
# ============================================================================

set cascode_x [expr {$in_centre - ($cascode_nf * 0.83 + 0.3) / 2}]
set cascode [mos sg13_hv_nmos M2 $cascode_x $cascode_y $cascode_w $cascode_nf $hv_l]
set cas_left [dict get $cascode left]
set cas_right [dict get $cascode right]
set cas_mid [dict get $cascode mid]
set cas_source_band [list [expr {[dict get $cascode low] + 0.05}] [expr {$cas_mid - 0.45}]]
set cas_drain_band [list [expr {$cas_mid + 0.35}] [expr {[dict get $cascode high] - 0.05}]]
stripe_vias $cascode [fingers $cascode 0] {*}$cas_source_band
stripe_vias $cascode [fingers $cascode 1] {*}$cas_drain_band

set x_sheet [list [expr {[lindex $drain_band 0] - 0.1}] [expr {[lindex $cas_source_band 1] + 0.1}]]
rect m2 [expr {$in_left + 0.05}] [lindex $x_sheet 0] [expr {$in_right - 0.05}] [expr {[lindex $top_bar 1] + 0.6}]
rect m2 [expr {$cas_left + 0.05}] [lindex $x_sheet 0] [expr {$cas_right - 0.05}] [lindex $x_sheet 1]
node_label x m2 $in_centre [expr {[lindex $top_bar 1] + 0.3}]

# ---- drain sheet, d plate and the stack to TopMetal1 ----
set cas_bar [dict get $cascode bar_y]
set d_sheet [list [expr {[lindex $cas_drain_band 0] - 0.1}] [expr {[lindex $cas_bar 1] + 1.2}]]
rect m2 [expr {$cas_left + 0.05}] [lindex $d_sheet 0] [expr {$cas_right - 0.05}] [lindex $d_sheet 1]
stack 2 5 [expr {$cas_left + 0.3}] [expr {[lindex $d_sheet 0] + 0.2}] [expr {$cas_right - 0.3}] [expr {[lindex $d_sheet 1] - 0.2}]
set d_top [list [expr {$in_centre - 4.0}] [expr {$in_centre + 4.0}]]
set d_via [list [expr {[lindex $d_sheet 1] - 3.4}] [expr {[lindex $d_sheet 1] - 0.9}]]
stack 5 6 [lindex $d_top 0] [lindex $d_via 0] [lindex $d_top 1] [lindex $d_via 1]

# ---- cascode gate out to the right (vcas) ----
lassign [dict get $cascode bar_x] cbx1 cbx2
rect m1 [expr {$cbx2 - 0.3}] [lindex $cas_bar 0] [expr {$cas_right + 1.5}] [lindex $cas_bar 1]
set vcas_x [expr {$cas_right + 1.15}]
set vcas_y [expr {([lindex $cas_bar 0] + [lindex $cas_bar 1]) / 2}]
rect m1 [expr {$vcas_x - 0.35}] [expr {$vcas_y - 0.3}] [expr {$vcas_x + 0.35}] [expr {$vcas_y + 0.3}]
stack 1 4 [expr {$vcas_x - 0.15}] [expr {$vcas_y - 0.15}] [expr {$vcas_x + 0.15}] [expr {$vcas_y + 0.15}]
reach vcas m4 $vcas_x $vcas_y

# ============================================================================
# Gate clamp and boost switch, drains down to the gate bus
# ============================================================================

set clamp [mos sg13_hv_nmos M3 $clamp_x $input_y $switch_w $switch_nf $hv_l]
set clamp_band_low [list [expr {[dict get $clamp low] + 0.05}] [expr {[dict get $clamp mid] - 0.45}]]
set clamp_band_high [list [expr {[dict get $clamp mid] + 0.35}] [expr {[dict get $clamp high] - 0.05}]]
stripe_vias $clamp [fingers $clamp 1] {*}$clamp_band_low
stripe_vias $clamp [fingers $clamp 0] {*}$clamp_band_high
set cl_left [dict get $clamp left]
set cl_right [dict get $clamp right]
rect m2 [expr {$cl_left + 0.05}] [lindex $g_bus 0] [expr {$cl_right - 0.05}] [expr {[lindex $clamp_band_low 1] + 0.1}]
stack 2 4 [expr {$cl_left + 0.25}] [expr {[lindex $g_bus 0] + 0.15}] [expr {$cl_right - 0.25}] [expr {[lindex $g_bus 1] - 0.15}]

# sources up over the gate bar to the vss plate
set clamp_bar [dict get $clamp bar_y]
set clamp_vss [list [expr {[lindex $clamp_band_high 0] - 0.1}] [expr {[lindex $clamp_bar 1] + 1.6}]]
rect m2 [expr {$cl_left + 0.05}] [lindex $clamp_vss 0] [expr {$cl_right - 0.05}] [lindex $clamp_vss 1]
set vss_y [expr {[lindex $clamp_vss 1] - 0.5}]
stack 2 4 [expr {$cl_left + 0.25}] [expr {$vss_y - 0.2}] [expr {$cl_right - 0.25}] [expr {$vss_y + 0.2}]
reach vss m4 [expr {$cl_right - 0.5}] $vss_y

# clamp gate out to the right (lna_off)
lassign [dict get $clamp bar_x] kbx1 kbx2
set off_x [expr {$cl_right + 0.9}]
set off_y [expr {([lindex $clamp_bar 0] + [lindex $clamp_bar 1]) / 2 - 0.6}]
rect m1 [expr {$kbx2 - 0.3}] [lindex $clamp_bar 0] [expr {$off_x + 0.35}] [lindex $clamp_bar 1]
rect m1 [expr {$off_x - 0.35}] [expr {$off_y - 0.3}] [expr {$off_x + 0.35}] [lindex $clamp_bar 1]
stack 1 4 [expr {$off_x - 0.15}] [expr {$off_y - 0.15}] [expr {$off_x + 0.15}] [expr {$off_y + 0.15}]
reach lna_off m4 $off_x $off_y

# boost switch: drain down to the gate bus, source up to vb, gate to boost
set boost [mos sg13_hv_nmos M7 $boost_x $boost_y $boost_w 1 $hv_l]
lassign [dict get $boost stripes] vb_x gd_x
set bst_low [list [expr {[dict get $boost low] + 0.05}] [expr {[dict get $boost high] - 0.05}]]
stripe_vias $boost {0 1} {*}$bst_low
rect m2 [expr {$gd_x - 0.1}] [lindex $g_bus 0] [expr {$gd_x + 0.1}] [lindex $bst_low 0]
stack 2 4 [expr {$gd_x - 0.1}] [expr {[lindex $g_bus 0] + 0.15}] [expr {$gd_x + 0.1}] [expr {[lindex $g_bus 1] - 0.15}]
set vb_y [expr {[dict get $boost top] + 1.8}]
rect m2 [expr {$vb_x - 0.1}] [lindex $bst_low 1] [expr {$vb_x + 0.1}] $vb_y
stack 2 4 [expr {$vb_x - 0.1}] [expr {$vb_y - 0.2}] [expr {$vb_x + 0.1}] [expr {$vb_y + 0.1}]
reach vb m4 $vb_x $vb_y
set boost_bar [dict get $boost bar_y]
set bst_x [expr {[dict get $boost right] + 0.6}]
set bst_y [expr {([lindex $boost_bar 0] + [lindex $boost_bar 1]) / 2}]
rect m1 [lindex [dict get $boost bar_x] 0] [lindex $boost_bar 0] [expr {$bst_x + 0.35}] [lindex $boost_bar 1]
rect m1 [expr {$bst_x - 0.35}] [expr {$bst_y - 0.3}] [expr {$bst_x + 0.35}] [expr {$bst_y + 0.3}]
stack 1 4 [expr {$bst_x - 0.15}] [expr {$bst_y - 0.15}] [expr {$bst_x + 0.15}] [expr {$bst_y + 0.15}]
reach boost m4 $bst_x $bst_y

# gate bus on Metal4 from the g pin past both straps to the switches
rect m4 0 [lindex $g_bus 0] [expr {$gd_x + 0.3}] [lindex $g_bus 1]
reach g m4 [expr {$gd_x + 0.1}] [expr {([lindex $g_bus 0] + [lindex $g_bus 1]) / 2}]

# ============================================================================
# Substrate ring around the amplifier, tied to vss beside the clamp
# ============================================================================

lassign $ring_box rx1 ry1 rx2 ry2
foreach side [list [list $rx1 $ry1 $rx2 [expr {$ry1 + 0.9}]] \
                   [list $rx1 [expr {$ry2 - 0.9}] $rx2 $ry2] \
                   [list $rx1 $ry1 [expr {$rx1 + 0.9}] $ry2] \
                   [list [expr {$rx2 - 0.9}] $ry1 $rx2 $ry2]] {
    lassign $side x1 y1 x2 y2
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
stack 1 4 [expr {$rx2 - 0.6}] [expr {$vss_y - 0.2}] [expr {$rx2 - 0.3}] [expr {$vss_y + 0.2}]
rect m4 [expr {$cl_right - 0.7}] [expr {$vss_y - 0.3}] [expr {$rx2 - 0.2}] [expr {$vss_y + 0.3}]

# ============================================================================
# Enable and timer logic, one device a row beside the channel
# ============================================================================
# Each device's three nodes leave on Metal2 at heights of their own: the gate
# from its bar, the left stripe 1.3 um and the right stripe 0.6 um below the
# device.

proc logic_device {generator name x y w l gate left right} {
    set points [mos $generator $name $x $y $w 1 $l]
    lassign [dict get $points stripes] xl xr
    set low [dict get $points low]
    set high [dict get $points high]
    stripe_vias $points {0 1} [expr {$low + 0.05}] [expr {$high - 0.05}]
    set yl [expr {$y - 1.3}]
    set yr [expr {$y - 0.6}]
    rect m2 [expr {$xl - 0.1}] [expr {$yl - 0.2}] [expr {$xl + 0.1}] $low
    rect m2 [expr {$xr - 0.1}] [expr {$yr - 0.2}] [expr {$xr + 0.1}] $low
    reach $left m2 $xl $yl
    reach $right m2 $xr $yr
    lassign [dict get $points bar_x] bx1 bx2
    lassign [dict get $points bar_y] by1 by2
    set gx [expr {($bx1 + $bx2) / 2}]
    set gy [expr {$by2 + 0.4}]
    rect m1 $bx1 $by1 $bx2 [expr {$gy + 0.3}]
    rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.2}] [expr {$gx + 0.15}] [expr {$gy + 0.2}]
    reach $gate m2 $gx $gy
    return $points
}

# n-tap in the pMOS well, tied to the source stripe
proc well_tap {points x y} {
    set x0 [expr {[dict get $points left] - 1.7}]
    rect nwell [expr {$x0 - 0.8}] [expr {$y - 0.1}] [expr {[dict get $points right] + 0.8}] [expr {[dict get $points top] + 0.7}]
    rect hvnsd $x0 [expr {[dict get $points low]}] [expr {$x0 + 0.6}] [expr {[dict get $points high]}]
    rect hvnsc [expr {$x0 + 0.15}] [expr {[dict get $points low] + 0.15}] [expr {$x0 + 0.45}] [expr {[dict get $points high] - 0.15}]
    set xs [lindex [dict get $points stripes] 0]
    set ym [expr {([dict get $points low] + [dict get $points high]) / 2}]
    rect m1 [expr {$x0 + 0.1}] [expr {$ym - 0.2}] $xs [expr {$ym + 0.2}]
}

set y_logic 6.5
logic_device sg13_hv_nmos M5 $logic_x $y_logic 1 $hv_l lna_en vss lna_off
set y_logic [expr {$y_logic + 4.0}]
logic_device sg13_hv_nmos M10 $logic_x $y_logic 1 $hv_l lna_off vss timer
set y_logic [expr {$y_logic + 4.0}]
logic_device sg13_hv_nmos M9 $logic_x $y_logic 1 $timer_l timer vss boost
set y_logic [expr {$y_logic + 4.5}]
set pmos_x [expr {$logic_x + 1.0}]
set pmos [logic_device sg13_hv_pmos M4 $pmos_x $y_logic 2 $hv_l lna_en vdd lna_off]
well_tap $pmos $pmos_x $y_logic
set y_logic [expr {$y_logic + 5.5}]
set pmos [logic_device sg13_hv_pmos M8 $pmos_x $y_logic 2 $timer_l timer vdd boost]
well_tap $pmos $pmos_x $y_logic

# ============================================================================
# Capacitors and the drain switch above the amplifier
# ============================================================================

set plate_tank [expr {$cap_tank + 1.2}]

# C6: top plate on d, over the cascode
set c6_x 1.0
mim C6 $cap_tank $c6_x $cap_y
rect m6 [lindex $d_top 0] [lindex $d_via 0] [lindex $d_top 1] [expr {$cap_y + 1.5}]

# C6's bottom plate (t) to the right, to the switch and the t track
set t_tab_x [expr {$c6_x + $plate_tank}]
set t_y [expr {$cap_y + 4.0}]
rect m5 [expr {$t_tab_x - 0.5}] [expr {$t_y - 1.0}] [expr {$t_tab_x + 2.0}] [expr {$t_y + 1.0}]
stack 4 5 [expr {$t_tab_x + 0.6}] [expr {$t_y - 0.4}] [expr {$t_tab_x + 1.4}] [expr {$t_y + 0.4}]
reach t m4 [expr {$t_tab_x + 1.0}] $t_y

# M6: drain t on the lower half, source u on the upper half
set m6_x [expr {$t_tab_x + 3.5}]
set m6_y [expr {$cap_y + 8.0}]
set drain_switch [mos sg13_hv_nmos M6 $m6_x $m6_y $switch_w $switch_nf $hv_l]
set sw_left [dict get $drain_switch left]
set sw_right [dict get $drain_switch right]
set sw_low [list [expr {[dict get $drain_switch low] + 0.05}] [expr {[dict get $drain_switch mid] - 0.45}]]
set sw_high [list [expr {[dict get $drain_switch mid] + 0.35}] [expr {[dict get $drain_switch high] - 0.05}]]
stripe_vias $drain_switch [fingers $drain_switch 0] {*}$sw_low
stripe_vias $drain_switch [fingers $drain_switch 1] {*}$sw_high
set sw_t_y [expr {$m6_y - 1.5}]
rect m2 [expr {$sw_left + 0.05}] [expr {$sw_t_y - 0.5}] [expr {$sw_right - 0.05}] [expr {[lindex $sw_low 1] + 0.1}]
stack 2 4 [expr {$sw_left + 0.25}] [expr {$sw_t_y - 0.3}] [expr {$sw_right - 0.25}] [expr {$sw_t_y + 0.3}]
reach t m4 [expr {$sw_right - 0.4}] $sw_t_y
set sw_bar [dict get $drain_switch bar_y]
set sw_u_y [expr {[lindex $sw_bar 1] + 1.1}]
rect m2 [expr {$sw_left + 0.05}] [expr {[lindex $sw_high 0] - 0.1}] [expr {$sw_right - 0.05}] [expr {$sw_u_y + 0.5}]
stack 2 4 [expr {$sw_left + 0.25}] [expr {$sw_u_y - 0.3}] [expr {$sw_right - 0.25}] [expr {$sw_u_y + 0.3}]
reach u m4 [expr {$sw_right - 0.4}] $sw_u_y
set sw_off_x [expr {$sw_right + 0.9}]
set sw_off_y [expr {([lindex $sw_bar 0] + [lindex $sw_bar 1]) / 2 - 0.6}]
rect m1 [expr {[lindex [dict get $drain_switch bar_x] 1] - 0.3}] [lindex $sw_bar 0] [expr {$sw_off_x + 0.35}] [lindex $sw_bar 1]
rect m1 [expr {$sw_off_x - 0.35}] [expr {$sw_off_y - 0.3}] [expr {$sw_off_x + 0.35}] [lindex $sw_bar 1]
stack 1 4 [expr {$sw_off_x - 0.15}] [expr {$sw_off_y - 0.15}] [expr {$sw_off_x + 0.15}] [expr {$sw_off_y + 0.15}]
reach lna_off m4 $sw_off_x $sw_off_y

# substrate tap beside the switch
set tap_x [expr {$sw_left - 1.6}]
rect psd $tap_x [expr {$m6_y}] [expr {$tap_x + 0.9}] [expr {$m6_y + 10.5}]
rect psc [expr {$tap_x + 0.15}] [expr {$m6_y + 0.15}] [expr {$tap_x + 0.75}] [expr {$m6_y + 10.35}]
rect m1 [expr {$tap_x + 0.1}] [expr {$m6_y + 0.1}] [expr {$tap_x + 0.8}] [expr {$m6_y + 10.4}]
stack 1 4 [expr {$tap_x + 0.3}] [expr {$m6_y + 8.8}] [expr {$tap_x + 0.6}] [expr {$m6_y + 9.2}]
reach vss m4 [expr {$tap_x + 0.45}] [expr {$m6_y + 9.0}]

# C7 (u), C1 (vcas) and C8 (timer) in a row, bottom plates joined on vss
set caps [list C7 $cap_tank u C1 $cap_vcas vcas C8 $cap_timer timer]
set x [expr {$sw_right + $cap_gap}]
set first_x $x
set tab_y [expr {$cap_y + 10.0}]
foreach {name size net} $caps {
    mim $name $size $x $cap_y
    set plate [expr {$size + 1.2}]
    # top plate out into the gap on its right, then down to Metal4
    set tx [expr {$x + $plate + 1.8}]
    rect m6 [expr {$x + $size}] [expr {$tab_y - 1.5}] [expr {$tx + 1.2}] [expr {$tab_y + 1.5}]
    stack 4 6 [expr {$tx - 0.3}] [expr {$tab_y - 0.3}] [expr {$tx + 0.3}] [expr {$tab_y + 0.3}]
    reach $net m4 $tx $tab_y
    set tab_y [expr {$tab_y + 3.0}]
    set x [expr {$x + $plate + $cap_gap}]
}
set last_x $x
rect m5 $first_x $cap_y [expr {$last_x - $cap_gap}] [expr {$cap_y + 2.0}]
set cap_vss_x [expr {$first_x + 3.0}]
stack 4 5 [expr {$cap_vss_x - 0.4}] [expr {$cap_y + 0.6}] [expr {$cap_vss_x + 0.4}] [expr {$cap_y + 1.4}]
reach vss m4 $cap_vss_x [expr {$cap_y + 1.0}]

# ============================================================================
# Resistor bank right of the channel, ends on the channel side
# ============================================================================

set nets {g vb vcas lna_en lna_off boost timer t u vdd vss}
set edge_ports {vb vcas lna_en vdd vss}
set track [dict create]
set i 0
foreach net $nets {
    dict set track $net [expr {$x_channel + $i * $track_pitch}]
    incr i
}
set x_bank [expr {$x_channel + [llength $nets] * $track_pitch + 2.0}]

set resistors [list \
    R1 rsil $rsil_w $rsil_row g      vb \
    R4 rppd $rppd_w $rppd_row timer  lna_en \
    R2 rsil $rsil_w $rsil_row t      lna_en \
    R3 rsil $rsil_w $rsil_row t      u]
set y_res [expr {1.7 + ($res_rows - 1) * $row_pitch}]
set rppd_rows {}
foreach {name device width length net_a net_b} $resistors {
    lassign [folded $device $width $length $res_rows $x_bank $y_res] ax ay bx by
    if {$device eq "rppd"} {
        lappend rppd_rows [list $x_bank [expr {$by - $width / 2}] [expr {$x_bank + $length + 0.86}] [expr {$ay + $width / 2}]]
    }
    foreach {net hx hy} [list $net_a $ax $ay $net_b $bx $by] {
        rect m1 [expr {$x_bank - 1.4}] [expr {$hy - 0.23}] [expr {$hx + 0.08}] [expr {$hy + 0.23}]
        stack 1 4 [expr {$x_bank - 1.25}] [expr {$hy - 0.15}] [expr {$x_bank - 0.95}] [expr {$hy + 0.15}]
        reach $net m4 [expr {$x_bank - 1.1}] $hy
    }
    set y_res [expr {$y_res + $res_rows * $row_pitch + 0.5}]
}

# Magic writes no EXTBlock over rppd (the kit's cifout rule only bloats it
# from rsil), so its rows get the mask hint.
set hints {}
foreach row $rppd_rows {
    lassign $row x1 y1 x2 y2
    lappend hints [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

# ============================================================================
# Channel: one Metal3 track a net
# ============================================================================

set track_low [dict create]
dict for {net points} $reach {
    set tx [dict get $track $net]
    set ys {}
    foreach point $points {
        lassign $point layer x y
        lappend ys $y
        set lo [expr {min($x, $tx)}]
        set hi [expr {max($x, $tx)}]
        if {$layer eq "m2"} {
            rect m2 [expr {$lo - 0.1}] [expr {$y - 0.2}] [expr {$hi + 0.1}] [expr {$y + 0.2}]
            stack 2 3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
        } else {
            rect m4 [expr {$lo - 0.1}] [expr {$y - 0.2}] [expr {$hi + 0.1}] [expr {$y + 0.2}]
            stack 3 4 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
        }
    }
    set y_lo [expr {[lsearch $edge_ports $net] >= 0 ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.3}]
    dict set track_low $net $y_lo
    rect m3 [expr {$tx - 0.25}] $y_lo [expr {$tx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ============================================================================
# Ports and probed nodes
# ============================================================================

port_label g m4 0 [lindex $g_bus 0] 1.0 [lindex $g_bus 1]
port_label s m4 [lindex $s_tap 0] 0 [lindex $s_tap 1] 0.5
port_label d m6 [lindex $d_top 0] [expr {$cap_y - 1.0}] [lindex $d_top 1] [expr {$cap_y - 0.5}]
foreach net $edge_ports {
    set tx [dict get $track $net]
    port_label $net m3 [expr {$tx - 0.25}] 0 [expr {$tx + 0.25}] 0.5
}
foreach net {lna_off boost timer t u} {
    set tx [dict get $track $net]
    node_label $net m3 $tx [expr {[dict get $track_low $net] + 0.3}]
}

# ============================================================================
# RF path resistance
# ============================================================================
# Metal squares and via arrays of the gate feed, the source path and the
# drain path. Contacts and poly are in the device model, and the MIM's own
# plates in the kit's cap_cmim.

proc via_array {type length width} {
    global via_cut via_ohm
    lassign $via_cut($type) cut pitch
    set count [expr {(int(($length - $cut) / $pitch) + 1) * (int(($width - $cut) / $pitch) + 1)}]
    return [expr {$via_ohm($type) / $count}]
}

proc parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

proc span {pair} {
    return [expr {[lindex $pair 1] - [lindex $pair 0]}]
}

proc centre {pair} {
    return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2}]
}

# one stripe: its via1 band and a third of the finger's Metal1
proc stripe {band wf} {
    return [expr {[via_array via1 [span $band] 0.19] + [squares m1 [expr {$wf / 2}] 0.26] / 3}]
}

# ---- gate feed: g pin to both straps, then the bars fed from both ends ----
# A bar that feeds its fingers evenly and is driven from both ends acts as a
# twelfth of its end-to-end resistance.
set pin_x 0.5
set g_width [span $g_bus]
set strap_stack [list [expr {[lindex $g_bus 0] + 0.15}] [expr {[lindex $top_bar 0] - 0.4}]]
set stack_ohm [expr {[via_array via1 0.7 [span $strap_stack]] + [via_array via2 0.7 [span $strap_stack]]
                     + [via_array via3 0.7 [span $strap_stack]]}]
set feed_left [expr {[squares m4 [expr {[centre $strap_left] - $pin_x}] $g_width] + $stack_ohm}]
set feed_right [expr {[squares m4 [expr {[centre $strap_right] - $pin_x}] $g_width] + $stack_ohm}]
set bar_length [expr {[centre $strap_right] - [centre $strap_left]}]
set bars [parallel [squares m1 $bar_length [span $bottom_bar]] [squares m1 $bar_length [span $top_bar]]]
set rpath_gate [expr {[parallel $feed_left $feed_right] + $bars / 12}]

# ---- source path: 25 stripes, the source sheet, the s bus from its centre ----
set source_stripes [llength [fingers $input 0]]
set in_width [expr {$in_right - $in_left}]
set bus_via [list [expr {[lindex $s_bus 0] + 0.2}] [expr {[lindex $s_bus 1] - 0.2}]]
set half_bus [expr {[parallel [squares m3 [expr {$in_width / 2}] [span $s_bus]] [squares m4 [expr {$in_width / 2}] [span $s_bus]]] / 3}]
set rpath_source [expr {
    [stripe $source_band [dict get $input wf]] / $source_stripes
    + [squares m2 [expr {[centre $source_band] - [centre $s_bus]}] $in_width]
    + [via_array via2 [expr {$in_width - 0.5}] [span $bus_via]]
    + [via_array via3 [expr {$in_width - 0.5}] [span $bus_via]]
    + $half_bus / 2
    + [parallel [squares m3 [lindex $s_bus 0] [span $s_tap]] [squares m4 [lindex $s_bus 0] [span $s_tap]]]}]

# ---- drain path: 10 stripes, the drain sheet, vias up to TopMetal1 ----
set drain_stripes [llength [fingers $cascode 1]]
set cas_width [expr {$cas_right - $cas_left - 0.6}]
set d_vias [list [expr {[lindex $d_sheet 0] + 0.2}] [expr {[lindex $d_sheet 1] - 0.2}]]
set rpath_drain [expr {
    [stripe $cas_drain_band [dict get $cascode wf]] / $drain_stripes
    + [squares m2 [expr {[lindex $d_sheet 1] - [centre $cas_drain_band]}] [expr {$cas_width + 0.5}]] / 2
    + [via_array via2 $cas_width [span $d_vias]]
    + [via_array via3 $cas_width [span $d_vias]]
    + [via_array via4 $cas_width [span $d_vias]]
    + [via_array via5 [expr {[span $d_top] + 0.5}] [expr {[span $d_via] + 0.5}]]}]

set out [open spice/lna_core_path.spice w]
puts $out "* lna_core_path.spice, generated by layout/lna_core.tcl from the drawn geometry"
puts $out "* Series resistance of the LNA core's drawn RF paths (ohm): metal squares and"
puts $out "* vias of the gate feed, the input device's sources and the cascode's drain,"
puts $out "* with the kit's typical sheet and via resistances."
puts $out [format ".param rpath_gate   = %.4f" $rpath_gate]
puts $out [format ".param rpath_source = %.4f" $rpath_source]
puts $out [format ".param rpath_drain  = %.4f" $rpath_drain]
close $out
puts [format "rpath_gate %.4f ohm, rpath_source %.4f ohm, rpath_drain %.4f ohm" \
          $rpath_gate $rpath_source $rpath_drain]

# ============================================================================
# Output
# ============================================================================

units microns
property MASKHINTS_EXTBLOCK $hints

file mkdir $out_dir
select top cell
set bbox [box values]
puts "lna_core bbox (um): $bbox"
gds write $out_dir/lna_core.gds
quit -noprompt
