hesfuse macro bench: program a pattern bit by bit and read it back
* Written by benches/make_macro.py; change that script, not this deck.

.include hesfuse_harness.inc
.option klu bypass=1

.param fuse_t_blow = 1e-07

Vvdd VDD 0 {vdd}
Vfs fsource_drv 0 PWL(
+ 0 0 3e-07 0 5e-07 {vfsource} 1e-06 {vfsource}
+ 1.2e-06 0 1.9e-06 0 2.1e-06 {vfsource} 2.6e-06 {vfsource}
+ 2.8e-06 0 3.5e-06 0 3.7e-06 {vfsource} 4.2e-06 {vfsource}
+ 4.4e-06 0 5.1e-06 0 5.3e-06 {vfsource} 5.8e-06 {vfsource}
+ 6e-06 0 6.7e-06 0 6.9e-06 {vfsource} 7.4e-06 {vfsource}
+ 7.6e-06 0 8.3e-06 0 8.5e-06 {vfsource} 9e-06 {vfsource}
+ 9.2e-06 0 9.9e-06 0 1.01e-05 {vfsource} 1.06e-05 {vfsource}
+ 1.08e-05 0 1.15e-05 0 1.17e-05 {vfsource} 1.22e-05 {vfsource}
+ 1.24e-05 0 1.385e-05 0 1.405e-05 {vfsource})
Vrd rd_drv 0 PWL(
+ 0 0 1.31e-06 0 1.311e-06 {vdd} {1.31e-06+t_rd} {vdd}
+ {1.31e-06+t_rd+1n} 0 1.56e-06 0 1.561e-06 {vdd} {1.56e-06+t_rd} {vdd}
+ {1.56e-06+t_rd+1n} 0 2.91e-06 0 2.911e-06 {vdd} {2.91e-06+t_rd} {vdd}
+ {2.91e-06+t_rd+1n} 0 3.16e-06 0 3.161e-06 {vdd} {3.16e-06+t_rd} {vdd}
+ {3.16e-06+t_rd+1n} 0 4.51e-06 0 4.511e-06 {vdd} {4.51e-06+t_rd} {vdd}
+ {4.51e-06+t_rd+1n} 0 4.76e-06 0 4.761e-06 {vdd} {4.76e-06+t_rd} {vdd}
+ {4.76e-06+t_rd+1n} 0 6.11e-06 0 6.111e-06 {vdd} {6.11e-06+t_rd} {vdd}
+ {6.11e-06+t_rd+1n} 0 6.36e-06 0 6.361e-06 {vdd} {6.36e-06+t_rd} {vdd}
+ {6.36e-06+t_rd+1n} 0 7.71e-06 0 7.711e-06 {vdd} {7.71e-06+t_rd} {vdd}
+ {7.71e-06+t_rd+1n} 0 7.96e-06 0 7.961e-06 {vdd} {7.96e-06+t_rd} {vdd}
+ {7.96e-06+t_rd+1n} 0 9.31e-06 0 9.311e-06 {vdd} {9.31e-06+t_rd} {vdd}
+ {9.31e-06+t_rd+1n} 0 9.56e-06 0 9.561e-06 {vdd} {9.56e-06+t_rd} {vdd}
+ {9.56e-06+t_rd+1n} 0 1.091e-05 0 1.0911e-05 {vdd} {1.091e-05+t_rd} {vdd}
+ {1.091e-05+t_rd+1n} 0 1.116e-05 0 1.1161e-05 {vdd} {1.116e-05+t_rd} {vdd}
+ {1.116e-05+t_rd+1n} 0 1.251e-05 0 1.2511e-05 {vdd} {1.251e-05+t_rd} {vdd}
+ {1.251e-05+t_rd+1n} 0 1.276e-05 0 1.2761e-05 {vdd} {1.276e-05+t_rd} {vdd}
+ {1.276e-05+t_rd+1n} 0 1.301e-05 0 1.3011e-05 {vdd} {1.301e-05+t_rd} {vdd}
+ {1.301e-05+t_rd+1n} 0 1.326e-05 0 1.3261e-05 {vdd} {1.326e-05+t_rd} {vdd}
+ {1.326e-05+t_rd+1n} 0 1.351e-05 0 1.3511e-05 {vdd} {1.351e-05+t_rd} {vdd}
+ {1.351e-05+t_rd+1n} 0 1.416e-05 0 1.4161e-05 {vdd} {1.416e-05+t_rd} {vdd}
+ {1.416e-05+t_rd+1n} 0)
Vse saenb_drv 0 PWL(
+ 0 {vdd} {1.31e-06+t_sae} {vdd} {1.31e-06+t_sae+1n} 0 {1.31e-06+t_rd} 0
+ {1.31e-06+t_rd+1n} {vdd} {1.56e-06+t_sae} {vdd} {1.56e-06+t_sae+1n} 0 {1.56e-06+t_rd} 0
+ {1.56e-06+t_rd+1n} {vdd} {2.91e-06+t_sae} {vdd} {2.91e-06+t_sae+1n} 0 {2.91e-06+t_rd} 0
+ {2.91e-06+t_rd+1n} {vdd} {3.16e-06+t_sae} {vdd} {3.16e-06+t_sae+1n} 0 {3.16e-06+t_rd} 0
+ {3.16e-06+t_rd+1n} {vdd} {4.51e-06+t_sae} {vdd} {4.51e-06+t_sae+1n} 0 {4.51e-06+t_rd} 0
+ {4.51e-06+t_rd+1n} {vdd} {4.76e-06+t_sae} {vdd} {4.76e-06+t_sae+1n} 0 {4.76e-06+t_rd} 0
+ {4.76e-06+t_rd+1n} {vdd} {6.11e-06+t_sae} {vdd} {6.11e-06+t_sae+1n} 0 {6.11e-06+t_rd} 0
+ {6.11e-06+t_rd+1n} {vdd} {6.36e-06+t_sae} {vdd} {6.36e-06+t_sae+1n} 0 {6.36e-06+t_rd} 0
+ {6.36e-06+t_rd+1n} {vdd} {7.71e-06+t_sae} {vdd} {7.71e-06+t_sae+1n} 0 {7.71e-06+t_rd} 0
+ {7.71e-06+t_rd+1n} {vdd} {7.96e-06+t_sae} {vdd} {7.96e-06+t_sae+1n} 0 {7.96e-06+t_rd} 0
+ {7.96e-06+t_rd+1n} {vdd} {9.31e-06+t_sae} {vdd} {9.31e-06+t_sae+1n} 0 {9.31e-06+t_rd} 0
+ {9.31e-06+t_rd+1n} {vdd} {9.56e-06+t_sae} {vdd} {9.56e-06+t_sae+1n} 0 {9.56e-06+t_rd} 0
+ {9.56e-06+t_rd+1n} {vdd} {1.091e-05+t_sae} {vdd} {1.091e-05+t_sae+1n} 0 {1.091e-05+t_rd} 0
+ {1.091e-05+t_rd+1n} {vdd} {1.116e-05+t_sae} {vdd} {1.116e-05+t_sae+1n} 0 {1.116e-05+t_rd} 0
+ {1.116e-05+t_rd+1n} {vdd} {1.251e-05+t_sae} {vdd} {1.251e-05+t_sae+1n} 0 {1.251e-05+t_rd} 0
+ {1.251e-05+t_rd+1n} {vdd} {1.276e-05+t_sae} {vdd} {1.276e-05+t_sae+1n} 0 {1.276e-05+t_rd} 0
+ {1.276e-05+t_rd+1n} {vdd} {1.301e-05+t_sae} {vdd} {1.301e-05+t_sae+1n} 0 {1.301e-05+t_rd} 0
+ {1.301e-05+t_rd+1n} {vdd} {1.326e-05+t_sae} {vdd} {1.326e-05+t_sae+1n} 0 {1.326e-05+t_rd} 0
+ {1.326e-05+t_rd+1n} {vdd} {1.351e-05+t_sae} {vdd} {1.351e-05+t_sae+1n} 0 {1.351e-05+t_rd} 0
+ {1.351e-05+t_rd+1n} {vdd} {1.416e-05+t_sae} {vdd} {1.416e-05+t_sae+1n} 0 {1.416e-05+t_rd} 0
+ {1.416e-05+t_rd+1n} {vdd})
Vmrg mrg_drv 0 PWL(
+ 0 0 1.3e-06 0 1.301e-06 {vdd} 1.291e-05 {vdd}
+ 1.2911e-05 0 1.316e-05 0 1.3161e-05 {vdd} 1.415e-05 {vdd}
+ 1.4151e-05 0)
Vpgm pgm_drv 0 PWL(
+ 0 0 6e-07 0 6.01e-07 {vdd} 9e-07 {vdd}
+ 9.01e-07 0 2.2e-06 0 2.201e-06 {vdd} 2.5e-06 {vdd}
+ 2.501e-06 0 3.8e-06 0 3.801e-06 {vdd} 4.1e-06 {vdd}
+ 4.101e-06 0 5.4e-06 0 5.401e-06 {vdd} 5.7e-06 {vdd}
+ 5.701e-06 0 7e-06 0 7.001e-06 {vdd} 7.3e-06 {vdd}
+ 7.301e-06 0 8.6e-06 0 8.601e-06 {vdd} 8.9e-06 {vdd}
+ 8.901e-06 0 1.02e-05 0 1.0201e-05 {vdd} 1.05e-05 {vdd}
+ 1.0501e-05 0 1.18e-05 0 1.1801e-05 {vdd} 1.21e-05 {vdd}
+ 1.2101e-05 0 1.417e-05 0 1.4171e-05 {vdd} {1.416e-05+t_rd-10n} {vdd}
+ {1.416e-05+t_rd-9n} 0)
Vdin din_drv 0 PWL(
+ 0 0 2e-07 0 2.01e-07 {vdd} 1.46e-06 {vdd}
+ 1.461e-06 0 2.9e-06 0 2.901e-06 {vdd} 3.06e-06 {vdd}
+ 3.061e-06 0 3.4e-06 0 3.401e-06 {vdd} 4.66e-06 {vdd}
+ 4.661e-06 0 6.1e-06 0 6.101e-06 {vdd} 6.26e-06 {vdd}
+ 6.261e-06 0 7.7e-06 0 7.701e-06 {vdd} 7.86e-06 {vdd}
+ 7.861e-06 0 8.2e-06 0 8.201e-06 {vdd} 9.46e-06 {vdd}
+ 9.461e-06 0 1.09e-05 0 1.0901e-05 {vdd} 1.106e-05 {vdd}
+ 1.1061e-05 0 1.14e-05 0 1.1401e-05 {vdd} 1.266e-05 {vdd}
+ 1.2661e-05 0 1.316e-05 0 1.3161e-05 {vdd} 1.341e-05 {vdd}
+ 1.3411e-05 0)
Va0 a0_drv 0 PWL(
+ 0 0 1.8e-06 0 1.801e-06 {vdd} 3.4e-06 {vdd}
+ 3.401e-06 0 5e-06 0 5.001e-06 {vdd} 6.6e-06 {vdd}
+ 6.601e-06 0 8.2e-06 0 8.201e-06 {vdd} 9.8e-06 {vdd}
+ 9.801e-06 0 1.14e-05 0 1.1401e-05 {vdd} 1.375e-05 {vdd}
+ 1.3751e-05 0)
Va1 a1_drv 0 PWL(
+ 0 0 3.4e-06 0 3.401e-06 {vdd} 6.6e-06 {vdd}
+ 6.601e-06 0 9.8e-06 0 9.801e-06 {vdd} 1.375e-05 {vdd}
+ 1.3751e-05 0)
Va2 a2_drv 0 PWL(
+ 0 0 6.6e-06 0 6.601e-06 {vdd} 1.375e-05 {vdd}
+ 1.3751e-05 0)

