Logic layout
============

The logic, top module reumon_logic in rtl/, is placed and routed on ASAP7 by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform asap7). ``flow/config.mk`` configures the flow, ``flow/post_cts.tcl`` repairs timing after the clock tree, ``flow/pins.tcl`` places the pins, and ``flow/flow.py`` runs the flow and times the routed layout. ``make flow`` runs the script in build/flow, and the sign-off runs it as the bench flow.

Floorplan
---------

The core is square, sized for 40% utilisation with a 2 um margin to the die, and placement aims at a density of 0.60. The demux words, clk1g and rst enter on the left edge, the codes to the slice leave on the right edge, and the register bus sits on the top edge. The flow's default power grid of the platform is kept.

Clocks and constraints
----------------------

``flow/reumon.sdc`` holds the constraints, with the reason for each budget beside it. The logic runs on clk1g alone at 1 GHz. The registers of the 500 MHz side load only in cycles where the toggle's enable is high, and the constraints name them by instance and give the paths between them two cycles for setup and hold at the launch edge. The 1:2 stage, the toggle, the reset synchroniser, the bus port and every port keep one cycle. The constraints derate cells and nets by 5% early and late.

Timing
------

After the flow's last step the script times 6_final.odb in one OpenROAD session for each corner. A session reads that corner's Liberty alone, the layout, the constraints with ``::clock_tree_built`` set and the extracted 6_final.spef, and reports the worst setup and hold slack with clocks propagated. The slow corner is the kit's SS libraries and the fast corner its FF libraries. The script also finds every path from the 1:2 stage (u_word_pair) to the capture registers (u_word_capture) and stops with an error if one of them is required later than one and a half periods, which a two-cycle exception would show.

Violations count the detailed router's markers in 5_route_drc.rpt, which must agree with the router's last count in its log, plus the antenna check's net violations after routing. Unrouted nets stop the flow. A missing report, a flow that stops, a session without a constrained path and an unparsed line each end the script with an error.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Reason
   * - SYNTH_HDL_FRONTEND = slang
     - The RTL is SystemVerilog with a package, which slang reads in one pass with the package first.
   * - CORNER = WC
     - The flow's default corner is the fast one, so synthesis would map against FF delays.
   * - CORNERS = slow fast
     - The flow repairs only the corners it is given, and the fast corner binds hold.
   * - ASAP7_USE_VT = RVT LVT
     - With RVT alone the phase detector's vote into the lock detector missed its two cycles at the slow corner.
   * - ADDER_MAP_FILE empty
     - Hold repair stopped with ODB-1200 on the half adder's SN pin.
   * - SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL
     - The repair after the tree must see the constraints read again with the tree built, and the flow has cleared SDC_FILE by then, so the script takes the path from REUMON_POST_CTS_SDC.
   * - unset_dont_use on HB*xp67
     - The platform bars the hold buffers, and repair hold then runs with -max_buffer_percent 100.
   * - HOLD_SLACK_MARGIN = 20
     - The flow's two-corner view of hold differs from the per-corner sessions by some picoseconds, and the margin is in ps.

Results
-------

These come from ``signoff sim signoff/reumon.toml flow --corner tt_0v70_25c`` on commit 36a1bfc. The layout is the routed netlist, and its slacks come from OpenSTA on the extracted parasitics. ``make flow`` on commit 78fb149 gave the same five figures in 1,568 CPU s, so the CPU time moves with the machine's load while the layout does not. The whole sign-off of commit 4d7742f in CI gave the same five figures again, in 1,683 CPU s.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells (taps included, fill left out)
     - 10,293, of which 1,014 flops, 1,015 tie cells, 596 taps and 1,318 LVT cells
   * - Cell area
     - 1,249.2 um²
   * - Utilisation of the 2,872 um² core
     - 43.5%
   * - Die
     - 57.83 um by 57.83 um
   * - Violations
     - 0
   * - Setup slack, slow
     - 0.0263 ns
   * - Hold slack, slow
     - 0.0442 ns
   * - Setup slack, fast
     - 0.3808 ns
   * - Hold slack, fast
     - 0.0157 ns
   * - Latest required time of the 1:2 stage paths
     - 1.094 ns at slow, one cycle
   * - Flow CPU time
     - 1,791 CPU s, 683 s wall with 4 cores, and 12 CPU s for the two timing sessions

Planted fault
-------------

``tests/faults/flow_default_corner.patch`` leaves CORNER and CORNERS out of the configuration, as a configuration copied from the flow's own example designs would, so the flow synthesises and repairs at its default fast corner. Run by flow/flow.py in a copy of commit 36a1bfc with the patch applied, it routed without violations and gave a slow setup slack of -0.2094 ns, which fails the row setup_slow, in 1,612 CPU s. The sign-off's faults check of commit 4d7742f ran it again and caught it by the same figure. A flow given only the slow corner was tried first and is not kept, since its fast hold slack of 0.0026 ns failed no row.

.. figure:: flow_layout.png
   :width: 60%

   The routed layout of build/flow after ``make flow`` on commit 78fb149, drawn by ``make flow-png`` (flow/layout_png.py through KLayout's Python module) from 6_final.gds with M2 to M7 shown, each in its own colour. The wide bars are the power grid.
