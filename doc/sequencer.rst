Program-and-verify sequencer
============================

The sequencer ``hesfuse_sequencer`` writes one trim word into hesfuse and proves each
bit with a margin read. Because a bit is a differential pair, it is programmed whatever
its value. DIN = 1 blows the true fuse of bit A and DIN = 0 its complement fuse.
The bits are taken in order from 0 to 7.

A word starts by waiting until the program supply is settled at 0 V. For each bit the
sequencer then makes a blank margin read of bit A with DIN at the bit's value. A blank bit
reads the inverse of DIN, and only then is it programmed. The sequencer asks the program
supply for FSOURCE and waits until FSHI has been high for the supply's settling time. It
gives one PGM pulse with A and DIN set, withdraws FSOURCE and waits until FSHI has been
low for the settling time to 0 V. Then it reads the macro in margin mode with DIN at the
bit's value and compares DOUT[A] with DIN. A miss gets a second pulse and a second read.
A second miss flags the bit as failed, and the word goes on with the next bit. There is
no normal read after the word.

The waits are there because FSHI says little about FSOURCE itself. FSHI trips 0.4 to 0.8 V
above VDD, so it falls while FSOURCE is still at 2 to 2.8 V. A read started before
FSOURCE is down pulls current through each intact fuse (about 0.5 mA at 1 V while PRE
holds) and can leave DOUT at a stale value. A supply that stops near 1 V after FSHI has
fallen is invisible to FSHI, so we count the supply's datasheet settling time after FSHI
changes, give each wait on FSHI a time-out, and watch FSHI through the pulse and every
read.

The blank read is what keeps a stale DOUT from passing. It leaves DOUT[A] at the inverse
of DIN before the first pulse, and a miss leaves it there before the retry. A verify read
that does not take place, or leaves DOUT alone, therefore reads as a miss. Take bit 1 of
0xA5 (value 0): bit 0's verify read with DIN = 1 leaves DOUT[1] at 0, which equals the
expected bit, and bit 1's blank read turns it into 1. What the sequencer cannot see is a
supply that misses its own settling time. A read made with FSOURCE still above 10 mV can
return a wrong fresh value, and only the supply's datasheet rules that out.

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
     - reset, active low, asserted asynchronously, released synchronously to ``clk``.
       It must be held low for at least 8 clocks with the clock running.
   * - ``start``
     - input
     - synchronous to ``clk``. A rising edge seen in IDLE starts a word.
   * - ``word[7:0]``
     - input
     - synchronous to ``clk``, the word to program, captured when the word starts
   * - ``busy``
     - output
     - high from the start of a word until it ends
   * - ``done``
     - output
     - high from the end of a word until the next start
   * - ``fail[7:0]``
     - output
     - set for each bit that is not proven, valid while ``done`` is high
   * - ``skipped[7:0]``
     - output
     - set for each bit whose blank read found it already programmed to its value, which
       was not pulsed. Valid while ``done`` is high.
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
     - MRG of the macro, high only around a read
   * - ``a[2:0]``, ``din``
     - output
     - A and DIN of the macro, the bit under way and its value
   * - ``dout[7:0]``
     - input
     - DOUT of the macro

A bit's ``fail`` flag is clear at the end of a word only if a margin read returned its
value, either its blank read (the bit is then also in ``skipped``) or a verify read.
``start`` and ``word`` come from logic on ``clk`` and have no synchroniser. ``start`` is
edge-sensitive, and the register that holds its last value resets to 1, so a ``start``
held high through reset or through a word does not program the fuses again.

``fshi`` passes through two flip-flops before any state looks at it, because it comes
from the detector in ``hesfuse_vppsw`` and changes whenever FSOURCE crosses the
threshold. The synchroniser delays it by two clocks, which only lengthens each settling
run. ``dout`` needs no synchroniser. It is sampled three clocks after the SAENb fall that
the sequencer drives itself, when it has long settled.

Clock and counters
------------------

