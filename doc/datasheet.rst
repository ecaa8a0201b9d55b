hesfuse datasheet
=================

hesfuse is an 8-bit one-time-programmable eFuse macro for SKY130 (sky130A). It holds a
trim word, such as the laser-driver bias and receiver offset codes of an optical-link
transceiver, and is read once after power-up. Each bit is a differential pair of
dual-port fuse cells. Programming blows one fuse of the pair and leaves its twin intact,
and a read pulls both bit lines up at 10 uA and compares them in a StrongARM sense
amplifier. Because the amplifier only needs the blown side above its twin, a fuse that
has partly healed still reads right. A margin read puts a 10 kohm reference in series with
the intact side, so a programmed bit passes only if its blown fuse is well above 10 kohm.

The scheme follows Jang et al., "Design of an 8 bit differential paired eFuse OTP memory
IP reducing sensing resistance", Journal of Central South University 19 (2012), sections 2
and 3. Every block is transistor-level SPICE for ngspice 45. The core of loads, references
and sense amplifiers (``hesfuse_colpair``, two columns) is drawn, DRC and LVS clean, and
every read bench simulates its extraction. The kit has no fuse device, so the fuse is a
bench model with 100 ohm intact and 50 kohm blown.

Block diagram
-------------

::

            FSOURCE ------------------+------------------------------+
                                      |                              |
   VDD --> hesfuse_vppsw ---- VPP ----+--> hesfuse_pddrv x8 - PD/PDB +
            | FSHI (pin)              |                              v
            v                         |                   hesfuse_array (1 x 8 pairs)
 RD, PGM, A[2:0] --> hesfuse_dec -----+ SEL x8            fuse, MP (program), MR (read)
 RD, MRG, DIN,                                                       | BL/BLB x8
 SAENb --> hesfuse_ctrl -- RWL, PRE, LDENB, BYPT/BYPC                v
            |              SATRACK, SARESET, SADRAIN --> hesfuse_colpair x4 (drawn)
 IBIAS --> hesfuse_bias -- VBP, LRDY, BRDY -->        loads, 10 kohm references, StrongARM
                                                                     |
                                                                     v DOUT[7:0]

``hesfuse_vppsw`` makes VPP, the higher of VDD and FSOURCE, and raises FSHI while FSOURCE is
above VDD. ``hesfuse_pddrv`` shifts the selected bit's PD or PDB up to VPP to turn on its
program device. ``hesfuse_bias`` mirrors IBIAS into the loads, and ``hesfuse_ctrl`` sequences
the read from RD and SAENb.

The drawn core is 63.3 x 76.6 um for two columns, and the macro holds four of them. The
other blocks are not drawn yet, so the macro's outline is not known.

.. image:: hesfuse_colpair.png
   :alt: layout of hesfuse_colpair

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V, logic, loads and sense amplifiers
   * - VSS
     - ground
     - one pin, with the program return on its own wide rail inside
   * - FSOURCE
     - supply
     - top of all 16 fuses. 4.2 V while programming, driven to 0 V otherwise. The macro
       has no pull-down on it, because one would fight the program supply.
   * - IBIAS
     - input
     - 1 uA from a source with compliance to VDD, such as a PMOS mirror, with at most 10 fF
       on the pin, source and wire together. The pin's charge enters the bias at each read
       start, so a larger capacitance fails the intact-fuse peak and the read energy rows.
   * - RD
     - input
     - read request and read-enable pulse
   * - SAENb
     - input
     - sense fire on its falling edge. It must be high when RD rises.
   * - MRG
     - input
     - margin read
   * - PGM
     - input
     - program pulse, inhibited while RD is high
   * - A[2:0]
     - input
     - bit to program
   * - DIN
     - input
     - value to program. In a margin read it is the value being verified.
   * - DOUT[7:0]
     - output
     - read data, held until the next SAENb fall
   * - FSHI
     - output
     - FSOURCE is above VDD, so reads are blocked. It trips 0.4 to 0.8 V above VDD.

