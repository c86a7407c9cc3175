ref_check: thresholds of REF_OK in core current, with the core's diode side standing in for the core

vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_s 0 {vdd}
ren en_s en 1k

* the core's pmos diode, four units of W=40 L=2 nf=2 as one device, carries the swept
* core current out of PG, so the copy in ref_check sees the gate voltage of the core
xunit pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=8
+ ad=23.2 as=29 pd=162.32 ps=202.9
icore pg 0 20u

xdut vdd 0 en pg ref_ok ref_check
cok ref_ok 0 100f

.csparam vhalf = {vdd/2}

.control
set num_threads=1
save v(ref_ok)
dc icore 1u 100u 0.05u

* a failed measure keeps its old value, so start from values that fail the rows
let i_low = 0
let i_high = 0
meas dc i_low when v(ref_ok)=$&vhalf rise=1
meas dc i_high when v(ref_ok)=$&vhalf fall=1
let low_ua = i_low * 1e6
let high_ua = i_high * 1e6
echo "threshold_low_ua = $&low_ua"
echo "threshold_high_ua = $&high_ua"
.endc
.end
