* The common-mode error at one instant, as the whole-modulator benches define it (cm_err_mv of the
* wake and sleep benches). A fragment of control lines, included inside the .control blocks of
* benches/measure_wake.inc and benches/measure_sleep.inc. It needs the saved vectors
* v(xdut.u1p), v(xdut.u1n), v(xdut.u2p), v(xdut.u2n), v(xdut.vcmo) and, as a vector, tcm: the
* instant (valid's rise). It sets cm_e1v and cm_e2v, |(outp + outn)/2 - vcmo| of the first and
* second integrator at tcm in V, and cm_vco, vcmo there. Each starts at -1: a value that could
* not be read keeps it.
let cm_e1 = abs((v(xdut.u1p) + v(xdut.u1n)) / 2 - v(xdut.vcmo))
let cm_e2 = abs((v(xdut.u2p) + v(xdut.u2n)) / 2 - v(xdut.vcmo))
let cm_e1v = -1
let cm_e2v = -1
let cm_vco = -1
meas tran cm_e1v find cm_e1 at=$&tcm
meas tran cm_e2v find cm_e2 at=$&tcm
meas tran cm_vco find v(xdut.vcmo) at=$&tcm
