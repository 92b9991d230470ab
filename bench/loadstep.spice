* ibazero load step
.include ../design/ibazero.spice
.param lp=0
.param cload=10p
.param istep=25u

* supply and source
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

* load step, drawn from VOUT when positive: on at 2 us, off at 5 us
Istep vout 0 pwl(0 0 2u 0 2.005u {istep} 5u {istep} 5.005u 0)

.control
set num_threads=1
tran 1n 8u 0 1n
write loadstep.raw v(vout)

* deviation from the level each phase settles to
meas tran on_final avg v(vout) from=4.8u to=5u
meas tran on_max max v(vout) from=2u to=5u
meas tran on_min min v(vout) from=2u to=5u
meas tran off_final avg v(vout) from=7.8u to=8u
meas tran off_max max v(vout) from=5u to=8u
meas tran off_min min v(vout) from=5u to=8u
let step_dev_on_mv = 1000*max(on_max - on_final, on_final - on_min)
let step_dev_off_mv = 1000*max(off_max - off_final, off_final - off_min)
let step_dev_mv = max(step_dev_on_mv, step_dev_off_mv)
echo "step_dev_on_mv = $&step_dev_on_mv"
echo "step_dev_off_mv = $&step_dev_off_mv"
echo "step_dev_mv = $&step_dev_mv"
.endc
.end
