Real-number model and its bench
===============================

The model (model/hesfuse_model.sv) gives the macro's DOUT in every read mode from one
resistance a fuse, with each bit's normal and margin trip, the access time and the read
current. Each side of a bit is a load current source with output conductance driving its
path, so its settled sense voltage is

.. math::

   V = \frac{I_\mathrm{load} R_\mathrm{path}}{1 + G_\mathrm{load} R_\mathrm{path}}, \qquad
   R_\mathrm{path} = R_\mathrm{fuse} + \frac{R_\mathrm{read}}{1 - I R_\mathrm{fuse} / V_\mathrm{read}}
   + (R_\mathrm{ref} \text{ or } R_\mathrm{bypass})

and a bit reads 1 when V(SL) - V(SLB) exceeds the amplifier's offset. The read device is a
5 V NMOS in triode whose gate is the word line. Its source sits on the fuse, so its
conductance falls as the fuse's drop rises, and V_read is the drop at which it would reach
zero. At ss and sf, -40 C, the word line is still rising when SAENb falls (1.50 V of 1.62 at
ss), and the read device is taken at that level. In a margin read with
DIN = 1 the reference is in the complement side's path, with DIN = 0 in the true side's. The
trip functions invert the same equations for the searched fuse. The model also checks
every rule of the datasheet timing and holds DOUT unknown after a violation, which it counts.
Its read timing is not written in the model. It comes from benches/hesfuse_timing_model.svh,
which benches/make_timing.py (``make decks``) writes from the datasheet timing that the
benches read, so the model and the benches cannot drift apart.

Parameters
----------

The model bench (benches/model_bench.py, bench ``model``) makes the parameters at the corner
it runs and writes them to hesfuse_params.txt in its run folder, which the model reads with
``+hesfuse_params=FILE``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - ``i_load``, ``g_load`` per side
     - operating points of bias, column pairs and fuse row, with the load, precharge, bypass
       and word-line controls set by the bench as the control block sets them in a read:
       the current is the fuse's voltage over its resistance at 10 and 40 kohm
   * - ``r_read``, ``v_read``, ``r_bypass``, ``r_ref`` per side
     - the same operating points, with RWL at its level when SAENb falls in the read with
       blown fuses: the drop across each over the side's current, the read device with the
       side blown (10 kohm) and intact (100 ohm), the reference with a 10 kohm fuse on the
       other side
   * - ``v_offset`` per bit
     - a normal read with both fuses at 100 ohm on the read path: what the hold nodes carry
       when the tail fires against what the sense lines show
   * - ``t_ready_ns``, ``t_settle_ns``, ``t_sense_ns``, ``i_read_a``, ``i_standby_a``
     - a normal read with every true fuse at 50 kohm: RD to the precharge release, the
       release to the sense lines within 2%, SAENb to DOUT, the mean supply current from
       RD's rise over the read, and the current of the idle operating point

The bench then runs the model in Icarus (model/hesfuse_trip_tb.sv) for every bit's margin
trip in both polarities, checks each against two model reads at 0.95 and 1.05 of it, and
searches the same trips on the transistors of the read path (the reads run first, since
the operating points take the word line's level from them). The search bisects on a log
scale with 9 reads a polarity from 50 ohm to 50 kohm, which leaves a last bracket of 1.36%,
and takes the bracket's geometric middle as the trip. Up to half the bracket (0.7%) of each
difference can therefore be the search's own. The range reaches well below the twin's
100 ohm, because a margin read that has lost its reference trips near 100 ohm and must
still trip inside the range (see The model fault below).

The bench prints the largest difference in percent as ``model.trip_error_pct``, the widest
last bracket of the transistor search as ``model.search_resolution_pct``, and the model's
trips, the transistor trips and the model's normal trip beside them. Run G's search had 7
reads a polarity from 100 ohm to 50 kohm and a 5.0% bracket. The two more reads a polarity
took the tt and sf runs below from 73 to 84 s of wall time, run side by side on two cores
of a shared machine.

Results
-------

Run G, the whole ``.ci/run`` on a clean clone of commit 84b7f3f (model figures from the
model, transistor figures from the schematic blocks with the extracted hesfuse_colpair); the
same figures came from ``signoff sim signoff/hesfuse.toml model --corner tt,ss,ff,sf,fs`` on
the same cells at commit 2ea8338:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model margin trip, kohm
     - Transistor margin trip, kohm
     - Largest difference
     - Model normal trip, kohm
   * - tt
     - 9.90 to 10.08
     - 9.83
     - 2.6%
     - 0.19
   * - ss
     - 10.76 to 10.94
     - 10.32
     - 6.0%
     - 0.19
   * - ff
     - 8.95 to 9.15
     - 8.92
     - 2.6%
     - 0.20
   * - sf
     - 8.20 to 8.41
     - 7.71
     - 9.1%
     - 0.20
   * - fs
     - 11.72 to 11.87
     - 11.37
     - 4.4%
     - 0.17

The table's transistor search resolves 5%. Run H (the whole ``.ci/run`` on a clean clone of
commit e423182 under ``taskset -c 0,1``, the same cells as run G) has the 1.36% search at every
corner. Model figures come from the model, transistor figures from the schematic blocks with
the extracted hesfuse_colpair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model margin trip, kohm
     - Transistor margin trip, kohm
     - Largest difference
     - Model normal trip, kohm
   * - tt
     - 9.90 to 10.08
     - 9.84
     - 2.5%
     - 0.19
   * - ss
     - 10.76 to 10.94
     - 10.11 to 10.24
     - 8.3%
     - 0.19
   * - ff
     - 8.95 to 9.15
     - 8.95 to 9.07
     - 0.8%
     - 0.20
   * - sf
     - 8.20 to 8.41
     - 8.04 to 8.14
     - 4.7%
     - 0.20
   * - fs
     - 11.72 to 11.87
     - 11.57
     - 2.6%
     - 0.17

