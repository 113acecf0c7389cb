# run by make layout from build/layout/kembias_mirror

# rf in straight res_high_po segments: width, length, segments, first end, last end
set resistor {0.69 1260 10 vp vpf}

# cf: mim units in each column from the left, unit side
set columns {4 4 4 4 4 2}
set side 30

# room between the resistor's ring and the first plate, in um
set gap 2


source [file join [file dirname [file normalize [info script]]] shapes.tcl]

proc layer_of {cell layer} { return [dict get $::cells($cell) $layer] }

# metal3 from a via2 to the top of the resistor's ring, wide enough for metal3's minimum area
proc riser {x y} {
    global y_res ring_top
    set edge [expr {$y_res + $ring_top}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] $edge
    return [list $x [expr {$edge - 40}] metal3]
}


snap internal
load kembias_mirror

# cells
lassign $resistor width length count first last
set segment [unit res_[string map {. p} [format "%.2f_%.3f" $width [expr {double($length) / $count}]]] \
    sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]] [list l [expr {double($length) / $count}]]]
foreach units [lsort -unique $columns] {
    set mim($units) [unit mim_${side}_$units sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny $units]]
}

# heads, ring and plates from the cells
set heads [lsort -integer -index 1 [layer_of $segment xpolycontact]]
lassign [bounds [layer_of $segment psubdiffcont]] ring_left ring_bottom ring_right ring_top
set pitch [expr {$ring_right - $ring_left - 34}]
lassign [bounds [layer_of $mim([lindex $columns 0]) metal3]] plate_left - plate_right -
lassign [bounds [layer_of $mim([lindex $columns 0]) mimcapcontact]] contact_left - contact_right -
set stub [expr {($contact_left + $contact_right) / 2}]

# plate bars, 0.6 um clear of the generator's metal4, which reaches 0.6 um past the plates
set top_plate [tcl::mathfunc::max {*}[lmap units $columns { lassign [bounds [layer_of $mim($units) metal3]] - b - d; expr {$d - $b} }]]
set vpf_bar [list [expr {$top_plate + [i 1.2]}] [expr {$top_plate + [i 2]}]]
set vdd_bar [list [i -2] [i -1.2]]

# resistor row, the top head of the last segment level with the vpf bar
set y_res [expr {([lindex $vpf_bar 0] + [lindex $vpf_bar 1]) / 2 - ([lindex $heads 1 1] + [lindex $heads 1 3]) / 2}]
set x0 [expr {$pitch / 2}]
set rails [dict create]
set previous $first
for {set k 0} {$k <= $count + 1} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    place $segment $x $y_res
    set ends {}
    foreach head $heads { lappend ends [expr {$y_res + ([lindex $head 1] + [lindex $head 3]) / 2}] }
    lassign $ends y_bottom y_top

    # dummies: both heads on the ring
    if {$k == 0 || $k == $count + 1} {
        foreach y $ends head $heads {
            rect locali [expr {$x + $ring_left}] [expr {$y - 20}] [expr {$x + [lindex $head 0]}] [expr {$y + 20}]
        }
        if {$k == 0} {
            via1 $x $y_top
            via2 $x $y_top
            set pin(vss) [riser $x $y_top]
        }
        continue
    }

    # series chain, turning at alternate ends
    set next [expr {$k == $count ? $last : "rf.$k"}]
    lassign [expr {$k % 2 ? [list $previous $next] : [list $next $previous]}] net_top net_bottom
    foreach net [list $net_top $net_bottom] y [list $y_top $y_bottom] {
        via1 $x $y
        dict lappend rails $net,$y $x
    }
    set previous $next
}

# chain rails on metal2
dict for {key xs} $rails {
    lassign [split $key ,] net y
    if {[llength $xs] > 1} {
        rect metal2 [expr {[lindex $xs 0] - 40}] [expr {$y - 36}] [expr {[lindex $xs end] + 40}] [expr {$y + 36}]
        continue
    }
    set x [lindex $xs 0]
    via2 $x $y
    if {$net eq $first} {
        set pin($net) [riser $x $y]
    } else {
        via3 $x $y
        set vpf_start [expr {$x - 50}]
    }
}

# mim columns, the lowest plates on y = 0
set x [expr {$x0 + ($count + 1) * $pitch + $ring_right + [i $gap] - $plate_left}]
set first_column $x
foreach units $columns {
    lassign [bounds [layer_of $mim($units) metal3]] - b - d
    place $mim($units) $x [expr {-$b}]

    # top plates rise to the vpf bar on their 0.52 um stubs. bottom plates fall to the vdd bar on the generator's
    # 0.52 um outer strip, whose via3 already lifts them to metal4, so no metal3 comes near the capm (capm.11)
    rect metal4 [expr {$x + $stub - 52}] [expr {$d - $b}] [expr {$x + $stub + 52}] [lindex $vpf_bar 1]
    rect metal4 [expr {$x + $plate_right - 104}] [lindex $vdd_bar 0] [expr {$x + $plate_right}] 0
    set last_column $x
    incr x [expr {$plate_right - $plate_left + [i 1.2]}]
}
rect metal4 $vpf_start [lindex $vpf_bar 0] [expr {$last_column + $stub + 52}] [lindex $vpf_bar 1]
rect metal4 [expr {$first_column + $plate_right - 104}] [lindex $vdd_bar 0] [expr {$last_column + $plate_right}] [lindex $vdd_bar 1]
set pin(vdd) [list [expr {$first_column + $plate_right - 60}] [expr {([lindex $vdd_bar 0] + [lindex $vdd_bar 1]) / 2}] metal4]
set pin(vpf) [list [expr {$vpf_start + 100}] [expr {([lindex $vpf_bar 0] + [lindex $vpf_bar 1]) / 2}] metal4]

# ports
foreach net {vdd vss vp vpf} k {1 2 3 4} {
    lassign $pin($net) x y layer
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c $layer
    port make $k
}

select top cell
writeall force
gds write kembias_mirror
quit -noprompt
