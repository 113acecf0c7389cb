# run by make layout from build/layout/kembias_core

# pmos mirror and output array: name, fingers, drain, gate; two fingers share a drain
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

# reference pair: name, strings, drain, source; short strings end the rows
set string_device sky130_fd_pr__nfet_01v8
set string_unit {w 5 l 0.15}
set pair_fingers 28
set pair_columns 5
set pair_array {
    xa 4  vn vss
    xb 16 vp ns
}
set short_fingers 14
set short_strings {xnc vpc vss xsense vsu vss}

# native followers, rows from the top: name, top fingers, drain, middle, source, gate
set follower_device sky130_fd_pr__nfet_03v3_nvt
set follower_unit {w 10 l 0.9}
set follower_rows {
    output  28 ifb nf  nout vgf
    replica 8  ifr nfr ng   fg
    output  28 ifb nf  nout vgf
}

# other devices: name, device, w, l, fingers, source, gate, drain
set devices {
    xnls  sky130_fd_pr__nfet_01v8     4    4    3 vss  nvdf sl
    xnlsr sky130_fd_pr__nfet_01v8     1.71 4    1 vss  nvdf slr
    xdvc  sky130_fd_pr__nfet_01v8     4    4    1 vss  nvd  nvd
    xsr   sky130_fd_pr__nfet_01v8     2    0.15 1 vss  slr  ng
    xs    sky130_fd_pr__nfet_01v8     2    0.15 7 vss  sg   nout
    xrc   sky130_fd_pr__nfet_01v8     5    0.15 8 nrd  vcas ird
    xrep  sky130_fd_pr__nfet_01v8     5    0.15 4 vss  ng   nrd
    xdump sky130_fd_pr__nfet_01v8_lvt 4    0.5  1 vcas ird  ird
    xsinj sky130_fd_pr__nfet_01v8     4    0.5  1 vn   vsu  vp
    xpc   sky130_fd_pr__pfet_01v8_lvt 2.5  2    1 vdd  vpc  vpc
    xsup  sky130_fd_pr__pfet_01v8     0.42 20   1 vdd  vss  vsu
}

# res_high_po in straight segments: name, width, length, segments, first end, last end
# every segment adds a head resistance, so rref stays whole
set resistors {
    xrref 2.85 95.1 1  ns  vss
    xrg   0.69 1260 14 ird vgf
    xrvc  0.69 170  2  ivc nvd
    xrvf  0.69 210  3  ivc vcas
    xrsf  0.35 510  6  nvd nvdf
    xrpc  0.35 540  6  vpc vpcf
    xrgr  2.85 3    1  ird fg
    xrgs  2.85 3    1  sl  sg
}

# interdigitated level shifts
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
    xcsf  18 30 nvdf  vss
    xcpc  1  30 vpcf  vdd
    xcls  1  32 ifb   sl
    xclsr 1  13 ifr   slr
}

