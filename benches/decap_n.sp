decap_n: each line of the drawn block against the same line of its schematic

.include build/xschem/decap_n_reference.spice

* drawn block and its schematic, each line fed through 1 kohm from a shared drive
xdut 0 na nb decap_n
xref 0 na_ref nb_ref decap_n_reference

vna na_drive 0 dc 0.6 ac 0
vnb nb_drive 0 dc 0.5 ac 0
rna na_drive na 1k
rnb nb_drive nb 1k
rna_ref na_drive na_ref 1k
rnb_ref nb_drive nb_ref 1k

.control
set num_threads=1
save v(na) v(nb) v(na_ref) v(nb_ref) v(na_drive) v(nb_drive)

* the current is taken against the line's own voltage, so the 1 kohm feed drops out
let omega = 2 * pi * 100e3

* na, then nb
alter vna acmag = 1m
ac lin 1 100k 100k
let line_pf = imag((v(na_drive) - v(na)) / 1k / v(na)) / omega * 1e12
let reference_pf = imag((v(na_drive) - v(na_ref)) / 1k / v(na_ref)) / omega * 1e12
let ratio = line_pf / reference_pf
let other_pct = imag(v(nb) / 1k / v(na)) / omega * 1e12 / line_pf * 100
echo "na_pf = $&line_pf"
echo "na_reference_pf = $&reference_pf"
echo "line_ratio = $&ratio"
echo "na_to_nb_pct = $&other_pct"

alter vna acmag = 0
alter vnb acmag = 1m
ac lin 1 100k 100k
let line_pf = imag((v(nb_drive) - v(nb)) / 1k / v(nb)) / omega * 1e12
let reference_pf = imag((v(nb_drive) - v(nb_ref)) / 1k / v(nb_ref)) / omega * 1e12
let ratio = line_pf / reference_pf
let other_pct = imag(v(na) / 1k / v(nb)) / omega * 1e12 / line_pf * 100
echo "nb_pf = $&line_pf"
echo "nb_reference_pf = $&reference_pf"
echo "line_ratio = $&ratio"
echo "nb_to_na_pct = $&other_pct"
.endc
.end
