bias_core: gm of a replica of m1 times r_ref, each feed into the input of its mirror

.include fixture.inc

vsup vsup 0 pwl(0 0 2u {vdd})
rsup vsup vdd 1

* enable follows the supply through the tester's source resistance
ven en_s 0 pwl(0 0 2u {vdd})
ren en_s en 1k

xdut vdd 0 en rref pfeed nfeed enb pg pg bias_core
xrref rref vdd 0 rref_board

* p feed into mirror_n's input, a top unit as its diode over a replica of m1, which
* carries the feed's copy of the core current
vpf pfeed na 0
xnat na na nrep 0 sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=4
+ ad=7.25 as=10.875 pd=51.16 ps=76.74
xrep nrep nrep 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16

* n feed out of mirror_p's input, a top unit as its diode under a bottom unit; the top unit's
* well sits at its source as in mirror_p's q3, which sets the input's voltage
vnf pa nfeed 0
xpat pa pa pm pm sky130_fd_pr__pfet_01v8_lvt W=400 L=2 nf=8
+ ad=58 as=72.5 pd=402.32 ps=502.9
xpab pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=2.5 nf=8
+ ad=29 as=36.25 pd=202.32 ps=252.9

* probe current into the replica, 1 ua each way with 100 ns edges
iprobe 0 nrep pwl(0 0 10u 0 10.1u 0.5u 15u 0.5u 15.1u -0.5u 20u -0.5u)
.csparam rref_ohm = {r_ref}

.control
set num_threads=1
save v(nrep) v(na) v(pa) i(vpf) i(vnf)
tran 5n 20u

* a failed measure keeps its old value, so start from values that fail the row
let vup = 0
let vdown = 0
let pfeed = 0
let nfeed = 0
let na_v = 0
let pa_v = 0
meas tran vup avg v(nrep) from=13u to=15u
meas tran vdown avg v(nrep) from=18u to=20u
meas tran pfeed avg i(vpf) from=8u to=10u
meas tran nfeed avg i(vnf) from=8u to=10u
meas tran na_v avg v(na) from=8u to=10u
meas tran pa_v avg v(pa) from=8u to=10u
let dv = vup - vdown
if dv > 1e-6
  let ratio = 1e-6 / dv * rref_ohm
else
  let ratio = 0
end
let pfeed_ua = pfeed * 1e6
let nfeed_ua = nfeed * 1e6
echo "gm_ratio = $&ratio"
echo "pfeed_ua = $&pfeed_ua"
echo "nfeed_ua = $&nfeed_ua"
echo "na_v = $&na_v"
echo "pa_v = $&pa_v"
.endc
.end