# mim columns from the left, each from its foot
set mim_rows 10
set mim_plan {
    {xcls 1 xcdec 9}
    {xclsr 1 xcdec 9}
    {xcdec 10}
    {xcsf 10}
    {xcsf 8 xcdec 2}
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

# strap lanes of the reference block
set reference_straps {pfb 1 pfr 2 vdd 3 vpcf 4 ird 5 vn 6 vpc 7 pa 9 pb 10 prep 11 vp 13 ivc 15 vdd 17 vpf 19 vdd 29}

set ports {vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas nvd nvdf}
set supplies {vdd vss}


source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# paint that the clash check sees
proc shape {layer net x1 y1 x2 y2} {
    global straps
    rect $layer $x1 $y1 $x2 $y2
    lappend straps [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}


# columns, plates, ring and contacts of a saved cell
set cell_reader read_cell
proc read_cell {name} {
    set layers [saved_layers $name]
    set info [dict create columns {} top {} bottom {} bare 1 ring {-1e9 1e9}]
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
        if {[regexp {^(mv)?[np]diffc$} $layer]} { dict lappend info columns {*}$rects }
        if {[string match *subdiffcont $layer]} { lappend ring {*}$rects }
    }
    dict set info extent [bounds $all]
    dict set info columns [lsort -integer -index 0 [dict get $info columns]]
    if {[info exists ring]} {
        # ring contacts are 34 units wide
        lassign [bounds $ring] a b c d
        dict set info ring [list [expr {$a + 17}] [expr {$c - 17}]]
        dict set info pitch [expr {$c - $a - 34}]
        dict set info height [expr {$d - $b - 34}]
    }
    lassign [dict get $info ring] left right
    if {[dict exists $layers viali]} {
        foreach r [lsort -integer -index 0 [dict get $layers viali]] {
            lassign $r a b c d
            if {$a < $left + 60 || $c > $right - 60} { continue }
            if {$b > 0} {
                dict lappend info top $r
            } elseif {$d < 0} {
                dict lappend info bottom $r
            } else {
                dict set info bare 0
            }
        }
    }
    if {[dict exists $layers mimcapcontact]} { dict set info plate [bounds [dict get $layers mimcapcontact]] }
    return $info
}

proc info_of {cell key} { return [dict get $::cells($cell) $key] }
proc width_of {cell} { return [expr {[lindex [info_of $cell extent] 2] - [lindex [info_of $cell extent] 0]}] }
proc column_x {cell x k} { return [expr {$x + ([lindex [info_of $cell columns] $k 0] + [lindex [info_of $cell columns] $k 2]) / 2}] }


# cells with abutting rings
proc abut {cells x} {
    foreach cell $cells {
        if {[info exists out]} { set x [expr {$x + $previous - [lindex [info_of $cell ring] 0]}] }
        lappend out $x
        set previous [lindex [info_of $cell ring] 1]
    }
    return $out
}


# metal2 rails and metal3 straps
# a tag after a slash in a net name keeps one device's rails apart from the rest of the net's

proc tap {net x y} {
    global rails
    lassign [expr {[dict exists $rails $net,$y] ? [dict get $rails $net,$y] : [list $x $x]}] a b
    dict set rails $net,$y [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

proc strap {net x y1 y2} {
    global rails supplies
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set half [expr {[lindex [split $net /] 0] in $supplies ? 40 : 30}]
    shape metal3 $net [expr {$x - $half}] $low [expr {$x + $half}] $high
    dict for {key span} $rails {
        lassign [split $key ,] name y
        if {$name ne $net || $y < $low || $y > $high} { continue }
        via2 $x $y
        tap $net $x $y
        shape metal2 $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
        shape metal3 $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    }
}

proc block {name} {
    global pins
    cellname create $name
    pushstack $name
    set pins($name) {}
}

# strap to the block's edge
proc riser {block net x edge} {
    global rails pins
    set heights [list $edge]
    dict for {key span} $rails { if {[lindex [split $key ,] 0] eq $net} { lappend heights [lindex [split $key ,] 1] } }
    strap $net $x [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
    lappend pins($block) [list [lindex [split $net /] 0] $x $edge $block]
}

# rails drawn, shapes kept
proc finish {block} {
    global rails straps supplies drawn
    dict for {key span} $rails {
        lassign [split $key ,] net y
        lassign $span a b
        set half [expr {$net in $supplies ? 60 : 36}]
        shape metal2 $net [expr {$a - 40}] [expr {$y - $half}] [expr {$b + 40}] [expr {$y + $half}]
    }
    set drawn($block) $straps
    set rails [dict create]
    set straps {}
    if {$block ne "top"} { popstack }
}

# shorts and spacing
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
            if {$dx == 0 && $dy == 0 ? !$same : hypot($dx, $dy) < [dict get $gap $layer]} {
                error "$layer $net and $name meet near [expr {$a / 200.0}] [expr {$b / 200.0}]"
            }
        }
    }
}


# placed device
# nets: one a diffusion column from the left, "" for none; slots: each net's rail heights
proc device {cell x y nets gate sides {dummies {}}} {
    global slots
    place $cell $x $y
    set columns [info_of $cell columns]
    foreach net $nets column $columns {
        if {$net eq ""} { continue }
        set xc [expr {$x + ([lindex $column 0] + [lindex $column 2]) / 2}]
        foreach height [dict get $slots [lindex [split $net /] 0]] {
            set yv [expr {$y + [i $height]}]
            # a cell drawn without metal1 down its columns gets a contact under each rail only,
            # which keeps the column-to-gate coupling off the followers' nodes and vpf
            if {[info_of $cell bare]} { square viali $xc $yv 17 }
            via1 $xc $yv
            tap $net $xc $yv
        }
    }
    foreach side {top bottom} {
        set pads {}
        foreach pad [info_of $cell $side] {
            set f [finger $columns $pad]
            if {$f in $dummies} {
                tie $cell $x $y [expr {$f == 0 ? 0 : $f + 1}] $pad $side
            } else {
                lappend pads $pad
            }
        }
        if {$pads eq ""} { continue }
        if {$side ni $sides} {
            # a lone short-gate pad is under metal1's minimum area, so it grows away from the diffusion
            foreach pad $pads {
                lassign $pad a b c d
                if {($c - $a + 12) * ($d - $b + 12) >= 3400} { continue }
                lassign [expr {$side eq "top" ? {6 46} : {46 6}}] below above
                rect metal1 [expr {$x + $a - 6}] [expr {$y + $b - $below}] [expr {$x + $c + 6}] [expr {$y + $d + $above}]
            }
            continue
        }
        lassign [lindex $pads 0] a b
        lassign [lindex $pads end] - - c d
        rect metal1 [expr {$x + $a - 12}] [expr {$y + $b - 6}] [expr {$x + $c + 12}] [expr {$y + $d + 6}]
        lassign [lindex $pads [expr {[llength $pads] / 2}]] a - c
        set xv [expr {$x + ($a + $c) / 2}]
        set yv [expr {$y + ($side eq "top" ? $b + 30 : $d - 30)}]
        via1 $xv $yv
        tap $gate $xv $yv
    }
}

proc finger {columns pad} {
    set xp [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
    return [expr {[llength [lmap column $columns { expr {[lindex $column 0] < $xp ? 1 : [continue]} }]] - 1}]
}

# gate pad to column end
proc tie {cell x y column pad side} {
    lassign [lindex [info_of $cell columns] $column] a b c d
    lassign $pad e f g h
    if {[info_of $cell bare]} {
        square viali [expr {$x + ($a + $c) / 2}] [expr {$y + ($side eq "top" ? $d - 23 : $b + 23)}] 17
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

# dummy on one net
proc dummy {cell x y net} {
    set columns [info_of $cell columns]
    rect metal1 [expr {$x + [lindex $columns 0 0] - 6}] [expr {$y - 30}] [expr {$x + [lindex $columns end 2] + 6}] [expr {$y + 30}]
    foreach side {top bottom} {
        foreach pad [info_of $cell $side] { tie $cell $x $y 0 $pad $side }
    }
    device $cell $x $y [list $net] "" {}
    body_tie $cell $x $y
}

# source to ring
proc body_tie {cell x y} {
    lassign [lindex [info_of $cell columns] 0] a b c d
    set half [expr {max(17, min(20, ($d - $b) / 2))}]
    rect locali [expr {$x + [lindex [info_of $cell ring] 0] - 17}] [expr {$y - $half}] [expr {$x + $c}] [expr {$y + $half}]
}

# common centroid
# point-symmetric pairs of sites, nearest the centre first, each to the group furthest behind
proc centroid {groups rows columns} {
    set sites {}
    set total 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set grid($r,$c) dummy
            set distance [expr {($c - ($columns - 1) / 2.0) ** 2 + 2.0 * ($r - ($rows - 1) / 2.0) ** 2 + 0.001 * $r}]
            lappend sites [list $r $c $distance]
        }
    }
    foreach {name count} $groups {
        set given($name) 0
        incr total [expr {$count / 2}]
        if {$count % 2} {
            set centre [expr {$rows / 2}],[expr {$columns / 2}]
            if {$rows % 2 == 0 || $columns % 2 == 0 || $grid($centre) ne "dummy"} { error "$name has no centre site" }
            set grid($centre) $name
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
    return [lmap r [lsearch -all [lrepeat $rows x] x] {
        lmap c [lsearch -all [lrepeat $columns x] x] { set grid($r,$c) }
    }]
}


# cascode with end dummies
proc cascode_cell {name bare} {
    global cascodes pmos_device cascode_unit
    set count [lindex $cascodes [expr {[lsearch -exact $cascodes $name] + 1}]]
    set parameters [concat $cascode_unit nf [expr {$count + 2}] viagl 100 [expr {$bare ? {viasrc 0 viadrn 0} : {}}]]
    return [unit cascode_${count}_$bare $pmos_device $parameters]
}

proc cascode {name x y side {bare 0}} {
    global cascodes slots
    lassign [lrange $cascodes [lsearch -exact $cascodes $name] end] - count source gate drain
    set cell [cascode_cell $name $bare]
    set nets [list $source]
    for {set f 0} {$f <= $count} {incr f} { lappend nets [expr {$f % 2 ? $drain : $source}] }
    device $cell $x $y [concat $nets $source] $gate $side [list 0 [expr {$count + 1}]]
    if {[dict exists $slots vdd]} {
        set xv [expr {$x + [lindex [info_of $cell ring] 0]}]
        set yv [expr {$y + [i [dict get $slots vdd]]}]
        via1 $xv $yv
        tap vdd $xv $yv
    }
}

# pmos array and its cascodes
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

    # array rows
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

    # cascode row; the switches of a split xprep go right of xcrep
    set slots {pa -3 pb -2 prep -1 vdd 0 vn 1 vp 2 ird 3}
    set small [cascode_cell xca 0]
    set yc [expr {$y - $height / 2 + [i 2] + [info_of $small height] / 2}]
    lassign [abut [list $small $small [cascode_cell xcrep 0]] [lindex $xs 1]] xa xb xr
    cascode xca $xa $yc top
    set slots [dict remove $slots vdd]
    cascode xcb $xb $yc top
    cascode xcrep $xr $yc bottom
    set top [expr {$yc + [info_of $small height] / 2 + [i 1.5]}]

    # straps on ring lines and unit centres
    set lanes {}
    foreach cell $row x $xs { lappend lanes [expr {$x + [lindex [info_of $cell ring] 0]}] $x }
    foreach {net k} $reference_straps {
        if {$net in {pa pb prep}} {
            strap $net [lindex $lanes $k] [expr {-$height / 2}] $yc
        } else {
            riser reference $net [lindex $lanes $k] $top
        }
    }
    finish reference
}


# resistor segments
# a head takes vias on three levels, the first nearest the body
proc segment {width length} {
    set w [string map {. p} [format %.2f $width]]
    return [unit [string map {. p} [format "res_%s_%.3f" $w $length]] sky130_fd_pr__res_high_po_$w [list l $length]]
}

proc head {cell x y side net level} {
    lassign [bounds [info_of $cell $side]] a b c d
    set step [expr {($d - $b) / 3}]
    set xv [expr {$x + ($a + $c) / 2}]
    set yv [expr {$y + ($side eq "top" ? $b + $step * $level + $step / 2 : $d - $step * $level - $step / 2)}]
    via1 $xv $yv
    tap $net $xv $yv
    return [list $xv $yv]
}

# segments of one resistor: {cell top level bottom level}
proc chain {cell name count first last} {
    set out {}
    set previous $first
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $last : "$name.$k"}]
        set near [expr {$k == 1 ? 2 : 1}]
        set far [expr {$k == $count ? 2 : 1}]
        lappend out [expr {$k % 2 ? [list $cell $previous $near $next $far] : [list $cell $next $far $previous $near]}]
        set previous $next
    }
    return $out
}

