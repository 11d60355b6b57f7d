Registers
=========

The logic holds 32-bit registers at byte addresses on an APB-like bus (psel, penable, pwrite, paddr, pwdata, prdata, pready). The block runs on the 500 MHz side, whose registers update on the rising edges of clk1g at which the toggle enable is high. pready is asserted only in an enabled cycle, and only when psel was already high at the previous clk1g edge, so each access completes on exactly one enabled edge and a read's side effect happens once. A master holds psel for a setup cycle, then asserts penable and waits for pready. prdata is registered on every clk1g edge from paddr. A start bit that is still pending already reads as busy in STATUS, with the flags it clears shown cleared.

Register map
------------

The addresses, flags and fields are defined once in the package ``rtl/reumon_registers_pkg.sv``, which the register block and the benches import, as ``REGISTER_NAME`` for an address, a bit index for a flag and ``NAME_SHIFT`` with ``NAME_WIDTH`` for a field. The table names each flag and field as the package does. ``sw/registers.h`` gives the C code the same map, with flags as masks and fields as ``NAME_SHIFT`` and ``NAME_MASK`` (``FIELD(value, NAME)`` takes one out), and ``tests/test_register_map.py`` fails on any address, flag or field that differs between the two or is missing from either.

Unused addresses read as 0 and ignore writes. Time-outs and windows count enabled cycles of 2 ns.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 56

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - ID
     - RO
     - 0x52450001
     - Block identifier.
   * - 0x04
     - CONTROL
     - RW
     - 0x0
     - [0] CONTROL_TRAIN_START, [1] CONTROL_SCAN_START and [3] CONTROL_CHECKER_CLEAR act when written as 1 and read as 0. [2] CONTROL_PATTERN selects PRBS-7 (0) or PRBS-31 (1). [4] CONTROL_FORCE drives pi_code and dlev from FORCE.
   * - 0x08
     - STATUS
     - RO
     - 0x0
     - [0] train_busy, [1] trained, [2] lock_timeout, [3] dlev_timeout, [4] scan_busy, [5] scan_ready, [6] scan_timeout, [7] scan_done, [8] checker_synced, [9] locked, [10] check_failed, each named STATUS_ and the flag in capitals.
   * - 0x0C
     - CODES
     - RO
     - 0x10103C00
     - [5:0] pi_code (CODES_PI), [13:8] mon_code (CODES_MON), [20:16] dlev (CODES_DLEV), [28:24] mlev (CODES_MLEV), as driven to the slice.
   * - 0x10
     - BOOST
     - RW
     - 0x4
     - [2:0] CTLE boost code (BOOST_CODE).
   * - 0x14
     - LOCK_TIMEOUT
     - RW
     - 4000
     - Cycles from train_start allowed for the first lock.
   * - 0x18
     - DLEV_TIMEOUT
     - RW
     - 5000
     - Cycles from train_start allowed for dLev adaptation and a passed check.
   * - 0x1C
     - SCAN_WORDS
     - RW
     - 16
     - Words counted at each scan point (16 monitor samples a word). 0 counts one word.
   * - 0x20
     - SCAN_TIMEOUT
     - RW
     - 100000
     - Cycles a scan point may wait to be read.
   * - 0x24
     - SCAN_POINT
     - RO
     - 0x0
     - [5:0] phase step from pi_code (SCAN_POINT_PHASE) and [12:8] mlev code (SCAN_POINT_LEVEL) of the point in SCAN_COUNT.
   * - 0x28
     - SCAN_COUNT
     - RO
     - 0x0
     - Monitor ones counted at the point. A read while scan_ready is set clears it and advances the scan.
   * - 0x2C
     - PRBS_BITS
     - RO
     - 0x0
     - Bits checked while synced since checker_clear, saturating.
   * - 0x30
     - PRBS_ERRORS
     - RO
     - 0x0
     - Bit errors counted while synced since checker_clear, saturating.
   * - 0x34
     - CYCLES
     - RO
     - 0x0
     - Free-running count of enabled cycles.
   * - 0x38
     - CDR_INTEGRAL
     - RO
     - 0x0
     - Integral path of the CDR loop, signed, in 1/2048 code a cycle (629 at 300 ppm).
   * - 0x3C
     - CHECK_WINDOW
     - RW
     - 256
     - Cycles counted by the open-eye check. 0 counts one cycle.
   * - 0x40
     - CHECK_LIMITS
     - RW
     - 0x04000004
     - [15:0] largest count of d = 1 samples below half of dLev that passes (CHECK_LIMITS_LOW_LIMIT), [31:16] least count of ones and of zeros in the window (CHECK_LIMITS_LEAST_SAMPLES).
   * - 0x44
     - DLEV_FLOOR
     - RW
     - 7
     - [4:0] least dLev code that passes the check (DLEV_FLOOR_CODE).
   * - 0x48
     - FORCE
     - RW
     - 0x00100000
     - [5:0] pi_code (FORCE_PI) and [20:16] dlev (FORCE_DLEV) while CONTROL.force is set.
   * - 0x4C
     - LOCK_LIMITS
     - RW
     - 0x00400020
     - [15:0] largest difference of up and down votes in a lock window (LOCK_LIMITS_IMBALANCE), [31:16] least count of cycles with a nonzero net vote in it (LOCK_LIMITS_VOTES).
   * - 0x50
     - CHECK_LOW
     - RO
     - 0x0
     - [15:0] d = 1 samples below half of dLev in the last open-eye check, saturating (CHECK_LOW_COUNT).
   * - 0x54
     - CHECK_SAMPLES
     - RO
     - 0x0
     - [15:0] ones (CHECK_SAMPLES_ONES) and [31:16] zeros (CHECK_SAMPLES_ZEROS) in the last open-eye check, saturating.
   * - 0x58
     - LOCK_RUN
     - RW
     - 32
     - [15:0] longest run of cycles with the same nonzero net phase vote that a locked window may hold (LOCK_RUN_LONGEST).

