# run by make layout from build/layout/kembias_pd

# devices: name, type, finger w, l, fingers, drain, gate, source, body
set devices {
    xinputp     p 1    0.15 1  pdbar     pd        vdd   vdd
    xinputn     n 0.5  3    1  pdbar     pd        vss   vss
    xdrivep     p 4    0.15 1  pddrive   pdbar     vdd   vdd
    xdriven     n 2    0.15 1  pddrive   pdbar     vss   vss
    xdrop       p 4    0.5  1  sense     sense     vdd   vdd
    xmirror     p 0.42 8    1  hold      sense     vdd   vdd
    xsense      n 4    0.5  1  hold      sense     vss   vss
    xcharge     p 0.42 0.15 1  charge    pddrive   vdd   vdd
    xreset      n 10   0.15 1  delay     pd        vss   vss
    xhold       n 2    0.15 1  delay     hold      vss   vss
    xdump       p 0.42 0.15 1  delay     vdd       vdd   vdd
    xcollapse   p 0.42 0.15 1  hold      vdd       delay vdd
    xschmittp1  p 0.42 1    1  upper     delay     vdd   vdd
    xschmittp2  p 0.42 1    1  schmitt   delay     upper vdd
    xschmittn2  n 0.42 1    1  schmitt   delay     lower vss
    xschmittn1  n 0.42 1    1  lower     delay     vss   vss
    xfeedn      n 0.42 0.5  1  vdd       schmitt   lower vss
    xfeedp      p 0.42 4    1  vss       schmitt   upper vdd
    xbarp       p 1    0.15 1  windowbar schmitt   vdd   vdd
    xbarn       n 0.5  0.15 1  windowbar schmitt   vss   vss
    xwindowp    p 1    0.15 1  window    windowbar vdd   vdd
    xwindown    n 0.5  0.15 1  window    windowbar vss   vss
    xclampvp    p 10   0.3  12 vp        pdbar     vdd   vdd
    xclampvn    n 8    0.3  4  vn        pddrive   vss   vss
    xclampvsu   n 8    0.3  4  vsu       pddrive   vss   vss
    xclampird   n 8    0.3  4  ird       pddrive   vss   vss
    xclampifb   n 8    0.3  4  ifb       pddrive   vss   vss
    xclampvbias n 8    0.3  4  vbias     pddrive   vss   vss
    xclampvcas  n 8    0.3  4  vcas      pddrive   vss   vss
    xbypassvpn  n 10   0.15 1  vp        window    vpf   vss
    xbypassvpp  p 10   0.15 1  vp        windowbar vpf   vp
    xbypassirdn n 10   0.15 1  ird       window    vgf   vss
    xbypassirdp p 10   0.15 1  ird       windowbar vgf   ird
    xbypassnvd  n 2    0.15 1  nvd       window    nvdf  vss
}

# one row from the left; the bypass pfets keep wells of their own
# the generator staggers the gate contacts of short fingers, so each 20 um bypass pfet is two 10 um devices
set groups {
    {xbypassirdp xbypassirdp}
    {xbypassvpp xbypassvpp}
    {xclampvp xdrop xmirror xinputp xdrivep xcharge xdump xcollapse xschmittp1 xschmittp2 xfeedp xbarp xwindowp}
    {xwindown xbarn xfeedn xschmittn2 xschmittn1 xhold xreset xsense xinputn xdriven
     xbypassvpn xbypassirdn xbypassnvd xclampvn xclampvsu xclampird xclampifb xclampvbias xclampvcas}
}

# res_high_po rows: name, segments of 100 um, first end, last end; a dummy at each end
set resistors {
    xsenseres 30 sense  vss
    xdelayres 50 charge delay
}

set ports {vdd vss pd vp vpf vn vsu ird vgf ifb vbias vcas nvd nvdf}


source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# via pads take the extra enclosure on the vertical sides only, so neighbouring columns 0.44 um apart keep their spacing
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}


