hesfuse program bench: selected and unselected fuse currents
* Written by benches/make_program.py; change that script, not this deck.

.include hesfuse_timing.inc
.include ../cells/hesfuse_array.spice
.option klu

.param fuse_blow = 0
.param fs_start = 0 t_program = 1.3u t_slot = 200n t_pulse = 100n
.csparam program_start = {t_program} slot = {t_slot} pulse_width = {t_pulse}

* supplies, FSOURCE through 2 ohm
Vvdd VDD 0 {vdd}
Vfs fsource_drv 0 PWL(0 {fs_start*vfsource} 100n {fs_start*vfsource} 1.1u {vfsource})
Rfs fsource_drv FSOURCE 2

* inputs through 1 kohm with 1 ns edges
Vpgm pgm_drv 0 PULSE(0 {vdd} {t_program+20n} 1n 1n {t_pulse} {t_slot})
Va0 a0_drv 0 PWL(0 0 {t_program+1*t_slot} 0 {t_program+1*t_slot+1n} {vdd} {t_program+2*t_slot} {vdd} {t_program+2*t_slot+1n} 0 {t_program+3*t_slot} 0 {t_program+3*t_slot+1n} {vdd} {t_program+4*t_slot} {vdd} {t_program+4*t_slot+1n} 0 {t_program+5*t_slot} 0 {t_program+5*t_slot+1n} {vdd} {t_program+6*t_slot} {vdd} {t_program+6*t_slot+1n} 0 {t_program+7*t_slot} 0 {t_program+7*t_slot+1n} {vdd})
Va1 a1_drv 0 PWL(0 0 {t_program+2*t_slot} 0 {t_program+2*t_slot+1n} {vdd} {t_program+4*t_slot} {vdd} {t_program+4*t_slot+1n} 0 {t_program+6*t_slot} 0 {t_program+6*t_slot+1n} {vdd})
Va2 a2_drv 0 PWL(0 0 {t_program+4*t_slot} 0 {t_program+4*t_slot+1n} {vdd})
Vdin din_drv 0 PWL(0 {vdd}
+ {t_program+1*t_slot} {vdd} {t_program+1*t_slot+1n} 0
+ {t_program+2*t_slot} 0 {t_program+2*t_slot+1n} {vdd}
+ {t_program+3*t_slot} {vdd} {t_program+3*t_slot+1n} 0
+ {t_program+4*t_slot} 0 {t_program+4*t_slot+1n} {vdd}
+ {t_program+5*t_slot} {vdd} {t_program+5*t_slot+1n} 0
+ {t_program+6*t_slot} 0 {t_program+6*t_slot+1n} {vdd}
+ {t_program+7*t_slot} {vdd} {t_program+7*t_slot+1n} 0)
Rpgm pgm_drv PGM 1k
Rdin din_drv DIN 1k
Ra0 a0_drv A0 1k
Ra1 a1_drv A1 1k
Ra2 a2_drv A2 1k

* program path: read side idle, so RD and RWL are low
Xvppsw VDD FSOURCE VPP 0 FSHI hesfuse_vppsw
Xdec VDD 0 0 PGM A0 A1 A2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 hesfuse_dec
Vrwl RWL 0 0
Xpd0 VDD VPP 0 SEL0 DIN PD0 PDB0 hesfuse_pddrv
Xpd1 VDD VPP 0 SEL1 DIN PD1 PDB1 hesfuse_pddrv
Xpd2 VDD VPP 0 SEL2 DIN PD2 PDB2 hesfuse_pddrv
Xpd3 VDD VPP 0 SEL3 DIN PD3 PDB3 hesfuse_pddrv
Xpd4 VDD VPP 0 SEL4 DIN PD4 PDB4 hesfuse_pddrv
Xpd5 VDD VPP 0 SEL5 DIN PD5 PDB5 hesfuse_pddrv
Xpd6 VDD VPP 0 SEL6 DIN PD6 PDB6 hesfuse_pddrv
Xpd7 VDD VPP 0 SEL7 DIN PD7 PDB7 hesfuse_pddrv
Xarr FSOURCE RWL 0 0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7 hesfuse_array
Cvpp VPP 0 60f

.control
set num_threads=1
let selected_min = 1
let unselected_max = 0
compose pulse_din values 1 0 1 0 1 0 1 0

