* hesfuse read path: bias, read control, column pairs and the fuse row
* The program select and PD drivers are left out, so PD and PDB sit at VSS, and FSHI is
* low as the VPP switch holds it with FSOURCE at 0 V. A bench defines VDD and the ideal
* drivers rd_drv, saenb_drv, mrg_drv and din_drv.

.include hesfuse_timing.inc
.include ../cells/hesfuse_array.spice

* program supply at 0 V through 2 ohm
Vfs fsource_drv 0 0
Rfs fsource_drv FSOURCE 2

* IBIAS from a PMOS mirror on its own supply, fed by 1 uA
.param ibias_ref = 1u
Vbsup vdd_bench 0 {vdd}
Iref ibias_gate 0 {ibias_ref}
XPref ibias_gate ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPout ibias_out ibias_gate vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibias ibias_out IBIAS 0

* inputs through 1 kohm
Rrd rd_drv RD 1k
Rse saenb_drv SAENB 1k
Rmrg mrg_drv MRG 1k
Rdin din_drv DIN 1k

Xbias VDD 0 IBIAS BIASEN VBP LRDY BRDY hesfuse_bias
Xctrl VDD 0 RD MRG DIN SAENB 0 LRDY BRDY
+ BIASEN LDENB PRE RWL BYPT BYPC SATRACK SARESET SADRAIN hesfuse_ctrl
Xcp0 VDD 0 VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL0 BLB0 BL1 BLB1 DOUT0 DOUT1 hesfuse_colpair
Xcp1 VDD 0 VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL2 BLB2 BL3 BLB3 DOUT2 DOUT3 hesfuse_colpair
Xcp2 VDD 0 VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL4 BLB4 BL5 BLB5 DOUT4 DOUT5 hesfuse_colpair
Xcp3 VDD 0 VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL6 BLB6 BL7 BLB7 DOUT6 DOUT7 hesfuse_colpair
Xarr FSOURCE RWL 0 0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hesfuse_array

* the macro's estimated wire loads between the blocks
Cvbp VBP 0 30f
Crwl RWL 0 20f

* outputs into 20 fF
Cdout0 DOUT0 0 20f
Cdout1 DOUT1 0 20f
Cdout2 DOUT2 0 20f
Cdout3 DOUT3 0 20f
Cdout4 DOUT4 0 20f
Cdout5 DOUT5 0 20f
Cdout6 DOUT6 0 20f
Cdout7 DOUT7 0 20f
