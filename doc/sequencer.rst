Program-and-verify sequencer
============================

The sequencer ``hesfuse_sequencer`` writes one trim word into hesfuse and proves each
bit with a margin read. Because a bit is a differential pair, it is programmed whatever
its value. DIN = 1 blows the true fuse of bit A and DIN = 0 its complement fuse.
The bits are taken in order from 0 to 7.

For each bit the sequencer asks the program supply for FSOURCE and waits until FSHI has
been high for the supply's settling time. It then gives one PGM pulse with A and DIN set,
withdraws FSOURCE and waits until FSHI has been low for the settling time to 0 V. Then it
reads the macro in margin mode with DIN at the bit's value and compares DOUT[A] with DIN.
A miss gets a second pulse and a second read. A second miss flags the bit as failed, and
the word goes on with the next bit. There is no blank check before the word and no
normal read after it.

The waits are there because FSHI says little about FSOURCE itself. FSHI trips 0.4 to 0.8 V
above VDD, so it falls while FSOURCE is still at 2 to 2.8 V. A read started before
FSOURCE is down pulls current through each intact fuse (about 0.5 mA at 1 V while PRE
holds) and can leave DOUT at a stale value that happens to equal the expected bit. We
count the supply's settling time after FSHI changes, give each wait on FSHI a time-out,
and watch FSHI through the pulse and the read. A supply that does not come up, does not
go down, or moves at the wrong moment ends the word with a fault, so a stale DOUT cannot
pass a verify.

Ports
-----

Each output is driven straight from a flip-flop, because a glitch on PGM while FSOURCE
is up could blow a fuse.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 50 MHz clock
   * - ``rst_n``
     - input
     - reset, active low, asserted asynchronously, released synchronously to ``clk``
   * - ``start``
     - input
     - a rising edge seen in IDLE starts a word
   * - ``word[7:0]``
     - input
     - word to program, captured when the word starts
   * - ``busy``
     - output
     - high from the start of a word until it ends
   * - ``done``
     - output
     - high from the end of a word until the next start
   * - ``fail[7:0]``
     - output
     - set for each bit that is not proven, valid while ``done`` is high
   * - ``fault[1:0]``
     - output
     - supply fault that ended the word (0 for none), valid while ``done`` is high
   * - ``fsource_req``
     - output
     - request to the program supply's switch, high for 4.2 V and low for 0 V
   * - ``fshi``
     - input
     - FSHI of the macro, asynchronous
   * - ``pgm``
     - output
     - PGM of the macro
   * - ``rd``
     - output
     - RD of the macro
   * - ``saenb``
     - output
     - SAENb of the macro, high except while the amplifiers fire
   * - ``mrg``
     - output
     - MRG of the macro, high only around a verify read
   * - ``a[2:0]``, ``din``
     - output
     - A and DIN of the macro, the bit under way and its value
   * - ``dout[7:0]``
     - input
     - DOUT of the macro

A bit's ``fail`` flag is clear at the end of a word only if its margin read returned its
value. ``start`` is edge-sensitive, and the register that holds its last value resets to 1,
so a ``start`` held high through reset or through a word does not program the fuses
again.

``fshi`` passes through two flip-flops before any state looks at it, because it comes
from the detector in ``hesfuse_vppsw`` and changes whenever FSOURCE crosses the
threshold. The synchroniser delays it by two clocks, which only lengthens each settling
run. ``dout`` needs no synchroniser. It is sampled only well after the SAENb fall that
the sequencer drives itself, when it has long settled.

Clock and counters
------------------

