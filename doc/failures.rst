Design failures
===============

Each entry is a failure met while the macro was built, with its cause and
the fix now in the design. Every figure is from a schematic simulation in ngspice 45, made
with ``signoff sim`` on the bench and at the corner that the entry names, or on a copy of
that bench's deck cut down to the part in question.

Read path
---------

**Read-end kick through the intact fuse (fusepeak bench, ff, -40 C).** The bench found 41 uA in
an intact fuse at the end of a normal read. PRE and LDENB switched in about 0.3 ns, and the
overlap capacitance of the precharge devices and load switches put the edge straight onto
BL and SL while RWL was still high. Slew-limited final stages (``hesfuse_ctrl_slewinv``)
brought it to 18 uA. The rest came from the Miller kick of a fast edge into the slow
stage, which pulled PRE and LDENB 0.2 V below VSS, so the stage before it is slow too.

**Margin-read end through the intact fuse (fusepeak bench, ff, -40 C).** With the reference in series with the
intact side, SLB sits about 0.1 V above BLB. Closing the bypass together with PRE dumped
that charge through MR into the intact fuse, 69 uA. The bypass now closes only once RWL
has fallen below about 0.5 V.

**Access read right before the bit lines were released (access bench, tt).** While PRE still holds the bit
lines, the 10 uA of each load splits between the precharge device and the fuse path, so
SL and SLB differ by about 0.3 mV. The nominal amplifier has no offset and resolved it, so
the access bench reported reads 10 ns before PRE let go. A read now counts only if every
bit also has its sense-node difference within 10% of its settled value.

**Sense amplifier biased by its own last result (block decks of the sense amplifier).** The SR latch loaded the StrongARM
outputs unequally, depending on what it held. Two equal inverters now sit between them.
Releasing the input-pair drains together with the tail dipped them 0.55 V below VSS, so
they are released three stages later. A capacitive push on the floating input gates,
tried to help the 0.5 V common mode at ss and sf, raised the offset to about 14 mV sigma
and was removed.

**Bias start-up (block decks of the bias and loads).** A 1 um input switch left the mirror gate starved at ss, -40 C and cost
20 ns of start-up, so it is 4 um. A single 8.4 um mirror output fell in another model bin
and gave 25% less current at sf, so the output is ten separate units. A 6 um bypass switch
had 177 ohm at fs, 105 C, so it is 10 um.

**Bit lines pulled while VBP dipped (read path on the schematic, every corner, second release).** The
loads were first enabled together with PRE's release at bias ready, to save read energy. Their
mirror drains then fell from VDD and pulled VBP down by 50 to 70 mV just as PRE let go: the VBP
error at PRE release was 4.8% at ff, and the intact-fuse current at that moment rose from 11.6
to 14.4 uA at ff. ``hesfuse_bias`` now gives a second flag, LRDY, at the end of the boost; the
loads turn on there and the ready ramp's 15 ns let VBP recover before PRE lets go.

**Read end cut a slow decision short (trip bench, ss and sf, second release).** With DOUT taken 12 ns
after SAENb fell, an amplifier with about 1 mV across its inputs at ss had not yet decided
(DOUT moved at 29 ns), so the read counted as the latch's start value. Searches that wanted
that value came out low and the others high, by some 130 ohm. The trip bench now takes DOUT as
RD falls, 45 ns after SAENb, which is when the macro's own read ends.

**Back-to-back reads at ss (macro bench, ss, -40 C, second release).** With RD low for only 50 ns
between reads, the third of three back-to-back reads returned 0xFF instead of 0xA5 in a margin
read with DIN = 0. The recovery bench (``make recovery``, extracted core) now measures how long
after RD falls the read path is back at idle: RWL below 0.1 V, VBP within 10 mV of VDD, the bias
gate and ramps at VSS, PRE, LDENB and the amplifier controls above 90% of VDD, and every
amplifier's tail, drains and outputs below 0.1 V. A read that fires is back within 5.7 ns at
ss, -40 C and within 45 ns at 105 C. A read whose SAENb never falls ends only when RD falls, and
the slow word-line pull-down then needs up to 91.8 ns (ss, 105 C, IBIAS 0.8 uA). At ss, -40 C
every fired read had recovered well inside 50 ns, so these nodes do not explain the wrong third
read, and its cause is still not isolated. The datasheet's t_RD,low is 110 ns, 1.2 times the
longest recovery, and the macro bench runs its reads at exactly that spacing.

