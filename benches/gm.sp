megmira gm: replica nmos gm times r_ref, from a current step into a source lane

.include normal.inc
.include normal_inputs.inc

vsup vsup 0 pwl(0 0 2u {vdd})

* probe current into the replica, 1 uA each way with 100 ns edges
iprobe 0 xlr0.l pwl(0 0 20u 0 20.1u 0.5u 30u 0.5u 30.1u -0.5u 40u -0.5u)
.csparam rref_ohm = {r_ref}

.control
set num_threads=1
save v(xlr0.l)
tran 5n 40u

* a failed measure keeps its old value, so start from a value that fails the row
let vup = 0
let vdown = 0
meas tran vup avg v(xlr0.l) from=28u to=30u
meas tran vdown avg v(xlr0.l) from=38u to=40u
let dv = vup - vdown
if dv > 1e-6
  let ratio = 1e-6 / dv * rref_ohm
else
  let ratio = 0
end
echo "gm_ratio = $&ratio"
.endc
.end
