hesfuse power bench: read energy and standby current
* The byte holds 0xA5. One normal read at the datasheet timing, then idle with the
* program supply at 0 V. Standby is the sum of the mean currents into VDD, FSOURCE and
* IBIAS over the last microsecond; the read energy is drawn from VDD and IBIAS from RD
* rise to 100 ns after RD falls.

.include hesfuse_harness.inc
.option klu

.param fuse_r_t0 = 50k fuse_r_c1 = 50k fuse_r_t2 = 50k fuse_r_c3 = 50k
.param fuse_r_c4 = 50k fuse_r_t5 = 50k fuse_r_c6 = 50k fuse_r_t7 = 50k
.param t_start = 100n t_idle = 2u
.csparam t_stop = {t_start + t_rd + t_idle}

Vvdd VDD 0 {vdd}
Vfs fsource_drv 0 0
Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd} {t_start+t_rd} {vdd} {t_start+t_rd+1n} 0)
Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0
+ {t_start+t_rd} 0 {t_start+t_rd+1n} {vdd})
Vmrg mrg_drv 0 0
Vpgm pgm_drv 0 0
Vdin din_drv 0 0
Va0 a0_drv 0 0
Va1 a1_drv 0 0
Va2 a2_drv 0 0

.ic v(xdut.xcp0.xsaa_q)=0 v(xdut.xcp0.xsaa_qb)={vdd} v(xdut.xcp0.xsab_q)=0 v(xdut.xcp0.xsab_qb)={vdd}
.ic v(xdut.xcp1.xsaa_q)=0 v(xdut.xcp1.xsaa_qb)={vdd} v(xdut.xcp1.xsab_q)=0 v(xdut.xcp1.xsab_qb)={vdd}
.ic v(xdut.xcp2.xsaa_q)=0 v(xdut.xcp2.xsaa_qb)={vdd} v(xdut.xcp2.xsab_q)=0 v(xdut.xcp2.xsab_qb)={vdd}
.ic v(xdut.xcp3.xsaa_q)=0 v(xdut.xcp3.xsaa_qb)={vdd} v(xdut.xcp3.xsab_q)=0 v(xdut.xcp3.xsab_qb)={vdd}

.control
set num_threads=1
tran 0.1n $&t_stop 0 5n
let half = v(vdd)[0]/2
let t_end = time[length(time) - 1]
let t_quiet = t_end - 1u

* supply power into the macro's pins
let p_read = -v(vdd)*i(vvdd) + v(ibias)*i(vibias)
meas tran t_rd_rise when v(rd)=$&half rise=1
meas tran t_rd_fall when v(rd)=$&half fall=1
let t_read_end = t_rd_fall + 100n
meas tran e_read integ p_read from=$&t_rd_rise to=$&t_read_end

* idle current: the mean of each pin, as a magnitude
* Means, because the trapezoidal rule leaves a point-to-point ringing of the supply
* current into the decoupling-free bench that is far larger than the leakage.
meas tran i_vdd avg i(vvdd) from=$&t_quiet to=$&t_end
meas tran i_fsource avg i(vfs) from=$&t_quiet to=$&t_end
meas tran i_ibias avg i(vibias) from=$&t_quiet to=$&t_end
let i_idle_mean = abs(i_vdd) + abs(i_fsource) + abs(i_ibias)

let e_read_pj = e_read*1e12
let i_standby_na = i_idle_mean*1e9
echo "e_read_pj = $&e_read_pj"
echo "i_standby_na = $&i_standby_na"
.endc
.end