The clock is 50 MHz (20 ns). Each state lasts exactly the number of clocks in the table,
and each settling run ends after exactly that many clocks in a row with FSHI at its new
level. Every count meets its rule with a clock up to 10% fast (55 MHz, 18.18 ns), and a
slower clock only lengthens each step. The 14-bit ``timer`` times the present state or
the settling run, and the 12-bit ``timeout`` runs from the entry to each wait on FSHI.

.. list-table::
   :header-rows: 1
   :widths: 18 10 11 11 50

   * - Count
     - Clocks
     - 50 MHz
     - 55 MHz
     - Rule it meets
   * - ``SETTLE_RISE``
     - 560
     - 11.2 us
     - 10.18 us
     - FSOURCE at least 3.99 V through the pulse, given the supply's 10 us settling
       time after FSHI rises
   * - ``PULSE_LENGTH``
     - 11,100
     - 222 us
     - 201.8 us
     - PGM high at least 200 us
   * - ``PROGRAM_HOLD_LENGTH``
     - 6
     - 120 ns
     - 109 ns
     - A and DIN steady until 100 ns after PGM falls, which also keeps FSOURCE up until
       PD is down
   * - ``SETTLE_FALL``
     - 1,120
     - 22.4 us
     - 20.36 us
     - FSOURCE within 10 mV of 0 V when RD rises and while RD is high, given the
       supply's 20 us settling time after FSHI falls
   * - ``READ_SETUP_LENGTH``
     - 4
     - 80 ns
     - 72.7 ns
     - MRG and DIN steady from 10 ns before RD rises. With READ_HOLD and CHECK, RD is
       low for 7 clocks (127 ns at 55 MHz) between two reads, against t_RD,low (110 ns).
   * - ``SENSE_LENGTH``
     - 5
     - 100 ns
     - 90.9 ns
     - SAENb high when RD rises and falls at least t_SAE (90 ns) after it
   * - ``FIRE_LENGTH``
     - 3
     - 60 ns
     - 54.5 ns
     - SAENb falls before RD falls, and RD is high for 8 clocks (145 ns at 55 MHz)
       against t_RD (135 ns). DOUT is sampled on the last clock, well past t_sense
       (about 5 ns) and the 15 ns budget for the amplifier, latch and DOUT driver at the
       worst corner.
   * - ``READ_HOLD_LENGTH``
     - 2
     - 40 ns
     - 36.4 ns
     - MRG steady until 10 ns after RD falls, and CHECK sees FSHI as sampled on the
       clock after RD fell. DIN changes one clock later still, on leaving CHECK, 3 clocks
       after RD falls.
   * - ``FSHI_TIMEOUT``
     - 4,000
     - 80 us
     - 72.7 us
     - longer than the supply's FSHI delay plus its settling time (40 us), so only a
       failed supply reaches it
   * - ``RESET_HOLD``
     - 6
     - 120 ns
     - 109 ns
     - A, DIN and MRG keep their values after a reset has dropped PGM and RD, for the
       100 ns program hold and the 10 ns mode hold

Three rules need no counter. A and DIN change only when a bit starts, at least a blank
read and ``SETTLE_RISE`` clocks before PGM rises, which covers their 100 ns setup. PGM and
RD are high in different states with several states between them, so they are not high
together. MRG and DIN do not change while RD is high.

The four read counts are not fixed in the RTL. They follow the datasheet read timing
(benches/hesfuse_timing.inc), which every bench reads too. ``make decks`` runs
benches/make_timing.py, which turns each time into the fewest clocks that cover it at
55 MHz and writes them to benches/hesfuse_timing_sequencer.svh. The RTL includes that file
and builds the counts from it:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Count
     - Rule
   * - ``SENSE_LENGTH``
     - the clocks of t_SAE
   * - ``FIRE_LENGTH``
     - the clocks of t_RD less ``SENSE_LENGTH``, at least 1
   * - ``READ_HOLD_LENGTH``
     - the clocks of t_mode,hold, at least 2
   * - ``READ_SETUP_LENGTH``
     - the clocks of t_RD,low less ``READ_HOLD_LENGTH`` and the clock of CHECK, at least
       the clocks of t_mode,setup

