* ibazero supply rejection
.include ../design/ibazero.spice
.include operating_point.inc
.param lp=0
.param cload=10p

* supply ripple
Vdd vdd 0 dc {vdd} ac 1
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
ac dec 20 1k 10meg
write psrr.raw v(vout)
meas ac gain_100k find vdb(vout) at=100k
let psrr_100k_db = -gain_100k
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end
