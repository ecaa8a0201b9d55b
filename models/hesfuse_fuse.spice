* hesfuse eFuse bench model
*
* The kit has no fuse device, so this subcircuit stands for the silicided poly link.
* Each of the 16 fuses takes its starting resistance from a global parameter
* (fuse_r_t<bit> for the true cell, fuse_r_c<bit> for the complement cell), which a
* bench sets with .param or alterparam. While fuse_blow = 1 a current above
* fuse_i_blow held for fuse_t_blow blows the link: its resistance then moves to
* fuse_r_blown over a further fuse_t_blow and stays there.

.param fuse_r_unblown = 100
.param fuse_r_blown = 50k
.param fuse_i_blow = 10m
.param fuse_t_blow = 1u
.param fuse_blow = 1

* starting resistance of each fuse
.param fuse_r_t0 = {fuse_r_unblown} fuse_r_c0 = {fuse_r_unblown}
.param fuse_r_t1 = {fuse_r_unblown} fuse_r_c1 = {fuse_r_unblown}
.param fuse_r_t2 = {fuse_r_unblown} fuse_r_c2 = {fuse_r_unblown}
.param fuse_r_t3 = {fuse_r_unblown} fuse_r_c3 = {fuse_r_unblown}
.param fuse_r_t4 = {fuse_r_unblown} fuse_r_c4 = {fuse_r_unblown}
.param fuse_r_t5 = {fuse_r_unblown} fuse_r_c5 = {fuse_r_unblown}
.param fuse_r_t6 = {fuse_r_unblown} fuse_r_c6 = {fuse_r_unblown}
.param fuse_r_t7 = {fuse_r_unblown} fuse_r_c7 = {fuse_r_unblown}

.subckt hesfuse_fuse top bot r0=100

* blow state: 0 intact, 1 blow starts, 2 blown
* Once the state passes 1 it runs on to 2 whatever the current does, so a blow
* that lowers its own current still completes.
Bstate 0 state I = {fuse_blow} * 1p / {fuse_t_blow}
+ * (((abs(v(top, bot)) / min(max(v(rnow), 1), 1e7) > {fuse_i_blow}) || (v(state) > 1)) && (v(state) < 2) ? 1 : 0)
Cstate state 0 1p
Rstate state 0 1e15

* starting resistance, held as a source value so that a trip search can alter it
* between reads without parsing the netlist again
Vstart start 0 {r0}

* resistance, moved from the start to fuse_r_blown on a log scale
Brnow rnow 0 V = v(start) * pow({fuse_r_blown} / v(start), min(max(v(state) - 1, 0), 1))

* The clamp only acts on wild Newton iterates, which otherwise overflow the derivative.
Blink top bot I = v(top, bot) / min(max(v(rnow), 1), 1e7)
.ends hesfuse_fuse
