* ibazero bias alone
.include ../design/ibazero.spice
.param lp=0

* Supply at the corner for the operating point and the sweeps
* The transient with uic takes the ramp from 0 V, the DC analyses take the dc value.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Elp lp 0 vdd 0 {lp}

* bias cell alone
xbias vdd 0 vbp vbn 0 lp gate pdb lpg bias

* VBP load, one monitor unit held at 1.2 V and the other 39 units of the core at VDD/2
Xmonitor monitor vbp vdd vdd sg13_hv_pmos w=5u l=4u ng=1
Vmonitor monitor 0 1.2
Xrest rest vbp vdd vdd sg13_hv_pmos w=195u l=4u ng=39
Erest rest 0 vdd 0 0.5

* VBN load, the gate of M13
Xsink sink vbn 0 0 sg13_hv_nmos w=5u l=4u ng=1
Vsink sink 0 0.5

* top-level wire loads
Cvbp vbp 0 10f
Cvbn vbn 0 10f

.control
set num_threads=1

* Measure the unit current at the corner
op
let ibias_ua = 1e6*i(vmonitor)
echo "ibias_ua = $&ibias_ua"
set ibias = "$&ibias_ua"

* Sweep the supply
dc vdd 3.0 3.6 0.01
let current = 1e6*i(vmonitor)
let ibias_vdd_pct = 100*(vecmax(current) - vecmin(current))/$ibias
echo "ibias_vdd_pct = $&ibias_vdd_pct"
write bias_vdd.raw current v(vbp) v(vbn)

* Sweep the temperature
dc temp -40 125 5
let current = 1e6*i(vmonitor)
let ibias_cold_ua = current[0]
let ibias_hot_ua = current[length(current) - 1]
echo "ibias_cold_ua = $&ibias_cold_ua"
echo "ibias_hot_ua = $&ibias_hot_ua"
write bias_temp.raw current v(vbp) v(vbn)

* Ramp the supply in 1 us from zero
tran 10n 101u uic
let current = 1e6*i(vmonitor)
let error = abs(current/$ibias - 1)
write bias_start.raw current v(vdd) v(vbp) v(vbn)

* Find the last entry into 1% of the operating-point current
* The run must end inside the band, otherwise the last crossing is an exit.
let error_end = error[length(error) - 1]
if error_end > 0.01
  echo "bias_start_us = failed"
else
  meas tran entry when error=0.01 cross=last
  let bias_start_us = 1e6*(entry - 1u)
  if bias_start_us < 0
    let bias_start_us = 0
  end
  echo "bias_start_us = $&bias_start_us"
end
.endc
.end
