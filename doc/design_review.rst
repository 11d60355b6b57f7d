Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below is named by its label in the plan's review (R1 to R8). A second reading of the plan added cases S1 and S2. The implementation then changed the plan in eight places (bias ports, the monitor's retiming inputs, the reference pair ratio, the DAC common mode, the CTLE as built, the long channel's loss, the bench coupling capacitors and the interim lane codes), and one reviewer who had only the requirements, the plan and the list of changes worked cases through them. Its findings are C1 to C3, and it found the other five changes sound. A reading of the first lane, with its netlists, its benches and the waveforms of a whole sign-off run, gave L1 to L7, and a reading of the move of the logic to clk1g with an enable gave CK1 and CK2. The table gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A bang-bang CDR with a 12-cycle latency keeps moving for 13 cycles past lock, about 50 ps of dither against a 25 ps eye at the slow corner.
     - high
     - Latency of at most 6 cycles, a proportional step of 1/8 code on a fractional accumulator, the 300 ppm offset carried by the integral path, and the lane run with the mean code of the 0 ppm run.
     - Not yet covered. The logic and the model are not built, and rows model_training and model_tracking stand in signoff/pending.
   * - R2
     - Sign-sign LMS settles above zero on a closed eye, so a 40 dB channel would be declared trained.
     - high
     - Training is done only after an open-eye check with the error slicers at half of dLev, and a code at either rail never passes. The too-lossy case is the same stripline at 2.5 times the length (channel/channel_long.sp).
     - Not yet covered. The logic is not built, and rows logic_bench and the key open_eye_check stand in signoff/pending.
   * - R3
     - The height and width budgets were taken at different points of the eye.
     - medium
     - A joint budget at the decision level. At the slow corner the eye must stay above 23 mV either side of zero for 10 ps either side of the lock point.
     - The eye bench prints width_23mv_ui beside the locked height and width. The model figure (lock-to-centre offset) comes with the model.
   * - R4
     - Interpolator INL is set by the shape of its input edges, and a merely stiff clk_rx can pass at the slow corner while its largest step is three nominal steps at the fast one.
     - medium
     - clk_rx shapes its outputs close to a sine with a load that does not change with the code, and the interpolator load is sized for 0.3 Vppd at k = 8.
     - The pi bench at ss_0v665_125c and ff_0v735_m40c, rows pi_inl and pi_step with their wire-load repeats.
   * - R5
     - Input pairs of 16 fins with the latch given the rest make the offset sigma exactly 5 mV, so 50 seeds exceed the limit about half the time.
     - medium
     - Design sigma of 4.2 mV, with input devices of at least 24 fins.
     - The offset bench over 50 fixed seeds, rows slicer_offset and offset_samples.
   * - R6
     - The outer data levels at the typical corner lie beyond the monitor DAC's 80 mV, so real scans are truncated.
     - medium
     - The monitor slicer's reference pair has 1.5 to 2 times the transconductance of its signal pair.
     - The slicer_ref bench prints the monitor's threshold gain. The scan test at the fast corner comes with the model.
   * - R7
     - A transmitter that sits at its first bit during the operating point charges the coupling capacitors and offsets the baseline for many bits.
     - medium
     - The bench transmitter stays at zero differential until its first bit.
     - The eye bench prints baseline_mv, and the lane bench fails when the CTLE output's mean over the first PRBS-7 period differs from that over the last by more than 5 mV.
   * - R8
     - rst stops clk1g, so a synchronous reset or an unreset divide-by-two stays unknown, and a test with a free-running clock would pass anyway.
     - medium
     - Every flop of the logic is reset asynchronously from rst, released in step with clk1g. div2 in the slice resets asynchronously.
     - Not yet covered. The logic and its Icarus reset test are not built, and row logic_reset stands in signoff/pending.
   * - S1
     - With a broken or very lossy channel both data slicers read a constant, the dLev loop never moves from code 16, and an open-eye check that counts only low ones passes.
     - high
     - The check must count both ones and zeros in its window and refuse a dLev code whose half is not above the worst relative offset of the data and error slicers.
     - Not yet covered. The rule stands with the key open_eye_check in signoff/pending until the logic is built.
   * - S2
     - Swapped even and odd error streams, an error tree one bit late, or a dead error or monitor slicer leave the data word correct, so every row would pass while the CDR could not lock.
     - high
     - The lane bench predicts err and mon from the CTLE output at the sampling instants and the DAC thresholds and compares them with the words.
     - Lane bench figures err_mismatches and mon_mismatches, held by the project's own rows err_words and mon_words.
   * - C1
     - The 2-fin reference device of the bias block has about 7 mV of threshold sigma, and every tail copies it. At 3 sigma every tail current rises by 21 to 30%, which leaves the second CTLE stage's tail in triode at the slow corner.
     - medium
     - Not fixed yet. The reference must run at the tails' current density with 16 fins or more and hold its drain at the tails' 0.12 V, and the CTLE, interpolator and clk_rx benches must draw their bias from the bias block.
     - Not yet covered. The key bias_reference stands in signoff/pending.
   * - C2
     - The monitor's reach (full-scale mlev times a threshold gain of 1.78 to 1.84, less 3 sigma of its offset) falls short of the highest data level over all 64 phases at the slow and typical corners, so real scans would not saturate and the C code would refuse them.
     - medium
     - Not fixed yet. The reach must cover the largest level over all phases plus 3 sigma of offset, about 180 mV at slow, which needs a threshold gain near 2.4 or a wider DAC.
     - Not yet covered. The key monitor_reach stands in signoff/pending, with the scan test that comes with the model.
   * - C3
     - Codes from a search on block runs mark prbs_typical met, while the specification asks for the codes that the logic finds on the model, and the Mueller-Muller point lies 5 to 7 ps before the best eye.
     - high
     - The lane bench prints how its codes were found, and the README calls them interim. The key logic_codes in signoff/pending keeps the requirement open until the logic's codes replace the search.
     - Lane bench at every corner and wire load, rows prbs_typical, prbs_corners and prbs_corners_wire2, and the key logic_codes.
   * - L1
     - The whole-lane transient breaks on the time step. With the step free to grow to 4 ps a device evaluation turns to NaN, and the run stops with the timestep too small after 0.15 to 3.5 ns.
     - high
     - Every transient of the lane bench holds its largest step to 1 ps, and the eye run of its code search sets a nodeset on each slicer output. The block runs with channel_long in place of the channel are not run yet.
     - Lane bench at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c, at wire=1 and wire=2. The run with channel_long stands as the key long_channel_search in signoff/pending.
   * - L2
     - Under mismatch the spacing of clk0 and clk180 has a sigma of 3.6 ps at the slow corner, against 1 ps a side in the timing budget.
     - high
     - Not fixed yet. The clock path must be sized for matching or get a skew correction set from a register.
     - Not yet covered. The key clock_spacing stands in signoff/pending.
   * - L3
     - The threshold gains and DAC levels are measured at a common mode that the lane never has, and the lane uses the DAC step of 0.7 V at every corner.
     - medium
     - Not fixed yet. The DAC common mode must track the CTLE output, or each bench must sit at the CTLE output's common mode of its corner.
     - Not yet covered. The key threshold_common_mode stands in signoff/pending.
   * - L4
     - The slicer rows are measured with a 6 ps clock edge, while the lane's clk0 rises in 21 ps at the slow corner.
     - medium
     - Not fixed yet. The slicer and offset benches must clock the slicer through clk_cmos carrying the lane's clk0 load.
     - Not yet covered. The key slicer_clock_edge stands in signoff/pending.
   * - L5
     - The lane runs the monitor clock behind the data clock, the opposite of its worst case for kickback.
     - medium
     - Not fixed yet. The lane must run mon_code = pi_code - 4, modulo 64.
     - Not yet covered. The key monitor_lead stands in signoff/pending.
   * - L6
     - No device carries junction areas, so no device has junction capacitance. A trial with a rough rule slowed the slicer's decision for 10 mV from 33 to 65 ps and grew the largest interpolator step to 29.5 deg.
     - high
     - Not fixed yet. Every device needs ASEJ, ADEJ, PSEJ and PDEJ from one per-fin rule, and the slicer and interpolator must then be resized.
     - Not yet covered. The key junction_areas stands in signoff/pending.
   * - L7
     - The DAC outputs settle with a time constant near 1 ns, so a dLev step is not complete for about two 500 MHz cycles.
     - medium
     - Not fixed yet. The model must carry the DAC's step response, and the dLev loop must update no faster than the DAC settles to half a step.
     - Not yet covered. The model and the logic are not built (keys model and rtl).
   * - CK1
     - A register access that ends on a cycle whose enable is low is never sampled, and a three-cycle read spans two enabled edges.
     - high
     - pready is asserted only in enabled cycles, the bench waits for pready, and the C code measures time from the block's cycle counter.
     - Not yet covered. The logic is not built (key rtl, row logic_bench).
   * - CK2
     - A 1:2 stage that fills its halves on alternate phases of the toggle puts the older word in bits 31 to 16, so the PRBS checkers never lock.
     - medium
     - The stage shifts on every edge, so the earlier word is always bits 15 to 0, and the two-cycle constraint names the 500 MHz registers by instance.
     - Not yet covered. The logic is not built (key rtl, row logic_bench).
