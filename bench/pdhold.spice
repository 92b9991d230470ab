* ibazero output held in power-down
.include ../design/ibazero.spice

* supply, reference and PD high
Vdd vdd 0 {vdd}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k
Vpd pd 0 {vdd}

* another source holds VOUT, no load
Vhold vout 0 0
xdut vdd 0 vin vout vout pd ibazero

.control
set num_threads=1

* sweep with VIN at 1.2 V
dc vhold 0 1.3 10m
let iout = -i(vhold)
let nz = v(xdut.nz)
let m8j = vecmax(v(xdut.n1) - nz)
let m8w = vecmax(-nz)
let m10j = vecmax(v(xdut.gd) - v(xdut.nb))
let m10w = vecmax(-v(xdut.nb))
let sw = max(vecmax(-v(xdut.n1)), max(vecmax(-v(xdut.g)), vecmax(-v(xdut.gd))))
let i_hi = vecmax(abs(iout))
let nz_hi = vecmin(nz)
let m8_hi = max(m8j, m8w)
let m10_hi = max(m10j, m10w)
let sw_hi = sw
let g_hi = vecmax(v(xdut.g))
meas dc held_1v2 find iout at=1.2

* sweep with VIN at 0 V
alter vsrc dc=0
dc vhold 0 1.3 10m
let iout = -i(vhold)
let nz = v(xdut.nz)
let m8j = vecmax(v(xdut.n1) - nz)
let m8w = vecmax(-nz)
let m10j = vecmax(v(xdut.gd) - v(xdut.nb))
let m10w = vecmax(-v(xdut.nb))
let sw = max(vecmax(-v(xdut.n1)), max(vecmax(-v(xdut.g)), vecmax(-v(xdut.gd))))
let i_lo = vecmax(abs(iout))

* figures of both sweeps
let held_max_na = 1e9*max(dc1.i_hi, i_lo)
let held_1v2_na = 1e9*dc1.held_1v2
let nz_min_v = min(dc1.nz_hi, vecmin(nz))
let m8_forward_mv = 1000*max(dc1.m8_hi, max(m8j, m8w))
let m10_forward_mv = 1000*max(dc1.m10_hi, max(m10j, m10w))
let switch_forward_mv = 1000*max(dc1.sw_hi, sw)
let junction_mv = max(m8_forward_mv, max(m10_forward_mv, switch_forward_mv))
let g_max_v = max(dc1.g_hi, vecmax(v(xdut.g)))
echo "held_max_na = $&held_max_na"
echo "held_1v2_na = $&held_1v2_na"
echo "nz_min_v = $&nz_min_v"
echo "g_max_v = $&g_max_v"
echo "m8_forward_mv = $&m8_forward_mv"
echo "m10_forward_mv = $&m10_forward_mv"
echo "switch_forward_mv = $&switch_forward_mv"
echo "junction_mv = $&junction_mv"
.endc
.end