Every input swings from VSS to VDD. The benches drive them through 1 kohm with 1 ns edges
and load each DOUT with 20 fF.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 14 49

   * - Mode
     - PGM
     - RD
     - MRG
     - FSOURCE
     - What happens
   * - standby
     - 0
     - 0
     - x
     - 0 V
     - loads and bias off, bit lines held at VSS, RWL and PD low
   * - read
     - 0
     - 1
     - 0
     - 0 V
     - all 8 bits sensed, DOUT updated at the SAENb fall
   * - margin read
     - 0
     - 1
     - 1
     - 0 V
     - reference in series with BLB if DIN = 1 and with BL if DIN = 0
   * - program
     - 1
     - 0
     - x
     - 4.2 V
     - PD[A] (DIN = 1) or PDB[A] (DIN = 0) driven to VPP, which blows that fuse
   * - RD and PGM
     - 1
     - 1
     - x
     - any
     - program inhibited
   * - read with FSOURCE high
     - 0
     - 1
     - x
     - FSHI high
     - read blocked: RWL and the loads stay off and DOUT keeps its value

A bit reads 1 when its true fuse is blown (SL above SLB). A byte is verified by two margin
reads, first with DIN = 1 and then with DIN = 0. A bit that holds the other value still
reads right in each, because the reference then sits on its blown side. A blank bit (both
fuses intact) reads the inverse of DIN in a margin read, which is how a sequencer tells a
blank bit from a programmed one.

Read
----

RD starts the bias with a short boost. At the end of the boost the loads turn on into
the bit lines, which PRE still holds at VSS, and once the bias is ready PRE lets go. SL and
SLB then settle at 10 uA times each side's path. When SAENb falls, ``hesfuse_ctrl`` opens
the isolation switches of all eight amplifiers, fires their tails and releases their
drains, each edge waiting for the one before, so the amplifiers' kickback never reaches a
fuse. Once the drains are released the read ends with the loads off, PRE on and RWL
falling. DOUT is valid by the time RD falls and holds until the next SAENb fall.

MRG and DIN select the references, so they must not move while RWL is up. RWL falls for
some time after RD falls. With a programmed word RWL is still above 0.5 V about 6 ns after
RD at ss, 105 C, and 7 ns with IBIAS at 0.8 uA, which the 10 ns hold covers. With blank bits
RWL falls later, and at ss and fs, 105 C it is still up when the 10 ns hold ends. Every read
must fire: a read whose SAENb never falls ends only when RD falls, and RWL then stays above
0.5 V for up to 50 ns, so MRG and DIN must then be held for 50 ns.

Program
-------

PGM with RD low drives the program gate of the cell that A and DIN select up to VPP, and
that cell's fuse carries at least 25 mA from FSOURCE at 4.2 V. The program supply must be
up and settled before PGM rises and stay at 3.99 V or more until PGM has fallen. After the
pulse it must be driven back to within 10 mV of 0 V before the next read. FSHI only says that
FSOURCE is above VDD, and falls while FSOURCE is still at 2 to 2.8 V, so the supply's own
settling time has to be counted after FSHI changes (see the sequencer below).

The kit has no fuse device, so the 200 us pulse is not simulated at transistor level. The
macro bench programs with a 300 ns pulse into the fuse bench model, which blows after
10 mA for 100 ns.

Timing
------

