* ibazero wake-up after a long power-down
.include ../design/ibazero.spice
.param lp=0
.param cload=10p

* The run starts from the operating point with PD high, the state that any power-down
* reaches once its charges have leaked away. The bias core stays off there, so only the
* start-up can bring it back.

* supply and reference
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k

* PD from a CMOS driver on VDD, low at 1 us
Vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Rpd pdsrc pd 1k

* buffer in unity gain
xdut vdd 0 vin vout vout pd lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
set num_threads=1

* power-down state
op
let idd_pd_na = -1e9*i(vdd)
let pd_input_na = -1e9*i(vpd)
let gate_pd_mv = 1000*v(xdut.gate)
let vbp_pd_v = v(xdut.vbp)
echo "idd_pd_na = $&idd_pd_na"
echo "pd_input_na = $&pd_input_na"
echo "gate_pd_mv = $&gate_pd_mv"
echo "vbp_pd_v = $&vbp_pd_v"

* wake-up
save v(vout) v(pd) v(xdut.n1) v(xdut.nz) v(xdut.gd) v(xdut.nb)
tran 2n 8u 0 10n
write longpd.raw v(vout) v(pd)
meas tran vout_max max v(vout) from=1u to=8u
let vout_peak_v = vout_max
echo "vout_peak_v = $&vout_peak_v"
.endc

.include junctions.inc
.end