Training
--------

train_start reloads the dLev code to 16, clears the CDR's integral path and runs the CDR and dLev loops together. The CDR starts in pull-in, described under Loops, and the lock detector judges windows of 256 cycles from the first cycle after it. A window is locked when at least LOCK_LIMITS[31:16] of its cycles carry a nonzero net phase vote, the up and down votes differ by at most LOCK_LIMITS[15:0], and no run of consecutive cycles with the same nonzero net vote is longer than LOCK_RUN[15:0]. A cycle without a net vote ends a run, and a run that began in the previous window counts whole. A constant input gives no vote and never locks. A slipping phase can balance its up and down votes over a window, but it does so in long runs of each sign, which the run limit refuses. dLev has settled when its code spanned at most two steps in the same window.

After a window that is both locked and settled, the CDR is held and the error slicers move to half of dLev (the dlev output is the code shifted right by one). After 12 cycles for the DAC and the pipeline, the check counts CHECK_WINDOW cycles. It passes only if the d = 1 samples below that level number at most CHECK_LIMITS[15:0], the window holds at least CHECK_LIMITS[31:16] ones and as many zeros, the dLev code is at least DLEV_FLOOR, and the code is neither 0 nor 31. The error slicers then return to dLev for 12 cycles with the CDR still held. A pass sets trained and clears train_busy, and both loops keep tracking. A failure sets check_failed and returns to adapting with a fresh lock window.

lock_timeout is set when no window has locked LOCK_TIMEOUT cycles after train_start, so a loop that never locks, because the input is constant or the phase keeps slipping, ends in it. dlev_timeout is set when training has not passed the check after DLEV_TIMEOUT cycles. Either flag clears train_busy and stops both loops. CONTROL.force overrides the codes in every state, the halved dLev of the check included, so a training run with force set proves nothing.

Loops
-----

The phase detector is sign-sign Mueller-Muller on the 32-bit word. Each bit with d(k) = 1 and d(k-1) different from d(k+1) votes up when its error sample equals d(k-1), and down otherwise. d(-1) is the last bit of the previous word and d(32) is bit 0 of the demux word at the 1:2 stage's input. The sign of the word's net vote drives the loop, and a positive sign raises pi_code, which is a later phase.

The CDR loop is a 17-bit phase accumulator in 1/2048 code, whose top 6 bits are pi_code and wrap modulo 64. Each cycle it adds the integral path and a proportional step of 1/8 code in the direction of the vote. For the first 512 phase updates after train_start the proportional step is 1/2 code instead. That pull-in holds the phase against a 300 ppm offset (0.31 code a cycle) while the integral path fills, where 1/8 code alone would let the phase slip until the integral had caught up. The integral path moves by 1/2048 code a cycle for each vote and is clamped at 2097, which is 1000 ppm. While the CDR is held, the votes are ignored and the phase keeps turning at the integral's rate, so a frequency offset stays tracked through the check.

A word at the data port reaches pi_code in at most 4.5 ns (2.25 enabled cycles). It spends 1.5 to 2.5 ns in the 1:2 stage, is captured on an enabled edge, and its vote enters the accumulator on the next enabled edge.

The dLev loop is sign-sign LMS on d = 1 samples. The word's net vote moves a 4-bit fraction, and the 5-bit code steps when the fraction overflows in either direction, after which the fraction restarts at its middle. Every change of the dlev output discards the votes of the next 8 cycles, so the DAC settles and the words sampled before the change leave the pipeline, and the code changes at most once every 17 cycles.

Eye scan
--------

scan_start steps the phase from pi_code + 0 to pi_code + 63 (modulo 64) in the outer loop and mlev from 0 to 31 in the inner loop. After 12 cycles of settling, each point counts the monitor ones over SCAN_WORDS words, then sets scan_ready and waits for SCAN_COUNT to be read. A point left unread for SCAN_TIMEOUT cycles sets scan_timeout and ends the scan, and the last point's read sets scan_done. pi_code follows the CDR loop during the scan. Outside a scan mon_code is pi_code - 4 (modulo 64) and mlev is 16.

PRBS checker
------------

The checker loads its register from the received bits until four words in a row follow the selected pattern from a nonzero register, then runs free and counts each bit error once. Four words in a row with 8 or more errors drop sync. Changing the pattern or writing checker_clear resynchronises it, and checker_clear also clears both counters.
