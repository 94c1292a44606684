# ----------------------------------------------------------------------------
# pkdet_pair.tcl     layout of peak detectors A and B
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pkdet_pair.tcl

# ---- devices, as in the schematic --------------------------------------------
# name, model, finger width, length, fingers, drain, gate, source (um). The
# rows are listed from the centre outward, A to the left and B to the right.
# The followers and the supply switches are 2 um fingers, ABBA, with a dummy
# at each end.
set n_centre {
    dn0    hv_nmos 2   0.45 1 vss     vss    vss
    mfa1   hv_nmos 2   0.45 1 supplya gatea  peaka
    mfb1   hv_nmos 2   0.45 1 supplyb gateb  peakb
    mfb2   hv_nmos 2   0.45 1 supplyb gateb  peakb
    mfa2   hv_nmos 2   0.45 1 supplya gatea  peaka
    dn1    hv_nmos 2   0.45 1 vss     vss    vss
}
set n_side {
    mgrst  hv_nmos 1   0.45 1 gate    rstg   vss
    mrst   hv_nmos 1   0.45 1 peak    rstg   vss
    mbl    hv_nmos 1   2    1 peak    ibias  vss
    mnen   hv_nmos 1   0.45 1 enb     en     vss
    mrp    hv_nmos 1   0.45 1 rstg    en     vss
    mrf    hv_nmos 1   0.45 1 vdd     enb    rstg
    mrb    hv_nmos 0.5 20   1 rstg    rstg   vss
    moff   hv_nmos 1   0.45 1 bias    rstg   vss
    mrep   hv_nmos 4   0.45 2 bias    bias   level
    mlev   lv_nmos 2   2    1 level   level  vss
}
set p_centre {
    dp0    hv_pmos 2   0.45 1 vdd     vdd    vdd
    mswa1  hv_pmos 2   0.45 1 supplya enba   vdd
    mswb1  hv_pmos 2   0.45 1 supplyb enbb   vdd
    mswb2  hv_pmos 2   0.45 1 supplyb enbb   vdd
    mswa2  hv_pmos 2   0.45 1 supplya enba   vdd
    dp1    hv_pmos 2   0.45 1 vdd     vdd    vdd
}
set p_side {
    mpen   hv_pmos 2   0.45 1 enb     en     vdd
    mp2    hv_pmos 4   2    1 bias    mirror vdd
}
# the shared mirror, at the left end of each row
set n_shared {mm1 hv_nmos 2 2 1 mirror ibias vss}
set p_shared {mp1 hv_pmos 4 2 1 mirror mirror vdd}

set rg_l     13.3
set ch_size  16
set cb_size  26

# ---- floorplan (um) --------------------------------------------------------
set ring_gap     1.0
set track_pitch  0.8
set out_dir      build/layout

# Tracks between the rows, from the nMOS row up. A track named x|y carries
# x left of the centre and y right of it. A quiet net lies between the A and
# B tracks wherever both cross the centre group.
set middle_tracks {peaka bias peakb en supplya vdd supplyb rstga|rstgb
                   levela|levelb enba mirror enbb}
# Tracks under the nMOS row. Grounded shields keep the follower gates from
# each other and from ibias, which both detectors share.
set lower_tracks {gatea shield0 gateb shield1 ibias}

# shared procedures and the kit's sheet and via resistances
source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Drawing helpers
# ============================================================================

# Metal3 up to TopMetal1 at one point
proc rise36 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
}

# Metal1 up to Metal5 at one point
proc rise15 {x y} {
    foreach n {1 2 3 4} {
        rect via$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Moves a placed PCell so that it is centred on (x, y)
proc centre {name x y} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {($x1 + $x2) / 2 - $x}]
    set dy [expr {($y1 + $y2) / 2 - $y}]
    if {$dx > 1e-4} {move left ${dx}um} elseif {$dx < -1e-4} {move right [expr {-$dx}]um}
    if {$dy > 1e-4} {move down ${dy}um} elseif {$dy < -1e-4} {move up [expr {-$dy}]um}
    select clear
}

# Half width and half height of a device's guard ring, outer edge
proc ring_size {model w l nf} {
    place sg13_$model probe 0 0 w $w l $l nf $nf guard 1
    lassign [cellname property [instance list celldef probe] FIXED_BBOX] fx1 fy1 fx2 fy2
    select cell probe
    delete
    return [list [expr {$fx2 + 0.15}] [expr {$fy2 + 0.15}]]
}

