# ----------------------------------------------------------------------------
# cmp_sa.tcl         layout of the verdict comparator
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp_sa.tcl

# ---- floorplan (um) ----------------------------------------------------------
set x_start       12.0
set device_gap    0.6
set group_gap     1.6
set track_pitch   0.7
set supply_pitch  1.0
set row_pitch     1.0
set link_reach    0.8
set term_pitch    0.8
set out_dir       build/layout

# ---- resistor rows (um), as in the schematic ---------------------------------
# name    rows  length
set resistors {
    rla   10  198.82
    rlb   10  198.82
    rlc   10  198.82
    rld   10  198.82
    rref   8  161.35
    rv1   10  206.82
    rv2   16  180.83
}
# The ends of each resistor: first row's left head, last row's left head.
array set ends {
    rla  {vddd prem}   rlb  {vddd prep}   rlc {vddd prem2}  rld {vddd prep2}
    rref {vddd vref}   rv1  {vddd vcm}    rv2 {vcm vss}
}

# ============================================================================
# Drawing helpers
# ============================================================================

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# square contact of 0.3 um centred at (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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

proc port_label {name layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $name c $layer
}

# ============================================================================
# Device row
# ============================================================================
# The row is a list of elements. A transistor lists its diffusion strips'
# nets left to right and its gates' nets, one net when its gates are joined.
# Strips reach the upper channel on Metal2, gates the lower one.

set row {}
proc nmos {name w l nf strips gates} { lappend ::row [list mos $name sg13_lv_nmos $w $l $nf $strips $gates] }
proc pmos {name w l nf strips gates} { lappend ::row [list mos $name sg13_lv_pmos $w $l $nf $strips $gates] }
proc dummy {name w l} { lappend ::row [list dummy $name sg13_lv_nmos $w $l 1 {vss vss} {}] }
proc ptap {} { lappend ::row [list tap psd psc vss] }
proc ntap {} { lappend ::row [list tap nsd nsc vddd] }
proc space {dx} { lappend ::row [list space $dx] }
proc well {edge} { lappend ::row [list well $edge] }

# ---- bias ----
ptap
nmos MREF    2    1    1 {vref vss}   {vref}
nmos MTA     2    1    1 {ptail vss}  {vref}
nmos MTB     2    1    1 {ptail2 vss} {vref}
ptap

# ---- preamplifier ----
# Each pair's fingers run AABBBBAA between dummies: common centroid, and
# both drains are inner diffusions of equal area.
space 1.0
dummy DA1    2 0.5
space 0.58
nmos MA     2  0.5   8 {ptail prem ptail prep ptail prep ptail prem ptail} \
                       {inp inp inn inn inn inn inp inp}
space 0.58
dummy DA2    2 0.5
space 1.0
dummy DB1    2 0.5
space 0.58
nmos MB     2  0.5   8 {ptail2 prem2 ptail2 prep2 ptail2 prep2 ptail2 prem2 ptail2} \
                       {prep prep prem prem prem prem prep prep}
space 0.58
dummy DB2    2 0.5
space 1.0
ptap

# ---- store switches ----
nmos MZP     2 0.13  1 {gp vcm}   {sw}
nmos MZN     2 0.13  1 {gn vcm}   {sw}
space $group_gap
well begin
ntap
pmos MZPP    2 0.13  1 {gp vcm}   {swb}
pmos MZNP    2 0.13  1 {gn vcm}   {swb}
pmos MLP  0.15    8  1 {gp vcm}   {vss}
pmos MLN  0.15    8  1 {gn vcm}   {vss}
ntap
well end
space $group_gap

# ---- StrongARM, mirrored about the middle of the input pair ----
well begin
ntap
pmos MR1     1 0.25  1 {vddd o1}  {pre}
pmos MR3     1 0.25  1 {vddd x1}  {ck}
pmos M5      4  0.4  1 {vddd o1}  {o2}
well end
space $group_gap
ptap
nmos M3      6  0.5  1 {o1 x1}    {o2}
space 1.0
dummy D11    4 0.5
space 0.58
nmos M12     4  0.5  8 {tail x1 tail x2 tail x2 tail x1 tail} \
                       {gp gp gn gn gn gn gp gp}
