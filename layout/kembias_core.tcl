# run by make layout from build/layout; sizes and counts are set in the tables below

# pmos mirror and output units in fingers, drawn two fingers to a unit on a shared drain
set pmos_device sky130_fd_pr__pfet_01v8_lvt
set pmos_unit {w 16 l 8}
set mirror_columns 13
set mirror_array {
    xpa   4   pa   vp
    xpb   4   pb   vp
    xprep 100 prep vpf
    xpfb  56  pfb  vpf
    xpfr  8   pfr  vpf
    xpvc  2   ivc  vpf
}

# cascodes: name, fingers, source, gate, drain
set cascode_unit {w 8 l 0.5}
set cascodes {
    xca   2  pa   vpc  vn
    xcb   2  pb   vpc  vp
    xcrep 50 prep vpcf ird
    xcfb  28 pfb  vpcf ifb
    xcfr  4  pfr  vpcf ifr
}

# reference pair: strings of the lna device's fingers in series; short strings of the
# same finger end every row, as dummies or as the cascode bias and the start-up sense
set string_device sky130_fd_pr__nfet_01v8
set string_unit {w 5 l 0.15}
set pair_fingers 56
set pair_columns 5
set pair_array {
    xa 8  vn vss
    xb 32 nb ns
}
set short_fingers 14
set short_strings {xnc vpc vss xsense vsu vss}

# native followers: rows from the top, each a composite of top and bottom sections
# that alternate around shared drains: name, top fingers, drain, middle, source, gate
set follower_device sky130_fd_pr__nfet_03v3_nvt
set follower_unit {w 10 l 0.9}
set follower_rows {
    output  28 ifb nf  nout vgf
    replica 8  ifr nfr ng   fg
    output  28 ifb nf  nout vgf
}

# other devices: name, device, w, l, fingers, source, gate, drain
set devices {
    xnls  sky130_fd_pr__nfet_01v8     4    4    3 vss  nvd  sl
    xnlsr sky130_fd_pr__nfet_01v8     1.71 4    1 vss  nvd  slr
    xdvc  sky130_fd_pr__nfet_01v8     4    4    1 vss  nvd  nvd
    xsr   sky130_fd_pr__nfet_01v8     2    0.15 1 vss  slr  ng
    xs    sky130_fd_pr__nfet_01v8     2    0.15 7 vss  sg   nout
    xrc   sky130_fd_pr__nfet_01v8     5    0.15 8 nrd  vcas ird
    xrep  sky130_fd_pr__nfet_01v8     5    0.15 4 vss  ng   nrd
    xdump sky130_fd_pr__nfet_01v8_lvt 4    0.5  1 vcas ird  ird
    xsinj sky130_fd_pr__nfet_01v8     4    0.5  1 vn   vsu  vp
    xbc   sky130_fd_pr__nfet_03v3_nvt 10   0.5  1 nb   vn   vp
    xpc   sky130_fd_pr__pfet_01v8_lvt 2.5  2    1 vdd  vpc  vpc
    xsup  sky130_fd_pr__pfet_01v8     0.42 20   1 vdd  vss  vsu
}

# res_high_po in straight segments of the generator's widths: name, width, length,
# segments, first end, last end; every segment adds a head resistance, so rref stays whole
set resistors {
    xrref 2.85 95.2 1  ns  vss
    xrg   0.69 1260 14 ird vgf
    xrvc  0.69 170  2  ivc nvd
    xrvf  0.69 210  3  ivc vcas
    xrpc  0.35 540  6  vpc vpcf
    xrgr  2.85 3    1  ird fg
    xrgs  2.85 3    1  sl  sg
}

# level shifts of the two followers, interdigitated, seven segments around one
set shift_pair {
    xrlsr 0.69 395.5 7 ifr slr
    xrls  0.69 56.5  1 ifb sl
}
set riso {xriso 4 1.7 nout vbias}

# mim capacitors: name, units, side, top plate, bottom plate
set capacitors {
    xcdec 86 30 vbias vss
    xcg   22 30 vgf   vss
    xcd   8  30 ird   vss
    xcvc  3  30 vcas  vss
    xcpc  1  30 vpcf  vdd
    xcls  1  32 ifb   sl
    xclsr 1  13 ifr   slr
}

# columns of the mim array from the left, each listed from its foot; reserve stays empty
set mim_rows 10
set mim_plan {
    {xcls 1 xcdec 9}
    {xclsr 1 xcdec 9}
    {xcdec 10}
    {reserve 10}
    {reserve 8 xcdec 2}
    {xcg 10}
    {xcg 10}
    {xcg 2 xcdec 8}
    {xcd 8 xcdec 2}
    {xcpc 1 xcdec 9}
    {xcvc 3 xcdec 7}
    {xcdec 10}
    {xcdec 10}
    {xcdec 10}
}

# strap lanes of the reference block, from the left
set reference_straps {pfb 1 pfr 2 vdd 3 vpcf 4 ird 5 vn 6 vpc 7 pa 9 pb 10 prep 11 vp 13 ivc 15 vdd 17 vpf 19 vdd 29}

set ports {vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas}
set supplies {vdd vss}


# internal units are 5 nm
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 36; square metal2 $x $y 36; square via1 $x $y 26 }
proc via2 {x y} { square metal2 $x $y 40; square metal3 $x $y 40; square via2 $x $y 28 }
proc via3 {x y} { square metal3 $x $y 50; square metal4 $x $y 50; square via3 $x $y 32 }

