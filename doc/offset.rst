Sense amplifier offset and trip spread
======================================

A bit is read by comparing its two sense nodes. Each load sources 10 uA, so in a normal
read the blown side must rise above the intact twin (100 ohm) by the amplifier's offset,
and the trip resistance is about 100 ohm + dR_path + V_os / 10 uA. One millivolt of offset
moves the normal trip by 100 ohm. In a margin read the 10 kohm reference is in series with
the intact side and the trip is about (I_C / I_T)(R_ref + 100 ohm) + V_os / 10 uA, so the
mirror ratio and the reference add to the offset.

The trip bench reports the worst bit of a run, and the rows judge the mean and 3 sigma of
that worst bit over 16 samples. With eight amplifiers a run, mean plus 3 sigma of the
worst bit came to 100 ohm + 3.8 to 4.6 sigma of the per-amplifier trip shift in the
baseline runs below, so a normal trip of 1.5 kohm needs about 3 mV of offset sigma.
Our goals are tighter than the locked limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Locked limit
     - Goal at every corner
   * - ``trip.normal_kohm``, mean + 3 sigma
     - 2.5
     - 1.5 (row ``trip_normal_stretch``)
   * - ``trip.margin_min_kohm``, mean - 3 sigma
     - 6
     - 7
   * - ``trip.margin_max_kohm``, mean + 3 sigma
     - 16
     - 15

Present figures
---------------

Every figure on this page comes from the schematic in ngspice 45 with the kit's combined
models. The cells are those of the working tree on top of commit ``cda2e47`` with the
day's changes in place (amplifier timing in ``hesfuse_ctrl``, loads enabled at bias
ready, trip bench with a 12 ns read tail after SAENb). They were copied to
``build/offset/base/`` before the runs, and the differences from that commit are kept in
``build/offset/base/worktree.diff``. The scripts and copies named here live in
``build/offset/``, which is not committed. The tree has moved on since (commits
``78790a7`` and ``7ee7c59``), see the last section.

The configuration ``build/offset/offset.toml`` is a copy of ``signoff/hesfuse.toml``
that includes ``signoff/hesfuse.limits.toml`` and takes the cells from
``build/offset/$variant/cells``. The baseline runs were::

    signoff sim build/offset/offset.toml trip --corner ff --samples 16 --seed 1 -j 3 --out build/offset/runs/base_ff_s1
    signoff sim build/offset/offset.toml trip --corner sf --samples 16 --seed 1 -j 3 --out build/offset/runs/base_sf_s1

.. list-table:: Trip bench, 16 samples, seed 1, schematic
   :header-rows: 1

   * - Figure
     - ff: mean
     - ff: sigma
     - ff: judged
     - sf: mean
     - sf: sigma
     - sf: judged
   * - normal_kohm (mean + 3 sigma)
     - 1.368
     - 0.642
     - 3.294 (misses 2.5)
     - 0.869
     - 0.243
     - 1.599
   * - margin_min_kohm (mean - 3 sigma)
     - 7.953
     - 0.351
     - 6.900
     - 7.214
     - 0.298
     - 6.319
   * - margin_max_kohm (mean + 3 sigma)
     - 10.188
     - 0.410
     - 11.419
     - 9.052
     - 0.262
     - 9.838
   * - amplifier offset sigma, 128 amplifiers
     - 6.9 mV
     -
     -
     - 3.9 mV
     -
     -

At both corners only the upper end of the margin window meets its goal. The offset at ff is now well above the 4 mV budget of the architecture.

The offset of an amplifier is read from its two normal searches. The side that the offset
favours trips below the 100 ohm twin and is cut off at the foot of the search (20 ohm), so
the signed shift is taken from the other side: normal_1 - 100 ohm when normal_1 is the
larger, else 100 ohm - normal_0. Multiplied by 10 uA it gives the offset in millivolts.
Note that the nominal amplifier already leans towards DOUT = 0 at sf (normal_1 214 ohm,
normal_0 22 ohm, margin 8.45 and 7.91 kohm): every latch starts at 0 and keeps it when
the amplifier has not decided by the end of the read, so a slow decision reads as offset.

Where the offset comes from
---------------------------

