source [file join [file dirname [info script]] draw.tcl]
drc off
cellname rename (UNNAMED) mirror_p

# unit geometry as the kit's generator draws it, from each unit's centre
set top {w 50 l 2 nf 2 guard 1 topc 1 botc 0 viagl 100 viagr 100}
set bottom {w 25 l 2.5 nf 2 guard 1 topc 0 botc 1 viagl 100 viagr 100}
set switch {w 1 l 0.5 nf 1 guard 1 viagl 100 viagr 100}
set top_source 2.29
set top_ring 2.86
set top_foot -25.18
set bottom_source 2.79
set bottom_ring 3.36
set bottom_head 12.68
set top_pad 25.14
set bottom_pad -12.64
set bottom_well 13.42

# floor plan
set pitch 7.6
set y_bottom 0
set y_top 45.5
set left -14
set right 215
set edge_left -16.2
set edge_right 217.2

set track(bottom_vdd) -15.9
set track(pb_gate) -14.8
set track(pb1_gate) -14.0
set track(bottom_row_vdd) -4.0
set track(channel_vdd) 14.2
set track(PB) 15.0
set track(PM) 15.8
set track(PMID0) 16.6
set track(PMID1) 17.4
set track(PMID2) 18.2
set track(PMID3) 19.0
set track(TAIL0) 16.6
set track(TAIL1) 18.2
set track(VSS) 21.1
set track(SRC0) 29.5
set track(SRC1) 37.5
set track(SRC2) 45.5
set track(SRC3) 53.5
set track(PA) 60.5
set track(top_row_vdd) 66.5
set track(pa_gate) 72.0
set track(top_vdd) 73.4

# common-centroid order, dummies at both ends
set half {1 2 o0 o1 o2 o3}
set order [concat dummy $half [lreverse $half] $half [lreverse $half] dummy]

# what each unit joins: bottom drain and gate, top drain and source, top well
array set bottom_drain {1 PM 2 PB o0 PMID0 o1 PMID1 o2 PMID2 o3 PMID3}
array set bottom_gate {1 pb1_gate 2 pb_gate o0 pb_gate o1 pb_gate o2 pb_gate o3 pb_gate}
array set top_drain {1 PA 2 VSS o0 SRC0 o1 SRC1 o2 SRC2 o3 SRC3}
array set top_source_net {1 PM 2 PB o0 PMID0 o1 PMID1 o2 PMID2 o3 PMID3}

# units
set index 0
foreach kind $order {
    set x [expr {$index * $pitch}]
    device B$index sky130_fd_pr__pfet_01v8_lvt $x $y_bottom {*}$bottom
    device T$index sky130_fd_pr__pfet_01v8_lvt $x $y_top {*}$top

    # bottom unit: sources and ring on vdd, gate bar below
    foreach side {-1 1} {
        via1 [expr {$x + $side * $bottom_source}] $track(bottom_row_vdd)
        via1 [expr {$x + $side * $bottom_ring}] $track(bottom_row_vdd)
    }
    set y_low_bar [expr {$y_bottom + $bottom_pad}]
    hwire metal1 $y_low_bar [expr {$x - 2.625}] [expr {$x + 2.625}] 0.32

    # top unit: gate bar above
    set y_bar [expr {$y_top + $top_pad}]
    hwire metal1 $y_bar [expr {$x - 2.125}] [expr {$x + 2.125}] 0.32

    if {$kind eq "dummy"} {
        via1 $x $track(bottom_row_vdd)
        vwire metal1 $x $track(bottom_vdd) $y_low_bar 0.32
        foreach column [list [expr {-$top_ring}] [expr {-$top_source}] 0 $top_source $top_ring] {
            via1 [expr {$x + $column}] $track(top_row_vdd)
        }
        vwire metal1 $x $y_bar $track(top_vdd) 0.32
    } else {
        foreach net [list $bottom_drain($kind) $bottom_gate($kind) $top_drain($kind) $top_source_net($kind) pa_gate] {
            lappend reach($net) $x
        }
        set gate $bottom_gate($kind)
        vwire metal1 $x $track($gate) $y_low_bar 0.32
        via1 $x $track($gate)
        set drain $bottom_drain($kind)
        vwire metal1 $x $bottom_head $track($drain) 0.23
        via1 $x $track($drain)

        vwire metal1 $x $y_bar $track(pa_gate) 0.32
        via1 $x $track(pa_gate)
        via1 $x $track($top_drain($kind))
        set source $top_source_net($kind)
        set foot [expr {$y_top + $top_foot}]
        foreach side {-1 1} {
            set column [expr {$x + $side * $top_source}]
            vwire metal1 $column $track($source) $foot 0.23
            via1 $column $track($source)
            set ring [expr {$x + $side * $top_ring}]
            if {$kind eq 2} {
                # the well of Q3 is tied to its own source
                rect metal1 [expr {min($column, $ring) - 0.115}] [expr {$foot - 0.34}] [expr {max($column, $ring) + 0.115}] [expr {$foot - 0.02}]
            } else {
                via1 $ring $track(top_row_vdd)
            }
        }
    }
    incr index
}
set last [expr {($index - 1) * $pitch}]

