# sourced by the block scripts

# internal units are 5 nm
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via1 {x y} { square metal1 $x $y 36; square metal2 $x $y 36; square via1 $x $y 26 }
proc via2 {x y} { square metal2 $x $y 40; square metal3 $x $y 40; square via2 $x $y 28 }
proc via3 {x y} { square metal3 $x $y 50; square metal4 $x $y 50; square via3 $x $y 32 }

proc bounds {rects} {
    foreach k {0 1 2 3} f {min min max max} { lappend out [tcl::mathfunc::$f {*}[lmap r $rects { lindex $r $k }]] }
    return $out
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# a cell from the kit's generator, saved under its name
proc generate {name device parameters} {
    cellname create $name
    pushstack $name
    sky130::${device}_draw [sky130::${device}_check [dict merge [sky130::${device}_defaults] $parameters]]
    save $name
    popstack
}

# the generators give no terminal positions, so a saved cell's rectangles are read back by layer
proc saved_layers {name} {
    set file [open $name.mag]
    set layer ""
    set layers [dict create]
    while {[gets $file line] >= 0} {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $file
    return $layers
}

# unit cells, generated once a name; a script may set cell_reader to keep more than the layers
set cell_reader saved_layers
proc unit {name device parameters} {
    global cells cell_reader
    if {[info exists cells($name)]} { return $name }
    generate $name $device $parameters
    set cells($name) [$cell_reader $name]
    return $name
}
