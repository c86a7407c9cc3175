units internal
snap internal

# every coordinate below is in um, turned into Magic's internal grid of 5 nm here
proc i {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with their landing pads
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

# pads of 0.5 um meet the minimum area of metal3 and metal4
proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# kit device from magic's generator, placed by the centre of its cell
proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[i $x] - ($x1 + $x2) / 2}]
    move n [expr {[i $y] - ($y1 + $y2) / 2}]
    select clear
}

# substrate tie on vss along a centre line: p+ diffusion, local interconnect and metal1
proc ptap {x1 y1 x2 y2} {
    foreach {layer half} {psd 0.205 psc 0.085 li 0.165 mcon 0.085 metal1 0.145} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pring {x1 y1 x2 y2} {
    ptap $x1 $y1 $x2 $y1
    ptap $x1 $y2 $x2 $y2
    ptap $x1 $y1 $x1 $y2
    ptap $x2 $y1 $x2 $y2
}

proc pin {name layer x y index {half 0.1}} {
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    label $name c $layer
    port make $index
}

# 30 um mim units as the kit's generator draws them, from the left edge of a column
set unit_pitch 31.6
set column_width 31.86
set column_pitch 33.06
set plate_middle 15.2
set bottom_plate_top 0.6
set top_plate_top 0.795

# one generated column of units, tops level at y = 0, so every line leaves upwards
# the top plate contacts cover the middle fifth of each unit only, because Magic counts the
# metal4 over the bottom plate as wire capacitance through the MIM (84 aF/um2, 4 % of the
# device with full cover), where the MIM's own top plate screens it
proc mim_column {name count left} {
    global unit_pitch column_width
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$left + $column_width / 2.0}] [expr {-$count * $unit_pitch / 2.0}] \
        w 30 l 30 nx 1 ny $count bconnect 1 tconnect 1 ccov 20
}
