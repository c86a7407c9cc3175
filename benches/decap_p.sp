decap_p: each line of the drawn block against the same line of its schematic

.include build/xschem/decap_p_reference.spice

vsup vdd 0 {vdd}
vvss vss 0 0
vvss_ref vss_ref 0 0

* drawn block and its schematic, each line fed through 1 kohm from a shared drive
xdut vdd vss pa pb decap_p
xref vdd vss_ref pa_ref pb_ref decap_p_reference

vpa pa_drive 0 dc {vdd - 0.6} ac 0
vpb pb_drive 0 dc {vdd - 0.7} ac 0
rpa pa_drive pa 1k
rpb pb_drive pb 1k
rpa_ref pa_drive pa_ref 1k
rpb_ref pb_drive pb_ref 1k

.control
set num_threads=1
save v(pa) v(pb) v(pa_ref) v(pb_ref) v(pa_drive) v(pb_drive) i(vvss)

* the current is taken against the line's own voltage, so the 1 kohm feed drops out
let omega = 2 * pi * 100e3

* pa, then pb, each with its share on vss, the wrong rail
alter vpa acmag = 1m
ac lin 1 100k 100k
let line_pf = imag((v(pa_drive) - v(pa)) / 1k / v(pa)) / omega * 1e12
let reference_pf = imag((v(pa_drive) - v(pa_ref)) / 1k / v(pa_ref)) / omega * 1e12
let ratio = line_pf / reference_pf
let vss_pct = imag(i(vvss) / v(pa)) / omega * 1e12 / line_pf * 100
let other_pct = imag(v(pb) / 1k / v(pa)) / omega * 1e12 / line_pf * 100
echo "pa_pf = $&line_pf"
echo "pa_reference_pf = $&reference_pf"
echo "line_ratio = $&ratio"
echo "pa_to_vss_pct = $&vss_pct"
echo "pa_to_pb_pct = $&other_pct"

alter vpa acmag = 0
alter vpb acmag = 1m
ac lin 1 100k 100k
let line_pf = imag((v(pb_drive) - v(pb)) / 1k / v(pb)) / omega * 1e12
let reference_pf = imag((v(pb_drive) - v(pb_ref)) / 1k / v(pb_ref)) / omega * 1e12
let ratio = line_pf / reference_pf
let vss_pct = imag(i(vvss) / v(pb)) / omega * 1e12 / line_pf * 100
let other_pct = imag(v(pa) / 1k / v(pb)) / omega * 1e12 / line_pf * 100
echo "pb_pf = $&line_pf"
echo "pb_reference_pf = $&reference_pf"
echo "line_ratio = $&ratio"
echo "pb_to_vss_pct = $&vss_pct"
echo "pb_to_pa_pct = $&other_pct"
.endc
.end
