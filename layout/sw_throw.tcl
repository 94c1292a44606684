# ----------------------------------------------------------------------------
# sw_throw.tcl       layout of the TX and BT throw
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sw_throw.tcl

# ---- sizes (um) ------------------------------------------------------------
set series_w        960
set series_nf       96
set series_l        0.45
set shunt_w         120
set shunt_nf        12
set shunt_l         0.45
set rbias_w         0.5
set rgate_l         363
set rbody_l         363
set rnbl_l          363
set rfeed_series_l  182
set rfeed_shunt_l   727
set rds_w           0.5
set rds_l           288
set cap_dc          60
set cap_dc_array    2
set cap_shunt       60
set cap_series1     14
set cap_series2     8
set cap_shunt1      16
set cap_shunt2      9

# ---- floorplan (um) --------------------------------------------------------
set series_rds_rows 4
set shunt_rds_rows  8
set bias_segment    46
set row_pitch       1.5
set ring            1.6
set track_pitch     1.2
set out_dir         build/layout


# shared procedures and the kit's sheet and via resistances
source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Drawing helpers
# ============================================================================

# DC block: n by n MIMs in parallel, plates abutting, top plates joined on TopMetal1
proc mim_array {name size n x y} {
    set pitch [expr {$size + 1.2}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            mim ${name}_[expr {$i * $n + $j + 1}] $size [expr {$x + $i * $pitch}] [expr {$y + $j * $pitch}]
        }
    }
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $n * $pitch - 0.8}] [expr {$y + $n * $pitch - 0.8}]
}

# A rsil row lies along x; its heads are 0.35 long and as wide as the bar.
set rsil_cells [dict create]
proc rsil_row {width length x y} {
    global rsil_cells
    box ${x}um ${y}um ${x}um ${y}um
    set key "$width $length"
    if {![dict exists $rsil_cells $key]} {
        set name r[dict size $rsil_cells]
        set before [cellname list children sw_throw]
        magic::gencell sg13g2::rsil $name w $width l $length bar 0 guard 0 vias 0
        select cell $name
        rotate 90
        move to ${x}um ${y}um
        select clear
        foreach def [cellname list children sw_throw] {
            if {[lsearch $before $def] < 0} {dict set rsil_cells $key $def}
        }
    } else {
        getcell [dict get $rsil_cells $key] 90
    }
}

# Folded resistor: rows downward from y, joined at alternate ends.
# Returns the head centres of both ends.
proc folded {width length rows x y} {
    global row_pitch
    set seg [expr {double($length) / $rows}]
    set right [expr {$x + $seg + 0.55}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y - $r * $row_pitch}]
        rsil_row $width $seg $x $yr
        if {$r < $rows - 1} {
            set hx [expr {$r % 2 == 0 ? $right : $x + 0.15}]
            rect m1 [expr {$hx - 0.15}] [expr {$yr - $row_pitch + 0.02}] [expr {$hx + 0.15}] [expr {$yr + $width - 0.02}]
        }
    }
    set last [expr {$rows - 1}]
    set end_x [expr {$last % 2 == 0 ? $right : $x + 0.15}]
    set centre [expr {$width / 2}]
    return [list [expr {$x + 0.15}] [expr {$y + $centre}] $end_x [expr {$y - $last * $row_pitch + $centre}]]
}

# ============================================================================
# Stack in one nBuLay, one p-well a device, the first device on top
# ============================================================================
# Returns a dict of the points that the rest of the cell wires to.