# a rectangle that the check of the whole cell sees
proc shape {layer net x1 y1 x2 y2} {
    global straps
    rect $layer $x1 $y1 $x2 $y2
    lappend straps [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [lmap v [list $x1 $y1 $x2 $y2] {expr {int($v)}}]
}


# unit cells from the kit's generators; their terminals are read back from the saved cell

proc read_cell {name} {
    set file [open $name.mag]
    set layers [dict create]
    set layer ""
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
        lappend all {*}$rects
        if {[string match *subdiffcont $layer]} { lappend ring {*}$rects }
    }
    set info [dict create extent [bounds $all] columns {} top {} bottom {} m4 {}]
    set sides [lsort -integer -index 0 [lmap r $ring {
        expr {[lindex $r 3] - [lindex $r 1] > [lindex $r 2] - [lindex $r 0] ? $r : [continue]}
    }]]
    set levels [lsort -integer -index 1 [lmap r $ring {
        expr {[lindex $r 3] - [lindex $r 1] < [lindex $r 2] - [lindex $r 0] ? $r : [continue]}
    }]]
    if {[llength $sides] > 1} {
        lassign [lindex $sides 0] a b c d
        lassign [lindex $sides end] e f g h
        dict set info ring [list [expr {($a + $c) / 2}] [expr {($e + $g) / 2}]]
        dict set info pitch [expr {($e + $g - $a - $c) / 2}]
    }
    if {[llength $levels] > 1} {
        lassign [lindex $levels 0] a b c d
        lassign [lindex $levels end] e f g h
        dict set info height [expr {($f + $h - $b - $d) / 2}]
    }

    # diffusion contacts make the columns; viali that straddles the centre line is their metal1,
    # and viali above or below it makes gate pads and resistor heads
    set xmin [expr {[dict exists $info ring] ? [lindex [dict get $info ring] 0] + 60 : -1e9}]
    set xmax [expr {[dict exists $info ring] ? [lindex [dict get $info ring] 1] - 60 : 1e9}]
    dict set info bare 1
    dict for {layer rects} $layers {
        if {![regexp {^(mv)?[np]diffc$} $layer]} { continue }
        dict set info columns [lsort -integer -index 0 [concat [dict get $info columns] $rects]]
    }
    if {[dict exists $layers viali]} {
        foreach r [lsort -integer -index 0 [dict get $layers viali]] {
            lassign $r a b c d
            if {$a < $xmin || $c > $xmax} { continue }
            if {$b > 0} {
                dict lappend info top $r
            } elseif {$d < 0} {
                dict lappend info bottom $r
            } else {
                dict set info bare 0
            }
        }
    }
    if {[dict exists $layers metal4]} { dict set info m4 [dict get $layers metal4] }
    if {[dict exists $layers mimcapcontact]} { dict set info plate [bounds [dict get $layers mimcapcontact]] }
    return $info
}

