* megmira on its board and tester: reference, test pad, thresholds and digital drives
* the bench supplies vsup, the drive sources and the threshold sources

.include fixture.inc
.include ../spice/megmira.spice

rsup vsup vdd 1

xdut vdd 0 rref isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 test_pad
+ vth_src_lo vth_src_hi vth_snk_lo vth_snk_hi en clk rst_n bist_en
+ test_en test_sel0 test_sel1 test_sel2 test_route bist_done bist_so ref_ok megmira

xrref rref vdd 0 rref_board
xpad test_pad pad_force pad_level pad_tester

* thresholds from the tester
xvsl vsl_s vth_src_lo vth_src
xvsh vsh_s vth_src_hi vth_src
xvnl vnl_s vth_snk_lo vth_src
xvnh vnh_s vth_snk_hi vth_src

* digital inputs through kit buffers
xden en_s en vdd 0 drive
xdclk clk_s clk vdd 0 drive
xdrst rst_s rst_n vdd 0 drive
xdbist bist_s bist_en vdd 0 drive
xdten ten_s test_en vdd 0 drive
xdts0 ts0_s test_sel0 vdd 0 drive
xdts1 ts1_s test_sel1 vdd 0 drive
xdts2 ts2_s test_sel2 vdd 0 drive
xdtr tr_s test_route vdd 0 drive

* digital outputs into their pad drivers, pads and tester pins
xpdone bist_done pad_output
xpso bist_so pad_output
xpok ref_ok pad_output
