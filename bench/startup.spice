* ibazero start-up
.include ../design/ibazero.spice
.param lp=0
.param tramp=1u

* supply ramp, reference present
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k
Vstop stop 0 {tramp+50u}

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 30p

.control
set num_threads=1

* stop 50 us after the ramp
op
let stop_time = v(stop)
set stop_time = "$&stop_time"
tran 10n $stop_time uic
write startup.raw v(vout)
.endc
.end
