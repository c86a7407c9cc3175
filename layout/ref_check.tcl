load ref_check -force
source [file join [file dirname [info script]] draw.tcl]

# kit transistor in its own guard ring, gate contacts on one side; records its contact
# columns, gate line, diffusion middle and ring sides
# the diffusion sits off the cell's centre, away from the gate contacts, by 0.155 um (nmos) or 0.18 um (pmos)
proc mos {name model x y w l nf side} {
    global column gate_y middle ring place_y
    set sign [expr {$side eq "top" ? 1 : -1}]
    set contacts [expr {$sign > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device $name $model $x $y w $w l $l nf $nf guard 1 {*}$contacts viagl 100 viagr 100
    if {[string match *pfet* $model]} {
        lassign {0.18 0.32} shift reach
    } else {
        lassign {0.155 0.275} shift reach
    }
    set pitch [expr {$l + 0.29}]
    set column($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend column($name) [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set middle($name) [expr {$y - $sign * $shift}]
    set gate_y($name) [expr {$middle($name) + $sign * ($w / 2.0 + $reach)}]
    set half [expr {$nf * $pitch / 2.0 + 0.57}]
    set ring($name) [list [expr {$x - $half}] [expr {$x + $half}]]
    set place_y($name) $y
    if {$nf > 1} {
        hwire metal1 $gate_y($name) [expr {[lindex $column($name) 0] + 0.165}] [expr {[lindex $column($name) end] - 0.165}] 0.23
    }
}

# half width of a generated ring, for placing cells side by side
proc ring_half {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}] }

proc col {name k} { return [lindex $::column($name) $k] }

# metal2 tracks: each call adds a point that the track of that net at that height must reach
proc reach {net y x} { lappend ::span($net,[format %.3f $y]) $x }

# contact column k out on metal1 to a track
proc tie {name k net y} {
    set x [col $name $k]
    vwire metal1 $x $::middle($name) $y 0.23
    via1 $x $y
    reach $net $y $x
}

# contact column k onto a track that runs over the device
proc strap_tie {name k net y} {
    via1 [col $name $k] $y
    reach $net $y [col $name $k]
}

proc gate {name net y} {
    set x [expr {([col $name 0] + [col $name 1]) / 2.0}]
    vwire metal1 $x $::gate_y($name) $y 0.23
    via1 $x $y
    reach $net $y $x
}

# both ring sides out on metal1 to a track
proc ring_tie {name net y} {
    foreach x $::ring($name) {
        vwire metal1 $x $::place_y($name) $y 0.23
        via1 $x $y
        reach $net $y $x
    }
}

# dummy: columns and gate joined on metal1 at the gate side
proc dummy {name} {
    set sign [expr {$::gate_y($name) > $::middle($name) ? 1 : -1}]
    set edge [expr {$::gate_y($name) - $sign * 0.6}]
    rect metal1 [expr {[col $name 0] - 0.115}] $edge [expr {[col $name end] + 0.115}] [expr {$::gate_y($name) + $sign * 0.115}]
}

# one row of devices, rings 1 um apart: columns alternate between source and drain, the source
# first, unless the entry lists the net of every column; sources and drains go out on the far
# side of the gate, the ring to the rail
proc row {devices y side sd_channel gate_channel rail} {
    global track ring
    set left 0.0
    foreach device $devices {
        lassign $device name model w l nf gate_net source drain
        set nets [lrange $device 6 end]
        set x [expr {$left + [ring_half $l $nf]}]
        mos $name $model $x $y $w $l $nf $side
        set left [expr {[lindex $ring($name) 1] + 1.0}]
        ring_tie $name $rail $track($sd_channel,$rail)
        if {$gate_net eq "dummy"} {
            dummy $name
            tie $name 0 $rail $track($sd_channel,$rail)
            continue
        }
        for {set k 0} {$k <= $nf} {incr k} {
            if {[llength $nets] > 2} {
                set net [lindex $nets $k]
            } else {
                set net [expr {$k % 2 ? $drain : $source}]
            }
            tie $name $k $net $track($sd_channel,$net)
        }
        gate $name $gate_net $track($gate_channel,$gate_net)
    }
    return $left
}

# tracks of one channel, from y upwards at a 0.8 um pitch
proc tracks {name y nets} {
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + 0.8}]
    }
}

set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8

# floorplan, rows from the resistor at the bottom to the matched pmos row at the top
set resistor_y 0.0
set bias_y 9.0
set logic_n_y 28.5
set logic_p_y 58.1
set matched_y 71.5
set ring_left -19.2
set ring_bottom -3.2
set ring_top 77.9
set top_edge 79.2

