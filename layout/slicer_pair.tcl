# ============================================================================
# slicer_pair.tcl  drawn slicer pair, Magic batch script
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/slicer_pair.tcl OUTDIR

set outdir [lindex $argv end]
file mkdir $outdir/cells
addpath $outdir/cells
drc off
snap internal
crashbackups stop

# ---------------------------------------------------------------- units
# Coordinates are in um, Magic's internal grid is 5 nm.
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# ---------------------------------------------------------------- vias
proc mcon {x y} { square m1 $x $y 0.36; square mcon $x $y 0.17 }
proc via1 {x y} { square m1 $x $y 0.36; square m2 $x $y 0.36; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.38; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.42; square m4 $x $y 0.42; square via3 $x $y 0.32 }
# on a track the m3 of a via3 is no taller than the track
proc track_via3 {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.19}] [expr {$x + 0.23}] [expr {$y + 0.19}]
    square m4 $x $y 0.42; square via3 $x $y 0.32
}

# ---------------------------------------------------------------- device cells
# Each distinct device is drawn once by the PDK's own generator into a cell
# of its own; the geometry read back from that cell gives its terminals.
array set geometry {}

proc read_mag {path} {
    set f [open $path]
    set layer ""
    set rects {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $rects
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r layer a b c d
        if {$a < $x1} { set x1 $a }
        if {$b < $y1} { set y1 $b }
        if {$c > $x2} { set x2 $c }
        if {$d > $y2} { set y2 $d }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc touches {a b} {
    lassign $a l1 ax1 ay1 ax2 ay2
    lassign $b l2 bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# groups of touching rectangles, as bounding boxes
proc groups {rects} {
    set left $rects
    set out {}
    while {[llength $left]} {
        set group [list [lindex $left 0]]
        set left [lrange $left 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach r $left {
                set hit 0
                foreach g $group { if {[touches $r $g]} { set hit 1; break } }
                if {$hit} { lappend group $r; set grown 1 } else { lappend rest $r }
            }
            set left $rest
        }
        lappend out [bbox_of $group]
    }
    return $out
}

proc pick {rects layers} {
    set out {}
    foreach r $rects { if {[lsearch $layers [lindex $r 0]] >= 0} { lappend out $r } }
    return $out
}

proc make_mos {cell kind w l nf} {
    global outdir geometry
    set gen [dict get {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
                       p sky130_fd_pr__pfet_01v8} $kind]
    load $cell -silent
    box values 0 0 0 0
    set params [dict merge [sky130::${gen}_defaults] \
        [list w $w l $l nf $nf topc 0 botc 1 guard 1]]
    sky130::${gen}_draw $params
    save $outdir/cells/$cell
    set rects [read_mag $outdir/cells/$cell.mag]
    set metal [groups [pick $rects {metal1 viali}]]
    set top -1e9
    foreach g $metal { if {[lindex $g 3] > $top} { set top [lindex $g 3] } }
    set strips {}; set gates {}
    foreach g $metal {
        if {abs([lindex $g 3] - $top) < 0.01} { lappend strips $g } else { lappend gates $g }
    }
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 $gates]
    set drains {}; set sources {}
    set i 0
    foreach s $strips {
        if {$i % 2 == 0} { lappend drains $s } else { lappend sources $s }
        incr i
    }
    set ring [bbox_of [pick $rects {psubdiff psubdiffcont nsubdiff nsubdiffcont}]]
    set geometry($cell) [list mos $ring $drains $sources $gates $kind]
}

proc make_res {cell l kind} {
    global outdir geometry
    load $cell -silent
    box values 0 0 0 0
    set gen [dict get {h sky130_fd_pr__res_high_po_0p35 x sky130_fd_pr__res_xhigh_po_0p35} $kind]
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] [list w 0.35 l $l]]
    save $outdir/cells/$cell
    set rects [read_mag $outdir/cells/$cell.mag]
    set metal [lsort -real -index 1 [groups [pick $rects {metal1 viali}]]]
    set ring [bbox_of [pick $rects {psubdiff psubdiffcont}]]
    set geometry($cell) [list res $ring [lindex $metal 0] [lindex $metal end]]
}

proc make_cap {cell size} {
    global outdir geometry
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    save $outdir/cells/$cell
    set rects [read_mag $outdir/cells/$cell.mag]
    set plate [bbox_of [pick $rects {metal3 via3}]]
    set contact [bbox_of [pick $rects {mimcapcontact}]]
    set geometry($cell) [list cap $plate $contact]
}

# ---------------------------------------------------------------- finger groups
# A group is one diffusion strip of fingers in one guard ring: node, gate,
# node, gate, ... node. A gate named ^net takes its contact above the strip,
# _net a second contact row below it, ~ is a dummy tied to its node or to
# the ring. Columns of nets in $up leave upwards, columns of the body net
# tie to the ring, the rest leave downwards.
proc group_length {l seq} {
    return [expr {([llength $seq] - 1) / 2 * ($l + 0.29) + 0.29}]
}

