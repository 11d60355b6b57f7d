Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below is named by its label in the plan's review (R1 to R8). A second reading of the plan added cases S1 and S2. The implementation then changed the plan in eight places (bias ports, the monitor's retiming inputs, the reference pair ratio, the DAC common mode, the CTLE as built, the long channel's loss, the bench coupling capacitors and the interim lane codes), and one reviewer who had only the requirements, the plan and the list of changes worked cases through them. Its findings are C1 to C3, and it found the other five changes sound. A reading of the first lane, with its netlists, its benches and the waveforms of a whole sign-off run, gave L1 to L7, and a reading of the move of the logic to clk1g with an enable gave CK1 and CK2. The changes made while building the logic, the model and the repairs of L1 to L7 (the monitor's reference ratio, the bias block, the CDR's pull-in gear and lock rule, the pacing of the dLev loop and its check, the clock path's sizing and the model's stated figures) were read by one more reviewer who had only the requirements, the plan and the list of changes. Its findings are A1 to A8. The change of ref_dac from resistor strings with switch trees to R-2R ladders was read by one more reviewer who had only the requirements, the plan and the two netlists with their measured levels, and its findings are D1 to D5. A reading of the trained lane, with short seeded runs of clk_cmos alone, the interpolator's operating point at ss, the logic bench with planted mutants of the RTL, the reset test, the model's fit inputs and a whole .ci/run on a clean clone, gave M1 to M11. The runs at the crossings of the corner ranges (doc/crossed_corners.rst) gave X1 and X2, and the search for a planted circuit fault that moves a model row (doc/faults.rst) gave F1 and F2. A reading of ec43ed2 against a whole .ci/run and replays of the pi bench gave N1 to N5, and one more reviewer who had only the requirements and the plan read the plan's release changes and gave five findings labelled R1 to R5 in that review, named below as R1 (ec43ed2) to R5 (ec43ed2) to keep them apart from the first review's labels. A reading of the model's tracking rows against lost_clock_edges gave T1. The table gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it now.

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
     - Latency of at most 6 cycles, a proportional step of 1/8 code on a fractional accumulator, the 300 ppm offset carried by the integral path, and the lane run with the mean code of the 0 ppm run. The logic's own part of the latency is at most 2.25 enabled cycles (3.5 to 4.5 ns from the data port to pi_code), and a pull-in gear of 1/2 code for the first 512 updates fills the integral before lock is judged.
     - Logic bench cases lock_0ppm, lock_+300ppm and lock_-300ppm, which hold the peak-to-peak pi_code dither to 4 codes, and the model bench's rows model_training and model_tracking with its dither figure.
   * - R2
     - Sign-sign LMS settles above zero on a closed eye, so a 40 dB channel would be declared trained.
     - high
     - Training is done only after an open-eye check with the error slicers at half of dLev, and a code at either rail never passes. The too-lossy case is the same stripline at 2.5 times the length (channel/channel_long.sp).
     - Logic bench cases too_lossy (must end on the dLev time-out flag, never trained) and open_eye_check (the nominal channel passes).
   * - R3
     - The height and width budgets were taken at different points of the eye.
     - medium
     - A joint budget at the decision level. At the slow corner the eye must stay above 23 mV either side of zero for 10 ps either side of the lock point.
     - The eye bench prints width_23mv_ui beside the locked height and width, and the model bench prints the lock-to-centre offset (lock_to_centre_ps) at every corner.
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
     - The monitor slicer's reference pair has 2.5 times the transconductance of its signal pair (raised from 1.625 by C2), so its threshold gain is 2.7 to 3.1.
     - The slicer_ref bench prints the monitor's threshold gain, and the model bench's scan at every corner, which the C code refuses unless its counts saturate at both ends.
   * - R7
     - A transmitter that sits at its first bit during the operating point charges the coupling capacitors and offsets the baseline for many bits.
     - medium
     - The bench transmitter stays at zero differential until its first bit.
     - The eye bench prints baseline_mv, and the lane bench fails when the CTLE output's mean over the first PRBS-7 period differs from that over the last by more than 5 mV.
   * - R8
     - rst stops clk1g, so a synchronous reset or an unreset divide-by-two stays unknown, and a test with a free-running clock would pass anyway.
     - medium
     - Every flop of the logic is reset asynchronously from rst, released in step with clk1g. div2 in the slice resets asynchronously.
     - The reset bench (Icarus, clk1g held still during rst), row logic_reset, and tests/test_reset.py with a planted flop that lacks its reset. In flow/reumon.sdc rst is bounded to the synchroniser by a 500 ps set_max_delay with no hold check, and the synchronised reset's recovery and removal are timed at both corners of the flow bench.
   * - S1
     - With a broken or very lossy channel both data slicers read a constant, the dLev loop never moves from code 16, and an open-eye check that counts only low ones passes.
     - high
     - The check counts both ones and zeros in its window, refuses a dLev code below DLEV_FLOOR, whose half would not clear the worst relative offset of the data and error slicers, and refuses both rails. A constant input gives no phase votes, so it never locks.
     - Logic bench cases constant_zeros and constant_ones, which must time out and flag, and the unit cases of tests/test_logic_units.py.
   * - S2
     - Swapped even and odd error streams, an error tree one bit late, or a dead error or monitor slicer leave the data word correct, so every row would pass while the CDR could not lock.
     - high
     - The lane bench predicts err and mon from the CTLE output at the sampling instants and the DAC thresholds and compares them with the words.
     - Lane bench figures err_mismatches and mon_mismatches, held by the project's own rows err_words and mon_words.
   * - C1
     - The 2-fin reference device of the bias block has about 7 mV of threshold sigma, and every tail copies it. At 3 sigma every tail current rises by 21 to 30%, which leaves the second CTLE stage's tail in triode at the slow corner.
     - medium
     - The reference is 16 fins at the tails' 8 uA a fin under a cascode that holds its drain at 0.11 to 0.14 V, fed by a degenerated mirror, so a tail's current sigma from the bias block is 1.4 to 3.4% over 30 seeds. The CTLE, interpolator and clk_rx benches draw their bias from the bias block.
     - The 30-seed mismatch run of the bias block in doc/failures.rst, and every bench that holds the bias block.
   * - C2
     - The monitor's reach (full-scale mlev times a threshold gain of 1.78 to 1.84, less 3 sigma of its offset) falls short of the highest data level over all 64 phases at the slow and typical corners, so real scans would not saturate and the C code would refuse them.
     - medium
     - The reference pair is 2.5 times the signal pair, which gives a full-scale monitor threshold of 205 mV at the slow corner, above the largest data level of 160 mV plus three sigma of the monitor's 10.9 mV offset.
     - The slicer_ref bench at each corner, and the model bench's scan, which must saturate at both ends.
   * - C3
     - Codes from a search on block runs mark prbs_typical met, while the specification asks for the codes that the logic finds on the model, and the Mueller-Muller point lies 5 to 7 ps before the best eye.
     - high
     - The lane bench prints how its codes were found, and the README calls them interim. The key logic_codes in signoff/pending keeps the requirement open until the logic's codes replace the search.
     - Lane bench at every corner and wire load, rows prbs_typical, prbs_corners and prbs_corners_wire2, and the key logic_codes.
   * - L1
     - The whole-lane transient breaks on the time step. With the step free to grow to 4 ps a device evaluation turns to NaN, and the run stops with the timestep too small after 0.15 to 3.5 ns.
     - high
     - Every transient in every bench holds its largest step to 1 ps. The fit's eye runs clock their slicers from the bench and ramp the slice's supply as the lane does, and its phase table comes from the clock path alone. Both eye runs drive the references from the DACs, because with junction areas the runs with slicers held in reset and ideal reference sources stopped with the timestep too small. The static code inputs of the lane and of the eye runs come from 2-fin inverters on the bench supply, and the stepped ones of the phase runs through 1 kohm and the net's wire, since ideal sources on the DAC switch gates, and then 1 kohm sources, each stopped a run at one corner. The bench transmitter's sources float on a common node with no coupling capacitor, since the capacitor's conductance at attosecond steps made the matrix singular at the channel input. Every lossless line of the channels carries rel=10, since a via stub's breakpoints collapsed the step (M11). A run of the lane or model bench that stops with the timestep too small is repeated once with reltol 1e-4 and vntol 0.1 uV, because such stops within the slicers' first decisions moved between runs and corners (key first_decisions in signoff/pending).
     - Lane and model benches at every corner and wire load, and the eye_long bench, the eye run with channel_long once a corner (project row eye_long_bits).
   * - L2
     - Under mismatch the spacing of clk0 and clk180 has a sigma of 3.6 ps at the slow corner, against 1 ps a side in the timing budget.
     - high
     - Not fixed. The interpolator's decode gates and clk_cmos's input pairs, sized for the carry's charge, keep every clk0 edge at all 30 seeds at ss, but the spacing is 18.5 ps at mean plus 3 sigma at ss and 3.12 ps at ff. A skew trim from a register, a buffer before each clk_cmos driver with switched resistors in its pull-down, left 2.97 ps at ss after calibrating each seed once and stopped the seeded runs at ff at their operating point, so it is not in the design. Three attempts are recorded in doc/failures.rst.
     - The clock_spacing bench (30 seeds at ss and ff) and its project row clock_spacing_3sigma, which stands in signoff/pending.
   * - L3
     - The threshold gains and DAC levels are measured at a common mode that the lane never has, and the lane uses the DAC step of 0.7 V at every corner.
     - medium
     - The slicer_ref bench measures the gains at the CTLE output's own common mode of each corner and prints the DAC step of that corner. Its search reads each output just before its clock's next rising edge and runs a step left halfway once more, 73 uV higher. The lane predicts the error and monitor words from the DAC outputs measured over the compared words and the gains of its corner from the slicer_ref runs with wire=1, and the model takes the DAC tables of its corner from the fit's DAC run.
     - The slicer_ref bench, whole at every corner and wire load, the lane bench's err and mon rows, and the model bench's fit.
   * - L4
     - The slicer rows are measured with a 6 ps clock edge, while the lane's clk0 rises in 21 ps at the slow corner.
     - medium
     - The slicer and offset benches clock the slicer through clk_cmos carrying the lane's clk0 load (benches/lane_clock.inc).
     - Rows slicer_resolve, slicer_offset and offset_samples with their wire-load repeats.
   * - L5
     - The lane runs the monitor clock behind the data clock, the opposite of its worst case for kickback.
     - medium
     - The lane runs mon_code = pi_code - 4, modulo 64, and so does the logic outside a scan.
     - The lane bench prints clkm - clk0 (figure monitor_offset_ps) at every corner.
   * - L6
     - No device carries junction areas, so no device has junction capacitance. A trial with a rough rule slowed the slicer's decision for 10 mV from 33 to 65 ps and grew the largest interpolator step to 29.5 deg.
     - high
     - Every device carries ASEJ, ADEJ, PSEJ and PDEJ from one per-fin rule (918e-18 m2 and 122 nm a fin, ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5). The data slicer, slicer_ref, clk_rx and the interpolator were resized for it.
     - Every bench, and tests/test_junctions.py, which checks every device line in circuits/ and benches/ against the rule.
   * - L7
     - The DAC outputs settle with a time constant near 1 ns, so a dLev step is not complete for about two 500 MHz cycles.
     - medium
     - The model carries the DAC's first-order step response with the time constant fitted from a step run of both DACs at its corner. The dLev loop changes its code at most once every 17 enabled cycles and discards the votes of the 8 cycles after a change.
     - The model bench's training runs, and the lane bench, which compares words only when the DAC outputs over them moved by less than half a step.
   * - CK1
     - A register access that ends on a cycle whose enable is low is never sampled, and a three-cycle read spans two enabled edges.
     - high
     - pready is asserted only in enabled cycles, the bench waits for pready, and the C code measures time from the block's cycle counter.
     - Logic bench case registers (accesses started on both phases of the enable, checked by value and by CYCLES, and 128 scan points each read once) and tests/test_logic_units.py.
   * - CK2
     - A 1:2 stage that fills its halves on alternate phases of the toggle puts the older word in bits 31 to 16, so the PRBS checkers never lock.
     - medium
     - The stage shifts on every edge, so the earlier word is always bits 15 to 0. The 500 MHz registers are the flops under nine named instances of reumon_logic, listed once in flow/reumon.sdc, which gives paths from that list to that list two cycles for setup and holds them at the launch edge.
     - Logic bench cases prbs7 and prbs31 with the reset released early and late, which land on different phases of the toggle, and tests/test_logic_bench.py with a planted swap of the halves. tests/test_sdc_enabled.py reads the list from the constraints and shows in a generic Yosys netlist that every listed flop's enable folds to 0 with the toggle's enable tied to 0, and it finds a register that loads every cycle, the 1:2 stage put in the list and a blanket exception. The flow bench times all 160 paths from u_word_pair to u_word_capture at both corners and stops if one is required later than 1.5 periods (the latest was 1.094 ns against the 1.000 ns period in the flow bench run of 36a1bfc).
   * - A1
     - The loop locks about 10 ps before the eye centre, where the first pre- and post-cursors are equal. On an eye of the plan's design target (0.55 UI at the slow corner) the lock point plus the static timing errors would leave almost no opening.
     - high
     - None yet. The eye at the slow corner is 0.815 UI wide and 0.658 UI at 23 mV either side, so the early side keeps about 10.6 ps against the 10 ps one-side budget. A bias on the net vote, set from a register, would move the lock point if a lane misses.
     - Lane bench at every corner and wire load (rows prbs_corners and prbs_corners_wire2), and the model bench's lock_to_centre_ps.
   * - A2
     - A rounded arithmetic mean of pi_code across the wrap from 63 to 0 lands half a UI from the lock point.
     - high
     - The model's loop monitor takes a circular mean of the code over the last 2000 cycles and rounds it modulo 64.
     - Model and lane benches, which print mean_pi_code beside pi_code.
   * - A3
     - Sign-sign LMS settles dLev at the median of the ones, so an eye whose inner level is below a third of its top level fails the open-eye check at half of dLev on every try.
     - high
     - None yet. The eyes of this channel pass the check at the typical corner (CHECK_LOW 0 of a limit of 4). A fixed check level from a register is the fix if a corner fails.
     - Model bench at every corner (row model_training) and logic bench case open_eye_check.
   * - A4
     - The check window could count samples compared at the full dLev before the halved level reached the slicers.
     - medium
     - No change needed. The sequencer waits 12 enabled cycles after halving dLev and 12 more after restoring it, with the CDR held, which covers the 3 to 4 cycles of latency and the DAC's settling.
     - Logic bench case open_eye_check and the unit cases of tests/test_logic_units.py.
   * - A5
     - The spacing of clk0 and clk180 under mismatch is 3.15 ps at the fast corner and clk0 loses edges at the slow corner, against 2 ps.
     - high
     - Not fixed yet, as L2.
     - The clock_spacing bench and its row clock_spacing_3sigma, which stands in signoff/pending.
   * - A6
     - If the interpolator's tails ran at the reference's density, a fully steered side would drop 0.44 V across its load at the slow corner, leaving too little for the switch, pair and tail.
     - medium
     - No change. The tails run at 7 uA a fin (14 uA a unit), and the output swing at the slow corner is 146 mVppd with no reversal.
     - The pi bench at ss and ff, rows pi_codes, pi_monotonic, pi_inl and pi_step with their wire-load repeats.
   * - A7
     - The quoted monitor reach and step disagree with 80 mV times the gain, because the DAC's levels scale with the supply.
     - low
     - No change. The model and the C code take every level from the DAC table that the fit measures at each corner.
     - The model bench's DAC run and fit at every corner.
   * - A8
     - A scan step of 13 mV at the slow corner is more than a fifth of a 60 mVppd eye.
     - low
     - The C code places each edge of the opening by linear interpolation of the density between levels.
     - The model bench's scan_error_pct (the stretch row scan_height) and the density tests of tests/test_training_code.py.
   * - D1
     - The plan's ref_dac row still names a switch tree, its power line gives 0.5 mW for the DACs against about 0.12 mW now, and its lane cost no longer holds. A bench, fit or fault that named the removed tap or tree nodes would stop.
     - medium
     - No project file names a removed node (benches, model, tests and signoff were searched). The README and doc/failures.rst give the ladder DAC and the measured cost, and the lane's energy row carries the lower power.
     - The lane bench's energy row and the whole sign-off run.
   * - D2
     - An R-2R ladder is not monotonic by construction, and switch resistance in its legs shortens the middle step.
     - low
     - 8-fin switches on 64 kohm legs hold the largest step error to 0.12 of a step at ss. The fit refuses a DAC table that does not rise or whose step leaves 0.5 to 1.5 of the mean, and the model and the C code take every level from that table.
     - The model bench's DAC run and fit at every corner, and the DAC table tests of tests/test_fit.py.
   * - D3
     - Kickback from the reference pairs on a 4 kohm output has a shorter memory than on the trees, so its data-dependent ripple may grow by about half, and no bench measures it.
     - low
     - Not measured on its own. The DACs drive the references in the lane, the model's fit runs and the offset bench, and the lane's error and monitor words are compared with predictions made without any ripple.
     - The lane bench's rows err_words and mon_words at tt.
   * - D4
     - The open-eye check's move to half of dLev and the scan's return from code 31 take up to 2.2 ns to settle at ss, more than one enabled cycle.
     - low
     - Not changed. The time constant fell from 0.9 to 0.40 ns at tt, and the model carries the measured step response, so the logic's pacing is checked against it.
     - The model bench's training and scan runs at every corner.
   * - D5
     - The series resistor of a ladder turns negative above a span of about 169 mV, which ngspice would still run.
     - low
     - A test holds it positive for both DAC ranges and negative at 170 mV.
     - tests/test_lane_deck.py.
   * - M1
     - clk_cmos turns every DC offset into spacing. clk0 and clk180 come from two comparators on opposite crossings of one preamplifier, so 10 mV at its input moved the spacing by 8.35 ps at ss, and 30 seeds of clk_cmos alone gave 3.6 ps sigma.
     - high
     - None in the design yet. A fourth attempt, a preamplifier followed by AC-coupled self-biased inverter chains (doc/failures.rst), read 1.35 to 1.39 ps at ss and 0.83 to 0.85 ps at ff in the clock_spacing bench about 3 ns after the start. Its couplings take some 6 ns to settle from the supply ramp at ss, which stopped the model bench's phase run until the run waited 6 ns, and a bench that read the spacing at 2.25 ns, before any carry, gave 2.17 ps at ss. Four ways of shortening the start-up failed. A sixth attempt started every coupling at the running charges of a 7 ns block run, which carried the lane at ss without error, but the bench's seeds, started at the charges without mismatch, read 2.07 ps at ss and 2.51 ps at ss with doubled wire loads at 1.5 ns, so clk_cmos is unchanged and the row stands in signoff/pending.
     - The clock_spacing bench at ss and ff, row clock_spacing_3sigma (pending).
   * - M2
     - At ss the data slicer pushed early by the lock offset, half the spacing error, half the dither, the aperture and the model's error sits 23.6 ps from the eye centre, against 20.6 ps where the eye clears 23 mV, and no lane run has mismatch.
     - high
     - None yet. It follows M1, and then an offset code from the monitor's scan moves the lock point toward the eye centre.
     - ``make lane-mismatch SEED=22 CORNER=ss_0v665_125c``, the lane at ss on the logic's codes with the data clock path under the clock_spacing bench's worst seed, which the bench lane_mismatch runs in CI (rows prbs_clock_mismatch and prbs_clock_mismatch_bits). On 14a9de5 it put clk180 9.97 ps late of half a period and compared 256 bits with no error (schematic, wire = 1). ``make budget`` prints the case of M2 and the measured one-side sum, 25.84 ps against 20.56 ps at ss in the run of 4d7742f (timing_budget in signoff/pending).
   * - M3
     - The interpolator's tails are in triode at ss, with the cells' common source at 75 to 81 mV against the plan's 0.12 V, and the code-8 swing is 0.15 Vppd against 0.3 Vppd.
     - medium
     - None yet. Sizes of the tails, pairs and loads and PMOS current sources in clk_rx were tried (doc/failures.rst). The best raised the common source to 0.140 V but left 0.120 Vppd, since every change that raises the cells' current lowers the output common mode and starves the PMOS select switches, so the switches themselves have to change.
     - The pi bench at ss printing the cells' common-source voltage and the swing at k = 8, built with the registered interpolator and not in the design yet (77 mV and 0.138 Vppd at ss).
   * - M4
     - The spacing figure takes the first code-8 edge 120 ps after the carry from code 7, so 5.6 ps of its 18.5 ps is the interpolator's settling, while every lane holds its codes still.
     - medium
     - None yet. The clock_spacing and pi benches will print the settled spacing and the error after a carry as separate figures, and the carry is judged under the step rows once code retiming is in the slice (code_retiming in signoff/pending). The pi bench now fails a step that it does not measure in both directions.
     - The clock_spacing and pi benches.
   * - M5
     - The reset test kept psel low and paddr at 0, so prdata showed only the constant ID and a register left out of reset went unseen.
     - medium
     - After the release the reset test reads all 23 registers once with psel high and counts a read with an unknown bit of prdata or an unknown pready as an unknown output. With the reset of check_failed removed it reads 1, with LOCK_TIMEOUT's reset removed 1 and with the phase accumulator's 3 (reset bench runs on patched copies).
     - The reset bench, row logic_reset, and the planted fault tests/faults/check_failed_not_reset.patch in signoff's faults check.
   * - M6
     - The lane's and the fit's threshold gains were typed per corner from earlier slicer_ref runs at wire = 1, and the demux latency was typed as 2000 ps.
     - medium
     - The fit measures both gains in its own threshold run (benches/slicer_ref.sp on the corner's netlist at the bench's wire load) and the latency in its own 4.7 ns demux run, writes them into the parameter file, and refuses values outside their ranges. The model and lane benches take them from there and print them. No loop-monitor assertion on the logic's sample-to-code latency is built, because pi_code is the top of an accumulator that one word's vote moves by 1/8 code, so the monitor cannot tell which sample a code step answers without a copy of the RTL's pipeline. The logic's own part stays bounded by the logic bench.
     - The model and lane benches' error_gain, monitor_gain and demux_latency_ps, and tests/test_fit_measures.py and tests/test_demux_latency.py.
   * - M7
     - Nothing tested the dLev floor of the open-eye check, so with the floor term deleted every case passed.
     - medium
     - The logic-bench case dlev_floor_above writes the floor one code above every code the dLev loop took, so the second training must end in check_failed and the dLev time-out with every other condition met. It catches a missing comparison or one off by two codes or more, not one off by one.
     - The logic bench, row logic_bench, and tests/test_logic_bench.py, which deletes the floor term in a copy and expects only dlev_floor_above to fail.
   * - M8
     - The integral range of 1000 ppm was never tested, and INTEGRAL_LIMIT at 700 passed every case.
     - low
     - Unit cases at a ramp of 0.9 code a cycle, which track with the integral at 1844 and -1842, and at 1.2 codes a cycle, which read the integral at its clamp of +2097 or -2097.
     - tests/test_logic_units.py, whose mutant with INTEGRAL_LIMIT at 700 fails all four cases.
   * - M9
     - The sign-off outgrew CI. A whole .ci/run of the trained lane took 116.8 minutes on 8 cores, each lane bench repeated a 21 ns clocked fit run and channel_long's eye run, and the flow and the faults were still to come.
     - high
     - The fit takes its pulse, phase table, threshold gains, demux latency, aperture and DAC tables from short single-purpose runs, three at a time, whose longest (the phase table from the clock path alone) took 206 to 229 CPU s. channel_long's eye run is a bench of its own once a corner (eye_long, about 100 CPU s). The lane transient starts its first word with the first bit sent and ends once 16 words (256 bits) are read. Every lossless line of the channels has rel=10, which took the breakpoints of the via stubs out of every run through a channel. The lane transient at tt took 751 CPU s in CI for 256 compared bits of 310 simulated. The pi bench sweeps both interpolators at once and the offset bench runs each seed's search in one transient, which halved each. The whole .ci/run of commit 8249240 on a clean clone took 33.2 minutes on 8 cores, and the README gives each bench's CPU seconds.
     - The README's CI time from the whole .ci/run, and each bench's CPU seconds in its log.
   * - M10
     - Return loss at ss is met by 0.24 dB, of which the resistors' spread costs 0.74 dB.
     - low
     - None yet. A termination trim code comes after the specification stands.
     - The rl bench at ss and ff at both wire loads, rows return_loss and return_loss_wire2. At the crossing of fast transistors with passives 15% high it read 10.18 dB (make crossed-corners).
   * - M11
     - A second 16 dB channel of another structure broke the fit's clocked run, with the timestep too small at ss and steps below 1 fs that wrdata printed as equal times at ff.
     - high
     - On the project's own second channel (channel/channel_connector.sp) the run at ss took a step of 2.1e-22 s and doubled it twenty times. The cause is the breakpoints of lossless lines without rel=10 (the via stubs and the connector), which fall one delay after every turn of the wave, and one fell 127 ulps after a time point. Every line now has rel=10, transient times are written with 16 digits, and the fit's phase table comes from the clock path alone with no slicer in the sweep. The stop at 19.23 ns on the other channel was not rerun, since that channel is not in the project.
     - make channel-robustness, the fit's runs and the lane on channel_connector at ss, tt and ff, with results in the README.
   * - X1
     - The slicer bench's operating point ended in NaN at ss transistors and -40 C, at ff transistors with passives 15% high, and at the locked ff corner, where no row ran it. With clk low every clocked device of the demux2 load is off, and at 0 C and below its floating latch nodes leak too little for the solver.
     - medium
     - The bench holds those nodes with .ic while the operating point is solved, and the first clk edges rewrite them before any decision is read. The slicer's figures at ss and tt did not move.
     - The project row slicer_resolve_cold (slicer bench at ss transistors, -40 C) and make crossed-corners.
   * - X2
     - At ss transistors, 125 C and passives 15% low the pi bench's up-sweeping clk lost one edge after the wrap from code 63 to 0, where all six code bits fall together on a rising crossing of the interpolator output.
     - low
     - None yet. Every lane holds its codes still, and the retiming that moves all select lines together is not built (code_retiming in signoff/pending).
     - make crossed-corners, the pi bench's lost_edges, listed under lost_clock_edges in signoff/pending.
   * - F1
     - The model bench stopped with an error and no figures whenever a training refused, so a lane that failed to train read as a crashed bench rather than as a missed row, and no circuit slip could move a model row by its figure.
     - medium
     - A refused training is a result. The bench runs every offset, counts no tracked bit for the refused run, prints train_us only when every run trained, and prints refused_runs. A crash, a missing status, an unparsed line and a loop violation stay errors, and the lane bench stops when the 0 ppm run did not train.
     - tests/test_model_bench.py, and the planted fault tests/faults/pi_binary_cells_swapped.patch, which fails model_tracking_bits at tt, ss and ff in signoff's faults check.
   * - F2
     - The lock at -300 ppm has little time to spare. It trains in 3.14 us against the lock time-out of 4.0 us, a skew of 4 ps between the data and the error slicers' sampling instants on the model stretched it to 3.65 us, and 8 ps timed it out while +300 ppm still locked.
     - medium
     - None yet. The skew on transistors is about 4 ps at tt and is carried by the fit's aperture run, and every row is met. A longer lock time-out or a faster pull-in comes with the next change to the loops.
     - The model bench's train_us at tt, ss and ff (row model_training), and the study in doc/faults.rst.
   * - N1
     - The interpolator loses a clock edge on a single code step, at ss with doubled wire loads after 56 to 55 and 24 to 23 and at ss with passives 15% low after the wrap from 63 to 0, and no lane moves its codes.
     - high
     - None in the design yet. The cause is N4. An interpolator that registers each cell's phase after the decode and drives its select lines make-before-break lost and added no edge in a stepped pi bench (doc/failures.rst), but misses the edge move after a step and costs three times as much to simulate, so it is not in pi.
     - The pi bench's lost_edges, printed and read by no row, and lost_clock_edges and code_retiming in signoff/pending. Rows of lost and added edges and of the edge move come with the registered interpolator.
   * - N2
     - The clock spacing row is unmet nine times over (18.5 ps at ss), and the one-side timing at ss sums to 25.84 ps against 20.56 ps.
     - high
     - None in the design yet (M1). The lane at ss with the clock path under the mismatch of the clock_spacing bench's worst seed runs with ``make lane-mismatch SEED=22 CORNER=ss_0v665_125c`` and in CI as the bench lane_mismatch.
     - clock_spacing_3sigma and timing_budget in signoff/pending, ``make budget``, and the mismatched lane run given in the README.
   * - N3
     - CI ran 54.9 minutes on a clean clone, with 5 minutes to spare before the clock path's and the DFE's runs join.
     - medium
     - Every added run is measured before it joins. The AC-coupled converter's clock_spacing bench took 1,694 to 1,949 CPU s a corner against 356 to 474, and the registered interpolator's pi bench 713 to 756 CPU s against 195 with the fit's phase run at 722 CPU s against 219, which together would take CI beyond 60 minutes, so neither joined. A store that let the model bench and the mismatched lane take the block runs of the lane at wire = 1 of their corner brought the whole CI of 1ed3ba3 to 56.3 minutes, but benches share no results, so it is removed and every bench makes its own. With the lane and flow benches at the normal priority and the flow on a thread for every core, the whole CI of 543616c took 67.6 minutes, which leaves at most 12.4 minutes within 80 for the clock path's and the DFE's runs.
     - The README's cost table from the whole .ci/run.
   * - N4
     - The lost edges come from break-before-make in pi's select switches at the bit-3 carries. The arriving and the leaving PMOS switches are both off for a few picoseconds, the carrying cell loses its path and clk_cmos misses a crossing.
     - high
     - None in the design yet. Select lines that fall through a stack and rise through a resistor gave a lead of 18 to 42 ps at ss, and with thermometer cells for bits 3 and 2 and a Gray-code register no edge was lost or added at ss and ff at both wire loads. The first edge after a step within an odd quadrant then overshot the new phase, because the register clock switched the lines on the output's own crossing. Counted on clk and clkb the move reached 21.98 deg at ss against 11.25 deg, and a late but fast turn-off and a delayed register clock did not mend it (doc/failures.rst).
     - The stepped pi bench of the registered interpolator, and lost_clock_edges in signoff/pending.
   * - N5
     - An AC-coupled single-ended converter sees the common-mode swing of a carry, and the settled offsets differ by code.
     - medium
     - None in the design yet. In the AC-coupled converter a 30 to 40 mV common-mode pulse moved the first clk0 edge 6.6 ps, and a differential preamplifier ahead of the chains cut it to 0.7 ps. With the preamplifier the interpolator's output common mode was 525.4 mV at codes 7, 8, 55, 56, 59 and 60 outside a step's own cycle, and two cycles after a step the stepped clk0 lay 0.08 to 0.11 ps from a held one, but 1.13 ps after the carry from 7 to 8 at ss. With the carry glitch of N4 still in pi the spacing just after the 7-to-8 carry was 21.8 ps at ss at mean plus 3 sigma, against 1.35 ps settled.
     - The clock_spacing bench of that converter, which prints the settled spacing and the spacing just after the carry as two figures.
   * - R1 (ec43ed2)
     - A lock-point offset added after the loop is voted back within about 39 enabled cycles, and a correlation at mlev = 0 cannot line the monitor up with clk0.
     - high
     - Open. It belongs to the lock-point change of the plan (a bias register in the phase detector, the monitor aligned at the error level), which follows the clock path.
     - The model bench's lock_to_centre_worst_ps at every corner now (10.0 ps at ss), and a logic bench case with the bias stepped when the change is built.
   * - R2 (ec43ed2)
     - The h1 loop has no fixed point when the error slicers sit at +dLev alone, so h1 climbs to its rail.
     - high
     - Open. It belongs to the one-tap DFE (dfe in signoff/pending), whose h1 comes from dLev adapted separately over ones after a one and after a zero.
     - Logic bench cases with a known post-cursor, none and a rail, and the DFE lane rows, when the DFE is built.
   * - R3 (ec43ed2)
     - A register ahead of pi's decode leaves the quadrant and the step bits disagreeing for the decode's delay at each quadrant carry, and the output jumps a quadrant and back.
     - high
     - None in the design yet. The registered interpolator of N4 registers each cell's decoded phase in Gray code, so a step changes one register bit of a cell, and lost and added no edge across every carry and the wrap from 63 to 0.
     - The stepped pi bench of that interpolator, and code_retiming in signoff/pending.
   * - R4 (ec43ed2)
     - The DFE's 32 selections as a ripple would add 0.9 to 1.6 ns to the phase detector's path at slow, which has 87 ps of slack.
     - high
     - Open. It belongs to the one-tap DFE, whose selection is a parallel prefix of five levels with any stage counted in the loop latency.
     - The flow's rows with the DFE in the logic, and the dither at ss, when the DFE is built.
   * - R5 (ec43ed2)
     - A 50 ohm replica at 20 uA gives 1 mV against 3.4 mV of comparator offset, so a termination trim search would end at a rail, and the ss top rail gives 9.3 dB of return loss.
     - medium
     - Open. It belongs to the termination trim of the plan, with a 10 kohm replica read in both orders and rail codes flagged.
     - The rl bench at every corner with the trimmed code, and a trim case at each rail, when the trim is built.
   * - T1
     - The tracking rows come from the model, which loses no clock edges, but at ss the slice's clock can lose one where several code bits change.
     - medium
     - None yet. The datasheet and README say so.
     - lost_clock_edges in signoff/pending.
