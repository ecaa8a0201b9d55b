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

One run of ``make crossings`` was made on the cells of commit ``72449e4`` (2026-12-24,
extracted core, every bench once, no mismatch). The core bench ran at each crossing too
(``core_read`` 0 at all seven). Every block worked at every crossing:

.. list-table:: Every bench once at each crossing
   :header-rows: 1

   * - Row (limit at the locked corners)
     - ss_hot
     - ff_low_supply
     - ff_cold
     - sf_hot
     - fs_cold
     - ff_rc_high
     - ss_rc_low
   * - macro.errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trip normal, kohm (2.5)
     - 0.27
     - 0.20
     - 0.17
     - 0.12
     - 0.16
     - 0.17
     - 0.20
   * - trip margin low and high, kohm (6 to 16)
     - 10.94, 11.34
     - 8.19, 9.46
     - 8.19, 8.80
     - 8.49, 8.80
     - 10.17, 10.55
     - 11.76, 12.19
     - 7.90, 8.19
   * - access time, ns (250)
     - 75.8
     - 51.2
     - 43.8
     - 56.4
     - 55.6
     - 62.5
     - 79.8
   * - shortest working t_SAE, ns (75)
     - 70.1
     - 46.9
     - 40.9
     - 51.2
     - 49.5
     - 59.8
     - 52.9
   * - intact-fuse peak, uA (20)
     - 11.8
     - 12.2
     - 14.8
     - 11.5
     - 14.9
     - 15.6
     - 17.8
   * - RWL low to RD fall, ns (-10)
     - -2.7
     - 8.0
     - 24.7
     - 8.1
     - 18.2
     - 9.1
     - 18.5
   * - program current, mA (25)
     - 29.4
     - 30.4
     - 34.0
     - 30.3
     - 33.4
     - 30.4
     - 33.4
   * - unselected fuse current, uA (10)
     - 0.55
     - 0.77
     - 1.02
     - 0.61
     - 0.82
     - 0.60
     - 1.03
   * - standby current, nA (100 at tt)
     - 57.0
     - 1,317
     - 2.9
     - 94.5
     - 1.6
     - 2,460
     - 1.2
   * - read energy, pJ (40 at tt)
     - 29.0
     - 32.9
     - 44.8
     - 29.6
     - 28.8
     - 49.6
     - 26.4
   * - start-up fuse current, uA (10)
     - 0.58
     - 0.66
     - 0.83
     - 0.61
     - 0.55
     - 0.65
     - 0.81
   * - start-up VPP error, mV (50)
     - 0.06
     - 0.19
     - 0.03
     - 0.74
     - 0.0001
     - 0.19
     - 0.01

Every row that holds at the locked corners holds at the crossings. Standby current and
read energy are stated at the typical corner only: hot and fast the leakage reaches
2.5 uA, and at 1.98 V a read takes up to 50 pJ, so the datasheet must give their maximum
over the corners as well. The intact-fuse peak is highest at ss with low resistance and
cold (17.8 uA), not at ff where its row is set; the reason was not traced. RWL falls below 0.5 V only 2.7 ns after RD at
ss_hot, which the row ``mode_hold_cover`` in ``signoff/hesfuse.toml`` keeps (ss and fs,
105 C), since the hold of MRG and DIN is 10 ns.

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
