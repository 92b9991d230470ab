* ibazero offset
.include ../design/ibazero.spice
.include operating_point.inc
.param lp=0

* supply and reference
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 10p

.control
tran 2n 3u 0 100n
write offset.raw v(vout) v(vin)
.endc
.end