proc draw_stack {name x0 y0 w nf l rds_rows} {
    global ring rds_l rds_w
    set wf [expr {double($w) / $nf}]
    set dev_w [expr {$nf * 0.83 + 0.3}]
    set dev_h [expr {$wf + 0.55}]
    set rds_len [expr {double($rds_l) / $rds_rows + 0.7}]
    set span [expr {max($dev_w, $rds_len)}]
    set inner_h [expr {$wf + 5.75 + ($rds_rows - 1) * 1.5}]
    set inner_w [expr {$span + 2.6}]
    set width [expr {$inner_w + 2 * $ring}]
    set height [expr {3 * $inner_h + 4 * $ring}]
    set x_in [expr {$x0 + $ring}]
    set x_dev [expr {$x_in + 1.0}]
    set x_in_right [expr {$x_in + $inner_w}]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $height}]
    set half [expr {$ring / 2}]

    # nBuLay and the NWell ring with its taps
    rect dnwell [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}]
    set bars {}
    for {set k 0} {$k <= 3} {incr k} {
        lappend bars [expr {$y0 + $k * ($inner_h + $ring)}]
    }
    foreach yb $bars {
        rect nwell $x0 $yb $x1 [expr {$yb + $ring}]
        rect hvnsc [expr {$x0 + $half - 0.18}] [expr {$yb + $half - 0.18}] [expr {$x1 - $half + 0.18}] [expr {$yb + $half + 0.18}]
    }
    rect nwell $x0 $y0 [expr {$x0 + $ring}] $y1
    rect nwell [expr {$x1 - $ring}] $y0 $x1 $y1
    rect hvnsc [expr {$x0 + $half - 0.18}] [expr {$y0 + $half}] [expr {$x0 + $half + 0.18}] [expr {$y1 - $half}]
    rect hvnsc [expr {$x1 - $half - 0.18}] [expr {$y0 + $half}] [expr {$x1 - $half + 0.18}] [expr {$y1 - $half}]
    set ring_x [expr {$x1 - $half}]
    set ring_y [expr {$y0 + $half}]
    rect via1 [expr {$ring_x - 0.15}] [expr {$ring_y - 0.15}] [expr {$ring_x + 0.15}] [expr {$ring_y + 0.15}]

    set points [dict create right $x1 top $y1 bottom $y0 x_dev $x_dev span $span dev_h $dev_h \
                    inner_w $inner_w inner_h $inner_h \
                    nbl [list [expr {$ring_x - 0.2}] $ring_y]]

    for {set k 1} {$k <= 3} {incr k} {
        set in_top [expr {$y0 + (4 - $k) * ($inner_h + $ring)}]
        set y_dev [expr {$in_top - 1.0 - $dev_h}]

        # device, gates joined along the top
        place sg13_hv_nmos ${name}$k $x_dev $y_dev w $wf l $l nf $nf guard 0 \
            topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0

        # drain band over odd fingers, source band over even ones
        set mid [expr {$y_dev + 0.18 + $wf / 2}]
        set drain [list [expr {$mid + 0.3}] [expr {$y_dev + $wf + 0.02}]]
        set source [list [expr {$y_dev + 0.35}] [expr {$mid - 0.3}]]
        for {set f 0} {$f <= $nf} {incr f} {
            set xc [expr {$x_dev + 0.15 + 0.83 * $f}]
            set band [expr {$f % 2 ? $drain : $source}]
            lassign $band b1 b2
            rect m2 [expr {$xc - 0.1}] [expr {$b1 - 0.1}] [expr {$xc + 0.1}] [expr {$b2 + 0.1}]
            rect via1 [expr {$xc - 0.1}] $b1 [expr {$xc + 0.1}] $b2
            rect via2 [expr {$xc - 0.1}] $b1 [expr {$xc + 0.1}] $b2
        }
        dict set points drain$k $drain
        dict set points source$k $source

        # gate out to the right on Metal2
        set gx [expr {$x_dev + $dev_w + 0.8}]
        set gy [expr {$y_dev + $wf + 0.4}]
        rect m1 [expr {$x_dev + $dev_w - 0.4}] [expr {$gy - 0.105}] $gx [expr {$gy + 0.105}]
        rect m1 [expr {$gx - 0.25}] [expr {$gy - 0.25}] [expr {$gx + 0.25}] [expr {$gy + 0.25}]
        rect via1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
        dict set points gate$k [list [expr {$gx - 0.2}] $gy]
        dict set points y_dev$k $y_dev

        # well tap along the device's lower edge, its pSD 0.45 from the gates
        # (pSD.j1 asks 0.4), so every part of the device lies within 20 um of it (LU.b)
        set yp [expr {$y_dev - 0.8}]
        rect hvpsd $x_dev $yp [expr {$x_dev + $span}] [expr {$yp + 0.5}]
        rect hvpsc [expr {$x_dev + 0.07}] [expr {$yp + 0.07}] [expr {$x_dev + $span - 0.07}] [expr {$yp + 0.43}]
        rect m1 $x_dev $yp [expr {$x_in_right - 0.2}] [expr {$yp + 0.5}]
        set wx [expr {$x_in_right - 0.45}]
        set wy [expr {$yp + 0.25}]
        rect via1 [expr {$wx - 0.15}] [expr {$wy - 0.15}] [expr {$wx + 0.15}] [expr {$wy + 0.15}]
        dict set points well$k [list [expr {$wx - 0.2}] $wy]

        # drain-source resistor under the tap, in the same well; its EXTBlock
        # lies 0.69 from the tap's pSD (EXT.c asks 0.31)
        set y_res [expr {$y_dev - 2.2}]
        lassign [folded $rds_w $rds_l $rds_rows $x_dev $y_res] ax ay bx by
        set xl [expr {$x_in + 0.35}]
        rect m1 [expr {$xl - 0.2}] [expr {$ay - 0.23}] [expr {$ax + 0.15}] [expr {$ay + 0.23}]
        rect m2 [expr {$xl - 0.2}] [expr {$ay - 0.2}] [expr {$xl + 0.2}] [expr {[lindex $drain 1] - 0.3}]
        rect via1 [expr {$xl - 0.1}] [expr {$ay - 0.15}] [expr {$xl + 0.1}] [expr {$ay + 0.15}]
        set dy [expr {([lindex $drain 0] + [lindex $drain 1]) / 2}]
        rect m3 [expr {$xl - 0.25}] [lindex $drain 0] [expr {$x_dev + 0.5}] [lindex $drain 1]
        rect via2 [expr {$xl - 0.1}] [expr {$dy - 0.15}] [expr {$xl + 0.1}] [expr {$dy + 0.15}]
        rect m1 [expr {$bx - 0.15}] [expr {$by - 0.23}] [expr {$bx + 0.15}] [expr {$by + 0.23}]
        rect m2 [expr {$bx - 0.25}] [expr {$by - 0.2}] [expr {$bx + 0.25}] [expr {$by + 0.2}]
        rect via1 [expr {$bx - 0.1}] [expr {$by - 0.15}] [expr {$bx + 0.1}] [expr {$by + 0.15}]
        rect via2 [expr {$bx - 0.1}] [expr {$by - 0.15}] [expr {$bx + 0.1}] [expr {$by + 0.15}]
    }

    # Metal3 sheets of the four nodes, beyond the ring at both ends
    set xa $x_dev
    set xb [expr {$x_dev + $span}]
    rect m3 $xa [lindex [dict get $points drain1] 0] $xb [expr {$y1 + 3.0}]
    for {set k 1} {$k <= 2} {incr k} {
        set next [expr {$k + 1}]
        rect m3 $xa [lindex [dict get $points drain$next] 0] $xb [lindex [dict get $points source$k] 1]
    }
    rect m3 $xa [expr {$y0 - 3.0}] $xb [lindex [dict get $points source3] 1]
    return $points
}