For example, a t_SAE of 100 ns would take 6 clocks (109 ns at 55 MHz) and leave FIRE with 2.
The floor of 2 on ``READ_HOLD_LENGTH`` is not a datasheet rule, since one clock covers a
10 ns mode hold. We keep it so that the FSHI watch, two flip-flops behind the pin, covers
every moment of RD high. The other counts rest on the program timing and the program
supply, which the timing include does not hold, so they are written in the RTL.
tests/test_timing.py checks that the committed include is what the timing gives and that
the counts follow it.

States
------

The outputs in the table are the values held while in the state, and the last column
gives how long the state lasts and where it goes. A and DIN are loaded as the first read
of a bit starts (from START_WAIT for bit 0, from CHECK for the others) and do not change
otherwise. MRG rises on each entry to READ_SETUP and falls on leaving READ_HOLD.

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
     - to START_WAIT on a rising edge of ``start``. The word is captured, and ``fail``,
       ``skipped``, ``fault`` and ``done`` are cleared.
   * - START_WAIT
     - 0
     - 0
     - 0
     - 1
     - 0
     - to READ_SETUP for bit 0's blank read, with A = 0 and DIN = ``word[0]``, once FSHI
       has been low for ``SETTLE_FALL`` clocks in a row. To IDLE with ``fault`` = 1 if
       ``FSHI_TIMEOUT`` runs out first. The verify and retry marks are cleared.
   * - READ_SETUP
     - 0
     - 0
     - 0
     - 1
     - 1
     - to READ_SENSE after ``READ_SETUP_LENGTH`` clocks. The read's FSHI mark is cleared
       on entry.
   * - READ_SENSE
     - 0
     - 0
     - 1
     - 1
     - 1
     - to READ_FIRE after ``SENSE_LENGTH`` clocks
   * - READ_FIRE
     - 0
     - 0
     - 1
     - 0
     - 1
     - to READ_HOLD after ``FIRE_LENGTH`` clocks. DOUT[A] is registered on the clock that
       leaves.
   * - READ_HOLD
     - 0
     - 0
     - 0
     - 1
     - 1
     - to CHECK after ``READ_HOLD_LENGTH`` clocks
   * - CHECK
     - 0
     - 0
     - 0
     - 1
     - 0
     - after one clock. To IDLE with ``fault`` = 3 if FSHI was high on any clock from
       READ_SETUP to CHECK. If DOUT[A] equals DIN, the bit is done: after a blank read
       ``skipped[A]`` is set, after a verify read it has passed. Otherwise a blank read or
       a first miss goes to RISE_WAIT with the verify mark set, and a first miss also sets
       the retry mark. A second miss sets ``fail[A]`` and the word goes to the next bit.
   * - RISE_WAIT
     - 1
     - 0
     - 0
     - 1
     - 0
     - to PULSE once FSHI has been seen low in this wait and then high for
       ``SETTLE_RISE`` clocks in a row. To IDLE with ``fault`` = 1 if ``FSHI_TIMEOUT``
       runs out first.
   * - PULSE
     - 1
     - 1
     - 0
     - 1
     - 0
     - to PROGRAM_HOLD after ``PULSE_LENGTH`` clocks. To PROGRAM_HOLD at once, with
       ``fault`` = 3, on any clock that sees FSHI low.
   * - PROGRAM_HOLD
     - 1
     - 0
     - 0
     - 1
     - 0
     - after ``PROGRAM_HOLD_LENGTH`` clocks, to FALL_WAIT, or to IDLE if a fault is set
   * - FALL_WAIT
     - 0
     - 0
     - 0
     - 1
     - 0
     - to READ_SETUP for the verify read once FSHI has been low for ``SETTLE_FALL``
       clocks in a row. To IDLE with ``fault`` = 2 if ``FSHI_TIMEOUT`` runs out first.

