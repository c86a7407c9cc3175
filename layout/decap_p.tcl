load decap_p -force
source [file join [file dirname [info script]] draw.tcl]

# floorplan: pa in two columns of three and two units, pb on the right
set pa_left 0.0
set pa_second [expr {$pa_left + $column_pitch}]
set pb_left [expr {$pa_second + $column_pitch}]
set right [expr {$pb_left + $column_width}]
set bottom [expr {-3 * $unit_pitch}]
set edge 4.0
set ring_y 1.6
set ring_gap 2.0

mim_column CPA0 3 $pa_left
mim_column CPA1 2 $pa_second
mim_column CPB 2 $pb_left

# vdd plate across the columns: joins the bottom plates and shields the lines' exits
rect metal3 [expr {-$ring_gap - 0.5}] -$bottom_plate_top [expr {$right + $ring_gap + 0.5}] $edge

# each column leaves on metal4 straight up from its top plate, the two pa columns joined over the vdd plate
foreach left [list $pa_left $pa_second $pb_left] {
    vwire metal4 [expr {$left + $plate_middle}] [expr {-$top_plate_top - 1.0}] $edge 3.0
}
hwire metal4 2.5 [expr {$pa_left + $plate_middle}] [expr {$pa_second + $plate_middle}] 2.0

# substrate tie
set ring_left -$ring_gap
set ring_right [expr {$right + $ring_gap}]
pring $ring_left [expr {$bottom - $ring_gap}] $ring_right $ring_y

# ports in the schematic's order
pin VDD metal3 [expr {$ring_left - 0.2}] [expr {$edge - 1.0}] 1
pin VSS metal1 $ring_left [expr {$bottom / 2.0}] 2
pin PA metal4 [expr {$pa_left + $plate_middle}] [expr {$edge - 0.2}] 3
pin PB metal4 [expr {$pb_left + $plate_middle}] [expr {$edge - 0.2}] 4

select top cell
gds write ../decap_p.gds
quit -noprompt