Each device group was given mismatch on its own. In the kit's subcircuits the instance
parameter ``mult`` divides only the mismatch terms, so the copies of the cells give every
kit device outside the group ``mult=1e9`` (``build/offset/make_groups.py``). A DC check of a
pfet_01v8, an nfet_g5v0d10v5 and a res_high_po with mismatch on and ``mult=1e9`` gave the
nominal currents and voltages to five digits (``build/offset/multcheck``). In the group runs
the bench's own IBIAS mirror and ``hesfuse_ctrl`` carry no mismatch. In the run with every
group on, only the bench's IBIAS mirror is without it.

To keep the cost down, the group runs use signoff's own deck of the trip bench (sample
10001 at ff) run directly in ngspice with signoff's start-up file
(``build/offset/run_fine.py``). Two things differ. Each search takes seven reads and the
margin search runs from 5 to 16 kohm, so the last bracket is 4.4% wide in a normal search
and 0.9% in a margin search, against 9.0% and 6.7% in the trip bench. Every device still
draws its random numbers when its mismatch is scaled away, so seed 10001 gives each device
exactly its draw in sample 1 of the ``--seed 1`` runs above, and each group run is one part
of that sample. The run with every group on agrees with the trip bench's sample within
the trip bench's brackets:

.. list-table:: Sample 10001 at ff, ohm, trip bench against the finer search
   :header-rows: 1

   * - Search
     - bits 0 to 7, trip bench
     - bits 0 to 7, finer search
   * - normal_1
     - 330 853 22 22 22 22 853 22
     - 323 871 21 21 21 21 871 21
   * - normal_0
     - 22 22 1013 214 214 466 22 782
     - 21 21 1036 210 210 456 21 766
   * - margin_1
     - 9012 10263 8445 9012 8445 8445 9617 7914
     - 8904 10020 8355 8985 8664 8508 9663 7984
   * - margin_0
     - 9012 7914 9617 9012 9617 9617 8445 10263
     - 9150 7984 9751 8985 9403 9575 8431 10112

