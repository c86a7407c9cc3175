megmira digital outputs: the kit buf_2 that drives BIST_DONE and BIST_SO, into the pad and tester pin

.include ../fixture.inc

vsup vdd 0 {vdd}

* the sequencer's bridge drives the buffer with 100 ps edges
vin in 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
xedge in 0 0 vdd vdd edge sky130_fd_sc_hd__buf_2
xpin edge pin_load

* a second buffer held high and then low, forced 0.2 v from each rail
vhold hold 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
xdc hold 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
vlevel level 0 pwl(0 {vdd - 0.2} 3u {vdd - 0.2} 3.0001u 0.2)
vforce level out 0

.csparam vsupply = {vdd}

.control
set num_threads=1
save v(in) v(edge) i(vforce)
tran 0.1n 4u 0 0.1n

let v10 = 0.1 * vsupply
let v50 = 0.5 * vsupply
let v90 = 0.9 * vsupply
meas tran up10 when v(edge)=$&v10 rise=1
meas tran up50 when v(edge)=$&v50 rise=1
meas tran up90 when v(edge)=$&v90 rise=1
meas tran down90 when v(edge)=$&v90 fall=1
meas tran down50 when v(edge)=$&v50 fall=1
meas tran down10 when v(edge)=$&v10 fall=1
let rise_ns = (up90 - up10) * 1e9
let fall_ns = (down10 - down90) * 1e9
let rise_delay_ns = (up50 - 1.00005u) * 1e9
let fall_delay_ns = (down50 - 2.00005u) * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"

meas tran source_a avg i(vforce) from=2.5u to=3u
meas tran sink_a avg i(vforce) from=3.5u to=4u
let high_ua = -source_a * 1e6
let low_ua = sink_a * 1e6
echo "output_high_ua = $&high_ua"
echo "output_low_ua = $&low_ua"
.endc
.end