# segment row; a dummy's heads sit on its ring
proc resistor_row {entries x y} {
    set xs [abut [lmap entry $entries { lindex $entry 0 }] $x]
    foreach entry $entries xc $xs {
        lassign $entry cell top near bottom far
        place $cell $xc $y
        if {$top ne ""} {
            head $cell $xc $y top $top $near
            head $cell $xc $y bottom $bottom $far
            continue
        }
        foreach side {top bottom} {
            lassign [bounds [info_of $cell $side]] a b c d
            set yh [expr {$y + ($b + $d) / 2}]
            rect locali [expr {$xc + [lindex [info_of $cell ring] 0] - 17}] [expr {$yh - 20}] [expr {$xc + $a}] [expr {$yh + 20}]
        }
    }
    return $xs
}

proc dummy_segment {cell} { return [list $cell "" 0 "" 0] }

# members of the device and resistor tables
proc member_cell {name} {
    global devices resistors riso
    if {[set k [lsearch -exact $devices $name]] >= 0} {
        lassign [lrange $devices $k end] - device w l fingers
        return [unit ${name}_unit $device [list w $w l $l nf $fingers viasrc 0 viadrn 0]]
    }
    if {$name eq [lindex $riso 0]} {
        return [unit riso_unit sky130_fd_pr__res_generic_po [list w [lindex $riso 1] l [lindex $riso 2]]]
    }
    lassign [lrange $resistors [lsearch -exact $resistors $name] end] - width length
    return [segment $width $length]
}

