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

* reference and detector, the feeds into their mirrors' input loads as in the REF_OK bench
xcore vdd 0 en rref pfeed nfeed enb pg pg bias_core
xcheck vdd 0 en pg ref_ok ref_check
xpok ref_ok pad_output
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

* board: the script opens the board resistor, and R_REF runs through a switch that
* opens it, with a second switch across the pad that shorts it
xrref rref vdd 0 rref_board
rrun rref run {r_ref}
sopen run 0 ctl_open 0 board_switch
vopen ctl_open 0 pwl(0 1 {t_open} 1 {t_open + 10n} 0)
sshort rref 0 ctl_short 0 board_switch
vshort ctl_short 0 pwl(0 0 {t_short} 0 {t_short + 10n} 1 {t_release} 1 {t_release + 10n} 0)
.model board_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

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