::

                  t_mode,setup                                  t_mode,hold
                      |<->|                                       |<->|
   MRG, DIN   XXXXXXXX=================================================XXXXXXXXXXXXXXXXX
   RD         ____________/```````````````````````````````````````\_________________/```
   SAENb      ````````````````````````````````````\_______________/`````````````````````
   DOUT       ================== old ================X====== new =======================
                          |<------- t_SAE ------->|
                          |<---------------- t_RD --------------->|<--- t_RD,low -->|

   FSOURCE    ____/```````````````````````````````````````````````````\_________________
   FSHI       _______/``````````````````````````````````````````````````\_______________
                     |<-- 10 us min --->|                               |<-20 us min>|
   A, DIN     XXXXXXXXXXXXXXXXXXXX=================================XXXXXXXXXXXXXXXXXXXXX
   PGM        __________________________/```````````````````\___________________________
                                  |<--->|<--- 200 us min -->|<--->|
                               100 ns                       100 ns
   RD         _______________________________________________________________________/``

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Parameter
     - Value
     - Rule
   * - t_SAE, RD rise to SAENb fall
     - 90 ns
     - read and margin read alike. At least 1.2 times the shortest working t_SAE at the
       worst corner (row sense_edge).
   * - t_RD, RD high
     - 135 ns
     - SAENb rises with RD's fall
   * - t_RD,low, RD low between reads
     - 110 ns
     - 1.2 times the longest recovery, 91.8 ns after a read whose SAENb never fell (ss, 105 C,
       IBIAS 0.8 uA, recovery bench, extracted core)
   * - t_mode,setup, MRG and DIN steady before RD rises
     - 10 ns
     -
   * - t_mode,hold, MRG and DIN steady after RD falls
     - 10 ns
     - covers RWL's fall below 0.5 V with a programmed word (row mode_hold_cover). With
       blank bits at ss and fs, 105 C it does not.
   * - PGM pulse
     - 200 us min
     - with RD low. PGM never rises while RD is high.
   * - A and DIN setup before PGM rises and hold after it falls
     - 100 ns
     -
   * - FSOURCE during PGM
     - 3.99 V min, 4.2 V nominal
     - through at most 2 ohm of source resistance, as simulated
   * - FSOURCE when RD rises and while RD is high
     - within 10 mV of 0 V
     - at 1 V each intact fuse carries about 0.5 mA while PRE holds
   * - FSOURCE settled high after FSHI rises
     - 10 us max
     - program supply (see the sequencer)
   * - FSOURCE settled at 0 V after FSHI falls
     - 20 us max
     - program supply (see the sequencer)
   * - VDD and FSOURCE ramps at power-up
     - either order
     - the start-up rows are simulated with 1 us ramps
   * - IBIAS
     - 1 uA, 0.8 to 1.2 uA
     - 1 uA from a source with compliance to VDD, such as a PMOS mirror, with at most 10 fF
       on the pin, source and wire together. The pin's charge enters the bias at each read
       start, so a larger capacitance fails the intact-fuse peak and the read energy rows.
       Every row holds at both ends at ff and ss (Corner crossings, section IBIAS range),
       but the read energy at tt reaches 40.1 pJ at 1.2 uA, so the 40 pJ row holds up to
       about 1.19 uA

Electrical characteristics
--------------------------

**The figures below are those of run G (commit 84b7f3f).**

Run G is the whole ``.ci/run`` on a clean clone of commit ``84b7f3f`` (2026-12-24, 2,371 s
on 8 cores, 15,210 CPU-s). It ended SIGNOFF PASS for both configurations, hesfuse_core
(DRC, LVS, ``core_read`` and its layout fault) and hesfuse (24 of 24 rows, the goal and
all three faults caught). Its figures are in that run's
``build/signoff/hesfuse/spec/values.csv``.
Each figure below names its row in that file and the corner in the file's ``where``
column, so it can be refreshed from the next run row by row. The 3-sigma rows have two
values a corner, mean minus and mean plus 3 sigma over 16 samples, and the figure is the
one the row judges. Minimum and maximum are over the corners and temperatures the row is
run at:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - res, cap
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff
     - ff
     - 1.98 V
     - 105 C
     - low
   * - sf (fast NMOS, slow PMOS)
     - sf
     - 1.62 V
     - -40 C
     - low
   * - fs (slow NMOS, fast PMOS)
     - fs
     - 1.62 V
     - 105 C
     - high

The access, program and start-up rows run at -40 and 105 C at every corner instead of the
corner's own temperature. Their typical figure (marked T) comes from a recorded run at tt
and 25 C on commit ``84b7f3f``, the tree of run G, after ``make layout``::

    signoff sim signoff/hesfuse.toml access program startup --corner tt --at temp=25 --samples 0 -j 2 --out build/typical

Its rows in ``build/typical/spec/values.csv`` carry the corner ``tt temp=25.0``. "Extracted
core" means that the drawn ``hesfuse_colpair`` is simulated from its Magic extraction
(capacitance only) and every other block from its schematic with estimated wire loads. The
program bench does not contain the core, so its figures are schematic. The sign-off table
and ``values.csv`` mark every row as schematic, but the netlist of the core in both runs is
the Magic extraction. Only ``model_trip`` involves the model, which it compares with the
transistors. The sequencer rows come from its RTL in Icarus and from its routed netlist.

The normal trip at tt, sf and fs lies in the lowest bracket of its search (112 to 118 ohm),
and the figure is the upper end of that bracket.

.. list-table::
   :header-rows: 1
   :widths: 22 13 12 12 13 11 7 10

   * - Parameter
     - Row
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - wrong bits after programming 0xA5 and reading it back, typical corner
     - function_typical
     -
     - 0 (tt)
     -
     - 0
     - bits
     - run G, extracted core
   * - the same at every corner
     - function_corners
     - 0 (every corner)
     - 0 (tt)
     - 0 (every corner)
     - 0
     - bits
     - run G, extracted core
   * - normal-mode trip resistance, worst bit
     - trip_normal
     - 0.118 (tt, sf, fs)
     - 0.118 (tt)
     - 0.157 (ff)
     - at most 2.5
     - kohm
     - run G, extracted core
   * - normal-mode trip, mean + 3 sigma
     - trip_normal_3sigma
     - 1.11 (sf)
     - 1.12 (tt)
     - 1.45 (ff)
     - at most 2.5
     - kohm
     - run G, extracted core
   * - margin-mode trip, lowest bit and polarity
     - trip_margin_low
     - 7.62 (sf)
     - 9.81 (tt)
     - 11.34 (fs)
     - at least 6
     - kohm
     - run G, extracted core
   * - margin-mode trip, highest bit and polarity
     - trip_margin_high
     - 7.90 (sf)
     - 10.17 (tt)
     - 11.76 (fs)
     - at most 16
     - kohm
     - run G, extracted core
   * - margin-mode trip, mean - 3 sigma
     - trip_margin_low_3sigma
     - 6.56 (sf)
     - 8.44 (tt)
     - 10.30 (fs)
     - at least 6
     - kohm
     - run G, extracted core
   * - margin-mode trip, mean + 3 sigma
     - trip_margin_high_3sigma
     - 9.80 (sf)
     - 11.43 (tt)
     - 13.11 (fs)
     - at most 16
     - kohm
     - run G, extracted core
   * - access time, RD rise to valid DOUT at the shortest working t_SAE
     - access_time
     - 43.9 (ff temp=-40)
     - 58.6 (T)
     - 84.4 (sf temp=-40)
     - at most 250
     - ns
     - run G and T, extracted core
   * - shortest t_SAE at which every bit reads right
     - sense_edge
     - 40.9 (ff temp=-40)
     - 54.6 (T)
     - 70.1 (ss temp=105)
     - at most 75
     - ns
     - run G and T, extracted core
   * - peak current in an intact fuse during a read, ff
     - read_peak_fuse_current
     - 16.5 (ff temp=105)
     -
     - 16.6 (ff temp=-40)
     - at most 20
     - uA
     - run G, extracted core
   * - RWL below 0.5 V to RD fall, against the 10 ns hold
     - mode_hold_cover
     - -5.66 (ss temp=105)
     -
     - -3.50 (fs temp=105)
     - at least -10
     - ns
     - run G, extracted core
   * - selected fuse current at FSOURCE 4.2 V, lowest bit
     - program_current
     - 29.4 (fs temp=105)
     - 32.1 (T)
     - 34.0 (ff temp=-40)
     - at least 25
     - mA
     - run G and T, schematic
   * - highest unselected fuse current while programming
     - program_unselected_current
     - 0.548 (ss temp=105)
     - 0.864 (T)
     - 1.02 (ff temp=-40)
     - at most 10
     - uA
     - run G and T, schematic
   * - standby current into VDD, FSOURCE and IBIAS
     - standby_current
     -
     - 7.42 (tt)
     -
     - at most 100
     - nA
     - run G, extracted core
   * - read energy of one byte
     - read_energy
     -
     - 35.9 (tt)
     -
     - at most 40
     - pJ
     - run G, extracted core
   * - highest fuse current while VDD and FSOURCE ramp in either order
     - startup_fuse_current
     - 0.476 (fs temp=105)
     - 0.525 (T)
     - 0.829 (ff temp=-40)
     - at most 10
     - uA
     - run G and T, extracted core
   * - VPP below the higher supply 1 us after each ramp
     - startup_vpp
     - 0.0001 (fs temp=-40)
     - 0.049 (T)
     - 0.737 (sf temp=105)
     - at most 50
     - mV
     - run G and T, extracted core
   * - standby current, stretch
     - standby_current_stretch
     -
     - 7.42 (tt)
     -
     - at most 10
     - nA
     - run G, extracted core
   * - normal-mode trip, mean + 3 sigma, stretch
     - trip_normal_stretch
     - 1.11 (sf)
     - 1.12 (tt)
     - 1.45 (ff)
     - at most 1.5
     - kohm
     - run G, extracted core
   * - sense amplifier noise at the input, rms, estimate from .noise
     - noise bench, vn_total_uv
     - 564 (ss)
     - 847 (tt)
     - 1,232 (ff)
     -
     - uV
     - noise bench, schematic of hesfuse_sa
   * - model margin trip against the transistors, largest difference
     - model_trip
     - 2.55 (ff)
     - 2.55 (tt)
     - 9.08 (sf)
     - at most 10
     - percent
     - run G, model against extracted core
   * - failed checks of the sequencer testbench around the model
     - sequencer_bench
     -
     - 0 of 235
     -
     - 0
     - checks
     - run G, RTL in Icarus
   * - sequencer outputs unknown after reset
     - sequencer_reset
     -
     - 0
     -
     - 0
     - outputs
     - run G, RTL in Icarus
   * - resets in a pulse or a read that break the sequencer's holds
     - sequencer_reset_holds
     -
     - 0
     -
     - 0
     - resets
     - run G, RTL in Icarus
   * - worst setup or hold slack of the sequencer, 5% derate
     - sequencer_slack
     - 0.097 (hold, fast)
     -
     -
     - at least 0
     - ns
     - run G, routed netlist
   * - route violations of the sequencer
     - sequencer_route
     -
     - 0
     -
     - 0
     - violations
     - run G, routed netlist

Standby current and read energy are stated at the typical corner only. The corner
crossings record (Corner crossings, section What was run, commit ``72449e4``, extracted
core) measured up to 2.46 uA of idle current and 49.6 pJ a read at ff with high
resistance, 1.98 V and 105 C, which an integrator should budget for at the hot, fast end.
The same record found the intact-fuse peak highest at ss with low resistance and -40 C
(17.8 uA against 20), not at ff where its row is set.

.. image:: trip_normal.png
   :alt: normal-mode trip of run G against corner, nominal and mean + 3 sigma

.. image:: trip_margin.png
   :alt: margin-mode trip of run G against corner, nominal and mean +/- 3 sigma

.. image:: program_current.png
   :alt: program current of run G against temperature at every corner

The plots are written by ``measure/plots.py`` from a run's ``values.csv``, and each names
its run in its title::

    make plots VALUES=/path/to/build/signoff/hesfuse/spec/values.csv LABEL="run G, commit 84b7f3f"

Trip spread over mismatch
-------------------------

The trip distribution over mismatch comes from the model, 10,000 draws a corner with the
offset and ratio spreads of run G's trip samples (``make yield`` and ``make yield-plot``,
record in doc/yield.rst). No draw falls outside a limit. At sf the transistors' lowest
margin trip sits about 0.5 kohm below the model's, so the low tail there is the model's
and optimistic by that much.

.. image:: trip_yield.png
   :alt: model trip distributions over mismatch at the five corners

Sense amplifier noise
---------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
trip figures above contain no noise. The figures in this section are an estimate from
``.noise`` at fixed operating points. They come from ``benches/noise.sp`` on the schematic
of ``hesfuse_sa`` alone, run by ``make noise`` (``signoff sim benches/noise.toml noise
--corner tt``) and once at every corner with ``signoff sim benches/noise.toml noise -j 2
--out build/noise_corners``.

The bench first fires one amplifier in a transient, with 1 mV across inputs at 0.1 V and
the control edges 0.7 ns apart as ``hesfuse_ctrl`` makes them at tt. We take the
integration time t_int from the drain release to the moment the latch outputs start to
rise (0.1 V), when the latch PMOS begins to conduct. A longer window would give less noise,
so this choice errs high. The held gates are sampled at 0.1 V, but once the tail fires they
follow it through the pair's own capacitance, to 0.59 V at tt. For the ``.noise`` run a
second amplifier has its gates held at that level and its drains held at their level
halfway through the integration (0.62 V at tt), and its differential drain current is the
output. We hold the drains rather than look for the latch's metastable point, because until
the latch outputs move, the pair's current simply charges the drains, and every noise
current into them counts the same way. At the metastable point the gain would be the
latch's loop gain at one instant.

The input-referred noise is integrated from 1 Hz to 1/(2 t_int), the noise bandwidth of an
integration over t_int. At tt t_int is 0.31 ns, so the band reaches 1.64 GHz. The part
below 1 MHz, where the pair's flicker noise lies, adds less than 1% to the figure. When
the tail fires, the held difference shrinks to 0.37 of what was sampled (``gate_gain``),
because the pair's gate capacitance joins the 22 fF hold capacitor, so the noise at the
gates is divided by that share to refer it to SL and SLB (``vn_in_uv``).

What the hold nodes sample when the switches open is taken from a third amplifier in its
tracking state (switches closed, tail and drains reset), with ``.noise`` from SL and SLB to
the hold nodes over every frequency (``vn_hold_uv``). The 50 kohm series resistor's thermal
noise is 28.9 nV/rtHz at 25 C (the kit resistor alone in ``.noise``, equal to 4kTR at its
50.7 kohm). On the hold node it is band-limited by the hold capacitance, so it appears as
the kT/C of the node and not on top of it. The resistors' share of ``vn_hold_uv`` is
``vn_series_uv``. The kT/C of the 22 fF capacitor alone would be 612 uV across the pair.
The simulated figure corresponds to about 43 fF on each hold node, the capacitor with the
switch and the pair's gate. The total is the root sum of squares of ``vn_in_uv`` and
``vn_hold_uv``, and at 10 uA a bit line 1 mV moves the trip by 100 ohm.

.. list-table:: Sense amplifier noise, estimate from .noise, schematic, differential
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - t_int_ns
     - 0.31
     - 1.18
     - 0.12
     - 2.01
     - 0.21
   * - bandwidth_mhz, 1/(2 t_int)
     - 1,637
     - 424
     - 4,155
     - 248
     - 2,374
   * - gate_gain
     - 0.37
     - 0.37
     - 0.36
     - 0.34
     - 0.42
   * - vn_in_uv, the pair referred to SL and SLB
     - 725
     - 428
     - 1,117
     - 426
     - 886
   * - vn_hold_uv, sampled at isolation
     - 438
     - 367
     - 521
     - 399
     - 472
   * - vn_series_uv, the series resistors' share
     - 410
     - 342
     - 488
     - 372
     - 438
   * - vn_ktc_uv, 22 fF alone
     - 612
     - 541
     - 689
     - 541
     - 689
   * - vn_total_uv
     - 847
     - 564
     - 1,232
     - 584
     - 1,004
   * - trip_noise_ohm, vn_total_uv at 10 uA
     - 85
     - 56
     - 123
     - 58
     - 100

To check that the kit's poly resistors make noise in ``.noise``, the tracking run was
repeated on a copy of ``hesfuse_sa`` with both series resistors replaced by shorts (tt).
The noise density on the hold nodes at 1 MHz fell from 41.7 to 8.3 nV/rtHz, while the
sampled total moved only from 438 to 408 uV, since kT/C does not depend on the resistance
in front of the capacitor. The bench also stops before printing its figures if the lone
kit resistor is quieter than 4kTR.

As a rough guide, adding the noise in quadrature to the spread of the 3-sigma trip rows
of run G keeps every locked limit (normal trip mean + 3 sigma at most 1.54 kohm at ff,
margin trip mean - 3 sigma at least 6.53 kohm at sf), but the normal trip's 1.5 kohm stretch
would be missed at ff. This treats the noise of one read as independent of the worst-bit
statistic, which it is only roughly. Not included are the noise of the load mirrors on SL
and SLB, the latch's own noise after the integration, and the controller's slower edges at
the other corners (the bench uses the tt timing at every corner).

Program-and-verify sequencer
----------------------------

``hesfuse_sequencer`` writes one trim word into the macro and proves each bit with a margin
read, as described in the sequencer's own document (Program-and-verify sequencer). For each
bit, from 0 to 7, it makes a blank margin read, asks the program supply for FSOURCE, gives
one PGM pulse, withdraws FSOURCE and margin-reads the bit again. A miss gets one retry, and
a second miss flags the bit. A word with no retry takes about 2.08 ms.

The clock is 50 MHz. Every count keeps its rule with the clock up to 10% fast (55 MHz), and
a slower clock only lengthens each step. Reset (``rst_n``) is asserted asynchronously and
released synchronously, and must be held low for at least 8 clocks with the clock running.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 50 MHz clock
   * - ``rst_n``
     - input
     - reset, active low
   * - ``start``
     - input
     - synchronous to ``clk``. A rising edge in IDLE starts a word.
   * - ``word[7:0]``
     - input
     - the word to program, captured at the start
   * - ``busy``, ``done``
     - output
     - a word is under way, a word has ended
   * - ``fail[7:0]``
     - output
     - bits not proven, valid while ``done`` is high
   * - ``skipped[7:0]``
     - output
     - bits whose blank read found them already programmed to their value
   * - ``fault[1:0]``
     - output
     - supply fault that ended the word (0 for none)
   * - ``fsource_req``
     - output
     - request to the program supply's switch, high for 4.2 V
   * - ``fshi``
     - input
     - FSHI of the macro, asynchronous (two-flip-flop synchroniser)
   * - ``pgm``, ``rd``, ``saenb``, ``mrg``, ``a[2:0]``, ``din``
     - output
     - the macro's inputs, each straight from a flip-flop
   * - ``dout[7:0]``
     - input
     - DOUT of the macro

.. list-table:: Sequencer counts at 50 MHz
   :header-rows: 1

   * - Count
     - Clocks
     - Time
     - Rule
   * - ``SETTLE_RISE``
     - 560
     - 11.2 us
     - FSHI high this long before PGM rises
   * - ``PULSE_LENGTH``
     - 11,100
     - 222 us
     - PGM pulse of at least 200 us
   * - ``SETTLE_FALL``
     - 1,120
     - 22.4 us
     - FSHI low this long before a read
   * - ``FSHI_TIMEOUT``
     - 4,000
     - 80 us
     - a wait on FSHI that runs this long ends the word with a fault

The sequencer's counts rest on these figures for the program supply, which a supply used
with hesfuse must meet:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Program supply parameter
     - Value
   * - FSOURCE while ``fsource_req`` is high and settled, one cell programming
     - 4.2 V nominal, at least 3.99 V
   * - FSOURCE while ``fsource_req`` is low and settled
     - driven to within 10 mV of 0 V
   * - ``fsource_req`` rising to FSHI rising, and falling to FSHI falling
     - at most 20 us each
   * - FSHI rising to FSOURCE at least 3.99 V
     - at most 10 us
   * - FSHI falling to FSOURCE within 10 mV of 0 V
     - at most 20 us

In run G the sequencer's testbench ran 235 checks around the model with no failure, and
the reset test found no output unknown after reset and no reset that broke a hold. The flow
placed and routed it on sky130hd with no route violation, and its worst slack at the slow
and fast Liberty corners with a 5% derate was 0.097 ns (hold, fast).

Real-number model
-----------------

``model/hesfuse_model.sv`` is one SystemVerilog module, ``hesfuse_model``, with the
macro's pins (VDD, VSS, FSOURCE and IBIAS as ``real``). Each bit compares the settled
voltages of its two sense lines, each a load current with output conductance driving the
fuse, the read device and the reference or its bypass. The model checks every read and
program rule of the timing table, prints and counts each violation (``violations``), and
holds DOUT unknown after one until the next good read. A bench sets each fuse through
``r_true[8]`` and ``r_comp[8]`` and what a blow makes of it through ``r_blown_true[8]``
and ``r_blown_comp[8]``, and can read ``i_vdd``, ``t_access_ns``, ``e_read_pj`` and the
closed-form trips ``trip_normal_ohm(bit, side)`` and ``trip_margin_ohm(bit, din)``.

It runs in Icarus Verilog with ``-g2012``. For example, a testbench ``my_tb.sv`` at the
ss corner::

    iverilog -g2012 -o build/my_tb.vvp model/hesfuse_model.sv my_tb.sv
    vvp -n build/my_tb.vvp +hesfuse_params=build/signoff/hesfuse/spec/model/ss/hesfuse_params.txt

Without ``+hesfuse_params`` the model takes its typical values. The parameter file has one
``name value`` line a parameter, and ``#`` starts a comment. An unknown name or a line that
does not parse stops the simulation. The model bench of a sign-off run writes one such file
for each corner, ``hesfuse_params.txt`` in that corner's run folder
(``build/signoff/hesfuse/spec/model/CORNER/``), from block runs on the read path at that
corner. Its first line names the corner. The names are:

.. list-table::
   :header-rows: 1
   :widths: 34 50 16

   * - Name (b = 0 to 7)
     - Meaning
     - Typical
   * - ``i_load_t<b>``, ``i_load_c<b>``
     - load current at 0 V, true and complement side (A)
     - 10.0e-6
   * - ``g_load_t<b>``, ``g_load_c<b>``
     - fall of the load current with sense voltage (S)
     - 1.0e-7
   * - ``r_read_t<b>``, ``r_read_c<b>``
     - read device MR (ohm)
     - 200
   * - ``v_read_t<b>``, ``v_read_c<b>``
     - fuse drop at which MR's conductance would reach zero (V)
     - 1.0e6
   * - ``r_bypass_t<b>``, ``r_bypass_c<b>``
     - reference bypass switch (ohm)
     - 110
   * - ``r_ref_t<b>``, ``r_ref_c<b>``
     - margin reference (ohm)
     - 10.0e3
   * - ``v_offset<b>``
     - amplifier offset, a bit reads 1 when V(SL) - V(SLB) exceeds it (V)
     - 0
   * - ``t_ready_ns``, ``t_settle_ns``, ``t_sense_ns``
     - RD to precharge release, release to settled sense lines, SAENb to DOUT
     - 40, 14, 4.5
   * - ``i_read_a``, ``i_standby_a``
     - VDD current while RD is high and while idle
     - 120e-6, 7.4e-9
   * - ``fshi_above_v``
     - FSOURCE above VDD at which FSHI rises
     - 0.6

The model is compared with the transistors on the margin trip (row model_trip). At each
corner the model bench searches every bit's margin trip in both polarities in the model and
on the transistors of the read path, with the extracted core, and prints the largest
difference. In run G:

.. list-table:: Model against transistors, run G
   :header-rows: 1

   * - Corner
     - Model margin trip, kohm
     - Transistor margin trip, kohm
     - model_trip, largest difference
   * - tt
     - 9.90 to 10.08
     - 9.83
     - 2.55%
   * - ss
     - 10.76 to 10.94
     - 10.32
     - 6.04%
   * - ff
     - 8.95 to 9.15
     - 8.92
     - 2.55%
   * - sf
     - 8.20 to 8.41
     - 7.71
     - 9.08%
   * - fs
     - 11.72 to 11.87
     - 11.37
     - 4.37%

At ss and sf the word line is still rising when SAENb falls, and the
transistors trip below the model there (Real-number model and its bench, section Results).