The table gives, for the eight amplifiers of sample 10001, the rms change against the same
run without mismatch: of the normal trip shift (in ohm and in mV at 10 uA) and of the 16
margin trips. Eight amplifiers give each sigma to about 25%, and the search resolves about
20 ohm (normal) and 40 ohm (margin), so zero means below that. At sf the seven groups that
showed nothing at ff were not run. The Pelgrom column is the sigma of the threshold
difference of the two devices (sw_mm_vth0 in ``models_global.spice`` over the root of the
area, with the kit's geometry factor for nfet_01v8), or of the resistance or capacitance
ratio.

.. list-table:: Group breakdown, sample 10001 (seed 1), schematic
   :header-rows: 1
   :widths: 22 20 9 9 9 9 9 9

   * - Group (devices)
     - Pelgrom
     - ff: normal ohm
     - ff: offset mV
     - ff: margin ohm
     - sf: normal ohm
     - sf: offset mV
     - sf: margin ohm
   * - input pair (Xinput, 16/0.5)
     - 2.9 mV
     - 218
     - 2.2
     - 243
     - 224
     - 2.2
     - 232
   * - latch PMOS (Xlatchp, 4.6/0.5)
     - 5.5 mV
     - 379
     - 3.8
     - 306
     - 173
     - 1.7
     - 142
   * - latch NMOS (Xlatchn, 4.6/0.5)
     - 3.6 mV
     - 83
     - 0.8
     - 175
     - 0
     - 0
     - 51
   * - drain resets and equalizer
     - 34 mV, 11 mV (equalizer)
     - 73
     - 0.7
     - 0
     - 12
     - 0.1
     - 97
   * - tail and tail reset
     - shared by both sides
     - 3
     - 0
     - 0
     - not run
     -
     -
   * - isolation switches (0.42/0.15)
     - 78 mV
     - 115
     - 1.2
     - 208
     - 142
     - 1.4
     - 149
   * - hold capacitors (3.2 x 3.2)
     - 0.20%
     - 119
     - 1.2
     - 192
     - 45
     - 0.5
     - 55
   * - series resistors (50 kohm)
     - 0.7%, no DC current
     - 3
     - 0
     - 0
     - not run
     -
     -
   * - SR latch and output
     - 78 mV (set and clear inverters)
     - 112
     - 1.1
     - 228
     - 23
     - 0.2
     - 63
   * - load mirror outputs (XMT, 3/1)
     - 4.8 mV, 3.3% at gm/I 7
     - 26
     - 0.3
     - 330
     - 34
     - 0.3
     - 314
   * - load enable switches
     - 21 mV, drain side
     - 0
     - 0
     - 0
     - not run
     -
     -
   * - references (XRT, 10 kohm)
     - about 60 ohm
     - 0
     - 0
     - 98
     - 0
     - 0
     - 59
   * - bypass switches
     - 5.7 mV, about 1 ohm
     - 0
     - 0
     - 0
     - not run
     -
     -
   * - precharge
     - off during the read
     - 0
     - 0
     - 0
     - not run
     -
     -
   * - read devices MR
     - 9.9 mV, about 1 ohm
     - 0
     - 0
     - 0
     - not run
     -
     -
   * - bias (all of ``hesfuse_bias``)
     - shared by all columns
     - 12
     - 0.1
     - 0
     - not run
     -
     -
   * - every group at once
     -
     - 587
     - 5.9
     - 671
     - 410
     - 4.1
     - 579
   * - root sum of squares of the groups
     -
     - 494
     - 4.9
     - 659
     - 322
     - 3.2
     - 466

The input pair gives what Pelgrom predicts, but it is not the largest term. The latch
PMOS is, and at ff it counts 3.8 mV at the input for a 5.5 mV threshold difference, so
the input pair has a gain of little more than one at the moment the latch starts. The hold
capacitors, the isolation switches and the inverters behind the latch add about 1 mV each
at ff. In the margin read the mirror outputs add 0.3 kohm (3.6% of the trip, about the
3.3% that the cell comment predicts) and the reference 0.1 kohm. Note that mismatch in the
amplifier groups also raises the mean margin trip by 0.1 to 0.2 kohm at ff, which is part
of their margin rms.

The reason for the low gain is that the hold node floats while the tail fires. The pair's
gate capacitance (about 50 fF at 8 um2) against 22 fF of hold capacitance makes the gate
follow the tail, which keeps the pair at a low overdrive and a high gm/I, and that gain is
what divides the latch's offset. At ff the high supply and low thresholds give a large
overdrive all the same, so the gain is low. At sf the follower leaves the pair little drive,
the gain is higher (the latch PMOS counts 1.7 mV) and the decision is slow. The trials below
show both sides of this.

Sizes tried
-----------

Each trial is one run of the finer search at seed 10001 with every group's mismatch on, so
it meets the same draws as the baseline run above. The offset is the sigma of the eight
amplifiers' shifts, and the margin sigma is that of the 16 margin trips. The trials first
used the 12 ns read tail of these cells' trip bench. The trip bench of ``7ee7c59`` takes
DOUT as RD falls, 33 ns later, and the last runs use that length (marked long).

.. list-table:: Trials, sample 10001 (seed 1), finer search, schematic
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Run
     - Change from today's ``hesfuse_sa``
     - ff: offset, margin
     - sf: offset, margin
     - Result
   * - full
     - none
     - 6.2 mV, 681 ohm
     - 4.3 mV, 564 ohm (long: 4.4 mV, 599 ohm)
     - baseline
   * - pA
     - hold capacitors 7 x 7 (about 100 fF)
     - 11.4 mV, 1071 ohm
     - not run
     - worse, the pair runs at a higher overdrive
   * - pC
     - pE and hold capacitors 10 x 10
     - 7.5 mV, 694 ohm
     - no decision in the normal search
     - worse
   * - pD
     - latch PMOS 9.2/1, set and clear inverters wn 1 wp 2
     - 5.9 mV, 688 ohm
     - 4.5 mV and a lean of 36 mV to 0
     - too slow at sf for the 12 ns tail
   * - pE
     - pD and input pair 32/0.5 (16 um2 each)
     - 4.2 mV, 520 ohm
     - 3.0 mV and a lean of 25 mV to 0
     - too slow at sf for the 12 ns tail, a tail device of 8/0.2 (pL) changed nothing
   * - pF
     - pE and hold capacitors 2.3 x 2.3
     - 3.7 mV, 531 ohm
     - not run
     -
   * - pH
     - pF with the input pair 48/0.5
     - 3.0 mV, 475 ohm
     - not run
     -
   * - pG
     - pF with the input pair 64/0.5 (32 um2 each)
     - 2.7 mV, 446 ohm
     - 12 ns tail: no amplifier decided. Long: 2.1 mV, 414 ohm
     - proposed
   * - pP
     - pD and input pair 32/0.25
     - 10.6 mV, 997 ohm
     - no decision in the normal search
     - worse

The trials also tried a larger latch NMOS with pG (pI, no change), smaller hold capacitors
with pG (pK, 2.5 mV), a tail device of 16/0.2 with pG (pM, no help at sf with the 12 ns
tail) and two mirror outputs of 3.4/2 a side with pG (pJ, run only with the 12 ns tail,
where it did not decide). At ff the long read changes no decision of the baseline, pE or
pG. At sf it removes the nominal lean: without mismatch both normal searches trip at
101 ohm and both margin searches at 8.06 kohm.

Larger hold capacitors speed the decision and double the offset. Every change that raises
the gain at ff (a larger pair, smaller hold capacitors, larger latch devices) slows the
decision at sf, and with DOUT taken 12 ns after SAENb that shows as a large offset towards
the latch's start value, or as no decision at all. With the present read length the
decision has the time it needs.

Proposal
--------

``build/offset/proposal.patch`` changes ``hesfuse_sa`` as run in pG and applies to the
present ``cells/hesfuse_sa.spice``:

.. list-table::
   :header-rows: 1

   * - Device
     - Today
     - Proposed
     - Reason
   * - Xinput, Xinputb
     - 16/0.5, nf 4 (8 um2)
     - 64/0.5, nf 16 (32 um2)
     - 1.5 mV of pair mismatch, and more gate capacitance against the hold node, so more
       gain ahead of the latch
   * - Xlatchp, Xlatchpb
     - 4.6/0.5
     - 9.2/1
     - the largest term, halved at the same W/L
   * - Xhold, Xholdb
     - 3.2 x 3.2 (22 fF)
     - 2.3 x 2.3 (11 fF)
     - more gain ahead of the latch, at the cost of hold mismatch
   * - Xsetinv, Xclearinv
     - wn 0.42 wp 0.84
     - wn 1 wp 2
     - their threshold mismatch counts at the input

``hesfuse_load`` is unchanged. A larger mirror output would halve the mirror's 0.3 kohm in
the margin trip, but it no longer copies the bias diode XPD (3/1). A DC check
(``build/offset/mirror``) gives 8.8 uA at ff and 9.3 uA at sf from two 3/2 outputs in
parallel, against 10.1 and 10.0 uA from today's output, so XPD and the ramp copies in
``hesfuse_bias`` would have to change with it.

.. list-table:: Before and after, sample 10001 (seed 1), finer search, long read at sf, schematic
   :header-rows: 1

   * - Figure
     - ff: today
     - ff: proposed
     - sf: today
     - sf: proposed
   * - amplifier offset sigma
     - 6.2 mV
     - 2.7 mV
     - 4.4 mV
     - 2.1 mV
   * - worst normal trip of the sample
     - 1036 ohm
     - 456 ohm
     - 766 ohm
     - 437 ohm
   * - margin trip sigma, 16 trips
     - 681 ohm
     - 446 ohm
     - 599 ohm
     - 414 ohm
   * - lowest and highest margin trip
     - 7.98, 10.11 kohm
     - 8.28, 9.75 kohm
     - 6.97, 9.32 kohm
     - 7.29, 8.90 kohm

Scaled from the baseline runs, the normal trip at mean plus 3 sigma would come to about
1.1 to 1.3 kohm at ff and 1.0 kohm at sf, inside the 1.5 kohm goal. The margin trip's
mean minus 3 sigma would come to about 7.4 kohm at ff but only about 6.6 kohm at sf,
where the mirror and the reference now make up most of the spread. So the proposal is
expected to meet the normal goal and not the margin goal at sf, which needs the mirror
change above as well. These are estimates from one sample. They are not trip bench
figures.

The larger pair and latch add capacitance on the tail and on x and xb. An estimate from
junction and gate areas puts the extra read energy near 3 pJ a byte. The hold node now
takes about 3 ns to track through its 50 kohm, against 1.9 ns. The kickback stays behind
the open isolation switches, but the smaller hold capacitor moves further when the tail
fires, and that charge returns through 50 kohm when the switches close. None of this was
simulated.

Adopted sizes and their figures
-------------------------------

The cells took the proposal with one change: the input pair is 16 um2 a device (w 32,
nf 8) instead of 32 um2. With 32 um2 the read energy at tt came to 39.0 pJ against the
locked 40 and the shortest working t_SAE at ss, 105 C to 77.0 ns, against 36.2 pJ and
71.8 ns at 16 um2 (access and power benches, ``signoff sim`` on the extracted core,
2026-12-23). The latch PMOS (9.2/1), the 2.3 x 2.3 hold capacitors and the wider set and
clear inverters are as proposed, and the drawn core follows them.

The trip bench was then run on the extracted core with these cells, 16 samples of the
default seed, with DOUT taken as RD falls and a read that has not decided by then counted
as wrong (the whole sign-off run on a clean clone of commit 482e773):

.. list-table:: Trip bench, 16 samples, extracted core
   :header-rows: 1

   * - Figure
     - ff
     - sf
   * - normal trip, mean + 3 sigma
     - 1.28 kohm
     - 1.21 kohm
   * - margin trip, mean - 3 sigma
     - 7.52 kohm
     - 6.52 kohm
   * - margin trip, mean + 3 sigma
     - 10.69 kohm
     - 12.09 kohm

The normal goal of 1.5 kohm
is met at both corners. The margin goal of 7 kohm at sf is not, as the estimate above
said. One sf sample (sample 11) reads every bit's margin trip some 4 kohm apart between
DIN 1 and DIN 0. That sample's margin reads started from a wrong operating point, with
the control logic near mid-rail (doc/failures.rst). With gmin at 1e-11 S in the trip
bench its margin trips are 7.1 to 9.1 kohm, and the sf figures of the same cells become
1.19, 6.52 and 9.90 kohm (``signoff sim``, 16 samples, 2026-12-23).

Load mirror
-----------

The margin trip at sf still misses its 7 kohm goal, and a larger mirror output is the
obvious next step. In the kit's PMOS the ratio mismatch of a pair falls with L far more
than with area: at sf a pair of 3/1 outputs has 3.4% sigma, 3/2 has 1.6% and 6/2 has 1.7%
(DC check, 80 pairs a size, ``build/mirror``). A 6/2 output keeps the W/L of 3/1, but it
puts four times the gate charge on VBP (46 fC against 12 fC a device from 0.5 V to
VDD). With the same boost the loads turned on 20 ns later, and with a three times
stronger boost the read energy at tt rose by 1.4 pJ and the shortest working t_SAE at
fs, -40 C rose from 65.8 to 98.4 ns, because VBP then settles three times slower through
the 10 uA diode.

We therefore took a low-threshold device of the old area. A pfet_01v8_lvt of 1.5/2 has
2.5% ratio sigma at sf, the same 3 um2 of gate, and a gate-source voltage 0.12 V lower
than the standard 3/1 at 10 uA, so there is more headroom under VBP for the NMOS mirror.
The bias diode XPD and both ramp copies are the same device. The boost diode XBD became a
low-threshold 3/1, which carries 42 to 45 uA at the final gate voltage at tt, ff and sf
(46 to 50 uA before), so VBP still lands above its final level. VBP now has less far to
fall, so the ramp capacitor of the boost grew from 50 to 65 fF to hold back the loads'
turn-on at tt, which sets most of the read energy. The drawn mirror row only gained the
lvtn implant around its devices.

.. list-table:: Trip bench at sf, 16 samples, default seed, extracted core
   :header-rows: 1

   * - Mirror
     - normal trip, mean + 3 sigma
     - margin trip, mean - 3 sigma
     - margin trip, mean + 3 sigma
   * - standard 3/1 (before)
     - 1.21 kohm
     - 6.52 kohm
     - 12.09 kohm
   * - standard 6/2, boost unchanged
     - 1.20 kohm
     - 6.74 kohm
     - 9.90 kohm
   * - low-threshold 1.5/2
     - 1.09 kohm
     - 6.67 kohm
     - 9.64 kohm

The low-threshold run had the 85 fF ramp. With 65 fF the read energy at tt is 36.7 pJ
against 36.2 pJ before, and the shortest working t_SAE is 71.8 ns at ss, 105 C (as before)
and 49.5 ns at fs, -40 C (65.8 ns before). The trip bench was not run again with 65 fF.

The sigma of a bit's margin trip fell from 390 to 330 ohm, but the search steps are 3.7%
(about 0.28 kohm at sf), so the lowest trip of a sample moves in large steps and the goal
is still missed. Taking the mirror away altogether would leave about 280 ohm, most of it
the amplifier's offset of 2.5 to 3 mV, so the goal at sf needs a lower amplifier offset as
well, not only a better mirror. The 12.09 kohm before came from the sample with the wrong
operating point above.

Latch speed
-----------

At sf and -40 C the latch PMOS of 9.2/1 has a threshold of 1.18 V, and 1.48 V while x is
still low, against 0.66 V for the latch NMOS. Both cannot conduct at 1.62 V, so once x and
xb reached VDD the outputs sat near 0.4 V as a weak subthreshold latch and took 26 ns from
drain release to decide 8 mV. Near its trip an amplifier did not decide within the read,
and the trip bench counted it wrong. The latch PMOS is now 9.2/0.15 (threshold 0.94 V), the
tail 8/0.2 and the hold capacitors 22 fF, and a 1 mV read at sf decides in about 8 ns.
The trip figures moved little (extracted core, 16 samples, on the standard mirror):

.. list-table:: Trip bench, 16 samples, default seed, extracted core
   :header-rows: 1

   * - Cells
     - ff: normal + 3 sigma
     - ff: margin - 3 sigma
     - sf: normal + 3 sigma
     - sf: margin - 3 sigma
     - sf: margin + 3 sigma
   * - latch PMOS 9.2/1, 11 fF
     - 1.28
     - 7.52
     - 1.21
     - 6.52
     - 12.09
   * - latch PMOS 9.2/0.15, 22 fF, tail 8
     - 1.38
     - 7.40
     - 1.23
     - 6.49
     - 10.05

With 33 fF the decision at sf took 5 ns, but the shortest working t_SAE at ss and fs,
105 C became 76.1 ns (against 75) and the normal trip at ff 1.72 kohm, so 22 fF was kept.

Mismatch record
---------------

``make mismatch`` runs the trip bench with 48 samples of seed 7 at ff and sf, three times
the sign-off's samples with another draw. One run was made on the cells of commit
``72449e4`` (2026-12-24, extracted core). At sf, two samples (70035 and 70044) had margin
reads that did not start idle, so the extractor failed them; their decks were run again
in ngspice with the trip bench of the next commit, which repeats such a read without
device bypass, and their figures are included below. The sigma is that of the 48 samples.

.. list-table:: Trip bench, 48 samples, seed 7, extracted core
   :header-rows: 1

   * - Figure
     - ff: mean
     - ff: sigma
     - ff: judged
     - sf: mean
     - sf: sigma
     - sf: judged
   * - normal trip (mean + 3 sigma)
     - 0.829
     - 0.176
     - 1.357
     - 0.607
     - 0.224
     - 1.279
   * - margin trip, lowest (mean - 3 sigma)
     - 8.220
     - 0.165
     - 7.725
     - 7.157
     - 0.191
     - 6.584
   * - margin trip, highest (mean + 3 sigma)
     - 9.790
     - 0.185
     - 10.345
     - 8.713
     - 0.235
     - 9.417

Every sample meets the locked limits, and the normal trip meets its 1.5 kohm goal at both
corners. The margin trip's 7 kohm goal is missed at sf by the same amount as in the
sign-off run (6.43 kohm with 16 samples), with single samples down to 6.83 kohm.

Not run
-------

The signoff trip bench was run on the baseline only (16 samples, seed 1, ff and sf). The
proposal was not run there, nor with a second seed, nor at tt, ss or fs, and not on the
cells of ``7ee7c59`` (wire loads moved out of ``hesfuse_sa`` and ``hesfuse_load``, loads
enabled at the end of the boost, DOUT taken as RD falls). The group breakdown rests on one
sample (eight amplifiers) a corner. The access, power and fusepeak benches were not run,
so the read energy, access time and fuse current of the proposal are unknown. The drawn
core's capacitance is not included. Before the patch is taken, the trip bench must be run
at ff and sf with 16 samples at seeds 1 and 2, and access, power and fusepeak at their
rows' corners.