space 0.58
dummy D12    4 0.5
space 1.0
nmos M4      6  0.5  1 {x2 o2}    {o1}
ptap
space $group_gap
well begin
pmos M6      4  0.4  1 {o2 vddd}  {o1}
pmos MR4     1 0.25  1 {x2 vddd}  {ck}
pmos MR2     1 0.25  1 {o2 vddd}  {pre}
ntap
well end
space $group_gap
nmos MT      4 0.13  2 {vss tail vss} {ck}
ptap

# ---- logic, nMOS ----
nmos MNDONE_0 0.5 0.13 1 {done done_mid}  {o1}
nmos MNDONE_1 0.5 0.13 1 {done_mid vss}   {o2}
nmos MNB1     0.5 0.13 1 {a1 vss}         {o1}
nmos MNB2     0.5 0.13 1 {a2 vss}         {o2}
nmos MNSET_0  0.5 0.13 1 {q vss}          {a2}
nmos MNSET_1  0.5 0.13 1 {q vss}          {qb}
nmos MNRST_0  0.5 0.13 1 {qb vss}         {a1}
nmos MNRST_1  0.5 0.13 1 {qb vss}         {q}
ptap
nmos MNDB     0.5 0.13 1 {sw vss}         {swb}
nmos MNDL1    0.5    2 1 {dl1 vss}        {done}
nmos MNDL2    0.5    2 1 {done_d vss}     {dl1}
nmos MNSW1    0.5 0.13 1 {swb vss}        {done}
nmos MNSW2    0.5 0.13 1 {swb vss}        {done_d}
ptap
nmos MNCK1    0.5 0.13 1 {clkb vss}       {clk}
nmos MNCK2      2 0.13 1 {ck vss}         {clkb}
nmos MNCK3    0.5    2 1 {ckb vss}        {ck}
nmos MNCK4    0.5    2 1 {ckd vss}        {ckb}
nmos MNNOR1   0.5 0.13 1 {preb vss}       {ck}
nmos MNNOR2   0.5 0.13 1 {preb vss}       {ckd}
nmos MNPRE    0.5 0.13 1 {pre vss}        {preb}
ptap
space $group_gap

# ---- logic, pMOS ----
well begin
ntap
pmos MPDONE_0 0.5 0.13 1 {done vddd}      {o1}
pmos MPDONE_1 0.5 0.13 1 {done vddd}      {o2}
pmos MPB1       1 0.13 1 {a1 vddd}        {o1}
pmos MPB2       1 0.13 1 {a2 vddd}        {o2}
pmos MPSET_0    2 0.13 1 {set_mid vddd}   {a2}
pmos MPSET_1    2 0.13 1 {q set_mid}      {qb}
pmos MPRST_0    2 0.13 1 {reset_mid vddd} {a1}
pmos MPRST_1    2 0.13 1 {qb reset_mid}   {q}
ntap
pmos MPDB       1 0.13 1 {sw vddd}        {swb}
pmos MPDL1    0.5    2 1 {dl1 vddd}       {done}
pmos MPDL2    0.5    2 1 {done_d vddd}    {dl1}
pmos MPSW1      2 0.13 1 {sw_mid vddd}    {done_d}
pmos MPSW2      2 0.13 1 {swb sw_mid}     {done}
ntap
pmos MPCK1      1 0.13 1 {clkb vddd}      {clk}
pmos MPCK2      4 0.13 1 {ck vddd}        {clkb}
pmos MPCK3    0.5    2 1 {ckb vddd}       {ck}
pmos MPCK4    0.5    2 1 {ckd vddd}       {ckb}
pmos MPNOR1     2 0.13 1 {pre_mid vddd}   {ck}
pmos MPNOR2     2 0.13 1 {preb pre_mid}   {ckd}
pmos MPPRE      1 0.13 1 {pre vddd}       {preb}
ntap
well end

# ---- geometry of the kit's MOS PCells (guard 0, gate contacts below) ----
# Strip i is centred at 0.15 + i * pitch from the active's left edge, gate i
# half a pitch further. A pMOS cell adds 0.31 of NWell on each side.
proc mos_pitch {w l} { return [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}] }
proc mos_margin {type} { return [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}] }
proc mos_width {type w l nf} {
    return [expr {$nf * [mos_pitch $w $l] + 0.3 + 2 * [mos_margin $type]}]
}
proc mos_height {type w} { return [expr {$w + ($type eq "sg13_lv_pmos" ? 0.68 : 0.55)}] }
# The strip's via sits at its top; a narrow device's small pad takes it higher.
proc strip_via_y {w} { return [expr {max($w + 0.15, 0.64)}] }