Every corner's search ends on a bracket of 1.36% (model.search_resolution_pct).
The same command with the 5.0% search gave 2.6% at tt and 9.1% at sf, as in run G.
At tt the difference stays at 2.5%, so it is not the search's. The transistors trip at
9.84 kohm in both polarities there, while the model's two polarities differ by twice the
offset over the load current (about 200 ohm). The model's normal trip is 100 ohm plus the
offset term and is printed only: 10% of it is a fraction of a millivolt.

At sf the finer search does not narrow the old bracket (7.53 to 7.90 kohm) but lands above
it, because there the transistors' decision is not monotonic in the fuse. We ran the model
bench's read deck at sf with single reads at fixed fuse values from 7.80 to 8.20 kohm. With
DIN = 1 they read right at 7.90 kohm, wrong at 7.98 and right again from 8.05 kohm. With
DIN = 0 they flip four times between 7.90 and 8.15 kohm, and without device bypass the
flips move but stay. Each value gives the same decision whatever read came before it. The
transistor trip at sf is therefore known only to about 7.7 to 8.15 kohm, and the sf
difference to about 3 to 9%, depending on which bracket the search lands in.

At ss and sf the transistors trip 4 to 6% below the model. There the word line is still
rising at the sense edge and the read device is near cut-off when PRE lets go, so the blown
side's bit line first charges as if open and then falls back through the read device, and
the sense lines and the held nodes are still settling when the tail fires. The model takes
the word line's level, not this settling. A pull-up that finished the word line before PRE
let go brought both corners within 2% but cost the sense edge (doc/failures.rst), so the
word line is as drawn and the difference stands.

Two design faults came out of this comparison before the figures above, both in
doc/failures.rst: decisions near the trip at sf that the read end turned the wrong way, and
0.4 fF from SL to the amplifier's clear node in the drawn core.

The model fault
---------------

The fault (tests/faults/reference_select_copied.patch) is a slip in hesfuse_ctrl: the
complement reference select copied from the true one, still on DIN's inverse. A margin read
with DIN = 1 then bypasses both references and one with DIN = 0 puts both in series, so the
transistor margin trips fall to 0.10 and 0.12 kohm at tt while the model, whose path
parameters come from the loads with their bypasses set by the bench, keeps 10 kohm. The row
model_trip fails by some 9,600% at tt (``signoff sim`` on a patched copy), and by 7,351 to
11,485% at the five corners in run G's fault check.

With the 1.36% search, a patched copy at sf fails the row by 16,194%. Its DIN = 1 trips,
102 to 114 ohm, lie well inside the range. Every DIN = 0 read reads right down to the
search's lowest point (50.7 ohm), so those trips lie below the range and the bottom of the
range sets the figure.

The fault that comes first to mind, the loads switched off on the SAENb fall ahead of the
isolation edge, was tried first and moved no trip beyond the search's resolution at ff and sf,
and the model difference at ss only from 8.9 to 10.8%. The load enable is slew-limited to
6 to 25 ns, so the mirrors still conduct for several ns after the switches open, and the
50 kohm input resistors with the hold capacitance filter the rest. It is not a fault that
this design shows.
