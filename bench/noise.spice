* ibazero noise
.include ../design/ibazero.spice
.include operating_point.inc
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

* The input-referred figures leave out the thermal noise of Rsrc, which stands for the
* reference's own source impedance and is not part of the buffer. Its output noise, divided
* by the gain, is taken from the input density point by point.

* Read the spot noise at 1 kHz
* A noise run at a single frequency leaves only its density plot, so no setplot follows.
noise v(vout) vsrc dec 1 1k 1k 1
let gain = onoise_spectrum/inoise_spectrum
let buffer = sqrt(inoise_spectrum^2 - (onoise_rsrc/gain)^2)
let noise_1k_nv = 1e9*buffer
echo "noise_1k_nv = $&noise_1k_nv"

* Integrate from 0.1 Hz to 10 Hz
noise v(vout) vsrc dec 50 0.1 10 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let power = integ(inoise_spectrum^2 - (onoise_rsrc/gain)^2)
let noise_lf_uv = 1e6*sqrt(power[length(power)-1])
echo "noise_lf_uv = $&noise_lf_uv"

* Integrate from 10 Hz to 1 MHz
noise v(vout) vsrc dec 50 10 1meg 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let power = integ(inoise_spectrum^2 - (onoise_rsrc/gain)^2)
let noise_wide_uv = 1e6*sqrt(power[length(power)-1])
echo "noise_wide_uv = $&noise_wide_uv"

* Integrate the source's and the load's shares over the same band, at the input
* These are the device totals of the density listing. The integrated listing of ngspice
* gives wrong totals for the kit's resistors, which are Verilog-A devices. Devices of the
* macro lose their names in the flat extraction, so the share of the bias resistor is a
* schematic record (bench noiseshare).
let source = integ((onoise_rsrc/gain)^2)
let load = integ((onoise_n.xrl.nr1/gain)^2)
let noise_source_wide_uv = 1e6*sqrt(source[length(source)-1])
let noise_load_wide_uv = 1e6*sqrt(load[length(load)-1])
echo "noise_source_wide_uv = $&noise_source_wide_uv"
echo "noise_load_wide_uv = $&noise_load_wide_uv"

* Write the input-referred densities in V/sqrt(Hz)
noise v(vout) vsrc dec 20 0.1 10meg 1
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let input = sqrt(inoise_spectrum^2 - (onoise_rsrc/gain)^2)
let source = onoise_rsrc/gain
let load = onoise_n.xrl.nr1/gain
write noise.raw input source load
.endc
.end
