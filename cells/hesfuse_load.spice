* hesfuse_load: bit-line loads, precharge and margin references of one column

.subckt hesfuse_load VDD VSS VBP LDENB PRE BYPT BYPC SL SLB BL BLB

* mirror outputs
* Low-threshold 1.5/2 keeps the 3 um2 of gate on VBP and runs at a higher overdrive, so
* the ratio of the pair has 2.5% sigma at sf against 3.4% for the standard 3/1, with
* 0.12 V more headroom under VBP. The diode and both ramp copies are the same device.
XMT mirrort VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
XMC mirrorc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

* enable switches
* on the drain side so that they add no source degeneration to the mirror, about 30 mV at ss
XET SL LDENB mirrort VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEC SLB LDENB mirrorc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge to VSS
* 2 um holds the bit line within a few mV while RWL charge and the load current arrive
XPT BL PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC BLB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* margin references
* 10 kohm at tt 25 C: 0.69 um wide for matching, both drawn alike
XRT SL BL VSS sky130_fd_pr__res_high_po w=0.69 l=20.14
XRC SLB BLB VSS sky130_fd_pr__res_high_po w=0.69 l=20.14

* reference bypass
* NMOS alone, since the lines stay below 0.7 V. 10 um keeps the intact side near 110 ohm
* at fs 105 C. On the blown side at 0.6 V it rises to about 0.34 kohm, which only adds
* a few mV in the right direction.
XBT SL BYPT BL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XBC SLB BYPC BLB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends hesfuse_load
