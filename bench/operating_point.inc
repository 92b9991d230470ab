* ibazero operating-point figures
.control
set num_threads=1
op

* replica tracking
let gm6 = @n.xdut.xcore.xm6.nsg13_hv_nmos[gm]
let g8 = @n.xdut.xcore.xm8.nsg13_hv_pmos[gds]
let k = gm6/g8
let nb_n1_mv = 1000*(v(xdut.xcore.nb) - v(xdut.xcore.n1))
let vg_v = v(xdut.xcore.g)
echo "k = $&k"
echo "nb_n1_mv = $&nb_n1_mv"
echo "vg_v = $&vg_v"

* bias currents
let itail_ua = 1e6*abs(@n.xdut.xcore.xm5.nsg13_hv_pmos[ids])
let i7_ua = 1e6*abs(@n.xdut.xcore.xm7.nsg13_hv_pmos[ids])
echo "itail_ua = $&itail_ua"
echo "i7_ua = $&i7_ua"
.endc
