* hesfuse_vppsw: VPP = max(VDD, FSOURCE), with the FSOURCE-high flag

.subckt hesfuse_vppsw VDD FSOURCE VPP VSS FSHI

* supply select, wells on VPP
* VDD side: carries only leakage and the shifter wells while FSOURCE is low
XPvdd VPP FSOURCE VDD VPP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
* FSOURCE side: feeds the PD edges (170 uA peak) and refills the 0.25 V, 2 ns
* dip that a shifter flip puts on VPP
XPfs VPP VDD FSOURCE VPP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
+ ad=6 as=6 pd=21.2 ps=21.2

* FSOURCE-high detector
* Pref sits a PMOS threshold below VDD and Pdet compares FSOURCE with it, so
* the two thresholds cancel and the flag trips 0.4 to 0.8 V above VDD. The
* reference is fed only while FSOURCE is up (Nref's gate), so nothing flows
* while FSOURCE is low. Only 5 V devices see det, which swings to FSOURCE.
* Pref: wide and in its own well on VDD, near threshold at a few uA
XPref ref ref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ ad=4.8 as=4.8 pd=17.2 ps=17.2
* Nref: long, 2 to 7 uA from VDD while FSOURCE is high
XNref ref FSOURCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.25 as=0.25 pd=2.04 ps=2.04
* Pdet: long and narrow, it needs about 0.5 V of overdrive over Pref to beat Ndet
XPdet det ref FSOURCE VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.25 as=0.25 pd=2.04 ps=2.04
* Ndet: long pull-down, under 2 uA from FSOURCE while it is high
XNdet det VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.25 as=0.25 pd=2.04 ps=2.04
* 5 V inverter back to VDD levels, its gates take det up to FSOURCE
XPinv detb det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad=0.5 as=0.5 pd=2.88 ps=2.88
XNinv detb det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.25 as=0.25 pd=2.04 ps=2.04
* flag buffer: small 1.8 V inverter into the control and the pin driver, L 0.3 for leakage
XPflag FSHI detb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XNflag FSHI detb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads: VPP runs past the eight drivers (about 200 um), FSHI to the control (about 100 um)
Cwire_vpp VPP VSS 30f
Cwire_fshi FSHI VSS 15f
.ends hesfuse_vppsw
