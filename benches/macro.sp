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
+ 1.2e-06 0 1.87e-06 0 2.07e-06 {vfsource} 2.57e-06 {vfsource}
+ 2.77e-06 0 3.44e-06 0 3.64e-06 {vfsource} 4.14e-06 {vfsource}
+ 4.34e-06 0 5.01e-06 0 5.21e-06 {vfsource} 5.71e-06 {vfsource}
+ 5.91e-06 0 6.58e-06 0 6.78e-06 {vfsource} 7.28e-06 {vfsource}
+ 7.48e-06 0 8.15e-06 0 8.35e-06 {vfsource} 8.85e-06 {vfsource}
+ 9.05e-06 0 9.72e-06 0 9.92e-06 {vfsource} 1.042e-05 {vfsource}
+ 1.062e-05 0 1.129e-05 0 1.149e-05 {vfsource} 1.199e-05 {vfsource}
+ 1.219e-05 0 1.3565e-05 0 1.3765e-05 {vfsource})
Vrd rd_drv 0 PWL(
+ 0 0 1.31e-06 0 1.311e-06 {vdd} {1.31e-06+t_rd} {vdd}
+ {1.31e-06+t_rd+1n} 0 1.545e-06 0 1.546e-06 {vdd} {1.545e-06+t_rd} {vdd}
+ {1.545e-06+t_rd+1n} 0 2.88e-06 0 2.881e-06 {vdd} {2.88e-06+t_rd} {vdd}
+ {2.88e-06+t_rd+1n} 0 3.115e-06 0 3.116e-06 {vdd} {3.115e-06+t_rd} {vdd}
+ {3.115e-06+t_rd+1n} 0 4.45e-06 0 4.451e-06 {vdd} {4.45e-06+t_rd} {vdd}
+ {4.45e-06+t_rd+1n} 0 4.685e-06 0 4.686e-06 {vdd} {4.685e-06+t_rd} {vdd}
+ {4.685e-06+t_rd+1n} 0 6.02e-06 0 6.021e-06 {vdd} {6.02e-06+t_rd} {vdd}
+ {6.02e-06+t_rd+1n} 0 6.255e-06 0 6.256e-06 {vdd} {6.255e-06+t_rd} {vdd}
+ {6.255e-06+t_rd+1n} 0 7.59e-06 0 7.591e-06 {vdd} {7.59e-06+t_rd} {vdd}
+ {7.59e-06+t_rd+1n} 0 7.825e-06 0 7.826e-06 {vdd} {7.825e-06+t_rd} {vdd}
+ {7.825e-06+t_rd+1n} 0 9.16e-06 0 9.161e-06 {vdd} {9.16e-06+t_rd} {vdd}
+ {9.16e-06+t_rd+1n} 0 9.395e-06 0 9.396e-06 {vdd} {9.395e-06+t_rd} {vdd}
+ {9.395e-06+t_rd+1n} 0 1.073e-05 0 1.0731e-05 {vdd} {1.073e-05+t_rd} {vdd}
+ {1.073e-05+t_rd+1n} 0 1.0965e-05 0 1.0966e-05 {vdd} {1.097e-05+t_rd} {vdd}
+ {1.097e-05+t_rd+1n} 0 1.23e-05 0 1.2301e-05 {vdd} {1.23e-05+t_rd} {vdd}
+ {1.23e-05+t_rd+1n} 0 1.2535e-05 0 1.2536e-05 {vdd} {1.254e-05+t_rd} {vdd}
+ {1.254e-05+t_rd+1n} 0 1.277e-05 0 1.2771e-05 {vdd} {1.277e-05+t_rd} {vdd}
+ {1.277e-05+t_rd+1n} 0 1.3005e-05 0 1.3006e-05 {vdd} {1.301e-05+t_rd} {vdd}
+ {1.301e-05+t_rd+1n} 0 1.324e-05 0 1.3241e-05 {vdd} {1.324e-05+t_rd} {vdd}
+ {1.324e-05+t_rd+1n} 0 1.3875e-05 0 1.3876e-05 {vdd} {1.388e-05+t_rd} {vdd}
+ {1.388e-05+t_rd+1n} 0)
Vse saenb_drv 0 PWL(
+ 0 {vdd} {1.31e-06+t_sae} {vdd} {1.31e-06+t_sae+1n} 0 {1.31e-06+t_rd} 0
+ {1.31e-06+t_rd+1n} {vdd} {1.545e-06+t_sae} {vdd} {1.545e-06+t_sae+1n} 0 {1.545e-06+t_rd} 0
+ {1.545e-06+t_rd+1n} {vdd} {2.88e-06+t_sae} {vdd} {2.88e-06+t_sae+1n} 0 {2.88e-06+t_rd} 0
+ {2.88e-06+t_rd+1n} {vdd} {3.115e-06+t_sae} {vdd} {3.115e-06+t_sae+1n} 0 {3.115e-06+t_rd} 0
+ {3.115e-06+t_rd+1n} {vdd} {4.45e-06+t_sae} {vdd} {4.45e-06+t_sae+1n} 0 {4.45e-06+t_rd} 0
+ {4.45e-06+t_rd+1n} {vdd} {4.685e-06+t_sae} {vdd} {4.685e-06+t_sae+1n} 0 {4.685e-06+t_rd} 0
+ {4.685e-06+t_rd+1n} {vdd} {6.02e-06+t_sae} {vdd} {6.02e-06+t_sae+1n} 0 {6.02e-06+t_rd} 0
+ {6.02e-06+t_rd+1n} {vdd} {6.255e-06+t_sae} {vdd} {6.255e-06+t_sae+1n} 0 {6.255e-06+t_rd} 0
+ {6.255e-06+t_rd+1n} {vdd} {7.59e-06+t_sae} {vdd} {7.59e-06+t_sae+1n} 0 {7.59e-06+t_rd} 0
+ {7.59e-06+t_rd+1n} {vdd} {7.825e-06+t_sae} {vdd} {7.825e-06+t_sae+1n} 0 {7.825e-06+t_rd} 0
+ {7.825e-06+t_rd+1n} {vdd} {9.16e-06+t_sae} {vdd} {9.16e-06+t_sae+1n} 0 {9.16e-06+t_rd} 0
+ {9.16e-06+t_rd+1n} {vdd} {9.395e-06+t_sae} {vdd} {9.395e-06+t_sae+1n} 0 {9.395e-06+t_rd} 0
+ {9.395e-06+t_rd+1n} {vdd} {1.073e-05+t_sae} {vdd} {1.073e-05+t_sae+1n} 0 {1.073e-05+t_rd} 0
+ {1.073e-05+t_rd+1n} {vdd} {1.097e-05+t_sae} {vdd} {1.097e-05+t_sae+1n} 0 {1.097e-05+t_rd} 0
+ {1.097e-05+t_rd+1n} {vdd} {1.23e-05+t_sae} {vdd} {1.23e-05+t_sae+1n} 0 {1.23e-05+t_rd} 0
+ {1.23e-05+t_rd+1n} {vdd} {1.254e-05+t_sae} {vdd} {1.254e-05+t_sae+1n} 0 {1.254e-05+t_rd} 0
+ {1.254e-05+t_rd+1n} {vdd} {1.277e-05+t_sae} {vdd} {1.277e-05+t_sae+1n} 0 {1.277e-05+t_rd} 0
+ {1.277e-05+t_rd+1n} {vdd} {1.301e-05+t_sae} {vdd} {1.301e-05+t_sae+1n} 0 {1.301e-05+t_rd} 0
+ {1.301e-05+t_rd+1n} {vdd} {1.324e-05+t_sae} {vdd} {1.324e-05+t_sae+1n} 0 {1.324e-05+t_rd} 0
+ {1.324e-05+t_rd+1n} {vdd} {1.388e-05+t_sae} {vdd} {1.388e-05+t_sae+1n} 0 {1.388e-05+t_rd} 0
+ {1.388e-05+t_rd+1n} {vdd})
Vmrg mrg_drv 0 PWL(
+ 0 0 1.3e-06 0 1.301e-06 {vdd} 1.268e-05 {vdd}
+ 1.2681e-05 0 1.2915e-05 0 1.2916e-05 {vdd} 1.3865e-05 {vdd}
+ 1.3866e-05 0)
Vpgm pgm_drv 0 PWL(
+ 0 0 6e-07 0 6.01e-07 {vdd} 9e-07 {vdd}
+ 9.01e-07 0 2.17e-06 0 2.171e-06 {vdd} 2.47e-06 {vdd}
+ 2.471e-06 0 3.74e-06 0 3.741e-06 {vdd} 4.04e-06 {vdd}
+ 4.041e-06 0 5.31e-06 0 5.311e-06 {vdd} 5.61e-06 {vdd}
+ 5.611e-06 0 6.88e-06 0 6.881e-06 {vdd} 7.18e-06 {vdd}
+ 7.181e-06 0 8.45e-06 0 8.451e-06 {vdd} 8.75e-06 {vdd}
+ 8.751e-06 0 1.002e-05 0 1.0021e-05 {vdd} 1.032e-05 {vdd}
+ 1.0321e-05 0 1.159e-05 0 1.1591e-05 {vdd} 1.189e-05 {vdd}
+ 1.1891e-05 0 1.3885e-05 0 1.3886e-05 {vdd} {1.388e-05+t_rd-10n} {vdd}
+ {1.388e-05+t_rd-9n} 0)
Vdin din_drv 0 PWL(
+ 0 0 2e-07 0 2.01e-07 {vdd} 1.455e-06 {vdd}
+ 1.456e-06 0 2.87e-06 0 2.871e-06 {vdd} 3.025e-06 {vdd}
+ 3.026e-06 0 3.34e-06 0 3.341e-06 {vdd} 4.595e-06 {vdd}
+ 4.596e-06 0 6.01e-06 0 6.011e-06 {vdd} 6.165e-06 {vdd}
+ 6.166e-06 0 7.58e-06 0 7.581e-06 {vdd} 7.735e-06 {vdd}
+ 7.736e-06 0 8.05e-06 0 8.051e-06 {vdd} 9.305e-06 {vdd}
+ 9.306e-06 0 1.072e-05 0 1.0721e-05 {vdd} 1.0875e-05 {vdd}
+ 1.0876e-05 0 1.119e-05 0 1.1191e-05 {vdd} 1.2445e-05 {vdd}
+ 1.2446e-05 0 1.2915e-05 0 1.2916e-05 {vdd} 1.315e-05 {vdd}
+ 1.3151e-05 0)
Va0 a0_drv 0 PWL(
+ 0 0 1.77e-06 0 1.771e-06 {vdd} 3.34e-06 {vdd}
+ 3.341e-06 0 4.91e-06 0 4.911e-06 {vdd} 6.48e-06 {vdd}
+ 6.481e-06 0 8.05e-06 0 8.051e-06 {vdd} 9.62e-06 {vdd}
+ 9.621e-06 0 1.119e-05 0 1.1191e-05 {vdd} 1.3465e-05 {vdd}
+ 1.3466e-05 0)
Va1 a1_drv 0 PWL(
+ 0 0 3.34e-06 0 3.341e-06 {vdd} 6.48e-06 {vdd}
+ 6.481e-06 0 9.62e-06 0 9.621e-06 {vdd} 1.3465e-05 {vdd}
+ 1.3466e-05 0)
Va2 a2_drv 0 PWL(
+ 0 0 6.48e-06 0 6.481e-06 {vdd} 1.3465e-05 {vdd}
+ 1.3466e-05 0)

* output latches start at 0
.ic v(xdut.xcp0.xsaa_q)=0 v(xdut.xcp0.xsaa_qb)={vdd} v(xdut.xcp0.xsab_q)=0 v(xdut.xcp0.xsab_qb)={vdd} v(xdut.xcp1.xsaa_q)=0 v(xdut.xcp1.xsaa_qb)={vdd} v(xdut.xcp1.xsab_q)=0 v(xdut.xcp1.xsab_qb)={vdd} v(xdut.xcp2.xsaa_q)=0 v(xdut.xcp2.xsaa_qb)={vdd} v(xdut.xcp2.xsab_q)=0 v(xdut.xcp2.xsab_qb)={vdd} v(xdut.xcp3.xsaa_q)=0 v(xdut.xcp3.xsaa_qb)={vdd} v(xdut.xcp3.xsab_q)=0 v(xdut.xcp3.xsab_qb)={vdd}

.control
set num_threads=1
tran 1n 1.43e-05 0 10n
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
