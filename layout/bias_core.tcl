load bias_core -force
source [file join [file dirname [info script]] draw.tcl]

# transistor with its gate contacts on one side; records its contact columns and gate line
# the generator shifts the diffusion away from the gate contacts, by 0.155 um (nmos) or 0.18 um (pmos)
proc mos {name model x y w l nf side} {
    global column gate_y face
    set sign [expr {$side eq "top" ? 1 : -1}]
    set contacts [expr {$sign > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {[string match *pfet* $model]} {
        device $name $model $x $y w $w l $l nf $nf guard 1 {*}$contacts viagl 100 viagr 100
        lassign {0.18 0.32} shift reach
    } else {
        device $name $model $x $y w $w l $l nf $nf guard 0 {*}$contacts
        lassign {0.155 0.275} shift reach
    }
    set pitch [expr {$l + 0.29}]
    set column($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend column($name) [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set centre [expr {$y - $sign * $shift}]
    set face($name) [list $centre [expr {$centre + $sign * $w / 2.0}] $sign]
    set gate_y($name) [expr {$centre + $sign * ($w / 2.0 + $reach)}]
    if {$nf > 1} {
        hwire metal1 $gate_y($name) [expr {[lindex $column($name) 0] + 0.165}] [expr {[lindex $column($name) end] - 0.165}] 0.23
    }
}

proc col {name k} { return [lindex $::column($name) $k] }

# metal2 straps: each call adds a point that the strap of that net at that height must reach
proc reach {net y x} { lappend ::span($net,[format %.3f $y]) $x }

proc tie {name k net y} {
    via1 [col $name $k] $y
    reach $net $y [col $name $k]
}

# gate line out of the device by lift, through via1 onto a strap
proc gate {name net lift} {
    lassign $::face($name) centre edge sign
    set x [expr {([col $name 0] + [col $name 1]) / 2.0}]
    set y [expr {$::gate_y($name) + $sign * $lift}]
    vwire metal1 $x $::gate_y($name) $y 0.23
    via1 $x $y
    reach $net $y $x
}

# dummy: columns and gate joined on metal1 at the gate side, then onto the rail strap
proc dummy {name rail y} {
    lassign $::face($name) centre edge sign
    set y1 [expr {$edge - $sign * 0.4}]
    set y2 [expr {$::gate_y($name) + $sign * 0.115}]
    rect metal1 [expr {[col $name 0] - 0.115}] $y1 [expr {[col $name end] + 0.115}] $y2
    tie $name 0 $rail $y
}

# metal3 between two straps of one net
proc rise {net x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire metal3 $x $y1 $y2 0.4
    reach $net $y1 $x
    reach $net $y2 $x
}

# left-hand buses on metal3, one per net shared with the start-up and enable devices
array set bus {ngate -15.0 ncasc -13.8 PG -12.6 pcasc -11.4 kick -10.2 ENB -9.0 EN -7.8}
proc onto_bus {net y {x ""}} {
    set b $::bus($net)
    via2 $b $y
    if {$x ne ""} { hwire metal2 $y [expr {min($x, $b) - 0.2}] [expr {max($x, $b) + 0.2}] 0.4 }
    reach $net $y $b
    lappend ::bus_y($net) $y
}

# floorplan
set n1_y 0.0
set n2_y 24.0
set p2b_y 50.5
set p2a_y 75.5
set p1_y 100.0
set ring_left -26.0
set ring_right 59.0
set ring_bottom -12.0
set ring_top 36.0
set middle_tap 12.0
set vdd_rail 113.6
set bottom_edge -16.0
set top_edge 114.6

# n1: m1 amid the four m2 units, the n feed in two halves outside them, dummies at both
# ends, then the quarter device; every unit in the same orientation
set track(RREF) -4.0
set track(nb) -2.8
set track(na) -1.6
set track(nf) -0.4
set track(nm) 0.8
set track(n1_vss) 2.0
set n1_gate 10.62
array set n1_role {DN0 dummy MFNA feed M2A m2 M2B m2 M1 m1 M2C m2 M2D m2 MFNB feed DN8 dummy}
set slot 0
foreach name {DN0 MFNA M2A M2B M1 M2C M2D MFNB DN8} {
    set fingers [expr {$n1_role($name) eq "feed" ? 1 : 2}]
    mos $name sky130_fd_pr__nfet_01v8_lvt [expr {3.0 + 5.8 * $slot}] $n1_y 20 2 $fingers top
    switch $n1_role($name) {
        dummy { dummy $name VSS $track(n1_vss) }
        m2 {
            tie $name 0 RREF $track(RREF)
            tie $name 2 RREF $track(RREF)
            tie $name 1 nb $track(nb)
            gate $name ngate 0.5
        }
        m1 {
            tie $name 0 VSS $track(n1_vss)
            tie $name 2 VSS $track(n1_vss)
            tie $name 1 na $track(na)
            gate $name ngate 0.5
        }
        feed {
            tie $name 0 VSS $track(n1_vss)
            tie $name 1 nf $track(nf)
            gate $name ngate 0.5
        }
    }
    incr slot
}
mos MN3 sky130_fd_pr__nfet_01v8_lvt 55.2 $n1_y 10 2 1 top
tie MN3 0 VSS $track(n1_vss)
tie MN3 1 nm $track(nm)
gate MN3 ngate [expr {$n1_gate - $gate_y(MN3)}]

# n2: cascodes over their devices, gates below
set track(n2_na) 16.0
set track(n2_nb) 17.2
set track(n2_nf) 18.4
set track(n2_nm) 19.6
set track(n2_ngate) 28.0
set track(n2_pg) 29.2
set track(NFEED) 30.4
set track(n2_pcasc) 31.6
set n2_gate 13.38
foreach {name x source drain} {MC1 7.5 na ngate MC2 19.5 nb PG MFNC 31.5 nf NFEED} {
    mos $name sky130_fd_pr__nfet_01v8_lvt $x $n2_y 20 2 4 bottom
    foreach k {0 2 4} { tie $name $k $source $track(n2_$source) }
    set key [expr {$drain eq "NFEED" ? "NFEED" : "n2_[string tolower $drain]"}]
    foreach k {1 3} { tie $name $k $drain $track($key) }
    gate $name ncasc 0.5
}
mos MNC3 sky130_fd_pr__nfet_01v8_lvt 39.5 $n2_y 20 2 1 bottom
tie MNC3 0 nm $track(n2_nm)
tie MNC3 1 pcasc $track(n2_pcasc)
gate MNC3 ncasc 0.5

# ncasc diode: drain onto its gate contact, source up to the ring
mos MBN sky130_fd_pr__nfet_01v8_lvt 45.0 $n2_y 2 4 1 bottom
gate MBN ncasc [expr {$gate_y(MBN) - $n2_gate}]
rect metal1 46.75 [expr {$gate_y(MBN) - 0.115}] 47.26 [expr {[lindex $face(MBN) 1] + 0.15}]
vwire metal1 [col MBN 0] [lindex $face(MBN) 0] $ring_top 0.23

# links between the nmos rows
rise na 11.0 $track(na) $track(n2_na)
rise nb 17.5 $track(nb) $track(n2_nb)
rise nf 37.0 $track(nf) $track(n2_nf)
rise nm 45.5 $track(nm) $track(n2_nm)

# pmos cascodes in two rows under the matched row, gates below; 20 um fingers keep every
# diffusion within latch-up reach of its guard ring
set track(p2b_vdd) 50.68
set track(p2b_pf) 52.5
set track(p2b_pn) 53.7
set track(PFEED) 47.5
set track(p2b_ncasc) 46.3
set p2b_gate 39.86
set track(p2a_vdd) 75.68
set track(p2a_pa) 77.5
set track(p2a_pb) 78.7
set track(p2a_ngate) 72.5
set track(p2a_pg) 71.3
set p2a_gate 64.86
foreach {name row x nf source drain} {MFPC p2b 35.5 16 pf PFEED MPC3 p2b 81.0 4 pn ncasc MPC1 p2a 35.5 16 pa ngate MPC2 p2a 106.3 16 pb PG} {
    mos $name sky130_fd_pr__pfet_01v8_lvt $x [set ${row}_y] 20 4 $nf bottom
    set key [expr {$drain eq "PFEED" ? "PFEED" : "${row}_[string tolower $drain]"}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { tie $name $k $drain $track($key) } else { tie $name $k $source $track(${row}_$source) }
    }
    set ring [expr {$nf * 4.29 / 2 + 0.57}]
    foreach side {-1 1} {
        via1 [expr {$x + $side * $ring}] $track(${row}_vdd)
        reach VDD $track(${row}_vdd) [expr {$x + $side * $ring}]
    }
    gate $name pcasc 0.5
}

# pcasc diode: drain onto its gate contact, source onto its well ring
set x 92.7
mos MBP sky130_fd_pr__pfet_01v8_lvt $x $p2b_y 1.6 1 1 bottom
gate MBP pcasc [expr {$gate_y(MBP) - $p2b_gate}]
rect metal1 [expr {$x + 0.2}] [expr {$gate_y(MBP) - 0.115}] [expr {$x + 0.76}] [expr {[lindex $face(MBP) 1] + 0.15}]
rect metal1 [expr {$x - 1.33}] [expr {$track(p2b_vdd) - 0.2}] [expr {[col MBP 0] + 0.115}] [expr {$track(p2b_vdd) + 0.2}]
foreach side {-1.215 1.215} {
    via1 [expr {$x + $side}] $track(p2b_vdd)
    reach VDD $track(p2b_vdd) [expr {$x + $side}]
}

# p1: the matched pmos row, every unit on vdd, gates above
set track(p1_vdd) 99.82
set track(p1_pa) 102.0
set track(p1_pb) 103.2
set track(p1_pf) 104.4
set track(p1_pn) 105.6
set pg1_line 110.64
set pg_line 111.44
set p1_x 23.6
set units {dummy A B C A B C P C B A C B A dummy}
array set unit_net {A pa B pb C pf P pn}
array set count {A 0 B 0 C 0}
set names(A) {MP1A MP1B MP1C MP1D}
set names(B) {MP2A MP2B MP2C MP2D}
set names(C) {MFP1 MFP2 MFP3 MFP4}
set slot 0
foreach kind $units {
    set x [expr {$p1_x + 6.8 * $slot}]
    switch $kind {
        dummy { set name DP$slot }
        P { set name MP3 }
        default {
            set name [lindex $names($kind) $count($kind)]
            incr count($kind)
        }
    }
    mos $name sky130_fd_pr__pfet_01v8_lvt $x $p1_y 20 2 2 top
    foreach side {-2.86 2.86} {
        via1 [expr {$x + $side}] $track(p1_vdd)
        reach VDD $track(p1_vdd) [expr {$x + $side}]
    }
    if {$kind eq "dummy"} {
        dummy $name VDD $track(p1_vdd)
    } else {
        tie $name 0 VDD $track(p1_vdd)
        tie $name 2 VDD $track(p1_vdd)
        tie $name 1 $unit_net($kind) $track(p1_$unit_net($kind))
        if {$kind eq "B"} { gate $name PG [expr {$pg_line - $gate_y($name)}] } else { gate $name PG1 0.5 }
    }
    incr slot
}

# links between the pmos rows
rise pa 40.5 $track(p2a_pa) $track(p1_pa)
rise pb 95.0 $track(p2a_pb) $track(p1_pb)
rise pf 60.0 $track(p2b_pf) $track(p1_pf)
rise pn 87.5 $track(p2b_pn) $track(p1_pn)

# vdd rail along the top, fed from every pmos row
hwire metal2 $vdd_rail -28.5 142.0 0.6
foreach {x y} [list 21.5 $track(p1_vdd) 121.0 $track(p1_vdd) 138.0 $track(p2a_vdd) 2.5 $track(p2b_vdd)] {
    via2 $x $y
    via2 $x $vdd_rail
    vwire metal3 $x $y $vdd_rail 0.4
    reach VDD $y $x
}

# a start-up or enable switch left of the rows: source along metal1 to its rail at rail_x,
# drain and gate out to their buses
proc switch_device {name model y w l drain gate_net rail_x} {
    global x_small face gate_y
    mos $name $model $x_small $y $w $l 1 top
    set centre [lindex $face($name) 0]
    hwire metal1 $centre $rail_x [col $name 0] 0.23
    via1 [col $name 1] $centre
    onto_bus $drain $centre [col $name 1]
    set gy [expr {$gate_y($name) + 0.5}]
    vwire metal1 $x_small $gate_y($name) $gy 0.23
    via1 $x_small $gy
    onto_bus $gate_net $gy $x_small
}

# start-up and enable nmos, stacked left of the rows: source on the ring, drain and gate out to the buses
set x_small -21.0
foreach {name model w l y drain gate_net} {
    MSS sky130_fd_pr__nfet_01v8_lvt 10 1 -4.0 kick ngate
    MEN1 sky130_fd_pr__nfet_01v8 1 0.15 3.0 ngate ENB
    MEN2 sky130_fd_pr__nfet_01v8 1 0.15 6.0 ncasc ENB
    MIN sky130_fd_pr__nfet_01v8 1 0.15 16.0 ENB EN
    MSR sky130_fd_pr__nfet_01v8 0.42 0.15 19.0 kick ENB
    MSK1 sky130_fd_pr__nfet_01v8 1 1 22.0 PG kick
    MSK2 sky130_fd_pr__nfet_01v8 1 1 25.0 pcasc kick
} {
    switch_device $name $model $y $w $l $drain $gate_net $ring_left
}

# start-up and enable pmos beside the pmos rows, sources onto a vdd bar
set vdd_bar -28.0
foreach {name w l y drain gate_net} {
    MEP1 1 0.15 90.0 PG EN
    MEP2 1 0.15 94.0 pcasc EN
    MIP 2 0.15 98.0 ENB EN
    MSU 0.5 10 102.0 kick ENB
} {
    switch_device $name sky130_fd_pr__pfet_01v8 $y $w $l $drain $gate_net $vdd_bar
}
vwire metal1 $vdd_bar 89.0 $vdd_rail 0.3
via1 $vdd_bar $vdd_rail

# row straps that meet the buses
onto_bus ngate $n1_gate
onto_bus ncasc $n2_gate
onto_bus ngate $track(n2_ngate)
onto_bus PG $track(n2_pg)
onto_bus pcasc $track(n2_pcasc)
onto_bus pcasc $p2b_gate
onto_bus ncasc $track(p2b_ncasc)
onto_bus pcasc $p2a_gate
onto_bus PG $track(p2a_pg)
onto_bus ngate $track(p2a_ngate)
onto_bus PG $pg_line

# enable lines run down to the bottom edge for their pins
lappend bus_y(EN) $bottom_edge
lappend bus_y(ENB) $bottom_edge
foreach net [array names bus] {
    vwire metal3 $bus($net) [tcl::mathfunc::min {*}$bus_y($net)] [tcl::mathfunc::max {*}$bus_y($net)] 0.4
}

# pg decoupling: 2 x 2 mim cells right of the nmos rows, bottom plates on vdd
set mim_x 87.0
set mim_y 10.0
# top plate contacts over the middle fifth of each cell, as in the decap columns, so that
# the metal4 over the bottom plate adds no wire capacitance to the device
device C1 sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w 22.5 l 22.5 nx 2 ny 2 ccov 20
# the generator joins each column of cells: top plates on metal4 strips, bottom plates
# through via3 onto metal4 strips at the right of each column; the two columns are joined here
set top_bar [expr {$mim_y + 25.5}]
set bottom_bar [expr {$mim_y - 25.5}]
foreach x [list [expr {$mim_x - 13.5}] [expr {$mim_x + 12.0}]] {
    vwire metal4 $x [expr {$mim_y + 23.0}] $top_bar 1.0
}
hwire metal4 $top_bar [expr {$mim_x - 17.5}] [expr {$mim_x + 14.0}] 0.6
foreach x [list [expr {$mim_x - 0.86}] [expr {$mim_x + 24.7}]] {
    vwire metal4 $x $bottom_bar [expr {$mim_y - 23.0}] 0.52
}
hwire metal4 $bottom_bar [expr {$mim_x - 1.12}] [expr {$mim_x + 24.96}] 0.6

# top plates up to pg, bottom plates up to vdd
set pg_x 100.5
vwire metal4 $pg_x $top_bar $track(p2a_pg) 0.6
via3 $pg_x $track(p2a_pg)
via2 $pg_x $track(p2a_pg)
reach PG $track(p2a_pg) $pg_x
set vdd_x [expr {$mim_x + 24.7}]
vwire metal4 $vdd_x [expr {$mim_y + 23.0}] $track(p2a_vdd) 0.52
via3 $vdd_x $track(p2a_vdd)
via2 $vdd_x $track(p2a_vdd)
reach VDD $track(p2a_vdd) $vdd_x

# ports that leave at the edges
set rref_x 23.3
via2 $rref_x $track(RREF)
vwire metal3 $rref_x $bottom_edge $track(RREF) 0.4
reach RREF $track(RREF) $rref_x
set nfeed_x 53.5
via2 $nfeed_x $track(NFEED)
vwire metal3 $nfeed_x $bottom_edge $track(NFEED) 0.4
reach NFEED $track(NFEED) $nfeed_x
set pfeed_x 5.0
via2 $pfeed_x $track(PFEED)
vwire metal3 $pfeed_x $track(PFEED) $top_edge 0.4
reach PFEED $track(PFEED) $pfeed_x

# vss strap of the lower row onto the ring
via1 $ring_right $track(n1_vss)
reach VSS $track(n1_vss) $ring_right

# every strap, as far as its points reach
foreach key [array names span] {
    lassign [split $key ,] net y
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}] [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}] 0.4
}

# substrate: ring around the nmos, a tap between the rows; one n-well over every pmos
pring $ring_left $ring_bottom $ring_right $ring_top
ptap 0.0 $middle_tap $ring_right $middle_tap
rect nwell -29.5 37.5 142.0 112.6

# ports in the schematic's order
pin VDD metal2 0.0 $vdd_rail 1
pin VSS metal1 0.0 $ring_bottom 2
pin EN metal3 $bus(EN) [expr {$bottom_edge + 0.2}] 3
pin RREF metal3 $rref_x [expr {$bottom_edge + 0.2}] 4
pin PFEED metal3 $pfeed_x [expr {$top_edge - 0.2}] 5
pin NFEED metal3 $nfeed_x [expr {$bottom_edge + 0.2}] 6
pin ENB metal3 $bus(ENB) [expr {$bottom_edge + 0.2}] 7
pin PG metal3 $bus(PG) $pg_line 8
pin PG1 metal2 [expr {$p1_x + 6.8 - 1.145}] $pg1_line 9

select top cell
gds write ../bias_core.gds
quit -noprompt