proc unit {name device parameters} {
    global cells
    if {[info exists cells($name)]} { return $name }
    cellname create $name
    pushstack $name
    set p [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw [sky130::${device}_check $p]
    save $name
    popstack
    set cells($name) [read_cell $name]
    return $name
}

proc info_of {cell key} {
    global cells
    return [dict get $cells($cell) $key]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    if {$orientation ne "0"} { rotate $orientation }
}


# rails are horizontal metal2 lines at fixed heights in a row, one for each net; straps are
# vertical metal3 lines that join the rails of their net

proc tap {net x y} {
    global rails
    set key $net,$y
    if {[dict exists $rails $key]} {
        lassign [dict get $rails $key] a b
        dict set rails $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set rails $key [list $x $x]
    }
}

proc strap {net x y1 y2} {
    global rails straps supplies
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set half [expr {[lindex [split $net /] 0] in $supplies ? 40 : 30}]
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend straps [list metal3 $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
    dict for {key span} $rails {
        lassign [split $key ,] name y
        if {$name eq $net && $y >= $low && $y <= $high} {
            via2 $x $y
            tap $net $x $y
            foreach layer {metal2 metal3} {
                lappend straps [list $layer $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]]
            }
        }
    }
}

# a short metal2 jog between two points of one net, as a rail of its own
proc jog {net x1 x2 y} {
    tap $net $x1 $y
    tap $net $x2 $y
}

# rails and straps as drawn, with their vias, kept for the check of the whole cell
proc finish {{block ""}} {
    global rails straps supplies drawn
    dict for {key span} $rails {
        lassign [split $key ,] net y
        lassign $span a b
        set half [expr {$net in $supplies ? 60 : 36}]
        rect metal2 [expr {$a - 40}] [expr {$y - $half}] [expr {$b + 40}] [expr {$y + $half}]
        lappend straps [list metal2 $net [expr {$a - 40}] [expr {$y - $half}] [expr {$b + 40}] [expr {$y + $half}]]
    }
    set drawn($block) $straps
    set rails [dict create]
    set straps {}
}

# shapes closer than their layer's spacing, or unlike nets that touch, are shorts or drc errors
proc clash {shapes} {
    set gap {metal2 28 metal3 60 metal4 60}
    set shapes [lsort -real -index 2 $shapes]
    set count [llength $shapes]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $shapes $k] layer net a b c d
        for {set j [expr {$k + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other name e f g h
            if {$e >= $c + 60} { break }
            if {$other ne $layer} { continue }
            set dx [expr {max($e - $c, $a - $g, 0)}]
            set dy [expr {max($f - $d, $b - $h, 0)}]
            set same [expr {[lindex [split $net /] 0] eq [lindex [split $name /] 0]}]
            if {($dx == 0 && $dy == 0) ? !$same : hypot($dx, $dy) < [dict get $gap $layer]} {
                error "$layer $net and $name meet near [expr {$a / 200.0}] [expr {$b / 200.0}]"
            }
        }
    }
}

# devices: nets lists one net for each diffusion column from the left ("" leaves it open) and
# slots gives each net's rail heights in the row; the active fingers' gate pads are strapped
# on the given sides and the dummy fingers' pads are tied to their outer column

proc device {cell x y nets gate sides {dummies {}}} {
    global slots
    place $cell $x $y
    set columns [info_of $cell columns]
    foreach net $nets column $columns {
        if {$net eq ""} { continue }
        lassign $column a b c d
        set xc [expr {$x + ($a + $c) / 2}]
        foreach height [dict get $slots [lindex [split $net /] 0]] {
            set yv [expr {$y + [i $height]}]
            if {[info_of $cell bare]} { square viali $xc $yv 17 }
            via1 $xc $yv
            tap $net $xc $yv
        }
    }
    set fingers [expr {[llength $columns] - 1}]
    foreach side $sides {
        set pads [lmap pad [info_of $cell $side] {
            set f [finger $columns $pad]
            expr {$f in $dummies ? [continue] : $pad}
        }]
        if {$pads eq ""} { continue }
        lassign [lindex $pads 0] a b
        lassign [lindex $pads end] - - c d
        rect metal1 [expr {$x + $a - 12}] [expr {$y + $b - 6}] [expr {$x + $c + 12}] [expr {$y + $d + 6}]
        lassign [lindex $pads [expr {[llength $pads] / 2}]] a - c
        set yv [expr {$y + ($side eq "top" ? $b - 6 + 36 : $d + 6 - 36)}]
        via1 [expr {$x + ($a + $c) / 2}] $yv
        tap $gate [expr {$x + ($a + $c) / 2}] $yv
    }
    # a lone short-gate pad is under metal1's minimum area, so it is widened away from the diffusion
    foreach side {top bottom} {
        if {$side in $sides} { continue }
        foreach pad [info_of $cell $side] {
            lassign $pad a b c d
            if {[finger $columns $pad] in $dummies || ($c - $a + 12) * ($d - $b + 12) >= 3400} { continue }
            if {$side eq "top"} {
                rect metal1 [expr {$x + $a - 6}] [expr {$y + $b - 6}] [expr {$x + $c + 6}] [expr {$y + $d + 46}]
            } else {
                rect metal1 [expr {$x + $a - 6}] [expr {$y + $b - 46}] [expr {$x + $c + 6}] [expr {$y + $d + 6}]
            }
        }
    }
    foreach f $dummies {
        set outer [expr {$f == 0 ? 0 : $f + 1}]
        foreach side {top bottom} {
            foreach pad [info_of $cell $side] {
                if {[finger $columns $pad] == $f} { tie $cell $x $y $outer $pad $side }
            }
        }
    }
}

proc finger {columns pad} {
    set xp [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
    set f 0
    foreach column [lrange $columns 1 end] {
        if {$xp < [lindex $column 0]} { return $f }
        incr f
    }
    return $f
}

# a gate pad joined in metal1 to the end of a diffusion column
proc tie {cell x y column pad side} {
    lassign [lindex [info_of $cell columns] $column] a b c d
    lassign $pad e f g h
    if {[info_of $cell bare]} {
        set yv [expr {$side eq "top" ? $d - 23 : $b + 23}]
        square viali [expr {$x + ($a + $c) / 2}] [expr {$y + $yv}] 17
        set d [expr {$d - 50}]
        set b [expr {$b + 50}]
    }
    if {$side eq "top"} {
        rect metal1 [expr {$x + $a - 6}] [expr {$y + $d - 10}] [expr {$x + $c + 6}] [expr {$y + $h + 6}]
    } else {
        rect metal1 [expr {$x + $a - 6}] [expr {$y + $f - 6}] [expr {$x + $c + 6}] [expr {$y + $b + 10}]
    }
    rect metal1 [expr {$x + min($a, $e) - 6}] [expr {$y + $f - 6}] [expr {$x + max($c, $g) + 6}] [expr {$y + $h + 6}]
}

# every terminal of a dummy on one net: its columns are shorted across the middle
proc dummy {cell x y net} {
    set columns [info_of $cell columns]
    lassign [lindex $columns 0] a
    lassign [lindex $columns end] - - c
    rect metal1 [expr {$x + $a - 6}] [expr {$y - 30}] [expr {$x + $c + 6}] [expr {$y + 30}]
    foreach side {top bottom} {
        foreach pad [info_of $cell $side] { tie $cell $x $y 0 $pad $side }
    }
    device $cell $x $y [list $net] "" {}
}

# the leftmost column joins the guard ring in local interconnect, where it is on the body
proc body_tie {cell x y} {
    lassign [lindex [info_of $cell columns] 0] a b c d
    set ring [lindex [info_of $cell ring] 0]
    set half [expr {max(17, min(20, ($d - $b) / 2))}]
    rect locali [expr {$x + $ring - 17}] [expr {$y - $half}] [expr {$x + $c}] [expr {$y + $half}]
}


# common centroid: sites in pairs symmetric about the centre, nearest first, each pair
# handed to the group furthest behind its share; an odd unit takes the centre
proc centroid {groups rows columns} {
    set sites {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dy [expr {$r - ($rows - 1) / 2.0}]
            set dx [expr {$c - ($columns - 1) / 2.0}]
            lappend sites [list $r $c [expr {$dx * $dx + 2.0 * $dy * $dy + 0.001 * $r}]]
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} { set grid($r,$c) dummy }
    }
    set total 0
    foreach {name count} $groups {
        set given($name) 0
        incr total [expr {$count / 2}]
        if {$count % 2} {
            if {$rows % 2 == 0 || $columns % 2 == 0 || [info exists centre]} { error "$name needs the centre" }
            set centre $name
            set grid([expr {$rows / 2}],[expr {$columns / 2}]) $name
        }
    }
    set step 0
    foreach site [lsort -real -index 2 $sites] {
        lassign $site r c
        set rm [expr {$rows - 1 - $r}]
        set cm [expr {$columns - 1 - $c}]
        if {$grid($r,$c) ne "dummy" || ($r == $rm && $c == $cm) || $step >= $total} { continue }
        set best ""
        foreach {name count} $groups {
            set behind [expr {($count / 2) * ($step + 1.0) / $total - $given($name)}]
            if {$given($name) < $count / 2 && ($best eq "" || $behind > $most + 1e-9)} {
                set best $name
                set most $behind
            }
        }
        incr given($best)
        set grid($r,$c) $best
        set grid($rm,$cm) $best
        incr step
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} { lappend line $grid($r,$c) }
        lappend out $line
    }
    return $out
}