# metal3 buses left of the rows, one per net that spans channels or leaves the block
set bus_x -1.5
foreach net {pref nref lower dip clear under within copy enb EN PG kick over pass fail REF_OK rtop VDD VSS} {
    set bus($net) $bus_x
    set bus_x [expr {$bus_x - 0.9}]
}

# channels; the row above a channel reaches its upper tracks, the row below its lower ones
tracks top 73.5 {VDD nref pref lower within}
tracks gate_a 69.4 {pref}
tracks gate_b 60.6 {enb EN PG within under over pass fail nref pref clear}
tracks sd_b 43.7 {REF_OK fail pass nor2 nor1 over copy under pref enb kick stack VDD tap lower dip clear}
tracks sd_n 32.5 {VSS copy under within pref kick enb nref over pass fail REF_OK dip clear}
tracks gate_n 16.4 {copy under enb kick EN within over pass fail dip clear}
tracks gate_e 15.6 {nref}

# matched pmos row on pref: fingers of w 1 l 4 on three diffusions, a dummy at each end, each
# diffusion in its own ring on vdd. MPA and MPB alternate in the middle one and the outer two
# carry MUP and MWP as mirror images, so every device centres on MPB within half a finger;
# the odd finger counts take the drain columns at the diffusions' ends
set outer {within VDD within VDD within VDD within VDD within VDD within VDD within VDD within VDD lower VDD within VDD lower VDD}
set middle_strip {nref VDD pref VDD nref VDD pref VDD nref VDD pref}
set matched [list \
    [list DPA $P 1 4 1 dummy] \
    [list MLEFT $P 1 4 [expr {[llength $outer] - 1}] pref {*}$outer] \
    [list MMIDDLE $P 1 4 [expr {[llength $middle_strip] - 1}] pref {*}$middle_strip] \
    [list MRIGHT $P 1 4 [expr {[llength $outer] - 1}] pref {*}[lreverse $outer]] \
    [list DPB $P 1 4 1 dummy]]
set right [expr {[row $matched $matched_y bottom top gate_a VDD] - 1.0}]

# start-up, enable, copy, hold and output pmos
set logic_p [list \
    [list MSU $P 0.42 8 1 enb VDD stack] \
    [list MSV $P 0.42 8 1 enb stack kick] \
    [list MEP $P 0.42 0.15 1 EN VDD pref] \
    [list MUD $P 0.42 0.15 1 EN VDD dip] \
    [list MIP $P 0.42 0.5 1 EN VDD enb] \
    [list MCP $PL 2 2 5 PG VDD tap] \
    [list MCS $P 1 0.5 1 enb tap copy] \
    [list MUK $PL 2 0.5 1 nref lower dip] \
    [list MHP $P 1 4 1 pref VDD clear] \
    [list MHC $P 2 4 2 clear VDD VDD] \
    [list MLP $P 0.42 0.5 1 clear VDD under] \
    [list MOP $P 0.42 0.5 1 within VDD over] \
    [list MNP1 $P 0.84 0.5 1 under VDD nor1] \
    [list MNP2 $P 0.84 0.5 1 over nor1 nor2] \
    [list MNP3 $P 0.84 0.5 1 enb nor2 pass] \
    [list MFP $P 0.42 0.5 1 pass VDD fail] \
    [list MQP $P 1 0.5 1 fail VDD REF_OK]]
row $logic_p $logic_p_y top sd_b gate_b VDD

# the copies of the core current with a dummy at each end, then hold, start-up, enable and
# output nmos
set logic_n [list \
    [list DNA $N 1 4 1 dummy] \
    [list MCN $N 4 4 1 copy VSS copy] \
    [list MUN $N 4 4 1 copy VSS dip] \
    [list MWN $N 4 4 1 copy VSS within] \
    [list DNB $N 1 4 1 dummy] \
    [list MHN $N 0.42 0.5 1 dip VSS clear] \
    [list MLN $N 0.42 0.5 1 clear VSS under] \
    [list MCD $N 0.42 0.5 1 enb VSS copy] \
    [list MSK $N 0.42 1 1 kick VSS pref] \
    [list MSR $N 0.42 0.15 1 enb VSS kick] \
    [list MIN $N 0.42 0.5 1 EN VSS enb] \
    [list MEN $N 0.42 0.15 1 enb VSS nref] \
    [list MWD $N 0.42 0.15 1 enb VSS within] \
    [list MON $N 0.42 0.5 1 within VSS over] \
    [list MNN1 $N 0.42 0.5 1 under VSS pass] \
    [list MNN2 $N 0.42 0.5 1 over VSS pass] \
    [list MNN3 $N 0.42 0.5 1 enb VSS pass] \
    [list MFN $N 0.42 0.5 1 pass VSS fail] \
    [list MQN $N 0.5 0.5 1 fail VSS REF_OK]]
