Crossed corners
===============

The slice is signed off at three locked corners: typical (tt transistors, 0.70 V, 25 C), slow (ss transistors, 0.665 V, 125 C, resistors and capacitors 15% high) and fast (ff transistors, 0.735 V, -40 C, resistors and capacitors 15% low). The specification's ranges, 0.7 V within 5%, -40 to 125 C and passives within 15%, also allow crossings that these corners leave out. Each block's shortest bench is run once at four of them, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_0v665_m40c
     - ss
     - 0.665 V
     - -40 C
     - 15% high
   * - ff_0v665_125c
     - ff
     - 0.665 V
     - 125 C
     - 15% low
   * - ff_0v735_m40c_passives_high
     - ff
     - 0.735 V
     - -40 C
     - 15% high
   * - ss_0v665_125c_passives_low
     - ss
     - 0.665 V
     - 125 C
     - 15% low

Runs
----

``make crossed-corners JOBS=N`` runs every bench below at every crossing, N runs at a time, each through ``signoff sim`` with one ngspice thread, signoff's fixed seed and wire = 1, in its own folder under build/crossed/. The crossings are corners of ``benches/crossed_corners.toml``, which includes ``signoff/reumon.toml`` and adds them. CI runs only the configurations in signoff/, so it never runs them. ``signoff sim`` combines several ``--at`` options (temp and wire together gave the same figures as a corner with that temperature, 10.2185 dB of return loss and 43.37 ps for the slicer at slow transistors and -40 C), but it refuses ``--at rscale`` or ``--at cscale`` for a deck that does not name them itself, and none of the seven decks names both outside its cells, so the passives of a crossing are set by a corner. Each run also passes its crossing's temperature with ``--at``, because a row's own ``at`` (slicer_resolve_cold has temp = -40) would otherwise judge it at another temperature. ``measure/crossed.py`` collects the runs into build/crossed/table.rst, with each run's CPU seconds from ``/usr/bin/time`` over signoff and its ngspice run. It fails when a run did not complete or printed a figure that is not a number, while a missed row is printed as a result.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Blocks
     - Bench
     - Reason
   * - rx_term
     - rl
     - The only bench of the termination besides the eye and lane benches, 1 CPU s.
   * - ctle_stage
     - ctle_ac
     - 2 CPU s against 53 to 57 for the eye bench, and it reads the boost row.
   * - slicer
     - slicer
     - 3 CPU s against 248 for the offset bench's 50 seeds.
   * - slicer_ref, ref_dac
     - slicer_ref
     - The only bench of these cells apart from the offset bench and the fit's runs, 38 to 53 CPU s.
   * - clk_rx, pi, clk_cmos
     - pi
     - 125 to 144 CPU s against 356 to 474 for the clock_spacing bench's 30 seeds.
   * - div2, demux2
     - demux
     - The only bench of the dividers apart from the model and lane benches, 271 to 311 CPU s.
   * - front end into its slicers
     - eye
     - 53 to 57 CPU s against 85 for eye_long, and it reads the eye rows.

The bias cell is in every bench. The slicer bench also carries clk_cmos and demux2, and the slicer_ref bench the CTLE, clk_cmos and both DACs.

Results
-------