# x of each cell in a row whose guard rings abut, or stand gap apart
proc abut {cells x {gap 0}} {
    set out {}
    set previous ""
    foreach cell $cells {
        lassign [info_of $cell ring] left right
        if {$previous ne ""} { set x [expr {$x + $previous - $left + [i $gap]}] }
        lappend out $x
        set previous $right
    }
    return $out
}

proc ring_tap {cell x y net} {
    global slots
    set xv [expr {$x + [lindex [info_of $cell ring] 0]}]
    set yv [expr {$y + [i [dict get $slots $net]]}]
    via1 $xv $yv
    tap $net $xv $yv
}

# a cascode of count fingers with a dummy at both ends, its n-well tapped in metal1 on the left
proc cascode_cell {count {bare 0}} {
    global pmos_device cascode_unit
    set extra [expr {$bare ? {viasrc 0 viadrn 0} : {}}]
    return [unit cascode_$count[expr {$bare ? "_bare" : ""}] $pmos_device [concat $cascode_unit nf [expr {$count + 2}] viagl 100 $extra]]
}

proc cascode {name x y side {bare 0}} {
    global cascodes
    set k [lsearch -exact $cascodes $name]
    lassign [lrange $cascodes $k [expr {$k + 4}]] name count source gate drain
    set nets [list $source]
    for {set f 0} {$f <= $count} {incr f} { lappend nets [expr {$f % 2 ? $drain : $source}] }
    device [cascode_cell $count $bare] $x $y [concat $nets $source] $gate $side [list 0 [expr {$count + 1}]]
}

proc column_x {cell x k} {
    lassign [lindex [info_of $cell columns] $k] a b c d
    return [expr {$x + ($a + $c) / 2}]
}

proc block {name} {
    global pins
    cellname create $name
    pushstack $name
    set pins($name) {}
}

# a block's pin: a strap of the net that ends on the block's edge
# a strap from the lowest or highest rail of its net to the block's edge, and its pin there
proc riser {block net x edge} {
    global rails
    set low $edge
    set high $edge
    dict for {key span} $rails {
        lassign [split $key ,] name y
        if {$name eq $net} {
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
    }
    strap $net $x $low $high
    pin $block $net $x $edge
}

proc pin {block net x y} {
    global pins
    lappend pins($block) [list [lindex [split $net /] 0] $x $y]
}


# pmos mirror and output array under its cascodes
proc reference_block {} {
    global pmos_device pmos_unit mirror_array mirror_columns slots reference_straps
    block reference
    set double [unit pmos_double $pmos_device [concat $pmos_unit nf 2 viasrc 0 viadrn 0]]
    set single [unit pmos_single $pmos_device [concat $pmos_unit nf 1 viasrc 0 viadrn 0]]
    set groups {}
    set units 0
    foreach {name count drain gate} $mirror_array {
        lappend groups $name [expr {$count / 2}]
        set nets($name) [list vdd $drain vdd]
        set gates($name) $gate
        incr units [expr {$count / 2}]
    }
    set rows [expr {($units + $mirror_columns - 1) / $mirror_columns}]
    set edge [list [lrepeat $mirror_columns dummy]]
    set grid [concat $edge [centroid $groups $rows $mirror_columns] $edge]
    set row [concat $single [lrepeat $mirror_columns $double] $single]
    set xs [abut $row 0]
    set height [info_of $double height]

    # the gates leave away from the drains: vp above its units, vpf below
    set slots {vdd {-7 7} prep -4.5 pfb -3 pfr -1.5 pa 0 pb 1.5 ivc 3}
    set y 0
    foreach line $grid {
        foreach cell $row x $xs name [concat dummy $line dummy] {
            if {$name eq "dummy"} {
                set count [llength [info_of $cell columns]]
                device $cell $x $y [lrepeat $count vdd] "" {} [expr {$count == 2 ? 0 : {0 1}}]
            } else {
                device $cell $x $y $nets($name) $gates($name) [expr {$gates($name) eq "vp" ? "top" : "bottom"}]
            }
            body_tie $cell $x $y
        }
        incr y $height
    }

    # cascodes of the reference and the replica, wells joined to the array's by vdd
    set cell [cascode_cell 2]
    set big [cascode_cell 50]
    set yc [expr {$y - $height / 2 + [i 2] + [info_of $cell height] / 2}]
    set cells [list $cell $cell $big]
    lassign [abut $cells [lindex $xs 1]] xa xb xr
    set slots {pa -3 pb -2 prep -1 vdd 0 vn 1 vp 2 ird 3}
    cascode xca $xa $yc top
    cascode xcb $xb $yc top
    cascode xcrep $xr $yc bottom
    ring_tap $cell $xa $yc vdd
    set top [expr {$yc + [info_of $cell height] / 2 + [i 1.5]}]

    # straps stand on lanes over the ring lines and the unit centres
    set lanes {}
    foreach unit $row x $xs {
        lassign [info_of $unit ring] left right
        lappend lanes [expr {$x + $left}] $x
    }
    foreach {net k} $reference_straps {
        if {$net in {pa pb prep}} {
            strap $net [lindex $lanes $k] [expr {-$height / 2}] $yc
        } else {
            riser reference $net [lindex $lanes $k] $top
        }
    }
    finish reference
    popstack
}


# resistor segments: heads take vias on three levels, the first nearest the body
proc segment {width length} {
    set w [string map {. p} [format %.2f $width]]
    set name [string map {. p} [format "res_%s_%.3f" $w $length]]
    return [unit $name sky130_fd_pr__res_high_po_$w [list l $length]]
}

proc head {cell x y side net level} {
    lassign [bounds [info_of $cell $side]] a b c d
    set step [expr {($d - $b) / 3}]
    set yv [expr {$y + ($side eq "top" ? $b + $step * $level + $step / 2 : $d - $step * $level - $step / 2)}]
    via1 [expr {$x + ($a + $c) / 2}] $yv
    tap $net [expr {$x + ($a + $c) / 2}] $yv
    return [list [expr {$x + ($a + $c) / 2}] $yv]
}

# entries of a resistor in count segments: cell, top net and level, bottom net and level;
# the joints between segments take the middle level
proc chain {cell name count first last {levels {0 0}}} {
    set out {}
    set previous $first
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $last : "$name.$k"}]
        set near [expr {$k == 1 ? [lindex $levels 0] : 1}]
        set far [expr {$k == $count ? [lindex $levels 1] : 1}]
        if {$k % 2} {
            lappend out [list $cell $previous $near $next $far]
        } else {
            lappend out [list $cell $next $far $previous $near]
        }
        set previous $next
    }
    return $out
}

