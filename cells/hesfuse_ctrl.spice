* hesfuse_ctrl: mode decode, read sequencing and program select

* static CMOS gates, 1.8 V devices, minimum length
.subckt hesfuse_ctrl_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends hesfuse_ctrl_inv

.subckt hesfuse_ctrl_nand2 A B Y VDD VSS
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hesfuse_ctrl_nand2

.subckt hesfuse_ctrl_nand3 A B C Y VDD VSS
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hesfuse_ctrl_nand3

.subckt hesfuse_ctrl_nand4 A B C D Y VDD VSS
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC n2 C n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hesfuse_ctrl_nand4

.subckt hesfuse_ctrl_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends hesfuse_ctrl_nor2

* word-line driver whose edges take about 15 ns at tt into the row
* Long-channel output devices set the slope on the 16 read gates (about 0.5 pF),
* so the gate charge of MR leaves through the fuses at a few uA.
.subckt hesfuse_ctrl_rwldrv A Y VDD VSS
XI1 A a1 VDD VSS hesfuse_ctrl_inv
XN Y a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends hesfuse_ctrl_rwldrv

.subckt hesfuse_ctrl_slewinv A Y VDD VSS
* PRE and load-enable driver, edges of 6 to 25 ns on about 50 fF
* A sub-ns PRE or LDENB edge couples through the precharge and switch overlap onto
* BL and SL and puts some 40 uA through an intact fuse at ff, so these stay slow.
* Two such stages are used in a row, because a fast edge into the last one kicks its
* output 0.2 V below VSS through the Miller capacitance before it starts to rise.
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hesfuse_ctrl_slewinv

.subckt hesfuse_ctrl VDD VSS RD PGM MRG DIN A0 A1 A2 SAENB FSHI BRDY
+ BIASEN LDENB PRE RWL BYPT BYPC SAEB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7

* read allowed: RD high and FSOURCE low
XIfs FSHI fshib VDD VSS hesfuse_ctrl_inv
XNrd RD fshib rdokb VDD VSS hesfuse_ctrl_nand2
XIrd rdokb rdok VDD VSS hesfuse_ctrl_inv

* sense enable to the amplifiers, gated so that a blocked read never fires them
XIse SAENB saen VDD VSS hesfuse_ctrl_inv
XNse rdok saen saeb_n VDD VSS hesfuse_ctrl_nand2
XIs1 saeb_n saeb_i VDD VSS hesfuse_ctrl_inv wn=0.65 wp=1.3
XIs2 saeb_i SAEB VDD VSS hesfuse_ctrl_inv wn=1.3 wp=2.6

* read end follows the sense edge by four more gates
* The amplifiers open their input switches on the same edge, so loads, PRE and RWL
* always move after the inputs are held.
XId1 SAEB sd1 VDD VSS hesfuse_ctrl_inv
XId2 sd1 sd2 VDD VSS hesfuse_ctrl_inv
XId3 sd2 sd3 VDD VSS hesfuse_ctrl_inv
XId4 sd3 sd4 VDD VSS hesfuse_ctrl_inv
XNac rdok sd4 actb VDD VSS hesfuse_ctrl_nand2
XIac actb act VDD VSS hesfuse_ctrl_inv

* bias and load enables
XIb1 actb biasen_i VDD VSS hesfuse_ctrl_inv
XIb2 biasen_i biasenb VDD VSS hesfuse_ctrl_inv
XIb3 biasenb BIASEN VDD VSS hesfuse_ctrl_inv wn=0.65 wp=1.3
XIl1 act ldenb_i VDD VSS hesfuse_ctrl_inv
XIl2 ldenb_i ldenb_n VDD VSS hesfuse_ctrl_slewinv
XIl3 ldenb_n LDENB VDD VSS hesfuse_ctrl_slewinv