The clock is 50 MHz (20 ns). Every count below is at least 1.1 times its rule at 50 MHz,
so the timing still holds with a clock up to 10% fast. A slower clock only lengthens each
step. Two down-counters do the timing. The 14-bit ``timer`` times the present state or
the settling run, and the 12-bit ``timeout`` runs from the request's edge through each
wait on FSHI.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Count
     - Clocks
     - Time
     - Rule it meets
   * - ``SETTLE_RISE``
     - 550
     - 11 us
     - FSOURCE at least 3.99 V through the pulse, given the supply's settling time after
       FSHI rises
   * - ``PULSE``
     - 11,000
     - 220 us
     - PGM high at least 200 us
   * - ``PROGRAM_HOLD``
     - 6
     - 120 ns
     - A and DIN steady until 100 ns after PGM falls, which also keeps FSOURCE up until
       PD is down
   * - ``SETTLE_FALL``
     - 1,100
     - 22 us
     - FSOURCE within 10 mV of 0 V when RD rises and while RD is high, given the supply's
       settling time after FSHI falls
   * - ``MODE_SETUP``
     - 1
     - 20 ns
     - MRG and DIN steady from 10 ns before RD rises
   * - ``SENSE``
     - 5
     - 100 ns
     - SAENb high when RD rises and falls at least t_SAE (90 ns) after it
   * - ``FIRE``
     - 3
     - 60 ns
     - SAENb falls before RD falls, RD high at least t_RD (135 ns) with ``SENSE``, and
       SAENb low for the 45 ns by which t_RD exceeds t_SAE. DOUT is sampled on the last
       clock, well past t_sense (about 5 ns) and the 15 ns budget for the amplifier,
       latch and DOUT driver at the worst corner.
   * - ``MODE_HOLD``
     - 1
     - 20 ns
     - MRG and DIN steady until 10 ns after RD falls
   * - ``FSHI_TIMEOUT``
     - 4,000
     - 80 us
     - longer than the supply's FSHI delay plus its settling time, so only a failed supply
       reaches it

Three rules need no counter. RD stays low far longer than t_RD,low (100 ns) between two
reads, because a whole pulse lies between them. A and DIN change only when a bit starts,
at least ``SETTLE_RISE`` clocks before PGM rises, which covers their 100 ns setup. PGM and
RD are high in different states with several states between them, so they are not high
together.

States
------

A and DIN are loaded on the two transitions into RISE_WAIT that start a bit (from IDLE
and from CHECK after a pass or a second miss) and do not change otherwise. The outputs in
the table are the values held while in the state, and the last column gives how long the
state lasts and where it goes.

.. list-table::
   :header-rows: 1
   :widths: 13 8 6 6 7 6 54

   * - State
     - fsource_req
     - pgm
     - rd
     - saenb
     - mrg
     - Leaves
   * - IDLE
     - 0
     - 0
     - 0
     - 1
     - 0
     - to RISE_WAIT on a rising edge of ``start``. The word is captured, A is set to 0
       and DIN to ``word[0]``, and ``fail``, ``fault``, ``done`` and the retry mark are
       cleared.
   * - RISE_WAIT
     - 1
     - 0
     - 0
     - 1
     - 0
     - to PULSE once FSHI has been high for ``SETTLE_RISE`` clocks in a row. To IDLE with
       ``fault`` = 1 if ``FSHI_TIMEOUT`` runs out first.
   * - PULSE
     - 1
     - 1
     - 0
     - 1
     - 0
     - to PROGRAM_HOLD after ``PULSE`` clocks. To PROGRAM_HOLD at once, with ``fault`` = 3,
       on any clock that sees FSHI low.
   * - PROGRAM_HOLD
     - 1
     - 0
     - 0
     - 1
     - 0
     - after ``PROGRAM_HOLD`` clocks, to FALL_WAIT, or to IDLE if a fault is set.
   * - FALL_WAIT
     - 0
     - 0
     - 0
     - 1
     - 0
     - to READ_SETUP once FSHI has been low for ``SETTLE_FALL`` clocks in a row. To IDLE
       with ``fault`` = 2 if ``FSHI_TIMEOUT`` runs out first.
   * - READ_SETUP
     - 0
     - 0
     - 0
     - 1
     - 1
     - to READ_SENSE after ``MODE_SETUP`` clocks.
   * - READ_SENSE
     - 0
     - 0
     - 1
     - 1
     - 1
     - to READ_FIRE after ``SENSE`` clocks.
   * - READ_FIRE
     - 0
     - 0
     - 1
     - 0
     - 1
     - to READ_HOLD after ``FIRE`` clocks. DOUT[A] is registered on the clock that
       leaves.
   * - READ_HOLD
     - 0
     - 0
     - 0
     - 1
     - 1
     - to CHECK after ``MODE_HOLD`` clocks.
   * - CHECK
     - 0
     - 0
     - 0
     - 1
     - 0
     - after one clock. To IDLE with ``fault`` = 3 if FSHI was high on any clock from
       READ_SETUP to READ_HOLD. On a pass, to the next bit. On a first miss, to RISE_WAIT
       with the retry marked used. On a second miss, ``fail[A]`` is set and the word goes
       to the next bit.

