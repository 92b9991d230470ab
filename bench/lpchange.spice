* ibazero low-power mode changes
.include ../design/ibazero.spice
.param cload=10p

* supply and reference
Vdd vdd 0 {vdd}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* LP from a CMOS driver on VDD
* high at 5 us, low at 25 us
Vlp lpsrc 0 pwl(0 0 5u 0 5.005u {vdd} 25u {vdd} 25.005u 0)
Rlp lpsrc lp 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
set num_threads=1
save v(vout) v(lp) v(xdut.n1) v(xdut.nz) v(xdut.gd) v(xdut.nb)
tran 2n 45u 0 10n
write lpchange.raw v(vout) v(lp)

* largest excursion from 1.2 V after each edge
let error = v(vout) - 1.2
meas tran high_max max error from=5u to=25u
meas tran high_min min error from=5u to=25u
meas tran low_max max error from=25u to=45u
meas tran low_min min error from=25u to=45u
let to_lp_error_mv = 1000*max(high_max, -high_min)
let to_normal_error_mv = 1000*max(low_max, -low_min)
let change_error_mv = max(to_lp_error_mv, to_normal_error_mv)
echo "change_error_mv = $&change_error_mv"
echo "to_lp_error_mv = $&to_lp_error_mv"
echo "to_normal_error_mv = $&to_normal_error_mv"
.endc

.include junctions.inc
.end
