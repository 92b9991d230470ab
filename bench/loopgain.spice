* ibazero loop gain
.include ../design/ibazero.spice
.include operating_point.inc
.param lp=0
.param cload=10p
.param iload=0

* supply and source
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* buffer, injection at VFB
xdut vdd 0 vin vfb vout 0 lp ibazero
Vinj vfb vout dc 0 ac 1

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

* DC load beside the resistor, drawn from VOUT when positive
Iload vout 0 dc {iload}

.control
ac dec 20 1 1g
write loopgain.raw v(vout) v(vfb)
.endc
.end
