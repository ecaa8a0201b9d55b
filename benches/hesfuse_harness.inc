* hesfuse bench harness: the macro with its source impedances and loads
* A bench defines the ideal drivers (VDD, fsource_drv and the *_drv inputs).

.include hesfuse_timing.inc
.include ../cells/hesfuse_array.spice
.include ../cells/hesfuse_macro.spice

* program supply through 2 ohm
Rfs fsource_drv FSOURCE 2

* IBIAS from a PMOS mirror on its own supply, fed by 1 uA
Vbsup vdd_bench 0 {vdd}
.param ibias_ref = 1u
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
Rpgm pgm_drv PGM 1k
Rdin din_drv DIN 1k
Ra0 a0_drv A0 1k
Ra1 a1_drv A1 1k
Ra2 a2_drv A2 1k

* outputs into 20 fF
Cdout0 DOUT0 0 20f
Cdout1 DOUT1 0 20f
Cdout2 DOUT2 0 20f
Cdout3 DOUT3 0 20f
Cdout4 DOUT4 0 20f
Cdout5 DOUT5 0 20f
Cdout6 DOUT6 0 20f
Cdout7 DOUT7 0 20f
Cfshi FSHI 0 20f

Xdut VDD 0 FSOURCE IBIAS RD SAENB MRG PGM DIN A0 A1 A2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 FSHI hesfuse_macro
