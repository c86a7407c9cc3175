load sense_res -force
source [file join [file dirname [info script]] draw.tcl]

# three 52 um bars of res_high_po_0p69 in one guard ring, the middle one in use and the outer
# two dummies with both ends on the ring; the sink resistor sits in an n-well on VDD
set bar_pitch 1.17
set bar_end 27.0
set snk_x 0
set src_x 10
set snk_ring 28.69
set src_ring 28.645

# metal1 onto one side of a guard ring, whose local interconnect the generator contacts
proc ring_strap {x1 x2 y} {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.36}]} {
        square mcon $x $y 0.085
    }
    hwire metal1 $y [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] 0.26
}

# bar end onto its own ring on local interconnect
proc to_ring {x end ring} {
    set sign [expr {$end > 0 ? 1 : -1}]
    rect li [expr {$x - 0.345}] [expr {$end + $sign * 0.9}] [expr {$x + 0.345}] [expr {$sign * ($ring + 0.085)}]
}

device rsnk sky130_fd_pr__res_high_po_0p69 $snk_x 0 w 0.69 l 52 nx 3 guard 1 n_guard 1
device rsrc sky130_fd_pr__res_high_po_0p69 $src_x 0 w 0.69 l 52 nx 3 guard 1

# dummies
foreach {centre ring} [list $snk_x $snk_ring $src_x $src_ring] {
    foreach side {-1 1} {
        set x [expr {$centre + $side * $bar_pitch}]
        to_ring $x $bar_end $ring
        to_ring $x -$bar_end $ring
    }
}

# sink resistor from vdd at the top to SENSE_SNK at the bottom
to_ring $snk_x $bar_end $snk_ring
ring_strap [expr {$snk_x - 1.7}] [expr {$snk_x + 1.7}] $snk_ring

# source resistor from SENSE_SRC at the top to vss at the bottom
to_ring $src_x -$bar_end $src_ring
ring_strap [expr {$src_x - 1.7}] [expr {$src_x + 1.7}] -$src_ring

# ports in the schematic's order
pin VDD metal1 $snk_x $snk_ring 1
pin VSS metal1 $src_x -$src_ring 2
pin SENSE_SNK metal1 $snk_x -$bar_end 3
pin SENSE_SRC metal1 $src_x $bar_end 4

select top cell
gds write ../sense_res.gds
quit -noprompt