# ---- first pass: places and pins, the row at y = 0 ----
# pins(top) and pins(bottom): {net x y} with y the via's centre
set pins(top) {}
set pins(bottom) {}
set placed {}
set wells {}
set row_top 0.0
set x $x_start
set previous ""
foreach element $row {
    set kind [lindex $element 0]
    switch $kind {
        space { set x [expr {$x + [lindex $element 1]}]; set previous space; continue }
        well {
            if {[lindex $element 1] eq "begin"} { set well_x $x } else { lappend wells [list $well_x $x] }
            continue
        }
    }
    if {$previous ne "" && $previous ne "space"} { set x [expr {$x + $device_gap}] }
    set previous $kind
    if {$kind eq "tap"} {
        lassign $element kind diffusion contact net
        lappend placed [list tap $x $diffusion $contact]
        lappend pins(top) [list $net [expr {$x + 0.5}] 0.77]
        set row_top [expr {max($row_top, 1.6)}]
        set x [expr {$x + 1.0}]
        continue
    }
    lassign $element kind name type w l nf strips gates
    set pitch [mos_pitch $w $l]
    set x_active [expr {$x + [mos_margin $type]}]
    lappend placed [list $kind $x $name $type $w $l $nf $gates]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend pins(top) [list [lindex $strips $i] [expr {$x_active + 0.15 + $i * $pitch}] [strip_via_y $w]]
    }
    if {$kind eq "mos"} {
        if {[llength $gates] == 1 && $nf > 1} {
            lappend pins(bottom) [list $gates [expr {$x_active + 0.15 + $nf * $pitch / 2.0}] -0.1]
        } else {
            for {set i 0} {$i < $nf} {incr i} {
                lappend pins(bottom) [list [lindex $gates $i] [expr {$x_active + 0.15 + ($i + 0.5) * $pitch}] -0.1]
            }
        }
    }
    set row_top [expr {max($row_top, [mos_height $type $w])}]
    set x [expr {$x + [mos_width $type $w $l $nf]}]
}
set x_end $x

# ============================================================================
# Channels
# ============================================================================
# Each net has one Metal3 track in each channel where it has pins. The
# supplies take the outer tracks.

proc nets_of {list} {
    set nets {}
    foreach pin $list { lappend nets [lindex $pin 0] }
    return [lsort -unique $nets]
}

set resistor_nets {}
foreach {name rows length} $resistors { lappend resistor_nets {*}$ends($name) }
set top_nets [nets_of $pins(top)]
set bottom_nets [lsort -unique [concat [nets_of $pins(bottom)] $resistor_nets]]

# The two tracks of a pair lie one free track apart, each with a quiet net
# on its other side, so that both see the same neighbours. A dash is a free
# track.
set track_order(top) {vss vref gp - gn vcm x1 - x2 ptail o1 - o2 ptail2
                      prep2 - prem2 vddd prep - prem a1 - a2 - -}
set track_order(bottom) {vss vref gp - gn vcm o1 - o2 vddd prep - prem
                         inp - inn prep2 - prem2 a1 - a2 - -}
set pairs {gp gn x1 x2 o1 o2 prep prem prep2 prem2 a1 a2 inp inn q qb}

proc order {nets first} {
    set result {}
    foreach net $first {
        if {$net eq "-" || [lsearch $nets $net] >= 0} { lappend result $net }
    }
    foreach net $nets {
        if {[lsearch $result $net] < 0} { lappend result $net }
    }
    return $result
}

# track centres and half widths, upward from the row for the upper channel
# and downward for the lower one
proc tracks {nets first start direction} {
    global track_pitch supply_pitch
    set y $start
    set result [dict create]
    foreach net [order $nets $first] {
        if {$net eq "-"} {
            set y [expr {$y + $direction * $track_pitch}]
            continue
        }
        set supply [expr {$net eq "vddd" || $net eq "vss"}]
        if {$supply} { set y [expr {$y + $direction * ($supply_pitch - $track_pitch) / 2}] }
        dict set result $net [list $y [expr {$supply ? 0.3 : 0.15}]]
        set y [expr {$y + $direction * ($supply ? $supply_pitch : $track_pitch)}]
    }
    return [list $result $y]
}