proc draw_group {kind w l seq up body row} {
    set p [expr {$l + 0.29}]
    set gates [expr {([llength $seq] - 1) / 2}]
    set X [expr {$gates * $p + 0.29}]
    set diff [dict get {n ndiff nl ndiff p pdiff} $kind]
    set fet [dict get {n nfet nl nfetlvt p pfet} $kind]
    set cont [dict get {n ndc nl ndc p pdc} $kind]
    set tap [dict get {n psc nl psc p nsc} $kind]
    set sub [dict get {n psd nl psd p nsd} $kind]
    set padh [expr {$l > 0.27 ? $l / 2.0 : 0.135}]
    set rx1 -1.17; set ry1 -1.55; set rx2 [expr {$X + 1.17}]; set ry2 [expr {$w + 0.97}]

    paint_if rect $diff [tx 0] [ty 0] [tx $X] [ty $w]

    # node columns
    for {set i 0} {$i <= $gates} {incr i} {
        set net [lindex $seq [expr {2 * $i}]]
        set xc [expr {$i * $p + 0.145}]
        paint_if rect $cont [tx [expr {$xc - 0.085}]] [ty 0.06] [tx [expr {$xc + 0.085}]] [ty [expr {$w - 0.06}]]
        paint_if rect viali [tx [expr {$xc - 0.085}]] [ty 0.06] [tx [expr {$xc + 0.085}]] [ty [expr {$w - 0.06}]]
        paint_if rect li [tx [expr {$xc - 0.085}]] [ty -0.02] [tx [expr {$xc + 0.085}]] [ty [expr {$w + 0.02}]]
        set joined [expr {$i > 0 && [lindex $seq [expr {2 * $i - 2}]] eq $net}]
        if {[lsearch $up $net] >= 0} {
            set yv [expr {$w + 1.3}]
            paint_if rect m1 [tx [expr {$xc - 0.115}]] [ty 0] [tx [expr {$xc + 0.115}]] [ty $yv]
            paint_if via1 [tx $xc] [ty $yv]
            if {$joined} {
                paint_if rect m1 [tx [expr {$xc - $p}]] [ty [expr {$yv - 0.18}]] [tx $xc] [ty [expr {$yv + 0.18}]]
                paint_if rect m2 [tx [expr {$xc - $p}]] [ty [expr {$yv - 0.18}]] [tx $xc] [ty [expr {$yv + 0.18}]]
            }
            exit_to $net $row [tx $xc] [ty $yv] up
        } elseif {$net eq $body} {
            set yv [expr {$ry1 + 0.085}]
            paint_if rect m1 [tx [expr {$xc - 0.115}]] [ty $w] [tx [expr {$xc + 0.115}]] [ty [expr {$yv - 0.145}]]
            paint_if square viali [tx $xc] [ty $yv] 0.17
        } else {
            set yv -1.75
            paint_if rect m1 [tx [expr {$xc - 0.115}]] [ty $w] [tx [expr {$xc + 0.115}]] [ty $yv]
            paint_if via1 [tx $xc] [ty $yv]
            if {$joined} {
                paint_if rect m1 [tx [expr {$xc - $p}]] [ty [expr {$yv - 0.18}]] [tx $xc] [ty [expr {$yv + 0.18}]]
                paint_if rect m2 [tx [expr {$xc - $p}]] [ty [expr {$yv - 0.18}]] [tx $xc] [ty [expr {$yv + 0.18}]]
            }
            exit_to $net $row [tx $xc] [ty $yv] down
        }
    }

    # gates, with the pads of neighbours on one net joined
    # A P-diffusion keeps its poly contacts 0.235 um away, an N one 0.19 um.
    set off [expr {$kind eq "p" ? 0.235 : 0.19}]
    array set bar {}
    set last ""
    for {set j 0} {$j < $gates} {incr j} {
        set g [lindex $seq [expr {2 * $j + 1}]]
        set x1 [expr {0.29 + $j * $p}]
        set x2 [expr {$x1 + $l}]
        set gc [expr {($x1 + $x2) / 2.0}]
        paint_if rect $fet [tx $x1] [ty 0] [tx $x2] [ty $w]
        set top [expr {[string index $g 0] eq "^"}]
        set deep [expr {[string index $g 0] eq "_"}]
        if {$g eq "~"} {
            set ya -0.885; set yb -1.215; set yc -1.05
            paint_if rect poly [tx $x1] [ty 0] [tx $x2] [ty $ya]
            paint_if rect poly [tx $x1] [ty $w] [tx $x2] [ty [expr {$w + 0.13}]]
            paint_if rect poly [tx [expr {$gc - $padh}]] [ty $ya] [tx [expr {$gc + $padh}]] [ty $yb]
            paint_if square pc [tx $gc] [ty $yc] 0.17
            # a dummy on a node of its own ties its gate to that node,
            # so that it is dropped as shorted
            set k [expr {$j < $gates / 2 ? 0 : $gates}]
            set node [lindex $seq [expr {2 * $k}]]
            if {$node eq $body} {
                paint_if rect li [tx [expr {$gc - 0.085}]] [ty [expr {$yc + 0.165}]] [tx [expr {$gc + 0.085}]] [ty $ry1]
            } else {
                set xa [expr {$j * $p + 0.145}]
                set xb [expr {$xa + $p}]
                paint_if rect li [tx [expr {$gc - 0.165}]] [ty [expr {$yc - 0.085}]] [tx [expr {$gc + 0.165}]] [ty [expr {$yc + 0.085}]]
                paint_if square viali [tx $gc] [ty $yc] 0.17
                paint_if rect m1 [tx [expr {$xa - 0.115}]] [ty [expr {$yc + 0.18}]] [tx [expr {$xb + 0.115}]] [ty -1.93]
                foreach xn [list $xa $xb] {
                    paint_if rect m1 [tx [expr {$xn - 0.115}]] [ty [expr {$yc - 0.18}]] [tx [expr {$xn + 0.115}]] [ty 0]
                }
            }
            set last ""
            continue
        }
        if {$top} {
            set ya [expr {$w + $off - 0.08}]; set yb [expr {$w + $off + 0.25}]; set yc [expr {$w + $off + 0.085}]
            paint_if rect poly [tx $x1] [ty $w] [tx $x2] [ty $ya]
            paint_if rect poly [tx $x1] [ty 0] [tx $x2] [ty -0.13]
        } else {
            set ya [expr {0.08 - $off}]; set yb [expr {-0.25 - $off}]; set yc [expr {-0.085 - $off}]
            if {$deep} { set ya [expr {$ya - 0.34}]; set yb [expr {$yb - 0.34}]; set yc [expr {$yc - 0.34}] }
            paint_if rect poly [tx $x1] [ty 0] [tx $x2] [ty $ya]
            paint_if rect poly [tx $x1] [ty $w] [tx $x2] [ty [expr {$w + 0.13}]]
        }
        paint_if rect poly [tx [expr {$gc - $padh}]] [ty $ya] [tx [expr {$gc + $padh}]] [ty $yb]
        if {$last eq $g} {
            paint_if rect poly [tx [expr {$gc - $p}]] [ty $ya] [tx $gc] [ty $yb]
        }
        set last $g
        paint_if square pc [tx $gc] [ty $yc] 0.17
        paint_if rect li [tx [expr {$gc - 0.165}]] [ty [expr {$yc - 0.085}]] [tx [expr {$gc + 0.165}]] [ty [expr {$yc + 0.085}]]
        lappend bar([string trimleft $g ^_]) $gc $yc $top
    }

    # gate bars, one net a side: the lower leaves at the right, the upper at the left
    foreach net [array names bar] {
        set xs {}
        foreach {gc yc top} $bar($net) { lappend xs $gc }
        set xe [expr {$top || $yc < -0.5 ? -0.6 : $X + 0.6}]
        set lo [expr {min([tcl::mathfunc::min {*}$xs], $xe) - 0.165}]
        set hi [expr {max([tcl::mathfunc::max {*}$xs], $xe) + 0.165}]
        paint_if rect li [tx $lo] [ty [expr {$yc - 0.085}]] [tx $hi] [ty [expr {$yc + 0.085}]]
        paint_if square viali [tx $xe] [ty $yc] 0.17
        paint_if via1 [tx $xe] [ty $yc]
        exit_to $net $row [tx $xe] [ty $yc] [expr {$top ? "up" : "down"}]
    }

    # guard ring, its contacts clear of the corners, tapped at its upper right
    set sides [list $rx1 $ry1 $rx2 [expr {$ry1 + 0.17}]  $rx1 [expr {$ry2 - 0.17}] $rx2 $ry2 \
                    $rx1 $ry1 [expr {$rx1 + 0.17}] $ry2  [expr {$rx2 - 0.17}] $ry1 $rx2 $ry2]
    foreach {a b c d} $sides { paint_if rect $sub [tx $a] [ty $b] [tx $c] [ty $d] }
    paint_if rect $tap [tx [expr {$rx1 + 0.4}]] [ty $ry1] [tx [expr {$rx2 - 0.4}]] [ty [expr {$ry1 + 0.17}]]
    paint_if rect $tap [tx [expr {$rx1 + 0.4}]] [ty [expr {$ry2 - 0.17}]] [tx [expr {$rx2 - 0.4}]] [ty $ry2]
    paint_if rect $tap [tx $rx1] [ty [expr {$ry1 + 0.4}]] [tx [expr {$rx1 + 0.17}]] [ty [expr {$ry2 - 0.4}]]
    paint_if rect $tap [tx [expr {$rx2 - 0.17}]] [ty [expr {$ry1 + 0.4}]] [tx $rx2] [ty [expr {$ry2 - 0.4}]]
    foreach {a b c d} $sides { paint_if rect li [tx $a] [ty $b] [tx $c] [ty $d] }
    set bx [expr {$rx2 - 0.085}]; set by [expr {$ry2 - 0.75}]
    paint_if square viali [tx $bx] [ty $by] 0.17
    paint_if via1 [tx $bx] [ty $by]
    exit_to $body $row [tx $bx] [ty $by] up
    if {$kind eq "p" && !$::dry} {
        set side [expr {[tx 0] < -$::center_half ? "left" : ([tx 0] > $::center_half ? "right" : "centre")}]
        well_union $row,$side [tx [expr {$rx1 - 0.2}]] [ty [expr {$ry1 - 0.2}]] [tx [expr {$rx2 + 0.2}]] [ty [expr {$ry2 + 0.2}]]
    }
}

