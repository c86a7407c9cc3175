* tester inputs for normal mode: enabled, clock stopped, sequencer held in reset,
* thresholds parked mid-rail

ven en_s vsup 0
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
