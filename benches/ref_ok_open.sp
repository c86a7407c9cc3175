ref_ok_open: REF_OK of the reference check with R_REF open, held for 200 us after EN

.include fixture.inc

.param t_en=3u t_hold=200u

vsup vsup 0 pwl(0 0 2u {vdd})
rsup vsup vdd 1
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+100n} {vdd})
ren en_s en 1k

xcore vdd 0 en rref pfeed nfeed enb pg pg bias_core
xdet vdd 0 en pg ref_ok ref_check
xpok ref_ok pad_output
xrref rref vdd 0 rref_board

* feeds into their mirrors' input loads, as in the REF_OK deck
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

.csparam vsupply = {vdd}
.csparam tstart = {t_en+5u}
.csparam tend = {t_en+t_hold}

.control
set num_threads=1
save v(ref_ok) v(xdet.under)
alterparam r_ref = 1e9
reset

* the open core oscillates with a period near 0.5 us, so the step stays at 5 ns
tran 5n $&tend 0 5n

* a failed measure keeps its old value, so start from values that fail the row
let okmax = vsupply
let undermin = 0
meas tran okmax max v(ref_ok) from=$&tstart to=$&tend
meas tran undermin min v(xdet.under) from=$&tstart to=$&tend
let peak = okmax / vsupply
echo "peak_of_vdd = $&peak"
echo "under_min_v = $&undermin"
.endc
.end
