# run by make layout from build/layout; sizes and counts are set in the tables below

# pmos mirror and output array
set pmos_device sky130_fd_pr__pfet_01v8_lvt
set mirror_unit {w 16 l 4}
set mirror_columns 14
set mirror_array {
    xpa   2  vdd vp  pa
    xpb   2  vdd vp  pb
    xprep 50 vdd vpf prep
    xpfb  28 vdd vpf pfb
    xpfr  4  vdd vpf pfr
    xpvc  1  vdd vpf ivc
}

# cascodes of the mirror and output array
set cascode_unit {w 8 l 0.5}
set cascode_columns 18
set cascode_array {
    xca   2  pa   vpc  vn
    xcb   2  pb   vpc  vp
    xcrep 50 prep vpcf ird
}

# follower cascodes in one row over the followers, left to right, drains facing down;
# two fingers share each drain, which halves the junction on the x nodes
set follower_cascode_unit {w 8 l 0.5 nf 2}
set follower_cascodes {
    xcfb 28 pfb vpcf ifb
    xcfr 4  pfr vpcf ifr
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

# native followers, counted in fingers, two to a unit on a shared drain
set follower_device sky130_fd_pr__nfet_03v3_nvt
set follower_unit {w 10 l 0.9 nf 2}
set follower_columns 19
set follower_array {
    xfrt 2  nfr  fg  ifr
    xfrb 2  ng   fg  nfr
    xft  14 nf   vgf ifb
    xfb  14 nout vgf nf
}

# devices drawn as units of several fingers, which share their drains
set shared_fingers {xnls 3}

# single devices: name, count, device, w, l, source, gate, drain
set nmos_devices {
    xsinj 1 sky130_fd_pr__nfet_01v8 4    0.5  vn  vsu  vp
    xdvc  1 sky130_fd_pr__nfet_01v8 4    4    vss nvd  nvd
    xdump 1 sky130_fd_pr__nfet_01v8_lvt 4 0.5 vcas ird ird
    xrc   8 sky130_fd_pr__nfet_01v8 5    0.15 nrd vcas ird
    xrep  4 sky130_fd_pr__nfet_01v8 5    0.15 vss ng   nrd
    xsr   1 sky130_fd_pr__nfet_01v8 2    0.15 vss slr  ng
    xnlsr 1 sky130_fd_pr__nfet_01v8 1.71 4    vss nvd  slr
    xnls  3 sky130_fd_pr__nfet_01v8 4    4    vss nvd  sl
    xs    7 sky130_fd_pr__nfet_01v8 2    0.15 vss sg   nout
}
set pmos_devices {
    xpc  1 sky130_fd_pr__pfet_01v8_lvt 2.5  2  vdd vpc vpc
    xsup 1 sky130_fd_pr__pfet_01v8     0.42 20 vdd vss vsu
}

# res_high_po in straight segments: name, width, length, segments, ends
# every segment adds the model's head resistance, so rref, which sets gm, stays whole
set resistors {
    xrref 2.85 95.2 1  ns  vss
    xrg   0.69 1260 14 ird vgf
    xrvf  0.69 210  3  ivc vcas
    xrvc  0.69 170  2  ivc nvd
    xrgr  2.85 3    1  ird fg
    xrgs  2.85 3    1  sg  sl
}

# the cascode gate filter sits beside the cascodes, so vpcf stays short
set cascode_filter_resistor {xrpc 0.35 540 6 vpc vpcf}
set cascode_filter_capacitor {xcpc 30 vpcf vdd}

# level shifts of the two followers, interdigitated
set shift_pair {
    xrlsr 0.69 395.5 7 ifr slr
    xrls  0.69 56.5  1 sl  ifb
}

# riso: name, width, length, ends
set riso {xriso 4 1.7 vbias nout}

# mim capacitors: name, units, side, top plate, bottom plate
set mim_rows 19
set capacitors {
    xcls  1  32 ifb   sl
    xclsr 1  13 ifr   slr
    xcdec 86 30 vbias vss
    xcvc  3  30 vcas  vss
    xcd   8  30 ird   vss
    xcg   22 30 vgf   vss
}

# the followers' own rows under the follower array, from the bottom, each listed left to right
# so that the output follower's nodes sit nearest the spines; shift is the level-shift pair
set cluster_rows {
    {xrgr xnlsr xsr xnls xrgs xs xriso}
    {xclsr shift xcls}
}

# spines and tracks of the followers' high-impedance nodes stand nearest the rows, in this
# order; the output follower's x node, level shift and shunt gate keep a free track beside them
set quiet_nets {ifb sl sg nout nf ifr slr fg nfr ng}
set isolated_nets {ifb sl sg}

set ports {vdd vss vp vpc vn vsu vpf ird ifb ifr ivc vgf vbias vcas}

# rules of the routing grid, in um
# tracks and spines are spread past their minimum to keep coupling off the follower nodes
set track_pitch 1.2
set track_width 0.4
set spine_pitch 3.0
set quiet_gap 6.0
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
    if {[dict exists $layers metal1]} {
        dict set info m1 [bounds [dict get $layers metal1]]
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

proc mos_terminals {cell x y nets kind body sides} {
    global cells
    set info $cells($cell)
    set sd [dict get $info sd]
    set left [lindex $sd 0]
    set right [lindex $sd end]
    set series [dict exists $info series]
    set gate [dict get $sides g]
    set out {}
    set clear [i 0.6]

    # an nmos with every terminal on the body is shorted in metal1 and tied to its ring, which
    # the substrate joins to vss; an n-well has no such path, so pmos dummies keep their tracks
    set idle [expr {$body eq "vss"}]
    foreach role {s g d} {
        if {[dict get $nets $role] ne $body} { set idle 0 }
    }
    if {$idle && !$series} {
        lassign [dict get $info m1] a b c d
        rect metal1 [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
        body_tie $info $x $y
        return {}
    }

    # source and drain columns alternate from the left; a string uses only its ends
    set columns [expr {$series ? [list $left $right] : $sd}]
    set count [llength $columns]
    set k 0
    foreach bar $columns {
        set role [expr {$k % 2 ? "d" : "s"}]
        set side [dict get $sides $role]
        set net [dict get $nets $role]
        incr k
        lassign $bar a b c d
        set xc [expr {($a + $c) / 2}]
        if {$d - $b > [i 0.8]} {
            set yv [expr {$side eq "top" ? $d - [i 0.23] : $b + [i 0.23]}]
        } else {
            set yv [expr {($b + $d) / 2}]
        }

        # moved out along metal1 where the gate via leaves no room
        set xv $xc
        if {abs($xc) < $clear && ($count == 2 || $side eq $gate)} {
            if {$xc == 0} { error "$cell: the middle column and the gate leave on one side" }
            set xv [expr {$xc < 0 ? -$clear : $clear}]
            rect metal1 [expr {$x + $xc}] [expr {$y + $yv - 36}] [expr {$x + $xv}] [expr {$y + $yv + 36}]
        }
        via1 [expr {$x + $xv}] [expr {$y + $yv}]
        lappend out [list $side $net [expr {$x + $xv}] [expr {$y + $yv}]]
    }

    set pad [dict get $info top]
    set bottom [dict get $info bottom]
    if {$series} {
        # a string: strap the gate pads on both sides and join them past the source end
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
    } elseif {$count > 2} {
        # parallel fingers: join their gate contacts on both sides
        foreach p [list $pad $bottom] {
            rect metal1 [expr {$x + [lindex $p 0] - 12}] [expr {$y + [lindex $p 1] - 6}] \
                [expr {$x + [lindex $p 2] + 12}] [expr {$y + [lindex $p 3] + 6}]
        }
    }
    set yt [expr {[lindex $pad 1] - 6 + 36}]
    set yb [expr {[lindex $bottom 3] + 6 - 36}]
    if {$gate eq "bottom"} {
        lassign [list $yb $yt] yg yspare
    } else {
        lassign [list $yt $yb] yg yspare
    }
    via1 $x [expr {$y + $yg}]
    if {$count == 2 && !$series} {
        # the unused gate contact is under metal1's minimum area at short l
        square metal1 $x [expr {$y + $yspare}] 36
    }
    lappend out [list $gate [dict get $nets g] $x [expr {$y + $yg}]]

    if {[dict get $nets s] eq $body} { body_tie $info $x $y }
    return $out
}

# the leftmost source column joins the guard ring in local interconnect
proc body_tie {info x y} {
    set left [lindex [dict get $info sd] 0]
    set ring [lindex [dict get $info ring] 0]
    set half [expr {min(20, ([lindex $left 3] - [lindex $left 1]) / 2)}]
    set yc [expr {([lindex $left 1] + [lindex $left 3]) / 2}]
    rect locali [expr {$x + [lindex $ring 0]}] [expr {$y + $yc - max($half, 17)}] \
        [expr {$x + [lindex $left 2]}] [expr {$y + $yc + max($half, 17)}]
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


proc mim_cell {side units} {
    set parameters [list w $side l $side nx 1 ny $units wmax $side lmax $side]
    return [unit mim_${side}_$units sky130_fd_pr__cap_mim_m3_1 $parameters]
}

proc mos_entries {name count device w l s g d} {
    global shared_fingers
    set fingers [expr {[dict exists $shared_fingers $name] ? [dict get $shared_fingers $name] : 1}]
    if {$count % $fingers} { error "$name: $count fingers do not fill units of $fingers" }
    set cell [unit ${name}_unit $device [list w $w l $l nf $fingers]]
    return [lrepeat [expr {$count / $fingers}] [list $cell [dict create s $s g $g d $d]]]
}

proc riso_entries {} {
    global riso
    lassign $riso name width length a b
    set cell [unit riso_unit sky130_fd_pr__res_generic_po [list w $width l $length]]
    return [list [list $cell [dict create bottom $a top $b]]]
}

# a device of the cluster by its name in the tables; its resistors need no dummies
proc cluster_entries {name} {
    global nmos_devices resistors capacitors riso shift_pair
    if {$name eq "shift"} { return [interdigitated_block $shift_pair] }
    if {$name eq [lindex $riso 0]} { return [riso_entries] }
    foreach {n count device w l s g d} $nmos_devices {
        if {$n eq $name} { return [mos_entries $n $count $device $w $l $s $g $d] }
    }
    foreach {n width length segments a b} $resistors {
        if {$n ne $name} { continue }
        set entries [lrange [straight_block $n $width $length $segments $a $b] 1 end-1]
        lset entries 0 2 ""
        return $entries
    }
    foreach {n count side top bottom} $capacitors {
        if {$n eq $name} { return [list [list [mim_cell $side $count] [dict create top $top bottom $bottom]]] }
    }
    error "no device $name in the tables"
}


# a table counted in fingers, recounted in units of several fingers
proc per_unit {table fingers} {
    set out {}
    foreach {name count s g d} $table {
        if {$count % $fingers} { error "$name: $count fingers do not fill units of $fingers" }
        lappend out $name [expr {$count / $fingers}] $s $g $d
    }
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
dict set cells($string_cell) series 1
set string_rows [array_rows $string_cell $pair_array $string_columns vss]

# the follower cluster
set cluster [concat {*}$cluster_rows]
set built {}
foreach names $cluster_rows {
    set entries {}
    foreach name $names {
        set entries [concat $entries [cluster_entries $name]]
    }
    lappend built [dict merge [spaced_row $entries vss] {gate bottom split 1}]
}
set cluster_rows $built

set entries {}
foreach {name count device w l s g d} $nmos_devices {
    if {$name in $cluster} { continue }
    set entries [concat $entries [mos_entries $name $count $device $w $l $s $g $d]]
}
set nmos_rows [list [spaced_row $entries vss]]

# the follower drains leave above their rows, the gates and sources below
set follower_cell [unit follower_unit $follower_device $follower_unit]
# abutted native units leave their tip implants 0.66 um apart, under hvntm.2
set table [per_unit $follower_array [dict get $follower_unit nf]]
set follower_rows [lmap row [array_rows $follower_cell $table $follower_columns vss 0] {
    dict merge $row {gate bottom source bottom drain top}
}]

# dummies at the ends tie the row's well to vdd
set cell [unit pmos_cascode_pair $pmos_device $follower_cascode_unit]
set dummy [dict create s vdd g vdd d vdd]
set entries [list [list $cell $dummy]]
foreach {name count s g d} [per_unit $follower_cascodes [dict get $follower_cascode_unit nf]] {
    for {set k 0} {$k < $count} {incr k} {
        lappend entries [list $cell [dict create s $s g $g d $d] abut]
    }
}
lappend entries [list $cell $dummy abut]
set row [dict merge [spaced_row $entries vdd] {gate top source top drain bottom}]
set follower_cascode_rows [list $row]

set entries {}
foreach {name width length segments a b} $resistors {
    if {$name in $cluster} { continue }
    set entries [concat $entries [straight_block $name $width $length $segments $a $b]]
}
if {"shift" ni $cluster} {
    set entries [concat $entries [interdigitated_block $shift_pair]]
}
if {[lindex $riso 0] ni $cluster} {
    set entries [concat $entries [riso_entries]]
}
set resistor_rows [list [spaced_row $entries vss]]

set entries [straight_block {*}$cascode_filter_resistor]
lassign $cascode_filter_capacitor name side top bottom
lappend entries [list [mim_cell $side 1] [dict create top $top bottom $bottom]]
set filter_rows [list [spaced_row $entries vss]]

# from the capacitors up: the followers' nets stay short, the reference sits furthest away
set rows [concat $resistor_rows $nmos_rows $cluster_rows $follower_rows $follower_cascode_rows \
    $filter_rows $cascode_rows $mirror_rows $pmos_rows $string_rows]

set entries {}
foreach {name count side top bottom} $capacitors {
    if {$name in $cluster} { continue }
    set columns [expr {($count + $mim_rows - 1) / $mim_rows}]
    for {set k 0} {$k < $columns} {incr k} {
        set units [expr {($count * ($k + 1)) / $columns - ($count * $k) / $columns}]
        lappend entries [list [mim_cell $side $units] [dict create top $top bottom $bottom]]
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
# with split set, the top plate leaves at its upper edge instead
proc plate_terminals {cell x y nets {split 0}} {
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
            if {$left eq "" || ($split ? $d > [lindex $left 3] : $b < [lindex $left 1])} { set left $r }
        }
    }
    set out {}
    foreach r [list $left $right] net [list [dict get $nets top] [dict get $nets bottom]] \
        side [list [expr {$split ? "top" : "bottom"}] bottom] {
        lassign $r a b c d
        set xs [expr {$x + ($a + $c) / 2}]
        set ys [expr {$y + ($side eq "top" ? $d : $b)}]
        set mim_stub($xs,$ys) 1
        lappend out [list $side $net $xs $ys]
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
            set split [expr {[dict exists $row split] && [dict get $row split]}]
            set out [concat $out [plate_terminals $cell [expr {$x0 + $x}] [expr {$y0 + $y}] $nets $split]]
        } elseif {[dict get $cells($cell) sd] ne ""} {
            set sides [dict create g top s top d top]
            foreach {key role} {gate g source s drain d} {
                if {[dict exists $row $key]} { dict set sides $role [dict get $row $key] }
            }
            set out [concat $out [mos_terminals $cell [expr {$x0 + $x}] [expr {$y0 + $y}] $nets $kind \
                [dict get $row body] $sides]]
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
# the quiet nets' spines first, then the ports' and the rest
set x [expr {$width + [i 2]}]
foreach net $quiet_nets {
    if {$net ni $spines} { continue }
    set spine($net) $x
    set x [expr {$x + [i $spine_pitch]}]
}
set x [expr {$x - [i $spine_pitch] + [i $quiet_gap]}]
foreach net [concat $ports [lsort $spines]] {
    if {$net ni $spines || [info exists spine($net)]} { continue }
    set spine($net) $x
    set x [expr {$x + [i $spine_pitch]}]
}
set mim_x0 [expr {$x + [i 6]}]

# first-fit packing of the nets of one channel onto horizontal metal3 tracks, the quiet nets
# first, so that they take the tracks nearest the row their terminals come from
proc pack {terminals {near low}} {
    global spine track_pitch quiet_nets isolated_nets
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
    set order {}
    foreach net $quiet_nets {
        set k [lsearch -index 0 $list $net]
        if {$k >= 0} { lappend order [lindex $list $k] }
    }
    foreach item [lsort -integer -index 1 $list] {
        if {[lindex $item 0] ni $quiet_nets} { lappend order $item }
    }

    set gap [i $track_pitch]
    set used {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net a b
        set k 0
        while {$k < [llength $used]} {
            set free 1
            foreach span [lindex $used $k] {
                lassign $span c d
                if {$a < $d + $gap && $c < $b + $gap} { set free 0; break }
            }
            if {$free} { break }
            incr k
        }
        if {$k == [llength $used]} { lappend used {} }
        lset used $k [concat [lindex $used $k] [list [list $a $b]]]
        dict set tracks $net [list $k $a $b]
        if {$net in $isolated_nets} {
            if {$k + 1 == [llength $used]} { lappend used {} }
            lset used [expr {$k + 1}] [concat [lindex $used [expr {$k + 1}]] [list [list $a $b]]]
        }
    }
    set count [llength $used]
    if {$near eq "high"} {
        dict for {net track} $tracks {
            lset track 0 [expr {$count - 1 - [lindex $track 0]}]
            dict set tracks $net $track
        }
    }
    return [list $count $tracks]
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
        set packed_bottom [pack $bottom high]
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