# ============================================================================
# Rows
# ============================================================================

load pkdet_pair -force
snap internal
drc off

# Expands the side lists into A and B copies and gives every device its x.
# Returns a list of {name model w l nf drain gate source x half_w half_h}.
proc row_layout {centre side shared {offset 0.0}} {
    global ring_gap
    set devices {}
    set sizes [dict create]
    foreach {name model w l nf d g s} [concat $centre $side $shared] {
        set key "$model $w $l $nf"
        if {![dict exists $sizes $key]} {
            dict set sizes $key [ring_size $model $w $l $nf]
        }
    }
    # centre group, left to right
    set widths {}
    foreach {name model w l nf d g s} $centre {
        lappend widths [lindex [dict get $sizes "$model $w $l $nf"] 0]
    }
    set span [expr {([llength $widths] - 1) * $ring_gap}]
    foreach half $widths {set span [expr {$span + 2 * $half}]}
    set x [expr {-$span / 2}]
    set right_edge [expr {$span / 2}]
    foreach {name model w l nf d g s} $centre {
        lassign [dict get $sizes "$model $w $l $nf"] hw hh
        lappend devices [list $name $model $w $l $nf $d $g $s [expr {$x + $hw}] $hw $hh]
        set x [expr {$x + 2 * $hw + $ring_gap}]
    }
    # sides, outward; A mirrors B
    set left [expr {-$span / 2 - $offset}]
    set right [expr {$right_edge + $offset}]
    foreach {name model w l nf d g s} $side {
        lassign [dict get $sizes "$model $w $l $nf"] hw hh
        foreach side_name {a b} {
            set nets {}
            foreach net [list $d $g $s] {
                if {$net in {gate peak rstg enb level supply}} {
                    lappend nets $net$side_name
                } else {
                    lappend nets $net
                }
            }
            lassign $nets dd gg ss
            if {$side_name eq "a"} {
                set xc [expr {$left - $ring_gap - $hw}]
                set left [expr {$xc - $hw}]
            } else {
                set xc [expr {$right + $ring_gap + $hw}]
                set right [expr {$xc + $hw}]
            }
            lappend devices [list $name$side_name $model $w $l $nf $dd $gg $ss $xc $hw $hh]
        }
    }
    foreach {name model w l nf d g s} $shared {
        lassign [dict get $sizes "$model $w $l $nf"] hw hh
        set xc [expr {$left - $ring_gap - $hw}]
        set left [expr {$xc - $hw}]
        lappend devices [list $name $model $w $l $nf $d $g $s $xc $hw $hh]
    }
    return $devices
}

set n_devices [row_layout $n_centre $n_side $n_shared]
# The pMOS sides sit further out, so that no column of one row
# lines up with a column of the other.
set p_devices [row_layout $p_centre $p_side $p_shared 4.6]

# nMOS ring bottoms on y = 0, pMOS ring tops on y_ptop
set n_top 0.0
foreach device $n_devices {
    set n_top [expr {max($n_top, 2 * [lindex $device 10])}]
}
set y_track0 [expr {$n_top + 0.8}]
set y_track_last [expr {$y_track0 + ([llength $middle_tracks] - 1) * $track_pitch}]
set p_height 0.0
foreach device $p_devices {
    set p_height [expr {max($p_height, 2 * [lindex $device 10])}]
}
set y_ptop [expr {$y_track_last + 0.8 + $p_height}]

set track_y [dict create]
set i 0
foreach track $middle_tracks {
    foreach net [split $track |] {
        dict set track_y $net [expr {$y_track0 + $i * $track_pitch}]
    }
    incr i
}
set i 0
foreach net $lower_tracks {
    dict set track_y $net [expr {-1.8 - $i * $track_pitch}]
    incr i
}
set y_nrail -0.6
set y_prail [expr {$y_ptop + 0.6}]

# every point where a net meets its track
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

