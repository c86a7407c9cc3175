load comparator_n -force
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] comparator_parts.tcl]

# floorplan
set top_y 11.0
set ring_left -1.5
set ring_right 50.0
set ring_bottom -4.0
set ring_top 15.0
set edge_left -2.5
set edge_right 51.0

# tracks below the nmos row
set track(INM) -2.0
set track(INP) -2.8
set track(gate_vdd) -2.0
set track(gate_second) -2.8

# tracks between the rows, the nmos row's below the pmos row's
set track(TAIL) 2.0
set track(stack) 2.0
set track(diode_low) 2.8
set track(VSS) 2.8
set track(first_low) 3.6
set track(OUT) 3.6
set track(second_low) 4.4
set track(diode_high) 6.6
set track(first_high) 7.4
set track(second_high) 8.2
set track(VDD) 9.0

# tracks above the pmos row
set track(gate_diode) 13.2
set track(gate_first) 14.0
set track(gate_out) 14.0

# input pair: w 2 l 1 units, a dummy at each end; drains face the middle
set order {dummy M1 M2 M2 M1 dummy}
array set joins {M1 {diode diode_low INP} M2 {first first_low INM}}
set slot 0
foreach role $order {
    set name P$slot
    mos $name sky130_fd_pr__nfet_01v8 [expr {1.5 + 2.2 * $slot}] 0 2 1
    if {$role eq "dummy"} {
        dummy $name
        vwire metal1 $centre_x($name) $ring_bottom $gate_y($name) 0.3
    } else {
        lassign $joins($role) drain drain_track gate_net
        set side [expr {$slot < 3 ? 1 : 0}]
        tie $name $side $drain $track($drain_track)
        tie $name [expr {1 - $side}] TAIL $track(TAIL)
        gate $name $gate_net $track($gate_net)
    }
    incr slot
}

# load row: w 1 l 4 units with the copy in the middle; neighbouring units share a side of
# their n-well rings, which sits on vdd
set order {dummy M3 M4 M5 M5 M4 M3 dummy}
array set joins {M3 {diode diode_high diode gate_diode} M4 {first first_high diode gate_diode}
    M5 {second second_high first gate_first}}
set pitch 5.43
set slot 0
foreach role $order {
    set name L$slot
    mos $name sky130_fd_pr__pfet_01v8_lvt [expr {2.715 + $pitch * $slot}] $top_y 1 4
    if {$role eq "dummy"} {
        dummy $name
        tie $name 0 VDD $track(VDD)
    } else {
        lassign $joins($role) drain drain_track gate_net gate_track
        set side [expr {$slot < 4 ? 1 : 0}]
        tie $name $side $drain $track($drain_track)
        tie $name [expr {1 - $side}] VDD $track(VDD)
        gate $name $gate_net $track($gate_track)
    }
    incr slot
}
for {set side 0} {$side <= 8} {incr side} {
    set x [expr {$side * $pitch}]
    vwire metal1 $x $track(VDD) [expr {$top_y - 1.0}] 0.23
    via1 $x $track(VDD)
    reach VDD $track(VDD) $x
}

# pull-down: two long devices in series, gates on vdd
mos M6 sky130_fd_pr__nfet_01v8 22.0 0 0.42 8
tie M6 0 second $track(second_low)
tie M6 1 stack $track(stack)
gate M6 VDD $track(gate_vdd)
mos M7 sky130_fd_pr__nfet_01v8 32.0 0 0.42 8
tie M7 0 stack $track(stack)
tie M7 1 VSS $track(VSS)
gate M7 VDD $track(gate_vdd)

# output inverter, one device over the other on a shared drain line
set out_x 47.0
mos M9 sky130_fd_pr__nfet_01v8 $out_x 0 0.42 0.15
mos M8 sky130_fd_pr__pfet_01v8 $out_x $top_y 0.84 0.15
tie M9 0 VSS $track(VSS)
tie M8 0 VDD $track(VDD)
set drain_x [lindex $column(M8) 1]
vwire metal1 $drain_x $far(M9) $far(M8) 0.23
via1 $drain_x $track(OUT)
reach OUT $track(OUT) $drain_x
gate M9 second $track(gate_second)
gate M8 second $track(gate_out)
foreach x [list [expr {$out_x - 0.79}] [expr {$out_x + 0.79}]] {
    vwire metal1 $x $track(VDD) [expr {$top_y - 0.9}] 0.23
    via1 $x $track(VDD)
    reach VDD $track(VDD) $x
}

# links between the rows and to the gate tracks
link diode 14.2 [list $track(diode_low) $track(diode_high) $track(gate_diode)]
link first 15.2 [list $track(first_low) $track(first_high) $track(gate_first)]
link second 41.0 [list $track(gate_second) $track(second_low) $track(second_high) $track(gate_out)]
link VDD 27.0 [list $track(gate_vdd) $track(VDD)]

# vss track onto the ring, ports out to the edges
via1 $ring_right $track(VSS)
reach VSS $track(VSS) $ring_right
foreach net {VDD INP INM TAIL} { reach $net $track($net) $edge_left }
reach OUT $track(OUT) $edge_right

# every track, as far as its points reach
foreach key [array names span] {
    lassign [split $key ,] net y
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}] [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}] 0.32
}

# one n-well over the pmos row, and the substrate ring around the block
rect nwell -0.3 [expr {$top_y - 1.42}] [expr {$out_x + 1.06}] [expr {$top_y + 1.42}]
pring $ring_left $ring_bottom $ring_right $ring_top

# ports in the schematic's order
pin VDD metal2 [expr {$edge_left + 0.2}] $track(VDD) 1
pin VSS metal1 $ring_left 6.0 2
pin INP metal2 [expr {$edge_left + 0.2}] $track(INP) 3
pin INM metal2 [expr {$edge_left + 0.2}] $track(INM) 4
pin TAIL metal2 [expr {$edge_left + 0.2}] $track(TAIL) 5
pin OUT metal2 [expr {$edge_right - 0.2}] $track(OUT) 6

select top cell
drc catchup
drc check
puts "drc count: [drc list count total]"
gds write ../comparator_n.gds
quit -noprompt
