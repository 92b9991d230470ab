* ibazero wake-up
.include ../design/ibazero.spice
.param lp=0
.param cload=10p
.param vin=1.2

* supply and reference
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 {vin}
Rsrc vsrc vin 1k

* PD from a CMOS driver on VDD: high at 2 us, low at 32 us
Vpd pdsrc 0 pwl(0 0 2u 0 2.01u {vdd} 32u {vdd} 32.01u 0)
Rpd pdsrc pd 1k

* buffer in unity gain
xdut vdd 0 vin vout vout pd lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
set num_threads=1
save v(vout) v(vsrc) v(pd) vdd#branch v(xdut.n1) v(xdut.nz) v(xdut.gd) v(xdut.nb)
tran 2n 44u 0 10n
write wakeup.raw v(vout) v(pd)

* supply current in power down, last 4 us
meas tran idd_pd avg i(vdd) from=28u to=32u
let idd_pd_na = -1e9*idd_pd

* output at entry and at wake-up
meas tran entry_max max v(vout) from=2u to=32u
meas tran wake_max max v(vout) from=32u to=44u
let vout_entry_v = entry_max
let vout_wake_v = wake_max
let vout_peak_v = max(vout_entry_v, vout_wake_v)
meas tran vout_settled find v(vout) at=1.99u
let entry_bump_mv = 1000*(entry_max - vout_settled)
meas tran vin_end find v(vsrc) at=43.9u
let wake_over_mv = 1000*(wake_max - vin_end)
echo "idd_pd_na = $&idd_pd_na"
echo "vout_entry_v = $&vout_entry_v"
echo "vout_wake_v = $&vout_wake_v"
echo "vout_peak_v = $&vout_peak_v"
echo "entry_bump_mv = $&entry_bump_mv"
echo "wake_over_mv = $&wake_over_mv"
.endc

.include junctions.inc
.end
