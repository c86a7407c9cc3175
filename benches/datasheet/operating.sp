megmira operating point: lane pin voltages, supply current enabled and with EN low

.include ../normal.inc

vsup vsup 0 pwl(0 0 2u {vdd})

ven en_s 0 pwl(0 0 2u {vdd} 20u {vdd} 20.01u 0)
vclk clk_s 0 0
vrst rst_s 0 0
vbist bist_s 0 0
vten ten_s 0 0
vts0 ts0_s 0 0
vts1 ts1_s 0 0
vts2 ts2_s 0 0
vtr tr_s 0 0
vsl vsl_s 0 0.9
vsh vsh_s 0 0.9
vnl vnl_s 0 0.9
vnh vnh_s 0 0.9

.control
set num_threads=1
save i(vsup) v(vdd) v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
tran 5n 40u

* pins with EN high, sinks from vss and sources from vdd
foreach pin isnk0 isnk1 isnk2 isnk3
  meas tran pin_v avg v($pin) from=18u to=20u
  echo "sink_pin_v = $&pin_v"
end
foreach pin isrc0 isrc1 isrc2 isrc3
  meas tran pin_v avg v($pin) from=18u to=20u
  meas tran rail_v avg v(vdd) from=18u to=20u
  let from_rail = rail_v - pin_v
  echo "source_pin_from_vdd_v = $&from_rail"
end

* supply current and quiescent power, delivered currents taken out
let delivered = (v(xls0.l) - v(isnk0) + v(xls1.l) - v(isnk1) + v(xls2.l) - v(isnk2) + v(xls3.l) - v(isnk3)
+ + v(isrc0) - v(xlr0.l) + v(isrc1) - v(xlr1.l) + v(isrc2) - v(xlr2.l) + v(isrc3) - v(xlr3.l)) / 1k
let quiescent = v(vdd) * (-i(vsup) - delivered) * 1e3
let supply_ua = -i(vsup) * 1e6
meas tran pq avg quiescent from=18u to=20u
meas tran on_ua avg supply_ua from=18u to=20u
meas tran off_ua avg supply_ua from=38u to=40u
echo "quiescent_mw = $&pq"
echo "supply_enabled_ua = $&on_ua"
echo "supply_disabled_ua = $&off_ua"

.endc
.end
