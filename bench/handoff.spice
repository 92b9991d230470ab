* ibazero hand-off from a keep-alive reference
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

* load, and a keeper of 1.2 V through 10 kOhm throughout
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}
Vkeep keep 0 1.2
Rkeep keep vout 10k

.control
set num_threads=1
save v(vout) v(vsrc) v(pd) vdd#branch v(xdut.n1) v(xdut.nz) v(xdut.gd) v(xdut.nb)
tran 2n 40u 0 10n
write handoff.raw v(vout) v(pd)

* held level and power-down current, last 4 us
meas tran vout_held_v avg v(vout) from=28u to=32u
meas tran idd_pd avg i(vdd) from=28u to=32u
let idd_pd_na = -1e9*idd_pd

* peak above VIN, whole run, and lowest VOUT after release
meas tran vout_max max v(vout) from=0 to=40u
meas tran vout_dip min v(vout) from=32u to=40u
meas tran vin_end find v(vsrc) at=39.9u
let vout_peak_v = vout_max
let handoff_over_mv = 1000*(vout_max - vin_end)
let handoff_dip_v = vout_dip
echo "idd_pd_na = $&idd_pd_na"
echo "vout_held_v = $&vout_held_v"
echo "vout_peak_v = $&vout_peak_v"
echo "handoff_over_mv = $&handoff_over_mv"
echo "handoff_dip_v = $&handoff_dip_v"
.endc

.include junctions.inc
.end
