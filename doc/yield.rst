Trip yield from the model
=========================

The trip bench runs 16 mismatch samples a corner, too few to see the tails of the trip
distributions. ``make yield`` runs the real-number model instead, 10,000 draws a corner,
with each bit's parameters from the model bench and two spreads taken from the trip
bench's samples of the same CI run (measure/spread.py):

- the amplifier offset, added to each bit's ``v_offset``: the sigma of each bit's signed
  normal trip over the samples times the load current
- a ratio error between the two sides of a bit, applied to the load current and the
  reference of one side against the other, so that each margin trip moves by about the
  error: what remains of the margin trip's relative sigma after the offset's share

Each sigma rests on 16 samples of 8 bits and carries about 7% of standard error. Each draw
takes the worst normal trip over the eight bits and the lowest and highest margin trip over
bits and polarities, as the trip rows do.

Run
---

``make yield RUN=/tmp/ciroot/main/build/signoff/hesfuse`` on the outputs of run G (the whole
``.ci/run`` on a clean clone of commit 84b7f3f, extracted core), seed 1, 10,000 draws a
corner. Figures in kohm are from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma
     - Ratio sigma
     - Normal trip, worst bit: mean, 99.865%
     - Lowest margin trip: mean, 0.135%
     - Highest margin trip: mean, 99.865%
     - Draws outside a limit
   * - tt
     - 2.74 mV
     - 2.07%
     - 0.60, 1.15
     - 9.37, 8.67
     - 10.63, 11.36
     - 0 of 10,000
   * - ss
     - 2.45 mV
     - 2.83%
     - 0.60, 1.14
     - 10.11, 9.31
     - 11.62, 12.47
     - 0
   * - ff
     - 3.94 mV
     - 0
     - 0.77, 1.51
     - 8.38, 7.64
     - 9.72, 10.46
     - 0
   * - sf
     - 2.42 mV
     - 2.85%
     - 0.61, 1.16
     - 7.65, 6.91
     - 8.99, 9.78
     - 0
   * - fs
     - 3.30 mV
     - 0.70%
     - 0.68, 1.32
     - 11.20, 10.53
     - 12.40, 13.07
     - 0

The limits are a normal trip of at most 2.5 kohm and a margin trip from 6 to 16 kohm. The
full tables, with each sigma, are written to build/yield/yield.txt, and ``make yield-plot``
draws the histograms (doc/trip_yield.png, written by measure/yield_plot.py).

.. image:: trip_yield.png
   :alt: model trip distributions over mismatch at the five corners

Reading the table
-----------------

At ff the margin trips spread no more than the offset alone explains, so the ratio sigma
comes out zero there and the model's margin spread is the offset's. The model's margin
trips sit above the transistors' at ss and sf by 4 to 6% (doc/model.rst), because the
model takes the sense lines as settled while at those corners they are not. The lowest
margin trip at sf is therefore about 0.5 kohm lower on the transistors than in this table:
the trip bench's mean - 3 sigma at sf is 6.56 kohm in run G, against the model's 0.135%
point of 6.91 kohm. The normal trips agree better, since the offset dominates them: the
trip bench's mean + 3 sigma at ff is 1.45 kohm and the model's 99.865% point 1.51 kohm.
