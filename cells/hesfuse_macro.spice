* hesfuse_macro: 8-bit differential-paired eFuse OTP, top level

.subckt hesfuse_macro VDD VSS FSOURCE IBIAS RD SAENB MRG PGM DIN A0 A1 A2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 FSHI

* program supply switch and FSOURCE-high flag
Xvppsw VDD FSOURCE VPP VSS FSHI hesfuse_vppsw

* bias and control
Xbias VDD VSS IBIAS BIASEN VBP LRDY BRDY hesfuse_bias
Xctrl VDD VSS RD MRG DIN SAENB FSHI LRDY BRDY
+ BIASEN LDENB PRE RWL BYPT BYPC SATRACK SARESET SADRAIN hesfuse_ctrl

* program select
Xdec VDD VSS RD PGM A0 A1 A2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 hesfuse_dec

* read columns, two to a drawn pair
Xcp0 VDD VSS VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL0 BLB0 BL1 BLB1 DOUT0 DOUT1 hesfuse_colpair
Xcp1 VDD VSS VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL2 BLB2 BL3 BLB3 DOUT2 DOUT3 hesfuse_colpair
Xcp2 VDD VSS VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL4 BLB4 BL5 BLB5 DOUT4 DOUT5 hesfuse_colpair
Xcp3 VDD VSS VBP LDENB PRE BYPT BYPC SATRACK SARESET SADRAIN BL6 BLB6 BL7 BLB7 DOUT6 DOUT7 hesfuse_colpair

* program drivers
Xpd0 VDD VPP VSS SEL0 DIN PD0 PDB0 hesfuse_pddrv
Xpd1 VDD VPP VSS SEL1 DIN PD1 PDB1 hesfuse_pddrv
Xpd2 VDD VPP VSS SEL2 DIN PD2 PDB2 hesfuse_pddrv
Xpd3 VDD VPP VSS SEL3 DIN PD3 PDB3 hesfuse_pddrv
Xpd4 VDD VPP VSS SEL4 DIN PD4 PDB4 hesfuse_pddrv
Xpd5 VDD VPP VSS SEL5 DIN PD5 PDB5 hesfuse_pddrv
Xpd6 VDD VPP VSS SEL6 DIN PD6 PDB6 hesfuse_pddrv
Xpd7 VDD VPP VSS SEL7 DIN PD7 PDB7 hesfuse_pddrv

* fuse row
* The program return (PGND of the row) meets VSS only at the pin in the drawn macro.
Xarr FSOURCE RWL VSS VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7 hesfuse_array

* estimated wire loads between the blocks
Cvpp VPP VSS 60f
Cvbp VBP VSS 30f
Crwl RWL VSS 20f
.ends hesfuse_macro
