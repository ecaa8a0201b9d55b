* hesfuse_ctrl: mode decode, read sequencing and program select

* static CMOS gates, 1.8 V devices, minimum length
.subckt hesfuse_ctrl_inv A Y VDD VSS wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lengthn}
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lengthp}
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

.subckt hesfuse_ctrl VDD VSS RD MRG DIN SAENB FSHI LRDY BRDY
+ BIASEN LDENB PRE RWL BYPT BYPC SATRACK SARESET SADRAIN

* read allowed: RD high and FSOURCE low
XIfs FSHI fshib VDD VSS hesfuse_ctrl_inv
XNrd RD fshib rdokb VDD VSS hesfuse_ctrl_nand2
XIrd rdokb rdok VDD VSS hesfuse_ctrl_inv

* sense enable, gated so that a blocked read never fires the amplifiers
XIse SAENB saen VDD VSS hesfuse_ctrl_inv
XNse rdok saen sense_n VDD VSS hesfuse_ctrl_nand2
XIsn sense_n sense VDD VSS hesfuse_ctrl_inv

* amplifier timing, one copy for all eight columns
* Each edge waits for the line that must move before it, taken at its driver, so the
* switches open before the tails fire and close only after the tails and drains are
* back at VSS. The lines reach every column within a few ps of each other.
XNtr sense resetlateb track_i VDD VSS hesfuse_ctrl_nor2
XItr1 track_i trackb VDD VSS hesfuse_ctrl_inv
XItr2 trackb SATRACK VDD VSS hesfuse_ctrl_inv wn=0.84 wp=1.68
* delay stages: L 0.5 for about 0.1 ns each
XItl1 SATRACK tracklate1 VDD VSS hesfuse_ctrl_inv lengthn=0.5 lengthp=0.5
XItl2 tracklate1 tracklate2 VDD VSS hesfuse_ctrl_inv lengthn=0.5 lengthp=0.5
XItl3 tracklate2 tracklateb VDD VSS hesfuse_ctrl_inv lengthn=0.5 lengthp=0.5

XNrs sense tracklateb reset_n VDD VSS hesfuse_ctrl_nand2
XIrs1 reset_n resetmid VDD VSS hesfuse_ctrl_inv wn=1.68 wp=3.36
* reset driver: eight tails and their reset switches, about 90 fF with the wire
XIrs2 resetmid SARESET VDD VSS hesfuse_ctrl_inv wn=6 wp=12
XIrl1 SARESET resetlate1 VDD VSS hesfuse_ctrl_inv lengthn=0.5 lengthp=0.5
XIrl2 resetlate1 resetlate2 VDD VSS hesfuse_ctrl_inv lengthn=0.5 lengthp=0.5
XIrl3 resetlate2 resetlateb VDD VSS hesfuse_ctrl_inv lengthn=0.5 lengthp=0.5

* late release of the drains
* The input pair turns on with its drains still held at VSS. Released together with
* the tail, the drains would supply part of the new channel charge and dip about
* 0.5 V below VSS.
XNdr resetmid resetlateb drain_n VDD VSS hesfuse_ctrl_nand2
XIdr1 drain_n drainb VDD VSS hesfuse_ctrl_inv wn=0.84 wp=1.68
XIdr2 drainb SADRAIN VDD VSS hesfuse_ctrl_inv wn=3 wp=6

* read end: the loads, PRE and RWL move two gates after the drains are released
* At sf, -40 C an amplifier near its trip regenerates for some 3 ns after the release. Ended
* on the switch edge, the sense lines fell during that time and turned decisions within
* 3 mV of the trip the wrong way.
XId1 SADRAIN sd1 VDD VSS hesfuse_ctrl_inv
XId2 sd1 sd2 VDD VSS hesfuse_ctrl_inv
XNac rdok sd2 actb VDD VSS hesfuse_ctrl_nand2
XIac actb act VDD VSS hesfuse_ctrl_inv

* bias enable
XIb1 actb biasen_i VDD VSS hesfuse_ctrl_inv
XIb2 biasen_i biasenb VDD VSS hesfuse_ctrl_inv
XIb3 biasenb BIASEN VDD VSS hesfuse_ctrl_inv wn=0.65 wp=1.3

* loads at the end of the bias boost, precharge released at bias ready
* The loads run only from the end of the boost, which saves about a third of the read
* energy, and PRE holds the bit lines for the ready ramp's 8 ns after that.
XNld act LRDY loads_n VDD VSS hesfuse_ctrl_nand2
XIl2 loads_n ldenb_n VDD VSS hesfuse_ctrl_slewinv
XIl3 ldenb_n LDENB VDD VSS hesfuse_ctrl_slewinv
XNpr act BRDY ready_n VDD VSS hesfuse_ctrl_nand2
XIp1 ready_n pre_i VDD VSS hesfuse_ctrl_slewinv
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

* estimated wire loads: the enables run along the eight columns, about 250 um
Cpre PRE VSS 20f
Cldenb LDENB VSS 20f
Csatrack SATRACK VSS 20f
Csareset SARESET VSS 20f
Csadrain SADRAIN VSS 20f
Cbypt BYPT VSS 15f
Cbypc BYPC VSS 15f
Cbiasen BIASEN VSS 5f
.ends hesfuse_ctrl
