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
     - not built yet (pending)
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
     - not built yet (the sequencer, pending)
   * - 14
     - The only functional pattern, 0xA5, reads the same with DOUT reversed, A[0] and
       A[2] swapped or A[1] inverted.
     - high
     - The macro bench makes both margin reads after every program pulse and checks all
       eight bits: programmed bits return their data and blank bits the inverse of DIN.
     - macro bench