# Joins a device band to a capacitor's bottom plate (Metal5) at x_plate.
proc band_to_plate {band x_start x_plate} {
    lassign $band b1 b2
    set yc [expr {($b1 + $b2) / 2}]
    stack 3 4 $x_start [expr {$yc - 0.4}] [expr {$x_start + 1.6}] [expr {$yc + 0.4}]
    rect m4 $x_start [expr {$yc - 0.5}] [expr {$x_plate - 0.3}] [expr {$yc + 0.5}]
    stack 4 5 [expr {$x_plate - 1.3}] [expr {$yc - 0.4}] [expr {$x_plate - 0.5}] [expr {$yc + 0.4}]
    rect m5 [expr {$x_plate - 1.6}] [expr {$yc - 0.6}] [expr {$x_plate + 0.5}] [expr {$yc + 0.6}]
}

# Balance capacitor at (x, y): bottom plate to a band, top plate to a gate.
proc balance_cap {name size x y band x_band gate} {
    mim $name $size $x $y
    band_to_plate $band $x_band $x
    lassign $gate gx gy
    set px [expr {$x + $size + 1.2 + 1.6}]
    set top [expr {$y + $size + 0.4}]
    rect m6 [expr {$x + $size}] [expr {min($y + 0.8, $gy - 1.0)}] [expr {$px + 1.0}] [expr {max($top, $gy + 1.0)}]
    stack 2 6 [expr {$px - 0.3}] [expr {$gy - 0.15}] [expr {$px + 0.3}] [expr {$gy + 0.15}]
    return $px
}

