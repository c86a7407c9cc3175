megmira model: gain of each mirror output into its lane load

* the script sets feed_p and feed_n, the core's feed currents at this corner
.include ../benches/fixture.inc

vsup vdd 0 {vdd}
xmn vdd 0 0 na nb nb snk0 snk1 snk2 snk3 tailn0 tailn1 mirror_n
xmp vdd 0 vdd pa pb pb src0 src1 src2 src3 tailp0 tailp1 mirror_p

* feeds
ifp vdd na {feed_p}
ifn pa 0 {feed_n}
.csparam feed_p_a = {feed_p}
.csparam feed_n_a = {feed_n}

* lanes
xls0 snk0 vdd lane_snk
xls1 snk1 vdd lane_snk
xls2 snk2 vdd lane_snk
xls3 snk3 vdd lane_snk
xlr0 src0 0 lane_src
xlr1 src1 0 lane_src
xlr2 src2 0 lane_src
xlr3 src3 0 lane_src

* tails near a comparator's common source
vtn tailn 0 0.5
rtn0 tailn tailn0 10
rtn1 tailn tailn1 10
vtp tailp 0 {vdd - 0.5}
rtp0 tailp0 tailp 10
rtp1 tailp1 tailp 10

.control
set num_threads=1
op
let na_v = v(na)
let pa_v = v(pa)
echo "input_v = $&na_v $&pa_v"
let gain = (v(xls0.l) - v(snk0)) / 1k / feed_p_a
echo "sink_gain = $&gain"
let gain = (v(xls1.l) - v(snk1)) / 1k / feed_p_a
echo "sink_gain = $&gain"
let gain = (v(xls2.l) - v(snk2)) / 1k / feed_p_a
echo "sink_gain = $&gain"
let gain = (v(xls3.l) - v(snk3)) / 1k / feed_p_a
echo "sink_gain = $&gain"
let gain = (v(src0) - v(xlr0.l)) / 1k / feed_n_a
echo "source_gain = $&gain"
let gain = (v(src1) - v(xlr1.l)) / 1k / feed_n_a
echo "source_gain = $&gain"
let gain = (v(src2) - v(xlr2.l)) / 1k / feed_n_a
echo "source_gain = $&gain"
let gain = (v(src3) - v(xlr3.l)) / 1k / feed_n_a
echo "source_gain = $&gain"
.endc
.end