* precharge held until the bias is ready
XNpr act BRDY pre_n VDD VSS hesfuse_ctrl_nand2
XIp1 pre_n pre_i VDD VSS hesfuse_ctrl_slewinv
XIp2 pre_i PRE VDD VSS hesfuse_ctrl_slewinv

* read word line, slew-limited
XRw act RWL VDD VSS hesfuse_ctrl_rwldrv

* reference bypass: margin read puts the reference on the side that must stay intact
* The bypass closes again only once RWL is below about 0.5 V, where MR is off. Closed earlier, it dumps
* the 0.1 V behind the reference through MR into the intact fuse, about 70 uA at ff.
* rwl_low: skewed inverter, wide NMOS against a weak long PMOS, trips at 0.50 to 0.57 V
XNrl rwl_low RWL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPrl rwl_low RWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold actb rwl_low refhold VDD VSS hesfuse_ctrl_nand2
XIdn DIN dinb VDD VSS hesfuse_ctrl_inv
XNbt refhold MRG dinb bypt_n VDD VSS hesfuse_ctrl_nand3
XNbc refhold MRG DIN bypc_n VDD VSS hesfuse_ctrl_nand3
XIt1 bypt_n bypt_i VDD VSS hesfuse_ctrl_inv
XIt2 bypt_i BYPT VDD VSS hesfuse_ctrl_inv wn=0.65 wp=1.3
XIc1 bypc_n bypc_i VDD VSS hesfuse_ctrl_inv
XIc2 bypc_i BYPC VDD VSS hesfuse_ctrl_inv wn=0.65 wp=1.3

* program select: PGM without RD, decoded by A[2:0]
XIpg PGM pgmb VDD VSS hesfuse_ctrl_inv
XNpg pgmb RD pgmok VDD VSS hesfuse_ctrl_nor2
XIa0 A0 a0b VDD VSS hesfuse_ctrl_inv
XIa1 A1 a1b VDD VSS hesfuse_ctrl_inv
XIa2 A2 a2b VDD VSS hesfuse_ctrl_inv
XNd0 pgmok a2b a1b a0b sel0b VDD VSS hesfuse_ctrl_nand4
XNd1 pgmok a2b a1b A0 sel1b VDD VSS hesfuse_ctrl_nand4
XNd2 pgmok a2b A1 a0b sel2b VDD VSS hesfuse_ctrl_nand4
XNd3 pgmok a2b A1 A0 sel3b VDD VSS hesfuse_ctrl_nand4
XNd4 pgmok A2 a1b a0b sel4b VDD VSS hesfuse_ctrl_nand4
XNd5 pgmok A2 a1b A0 sel5b VDD VSS hesfuse_ctrl_nand4
XNd6 pgmok A2 A1 a0b sel6b VDD VSS hesfuse_ctrl_nand4
XNd7 pgmok A2 A1 A0 sel7b VDD VSS hesfuse_ctrl_nand4
XIsel0 sel0b SEL0 VDD VSS hesfuse_ctrl_inv
XIsel1 sel1b SEL1 VDD VSS hesfuse_ctrl_inv
XIsel2 sel2b SEL2 VDD VSS hesfuse_ctrl_inv
XIsel3 sel3b SEL3 VDD VSS hesfuse_ctrl_inv
XIsel4 sel4b SEL4 VDD VSS hesfuse_ctrl_inv
XIsel5 sel5b SEL5 VDD VSS hesfuse_ctrl_inv
XIsel6 sel6b SEL6 VDD VSS hesfuse_ctrl_inv
XIsel7 sel7b SEL7 VDD VSS hesfuse_ctrl_inv

* estimated wire loads: the enables run along the eight columns, about 250 um
Cpre PRE VSS 20f
Cldenb LDENB VSS 20f
Csaeb SAEB VSS 20f
Cbypt BYPT VSS 15f
Cbypc BYPC VSS 15f
Cbiasen BIASEN VSS 5f
.ends hesfuse_ctrl