proc member {name x y {tag ""} {keep nrd}} {
    global devices resistors riso
    set cell [member_cell $name]
    if {[set k [lsearch -exact $devices $name]] >= 0} {
        lassign [lrange $devices $k end] - - w l fingers source gate drain
        foreach role {source gate drain} {
            if {$tag ne "" && [set $role] ni $keep} { set $role [set $role]/$tag }
        }
        set nets {}
        for {set f 0} {$f <= $fingers} {incr f} { lappend nets [expr {$f % 2 ? $drain : $source}] }
        device $cell $x $y $nets $gate [expr {$l < 0.2 && $fingers > 1 ? {top bottom} : "top"}]
        return [list $source $gate $drain]
    }
    if {$name eq [lindex $riso 0]} {
        lassign $riso - - - top bottom
    } else {
        lassign [lrange $resistors [lsearch -exact $resistors $name] end] - - - - top bottom
    }
    place $cell $x $y
    return [list [head $cell $x $y top $top 2] [head $cell $x $y bottom $bottom 2]]
}


# followers
# every device on the x, level-shift and shunt-gate nodes stays in this block
proc follower_block {} {
    global follower_device follower_unit follower_rows shift_pair slots
    block follower

    # native rows
    set y 0
    set k 0
    foreach {name top drain middle source gate} $follower_rows {
        set fingers [expr {2 * $top + 2}]
        set cell [unit native_$fingers $follower_device [concat $follower_unit nf $fingers viasrc 0 viadrn 0]]
        set nets [list $source]
        for {set f 0} {$f <= 2 * $top} {incr f} { lappend nets [lindex [list $source $middle $drain $middle] [expr {$f % 4}]] }
        set slots [list $drain 3.6 $middle 0 $source -3.6]
        device $cell 0 $y [concat $nets $source] $gate bottom [list 0 [expr {$fingers - 1}]]
        set row([incr k]) $y
        set half($k) [expr {[width_of $cell] / 2}]
        set native [info_of $cell height]
        set y [expr {$y - $native - [i 1.5]}]
    }

    # follower cascodes
    set small [cascode_cell xcfr 1]
    set big [cascode_cell xcfb 1]
    set yc [expr {$row(1) + $native / 2 + [i 2.5] + [info_of $big height] / 2}]
    lassign [abut [list $small $big] [expr {-$half(1) + [info_of $small pitch] / 2}]] xr xb

    # level shifts, heads level with the cascodes' drain rails
    lassign $shift_pair long width length count first last - - - - short_first short_last
    set cell [segment $width [expr {double($length) / $count}]]
    set entries [lreverse [linsert [chain $cell $long $count $first $last] [expr {$count / 2}] \
        [list $cell $short_first 0 $short_last 0]]]
    set entries [concat [list [dummy_segment $cell]] $entries [list [dummy_segment $cell]]]
    lassign [bounds [info_of $cell top]] a b c d
    set step [expr {($d - $b) / 3}]
    set ys [expr {$yc - [i 2.8] - $b - $step / 2}]
    set x0 [expr {-$half(1) - [i 2] - [info_of $cell pitch] * ([llength $entries] - 0.5)}]
    set xs [resistor_row $entries $x0 $ys]
    set slots [list ifb -2.8 ifr [expr {-2.8 + 2 * $step / 200.0}] vdd 0.4 pfr 1.6 pfb 2.8]
    cascode xcfr $xr $yc top 1
    set slots [dict remove $slots vdd]
    cascode xcfb $xb $yc top 1

    # shunt row
    set slots {vss -0.5 slr 0.5 ng 0.5 sl 0.5 nvd 0.5 nvdf 0.5 nout 0.5}
    lassign [bounds [info_of $cell bottom]] a b c d
    set yd [expr {$ys + $b - [i 5]}]
    set x [expr {$x0 - [info_of $cell pitch] / 2}]
    foreach name {xnls xdvc xrgs xs xriso xrgr xsr xnlsr} {
        set x [expr {$x + [width_of [member_cell $name]] / 2}]
        set at($name) $x
        set head($name) [member $name $x $yd [expr {$name in {xsr xnlsr} ? $name : ""}] {vdd vss}]
        set x [expr {$x + [width_of [member_cell $name]] / 2 + [i 1]}]
    }
    set high [expr {$yc + [info_of $big height] / 2 + [i 1]}]

    # risers and straps
    foreach {net x} [list ifb [column_x $big $xb 4] pfb [column_x $big $xb 7] ifr [column_x $small $xr 2] \
            pfr [column_x $small $xr 3] vdd [expr {$xr + [lindex [info_of $small ring] 0]}] \
            vpcf [expr {[column_x $big $xb 12] + [i 0.4]}] vgf [expr {$half(1) - [i 6]}] \
            sl [lindex $xs 5] slr [lindex $xs 1] ng [expr {$half(2) + [i 1.5]}] \
            nvd [expr {[column_x [member_cell xdvc] $at(xdvc) 1] - [i 1.5]}] \
            vss [expr {[column_x [member_cell xnls] $at(xnls) 0] - [i 1]}] \
            ng/xsr [column_x [member_cell xsr] $at(xsr) 1] slr/xsr [expr {$at(xsr) - [i 0.9]}] \
            slr/xnlsr [column_x [member_cell xnlsr] $at(xnlsr) 1] nvdf/xnlsr [expr {$at(xnlsr) - [i 0.5]}] \
            nvdf [expr {[column_x [member_cell xnls] $at(xnls) 0] + [i 1]}] \
            vbias [expr {[lindex $head(xriso) 1 0] + [i 0.8]}] ird [expr {[lindex $head(xrgr) 0 0] + [i 1.2]}]] {
        riser follower $net $x $high
    }
    strap nf [expr {$half(1) - [i 3]}] $row(1) $row(3)
    lassign [lindex $head(xrgs) 1] x y
    strap sg [expr {$x + [i 0.8]}] $y [expr {$yd + [i 2]}]
    lassign [lindex $head(xriso) 0] x y
    strap nout [expr {$x - [i 0.8]}] [expr {min($y, $yd + [i 0.5])}] $row(1)
    lassign [lindex $head(xrgr) 1] x y
    strap fg [expr {$x - [i 0.6]}] $y $row(2)
    finish follower
}