* output latches start at 0
.ic v(xdut.xcp0.xsaa_q)=0 v(xdut.xcp0.xsaa_qb)={vdd} v(xdut.xcp0.xsab_q)=0 v(xdut.xcp0.xsab_qb)={vdd} v(xdut.xcp1.xsaa_q)=0 v(xdut.xcp1.xsaa_qb)={vdd} v(xdut.xcp1.xsab_q)=0 v(xdut.xcp1.xsab_qb)={vdd} v(xdut.xcp2.xsaa_q)=0 v(xdut.xcp2.xsaa_qb)={vdd} v(xdut.xcp2.xsab_q)=0 v(xdut.xcp2.xsab_qb)={vdd} v(xdut.xcp3.xsaa_q)=0 v(xdut.xcp3.xsaa_qb)={vdd} v(xdut.xcp3.xsab_q)=0 v(xdut.xcp3.xsab_qb)={vdd}

.control
set num_threads=1
tran 1n 1.46e-05 0 10n
let half = v(vdd)[0]/2
compose expected values 1 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1 1 1 1 1 1 1 0 1 0 0 0 0 0 1 0 1 1 1 1 1 1 1 0 1 0 0 0 0 0 1 0 1 0 1 1 1 1 1 0 1 0 0 0 0 0 1 0 1 0 0 1 1 1 1 0 1 0 0 1 0 0 1 0 1 0 0 1 1 1 1 0 1 0 0 1 0 0 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
let reads = 20
let errors = 0

