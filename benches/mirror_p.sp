mirror_p: source outputs against the input current

xdut vdd 0 en pa_pin pb pb src0 src1 src2 src3 tail0 tail1 mirror_p

vsup sup 0 pwl(0 0 2u {vdd})
rsup sup vdd 1
ren vdd en 10k

* feed of the core, 20 ua with its output resistance
vpa pa_pin pa_load 0
ipa pa_load 0 20u
rpa pa_load 0 1g

* outputs 1.1 v below the supply, tails near a comparator's common source
vhold hold 0 pwl(0 0 2u {vdd - 1.1})
vs0 src0 h0 0
vs1 src1 h1 0
vs2 src2 h2 0
vs3 src3 h3 0
rh0 h0 hold 10
rh1 h1 hold 10
rh2 h2 hold 10
rh3 h3 hold 10
vtail tail 0 pwl(0 0 2u {vdd - 0.5})
rt0 tail0 tail 10
rt1 tail1 tail 10

.control
set num_threads=1
save i(vpa) i(vs0) i(vs1) i(vs2) i(vs3)
tran 10n 30u
meas tran input avg i(vpa) from=28u to=30u
meas tran out0 avg i(vs0) from=28u to=30u
meas tran out1 avg i(vs1) from=28u to=30u
meas tran out2 avg i(vs2) from=28u to=30u
meas tran out3 avg i(vs3) from=28u to=30u
source benches/measure/copy_error.ngs
.endc
.end
