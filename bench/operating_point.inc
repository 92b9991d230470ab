* ibazero operating-point figures

* Test currents at NZ, N1 and VOUT, zero except in the 10 Hz runs below. They read Rz and
* gm6 from node voltages alone, so the figures hold on the flat extraction, whose devices
* are renumbered finger by finger.
Itestz 0 xdut.nz dc 0 ac 0
Itestn1 0 xdut.n1 dc 0 ac 0
Itestout 0 vout dc 0 ac 0

.control
set num_threads=1
op

* replica tracking
let nb_n1_mv = 1000*(v(xdut.nb) - v(xdut.n1))
let vg_v = v(xdut.g)
echo "nb_n1_mv = $&nb_n1_mv"
echo "vg_v = $&vg_v"

* baseline of the bench's own ac sources
ac lin 1 10 10
let base_z = real(v(xdut.nz) - v(xdut.n1))
let base_n1 = real(v(xdut.n1))
let base_out = real(v(vout))
set base_z = $&base_z
set base_n1 = $&base_n1
set base_out = $&base_out

* Rz, all of the NZ current through M8 at 10 Hz
alter @itestz[acmag] = 1
ac lin 1 10 10
let rz = real(v(xdut.nz) - v(xdut.n1)) - $base_z
set rz = $&rz
alter @itestz[acmag] = 0

* gm6 from the VOUT node equation in two runs
alter @itestout[acmag] = 1
ac lin 1 10 10
let n1_out = real(v(xdut.n1)) - $base_n1
let out_out = real(v(vout)) - $base_out
set n1_out = $&n1_out
set out_out = $&out_out
alter @itestout[acmag] = 0
alter @itestn1[acmag] = 1
ac lin 1 10 10
let n1_n1 = real(v(xdut.n1)) - $base_n1
let out_n1 = real(v(vout)) - $base_out
alter @itestn1[acmag] = 0
let gm6 = out_n1/($n1_out*out_n1 - n1_n1*$out_out)
let rz = $rz
let k = gm6*rz
let rz_kohm = rz/1000
let gm6_ms = 1000*gm6
echo "rz_kohm = $&rz_kohm"
echo "gm6_ms = $&gm6_ms"
echo "k = $&k"
.endc
