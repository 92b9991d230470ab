* ibazero output impedance and load regulation
.include ../design/ibazero.spice
.param lp=0
.param cload=10p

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

* 1 A AC into VOUT, so V(VOUT) reads the impedance; DC load drawn from VOUT
Itest 0 vout dc 0 ac 1
Iload vout 0 dc 0

.control
set num_threads=1

* impedance with the load in parallel, no DC load
ac dec 20 1k 100meg
write zout.raw v(vout)
meas ac z_10k find vm(vout) at=10k
meas ac z_100k find vm(vout) at=100k
meas ac z_1meg find vm(vout) at=1meg
let zout_10k_ohm = z_10k
let zout_100k_ohm = z_100k
let zout_1meg_ohm = z_1meg
echo "zout_10k_ohm = $&zout_10k_ohm"
echo "zout_100k_ohm = $&zout_100k_ohm"
echo "zout_1meg_ohm = $&zout_1meg_ohm"

* operating points without and with 25 uA drawn
op
let vout_v = v(vout)
set vout_unloaded = $&vout_v
alter iload dc = 25u
op
let vout_loaded = v(vout)
let load_regulation_mv = 1000*abs($vout_unloaded - vout_loaded)
let vout_v = $vout_unloaded
echo "vout_v = $&vout_v"
echo "load_regulation_mv = $&load_regulation_mv"
.endc
.end