# ---------------------------------------------------------------- device list
# One line a device and its size (kind w l fingers, resistors l segments
# kind, capacitors side). A group (grp kind finger_w l up_nets) lists its
# strip in place of its terminals.
# Nets of one slicer carry no suffix here. The left copy is the +h1 slicer,
# the mirrored right copy the -h1 slicer.
set devices {
    tail        {grp n 1.5 0.15 {tail}}    {vss ~ vss clk tail clk vss ~ vss}
    input       {grp nl 1.5 0.3 {di_n di_p}}
                {tail ~ tail inp di_n inp tail _inn di_p _inn tail inp di_n inp tail _inn di_p _inn tail ~ tail}
    trim        {grp nl 0.5 0.3 {di_n di_p}}
                {tail ~ tail trim_p di_n trim_p tail _trim_n di_p _trim_n tail trim_p di_n trim_p tail _trim_n di_p _trim_n tail ~ tail}
    neut_p      {grp nl 1.1 0.3 {di_n}}    {di_n ~ di_n inn di_n inn di_n ~ di_n}
    neut_n      {grp nl 1.1 0.3 {di_p}}    {di_p ~ di_p inp di_p inp di_p ~ di_p}
    latch_n_n   {grp n 2 0.15 {out_n}}     {di_n ~ di_n ^out_p out_n ^out_p di_n ~ di_n}
    latch_n_p   {grp n 2 0.15 {out_p}}     {di_p ~ di_p ^out_n out_p ^out_n di_p ~ di_p}
    latch_p_n   {grp p 1.5 0.15 {}}        {vdd ~ vdd out_p out_n out_p vdd ~ vdd}
    latch_p_p   {grp p 1.5 0.15 {}}        {vdd ~ vdd out_n out_p out_n vdd ~ vdd}
    pre_di_n    {grp p 1.5 0.15 {}}        {vdd ^clk di_n ^clk vdd}
    pre_di_p    {grp p 1.5 0.15 {}}        {vdd ^clk di_p ^clk vdd}
    pre_out_n   {grp p 1.5 0.15 {}}          {vdd clk out_n clk vdd}
    pre_out_p   {grp p 1.5 0.15 {}}          {vdd clk out_p clk vdd}
    inv0_p      {p 0.84 0.15 1}  {c0b   c0    vdd}
    inv0_n      {n 0.42 0.15 1}  {c0b   c0    vss}
    inv1_p      {p 0.84 0.15 1}  {c1b   c1    vdd}
    inv1_n      {n 0.42 0.15 1}  {c1b   c1    vss}
    inv2_p      {p 0.84 0.15 1}  {c2b   c2    vdd}
    inv2_n      {n 0.42 0.15 1}  {c2b   c2    vss}
    inv3_p      {p 0.84 0.15 1}  {c3b   c3    vdd}
    inv3_n      {n 0.42 0.15 1}  {c3b   c3    vss}
    inv4_p      {p 0.84 0.15 1}  {c4b   c4    vdd}
    inv4_n      {n 0.42 0.15 1}  {c4b   c4    vss}
    inv5_p      {p 0.84 0.15 1}  {c5b   c5    vdd}
    inv5_n      {n 0.42 0.15 1}  {c5b   c5    vss}
    bias_a      {grp n 0.42 2 {vbn replica amp_s}}
                {vss ~ vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn amp_s vbn vss ~ vss}
    bias_b      {grp n 0.42 2 {vbn replica amp_s}}
                {vss ~ vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn amp_s vbn vss ~ vss}
    bias_c      {grp n 0.42 2 {vbn replica amp_s}}
                {vss ~ vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn vbn vbn vss vbn replica vbn vss vbn replica vbn vss vbn replica vbn vss vbn amp_s ~ amp_s}
    units_a     {grp n 0.42 2 {s1 s2 s3 s4 s5}}
                {vss ~ vss vbn s5 vbn vss vbn s4 vbn vss vbn s5 vbn vss vbn s3 vbn vss vbn s3 vbn vss vbn s5 vbn vss vbn s4 vbn vss vbn s5 vbn vss ~ vss}
    units_b     {grp n 0.42 2 {s1 s2 s3 s4 s5}}
                {vss ~ vss vbn s4 vbn vss vbn s5 vbn vss vbn s2 vbn vss vbn s5 vbn vss vbn s5 vbn vss vbn s4 vbn vss vbn s5 vbn vss vbn s1 vbn vss ~ vss}
    units_c     {grp n 0.42 2 {s0 s2 s3 s4 s5}}
                {vss ~ vss vbn s4 vbn vss vbn s5 vbn vss vbn s2 vbn vss vbn s5 vbn vss vbn s5 vbn vss vbn s4 vbn vss vbn s5 vbn vss vbn s0 ~ s0}
    units_d     {grp n 0.42 2 {s1 s2 s3 s4 s5}}
                {vss ~ vss vbn s5 vbn vss vbn s4 vbn vss vbn s5 vbn vss vbn s3 vbn vss vbn s3 vbn vss vbn s5 vbn vss vbn s4 vbn vss vbn s5 vbn vss ~ vss}
    steer0_p    {n 0.42 0.15 1}  {trim_p c0   s0}
    steer0_n    {n 0.42 0.15 1}  {trim_n c0b  s0}
    steer1_p    {n 0.42 0.15 1}  {trim_p c1   s1}
    steer1_n    {n 0.42 0.15 1}  {trim_n c1b  s1}
    steer2_p    {n 0.42 0.15 1}  {trim_p c2   s2}
    steer2_n    {n 0.42 0.15 1}  {trim_n c2b  s2}
    steer3_p    {n 0.42 0.15 1}  {trim_p c3   s3}
    steer3_n    {n 0.42 0.15 1}  {trim_n c3b  s3}
    steer4_p    {n 0.42 0.15 1}  {trim_p c4   s4}
    steer4_n    {n 0.42 0.15 1}  {trim_n c4b  s4}
    steer5_p    {n 0.42 0.15 1}  {trim_p c5   s5}
    steer5_n    {n 0.42 0.15 1}  {trim_n c5b  s5}
    buf_n_p     {p 3    0.15 1}  {set   out_n vdd}
    buf_n_n     {n 4    0.15 1}  {set   out_n vss}
    buf_p_p     {p 3    0.15 1}  {reset out_p vdd}
    buf_p_n     {n 4    0.15 1}  {reset out_p vss}
    inv_set_p   {p 1.68 0.15 1}  {set_b set   vdd}
    inv_set_n   {n 1.5  0.15 1}  {set_b set   vss}
    inv_reset_p {p 1.68 0.15 1}  {reset_b reset vdd}
    inv_reset_n {n 1.5  0.15 1}  {reset_b reset vss}
    up_q        {grp p 3 0.15 {q}}          {vdd set_b q set_b vdd}
    up_qb       {grp p 3 0.15 {qb}}         {vdd reset_b qb reset_b vdd}
    down_q      {n 4    0.15 1}  {q     reset vss}
    down_qb     {n 4    0.15 1}  {qb    set   vss}
    keep_q_p    {p 0.42 0.15 1}  {q     qb    vdd}
    keep_q_n    {n 0.42 0.15 1}  {q     qb    vss}
    keep_qb_p   {p 0.42 0.15 1}  {qb    q     vdd}
    keep_qb_n   {n 0.42 0.15 1}  {qb    q     vss}
}

