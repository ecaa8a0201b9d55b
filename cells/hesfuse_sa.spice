* hesfuse_sa: isolated-input PMOS StrongARM sense amplifier with SR latch

.subckt hesfuse_sa VDD VSS SAEB SL SLB DOUT

* sense timing
* The switches open before the tail fires and close only after the reset has
* pulled the tail and the internal nodes back down. Each edge waits for the other
* signal through a short chain, so the order holds at every corner.
Xsense SAEB sense VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84

Xswgate sense resetlateb sw VDD VSS hesfuse_sa_nor2 wn=0.42 wp=0.84
* delay stages: L 0.5 for about 0.1 ns each and low leakage
Xswlate1 sw swlate1 VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84 lengthn=0.5 lengthp=0.5
Xswlate2 swlate1 swlate2 VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84 lengthn=0.5 lengthp=0.5
Xswlate3 swlate2 swlateb VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84 lengthn=0.5 lengthp=0.5

Xrstgate sense swlateb resetpre VDD VSS hesfuse_sa_nand2 wn=0.84 wp=0.84
Xrstbuf1 resetpre resetmid VDD VSS hesfuse_sa_inv wn=0.84 wp=1.68
* reset driver: tail gate and tail reset, about 8 fF
Xrstbuf2 resetmid reset VDD VSS hesfuse_sa_inv wn=1.68 wp=3.36
Xrstlate1 reset resetlate1 VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84 lengthn=0.5 lengthp=0.5
Xrstlate2 resetlate1 resetlate2 VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84 lengthn=0.5 lengthp=0.5
Xrstlate3 resetlate2 resetlateb VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84 lengthn=0.5 lengthp=0.5

* late release of the drains
* The input pair turns on with its drains still held at VSS. Released together with
* the tail, the drains would supply part of the new channel charge and dip about
* 0.5 V below VSS.
Xdrainrst resetmid resetlateb drainreset VDD VSS hesfuse_sa_nand2 wn=0.84 wp=1.68

* input isolation
* Each input reaches its switch through a 50 kohm resistor. The switch charge
* then lands on the same small node on both sides and drains into SL at about
* 1 uA, whatever the bit line behind SL looks like, so a low-impedance intact side
* and a high-impedance reference side take the same error.
* series resistors: 50 kohm, 1.5 ns with the hold capacitance
Xseries SL slin VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xseriesb SLB slinb VSS sky130_fd_pr__res_high_po w=0.35 l=50
* switches: minimum device passes 0 to 0.7 V at ss with 0.5 fC of channel charge
Xswitch slin sw hold VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitchb slinb sw holdb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitors: 22 fF MIM, 0.15% matching, tracking load near 37 fF with the gate
Xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Xholdb holdb VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* tail
* tail: W 4 um sources enough for the pair at sf and 1.62 V, L 0.2 for leakage
Xtail tail reset VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* input pair: 8 um2 each for 2.9 mV sigma difference in threshold
Xinput x hold tail VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
Xinputb xb holdb tail VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32

* regenerative latch
* latch PMOS and NMOS: 2.3 um2 each, the floor that the offset budget allows
Xlatchp clear set x VDD sky130_fd_pr__pfet_01v8 w=4.6 l=0.5
+ ad=1.33 as=1.33 pd=9.78 ps=9.78
Xlatchpb set clear xb VDD sky130_fd_pr__pfet_01v8 w=4.6 l=0.5
+ ad=1.33 as=1.33 pd=9.78 ps=9.78
Xlatchn clear set VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.5
+ ad=1.33 as=1.33 pd=9.78 ps=9.78
Xlatchnb set clear VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.5
+ ad=1.33 as=1.33 pd=9.78 ps=9.78

* reset to VSS
* reset switches: each node back to VSS in well under the non-overlap time
Xresettail tail reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetx x drainreset VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetxb xb drainreset VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* equalizer: the pair current runs through the drain resets until release, and
* without it their mismatch would leave tens of mV between x and xb
Xequalize x drainreset xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xresetclear clear drainreset VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetset set drainreset VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch, q high for DOUT = 1
* The latch hangs behind two equal inverters, so the StrongARM outputs see the same
* load whatever the latch holds and the last result does not bias the next.
Xsetinv set setb VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84
Xclearinv clear clearb VDD VSS hesfuse_sa_inv wn=0.42 wp=0.84
Xlatchq setb qb q VDD VSS hesfuse_sa_nand2 wn=0.42 wp=0.84
Xlatchqb clearb q qb VDD VSS hesfuse_sa_nand2 wn=0.42 wp=0.84

* output driver
* DOUT driver: 20 fF plus wire in about 0.2 ns
Xdrive qb DOUT VDD VSS hesfuse_sa_inv wn=1 wp=2

* estimated wire loads
Creset reset VSS 3f
Cdrainreset drainreset VSS 2f
Csw sw VSS 2f
Chold hold VSS 1f
Cholb holdb VSS 1f
.ends hesfuse_sa

.subckt hesfuse_sa_inv in out VDD VSS wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.2
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lengthn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lengthp}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends hesfuse_sa_inv

* stacked PMOS drawn at twice the given width
.subckt hesfuse_sa_nor2 a b out VDD VSS wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.2
XMNA out a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lengthn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lengthn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA mid a VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l={lengthp}
+ ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XMPB out b mid VDD sky130_fd_pr__pfet_01v8 w={2*wp} l={lengthp}
+ ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
.ends hesfuse_sa_nor2

* stacked NMOS drawn at twice the given width
.subckt hesfuse_sa_nand2 a b out VDD VSS wn=0.42 wp=0.84
XMNA out a mid VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15
+ ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XMNB mid b VSS VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15
+ ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XMPA out a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends hesfuse_sa_nand2
