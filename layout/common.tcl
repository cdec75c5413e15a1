# coordinates in um and in either order
# box values takes internal units of 5 nm and, unlike box with um, echoes nothing
proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {expr {round($v * 200)}}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc place {device name x y} {
    global cell
    load $cell
    getcell $device child 0 0 parent ${x}um ${y}um
    identify $name
}

# ports on the rectangles in pins, in the schematic's order, then the cell and its gds
proc finish {nets} {
    global cell pins
    foreach net $nets {
        lassign $pins($net) layer x1 y1 x2 y2
        area $x1 $y1 $x2 $y2
        label $net c $layer
        port make
    }
    select top cell
    writeall force
    gds write $cell
    quit -noprompt
}