# reference pair
proc pair_block {} {
    global string_device string_unit pair_fingers pair_columns pair_array short_fingers short_strings slots
    block pair
    set long [unit pair_string $string_device [concat $string_unit nf $pair_fingers]]
    set short [unit short_string $string_device [concat $string_unit nf $short_fingers]]
    set groups {}
    set strings 0
    foreach {name count drain source} $pair_array {
        lappend groups $name $count
        set ends($name) [list $drain $source]
        incr strings $count
    }
    foreach {name drain source} $short_strings { set ends($name) [list $drain $source] }
    set rows [expr {$strings / $pair_columns}]
    set edge [list [lrepeat $pair_columns dummy]]
    set grid [concat $edge [centroid $groups $rows $pair_columns] $edge]
    set row [concat $short [lrepeat $pair_columns $long] $short]
    set xs [abut $row 0]
    set height [info_of $long height]
    set slots {vn -1.8 vss -0.9 vp 0 ns 0.9 vpc 1.8 vsu 1.8}
    set y 0
    foreach line $grid k [lsearch -all $grid *] {
        set names [concat dummy $line dummy]
        if {$k == $rows / 2} { lset names end [lindex $short_strings 0] }
        if {$k == $rows / 2 + 1} { lset names end [lindex $short_strings 3] }
        foreach cell $row x $xs name $names {
            if {$name eq "dummy"} {
                dummy $cell $x $y vss
            } else {
                lassign $ends($name) drain source
                device $cell $x $y [concat $drain [lrepeat [expr {[llength [info_of $cell columns]] - 2}] ""] $source] vn {top bottom}
            }
        }
        incr y $height
    }
    set top [expr {$y - $height / 2 + [i 1]}]
    foreach net {vn vss vp ns vpc vsu} x [list {*}[lmap k {-9 -6 -3 0} {expr {[lindex $xs end-1] + [i $k]}}] \
            [expr {[lindex $xs end] - [i 1]}] [expr {[lindex $xs end] + [i 1]}]] {
        riser pair $net $x $top
    }
    finish pair
}


