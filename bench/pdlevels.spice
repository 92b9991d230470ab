* ibazero PD input levels
.include ../design/ibazero.spice
.param lp=0

* supply and reference
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* PD swept slowly, a DC sweep in each direction
Vpd pd 0 dc 0 ac 1

* buffer in unity gain
xdut vdd 0 vin vout vout pd lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 10p

.control
set num_threads=1

* input capacitance with the buffer on
ac lin 1 1meg 1meg
let cin_pd_ff = -1e15*imag(i(vpd))/(2*pi*1e6)
echo "cin_pd_ff = $&cin_pd_ff"

* levels
op
let top = v(vdd)
let half = top/2
set top = "$&top"
set half = "$&half"
dc vpd 0 $top 5m
let vout_error = v(vout) - v(vout)[0]
let idd = -i(vdd)
let idd_on = idd[0]
write pdlevels.raw v(vout) vout_error idd v(xdut.pdb)
let vout_shift = abs(vout_error)
meas dc out_moved when vout_shift=1e-4 rise=1
meas dc idd_moved when idd=0.99*idd_on fall=1
meas dc idd_off when idd=1e-7 fall=last
meas dc inverter when v(xdut.pdb)=$half fall=1
let pd_out_v = out_moved
let pd_idd_v = idd_moved
let pd_off_v = idd_off
let pd_inverter_v = inverter
let pd_low_v = min(pd_out_v, pd_idd_v)
let pd_high_margin_v = $top - pd_off_v
echo "pd_out_v = $&pd_out_v"
echo "pd_idd_v = $&pd_idd_v"
echo "pd_off_v = $&pd_off_v"
echo "pd_inverter_v = $&pd_inverter_v"
echo "pd_low_v = $&pd_low_v"
echo "pd_high_margin_v = $&pd_high_margin_v"
.endc
.end
