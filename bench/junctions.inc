* ibazero junctions of M8 and M10

* Include after the bench's own control block, which leaves its transient or sweep as
* the current plot. M8's well is NZ and M10's well is NB.
.control

* largest forward bias, whole run
let nz = v(xdut.nz)
let nz_min_v = vecmin(nz)
let m8_forward_mv = 1000*max(vecmax(v(xdut.n1) - nz), vecmax(-nz))
let m10_forward_mv = 1000*max(vecmax(v(xdut.gd) - v(xdut.nb)), vecmax(-v(xdut.nb)))
echo "nz_min_v = $&nz_min_v"
echo "m8_forward_mv = $&m8_forward_mv"
echo "m10_forward_mv = $&m10_forward_mv"
.endc
