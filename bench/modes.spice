* ibazero power-down mode changes
.include ../design/ibazero.spice
.param lp=0
.param cload=10p

* supply ramp in 1 us with PD asserted
Vdd vdd 0 pwl(0 0 1u {vdd})
Elp lp 0 vdd 0 {lp}

* reference: falling step at 18 us, rising step at 35 us
Vsrc vsrc 0 pwl(0 1.2 18u 1.2 18.005u 0.7 35u 0.7 35.005u 1.2)
Rsrc vsrc vin 1k

* PD from a CMOS driver on VDD
* high through the ramp, low at 11 us
* high 150 ns into each step, low 10 us later
* high at 52 us, low at 62 us, high again at 62.8 us before the wake-up ends, low at 72 us
Vpd pdsrc 0 pwl(0 0 1u {vdd} 11u {vdd} 11.01u 0
+ 18.15u 0 18.16u {vdd} 28u {vdd} 28.01u 0
+ 35.15u 0 35.16u {vdd} 45u {vdd} 45.01u 0
+ 52u 0 52.01u {vdd} 62u {vdd} 62.01u 0 62.8u 0 62.81u {vdd} 72u {vdd} 72.01u 0)
Rpd pdsrc pd 1k

* buffer in unity gain
xdut vdd 0 vin vout vout pd lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
set num_threads=1
save v(vout) v(vin) v(pd) vdd#branch v(xdut.n1) v(xdut.nz) v(xdut.gd) v(xdut.nb)
tran 2n 80u 0 10n
write modes.raw v(vout) v(vin) v(pd)

* supply current in power down after the ramp
meas tran idd_pd avg i(vdd) from=9u to=11u
let idd_ramp_pd_na = -1e9*idd_pd

* N1 above NZ in each part of the run
let drain = v(xdut.n1) - v(xdut.nz)
meas tran drain_ramp max drain from=0 to=11u
meas tran drain_steps max drain from=11u to=52u
meas tran drain_retry max drain from=52u to=80u
let m8_ramp_mv = 1000*drain_ramp
let m8_steps_mv = 1000*drain_steps
let m8_retry_mv = 1000*drain_retry

* output peak
meas tran vout_max max v(vout) from=0 to=80u
let vout_peak_v = vout_max
echo "vout_peak_v = $&vout_peak_v"
echo "idd_ramp_pd_na = $&idd_ramp_pd_na"
echo "m8_ramp_mv = $&m8_ramp_mv"
echo "m8_steps_mv = $&m8_steps_mv"
echo "m8_retry_mv = $&m8_retry_mv"
.endc

.include junctions.inc
.end
