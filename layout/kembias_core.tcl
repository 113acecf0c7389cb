# run by make layout from build/layout; sizes and counts are set in the tables below

# pmos mirror and output array
set pmos_device sky130_fd_pr__pfet_01v8_lvt
set mirror_unit {w 16 l 4}
set mirror_columns 14
set mirror_array {
    xpa   2  vdd vp  pa
    xpb   2  vdd vp  pb
    xprep 48 vdd vpf prep
    xpfb  24 vdd vpf pfb
    xpfr  4  vdd vpf pfr
    xpvc  2  vdd vpf ivc
}

# cascodes of the mirror and output array
set cascode_unit {w 8 l 0.5}
set cascode_columns 17
set cascode_array {
    xca   2  pa   vpc  vn
    xcb   2  pb   vpc  vp
    xcrep 48 prep vpcf ird
    xcfb  24 pfb  vpcf ifb
    xcfr  4  pfr  vpcf ifr
}

# reference pair, each unit a string of the lna device's fingers in series
set string_device sky130_fd_pr__nfet_01v8
set string_unit {w 5 l 0.15}
set string_fingers 14
set string_columns 11
set pair_array {
    xa  2 vss vn vn
    xb  8 ns  vn vp
    xnc 1 vss vn vpc
    xsense 1 vss vn vsu
}

# native followers
set follower_device sky130_fd_pr__nfet_03v3_nvt
set follower_unit {w 10 l 0.9}
set follower_columns 14
set follower_array {
    xfrt 4  nfr  fg  ifr
    xfrb 2  ng   fg  nfr
    xft  24 nf   vgf ifb
    xfb  12 nout vgf nf
}

# single devices: name, count, device, w, l, source, gate, drain
# placed in this order, the last nearest the spines
set nmos_devices {
    xsinj 1 sky130_fd_pr__nfet_01v8 4    0.5  vn  vsu  vp
    xdvc  2 sky130_fd_pr__nfet_01v8 4    4    vss nvd  nvd
    xdump 1 sky130_fd_pr__nfet_01v8_lvt 4 0.5 vcas ird ird
    xrc   4 sky130_fd_pr__nfet_01v8 5    0.15 nrd vcas ird
    xrep  4 sky130_fd_pr__nfet_01v8 5    0.15 vss ng   nrd
    xsr   1 sky130_fd_pr__nfet_01v8 2    0.15 vss slr  ng
    xnlsr 1 sky130_fd_pr__nfet_01v8 4    4    vss nvd  slr
    xnls  6 sky130_fd_pr__nfet_01v8 4    4    vss nvd  sl
    xs    6 sky130_fd_pr__nfet_01v8 2    0.15 vss sg   nout
}
set pmos_devices {
    xpc  1 sky130_fd_pr__pfet_01v8_lvt 2.5  2  vdd vpc vpc
    xsup 1 sky130_fd_pr__pfet_01v8     0.42 20 vdd vss vsu
}

# res_high_po in straight segments: name, width, length, segments, ends
# every segment adds the model's head resistance, so rref, which sets gm, stays whole
set resistors {
    xrref 2.85 93.6 1  ns  vss
    xrg   0.69 1260 14 ird vgf
    xrvf  0.69 210  3  ivc vcas
    xrvc  0.69 128  2  ivc nvd
    xrgr  2.85 3    1  ird fg
    xrgs  2.85 3    1  sl  sg
}

# the cascode gate filter sits beside the cascodes, so vpcf stays short
set cascode_filter_resistor {xrpc 0.35 540 6 vpc vpcf}
set cascode_filter_capacitor {xcpc 30 vpcf vdd}

# level shifts of the two followers, interdigitated
set shift_pair {
    xrlsr 0.69 168 6 ifr slr
    xrls  0.69 28  1 ifb sl
}

# riso: width, length, ends
set riso {4 1.7 nout vbias}

# mim capacitors: name, units, side, top plate, bottom plate
# the level-shift bypasses sit nearest the spines, so the follower x nodes stay light
set mim_rows 19
set capacitors {
    xcls  1  32 ifb   sl
    xclsr 1  13 ifr   slr
    xcvc  3  30 vcas  vss
    xcd   8  30 ird   vss
    xcg   22 30 vgf   vss
    xcdec 66 30 vbias vss
}

