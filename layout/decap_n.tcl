load decap_n -force
source [file join [file dirname [info script]] draw.tcl]

# unit geometry as the kit's generator draws it, from the left edge of a column
set unit_pitch 31.6
set column_width 31.86
set column_pitch 33.06
set plate_middle 15.2
set bottom_plate_top 0.6
set top_plate_top 0.795

# one generated array a line, tops level at y = 0, so both lines leave upwards
# the top plate contacts cover the middle fifth of each unit only, because Magic counts the
# metal4 over the bottom plate as wire capacitance through the MIM (84 aF/um2, 4 % of the
# device with full cover), where the MIM's own top plate screens it
proc column {name count left} {
    global unit_pitch column_width
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$left + $column_width / 2.0}] [expr {-$count * $unit_pitch / 2.0}] \
        w 30 l 30 nx 1 ny $count bconnect 1 tconnect 1 ccov 20
}

# floorplan
set na_left 0.0
set nb_left $column_pitch
set right [expr {$nb_left + $column_width}]
set bottom [expr {-3 * $unit_pitch}]
set edge 4.0
set ring_y 1.6
set ring_gap 2.0

column CNA 3 $na_left
column CNB 1 $nb_left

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
