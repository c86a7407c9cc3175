ref_ok: REF_OK of the reference check against R_REF open, shorted and at both ends of its range

.include fixture.inc

.param t_en=5u t_fault=15u
.param open_on=0 short_on=0
.param supply_start=0 en_start=0

* the threshold sweep starts the supply and EN high
vsup vsup 0 pwl(0 {supply_start} 2u {vdd})
rsup vsup vdd 1

* enable through the tester's source resistance, once the supply is steady
ven en_s 0 pwl(0 {en_start} {t_en} {en_start} {t_en+100n} {vdd})
ren en_s en 1k

xcore vdd 0 en rref pfeed nfeed enb pg pg bias_core
vdet vdd vdd_det 0
xdet vdd_det 0 en pg ref_ok ref_check
xpok ref_ok pad_output

* board, and a second resistor that the bench switch opens in operation and the threshold sweep varies
xrref rref vdd 0 rref_board
rrun rref run 2.91k
vrun run run_sw 0
sopen run_sw 0 ctl_open 0 board_switch
vopen ctl_open 0 pwl(0 {open_on} {t_fault} {open_on} {t_fault+10n} 0)

* short across the pad during operation
sshort rref 0 ctl_short 0 board_switch
vshort ctl_short 0 pwl(0 0 {t_fault} 0 {t_fault+10n} {short_on})
.model board_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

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

.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}
.csparam ten = {t_en}
.csparam tfault = {t_fault}

.control
set num_threads=1
save v(ref_ok) i(vdet) i(vrun) i(vpf)

* cases: open and shorted from EN rising, both ends of the range, open and shorted in operation
compose rlist values 1e9 1 2.76e3 3.06e3 1e9 2.91e3
compose openlist values 0 0 0 0 1 0
compose shortlist values 0 0 0 0 0 1
let k = 0
while k < 6
  let rvalue = rlist[k]
  let openvalue = openlist[k]
  let shortvalue = shortlist[k]
  alterparam r_ref = $&rvalue
  alterparam open_on = $&openvalue
  alterparam short_on = $&shortvalue
  reset
  tran 5n 25u 0 5n

  * a failed measure keeps its old value, so start from values that fail the rows
  let okend = 0
  let okmax = 0
  let okmin = 0
  let tfall = 1
  let trise = 1
  let iddon = 0
  let iddoff = 1
  meas tran okend find v(ref_ok) at=24.9u
  meas tran okmin min v(ref_ok) from=10u to=25u

  * faults: time until REF_OK falls for the last time
  if k < 2 or k > 3
    if k < 2
      let start = ten
    else
      let start = tfault
      meas tran okmin min v(ref_ok) from=10u to=$&tfault
    end
    meas tran okmax max v(ref_ok) from=$&start to=25u
    let delay = 99
    if okend < vhalf
      if okmax < vhalf
        let delay = 0
      else
        meas tran tfall when v(ref_ok)=$&vhalf fall=last from=$&start
        let delay = (tfall - start) * 1e6
      end
    end
    if k > 3 and okmin < vhalf
      let delay = 99
    end
    echo "fault_us = $&delay"
    if k = 0
      echo "open_enable_us = $&delay"
    end
    if k = 1
      echo "short_enable_us = $&delay"
    end
    if k = 4
      echo "open_run_us = $&delay"
    end
    if k = 5
      echo "short_run_us = $&delay"
    end

  * good values: REF_OK high from 5 us after EN to the end, and the detector's own current
  else
    let good = 0
    if okmin > vhalf
      let good = 1
    end
    meas tran trise when v(ref_ok)=$&vhalf rise=last from=$&ten
    let ifeed = 0
    meas tran ifeed avg i(vpf) from=20u to=25u
    meas tran iddon avg i(vdet) from=20u to=25u
    meas tran iddoff avg i(vdet) from=4u to=5u
    let rise = (trise - ten) * 1e6
    let idd = iddon * 1e6
    let idd_off = iddoff * 1e6
    let core = ifeed * 1e6
    echo "good = $&good"
    echo "core_ua = $&core"
    echo "rise_us = $&rise"
    echo "idd_ua = $&idd"
    echo "idd_off_ua = $&idd_off"
  end
  let k = k + 1
end

* thresholds: sweep the board resistor with EN held high; the sweep runs to 40 kOhm, so a lower
* threshold that has fallen far still gives a figure rather than a failed measure
alterparam r_ref = 1e9
alterparam open_on = 1
alterparam short_on = 0
alterparam supply_start = $&vsupply
alterparam en_start = $&vsupply
reset
dc rrun 1.2k 40k 50
let r_high = 0
let r_low = 0
let i_high = 0
let i_low = 0
meas dc r_high when v(ref_ok)=$&vhalf rise=1
meas dc r_low when v(ref_ok)=$&vhalf fall=1
meas dc i_high find i(vrun) when v(ref_ok)=$&vhalf rise=1
meas dc i_low find i(vrun) when v(ref_ok)=$&vhalf fall=1
let high_kohm = r_high / 1e3
let low_kohm = r_low / 1e3
let high_ua = i_high * 1e6
let low_ua = i_low * 1e6
echo "threshold_high_kohm = $&high_kohm"
echo "threshold_low_kohm = $&low_kohm"
echo "threshold_high_ua = $&high_ua"
echo "threshold_low_ua = $&low_ua"
.endc
.end
