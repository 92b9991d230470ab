* ibazero output held in power-down
.include ../design/ibazero.spice

* supply, reference and PD high
Vdd vdd 0 {vdd}
Vsrc vsrc 0 1.2
Rsrc vsrc vin 1k
Vpd pd 0 {vdd}

* another source holds VOUT, no load
Vhold vout 0 0
xdut vdd 0 vin vout vout pd ibazero

.control
set num_threads=1
dc vhold 0 1.2 10m
let iout = -i(vhold)
meas dc held_0v3 find iout at=0.3
meas dc held_0v6 find iout at=0.6
meas dc held_1v2 find iout at=1.2
let iout_0v3_ua = 1e6*held_0v3
let iout_0v6_ua = 1e6*held_0v6
let iout_1v2_ua = 1e6*held_1v2
echo "iout_0v3_ua = $&iout_0v3_ua"
echo "iout_0v6_ua = $&iout_0v6_ua"
echo "iout_1v2_ua = $&iout_1v2_ua"
.endc
.end
