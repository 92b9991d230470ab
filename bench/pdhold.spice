* ibazero output held in power-down
.include ../design/ibazero.spice
.param lp=0

* supply, reference and PD high
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k
Vpd pd 0 {vdd}

* another source holds VOUT, no load
Vhold vout 0 0
xdut vdd 0 vin vout vout pd lp ibazero

.control
set num_threads=1

* sweep the held VOUT, with VIN at 0 V and at 1.2 V
dc vhold 0 1.3 10m vsrc 0 1.2 1.2
let held_max_na = 1e9*vecmax(abs(i(vhold)))
let g_max_v = vecmax(v(xdut.g))
echo "held_max_na = $&held_max_na"
echo "g_max_v = $&g_max_v"
.endc

.include junctions.inc

.control

* switch junctions to the substrate, and the worst of all
let switch_forward_mv = 1000*max(vecmax(-v(xdut.n1)), max(vecmax(-v(xdut.g)), vecmax(-v(xdut.gd))))
let junction_mv = max(m8_forward_mv, max(m10_forward_mv, switch_forward_mv))
echo "switch_forward_mv = $&switch_forward_mv"
echo "junction_mv = $&junction_mv"
.endc
.end
