* hesfuse_bias: load gate bias with start-up boost and bias-tracking ready flag

.subckt hesfuse_bias VDD VSS IBIAS BIASEN VBP LRDY BRDY

* enable buffer
* minimum inverter, then 2x to drive the switch gates and the kick capacitor
XENBN enb BIASEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XENBP enb BIASEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XENN en enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XENP en enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* input switch and gate clamp
* The switch is 4 um because it sits at the gate level, where body effect leaves it little
* drive at ss -40 C. A narrower one starved ng and slowed the start by 20 ns.
XIN IBIAS en ng VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNGOFF ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* clamp: minimum, it only has to hold ng at VSS

* NMOS mirror, 1 uA in and 10 uA out
* 0.84 um2 units, 6% sigma of the global bias and about 50 fF on ng. The input device is
* 5% narrower than the outputs to make up for their lower drain voltage at ss.
XN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1
+ ad=0.23 as=0.23 pd=2.18 ps=2.18
* Ten separate copies of the input unit. A single 8.4 um device falls in another model bin
* and gives 25% less at sf.
XN2_0 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_1 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_2 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_3 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_4 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_5 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_6 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_7 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_8 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_9 VBP ng VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* second input diode while the boost runs
* It holds ng a few tens of mV under its final level, so the charge the pin brings in at
* the enable edge cannot push the mirror above 10 uA, and ng finishes from below.
* half a unit gives about 10 mV of offset, enough to keep ng from overshooting at ff
XN1B ng ng n1bsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1BS n1bsrc boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate kick
* The enable edge couples charge onto ng so that 1 uA only has to finish the last 50 mV.
* 4 fF lands ng below its final level at ff 1.98 V with 10 fF on the IBIAS pin. Note that
* a much larger pin capacitance, which dumps its charge onto ng as well, would overshoot.
XKICK en ng sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* PMOS diode, a copy of one load output
XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

* gate line off
* 1 um pulls the 300 fF line to VDD in a few ns after a read
XVBPOFF VBP en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up boost
* The resistor sink pulls hard while VBP is high and fades near the final level. At the
* final level it always takes less than the boost diode can carry, so VBP settles a little
* above its final value and never below it.
XRB VBP boostsink VSS sky130_fd_pr__res_high_po w=0.35 l=27
XBS boostsink boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 26 kohm: 60 uA from a full VDD, 35 uA at the ff final level against 45 uA in the boost diode
* The switch sits under the resistor so that its charge stays off VBP.
XBD boostgate boostgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* boost diode: low threshold like the mirror, so that it follows the final level over
* corners (42 to 45 uA there at tt, ff and sf). Its gate is switched off VBP after the
* boost so that its 20 fF does not stay on the line.
XBTN VBP boostlate boostgate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBTP VBP boostb boostgate VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBOFF boostgate boostlate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2 um gate switches keep the boost diode within a few mV of VBP

* boost timing ramp
* A copy of one load output charges 65 fF, so the boost ends about 8 ns after VBP arrives.
* The ramp stops drawing current once it reaches VDD. With the low-threshold mirror VBP has
* less far to fall and arrives sooner. At 50 fF the loads turned on 5 ns earlier at tt,
* which cost 1.2 pJ a read. 85 fF kept their start but cost 3.4 ns of the shortest working
* t_SAE at ss, 105 C.
XRAP rampasrc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
XRAS rampa enb rampasrc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRAC rampa VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XRAR rampa enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost = BIASEN and not rampa
* minimum gates. The sink switch opens first, then the diode's gate switch, so VBP never
* sees the sink alone.
XB1N1 boost enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1N2 boost rampa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P1 boostp enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XB1P2 boost rampa boostp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XB2N boostb boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P boostb boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3N boostlate boostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3P boostlate boostb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XANN rampan rampa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XANP rampan rampa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ready ramp, started when the boost ends
* 100 fF gives about 8 ns at 10 uA (12 ns at fs, -40 C). The loads are already on by then,
* so it covers VBP settling from the boost level and from the loads' turn-on dip.
XRBP rampbsrc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
XRBS rampb rampan rampbsrc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBC rampb VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRBR rampb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* BRDY = BIASEN and rampb
* NOR 2x to drive the control input and its wire, falls within 1 ns of BIASEN
XBNN rampbn rampb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XBNP rampbn rampb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDN1 BRDY enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDN2 BRDY rampbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDP1 brdyp enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.97 as=0.97 pd=7.4 ps=7.4
XRDP2 BRDY rampbn brdyp VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
+ ad=0.97 as=0.97 pd=7.4 ps=7.4

* LRDY = BIASEN and rampa, the end of the boost
* The loads turn on here. Their mirror drains fall from VDD and pull VBP down by some
* 60 mV, which the ready ramp then leaves time to recover before PRE lets go.
XLRN1 LRDY enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XLRN2 LRDY rampan VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XLRP1 lrdyp enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
XLRP2 LRDY rampan lrdyp VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* estimated wire load: VBP runs about 250 um along the columns
Cvbp VBP VSS 30f
.ends hesfuse_bias
