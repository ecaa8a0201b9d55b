hesfuse startup bench: supplies ramp in both orders with every input low
* VDD then FSOURCE, and FSOURCE then VDD, each ramp 1 us long. Every level shifter
* starts in its PD-high state, so only the VDD-absent clamp keeps PD low.

.include hesfuse_harness.inc
.option klu bypass=1

.param fuse_blow = 0
.param t_first = 0.5u t_second = 2.5u
.csparam ramp_a = {t_first + 2u} ramp_b = {t_second + 2u} t_stop = {t_second + 2.5u}
.csparam first = {t_first} first_end = {t_first + 1u}
.csparam second = {t_second} second_end = {t_second + 1u}
.csparam supply = {vdd} program_supply = {vfsource}

* VDD first; the sources are swapped between the two runs
Vvdd VDD 0 PWL(0 0 {t_first} 0 {t_first+1u} {vdd})
Vfs fsource_drv 0 PWL(0 0 {t_second} 0 {t_second+1u} {vfsource})
Vrd rd_drv 0 0
Vse saenb_drv 0 0
Vmrg mrg_drv 0 0
Vpgm pgm_drv 0 0
Vdin din_drv 0 0
Va0 a0_drv 0 0
Va1 a1_drv 0 0
Va2 a2_drv 0 0

* every shifter latch leans to PD high at the start
.ic v(xdut.xpd0.pd_lat)=0.5 v(xdut.xpd0.pd_latb)=0 v(xdut.xpd0.pdb_lat)=0.5 v(xdut.xpd0.pdb_latb)=0
.ic v(xdut.xpd1.pd_lat)=0.5 v(xdut.xpd1.pd_latb)=0 v(xdut.xpd1.pdb_lat)=0.5 v(xdut.xpd1.pdb_latb)=0
.ic v(xdut.xpd2.pd_lat)=0.5 v(xdut.xpd2.pd_latb)=0 v(xdut.xpd2.pdb_lat)=0.5 v(xdut.xpd2.pdb_latb)=0
.ic v(xdut.xpd3.pd_lat)=0.5 v(xdut.xpd3.pd_latb)=0 v(xdut.xpd3.pdb_lat)=0.5 v(xdut.xpd3.pdb_latb)=0
.ic v(xdut.xpd4.pd_lat)=0.5 v(xdut.xpd4.pd_latb)=0 v(xdut.xpd4.pdb_lat)=0.5 v(xdut.xpd4.pdb_latb)=0
.ic v(xdut.xpd5.pd_lat)=0.5 v(xdut.xpd5.pd_latb)=0 v(xdut.xpd5.pdb_lat)=0.5 v(xdut.xpd5.pdb_latb)=0
.ic v(xdut.xpd6.pd_lat)=0.5 v(xdut.xpd6.pd_latb)=0 v(xdut.xpd6.pdb_lat)=0.5 v(xdut.xpd6.pdb_latb)=0
.ic v(xdut.xpd7.pd_lat)=0.5 v(xdut.xpd7.pd_latb)=0 v(xdut.xpd7.pdb_lat)=0.5 v(xdut.xpd7.pdb_latb)=0

.control
set num_threads=1
let fuse_peak = 0
let vpp_error = 0
let order = 0
while order < 2
  if order = 1
    alter @vvdd[pwl] = [ 0 0 $&second 0 $&second_end $&supply ]
    alter @vfs[pwl] = [ 0 0 $&first 0 $&first_end $&program_supply ]
  end
  tran 0.2n $&t_stop 0 20n uic
  let vdd_higher = pos(v(vdd) - v(fsource))
  let top = v(vdd)*vdd_higher + v(fsource)*(1 - vdd_higher)
  let shortfall = top - v(xdut.vpp)
  meas tran error_a find shortfall at=$&ramp_a
  meas tran error_b find shortfall at=$&ramp_b
  let peak = 0
  let i_t0 = abs(v(fsource)-v(xdut.xarr.xt0.fn))/v(xdut.xarr.xt0.xfuse.rnow)
  let peak = max(peak, vecmax(i_t0))
  let i_t1 = abs(v(fsource)-v(xdut.xarr.xt1.fn))/v(xdut.xarr.xt1.xfuse.rnow)
  let peak = max(peak, vecmax(i_t1))
  let i_t2 = abs(v(fsource)-v(xdut.xarr.xt2.fn))/v(xdut.xarr.xt2.xfuse.rnow)
  let peak = max(peak, vecmax(i_t2))
  let i_t3 = abs(v(fsource)-v(xdut.xarr.xt3.fn))/v(xdut.xarr.xt3.xfuse.rnow)
  let peak = max(peak, vecmax(i_t3))
  let i_t4 = abs(v(fsource)-v(xdut.xarr.xt4.fn))/v(xdut.xarr.xt4.xfuse.rnow)
  let peak = max(peak, vecmax(i_t4))
  let i_t5 = abs(v(fsource)-v(xdut.xarr.xt5.fn))/v(xdut.xarr.xt5.xfuse.rnow)
  let peak = max(peak, vecmax(i_t5))
  let i_t6 = abs(v(fsource)-v(xdut.xarr.xt6.fn))/v(xdut.xarr.xt6.xfuse.rnow)
  let peak = max(peak, vecmax(i_t6))
  let i_t7 = abs(v(fsource)-v(xdut.xarr.xt7.fn))/v(xdut.xarr.xt7.xfuse.rnow)
  let peak = max(peak, vecmax(i_t7))
  let i_c0 = abs(v(fsource)-v(xdut.xarr.xc0.fn))/v(xdut.xarr.xc0.xfuse.rnow)
  let peak = max(peak, vecmax(i_c0))
  let i_c1 = abs(v(fsource)-v(xdut.xarr.xc1.fn))/v(xdut.xarr.xc1.xfuse.rnow)
  let peak = max(peak, vecmax(i_c1))
  let i_c2 = abs(v(fsource)-v(xdut.xarr.xc2.fn))/v(xdut.xarr.xc2.xfuse.rnow)
  let peak = max(peak, vecmax(i_c2))
  let i_c3 = abs(v(fsource)-v(xdut.xarr.xc3.fn))/v(xdut.xarr.xc3.xfuse.rnow)
  let peak = max(peak, vecmax(i_c3))
  let i_c4 = abs(v(fsource)-v(xdut.xarr.xc4.fn))/v(xdut.xarr.xc4.xfuse.rnow)
  let peak = max(peak, vecmax(i_c4))
  let i_c5 = abs(v(fsource)-v(xdut.xarr.xc5.fn))/v(xdut.xarr.xc5.xfuse.rnow)
  let peak = max(peak, vecmax(i_c5))
  let i_c6 = abs(v(fsource)-v(xdut.xarr.xc6.fn))/v(xdut.xarr.xc6.xfuse.rnow)
  let peak = max(peak, vecmax(i_c6))
  let i_c7 = abs(v(fsource)-v(xdut.xarr.xc7.fn))/v(xdut.xarr.xc7.xfuse.rnow)
  let peak = max(peak, vecmax(i_c7))
  let worst_error = max(0, max(error_a, error_b))
  set plotname = $curplot
  setplot const
  let fuse_peak = max(fuse_peak, {$plotname}.peak)
  let vpp_error = max(vpp_error, {$plotname}.worst_error)
  destroy $plotname
  let order = order + 1
end
let i_fuse_peak_ua = fuse_peak*1e6
let vpp_error_mv = vpp_error*1e3
echo "i_fuse_peak_ua = $&i_fuse_peak_ua"
echo "vpp_error_mv = $&vpp_error_mv"
.endc
.end