set ports {vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas}

# rules of the routing grid, in um
# tracks and spines are spread past their minimum to keep coupling off the follower nodes
set track_pitch 1.2
set track_width 0.4
set spine_pitch 3.0
set margin 1.2
set unit_gap 1.5


# internal units are 5 nm
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} { return }
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 36
    square metal2 $x $y 36
    square via1 $x $y 26
}

proc via2 {x y} {
    square metal2 $x $y 40
    square metal3 $x $y 40
    square via2 $x $y 28
}

proc via3 {x y} {
    square metal3 $x $y 50
    square metal4 $x $y 50
    square via3 $x $y 32
}


# unit cells

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# the generators give no terminal positions, so they are read back from the saved cell
proc read_cell {name} {
    set file [open $name.mag]
    set layer ""
    set layers [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $file

    set all {}
    set ring {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} { continue }
        set all [concat $all $rects]
        if {[string match *subdiffcont $layer]} { set ring [concat $ring $rects] }
    }
    set info [dict create extent [bounds $all] ring {} sd {} top {} bottom {} m4 {}]

    # ring columns, left and right
    set columns {}
    foreach r $ring {
        lassign $r a b c d
        if {$d - $b > $c - $a} { lappend columns $r }
    }
    set columns [lsort -integer -index 0 $columns]
    if {[llength $columns] >= 2} {
        dict set info ring [list [lindex $columns 0] [lindex $columns end]]
    }

    # contacts: diffusion columns straddle the centre line, gate pads and resistor heads do not
    set top {}
    set bottom {}
    set sd {}
    if {[dict exists $layers viali]} {
        foreach r [dict get $layers viali] {
            lassign $r a b c d
            if {$b > 0} {
                lappend top $r
            } elseif {$d < 0} {
                lappend bottom $r
            } else {
                lappend sd $r
            }
        }
    }
    dict set info sd [lsort -integer -index 0 $sd]
    if {$top ne ""} { dict set info top [bounds $top] }
    if {$bottom ne ""} { dict set info bottom [bounds $bottom] }

    if {[dict exists $layers metal4]} {
        dict set info m4 [dict get $layers metal4]
    }
    return $info
}

proc unit {name device parameters} {
    global cells
    if {[info exists cells($name)]} { return $name }
    cellname create $name
    pushstack $name
    set p [dict merge [sky130::${device}_defaults] $parameters]
    set p [sky130::${device}_check $p]
    sky130::${device}_draw $p
    save $name
    popstack
    set cells($name) [read_cell $name]
    return $name
}

proc extent {cell} {
    global cells
    return [dict get $cells($cell) extent]
}

proc pitch {cell} {
    global cells
    lassign [dict get $cells($cell) ring] left right
    return [expr {([lindex $right 0] + [lindex $right 2] - [lindex $left 0] - [lindex $left 2]) / 2}]
}


# common centroid: point-symmetric pairs of sites, nearest the centre first,
# each handed to the group furthest behind its share
proc centroid {groups rows columns} {
    set sites {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dy [expr {$r - ($rows - 1) / 2.0}]
            set dx [expr {$c - ($columns - 1) / 2.0}]
            lappend sites [list $r $c [expr {$dx * $dx + 2.0 * $dy * $dy}]]
        }
    }
    set sites [lsort -real -index 2 $sites]

    set pairs {}
    set centre {}
    array set taken {}
    foreach site $sites {
        lassign $site r c
        if {[info exists taken($r,$c)]} { continue }
        set rm [expr {$rows - 1 - $r}]
        set cm [expr {$columns - 1 - $c}]
        set taken($r,$c) 1
        set taken($rm,$cm) 1
        if {$r == $rm && $c == $cm} {
            set centre [list $r $c]
        } else {
            lappend pairs [list $r $c $rm $cm]
        }
    }

    set total 0
    set odd {}
    foreach {name count} $groups {
        set share($name) [expr {$count / 2}]
        set given($name) 0
        incr total $share($name)
        if {$count % 2} { lappend odd $name }
    }

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} { set grid($r,$c) dummy }
    }
    if {$centre ne "" && $odd ne ""} {
        set grid([join $centre ,]) [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }

    set step 0
    foreach pair $pairs {
        lassign $pair r c rm cm
        if {$step < $total} {
            set best ""
            foreach {name count} $groups {
                if {$given($name) >= $share($name)} { continue }
                set behind [expr {double($share($name)) * ($step + 1) / $total - $given($name)}]
                if {$best eq "" || $behind > $most + 1e-9} {
                    set best $name
                    set most $behind
                }
            }
            incr given($best)
            set grid($r,$c) $best
            set grid($rm,$cm) $best
        } elseif {$odd ne ""} {
            # an odd unit with no centre left sits beside a dummy
            set grid($r,$c) [lindex $odd 0]
            set odd [lrange $odd 1 end]
        }
        incr step
    }
    if {$odd ne ""} { error "no site left for $odd" }

    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} { lappend line $grid($r,$c) }
        lappend out $line
    }
    return $out
}