# mim array
# the generator clamps a mim to 30 um a side unless its limit is raised, for the 32 um cls
proc mim_cell {side units} {
    return [unit mim_${side}_$units sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny $units wmax $side lmax $side]]
}

proc mim_block {} {
    global capacitors mim_plan mim_rows pins
    block mim
    foreach {name units side top bottom} $capacitors {
        set spec($name) [list $side $top $bottom]
        set left($name) $units
    }
    lassign [info_of [mim_cell 30 1] extent] - b - d
    lassign [info_of [mim_cell 30 2] extent] - f - h
    set pitch [expr {$h - $f - $d + $b}]
    set roof [expr {$mim_rows * $pitch}]
    set x 0
    set floor {}
    set heads {}
    foreach plan $mim_plan column [lsearch -all $mim_plan *] {
        set width [width_of [mim_cell 30 1]]
        foreach {name units} $plan {
            if {$name ne "reserve"} { set width [expr {max($width, [width_of [mim_cell [lindex $spec($name) 0] 1]])}] }
        }
        set y 0
        foreach {name units} $plan {
            if {$name ne "reserve"} {
                incr left($name) -$units
                lassign $spec($name) side top bottom
                set cell [mim_cell $side $units]
                lassign [info_of $cell extent] a b c d
                lassign [info_of $cell plate] e f g h
                set xc [expr {$x + $width / 2}]
                set stub [expr {$xc + ($e + $g) / 2}]
                set edge [expr {$xc + $c}]
                place $cell $xc [expr {$y - $b}]
                # bottom plates leave on their columns' outer 0.3 um, 1.34 um from the capm (capm.11)
                if {$y == 0} {
                    rect metal4 [expr {$stub - 60}] [i -1.5] [expr {$stub + 60}] [expr {$f - $b}]
                    rect metal3 [expr {$edge - 60}] [i -3.3] $edge [i 1]
                    lappend foot($name) $stub
                    lappend floor [list $column $bottom [expr {$edge - 60}] $edge]
                }
                if {$name eq "xcdec"} {
                    rect metal4 [expr {$stub - 60}] [expr {$y + $h - $b}] [expr {$stub + 60}] [expr {$roof + [i 0.3]}]
                }
                if {$bottom eq "vss" && $y + $units * $pitch >= $roof} {
                    rect metal3 [expr {$edge - 60}] [expr {$y + $d - $b - [i 1]}] $edge [expr {$roof + [i 2.1]}]
                    lappend heads [expr {$edge - 60}] $edge
                }
                # a 32 um unit is taller than the pitch
                incr y [expr {max($units * $pitch, $d - $b + [i 1.2])}]
            } else {
                incr y [expr {$units * $pitch}]
            }
        }
        incr x [expr {$width + [i 1.2]}]
    }
    foreach {name count} [array get left] {
        if {$count} { error "$name: $count units left out of the mim plan" }
    }

    # bars and pins under the array, xcdec's bar over it
    foreach {name units side net bottom} $capacitors {
        set xs [lsort -integer $foot($name)]
        if {$name ne "xcdec"} { rect metal4 [expr {[lindex $xs 0] - 60}] [i -1.5] [expr {[lindex $xs end] + 60}] [i -0.9] }
        set xp [lindex $xs 0]
        rect metal4 [expr {$xp - 60}] [i -5.5] [expr {$xp + 60}] [i -1.5]
        via3 $xp [i -5.2]
        shape metal3 $net [expr {$xp - 50}] [i -5.45] [expr {$xp + 50}] [i -4.95]
        lappend pins(mim) [list $net $xp [i -5.2] mim]
    }
    set runs {}
    foreach item $floor {
        lassign $item column net a b
        lassign [lindex $runs end] last previous first
        if {$runs ne "" && $net eq $previous && $column == $last + 1} {
            lset runs end [list $column $net $first $b]
        } else {
            lappend runs $item
        }
    }
    foreach run $runs {
        lassign $run - net a b
        rect metal3 $a [i -3.3] $b [i -2.5]
        shape metal3 $net $a [i -5.5] [expr {$a + 60}] [i -2.5]
        lappend pins(mim) [list $net [expr {$a + 30}] [i -5.2] mim]
    }
    set top [expr {$roof - [i 1.2]}]
    rect metal4 0 [expr {$top + [i 1.5]}] $x [expr {$top + [i 2.1]}]
    set heads [lsort -integer $heads]
    rect metal3 [lindex $heads 0] [expr {$top + [i 2.5]}] [lindex $heads end] [expr {$top + [i 3.3]}]
    finish mim
}