set center_devices {
    amp_in_r    {n 2    1    1}  {amp_d   rep_tap amp_s}
    amp_in_c    {n 2    1    1}  {amp_out cm_tap  amp_s}
    amp_ld_r    {p 2    1    1}  {amp_d   amp_d   vdd}
    amp_ld_c    {p 2    1    1}  {amp_out amp_d   vdd}
    pass        {p 7.5  0.35 4}  {top     amp_out vdd}
    decouple    {cap 4}          {ibias_dac vss}
    miller      {cap 15}         {top amp_out}
    decouple_top {cap 22}        {top vdd}
    hold_p_p    {cap 10}         {trim_p/p top}
    hold_n_p    {cap 10}         {trim_n/p top}
    hold_p_m    {cap 10}         {trim_p/m top}
    hold_n_m    {cap 10}         {trim_n/m top}
    sense_p     {res 13 2 x}     {inp     cm_tap}
    sense_n     {res 13 2 x}     {inn     cm_tap}
    sense_lo    {res 13 2 x}     {cm_tap  vss}
    rep_a       {res 13 2 x}     {replica rep_tap}
    rep_b       {res 13 2 x}     {replica rep_tap}
    rep_lo      {res 13 2 x}     {rep_tap vss}
    rep_load_a  {res 6 2 h}      {top     replica}
    rep_load_b  {res 6 2 h}      {top     replica}
    load_p_p    {res 6 2 h}      {top     trim_p/p}
    load_n_p    {res 6 2 h}      {top     trim_n/p}
    load_p_m    {res 6 2 h}      {top     trim_p/m}
    load_n_m    {res 6 2 h}      {top     trim_n/m}
    inv_force_p {p 0.84 0.15 1}  {force_enb force_en vdd}
    inv_force_n {n 0.42 0.15 1}  {force_enb force_en vss}
    pass_sel_n  {n 2    0.15 1}  {sel       force_enb pick}
    pass_sel_p  {p 3    0.15 1}  {sel       force_en  pick}
    pass_val_n  {n 0.42 0.15 1}  {force_val force_en  pick}
    pass_val_p  {p 0.42 0.15 1}  {force_val force_enb pick}
    inv_pick_p  {p 3    0.15 1}  {pickb pick  vdd}
    inv_pick_n  {n 1.5  0.15 1}  {pickb pick  vss}
    inv_pick2_p {grp p 3 0.15 {pickt}}      {vdd pickb pickt pickb vdd}
    inv_pick2_n {n 3    0.15 1}  {pickt pickb vss}
    mux_hi_n    {n 3    0.15 1}  {hi    pickt mux}
    mux_hi_p    {p 4    0.15 1}  {hi    pickb mux}
    mux_lo_n    {n 3    0.15 1}  {lo    pickb mux}
    mux_lo_p    {p 4    0.15 1}  {lo    pickt mux}
    dly_a_p     {p 0.84 0.15 1}  {clk_dly_b clk vdd}
    dly_a_n     {n 0.42 0.15 1}  {clk_dly_b clk vss}
    dly_b_p     {p 1.68 0.15 1}  {clk_latch clk_dly_b vdd}
    dly_b_n     {n 0.84 0.15 1}  {clk_latch clk_dly_b vss}
    dly_cap     {n 1.2  0.5  1}  {vss   clk_dly_b vss}
    inv_clk_p   {p 3.36 0.15 1}  {clkb_latch clk_latch vdd}
    inv_clk_n   {n 1.68 0.15 1}  {clkb_latch clk_latch vss}
    latch_p1    {grp p 4 0.15 {latch_p}}    {vdd mux latch_p mux vdd}
    latch_p2    {grp p 4 0.15 {hold_b}}     {latch_p clkb_latch hold_b clkb_latch latch_p}
    latch_n2    {n 4    0.15 1}  {hold_b  clk_latch  latch_n}
    latch_n1    {n 4    0.15 1}  {latch_n mux  vss}
    keep_p1     {p 0.42 0.15 1}  {keep_p  dec  vdd}
    keep_p2     {p 0.42 0.15 1}  {hold_b  clk_latch  keep_p}
    keep_n2     {n 0.42 0.15 1}  {hold_b  clkb_latch keep_n}
    keep_n1     {n 0.42 0.15 1}  {keep_n  dec  vss}
    drv_p       {grp p 3 0.15 {dec}}        {vdd hold_b dec hold_b vdd}
    drv_n       {n 3    0.15 1}  {dec   hold_b vss}
}

# nets that both slicers share, and the ports that each slicer's own nets become
set shared {inp inn clk vbn top vdd vss replica amp_s}
set side_names(p) {c0 code_p0 c1 code_p1 c2 code_p2 c3 code_p3 c4 code_p4 c5 code_p5 q hi qb hib vbn ibias_dac}
set side_names(m) {c0 code_m0 c1 code_m1 c2 code_m2 c3 code_m3 c4 code_m4 c5 code_m5 q lo qb lob vbn ibias_dac}

# ---------------------------------------------------------------- floorplan
# Rows from the bottom. Slicer rows are listed from the centre line outwards
# and drawn twice, the -h1 copy mirrored about x = 0.
# The integrating nodes stay in the channel under the latch row and the
# output nodes in the channel over it. The output stage sits over its
# buffers, so set and reset run about 10 um.
set rows {
    bias_a    {bias_a}   {}
    bias_b    {bias_b}   {}
    bias_c    {bias_c}   {}
    units_a   {units_a}  {}
    units_b   {units_b}  {}
    units_c   {units_c}  {}
    units_d   {units_d}  {}
    steering  {steer0_p steer0_n steer1_p steer1_n steer2_p steer2_n steer3_p steer3_n
               steer4_p steer4_n steer5_p steer5_n}
              {inv_force_n pass_sel_n pass_val_n inv_pick_n inv_pick2_n}
    code_n    {inv0_n inv1_n inv2_n inv3_n inv4_n inv5_n}
              {dly_a_n dly_cap dly_b_n inv_clk_n}
    code_p    {tail inv0_p inv1_p inv2_p inv3_p inv4_p inv5_p}
              {dly_a_p dly_b_p inv_clk_p inv_force_p pass_sel_p pass_val_p inv_pick_p inv_pick2_p}
    input     {input trim neut_p neut_n}
              {}
    latch_n   {latch_n_n latch_n_p pre_di_n pre_di_p}
              {}
    latch_p   {latch_p_n latch_p_p pre_out_n pre_out_p buf_n_p buf_p_p buf_n_n buf_p_n}
              {}
    output    {keep_q_p keep_qb_p up_q up_qb inv_set_p inv_reset_p inv_set_n inv_reset_n down_qb down_q keep_q_n keep_qb_n}
              {mux_hi_p mux_lo_p latch_p1 latch_p2 keep_p2 keep_p1 drv_p}
    servo     {}
              {amp_in_r amp_in_c mux_hi_n mux_lo_n latch_n1 latch_n2 keep_n2 keep_n1 drv_n amp_ld_r amp_ld_c pass}
    resistors {}
              {load_p_p load_n_p rep_load_a rep_a sense_p sense_lo rep_lo sense_n rep_b rep_load_b load_n_m load_p_m}
    capacitors {}
              {hold_p_p hold_n_p decouple miller decouple_top hold_n_m hold_p_m}
}

# One of each matched pair is drawn mirrored, so the pair is symmetric about
# the line between them and both gate drops stand in that middle. With the
# clock drop of pre_out_n beside an out_n drop, out_n took 0.29 fF more of
# the clock than out_p; in the extracted pair at tt that alone set the +h1
# threshold at +8.8 mV against -0.8 mV with the two equal.
set mirrored {latch_n_p latch_p_n neut_p pre_di_p pre_out_n buf_n_p buf_n_n}

# The capacitors stand over the resistors and share their channel.
set over_row [expr {[llength $rows] / 3 - 1}]

set device_gap 1.5
set mos_gap 0.6
set resistor_pitch 3.2
set track_pitch 0.7
set center_gap 4.0

# ---------------------------------------------------------------- cells
proc cell_of {spec} {
    set kind [lindex $spec 0]
    switch $kind {
        res { set name "res[lindex $spec 3]_l[string map {. p} [lindex $spec 1]]" }
        grp { return grp }
        cap { set name "cap_[string map {. p} [lindex $spec 1]]" }
        default {
            lassign $spec kind w l nf
            set name "${kind}_w[string map {. p} $w]_l[string map {. p} $l]_f$nf"
        }
    }
    global geometry
    if {![info exists geometry($name)]} {
        switch $kind {
            res { make_res $name [lindex $spec 1] [lindex $spec 3] }
            cap { make_cap $name [lindex $spec 1] }
            default { make_mos $name $kind $w $l $nf }
        }
    }
    return $name
}

array set spec {}
array set nets {}
foreach {name s n} $devices { set spec($name) $s; set nets($name) $n }
foreach {name s n} $center_devices { set spec($name) $s; set nets($name) $n }

# local extent of a device: x1 x2 (um), reference y, extent below and above it
proc extent {entry} {
    global spec geometry resistor_pitch
    set name [string trimleft $entry ^]
    set s $spec($name)
    if {[lindex $s 0] eq "grp"} {
        lassign $s type kind w l
        set x2 [expr {[group_length $l $::nets($name)] + 1.17}]
        return [list -1.17 $x2 -1.55 -0.4 [expr {$w + 3.05}]]
    }
    set cell [cell_of $s]
    set g $geometry($cell)
    switch [lindex $g 0] {
        mos {
            lassign [lindex $g 1] x1 y1 x2 y2
            if {[string index $entry 0] eq "^"} {
                return [list $x1 $x2 [expr {-$y2}] -0.75 [expr {$y2 - $y1 + 0.3}]]
            }
            return [list $x1 $x2 $y1 -0.3 [expr {$y2 - $y1 + 0.75}]]
        }
        res {
            lassign [lindex $g 1] x1 y1 x2 y2
            set n [lindex $s 2]
            return [list $x1 [expr {$x2 + ($n - 1) * $resistor_pitch}] $y1 -0.7 [expr {$y2 - $y1 + 0.7}]]
        }
        cap {
            lassign [lindex $g 1] x1 y1 x2 y2
            return [list $x1 $x2 $y1 -1.9 [expr {$y2 - $y1}]]
        }
    }
}