# comparator tails beside the bottom row
foreach name {TAIL0 TAIL1} x [list [expr {$last + 10}] [expr {$last + 10 + $pitch}]] {
    device X$name sky130_fd_pr__pfet_01v8_lvt $x $y_bottom {*}$bottom
    foreach side {-1 1} {
        via1 [expr {$x + $side * $bottom_source}] $track(bottom_row_vdd)
        via1 [expr {$x + $side * $bottom_ring}] $track(bottom_row_vdd)
    }
    hwire metal1 $y_low_bar [expr {$x - 2.625}] [expr {$x + 2.625}] 0.32
    vwire metal1 $x $track(pb_gate) $y_low_bar 0.32
    via1 $x $track(pb_gate)
    vwire metal1 $x $bottom_head $track($name) 0.23
    via1 $x $track($name)
    hwire metal2 $track($name) $x $edge_right 0.32
}

# enable switches, drains on PA and PB through the left connectors
set x_switch -8
set x_link -5
set x_enable -11
set y_enable_top 63.5
set y_enable_bottom -8
foreach {name y} [list EN0 $y_enable_top EN1 $y_enable_bottom] {
    device $name sky130_fd_pr__pfet_01v8 $x_switch $y {*}$switch
    rect metal1 [expr {$x_switch - 1.08}] [expr {$y - 0.16}] [expr {$x_switch - 0.28}] [expr {$y + 0.16}]
    via1 [expr {$x_switch - 0.965}] $y
    hwire metal2 $y $left [expr {$x_switch - 0.965}] 0.32
    via1 $left $y
    via1 [expr {$x_switch + 0.395}] $y
    hwire metal2 $y [expr {$x_switch + 0.395}] $x_link 0.32
    via1 $x_link $y
    set y_gate [expr {$y + 0.82}]
    rect metal1 [expr {$x_switch - 0.25}] [expr {$y_gate - 0.16}] [expr {$x_switch + 0.25}] [expr {$y_gate + 0.16}]
    via1 $x_switch $y_gate
    hwire metal2 $y_gate $x_enable $x_switch 0.32
    via1 $x_enable $y_gate
}
vwire metal1 $x_enable [expr {$y_enable_bottom + 0.82}] [expr {$y_enable_top + 0.82}] 0.32
hwire metal2 5.0 $edge_left $x_enable 0.32
via1 $x_enable 5.0

# gate lines and connectors on the left
vwire metal1 $x_link $track(pb_gate) $track(PB) 0.32
via1 $x_link $track(pb_gate)
via1 $x_link $track(PB)
vwire metal1 $x_link $track(PA) $track(pa_gate) 0.32
via1 $x_link $track(PA)
via1 $x_link $track(pa_gate)