Every figure below comes from the schematic at wire = 1 (the kit's models with junction areas on every device and the decks' wire loads), made by ``make crossed-corners JOBS=2`` on commit 7b6475d. The eye runs compare 273 bits, and the demux runs compare 17 words of data, error and monitor bits. A limit is that of the row that reads the figure at the locked corners. No row reads the slicer_ref and demux figures, so the threshold gains and DAC steps stand for comparison with the model's tables, and the demux must show no error against the bits it was sent. The whole target took 2,145 CPU s, 1,074 s of wall time on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 12 30 34 14 10

   * - Bench
     - Crossing
     - Figure
     - Limit
     - CPU s
   * - rl
     - ss_0v665_m40c
     - return loss 10.22 dB
     - at least 10 dB
     - 0.9
   * - rl
     - ff_0v665_125c
     - return loss 13.44 dB
     - at least 10 dB
     - 0.9
   * - rl
     - ff_0v735_m40c_passives_high
     - return loss 10.18 dB
     - at least 10 dB
     - 0.9
   * - rl
     - ss_0v665_125c_passives_low
     - return loss 13.47 dB
     - at least 10 dB
     - 0.9
   * - ctle_ac
     - ss_0v665_m40c
     - boost 16.21 dB
     - at least 10 dB
     - 2.4
   * - ctle_ac
     - ff_0v665_125c
     - boost 12.75 dB
     - at least 10 dB
     - 1.6
   * - ctle_ac
     - ff_0v735_m40c_passives_high
     - boost 19.40 dB
     - at least 10 dB
     - 2.2
   * - ctle_ac
     - ss_0v665_125c_passives_low
     - boost 11.02 dB
     - at least 10 dB
     - 1.6
   * - slicer
     - ss_0v665_m40c
     - decision for 10 mV 43.37 ps
     - at most 60 ps
     - 3.0
   * - slicer
     - ff_0v665_125c
     - decision for 10 mV 34.58 ps
     - at most 60 ps
     - 2.8
   * - slicer
     - ff_0v735_m40c_passives_high
     - decision for 10 mV 26.42 ps
     - at most 60 ps
     - 2.8
   * - slicer
     - ss_0v665_125c_passives_low
     - decision for 10 mV 49.14 ps
     - at most 60 ps
     - 2.6
   * - slicer_ref
     - ss_0v665_m40c
     - error gain 1.152, monitor gain 3.026, DAC steps 4.568 and 4.875 mV
     - no row
     - 51.8
   * - slicer_ref
     - ff_0v665_125c
     - error gain 1.081, monitor gain 2.802, DAC steps 4.564 and 4.870 mV
     - no row
     - 45.8
   * - slicer_ref
     - ff_0v735_m40c_passives_high
     - error gain 1.211, monitor gain 3.005, DAC steps 5.062 and 5.404 mV
     - no row
     - 53.1
   * - slicer_ref
     - ss_0v665_125c_passives_low
     - error gain 1.031, monitor gain 2.644, DAC steps 4.545 and 4.848 mV
     - no row
     - 37.8
   * - pi
     - ss_0v665_m40c
     - 64 codes, 0 reversals, INL 4.85 deg, largest step 7.22 deg, 0 lost edges
     - 64, 0, at most 15 deg, at most 11.25 deg
     - 131.5
   * - pi
     - ff_0v665_125c
     - 64 codes, 0 reversals, INL 4.12 deg, largest step 6.88 deg, 0 lost edges
     - 64, 0, at most 15 deg, at most 11.25 deg
     - 124.6
   * - pi
     - ff_0v735_m40c_passives_high
     - 64 codes, 0 reversals, INL 4.62 deg, largest step 7.11 deg, 0 lost edges
     - 64, 0, at most 15 deg, at most 11.25 deg
     - 140.4
   * - pi
     - ss_0v665_125c_passives_low
     - 64 codes, 0 reversals, INL 5.56 deg, largest step 7.49 deg, 1 lost edge
     - 64, 0, at most 15 deg, at most 11.25 deg
     - 143.6
   * - demux
     - ss_0v665_m40c
     - 0 data and error errors, 0 monitor errors
     - no row
     - 310.6
   * - demux
     - ff_0v665_125c
     - 0 data and error errors, 0 monitor errors
     - no row
     - 302.4
   * - demux
     - ff_0v735_m40c_passives_high
     - 0 data and error errors, 0 monitor errors
     - no row
     - 290.1
   * - demux
     - ss_0v665_125c_passives_low
     - 0 data and error errors, 0 monitor errors
     - no row
     - 271.1
   * - eye
     - ss_0v665_m40c
     - 215.3 mVppd, 0.783 UI
     - at least 60 mVppd and 0.40 UI
     - 54.1
   * - eye
     - ff_0v665_125c
     - 115.9 mVppd, 0.842 UI
     - at least 60 mVppd and 0.40 UI
     - 55.7
   * - eye
     - ff_0v735_m40c_passives_high
     - 219.8 mVppd, 0.764 UI
     - at least 60 mVppd and 0.40 UI
     - 57.0
   * - eye
     - ss_0v665_125c_passives_low
     - 92.1 mVppd, 0.862 UI
     - at least 60 mVppd and 0.40 UI
     - 52.9

Every row is met at every crossing. Three figures come closer to their limits at a crossing than at any locked corner. Return loss is 10.18 dB at fast transistors, -40 C and passives high, below the 10.24 dB of the slow corner. Both crossings with passives high give 10.18 to 10.22 dB and both with passives low 13.44 to 13.47 dB, so the passives set this figure. With passives low the CTLE boosts less, so at slow transistors the boost falls to 11.02 dB from 13.42 dB at the slow corner, and the eye at boost code 5 to 92.1 mVppd from 156.0 mVppd.

What failed
-----------

The slicer bench's operating point ended in NaN at ss_0v665_m40c and ff_0v735_m40c_passives_high, and the unchanged deck fails in the same way at the locked fast corner, where no row runs it. With clk low at the operating point every clocked device of the demux2 load is off, and at 0 C and below the floating latch nodes leak too little for the solver. The bench now holds those nodes with .ic while the operating point is solved (doc/failures.rst). Its figures at the slow and typical corners did not move, and the project row slicer_resolve_cold holds the slicer at slow transistors and -40 C in CI for about 3 CPU s.

At ss_0v665_125c_passives_low the pi bench's up-sweeping clock lost one edge at the step from code 63 to 0. All six code bits fall within the same 15 ps there, and the step landed on a rising zero crossing of the interpolator output, whose positive lobe rose only to 40 mV, against about 110 mV in the cycles around it, so clk_cmos did not switch. No row reads the lost edges, every lane holds its codes still, and the retiming that moves all select lines together is not built yet, so this stays open under lost_clock_edges in signoff/pending.
