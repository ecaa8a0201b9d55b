hesfuse macro bench: program a pattern bit by bit and read it back
* Written by benches/make_macro.py; change that script, not this deck.

.include hesfuse_harness.inc

.param fuse_t_blow = 3e-07

Vvdd VDD 0 {vdd}
Vfs fsource_drv 0 PWL(
+ 0 0 6e-07 0 1.6e-06 {vfsource} 3.2e-06 {vfsource}
+ 4.2e-06 0 5.3e-06 0 6.3e-06 {vfsource} 7.9e-06 {vfsource}
+ 8.9e-06 0 1e-05 0 1.1e-05 {vfsource} 1.26e-05 {vfsource}
+ 1.36e-05 0 1.47e-05 0 1.57e-05 {vfsource} 1.73e-05 {vfsource}
+ 1.83e-05 0 1.94e-05 0 2.04e-05 {vfsource} 2.2e-05 {vfsource}
+ 2.3e-05 0 2.41e-05 0 2.51e-05 {vfsource} 2.67e-05 {vfsource}
+ 2.77e-05 0 2.88e-05 0 2.98e-05 {vfsource} 3.14e-05 {vfsource}
+ 3.24e-05 0 3.35e-05 0 3.45e-05 {vfsource} 3.61e-05 {vfsource}
+ 3.71e-05 0 3.94e-05 0 4.04e-05 {vfsource})
Vrd rd_drv 0 PWL(
+ 0 0 4.5e-06 0 4.501e-06 {vdd} {4.5e-06+t_rd} {vdd}
+ {4.5e-06+t_rd+1n} 0 4.9e-06 0 4.901e-06 {vdd} {4.9e-06+t_rd} {vdd}
+ {4.9e-06+t_rd+1n} 0 9.2e-06 0 9.201e-06 {vdd} {9.2e-06+t_rd} {vdd}
+ {9.2e-06+t_rd+1n} 0 9.6e-06 0 9.601e-06 {vdd} {9.6e-06+t_rd} {vdd}
+ {9.6e-06+t_rd+1n} 0 1.39e-05 0 1.3901e-05 {vdd} {1.39e-05+t_rd} {vdd}
+ {1.39e-05+t_rd+1n} 0 1.43e-05 0 1.4301e-05 {vdd} {1.43e-05+t_rd} {vdd}
+ {1.43e-05+t_rd+1n} 0 1.86e-05 0 1.8601e-05 {vdd} {1.86e-05+t_rd} {vdd}
+ {1.86e-05+t_rd+1n} 0 1.9e-05 0 1.9001e-05 {vdd} {1.9e-05+t_rd} {vdd}
+ {1.9e-05+t_rd+1n} 0 2.33e-05 0 2.3301e-05 {vdd} {2.33e-05+t_rd} {vdd}
+ {2.33e-05+t_rd+1n} 0 2.37e-05 0 2.3701e-05 {vdd} {2.37e-05+t_rd} {vdd}
+ {2.37e-05+t_rd+1n} 0 2.8e-05 0 2.8001e-05 {vdd} {2.8e-05+t_rd} {vdd}
+ {2.8e-05+t_rd+1n} 0 2.84e-05 0 2.8401e-05 {vdd} {2.84e-05+t_rd} {vdd}
+ {2.84e-05+t_rd+1n} 0 3.27e-05 0 3.2701e-05 {vdd} {3.27e-05+t_rd} {vdd}
+ {3.27e-05+t_rd+1n} 0 3.31e-05 0 3.3101e-05 {vdd} {3.31e-05+t_rd} {vdd}
+ {3.31e-05+t_rd+1n} 0 3.74e-05 0 3.7401e-05 {vdd} {3.74e-05+t_rd} {vdd}
+ {3.74e-05+t_rd+1n} 0 3.78e-05 0 3.7801e-05 {vdd} {3.78e-05+t_rd} {vdd}
+ {3.78e-05+t_rd+1n} 0 3.82e-05 0 3.8201e-05 {vdd} {3.82e-05+t_rd} {vdd}
+ {3.82e-05+t_rd+1n} 0 3.86e-05 0 3.8601e-05 {vdd} {3.86e-05+t_rd} {vdd}
+ {3.86e-05+t_rd+1n} 0 3.9e-05 0 3.9001e-05 {vdd} {3.9e-05+t_rd} {vdd}
+ {3.9e-05+t_rd+1n} 0 4.1e-05 0 4.1001e-05 {vdd} {4.1e-05+t_rd} {vdd}
+ {4.1e-05+t_rd+1n} 0)
Vse saenb_drv 0 PWL(
+ 0 {vdd} {4.5e-06+t_sae} {vdd} {4.5e-06+t_sae+1n} 0 {4.5e-06+t_rd} 0
+ {4.5e-06+t_rd+1n} {vdd} {4.9e-06+t_sae} {vdd} {4.9e-06+t_sae+1n} 0 {4.9e-06+t_rd} 0
+ {4.9e-06+t_rd+1n} {vdd} {9.2e-06+t_sae} {vdd} {9.2e-06+t_sae+1n} 0 {9.2e-06+t_rd} 0
+ {9.2e-06+t_rd+1n} {vdd} {9.6e-06+t_sae} {vdd} {9.6e-06+t_sae+1n} 0 {9.6e-06+t_rd} 0
+ {9.6e-06+t_rd+1n} {vdd} {1.39e-05+t_sae} {vdd} {1.39e-05+t_sae+1n} 0 {1.39e-05+t_rd} 0
+ {1.39e-05+t_rd+1n} {vdd} {1.43e-05+t_sae} {vdd} {1.43e-05+t_sae+1n} 0 {1.43e-05+t_rd} 0
+ {1.43e-05+t_rd+1n} {vdd} {1.86e-05+t_sae} {vdd} {1.86e-05+t_sae+1n} 0 {1.86e-05+t_rd} 0
+ {1.86e-05+t_rd+1n} {vdd} {1.9e-05+t_sae} {vdd} {1.9e-05+t_sae+1n} 0 {1.9e-05+t_rd} 0
+ {1.9e-05+t_rd+1n} {vdd} {2.33e-05+t_sae} {vdd} {2.33e-05+t_sae+1n} 0 {2.33e-05+t_rd} 0
+ {2.33e-05+t_rd+1n} {vdd} {2.37e-05+t_sae} {vdd} {2.37e-05+t_sae+1n} 0 {2.37e-05+t_rd} 0
+ {2.37e-05+t_rd+1n} {vdd} {2.8e-05+t_sae} {vdd} {2.8e-05+t_sae+1n} 0 {2.8e-05+t_rd} 0
+ {2.8e-05+t_rd+1n} {vdd} {2.84e-05+t_sae} {vdd} {2.84e-05+t_sae+1n} 0 {2.84e-05+t_rd} 0
+ {2.84e-05+t_rd+1n} {vdd} {3.27e-05+t_sae} {vdd} {3.27e-05+t_sae+1n} 0 {3.27e-05+t_rd} 0
+ {3.27e-05+t_rd+1n} {vdd} {3.31e-05+t_sae} {vdd} {3.31e-05+t_sae+1n} 0 {3.31e-05+t_rd} 0
+ {3.31e-05+t_rd+1n} {vdd} {3.74e-05+t_sae} {vdd} {3.74e-05+t_sae+1n} 0 {3.74e-05+t_rd} 0
+ {3.74e-05+t_rd+1n} {vdd} {3.78e-05+t_sae} {vdd} {3.78e-05+t_sae+1n} 0 {3.78e-05+t_rd} 0
+ {3.78e-05+t_rd+1n} {vdd} {3.82e-05+t_sae} {vdd} {3.82e-05+t_sae+1n} 0 {3.82e-05+t_rd} 0
+ {3.82e-05+t_rd+1n} {vdd} {3.86e-05+t_sae} {vdd} {3.86e-05+t_sae+1n} 0 {3.86e-05+t_rd} 0
+ {3.86e-05+t_rd+1n} {vdd} {3.9e-05+t_sae} {vdd} {3.9e-05+t_sae+1n} 0 {3.9e-05+t_rd} 0
+ {3.9e-05+t_rd+1n} {vdd} {4.1e-05+t_sae} {vdd} {4.1e-05+t_sae+1n} 0 {4.1e-05+t_rd} 0
+ {4.1e-05+t_rd+1n} {vdd})
Vmrg mrg_drv 0 PWL(
+ 0 0 4.4e-06 0 4.401e-06 {vdd} 3.81e-05 {vdd}
+ 3.8101e-05 0 3.85e-05 0 3.8501e-05 {vdd} 4.09e-05 {vdd}
+ 4.0901e-05 0)
Vpgm pgm_drv 0 PWL(
+ 0 0 2e-06 0 2.001e-06 {vdd} 3e-06 {vdd}
+ 3.001e-06 0 6.7e-06 0 6.701e-06 {vdd} 7.7e-06 {vdd}
+ 7.701e-06 0 1.14e-05 0 1.1401e-05 {vdd} 1.24e-05 {vdd}
+ 1.2401e-05 0 1.61e-05 0 1.6101e-05 {vdd} 1.71e-05 {vdd}
+ 1.7101e-05 0 2.08e-05 0 2.0801e-05 {vdd} 2.18e-05 {vdd}
+ 2.1801e-05 0 2.55e-05 0 2.5501e-05 {vdd} 2.65e-05 {vdd}
+ 2.6501e-05 0 3.02e-05 0 3.0201e-05 {vdd} 3.12e-05 {vdd}
+ 3.1201e-05 0 3.49e-05 0 3.4901e-05 {vdd} 3.59e-05 {vdd}
+ 3.5901e-05 0 4.101e-05 0 4.1011e-05 {vdd} {4.1e-05+t_rd-10n} {vdd}
+ {4.1e-05+t_rd-9n} 0)
Vdin din_drv 0 PWL(
+ 0 0 5e-07 0 5.01e-07 {vdd} 4.8e-06 {vdd}
+ 4.801e-06 0 9.1e-06 0 9.101e-06 {vdd} 9.5e-06 {vdd}
+ 9.501e-06 0 9.9e-06 0 9.901e-06 {vdd} 1.42e-05 {vdd}
+ 1.4201e-05 0 1.85e-05 0 1.8501e-05 {vdd} 1.89e-05 {vdd}
+ 1.8901e-05 0 2.32e-05 0 2.3201e-05 {vdd} 2.36e-05 {vdd}
+ 2.3601e-05 0 2.4e-05 0 2.4001e-05 {vdd} 2.83e-05 {vdd}
+ 2.8301e-05 0 3.26e-05 0 3.2601e-05 {vdd} 3.3e-05 {vdd}
+ 3.3001e-05 0 3.34e-05 0 3.3401e-05 {vdd} 3.77e-05 {vdd}
+ 3.7701e-05 0 3.85e-05 0 3.8501e-05 {vdd} 3.89e-05 {vdd}
+ 3.8901e-05 0)
Va0 a0_drv 0 PWL(
+ 0 0 5.2e-06 0 5.201e-06 {vdd} 9.9e-06 {vdd}
+ 9.901e-06 0 1.46e-05 0 1.4601e-05 {vdd} 1.93e-05 {vdd}
+ 1.9301e-05 0 2.4e-05 0 2.4001e-05 {vdd} 2.87e-05 {vdd}
+ 2.8701e-05 0 3.34e-05 0 3.3401e-05 {vdd} 3.93e-05 {vdd}
+ 3.9301e-05 0)
Va1 a1_drv 0 PWL(
+ 0 0 9.9e-06 0 9.901e-06 {vdd} 1.93e-05 {vdd}
+ 1.9301e-05 0 2.87e-05 0 2.8701e-05 {vdd} 3.93e-05 {vdd}
+ 3.9301e-05 0)
Va2 a2_drv 0 PWL(
+ 0 0 1.93e-05 0 1.9301e-05 {vdd} 3.93e-05 {vdd}
+ 3.9301e-05 0)

* output latches start at 0
.ic v(xdut.xcp0.xsaA.q)=0 v(xdut.xcp0.xsaA.qb)={vdd} v(xdut.xcp0.xsaB.q)=0 v(xdut.xcp0.xsaB.qb)={vdd} v(xdut.xcp1.xsaA.q)=0 v(xdut.xcp1.xsaA.qb)={vdd} v(xdut.xcp1.xsaB.q)=0 v(xdut.xcp1.xsaB.qb)={vdd} v(xdut.xcp2.xsaA.q)=0 v(xdut.xcp2.xsaA.qb)={vdd} v(xdut.xcp2.xsaB.q)=0 v(xdut.xcp2.xsaB.qb)={vdd} v(xdut.xcp3.xsaA.q)=0 v(xdut.xcp3.xsaA.qb)={vdd} v(xdut.xcp3.xsaB.q)=0 v(xdut.xcp3.xsaB.qb)={vdd}

.control
set num_threads=1
tran 1n 4.15e-05 0 10n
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
