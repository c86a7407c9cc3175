load mirror_n -force
source [file join [file dirname [info script]] draw.tcl]

# horizontal strap with a via down at each x: metal2 lands on metal1, metal3 on metal2
proc strap {layer y xs {width 0.5}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    hwire $layer $y $x1 $x2 $width
    foreach x $xs { if {$layer eq "metal2"} { via1 $x $y } else { via2 $x $y } }
}

# floorplan
set bottom_pitch 9.6
set top_pitch 3.6
set top_y 13.0
set ring_x 68.0
set ring_bottom -9.5
set ring_top 29.8
set edge 69.6

# placement, a dummy at each end of both rows
set bottom_row {dummy MB1 MB2 MBO0 MBO1 MBO2 MBO3 MBO3 MBO2 MBO1 MBO0 MB2 MB1 dummy}
set top_row {dummy MT2 MT1 MTO0 MTO1 MTO2 MTO3 MTO3 MTO2 MTO1 MTO0 MT1 MT2 dummy}

# gate lines under the bottom row
set nb_line -6.0
set vss_line -7.0
set nb1_line -8.0

# source straps over the top row, nb between two vss straps
set vss_low 6.8
set nb_strap 8.2
set vss_high 9.6
array set top_strap {MT1 11.0 MTO0 12.4 MTO1 13.8 MTO2 15.2 MTO3 16.6}

# drain straps over the bottom row
array set bottom_strap {MB1 -3.045 MBO0 -1.445 MBO1 0.155 MBO2 1.755 MBO3 3.355}

# output straps above the top row, the innermost pair lowest so no output crosses another's drain
array set output {MTO3 {SNK3 21.2 0.0} MTO2 {SNK2 22.7 3.6} MTO1 {SNK1 24.2 7.2} MTO0 {SNK0 25.7 10.8}}
set vss_track 27.2
set vdd_rail 28.4

# offsets in the row loops follow the contact columns and gate contact rows of the generated cells

# bottom row: w 10 l 4 units, gate contact below, sources down to the ring
for {set slot 0} {$slot < 14} {incr slot} {
    set role [lindex $bottom_row $slot]
    set x [expr {($slot - 6.5) * $bottom_pitch}]
    device B$slot sky130_fd_pr__nfet_01v8_lvt $x 0 w 10 l 4 nf 2 topc 0 botc 1 polycov 70 viagate 70 guard 0
    rect metal1 [expr {$x - 3.55}] -5.235 [expr {$x + 3.55}] -5.005
    foreach side {-4.29 4.29} {
        vwire metal1 [expr {$x + $side}] $ring_bottom -4.8 0.23
        via1 [expr {$x + $side}] $vss_line
    }
    switch $role {
        dummy {
            rect metal1 [expr {$x - 4.405}] -5.3 [expr {$x + 4.405}] -4.7
        }
        MB1 {
            vwire metal1 $x $nb1_line -5.1 0.3
            via1 $x $nb1_line
        }
        MB2 {
            vwire metal1 $x -5.1 -4.8 0.23
            vwire metal1 $x $nb_line -5.1 0.3
            via1 $x $nb_line
        }
        default {
            vwire metal1 $x $nb_line -5.1 0.3
            via1 $x $nb_line
        }
    }
    lappend drain($role) $x
}

foreach role {MB1 MBO0 MBO1 MBO2 MBO3} {
    strap metal2 $bottom_strap($role) $drain($role)
}
hwire metal2 $nb_line -43.4 43.4 0.4
hwire metal2 $vss_line -66.9 66.9 0.4
hwire metal2 $nb1_line -$edge 53.0 0.4

# top row: w 12.5 l 1 units, gate contact above, each on its own diffusion
# the middle column, the drain here, has metal1 over its top quarter only, which keeps the
# output node's coupling to NA and to the stack node low (the generator calls it the source)
for {set slot 0} {$slot < 14} {incr slot} {
    set role [lindex $top_row $slot]
    set x [expr {($slot - 6.5) * $top_pitch}]
    device T$slot sky130_fd_pr__nfet_01v8_lvt $x $top_y w 12.5 l 1 nf 2 topc 1 botc 0 viasrc -25 guard 0
    lappend source($role) [expr {$x - 1.29}] [expr {$x + 1.29}]
    switch -glob $role {
        dummy {
            rect metal1 [expr {$x - 1.405}] [expr {$top_y + 5.7}] [expr {$x + 1.405}] [expr {$top_y + 7.4}]
        }
        MT1 {
            vwire metal1 $x [expr {$top_y + 6.0}] [expr {$top_y + 6.3}] 0.23
        }
        MT2 {
            via1 $x [expr {$top_y + 5.5}]
            vwire metal2 $x [expr {$top_y + 5.34}] $vdd_rail 0.3
            via2 $x $vdd_rail
        }
        MTO* {
            via1 $x [expr {$top_y + 5.5}]
            vwire metal2 $x [expr {$top_y + 5.34}] [lindex $output($role) 1] 0.3
            lappend drain($role) $x
        }
    }
}