"The next bit" means READ_SETUP for the blank read of bit A + 1, with its DIN and the
verify and retry marks cleared, or IDLE with ``done`` set after bit 7. Each exit to IDLE
that ends a word sets ``done``.

The compare in CHECK is written as a test for a match, so an unknown DOUT in simulation
neither skips a bit nor passes it. An unknown blank read leads to a pulse, and an unknown
verify read counts as a miss.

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
   * - FSHI rising to FSOURCE settled high (at least 3.99 V)
     - at most 10 us
   * - ``fsource_req`` falling to FSHI falling
     - at most 20 us
   * - FSHI falling to FSOURCE settled at 0 V (within 10 mV)
     - at most 20 us

The settling times count from FSHI's last change. A wait restarts its ``SETTLE_RISE`` or
``SETTLE_FALL`` run on each clock that sees FSHI at its old level, so a bounce on FSHI
as FSOURCE crosses the threshold costs time but no fault. ``FSHI_TIMEOUT`` is loaded once
on entry to the wait and keeps running through the bounces, so a supply that keeps
bouncing still ends in a time-out.

The rise wait counts only after it has seen FSHI low. Its first two clocks see FSHI as it
was before the request rose, so a healthy supply always shows a low there, while an FSHI
stuck high since before the request never does and ends in a time-out. The start wait
does the same for the supply that a fault or a reset may have left up, and it is also what
puts FSOURCE at 0 V for bit 0's blank read. Every later blank read follows the verify read
of the bit before, with the supply untouched in between.

Once a wait has ended, FSHI must stay where it is until the request changes again. A
fault ends the word, because a supply that has misbehaved once is not trusted for the
next pulse or read. With the synchroniser's delay, the watch over a read covers FSHI at
the pin from one clock before READ_SETUP until RD has fallen.

.. list-table::
   :header-rows: 1
   :widths: 32 14 34 20

   * - Failure
     - Seen in
     - What happens
     - Flags
   * - FSHI does not settle low within ``FSHI_TIMEOUT`` of the start
     - START_WAIT
     - no read or pulse is made, the word ends
     - ``fault`` = 1
   * - FSHI is not seen low, or does not settle high, within ``FSHI_TIMEOUT`` of the
       request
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
   * - FSHI rises during a read
     - READ_SETUP to CHECK
     - the read runs to its end to keep the macro's read timing, is not compared, and
       the word ends in CHECK
     - ``fault`` = 3
   * - the margin read misses after the retry
     - CHECK
     - the word goes on with the next bit
     - ``fail[A]``

On a fault ``fail`` is set for bit A and every bit after it (every bit for a fault in
START_WAIT), since none of them is proven.

Blank read and retry
--------------------

The blank read is a margin read like the verify read, with the same timing and the same
watch on FSHI. With both fuses intact, the reference on the twin's side makes the twin's
side the higher one, so a blank bit reads the inverse of DIN. A bit that already reads
DIN has been programmed to its value before, for example by an earlier word. It is not
pulsed again, ``skipped[A]`` is set and ``fail[A]`` stays clear, since the read that found
it is the margin read that a verify would make. A bit programmed the other way also reads
the inverse of DIN. It is pulsed, ends with both fuses blown and fails its verify reads.

Each bit gets at most two pulses. After a first miss the sequencer goes back to RISE_WAIT
with A and DIN unchanged and repeats the whole pulse, the fall and the margin read. The
retry covers a pulse that did not start a blow. A fuse that blows only partly, for example
to 5 kohm, stays below the 10 kohm reference on its twin's side in the margin read, misses
both times and is flagged in ``fail``. So is a fuse that never blows, because with both
fuses intact the reference makes the twin's side the higher one.

Reset
-----

