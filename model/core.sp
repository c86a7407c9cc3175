megmira model: core current against supply and temperature

* the script sets na_v and pa_v, the mirrors' input nodes that the feeds drive
.include ../benches/fixture.inc

vsup vdd 0 {vdd}
ven en 0 {vdd}
xcore vdd 0 en rref pfeed nfeed enb pg pg bias_core
xrref rref vdd 0 rref_board
vpf pfeed 0 {na_v}
vnf nfeed 0 {pa_v}
.csparam rref_ohm = {r_ref}

.control
set num_threads=1

* feeds at the corner's own supply and temperature
op
let core = v(rref) / rref_ohm
let feed_p = i(vpf)
let feed_n = -i(vnf)
echo "corner_current_a = $&core $&feed_p $&feed_n"

* the current in the reference resistor over the grid
foreach celsius 0 27 50 75 100
  option temp=$celsius
  dc vsup 1.62 1.98 0.09
  let supply = v(vdd)
  let core = v(rref) / rref_ohm
  let k = 0
  while k < length(core)
    let point_v = supply[k]
    let point_a = core[k]
    echo "core_point = $celsius $&point_v $&point_a"
    let k = k + 1
  end
end
.endc
.end
