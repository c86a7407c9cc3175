megmira output noise: current noise of one sink and one source in normal mode, from .noise

.include ../fixture.inc
.include ../../spice/megmira.spice

* ngspice's default klu solver breaks .noise
.options sparse

vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 1

* the sequencer would hold every gate control low in an operating point, so
* the analog part is driven here as normal mode sets it: lanes closed, pad and sense gates open
xana vdd 0 rref vdd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 test_pad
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

* lanes, with sink 0 and source 0 through their current probes
vpsnk isnk0 snk0_lane 0
vpsrc isrc0 src0_lane 0
xls0 snk0_lane vdd lane_snk
xls1 isnk1 vdd lane_snk
xls2 isnk2 vdd lane_snk
xls3 isnk3 vdd lane_snk
xlr0 src0_lane 0 lane_src
xlr1 isrc1 0 lane_src
xlr2 isrc2 0 lane_src
xlr3 isrc3 0 lane_src

* pin currents as voltages, 1 v per ma
hsnk snk_noise 0 vpsnk 1k
hsrc src_noise 0 vpsrc 1k

* a kit poly resistor on its own, against a plain resistor of its value
ipoly 0 poly 10u
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p69 L=52
iplain 0 plain 10u
rplain plain 0 25k

.csparam rref_ohm = {r_ref}

.control
set num_threads=1
save v(rref) v(poly) v(plain) i(vpsnk) i(vpsrc)

op
let core_ua = v(rref) / rref_ohm * 1e6
let snk_ua = -i(vpsnk) * 1e6
let src_ua = i(vpsrc) * 1e6
let poly_ohm = v(poly) / 10u
echo "core_ua = $&core_ua"
echo "sink_ua = $&snk_ua"
echo "source_ua = $&src_ua"
echo "poly_ohm = $&poly_ohm"

* a save list leaves the noise analysis without its own vectors
delete all

* thermal noise of the poly resistor over that of the plain one
alter rplain = $&poly_ohm
noise v(poly) vsup dec 10 1k 10k
noise v(plain) vsup dec 10 1k 10k
let poly_noise_ratio = noise1.onoise_spectrum[0] / noise3.onoise_spectrum[0]
echo "poly_noise_ratio = $&poly_noise_ratio"

* spot noise at exact decade points of a sweep of 20 a decade from 1 khz, the total
* over the whole sweep, and the share of r_ref in that total
noise v(snk_noise) vsup dec 20 1k 100meg 1
setplot noise5
let spectrum = onoise_spectrum
let points = length(frequency)
setplot noise6
let rref_share = (onoise_total_r.xrref.rref / onoise_total) ^ 2 * 100
let total_na = onoise_total / 1k * 1e9
foreach index 0 40 60 80
  let spot_pa = noise5.spectrum[$index] / 1k * 1e12
  echo "sink_noise_pa_rthz = $&spot_pa"
end
echo "sink_noise_na_rms = $&total_na"
echo "sink_rref_share_pct = $&rref_share"
echo "sink_noise_points = $&noise5.points"

noise v(src_noise) vsup dec 20 1k 100meg 1
setplot noise7
let spectrum = onoise_spectrum
let points = length(frequency)
setplot noise8
let rref_share = (onoise_total_r.xrref.rref / onoise_total) ^ 2 * 100
let total_na = onoise_total / 1k * 1e9
foreach index 0 40 60 80
  let spot_pa = noise7.spectrum[$index] / 1k * 1e12
  echo "source_noise_pa_rthz = $&spot_pa"
end
echo "source_noise_na_rms = $&total_na"
echo "source_rref_share_pct = $&rref_share"
echo "source_noise_points = $&noise7.points"
.endc
.end