"The next bit" means RISE_WAIT with A + 1 and its DIN and the retry cleared, or IDLE with
``done`` set after bit 7. Each exit to IDLE that ends a word sets ``done``.

The compare in CHECK is written as a test for a pass, so an unknown DOUT in simulation is
a miss and not a pass. DIN changes two clocks after RD falls and MRG one clock after, so
both keep their hold.

Program supply and FSHI
-----------------------

The sequencer's counts rest on the following data for the program supply, which a supply
used with hesfuse must meet. The macro has no FSOURCE pull-down, because one would fight
the program supply, so the supply must drive FSOURCE to 0 V itself.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Program supply parameter
     - Value
   * - FSOURCE while ``fsource_req`` is high and settled, one cell programming
     - 4.2 V nominal, at least 3.99 V
   * - FSOURCE while ``fsource_req`` is low and settled
     - driven to within 10 mV of 0 V
   * - ``fsource_req`` rising to FSHI rising
     - at most 20 us
   * - FSHI rising to FSOURCE settled high
     - at most 10 us
   * - ``fsource_req`` falling to FSHI falling
     - at most 20 us
   * - FSHI falling to FSOURCE settled at 0 V
     - at most 20 us

The settling times count from FSHI's last change. A wait restarts its ``SETTLE_RISE`` or
``SETTLE_FALL`` run on each clock that sees FSHI at its old level, so a bounce on FSHI
as FSOURCE crosses the threshold costs time but no fault. ``FSHI_TIMEOUT`` is loaded once
when the request changes and keeps running through the bounces, so a supply that keeps
bouncing still ends in a time-out.

Once a wait has ended, FSHI must stay where it is until the request changes again. A
fault ends the word, because a supply that has misbehaved once is not trusted for the
next pulse or read. With the synchroniser's delay, the watch in the read covers FSHI at
the pin from the end of settling until some 40 ns after SAENb falls.

.. list-table::
   :header-rows: 1
   :widths: 32 14 34 20

   * - Failure
     - Seen in
     - What happens
     - Flags
   * - FSHI does not settle high within ``FSHI_TIMEOUT`` of the request
     - RISE_WAIT
     - no pulse is given, the request falls, the word ends
     - ``fault`` = 1
   * - FSHI does not settle low within ``FSHI_TIMEOUT`` of the withdrawal
     - FALL_WAIT
     - no read is made, the word ends with the request low
     - ``fault`` = 2
   * - FSHI falls during the pulse
     - PULSE
     - PGM falls at once, the request falls after PROGRAM_HOLD, the word ends
     - ``fault`` = 3
   * - FSHI rises during the verify read
     - READ_SETUP to READ_HOLD
     - the read runs to its end to keep the macro's read timing, is not compared, and
       the word ends in CHECK
     - ``fault`` = 3
   * - the margin read misses after the retry
     - CHECK
     - the word goes on with the next bit
     - ``fail[A]``

On a fault ``fail`` is set for bit A and every bit after it, since none of them is
proven.

Retry
-----

Each bit gets at most two pulses. After a first miss the sequencer goes back to RISE_WAIT
with A and DIN unchanged and repeats the whole pulse, the fall and the margin read. The
retry is for a fuse that blows only partly on the first pulse. The margin read needs the
blown fuse to exceed the 10 kohm reference on its twin's side, so a fuse left at a few
kohm misses and gets its second pulse. A fuse that never blows misses both times, because
with both fuses intact the reference makes the twin's side the higher one.

Reset
-----

