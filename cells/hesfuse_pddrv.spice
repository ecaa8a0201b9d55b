* hesfuse_pddrv: program-gate driver of one column, PD and PDB at VPP

.subckt hesfuse_pddrv VDD VPP VSS SEL DIN PD PDB

* select decode
* small 1.8 V gates, they only drive the shifter inputs, and L 0.3 leaks a
* fiftieth of what L 0.15 does in standby
XPdin dinb DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XNdin dinb DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

XPpd1 pd_onb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XPpd2 pd_onb DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* series pair doubled to keep the NAND fall equal to an inverter
XNpd1 pd_onb SEL pd_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XNpd2 pd_stack DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XPpd3 pd_on pd_onb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XNpd3 pd_on pd_onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

XPpdb1 pdb_onb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XPpdb2 pdb_onb dinb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* series pair doubled to keep the NAND fall equal to an inverter
XNpdb1 pdb_onb SEL pdb_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XNpdb2 pdb_stack dinb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XPpdb3 pdb_on pdb_onb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XNpdb3 pdb_on pdb_onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDD-absent detector
* A latch in the VPP domain: clamp high while VDD is absent, low once VDD has
* flipped it. It draws no current in either state. Nd against Pu is a seventh
* of the shifter's input against its load, so the detector lets go at a higher
* VDD than the one at which the shifter input can flip its own latch.
* Nd: sets the release between 1.06 V (sf, 105 C) and 1.50 V (fs, -40 C)
XNd clamp VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.5 as=0.5 pd=2.88 ps=2.88
* Pu: same device as the shifter load, so the release tracks the flip point
XPu clamp clampb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
+ ad=0.3 as=0.3 pd=2.2 ps=2.2
* Nv: holds clampb low against Pv and the coupling of the Pu and clamp gates
XNv clampb clamp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* Pv: weakest pull-up, so a rising VPP always settles the latch in the clamp state
XPv clampb clamp VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.25 as=0.25 pd=2.04 ps=2.04
* 22 fF each, against about 5 fF of device load: clamp rides up with VPP and
* clampb stays down before any device conducts
XCclamp VPP clamp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCclampb clampb VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* PD shifter
* inputs: flip the 0.5/2 loads from 1.05 V of VDD at fs, -40 C, VPP 4.2 V
XNpdset pd_latb pd_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
XNpdrst pd_lat pd_onb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
* loads: long and narrow so the 1.62 V inputs win
XPpdl pd_lat pd_latb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
+ ad=0.3 as=0.3 pd=2.2 ps=2.2
XPpdlb pd_latb pd_lat VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
+ ad=0.3 as=0.3 pd=2.2 ps=2.2
* clamp: beats an input at the release VDD, both sides forced
XNpdcl pd_lat clamp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XPpdcl pd_latb clampb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
* pd_latb rides up with VPP, so the output PMOS stays off on a fast VPP ramp
XCpd VPP pd_latb sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* PD output stage
* devices well below the resistor, which sets the edge with the MP gate
XPpdo pd_drv pd_latb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XNpdo pd_drv pd_latb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* slew resistor: 25 kohm on 156 fF of MP gate, edges of 7.8 ns or more at every corner
XRpd pd_drv PD VSS sky130_fd_pr__res_high_po w=0.35 l=24

* PDB shifter
* inputs: flip the 0.5/2 loads from 1.05 V of VDD at fs, -40 C, VPP 4.2 V
XNpdbset pdb_latb pdb_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
XNpdbrst pdb_lat pdb_onb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=3.6 as=3.6 pd=13.2 ps=13.2
* loads: long and narrow so the 1.62 V inputs win
XPpdbl pdb_lat pdb_latb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
+ ad=0.3 as=0.3 pd=2.2 ps=2.2
XPpdblb pdb_latb pdb_lat VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
+ ad=0.3 as=0.3 pd=2.2 ps=2.2
* clamp: beats an input at the release VDD, both sides forced
XNpdbcl pdb_lat clamp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XPpdbcl pdb_latb clampb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
* pdb_latb rides up with VPP, so the output PMOS stays off on a fast VPP ramp
XCpdb VPP pdb_latb sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* PDB output stage
* devices well below the resistor, which sets the edge with the MP gate
XPpdbo pdb_drv pdb_latb VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2 pd=5.2 ps=5.2
XNpdbo pdb_drv pdb_latb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
* slew resistor: 25 kohm on 156 fF of MP gate, edges of 7.8 ns or more at every corner
XRpdb pdb_drv PDB VSS sky130_fd_pr__res_high_po w=0.35 l=24

* estimated wire loads, 25 um each to the cell
Cwire_pd PD VSS 4f
Cwire_pdb PDB VSS 4f
.ends hesfuse_pddrv
