megmira stability: core loop and wilson loops, each opened with a large inductor and capacitor

.include fixture.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1

* reference and steering tree, enabled
xcore vdd 0 vdd rref na pa enb pg pg1 bias_core
xrref rref vdd 0 rref_board
xmn vdd 0 enb na nb nb1 snk0 snk1 snk2 snk3 tailn0 tailn1 mirror_n
xmp vdd 0 vdd pa pb pb1 src0 src1 src2 src3 tailp0 tailp1 mirror_p
xdn 0 na nb decap_n
xdp vdd 0 pa pb decap_p

* core loop opened between its pmos diode and the gates that copy it
lbreakc pg pg1 1k
cinjc pg1 injc 1
vinjc injc 0 dc 0 ac 1

* wilson loops opened at the gate of q1
lbreakn nb nb1 1k
cinjn nb1 injn 1
vinjn injn 0 dc 0 ac 0
lbreakp pb pb1 1k
cinjp pb1 injp 1
vinjp injp 0 dc 0 ac 0

* lanes on the stack outputs
xls0 snk0 vdd lane_snk
xls1 snk1 vdd lane_snk
xls2 snk2 vdd lane_snk
xls3 snk3 vdd lane_snk
xlr0 src0 0 lane_src
xlr1 src1 0 lane_src
xlr2 src2 0 lane_src
xlr3 src3 0 lane_src

* window comparators on the tails
vsnsn sensen 0 {vdd - 0.55}
vsnsp sensep 0 0.55
vthn thn 0 {vdd - 0.5}
vthp thp 0 0.5
xcn0 vdd 0 sensen thn tailn0 cn0 comparator_n
xcn1 vdd 0 sensen thn tailn1 cn1 comparator_n
xcp0 vdd 0 sensep thp tailp0 cp0 comparator_p
xcp1 vdd 0 sensep thp tailp1 cp1 comparator_p

.csparam rref_ohm = {r_ref}

.control
set num_threads=1
save v(nb) v(nb1) v(pb) v(pb1) v(pg) v(pg1) v(rref)

* a core resting in its zero-current state would show no loop at all
op
let core_ua = v(rref) / rref_ohm * 1e6
echo "core_ua = $&core_ua"
set core_on = 0
if core_ua > 5
  set core_on = 1
end

* core loop: positive feedback, so only its magnitude matters
ac dec 40 1k 10g
let tc = mag(v(pg) / v(pg1))
let gmax = 99
meas ac gmax max tc
if $core_on = 0
  let gmax = 99
end
echo "core_loop_gain = $&gmax"

* nmos loop, core loop closed again
alter lbreakc = 1p
alter vinjc acmag = 0
alter vinjn acmag = 1
ac dec 40 1k 10g
let tn = -v(nb) / v(nb1)
let magn = mag(tn)
let phn = 180 + 180 / pi * cph(tn)
let fn = -1
meas ac fn when magn=1 fall=1
let pmn = -1e3
meas ac pmn find phn at=$&fn
if $core_on = 0
  let pmn = -1e3
end
echo "phase_margin_deg = $&pmn"

* pmos loop
alter vinjn acmag = 0
alter vinjp acmag = 1
ac dec 40 1k 10g
let tp = -v(pb) / v(pb1)
let magp = mag(tp)
let php = 180 + 180 / pi * cph(tp)
let fp = -1
meas ac fp when magp=1 fall=1
let pmp = -1e3
meas ac pmp find php at=$&fp
if $core_on = 0
  let pmp = -1e3
end
echo "phase_margin_deg = $&pmp"
.endc
.end