# segments side by side; a dummy's heads join its ring in local interconnect
proc resistor_row {entries x y} {
    set xs [abut [lmap entry $entries { lindex $entry 0 }] $x]
    set heads {}
    foreach entry $entries xc $xs {
        lassign $entry cell top near bottom far
        place $cell $xc $y
        if {$top ne ""} {
            lappend heads [head $cell $xc $y top $top $near] [head $cell $xc $y bottom $bottom $far]
            continue
        }
        set ring [lindex [info_of $cell ring] 0]
        foreach side {top bottom} {
            lassign [bounds [info_of $cell $side]] a b c d
            rect locali [expr {$xc + $ring - 17}] [expr {$y + ($b + $d) / 2 - 20}] [expr {$xc + $a}] [expr {$y + ($b + $d) / 2 + 20}]
        }
        lappend heads {} {}
    }
    return [list $xs $heads]
}

proc dummy_segment {cell} { return [list $cell "" 0 "" 0] }

# a device of the table in one cell, sources and drains alternating from the left
proc single {name x y side {tag ""} {keep nrd}} {
    global devices
    set k [lsearch -exact $devices $name]
    lassign [lrange $devices $k [expr {$k + 7}]] name device w l fingers source gate drain
    set cell [unit ${name}_unit $device [list w $w l $l nf $fingers viasrc 0 viadrn 0]]
    if {$tag ne ""} {
        foreach role {source gate drain} {
            if {[set $role] ni $keep} { set $role [set $role]/$tag }
        }
    }
    set nets {}
    for {set f 0} {$f <= $fingers} {incr f} { lappend nets [expr {$f % 2 ? $drain : $source}] }
    device $cell $x $y $nets $gate $side
    return $cell
}

proc width_of {cell} {
    lassign [info_of $cell extent] a b c d
    return [expr {$c - $a}]
}


# the followers and everything on their x, level-shift and shunt-gate nodes
proc follower_block {} {
    global follower_device follower_unit follower_rows shift_pair slots riso
    block follower

    # native rows centred on x = 0, each a composite around shared drains
    set y 0
    set k 0
    foreach {name top drain middle source gate} $follower_rows {
        set fingers [expr {2 * $top + 2}]
        set cell [unit native_$fingers $follower_device [concat $follower_unit nf $fingers viasrc 0 viadrn 0]]
        set nets [list $source]
        for {set f 0} {$f <= 2 * $top} {incr f} {
            lappend nets [lindex [list $source $middle $drain $middle] [expr {$f % 4}]]
        }
        set slots [list $drain 3.6 $middle 0 $source -3.6]
        device $cell 0 $y [concat $nets $source] $gate bottom [list 0 [expr {$fingers - 1}]]
        set row([incr k]) $y
        set half($k) [expr {[width_of $cell] / 2}]
        set native [info_of $cell height]
        set y [expr {$y - $native - [i 1.5]}]
    }

    # follower cascodes over the first row, drains down
    set small [cascode_cell 4 1]
    set big [cascode_cell 28 1]
    set yc [expr {$row(1) + $native / 2 + [i 2.5] + [info_of $big height] / 2}]
    lassign [abut [list $small $big] [expr {-$half(1) + [info_of $small pitch] / 2}]] xr xb

    # level shifts to the left; their heads' vias share the cascodes' drain rails
    lassign $shift_pair long width length count first last - - - - short_first short_last
    set cell [segment $width [expr {double($length) / $count}]]
    set entries [lreverse [linsert [chain $cell $long $count $first $last {2 2}] [expr {$count / 2}] \
        [list $cell $short_first 0 $short_last 0]]]
    set entries [concat [list [dummy_segment $cell]] $entries [list [dummy_segment $cell]]]
    lassign [bounds [info_of $cell top]] a b c d
    set step [expr {($d - $b) / 3}]
    set ys [expr {$yc - [i 2.8] - $b - $step / 2}]
    set x0 [expr {-$half(1) - [i 2] - [info_of $cell pitch] * ([llength $entries] - 0.5)}]
    lassign [resistor_row $entries $x0 $ys] xs heads
    set slots [list ifb -2.8 ifr [expr {-2.8 + 2 * $step / 200.0}] vdd 0.4 pfr 1.6 pfb 2.8]
    cascode xcfr $xr $yc top 1
    cascode xcfb $xb $yc top 1
    ring_tap $small $xr $yc vdd

    # shunt row under the level shifts: sinks, shunt devices, gate stoppers and riso
    set slots {vss -0.5 slr 0.5 ng 0.5 sl 0.5 nvd 0.5 nout 0.5}
    lassign [bounds [info_of $cell bottom]] a b c d
    set yd [expr {$ys + $b - [i 5]}]
    set x [expr {$x0 - [info_of $cell pitch] / 2}]
    foreach name {xnls xdvc xrgs xs xriso xrgr xsr xnlsr} {
        set cell [shunt_cell $name]
        set x [expr {$x + [width_of $cell] / 2}]
        set at($name) $x
        set head($name) [shunt $name $cell $x $yd]
        set x [expr {$x + [width_of $cell] / 2 + [i 1]}]
    }
    set low [expr {$yd - [i 6]}]
    set high [expr {$yc + [info_of $big height] / 2 + [i 1]}]

    # risers to the block's edges, and straps between its rows
    riser follower ifb [column_x $big $xb 4] $high
    riser follower pfb [column_x $big $xb 7] $high
    riser follower ifr [column_x $small $xr 2] $high
    riser follower pfr [column_x $small $xr 3] $high
    riser follower vdd [expr {$xr + [lindex [info_of $small ring] 0]}] $high
    riser follower vpcf [expr {[column_x $big $xb 12] + [i 0.4]}] $high
    strap nf [expr {$half(1) - [i 3]}] $row(1) $row(3)
    riser follower vgf [expr {$half(1) - [i 6]}] $high
    riser follower sl [lindex $xs 5] $high
    riser follower slr [lindex $xs 1] $high
    riser follower nvd [expr {[column_x [shunt_cell xdvc] $at(xdvc) 1] - [i 1.5]}] $high
    riser follower vss [expr {[column_x [shunt_cell xnls] $at(xnls) 0] - [i 1]}] $high
    riser follower ng [expr {$half(2) + [i 1.5]}] $high
    riser follower ng/xsr [column_x [shunt_cell xsr] $at(xsr) 1] $high
    riser follower slr/xsr [expr {$at(xsr) - [i 0.9]}] $high
    riser follower slr/xnlsr [column_x [shunt_cell xnlsr] $at(xnlsr) 1] $high
    riser follower nvd/xnlsr [expr {$at(xnlsr) - [i 0.5]}] $high
    lassign [lindex $head(xrgs) 1] xg yg
    strap sg [expr {$xg + [i 0.8]}] $yg [expr {$yd + [i 2]}]
    lassign [lindex $head(xriso) 0] xn yn
    strap nout [expr {$xn - [i 0.8]}] [expr {min($yn, $yd + [i 0.5])}] $row(1)
    lassign [lindex $head(xriso) 1] xv yv
    riser follower vbias [expr {$xv + [i 0.8]}] $high
    lassign [lindex $head(xrgr) 1] xf yf
    strap fg [expr {$xf - [i 0.6]}] $yf $row(2)
    lassign [lindex $head(xrgr) 0] xi yi
    riser follower ird [expr {$xi + [i 1.2]}] $high

    finish follower
    popstack
}