**Systematic offset of the first drawing (trip bench on the extracted core, ss, second release).** The
first layout of ``hesfuse_colpair`` passed DRC and LVS, but with no mismatch at all every bit
favoured reading 1: a normal trip of 1.0 to 1.5 kohm against 0.25 kohm on the schematic, and
margin trips of 9.5 kohm for DIN 1 against 11.3 to 12.2 kohm for DIN 0. The two halves of each
amplifier were not electrical mirror images (x 11.9 fF against xb 11.2 fF, SL 11.4 fF against
SLB 10.9 fF).

**Read word line still up after RD fell (fusepeak bench, ss at 105 C crossing, second release).** With a
datasheet hold of 0 ns, MRG and DIN could change as RD fell, but at ss, 105 C RWL fell below
0.5 V only 2.9 ns later, so a bypass could move with the read device on. The hold is now
10 ns, and the row ``mode_hold_cover`` runs the case at ss and fs, 105 C.

**Amplifiers still undecided as RD fell (trip bench on the extracted core, sf, second release).** In
one of 16 samples at sf every bit's margin trip came out about 4 kohm lower for DIN 0 than
for DIN 1 (5.70 against 12.64 kohm at the extremes), which took the margin trip's mean minus
3 sigma to 5.74 kohm. Reads whose amplifier had not decided kept DOUT at the latch's start
value, 0, and counted as right in every search that wanted 0. The trip bench now reads the
StrongARM outputs as well and counts an undecided read as wrong (6.52 kohm on the same
draw). What makes all eight amplifiers of that sample slow was not traced.

**Input pair of 32 um2 (access and power benches, extracted core, second release).** The offset
study proposed 32 um2 a device. It took the read energy at tt to 39.0 pJ against the locked
40 and the shortest working t_SAE at ss, 105 C to 77.0 ns, past the 75 ns that the 90 ns
datasheet t_SAE allows. At 16 um2 these are 36.2 pJ and 71.8 ns.

Sampled read (tried, not taken)
-------------------------------

A read sampled at an internal edge was built and run on the extracted core, and then left out
of the macro. A settle replica in ``hesfuse_bias`` (a copy of one load into a res_high_po line
and a MIM capacitor, held at VSS by a copy of the precharge device until PRE lets go) opened
the input switches 46 to 80 ns after RD, the read ended there with loads and bias off, and the
amplifiers fired at the later of SAENb and the read end. It met the settle error (at most
0.95 mV), access (at most 102 ns with SAENb 5 ns after RD), read energy (28.9 pJ at tt) and the
intact-fuse peak at IBIAS 1.2 uA (15.1 uA at ff), after four failures on the way:

- The read end taken from a plain gate on SATRACK turned the bias off before the switches had
  opened (6.2 mV off the settled difference at ff, -40 C), so it waits for a skewed inverter.
- A replica started at bias ready ran ahead of PRE's slow release at sf, 105 C (2.5 mV), so a
  copy of the precharge device on PRE holds it.
- Tails fired on LDENB's slow edge were half on when the drains were released, and reads of
  25 mV went wrong at tt and ff, 105 C, so the fire needs a sharp edge.
- The 4 um word-line PMOS kicked RWL 27 mV above VDD as it turned off (17.98 uA in an intact
  fuse at ff, IBIAS 1.2 uA), so its pre-driver is slow.

Its trip bench then gave every bit of a run the same normal trip, up to 2.27 kohm at ss over 16
samples (mean + 3 sigma 2.32 kohm against the locked 2.5), moving with the time between the
read end and the fire. The cause is the trapezoidal rule: the held gates float on capacitors for
tens of nanoseconds, and after the fire they ring point to point, so the decision follows the
integration and not the circuit. With gear integration the same nominal runs gave 0.12 to
0.14 kohm at tt and ss for SAENb 5 ns and 90 ns after RD. Two trip runs at a time at tt took 77 s
each with the trapezoidal rule and 119 s with gear, against about 50 s for the macro as it is, so the trip
bench's 85 runs would not fit the CI budget. The macro keeps the fixed sense edge until the
sampled read can be simulated at the trip bench's cost.

Program path
------------

**Decode leakage (block decks of the PD driver).** Minimum-length decode gates in ``hesfuse_pddrv`` leaked 0.49 nA each at
tt, so the gates use L 0.3 um (10 pA).

Models and benches
------------------

**Fuse model overflow (access bench, sf, -40 C).** A wild Newton iterate gave the fuse a resistance of
1e254 ohm, and the derivative of its current overflowed. The resistance is clamped to
1 ohm to 10 Mohm inside the current expression.

