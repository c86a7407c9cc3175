load comparator_p -force
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] comparator_parts.tcl]

# floorplan
set top_y 13.0
set ring_left -1.0
set ring_right 56.0
set ring_bottom -4.0
set ring_top 20.5
set edge_left -2.0
set edge_right 57.0

# tracks below the nmos row
set track(gate_diode) -2.0
set track(gate_first) -2.8
set track(gate_second) -2.8

# tracks between the rows, the nmos row's below the pmos row's
set track(VSS) 2.0
set track(diode_low) 2.8
set track(first_low) 3.6
set track(OUT) 3.6
set track(second_low) 4.4
set track(first_high) 5.8
set track(second_high) 5.8
set track(diode_high) 6.6
set track(stack) 6.6
set track(TAIL) 7.4
set track(VDD) 7.4

# tracks above the pmos row
set track(INM) 18.6
set track(gate_out) 18.6
set track(INP) 19.4

# load row: w 2 l 4 units with the copy in the middle, a dummy at each end; drains face the middle
set order {dummy M3 M4 M5 M5 M4 M3 dummy}
array set joins {M3 {diode diode_low diode gate_diode} M4 {first first_low diode gate_diode}
    M5 {second second_low first gate_first}}
set slot 0
foreach role $order {
    set name L$slot
    mos $name sky130_fd_pr__nfet_01v8_lvt [expr {2.5 + 5.0 * $slot}] 0 2 4
    if {$role eq "dummy"} {
        dummy $name
        vwire metal1 $centre_x($name) $ring_bottom $gate_y($name) 0.3
    } else {
        lassign $joins($role) drain drain_track gate_net gate_track
        set side [expr {$slot < 4 ? 1 : 0}]
        tie $name $side $drain $track($drain_track)
        tie $name [expr {1 - $side}] VSS $track(VSS)
        gate $name $gate_net $track($gate_track)
    }
    incr slot
}

# input pair: w 8 l 2 units in one n-well on TAIL, a dummy at each end; neighbouring units
# share a side of their well rings
set order {dummy M1 M2 M2 M1 dummy}
array set joins {M1 {diode diode_high INP} M2 {first first_high INM}}
set pitch 3.43
set slot 0
foreach role $order {
    set name P$slot
    mos $name sky130_fd_pr__pfet_01v8_lvt [expr {20.0 + ($slot - 2.5) * $pitch}] $top_y 8 2
    if {$role eq "dummy"} {
        dummy $name
        tie $name 0 TAIL $track(TAIL)
    } else {
        lassign $joins($role) drain drain_track gate_net
        set side [expr {$slot < 3 ? 1 : 0}]
        tie $name $side $drain $track($drain_track)
        tie $name [expr {1 - $side}] TAIL $track(TAIL)
        gate $name $gate_net $track($gate_net)
    }
    incr slot
}
for {set side 0} {$side <= 6} {incr side} {
    set x [expr {20.0 + ($side - 3) * $pitch}]
    vwire metal1 $x $track(TAIL) [expr {$top_y - 4.5}] 0.23
    via1 $x $track(TAIL)
    reach TAIL $track(TAIL) $x
}

# pull-up: two long devices in series in their own n-well on vdd, gates up to the ring
set vdd_well_left 32.52
mos M6 sky130_fd_pr__pfet_01v8_lvt 37.5 $top_y 0.42 8
mos M7 sky130_fd_pr__pfet_01v8_lvt 46.93 $top_y 0.42 8
tie M6 0 second $track(second_high)
tie M6 1 stack $track(stack)
tie M7 0 stack $track(stack)
tie M7 1 VDD $track(VDD)
foreach name {M6 M7} { vwire metal1 $centre_x($name) $gate_y($name) $ring_top 0.23 }

# output inverter, one device over the other on a shared drain line
set out_x 53.6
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

# well rings of the vdd devices
foreach x [list 32.785 42.215 51.645 [expr {$out_x - 0.79}] [expr {$out_x + 0.79}]] {
    vwire metal1 $x $track(VDD) [expr {$top_y - 0.7}] 0.23
    via1 $x $track(VDD)
    reach VDD $track(VDD) $x
}

# links between the rows and to the gate tracks
link diode 13.5 [list $track(gate_diode) $track(diode_low) $track(diode_high)]
link first 26.5 [list $track(gate_first) $track(first_low) $track(first_high)]
link second 31.5 [list $track(gate_second) $track(second_low) $track(second_high) $track(gate_out)]

# vss track onto the ring, ports out to the edges
foreach x [list $ring_left $ring_right] {
    via1 $x $track(VSS)
    reach VSS $track(VSS) $x
}
foreach net {INP INM TAIL} { reach $net $track($net) $edge_left }
foreach net {VDD OUT} { reach $net $track($net) $edge_right }

# every track, as far as its points reach
foreach key [array names span] {
    lassign [split $key ,] net y
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}] [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}] 0.32
}

# one n-well over the vdd devices, and the substrate ring around the block
rect nwell $vdd_well_left [expr {$top_y - 1.34}] [expr {$out_x + 1.06}] [expr {$top_y + 1.34}]
pring $ring_left $ring_bottom $ring_right $ring_top

# ports in the schematic's order
pin VDD metal2 [expr {$edge_right - 0.2}] $track(VDD) 1
pin VSS metal1 $ring_left 10.0 2
pin INP metal2 [expr {$edge_left + 0.2}] $track(INP) 3
pin INM metal2 [expr {$edge_left + 0.2}] $track(INM) 4
pin TAIL metal2 [expr {$edge_left + 0.2}] $track(TAIL) 5
pin OUT metal2 [expr {$edge_right - 0.2}] $track(OUT) 6

select top cell
drc catchup
drc check
puts "drc count: [drc list count total]"
gds write ../comparator_p.gds
quit -noprompt
