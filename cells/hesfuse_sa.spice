* hesfuse_sa: isolated-input PMOS StrongARM sense amplifier with SR latch

.subckt hesfuse_sa VDD VSS TRACK RESET DRAINRESET SL SLB DOUT

* TRACK closes the input switches, RESET holds the tail off and pulls it to VSS,
* DRAINRESET holds the pair's drains and the latch outputs at VSS. hesfuse_ctrl
* makes all three from SAENb for every column, in the order that the amplifier needs.

* input isolation
* Each input reaches its switch through a 50 kohm resistor. The switch charge
* then lands on the same small node on both sides and drains into SL at about
* 1 uA, whatever the bit line behind SL looks like, so a low-impedance intact side
* and a high-impedance reference side take the same error.
* series resistors: 50 kohm, about 4 ns with the hold node
Xseries SL slin VSS sky130_fd_pr__res_high_po w=0.35 l=50
Xseriesb SLB slinb VSS sky130_fd_pr__res_high_po w=0.35 l=50
* switches: minimum device passes 0 to 0.7 V at ss with 0.5 fC of channel charge
Xswitch slin TRACK hold VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitchb slinb TRACK holdb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitors: 22 fF MIM
* The held gate follows the tail through the pair's own capacitance and leaves the pair
* near threshold, so more hold capacitance gives the pair more drive. With 33 fF a 1 mV
* read at sf, -40 C decided in 5 ns instead of 8, but the sense lines settled too slowly
* for the 90 ns sense edge at 105 C. At 52 fF the latch offset at the input rose by 70%.
Xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Xholdb holdb VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* tail
* tail: W 8 um holds the tail at VDD while x and xb charge at sf, L 0.2 for leakage
Xtail tail RESET VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* input pair: 16 um2 each for 2.1 mV sigma difference in threshold. Its gate capacitance
* against the hold node sets the gain that divides the latch's offset. At 32 um2 the
* offset fell further, but the read energy at tt rose by 2.8 pJ and the shortest working
* t_SAE at ss, 105 C by 5 ns.
Xinput x hold tail VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8
+ ad=9.28 as=9.28 pd=64.58 ps=64.58
Xinputb xb holdb tail VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8
+ ad=9.28 as=9.28 pd=64.58 ps=64.58

* regenerative latch
* latch PMOS at minimum length, where the threshold is 0.25 V below that at L 1 (1.18 V
* at sf, -40 C). A longer latch PMOS and the latch NMOS cannot both conduct at 1.62 V, so
* the outputs stalled near 0.4 V for 15 ns and the latch NMOS mismatch decided the read.
* Its own mismatch now counts more and the NMOS mismatch hardly at all. Note that the
* threshold rises by 40 mV from L 0.15 to 0.16, which the kit's mismatch model leaves out.
Xlatchp clear set x VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15
+ ad=2.67 as=2.67 pd=18.98 ps=18.98
Xlatchpb set clear xb VDD sky130_fd_pr__pfet_01v8 w=9.2 l=0.15
+ ad=2.67 as=2.67 pd=18.98 ps=18.98
* latch NMOS: 2.3 um2, under 1 mV at the input, and 9.2 um2 gained nothing
Xlatchn clear set VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.5
+ ad=1.33 as=1.33 pd=9.78 ps=9.78
Xlatchnb set clear VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.5
+ ad=1.33 as=1.33 pd=9.78 ps=9.78

* reset to VSS
* reset switches: each node back to VSS in well under the non-overlap time
Xresettail tail RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetx x DRAINRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetxb xb DRAINRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* equalizer: the pair current runs through the drain resets until release, and
* without it their mismatch would leave tens of mV between x and xb
Xequalize x DRAINRESET xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xresetclear clear DRAINRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
Xresetset set DRAINRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch, q high for DOUT = 1
* The latch hangs behind two equal inverters, so the StrongARM outputs see the same
* load whatever the latch holds and the last result does not bias the next.
* The first of these inverters to switch sets the latch, so their threshold mismatch
* counts at the input (1.1 mV at ff at minimum size). At 1/2 um it should be near 0.5 mV.
Xsetinv set setb VDD VSS hesfuse_sa_inv wn=1 wp=2
Xclearinv clear clearb VDD VSS hesfuse_sa_inv wn=1 wp=2
Xlatchq setb qb q VDD VSS hesfuse_sa_nand2 wn=0.42 wp=0.84
Xlatchqb clearb q qb VDD VSS hesfuse_sa_nand2 wn=0.42 wp=0.84

* output driver
* DOUT driver: 20 fF plus wire in about 0.2 ns
Xdrive qb DOUT VDD VSS hesfuse_sa_inv wn=1 wp=2

.ends hesfuse_sa

.subckt hesfuse_sa_inv in out VDD VSS wn=0.42 wp=0.84
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.2
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends hesfuse_sa_inv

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
