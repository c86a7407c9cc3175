# cells of the whole macro, shared by the configurations that simulate it

[spice]
init = ["set num_threads=1"]

[library]
schematic = "build/xschem/{cell}.spice"
cells = ["bias_core", "mirror_n", "mirror_p", "decap_n", "decap_p", "test_mux", "sense_res", "comparator_p", "comparator_n", "ref_check", "control_filter"]

# every drawn leaf is simulated as drawn and extracted
[[cell]]
name = "bias_core"
layout = "build/layout/bias_core.gds"
parasitics = "c"

[[cell]]
name = "mirror_n"
layout = "build/layout/mirror_n.gds"
parasitics = "c"

[[cell]]
name = "mirror_p"
layout = "build/layout/mirror_p.gds"
parasitics = "c"

[[cell]]
name = "decap_n"
layout = "build/layout/decap_n.gds"
parasitics = "c"

[[cell]]
name = "decap_p"
layout = "build/layout/decap_p.gds"
parasitics = "c"

[[cell]]
name = "sense_res"
layout = "build/layout/sense_res.gds"
parasitics = "c"

[[cell]]
name = "comparator_p"
layout = "build/layout/comparator_p.gds"
parasitics = "c"

[[cell]]
name = "comparator_n"
layout = "build/layout/comparator_n.gds"
parasitics = "c"

[[cell]]
name = "test_mux"
layout = "build/layout/test_mux.gds"
parasitics = "c"

[[cell]]
name = "ref_check"
layout = "build/layout/ref_check.gds"
parasitics = "c"

[[cell]]
name = "control_filter"
layout = "build/layout/control_filter.gds"
parasitics = "c"

# the kit buffer of the tester drives and the cosimulation bridges, from the kit's own layout
[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
parasitics = "c"