# MOS rings sit close, because each PMOS row shares one well
proc gap_of {name} {
    global spec device_gap mos_gap
    if {[lsearch {res cap} [lindex $spec([string trimleft $name ^]) 0]] >= 0} { return $device_gap }
    return $mos_gap
}

# ---------------------------------------------------------------- drawing
set dry 1
set exits {}
set X0 0
set S 1
set SY 1
set Y0 0

proc tx {x} { global X0 S; return [expr {$X0 + $S * $x}] }
proc ty {y} { global Y0 SY; return [expr {$Y0 + $SY * $y}] }
proc paint_if {args} { global dry; if {!$dry} { {*}$args } }
proc exit_to {net row x y dir} {
    global exits SY over_row
    if {$SY < 0} { set dir [expr {$dir eq "up" ? "down" : "up"}] }
    if {$row == $over_row} { set row [expr {$row - 1}] }
    if {$dir eq "up"} { incr row }
    lappend exits [list $net $row $x $y $dir]
}
proc place {cell} {
    global dry X0 S Y0 SY
    if {$dry} { return }
    box values [iu $X0] [iu $Y0] [iu $X0] [iu $Y0]
    set orient [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $S,$SY]
    getcell $cell $orient child 0 0 parent [iu $X0] [iu $Y0]
}

# one n-well under each PMOS row, so the wells of neighbours never sit
# closer than the well spacing
array set well {}
proc well_union {row x1 y1 x2 y2} {
    global well
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    if {![info exists well($row)]} { set well($row) [list $x1 $y1 $x2 $y2]; return }
    lassign $well($row) a b c d
    set well($row) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc draw_mos {cell d g s row} {
    global geometry
    lassign $geometry($cell) type ring drains sources gates kind
    lassign $ring rx1 ry1 rx2 ry2
    place $cell
    set body [expr {$kind eq "p" ? "vdd" : "vss"}]
    if {$kind eq "p" && !$::dry} {
        set side [expr {[tx 0] < -$::center_half ? "left" : ([tx 0] > $::center_half ? "right" : "centre")}]
        well_union $row,$side [tx $rx1] [ty $ry1] [tx $rx2] [ty $ry2]
    }

    # drains: vias on every strip, an m2 bar, one exit up
    set xs {}
    foreach r $drains {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yv [expr {$y2 - 0.13}]
        paint_if via1 [tx $xc] [ty $yv]
        lappend xs $xc
    }
    if {[llength $xs] > 1} {
        paint_if hwire m2 [ty $yv] [tx [lindex $xs 0]] [tx [lindex $xs end]] 0.36
    }
    exit_to $d $row [tx [lindex $xs 0]] [ty $yv] up

    # sources: m1 stubs over the ring to an m1 bar, one exit up at its end
    set ys [expr {$ry2 + 0.45}]
    set xmax [lindex $xs end]
    foreach r $sources {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        paint_if vwire m1 [tx $xc] [ty [expr {$y2 - 0.1}]] [ty [expr {$ys + 0.115}]] 0.23
        if {$xc > $xmax} { set xmax $xc }
    }
    set xe [expr {$xmax + 0.6}]
    set xfirst [expr {([lindex $sources 0 0] + [lindex $sources 0 2]) / 2.0 - 0.115}]
    paint_if hwire m1 [ty $ys] [tx $xfirst] [tx $xe] 0.23
    paint_if via1 [tx $xe] [ty $ys]
    exit_to $s $row [tx $xe] [ty $ys] up

    # gates: m1 bar along the bottom contacts, one exit down
    lassign [lindex $gates 0] gx1 gy1 gx2 gy2
    if {[llength $gates] > 1} {
        paint_if rect m1 [tx $gx1] [ty $gy1] [tx [lindex $gates end 2]] [ty $gy2]
    }
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set gy [expr {$gy1 - 0.05}]
    paint_if via1 [tx $gx] [ty $gy]
    exit_to $g $row [tx $gx] [ty $gy] down

    # ring tap at its lower outer corner, one exit down
    set bx [expr {$rx2 - 0.085}]
    set by [expr {$ry1 + 0.085}]
    paint_if mcon [tx $bx] [ty $by]
    paint_if via1 [tx $bx] [ty $by]
    exit_to $body $row [tx $bx] [ty $by] down
}

proc draw_res {cell nseg a b row} {
    global geometry resistor_pitch X0 S
    lassign $geometry($cell) type ring bottom top
    lassign $ring rx1 ry1 rx2 ry2
    set base $X0
    set ybottom [expr {[lindex $bottom 1] + 0.2}]
    set ytop [expr {[lindex $top 3] - 0.2}]
    set xseg {}
    for {set i 0} {$i < $nseg} {incr i} {
        set X0 [expr {$base + $S * $i * $resistor_pitch}]
        place $cell
        lappend xseg [tx 0]
        set bx [expr {$rx2 - 0.085}]
        set by [expr {$ry1 + 0.085}]
        paint_if mcon [tx $bx] [ty $by]
        paint_if via1 [tx $bx] [ty $by]
        exit_to vss $row [tx $bx] [ty $by] down
    }
    set X0 $base

    # series segments joined alternately above and below
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set x1 [lindex $xseg $i]
        set x2 [lindex $xseg [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set yb [ty [expr {$ry2 + 0.5}]]
            set yt [ty [expr {[lindex $top 3] - 0.1}]]
        } else {
            set yb [ty [expr {$ry1 - 0.5}]]
            set yt [ty [expr {[lindex $bottom 1] + 0.1}]]
        }
        paint_if vwire m1 $x1 $yt $yb 0.25
        paint_if vwire m1 $x2 $yt $yb 0.25
        paint_if hwire m1 $yb $x1 $x2 0.25
    }
    paint_if via1 [lindex $xseg 0] [ty $ybottom]
    exit_to $a $row [lindex $xseg 0] [ty $ybottom] down
    if {$nseg % 2 == 1} {
        paint_if via1 [lindex $xseg end] [ty $ytop]
        exit_to $b $row [lindex $xseg end] [ty $ytop] up
    } else {
        paint_if via1 [lindex $xseg end] [ty $ybottom]
        exit_to $b $row [lindex $xseg end] [ty $ybottom] down
    }
}

proc clear_x {lo hi prefer row taken} {
    # nearest x to prefer, within lo..hi, 0.62 um from every drop of the channel
    global exits over_row
    set c [expr {$row == $over_row ? $row - 1 : $row}]
    set busy $taken
    foreach e $exits { if {[lindex $e 1] == $c} { lappend busy [lindex $e 2] } }
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$prefer + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.05}]
        if {$x < $lo || $x > $hi} { continue }
        set ok 1
        foreach b $busy { if {abs($b - $x) < 0.62} { set ok 0; break } }
        if {$ok} { return $x }
    }
    error "no clear drop under a capacitor"
}

proc draw_cap {cell t b row} {
    global geometry S X0
    lassign $geometry($cell) type plate contact
    lassign $plate px1 py1 px2 py2
    lassign $contact cx1 cy1 cx2 cy2
    place $cell
    set yl [expr {$py1 - 1.6}]

    # tongues clear of the resistor drops below
    set xt [expr {($cx1 + $cx2) / 2.0}]
    set gxt [clear_x [tx [expr {$cx1 + 0.3}]] [tx [expr {$cx2 - 0.3}]] [tx $xt] $row {}]
    set xt [expr {($gxt - $X0) / $S}]
    set gxb [clear_x [tx [expr {$px1 + 0.3}]] [tx [expr {$px2 - 0.3}]] [tx [expr {$px1 + 0.5}]] $row [list $gxt]]
    set xb [expr {($gxb - $X0) / $S}]

    # bottom plate: m3 tongue down
    paint_if vwire m3 [tx $xb] [ty [expr {$py1 + 0.3}]] [ty $yl] 0.42
    paint_if via2 [tx $xb] [ty $yl]
    exit_to $b $row [tx $xb] [ty $yl] down

    # top plate: m4 tongue down
    paint_if vwire m4 [tx $xt] [ty [expr {$cy1 + 0.3}]] [ty $yl] 0.42
    paint_if via3 [tx $xt] [ty $yl]
    paint_if via2 [tx $xt] [ty $yl]
    paint_if vwire m3 [tx $xt] [ty [expr {$yl - 0.31}]] [ty [expr {$yl + 0.31}]] 0.42
    exit_to $t $row [tx $xt] [ty $yl] down
}