strap metal2 $vss_low [list -$ring_x {*}$source(dummy) $ring_x]
strap metal2 $vss_high [list -$ring_x {*}$source(dummy) $ring_x]
strap metal2 $nb_strap $source(MT2)
hwire metal2 $nb_strap 0 $edge 0.5
foreach role {MT1 MTO0 MTO1 MTO2 MTO3} {
    strap metal2 $top_strap($role) $source($role)
}

# na gate line, a vss shield above it, and its way out to the right
set na_y [expr {$top_y + 6.43}]
rect metal1 -21.205 [expr {$top_y + 6.255}] 21.205 [expr {$top_y + 6.6}]
hwire metal1 [expr {$top_y + 7.2}] -$ring_x $ring_x 0.4
via1 20.95 $na_y
hwire metal2 $na_y 20.79 $edge 0.4

# metal3 jumpers from the top-row sources down to the bottom-row drains
foreach {bottom top x} {MBO3 MTO3 0.0 MBO2 MTO2 -1.2 MBO1 MTO1 1.2 MBO0 MTO0 -2.4 MB1 MT1 2.4} {
    vwire metal3 $x $bottom_strap($bottom) $top_strap($top) 0.4
    via2 $x $bottom_strap($bottom)
    via2 $x $top_strap($top)
}
vwire metal3 -3.6 $nb_line $nb_strap 0.4
via2 -3.6 $nb_line
via2 -3.6 $nb_strap

# sink drain straps
strap metal3 21.2 $drain(MTO3) 0.3
strap metal3 22.7 $drain(MTO2) 0.3
strap metal3 24.2 $drain(MTO1) 0.3
strap metal3 25.7 $drain(MTO0) 0.3

# outputs leave upwards, over the vss track and the vdd rail
foreach role {MTO0 MTO1 MTO2 MTO3} {
    lassign $output($role) net y x
    via2 $x $y
    vwire metal2 $x $y [expr {$ring_top + 1.0}] 0.3
}
hwire metal3 $vss_track -23.6 23.6 0.4
foreach x {-23.4 23.4} {
    via1 $x [expr {$top_y + 7.2}]
    vwire metal2 $x [expr {$top_y + 7.2}] $vss_track 0.3
    via2 $x $vss_track
}
hwire metal3 $vdd_rail -20.0 20.0 0.6

# comparator tails on nb, drains out to the right
foreach {name x drain_y} {MTAIL0 30.0 17.0 MTAIL1 36.0 18.0} {
    device $name sky130_fd_pr__nfet_01v8_lvt $x [expr {$nb_strap + 5.12}] w 10 l 4 nf 1 topc 0 botc 1 polycov 70 viagate 70 guard 0
    via1 $x $nb_strap
    via1 [expr {$x - 2.145}] $vss_high
    via1 [expr {$x + 2.145}] $drain_y
    hwire metal2 $drain_y [expr {$x + 2.0}] $edge 0.4
}

# enable switches: men1 below with its gate up, men0 above with its gate down
set x 48.0
device MEN1 sky130_fd_pr__nfet_01v8 $x 11.5 w 1 l 0.5 nf 1 topc 1 botc 0 guard 0
device MEN0 sky130_fd_pr__nfet_01v8 $x 14.5 w 1 l 0.5 nf 1 topc 0 botc 1 guard 0
vwire metal1 [expr {$x + 0.395}] $nb_strap 11.0 0.23
via1 [expr {$x + 0.395}] $nb_strap
vwire metal1 [expr {$x - 0.395}] $vss_high 11.0 0.23
via1 [expr {$x - 0.395}] $vss_high
vwire metal1 [expr {$x + 0.395}] 15.0 $na_y 0.23
via1 [expr {$x + 0.395}] $na_y
vwire metal1 [expr {$x - 0.395}] 15.0 [expr {$top_y + 7.4}] 0.23
vwire metal1 $x 12.1 13.9 0.23
via1 $x 13.0
hwire metal2 13.0 [expr {$x - 0.16}] $edge 0.4

pring -$ring_x $ring_bottom $ring_x $ring_top

# tap between the rows keeps the top row within latch-up reach of a substrate tie
ptap -$ring_x 5.875 $ring_x 5.875

# ports in the schematic's order
pin VDD metal3 -19.5 $vdd_rail 1
pin VSS metal1 -$ring_x 0.0 2
pin ENB metal2 [expr {$edge - 0.2}] 13.0 3
pin NA metal2 [expr {$edge - 0.2}] $na_y 4
pin NB metal2 [expr {$edge - 0.2}] $nb_strap 5
pin NB1 metal2 [expr {0.2 - $edge}] $nb1_line 6
foreach role {MTO0 MTO1 MTO2 MTO3} index {7 8 9 10} {
    lassign $output($role) net y x
    pin $net metal2 $x [expr {$ring_top + 0.8}] $index
}
pin TAIL0 metal2 [expr {$edge - 0.2}] 17.0 11
pin TAIL1 metal2 [expr {$edge - 0.2}] 18.0 12

select top cell
gds write ../mirror_n.gds
quit -noprompt