# Every vertical Metal3 run of a net, to stop a run of one row from meeting
# a run of the other where their columns line up
set runs {}
proc check_run {net x y1 y2} {
    global runs
    foreach run $runs {
        lassign $run other xo yo1 yo2
        if {$other ne $net && abs($x - $xo) < 0.41 && $y1 < $yo2 + 0.21 && $yo1 < $y2 + 0.21} {
            error "Metal3 of $net at x $x meets $other"
        }
    }
    lappend runs [list $net $x $y1 $y2]
}

# A stub on Metal3 from (x, y) to the net's track or rail, with its cuts.
# Points on the rail need Metal2 of the least area.
proc stub {net x y rail} {
    global track_y
    if {$net eq $rail} {
        global y_nrail y_prail
        set yr [expr {$rail eq "vss" ? $y_nrail : $y_prail}]
        check_run $net $x [expr {min($y, $yr)}] [expr {max($y, $yr)}]
        rect m3 [expr {$x - 0.1}] [expr {min($y, $yr)}] [expr {$x + 0.1}] [expr {max($y, $yr)}]
        drop13 $x $yr
    } else {
        set yt [dict get $track_y $net]
        check_run $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]
        rect m3 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
        cut 2 $x $yt
        reach $net $x
    }
}

# Places one device and runs its terminals to their tracks. The nMOS row's
# own rail is vss, the pMOS row's vdd. A terminal of an nMOS goes up to the
# middle tracks unless it is on vss or a lower track; a pMOS terminal goes
# down to them unless it is on vdd.
proc draw_device {device type} {
    global lower_tracks y_ptop
    lassign $device name model w l nf d g s xc hw hh
    if {$type eq "n"} {
        set yc $hh
        set rail vss
    } else {
        set yc [expr {$y_ptop - $hh}]
        set rail vdd
    }
    place sg13_$model $name 0 0 w $w l $l nf $nf guard 1 topc 1 botc 1
    centre $name $xc $yc

    # Strap from the ring's corner to the rail. The rail stays clear of the
    # ring's own Metal1, which would otherwise become one wide line 0.185
    # from a long gate's pad.
    set xs1 [expr {$xc - $hw + 0.07}]
    if {$type eq "n"} {
        rect m1 $xs1 -0.25 [expr {$xs1 + 0.16}] 0.23
    } else {
        rect m1 $xs1 [expr {$y_ptop - 0.23}] [expr {$xs1 + 0.16}] [expr {$y_ptop + 0.25}]
    }

    # columns: drains and sources alternate from the left
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$xc - $nf * $pitch / 2}]
    set dummy [expr {$d eq $rail && $g eq $rail && $s eq $rail}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set net [expr {$k % 2 ? $s : $d}]
        cut 2 $x $yc
        # a narrow device's column holds too little Metal2
        if {$w < 1 && $k == 0} {
            rect m2 [expr {$x - 0.6}] [expr {$yc - 0.15}] [expr {$x + 0.1}] [expr {$yc + 0.15}]
        } elseif {$w < 1 && $k == $nf} {
            rect m2 [expr {$x - 0.1}] [expr {$yc - 0.15}] [expr {$x + 0.6}] [expr {$yc + 0.15}]
        }
        stub $net $x $yc $rail
    }

    # gate pads, Metal2 grown outward to the least area; nf 2 pads joined
    set y_up [expr {$yc + $w / 2.0 + 0.22}]
    set y_down [expr {$yc - $w / 2.0 - 0.22}]
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x0 + ($k + 0.5) * $pitch}]
    }
    set pad [expr {min(0.115, $l / 2)}]
    foreach xg $gates {
        rect m2 [expr {$xg - $pad}] [expr {$y_up - 0.145}] [expr {$xg + $pad}] [expr {$y_up + 0.5}]
        rect m2 [expr {$xg - $pad}] [expr {$y_down - 0.5}] [expr {$xg + $pad}] [expr {$y_down + 0.145}]
    }
    if {$nf > 1} {
        rect m2 [expr {[lindex $gates 0] - $pad}] [expr {$y_up + 0.25}] [expr {[lindex $gates end] + $pad}] [expr {$y_up + 0.5}]
        rect m2 [expr {[lindex $gates 0] - $pad}] [expr {$y_down - 0.5}] [expr {[lindex $gates end] + $pad}] [expr {$y_down - 0.25}]
    }
    set xg [lindex $gates 0]
    if {$dummy} {
        # gate strip straight to the rail, over the shared rail pads
        set y_pad [expr {$type eq "n" ? $y_down : $y_up}]
        global y_nrail y_prail
        set yr [expr {$type eq "n" ? $y_nrail : $y_prail}]
        rect m2 [expr {$xg - 0.115}] [expr {min($y_pad, $yr)}] [expr {$xg + 0.115}] [expr {max($y_pad, $yr)}]
        rect m2 [expr {$x0 - 0.15}] [expr {$yr - 0.25}] [expr {$x0 + $nf * $pitch + 0.15}] [expr {$yr + 0.25}]
        return
    }
    set down [expr {$type eq "p" || [lsearch $lower_tracks $g] >= 0}]
    set y_pad [expr {$down ? $y_down : $y_up}]
    cut 2 $xg $y_pad
    stub $g $xg $y_pad $rail
}