# rows: every unit is {cell x y nets kind}, with x and y its origin in the row;
# nets is a dict of terminal names to nets

# rings abut unless a spacing is given, which keeps each unit in its own ring
proc array_rows {cell table columns body {spacing ""}} {
    set groups {}
    set total 0
    foreach {name count s g d} $table {
        lappend groups $name $count
        set nets($name) [dict create s $s g $g d $d]
        incr total $count
    }
    set nets(dummy) [dict create s $body g $body d $body]
    set rows [expr {($total + $columns - 1) / $columns}]
    set grid [centroid $groups $rows $columns]

    # dummies on every edge
    set edge [lrepeat $columns dummy]
    set grid [concat [list $edge] $grid [list $edge]]
    if {$spacing eq ""} {
        set step [pitch $cell]
    } else {
        lassign [extent $cell] x1 y1 x2 y2
        set step [expr {$x2 - $x1 + [i $spacing]}]
    }
    set out {}
    foreach line $grid {
        set line [concat dummy $line dummy]
        set units {}
        set x 0
        foreach name $line {
            set kind [expr {$name eq "dummy" ? "dummy" : "active"}]
            lappend units [list $cell $x 0 $nets($name) $kind]
            incr x $step
        }
        lappend out [dict create units $units body $body]
    }
    return $out
}

# units of unlike height stand on one line; an entry marked abut shares its
# neighbour's guard ring
proc spaced_row {entries body} {
    global unit_gap
    set units {}
    set x 0
    set last ""
    foreach entry $entries {
        lassign $entry cell nets abut
        lassign [extent $cell] x1 y1 x2 y2
        if {$abut eq "abut"} {
            set x [expr {$last + [pitch $cell]}]
        } else {
            set x [expr {$x - $x1}]
        }
        lappend units [list $cell $x [expr {-$y1}] $nets active]
        set last $x
        set x [expr {$x + $x2 + [i $unit_gap]}]
    }
    return [dict create units $units body $body]
}


# terminals of a placed unit: {side net x y}, in the row's coordinates

