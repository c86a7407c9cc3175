load control_filter -force
source [file join [file dirname [info script]] draw.tcl]

# one row of 9 um bars of res_high_po_0p35 in one guard ring, a dummy at each end with both
# ends on the ring; each control enters at the top of its bar and leaves at the bottom
set controls {}
foreach group {LANE PADG SENSEG} {
    for {set k 0} {$k < 8} {incr k} { lappend controls $group$k }
}
lappend controls SNSPAD_SNK SNSPAD_SRC
set bars [expr {[llength $controls] + 2}]
set bar_pitch 0.83
set bar_end 5.5
set ring 7.19

proc bar_x {k} { expr {($k - ($::bars - 1) / 2.0) * $::bar_pitch} }

# bar end onto the ring on local interconnect
proc to_ring {x end} {
    set sign [expr {$end > 0 ? 1 : -1}]
    rect li [expr {$x - 0.17}] [expr {$end + $sign * 0.9}] [expr {$x + 0.17}] [expr {$sign * ($::ring + 0.085)}]
}

device rbars sky130_fd_pr__res_high_po_0p35 0 0 w 0.35 l 9 nx $bars guard 1

# dummies
foreach k [list 0 [expr {$bars - 1}]] {
    to_ring [bar_x $k] $bar_end
    to_ring [bar_x $k] -$bar_end
}

# vss on metal1 along the bottom side of the ring, clear of the dummies' straps
set left [bar_x 2]
set right [bar_x [expr {$bars - 3}]]
for {set x $left} {$x <= $right} {set x [expr {$x + 0.36}]} {
    square mcon $x -$ring 0.085
}
hwire metal1 -$ring [expr {$left - 0.145}] [expr {$right + 0.145}] 0.26

# ports in the schematic's order
pin VSS metal1 0 -$ring 1
set index 2
set k 1
foreach name $controls {
    pin $name metal1 [bar_x $k] $bar_end $index 0.07
    incr index
    incr k
}
set k 1
foreach name $controls {
    pin ${name}_SLOW metal1 [bar_x $k] -$bar_end $index 0.07
    incr index
    incr k
}

select top cell
gds write ../control_filter.gds
quit -noprompt
