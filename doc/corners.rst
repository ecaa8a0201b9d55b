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
and the read energy with IBIAS. ``make bias-range`` runs the fusepeak and trip benches with
the bench's reference current at 0.8 and 1.2 uA (20% either side of the datasheet's 1 uA) at
ff and ss, and the trip bench with 16 samples at ff and 0.8 uA. It was run on the cells of
commit ``2ea8338`` (2026-12-24, extracted core, read end on the drain release and the new
channel order of the core); the access bench was run at both ends on ``468f2d6`` (no device
bypass, same cells), and the power, start-up and macro benches on ``2ea8338`` with
``signoff sim signoff/hesfuse.toml power startup macro access --corner ff,ss --at
ibias_ref=0.8u,1.2u --samples 0`` and power at tt. The program bench has no IBIAS.

.. list-table:: Nominal figures at both ends of the IBIAS range
   :header-rows: 1

   * - Figure
     - ff, 0.8 uA
     - ff, 1.2 uA
     - ss, 0.8 uA
     - ss, 1.2 uA
     - Limit
   * - trip.normal_kohm
     - 0.17
     - 0.15
     - 0.13
     - 0.12
     - at most 2.5
   * - trip.margin_min_kohm, margin_max_kohm
     - 8.80, 9.13
     - 8.80, 9.13
     - 10.17, 10.55
     - 9.81, 10.17
     - 6 to 16
   * - fusepeak.i_unblown_ua, -40 / 105 C
     - 14.6 / 14.5
     - 18.5 / 18.4
     - 10.1 / 11.0
     - 14.9 / 14.2
     - at most 20
   * - fusepeak.rwl_lead_ns, -40 / 105 C
     - 22.9 / 7.0
     - 24.1 / 8.8
     - 14.2 / -6.8
     - 15.6 / -4.4
     - at least -10 (mode_hold_cover)
   * - access.t_sae_min_ns, -40 / 105 C
     - 40.9 / 46.0
     - 43.4 / 46.9
     - 58.9 / 74.4
     - 58.0 / 65.8
     - at most 75 (sense_edge)
   * - access.t_access_ns, worst
     - 48.8
     - 49.7
     - 80.0
     - 71.4
     - at most 250
   * - macro.errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup.i_fuse_peak_ua, vpp_error_mv, worst
     - 0.83, 0.19
     - 0.68, 0.19
     - 0.58, 0.06
     - 0.63, 0.06
     - 10, 50

With 16 samples at ff and 0.8 uA, the normal trip's mean + 3 sigma is 1.78 kohm (2.5 kohm
limit, above the 1.5 kohm goal), the margin trip's mean - 3 sigma 7.19 kohm and mean +
3 sigma 10.78 kohm. At tt the read energy is 33.3 pJ at 0.8 uA and 40.1 pJ at 1.2 uA, which
is above the 40 pJ that the specification sets at the nominal 1 uA; standby stays at
7.3 nA. Every row therefore holds for IBIAS from 0.8 to 1.2 uA except the read energy,
which holds up to about 1.19 uA. At ff and ss the power bench gave 46.8 to 54.6 pJ and
2.46 uA standby at ff, 105 C (rows set at tt only, recorded as figures).
