megmira model: output currents below the supply range and against R_REF

.include ../benches/fixture.inc
.include ../spice/megmira.spice

* the analog macro as in the main deck, with EN on the supply and the sequencer's
* normal-mode gate controls held by the supply, so that an operating point holds
vsup vdd 0 {vdd}
.csparam vdd_v = {vdd}
xana vdd 0 rref vdd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 test_pad
+ vth vth vth vth
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 cmp_src_lo cmp_src_hi cmp_snk_lo cmp_snk_hi ref_ok megmira_analog
xrref rref vdd 0 rref_board
xpad test_pad pad_force pad_level pad_tester
xvth vth_s vth vth_src
vvth vth_s 0 0.9

* lanes
xls0 isnk0 vdd lane_snk
xls1 isnk1 vdd lane_snk
xls2 isnk2 vdd lane_snk
xls3 isnk3 vdd lane_snk
xlr0 isrc0 0 lane_src
xlr1 isrc1 0 lane_src
xlr2 isrc2 0 lane_src
xlr3 isrc3 0 lane_src

.control
set num_threads=1

* made before the first op, these live in the constant plot and keep their values
* from one operating point to the next
let iout = vector(8)
let first = vector(8)
let ok = 0
let inner = 0
let outer = 0
let middle = 0
let edge = 0
let round = 0

* from 1.62 V down in 10 mV steps at the corner's temperature, until an output
* has lost 3 % or the supply reaches 1 V
let step = 0
while step < 63
  let supply = 1.62 - 0.01 * step
  alter vsup dc = $&supply
  op
  source model/lane_currents.ngs
  echo "supply_point = $&supply $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7"
  if step = 0
    let first = iout
  end
  if vecmin(iout / first) < 0.97
    break
  end
  let step = step + 1
end

* R_REF nominal, over its specified range, shorted and open, at the corner's supply.
* open is taken as an operating point, because a transient with R_REF open never
* settles: at tt its outputs wander between about 4.4 and 6.1 uA for 400 us
alter vsup dc = vdd_v
foreach ohm 2910 2760 2835 2985 3060 1 1e9
  alter r.xrref.rref = $ohm
  op
  source model/lane_currents.ngs
  echo "rref_point = $ohm $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7"
  let ok = v(ref_ok) gt vdd_v / 2
  echo "ref_ok_point = $ohm $&ok"
end

* where REF_OK falls on either side of the range, by bisection on the logarithm of R_REF:
* towards open between 3.06 kOhm and 30 kOhm, towards shorted between 3.06 kOhm and 300 Ohm
let inner = 3060
let outer = 30000
let round = 0
while round < 2
  let step = 0
  while step < 9
    let middle = sqrt(inner * outer)
    alter r.xrref.rref = $&middle
    op
    if v(ref_ok) gt vdd_v / 2
      let inner = middle
    else
      let outer = middle
    end
    let step = step + 1
  end
  let edge = sqrt(inner * outer)
  echo "ref_ok_edge = $&edge"
  let inner = 3060
  let outer = 300
  let round = round + 1
end
.endc
.end