proc mos_terminals {cell x y nets kind body gate} {
    global cells
    set info $cells($cell)
    set sd [dict get $info sd]
    set left [lindex $sd 0]
    set right [lindex $sd end]
    set out {}
    set clear [i 0.6]

    # source and drain, moved out along metal1 where the gate via leaves no room
    foreach bar [list $left $right] net [list [dict get $nets s] [dict get $nets d]] sign {-1 1} {
        lassign $bar a b c d
        set xc [expr {($a + $c) / 2}]
        if {$d - $b > [i 0.8]} {
            set yv [expr {$d - [i 0.23]}]
        } else {
            set yv [expr {($b + $d) / 2}]
        }
        set xv $xc
        if {$sign * $xc < $clear} { set xv [expr {$sign * $clear}] }
        if {$xv != $xc} {
            rect metal1 [expr {$x + $xc}] [expr {$y + $yv - 36}] [expr {$x + $xv}] [expr {$y + $yv + 36}]
        }
        via1 [expr {$x + $xv}] [expr {$y + $yv}]
        lappend out [list top $net [expr {$x + $xv}] [expr {$y + $yv}]]
    }

    set pad [dict get $info top]
    set n [llength $sd]
    if {$n > 2} {
        # a string: strap the gate pads on both sides and join them past the source end
        set bottom [dict get $info bottom]
        set join2 [expr {([lindex $left 0] + [lindex $left 2]) / 2 - 36 - 30}]
        set join1 [expr {$join2 - 40}]
        rect metal1 [expr {$x + $join1}] [expr {$y + [lindex $pad 1] - 6}] \
            [expr {$x + [lindex $pad 2] + 12}] [expr {$y + [lindex $pad 3] + 6}]
        rect metal1 [expr {$x + $join1}] [expr {$y + [lindex $bottom 1] - 6}] \
            [expr {$x + [lindex $bottom 2] + 12}] [expr {$y + [lindex $bottom 3] + 6}]
        rect metal1 [expr {$x + $join1}] [expr {$y + [lindex $bottom 1] - 6}] \
            [expr {$x + $join2}] [expr {$y + [lindex $pad 3] + 6}]
        if {$kind eq "dummy"} {
            # short every inner node, so the dummy string drops out of the match
            rect metal1 [expr {$x + [lindex $left 0] - 6}] [expr {$y - 20}] \
                [expr {$x + [lindex $right 2] + 6}] [expr {$y + 20}]
        }
    }
    set yt [expr {[lindex $pad 1] - 6 + 36}]
    set yb [expr {[lindex [dict get $info bottom] 3] + 6 - 36}]
    if {$gate eq "bottom"} {
        lassign [list $yb $yt] yg yspare
    } else {
        lassign [list $yt $yb] yg yspare
    }
    via1 $x [expr {$y + $yg}]
    if {$n == 2} {
        # the unused gate contact is under metal1's minimum area at short l
        square metal1 $x [expr {$y + $yspare}] 36
    }
    lappend out [list $gate [dict get $nets g] $x [expr {$y + $yg}]]

    # a source on the body net is tied to the guard ring in local interconnect
    if {[dict get $nets s] eq $body} {
        set ring [lindex [dict get $info ring] 0]
        set half [expr {min(20, ([lindex $left 3] - [lindex $left 1]) / 2)}]
        set yc [expr {([lindex $left 1] + [lindex $left 3]) / 2}]
        rect locali [expr {$x + [lindex $ring 0]}] [expr {$y + $yc - max($half, 17)}] \
            [expr {$x + [lindex $left 2]}] [expr {$y + $yc + max($half, 17)}]
    }
    return $out
}

proc resistor_terminals {cell x y nets} {
    global cells
    set info $cells($cell)
    set out {}
    foreach side {top bottom} {
        lassign [dict get $info $side] a b c d
        set xc [expr {$x + ($a + $c) / 2}]
        set yc [expr {$y + ($b + $d) / 2}]
        via1 $xc $yc
        lappend out [list $side [dict get $nets $side] $xc $yc]
    }
    return $out
}


# resistor blocks: {cell nets} entries for a row, dummies at both ends

proc segment {width length} {
    set w [string map {. p} [format %.2f $width]]
    set name [format "res_%s_%s" $w [string map {. p} [format %.3f $length]]]
    return [unit $name sky130_fd_pr__res_high_po_$w [list l $length]]
}

# segments in order, joined alternately at their top and bottom ends
proc straight_block {name width length segments a b} {
    set cell [segment $width [expr {double($length) / $segments}]]
    set out [list [list $cell [dict create top vss bottom vss]]]
    set previous $a
    for {set k 1} {$k <= $segments} {incr k} {
        set next [expr {$k == $segments ? $b : "${name}_$k"}]
        if {$k % 2} {
            lappend out [list $cell [dict create bottom $previous top $next] abut]
        } else {
            lappend out [list $cell [dict create top $previous bottom $next] abut]
        }
        set previous $next
    }
    lappend out [list $cell [dict create top vss bottom vss] abut]
    return $out
}

