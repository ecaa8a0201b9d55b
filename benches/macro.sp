hesfuse macro bench: program a pattern bit by bit and read it back
* Written by benches/make_macro.py; change that script, not this deck.

.include hesfuse_harness.inc
* no device bypass: with it the idle operating point of the read path can come out
* with the control logic at mid-rail (access bench, ff, -40 C)
.option klu bypass=0

.param fuse_t_blow = 1e-07

Vvdd VDD 0 {vdd}
Vfs fsource_drv 0 PWL(
+ 0 0 3e-07 0 5e-07 {vfsource} 1e-06 {vfsource}
+ 1.2e-06 0 1.89e-06 0 2.09e-06 {vfsource} 2.59e-06 {vfsource}
+ 2.79e-06 0 3.48e-06 0 3.68e-06 {vfsource} 4.18e-06 {vfsource}
+ 4.38e-06 0 5.07e-06 0 5.27e-06 {vfsource} 5.77e-06 {vfsource}
+ 5.97e-06 0 6.66e-06 0 6.86e-06 {vfsource} 7.36e-06 {vfsource}
+ 7.56e-06 0 8.25e-06 0 8.45e-06 {vfsource} 8.95e-06 {vfsource}
+ 9.15e-06 0 9.84e-06 0 1.004e-05 {vfsource} 1.054e-05 {vfsource}
+ 1.074e-05 0 1.143e-05 0 1.163e-05 {vfsource} 1.213e-05 {vfsource}
+ 1.233e-05 0 1.3755e-05 0 1.3955e-05 {vfsource})
Vrd rd_drv 0 PWL(
+ 0 0 1.31e-06 0 1.311e-06 {vdd} {1.31e-06+t_rd} {vdd}
+ {1.31e-06+t_rd+1n} 0 1.555e-06 0 1.556e-06 {vdd} {1.555e-06+t_rd} {vdd}
+ {1.555e-06+t_rd+1n} 0 2.9e-06 0 2.901e-06 {vdd} {2.9e-06+t_rd} {vdd}
+ {2.9e-06+t_rd+1n} 0 3.145e-06 0 3.146e-06 {vdd} {3.145e-06+t_rd} {vdd}
+ {3.145e-06+t_rd+1n} 0 4.49e-06 0 4.491e-06 {vdd} {4.49e-06+t_rd} {vdd}
+ {4.49e-06+t_rd+1n} 0 4.735e-06 0 4.736e-06 {vdd} {4.735e-06+t_rd} {vdd}
+ {4.735e-06+t_rd+1n} 0 6.08e-06 0 6.081e-06 {vdd} {6.08e-06+t_rd} {vdd}
+ {6.08e-06+t_rd+1n} 0 6.325e-06 0 6.326e-06 {vdd} {6.325e-06+t_rd} {vdd}
+ {6.325e-06+t_rd+1n} 0 7.67e-06 0 7.671e-06 {vdd} {7.67e-06+t_rd} {vdd}
+ {7.67e-06+t_rd+1n} 0 7.915e-06 0 7.916e-06 {vdd} {7.915e-06+t_rd} {vdd}
+ {7.915e-06+t_rd+1n} 0 9.26e-06 0 9.261e-06 {vdd} {9.26e-06+t_rd} {vdd}
+ {9.26e-06+t_rd+1n} 0 9.505e-06 0 9.506e-06 {vdd} {9.505e-06+t_rd} {vdd}
+ {9.505e-06+t_rd+1n} 0 1.085e-05 0 1.0851e-05 {vdd} {1.085e-05+t_rd} {vdd}
+ {1.085e-05+t_rd+1n} 0 1.1095e-05 0 1.1096e-05 {vdd} {1.11e-05+t_rd} {vdd}
+ {1.11e-05+t_rd+1n} 0 1.244e-05 0 1.2441e-05 {vdd} {1.244e-05+t_rd} {vdd}
+ {1.244e-05+t_rd+1n} 0 1.2685e-05 0 1.2686e-05 {vdd} {1.269e-05+t_rd} {vdd}
+ {1.269e-05+t_rd+1n} 0 1.293e-05 0 1.2931e-05 {vdd} {1.293e-05+t_rd} {vdd}
+ {1.293e-05+t_rd+1n} 0 1.3175e-05 0 1.3176e-05 {vdd} {1.318e-05+t_rd} {vdd}
+ {1.318e-05+t_rd+1n} 0 1.342e-05 0 1.3421e-05 {vdd} {1.342e-05+t_rd} {vdd}
+ {1.342e-05+t_rd+1n} 0 1.4065e-05 0 1.4066e-05 {vdd} {1.407e-05+t_rd} {vdd}
+ {1.407e-05+t_rd+1n} 0)
Vse saenb_drv 0 PWL(
+ 0 {vdd} {1.31e-06+t_sae} {vdd} {1.31e-06+t_sae+1n} 0 {1.31e-06+t_rd} 0
+ {1.31e-06+t_rd+1n} {vdd} {1.555e-06+t_sae} {vdd} {1.555e-06+t_sae+1n} 0 {1.555e-06+t_rd} 0
+ {1.555e-06+t_rd+1n} {vdd} {2.9e-06+t_sae} {vdd} {2.9e-06+t_sae+1n} 0 {2.9e-06+t_rd} 0
+ {2.9e-06+t_rd+1n} {vdd} {3.145e-06+t_sae} {vdd} {3.145e-06+t_sae+1n} 0 {3.145e-06+t_rd} 0
+ {3.145e-06+t_rd+1n} {vdd} {4.49e-06+t_sae} {vdd} {4.49e-06+t_sae+1n} 0 {4.49e-06+t_rd} 0
+ {4.49e-06+t_rd+1n} {vdd} {4.735e-06+t_sae} {vdd} {4.735e-06+t_sae+1n} 0 {4.735e-06+t_rd} 0
+ {4.735e-06+t_rd+1n} {vdd} {6.08e-06+t_sae} {vdd} {6.08e-06+t_sae+1n} 0 {6.08e-06+t_rd} 0
+ {6.08e-06+t_rd+1n} {vdd} {6.325e-06+t_sae} {vdd} {6.325e-06+t_sae+1n} 0 {6.325e-06+t_rd} 0
+ {6.325e-06+t_rd+1n} {vdd} {7.67e-06+t_sae} {vdd} {7.67e-06+t_sae+1n} 0 {7.67e-06+t_rd} 0
+ {7.67e-06+t_rd+1n} {vdd} {7.915e-06+t_sae} {vdd} {7.915e-06+t_sae+1n} 0 {7.915e-06+t_rd} 0
+ {7.915e-06+t_rd+1n} {vdd} {9.26e-06+t_sae} {vdd} {9.26e-06+t_sae+1n} 0 {9.26e-06+t_rd} 0
+ {9.26e-06+t_rd+1n} {vdd} {9.505e-06+t_sae} {vdd} {9.505e-06+t_sae+1n} 0 {9.505e-06+t_rd} 0
+ {9.505e-06+t_rd+1n} {vdd} {1.085e-05+t_sae} {vdd} {1.085e-05+t_sae+1n} 0 {1.085e-05+t_rd} 0
+ {1.085e-05+t_rd+1n} {vdd} {1.11e-05+t_sae} {vdd} {1.11e-05+t_sae+1n} 0 {1.11e-05+t_rd} 0
+ {1.11e-05+t_rd+1n} {vdd} {1.244e-05+t_sae} {vdd} {1.244e-05+t_sae+1n} 0 {1.244e-05+t_rd} 0
+ {1.244e-05+t_rd+1n} {vdd} {1.269e-05+t_sae} {vdd} {1.269e-05+t_sae+1n} 0 {1.269e-05+t_rd} 0
+ {1.269e-05+t_rd+1n} {vdd} {1.293e-05+t_sae} {vdd} {1.293e-05+t_sae+1n} 0 {1.293e-05+t_rd} 0
+ {1.293e-05+t_rd+1n} {vdd} {1.318e-05+t_sae} {vdd} {1.318e-05+t_sae+1n} 0 {1.318e-05+t_rd} 0
+ {1.318e-05+t_rd+1n} {vdd} {1.342e-05+t_sae} {vdd} {1.342e-05+t_sae+1n} 0 {1.342e-05+t_rd} 0
+ {1.342e-05+t_rd+1n} {vdd} {1.407e-05+t_sae} {vdd} {1.407e-05+t_sae+1n} 0 {1.407e-05+t_rd} 0
+ {1.407e-05+t_rd+1n} {vdd})
Vmrg mrg_drv 0 PWL(
+ 0 0 1.3e-06 0 1.301e-06 {vdd} 1.283e-05 {vdd}
+ 1.2831e-05 0 1.3075e-05 0 1.3076e-05 {vdd} 1.4055e-05 {vdd}
+ 1.4056e-05 0)
Vpgm pgm_drv 0 PWL(
+ 0 0 6e-07 0 6.01e-07 {vdd} 9e-07 {vdd}
+ 9.01e-07 0 2.19e-06 0 2.191e-06 {vdd} 2.49e-06 {vdd}
+ 2.491e-06 0 3.78e-06 0 3.781e-06 {vdd} 4.08e-06 {vdd}
+ 4.081e-06 0 5.37e-06 0 5.371e-06 {vdd} 5.67e-06 {vdd}
+ 5.671e-06 0 6.96e-06 0 6.961e-06 {vdd} 7.26e-06 {vdd}
+ 7.261e-06 0 8.55e-06 0 8.551e-06 {vdd} 8.85e-06 {vdd}
+ 8.851e-06 0 1.014e-05 0 1.0141e-05 {vdd} 1.044e-05 {vdd}
+ 1.0441e-05 0 1.173e-05 0 1.1731e-05 {vdd} 1.203e-05 {vdd}
+ 1.2031e-05 0 1.4075e-05 0 1.4076e-05 {vdd} {1.407e-05+t_rd-10n} {vdd}
+ {1.407e-05+t_rd-9n} 0)
Vdin din_drv 0 PWL(
+ 0 0 2e-07 0 2.01e-07 {vdd} 1.455e-06 {vdd}
+ 1.456e-06 0 2.89e-06 0 2.891e-06 {vdd} 3.045e-06 {vdd}
+ 3.046e-06 0 3.38e-06 0 3.381e-06 {vdd} 4.635e-06 {vdd}
+ 4.636e-06 0 6.07e-06 0 6.071e-06 {vdd} 6.225e-06 {vdd}
+ 6.226e-06 0 7.66e-06 0 7.661e-06 {vdd} 7.815e-06 {vdd}
+ 7.816e-06 0 8.15e-06 0 8.151e-06 {vdd} 9.405e-06 {vdd}
+ 9.406e-06 0 1.084e-05 0 1.0841e-05 {vdd} 1.0995e-05 {vdd}
+ 1.0996e-05 0 1.133e-05 0 1.1331e-05 {vdd} 1.2585e-05 {vdd}
+ 1.2586e-05 0 1.3075e-05 0 1.3076e-05 {vdd} 1.332e-05 {vdd}
+ 1.3321e-05 0)
Va0 a0_drv 0 PWL(
+ 0 0 1.79e-06 0 1.791e-06 {vdd} 3.38e-06 {vdd}
+ 3.381e-06 0 4.97e-06 0 4.971e-06 {vdd} 6.56e-06 {vdd}
+ 6.561e-06 0 8.15e-06 0 8.151e-06 {vdd} 9.74e-06 {vdd}
+ 9.741e-06 0 1.133e-05 0 1.1331e-05 {vdd} 1.3655e-05 {vdd}
+ 1.3656e-05 0)
Va1 a1_drv 0 PWL(
+ 0 0 3.38e-06 0 3.381e-06 {vdd} 6.56e-06 {vdd}
+ 6.561e-06 0 9.74e-06 0 9.741e-06 {vdd} 1.3655e-05 {vdd}
+ 1.3656e-05 0)
Va2 a2_drv 0 PWL(
+ 0 0 6.56e-06 0 6.561e-06 {vdd} 1.3655e-05 {vdd}
+ 1.3656e-05 0)

* output latches start at 0
.ic v(xdut.xcp0.xsaa_q)=0 v(xdut.xcp0.xsaa_qb)={vdd} v(xdut.xcp0.xsab_q)=0 v(xdut.xcp0.xsab_qb)={vdd} v(xdut.xcp1.xsaa_q)=0 v(xdut.xcp1.xsaa_qb)={vdd} v(xdut.xcp1.xsab_q)=0 v(xdut.xcp1.xsab_qb)={vdd} v(xdut.xcp2.xsaa_q)=0 v(xdut.xcp2.xsaa_qb)={vdd} v(xdut.xcp2.xsab_q)=0 v(xdut.xcp2.xsab_qb)={vdd} v(xdut.xcp3.xsaa_q)=0 v(xdut.xcp3.xsaa_qb)={vdd} v(xdut.xcp3.xsab_q)=0 v(xdut.xcp3.xsab_qb)={vdd}

.control
set num_threads=1
tran 1n 1.45e-05 0 10n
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
