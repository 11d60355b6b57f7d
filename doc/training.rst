Training code
=============

The training code in ``sw/`` is C that runs inside the Verilator model of the lane and drives the logic through its registers. It trains the CDR and dLev loops, counts PRBS errors while the loops track, scans the eye with the monitor slicer, and turns the scan into a density from which it reports the eye height and width. The same files compile as C with gcc and as C++, because Verilator builds ``.c`` files with the C++ compiler, so every function that the bench calls is declared ``extern "C"``.

Register access
---------------

Verilator does not allow timing controls in an exported DPI task, so the program cannot wait on the bench's clock from C. It runs instead as a coroutine on its own ucontext stack. ``reg_read`` and ``reg_write`` post one access and switch back to the bench. The bus master in ``model/bench/bus_master.sv`` takes the access with ``bus_next`` on an idle clk1g edge, drives the setup and access phases, waits for pready on an edge and hands the read data back with ``bus_complete``, which resumes the program until its next access. An access takes a varying number of clk1g cycles, so the program takes all time from the CYCLES register (2 ns an enabled cycle) and never from the number of calls. The program names registers, flags and fields from ``sw/registers.h``, which holds the map of ``rtl/reumon_registers_pkg.sv`` (doc/registers.rst), and reads a field with ``FIELD(value, NAME)``. The model must stay single-threaded, because the coroutine has to be resumed on the thread that created it.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - DPI function
     - Use
   * - ``training_level(code, level_mv)``
     - Called by the bench for mlev codes 0 to 31 before the first access. The level is the monitor threshold at the CTLE output in mV at the corner run (DAC level times the monitor's threshold gain).
   * - ``training_setup(mode, tracking_words)``
     - Called once before the first access. The mode is train, track, scan or all, and tracking checks 32 bits a tracking word.
   * - ``bus_next(write, address, wdata)``
     - Returns 1 with an access, 0 when the program has finished and -1 when it has finished with a refusal. The first call starts the program.
   * - ``bus_complete(rdata)``
     - Ends the pending access and resumes the program.

The bus master has the ports clk1g, rst, mode (string), tracking_words (int), levels_mv (real array of 32), the bus signals of the logic, and two outputs, done and failed. It reads mode, tracking_words and levels_mv on the first clk1g edge after rst falls, calls ``training_level`` and ``training_setup`` there, and calls ``bus_next`` on every idle edge after that until the program has finished.

Sequence
--------

Every mode trains first. The program checks ID, writes LOCK_TIMEOUT and DLEV_TIMEOUT, reads CYCLES, writes train_start with the pattern bit kept and force cleared, and polls STATUS and CYCLES until train_busy has been seen set and then clear. Both time-outs count from train_start. DLEV_TIMEOUT is 4900 cycles rather than 5000, so a training that ends with trained set meets the 10 us of the specification with the start write and the last poll included. The training time is the difference between the CYCLES read before train_start and the one read after the last poll. The program then prints the flags and the codes, and it refuses to go on unless trained is set.

Tracking (modes track and all) writes checker_clear, reads PRBS_BITS until it holds at least 32 bits a tracking word, and then reads PRBS_ERRORS. A bit count above 32 bits an enabled cycle since the clear can only be the count from before it, so such a reading is ignored. Errors are read after the bits, so the error count can include errors of the few words checked between the two reads, which errs towards more errors.

The scan (modes scan and all) reads SCAN_WORDS and writes scan_start. For each of the 2048 points it waits for scan_ready, reads SCAN_POINT and compares it with the expected point (phase step 0 to 63 outer, level code 0 to 31 inner), then reads SCAN_COUNT exactly once, since that read advances the scan. After the last point scan_done must be set with no point waiting.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Register
     - Access
     - Use
   * - ID
     - read
     - Must read 0x52450001.
   * - CONTROL
     - read, write
     - train_start, checker_clear and scan_start. The pattern bit is kept as found.
   * - STATUS
     - read
     - train_busy, trained, lock_timeout, dlev_timeout, check_failed and locked after training, checker_synced after tracking, scan_busy, scan_ready, scan_timeout and scan_done during the scan.
   * - CODES
     - read
     - pi_code, mon_code, dlev and mlev after training and after tracking.
   * - LOCK_TIMEOUT
     - write, read
     - 2000 cycles (4 us).
   * - DLEV_TIMEOUT
     - write, read
     - 4900 cycles (9.8 us).
   * - SCAN_WORDS
     - read
     - 16 monitor samples a word at each point.
   * - SCAN_POINT, SCAN_COUNT
     - read
     - Each point once, in order.
   * - PRBS_BITS, PRBS_ERRORS
     - read
     - Tracking result.
   * - CYCLES
     - read
     - All time.
   * - CDR_INTEGRAL
     - read
     - Integral path after tracking, signed raw value.

Density and eye
---------------

A count is the number of monitor samples above a level, and its fraction of the samples at the point falls from 1 to 0 as the level rises. The density at a level is the central difference of that fraction over the two neighbouring levels, the fraction at the level below minus the fraction at the level above, divided by the difference of their levels in mV. It is a fraction of the samples a mV, and one-sided differences serve the two end levels. Both differences change sign together when the table runs from high to low, so a table in either order gives the same density and the same eye.

At each phase step the opening is the span between the levels above and below the level nearest 0 mV at which the density first exceeds 0.1% of the samples a mV, each placed by linear interpolation of the density between the last level under that limit and the first level over it, and the opening is zero when the level nearest 0 mV is over the limit itself or no level on one side is. The eye height is the largest opening over the 64 phase steps, and the eye width is the longest circular run of phase steps with a non-zero opening, at 1/32 UI a step. The program also prints the phase step of the largest opening, its lower and upper edges, and the centre of the widest run from the data clock modulo one UI, positive when later.

On two Gaussian rails of 20 mV sigma and levels 9.3 mV apart, each edge falls within 2.5 mV of the level where the Gaussians' own density crosses the limit. The central difference averages the density over two level steps, which moves the edges inwards by about 2 mV there. With the reset value of SCAN_WORDS (256 samples a point) about five samples within two level steps close a level. Between points of a PRBS-7 scan the count of upper-rail samples changes by at most two, well under the limit, while PRBS-31 changes it by about the square root of half the samples, so a PRBS-31 scan needs at least 1024 words a point.

Refusals
--------

The program refuses when a step cannot give a result that can be trusted. It prints ``training: refused = REASON`` and ``training: status = refused``, and ``bus_next`` returns -1 from then on. The bus master then sets failed with done. lane_tb then ends normally with the refusal in its log, which the model bench reads as a result of that run, while logic_tb judges the refusal against the case it runs.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Reason printed
   * - No training_setup before the first access, an unknown mode, no tracking words, or a level code without training_level in a scan mode
     - names the missing or wrong set-up
   * - ID other than 0x52450001
     - ID reads ...
   * - lock_timeout or dlev_timeout at the end of training
     - training stopped on the lock (or dLev) time-out
   * - train_busy never set, or still set 5900 cycles after train_start
     - train_busy never set (still set) ...
   * - Training ended with neither trained nor a time-out flag
     - training ended with neither trained nor a time-out flag set
   * - Fewer bits than requested within 10000 cycles beyond their own time, or checker_synced clear after tracking
     - checker counted ..., checker is not synchronised
   * - scan_timeout set, a point out of order, no point within SCAN_WORDS + 4096 cycles, scan_done before 2048 points, or a point beyond the last
     - names the point
   * - A count above the samples of a point, or levels not strictly monotonic or not finite
     - names the count or the table
   * - At any phase step, more than 1/64 of the samples below the lowest level or above the highest
     - counts do not saturate at the lowest (highest) level, with the phase step and count
   * - The eye open at every phase step
     - no crossing bounds its width

A closed eye (no phase step with an opening) is not refused. It is reported as a height and width of zero.

Tests
-----

``tests/test_training_code.py`` builds the code with gcc in a temporary folder and runs it through two small drivers in ``tests/training/``. ``eye_check`` runs the density and eye code alone on a scan file. ``stub_bench`` acts as the bench and a fake register block, which trains for 1234 enabled cycles and spends three enabled cycles on each access, and it can inject each fault of the table above.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Checks
   * - Two-Gaussian scan
     - Edges within 2.5 mV of the Gaussians' crossing of the limit at every open phase step, height within 4 mV, the exact open phase steps, width, phase step of the height and centre, with the widest eye on either side of the cycle.
   * - Best eye in either order
     - A taller narrow eye and a wider short eye, swapped between the two halves of the cycle, give the height of the one and the width of the other.
   * - Density
     - The central difference of the Gaussians' own fractions within 2e-5 a mV, positive at the rails and within 10% of the Gaussian's peak.
   * - Swapped levels
     - The table and counts from high to low give the same eye and the same density, and a swapped table with unswapped counts is refused.
   * - Truncated counts
     - Rails beyond either end of the table, a scan cut to 1500 points, a garbled scan file and a count above the samples fail.
   * - Training on the stub bus
     - The time-outs written, train_us from CYCLES, flags, codes, tracking bits and errors, every point read once, the eye as ``eye_check`` finds it, and each injected fault refused with its reason and a failed status.
   * - Bus master in Verilator
     - ``bus_master.sv`` with a fake register block that completes accesses only on enabled edges. A whole run in mode all reads every point once, and a lock time-out ends with a non-zero exit status.

Results
-------

The runs below are the model bench at tt_0v70_25c in the whole sign-off run of commit 30b86de (parameters fitted from that corner's block runs of the schematic), and the logic bench's too-lossy case (model/params/tt_long.txt). Each assumes 1 mV rms of noise at the CTLE output and 0.3 ps rms of jitter (seed 1), so the error counts are model estimates.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 16 12 12 12

   * - Run
     - train_us
     - trained
     - Tracking bits and errors
     - Eye height
     - Eye width
     - Corner
   * - +300 ppm
     - 3.140
     - yes
     - 262144, 0
     - not scanned
     - not scanned
     - tt
   * - -300 ppm
     - 3.140
     - yes
     - 262144, 0
     - not scanned
     - not scanned
     - tt
   * - 0 ppm with scan
     - 2.116
     - yes
     - 262144, 0
     - 138.86 mV
     - 0.8125 UI
     - tt
   * - Too-lossy channel
     - 9.820
     - no, dLev time-out
     - not tracked
     - not scanned
     - not scanned
     - tt
