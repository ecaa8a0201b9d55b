Corner crossings
================

The locked corners pair slow transistors with cold and fast with hot, and low resistance
with cold and high with hot. The ranges also allow the crossings below, which no locked
row runs. ``make crossings`` runs every bench's shortest case once at each of them, from
``benches/crossings.toml``, and prints each bench's figures. Nothing there gates CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - res, cap
   * - ss_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_low_supply
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - sf_hot
     - sf
     - 1.62 V
     - 105 C
     - low
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - high
   * - ff_rc_high
     - ff
     - 1.98 V
     - 105 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low

What was run
------------

One run of ``make crossings`` was started on commit ``9a9f94b`` on 2026-12-23 and stopped
after its first crossing, ss_hot, because the sense amplifier was changed again. Its
figures come from the schematic blocks with the extracted core of that commit, whose input
pair was 32 um2 a device (16 um2 in the present cells):

.. list-table:: ss_hot, every bench once
   :header-rows: 1

   * - Figure
     - Value
     - Limit of the row at the locked corners
   * - macro.errors
     - 0
     - 0
   * - trip.normal_kohm, margin_min_kohm, margin_max_kohm (nominal)
     - 0.26, 10.94, 11.76 kohm
     - 2.5, 6 to 16
   * - access.t_access_ns
     - 87.4 ns
     - 250
   * - fusepeak.i_unblown_ua
     - 11.8 uA
     - 20
   * - fusepeak.rwl_lead_ns
     - -2.9 ns
     - (see below)
   * - program.i_selected_ma, i_unselected_ua
     - 29.4 mA, 0.55 uA
     - 25, 10
   * - power.i_standby_na, e_read_pj
     - 58.1 nA, 31.6 pJ
     - 100, 40 (at tt)
   * - startup.i_fuse_peak_ua, vpp_error_mv
     - 0.58 uA, 0.057 mV
     - 10, 50

Every block worked there and met every limit, with one exception that the limits do not
cover. RWL fell below 0.5 V only 2.9 ns after RD fell, while the datasheet then allowed MRG
and DIN to change as RD fell. A change while RWL is up moves a bypass with the read device
still on. The hold is now 10 ns, and the row ``mode_hold_cover`` in
``signoff/hesfuse.toml`` keeps the case: ``fusepeak.rwl_lead_ns`` at least -10 ns at ss and
fs, 105 C.

Not run
-------

The other six crossings, and the core bench at every crossing, were not run on any
version of the design. They stay on signoff/pending until they are.
