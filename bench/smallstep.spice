* ibazero small step
.include ../design/ibazero.spice
.include operating_point.inc
.param lp=0
.param cload=10p
.param iload=0

* supply and 10 mV step
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 pwl(0 1.2 1u 1.2 1.005u 1.21)
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

* DC load beside the resistor, drawn from VOUT when positive
Iload vout 0 dc {iload}

.control
tran 0.5n 3u 0 0.5n
write smallstep.raw v(vout)
.endc
.end
