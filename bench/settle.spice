* ibazero settling
.include ../design/ibazero.spice
.include operating_point.inc
.param lp=0
.param cload=10p

* supply, falling step at 1 us, rising step 3 us later, 6 us in LP
.param thold={3u + 3u*lp}
.csparam tstop={1u + 2*thold}

* step at 2 ns, 4 ns in LP, whose loop is 2.5 times slower
.csparam tmax={2n + 2n*lp}

* supply and reference
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 pwl(0 1.2 1u 1.2 1.005u 0.7 {1u + thold} 0.7 {1.005u + thold} 1.2)
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
save v(vout) v(xdut.n1) v(xdut.nz)
tran 1n $&tstop 0 $&tmax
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