* DOUT at each RD fall against the expected byte
let read = 0
while read < reads
  let count = read + 1
  meas tran t_sample when v(rd)=$&half fall=$&count
  let d0 = -1000
  meas tran d0 find v(dout0) at=$&t_sample
  let want = expected[8*read+0]
  if d0 < -1
    let errors = errors + 1
  else
    let got = pos(d0 - half)
    let errors = errors + abs(got - want)
  end
  let d1 = -1000
  meas tran d1 find v(dout1) at=$&t_sample
  let want = expected[8*read+1]
  if d1 < -1
    let errors = errors + 1
  else
    let got = pos(d1 - half)
    let errors = errors + abs(got - want)
  end
  let d2 = -1000
  meas tran d2 find v(dout2) at=$&t_sample
  let want = expected[8*read+2]
  if d2 < -1
    let errors = errors + 1
  else
    let got = pos(d2 - half)
    let errors = errors + abs(got - want)
  end
  let d3 = -1000
  meas tran d3 find v(dout3) at=$&t_sample
  let want = expected[8*read+3]
  if d3 < -1
    let errors = errors + 1
  else
    let got = pos(d3 - half)
    let errors = errors + abs(got - want)
  end
  let d4 = -1000
  meas tran d4 find v(dout4) at=$&t_sample
  let want = expected[8*read+4]
  if d4 < -1
    let errors = errors + 1
  else
    let got = pos(d4 - half)
    let errors = errors + abs(got - want)
  end
  let d5 = -1000
  meas tran d5 find v(dout5) at=$&t_sample
  let want = expected[8*read+5]
  if d5 < -1
    let errors = errors + 1
  else
    let got = pos(d5 - half)
    let errors = errors + abs(got - want)
  end
  let d6 = -1000
  meas tran d6 find v(dout6) at=$&t_sample
  let want = expected[8*read+6]
  if d6 < -1
    let errors = errors + 1
  else
    let got = pos(d6 - half)
    let errors = errors + abs(got - want)
  end
  let d7 = -1000
  meas tran d7 find v(dout7) at=$&t_sample
  let want = expected[8*read+7]
  if d7 < -1
    let errors = errors + 1
  else
    let got = pos(d7 - half)
    let errors = errors + abs(got - want)
  end
  let byte = 1*pos(d0 - half) + 2*pos(d1 - half) + 4*pos(d2 - half) + 8*pos(d3 - half) + 16*pos(d4 - half) + 32*pos(d5 - half) + 64*pos(d6 - half) + 128*pos(d7 - half)
  let wanted = 1*expected[8*read+0] + 2*expected[8*read+1] + 4*expected[8*read+2] + 8*expected[8*read+3] + 16*expected[8*read+4] + 32*expected[8*read+5] + 64*expected[8*read+6] + 128*expected[8*read+7]
  echo "byte $&count read $&byte expected $&wanted"
  let read = read + 1
