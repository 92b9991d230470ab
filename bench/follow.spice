* ibazero follower from power-up
.include ../design/ibazero.spice
.param lp=0
.param cload=10p

* supply ramp, then 1.2 V, 0.7 V and 1.2 V plateaus
Vdd vdd 0 pwl(0 0 1u {vdd})
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 pwl(0 1.2 30u 1.2 30.005u 0.7 40u 0.7 40.005u 1.2)
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
set num_threads=1
save v(vout) v(vin)
tran 5n 50u 0 50n uic
write follow.raw v(vout) v(vin)
.endc
.end
