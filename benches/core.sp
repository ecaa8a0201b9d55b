hesfuse core bench: both columns of hesfuse_colpair read through fuse cells
* Six reads in one transient. Each read gives each column the opposite value of its
* last read and of the other column:
*
*   read  kind     DIN  true A  comp A  true B  comp B  DOUTA  DOUTB
*   1     normal    -   2.5k    0.1k    0.1k    2.5k    1      0
*   2     normal    -   0.1k    2.5k    2.5k    0.1k    0      1
*   3     margin    1   16k     0.1k    6k      0.1k    1      0
*   4     margin    1   6k      0.1k    16k     0.1k    0      1
*   5     margin    0   0.1k    6k      0.1k    16k     1      0
*   6     margin    0   0.1k    16k     0.1k    6k      0      1
*
* In a margin read the 10 kohm reference is in series with the side that must stay
* intact: hesfuse_ctrl opens BYPC for DIN 1 and BYPT for DIN 0. A blown fuse of 16 kohm
* must then read DIN, and one of 6 kohm must not.
*
* The lines come from ideal sources through 1 kohm with 1 ns edges, in the order of
* hesfuse_ctrl: the read word line rises and the bypass opens at the start of a read,
* LDENB falls 5 ns later (end of the bias boost) and PRE 8 ns after that (bias ready).
* t_sae after the start TRACK falls, RESET 0.3 ns later and DRAINRESET 0.3 ns after that.
* Half a nanosecond after TRACK the loads, PRE and the word line return, and the bypass
* closes once the word line is low. The amplifier lines return as RD would fall, t_rd after
* the start: RESET and DRAINRESET, then TRACK. A read takes t_rd + t_rd_low. VBP comes
* from a PMOS diode fed with 10 uA, as from hesfuse_bias.
*
* No latch starts at a set value and no inner node is probed, so the bench also holds
* for an extracted layout with a fault in it: an amplifier that does not fire keeps its
* last value, or the one the operating point left, and fails the next read. DOUT is
* sampled 2 ns before the next read starts, after the amplifier is reset again.

.include hesfuse_timing.inc
.include ../cells/hesfuse_cell.spice
.include ../models/hesfuse_fuse.spice

.param r_intact = 100 r_normal = 2.5k r_pass = 16k r_reject = 6k
.param t_first = 5n t_read = {t_rd + t_rd_low} t_load = 5n t_pre = 13n t_back = {t_rd}
.csparam t_stop = {t_first + 6*t_read} first = {t_first} period = {t_read} supply = {vdd}

Vvdd VDD 0 {vdd}

* VBP: PMOS diode of the mirror's size, fed with 10 uA
Xdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
Ibias VBP 0 10u

* lines that repeat every read: PRE and LDENB low while the loads run, then the
* amplifier: TRACK, RESET and DRAINRESET fall at t_sae and return at t_back
Vpre pre_drv 0 PWL(0 {vdd} {t_first+t_pre} {vdd} {t_first+t_pre+1n} 0
+ {t_first+t_sae+0.5n} 0 {t_first+t_sae+1.5n} {vdd} {t_read} {vdd}) r=0
Vldenb ldenb_drv 0 PWL(0 {vdd} {t_first+t_load} {vdd} {t_first+t_load+1n} 0
+ {t_first+t_sae+0.5n} 0 {t_first+t_sae+1.5n} {vdd} {t_read} {vdd}) r=0
Vtrack track_drv 0 PWL(0 {vdd} {t_first+t_sae} {vdd} {t_first+t_sae+1n} 0
+ {t_first+t_back+0.3n} 0 {t_first+t_back+1.3n} {vdd} {t_read} {vdd}) r=0
Vreset reset_drv 0 PWL(0 {vdd} {t_first+t_sae+0.3n} {vdd} {t_first+t_sae+1.3n} 0
+ {t_first+t_back} 0 {t_first+t_back+1n} {vdd} {t_read} {vdd}) r=0
Vdrain drain_drv 0 PWL(0 {vdd} {t_first+t_sae+0.6n} {vdd} {t_first+t_sae+1.6n} 0
+ {t_first+t_back} 0 {t_first+t_back+1n} {vdd} {t_read} {vdd}) r=0

