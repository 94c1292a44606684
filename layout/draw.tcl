# ----------------------------------------------------------------------------
# draw.tcl           drawing procedures of the layout scripts
# ----------------------------------------------------------------------------

# ---- kit resistances, typical (Magic extraction rules of the kit) ----------
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018}
array set via_ohm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2}
# cut size and pitch of the arrays Magic fills in (um)
array set via_cut {via1 {0.19 0.41} via2 {0.19 0.41} via3 {0.19 0.41}
                   via4 {0.19 0.41} via5 {0.42 0.84}}

# ============================================================================
# Shapes, cuts and labels
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via arrays from metal $lo up to metal $hi, with the metals around them.
proc stack {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect m$m [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        if {$m == 5} {
            rect via5 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
            rect m6 [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
        } else {
            rect via$m $x1 $y1 $x2 $y2
        }
    }
}

# One cut of via$n across a vertical run. Metal1 needs 0.01 around Via1,
# the upper metals 0.005.
proc cut {n x y} {
    set half [expr {$n == 1 ? 0.11 : 0.1}]
    rect via$n [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
}

# Metal1 up to a Metal3 run, with Metal2 of the least area between
proc drop13 {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut 2 $x $y
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# A pin that stays 0.05 inside the metal it names
proc inset_port_label {name layer x1 y1 x2 y2} {
    box [expr {$x1 + 0.05}]um [expr {$y1 + 0.05}]um [expr {$x2 - 0.05}]um [expr {$y2 - 0.05}]um
    label $name c $layer
    port make
}

proc node_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ============================================================================
# Kit cells
# ============================================================================

# A PCell with its lower left corner at (x, y)
proc place {generator name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
}

# Magic's generator stops at 30 um a side; the kit's limit is 5625 um2 a MIM
# (MIM.g). The bottom plate (Metal5) is size + 1.2 a side, the top plate's
# TopMetal1 size - 0.4.
proc mim {name size x y} {
    place cap_cmim $name $x $y w $size l $size wmax 75 lmax 75
}

# ============================================================================
# Resistance of drawn paths
# ============================================================================

proc squares {layer length width} {
    global sheet
    return [expr {$sheet($layer) * $length / $width}]
}