# horizontal tracks, each no longer than its units need
proc first {net} { return [expr {[tcl::mathfunc::min {*}$::reach($net)] - 2.6}] }
proc final {net} { return [expr {[tcl::mathfunc::max {*}$::reach($net)] + 2.6}] }
hwire metal2 $track(pb_gate) $edge_left [expr {$last + 10 + $pitch + 0.5}] 0.32
hwire metal2 $track(pb1_gate) $edge_left [final pb1_gate] 0.32
hwire metal2 $track(pa_gate) $edge_left [final pa_gate] 0.32
hwire metal2 $track(PB) $x_link [final PB] 0.32
hwire metal2 $track(PA) $x_link [final PA] 0.32
hwire metal2 $track(VSS) $edge_left [final VSS] 0.32
foreach net {PM PMID0 PMID1 PMID2 PMID3} { hwire metal2 $track($net) [first $net] [final $net] 0.32 }
foreach net {SRC0 SRC1 SRC2 SRC3} { hwire metal2 $track($net) [first $net] $edge_right 0.32 }
foreach name {bottom_row_vdd channel_vdd top_row_vdd} {
    hwire metal2 $track($name) $left $right 0.32
    via1 $left $track($name)
    via1 $right $track($name)
}

# vdd guard ring and well
set y_low $track(bottom_vdd)
set y_high $track(top_vdd)
foreach {x1 y1 x2 y2} [list $left $y_low $right $y_low $left $y_high $right $y_high \
        $left $y_low $left $y_high $right $y_low $right $y_high] {
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect nsubdiff [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    # contacts stop short of the corners
    set inset_x [expr {$x1 == $x2 ? 0 : 0.5}]
    set inset_y [expr {$y1 == $y2 ? 0 : 0.5}]
    foreach layer {nsubdiffcont viali} {
        rect $layer [expr {$x1 - 0.085 + $inset_x}] [expr {$y1 - 0.085 + $inset_y}] [expr {$x2 + 0.085 - $inset_x}] [expr {$y2 + 0.085 - $inset_y}]
    }
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}
rect nwell [expr {$left - 0.6}] [expr {$y_low - 0.6}] [expr {$right + 0.6}] [expr {$y_bottom + $bottom_well}]
foreach y [list $y_low $y_high] {
    hwire metal2 $y $left $right 0.32
    for {set x $left} {$x <= $right} {set x [expr {$x + $pitch}]} { via1 $x $y }
}

# substrate tie on vss around the n-well
set tie_left -15.8
set tie_right 216.8
pring $tie_left [expr {$y_low - 1.8}] $tie_right [expr {$y_high + 1.8}]
via1 $tie_left $track(VSS)

# ports in the schematic's order
set index 1
foreach {name layer x y} [list \
        VDD metal2 0 $y_high \
        VSS metal2 $edge_left $track(VSS) \
        EN metal2 $edge_left 5.0 \
        PA metal2 $edge_left $track(pa_gate) \
        PB metal2 $edge_left $track(pb_gate) \
        PB1 metal2 $edge_left $track(pb1_gate) \
        SRC0 metal2 $edge_right $track(SRC0) \
        SRC1 metal2 $edge_right $track(SRC1) \
        SRC2 metal2 $edge_right $track(SRC2) \
        SRC3 metal2 $edge_right $track(SRC3) \
        TAIL0 metal2 $edge_right $track(TAIL0) \
        TAIL1 metal2 $edge_right $track(TAIL1)] {
    set x1 [expr {$x == $edge_right ? $x - 0.32 : $x}]
    pin $name $layer [expr {$x1 + 0.16}] $y $index 0.16
    incr index
}

select top cell
drc on
drc catchup
drc check
puts "drc count: [drc list count total]"
save mirror_p
gds write ../mirror_p.gds
quit -noprompt