* read word lines, one row of cells for each read
Vrwl1 rwl1_drv 0 PWL(0 0 {t_first} 0 {t_first+1n} {vdd}
+ {t_first+t_sae+0.5n} {vdd} {t_first+t_sae+1.5n} 0)
Vrwl2 rwl2_drv 0 PWL(0 0 {t_first+t_read} 0 {t_first+t_read+1n} {vdd}
+ {t_first+t_read+t_sae+0.5n} {vdd} {t_first+t_read+t_sae+1.5n} 0)
Vrwl3 rwl3_drv 0 PWL(0 0 {t_first+2*t_read} 0 {t_first+2*t_read+1n} {vdd}
+ {t_first+2*t_read+t_sae+0.5n} {vdd} {t_first+2*t_read+t_sae+1.5n} 0)
Vrwl4 rwl4_drv 0 PWL(0 0 {t_first+3*t_read} 0 {t_first+3*t_read+1n} {vdd}
+ {t_first+3*t_read+t_sae+0.5n} {vdd} {t_first+3*t_read+t_sae+1.5n} 0)
Vrwl5 rwl5_drv 0 PWL(0 0 {t_first+4*t_read} 0 {t_first+4*t_read+1n} {vdd}
+ {t_first+4*t_read+t_sae+0.5n} {vdd} {t_first+4*t_read+t_sae+1.5n} 0)
Vrwl6 rwl6_drv 0 PWL(0 0 {t_first+5*t_read} 0 {t_first+5*t_read+1n} {vdd}
+ {t_first+5*t_read+t_sae+0.5n} {vdd} {t_first+5*t_read+t_sae+1.5n} 0)

* bypasses: closed but in margin reads, BYPC open in reads 3 and 4 (DIN 1), BYPT in
* reads 5 and 6 (DIN 0), each until the word line is low
Vbypc bypc_drv 0 PWL(0 {vdd} {t_first+2*t_read} {vdd} {t_first+2*t_read+1n} 0
+ {t_first+2*t_read+t_sae+2n} 0 {t_first+2*t_read+t_sae+3n} {vdd}
+ {t_first+3*t_read} {vdd} {t_first+3*t_read+1n} 0
+ {t_first+3*t_read+t_sae+2n} 0 {t_first+3*t_read+t_sae+3n} {vdd})
Vbypt bypt_drv 0 PWL(0 {vdd} {t_first+4*t_read} {vdd} {t_first+4*t_read+1n} 0
+ {t_first+4*t_read+t_sae+2n} 0 {t_first+4*t_read+t_sae+3n} {vdd}
+ {t_first+5*t_read} {vdd} {t_first+5*t_read+1n} 0
+ {t_first+5*t_read+t_sae+2n} 0 {t_first+5*t_read+t_sae+3n} {vdd})

Rpre pre_drv PRE 1k
Rldenb ldenb_drv LDENB 1k
Rtrack track_drv SATRACK 1k
Rreset reset_drv SARESET 1k
Rdrain drain_drv SADRAIN 1k
Rbypt bypt_drv BYPT 1k
Rbypc bypc_drv BYPC 1k
Rrwl1 rwl1_drv RWL1 1k
Rrwl2 rwl2_drv RWL2 1k
Rrwl3 rwl3_drv RWL3 1k
Rrwl4 rwl4_drv RWL4 1k
Rrwl5 rwl5_drv RWL5 1k
Rrwl6 rwl6_drv RWL6 1k