# ---- vertical places ----
# Lower channel below the row, resistor rows below it, upper channel and
# capacitors above the row.
set row_y 0.0
lassign [tracks $bottom_nets $track_order(bottom) [expr {$row_y - 1.2}] -1] bottom_track bottom_edge
lassign [tracks $top_nets $track_order(top) [expr {$row_y + $row_top + 1.2}] 1] top_track top_edge
set first_resistor_row [expr {$bottom_edge - 2.5}]
set cap_y [expr {$top_edge + 5.0}]

# ============================================================================
# Cell
# ============================================================================

load cmp_sa -force
snap internal
drc off

# ---- transistors and taps ----
foreach item $placed {
    set kind [lindex $item 0]
    if {$kind eq "tap"} {
        lassign $item kind x diffusion contact
        rect $diffusion [expr {$x + 0.1}] 0.37 [expr {$x + 0.9}] 1.17
        rect $contact [expr {$x + 0.3}] 0.57 [expr {$x + 0.7}] 0.97
        rect m1 [expr {$x + 0.2}] 0.47 [expr {$x + 0.8}] 1.07
        continue
    }
    lassign $item kind x name type w l nf gates
    box [snap5 $x]um [snap5 $row_y]um [snap5 $x]um [snap5 $row_y]um
    set joined [expr {[llength $gates] == 1 && $nf > 1}]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 0 botc 1 \
        conn_gates $joined viasrc 0 viadrn 0 viagate 0
    set x_active [expr {$x + [mos_margin $type]}]
    if {$kind eq "dummy"} {
        # gate tied to the left strip
        rect m1 [expr {$x_active + 0.02}] 0.07 [expr {$x_active + 0.6}] 0.5
    }
}

# ---- NWell of each pMOS group ----
foreach well_span $wells {
    lassign $well_span x1 x2
    rect nwell [expr {$x1 - 0.4}] $row_y [expr {$x2 + 0.4}] [expr {$row_y + $row_top}]
}

# ---- pins ----
foreach pin $pins(top) {
    lassign $pin net x y
    cut via1 $x $y
    lassign [dict get $top_track $net] yt
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    cut via2 $x $yt
}
foreach pin $pins(bottom) {
    lassign $pin net x y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] 0.23
    cut via1 $x $y
    lassign [dict get $bottom_track $net] yt
    rect m2 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
    cut via2 $x $yt
}

# spans of the tracks, widened by the jumpers, capacitors and ports below
foreach side {top bottom} {
    foreach pin $pins($side) {
        lassign $pin net x
        dict lappend span($side) $net $x
    }
}

# ============================================================================
# Resistor rows
# ============================================================================
# Each rsil segment is a row along x, rows downward. Consecutive rows of one
# resistor are joined at alternate ends. Where the rows of two resistors
# interleave, the first one's joins run on Metal1 just outside the heads and
# the second one's on Metal2 over the heads.

set rsil_cells [dict create]
proc rsil_row {length x y} {
    global rsil_cells
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    if {![dict exists $rsil_cells $length]} {
        set name r[dict size $rsil_cells]
        set before [cellname list children cmp_sa]
        magic::gencell sg13g2::rsil $name w 0.5 l $length bar 0 guard 0 vias 0
        select cell $name
        rotate 90
        move to [snap5 $x]um [snap5 $y]um
        select clear
        foreach def [cellname list children cmp_sa] {
            if {[lsearch $before $def] < 0} {dict set rsil_cells $length $def}
        }
    } else {
        getcell [dict get $rsil_cells $length] 90
    }
}

