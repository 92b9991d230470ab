* ibazero settling
.include ../design/ibazero.spice
.include operating_point.inc
.param cload=10p

* supply, falling step at 1 us, rising step at 4 us
Vdd vdd 0 {vdd}
Vsrc vsrc 0 pwl(0 1.2 1u 1.2 1.005u 0.7 4u 0.7 4.005u 1.2)
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
tran 1n 7u 0 1n
write settle.raw v(vout)

* nulling device junctions
let n1 = v(xdut.n1)
let forward = v(xdut.n1) - v(xdut.nz)
let n1_min_v = vecmin(n1)
let m8_forward_mv = 1000*vecmax(forward)
echo "n1_min_v = $&n1_min_v"
echo "m8_forward_mv = $&m8_forward_mv"
.endc
.end
