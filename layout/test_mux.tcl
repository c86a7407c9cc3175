load test_mux -force
source [file join [file dirname [info script]] draw.tcl]

# each channel is drawn in its own frame: u across the column from its left edge, t from the
# middle tap of the block towards the row's outer edge; a mirrored channel has u reversed
set pitch 18.4
proc X {u} { expr {$::mirror ? $::origin + $::pitch - $u : $::origin + $u} }
proc Y {t} { expr {$::dir * $t} }
proc lvwire {layer u t1 t2 width} { vwire $layer [X $u] [Y $t1] [Y $t2] $width }
proc lhwire {layer t u1 u2 width} { hwire $layer [Y $t] [X $u1] [X $u2] $width }
proc lvia1 {u t} { via1 [X $u] [Y $t] }
proc lvia2 {u t} { via2 [X $u] [Y $t] }
proc lstack {u t} { via1 [X $u] [Y $t]; via2 [X $u] [Y $t] }

# kit transistor by the centre of its diffusion, gate contact on the inner or outer side;
# records its contact columns, its diffusion edges and its gate contact row
# the generator moves the diffusion away from the gate contact, by 0.155 um (nmos) or 0.095 um (pmos)
proc mos {name model u t w l nf side args} {
    global column edge gate_t
    set up [expr {($side eq "out") == ($::dir > 0)}]
    set contacts [expr {$up ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set sign [expr {$up ? 1 : -1}]
    if {[string match *pfet* $model]} {
        lassign {0.095 0.32} shift reach
    } else {
        lassign {0.155 0.275} shift reach
    }
    device $name $model [X $u] [expr {[Y $t] + $sign * $shift}] w $w l $l nf $nf guard 0 {*}$contacts {*}$args
    set column($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend column($name) [expr {$u + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
    set edge($name) [list [expr {$t - $w / 2.0}] [expr {$t + $w / 2.0}]]
    set gate_t($name) [expr {$side eq "out" ? $t + $w / 2.0 + $reach : $t - $w / 2.0 - $reach}]
    if {$nf > 1} {
        lhwire metal1 $gate_t($name) [expr {[lindex $column($name) 0] + 0.165}] [expr {[lindex $column($name) end] - 0.165}] 0.23
    }
}

proc col {name k} { lindex $::column($name) $k }

# contact column k out to t on metal1, with a via1 there if asked
proc tie {name k t {via 1}} {
    lassign $::edge($name) low high
    set middle [expr {($low + $high) / 2.0}]
    set start $middle
    if {$high - $low > 1.5} { set start [expr {$t < $middle ? $low + 0.3 : $high - 0.3}] }
    lvwire metal1 [col $name $k] $start $t 0.23
    if {$via} { lvia1 [col $name $k] $t }
}

# gate contact moved out by lift on metal1, then via1
proc gate {name lift u} {
    set t $::gate_t($name)
    set t2 [expr {$t + $lift}]
    lvwire metal1 $u $t $t2 0.23
    lvia1 $u $t2
    return $t2
}

# frame of every channel
set ctl_u 9.7
set gate_p_u 12.8
set gate_n_u 15.2
set side_u 15.9
set switch_u 17.2
set gate_p_low 2.5
set gate_n_low 3.2
set tap_vdd 5.6
set gate_p_well 7.6
set gate_n_well 9.3
set pmos_top 12.72
set a_track 13.2
set b_track 13.8
set nmos_bottom 14.2
set well_low 5.0
set well_high 13.05

# one channel: the transmission gate (mn, mp) and its slow driver; the switch pmos takes its
# gate from the inner side and the switch nmos from the outer side, so a and b meet between them
proc channel {suffix left mirrored row_dir mn mp b_end b_via} {
    global origin mirror dir ctl_u gate_p_u gate_n_u side_u switch_u gate_p_low gate_n_low
    global tap_vdd gate_p_well gate_n_well pmos_top a_track b_track nmos_bottom edge_t
    set origin $left
    set mirror $mirrored
    set dir $row_dir

    # driver nmos, sources to the middle tap
    mos MNA$suffix sky130_fd_pr__nfet_01v8 8.7 1.6 0.42 16 1 in polycov 50 viagate 50
    mos MNB$suffix sky130_fd_pr__nfet_01v8 9.7 4.0 0.42 16 1 out polycov 50 viagate 50
    tie MNA$suffix 0 0 0
    tie MNB$suffix 0 0 0
    tie MNA$suffix 1 $gate_p_low
    tie MNB$suffix 1 $gate_n_low
    lhwire metal2 $gate_p_low $gate_p_u [col MNA$suffix 1] 0.3
    lhwire metal2 $gate_n_low $gate_n_u [col MNB$suffix 1] 0.3

    # driver pmos and the pmos gate capacitor, sources to the vdd tap
    mos MPB$suffix sky130_fd_pr__pfet_01v8 13.1 6.7 0.42 2 1 in polycov 50 viagate 50
    mos MPA$suffix sky130_fd_pr__pfet_01v8 10.6 8.7 0.42 6 1 in polycov 50 viagate 50
    mos MCP$suffix sky130_fd_pr__pfet_01v8 3.7 9.5 6 6 1 in polycov 70 viagate 70
    tie MPA$suffix 0 $tap_vdd 0
    tie MPB$suffix 0 $tap_vdd 0
    tie MCP$suffix 0 $tap_vdd 0
    tie MCP$suffix 1 $tap_vdd 0
    tie MPA$suffix 1 $gate_p_well
    tie MPB$suffix 1 $gate_n_well
    gate MCP$suffix [expr {$gate_p_well - $::gate_t(MCP$suffix)}] 3.7
    lhwire metal2 $gate_p_well 3.7 [col MPA$suffix 1] 0.3
    lhwire metal2 $gate_n_well [col MPB$suffix 1] $gate_n_u 0.3

    # switch pmos at the top of the well, switch nmos above it
    # metal1 on the switch columns covers only their end at the gap, because over the full
    # length of a lane nmos the two columns alone add about 0.6 fF between output and lane
    lassign $mp model width length fingers
    mos MP$suffix $model $switch_u [expr {$pmos_top - $width / $fingers / 2.0}] [expr {$width / $fingers}] $length $fingers in \
        viasrc [lindex {+40 -40} [expr {$dir > 0}]] viadrn [lindex {+40 -40} [expr {$dir > 0}]]
    set mp_gate [gate MP$suffix -0.5 $switch_u]
    lhwire metal2 $mp_gate $gate_p_u $switch_u 0.3
    lassign $mn model width length fingers
    set cover [lindex {-20 +20} [expr {$dir > 0}]]
    mos MN$suffix $model $switch_u [expr {$nmos_bottom + $width / 2.0}] $width $length 1 out viasrc $cover viadrn $cover
    set mn_gate [gate MN$suffix 0.5 $switch_u]
    lhwire metal2 $mn_gate $gate_n_u $switch_u 0.3

    # nmos gate capacitor beside the switch nmos, sources out to the ring
    mos MCN$suffix sky130_fd_pr__nfet_01v8 3.7 [expr {$nmos_bottom + 3.0}] 6 6 1 out polycov 70 viagate 70
    tie MCN$suffix 0 $edge_t(ring) 0
    tie MCN$suffix 1 $edge_t(ring) 0
    set mcn_gate [gate MCN$suffix 0.5 3.7]
    lhwire metal2 $mcn_gate 3.7 $gate_n_u 0.3

    # a on the lower track of the gap, b on the upper; a pmos with two fingers has b outside
    set count [llength $::column(MP$suffix)]
    for {set k 0} {$k < $count} {incr k} {
        tie MP$suffix $k [expr {$k == $count / 2 ? $a_track : $b_track}]
    }
    tie MN$suffix 0 $b_track
    tie MN$suffix 1 $a_track
    set b_far [expr {$count > 2 ? [col MP$suffix end] : max([col MP$suffix 0], [col MN$suffix 0])}]
    lhwire metal2 $b_track $side_u $b_far 0.3

    # gate lines and the control up to the outer edge
    lvwire metal3 $gate_p_u $gate_p_low $mp_gate 0.4
    foreach t [list $gate_p_low $gate_p_well $mp_gate] { lvia2 $gate_p_u $t }
    lstack $gate_p_u $::gate_t(MNB$suffix)
    lstack $gate_p_u $::gate_t(MPB$suffix)
    lvwire metal3 $gate_n_u $gate_n_low [expr {max($mn_gate, $mcn_gate)}] 0.4
    foreach t [list $gate_n_low $gate_n_well $mn_gate $mcn_gate] { lvia2 $gate_n_u $t }
    lvwire metal3 $ctl_u $::gate_t(MNA$suffix) $edge_t(pin) 0.4
    lstack $ctl_u $::gate_t(MNA$suffix)
    lstack $ctl_u $::gate_t(MPA$suffix)

    # b up to its bus, or to the edge for a lane pin
    lvwire metal3 $side_u $b_track $b_end 0.4
    lvia2 $side_u $b_track
    if {$b_via} { lvia2 $side_u $b_end }
}

# floorplan: sinks above the middle tap, sources below it, each row's switches at its outer edge
set lane_snk {sky130_fd_pr__nfet_01v8_lvt 8 0.15 1}
set lane_snk_p {sky130_fd_pr__pfet_01v8_lvt 4 0.5 2}
set small_snk {sky130_fd_pr__nfet_01v8_lvt 1 0.15 1}
set small_snk_p {sky130_fd_pr__pfet_01v8_lvt 2 0.6 1}
set lane_src {sky130_fd_pr__nfet_01v8_lvt 12 0.15 1}
set lane_src_p {sky130_fd_pr__pfet_01v8 2 0.15 1}
set small_src {sky130_fd_pr__nfet_01v8_lvt 2 0.15 1}
set small_src_p {sky130_fd_pr__pfet_01v8 0.42 0.15 1}
set columns 13
set right [expr {$columns * $pitch}]
set ring_left -2.5
set ring_right [expr {$right + 2.5}]
set edge_left -3.3
set pad_link [expr {$right + 0.9}]

# outer tracks of each row: the ring right above its tallest switch nmos, which keeps every
# nmos within latch-up reach of a tap outside the well, then the buses and the pins; a vss
# track runs between the pad bus and the sense bus, which would otherwise couple about 20 fF
array set outer {1 {24.6 26.2 23.7 27.0 25.4} -1 {28.6 30.2 27.7 31.0 29.4}}

foreach row_dir {1 -1} {
    lassign $outer($row_dir) pad_t sense_t ring_t pin_t shield_t
    array set edge_t [list ring $ring_t pin $pin_t]
    set dir $row_dir
    set mirror 0
    set origin 0
    set base [expr {$row_dir > 0 ? 0 : 4}]
    set kind [expr {$row_dir > 0 ? "snk" : "src"}]
    set sense [expr {$row_dir > 0 ? "SENSE_SNK" : "SENSE_SRC"}]

    # per output: pad gate, lane gate and sense gate (mirrored), so the three switches meet
    for {set k 0} {$k < 4} {incr k} {
        set index [expr {$base + $k}]
        set left [expr {3 * $k * $pitch}]
        channel P$index $left 0 $row_dir [set small_$kind] [set small_${kind}_p] $pad_t 1
        channel L$index [expr {$left + $pitch}] 0 $row_dir [set lane_$kind] [set lane_${kind}_p] $pin_t 0
        channel S$index [expr {$left + 2 * $pitch}] 1 $row_dir [set small_$kind] [set small_${kind}_p] $sense_t 1
        set control_x($index) [list [expr {$left + $ctl_u}] [expr {$left + $pitch + $ctl_u}] [expr {$left + 3 * $pitch - $ctl_u}]]
        set lane_x($index) [expr {$left + $pitch + $side_u}]

        # output: one strap through the gap of all three, up to its pin between lane and sense
        set middle [expr {$left + 2 * $pitch}]
        hwire metal2 [Y $a_track] [expr {$left + $switch_u - 0.16}] [expr {$middle + $pitch - $switch_u - 0.22 + 0.16}] 0.2
        via2 $middle [Y $a_track]
        vwire metal3 $middle [Y $a_track] [Y $pin_t] 0.3
        set output_x($index) $middle
    }

    # pad-to-sense gate at the end of the row, sense side up to the sense bus
    set index [expr {$row_dir > 0 ? "SNK" : "SRC"}]
    set left [expr {12 * $pitch}]
    channel K$index $left 0 $row_dir [set small_$kind] [set small_${kind}_p] $pad_t 1
    set control_x(K$index) [expr {$left + $ctl_u}]
    hwire metal2 [Y $a_track] [expr {$left + $switch_u - 0.16}] $right 0.3
    via2 $right [Y $a_track]
    vwire metal3 $right [Y $a_track] [Y $sense_t] 0.4
    via2 $right [Y $sense_t]

    # buses, vdd tap and well of the row
    hwire metal2 [Y $pad_t] $edge_left [expr {$pad_link + 0.2}] 0.4
    hwire metal2 [Y $sense_t] $edge_left $right 0.4

    # shield between them, down to the ring at both ends
    hwire metal2 [Y $shield_t] [expr {$ring_left - 0.16}] [expr {$ring_right + 0.16}] 0.4
    foreach x [list $ring_left $ring_right] {
        vwire metal1 $x [Y $ring_t] [Y $shield_t] 0.3
        via1 $x [Y $shield_t]
    }
    rect nwell -1.3 [Y $well_low] [expr {$right + 0.3}] [Y $well_high]
    foreach {layer half} {nsd 0.205 nsc 0.085 li 0.165 mcon 0.085 metal1 0.145} {
        rect $layer [expr {-0.8 - $half}] [expr {[Y $tap_vdd] - $half}] [expr {$right - 0.3 + $half}] [expr {[Y $tap_vdd] + $half}]
    }
    via1 -0.6 [Y $tap_vdd]
    via2 $pad_link [Y $pad_t]
    set ring_y($row_dir) [Y $ring_t]
    set pin_y($row_dir) [expr {[Y $pin_t] - $row_dir * 0.2}]
}

# joins between the rows: vdd on metal2 at the left end, test pad on metal3 at the right
vwire metal2 -0.6 $tap_vdd [expr {-$tap_vdd}] 0.3
vwire metal3 $pad_link [lindex $outer(1) 0] [expr {-[lindex $outer(-1) 0]}] 0.4

# substrate: ring around the block and a tap between the rows
pring $ring_left $ring_y(-1) $ring_right $ring_y(1)
ptap $ring_left 0 $ring_right 0

# ports in the schematic's order
pin VDD metal2 -0.6 2.5 1
pin VSS metal1 $ring_left 15.0 2
set index 3
foreach k {0 1 2 3 4 5 6 7} {
    pin [expr {$k < 4 ? "SNK$k" : "SRC[expr {$k - 4}]"}] metal3 $output_x($k) $pin_y([expr {$k < 4 ? 1 : -1}]) $index
    incr index
}
foreach k {0 1 2 3 4 5 6 7} {
    pin [expr {$k < 4 ? "ISNK$k" : "ISRC[expr {$k - 4}]"}] metal3 $lane_x($k) $pin_y([expr {$k < 4 ? 1 : -1}]) $index
    incr index
}
pin SENSE_SNK metal2 [expr {$edge_left + 0.2}] [lindex $outer(1) 1] $index
pin SENSE_SRC metal2 [expr {$edge_left + 0.2}] [expr {-[lindex $outer(-1) 1]}] [incr index]
pin TEST_PAD metal2 [expr {$edge_left + 0.2}] [lindex $outer(1) 0] [incr index]
foreach {name slot} {LANE 1 PADG 0 SENSEG 2} {
    foreach k {0 1 2 3 4 5 6 7} {
        pin $name$k metal3 [lindex $control_x($k) $slot] $pin_y([expr {$k < 4 ? 1 : -1}]) [incr index]
    }
}
pin SNSPAD_SNK metal3 $control_x(KSNK) $pin_y(1) [incr index]
pin SNSPAD_SRC metal3 $control_x(KSRC) $pin_y(-1) [incr index]

select top cell
drc catchup
drc check
puts "drc count: [drc list count total]"
gds write ../test_mux.gds
quit -noprompt