# Pad region under or over a stack end: Metal3 to Metal5 (and TopMetal1).
proc end_pad {xa xb y1 y2 top} {
    stack 3 $top [expr {$xa + 0.8}] $y1 [expr {$xb - 0.8}] $y2
}

# ============================================================================
# Cell
# ============================================================================

load sw_throw -force
snap internal
drc off

set block_gap 5.0
set dc_plate [expr {$cap_dc_array * ($cap_dc + 1.2)}]
set shunt_plate [expr {$cap_shunt + 1.2}]

# ---- shunt arm, from the bottom ----
set y 0.0
mim Cshunt_bottom $cap_shunt 0 $y
set y_csb $y
set y [expr {$y + $shunt_plate + $block_gap}]
set shunt [draw_stack Mshunt $ring $y $shunt_w $shunt_nf $shunt_l $shunt_rds_rows]
set y [expr {[dict get $shunt top] + $block_gap}]
mim Cshunt_top $cap_shunt 0 $y
set y_cst $y
set y [expr {$y + $shunt_plate + 2.0}]
mim_array Crf $cap_dc $cap_dc_array 0 $y
set y_crf $y
set y [expr {$y + $dc_plate + $block_gap}]
set series [draw_stack Mseries $ring $y $series_w $series_nf $series_l $series_rds_rows]
set y [expr {[dict get $series top] + $block_gap}]
mim_array Cant $cap_dc $cap_dc_array 0 $y
set y_cant $y
set y_top [expr {$y + $dc_plate}]

# ---- stack ends ----
# series top: ANT block bottom plate (Metal5)
set sx [dict get $series x_dev]
set sx2 [expr {$sx + [dict get $series span]}]
set st [dict get $series top]
end_pad $sx $sx2 [expr {$st + 0.6}] [expr {$st + 2.2}] 5
rect m5 $sx [expr {$st + 0.5}] $sx2 [expr {$y_cant + 0.5}]

# series bottom: arm_rf on TopMetal1 over the RF block and the shunt's top block
set sb [dict get $series bottom]
end_pad $sx $sx2 [expr {$sb - 2.2}] [expr {$sb - 0.6}] 6
rect m6 $sx [expr {$y_crf + 1.0}] $sx2 [expr {$sb - 0.3}]
rect m6 0.8 [expr {$y_cst + 1.0}] [expr {$cap_shunt + 0.4}] [expr {$y_crf + 1.0}]
set arm_rf_pad [list [expr {$sx2 - 0.75}] [expr {$sb - 1.4}]]
rect via2 [expr {$sx2 - 0.75}] [expr {$sb - 1.55}] [expr {$sx2 - 0.45}] [expr {$sb - 1.25}]

# shunt top: Cshunt_top bottom plate
set hx [dict get $shunt x_dev]
set hx2 [expr {$hx + [dict get $shunt span]}]
set ht [dict get $shunt top]
end_pad $hx $hx2 [expr {$ht + 0.6}] [expr {$ht + 2.2}] 5
rect m5 $hx [expr {$ht + 0.5}] $hx2 [expr {$y_cst + 0.5}]

