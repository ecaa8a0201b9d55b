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

IBIAS range
-----------

The loads mirror IBIAS, so the trip resistance moves as 1/IBIAS and the intact-fuse peak
with IBIAS. ``make bias-range`` runs the fusepeak and trip benches with the bench's
reference current at 0.8 and 1.2 uA (20% either side of the datasheet's 1 uA) at ff and
ss, and the trip bench with 16 samples at ff and 0.8 uA. One run was made on the cells of
commit ``72449e4`` (2026-12-24, extracted core):

.. list-table:: Nominal figures at both ends of the IBIAS range
   :header-rows: 1

   * - Figure
     - ff, 0.8 uA
     - ff, 1.2 uA
     - ss, 0.8 uA
     - ss, 1.2 uA
     - Limit
   * - trip.normal_kohm
     - 0.23
     - 0.19
     - 0.19
     - 0.17
     - at most 2.5
   * - trip.margin_min_kohm, margin_max_kohm
     - 8.80, 9.46
     - 8.80, 9.13
     - 9.81, 10.17
     - 9.46, 9.81
     - 6 to 16
   * - fusepeak.i_unblown_ua, -40 / 105 C
     - 12.8 / 13.2
     - 16.8 / 17.2
     - 10.1 / 10.1
     - 14.9 / 13.3
     - at most 20
   * - fusepeak.rwl_lead_ns, -40 / 105 C
     - 24.2 / 8.5
     - 25.3 / 10.3
     - 17.2 / -3.8
     - 18.5 / -1.4
     - at least -10 (mode_hold_cover)

With 16 samples at ff and 0.8 uA, the normal trip's mean + 3 sigma is 1.61 kohm (2.5 kohm
limit, above the 1.5 kohm goal), the margin trip's mean - 3 sigma 7.26 kohm and mean +
3 sigma 10.69 kohm. The access bench was run at both ends at ss and fs, where the sense edge is
slowest. The shortest working t_SAE is 74.4 ns at ss, 105 C and 0.8 uA (75 ns goal, 90 ns
datasheet t_SAE) and 65.8 ns there at 1.2 uA, and the access time is at most 79.9 ns. The
trip, fuse-current, access and sense-edge rows therefore hold for IBIAS from 0.8 to
1.2 uA. The power, program, start-up and macro benches were not run at the ends of the
range.