foreach device $n_devices {draw_device $device n}
foreach device $p_devices {draw_device $device p}

# ---- row ends ----------------------------------------------------------------
proc row_extent {devices} {
    set x1 1e9
    set x2 -1e9
    foreach device $devices {
        lassign $device name model w l nf d g s xc hw
        set x1 [expr {min($x1, $xc - $hw)}]
        set x2 [expr {max($x2, $xc + $hw)}]
    }
    return [list $x1 $x2]
}
lassign [row_extent $n_devices] n_left n_right
lassign [row_extent $p_devices] p_left p_right

# x of the middle of the ring gap between two devices of a row
proc gap_x {devices first second} {
    foreach device $devices {
        lassign $device name model w l nf d g s xc hw
        set edge($name) [list [expr {$xc - $hw}] [expr {$xc + $hw}]]
    }
    lassign $edge($first) a1 a2
    lassign $edge($second) b1 b2
    return [expr {$a2 < $b1 ? ($a2 + $b1) / 2 : ($b2 + $a1) / 2}]
}

proc device_x {devices name} {
    foreach device $devices {
        if {[lindex $device 0] eq $name} {return [lindex $device 8]}
    }
    error "no device $name"
}

# ============================================================================
# Gate stoppers, hold and bias capacitors under the nMOS row
# ============================================================================

set y_rg_top -6.2
set y_vss_strip -22.3
set y_cap_top -25.8
set x_vss_left [expr {$n_left - 1.0}]
set x_vss_right [expr {$n_right + 1.0}]

# Each stopper stands under its gate reset, its upper head on the gate
# track and its lower head the input pin.
foreach side {a b} {
    set x [device_x $n_devices mgrst$side]
    set y_low [expr {$y_rg_top - $rg_l - 0.7}]
    place rsil rg$side [expr {$x - 0.25}] $y_low w 0.5 l $rg_l bar 0 guard 0 vias 0
    set y_head [expr {$y_rg_top - 0.2}]
    rect m1 [expr {$x - 0.23}] [expr {$y_head - 0.1}] [expr {$x + 0.23}] [expr {$y_head + 0.8}]
    drop13 $x [expr {$y_head + 0.5}]
    stub gate$side $x [expr {$y_head + 0.5}] none
    set y_pin [expr {$y_low + 0.2}]
    rect m1 [expr {$x - 0.23}] [expr {$y_pin - 0.9}] [expr {$x + 0.23}] [expr {$y_pin + 0.1}]
    inset_port_label in$side m1 [expr {$x - 0.23}] [expr {$y_pin - 0.9}] [expr {$x + 0.23}] [expr {$y_pin - 0.2}]
}

# Capacitors hang from the strip. The top plate comes up on a Metal3 run
# through a ring gap of the nMOS row to its track; TopMetal1 joins it to the
# plate. The bottom plate's Metal5 tab rises to the strip on the far side.
set caps [list \
    cha  $ch_size peaka [gap_x $n_devices mrsta mbla] [expr {-0.8 - $ch_size - 1.2}] \
    chb  $ch_size peakb [gap_x $n_devices mrstb mblb] 0.8 \
    cbiasa $cb_size bias [gap_x $n_devices moffa mrepa] {} \
    cbiasb $cb_size bias [gap_x $n_devices moffb mrepb] {}]