# shunt bottom: Cshunt_bottom top plate
set hb [dict get $shunt bottom]
end_pad $hx $hx2 [expr {$hb - 2.2}] [expr {$hb - 0.6}] 6
rect m6 $hx [expr {$y_csb + $cap_shunt}] $hx2 [expr {$hb - 0.3}]
set shunt_bottom_pad [list [expr {$hx2 - 0.75}] [expr {$hb - 1.4}]]
rect via2 [expr {$hx2 - 0.75}] [expr {$hb - 1.55}] [expr {$hx2 - 0.45}] [expr {$hb - 1.25}]

# RF port on the RF block's bottom plate
set rf_y [expr {$y_crf + $dc_plate / 2}]
rect m5 -3.0 [expr {$rf_y - 5.0}] 0.5 [expr {$rf_y + 5.0}]

# ground of the shunt arm, Cshunt_bottom bottom plate
set vss_y [expr {$y_csb + $shunt_plate / 2}]
rect m5 [expr {$shunt_plate - 0.5}] [expr {$vss_y - 1.0}] [expr {$shunt_plate + 2.5}] [expr {$vss_y + 1.0}]
stack 2 5 [expr {$shunt_plate + 0.8}] [expr {$vss_y - 0.5}] [expr {$shunt_plate + 2.0}] [expr {$vss_y + 0.5}]
set vss_pad [list [expr {$shunt_plate + 1.2}] $vss_y]

# ---- balance capacitors, drain column and source column ----
set x_col_a [expr {max([dict get $series right], [dict get $shunt right]) + 2.0}]
set cap_max [expr {max($cap_series1, $cap_series2, $cap_shunt1, $cap_shunt2)}]
set x_col_b [expr {$x_col_a + $cap_max + 5.7}]
set x_stack_end 0
foreach {stack_name points sizes} [list series $series [list $cap_series1 $cap_series2] \
                                        shunt $shunt [list $cap_shunt1 $cap_shunt2]] {
    set x_band [expr {[dict get $points x_dev] + [dict get $points span] - 2.5}]
    for {set k 1} {$k <= 2} {incr k} {
        set size [lindex $sizes [expr {$k - 1}]]
        set yc [expr {[dict get $points y_dev$k] + ([dict get $points dev_h] - $size - 1.2) / 2}]
        set gate [dict get $points gate$k]
        balance_cap Cbalance_drain_$stack_name$k $size $x_col_a $yc [dict get $points drain$k] $x_band $gate
        set px [balance_cap Cbalance_source_$stack_name$k $size $x_col_b $yc [dict get $points source$k] $x_band $gate]
        set x_stack_end [expr {max($x_stack_end, $px + 1.0)}]
    }
}

# ============================================================================
# Bias resistors and the Metal3 channel beside them
# ============================================================================

set nets {en enb vdd vss arm_rf shunt_bottom nbl_series nbl_shunt
          gate_series1 gate_series2 gate_series3 gate_shunt1 gate_shunt2 gate_shunt3
          well_series1 well_series2 well_series3 well_shunt1 well_shunt2 well_shunt3}
# Supplies and controls run to the bottom edge. The well and nBuLay ports only
# carry the isolbox diodes of the level above, so they stay short and unloaded.
set edge_ports {en enb vdd vss}
set well_ports {nbl_series nbl_shunt well_series1 well_series2 well_series3
                well_shunt1 well_shunt2 well_shunt3}
set track_low [dict create]
set x_channel [expr {max($dc_plate, $x_stack_end) + 3.0}]
set track [dict create]
set i 0
foreach net $nets {
    dict set track $net [expr {$x_channel + $i * $track_pitch}]
    incr i
}
set x_bank [expr {$x_channel + [llength $nets] * $track_pitch + 2.0}]

