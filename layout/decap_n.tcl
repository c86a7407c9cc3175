load decap_n -force
source [file join [file dirname [info script]] draw.tcl]

# floorplan
set na_left 0.0
set nb_left $column_pitch
set right [expr {$nb_left + $column_width}]
set bottom [expr {-3 * $unit_pitch}]
set edge 4.0
set ring_y 1.6
set ring_gap 2.0

mim_column CNA 3 $na_left
mim_column CNB 1 $nb_left

# vss plate across both columns: joins the bottom plates, shields the lines' exits and meets the ring
rect metal3 [expr {-$ring_gap - 0.5}] -$bottom_plate_top [expr {$right + $ring_gap + 0.5}] $edge

# each line leaves on metal4 straight up from its top plate, over the vss plate
foreach left [list $na_left $nb_left] {
    vwire metal4 [expr {$left + $plate_middle}] [expr {-$top_plate_top - 1.0}] $edge 3.0
}

# substrate tie
set ring_left -$ring_gap
set ring_right [expr {$right + $ring_gap}]
pring $ring_left [expr {$bottom - $ring_gap}] $ring_right $ring_y
hwire metal2 $ring_y $ring_left $ring_right 0.4
for {set x [expr {$ring_left + 1.0}]} {$x < $ring_right - 0.5} {set x [expr {$x + 4.0}]} {
    via1 $x $ring_y
    via2 [expr {$x + 2.0}] $ring_y
}

# ports in the schematic's order
pin VSS metal3 [expr {$ring_left - 0.2}] [expr {$edge - 1.0}] 1
pin NA metal4 [expr {$na_left + $plate_middle}] [expr {$edge - 0.2}] 2
pin NB metal4 [expr {$nb_left + $plate_middle}] [expr {$edge - 0.2}] 3

select top cell
gds write ../decap_n.gds
quit -noprompt
