* ibazero start-up
.include ../design/ibazero.spice
.param lp=0
.param tramp=1u

* Stop 25 us after the ramp. On a slow ramp the output follows the input from about half
* the ramp on, so the step grows to 1/2000 of the ramp (2,000 steps for 1 ms).
.csparam tstop={tramp + 25u}
.csparam tmax={max(25n, tramp/2000)}

* supply ramp, reference present
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 30p

.control
set num_threads=1
save v(vout)
tran 10n $&tstop 0 $&tmax uic
write startup.raw v(vout)
.endc
.end