While ``rst_n`` is low each register is held at its reset value, so every output is
defined after reset. The sequencer is in IDLE with ``fsource_req``, ``pgm``, ``rd`` and
``mrg`` low, ``saenb`` high, ``a`` and ``din`` at 0, ``busy``, ``done``, ``fail`` and
``fault`` at 0. Inside, both counters, the captured word, the retry mark and the read's
FSHI mark are 0, the FSHI synchroniser holds 0 and the last value of ``start`` holds 1.

Reset is meant for power-up and between words. A reset during a word drops PGM, RD and
the request at once, and A and DIN return to 0 at the same moment. A pulse or a read cut
short this way breaks the macro's program or read timing, so the bit that was under way
must be taken as unprogrammed.

Examples
--------

Both examples program the word 0xA5 (bits 0 to 7 are 1, 0, 1, 0, 0, 1, 0, 1). The supply
ramps FSOURCE over 1 us, FSHI trips near 2.4 V, so FSHI rises about 0.58 us after the
request and falls about 0.42 us after the withdrawal, and the synchroniser adds two
clocks. Times are from entering RISE_WAIT for the bit.

A bit that verifies at the first pulse, bit 1 (value 0):

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Time
     - State
     - What happens
   * - 0
     - RISE_WAIT
     - CHECK of bit 0 has passed and loaded A = 1 and DIN = 0. ``fsource_req`` rises.
   * - 0.62 us
     - RISE_WAIT
     - the sequencer sees FSHI high and the settling run starts
   * - 11.62 us
     - PULSE
     - PGM rises. The macro drives PDb[1] to VPP and the complement fuse of bit 1 blows.
   * - 231.62 us
     - PROGRAM_HOLD
     - PGM falls, A and DIN hold
   * - 231.74 us
     - FALL_WAIT
     - ``fsource_req`` falls
   * - 232.20 us
     - FALL_WAIT
     - the sequencer sees FSHI low and the settling run starts
   * - 254.20 us
     - READ_SETUP
     - MRG rises. With DIN = 0 the reference is placed in series with BL, the side that
       must stay intact.
   * - 254.22 us
     - READ_SENSE
     - RD rises
   * - 254.32 us
     - READ_FIRE
     - SAENb falls. The true side's path (100 ohm and the 10 kohm reference) is well
       below the blown complement fuse (50 kohm), so SL stays below SLb and DOUT[1]
       becomes 0.
   * - 254.38 us
     - READ_HOLD
     - RD falls, SAENb rises and DOUT[1] = 0 is registered
   * - 254.40 us
     - CHECK
     - MRG falls. DOUT[1] equals DIN and FSHI stayed low, so ``fail[1]`` stays clear.
   * - 254.42 us
     - RISE_WAIT
     - bit 2 starts with A = 2 and DIN = 1

A bit takes about 254 us this way, and a word with no retry about 2.04 ms.

A bit whose fuse never blows, bit 2 (value 1) with a true fuse that stays at 100 ohm:

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Time
     - State
     - What happens
   * - 0 to 254.32 us
     - RISE_WAIT to READ_FIRE
     - as above with A = 2 and DIN = 1. The pulse drives PD[2] but the true fuse stays
       at 100 ohm. With DIN = 1 the reference is in series with BLb, so the path behind
       SLb is 10 kohm higher than the one behind SL and DOUT[2] becomes 0.
   * - 254.40 us
     - CHECK
     - DOUT[2] = 0 misses DIN = 1. This is the first miss, so the retry is marked used.
   * - 254.42 us
     - RISE_WAIT
     - the second attempt starts with A = 2 and DIN = 1 unchanged
   * - 266.04 us
     - PULSE
     - the second pulse, again without effect
   * - 508.74 us
     - READ_FIRE
     - the second margin read gives DOUT[2] = 0 again
   * - 508.82 us
     - CHECK
     - the second miss sets ``fail[2]``
   * - 508.84 us
     - RISE_WAIT
     - bit 3 starts with A = 3 and DIN = 0

If the other bits pass first time, the word ends about 2.29 ms after it started with
``done`` high, ``fault`` = 0 and ``fail`` = 0x04.
