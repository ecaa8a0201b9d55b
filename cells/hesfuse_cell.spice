* hesfuse_cell: dual-port eFuse cell, one half of a differential pair

.subckt hesfuse_cell FSOURCE BL PD RWL PGND VSS rfuse=100

* fuse link, top on FSOURCE
Xfuse FSOURCE FN hesfuse_fuse r0={rfuse}

* program device: 28 mA into 100 ohm at fs 105 C with PD at 4.2 V
* ten 9 um fingers, drains shared in pairs
XMP FN PD PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=10
+ ad=13.1 as=15.7 pd=56 ps=67

* read device: under 300 ohm at ss with RWL at VDD, gate never above VDD
XMR BL RWL FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2
+ ad=2.3 as=4.6 pd=17 ps=34

* estimated wire loads
Cfn FN VSS 8f
Cbl BL VSS 4f
.ends hesfuse_cell