# two resistors of unlike length share one row, the shorter one's segments spread evenly;
# their rings do not line up, so each segment keeps its own
proc interdigitated_block {table} {
    lassign $table long_name long_width long_length long_count long_a long_b \
        short_name short_width short_length short_count short_a short_b
    set long_cell [segment $long_width [expr {double($long_length) / $long_count}]]
    set short_cell [segment $short_width [expr {double($short_length) / $short_count}]]

    set total [expr {$long_count + $short_count}]
    set order [lrepeat $total long]
    for {set k 0} {$k < $short_count} {incr k} {
        set site [expr {int(floor(($k + 0.5) * $total / $short_count))}]
        if {$k >= $short_count / 2} {
            set site [expr {$total - 1 - int(floor(($short_count - 1 - $k + 0.5) * $total / $short_count))}]
        }
        lset order $site short
    }

    set out [list [list $long_cell [dict create top vss bottom vss]]]
    foreach kind {long short} {
        set done($kind) 0
        set previous($kind) [set ${kind}_a]
    }
    foreach kind $order {
        incr done($kind)
        set name [set ${kind}_name]
        set next [expr {$done($kind) == [set ${kind}_count] ? [set ${kind}_b] : "${name}_$done($kind)"}]
        set cell [set ${kind}_cell]
        if {$done($kind) % 2} {
            lappend out [list $cell [dict create bottom $previous($kind) top $next]]
        } else {
            lappend out [list $cell [dict create top $previous($kind) bottom $next]]
        }
        set previous($kind) $next
    }
    lappend out [list $long_cell [dict create top vss bottom vss]]
    return $out
}


# build every row

snap internal
load kembias_core
set drawing 1

# the pmos gates leave below their rows, away from the drains: vpf and vpcf
# are held to vdd by cf and cpc, and any wiring to other nets lets supply ripple in
set mirror_cell [unit pmos_mirror_unit $pmos_device [concat $mirror_unit nf 1]]
set mirror_rows [lmap row [array_rows $mirror_cell $mirror_array $mirror_columns vdd] {
    dict set row gate bottom
}]

set cascode_cell [unit pmos_cascode_unit $pmos_device [concat $cascode_unit nf 1]]
set cascode_rows [lmap row [array_rows $cascode_cell $cascode_array $cascode_columns vdd] {
    dict set row gate bottom
}]

set entries {}
foreach {name count device w l s g d} $pmos_devices {
    set cell [unit ${name}_unit $device [list w $w l $l nf 1]]
    for {set k 0} {$k < $count} {incr k} {
        lappend entries [list $cell [dict create s $s g $g d $d]]
    }
}
set pmos_rows [list [spaced_row $entries vdd]]

set string_cell [unit pair_string $string_device [concat $string_unit nf $string_fingers]]
set string_rows [array_rows $string_cell $pair_array $string_columns vss]

set entries {}
foreach {name count device w l s g d} $nmos_devices {
    set cell [unit ${name}_unit $device [list w $w l $l nf 1]]
    for {set k 0} {$k < $count} {incr k} {
        lappend entries [list $cell [dict create s $s g $g d $d]]
    }
}
set nmos_rows [list [spaced_row $entries vss]]

set follower_cell [unit follower_unit $follower_device [concat $follower_unit nf 1]]
# abutted native units leave their tip implants 0.66 um apart, under hvntm.2
set follower_rows [array_rows $follower_cell $follower_array $follower_columns vss 0]

set entries {}
foreach {name width length segments a b} $resistors {
    set entries [concat $entries [straight_block $name $width $length $segments $a $b]]
}
set entries [concat $entries [interdigitated_block $shift_pair]]
lassign $riso width length a b
set cell [unit riso_unit sky130_fd_pr__res_generic_po [list w $width l $length]]
lappend entries [list $cell [dict create top $a bottom $b]]
set resistor_rows [list [spaced_row $entries vss]]

set entries [straight_block {*}$cascode_filter_resistor]
lassign $cascode_filter_capacitor name side top bottom
set cell [unit mim_${side}_1 sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny 1 wmax $side lmax $side]]
lappend entries [list $cell [dict create top $top bottom $bottom]]
set filter_rows [list [spaced_row $entries vss]]

# from the capacitors up: the buffer's nets stay short, the reference sits furthest away
set rows [concat $resistor_rows $nmos_rows $follower_rows $filter_rows $cascode_rows $mirror_rows \
    $pmos_rows $string_rows]

set entries {}
foreach {name count side top bottom} $capacitors {
    set columns [expr {($count + $mim_rows - 1) / $mim_rows}]
    for {set k 0} {$k < $columns} {incr k} {
        set units [expr {($count * ($k + 1)) / $columns - ($count * $k) / $columns}]
        set parameters [list w $side l $side nx 1 ny $units wmax $side lmax $side]
        set cell [unit mim_${side}_$units sky130_fd_pr__cap_mim_m3_1 $parameters]
        lappend entries [list $cell [dict create top $top bottom $bottom]]
    }
}
set mim_row [spaced_row $entries vss]


