hesfuse access bench: read request to valid DOUT at the shortest working t_SAE
* Bits 0 and 1 have the true fuse at 2.5 kohm, bits 2 and 3 at 50 kohm, bits 4 and 5
* the complement fuse at 2.5 kohm and bits 6 and 7 at 50 kohm, so DOUT = 0x0F. Every
* latch starts at the wrong value. After a first read at 250 ns, t_SAE is bisected
* between 40 and 150 ns, to 0.9 ns, for the shortest value at which every bit reads
* right with its sense-node difference within 10% of the one at 250 ns. The second condition matters: while PRE still holds the bit
* lines, a fraction of a millivolt separates SL and SLB, which a nominal amplifier
* with no offset resolves but a real one does not.

.include hesfuse_readpath.inc
* No device bypass: with it every read's operating point at ff, -40 C came out with the
* control logic at mid-rail and VBP at 0.40 V, and the reads started from there.
.option klu bypass=0

.param fuse_r_t0 = 2.5k fuse_r_t1 = 2.5k fuse_r_t2 = 50k fuse_r_t3 = 50k
.param fuse_r_c4 = 2.5k fuse_r_c5 = 2.5k fuse_r_c6 = 50k fuse_r_c7 = 50k
.param t_start = 10n
.csparam t_begin = {t_start} supply = {vdd}

Vvdd VDD 0 {vdd}
Vrd rd_drv 0 PWL(0 0 {t_start} 0 {t_start+1n} {vdd})
Vse saenb_drv 0 PWL(0 {vdd} {t_start+t_sae} {vdd} {t_start+t_sae+1n} 0)
Vmrg mrg_drv 0 0
Vdin din_drv 0 0

.ic v(xcp0.xsaa_q)=0 v(xcp0.xsaa_qb)={vdd} v(xcp0.xsab_q)=0 v(xcp0.xsab_qb)={vdd}
.ic v(xcp1.xsaa_q)=0 v(xcp1.xsaa_qb)={vdd} v(xcp1.xsab_q)=0 v(xcp1.xsab_qb)={vdd}
.ic v(xcp2.xsaa_q)={vdd} v(xcp2.xsaa_qb)=0 v(xcp2.xsab_q)={vdd} v(xcp2.xsab_qb)=0
.ic v(xcp3.xsaa_q)={vdd} v(xcp3.xsaa_qb)=0 v(xcp3.xsab_q)={vdd} v(xcp3.xsab_qb)=0