end

* fuse currents during the blocked read
let count = 20
meas tran t_blocked_rise when v(rd)=$&half rise=$&count
meas tran t_blocked_fall when v(rd)=$&half fall=$&count
let peak = 0
let i_t0 = abs(v(fsource)-v(xdut.xarr.xt0.fn))/v(xdut.xarr.xt0.xfuse.rnow)
meas tran p_t0 max i_t0 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t0)
let i_t1 = abs(v(fsource)-v(xdut.xarr.xt1.fn))/v(xdut.xarr.xt1.xfuse.rnow)
meas tran p_t1 max i_t1 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t1)
let i_t2 = abs(v(fsource)-v(xdut.xarr.xt2.fn))/v(xdut.xarr.xt2.xfuse.rnow)
meas tran p_t2 max i_t2 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t2)
let i_t3 = abs(v(fsource)-v(xdut.xarr.xt3.fn))/v(xdut.xarr.xt3.xfuse.rnow)
meas tran p_t3 max i_t3 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t3)
let i_t4 = abs(v(fsource)-v(xdut.xarr.xt4.fn))/v(xdut.xarr.xt4.xfuse.rnow)
meas tran p_t4 max i_t4 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t4)
let i_t5 = abs(v(fsource)-v(xdut.xarr.xt5.fn))/v(xdut.xarr.xt5.xfuse.rnow)
meas tran p_t5 max i_t5 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t5)
let i_t6 = abs(v(fsource)-v(xdut.xarr.xt6.fn))/v(xdut.xarr.xt6.xfuse.rnow)
meas tran p_t6 max i_t6 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t6)
let i_t7 = abs(v(fsource)-v(xdut.xarr.xt7.fn))/v(xdut.xarr.xt7.xfuse.rnow)
meas tran p_t7 max i_t7 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_t7)
let i_c0 = abs(v(fsource)-v(xdut.xarr.xc0.fn))/v(xdut.xarr.xc0.xfuse.rnow)
meas tran p_c0 max i_c0 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c0)
let i_c1 = abs(v(fsource)-v(xdut.xarr.xc1.fn))/v(xdut.xarr.xc1.xfuse.rnow)
meas tran p_c1 max i_c1 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c1)
let i_c2 = abs(v(fsource)-v(xdut.xarr.xc2.fn))/v(xdut.xarr.xc2.xfuse.rnow)
meas tran p_c2 max i_c2 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c2)
let i_c3 = abs(v(fsource)-v(xdut.xarr.xc3.fn))/v(xdut.xarr.xc3.xfuse.rnow)
meas tran p_c3 max i_c3 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c3)
let i_c4 = abs(v(fsource)-v(xdut.xarr.xc4.fn))/v(xdut.xarr.xc4.xfuse.rnow)
meas tran p_c4 max i_c4 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c4)
let i_c5 = abs(v(fsource)-v(xdut.xarr.xc5.fn))/v(xdut.xarr.xc5.xfuse.rnow)
meas tran p_c5 max i_c5 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c5)
let i_c6 = abs(v(fsource)-v(xdut.xarr.xc6.fn))/v(xdut.xarr.xc6.xfuse.rnow)
meas tran p_c6 max i_c6 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c6)
let i_c7 = abs(v(fsource)-v(xdut.xarr.xc7.fn))/v(xdut.xarr.xc7.xfuse.rnow)
meas tran p_c7 max i_c7 from=$&t_blocked_rise to=$&t_blocked_fall
let peak = max(peak, p_c7)
let blocked_fuse_ua = peak*1e6
echo "blocked_fuse_ua = $&blocked_fuse_ua"
if peak > 10u
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
.end