**Trip bench CPU (trip bench, tt).** Re-parsing the netlist for every read cost 4.6 s and a read at 0.1 ns
steps 11 s, so a trip run took about 470 CPU-s. The fuse starting resistance is now a
source inside the fuse model, altered between reads, the step is 1 ns and each search is
seven bisection reads. In the whole sign-off run on a clean clone of commit 6eee31a
(2026-12-23, 2646 s) a trip run took 79 s at tt on average and 170 to 286 s at the other
corners (428 s at most, sf), 16,900 CPU-s for its 85 runs.
Two more changes were run at tt (``signoff sim``, 17 runs, 2026-12-23) and left out,
as neither made the bench faster: MRG and DIN altered as sources, so that a run parses
the netlist twice instead of four times (1,754 CPU-s for the 17 runs against 1,658 s
before; one run alone, 75 s against 67 s), and with that a 2 ns largest step
(1,730 CPU-s). The 2 ns step also moved the nominal normal trip from 0.16 kohm to the
bottom of the search, 21 ohm (see the note on the nominal trip in the README).

**Standby read as 195 uA (power bench, tt).** The trapezoidal rule rings point to point in the current of
an ideal supply with no decoupling, so the mean of its magnitude measured the ringing. The
power bench now takes each pin's mean current and then its magnitude (7 nA at tt).

**Unselected current counted the last selected fuse (program bench, tt, -40 C).** A fuse that has just been
deselected recharges its FN node for some tens of ns, and the first program bench counted
that 8 uA as unselected current. Each window now opens 10 ns before its own PGM pulse.

**Macro bench counted a low DOUT as a failed measurement (macro bench, tt).** A DOUT at -30 uV was taken for
the failed-measure marker. The marker is now -1000 V.

**Trip bench CPU on this machine (trip bench, tt, second release).** The same bench that took 67 s a run
in the first release took 194 CPU-s here. A run parsed the netlist five times, at 17 s each
for some 800 kit devices, and each read took about 3.3 s. The amplifier's timing chains (30
devices in each of eight amplifiers) moved into ``hesfuse_ctrl`` as one copy and the program
select into its own cell, which the read path leaves out, so the read path has 490 devices.
MRG and DIN are bench sources altered between reads, every latch starts at DOUT = 0, and a
balanced first read picks the one polarity of each bit's normal search that can trip above the
twin, so a run parses once and makes 17 reads. KLU and device bypass take a quarter off each
read with the same decisions. Every operating point now starts with gmin stepping
(``noopiter``): on the first release's bench that took a run at sf from 489 to 205 CPU-s and
left tt at 198 (``signoff sim``, one nominal run each, 2026-12-23). ``method=gear`` was slower.

**An initial condition on a missing node is ignored (access bench on the extracted core).** The
extraction names the latch node ``xsaa_q`` where the schematic has ``xsaA.q``. ngspice took the
old ``.ic`` without a word, so the latches started wherever the operating point left them. The
benches now use the extracted names, and the access and trip benches check that every latch
started where they put it.

**Estimated wire loads in a drawn cell (LVS of hesfuse_colpair).** LVS refused the estimated
capacitors in ``hesfuse_load`` and ``hesfuse_sa`` as ideal elements. They were removed, since the
extraction now brings the wiring capacitance of the drawn core (449 fF).

**Input pair in four fingers moved the offset (trip bench, extracted core, tt).** Drawing each
input device as four 8 um fingers instead of eight 4 um ones takes 64 kit devices out of the read
path, but the narrower pair put the hold and clear trunks over its outer units, so hold and holdb
coupled differently to the tail and SARESET (1.71 against 1.59 fF to the tail). The nominal normal
trip went from 0.19 to 0.36 kohm and the DIN = 1 margin trip down by one bracket, about 2 mV of
systematic offset. The pair stays at eight fingers (``signoff sim``, nominal tt, 2026-12-23).

**A read that stopped on its last point halted the next one (trip bench, ss).** The trip bench ends
a read once every amplifier has decided (``stop when``). When that happened exactly at the last
time point, ngspice kept the stop pending and halted the next read at its operating point, which
left one-point vectors and a read of garbage. The stop now only fires more than 1 ns before the
read's end, and the decisions at ss came out equal to those of reads that run to RD's fall.

**An operating point with every control node at mid-rail (trip bench, sf, sample 11).** In the
margin searches of one sf sample, dynamic gmin stepping failed and true gmin stepping then
reported success with a state that is no idle state: VBP at 0.33 V, the control logic near
0.8 V and 170 mA from VDD. Each read started from it, every amplifier leaned the same way,
and the two margin polarities came out 4 kohm apart (10.2 to 12.6 kohm against 7.1 to
8.8). The same state came back from a cold start and with nodesets, and not with gmin at
1e-11 S, where the sample's margin trips are 7.1 to 9.1 kohm. The trip bench now sets
gmin to 1e-11 S and records how many reads did not start idle (VBP or SATRACK below 90% of
VDD), and the extractor fails a run with any.

