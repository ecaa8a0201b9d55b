Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and the kit's model files and by hand calculation. Each finding below
gives the case that failed on paper, how much it mattered, what the design does about
it, and the bench or test that shows the fix. A second reading of the plan added the
cases at the end.

Severity: *high* breaks a binding row or the function at some corner, *medium* costs
margin or makes a row unable to fail, *low* is cost or bookkeeping.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff, 1.98 V, 105 C the StrongARM tail node jumps about 0.9 V when it fires and
       puts some 40 fC through each input gate onto SL. Through the intact side (bypass,
       MR and 100 ohm) that is 40 to 130 uA in the fuse, against 20 uA.
     - high
     - ``hesfuse_sa`` samples SL and SLB through 50 kohm resistors and isolation
       switches onto matched 22 fF hold capacitors. The switches open on the SAEB fall
       and the tail fires about six gate delays later, so the kickback stays on the held
       nodes and the switch charge reaches SL at about 1 uA.
     - fusepeak bench at ff, -40 and 105 C, 20 ps steps across both SAENb edges
   * - 2
     - In a margin read the kickback lands on SLB behind the reference (10 to 30 fF) and
       on SL with BL and FN (135 to 170 fF), so the two sides move by different amounts
       and the margin trip moves to 18 to 40 kohm.
     - high
     - The isolation of finding 1.
     - trip bench, both margin polarities, every corner
   * - 3
     - Loads switched off on the SAENb fall race the amplifier: at ss, -40 C a 2.5 kohm
       SL decays in about 0.3 ns.
     - high
     - ``hesfuse_ctrl`` turns the loads off, raises PRE and drops RWL at least four
       gates and two slow stages after the gated sense edge that opens the isolation
       switches. PRE and LDENB have edges of 6 ns or more, because a fast edge couples
       onto the bit lines (see the design failures).
     - trip bench at ss and ff
   * - 4
     - A 1 to 2 ns RWL edge moves 24 to 48 fC of MR gate charge through each intact fuse,
       12 to 48 uA.
     - high
     - RWL is driven by a long-channel stage with edges of 27 to 37 ns at ff. It rises
       while PRE still holds BL and BLB at VSS and falls after PRE is back. In a margin
       read the reference bypass closes again only once RWL is below about 0.5 V.
     - fusepeak bench across both RWL edges
   * - 5
     - At ss, 1.62 V, -40 C the bias takes 80 to 90 ns to settle within 2%, so an 80 ns
       t_SAE would fire on ramping loads.
     - high
     - ``hesfuse_bias`` has a start-up boost that cannot undershoot, the loads are
       enabled while PRE holds, and PRE is released by BRDY, a delay that tracks the
       bias. t_SAE is set from the access bench at the worst corner with 20% margin.
     - access bench (it also prints VBP's error at PRE release), power bench at tt
   * - 6
     - With SAENb fixed, the access bench measured its own stimulus and could not fail.
     - medium
     - The access bench steps t_SAE down with blown fuses at 2.5 and 50 kohm in both
       polarities and reports RD to the last DOUT edge at the shortest t_SAE that reads
       every bit right. Every output latch starts at the wrong value.
     - access bench
   * - 7
     - With FSOURCE up first, a clamp on PD alone lets go before the shifter input can
       flip its latch, so PD sits at VPP for 50 to 150 ns and a fuse blows.
     - high
     - The VDD-absent clamp in ``hesfuse_pddrv`` forces both nodes of each shifter latch
       and lets go only above the VDD at which the input can flip the latch.
     - startup bench, both ramp orders, every latch started in its PD-high state
   * - 8
     - A read with FSOURCE at 4.2 V opens MR with 4.2 V across it: about 2 mA through
       every intact fuse and stale DOUT.
     - high
     - ``hesfuse_vppsw`` flags FSOURCE above VDD (FSHI). ``hesfuse_ctrl`` then keeps
       RWL, the loads and the bias off and never fires the amplifiers, so DOUT keeps
       its value. There is no FSOURCE pull-down. FSHI is also a macro pin.
     - macro bench, last case: RD and PGM high at FSOURCE 4.2 V
   * - 9
     - The trip search on the whole macro would have cost about 15,750 CPU-s of the
       14,400 that CI has.
     - medium
     - The trip bench runs the read path alone and searches all eight bits in parallel
       inside one ngspice run, 36 reads in all.
     - CI wall time printed by ``.ci/run``
   * - 10
     - The skewed corners were named the wrong way round, so slow NMOS at 1.62 V was
       never run and high resistance only met cold.
     - medium
     - fs is slow NMOS, 1.62 V, 105 C with high resistance and sf is fast NMOS, 1.62 V,
       -40 C with low resistance. Access, program and start-up also run at -40 and
       105 C at every corner.
     - the corner table
   * - 11
     - A model row on the nominal normal trip would measure the search step, not the
       model.
     - low
     - The model is compared on the margin-mode trip.
     - model bench (model_trip, with the model's normal trip printed beside it)
   * - 12
     - A 28 mA step into 2 ohm of source moves FSOURCE by about 60 mV in under 1 ns,
       which pushes 9 to 10 uA through each unselected FN capacitance.
     - high
     - PD and PDB edges are slew-limited to 5 ns or more.
     - program bench, unselected peak with 20 ps steps across the PD edges
   * - 13
     - A verify read after a failed blow can see stale DOUT equal to the expected bit if
       FSOURCE has not yet dropped, because a blocked read keeps DOUT.
     - high
     - FSHI is brought out as a pin. The sequencer must see FSHI low before each verify
       read and flag a failure when it does not drop within its time-out.
     - sequencer bench: FSHI stuck high (time-out), slow FSOURCE fall
   * - 14
     - The only functional pattern, 0xA5, reads the same with DOUT reversed, A[0] and
       A[2] swapped or A[1] inverted.
     - high
     - The macro bench makes both margin reads after every program pulse and checks all
       eight bits: programmed bits return their data and blank bits the inverse of DIN.
     - macro bench

Review of the first release and of the plan for the next two
------------------------------------------------------------

The landed first release was read again with its waveforms and CI run, and the plan for
the drawn core, the model and the sequencer was read for faults between the parts. Rows 21,
22 and 24 belong to the model and the sequencer, which the third release built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - CI took about 21,000 CPU-s on 8 cores, while a 2-core CI machine stops at 14,400,
       and extraction adds to every read.
     - high
     - The amplifier timing is one copy in ``hesfuse_ctrl``, the program select is its
       own cell, the read benches run on the read path, a trip run parses once, every
       operating point starts with gmin stepping, and a trip read ends once every
       amplifier has decided. The split is 3,400 CPU-s for the trip bench, 3,000 for the
       other macro benches and 400 for the drawn core, and ``.ci/run`` prints each
       bench's run time. Still open on this machine: see the CPU figures in the README.
     - CPU-s printed by ``.ci/run``
   * - 16
     - The normal trip's mean plus 3 sigma was 2.41 kohm at ff against 2.5, with an offset
       sigma near 5 mV, twice the input pair's share.
     - high
     - The offset was broken down by device group (``doc/offset.rst``). The latch PMOS was
       the largest term, so the latch PMOS is 9.2 um2, the input pair 16 um2 and the set
       and clear inverters wider.
     - trip rows at every corner; ``make bias-range``
   * - 17
     - Read energy was 38.2 pJ at tt against 40.
     - medium
     - The loads turn on at the end of the bias boost, the ready ramp is 8 ns and the
       datasheet t_SAE is 90 ns. Still open against the 32 pJ goal: 37.8 pJ with the
       faster latch and the low-threshold mirror. The one change that reached 31.5 pJ
       raised the intact-fuse peak to 19.2 uA and was not taken.
     - read_energy
   * - 18
     - MRG and DIN had no setup or hold, and a bench moved them while RWL was falling.
     - medium
     - ``hesfuse_timing.inc`` gives t_mode_setup, t_mode_hold and t_rd_low. The fusepeak
       bench moves MRG and DIN exactly t_mode_setup before RD, the macro bench exactly
       t_mode_hold after RD with RD low for exactly t_rd_low.
     - fusepeak and macro benches; fusepeak prints how long RWL is low before RD falls
   * - 19
     - The intact-fuse peak follows IBIAS: about 16.9 uA at ff with IBIAS 20% high.
     - medium
     - The IBIAS range is recorded with fusepeak and trip at both ends.
     - ``make bias-range``
   * - 20
     - The margin trip's mean minus 3 sigma was 6.87 kohm at sf (6.30 with another draw).
     - medium
     - The load mirror is a low-threshold 1.5/2 with its bias diode and ramp copies
       (6.67 kohm at sf). Still open: the rest of the spread is the amplifier offset of
       2.5 to 3 mV (``doc/offset.rst``).
     - trip_margin rows; ``make mismatch``
   * - 21
     - FSHI falls with FSOURCE still at 2 to 2.8 V, so a verify read started on FSHI alone
       can keep a stale DOUT.
     - high
     - The sequencer counts the program supply's settling time after FSHI changes, and
       reads each bit blank before its first pulse (row 32).
     - sequencer bench: slow FSOURCE fall held near 1 V after FSHI falls, with a stale
       DOUT equal to the expected bit
   * - 22
     - Nothing checks the sequencer's read timing against the macro's.
     - medium
     - The model checks every rule of the timing include.
     - model testbench (every rule one step past and exactly at its minimum); sequencer
       bench, one case a rule at its minimum
   * - 23
     - 60 CPU-s a trip run does not fit the CI budget.
     - medium
     - As row 15.
     - CPU-s printed by ``.ci/run``
   * - 24
     - A model fault in a drawn cell cannot be caught, since extraction ignores its
       schematic.
     - medium
     - The model fault goes in a block still simulated from its schematic.
     - model fault in hesfuse_ctrl (reference select copied), caught by model_trip
   * - 25
     - The energy budget counted 60 ns of load current where the loads ran 100 ns.
     - low
     - As row 17.
     - read_energy

Review of the shared sense timing and the new trip search
---------------------------------------------------------

Moving the amplifier timing into ``hesfuse_ctrl`` changed the architecture, so the change
was read again by a reviewer with no part in it, with short simulations on copies. The
ordering of the shared lines held at every corner (SATRACK leads SARESET by 0.57 to
1.0 ns, SADRAIN follows by 0.6 to 1.1 ns).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With DOUT taken 12 ns after SAENb, an amplifier at ss with 1 mV across it had not
       decided, so the read counted as the latch's start value and the trips moved by
       some 130 ohm.
     - high
     - The trip bench takes DOUT as RD falls.
     - trip bench, nominal trips of both polarities at ss and sf
   * - 27
     - Loads turned on with PRE's release pulled VBP down by 50 to 70 mV as PRE let go
       (4.8% at ff).
     - medium
     - The loads turn on at LRDY, the end of the boost, ahead of the ready ramp.
     - access bench, ``vbp_error_pct``
   * - 28
     - The trip figures were grid points of the search, so a trip up to 2% past a limit
       could be reported inside it.
     - medium
     - Each figure takes the bracket end on the side of its row's limit.
     - ``tests/test_trip.py``, trips just past each limit
   * - 29
     - MRG and DIN cases at the datasheet minimum could not fail, since RWL is low before
       RD falls.
     - low
     - The hold is 0 ns after RD falls, and the fusepeak bench prints how long before RD
       falls RWL is below 0.5 V.
     - fusepeak bench, ``rwl_lead_ns``

Reading the sign-off run of the drawn core
------------------------------------------

The records and waveforms of the clean-clone run of commit ``482e773`` were read bit by
bit where a sample stood out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At sf and ss, -40 C the latch PMOS (9.2/1) and NMOS could not both conduct at
       1.62 V, so the outputs stalled near 0.4 V and took 26 ns to decide 8 mV. Near its
       trip an amplifier missed the read.
     - high
     - The latch PMOS is 9.2/0.15, the tail 8/0.2 and the hold capacitors 22 fF: a 1 mV
       read at sf decides in about 8 ns.
     - trip rows at every corner; access bench, ``t_sae_min_ns``
   * - 31
     - In one sf sample every margin read started from an operating point with the
       control logic near mid-rail, so all eight bits leaned one way and the margin trips
       of the two polarities came out 4 kohm apart.
     - medium
     - The trip bench sets gmin to 1e-11 S and counts the reads that did not start idle,
       and a run with any fails.
     - trip bench ``idle`` record; ``tests/test_trip.py``


Review of the sequencer's state machine
---------------------------------------

The sequencer's document was read by a reviewer who had no part in the design and worked
its cases by hand, without simulation. Each finding was fixed in the document and then in
the RTL, and each has a case in the sequencer bench or the reset test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A supply that stops near 1 V after FSHI falls is invisible to FSHI, and a verify
       read then sees a stale DOUT that can equal the expected bit (bit 1 of 0xA5 after
       bit 0's read). The document claimed that a stale DOUT could not pass.
     - high
     - The datasheet gives the supply's settling time after FSHI falls (within 10 mV of
       0 V in 20 us), which the fall wait counts. Before a bit's first pulse a blank
       margin read with DIN at its value must read the inverse of DIN, so DOUT[A] holds
       that before each pulse. A bit whose blank read gives DIN is set in ``skipped`` and
       not pulsed. The claim now covers reads that leave DOUT alone, and a supply that
       misses its own settling time is named as what the sequencer cannot see.
     - seq_bench: slow fall held near 1 V with stale DOUT (two cases), bits already
       programmed, and the check at every PGM rise that DOUT[A] is the inverse of DIN
   * - 33
     - A reset in PULSE, PROGRAM_HOLD or a read drops A, DIN and MRG with PGM or RD, which
       breaks the 100 ns program hold and the 10 ns mode hold.
     - high
     - ``rst_n`` clears PGM and the request and ends RD and SAENb at once. A, DIN and MRG
       are cleared by a six-stage shift register of ``rst_n`` on the clock, at least
       6 clocks later. The bit under way is then in an unknown state.
     - seq_reset: resets in the pulse (0.5 ns before a clock edge at 55 MHz, 109.6 ns
       hold), in blank and verify reads, before RD rises and in PROGRAM_HOLD
   * - 34
     - With FSHI high at the start (stuck, or still high after a fault or a reset), the
       rise wait's run counts at once and a pulse is given without a working supply.
     - high
     - The rise wait counts only after it has seen FSHI low, else it times out with
       ``fault`` = 1. A word now also starts with a wait for FSHI low and settled, which
       bit 0's blank read needs, and which times out with ``fault`` = 1 too.
     - seq_bench: FSHI stuck high, FSHI sticks high before the request
   * - 35
     - The read's FSHI mark was never cleared, so after one FSHI glitch in a read every
       later word ended with ``fault`` = 3 at its first check.
     - medium
     - The mark is cleared on entry to READ_SETUP.
     - seq_bench: FSHI glitch in a verify read, and the clean case after it
   * - 36
     - The document gave each count as at least 1.1 times its rule, which leaves no
       margin at a clock 10% fast (PULSE of 11,000 clocks is 200.0 us there).
     - low
     - Each state lasts exactly its count, and the counts are PULSE 11,100 and settling
       560 and 1,120 clocks. The table gives each at 50 and at 55 MHz.
     - seq_bench: timing rules at their minimum (t_PGM 201.8 us, FSHI rise to PGM rise
       10.2 us, FSHI fall to RD rise 20.45 us)
   * - 37
     - The retry was said to mend a partly blown fuse, which a second pulse does not.
     - low
     - The retry covers a pulse that did not start a blow. A fuse that blows only to
       5 kohm misses both margin reads and is flagged.
     - seq_bench: fuse that never blows (bit 7 passes on its retry), fuses that blow
       only to 5 kohm
   * - 38
     - MRG changed one clock (20 ns) and DIN two clocks after RD fell, against the 10 ns
       mode hold.
     - low
     - MRG falls 2 clocks and DIN changes 3 clocks after RD falls.
     - seq_bench: timing rules at their minimum (t_mode,hold 36.4 ns)
   * - 39
     - The document did not say whether ``start`` and ``word`` are synchronous to
       ``clk``.
     - low
     - Both are synchronous to ``clk`` and have no synchroniser, which the port table
       states. The flow times them as synchronous inputs.
     - seq_flow (input delays on ``start`` and ``word``); seq_bench drives them on the
       falling clock edge

Review of the late read end and the core's channel order
--------------------------------------------------------

Two late changes were read by a reviewer who had no part in them: the read end (loads, PRE,
RWL, bias) taken from the amplifiers' drain release instead of the switch edge, and SL and
SLB moved beside the amplifier controls in channel C3 of the drawn core. The reviewer worked
the edges through the netlists and the extraction by hand and ran the power, fusepeak and
trip benches at single corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - sf nominal: every bit now trips at 7.62 to 7.90 kohm in a margin read against
       8.19 to 8.49 before. The bias turns off eight gates after the drain release and its
       VBP pull-up stops the mirrors within about 1 ns, still inside the 3 ns in which an
       amplifier near its trip regenerates, so the read end has moved rather than left.
       Projected on the old spread, mean - 3 sigma would fall to about 6.0 kohm.
     - high
     - Run before landing: the trip bench at sf with 16 samples gave mean - 3 sigma
       6.56 kohm (6.43 before) and a normal trip of 1.11 kohm at mean + 3 sigma (1.33
       before; 1.54 with the old read end and the new channel order). The read end stays on
       the drain release; a slower bias turn-off was not tried.
     - trip bench at sf, 16 samples; model bench at sf
   * - 41
     - ff: the intact-fuse peak is 16.5 uA at 1 uA IBIAS and 18.5 uA at 1.2 uA, above the
       plan's 15 uA budget (limit 20), because the loads now carry their full current
       when the amplifier fires. The decision edges still reach slin outside the switch
       (hold to slin 0.78 fF, x to slin 0.42 fF, clear to slin 0.41 fF) and bleed
       through the 50 kohm resistor into SL.
     - medium
     - Not mended. The row and the IBIAS range (0.8 to 1.2 uA) hold. Shielding slin with
       VSS in channel C4 was not tried.
     - fusepeak bench at ff, -40 and 105 C; make bias-range
   * - 42
     - In channel C3 the new order puts the twisted clear/set crossing beside the moving
       control tracks: SATRACK couples 1.03 fF to clear and 0.99 fF to set, SADRAIN 0.30
       and 0.26 fF, a systematic push of some tens of uV at the input when the drains are
       released. The layout comment claimed the controls reach both sides alike.
     - low
     - The comment now says only that they reach SL and SLB alike. A VSS track between the
       controls and clear/set was not drawn.
     - core bench; the trip bench's normal trip at every corner
   * - 43
     - The datasheet and the timing include still said that RWL is above 0.5 V for 3 ns
       after RD falls at ss, 105 C. It is about 6 ns now, 7 ns with IBIAS at 0.8 uA.
     - low
     - Both updated.
     - fusepeak bench, rwl_lead_ns (row mode_hold_cover)
   * - 44
     - A read whose SAENb never falls ends only with RD. At ss, 105 C RWL then takes about
       48 ns to fall below 0.5 V, which the 10 ns MRG and DIN hold does not cover. This was
       so before the change too. The sequencer always fires and holds MRG and DIN for 40 ns.
     - low
     - The datasheet says that every read must fire, and that MRG and DIN must be held
       50 ns after RD for one that does not.
     - sequencer bench (every read fires); datasheet read timing
   * - 45
     - The sense edge is fixed at the pin for the worst corner. A typical read pays for the
       loads until SAENb falls (35.9 pJ at tt), and at ss and sf the word line and the
       margin-mode lines are still moving when SAENb falls (SL - SLB 19.7 mV at 100 ns
       against 15.2 mV settled at sf).
     - medium
     - A sampled read was built and met its own settle, access, energy and peak figures, but
       its trip bench decided on trapezoidal ringing of the floating held gates, and with gear
       integration a trip run costs more than the CI budget allows. Not taken (design
       failures, Sampled read). The fixed sense edge stays.
     - design failures, Sampled read
   * - 46
     - The model bench's transistor search ended on a 5% bracket, which alone moves
       model.trip_error_pct by 2.5%.
     - low
     - Nine reads a polarity from 50 ohm to 50 kohm, a 1.36% bracket, printed as
       model.search_resolution_pct beside the error.
     - model bench, row model_trip
   * - 47
     - The read timing stood in three places (the timing include, the model's limits, the
       sequencer's counts), which could drift apart.
     - medium
     - benches/make_timing.py writes the model's limits and the sequencer's clock counts from
       the timing include, and a test fails when the committed files differ from it.
     - tests/test_timing.py; make model-test; sequencer bench
   * - 48
     - A read whose SAENb never falls ends only with RD, and the read path then needs up to
       91.8 ns to be back at idle (RWL below 0.1 V, ss, 105 C, IBIAS 0.8 uA), against a
       t_RD,low of 100 ns.
     - medium
     - t_RD,low is 110 ns, 1.2 times that recovery. Fired reads recover within 45 ns.
     - recovery bench (make recovery); macro bench reads at exactly t_RD,low
   * - 49
     - The datasheet bounded no IBIAS pin capacitance (100 fF fails the peak and energy rows)
       and said the 10 ns hold covers RWL's fall, true only for programmed words.
     - medium
     - Datasheet and README state both limits.
     - no bench
