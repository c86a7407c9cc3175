walk: every manual test request and a reset during a selection, with the tester on the pad

.include normal.inc

vsup vsup 0 pwl(0 0 2u {vdd})

* tester drives, 10 MHz clock
ven en_s vsup 0
vclk clk_s 0 pulse(0 {vdd} 3u 1n 1n 49n 100n)
vbist bist_s 0 0

* requests: sinks 0 and 3 to their sense node, sinks 0 and 3 and sources 0 and 3 to the
* pad, sources 0 and 3 to their sense node; the last stays selected when reset strikes
vten ten_s 0 pwl(0 0 6u 0 6.001u {vdd} 7.5u {vdd} 7.501u 0 9u 0 9.001u {vdd} 10.5u {vdd} 10.501u 0
+ 13.5u 0 13.501u {vdd} 15u {vdd} 15.001u 0 16.5u 0 16.501u {vdd} 18u {vdd} 18.001u 0
+ 20u 0 20.001u {vdd} 21.5u {vdd} 21.501u 0 23u 0 23.001u {vdd} 24.5u {vdd} 24.501u 0
+ 26.5u 0 26.501u {vdd} 28u {vdd} 28.001u 0 29.5u 0 29.501u {vdd} 31.7u {vdd} 31.701u 0)
vts0 ts0_s 0 pwl(0 0 8.5u 0 8.501u {vdd} 12.5u {vdd} 12.501u 0 16u 0 16.001u {vdd} 18.5u {vdd} 18.501u 0
+ 22.5u 0 22.501u {vdd} 25.5u {vdd} 25.501u 0 29u 0 29.001u {vdd})
vts1 ts1_s 0 pwl(0 0 8.5u 0 8.501u {vdd} 12.5u {vdd} 12.501u 0 16u 0 16.001u {vdd} 18.5u {vdd} 18.501u 0
+ 22.5u 0 22.501u {vdd} 25.5u {vdd} 25.501u 0 29u 0 29.001u {vdd})
vts2 ts2_s 0 pwl(0 0 19u 0 19.001u {vdd})
vtr tr_s 0 pwl(0 0 13u 0 13.001u {vdd} 25.5u {vdd} 25.501u 0)

* tester on test_pad: high impedance while a sense node is on the pad, forcing from just
* before the first pad request until the last output has left. it starts forcing at the
* voltage that the idle pad holds, moves to the sinks' lane voltage, then to the sources'
* once sink 3 has left
vpadforce pad_force 0 pwl(0 0 13u 0 13.001u 1 26u 1 26.001u 0)
vpadlevel pad_level 0 0

* reset during the last selection, released in the low half of a clock cycle
vrst rst_s 0 pwl(0 0 5.075u 0 5.076u {vdd} 31.5u {vdd} 31.501u 0 32.075u 0 32.076u {vdd})

* windows out of reach, so the comparators stay still
vsl vsl_s 0 0
vsh vsh_s 0 0
vnl vnl_s 0 0
vnh vnh_s 0 0

.control
set num_threads=1
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(isrc2) v(isrc3)
+ v(xls0.l) v(xls1.l) v(xls2.l) v(xls3.l) v(xlr0.l) v(xlr1.l) v(xlr2.l) v(xlr3.l)
+ v(xdut.lane0) v(xdut.lane1) v(xdut.lane2) v(xdut.lane3) v(xdut.lane4) v(xdut.lane5) v(xdut.lane6) v(xdut.lane7)
+ v(xdut.padg0) v(xdut.padg1) v(xdut.padg2) v(xdut.padg3) v(xdut.padg4) v(xdut.padg5) v(xdut.padg6) v(xdut.padg7)
+ v(xdut.senseg0) v(xdut.senseg1) v(xdut.senseg2) v(xdut.senseg3) v(xdut.senseg4) v(xdut.senseg5) v(xdut.senseg6) v(xdut.senseg7)
+ v(vdd) v(test_pad)

stop when time = 12.3u
stop when time = 13.1u
stop when time = 19.7u
tran 5n 34.5u

* each polarity's own lane voltage, read before the first request
meas tran level_snk avg v(isnk0) from=4.5u to=5u
meas tran level_src avg v(isrc0) from=4.5u to=5u
meas tran level_idle avg v(test_pad) from=12.1u to=12.3u
alter vpadlevel dc = $&level_idle
resume
alter vpadlevel dc = $&level_snk
resume
alter vpadlevel dc = $&level_src
resume

let half = v(vdd) / 2
let k = 0
while k < 4
  let i_snk{$&k} = (v(xls{$&k}.l) - v(isnk{$&k})) / 1k
  let i_src{$&k} = (v(isrc{$&k}) - v(xlr{$&k}.l)) / 1k
  let k = k + 1
end
let k = 0
while k < 8
  let sel{$&k} = (v(xdut.padg{$&k}) gt half) + (v(xdut.senseg{$&k}) gt half) + (v(xdut.lane{$&k}) lt half) gt 0
  let k = k + 1
end
write glitch.raw i_snk0 i_snk1 i_snk2 i_snk3 i_src0 i_src1 i_src2 i_src3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
.endc
.end