* coarse run over all eight bits, then a fine run over the first two
let run = 0
while run < 2
  if run = 0
    let pulses = 8
    let t_stop = program_start + 8*slot + 20n
    tran 0.1n $&t_stop 0 2n
  else
    alterparam fs_start = 1
    alterparam t_program = 100n
    reset
    let pulses = 2
    let t_stop = program_start + 2*slot + 20n
    tran 10p $&t_stop 0 0.1n
  end
  let i_t0 = abs(v(fsource)-v(xarr.xt0.fn))/v(xarr.xt0.xfuse.rnow)
  let i_c0 = abs(v(fsource)-v(xarr.xc0.fn))/v(xarr.xc0.xfuse.rnow)
  let i_t1 = abs(v(fsource)-v(xarr.xt1.fn))/v(xarr.xt1.xfuse.rnow)
  let i_c1 = abs(v(fsource)-v(xarr.xc1.fn))/v(xarr.xc1.xfuse.rnow)
  let i_t2 = abs(v(fsource)-v(xarr.xt2.fn))/v(xarr.xt2.xfuse.rnow)
  let i_c2 = abs(v(fsource)-v(xarr.xc2.fn))/v(xarr.xc2.xfuse.rnow)
  let i_t3 = abs(v(fsource)-v(xarr.xt3.fn))/v(xarr.xt3.xfuse.rnow)
  let i_c3 = abs(v(fsource)-v(xarr.xc3.fn))/v(xarr.xc3.xfuse.rnow)
  let i_t4 = abs(v(fsource)-v(xarr.xt4.fn))/v(xarr.xt4.xfuse.rnow)
  let i_c4 = abs(v(fsource)-v(xarr.xc4.fn))/v(xarr.xc4.xfuse.rnow)
  let i_t5 = abs(v(fsource)-v(xarr.xt5.fn))/v(xarr.xt5.xfuse.rnow)
  let i_c5 = abs(v(fsource)-v(xarr.xc5.fn))/v(xarr.xc5.xfuse.rnow)
  let i_t6 = abs(v(fsource)-v(xarr.xt6.fn))/v(xarr.xt6.xfuse.rnow)
  let i_c6 = abs(v(fsource)-v(xarr.xc6.fn))/v(xarr.xc6.xfuse.rnow)
  let i_t7 = abs(v(fsource)-v(xarr.xt7.fn))/v(xarr.xt7.xfuse.rnow)
  let i_c7 = abs(v(fsource)-v(xarr.xc7.fn))/v(xarr.xc7.xfuse.rnow)
  let pulse = 0
  while pulse < pulses
    * each window opens 10 ns before PGM, once the previous fuse has settled
    let t_from = program_start + pulse*slot + 10n
    let t_to = t_from + slot
    let t_on = t_from + pulse_width
    let peaks = vector(16)
    let ends = vector(16)
    meas tran p_t0 max i_t0 from=$&t_from to=$&t_to
    meas tran e_t0 find i_t0 at=$&t_on
    let peaks[0] = p_t0
    let ends[0] = e_t0
    meas tran p_c0 max i_c0 from=$&t_from to=$&t_to
    meas tran e_c0 find i_c0 at=$&t_on
    let peaks[1] = p_c0
    let ends[1] = e_c0
    meas tran p_t1 max i_t1 from=$&t_from to=$&t_to
    meas tran e_t1 find i_t1 at=$&t_on
    let peaks[2] = p_t1
    let ends[2] = e_t1
    meas tran p_c1 max i_c1 from=$&t_from to=$&t_to
    meas tran e_c1 find i_c1 at=$&t_on
    let peaks[3] = p_c1
    let ends[3] = e_c1
    meas tran p_t2 max i_t2 from=$&t_from to=$&t_to
    meas tran e_t2 find i_t2 at=$&t_on
    let peaks[4] = p_t2
    let ends[4] = e_t2
    meas tran p_c2 max i_c2 from=$&t_from to=$&t_to
    meas tran e_c2 find i_c2 at=$&t_on
    let peaks[5] = p_c2
    let ends[5] = e_c2
    meas tran p_t3 max i_t3 from=$&t_from to=$&t_to
    meas tran e_t3 find i_t3 at=$&t_on
    let peaks[6] = p_t3
    let ends[6] = e_t3
    meas tran p_c3 max i_c3 from=$&t_from to=$&t_to
    meas tran e_c3 find i_c3 at=$&t_on
    let peaks[7] = p_c3
    let ends[7] = e_c3
    meas tran p_t4 max i_t4 from=$&t_from to=$&t_to
    meas tran e_t4 find i_t4 at=$&t_on
    let peaks[8] = p_t4
    let ends[8] = e_t4
    meas tran p_c4 max i_c4 from=$&t_from to=$&t_to
    meas tran e_c4 find i_c4 at=$&t_on
    let peaks[9] = p_c4
    let ends[9] = e_c4
    meas tran p_t5 max i_t5 from=$&t_from to=$&t_to
    meas tran e_t5 find i_t5 at=$&t_on
    let peaks[10] = p_t5
    let ends[10] = e_t5
    meas tran p_c5 max i_c5 from=$&t_from to=$&t_to
    meas tran e_c5 find i_c5 at=$&t_on
    let peaks[11] = p_c5
    let ends[11] = e_c5
    meas tran p_t6 max i_t6 from=$&t_from to=$&t_to
    meas tran e_t6 find i_t6 at=$&t_on
    let peaks[12] = p_t6
    let ends[12] = e_t6
    meas tran p_c6 max i_c6 from=$&t_from to=$&t_to
    meas tran e_c6 find i_c6 at=$&t_on
    let peaks[13] = p_c6
    let ends[13] = e_c6
    meas tran p_t7 max i_t7 from=$&t_from to=$&t_to
    meas tran e_t7 find i_t7 at=$&t_on
    let peaks[14] = p_t7
    let ends[14] = e_t7
    meas tran p_c7 max i_c7 from=$&t_from to=$&t_to
    meas tran e_c7 find i_c7 at=$&t_on
    let peaks[15] = p_c7
    let ends[15] = e_c7
    * the selected fuse: true cell for DIN 1, complement cell for DIN 0
    let chosen = 2*pulse + 1 - pulse_din[pulse]
    let selected_min = min(selected_min, ends[chosen])
    let peaks[chosen] = 0
    let unselected_max = max(unselected_max, vecmax(peaks))
    let pulse = pulse + 1
  end
  set plotname = $curplot
  setplot const
  let selected_min = {$plotname}.selected_min
  let unselected_max = {$plotname}.unselected_max
  destroy $plotname
  let run = run + 1
end
let i_selected_ma = selected_min*1e3
let i_unselected_ua = unselected_max*1e6
echo "i_selected_ma = $&i_selected_ma"
echo "i_unselected_ua = $&i_unselected_ua"
.endc
.end