proc shapes {cell layer} { return [lsort -integer -index 0 [dict get $::cells($cell) $layer]] }
proc has {cell layer} { return [dict exists $::cells($cell) $layer] }

# ring contact centres: left, right, bottom, top
proc ring {cell} {
    set layer [expr {[has $cell psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bounds [shapes $cell $layer]] a b c d
    return [list [expr {$a + 17}] [expr {$c - 17}] [expr {$b + 17}] [expr {$d - 17}]]
}


snap internal
load kembias_pd


# device row, rings centred on y = 0; the generator shifts a device without bottom gate contacts down in its ring
# rings stand 0.5 um apart, joined in local interconnect, and a group of pfets shares one well
# drain and source columns drop to the channel under the row, gates rise to the one over it
set stubs {}
set x 0
foreach group $groups {
    set wells {}
    foreach name $group k [lsearch -all $group *] {
        lassign [lrange $devices [lsearch -exact $devices $name] end] - type w l fingers drain gate source body
        set cell [unit [string map {. p} ${type}_${w}_${l}_$fingers] sky130_fd_pr__${type}fet_01v8 [list w $w l $l nf $fingers botc 0]]
        lassign [ring $cell] left right
        if {$k > 0} { rect locali [expr {$x - 117}] -20 [expr {$x - 17}] 20 }
        set x [expr {$x - $left}]
        place $cell $x 0
        if {[has $cell nwell]} { lappend wells {*}[lmap r [shapes $cell nwell] { lmap j {0 1 2 3} v $r { expr {$v + ($j % 2 ? 0 : $x)} } }] }

        # the column next to the ring is the one on the body net, when there is one
        set pair [expr {$drain eq $body ? [list $drain $source] : [list $source $drain]}]
        foreach column [shapes $cell [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]] f [lsearch -all [lrepeat [expr {$fingers + 1}] x] x] {
            lassign $column a b c d
            set xc [expr {$x + ($a + $c) / 2}]
            set yc [expr {($b + $d) / 2}]
            via1 $xc $yc
            lappend stubs [list below [lindex $pair [expr {$f % 2}]] $xc $yc]
            if {$f == 0 && [lindex $pair 0] eq $body} { rect locali [expr {$x + $left - 17}] [expr {$yc - 20}] [expr {$x + $c}] [expr {$yc + 20}] }
        }

        set pads [lmap r [shapes $cell polycont] { expr {[lindex $r 1] > 0 ? $r : [continue]} }]
        lassign [lindex $pads 0] a b
        lassign [lindex $pads end] - - c d
        rect metal1 [expr {$x + $a - 12}] [expr {$b - 6}] [expr {$x + $c + 12}] [expr {$d + 6}]
        set xg [expr {$x + ($a + $c) / 2}]
        set yg [expr {($b + $d) / 2 + 10}]
        rect metal1 [expr {$xg - 29}] [expr {$yg - 32}] [expr {$xg + 29}] [expr {$yg + 32}]
        via1 $xg $yg
        lappend stubs [list gates $gate $xg $yg]

        set x [expr {$x + $right + 34 + 100}]
    }
    if {$wells ne ""} { rect nwell {*}[bounds $wells] }
    set x [expr {$x + [i 3]}]
}
set half [expr {[tcl::mathfunc::max {*}[concat {*}[lmap cell [array names cells] { lassign [ring $cell] - - b d; list [expr {-$b}] $d }]]] + 17}]


# band of resistors and capacitors over the channel, placed across now and raised once the channel is packed
# its heights are from the band's foot
set band {}
set x 0
foreach {name count first last} $resistors {
    set cell [unit res_[expr {$count + 2}] sky130_fd_pr__res_high_po_0p35 [list l 100 nx [expr {$count + 2}]]]
    lassign [ring $cell] left right bottom
    set x [expr {$x - $left}]
    set rise [expr {17 - $bottom}]
    lappend band [list $cell $x $rise $count]
    set heads [lmap r [shapes $cell xpolycontact] { expr {[lindex $r 1] < 0 ? $r : [continue]} }]
    foreach k [list 0 1 $count] net [list vss $first $last] {
        lassign [lindex $heads $k] a b c
        lappend stubs [list above $net [expr {$x + ($a + $c) / 2}] [expr {$rise + $b + 116}]]
    }
    set x [expr {$x + $right + 34 + 100}]
}

# metal4 drops take the plates down to the channel
set sensecap [unit mim_10 sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
lassign [bounds [shapes $sensecap metal3]] a b c
set x [expr {$x + [i 1.5] - $a}]
set rise [expr {400 - $b}]
lappend band [list $sensecap $x $rise ""]
lassign [bounds [shapes $sensecap mimcapcontact]] e f g
lappend drops [list sense [expr {$x + ($e + $g) / 2}] [expr {$rise + $f + 20}]]
lassign [bounds [shapes $sensecap via3]] e f g
lappend drops [list vss [expr {$x + ($e + $g) / 2}] [expr {$rise + $f}]]
set x [expr {$x + $c}]

# the array's top plates join in a bar under it and its bottom plates in a bar over it
set mim [unit mim_35 sky130_fd_pr__cap_mim_m3_1 {w 35 l 35 wmax 35 lmax 35 nx 3 ny 3}]
lassign [bounds [shapes $mim metal3]] a b c
set x [expr {$x + [i 1.5] - $a}]
set rise [expr {400 - $b}]
lappend band [list $mim $x $rise ""]
set tops [lsort -unique -integer [lmap r [shapes $mim mimcapcontact] { expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2} }]]
set bottoms [lsort -unique -integer [lmap r [shapes $mim via3] { expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2} }]]
lassign [bounds [shapes $mim metal4]] - floor - roof
set outside [expr {$x + $c + 150}]
lappend drops [list delay [lindex $tops 1] [expr {$rise + $floor - 140}]] [list vss $outside [expr {$rise + $roof + 160}]]


# channel: a metal3 track for each net in each part, shared by nets whose spans are 0.8 um apart
# parts: below the row (sources and drains), over it (gates) and under the band (resistor ends and plates)
foreach stub [concat $stubs [lmap drop $drops { concat above $drop }]] {
    lassign $stub part net x
    dict lappend places $net $x
    dict lappend spans $part,$net $x
}

# metal4 trunks join a net's parts and take the ports to the foot of the block
proc free {x} {
    foreach t $::taken { if {abs($t - $x) < 240} { return 0 } }
    return 1
}
set taken [lmap drop $drops { lindex $drop 1 }]
set trunks [dict create]
foreach net [lsort [dict keys $places]] {
    set parts [lmap key [dict keys $spans *,$net] { lindex [split $key ,] 0 }]
    if {[llength $parts] < 2 && $net ni $ports} { continue }
    set xs [lsort -integer [dict get $places $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    for {set k 0} {1} {incr k} {
        set try [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 40}]
        if {[free $try]} { break }
    }
    lappend taken $try
    dict set trunks $net $try
    foreach part $parts { dict lappend spans $part,$net $try }
}

foreach part {below gates above} {
    set items {}
    dict for {key xs} $spans {
        lassign [split $key ,] in net
        if {$in eq $part} { lappend items [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] }
    }
    set ends {}
    foreach item [lsort -integer -index 1 $items] {
        lassign $item net low high
        set t 0
        while {$t < [llength $ends] && $low - [lindex $ends $t] < 160} { incr t }
        if {$t == [llength $ends]} { lappend ends $high } else { lset ends $t $high }
        dict set tracks $part,$net [list $t $low $high]
    }
    set depth($part) [llength $ends]
}

set start [dict create below [expr {-$half - 200}] gates [expr {$half + 200}] above [expr {$half + 400 + 180 * $depth(gates)}]]
proc track_y {part net} {
    global start tracks
    set t [lindex [dict get $tracks $part,$net] 0]
    return [expr {[dict get $start $part] + ($part eq "below" ? -180 : 180) * $t}]
}
set foot [expr {[dict get $start above] + 180 * $depth(above) + 220}]
set bottom [expr {[dict get $start below] - 180 * $depth(below) - 120}]

dict for {key track} $tracks {
    lassign $track - low high
    set y [track_y {*}[split $key ,]]
    rect metal3 [expr {$low - 50}] [expr {$y - 40}] [expr {$high + 50}] [expr {$y + 40}]
}
foreach stub $stubs {
    lassign $stub part net x y
    if {$part eq "above"} {
        set y [expr {$foot + $y}]
        via1 $x $y
    }
    set yt [track_y $part $net]
    rect metal2 [expr {$x - 26}] $y [expr {$x + 26}] $yt
    via2 $x $yt
}
foreach drop $drops {
    lassign $drop net x y
    set yt [track_y above $net]
    rect metal4 [expr {$x - 50}] $yt [expr {$x + 50}] [expr {$foot + $y}]
    via3 $x $yt
}
dict for {net x} $trunks {
    set ys [lmap key [dict keys $tracks *,$net] { track_y {*}[split $key ,] }]
    foreach y $ys { via3 $x $y }
    if {$net in $ports} { lappend ys $bottom }
    rect metal4 [expr {$x - 50}] [tcl::mathfunc::min {*}$ys] [expr {$x + 50}] [tcl::mathfunc::max {*}$ys]
}


# band
foreach item $band {
    lassign $item cell x rise count
    set y [expr {$foot + $rise}]
    place $cell $x $y
    if {$count eq ""} { continue }

    # segments join at alternate ends; the dummies' heads go to the ring
    lassign [ring $cell] left right
    foreach side {top bottom} {
        set heads [lmap r [shapes $cell xpolycontact] { expr {([lindex $r 1] > 0) == ($side eq "top") ? $r : [continue]} }]
        for {set k [expr {$side eq "top" ? 1 : 2}]} {$k < $count} {incr k 2} {
            lassign [lindex $heads $k] a b - d
            lassign [lindex $heads [expr {$k + 1}]] - - c
            set yj [expr {$y + ($side eq "top" ? $d - 46 : $b + 46)}]
            rect metal1 [expr {$x + $a + 10}] [expr {$yj - 40}] [expr {$x + $c - 10}] [expr {$yj + 40}]
        }
        lassign [lindex $heads 0] a b - d
        rect locali [expr {$x + $left + 17}] [expr {$y + ($b + $d) / 2 - 20}] [expr {$x + $a + 1}] [expr {$y + ($b + $d) / 2 + 20}]
        lassign [lindex $heads end] - b c d
        rect locali [expr {$x + $c - 1}] [expr {$y + ($b + $d) / 2 - 20}] [expr {$x + $right - 17}] [expr {$y + ($b + $d) / 2 + 20}]
    }
}

lassign [lindex $band end] - - rise
set y [expr {$foot + $rise}]
foreach xt $tops { rect metal4 [expr {$xt - 52}] [expr {$y + $floor - 60}] [expr {$xt + 52}] [expr {$y + $floor}] }
rect metal4 [expr {[lindex $tops 0] - 52}] [expr {$y + $floor - 160}] [expr {[lindex $tops end] + 52}] [expr {$y + $floor - 60}]
foreach xb $bottoms { rect metal4 [expr {$xb - 52}] [expr {$y + $roof}] [expr {$xb + 52}] [expr {$y + $roof + 60}] }
rect metal4 [expr {[lindex $bottoms 0] - 52}] [expr {$y + $roof + 60}] [expr {$outside + 50}] [expr {$y + $roof + 160}]


# a port label needs paint of the top cell under it
foreach net $ports k [lsearch -all $ports *] {
    set x [dict get $trunks $net]
    box values [expr {$x - 50}] $bottom [expr {$x + 50}] [expr {$bottom + 100}]
    paint metal4
    label $net c metal4
    port make [expr {$k + 1}]
}

select top cell
writeall force
gds write kembias_pd
quit -noprompt
