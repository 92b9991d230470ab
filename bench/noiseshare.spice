* ibazero noise share of the bias resistor
.include ../design/ibazero.spice
.param lp=0
.param cload=10p

* supply and reference
Vdd vdd 0 {vdd}
Elp lp 0 vdd 0 {lp}
Vsrc vsrc 0 dc 1.2 ac 1
Rsrc vsrc vin 1k

* buffer in unity gain
xdut vdd 0 vin vout vout 0 lp ibazero

* load
Xrl vout 0 0 rppd w=1u l=389u
Cl vout 0 {cload}

.control
set num_threads=1

* Keep Sparse 1.3, because ngspice aborts .noise under KLU.
option sparse

* Integrate the share of XRS from 10 Hz to 1 MHz, at the input
* This deck names a device inside the macro, so it runs on the schematic only.
noise v(vout) vsrc dec 50 10 1meg 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let bias = integ((onoise_n.xdut.xbias.xrs.nr1/gain)^2)
let noise_rs_wide_uv = 1e6*sqrt(bias[length(bias)-1])
echo "noise_rs_wide_uv = $&noise_rs_wide_uv"

* Write its input-referred density in V/sqrt(Hz)
noise v(vout) vsrc dec 20 0.1 10meg 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let bias = onoise_n.xdut.xbias.xrs.nr1/gain
write noiseshare.raw bias
.endc
.end
