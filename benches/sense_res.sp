sense_res: each resistor of the drawn block against the same resistor of its schematic

.include build/xschem/sense_res_reference.spice

* 0.5 v across each resistor, as at 20 ua, with its body on its rail
vdd vdd 0 {vdd}
vsnk vdd snk 0.5
vsnk_ref vdd snk_ref 0.5
vsrc src 0 0.5
vsrc_ref src_ref 0 0.5
xdut vdd 0 snk src sense_res
xref vdd 0 snk_ref src_ref sense_res_reference

.control
set num_threads=1
op
let snk_kohm = 0.5 / abs(i(vsnk)) / 1k
let snk_ref_kohm = 0.5 / abs(i(vsnk_ref)) / 1k
let src_kohm = 0.5 / abs(i(vsrc)) / 1k
let src_ref_kohm = 0.5 / abs(i(vsrc_ref)) / 1k
let snk_ratio = snk_kohm / snk_ref_kohm
let src_ratio = src_kohm / src_ref_kohm
echo "snk_kohm = $&snk_kohm"
echo "snk_reference_kohm = $&snk_ref_kohm"
echo "src_kohm = $&src_kohm"
echo "src_reference_kohm = $&src_ref_kohm"
echo "resistor_ratio = $&snk_ratio"
echo "resistor_ratio = $&src_ratio"
.endc
.end
