Link budget
===========

``budget/link_budget.py`` states the plan's budget of channel loss, return loss, slicer offset and timing as equations, and prints each line with its planned figure. Given the ``spec/values.csv`` of a sign-off run or of a ``signoff sim`` folder, it also prints the measured figure beside each line, the bound it is held to and whether it falls within. The rows come from values.csv, and the figures that no row holds (the model's dither, lock-to-centre offset and eye centres, the eye bench's width at 23 mV) from the bench logs in the same spec folder. A line whose figure is in neither says so and names what is missing. The script stops with an error on a values.csv or a bench log that it cannot read.

``make budget`` prints the budget alone. ``make budget VALUES=build/signoff/reumon/spec/values.csv`` adds the run's figures at wire=1, and ``WIRE=2`` takes the figures with doubled wire loads.

Equations
---------

The channel's 16 dB at 8 GHz is the sum of 13 dB of stripline, 1.5 dB of package and 1.5 dB of via stub. The CTLE's boost must be 12 dB at typical and at least 10 dB at slow.

Return loss is taken for one side as the termination R in parallel with a capacitance C against 50 ohm, so that the reflection is (Z - 50) / (Z + 50) with Z = R / (1 + j 2 pi f R C). At slow R is 57.5 ohm and the pads are 230 fF. Solving for a reflection of 10^(-10/20) at 8 GHz gives the capacitance a side that still meets 10 dB, and the difference from the pads is the allowance for the CTLE input and the wiring. From a measured return loss at slow the same equation gives the capacitance a side that the front end behaves as, which is exact only while the load is that simple.

The offset of a pair of n-fin devices has a sigma of 10 mV / sqrt(n / 2), and the slicer's design sigma is the root sum square of its input pair and its latch. Three sigma and the 10 mV sensitivity must stay within the eye's 23 mV either side of zero.

The timing items add on one side of the lock point: quantisation, clock spacing, aperture, model to transistor and dither, and the lock-to-centre offset from the model goes on top. The sum must stay within the half-width over which the slow eye clears 23 mV. The measured figures of the items are half the interpolator's largest step at slow, half the clock spacing's mean plus 3 sigma at slow, the distance between the model's and the transistors' eye centres in the fit, and half the model's peak-to-peak dither at slow. No bench measures an aperture width, so that item keeps its planned figure in the measured sum. The review's case M2 at slow is printed with its own figures.

Against the sign-off of 4d7742f
-------------------------------

The figures below come from the values.csv and bench logs of the whole sign-off run of 4d7742f, at wire=1. The transistor figures are from the schematic, and the dither, lock-to-centre offset and eye centres from the model bench (3.28 Mbit simulated at each corner, 1 mV rms noise and 0.3 ps rms jitter, seed 1).

.. list-table::
   :header-rows: 1
   :widths: 44 14 16 14 12

   * - Line
     - Plan
     - Measured
     - Bound
     - Status
   * - channel loss at 8 GHz
     - 16 dB
     - no row
     - at most 16 dB
     - no figure
   * - CTLE boost at typical
     - 12 dB
     - no row
     - at least 12 dB
     - no figure
   * - CTLE boost at slow (ctle_boost)
     - 10 dB
     - 13.42 dB
     - at least 10 dB
     - within
   * - return loss at slow (return_loss)
     - 10.38 dB with the pads alone
     - 10.24 dB
     - at least 10 dB
     - within
   * - capacitance a side at slow
     - 241.85 fF
     - 234.36 fF
     - at most 241.85 fF
     - within
   * - allowance for the CTLE input and wiring
     - 11.85 fF
     - 4.36 fF
     - at most 11.85 fF
     - within
   * - slicer offset sigma (slicer_offset, tt)
     - 4.16 mV (pair of 24 fins 2.89, latch 3.00)
     - 3.40 mV
     - at most 4.2 mV
     - within
   * - 3 sigma plus 10 mV sensitivity
     - 22.49 mV
     - 20.19 mV
     - at most 23 mV
     - within
   * - eye half-height at slow (eye_height)
     - 45 mV
     - 77.98 mV
     - at least 23 mV
     - within
   * - quantisation (pi_step)
     - 1 ps
     - 1.39 ps
     - at most 1 ps
     - outside
   * - clock spacing (clock_spacing_3sigma)
     - 1 ps
     - 9.27 ps
     - at most 1 ps
     - outside
   * - aperture
     - 2 ps
     - not measured
     - at most 2 ps
     - no figure
   * - model to transistor
     - 3 ps
     - 0.00 ps
     - at most 3 ps
     - within
   * - dither
     - 3 ps
     - 3.21 ps
     - at most 3 ps
     - outside
   * - sum of the items
     - 10 ps
     - 15.87 ps
     - at most 10 ps
     - outside
   * - lock-to-centre offset, worst of the three runs
     - from the model
     - 9.97 ps
     -
     -
   * - sum with the lock-to-centre offset
     - 19.97 ps
     - 25.84 ps
     - at most 20.56 ps
     - outside
   * - half-width where the slow eye clears 23 mV
     - at least 19.97 ps
     - 20.56 ps
     - at least 19.97 ps
     - within
   * - the review's case M2
     - 23.65 ps
     - the review's figures
     - at most 20.6 ps
     - outside

The timing budget does not close at slow. The clock spacing takes 9.27 ps of one side against its 1 ps, which is the unmet row clock_spacing_3sigma. The dither (3.29 codes peak to peak at slow) and the interpolator's largest step (8.03 deg at slow) each exceed their item by less than half a picosecond. The planned items with the measured lock offset fit the measured half-width with 0.59 ps to spare.
