* ibazero LP input levels
.include ../design/ibazero.spice

* supply and reference
Vdd vdd 0 {vdd}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* LP swept by a DC sweep, PD low
Vlp lp 0 dc 0 ac 1

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 10p

.control
set num_threads=1

* input capacitance in normal mode
ac lin 1 1meg 1meg
let cin_lp_ff = -1e15*imag(i(vlp))/(2*pi*1e6)
echo "cin_lp_ff = $&cin_lp_ff"

* levels
* The sweep holds LPG at its static level at every step. In a transient LPG lags LP by
* microseconds on purpose, so these levels are those of a held LP, not of an edge.
op
let top = v(vdd)
let half = top/2
set top = "$&top"
set half = "$&half"
dc vlp 0 $top 5m
let vout_error = v(vout) - v(vout)[0]
let idd = -i(vdd)
let idd_normal = idd[0]
let idd_low_power = idd[length(idd) - 1]
write lplevels.raw v(vout) vout_error idd v(xdut.lpg)

* Compare IDD with its value at each end of the sweep. The LP inverter draws crossover
* current in the middle, so the LP bound is taken at its last crossing.
let vout_shift = abs(vout_error)
let normal_shift = abs(idd/idd_normal - 1)
let low_power_shift = abs(idd/idd_low_power - 1)
meas dc idd_moved when normal_shift=0.01 rise=1
meas dc idd_settled when low_power_shift=0.01 fall=last
meas dc lpg_half when v(xdut.lpg)=$half fall=1
let lp_idd_v = idd_moved
let lp_settled_v = idd_settled
let lp_lpg_v = lpg_half
let lp_low_v = lp_idd_v
let out_shift_max_mv = 1000*vecmax(vout_shift)

* VOUT can stay within 0.1 mV over the whole sweep, and then IDD alone sets the low level
if vecmax(vout_shift) ge 1e-4
  meas dc out_moved when vout_shift=1e-4 rise=1
  let lp_out_v = out_moved
  let lp_low_v = min(lp_out_v, lp_idd_v)
  echo "lp_out_v = $&lp_out_v"
end
let lp_high_margin_v = $top - lp_settled_v
let idd_normal_ua = 1e6*idd_normal
let idd_low_power_ua = 1e6*idd_low_power
let idd_peak_ua = 1e6*vecmax(idd)
echo "out_shift_max_mv = $&out_shift_max_mv"
echo "lp_idd_v = $&lp_idd_v"
echo "lp_settled_v = $&lp_settled_v"
echo "lp_lpg_v = $&lp_lpg_v"
echo "lp_low_v = $&lp_low_v"
echo "lp_high_margin_v = $&lp_high_margin_v"
echo "idd_normal_ua = $&idd_normal_ua"
echo "idd_low_power_ua = $&idd_low_power_ua"
echo "idd_peak_ua = $&idd_peak_ua"
.endc
.end
