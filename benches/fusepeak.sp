hesfuse fusepeak bench: peak current through every intact fuse during reads
* The byte holds 0xA5. A normal read, then a margin read with DIN = 1, each over both
* RWL edges and both SAENb edges, with time steps of 20 ps or less. In the margin read
* the bits that hold 1 have the reference on their intact side and the bits that hold
* 0 have it on their blown side, so both cases are covered.

.include hesfuse_harness.inc

.param fuse_r_t0 = 50k fuse_r_c1 = 50k fuse_r_t2 = 50k fuse_r_c3 = 50k
.param fuse_r_c4 = 50k fuse_r_t5 = 50k fuse_r_c6 = 50k fuse_r_t7 = 50k
.param t_start = 10n t_period = {t_rd + 60n}
.csparam t_stop = {t_start + 2*t_period}

Vvdd VDD 0 {vdd}
Vfs fsource_drv 0 0
Vrd rd_drv 0 PULSE(0 {vdd} {t_start} 1n 1n {t_rd} {t_period})
Vse saenb_drv 0 PULSE({vdd} 0 {t_start+t_sae} 1n 1n {t_rd-t_sae} {t_period})
Vmrg mrg_drv 0 PWL(0 0 {t_start+t_period-40n} 0 {t_start+t_period-39n} {vdd})
Vdin din_drv 0 PWL(0 0 {t_start+t_period-40n} 0 {t_start+t_period-39n} {vdd})
Vpgm pgm_drv 0 0
Va0 a0_drv 0 0
Va1 a1_drv 0 0
Va2 a2_drv 0 0

.ic v(xdut.xcp0.xsaA.q)=0 v(xdut.xcp0.xsaA.qb)={vdd} v(xdut.xcp0.xsaB.q)=0 v(xdut.xcp0.xsaB.qb)={vdd} v(xdut.xcp1.xsaA.q)=0 v(xdut.xcp1.xsaA.qb)={vdd} v(xdut.xcp1.xsaB.q)=0 v(xdut.xcp1.xsaB.qb)={vdd} v(xdut.xcp2.xsaA.q)=0 v(xdut.xcp2.xsaA.qb)={vdd} v(xdut.xcp2.xsaB.q)=0 v(xdut.xcp2.xsaB.qb)={vdd} v(xdut.xcp3.xsaA.q)=0 v(xdut.xcp3.xsaA.qb)={vdd} v(xdut.xcp3.xsaB.q)=0 v(xdut.xcp3.xsaB.qb)={vdd}

.control
set num_threads=1
tran 10p $&t_stop 0 20p
let peak = 0
let i_c0 = abs(v(fsource)-v(xdut.xarr.xc0.fn))/v(xdut.xarr.xc0.xfuse.rnow)
let peak = max(peak, vecmax(i_c0))
let i_t1 = abs(v(fsource)-v(xdut.xarr.xt1.fn))/v(xdut.xarr.xt1.xfuse.rnow)
let peak = max(peak, vecmax(i_t1))
let i_c2 = abs(v(fsource)-v(xdut.xarr.xc2.fn))/v(xdut.xarr.xc2.xfuse.rnow)
let peak = max(peak, vecmax(i_c2))
let i_t3 = abs(v(fsource)-v(xdut.xarr.xt3.fn))/v(xdut.xarr.xt3.xfuse.rnow)
let peak = max(peak, vecmax(i_t3))
let i_t4 = abs(v(fsource)-v(xdut.xarr.xt4.fn))/v(xdut.xarr.xt4.xfuse.rnow)
let peak = max(peak, vecmax(i_t4))
let i_c5 = abs(v(fsource)-v(xdut.xarr.xc5.fn))/v(xdut.xarr.xc5.xfuse.rnow)
let peak = max(peak, vecmax(i_c5))
let i_t6 = abs(v(fsource)-v(xdut.xarr.xt6.fn))/v(xdut.xarr.xt6.xfuse.rnow)
let peak = max(peak, vecmax(i_t6))
let i_c7 = abs(v(fsource)-v(xdut.xarr.xc7.fn))/v(xdut.xarr.xc7.xfuse.rnow)
let peak = max(peak, vecmax(i_c7))
let i_unblown_ua = peak*1e6
echo "i_unblown_ua = $&i_unblown_ua"
.endc
.end