proc shunt_cell {name} {
    global resistors riso
    if {$name eq [lindex $riso 0]} {
        lassign $riso name w l
        return [unit riso_unit sky130_fd_pr__res_generic_po [list w $w l $l]]
    }
    set k [lsearch -exact $resistors $name]
    if {$k >= 0} {
        lassign [lrange $resistors $k [expr {$k + 5}]] name width length
        return [segment $width $length]
    }
    lassign [device_parameters $name] device parameters
    return [unit ${name}_unit $device [concat $parameters viasrc 0 viadrn 0]]
}

proc shunt {name cell x y} {
    global resistors riso
    set k [lsearch -exact $resistors $name]
    if {$name eq [lindex $riso 0]} {
        lassign $riso - - - top bottom
    } elseif {$k >= 0} {
        lassign [lrange $resistors $k [expr {$k + 5}]] - - - - top bottom
    } else {
        single $name $x $y [expr {$name eq "xs" ? {top bottom} : "top"}] [expr {$name in {xsr xnlsr} ? $name : ""}] {vdd vss}
        return
    }
    place $cell $x $y
    return [list [head $cell $x $y top $top 2] [head $cell $x $y bottom $bottom 2]]
}

proc device_parameters {name} {
    global devices
    set k [lsearch -exact $devices $name]
    lassign [lrange $devices $k [expr {$k + 7}]] name device w l fingers
    return [list $device [list w $w l $l nf $fingers]]
}


# reference pair, common centroid, a dummy row above and below and a short string at both ends
# of every row
proc pair_block {} {
    global string_device string_unit pair_fingers pair_columns pair_array short_fingers short_strings slots
    block pair
    set long [unit pair_string $string_device [concat $string_unit nf $pair_fingers]]
    set short [unit short_string $string_device [concat $string_unit nf $short_fingers]]
    set groups {}
    foreach {name count drain source} $pair_array {
        lappend groups $name $count
        set ends($name) [list $drain $source]
        incr strings $count
    }
    set rows [expr {$strings / $pair_columns}]
    set edge [list [lrepeat $pair_columns dummy]]
    set grid [concat $edge [centroid $groups $rows $pair_columns] $edge]
    set row [concat $short [lrepeat $pair_columns $long] $short]
    set xs [abut $row 0]
    set height [info_of $long height]
    foreach {name drain source} $short_strings {
        set ends($name) [list $drain $source]
    }

    # the cascode bias and the start-up sense end the middle rows
    set slots {vn -1.8 vss -0.9 nb 0 ns 0.9 vpc 1.8 vsu 1.8}
    set y 0
    set k 0
    foreach line $grid {
        set names [concat dummy $line dummy]
        if {$k == $rows / 2} { lset names end [lindex $short_strings 0] }
        if {$k == $rows / 2 + 1} { lset names end [lindex $short_strings 3] }
        foreach cell $row x $xs name $names {
            if {$name eq "dummy"} {
                dummy $cell $x $y vss
                body_tie $cell $x $y
                continue
            }
            set count [llength [info_of $cell columns]]
            lassign $ends($name) drain source
            device $cell $x $y [concat $drain [lrepeat [expr {$count - 2}] ""] $source] vn {top bottom}
        }
        incr y $height
        incr k
    }

    set top [expr {$y - $height / 2 + [i 1]}]
    set x [lindex $xs end-1]
    foreach net {vn vss nb ns} offset {-9 -6 -3 0} {
        riser pair $net [expr {$x + [i $offset]}] $top
    }
    foreach net {vpc vsu} offset {-1 1} {
        riser pair $net [expr {[lindex $xs end] + [i $offset]}] $top
    }
    finish pair
    popstack
}


