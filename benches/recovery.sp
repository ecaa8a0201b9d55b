hesfuse recovery bench: how long after RD falls the read path is back at idle
* The byte holds 0xA5. A normal read, margin reads with DIN = 1 and DIN = 0, and a normal
* read in which SAENb never falls, each followed by 400 ns of RD low. A read has recovered
* once RWL is below 0.1 V, VBP within 10 mV of VDD, the bias gate and ramps at VSS, PRE,
* LDENB and the amplifier controls above 90% of VDD, and every amplifier's tail, drains and
* outputs below 0.1 V. recovery_ns is the worst read's time from RD falling through 50% to
* the last of these.

.include hesfuse_readpath.inc
.option klu bypass=0

.param fuse_r_t0 = 50k fuse_r_c1 = 50k fuse_r_t2 = 50k fuse_r_c3 = 50k
.param fuse_r_c4 = 50k fuse_r_t5 = 50k fuse_r_c6 = 50k fuse_r_t7 = 50k
.param t_start = 10n t_gap = 400n t_period = {1n + t_rd + t_gap}
.csparam t_stop = {t_start + 4*t_period} gap = {t_gap}

Vvdd VDD 0 {vdd}
Vrd rd_drv 0 PULSE(0 {vdd} {t_start} 1n 1n {t_rd} {t_period})
* SAENb falls in the first three reads only
Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0
+ {t_start+t_rd} 0 {t_start+t_rd+1n} {vdd}
+ {t_start+t_period+t_sae} {vdd} {t_start+t_period+t_sae+1n} 0
+ {t_start+t_period+t_rd} 0 {t_start+t_period+t_rd+1n} {vdd}
+ {t_start+2*t_period+t_sae} {vdd} {t_start+2*t_period+t_sae+1n} 0
+ {t_start+2*t_period+t_rd} 0 {t_start+2*t_period+t_rd+1n} {vdd})
Vmrg mrg_drv 0 PWL(0 0 {t_start+t_period-200n} 0 {t_start+t_period-199n} {vdd}
+ {t_start+3*t_period-200n} {vdd} {t_start+3*t_period-199n} 0)
Vdin din_drv 0 PWL(0 0 {t_start+t_period-200n} 0 {t_start+t_period-199n} {vdd}
+ {t_start+2*t_period-200n} {vdd} {t_start+2*t_period-199n} 0)

.ic v(xcp0.xsaa_q)=0 v(xcp0.xsaa_qb)={vdd} v(xcp0.xsab_q)=0 v(xcp0.xsab_qb)={vdd} v(xcp1.xsaa_q)=0 v(xcp1.xsaa_qb)={vdd} v(xcp1.xsab_q)=0 v(xcp1.xsab_qb)={vdd} v(xcp2.xsaa_q)=0 v(xcp2.xsaa_qb)={vdd} v(xcp2.xsab_q)=0 v(xcp2.xsab_qb)={vdd} v(xcp3.xsaa_q)=0 v(xcp3.xsaa_qb)={vdd} v(xcp3.xsab_q)=0 v(xcp3.xsab_qb)={vdd}

.control
set num_threads=1
tran 0.2n $&t_stop 0 1n
let half = v(vdd)[0]/2
let top = 0.9*v(vdd)[0]
let worst = 0
let read = 1
while read <= 4
  meas tran t_fall when v(rd)=$&half fall=$&read
  let window = (time gt t_fall) * (time lt t_fall + gap)
  let bad = (v(rwl) gt 0.1) + (v(vdd) - v(vbp) gt 0.01)
  let bad = bad + (v(xbias.ng) gt 0.1) + (v(xbias.rampa) gt 0.1) + (v(xbias.rampb) gt 0.1)
  let bad = bad + (v(pre) lt top) + (v(ldenb) lt top)
  let bad = bad + (v(satrack) lt top) + (v(sareset) lt top) + (v(sadrain) lt top)
  let bad = bad + (v(xcp0.xsaa_tail) gt 0.1) + (v(xcp0.xsaa_x) gt 0.1) + (v(xcp0.xsaa_xb) gt 0.1) + (v(xcp0.xsaa_set) gt 0.1) + (v(xcp0.xsaa_clear) gt 0.1)
  let bad = bad + (v(xcp0.xsab_tail) gt 0.1) + (v(xcp0.xsab_x) gt 0.1) + (v(xcp0.xsab_xb) gt 0.1) + (v(xcp0.xsab_set) gt 0.1) + (v(xcp0.xsab_clear) gt 0.1)
  let bad = bad + (v(xcp1.xsaa_tail) gt 0.1) + (v(xcp1.xsaa_x) gt 0.1) + (v(xcp1.xsaa_xb) gt 0.1) + (v(xcp1.xsaa_set) gt 0.1) + (v(xcp1.xsaa_clear) gt 0.1)
  let bad = bad + (v(xcp1.xsab_tail) gt 0.1) + (v(xcp1.xsab_x) gt 0.1) + (v(xcp1.xsab_xb) gt 0.1) + (v(xcp1.xsab_set) gt 0.1) + (v(xcp1.xsab_clear) gt 0.1)
  let bad = bad + (v(xcp2.xsaa_tail) gt 0.1) + (v(xcp2.xsaa_x) gt 0.1) + (v(xcp2.xsaa_xb) gt 0.1) + (v(xcp2.xsaa_set) gt 0.1) + (v(xcp2.xsaa_clear) gt 0.1)
  let bad = bad + (v(xcp2.xsab_tail) gt 0.1) + (v(xcp2.xsab_x) gt 0.1) + (v(xcp2.xsab_xb) gt 0.1) + (v(xcp2.xsab_set) gt 0.1) + (v(xcp2.xsab_clear) gt 0.1)
  let bad = bad + (v(xcp3.xsaa_tail) gt 0.1) + (v(xcp3.xsaa_x) gt 0.1) + (v(xcp3.xsaa_xb) gt 0.1) + (v(xcp3.xsaa_set) gt 0.1) + (v(xcp3.xsaa_clear) gt 0.1)
  let bad = bad + (v(xcp3.xsab_tail) gt 0.1) + (v(xcp3.xsab_x) gt 0.1) + (v(xcp3.xsab_xb) gt 0.1) + (v(xcp3.xsab_set) gt 0.1) + (v(xcp3.xsab_clear) gt 0.1)
  let last = vecmax((bad gt 0)*window*time)
  let recovery = max(0, last - t_fall)*1e9
  echo "recovery: read $&read back at idle $&recovery ns after RD fell"
  let worst = max(worst, recovery)
  let read = read + 1
end
let recovery_ns = worst
echo "recovery_ns = $&recovery_ns"
.endc
.end