proc draw_device {entry netlist row} {
    global spec SY
    set name [string trimleft $entry ^]
    set SY [expr {[string index $entry 0] eq "^" ? -1 : 1}]
    set s $spec($name)
    if {[lindex $s 0] eq "grp"} {
        lassign $s type kind w l up
        set body [expr {$kind eq "p" ? "vdd" : "vss"}]
        set mapped {}
        foreach n $up { lappend mapped [lindex $netlist [lsearch $::nets($name) $n]] }
        draw_group $kind $w $l $netlist $mapped $body $row
        return
    }
    set cell [cell_of $s]
    switch [lindex $s 0] {
        res { draw_res $cell [lindex $s 2] {*}$netlist $row }
        cap { draw_cap $cell {*}$netlist $row }
        default { draw_mos $cell {*}$netlist $row }
    }
}

proc side_net {net side} {
    global shared side_names
    if {[dict exists $side_names($side) $net]} { return [dict get $side_names($side) $net] }
    if {[lsearch $shared $net] >= 0} { return $net }
    return "$net/$side"
}

# ---------------------------------------------------------------- placement
# One pass without paint collects the nets of every channel; the second
# pass draws with the channel heights known.
set row_names {}
set row_extent {}
set center_half 0
foreach {row half center} $rows {
    lappend row_names $row
    if {![llength $half]} { continue }
    set width 0
    foreach name $center {
        if {[string is double $name]} { set width [expr {$width + $name}]; continue }
        lassign [extent $name] x1 x2
        set width [expr {$width + $x2 - $x1 + [gap_of $name]}]
        set last [gap_of $name]
    }
    if {[info exists last]} { set width [expr {$width - $last}]; unset last }
    if {$width / 2.0 > $center_half} { set center_half [expr {$width / 2.0}] }
}
set center_half [expr {$center_half + $center_gap}]

# A short device is centred in the height of its row's tallest, so the drop
# from its top to the channel above is as long as the drop from its flipped
# twin's bottom to the channel below. Bottom-aligned, out_n carried 1.1 fF
# more than out_p and the slicers' thresholds lay 16 to 18 mV high.
proc ring_height {name} {
    global spec geometry
    set s $spec([string trimleft $name ^])
    if {[lsearch {res cap} [lindex $s 0]] >= 0} { return "" }
    if {[lindex $s 0] eq "grp"} { return [expr {[lindex $s 2] + 2.52}] }
    lassign [lindex $geometry([cell_of $s]) 1] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc draw_half {name cursor r} {
    global X0 S nets
    lassign [extent $name] x1 x2
    foreach side {p m} sign {1 -1} {
        set X0 [expr {$sign * ($cursor - $x2)}]
        set S $sign
        if {[lsearch $::mirrored $name] >= 0} {
            set X0 [expr {$sign * ($cursor + $x1)}]
            set S [expr {-$sign}]
        }
        set local {}
        foreach n $nets([string trimleft $name ^]) {
            if {$n eq "~"} { lappend local $n; continue }
            set hat [expr {[string index $n 0] in {^ _} ? [string index $n 0] : ""}]
            lappend local $hat[side_net [string trimleft $n ^_] $side]
        }
        draw_device $name $local $r
    }
}

proc draw_centre {name cursor r} {
    global X0 S nets
    lassign [extent $name] x1 x2
    set X0 [expr {$cursor - $x1}]
    set S 1
    draw_device $name $nets([string trimleft $name ^]) $r
}

# An item whose drops would land within 0.62 um of another net's drop from
# the same side of a channel, or of a net that like its own enters the
# channel from both sides, moves outwards in 0.2 um steps until none does.
proc clear_cursor {kind name cursor r step} {
    global exits dry
    for {set k 0} {$k < 100} {incr k} {
        set before $exits
        set n [llength $exits]
        set keep $dry
        set dry 1
        draw_$kind $name $cursor $r
        set dry $keep
        set fresh [lrange $exits $n end]
        set exits $before
        set clash 0
        foreach e $fresh {
            lassign $e net c x y dir
            foreach o $before {
                lassign $o onet oc ox oy odir
                if {$oc != $c || $onet eq $net || abs($ox - $x) >= 0.62} { continue }
                if {$odir eq $dir || ([info exists ::both($c,$net)] && [info exists ::both($c,$onet)])} { set clash 1; break }
            }
            if {$clash} { break }
        }
        if {!$clash} { return $cursor }
        set cursor [expr {$cursor + $step}]
    }
    error "no clear place for $name"
}

proc draw_rows {row_y} {
    global rows center_half X0 S Y0 nets
    set r 0
    foreach {row half center} $rows {
        set yr [lindex $row_y $r]
        set tallest 0
        foreach name $half {
            if {[string is double $name]} { continue }
            set h [ring_height $name]
            if {$h ne "" && $h > $tallest} { set tallest $h }
        }

        # slicer halves, from the centre line outwards; the current source
        # rows have no centre column and close up to the middle
        set cursor [expr {-$center_half}]
        if {[regexp {^(bias|units)_} $row]} { set cursor -1.5 }
        foreach name $half {
            if {[string is double $name]} { set cursor [expr {$cursor - $name}]; continue }
            lassign [extent $name] x1 x2 yref
            set h [ring_height $name]
            set lift [expr {$h eq "" ? 0 : ($tallest - $h) / 2.0}]
            set Y0 [expr {$yr - $yref + $lift}]
            set cursor [clear_cursor half $name $cursor $r -0.2]
            set Y0 [expr {$yr - $yref + $lift}]
            draw_half $name $cursor $r
            set cursor [expr {$cursor - ($x2 - $x1) - [gap_of $name]}]
        }

        # centre column
        set width 0
        set last 0
        foreach name $center {
            if {[string is double $name]} { set width [expr {$width + $name}]; continue }
            lassign [extent $name] x1 x2
            set width [expr {$width + $x2 - $x1 + [gap_of $name]}]
            set last [gap_of $name]
        }
        set cursor [expr {-($width - $last) / 2.0}]
        foreach name $center {
            if {[string is double $name]} { set cursor [expr {$cursor + $name}]; continue }
            lassign [extent $name] x1 x2 yref
            set Y0 [expr {$yr - $yref}]
            set cursor [clear_cursor centre $name $cursor $r 0.2]
            set Y0 [expr {$yr - $yref}]
            draw_centre $name $cursor $r
            set cursor [expr {$cursor + ($x2 - $x1) + [gap_of $name]}]
        }
        incr r
    }
}

set nrows [llength $row_names]
set provisional {}
for {set r 0} {$r < $nrows} {incr r} { lappend provisional [expr {$r * 100.0}] }
# The nets that enter a channel from both sides come from a first pass.
array set both {}
foreach pass {1 2} {
    set exits {}
    draw_rows $provisional
    array unset both
    array set side_of {}
    foreach e $exits {
        lassign $e net c x y dir
        if {[info exists side_of($c,$net)] && $side_of($c,$net) ne $dir} { set both($c,$net) 1 }
        set side_of($c,$net) $dir
    }
    array unset side_of
}

# ---------------------------------------------------------------- spines
# Nets on more than one channel get an m4 spine near the middle of their
# drops; a mirrored net takes the mirror image of its twin's spine.
array set spine {}
array set net_x {}
array set net_channels {}
foreach e $exits {
    lassign $e net c x
    lappend net_x($net) $x
    if {![info exists net_channels($net)] || [lsearch $net_channels($net) $c] < 0} {
        lappend net_channels($net) $c
    }
}
# Switching nets keep two tracks or 2.4 um of spine away from the input and
# the StrongARM's own nodes, so neither side of the slicer takes a kick of
# its own.
set aggressors {clk clkb clk_latch clkb_latch set reset set_b reset_b hi lo hib lob mux pick pickb pickt dec sel tail
                force_en force_enb hold_b}
set victims {inp inn out_n out_p di_n di_p trim_p trim_n top clk_dly_b}
proc net_class {net} {
    global aggressors victims
    set base [lindex [split $net /] 0]
    if {[lsearch $aggressors $base] >= 0} { return aggressor }
    if {[lsearch $victims $base] >= 0} { return victim }
    return quiet
}
proc at_odds {a b} {
    set ca [net_class $a]
    set cb [net_class $b]
    return [expr {($ca eq "aggressor" && $cb eq "victim") || ($ca eq "victim" && $cb eq "aggressor")}]
}

set taken {}
proc free {x {net ""}} {
    global taken
    foreach t $taken {
        lassign $t tx tnet
        set room [expr {$net ne "" && [at_odds $net $tnet] ? 2.39 : 0.79}]
        if {abs($tx - $x) < $room} { return 0 }
    }
    return 1
}
proc twin {net} {
    if {[regexp {^(.*)/p$} $net -> base]} { return "$base/m" }
    foreach {pn mn} {hi lo hib lob code_p0 code_m0 code_p1 code_m1 code_p2 code_m2
                     code_p3 code_m3 code_p4 code_m4 code_p5 code_m5} {
        if {$net eq $pn} { return $mn }
    }
    return ""
}
proc untwin {net} {
    if {[regexp {^(.*)/m$} $net -> base]} { return "$base/p" }
    foreach {pn mn} {hi lo hib lob code_p0 code_m0 code_p1 code_m1 code_p2 code_m2
                     code_p3 code_m3 code_p4 code_m4 code_p5 code_m5} {
        if {$net eq $mn} { return $pn }
    }
    return ""
}
# the clock on the centre line, the inputs mirrored about it
foreach {net x} {clk 0.0 inp -2.4 inn 2.4} {
    set spine($net) $x
    lappend taken [list $x $net]
}

# The clock crosses the centre in the channels where the centre column
# takes it, and each slicer's other clock tracks end at a spine of its own
# beside the centre column.
set clock_side [expr {$center_half + 2.0}]
lappend taken [list [expr {-$clock_side}] clk] [list $clock_side clk]
array set clock_centre {}
array set clock_half {}
foreach e $exits {
    lassign $e net c x
    if {$net ne "clk"} { continue }
    if {abs($x) < $center_half} { set clock_centre($c) 1 } else { set clock_half($c) 1 }
}
proc span_key {c net x} {
    global clock_centre
    if {$net ne "clk"} { return $c,$net }
    if {[info exists clock_centre($c)]} { return $c,clk,all }
    return [expr {$x < 0 ? "$c,clk,left" : "$c,clk,right"}]
}
foreach net [lsort [array names net_x]] {
    if {[llength $net_channels($net)] < 2} { continue }
    if {[info exists spine($net)]} { continue }
    set sum 0
    foreach x $net_x($net) { set sum [expr {$sum + $x}] }
    set mean [expr {round($sum / [llength $net_x($net)] / 0.8) * 0.8}]
    set mate [twin $net]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$mean + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.8}]
        if {$mate ne ""} {
            if {abs($x) > 0.5 && [free $x $net] && [free [expr {-$x}] $mate]} { break }
        } elseif {[free $x $net]} { break }
    }
    set spine($net) $x
    lappend taken [list $x $net]
    if {$mate ne ""} { set spine($mate) [expr {-$x}]; lappend taken [list [expr {-$x}] $mate] }
}

