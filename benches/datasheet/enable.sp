megmira enable: each output current with EN low, and the capacitance of the EN pin

.include ../fixture.inc
.include ../../spice/megmira.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1

* steady supply, so that every operating point below starts from the same state
ven en 0 dc 0 ac 1 pwl(0 0 2u {vdd} 20u {vdd} 20.01u 0)

* gate controls as normal mode sets them: lanes closed, pad and sense gates open
xana vdd 0 rref en isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 test_pad
+ vth_src_lo vth_src_hi vth_snk_lo vth_snk_hi
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 cmp_src_lo cmp_src_hi cmp_snk_lo cmp_snk_hi ref_ok megmira_analog

xrref rref vdd 0 rref_board
xpad test_pad pad_force pad_level pad_tester
xpok ref_ok pin_load

* thresholds parked mid-rail
vth vth_s 0 0.9
xvsl vth_s vth_src_lo vth_src
xvsh vth_s vth_src_hi vth_src
xvnl vth_s vth_snk_lo vth_src
xvnh vth_s vth_snk_hi vth_src

* lanes through current probes
vps0 isnk0 lane0 0
vps1 isnk1 lane1 0
vps2 isnk2 lane2 0
vps3 isnk3 lane3 0
vpr0 isrc0 lane4 0
vpr1 isrc1 lane5 0
vpr2 isrc2 lane6 0
vpr3 isrc3 lane7 0
xls0 lane0 vdd lane_snk
xls1 lane1 vdd lane_snk
xls2 lane2 vdd lane_snk
xls3 lane3 vdd lane_snk
xlr0 lane4 0 lane_src
xlr1 lane5 0 lane_src
xlr2 lane6 0 lane_src
xlr3 lane7 0 lane_src

.csparam vsupply = {vdd}
.csparam rref_ohm = {r_ref}

.control
set num_threads=1
save v(rref) v(ref_ok) i(ven) i(vps0) i(vps1) i(vps2) i(vps3) i(vpr0) i(vpr1) i(vpr2) i(vpr3)
tran 5n 40u

* sinks into the pin, sources out of it, in na
foreach probe vps0 vps1 vps2 vps3
  meas tran on_a avg i($probe) from=18u to=20u
  meas tran off_a avg i($probe) from=38u to=40u
  let on_ua = -on_a * 1e6
  let off_na = -off_a * 1e9
  echo "sink_enabled_ua = $&on_ua"
  echo "sink_disabled_na = $&off_na"
end
foreach probe vpr0 vpr1 vpr2 vpr3
  meas tran on_a avg i($probe) from=18u to=20u
  meas tran off_a avg i($probe) from=38u to=40u
  let on_ua = on_a * 1e6
  let off_na = off_a * 1e9
  echo "source_enabled_ua = $&on_ua"
  echo "source_disabled_na = $&off_na"
end
meas tran ok_off find v(ref_ok) at=40u
echo "ref_ok_disabled_v = $&ok_off"

* en pin capacitance at 1 mhz, low and then high
delete all
op
ac lin 1 1meg 1meg
let en_low_ff = -imag(i(ven)) / (2 * pi * 1meg) * 1e15
echo "en_low_ff = $&en_low_ff"

alter ven dc = $&vsupply
op
let core_ua = v(rref) / rref_ohm * 1e6
echo "en_high_core_ua = $&core_ua"
ac lin 1 1meg 1meg
let en_high_ff = -imag(i(ven)) / (2 * pi * 1meg) * 1e15
echo "en_high_ff = $&en_high_ff"
.endc
.end