# terminals of every row, found without drawing

proc row_extent {row} {
    set boxes {}
    foreach u [dict get $row units] {
        lassign $u cell x y
        lassign [extent $cell] x1 y1 x2 y2
        lappend boxes [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return [bounds $boxes]
}

# the capacitor plates leave at the foot of each column in metal4
proc plate_terminals {cell x y nets} {
    global cells mim_stub
    set plates [dict get $cells($cell) m4]
    set edge [lindex [lsort -integer -index 2 $plates] end 2]
    set left ""
    set right ""
    foreach r $plates {
        lassign $r a b c d
        if {$c == $edge} {
            if {$right eq "" || $b < [lindex $right 1]} { set right $r }
        } elseif {$c < $edge - 200} {
            if {$left eq "" || $b < [lindex $left 1]} { set left $r }
        }
    }
    set out {}
    foreach r [list $left $right] net [list [dict get $nets top] [dict get $nets bottom]] {
        lassign $r a b c d
        set xs [expr {$x + ($a + $c) / 2}]
        set ys [expr {$y + $b}]
        set mim_stub($xs,$ys) 1
        lappend out [list bottom $net $xs $ys]
    }
    return $out
}

proc mim_terminals {row x0 y0} {
    set out {}
    foreach u [dict get $row units] {
        lassign $u cell x y nets
        set out [concat $out [plate_terminals $cell [expr {$x0 + $x}] [expr {$y0 + $y}] $nets]]
    }
    return $out
}

proc row_terminals {row x0 y0} {
    global cells
    set out {}
    foreach u [dict get $row units] {
        lassign $u cell x y nets kind
        if {[dict get $cells($cell) m4] ne ""} {
            set out [concat $out [plate_terminals $cell [expr {$x0 + $x}] [expr {$y0 + $y}] $nets]]
        } elseif {[dict get $cells($cell) sd] ne ""} {
            set gate [expr {[dict exists $row gate] ? [dict get $row gate] : "top"}]
            set out [concat $out [mos_terminals $cell [expr {$x0 + $x}] [expr {$y0 + $y}] $nets $kind \
                [dict get $row body] $gate]]
        } else {
            set out [concat $out [resistor_terminals $cell [expr {$x0 + $x}] [expr {$y0 + $y}] $nets]]
        }
    }
    return $out
}

set drawing 0
set width 0
set seen [dict create]
foreach net $ports { dict set seen $net {port} }
foreach row $rows {
    set width [expr {max($width, [lindex [row_extent $row] 2])}]
}

# rows stand against the spines, so their tracks stay short
set index 0
foreach row $rows {
    set row_x($index) [expr {$width - [lindex [row_extent $row] 2]}]
    set terminals($index) [row_terminals $row $row_x($index) 0]
    foreach t $terminals($index) {
        lassign $t side net
        dict lappend seen $net $index$side
    }
    incr index
}
set mim_terminals [mim_terminals $mim_row 0 0]
foreach t $mim_terminals { dict lappend seen [lindex $t 1] mim }

# a net met in more than one channel, or a port, gets a vertical spine in metal2
set spines {}
dict for {net places} $seen {
    if {[llength [lsort -unique $places]] > 1} { lappend spines $net }
}
set spine_x0 [expr {$width + [i 4]}]
set k 0
foreach net [concat $ports [lsort [lmap n $spines {expr {$n in $ports ? [continue] : $n}}]]] {
    if {$net ni $spines} { continue }
    set spine($net) [expr {$spine_x0 + $k * [i $spine_pitch]}]
    incr k
}
set mim_x0 [expr {$spine_x0 + $k * [i $spine_pitch] + [i 6]}]

# left-edge packing of the nets of one channel onto horizontal metal3 tracks
proc pack {terminals} {
    global spine track_pitch
    set spans [dict create]
    foreach t $terminals {
        lassign $t side net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set list {}
    dict for {net span} $spans {
        lassign $span a b
        if {[info exists spine($net)]} {
            set a [expr {min($a, $spine($net))}]
            set b [expr {max($b, $spine($net))}]
        }
        lappend list [list $net [expr {$a - [i 0.3]}] [expr {$b + [i 0.3]}]]
    }
    set ends {}
    set tracks [dict create]
    foreach item [lsort -integer -index 1 $list] {
        lassign $item net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + [i $track_pitch] > $a} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        dict set tracks $net [list $k $a $b]
    }
    return [list [llength $ends] $tracks]
}

proc channel_height {count} {
    global track_pitch margin
    return [expr {[i $margin] * 2 + $count * [i $track_pitch]}]
}

# draw one channel whose first track sits at y0
proc draw_channel {terminals tracks y0} {
    global spine track_pitch track_width spine_span mim_stub
    dict for {net track} $tracks {
        lassign $track k a b
        set y [expr {$y0 + $k * [i $track_pitch]}]
        set half [expr {[i $track_width] / 2}]
        rect metal3 $a [expr {$y - $half}] $b [expr {$y + $half}]
        if {[info exists spine($net)]} {
            via2 $spine($net) $y
            lappend spine_span($net) $y
        }
        foreach t $terminals {
            lassign $t side name x yt
            if {$name ne $net} { continue }
            if {[info exists mim_stub($x,$yt)]} {
                rect metal4 [expr {$x - 50}] $y [expr {$x + 50}] $yt
                via3 $x $y
            } else {
                rect metal2 [expr {$x - 30}] $y [expr {$x + 30}] $yt
                via2 $x $y
            }
        }
    }
}


# place and route

set drawing 1
set band [pack [mim_terminals $mim_row $mim_x0 0]]
set band_height [channel_height [lindex $band 0]]
set y [expr {$band_height + [i 4]}]

set index 0
foreach row $rows {
    lassign [row_extent $row] rx1 ry1 rx2 ry2
    set bottom {}
    set top {}
    foreach t $terminals($index) {
        if {[lindex $t 0] eq "top"} { lappend top $t } else { lappend bottom $t }
    }
    if {$bottom ne ""} {
        set packed_bottom [pack $bottom]
        set bottom_y $y
        set y [expr {$y + [channel_height [lindex $packed_bottom 0]]}]
    }
    set y0 [expr {$y + [i $margin] - $ry1}]
    foreach u [dict get $row units] {
        lassign $u cell x uy
        box values 0 0 0 0
        getcell $cell child 0 0 parent [expr {$row_x($index) + $x}] [expr {$y0 + $uy}]
    }
    set placed [row_terminals $row $row_x($index) $y0]
    set y [expr {$y0 + $ry2 + [i $margin]}]
    set up {}
    set down {}
    foreach t $placed {
        if {[lindex $t 0] eq "top"} { lappend up $t } else { lappend down $t }
    }
    if {$down ne ""} {
        draw_channel $down [lindex $packed_bottom 1] [expr {$bottom_y + [i $margin]}]
    }
    if {$up ne ""} {
        set packed [pack $top]
        draw_channel $up [lindex $packed 1] [expr {$y + [i $margin]}]
        set y [expr {$y + [channel_height [lindex $packed 0]]}]
    }
    incr index
}
set top_y $y

# capacitor columns over their own channel at the foot of the cell
set mim_y0 [expr {$band_height + [i 2] - [lindex [row_extent $mim_row] 1]}]
foreach u [dict get $mim_row units] {
    lassign $u cell x uy
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$mim_x0 + $x}] [expr {$mim_y0 + $uy}]
}
set placed [mim_terminals $mim_row $mim_x0 $mim_y0]
draw_channel $placed [lindex $band 1] [i $margin]

# spines and port labels
foreach net [array names spine] {
    set ys [lsort -integer $spine_span($net)]
    set x $spine($net)
    rect metal2 [expr {$x - 40}] [lindex $ys 0] [expr {$x + 40}] [lindex $ys end]
}
set count 0
foreach net $ports {
    set x $spine($net)
    set ys [lsort -integer $spine_span($net)]
    box values [expr {$x - 40}] [lindex $ys 0] [expr {$x + 40}] [expr {[lindex $ys 0] + 200}]
    label $net c metal2
    port make [incr count]
}

select top cell
writeall force
gds write kembias_core
quit -noprompt