row $logic_n $logic_n_y bottom sd_n gate_n VSS

# reference nmos, w 10 l 2 fingers: mra between the two halves of mrb, then mss, a dummy at
# each end; tracks run over the devices
set strap(VSS) [expr {$bias_y - 4.4}]
set strap(rtop) [expr {$bias_y - 3.6}]
set strap(pref) [expr {$bias_y - 2.8}]
set strap(nref) [expr {$bias_y - 2.0}]
set strap(kick) [expr {$bias_y - 1.2}]
set left 0.0
foreach {name nf source drain} {DNC 1 VSS VSS MRB1 2 rtop pref MRA 1 VSS nref MRB2 2 rtop pref MSS 4 VSS kick DND 1 VSS VSS} {
    set x [expr {$left + [ring_half 2 $nf]}]
    mos $name $N $x $bias_y 10 2 $nf top
    set left [expr {[lindex $ring($name) 1] + 1.0}]
    foreach side $ring($name) {
        via1 $side $strap(VSS)
        reach VSS $strap(VSS) $side
    }
    if {$source eq $drain} {
        dummy $name
        strap_tie $name 0 VSS $strap(VSS)
        continue
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        strap_tie $name $k $net $strap($net)
    }
    gate $name nref $track(gate_e,nref)
}

# degeneration resistor: three res_high_po_0p35 bars of 80 um in one guard ring, turned to lie
# along the rows; the middle bar is rb, the outer two are dummies with both ends on the ring
proc turned {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[i $x] - ($x1 + $x2) / 2}]
    move n [expr {[i $y] - ($y1 + $y2) / 2}]
    select clear
}
set resistor_x 43.5
set bar_end 41.0
set ring_side 42.645
turned RB sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y w 0.35 l 80 nx 3 guard 1

# bar ends onto the ring on local interconnect
proc to_ring {x y sign} {
    rect li [expr {$x + $sign * 41.9}] [expr {$y - 0.175}] [expr {$x + $sign * 42.65}] [expr {$y + 0.175}]
}
foreach bar {-0.83 0.83} {
    to_ring $resistor_x [expr {$resistor_y + $bar}] -1
    to_ring $resistor_x [expr {$resistor_y + $bar}] 1
}
to_ring $resistor_x $resistor_y 1

# the ring's left side onto the substrate ring on metal1
set strap_x [expr {$resistor_x - $ring_side}]
for {set y -1.26} {$y <= 1.27} {set y [expr {$y + 0.36}]} {
    square mcon $strap_x [expr {$resistor_y + $y}] 0.085
}
vwire metal1 $strap_x [expr {$resistor_y - 1.42}] [expr {$resistor_y + 1.42}] 0.26
hwire metal1 [expr {$resistor_y - 1.0}] $ring_left $strap_x 0.3

# rtop end of rb
set x [expr {$resistor_x - $bar_end}]
via1 $x $resistor_y
reach rtop $resistor_y $x

# buses: every track of a net reaches its bus
foreach key [array names span] {
    lassign [split $key ,] net y
    if {[info exists bus($net)]} {
        reach $net $y $bus($net)
        via2 $bus($net) $y
        lappend bus_y($net) $y
    }
}

# vss tracks onto the substrate ring
foreach y [list $track(sd_n,VSS) $strap(VSS)] {
    via1 $ring_left $y
    reach VSS $y $ring_left
}

# ports that leave at the top edge
foreach net {VDD EN PG REF_OK} { lappend bus_y($net) $top_edge }
foreach net [array names bus] {
    vwire metal3 $bus($net) [tcl::mathfunc::min {*}$bus_y($net)] [tcl::mathfunc::max {*}$bus_y($net)] 0.4
}

# every track, as far as its points reach
foreach key [array names span] {
    lassign [split $key ,] net y
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$span($key)] - 0.25}] [expr {[tcl::mathfunc::max {*}$span($key)] + 0.25}] 0.32
}

# one n-well over both pmos rows, and the substrate ring around the block
rect nwell -0.35 [expr {$logic_p_y - 2.1}] [expr {$right + 0.35}] [expr {$matched_y + 1.42}]
pring $ring_left $ring_bottom [expr {$right + 1.5}] $ring_top

# ports in the schematic's order
pin VDD metal3 $bus(VDD) [expr {$top_edge - 0.2}] 1
pin VSS metal1 $ring_left 20.0 2
pin EN metal3 $bus(EN) [expr {$top_edge - 0.2}] 3
pin PG metal3 $bus(PG) [expr {$top_edge - 0.2}] 4
pin REF_OK metal3 $bus(REF_OK) [expr {$top_edge - 0.2}] 5

select top cell
drc catchup
drc check
puts "drc count: [drc list count total]"
gds write ../ref_check.gds
quit -noprompt