``rst_n`` clears the control registers at once, asynchronously. PGM and the request fall,
and RD falls with SAENb rising, which returns the macro to standby. A, DIN and MRG keep
their values for ``RESET_HOLD`` clocks, because their holds after PGM (100 ns) and after
RD (10 ns) must survive the reset. A six-stage shift register of ``rst_n``, clocked by
``clk``, clears them on the seventh rising edge after ``rst_n`` falls, at least 6 clocks
(120 ns) later. The clock must therefore run through reset, and ``rst_n`` must be held low
for at least 8 clocks.

After reset the sequencer is in IDLE with ``fsource_req``, ``pgm``, ``rd`` and ``mrg``
low, ``saenb`` high, ``a`` and ``din`` at 0, ``busy``, ``done``, ``fail``, ``skipped``
and ``fault`` at 0. Inside, both counters, the captured word, the verify, retry and FSHI
marks are 0, the FSHI synchroniser holds 0 and the last value of ``start`` holds 1.

Reset is meant for power-up and between words. A reset during a word cuts a pulse or a
read short and breaks its timing, so the bit that was under way is in an unknown state. It
may be blown, partly blown or intact. A later word's blank read skips it if it already
reads its value in margin mode and pulses it otherwise.

Examples
--------

Both examples program the word 0xA5 (bits 0 to 7 are 1, 0, 1, 0, 0, 1, 0, 1). The supply
ramps FSOURCE over 1 us, FSHI trips at 2.4 V, so FSHI rises about 0.57 us after the
request and falls about 0.43 us after the withdrawal, and the synchroniser adds two
clocks. Times are from the start of the bit's blank read, and are those of the sequencer
bench's first two cases.

A bit that verifies at the first pulse, bit 1 (value 0):

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Time
     - State
     - What happens
   * - 0
     - READ_SETUP
     - CHECK of bit 0 has passed and loaded A = 1 and DIN = 0. MRG rises.
   * - 0.06 us
     - READ_SENSE
     - RD rises
   * - 0.16 us
     - READ_FIRE
     - SAENb falls. With DIN = 0 the reference is in series with BL, so the true side's
       path (100 ohm and 10 kohm) is above the intact complement fuse and DOUT[1]
       becomes 1.
   * - 0.22 us
     - READ_HOLD
     - RD falls, SAENb rises and DOUT[1] = 1 is registered
   * - 0.26 us
     - CHECK
     - MRG falls. DOUT[1] is the inverse of DIN, so the bit is blank.
   * - 0.28 us
     - RISE_WAIT
     - ``fsource_req`` rises. The first clocks see FSHI low.
   * - 0.85 us
     - RISE_WAIT
     - FSHI rises, and two clocks later the settling run starts
   * - 12.08 us
     - PULSE
     - PGM rises. The macro drives PDb[1] to VPP and the complement fuse of bit 1 blows.
   * - 234.08 us
     - PROGRAM_HOLD
     - PGM falls, A and DIN hold
   * - 234.20 us
     - FALL_WAIT
     - ``fsource_req`` falls
   * - 234.63 us
     - FALL_WAIT
     - FSHI falls, and two clocks later the settling run starts
   * - 257.06 us
     - READ_SETUP
     - MRG rises for the verify read
   * - 257.12 us
     - READ_SENSE
     - RD rises
   * - 257.22 us
     - READ_FIRE
     - SAENb falls. The true side's path (100 ohm and the 10 kohm reference) is well
       below the blown complement fuse (50 kohm), so DOUT[1] becomes 0.
   * - 257.28 us
     - READ_HOLD
     - RD falls, SAENb rises and DOUT[1] = 0 is registered
   * - 257.32 us
     - CHECK
     - MRG falls. DOUT[1] equals DIN and FSHI stayed low, so ``fail[1]`` stays clear.
   * - 257.34 us
     - READ_SETUP
     - bit 2's blank read starts with A = 2 and DIN = 1

