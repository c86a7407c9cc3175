# one-finger kit transistor, gate contact below (nmos) or above (pmos) with its own n-well ring;
# records its contact columns, the diffusion edge away from the gate and the gate line
# the generator shifts the diffusion away from the gate contact, by 0.155 um (nmos) or 0.18 um (pmos)
proc mos {name model x y w l} {
    global column far gate_y centre_x
    if {[string match *pfet* $model]} {
        device $name $model $x $y w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100
        set middle [expr {$y - 0.18}]
        set gate_y($name) [expr {$middle + $w / 2.0 + 0.32}]
        set far($name) [expr {$middle - $w / 2.0 + 0.1}]
    } else {
        device $name $model $x $y w $w l $l nf 1 guard 0 topc 0 botc 1
        set middle [expr {$y + 0.155}]
        set gate_y($name) [expr {$middle - $w / 2.0 - 0.275}]
        set far($name) [expr {$middle + $w / 2.0 - 0.1}]
    }
    set half [expr {$l / 2.0 + 0.145}]
    set column($name) [list [expr {$x - $half}] [expr {$x + $half}]]
    set centre_x($name) $x
}

# metal2 tracks: each call adds a point that the track of that net at that height must reach
proc reach {net y x} { lappend ::span($net,[format %.3f $y]) $x }

# contact column k straight out to the track of its net
proc tie {name k net y} {
    set x [lindex $::column($name) $k]
    vwire metal1 $x $::far($name) $y 0.23
    via1 $x $y
    reach $net $y $x
}

proc gate {name net y} {
    set x $::centre_x($name)
    vwire metal1 $x $::gate_y($name) $y 0.23
    via1 $x $y
    reach $net $y $x
}

# dummy: both columns and the gate joined on metal1 at the gate side
proc dummy {name} {
    lassign $::column($name) left right
    set sign [expr {$::gate_y($name) > $::far($name) ? 1 : -1}]
    set edge [expr {$::gate_y($name) - $sign * 0.6}]
    rect metal1 [expr {$left - 0.115}] $edge [expr {$right + 0.115}] [expr {$::gate_y($name) + $sign * 0.115}]
}

# metal3 through the tracks of one net
proc link {net x ys} {
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y $ys {
        via2 $x $y
        reach $net $y $x
    }
}
