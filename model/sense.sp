megmira model: sense resistors at 20 uA against temperature

vsup vdd 0 {vdd}
xsense vdd 0 snk src sense_res
isnk snk 0 20u
isrc vdd src 20u

.control
set num_threads=1
foreach celsius 0 27 50 75 100
  option temp=$celsius
  op
  let src_ohm = v(src) / 20u
  let snk_ohm = (v(vdd) - v(snk)) / 20u
  echo "sense_point = $celsius $&src_ohm $&snk_ohm"
end
.endc
.end