# Draws one resistor on the given row places; returns its two end heads.
proc resistor {length ys style} {
    global x_start row_pitch link_reach
    set left [expr {$x_start + 0.15}]
    set right [expr {$x_start + $length + 0.55}]
    set count [llength $ys]
    for {set r 0} {$r < $count} {incr r} {
        set y [lindex $ys $r]
        rsil_row $length $x_start $y
        if {$r == $count - 1} { break }
        set next [expr {[lindex $ys [expr {$r + 1}]] + 0.25}]
        set here [expr {$y + 0.25}]
        set hx [expr {$r % 2 == 0 ? $right : $left}]
        set out [expr {$r % 2 == 0 ? $link_reach : -$link_reach}]
        switch $style {
            near {
                rect m1 [expr {$hx - 0.15}] [expr {$next - 0.23}] [expr {$hx + 0.15}] [expr {$here + 0.23}]
            }
            outside {
                set lx [expr {$hx + $out}]
                foreach yy [list $here $next] {
                    rect m1 [expr {min($hx - 0.08, $lx - 0.15)}] [expr {$yy - 0.15}] [expr {max($hx + 0.08, $lx + 0.15)}] [expr {$yy + 0.15}]
                }
                rect m1 [expr {$lx - 0.15}] [expr {$next - 0.15}] [expr {$lx + 0.15}] [expr {$here + 0.15}]
            }
            over {
                cut via1 $hx $here
                cut via1 $hx $next
                rect m2 [expr {$hx - 0.15}] [expr {$next - 0.15}] [expr {$hx + 0.15}] [expr {$here + 0.15}]
            }
        }
    }
    return [list [list $left [expr {[lindex $ys 0] + 0.25}]] [list $left [expr {[lindex $ys end] + 0.25}]]]
}

set y [expr {$first_resistor_row - 0.5}]
set place [dict create]
set row_count [dict create]
foreach {name rows length} $resistors {
    dict set place $name {}
    dict set row_count $name $rows
}
# RLA with RLB, then RLC with RLD, interleaved row by row; the rest in turn
foreach {a b} {rla rlb rlc rld} {
    set rows [dict get $row_count $a]
    for {set r 0} {$r < $rows} {incr r} {
        dict lappend place $a $y
        set y [expr {$y - $row_pitch}]
        dict lappend place $b $y
        set y [expr {$y - $row_pitch}]
    }
    set y [expr {$y - $row_pitch}]
}
foreach name {rref rv1 rv2} {
    set rows [dict get $row_count $name]
    for {set r 0} {$r < $rows} {incr r} {
        dict lappend place $name $y
        set y [expr {$y - $row_pitch}]
    }
    set y [expr {$y - $row_pitch}]
}
set y_bottom $y

# ---- terminal columns on Metal2, left of the rows ----
set term_nets [lsort -unique $resistor_nets]
set term_x [dict create]
set k 0
foreach net $term_nets {
    dict set term_x $net [expr {$x_start - 1.6 - $k * $term_pitch}]
    incr k
}
set term_low [dict create]
foreach {name rows length} $resistors {
    set style [dict get {rla outside rlb over rlc outside rld over rref near rv1 near rv2 near} $name]
    set heads [resistor $length [dict get $place $name] $style]
    foreach head $heads net $ends($name) {
        lassign $head hx hy
        set tx [dict get $term_x $net]
        rect m1 [expr {$tx - 0.15}] [expr {$hy - 0.15}] [expr {$hx + 0.08}] [expr {$hy + 0.15}]
        cut via1 $tx $hy
        if {![dict exists $term_low $net] || $hy < [dict get $term_low $net]} {
            dict set term_low $net $hy
        }
    }
}
foreach net $term_nets {
    set tx [dict get $term_x $net]
    lassign [dict get $bottom_track $net] yt
    rect m2 [expr {$tx - 0.15}] [expr {[dict get $term_low $net] - 0.15}] [expr {$tx + 0.15}] $yt
    cut via2 $tx $yt
    dict lappend span(bottom) $net $tx
}

# ---- substrate taps along the rows ----
foreach ty [list [expr {$first_resistor_row + 1.2}] [expr {$y_bottom - 0.6}]] {
    rect psd [expr {$x_start + 0.5}] [expr {$ty - 0.4}] [expr {$x_start + 200.0}] [expr {$ty + 0.4}]
    rect psc [expr {$x_start + 0.7}] [expr {$ty - 0.2}] [expr {$x_start + 199.8}] [expr {$ty + 0.2}]
    rect m1 [expr {$x_start + 0.6}] [expr {$ty - 0.3}] [expr {$x_start + 199.9}] [expr {$ty + 0.3}]
}

# ============================================================================
# Capacitors above the upper channel
# ============================================================================
# A MIM's bottom plate reaches Metal4 through a Metal5 tab below it, its top
# plate through a TopMetal1 tab beside that. Both go down to the upper
# channel on Metal4.

set m4 {}
proc claim {x y1 y2} {
    global m4
    foreach other $m4 {
        lassign $other ox oy1 oy2
        if {abs($x - $ox) < 0.65 && $y1 < $oy2 + 0.4 && $y2 > $oy1 - 0.4} { return 0 }
    }
    lappend m4 [list $x $y1 $y2]
    return 1
}

