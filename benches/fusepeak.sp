hesfuse fusepeak bench: peak current through every intact fuse during reads
* The byte holds 0xA5. A normal read, then a margin read with DIN = 1, each over both
* RWL edges and both SAENb edges, on the read path. In the margin read the bits that
* hold 1 have the reference on their intact side and the bits that hold 0 have it on
* their blown side, so both cases are covered. RD stays low for t_rd_low between the reads, and MRG and
* DIN move exactly t_mode_setup before the second RD rise.

.include hesfuse_readpath.inc
.option klu

.param fuse_r_t0 = 50k fuse_r_c1 = 50k fuse_r_t2 = 50k fuse_r_c3 = 50k
.param fuse_r_c4 = 50k fuse_r_t5 = 50k fuse_r_c6 = 50k fuse_r_t7 = 50k
.param t_start = 10n t_period = {1n + t_rd + t_rd_low}
.param t_mode = {t_start + t_period - t_mode_setup}
.csparam t_stop = {t_start + 2*t_period}

Vvdd VDD 0 {vdd}
Vrd rd_drv 0 PULSE(0 {vdd} {t_start} 1n 1n {t_rd} {t_period})
Vse saenb_drv 0 PULSE({vdd} 0 {t_start+t_sae} 1n 1n {t_rd-t_sae} {t_period})
Vmrg mrg_drv 0 PWL(0 0 {t_mode} 0 {t_mode+1n} {vdd})
Vdin din_drv 0 PWL(0 0 {t_mode} 0 {t_mode+1n} {vdd})

.ic v(xcp0.xsaa_q)=0 v(xcp0.xsaa_qb)={vdd} v(xcp0.xsab_q)=0 v(xcp0.xsab_qb)={vdd} v(xcp1.xsaa_q)=0 v(xcp1.xsaa_qb)={vdd} v(xcp1.xsab_q)=0 v(xcp1.xsab_qb)={vdd} v(xcp2.xsaa_q)=0 v(xcp2.xsaa_qb)={vdd} v(xcp2.xsab_q)=0 v(xcp2.xsab_qb)={vdd} v(xcp3.xsaa_q)=0 v(xcp3.xsaa_qb)={vdd} v(xcp3.xsab_q)=0 v(xcp3.xsab_qb)={vdd}

.control
set num_threads=1
* Steps of at most 0.1 ns put 50 or more points on every RWL, PRE and load-enable edge.
tran 10p $&t_stop 0 0.1n
let peak = 0
let i_c0 = abs(v(fsource)-v(xarr.xc0.fn))/v(xarr.xc0.xfuse.rnow)
let peak = max(peak, vecmax(i_c0))
let i_t1 = abs(v(fsource)-v(xarr.xt1.fn))/v(xarr.xt1.xfuse.rnow)
let peak = max(peak, vecmax(i_t1))
let i_c2 = abs(v(fsource)-v(xarr.xc2.fn))/v(xarr.xc2.xfuse.rnow)
let peak = max(peak, vecmax(i_c2))
let i_t3 = abs(v(fsource)-v(xarr.xt3.fn))/v(xarr.xt3.xfuse.rnow)
let peak = max(peak, vecmax(i_t3))
let i_t4 = abs(v(fsource)-v(xarr.xt4.fn))/v(xarr.xt4.xfuse.rnow)
let peak = max(peak, vecmax(i_t4))
let i_c5 = abs(v(fsource)-v(xarr.xc5.fn))/v(xarr.xc5.xfuse.rnow)
let peak = max(peak, vecmax(i_c5))
let i_t6 = abs(v(fsource)-v(xarr.xt6.fn))/v(xarr.xt6.xfuse.rnow)
let peak = max(peak, vecmax(i_t6))
let i_c7 = abs(v(fsource)-v(xarr.xc7.fn))/v(xarr.xc7.xfuse.rnow)
let peak = max(peak, vecmax(i_c7))
let i_unblown_ua = peak*1e6
echo "i_unblown_ua = $&i_unblown_ua"

* how long before RD falls the read word line is below 0.5 V, which sets the MRG and DIN hold
let half = v(vdd)[0]/2
meas tran t_rd_fall when v(rd)=$&half fall=1
meas tran t_rwl_low when v(rwl)=0.5 fall=1
let rwl_lead_ns = (t_rd_fall - t_rwl_low)*1e9
echo "rwl_lead_ns = $&rwl_lead_ns"
.endc
.end