# short row of devices
proc member_block {name names} {
    global devices slots
    block $name
    set top [expr {[tcl::mathfunc::max {*}[lmap device $names { lindex [info_of [member_cell $device] extent] 3 }]] + [i 1]}]
    set x 0
    foreach device $names {
        lassign [lrange $devices [lsearch -exact $devices $device] end] - - w
        set cell [member_cell $device]
        set x [expr {$x + [width_of $cell] / 2}]
        set at($device) $x
        set slots [list vdd 0 vsu 0]
        if {$w > 1.2} {
            lassign [lrange $devices [lsearch -exact $devices $device] end] - - - - - source - drain
            set slots [list $source -0.5 $drain 0.5 nrd [expr {$device eq "xrc" ? -0.5 : 0.5}]]
        }
        lassign [member $device $x 0 $device] source gate drain
        if {[lindex [split $source /] 0] in {vdd vss}} { body_tie $cell $x 0 }
        set places [list $gate $x $source [expr {$x + [lindex [info_of $cell columns] 0 0] - [i 0.8]}] \
            $drain [expr {$x + [lindex [info_of $cell columns] end 2] + [i 0.8]}]]
        foreach net [lsort -unique [list $source $gate $drain]] {
            if {$net ne "nrd"} { riser $name $net [dict get $places $net] $top }
        }
        set x [expr {$x + [width_of $cell] / 2 + [i 1.5]}]
    }
    if {[info exists at(xrc)]} { strap nrd [expr {($at(xrep) + $at(xrc)) / 2}] [i -0.5] [i 0.5] }
    finish $name
}