.control
set num_threads=1
compose expected values 1 1 1 1 0 0 0 0
let low = 40n
let high = 250n
let best_sae = 0
let step = 0
while step < 8
  * the longest t_SAE first, then bisection
  if step = 0
    let sae = high
  else
    let sae = (low + high)/2
  end
  let t_fall = t_begin + sae
  let t_low = t_fall + 1n
  let t_stop = t_fall + 40n
  alter @vse[pwl] = [ 0 $&supply $&t_fall $&supply $&t_low 0 ]
  tran 0.5n $&t_stop 0 2n
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let d = vector(8)
  let d[0] = v(dout0)[last]
  let d[1] = v(dout1)[last]
  let d[2] = v(dout2)[last]
  let d[3] = v(dout3)[last]
  let d[4] = v(dout4)[last]
  let d[5] = v(dout5)[last]
  let d[6] = v(dout6)[last]
  let d[7] = v(dout7)[last]
  let wrong = 8*mean(abs(pos(d - half) - expected))
  if step = 0
    * every latch must start at the wrong value
    let d0 = vector(8)
    let d0[0] = v(dout0)[0]
    let d0[1] = v(dout1)[0]
    let d0[2] = v(dout2)[0]
    let d0[3] = v(dout3)[0]
    let d0[4] = v(dout4)[0]
    let d0[5] = v(dout5)[0]
    let d0[6] = v(dout6)[0]
    let d0[7] = v(dout7)[0]
    let started_wrong = 8*mean(abs(pos(d0 - half) - expected))
  end

  * sense-node difference of each bit at the sense edge
  let developed = vector(8)
  let s = abs(v(xcp0.sla) - v(xcp0.slba))
  meas tran s_bit find s at=$&t_fall
  let developed[0] = s_bit
  let s = abs(v(xcp0.slb) - v(xcp0.slbb))
  meas tran s_bit find s at=$&t_fall
  let developed[1] = s_bit
  let s = abs(v(xcp1.sla) - v(xcp1.slba))
  meas tran s_bit find s at=$&t_fall
  let developed[2] = s_bit
  let s = abs(v(xcp1.slb) - v(xcp1.slbb))
  meas tran s_bit find s at=$&t_fall
  let developed[3] = s_bit
  let s = abs(v(xcp2.sla) - v(xcp2.slba))
  meas tran s_bit find s at=$&t_fall
  let developed[4] = s_bit
  let s = abs(v(xcp2.slb) - v(xcp2.slbb))
  meas tran s_bit find s at=$&t_fall
  let developed[5] = s_bit
  let s = abs(v(xcp3.sla) - v(xcp3.slba))
  meas tran s_bit find s at=$&t_fall
  let developed[6] = s_bit
  let s = abs(v(xcp3.slb) - v(xcp3.slbb))
  meas tran s_bit find s at=$&t_fall
  let developed[7] = s_bit
  if step = 0
    let settled = developed
  end
  let short = 8*mean(pos(0.9*settled - developed))
  let right = (1 - pos(wrong - 0.5))*(1 - pos(short - 0.5))
  if right > 0.5

    * RD at 50% to the last DOUT at 50%
    meas tran t_rd when v(rd)=$&half rise=1
    meas tran t0 when v(dout0)=$&half cross=1
    meas tran t1 when v(dout1)=$&half cross=1
    meas tran t2 when v(dout2)=$&half cross=1
    meas tran t3 when v(dout3)=$&half cross=1
    meas tran t4 when v(dout4)=$&half cross=1
    meas tran t5 when v(dout5)=$&half cross=1
    meas tran t6 when v(dout6)=$&half cross=1
    meas tran t7 when v(dout7)=$&half cross=1
    let access = max(max(max(t0, t1), max(t2, t3)), max(max(t4, t5), max(t6, t7))) - t_rd

    * VBP when PRE lets go, against its value at the sense edge
    meas tran t_pre when v(pre)=$&half fall=1
    meas tran vbp_pre find v(vbp) at=$&t_pre
    meas tran vbp_sense find v(vbp) at=$&t_fall
    let vbp_error = 100*abs(vbp_pre - vbp_sense)/(v(vdd)[last] - vbp_sense)
  end
  set plotname = $curplot
  setplot const
  let read_right = {$plotname}.right
  if step = 0
    let settled = {$plotname}.settled
  end
  if step = 0
    let started_wrong = {$plotname}.started_wrong
  end
  if read_right > 0.5
    let high = sae
    if step = 0
      let high = 150n
    end
    let best_sae = sae
    let best_access = {$plotname}.access
    let best_vbp = {$plotname}.vbp_error
  else
    if step = 0
      echo "access: a bit reads wrong even at t_SAE 250 ns"
      destroy $plotname
      break
    end
    let low = sae
  end
  destroy $plotname
  let step = step + 1
end
if started_wrong < 7.5
  echo "access: the output latches did not start at the wrong value"
  let best_sae = 0
end
if best_sae > 0
  let t_access_ns = best_access*1e9
  let t_sae_min_ns = best_sae*1e9
  let vbp_error_pct = best_vbp
  echo "t_access_ns = $&t_access_ns"
  echo "t_sae_min_ns = $&t_sae_min_ns"
  echo "vbp_error_pct = $&vbp_error_pct"
end
.endc
.end