# ---------------------------------------------------------------- channels
# Channel c lies under row c. Nets that only leave the row above take the
# upper tracks and nets that only leave the row below the lower ones, so
# their m2 drops never cross. Within each group, nets whose extents lie
# apart share a track.
array set from_above {}
array set from_below {}
array set channel_nets {}
array set reach {}
array set balance {}
foreach e $exits {
    lassign $e net c x y dir
    if {$dir eq "down"} { set from_above($c,$net) 1 } else { set from_below($c,$net) 1 }
    if {![info exists balance($c,$net)]} { set balance($c,$net) 0 }
    incr balance($c,$net) [expr {$dir eq "down" ? 1 : -1}]
    if {![info exists channel_nets($c)] || [lsearch $channel_nets($c) $net] < 0} {
        lappend channel_nets($c) $net
    }
    lappend reach($c,$net) $x
}
foreach key [array names reach] {
    lassign [split $key ,] c net
    if {[info exists spine($net)]} { lappend reach($key) $spine($net) }
    set reach($key) [list [expr {[tcl::mathfunc::min {*}$reach($key)] - 1.0}] [expr {[tcl::mathfunc::max {*}$reach($key)] + 1.0}]]
}

# the two nets of a matched pair run over the same span
foreach key [array names reach] {
    lassign [split $key ,] c net
    foreach {first second} {di_n di_p} {
        if {![regexp "^$first/(\[pm\])\$" $net -> sfx]} { continue }
        set other $c,$second/$sfx
        if {![info exists reach($other)]} { continue }
        set lo [expr {min([lindex $reach($key) 0], [lindex $reach($other) 0])}]
        set hi [expr {max([lindex $reach($key) 1], [lindex $reach($other) 1])}]
        set reach($key) [list $lo $hi]
        set reach($other) [list $lo $hi]
    }
}

array set track_index {}
array set track_count {}
for {set c 0} {$c <= $nrows} {incr c} {
    set groups {{} {} {}}
    set sorted {}
    if {[info exists channel_nets($c)]} {
        # nets fed mostly from below sit lower
        set keyed {}
        foreach net $channel_nets($c) { lappend keyed [list $balance($c,$net) $net] }
        foreach item [lsort -integer -index 0 [lsort -index 1 $keyed]] {
            set net [lindex $item 1]
            lappend sorted $net
        }
        # the slicer's own nodes take the tracks nearest their rows
        set ordered {}
        foreach net $sorted { if {[net_class $net] eq "victim" && ![info exists from_above($c,$net)]} { lappend ordered $net } }
        foreach net $sorted { if {[lsearch $ordered $net] < 0 && !([net_class $net] eq "victim" && ![info exists from_below($c,$net)])} { lappend ordered $net } }
        foreach net $sorted { if {[lsearch $ordered $net] < 0} { lappend ordered $net } }
        foreach net $ordered {
            set a [info exists from_above($c,$net)]
            set b [info exists from_below($c,$net)]
            set g [expr {$a && $b ? 1 : ($a ? 2 : 0)}]
            lset groups $g [concat [lindex $groups $g] [list $net]]
        }
    }
    # the ground joins the group of a matched pair, to stand between its nets
    foreach {first second} {di_n di_p out_n out_p} {
        foreach g {0 1 2} {
            set grp [lindex $groups $g]
            if {[lsearch $grp $first/p] < 0 || [lsearch $grp $second/p] < 0} { continue }
            for {set h 0} {$h < 3} {incr h} {
                if {$h == $g} { continue }
                set other [lindex $groups $h]
                if {[lsearch $other vss] >= 0} {
                    lset groups $h [lsearch -all -inline -not -exact $other vss]
                    lset groups $g [concat [lindex $groups $g] vss]
                }
            }
        }
    }
    set base 0
    foreach group $groups {
        # Each net of one slicer is followed by its twin of the other, so
        # the mirrored slicers take the same tracks.
        # A matched pair takes neighbouring tracks, with the ground between
        # them where it shares their group, so both see the same neighbours.
        foreach {first second} {di_n di_p out_n out_p} {
            foreach sfx {/p /m} {
                set a [lsearch $group $first$sfx]
                set b [lsearch $group $second$sfx]
                if {$a < 0 || $b < 0} { continue }
                set rest [lsearch -all -inline -not -exact $group $first$sfx]
                set rest [lsearch -all -inline -not -exact $rest $second$sfx]
                set middle {}
                if {[lsearch $rest vss] >= 0} {
                    set rest [lsearch -all -inline -not -exact $rest vss]
                    set middle vss
                }
                set group [concat [list $first$sfx] $middle [list $second$sfx] $rest]
                if {$first eq "out_n"} {
                    # empty tracks outside the output pair, so that neither
                    # of its nets has a supply track beside it that the
                    # other lacks
                    foreach gap [list below$sfx above$sfx] {
                        set reach($c,$gap) $reach($c,$first$sfx)
                    }
                    set group [concat [list below$sfx] [lrange $group 0 2] [list above$sfx] [lrange $group 3 end]]
                }
            }
        }
        set paired {}
        foreach net $group {
            if {[lsearch $paired $net] >= 0} { continue }
            lappend paired $net
            set mate [twin $net]
            if {$mate eq ""} { set mate [untwin $net] }
            if {$mate ne "" && [lsearch $group $mate] >= 0} { lappend paired $mate }
        }
        set used {}
        foreach net $paired {
            set lo [lindex $reach($c,$net) 0]
            set hi [lindex $reach($c,$net) 1]
            for {set i 0} {1} {incr i} {
                set ok 1
                foreach u $used {
                    lassign $u ui ulo uhi unet
                    if {$lo < $uhi && $ulo < $hi} {
                        if {$ui == $i} { set ok 0; break }
                        if {abs($ui - $i) <= 2 && [at_odds $net $unet]} { set ok 0; break }
                    }
                }
                if {$ok} { break }
            }
            lappend used [list $i $lo $hi $net]
            set track_index($c,$net) [expr {$base + $i}]
        }
        set top -1
        foreach u $used { if {[lindex $u 0] > $top} { set top [lindex $u 0] } }
        incr base [expr {$top + 1}]
    }
    set track_count($c) $base
}