set resistors [list \
    nbl_series   vdd          $rnbl_l \
    gate_series1 gate_series2 $rgate_l \
    gate_series2 gate_series3 $rgate_l \
    gate_series3 en           $rgate_l \
    well_series1 vss          $rbody_l \
    well_series2 vss          $rbody_l \
    well_series3 vss          $rbody_l \
    arm_rf       enb          $rfeed_series_l \
    nbl_shunt    vdd          $rnbl_l \
    gate_shunt1  gate_shunt2  $rgate_l \
    gate_shunt2  gate_shunt3  $rgate_l \
    gate_shunt3  enb          $rgate_l \
    well_shunt1  vss          $rbody_l \
    well_shunt2  vss          $rbody_l \
    well_shunt3  vss          $rbody_l \
    shunt_bottom en           $rfeed_shunt_l]

# every net gathers its points (x, y) on Metal2 left of the channel or Metal4 right of it
set reach [dict create]
proc reach {net side x y} {
    global reach
    dict lappend reach $net [list $side $x $y]
}

set y_res [expr {[dict get $series top] - 0.5}]
# Each stack's resistors sit beside it. An even number of rows puts both ends
# on the channel side.
foreach {net_a net_b length} $resistors {
    if {$net_a eq "nbl_shunt"} {
        set y_res [expr {[dict get $shunt top] - 0.5}]
    }
    set rows [expr {2 * int(ceil($length / (2.0 * $bias_segment)))}]
    lassign [folded $rbias_w $length $rows $x_bank $y_res] ax ay bx by
    foreach {net hx hy} [list $net_a $ax $ay $net_b $bx $by] {
        rect m1 [expr {$x_bank - 1.3}] [expr {$hy - 0.23}] [expr {$hx + 0.15}] [expr {$hy + 0.23}]
        stack 1 4 [expr {$x_bank - 1.2}] [expr {$hy - 0.15}] [expr {$x_bank - 0.9}] [expr {$hy + 0.15}]
        reach $net right [expr {$x_bank - 1.0}] $hy
    }
    set y_res [expr {$y_res - $rows * $row_pitch}]
}

foreach {stack_name points} [list series $series shunt $shunt] {
    for {set k 1} {$k <= 3} {incr k} {
        reach gate_$stack_name$k left {*}[dict get $points gate$k]
        reach well_$stack_name$k left {*}[dict get $points well$k]
    }
    reach nbl_$stack_name left {*}[dict get $points nbl]
}
reach arm_rf left {*}$arm_rf_pad
reach shunt_bottom left {*}$shunt_bottom_pad
reach vss left {*}$vss_pad

# substrate tap under the ground track
set tx [dict get $track vss]
rect psd [expr {$tx - 0.45}] 0.85 [expr {$tx + 0.45}] 3.15
rect psc [expr {$tx - 0.3}] 1.0 [expr {$tx + 0.3}] 3.0
stack 1 3 [expr {$tx - 0.15}] 1.5 [expr {$tx + 0.15}] 2.5
reach vss left $tx 2.0