foreach {name size net xj x_cap} $caps {
    set plate [expr {$size + 1.2}]
    if {$x_cap eq ""} {
        set x_cap [expr {$xj - $plate / 2}]
    }
    place cap_cmim $name $x_cap [expr {$y_cap_top - $plate}] w $size l $size
    set y_rise [expr {$y_cap_top + 1.8}]
    check_run $net $xj $y_rise [dict get $track_y $net]
    rect m3 [expr {$xj - 0.1}] $y_rise [expr {$xj + 0.1}] [dict get $track_y $net]
    cut 2 $xj [dict get $track_y $net]
    reach $net $xj
    rise36 $xj $y_rise
    rect m6 [expr {$xj - 0.9}] [expr {$y_cap_top - 3.0}] [expr {$xj + 0.9}] $y_rise
    set x_tab [expr {$xj > $x_cap + $plate / 2 ? $x_cap + 3.0 : $x_cap + $plate - 3.0}]
    rect m5 [expr {$x_tab - 0.75}] [expr {$y_cap_top - 1.0}] [expr {$x_tab + 0.75}] [expr {$y_vss_strip + 0.3}]
    rise15 $x_tab $y_vss_strip
    set x_vss_left [expr {min($x_vss_left, $x_cap)}]
    set x_vss_right [expr {max($x_vss_right, $x_cap + $plate)}]
}

# ground strip above the capacitors, tied to the nMOS rail at both row ends
rect m1 $x_vss_left [expr {$y_vss_strip - 0.3}] $x_vss_right [expr {$y_vss_strip + 0.3}]
foreach xj [list [expr {$n_left - 0.6}] [expr {$n_right + 0.6}]] {
    drop13 $xj $y_nrail
    drop13 $xj $y_vss_strip
    rect m3 [expr {$xj - 0.1}] $y_vss_strip [expr {$xj + 0.1}] $y_nrail
}

# ============================================================================
# Rails, tracks and ports
# ============================================================================

# vdd of the middle tracks joins the pMOS rail left of the row.
set x_vdd [expr {min($p_left, $n_left) - 2.0}]
reach vdd $x_vdd
rect m3 [expr {$x_vdd - 0.1}] [dict get $track_y vdd] [expr {$x_vdd + 0.1}] $y_prail
cut 2 $x_vdd [dict get $track_y vdd]
drop13 $x_vdd $y_prail

rect m1 [expr {$n_left - 1.0}] -1.0 [expr {$n_right + 1.0}] -0.25
rect m1 [expr {$x_vdd - 0.5}] [expr {$y_ptop + 0.25}] [expr {$p_right + 1.0}] [expr {$y_ptop + 1.0}]
inset_port_label vss m1 [expr {$n_left - 1.0}] -1.0 [expr {$n_left - 0.2}] -0.25
inset_port_label vdd m1 [expr {$x_vdd - 0.5}] [expr {$y_ptop + 0.25}] [expr {$x_vdd + 0.3}] [expr {$y_ptop + 1.0}]

set ports {peaka peakb bias en ibias}
set probes {gatea gateb rstga rstgb enba enbb supplya supplyb levela levelb mirror}
dict for {net xs} $reach {
    set y [dict get $track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$net in $ports} {
        inset_port_label $net m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]
    } elseif {$net in $probes} {
        node_label $net m2 [expr {$x1 + 0.3}] $y
    }
}

# shields over the span of both gate tracks, tied to the nMOS rail at the left
set x1 1e9
set x2 -1e9
foreach net {gatea gateb} {
    set xs [dict get $reach $net]
    set x1 [expr {min($x1, [tcl::mathfunc::min {*}$xs] - 0.8)}]
    set x2 [expr {max($x2, [tcl::mathfunc::max {*}$xs] + 0.8)}]
}
set x_tie [expr {$x1 + 0.3}]
foreach net {shield0 shield1} {
    set y [dict get $track_y $net]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    cut 2 $x_tie $y
}
rect m3 [expr {$x_tie - 0.1}] [dict get $track_y shield1] [expr {$x_tie + 0.1}] $y_nrail
drop13 $x_tie $y_nrail

# ============================================================================
# Output
# ============================================================================

file mkdir $out_dir
select top cell
puts "pkdet_pair bbox (um): [select bbox]"
gds write $out_dir/pkdet_pair.gds
quit -noprompt