* cells: FSOURCE BL PD RWL PGND VSS, read with FSOURCE, PD and PGND at 0
Xta1 0 BLA 0 RWL1 0 0 hesfuse_cell rfuse={r_normal}
Xca1 0 BLBA 0 RWL1 0 0 hesfuse_cell rfuse={r_intact}
Xtb1 0 BLB 0 RWL1 0 0 hesfuse_cell rfuse={r_intact}
Xcb1 0 BLBB 0 RWL1 0 0 hesfuse_cell rfuse={r_normal}
Xta2 0 BLA 0 RWL2 0 0 hesfuse_cell rfuse={r_intact}
Xca2 0 BLBA 0 RWL2 0 0 hesfuse_cell rfuse={r_normal}
Xtb2 0 BLB 0 RWL2 0 0 hesfuse_cell rfuse={r_normal}
Xcb2 0 BLBB 0 RWL2 0 0 hesfuse_cell rfuse={r_intact}
Xta3 0 BLA 0 RWL3 0 0 hesfuse_cell rfuse={r_pass}
Xca3 0 BLBA 0 RWL3 0 0 hesfuse_cell rfuse={r_intact}
Xtb3 0 BLB 0 RWL3 0 0 hesfuse_cell rfuse={r_reject}
Xcb3 0 BLBB 0 RWL3 0 0 hesfuse_cell rfuse={r_intact}
Xta4 0 BLA 0 RWL4 0 0 hesfuse_cell rfuse={r_reject}
Xca4 0 BLBA 0 RWL4 0 0 hesfuse_cell rfuse={r_intact}
Xtb4 0 BLB 0 RWL4 0 0 hesfuse_cell rfuse={r_pass}
Xcb4 0 BLBB 0 RWL4 0 0 hesfuse_cell rfuse={r_intact}
Xta5 0 BLA 0 RWL5 0 0 hesfuse_cell rfuse={r_intact}
Xca5 0 BLBA 0 RWL5 0 0 hesfuse_cell rfuse={r_reject}
Xtb5 0 BLB 0 RWL5 0 0 hesfuse_cell rfuse={r_intact}
Xcb5 0 BLBB 0 RWL5 0 0 hesfuse_cell rfuse={r_pass}
Xta6 0 BLA 0 RWL6 0 0 hesfuse_cell rfuse={r_intact}
Xca6 0 BLBA 0 RWL6 0 0 hesfuse_cell rfuse={r_pass}
Xtb6 0 BLB 0 RWL6 0 0 hesfuse_cell rfuse={r_intact}
Xcb6 0 BLBB 0 RWL6 0 0 hesfuse_cell rfuse={r_reject}

Xcore VDD 0 VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN
+ BLA BLBA BLB BLBB DOUTA DOUTB hesfuse_colpair
Cdouta DOUTA 0 20f
Cdoutb DOUTB 0 20f

.control
set num_threads=1
save v(douta) v(doutb)
tran 1n $&t_stop
* DOUT 2 ns before the next read: 1 0 1 0 1 0 in column A, the opposite in column B
let t1 = first + period - 2n
let t2 = t1 + period
let t3 = t2 + period
let t4 = t3 + period
let t5 = t4 + period
let t6 = t5 + period
meas tran douta1 find v(douta) at=$&t1
meas tran doutb1 find v(doutb) at=$&t1
meas tran douta2 find v(douta) at=$&t2
meas tran doutb2 find v(doutb) at=$&t2
meas tran douta3 find v(douta) at=$&t3
meas tran doutb3 find v(doutb) at=$&t3
meas tran douta4 find v(douta) at=$&t4
meas tran doutb4 find v(doutb) at=$&t4
meas tran douta5 find v(douta) at=$&t5
meas tran doutb5 find v(doutb) at=$&t5
meas tran douta6 find v(douta) at=$&t6
meas tran doutb6 find v(doutb) at=$&t6
* a one is above 80% of VDD, a zero below 20%
let one = 0.8*supply
let zero = 0.2*supply
let errors = pos(one - douta1) + pos(doutb1 - zero) + pos(douta2 - zero) + pos(one - doutb2)
let errors = errors + pos(one - douta3) + pos(doutb3 - zero) + pos(douta4 - zero) + pos(one - doutb4)
let errors = errors + pos(one - douta5) + pos(doutb5 - zero) + pos(douta6 - zero) + pos(one - doutb6)
echo "errors = $&errors"
.endc

.end