A bit takes about 257 us this way, and a word with no retry about 2.08 ms, of which the
start wait is 22.4 us.

A bit whose fuse never blows, bit 2 (value 1) with a true fuse that stays at 100 ohm:

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Time
     - State
     - What happens
   * - 0 to 257.22 us
     - READ_SETUP to READ_FIRE
     - as above with A = 2 and DIN = 1. The blank read gives DOUT[2] = 0. The pulse
       drives PD[2] but the true fuse stays at 100 ohm. With DIN = 1 the reference is in
       series with BLb, so the path behind SLb is 10 kohm higher than the one behind SL
       and DOUT[2] stays 0.
   * - 257.32 us
     - CHECK
     - DOUT[2] = 0 misses DIN = 1. This is the first miss, so the retry is marked used.
   * - 257.34 us
     - RISE_WAIT
     - the second attempt starts with A = 2 and DIN = 1 unchanged
   * - 269.14 us
     - PULSE
     - the second pulse, again without effect
   * - 514.38 us
     - CHECK
     - the second margin read gives DOUT[2] = 0 again, and the second miss sets
       ``fail[2]``
   * - 514.40 us
     - READ_SETUP
     - bit 3's blank read starts with A = 3 and DIN = 0

If the other bits pass first time, the word ends about 2.34 ms after it started with
``done`` high, ``fault`` = 0 and ``fail`` = 0x04.

Verification
------------

The RTL is ``rtl/hesfuse_sequencer.sv``. Its testbench ``tests/sequencer/seq_bench.sv``
runs it in Icarus around the real-number model of the macro and a behavioural program
supply that ramps FSOURCE, and counts every failed check and every violation that the
model reports. The reset test ``tests/sequencer/seq_reset.sv`` runs the sequencer alone.
``tests/sequencer/run.sh`` builds and runs either, and ``flow/run_flow.sh`` takes the
RTL through the stock OpenROAD flow on sky130hd.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Bench case
     - What it shows
   * - word 0xA5
     - one pulse a bit, no flags, and the word read back in both margin polarities and
       in a normal read by the bench
   * - fuse that never blows
     - bit 2 gets two pulses and is flagged. Bit 7's first pulse does not blow, and the
       retry passes it.
   * - fuses that blow only to 5 kohm
     - bits 5 (value 1) and 6 (value 0) get two pulses each and are flagged
   * - slow fall held near 1 V, stale DOUT
     - FSOURCE stays at 1.0 V after FSHI falls and reaches 0 V exactly 20 us after. The
       sequencer is shown a stale DOUT for any read that starts above 10 mV. No read
       starts early, and in the second case bit 1, which never blows, is flagged.
   * - FSHI stuck high
     - a start with FSHI high ends at the 4,000-clock time-out with ``fault`` = 1
       and no read or pulse
   * - FSHI sticks high before the request
     - FSHI rises just after bit 0's blank read has looked at it for the last time. The
       rise wait never sees it low and ends with ``fault`` = 1 and no pulse.
   * - supply stuck on
     - FSOURCE stays up after bit 0's pulse, and the fall wait ends with ``fault`` = 2
   * - FSHI glitch in a verify read
     - three clocks of FSHI high in bit 3's verify read end the word with ``fault`` = 3
       and ``fail`` = 0xF8. The next case starts cleanly.
   * - bits already programmed
     - bit 4 already holds its value and is skipped without a pulse. Bit 3 holds the
       other value and fails.
   * - timing rules at their minimum
     - a clock 10% fast, FSHI 20 us after each request edge, FSOURCE at exactly 3.99 V
       10 us after FSHI rises and at exactly 10 mV 20 us after it falls. The bench
       measures every timing rule that the model checks at the macro's pins.
   * - random words
     - eight words and supply timings inside the datasheet, from a fixed seed

Every case also checks that the model reported no violation, that every read started
with FSHI low and FSOURCE within 10 mV, and that DOUT[A] was the inverse of DIN at every
PGM rise.
