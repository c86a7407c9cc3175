megmira model: REF_OK after EN rises and after R_REF is shorted, released and opened in operation

.include ../benches/fixture.inc

* each step leaves REF_OK the 5 us that the specification allows it
.param t_en=5u
.param t_short=10u
.param t_release=15u
.param t_open=20u
.param t_stop=25u
.csparam vhalf={vdd / 2}
.csparam t_en_s={t_en}
.csparam t_short_s={t_short}
.csparam t_release_s={t_release}
.csparam t_open_s={t_open}
.csparam t_stop_s={t_stop}

* supply first, then EN once it is steady
vsup vsup 0 pwl(0 0 2u {vdd})
rsup vsup vdd 1
ven en_s 0 pwl(0 0 {t_en} 0 {t_en + 10n} {vdd})
xden en_s en vdd 0 drive

* reference, detector and steering tree, as in the top level
xcore vdd 0 en rref na pa enb pg pg bias_core
xcheck vdd 0 en pg ref_ok ref_check
cok ref_ok 0 100f
xmn vdd 0 enb na nb nb snk0 snk1 snk2 snk3 tailn0 tailn1 mirror_n
xmp vdd 0 en pa pb pb src0 src1 src2 src3 tailp0 tailp1 mirror_p
xdn 0 na nb decap_n
xdp vdd 0 pa pb decap_p

* board: the script opens the board resistor, and R_REF runs through a switch that
* opens it, with a second switch across the pad that shorts it
xrref rref vdd 0 rref_board
rrun rref run {r_ref}
sopen run 0 ctl_open 0 board_switch
vopen ctl_open 0 pwl(0 1 {t_open} 1 {t_open + 10n} 0)
sshort rref 0 ctl_short 0 board_switch
vshort ctl_short 0 pwl(0 0 {t_short} 0 {t_short + 10n} 1 {t_release} 1 {t_release + 10n} 0)
.model board_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* lanes straight on the outputs, tails into resistors near a comparator's common source
xls0 snk0 vdd lane_snk
xls1 snk1 vdd lane_snk
xls2 snk2 vdd lane_snk
xls3 snk3 vdd lane_snk
xlr0 src0 0 lane_src
xlr1 src1 0 lane_src
xlr2 src2 0 lane_src
xlr3 src3 0 lane_src
rtn0 vdd tailn0 200k
rtn1 vdd tailn1 200k
rtp0 tailp0 0 100k
rtp1 tailp1 0 100k

.control
set num_threads=1
alter r.xrref.rref = 1e9
save v(en) v(ref_ok)
tran 5n $&t_stop_s 0 5n

* a failed measure keeps its old value, so each starts where the script refuses it
let high_disabled = 1
let en_at = -1
let rise_at = -1
let short_at = -1
let release_at = -1
let open_at = -1
meas tran high_disabled max v(ref_ok) from=2.5u to=$&t_en_s
meas tran en_at when v(en)=$&vhalf rise=1
meas tran rise_at when v(ref_ok)=$&vhalf rise=1 from=$&t_en_s
meas tran short_at when v(ref_ok)=$&vhalf fall=1 from=$&t_short_s
meas tran release_at when v(ref_ok)=$&vhalf rise=1 from=$&t_release_s
meas tran open_at when v(ref_ok)=$&vhalf fall=1 from=$&t_open_s
let disabled_level = high_disabled / vhalf
echo "ref_ok_disabled_level = $&disabled_level"
echo "ref_ok_event_s = $&en_at $&t_short_s $&t_release_s $&t_open_s"
echo "ref_ok_edge_s = $&rise_at $&short_at $&release_at $&open_at"

* the rise after EN at both ends of the R_REF range, up to where the short would start
foreach ohm 2760 3060
  alter rrun = $ohm
  tran 5n $&t_short_s 0 5n
  let en_at = -1
  let rise_at = -1
  meas tran en_at when v(en)=$&vhalf rise=1
  meas tran rise_at when v(ref_ok)=$&vhalf rise=1 from=$&t_en_s
  echo "ref_ok_range_s = $ohm $&en_at $&rise_at"
end
.endc
.end