proc mim {name size x y top bottom} {
    global top_track span
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    # bottom plate
    set bx [expr {$x + 1.5}]
    rect m5 [expr {$x + 0.6}] [expr {$y - 2.6}] [expr {$x + 2.4}] [expr {$y + 0.6}]
    stack 4 5 [expr {$bx - 0.3}] [expr {$y - 2.3}] [expr {$bx + 0.3}] [expr {$y - 1.7}]
    # top plate
    set tx [expr {$x + $size - 1.2}]
    rect m6 [expr {$tx - 1.7}] [expr {$y - 4.6}] [expr {$tx + 1.7}] [expr {$y + 1.6}]
    stack 4 6 [expr {$tx - 0.3}] [expr {$y - 3.9}] [expr {$tx + 0.3}] [expr {$y - 3.3}]
    foreach {net px py} [list $bottom $bx [expr {$y - 2.0}] $top $tx [expr {$y - 3.6}]] {
        lassign [dict get $top_track $net] yt
        if {![claim $px $yt $py]} { error "Metal4 of $name crosses another" }
        rect m4 [expr {$px - 0.15}] [expr {$yt - 0.15}] [expr {$px + 0.15}] $py
        cut via3 $px $yt
        dict lappend span(top) $net $px
    }
}

proc mean_x {side net} {
    global span
    set xs [dict get $span($side) $net]
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}

set x_ca [expr {round([mean_x top gp]) - 16.0}]
mim CA 13 $x_ca $cap_y prep2 gp
mim CN 13 [expr {$x_ca + 18.0}] $cap_y prem2 gn
mim CV 26 [expr {$x_ca + 36.0}] $cap_y vcm vss

# ============================================================================
# Jumpers between the channels
# ============================================================================
# A net with tracks in both channels is joined by one Metal4 jumper across
# the row, at the first of its pins where Metal4 is free.

foreach net $top_nets {
    if {[lsearch $bottom_nets $net] < 0} { continue }
    lassign [dict get $top_track $net] y_top
    lassign [dict get $bottom_track $net] y_low
    set done 0
    foreach x [concat [lsort -real [dict get $span(top) $net]] [lsort -real [dict get $span(bottom) $net]]] {
        if {[claim $x $y_low $y_top]} { set done 1; break }
    }
    if {!$done} { error "no free place for the jumper of $net" }
    rect m4 [expr {$x - 0.15}] $y_low [expr {$x + 0.15}] $y_top
    cut via3 $x $y_top
    cut via3 $x $y_low
    dict lappend span(top) $net $x
    dict lappend span(bottom) $net $x
}

# ---- ports at the left edge ----
set port_side {inp bottom inn bottom clk bottom q top vddd top vss top}
foreach {net side} $port_side {
    dict lappend span($side) $net 0.0
}

# ---- tracks ----
# The two tracks of a pair span the same length.
foreach side {top bottom} {
    foreach {a b} $pairs {
        if {[dict exists $span($side) $a] && [dict exists $span($side) $b]} {
            set both [concat [dict get $span($side) $a] [dict get $span($side) $b]]
            dict set span($side) $a $both
            dict set span($side) $b $both
        }
    }
}
foreach side {top bottom} track_dict [list $top_track $bottom_track] {
    dict for {net xs} $span($side) {
        lassign [dict get $track_dict $net] yt half
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 1.0)}]
        rect m3 [expr {$x1 - 0.15}] [expr {$yt - $half}] [expr {$x2 + 0.15}] [expr {$yt + $half}]
    }
}

foreach {net side} $port_side {
    set track_dict [expr {$side eq "top" ? $top_track : $bottom_track}]
    lassign [dict get $track_dict $net] yt half
    port_label $net m3 -0.15 [expr {$yt - $half}] 0.35 [expr {$yt + $half}]
}

# ---- names of the nodes that testbenches probe ----
foreach net {gp gn prep prem prep2 prem2 ptail ptail2 vcm vref} {
    lassign [dict get $top_track $net] yt
    net_label $net m3 [mean_x top $net] $yt
}

# ============================================================================
# Output
# ============================================================================

file mkdir $out_dir
select top cell
set bbox [box values]
puts "cmp_sa bbox (um): $bbox"
gds write $out_dir/cmp_sa.gds
quit -noprompt
