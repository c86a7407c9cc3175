megmira feed headroom: vds - vdsat of the worst device of each feed stack, schematic view

.include ../normal.inc
.include ../normal_inputs.inc

vsup vsup 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
save v(vdd) v(xdut.xana.na) v(xdut.xana.pa) v(xdut.xana.xcore.pf) v(xdut.xana.xcore.nf)
+ @m.xdut.xana.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xana.xcore.xmfpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xana.xcore.xmfna.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xana.xcore.xmfnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 5n 20u

* the probes name the schematic's devices, which extraction renames, so run with --schematic
meas tran vdd_end find v(vdd) at=19.9u
meas tran pf_end find v(xdut.xana.xcore.pf) at=19.9u
meas tran na_end find v(xdut.xana.na) at=19.9u
meas tran nf_end find v(xdut.xana.xcore.nf) at=19.9u
meas tran pa_end find v(xdut.xana.pa) at=19.9u
meas tran vdsat_pf find @m.xdut.xana.xcore.xmfp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=19.9u
meas tran vdsat_pfc find @m.xdut.xana.xcore.xmfpc.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=19.9u
meas tran vdsat_nf find @m.xdut.xana.xcore.xmfna.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=19.9u
meas tran vdsat_nfc find @m.xdut.xana.xcore.xmfnc.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=19.9u
source benches/measure/feed_margin.ngs
echo "feed_margin_p_v = $&p_margin"
echo "feed_margin_n_v = $&n_margin"
.endc
.end
