megmira REF_OK drive: edges into the pad and tester pin, and current 0.2 V from each rail

.include ../fixture.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1

* enable high from 2 us to 12 us
ven en 0 pwl(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.01u 0)

xcore vdd 0 en rref pfeed nfeed enb pg pg bias_core
xdet vdd 0 en pg ref_ok ref_check
xrref rref vdd 0 rref_board
xpok ref_ok pin_load

* feeds into their mirrors' input loads, as in the bias_core bench
vpf pfeed na 0
xnat na na nrep 0 sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=4
+ ad=7.25 as=10.875 pd=51.16 ps=76.74
xrep nrep nrep 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16
vnf pa nfeed 0
xpat pa pa pm pm sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=8
+ ad=58 as=72.5 pd=402.32 ps=502.9
xpab pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=2.5 nf=8
+ ad=29 as=36.25 pd=202.32 ps=252.9

* a forcing source switched onto the pin once each edge has settled:
* 0.2 v below vdd from 9 us to 11 us, 0.2 v above vss from 17 us to 19 us
vlevel level 0 pwl(0 {vdd - 0.2} 14u {vdd - 0.2} 14.01u 0.2)
vforce level forced 0
sforce forced ref_ok force 0 force_switch
vctl force 0 pwl(0 0 9u 0 9.01u 1 11u 1 11.01u 0 17u 0 17.01u 1 19u 1 19.01u 0)
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.csparam vsupply = {vdd}

.control
set num_threads=1
save v(ref_ok) v(en) i(vforce)
tran 1n 20u 0 1n

* 10 % to 90 % of the supply at the pad
let v10 = 0.1 * vsupply
let v90 = 0.9 * vsupply
let up10 = 0
let up90 = 0
let down90 = 0
let down10 = 0
meas tran up10 when v(ref_ok)=$&v10 rise=1 from=2u to=9u
meas tran up90 when v(ref_ok)=$&v90 rise=1 from=2u to=9u
meas tran down90 when v(ref_ok)=$&v90 fall=1 from=12u to=17u
meas tran down10 when v(ref_ok)=$&v10 fall=1 from=12u to=17u
let rise_ns = (up90 - up10) * 1e9
let fall_ns = (down10 - down90) * 1e9
let enable_us = (up10 - 2.01u) * 1e6
let disable_ns = (down90 - 12.01u) * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "enable_to_high_us = $&enable_us"
echo "disable_to_low_ns = $&disable_ns"

* current out of the pin while high and into it while low
meas tran source_a avg i(vforce) from=10.5u to=11u
meas tran sink_a avg i(vforce) from=18.5u to=19u
let high_ua = -source_a * 1e6
let low_ua = sink_a * 1e6
echo "output_high_ua = $&high_ua"
echo "output_low_ua = $&low_ua"
.endc
.end
