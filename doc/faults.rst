Planted faults in the circuits
==============================

The specification asks for two planted faults in the circuits, one of which must move a row of the model. One is planted, a lost unit prefix in the CTLE stage that fails the boost row. The second is not planted yet. No slip tried in the blocks that the model is fitted from gave a model row a figure outside its limit, since training stops before tracking can go wrong, and the model bench reports a stopped training as an error with no figures, which the sign-off's faults check would meet as a bench that stops rather than as a figure out of its limit.

Row fault
---------

``tests/faults/ctle_degeneration_unit.patch`` writes the degeneration resistor of ``circuits/ctle_stage.sp`` as ``{1*rscale}`` in place of ``{1k*rscale}``. The two sources of the input pair are then tied together, their capacitors to vss no longer set a zero, and the stage loses its boost. The sign-off's faults check applies the patch to a copy of the project and reruns the row ctle_boost at the slow corner with wire=1, where it misses by more than 11 dB.

.. list-table::
   :header-rows: 1

   * - Run (schematic, ss, wire=1)
     - Boost from DC to 8 GHz at code 7
     - CPU s
   * - ``signoff sim`` of the ctle_ac bench on commit cb5414b
     - 13.42 dB
     - 1.9
   * - the same on a copy of cb5414b with the patch applied
     - -1.73 dB
     - 2.0

Model rows
----------

Of the three rows of training and tracking, only model_tracking can miss by its figure while the bench completes. The training code sets the dLev time-out to 4,900 enabled cycles (9.8 us) and refuses when it is reached, so train_us stays below 10 us whenever training ends trained. It also refuses when the checker has not counted the bits asked for, so tracking_bits never falls below them. ``benches/model.py`` stops with an error when training refuses at any of its three offsets or when the loop monitor counts a violation (dither above 4 codes, or dLev at a rail).

The model's sensitivity was tried by running ``benches/model.py --params`` on copies of ``model/params/tt.txt`` of commit cb5414b with one group of figures moved, in place of a slip in a block. Each complete bench simulates 3.28 Mbit with 1 mV rms of noise and 0.3 ps rms of jitter, seed 1. The runs go in the order +300, -300 and 0 ppm, and the first refusal or loop violation ends the bench. Without a change all three runs train (3.14, 3.14 and 2.12 us) and track with no error.

.. list-table::
   :header-rows: 1

   * - Figures moved in the parameter file
     - Outcome
   * - data slicer sampling instants 4 ps earlier
     - all three trained, no tracking error, -300 ppm trained in 3.65 us
   * - data slicer instants 8 ps earlier, or error slicer instants 8 ps later
     - +300 ppm tracked with no error, -300 ppm stopped on the lock time-out
   * - one or both data slicer instants 11 ps earlier, or error slicer instants 11 ps later
     - +300 ppm tracked with 1 to 8 errors in 262,144 bits, -300 ppm stopped on the lock time-out
   * - data slicer instants 14 ps earlier, or error slicer instants 14 ps later
     - +300 ppm stopped, on the dLev time-out or with the checker out of step after tracking
   * - data slicer instants 18 or 22 ps later
     - all three trained, no tracking error
   * - data slicer instant 8 to 20 ps later for a rising input and as much earlier for a falling one
     - a run stopped on the dLev time-out
   * - error slicer instants 30 to 38 ps earlier
     - +300 ppm stopped on the lock time-out
   * - clk180 spacing 10 ps longer or shorter at every code
     - all three trained, no tracking error
   * - clk180 spacing 14 to 20 ps longer or 15 ps shorter at every code, or 25 ps off at 4 or 16 codes
     - +300 ppm stopped on a time-out or on dither violations
   * - binary interpolator cells of 1, 2, 4 and 4, 6 or 12 units, or of 1, 2, 8 and 8 units, or a unit cell of 3 units
     - all three trained, no tracking error
   * - binary interpolator cells of 1, 2, 4 and 1, 2 or 3 units
     - +300 ppm trained and tracked with no error, then stopped on dither violations
   * - binary cells 2 and 3 swapped
     - -300 ppm stopped on the lock time-out
   * - a gap of 20, 30 or 40 ps in the phase table
     - +300 ppm stopped on the lock time-out
   * - a post-cursor of 0.2 or 0.35 of the pulse added
     - all three trained, no tracking error, the lock 5 or 15 ps after the eye centre
   * - a post-cursor of 0.4 or more added
     - +300 ppm stopped on the dLev time-out
   * - dLev levels scaled by 0.65, 0.7 or 1.5
     - all three trained at dLev codes 30, 28 and 13, no tracking error
   * - demux latency of 2, 3 or 4 words, or a DAC time constant of 1.5 or 5 ns
     - all three trained, no tracking error
   * - a DAC time constant of 20 ns
     - all three trained with no tracking error, then the eye scan at 0 ppm refused

Two slips in slicer_ref were also run through the whole model bench at tt, on the schematic with wire=1, in copies of commit 1cc9188, whose circuits are those of cb5414b. With its four tails in rvt the error slicer's sampling instants moved from 11.25 and 3.38 ps to 12.07 and 3.97 ps (444 CPU s), and with four tails of 4 fins in place of 16 to 12.12 and 4.28 ps with a threshold gain of 1.075 (464 CPU s). In both every model row was met, with training in 3.14 us and no tracking error. The bench without a slip took 461 CPU s and gave the same training and tracking figures.

The lock detector and the open-eye check stop training before the data slicers see errors in every case tried. The one gap is a difference of about 11 ps between the data and the error slicers' sampling instants, which the check cannot see because it reads the error slicers. The training at -300 ppm then runs out of its lock time-out of 2,000 enabled cycles (4.0 us), which a skew of 8 ps already reaches while the run at +300 ppm still locks.