# the mim array: plates join along a column; each capacitor's foot segments are joined by a
# metal4 bar under the array, and xcdec's pieces by one over it
proc mim_cell {side units} {
    set parameters [list w $side l $side nx 1 ny $units wmax $side lmax $side]
    return [unit mim_${side}_$units sky130_fd_pr__cap_mim_m3_1 $parameters]
}

proc mim_block {} {
    global capacitors mim_plan mim_rows
    block mim
    foreach {name units side top bottom} $capacitors {
        set spec($name) [list $side $top $bottom]
        set left($name) $units
    }
    lassign [info_of [mim_cell 30 1] extent] - b - d
    lassign [info_of [mim_cell 30 2] extent] - f - h
    set pitch [expr {$h - $f - $d + $b}]
    set x 0
    set column 0
    foreach plan $mim_plan {
        set width [width_of [mim_cell 30 1]]
        foreach {name units} $plan {
            if {$name ne "reserve"} { set width [expr {max($width, [width_of [mim_cell [lindex $spec($name) 0] 1]])}] }
        }
        set y 0
        foreach {name units} $plan {
            if {$name eq "reserve"} {
                incr y [expr {$units * $pitch}]
                continue
            }
            incr left($name) -$units
            lassign $spec($name) side top bottom
            set cell [mim_cell $side $units]
            lassign [info_of $cell extent] a b c d
            set xc [expr {$x + $width / 2}]
            place $cell $xc [expr {$y - $b}]
            lassign [info_of $cell plate] e f g h
            set stub [expr {$xc + ($e + $g) / 2}]
            if {$y == 0} {
                # top plate down to the foot bar, bottom plate down to its net's bar
                rect metal4 [expr {$stub - 60}] [i -1.5] [expr {$stub + 60}] [expr {$f - $b}]
                lappend foot($name) $stub
                rect metal3 [expr {$xc + $c - 60}] [i -3.3] [expr {$xc + $c}] [i 1]
                lappend floor $column $bottom [expr {$xc + $c - 60}] [expr {$xc + $c}]
            }
            if {$name eq "xcdec"} {
                rect metal4 [expr {$stub - 60}] [expr {$y + $h - $b}] [expr {$stub + 60}] [expr {$mim_rows * $pitch + [i 0.3]}]
            }
            if {$bottom eq "vss" && $y + $units * $pitch >= $mim_rows * $pitch} {
                rect metal3 [expr {$xc + $c - 60}] [expr {$y + $d - $b - [i 1]}] [expr {$xc + $c}] [expr {$mim_rows * $pitch + [i 2.1]}]
                lappend roof [expr {$xc + $c - 60}] [expr {$xc + $c}]
            }
            incr y [expr {max($units * $pitch, $d - $b + [i 1.2])}]
        }
        incr x [expr {$width + [i 1.2]}]
        incr column
    }
    dict for {name count} [array get left] {
        if {$count} { error "$name: $count units left out of the mim plan" }
    }

    # bars and pins under the array, the bar over it
    set top [expr {$mim_rows * $pitch - [i 1.2]}]
    foreach {name units side net bottom} $capacitors {
        set xs [lsort -integer $foot($name)]
        if {$name ne "xcdec"} {
            rect metal4 [expr {[lindex $xs 0] - 60}] [i -1.5] [expr {[lindex $xs end] + 60}] [i -0.9]
        }
        set xp [lindex $xs 0]
        rect metal4 [expr {$xp - 60}] [i -5.5] [expr {$xp + 60}] [i -1.5]
        via3 $xp [i -5.2]
        shape metal3 $net [expr {$xp - 50}] [i -5.45] [expr {$xp + 50}] [i -4.95]
        pin mim $net $xp [i -5.2]
    }
    # bottom plates of neighbouring columns on one net share a bar and a pin
    set runs {}
    foreach {column net a b} $floor {
        lassign [lindex $runs end] last previous first -
        if {$runs ne "" && $net eq $previous && $column == $last + 1} {
            lset runs end [list $column $net $first $b]
        } else {
            lappend runs [list $column $net $a $b]
        }
    }
    foreach run $runs {
        lassign $run - net a b
        rect metal3 $a [i -3.3] $b [i -2.5]
        shape metal3 $net $a [i -5.5] [expr {$a + 60}] [i -2.5]
        pin mim $net [expr {$a + 30}] [i -5.2]
    }
    rect metal4 0 [expr {$top + [i 1.5]}] $x [expr {$top + [i 2.1]}]
    rect metal3 [lindex [lsort -integer $roof] 0] [expr {$top + [i 2.5]}] [lindex [lsort -integer $roof] end] [expr {$top + [i 3.3]}]
    finish mim
    popstack
}


# single devices in one short row, every terminal rising to the block's top; each device keeps
# rails of its own, and the replica's source node nrd joins its cascode's
proc small_block {name names} {
    global devices slots
    block $name
    set x 0
    set top 0
    foreach device $names {
        set cell [shunt_cell $device]
        lassign [info_of $cell extent] a b c d
        set top [expr {max($top, $d + [i 1])}]
    }
    foreach device $names {
        set k [lsearch -exact $devices $device]
        lassign [lrange $devices $k [expr {$k + 7}]] - - w l fingers source gate drain
        set cell [shunt_cell $device]
        set x [expr {$x + [width_of $cell] / 2}]
        set slots [expr {$w < 1.2 ? {vdd 0 vsu 0} : [list $source -0.5 $drain 0.5 nrd [expr {$device eq "xrc" ? -0.5 : 0.5}]]}]
        single $device $x 0 [expr {$l < 0.2 && $fingers > 1 ? {top bottom} : "top"}] $device
        if {$source in {vdd vss}} { body_tie $cell $x 0 }
        set columns [info_of $cell columns]
        lassign [lindex $columns 0] a
        lassign [lindex $columns end] - - c
        set places [list $source [expr {$x + $a - [i 0.8]}] $drain [expr {$x + $c + [i 0.8]}] $gate $x]
        foreach net [lsort -unique [list $source $gate $drain]] {
            if {$net ne "nrd"} { riser $name $net/$device [dict get $places $net] $top }
        }
        set at($device) $x
        set x [expr {$x + [width_of $cell] / 2 + [i 1.5]}]
    }
    if {[info exists at(xrc)]} { strap nrd [expr {($at(xrep) + $at(xrc)) / 2}] [i -0.5] [i 0.5] }
    finish $name
    popstack
}