# ---------------------------------------------------------------- heights
set margin 0.7
set row_y {}
set track_y0 {}
set y 0.0
set r 0
foreach {row half center} $rows {
    if {$r == $over_row} {
        lappend track_y0 [lindex $track_y0 end]
        lappend row_y [lindex $row_y end]
        incr r
        continue
    }
    lappend track_y0 [expr {$y + $margin}]
    set top [expr {$y + 2 * $margin + $track_count($r) * $track_pitch}]
    set below 0; set above 0
    set items [concat $half $center]
    if {$r + 1 == $over_row} { set items [concat $items [lindex $rows [expr {3 * $over_row + 2}]]] }
    foreach name $items {
        if {[string is double $name]} { continue }
        lassign [extent $name] x1 x2 yref lo hi
        if {$lo < $below} { set below $lo }
        if {$hi > $above} { set above $hi }
    }
    set yr [expr {$top - $below}]
    lappend row_y $yr
    set y [expr {$yr + $above}]
    puts [format "row %-10s channel %5.1f um, row %5.1f um, at %6.1f" $row [expr {$top - [lindex $track_y0 end] + $margin}] [expr {$above - $below}] $yr]
    incr r
}
lappend track_y0 [expr {$y + $margin}]
set height [expr {$y + 2 * $margin + $track_count($nrows) * $track_pitch}]

proc track_y {c net} {
    global track_y0 track_index track_pitch
    return [expr {[lindex $track_y0 $c] + ($track_index($c,$net) + 0.5) * $track_pitch}]
}

# ---------------------------------------------------------------- drawing pass
set dry 0
set exits {}
load slicer_pair -silent
draw_rows $row_y

array set span {}
proc widen {key x} {
    global span
    if {![info exists span($key)]} { set span($key) [list $x $x]; return }
    lassign $span($key) a b
    if {$x < $a} { set a $x }
    if {$x > $b} { set b $x }
    set span($key) [list $a $b]
}

set drops {}
array set via2_at {}
foreach e $exits {
    lassign $e net c x y dir
    set yt [track_y $c $net]
    vwire m2 $x $y $yt 0.2
    set near 0
    if {[info exists via2_at($c,$net)]} {
        foreach v $via2_at($c,$net) { if {abs($v - $x) < 0.56} { set near 1 } }
    }
    if {!$near} { via2 $x $yt; lappend via2_at($c,$net) $x }
    widen [span_key $c $net $x] $x
    lappend drops [list $c $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}
foreach {x which} [list 0.0 clock_centre [expr {-$clock_side}] clock_half $clock_side clock_half] {
    set lo 1e9; set hi -1e9
    foreach c [array names $which] {
        set yt [track_y $c clk]
        track_via3 $x $yt
        widen [span_key $c clk $x] $x
        if {$yt < $lo} { set lo $yt }
        if {$yt > $hi} { set hi $yt }
    }
    if {$lo < $hi} { vwire m4 $x $lo $hi 0.42 }
}
foreach net [array names spine] {
    if {$net eq "clk"} { continue }
    set lo 1e9; set hi -1e9
    foreach c $net_channels($net) {
        set yt [track_y $c $net]
        track_via3 $spine($net) $yt
        widen $c,$net $spine($net)
        if {$yt < $lo} { set lo $yt }
        if {$yt > $hi} { set hi $yt }
    }
    vwire m4 $spine($net) $lo $hi 0.42
}
foreach key [array names span] {
    lassign [split $key ,] c net
    if {[regexp {^di_[np]/[pm]$} $net] && [info exists reach($key)]} {
        lassign $reach($key) lo hi
        widen $key [expr {$lo + 1.0}]
        widen $key [expr {$hi - 1.0}]
    }
    lassign $span($key) a b
    if {$b - $a < 0.2} { set a [expr {$a - 0.1}]; set b [expr {$b + 0.1}] }
    hwire m3 [track_y $c $net] [expr {$a - 0.25}] [expr {$b + 0.25}] 0.38
}

# track lengths, for the log
foreach key [lsort [array names span]] {
    lassign $span($key) a b
    lassign [split $key ,] c net
    puts [format "track %-24s %7.1f um at x %7.1f, y %6.2f" $key [expr {$b - $a}] $a [track_y $c $net]]
}
foreach net [lsort [array names spine]] { puts [format "spine %-20s at x %7.1f" $net $spine($net)] }
for {set c 0} {$c <= $nrows} {incr c} { puts "channel $c: $track_count($c) tracks" }
foreach d $drops { lassign $d c net x lo hi; puts [format "drop %-16s channel %d x %7.1f length %5.1f" $net $c $x [expr {$hi - $lo}]] }

# wells of the PMOS rows, and a bridge where two of one row stand closer
# than the well spacing
set grown {}
foreach row [array names well] {
    lassign $well($row) x1 y1 x2 y2
    set w [list [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]
    rect nwell {*}$w
    lappend grown $w
}
foreach a $grown {
    lassign $a ax1 ay1 ax2 ay2
    foreach b $grown {
        lassign $b bx1 by1 bx2 by2
        if {$bx1 <= $ax2 || $bx1 - $ax2 >= 1.27} { continue }
        set lo [expr {max($ay1, $by1)}]
        set hi [expr {min($ay2, $by2)}]
        if {$hi > $lo} { rect nwell $ax2 $lo $bx1 $hi }
    }
}

# m2 drops of different nets that come too close
set clashes 0
foreach a $drops {
    lassign $a c1 n1 x1 lo1 hi1
    foreach b $drops {
        lassign $b c2 n2 x2 lo2 hi2
        if {$c1 != $c2} { continue }
        if {$n1 eq $n2 && $x1 < $x2 && $x2 - $x1 < 0.56} {
            # drops of one net side by side are filled into one shape
            rect m2 [expr {$x1 - 0.18}] [expr {max($lo1, $lo2) - 0.19}] \
                [expr {$x2 + 0.18}] [expr {min($hi1, $hi2) + 0.19}]
            continue
        }
        if {$n1 >= $n2} { continue }
        if {abs($x1 - $x2) < 0.56 && $lo1 < $hi2 + 0.52 && $lo2 < $hi1 + 0.52} {
            puts "clash: channel $c1 $n1 at $x1 ($lo1 $hi1) and $n2 at $x2 ($lo2 $hi2)"
            incr clashes
        }
    }
}

# ---------------------------------------------------------------- ports
set ports {inp inn clk sel force_en force_val code_p0 code_p1 code_p2 code_p3 code_p4 code_p5
           code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 ibias_dac dec vdd vss}
foreach port $ports {
    set best ""
    foreach key [lsort [array names span]] {
        lassign [split $key ,] c net
        if {$net eq $port} { set best $key; break }
    }
    if {$best eq ""} { error "port $port has no track" }
    lassign [split $best ,] c net
    lassign $span($best) a b
    set yt [track_y $c $net]
    box values [iu [expr {$a - 0.2}]] [iu [expr {$yt - 0.15}]] [iu [expr {$a - 0.1}]] [iu [expr {$yt + 0.15}]]
    label $port c metal3
}

puts "size: [format %.1f [expr {2 * $center_half}]] um centre, height [format %.1f $height] um, clashes $clashes"
select top cell
puts "bbox: [box values]"
gds write $outdir/slicer_pair.gds
quit -noprompt
