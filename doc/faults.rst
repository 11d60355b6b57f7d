Planted faults in the circuits
==============================

The specification asks for two planted faults in the circuits, one of which must move a row of the model. The first is a lost unit prefix in the CTLE stage, which fails the boost row. The second gives the interpolator's binary cells 2 and 3 each other's unit counts, which makes training at -300 ppm refuse and fails the row model_tracking_bits at every corner.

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

Model fault
-----------

``tests/faults/pi_binary_cells_swapped.patch`` writes ``units=8`` for the cell of code bit 2 and ``units=4`` for the cell of code bit 3 in ``circuits/pi.sp``, where the weights are 4 and 8. The weight that a code sets then no longer rises with the code within a quadrant. In the phase table of the fit the step from code 7 to code 8 of each quadrant runs 16 to 17 ps backwards and the steps into codes 4 and 12 are 11 to 12 ps long, while every other step stays between 1.0 and 2.6 ps, at each of the three corners. The fit accepts these runs. At every corner training at -300 ppm stops on the lock time-out 4.02 us after train_start and the program refuses, while +300 and 0 ppm train and track with no error. The bench then prints tracking_bits = 0, which misses the row model_tracking_bits (at least 100,000 bits). The sign-off's faults check applies the patch to a copy of the project and reruns that row at every corner.

Each run below is a ``signoff sim`` of the model bench with wire=1, whose block runs are on the schematic and whose training runs are on the model fitted from them, with 1 mV rms of noise and 0.3 ps rms of jitter, seed 1. The runs without the patch are on commit 9986dc7 and simulate 3.28 Mbit each. The runs with it are on a copy of commit e8c9667, whose circuits, benches and model are those of 9986dc7, with the patch applied. They simulate 3.05 Mbit at tt and 3.04 Mbit at ss and ff, since the refused run ends after 4,062 words. The CPU s are those of the whole ``signoff sim``, with its ngspice, Verilator and Python children. With the patch the dither at +300 ppm comes within 0.1 code of the loop monitor's limit of 4 codes at tt and ff, where a violation would end the bench with an error rather than a missed row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Patch
     - train_us
     - tracking_bits
     - tracking_errors
     - refused_runs
     - Dither at +300 ppm (codes)
     - CPU s
   * - tt
     - without
     - 3.14
     - 262144
     - 0
     - 0
     - 2.813
     - 336
   * - tt
     - with
     - none printed
     - 0
     - 0
     - 1
     - 3.902
     - 391
   * - ss
     - without
     - 3.14
     - 262144
     - 0
     - 0
     - 3.167
     - 340
   * - ss
     - with
     - none printed
     - 0
     - 0
     - 1
     - 3.756
     - 369
   * - ff
     - without
     - 3.14
     - 262144
     - 0
     - 0
     - 3.479
     - 403
   * - ff
     - with
     - none printed
     - 0
     - 0
     - 1
     - 3.919
     - 362

Refused training in the model bench
-----------------------------------

A run whose training program refuses is a result of ``benches/model.py``. The bench runs the other offsets, exits 0 and prints refused_runs, the count of refused runs. A refused run counts 0 tracked bits and 0 errors, since no bit was tracked after a completed training, and the bench prints no train_us when any run refused, since a refused run has no training time. On stderr it says which offset refused, after how many clk1g cycles, and the program's reason. The scan, the lock offsets, the dither and the codes are printed only when the 0 ppm run trained, and the worst lock offset and the dither are taken over the runs that trained. A run that crashes or exits non-zero, a training program that neither finishes nor refuses, a loop monitor violation and a line of the training program or the monitor that the bench does not parse still end the bench with an error. The lane bench stops with an error when the 0 ppm run refused, since the transistor lane takes its codes from that run. Run with ``--params`` on the parameter file that the patched copy fitted at tt, the bench of commit 8f3a455 gave the figures of the patched run at tt in the table above and printed this on stderr (18 CPU s).

.. code-block:: text

   model run at -300 ppm: refused after 4061 clk1g cycles, training stopped on the lock time-out (train_busy cleared 4.020 us after train_start)
   no train_us, since training refused at -300 ppm

A clean model bench at tt printed the same figures on commit 0ec6426, before the change, and on 9986dc7, which adds only the line refused_runs = 0. So did ``benches/model.py --params model/params/tt.txt`` on 0ec6426 and on 1273585.

Model rows
----------

Of the three rows of training and tracking, model_tracking can miss by its figure with every run trained, and model_tracking_bits misses once a run refuses. The training code sets the dLev time-out to 4,900 enabled cycles (9.8 us) and refuses when it is reached, so train_us stays below 10 us whenever training ends trained. It also refuses when the checker has not counted the bits asked for, so a run that trained never gives fewer tracked bits than were asked for. The loop monitor counts a violation when the dither exceeds 4 codes or dLev sits at a rail, and the bench then stops with an error.

The model's sensitivity was tried by running ``benches/model.py --params`` on copies of ``model/params/tt.txt`` of commit cb5414b with one group of figures moved, in place of a slip in a block. Each complete bench simulates 3.28 Mbit with 1 mV rms of noise and 0.3 ps rms of jitter, seed 1. The runs go in the order +300, -300 and 0 ppm, and in the bench of cb5414b the first refusal or loop violation ended it. Without a change all three runs train (3.14, 3.14 and 2.12 us) and track with no error.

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