# resistors side by side with a dummy segment at both ends, their ends rising to the block's
# top; a number in the list leaves that much room
proc resistor_block {name names} {
    global resistors
    block $name
    set x 0
    set entries {}
    foreach res $names {
        if {[string is double $res]} {
            set x [expr {$x + [i $res]}]
            continue
        }
        set k [lsearch -exact $resistors $res]
        lassign [lrange $resistors $k [expr {$k + 5}]] - width length count first last
        set cell [segment $width [expr {double($length) / $count}]]
        set entries [concat [list [dummy_segment $cell]] [chain $cell $res $count $first/$res $last/$res {2 2}] [list [dummy_segment $cell]]]
        set x [expr {$x + [info_of $cell pitch] / 2}]
        lassign [resistor_row $entries $x 0] xs heads
        set ends($res) [list $cell [lindex $xs 1] [lindex $xs $count] [expr {$count % 2}] $first $last]
        set x [expr {[lindex $xs end] + [info_of $cell pitch] / 2 + [i 1.5]}]
    }
    set top 0
    foreach res [array names ends] {
        lassign [info_of [lindex $ends($res) 0] extent] a b c d
        set top [expr {max($top, $d + [i 1])}]
    }
    foreach res [array names ends] {
        lassign $ends($res) cell x1 x2 odd first last
        riser $name $first/$res [expr {$x1 - [i 0.5]}] $top
        riser $name $last/$res [expr {$x2 + [i 0.5]}] $top
    }
    finish $name
    popstack
}

proc cell_extent {name} {
    pushstack $name
    select top cell
    set b [box values]
    popstack
    return $b
}


snap internal
load kembias_core
set rails [dict create]
set straps {}

reference_block
follower_block
pair_block
mim_block
small_block devices {xrep xrc xdump xsinj xbc xpc xsup}
resistor_block resistors {xrref xrg xrpc}
resistor_block shifts {xrvc xrvf 14}

# blocks by their left edge and their bottom or top edge, in um; the band's blocks stand
# against the channel under the mim array
set floorplan {
    reference 215.1 0     bottom
    follower  5     172.4 top
    shifts    97    172.4 top
    resistors 131.4 172.4 top
    pair      0     0     bottom
    devices   158   0     bottom
    mim       0     185   bottom
}
foreach {name x y edge} $floorplan {
    lassign [cell_extent $name] a b c d
    set dx [expr {[i $x] - $a}]
    set dy [expr {$edge eq "top" ? [i $y] - $d : [i $y] - $b}]
    place $name $dx $dy
    set offset($name) [list $dx $dy]
    foreach pin $pins($name) {
        lassign $pin net px py
        lappend where($net) [list [expr {$px + $dx}] [expr {$py + $dy}] $name]
    }
}

# the channel: metal2 tracks of one or more nets each, from the band up, with metal3 drops
# from the blocks' risers and the array's pins
set channel {
    {ifb vbias vgf vn}
    {sl ivc}
    {ifr vpc}
    {slr ns vp}
    {nvd}
    {ng}
    {pfr}
    {pfb}
    {vss}
    {vpcf}
    {vdd}
    {ird}
    {vcas}
}

# nets of the pair and the small devices run on metal4 just over the pair, and lift in metal3
# to the channel between the resistors and the reference block
set lower {vn vss nb ns vpc vsu vcas ird vp vdd ng}
set lifts {vn 190.2 vss 199.0 ns 192.6 vpc 193.8 vcas 195.0 ird 196.2 vp 197.4 vdd 200.4 ng 201.6}

set k 0
foreach net $lower {
    set y [i [expr {67.6 + 0.9 * $k}]]
    set xs {}
    foreach spot $where($net) {
        lassign $spot x py block
        if {$block ni {pair devices}} { continue }
        if {$block eq "devices" && [dict exists $lifts $net] && $x == [i [dict get $lifts $net]]} { continue }
        strap $net $x $py $y
        via3 $x $y
        shape metal3 $net [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
        lappend xs $x
    }
    if {[dict exists $lifts $net]} {
        set x [i [dict get $lifts $net]]
        via3 $x $y
        shape metal3 $net [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
        lappend xs $x
        set bottom $y
        foreach spot $where($net) {
            lassign $spot sx sy block
            if {$block eq "devices" && $sx == $x} { set bottom $sy }
        }
        lappend where($net) [list $x $bottom lift]
    }
    set xs [lsort -integer $xs]
    shape metal4 $net [expr {[lindex $xs 0] - 50}] [expr {$y - 50}] [expr {[lindex $xs end] + 50}] [expr {$y + 50}]
    incr k
}

set k 0
foreach track $channel {
    set y [i [expr {173.3 + 0.9 * $k}]]
    foreach net $track {
        foreach spot $where($net) {
            lassign $spot x py block
            if {$block in {pair devices}} { continue }
            tap $net $x $y
            strap $net $x $py $y
        }
    }
    incr k
}
finish top
set shapes $drawn(top)
foreach {name x y edge} $floorplan {
    lassign $offset($name) dx dy
    foreach item $drawn($name) {
        lassign $item layer net a b c d
        lappend shapes [list $layer $net [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
}
clash $shapes

# port labels on small patches of metal3 in the top cell
set count 0
foreach net $ports {
    lassign [lindex $where($net) 0] x y
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    paint metal3
    label $net c metal3
    port make [incr count]
}

select top cell
writeall force
gds write kembias_core
quit -noprompt
