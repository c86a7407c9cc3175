comparator_p: trip-point offset on the source sense node

.param inm_lo=0.425 inm_hi=0.575

.include comparator.inc

xdut vdd 0 inp inm tail out comparator_p
xtail tail vdd 0 tail_p
xsense ramp inp 0 sense

.control
set num_threads=1
save v(inp) v(inm) v(out)
tran 0.2u 840u

* a failed measure keeps its old value, so the trip points start far off
let half = vdd_v / 2
let up_lo = 10
let down_lo = 10
let up_hi = 10
let down_hi = 10
meas tran up_lo find v(inp) when v(out)=$&half rise=1 td=10u
meas tran down_lo find v(inp) when v(out)=$&half fall=1 td=10u
meas tran up_hi find v(inp) when v(out)=$&half rise=1 td=432u
meas tran down_hi find v(inp) when v(out)=$&half fall=1 td=432u
let offset = ((up_lo + down_lo) / 2 - inm_lo_v) * 1e3
let offset_high = ((up_hi + down_hi) / 2 - inm_hi_v) * 1e3
let hysteresis = (up_lo - down_lo) * 1e3
let hysteresis_high = (up_hi - down_hi) * 1e3
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "offset_high_mv = $&offset_high"
echo "hysteresis_high_mv = $&hysteresis_high"
.endc
.end