foreach net $nets {
    set tx [dict get $track $net]
    set ys {}
    foreach point [dict get $reach $net] {
        lassign $point side x y
        lappend ys $y
        if {$side eq "left"} {
            rect m2 $x [expr {$y - 0.2}] [expr {$tx + 0.25}] [expr {$y + 0.2}]
            stack 2 3 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
        } else {
            rect m4 [expr {$tx - 0.25}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
            stack 3 4 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
        }
    }
    set y_lo [expr {[lsearch $edge_ports $net] >= 0 ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.3}]
    dict set track_low $net $y_lo
    rect m3 [expr {$tx - 0.25}] $y_lo [expr {$tx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ============================================================================
# Ports
# ============================================================================

port_label ant m6 [expr {$dc_plate / 2 - 1}] [expr {$y_top - 3}] [expr {$dc_plate / 2 + 1}] [expr {$y_top - 1}]
port_label rf m5 -3.0 [expr {$rf_y - 1}] -1.0 [expr {$rf_y + 1}]
foreach net [concat $edge_ports $well_ports] {
    set tx [dict get $track $net]
    set y_lo [dict get $track_low $net]
    port_label $net m3 [expr {$tx - 0.25}] $y_lo [expr {$tx + 0.25}] [expr {$y_lo + 0.5}]
}

# ============================================================================
# RF path resistance
# ============================================================================
# Metal squares and via arrays from each port to the stack. The MIMs' own plates
# are left out because the kit's cap_cmim model carries them. The stack's inner
# links are shared evenly between the two sides.

proc via_array {type length width} {
    global via_ohm via_cut
    lassign $via_cut($type) cut pitch
    set count [expr {(int(($length - $cut) / $pitch) + 1) * (int(($width - $cut) / $pitch) + 1)}]
    return [expr {$via_ohm($type) / $count}]
}

# one side of a device: finger vias in its band and a third of the finger's Metal1
proc finger_side {fingers band wf} {
    lassign $band b1 b2
    set per_finger [expr {[via_array via1 [expr {$b2 - $b1}] 0.2] + [via_array via2 [expr {$b2 - $b1}] 0.2] \
                          + [squares m1 [expr {$wf / 2}] 0.26] / 3}]
    return [expr {$per_finger / $fingers}]
}

proc band_centre {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
}

set wf [expr {double($series_w) / $series_nf}]
set drains [expr {$series_nf / 2}]
set sources [expr {$series_nf / 2 + 1}]
set span [dict get $series span]
set pad_w [expr {$span - 1.6}]

set ant_outer [expr {
    [squares m5 $block_gap $span]
    + [via_array via4 $pad_w 1.6] + [via_array via3 $pad_w 1.6]
    + [squares m3 [expr {$st + 1.4 - [band_centre [dict get $series drain1]]}] $span]
    + [finger_side $drains [dict get $series drain1] $wf]}]

set rf_outer [expr {
    [finger_side $sources [dict get $series source3] $wf]
    + [squares m3 [expr {[band_centre [dict get $series source3]] - $sb + 1.4}] $span]
    + [via_array via3 $pad_w 1.6] + [via_array via4 $pad_w 1.6] + [via_array via5 [expr {$pad_w + 0.5}] 2.1]
    + [squares m6 [expr {$sb - 0.3 - $y_crf - $dc_plate}] $span]
    + [squares m5 3.5 10.0]}]

set inner 0.0
for {set k 1} {$k <= 2} {incr k} {
    set next [expr {$k + 1}]
    set source [dict get $series source$k]
    set drain [dict get $series drain$next]
    set inner [expr {$inner + [finger_side $sources $source $wf] + [finger_side $drains $drain $wf]
                     + [squares m3 [expr {[band_centre $source] - [band_centre $drain]}] $span]}]
}
set rpath_ant [expr {$ant_outer + $inner / 2}]
set rpath_rf [expr {$rf_outer + $inner / 2}]

set out [open spice/sw_throw_path.spice w]
puts $out "* sw_throw_path.spice, generated by layout/sw_throw.tcl from the drawn geometry"
puts $out "* Series resistance of the drawn RF path (ohm): metal squares and vias from"
puts $out "* each port through its DC block to the stack, with the kit's typical sheet"
puts $out "* and via resistances. The MIMs' own plates are in the kit's model."
puts $out [format ".param rpath_ant = %.4f" $rpath_ant]
puts $out [format ".param rpath_rf  = %.4f" $rpath_rf]
close $out
puts [format "rpath_ant %.4f ohm, rpath_rf %.4f ohm" $rpath_ant $rpath_rf]

# isolbox sizes with the same p-well area, for the level above
foreach {stack_name points} [list series $series shunt $shunt] {
    puts [format "isolbox %s l=%.1fu w=%.1fu" $stack_name \
              [expr {[dict get $points inner_w] + 2.1}] [expr {[dict get $points inner_h] + 2.1}]]
}

# ============================================================================
# Output
# ============================================================================

file mkdir $out_dir
select top cell
set bbox [box values]
puts "sw_throw bbox (um): $bbox"
gds write $out_dir/sw_throw.gds
quit -noprompt
