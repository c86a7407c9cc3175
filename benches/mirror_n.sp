mirror_n: sink outputs against the input current

xdut vdd 0 enb na nb nb snk0 snk1 snk2 snk3 tail0 tail1 mirror_n

vsup sup 0 pwl(0 0 2u {vdd})
rsup sup vdd 1
renb enb 0 10k

* n feed of the core, 20 ua with its output resistance
ifeed vdd feed pwl(0 0 2u 20u)
rfeed vdd feed 1g
vna feed na 0

* outputs 1.1 v above vss, tails near a comparator's common source
vhold hold 0 1.1
vs0 hold h0 0
vs1 hold h1 0
vs2 hold h2 0
vs3 hold h3 0
rh0 h0 snk0 10
rh1 h1 snk1 10
rh2 h2 snk2 10
rh3 h3 snk3 10
vtail tail 0 0.5
rt0 tail tail0 10
rt1 tail tail1 10

.control
set num_threads=1
save i(vna) i(vs0) i(vs1) i(vs2) i(vs3)
tran 10n 20u
meas tran input avg i(vna) from=18u to=20u
meas tran out0 avg i(vs0) from=18u to=20u
meas tran out1 avg i(vs1) from=18u to=20u
meas tran out2 avg i(vs2) from=18u to=20u
meas tran out3 avg i(vs3) from=18u to=20u
source benches/measure/copy_error.ngs
.endc
.end