# resistor block; a number leaves that much room, in um
proc resistor_block {name names} {
    global resistors
    block $name
    set x 0
    set top 0
    set ends {}
    foreach res $names {
        if {[string is double $res]} {
            set x [expr {$x + [i $res]}]
            continue
        }
        lassign [lrange $resistors [lsearch -exact $resistors $res] end] - width length count first last
        set cell [segment $width [expr {double($length) / $count}]]
        set entries [concat [list [dummy_segment $cell]] [chain $cell $res $count $first/$res $last/$res] [list [dummy_segment $cell]]]
        set xs [resistor_row $entries [expr {$x + [info_of $cell pitch] / 2}] 0]
        lappend ends $first/$res [expr {[lindex $xs 1] - [i 0.5]}] $last/$res [expr {[lindex $xs $count] + [i 0.5]}]
        set top [expr {max($top, [lindex [info_of $cell extent] 3] + [i 1])}]
        set x [expr {[lindex $xs end] + [info_of $cell pitch] / 2 + [i 1.5]}]
    }
    foreach {net x} $ends { riser $name $net $x $top }
    finish $name
}

proc cell_extent {name} {
    pushstack $name
    select top cell
    set extent [box values]
    popstack
    return $extent
}


snap internal
load kembias_core
set rails [dict create]
set straps {}
reference_block
follower_block
pair_block
mim_block
member_block devices {xrep xrc xdump xsinj xpc xsup}
resistor_block resistors {xrref xrg xrpc}

resistor_block vcas_resistors {xrvc xrvf xrsf}

# floorplan: left edge, and bottom or top edge, in um
set floorplan {
    reference      215.1 0     bottom
    follower       5     172.4 top
    vcas_resistors 97    172.4 top
    resistors      131.4 172.4 top
    pair           0     0     bottom
    devices        158   0     bottom
    mim            0     185.9 bottom
}
foreach {name x y edge} $floorplan {
    lassign [cell_extent $name] a b c d
    set dx [expr {[i $x] - $a}]
    set dy [expr {$edge eq "top" ? [i $y] - $d : [i $y] - $b}]
    place $name $dx $dy
    set offset($name) [list $dx $dy]
    foreach pin $pins($name) {
        lassign $pin net x y
        lappend where($net) [list [expr {$x + $dx}] [expr {$y + $dy}] $name]
    }
}

# the pair's and the device row's nets, on metal4 over the pair and lifted to the channel
set lower {vn vss ns vpc vsu vcas ird vp vdd ng}
set lifts {vn 190.2 vss 199.0 ns 192.6 vpc 193.8 vcas 195.0 ird 196.2 vp 197.4 vdd 200.4 ng 201.6}
foreach net $lower k [lsearch -all $lower *] {
    set y [i [expr {67.6 + 0.9 * $k}]]
    set xs {}
    set lift [expr {[dict exists $lifts $net] ? [i [dict get $lifts $net]] : ""}]
    foreach spot $where($net) {
        lassign $spot x py block
        if {$block ni {pair devices}} { continue }
        if {$x == $lift} {
            lappend where($net) [list $x $py lift]
        } else {
            strap $net $x $py $y
        }
        lappend xs $x
    }
    if {$lift ne "" && $lift ni $xs} {
        lappend xs $lift
        lappend where($net) [list $lift $y lift]
    }
    foreach x $xs {
        via3 $x $y
        shape metal3 $net [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    }
    set xs [lsort -integer $xs]
    shape metal4 $net [expr {[lindex $xs 0] - 50}] [expr {$y - 50}] [expr {[lindex $xs end] + 50}] [expr {$y + 50}]
}

# channel tracks from the band up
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
    {nvdf}
}
foreach track $channel k [lsearch -all $channel *] {
    set y [i [expr {173.3 + 0.9 * $k}]]
    foreach net $track {
        foreach spot $where($net) {
            lassign $spot x py block
            if {$block in {pair devices}} { continue }
            tap $net $x $y
            strap $net $x $py $y
        }
    }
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

# a port label needs paint of the top cell under it
foreach net $ports k [lsearch -all $ports *] {
    lassign [lindex $where($net) 0] x y
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    paint metal3
    label $net c metal3
    port make [expr {$k + 1}]
}

select top cell
writeall force
gds write kembias_core
quit -noprompt