**A 6/2 load mirror slowed the loads (access bench, fs, -40 C).** Four times the gate area on VBP
took the margin trip at sf from 6.52 to 6.74 kohm at mean - 3 sigma, but the loads turned on
20 ns later, and with a stronger boost the shortest working t_SAE at fs, -40 C was 98.4 ns
against 75. The mirror is a low-threshold 1.5/2 of the old area instead (6.67 kohm at sf).
With that mirror and an 85 fF ramp capacitor the sense edge at ss, 105 C was 75.2 ns, so the
ramp capacitor is 65 fF.

**A 33 fF hold capacitor slowed the sense lines (access bench, ss and fs, 105 C).** It made a
1 mV read at sf decide in 5 ns, but the shortest working t_SAE rose to 76.1 ns against 75 and
the normal trip at ff to 1.72 kohm at mean + 3 sigma. The hold capacitors are 22 fF.

**Read energy at 31.5 pJ cost the fuse-current margin (fusepeak bench, ff, -40 C).** Turning the
loads on at BRDY with PRE, a faster PRE edge (last stage L 1 um) and an 18 fF kick from LDENB
onto VBP took the read energy at tt from 36.2 to 31.5 pJ, but the intact-fuse peak rose from
14.4 to 19.2 uA against 20, which leaves no room for IBIAS above nominal. It was not taken.

**Decisions near the trip turned the wrong way at sf, -40 C (model bench, margin search).** The
read end (loads off, PRE on, RWL down) began two gates after the input switches opened, while an
amplifier near its trip still regenerates for about 3 ns after its drains are released. The
collapsing sense lines turned decisions within 3 mV of the trip: with all eight bits at 7.69 kohm
every bit read right, at 7.90 kohm every bit read wrong, so the transistor margin trip came out
7.5 kohm against 8.45 kohm from the operating points and 8.2 to 8.5 kohm in the trip bench, whose
brackets fell elsewhere. With the read end taken from the drain release both reads follow the
held difference (-3.4 and -1.3 mV, both 0). Moving PRE and RWL to the drain release and leaving
the loads on the switch edge did not help, so the loads are the disturbance. The cost is the
intact-fuse peak at ff, 105 C, 15.2 to 18.6 uA against 20 (fusepeak bench): the peak is where the
amplifier fires, and the load current is now at its full value there.

**RWL still rising at the sense edge at ss, -40 C (model bench), not mended.** The
long-channel word-line PMOS has taken RWL only to 1.37 V of 1.62 V when SAENb falls, where the
read sequence wants it up while PRE holds. Its gate current through a blown 10 kohm fuse lifts
that sense line by about 3 mV, and the held node, 4 ns behind it, by more, so the margin trip at
ss comes out 9.9 to 10.4 kohm against 10.9 kohm from the operating points (8.9% model
difference, limit 10%; 6.0% once the model takes the word line's level). A wide PMOS that turned on at the end of the bias boost and finished the
rise while PRE held took the model difference at ss to 1.7%, but the shortest working t_SAE at
ss, 105 C rose from 70.1 to 78.7 ns against 75, because the rising word line had been pushing
charge into the blown bit lines while they settled. A word-line PMOS of L 1 um instead of 1.6
gave 1.3% at ss and 3.4% at sf, and 80.4 ns. Neither was taken: with the word line up before PRE
lets go, a 50 kohm bit line settles to within 10% of its final difference only some 17 ns after
the release at ss, 105 C, and the sense edge needs a faster release or less bit-line capacitance.

**False operating points in the model bench.** The read state's operating point of the whole
read path at sf came out with PRE and LDENB at 0.66 V and RWL at 0.78 V, the control logic near
mid-rail, as in the trip bench before. A second voltage source in series with RD, which raised RD
for those operating points, then made every transient operating point at ff fall back to true
gmin stepping (4 minutes a run against 45 s). The operating points now run in a deck of their own
in which the bench sets the load, precharge, bypass and word-line controls through 1 kohm, and
the read deck has RD's source alone.

**SL beside the amplifier's clear node in the drawn core (fusepeak bench, ff, and the model
bench, sf).** With the read end on the drain release, the intact-fuse peak at ff, 105 C rose to
18.6 uA and to about 20.6 uA with IBIAS 20% high. The peak came as the amplifier fired: in channel C3
the SL track ran beside the clear track and SLB beside set, 0.41 fF each in the extraction, so the
edge of a decision put about 0.7 fC into the low-impedance intact path and some 7 uA through its
fuse. The same coupling is how the falling sense lines reached a decision in progress. The
amplifier controls (SARESET, SADRAIN, SATRACK) now take the tracks beside SL and SLB; they move
on both sides alike and SARESET falls only after the inputs are isolated. The peak is 16.5 uA, and
18.5 uA with IBIAS at 1.2 uA.
