Design failures
===============

Each entry is a try that missed a figure or did not work, with its cause and the fix that was kept.

Channel
-------

The first stripline ladder reflected at -18 dB at 8 GHz. Sections that begin with the series element do not present the line's impedance at the ladder's ends. Pi sections brought the reflection to -39 dB.

With twelve sections of 5 ps the ground capacitance of a section came out negative, because the dielectric branches carried more capacitance at 8 GHz than the section's share of the line. The branches are now fitted only up to 20 GHz (top pole 31.6 GHz), and each section is 8 ps long.

SDD21 rippled by about 0.5 dB with a 4 GHz period. The via reflected off the residual mismatch of the package ladder across the package's 109 ps bulk delay. Placing the package ladder next to the via made the curve smooth.

The first comparison of the transient pulse with the inverse FFT of SDD21 showed a 7 ps shift. The reference left out half an edge when it placed the pulse centre, since a SPICE pulse width excludes the edges. The reference was corrected, and the two now agree within 0.03% of the peak.

With channel_connector in place of channel and nothing else changed, the fit's clocked run at ss took a step of 2.1e-22 s at 7.955081 ns and then doubled its step twenty times, so wrdata printed fifteen equal times and the fit stopped on times that do not rise. A repeat that saved all 3,113 node voltages from 7.90 ns showed the slicers and code drivers smooth through that instant, with the slicer tails a few millivolts below ground from clock feedthrough, and a single device swept across zero drain voltage gave smooth currents and charges. Gear integration and 100 Newton iterations a step gave the same step at the same instant. A step of that size followed by doubling is how ngspice reaches a breakpoint. A lossless line with its default rel of 1 sets a breakpoint one delay after every turn of the wave at either of its ends, wherever it falls, and ngspice treats a breakpoint within 100 ulps of the present time as reached. This one fell about 127 ulps after a time point. The via stubs and the connector lines were the only lines without rel=10. With rel=10 on every line the same run had no step under 10 fs, 25,412 time points instead of 36,475 and 322 CPU s instead of 500 (ngspice alone, one thread). The stop at 19.23 ns with the timestep too small on another second channel was not rerun here, since that channel is not in the project.

Slicers and reference DAC
-------------------------

A NAND set-reset latch placed straight on the StrongARM outputs loaded them unequally, depending on the held bit, so q never toggled with 10 mV at the input. An inverter now buffers each StrongARM output.

Latch pull-ups gated straight by the StrongARM outputs made the threshold follow the previous decision, by 0.18 mV in the data slicer and 2.45 mV in slicer_ref at the slow corner. A second inverter stage brought this to 0.004 mV.

SLVT inputs with a 16-fin tail gave a predicted offset sigma of 5.36 mV, because the latch devices were nearly as sensitive as the input pair. An 8-fin tail with LVT inputs gave 4.03 mV over 50 seeds, and 32-fin inputs gave 3.59 mV.

A monitor slicer whose reference pair was the signal pair scaled by two saturated the signal pair, so the outer DAC levels had no threshold within 300 mV. The signal pair is now small and degenerated, and the reference pair is scaled by 1.625.

With SLVT pairs the threshold gain fell by 4.5% for every 10 mV that the reference common mode sat above the signal's, which gave a monitor gain of 1.92 at the fast corner. RVT pairs cut the dependence to about 3% over 20 mV.

Searching the threshold on the first decision after the operating point gave thresholds 5% above the steady state. Each search step now runs two decisions.

The slicer with a demux latch behind it failed the operating point at the fast corner (-40 C), with the held bit starting halfway. Decks now set a nodeset on each slicer's outputs.

A DAC switch tree of 2-fin devices was 36 kohm at the slow corner. Switches of 4 and 8 fins brought it to 13 kohm.

The switch-tree DAC, 134 devices, was over half of the transistors of the model fit's eye runs and a sixth of the lane, and its 13 kohm of switches behind 100 fF gave a 0.9 ns time constant. Two R-2R ladders with 8-fin inverter switches, each summed into a divider between vdd and vss, use 30 devices. Their levels stay within 0.6 mV of the strings', the largest step error is 0.12 of a step at the middle code at ss, and the time constant is 0.40 ns at tt. With 4-fin switches and 16 kohm ladders the middle step came out about half a step short at ss, because the switches' resistance broke the ladder's ratios.

Eleven of the offset bench's 50 seeds at the typical corner returned exactly +0.430 or +0.508 mV at both wire loads. The clk180 data and error slicers of the lane clock's load sat on the same input as the slicer under test and carry no mismatch, so their decisions flipped at their own threshold near +0.47 mV as the search crossed it. Their kickback at the clk0 edge then moved the threshold of the slicer under test by about 0.54 mV towards their decision, and every seed within that distance of +0.47 mV was pulled onto it. The clk180 slicers now sample a constant one from their own copy of the CTLE output, and the companion error slicer sits at dLev code 20 from its DAC, as in the lane. Seeds above +0.47 mV then moved up by 0.55 mV on average and seeds below it down by 0.49 mV, the eleven seeds spread from -0.12 to +0.82 mV, no value repeats more than twice, and the sigma at wire=1 is 3.40 mV. The DAC doubles the bench's time, to about 45 CPU s a seed under CI's load.

The slicer_ref bench's operating point failed at the second step of its first search at the typical and fast corners. Each point needs gmin stepping, which drops a .nodeset, so the set-reset latches and the clk180 strongarms, which evaluate a balanced input while clk180 is high in the operating point, settled halfway (0.34 V on both outputs of the clk180 error slicer). The bench now holds each side with .ic, feeds the clk180 slicers a constant one from their own input, and drives the code inputs through 1 kohm and their wire. It then runs whole at the typical and fast corners at both wire loads and at the slow corner with doubled wire loads. The error slicer's gain at the typical corner rose from 1.082 to 1.108 once the clk180 slicers left its input, since their kickback had followed the search there as well. At the slow corner with wire=1 one step of the code-31 error search fell 0.29 mV from the threshold and left q at 0.466 V when it was read, which the search refuses.

A step leaves q there only when its input lies within about 10 uV of the threshold. The StrongARM has then not resolved when its clock falls and leaves the set-reset latch partly set, and the latch's 1-fin keepers barely regenerate it at the slow corner. The search read q at 300 ps, 21 ps after that fall. In a sweep of the code-31 error input at the slow corner q sat between a fifth and four fifths of the supply over about 10 uV of input at 300 ps, and over less than 5 uV just before the next rising clock edge, where 155.358 mV held q at 0.339 V through the whole low phase. The search now reads each output, and its DAC's output, at the last point before its clock's third rising edge, and runs a step still left halfway once more with its input moved up by an eighth of the resolution (73 uV). The step at 155.358 mV then read 0.672 V at 155.431 mV. With the ladder DACs the old search also ran through at the slow corner, but with steps left 10.5% (monitor, wire=1) and 8.2% (error, wire=2) of the supply from a rail. With the new reading the bench runs whole at every corner and wire load, every output lies within 2.5% of a rail, no step needs the move, and every threshold is the old search's. Each DAC level also moves less between the steps of a search, 0.03 mV instead of 0.19 mV for dlev and 0.05 mV instead of 0.58 mV for mlev at code 31 at the slow corner.

The offset bench's search first ran in one transient with two decisions on each step's input, so that the first decision of a step followed the last one of the step before. The slicer's threshold follows its last decision: at tt, seed 20 kept deciding 0 at a steady 0.633 mV after a 0 and 1 after a 1. The thresholds then depended on the search's path. With doubled wire loads 20 of 50 seeds moved by one step of 0.078 mV, 17 of them towards zero, and the sigma fell from 3.403 to 3.384 mV. Each step now reads a decision that follows one on a reset input of -40 mV. Against the search that started every step from an operating point, 48 of 50 offsets at wire=1 and 39 at wire=2 are unchanged and the others lie one step higher, and the sigma is 3.397 and 3.394 mV against 3.399 and 3.403 mV.

Bench transmitter
-----------------

The eye bench stopped its transient at the first clock edge with the timestep too small, after ngspice had warned of a singular matrix at the channel input. The transmitter's 100 nF board coupling capacitors, in series with 50 ohm and the channel's lossless line, left that node nearly undetermined. With 10 nF, which still corners at 160 kHz, the run completes at every corner.

With 10 nF the eye and lane runs still stopped now and then with the timestep too small within the slicers' first decisions (key first_decisions). The slow corner's model eye run stopped 0.167 ns in, after two warnings of a singular matrix at txn and txp, with ngspice naming the transmitter's series node. When a slicer's decision drives the step down to attoseconds, a coupling capacitor's companion conductance swamps the channel input. The same deck ran its first 3 ns with 100 pF, while with 1 nF it spent more than ten CPU minutes on its first 0.4 ns. The transmitter's sources now float on a common node that rx_term sets through the line, as the board's 100 nF coupling would above 16 kHz, so no coupling capacitor is left in the deck.

Dividers and demux
------------------

The divider chain found no operating point at the fast corner (-40 C). The demux bench now ramps both supplies up from zero.

Transients stopped with the timestep too small after the solution turned to NaN at inverter edges whenever the step could grow to 5 ps. A chain of three inverters reproduces it. rshunt, gmin, reltol and itl4 did not help, and holding the step to 1 ps did.

The first demux2 used static latches of 50 devices. It was correct at the typical corner but cost 79 CPU seconds a simulated nanosecond, about 45 minutes for the bench. A dynamic demux2 of 22 devices and a bench of 19.3 ns brought a corner to 12 to 14 minutes.

The demux checker first misread the start of the run, because clk1g glitches during the supply ramp and the first word after reset holds stale samples. It now counts clk1g edges only after rst falls and discards one word.

CTLE
----

A first cut with a 64-fin pair and 8-fin unit switches gave 9.9 dB of boost at the slow corner, under the 10 dB row. The pair's transconductance falls by about a quarter at 125 C, and the switch resistance sat in series with the capacitor bank. A 96-fin pair and one switch fin for every 0.75 fF gave 13.8 dB.

Without a shunt between the outputs the mean level of a one at the CTLE output was 162 mV at the typical corner, above the 150 mV top of the dLev DAC. A 1.9 kohm shunt brought it to about 105 mV.

With no capacitance at the outputs the boost peaked at 15 to 23 GHz, and the gain at the fast corner kept rising to 24 GHz. 10 fF a side moved the peak to 8.6 to 15.6 GHz for less than 2% of eye height at the slow corner.

Clock path and interpolator
---------------------------

With sine-shaped inputs the interpolator's pairs compressed, which gave 6.6 to 8 deg of INL and steps up to 10.6 deg. clk_rx now shapes a near-triangle (a pole near 3 GHz and one near 13 GHz, 41 ps from 10 to 90%), because two ramps interpolate linearly, and the INL at the CML output fell to 2.9 deg.

Select lines driven by 1-fin transmission gates took about 100 ps to move, and the step from code 7 to 8 moved the output by 35 deg. The decode and pass gates are now sized with each cell's weight.

With tail-steering switches the idle pair's common source floated, and the operating point at the fast corner (-40 C) failed with two interpolators on one clk_rx. Every cell now has one shared tail, and the idle pair's drains are tied to its common source.

A 40-fin clk_rx pair left about 60 mV across its tail at the slow corner, and the shaped amplitude fell to 52 mV. An 80-fin pair fixed it.

An AC-coupled clk_cmos remembered each code step in its self-bias for hundreds of picoseconds, which gave three reversals and an 18 deg step at the typical corner (31 deg with doubled wire loads). clk_cmos is now DC-coupled.

clk's high time was 2.0 ps short at the slow corner with a 5:3 inverter ratio. A weak cross-coupled pair fixed it but made the fast corner's operating point bistable. A 6:4 ratio without cross-coupling leaves at most 1.7 ps.

An unloaded clkb stopped ngspice with the timestep too small at the fast corner. clk_cmos now carries 1 fF of output wiring inside the cell.

The first clock edge after a code step was off by up to 4 deg with dwells of two cycles. The pi bench now dwells 2.5 cycles a code and counts only edges from 150 ps after each change.

The pi bench took the phase of code 0 at the start of its sweep from the edges between 450 and 590 ps, and at ss the edge at 485 ps still lay 0.6 deg before the settled phase. The step from code 0 to 1 carried that error, 0.53 deg at ss and 0.63 deg with doubled wire loads. The bench now holds code 0 for 0.975 ns and counts no edge before 0.8 ns.

In the pi bench at ss with doubled wire loads, clk loses one edge in the cycle after each of the steps down from code 57 to 56 and from 25 to 24. Only bit 0 changes there, and the code enters k = 8 in an odd quadrant, where the swing is smallest (134 mVppd). The single sweep that ran before both interpolators swept at once lost the same two edges. No row reads the lost edges.

The lost edges come from the select switches breaking before they make at the carries of bit 3 (56 to 55 and 24 to 23), where the PMOS switches of the leaving and the arriving pair are both off for a few picoseconds and the carrying cell loses its path. A register ahead of the quadrant decode would leave the decode's delay between the quadrant and the step bits at each quadrant carry. An interpolator was built that registers each cell's phase after the decode in Gray code (I 00, Q 01, IB 11, QB 10), so that a step changes one register bit of a cell, in twelve master-slave flops clocked by two comparators AC coupled to its own output. Each select line falls through a stack and rises through a resistor, so that the arriving pair turns on 18 to 42 ps before the leaving one turns off at ss, and bits 3 and 2 drive three thermometer cells of 4 units in place of the cells of 4 and 8 units. A pi bench that steps the code through the register every three cycles, launched a fixed time after the interpolator's own phase, lost and added no edge at ss and ff with either wire load, nor at ss with passives 15% low, and kept the locked rows (at ss 64 codes, no reversal, INL 6.25 deg, largest step 7.60 deg). Three things keep it out of pi. The first edge after a step down within an odd quadrant (20 to 19, 24 to 23) overshoots the new phase while the leaving pairs turn off, and lay up to 17.5 deg from the farther of the two settled phases at ss, 13.3 deg with doubled wire loads, 11.4 deg at ff with doubled wire loads and 14.95 deg with passives low, against two steps (11.25 deg). Three times the resistance kept that edge between the settled phases in a short deck, but then the lines did not settle within the three-cycle dwell. The interpolator grew from 276 to 604 transistors, so the pi bench took 713 to 756 CPU s a run against 195, and the fit's phase run 722 CPU s against 219, which would take the whole CI beyond 60 minutes on 8 cores. A turn-off that comes late but fast, from a delayed copy of the line, and a register of fewer devices come next.

A second attempt on that interpolator tried a turn-off that comes late but fast, in a short copy of the stepped pi bench at ss that steps codes 12 to 28 and back, where the resistor lines moved the first edge after 20 to 19 by 17.4 deg. A release PMOS shared by every line, so that all leaving pairs turned off at once after the arriving ones had turned on, gave 25.3 deg when released from a NOR of the register clock and its delayed copy, whose pulse reached only 0.19 V on 64 fins of gate load, and 20.3 deg when held off by a NAND, which left the leaving lines at 0.45 to 0.6 V for two cycles. A turn-off through a PMOS current source gave 20.6 deg at 3.5 and 7 uA a fin and 11.4 deg at 0.9 uA a fin, where the 1-unit lines took some 300 ps to rise. A faster turn-off moved the edge further, so the overshoot does not come from the resistors' slow tail. The output's crossings show the cause. The register clock rose some 17 ps before the output's falling crossing, so the lines switched on that crossing and pushed the next rising crossing beyond the new phase. Counted on clkb as well as clk, since clk180 samples as clk0 does, the largest move in the whole stepped bench was 21.98 deg at ss, 13.26 deg at ss with doubled wire loads, 12.96 deg at ff, 11.37 deg at ff with doubled wire loads and 23.60 deg at ss with passives 15% low, with no edge of either clock lost or added.

A third attempt delayed the register clock so that the lines switch in the output's trough. Six more inverters in each register clock path gave a largest move of 10.55 deg at ss and 9.39 deg at ff in the short deck, but 21.4 deg at ss with doubled wire loads, where the chain's delay grew and the settled steps came out irregular (largest 21.2 deg). An inverter whose edges were limited to the bias current into 2 fF gave 10.94 deg at ss, 11.87 deg at ff and 16.8 to 17.2 deg with doubled wire loads. The delay also moves the sampling edge towards the code change, and a master closing on the early edge with a slave opening on the delayed one left the steps irregular at ss with doubled wire loads (largest 20.6 deg) and failed its operating point at ff. Flops without their output inverters (556 transistors against 604) moved nothing in the short deck, but in the stepped bench at ss with doubled wire loads the largest step grew to 10.11 deg and the move to 16.42 deg, while the fit's phase run at ss took 871 CPU s against 935. None of these is in pi.

A fourth attempt set the register clock's phase by capacitors rather than gate delays. Each replica steered its cell's idle pair into the dummy load a quarter cycle ahead of the output, and the comparators took the register clock through capacitors from the output and from that quadrature copy in a fixed ratio (628 transistors). In a short deck that steps codes 12 to 28 and back at ss, the present pi moved a clk or clkb edge up to 21.68 deg, a clock 45 deg later 10.95 deg, 90 deg later 12.74 deg and 45 deg earlier 28.44 deg. In the stepped pi bench the clock 45 deg later met every pi row at ss and at ff (edge move 11.04 and 10.79 deg), but with doubled wire loads it gave 24.58 deg, 6 reversals and a largest step of 17.08 deg at ss, and 13.53 deg at ff, since its lines ended their rise some 270 ps after the code change, beyond the 240 ps from which the bench counts an edge as settled. Master and slave on two clocks 45 deg apart (670 transistors) gave 11.08 deg at ss and 27.66 deg at ss with doubled wire loads. A cell that keeps its idle pair in the dummy load on a tail of its own (484 transistors) moved the edge 18.03 deg at ss and 18.18 deg at ff. Two causes remain that no clock phase removes. The lines switch some 80 ps after the output's rising crossing at ss and 39 ps at ff, through comparator, flop and line, a spread of about 115 deg between the corners, and the arriving pairs' turn-on pulls the output's common mode down by 45 mV and leaves about 20 mV of differential error for 30 ps. The stepped pi bench runs took 1,824 CPU s at ss and 1,626 at ff for both wire loads. pi stays unregistered in the design, and a registered pi would come below about 400 transistors only with that cell, flops whose outputs are the slave stores and cells of 4 and 8 units, each of which cost edge move where it was run.

Lane
----

The whole-lane transient stopped with the timestep too small, at 0.15 to 3.5 ns depending on the corner, with ngspice pointing at the bias block's iref node. The lane deck let the time step grow to 4 ps, where the demux bench had already met NaN at inverter edges, and a ceiling of 2 ps was not enough for the lane's own eye run on a second channel. All three transients of the lane bench now hold the largest step to 1 ps, and the lane completes at every corner and at both wire loads.

With the step held, the eye run of the code search still stopped at the slow corner, 0.44 ns into the run (0.38 ns with doubled wire loads), after ngspice had warned of a singular matrix at the transmitter output. The slicers are held in reset in that run, and their set-reset latches started halfway in the operating point and flipped 0.4 ns later. The run completed without the wire loads on the slicer outputs, or with the slicers clocked, so the fault depended on how the latches left the operating point. A nodeset on every slicer output gives them a held bit, as the slicer benches already do, and the run completes at both wire loads.

The lane then ran past the bench's 30-minute limit at the typical and fast corners. With a longer limit and six lanes running together on 8 cores, each transient took 2500 to 2950 CPU seconds, and the whole bench, with its code search, 49 to 56 minutes. The time limit is now 90 minutes, and the lane keeps only the vectors that it writes out, which saves about 1.5 GB of memory a run.

With junction areas on every device, the clock path started some 6 ns after the supply ramp, and the phase run of the model's fit saw no clk0 edge for its first codes. The bias block's 2 kohm and 2 pF filter charged from zero with the supply, and clk_rx stayed too weak to switch clk_cmos until nbias came near its level. The lane and its phase run now start the filter capacitor at the bias block's own operating level (an operating point of the block at the corner), and clk0 runs from 0.2 ns.

The block run with channel_long in place of the channel stops with the timestep too small once every device carries junction areas, at 2.82 ns at the typical corner (2.30 ns with doubled wire loads), after warnings of a singular matrix at the transmitter output. The same deck with the nominal channel completes, and channel_long alone with the transmitter and 50 ohm loads runs through. Gear integration, a 0.5 ps step, a 1 Tohm shunt on every node, KLU and clocked slicers each stopped it earlier (0.15 to 1.63 ns). With the slicers clocked from the bench, the same run stopped at 0.12 ns at the typical corner, while it completed at the slow and fast corners, and the nominal eye run stopped at the fast corner (0.57 ns) with the slicers in reset. In every failing run ngspice named the branch of an ideal source on the reference gates of slicer_ref. With the slicers clocked and the reference DACs driving those gates at the lane's codes, the eye runs complete at every corner, the long channel's included. The lane itself then stopped at the fast corner 0.115 ns into its transient, at the branch of the source that drives bit 4 of the mlev code, again an ideal source straight on gates. Every code input of the lane and of the phase runs is now driven through 1 kohm, as from a logic output, and the same deck then runs through the point where it stopped. With 1 kohm alone on the code inputs the fast corner's eye run then stopped 0.177 ns in, at the supply's branch. With the net's wire capacitance beside the 1 kohm that run completed, but the slow corner's eye run on channel_long stopped 0.135 ns in, at both wire loads. Every failure came within the slicers' first decisions, on a CTLE output with no signal yet. A 0.1 mV offset at the data slicers' inputs, or a tighter reltol, carried the same run past that point, so the runs were on the edge of convergence there rather than broken by one element. The static code inputs now come from 2-fin inverters on the bench supply, as from a register's outputs, with the net's wire. With them the fast corner's eye run and the slow corner's channel_long eye runs at both wire loads complete, and the first 1.5 ns of the lane runs through at every corner. In the whole sign-off run of that change the fast corner's channel_long eye run then stopped 0.145 ns in. Each change of the code inputs moved the failure to another run, always within the slicers' first decisions and before the first bit reaches the CTLE output, where the data slicers decide on an exactly balanced input. A bench pull of about 1 mV on padp carried two of four such decks through their first 0.4 ns. Reltol 1e-4 with vntol 0.1 uV carried four of six through their first 0.3 to 0.4 ns, while one stopped at 0.115 ns and one failed at its operating point. The cause is not found. Every ngspice run of the lane and model benches that stops with the timestep too small is now repeated once with those tolerances, its first log kept, and a second stop fails the bench.

A 4 ns piece of the typical lane took 7358 time points and 23875 Newton iterations in 1058 CPU s. Loosening the truncation tolerance (trtol 20) gave the same time points, because the step is bound by the 1 ps ceiling and the breakpoints of the clock and transmitter sources, gear saved 6% and reltol 3e-3 saved 2%. Device evaluation is 80% of the time, so a lane run stays near 8 CPU s a simulated bit.

The whole sign-off of commit 0e36542 did not finish within CI's two hours on 8 cores. Each of the six lane benches ran the model's block runs, fit and training before its transient, 6955 CPU s in all at tt, and the lanes with doubled wire loads waited for a slot behind every bench with single wire loads, because signoff starts them in that order. The reference DACs now use R-2R ladders (see Slicers and reference DAC). The nominal channel's eye and the phase table now come from one run, whose slicers take the CTLE output and the DACs' levels and are clocked by the lane's clock path while its codes step two and a half cycles each, so the phase run no longer holds the slicer inputs on ideal sources. The lane starts its four block runs at once. In a `signoff sim` of the typical lane those runs took 1660 CPU s for the combined run and 463 CPU s for the channel_long eye, and the lane transient 2560 CPU s, against 3138, 669 and 2917 CPU s for the separate runs with the switch-tree DAC in the whole sign-off of 0e36542. With the slicers firing at every phase of the sweep, the fit's residual rose from 2.9 to 3.5 mV rms at tt and the model's eye came out 3.8% above the transistors' (1.0% from the separate runs), and 0.5% at ss. CI now starts every bench at once at a lowered priority, which the lane bench takes back for itself, because each lane's transient waits for its own fit and is the longest run of all. The whole .ci/run of commit 4dfd508 then took 90 minutes on 8 cores, with `make test` 5.7 of them.

In that run the lane bench's channel_long eye run stopped with the timestep too small within the slicers' first decisions at ss, 0.19 to 0.21 ns in at both wire loads and again in the repeat with tight tolerances, and at tt with wire=2, 0.157 ns in, where the repeat ran through. ngspice named the bench supply's branch, and no singular matrix was reported. That run clocks its slicers straight from pulse sources behind 50 ohm, while the combined eye and phase run and the lane, whose slicers take the lane's clock path, ran through at every corner. signoff voids a bench run that reports a stopped ngspice run even when its repeat runs through, so the lane figures at tt with wire=2 count for nothing and the repeat saves no row. Each bench clock of that run is now driven through two inverters on the bench supply (4 and 8 fins). The three stopped decks then ran through their whole 16.75 ns, each run alone, and a `signoff sim` of the lane bench at ss completed at both wire loads with no stop and no repeat. In the whole run of 6e56be3 every lane ran through with no stop. In that run the offset bench, which ran its 50 seeds one after another, had not finished at tt with wire=1 when its 110 minutes ran out, at its last seed, while the same bench with wire=2 finished minutes before. It now runs its seeds on four workers, each in a folder of its own.

In the whole run of 4dfd508 at tt, 3 of 145 compared error samples differed from their prediction, each just outside the 15 mV guard on a rising edge after a negative bit. The prediction read the CTLE output at the clock's mid-level crossing, and so did the model, while a StrongARM samples later. A block run of the model fit now measures each slicer's sampling instant after its clock's crossing. The data, error and monitor slicers share one input behind 390 ohm at the CTLE output's common mode and take their clocks through clk_cmos with the lane's loads, and each clock cycle brings an edge, rising and falling in turn, 1 ps later against the clock than the pair before. At tt the data slicer samples a rising input 7.24 ps after clk0's crossing and a falling one 7.41 ps after it, the error slicer 10.81 and 3.81 ps, and the monitor slicer 4.16 and 4.32 ps after clkm's (schematic, wire=1). The error slicer, which decides some 100 mV from the input's zero, reads a rising input 7 ps later than a falling one. At ss the instants are 8.43 and 8.51, 9.91 and 6.79, and 2.23 and 4.65 ps, and at ff 5.18 and 5.41, 9.78 and 2.03, and 3.30 and 3.12 ps, from the same run alone. The fit writes the instants into the model's parameters, the model's slicers read the CTLE output at the crossing plus the instant for the input's direction, and the lane predicts its error and monitor samples the same way. In a `signoff sim` of the lane bench at tt on that change, with the codes that the logic found on the refitted model (pi_code 43, dLev code 19), 0 of 142 error samples and 0 of 134 monitor samples differed from their prediction, and with doubled wire loads (pi_code 9, dLev code 20) 0 of 161 and 0 of 128, each over 272 compared bits from the schematic. Read at the clock's crossings, the same two runs would have given 16 of 221 and 6 of 213 error samples off their prediction.

Junction areas
--------------

The rule gives each fin's source and drain one fin pitch (27 nm) by the 34 nm between gates on their 54 nm pitch, so ASEJ and ADEJ are 918e-18 m2 a fin and PSEJ and PDEJ the whole 122 nm edge, since the cards carry no gate-edge sidewall term (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5).

The data slicer's decision for 10 mV at the slow corner slowed from 33.0 to 65.3 ps (71.6 ps with doubled wire loads), against 60 ps. The 32-fin pair puts about 2 fF of junction on each integrating node, which the 8-fin tail pulled down slowly, and the minimum set and reset inverters added another 25 ps. A 24-fin tail and 4-fin set, reset and latch devices brought the decision to 49.2 ps (52.8 ps), clocked through clk_cmos with the lane's clk0 load, and the offset devices kept their sizes.

The interpolator gave 58 distinct codes, 18 reversals, INL 15.6 deg and a largest step of 30.6 deg at the slow corner. About 16 fF of switch and pair junctions on each output node with the 3 kohm loads put the output pole near 3 GHz, and the swing fell to 71 mVppd, which clk_cmos sliced at under 2 mV/ps. Tripling the interpolator's current alone did not help, because clk_rx's 0.42 V common mode left its tails in triode. clk_rx now has two near-equal poles of about 6 GHz from a 130-fin tail with its loads tied to vdd, and the interpolator runs 2 fins a unit with 1.5 kohm loads. At the slow corner the rows hold at wire=1 (INL 6.33 deg, largest step 9.41 deg) and the INL holds at wire=2 (7.04 deg), but the largest step at wire=2 is 13.07 deg, taken 180 ps after a quadrant carry while the phase still settles.

With the monitor's reference pair at 2.25 times the signal pair the threshold gain at the slow corner was 2.41, and its reach less three sigma of its 11 mV offset came to 150 mV, under the largest data level of 160 mV. A ratio of 2.5 gives a gain of 2.68 and a full-scale threshold of 205 mV. At that scale a 2 mV net input took 63 ps to resolve while clkm falls after 65 ps, so both pairs of slicer_ref got 16-fin split tails and the data slicer's output stage.

Bias reference
--------------

The 2-fin reference gave every tail a 5.7% current sigma at the typical corner. A 16-fin reference at the tails' 8 uA a fin under an SLVT cascode, fed by a degenerated 6.5 times mirror, gives 2.4% (1.4% at the slow corner and 3.4% at the fast one, 30 seeds). With it, one operating point of the slicer_ref bench's search failed at tt and at ff, and 1 Mohm on its internal nodes made it worse.

Clock spacing under mismatch
----------------------------

The seeded clock path bench lost clk0 edges at 13 of 30 seeds at the slow corner, and the other seeds gave a spacing sigma of 7.4 ps. Four times the fins in clk_cmos left 4.5 ps over six seeds, so clk_cmos does not set it. The interpolator's 1-fin pairs leave a DC offset at its output, which moves its rising and falling crossings in opposite directions where the slope is under 4 mV/ps. A coupling capacitor and bias resistor at clk_cmos's input removed the offsets, but its 350 ps time constant left several picoseconds of start-up error after 1.5 ns.

The lost edges came from the interpolator's carry from code 7 to 8, not from offset against the steady swing. Its 4-fin decode gates let the largest cell's switch gates settle over more than 100 ps at the slow corner, so the output kept about half its swing for one lobe after the carry, and clk_cmos made a runt in place of an edge at the seeds whose offsets opposed that lobe. Decode gates of 16 fins, quadrant inverters of 8 and 16 fins, a 16-fin preamplifier and 8-fin comparator pairs keep every edge at all 30 seeds at ss (3 seeds still lose one with doubled wire loads), and the bench now gives clk_cmos the side of its input at the operating point, which seed 2 needed at ff. The spacing still misses (18.5 ps mean plus 3 sigma at ss, 3.1 ps at ff), because the code-8 edge that the bench takes comes 120 ps after the carry and keeps 5.6 ps of its transient with no mismatch at ss, and because the settled spacing (8 seeds held 500 ps longer at ss, before the resize) adds clk_cmos's own offsets, 6.0 ps sigma and equal at codes 7 and 8, to those of the interpolator and clk_rx, 3.2 ps sigma at code 7 and 6.8 ps at code 8, which no single register code cancels.

A third attempt trimmed the spacing from a register (a signed code from -31 to +31), and the clock_spacing bench calibrated each seed with it. A trim on the preamplifier's outputs came first, binary-weighted currents from preap or prean to ground. Without mismatch at ss, 16 of its 0.7 ps steps lost the clk0 edge after the 7-to-8 carry, and an offset near 100 mV stopped both clocks, since the interpolator's swing at code 8 leaves the preamplifier 160 mV. Capacitors behind switches on the first inverters' outputs stopped the clock near 3 fF, because those 6 and 4-fin inverters only just swing within a half period at ss, and transmission gates in series with the drivers' gates left those gates 0.4 V of swing. The trim that worked gives each first inverter a 12 and 8-fin buffer before the driver, whose pull-down reaches ground through five binary resistors of 390 ohm to 6.24 kohm, each bypassed by a 16-fin NMOS unless its bit is set, so that a code delays one clock's rising edge after the comparators have decided. Each seed ran once at trim 0, took the code that its settled code-8 spacing asked for from a table of the trim measured without mismatch at nine codes, and ran again at that code. In a `signoff sim` of that bench at ss (schematic, 30 seeds) the trim reached -17.4 to +17.7 ps, 0.42 ps a step about code 0. The settled spacing was 11.97 ps at mean plus 3 sigma at trim 0 and 2.97 ps with each seed's code (0.91 ps sigma, worst 1.94 ps), against 2 ps, and the edge after the carry was 13.64 ps. The residual is larger than the trim's steps leave, so a seed's own trim moves its spacing by other than the table's shift, and a second measurement at the chosen code would be needed. At ff the seeded runs stopped at their operating point (seeds 1, 2, 3, 7, 8 and 9), which the same seeds had not done before the buffers, while the circuit without mismatch ran. The trim is not in clk_cmos, because the benches that run clk_cmos (pi, slicer, slicer_ref, offset, model and lane) have not run with its buffers and the ff runs do not start.

A fourth attempt rebuilt clk_cmos as a differential preamplifier (16-fin pair) followed by two equal chains, one from each output, each AC coupled twice (50 fF, then 30 fF) into inverters held at their own trip points by 60 kohm feedback, then 12-fin inverters with a weak 2-fin cross-coupled pair between the chains and 12-fin drivers. Driven alone at ss by a sine of 0.3 Vppd, one coupling and 20 kohm gave 0.60 ps sigma over 30 seeds, and the second coupling with 12-fin inverters 0.25 ps. In `signoff sim` runs of the clock_spacing bench (schematic, 30 seeds, the code held 2 ns before the 7-to-8 carry and 8 cycles after it) the settled spacing was 1.35 ps at mean plus 3 sigma at ss, 1.39 ps at ss with doubled wire loads, 0.85 ps at ff and 0.83 ps at ff with doubled wire loads, all within 2 ps, while the edges just after the carry were 21.8, 15.3, 3.6 and 3.8 ps off. The model bench at ss stopped in the fit's phase run, where the monitor clock held at code 60 lay 6.8 ps from the data clock that reached code 60 by steps, against the fit's limit of 3.9 ps, which was first taken for a memory of each code step. With 20 kohm feedback the pi bench's largest step at ss reached 14.4 deg against 11.25. The preamplifier also brings back some offset, 0.39 ps for 10 mV at its input at ss, because its pair compresses the two sides unequally. The bench then took 1,694 to 1,949 CPU s a corner against 356 to 474, since each seed settles the couplings for 2 ns. The next paragraphs give the cause of the phase run's stop.

The fit's 6.8 ps with that converter was its start-up, not the memory of a step. In a scratch deck of the phase run's clock path at ss, one interpolator stepped 4 ns after the supply ramp and one held at the new code, the stepped clk0 lay 0.08 ps from the held one two cycles after 59 to 60, 0.11 ps after 56 to 55 and 1.13 ps after 7 to 8 (0.10 ps at ff). The interpolator's output common mode was 525.4 mV at all six codes outside the step's own cycle, so no common mode carries a memory. The carry from 7 to 8 leaves one weak lobe, which moved clk180 by 14 ps for a cycle, and the second couplings kept that duty for about 0.4 ns. A held clock, by contrast, still lay 6.4 ps from its settled phase 4 ns after the ramp, because every coupling starts empty and charges through 60 kohm, and the phase run read the monitor clock there. With the phase run's first code held 6 ns (8.4% longer) and the demux run's bits and reset 40 cycles after the ramp, the model bench at ss passed its fit, training and tracking, with the monitor 0.94 ps from the data clock at code 60.

Shortening that start-up in clk_cmos failed four ways. 15 kohm feedback on the second couplings left the clock 1.7 ps from its settled phase at 4 ns and raised the pi bench's largest step at ss to 11.58 deg against 11.25, and 30 kohm on the first couplings as well gave 12.70 deg and a reversal. A power-on pulse that shorted each feedback resistor through a transmission gate stopped the clock until 1.6 ns after the ramp, and with 15 kohm in series the second couplings still moved for more than 2 ns after the pulse. A clock_spacing bench that ramps the supply as the lane does, loads the clocks as the phase run does and reads code 8 from 2.25 ns, before any carry, cost 1,222 to 1,301 CPU s a corner, but read 2.17 ps at ss (2.58 ps with doubled wire loads) against 0.65 and 0.74 ps at ff, since under mismatch the couplings are not settled there. Seed 20, the worst at ss, read 1.48 ps at 2.25 ns and 0.62 ps at 6 ns. So the converter is not in clk_cmos, and a converter that settles within about 1 ns of the ramp is what both the row and the bench's cost need. Each coupling holds 50 fF against about 1 fF of gate, so its charge barely moves during the 100 ps supply ramp.

Initial conditions on the couplings' inner nodes were then run in the scratch deck of the phase run's clock path, with one interpolator held at code 60 and the other at code 8. A run held 10 ns at each corner gave each coupling's mean voltage over its last 15 cycles, and a second run started gatea, gateb, middlea and middleb of each clk_cmos at minus that voltage. Without them the clocks at ss lay 7.2 to 8.3 ps at 4 ns from their phase in the run held 10 ns, where the 6.4 ps above was read against the other interpolator's clock. With them the worst of clk0 and clk180 at ss was 0.52 ps at 1.5 ns and 0.17 ps at 4 ns, since the ramp left the second couplings' inner nodes 5 to 11 mV above their running level (16 to 30 mV at ff). With the offset that each inner node showed 0.5 ns into that run taken off its value, the clocks lay within 0.23 ps of their settled phase at ss and 0.25 ps at ff from 1.5 ns. Those values from the circuit without mismatch do not serve every seed of the clock_spacing bench at ss. Seed 20's spacing at code 8 read 1.30 ps at 2.25 ns against 0.74 ps settled at 9 ns, and seed 22 0.37 ps against 0.39 ps. Seed 20's own means, which differ from the nominal ones by up to 2.8 mV, gave 0.82 ps, so such a bench would need a settling run of each seed first, 125 to 163 CPU s at ss against the 31 to 73 CPU s that a seed takes now. Initial conditions do serve the benches without mismatch, where the fit's runs could then start within 1.5 ns.

A `signoff sim` of the lane bench at ss with that converter (schematic, wire = 1, the fit's phase run holding its first code 6 ns and the demux run's bits starting 40 cycles after the ramp, no initial conditions) trained on the model and ran the transistor lane at pi_code 4, whose reset is released 2.5 ns after the ramp. It compared 256 bits with 2 errors, and 2 of 117 monitor samples and none of 177 error samples missed their prediction, while the present clk_cmos gives 0 at ss. The clocks then still lie some 9 ps from their settled phase, and which bits failed was not read. The lane transient took 1,117 CPU s, against 831 for the present clk_cmos at ss in the whole sign-off run of 14a9de5 on a busier machine. A lane with this converter therefore also needs its couplings started settled.

A sixth attempt started every coupling at its running charge in the benches. A block run of the fit held the clock path 7 ns from the couplings' operating point with a full supply, took each coupling's mean once it moved by less than 0.5 mV between two 8-cycle windows, and took off the supply ramp's offset with two runs of 0.75 ns (135 to 153 CPU s at ss and ff with either wire load). Started from those values, the clocks at codes 8 and 60 lay within 0.19 ps (ss) and 0.20 ps (ff) of their settled phase at 1.5 ns, so the fit's phase run held its first code 1.5 ns instead of 6 ns and the demux run started its bits 12 cycles after the ramp instead of 40 (phase run 302 to 259 CPU s, demux run 193 to 121, run side by side at ss). A `signoff sim` of the lane bench at ss with wire = 1 then compared 256 bits with no error and none of 166 error and 123 monitor samples off their prediction, and the model bench at ss met its rows. The clock_spacing bench, with every seed started at the values of its corner without mismatch and read at 1.5 ns, gave 2.07 ps at mean plus 3 sigma at ss, 2.51 ps at ss with doubled wire loads, 0.92 ps at ff and 1.01 ps at ff with doubled wire loads (schematic, 30 seeds, 1,465 to 1,578 CPU s a setting). Each seed's own couplings lie a few mV from the nominal start and settle over some 6 ns at ss. Run to 7 or 9 ns at ss, where no seed moved by more than 0.02 ps over its last 0.5 ns, the 30 seeds gave 1.09 ps, so the circuit meets the row at ss once settled and the bench's start misses it. Starts moved by each seed's change of trip point overshot (seed 4 read -0.70 ps against 0.43 settled), since a coupled inverter's mean input follows the duty of its output far less than its trip point moves, and a settling run for each seed would add some 4,350 CPU s a setting. The converter is not in clk_cmos, since the row still misses at ss and its bench would cost some 6,000 CPU s more than now over its four settings.

The interpolator's tails could not be taken out of triode at ss by sizes alone. At code 8 at ss clk_rx's outputs sit at 0.42 V, the cells' common source at 77 mV and the swing is 0.138 Vppd. PMOS current sources of 13 fins into clk_rx's drains raised its output to 0.475 V and the common source to 0.104 V, but the swing fell to 0.129 Vppd. Pairs of two fins a unit gave 0.109 V and 0.168 Vppd, both changes together 0.140 V and 0.120 Vppd, tails of four fins a unit 0.138 Vppd and 2 kohm loads 0.152 Vppd. Every change that raises the cells' current lowers the output common mode, and the PMOS select switches, whose gates sit at 0 V, lose their drive with it, so 0.3 Vppd at k = 8 needs select switches with more drive or another output common mode.

Logic
-----

Registering the phase votes between the word capture and the accumulator made the logic's sample-to-code latency 6.5 ns. The votes now feed the accumulator directly, a two-cycle path, which gives 3.5 to 4.5 ns.

A STATUS read right after the write of train_start returned train_busy = 0, because the sequencer takes the start one enabled cycle later, so C code polling for the end of training would have stopped at once. STATUS now shows a pending start as busy, with the flags that it clears already cleared.

At -300 ppm the CDR pulled in slowly, and during the slip its up and down votes balanced over a lock window, so a window with the phase still slipping was declared locked. The open-eye check then failed, and training took 5.75 to 8.88 us over noise seeds 1 to 8. A window now locks only if no run of cycles with the same net vote is longer than LOCK_RUN (32), and the CDR steps 1/2 code for the first 512 updates after train_start. Training then takes 3.14 to 3.65 us at either offset.

The register map was typed in the register block, the C header and each bench, and the header had lost LOCK_LIMITS, CHECK_LOW, CHECK_SAMPLES and LOCK_RUN. The addresses and fields now stand once in rtl/reumon_registers_pkg.sv, which the logic and the benches import, and a test compares the header with it field by field.

The reset test kept psel low and paddr at 0, so prdata showed only the constant ID, and a register or status flag left out of reset still gave unknown_outputs = 0. The test now reads every register once after the release and counts a read with an unknown bit of prdata or an unknown pready.

The first case for the dLev floor wrote the floor one code above the code of the check that a first training passed (19). It passed on the correct RTL, because the second training's second check held code 20, which met the floor. The dLev code moves between 19 and 20 on the nominal channel, so the floor is now one code above the highest code the loop takes in the first training's check and the 4096 cycles of tracking after it.

Model
-----

The pulse sum first read the transmitter's bit history through a class handle inside its loop, which Verilator copies with an atomic count on every access, and the model ran at 290 kbit/s. The pulse response keeps its own copy of the bits in fixed tables, and bits are held as real, which gave about 1 Mbit/s.

A bench that started rst at 1 fired no asynchronous reset in Verilator, which sees no edge at time 0, so the logic began from its initial values. The benches raise rst at 1 ps.

The fit first took clk180's spacing from its first rising edge after clk0's last edge of each dwell, which falls after the code has moved for clk0 phases beyond half a period. It now takes clk180's edge before clk0's, a period on.

In the first lane runs on the model's codes the dLev DAC output started about 25 mV above its level (120 mV at 3 ns against 92 mV at the typical corner) and settled over some 10 ns, far slower than its 0.9 to 1.4 ns step response, so over the compared words it still moved 3.9 mV at tt and 17.0 mV at ss, more than half a step. The lane bench stopped at its settling check. With the supply ramped from 0 V, both outputs charged through switches that hardly conduct while the taps are low. The lane now starts both DAC outputs at their levels at the operating point. They then dip by 15 mV during the 100 ps supply ramp and recover with a time constant near 1.5 ns, and in 8 ns runs dLev moved 0.35 mV at tt, 0.94 mV at ss and 0.05 mV at ff between 4 ns, where the compared words begin, and 8 ns.

With the DAC outputs started at their levels, the lane at tt on the logic's codes held 0 errors in 272 bits, but 3 of 144 error samples differed from their prediction. Each was a sample of 83.5 to 84.8 mV on the rising edge after a negative bit, 15.3 to 16.6 mV below the predicted threshold, which the slicer read as above it. The prediction reads the input at the clock's crossing, while the slicer samples a little later, when a rising input is higher. The fix, a prediction at the slicer's own sampling instant, is not in yet.

The fit's burst for the pulse was first tried with the slicers' clocks held low, so that the slicers would load the CTLE output without deciding. At tt that run stopped with the timestep too small 0.30 ns in, also in its repeat with tight tolerances, before the first bit reached the CTLE output. The burst keeps its slicers clocked from the bench, as the lane clocks them. With the slice's supply full from the start, that run then stopped 0.20 ns in at ss at both wire loads and 0.16 ns in at tt with doubled wire loads, and signoff voided the model bench at ss although the repeat ran through. The burst now ramps the slice's supply as the lane does, with the pads and the termination's common node at their operating level (an operating point of the transmitter, channel and rx_term), the bias node and both DAC outputs at theirs. Both channels' eye runs then pass their first 1.5 ns at every corner and wire load, and the fit's eyes move by less than 0.6 mV.

The threshold run of the fit is benches/slicer_ref.sp on the corner's netlist. Its lane clock load has a net named error, which the initial solution of each transient printed into the log, where the run's log check took it for a failure. The run prints no initial solution.

The fit's and the lane's decks were given the KLU solver, which over the lane's first 3 ns at tt took 11% less CPU than the default solver with the same waveforms within 4 uV, and the lane and model benches at ss with either wire load ran through with it. In the whole sign-off run the fit's DAC level run then failed its operating point at ff and -40 C in the model bench and in both lanes at ff, with singular matrices at the slicers' floating nodes and at a DAC leg, where the default solver converges. The decks keep the default solver.

Logic flow
----------

The first flow offered synthesis and repair RVT cells alone. Its routed layout, built with provisional constraints (the clock, port delays and the two-cycle paths) and timed at the slow corner with flow/reumon.sdc, missed setup by 151 ps on the two-cycle path from u_word_capture through the phase detector's unregistered vote into u_lock_detector's locked flag, some 48 cells deep. The flow's own repair after the clock tree and after global routing could not close it by sizing and buffering. With ASAP7_USE_VT = RVT LVT the synthesis and the repair may use LVT cells, and the same path met setup with 26 ps to spare.

Link budget
-----------

The link budget held against the sign-off of 4d7742f does not close its one-side timing at ss. The measured items add to 15.87 ps against the plan's 10 ps, and with the model's worst lock-to-centre offset of 9.97 ps they reach 25.84 ps against the 20.56 ps over which the eye bench's slow eye clears 23 mV. Half the clock spacing's mean plus 3 sigma (9.27 ps against 1 ps) is most of it, which is the unmet clock_spacing_3sigma row and the review's M1 and M2. Half the model's peak-to-peak dither (3.21 ps against 3 ps) and half the interpolator's largest step at ss (1.39 ps against 1 ps) also exceed their items. The fixes are those of M1 and M2, which are not built, so the budget prints these lines as outside.

Crossed corners
---------------

The slicer bench's operating point ended in NaN at slow transistors at -40 C and at fast transistors at -40 C with passives 15% high, and with the same deck at the locked fast corner, which no row runs the slicer bench at. Every gmin and source stepping failed. The deck converged without its demux2 load and with an inverter in its place, and at slow transistors it converged at 25 C and above and failed at 0 C and below. With clk low at the operating point every clocked device of the demux2 latches is off, so q0, q1, the early master and the nodes inside their stacks float on leakage alone, which at 0 C and below is too small for the solver (ngspice flagged the thermal and internal drain nodes of those devices as singular). The bench now holds those nodes with .ic at the levels that a low input leaves. The slicer decides 10 mV in 43.4 ps at slow transistors at -40 C, 26.4 ps at fast transistors at -40 C with passives high and 26.3 ps at the locked fast corner, while the figures at the slow corner stay at 49.2 ps (52.8 ps at wire=2) and at the typical corner at 35.8 ps. The earlier paragraph's nodeset had not mended the fast corner, since gmin stepping drops a nodeset.

At ss transistors, 125 C and passives 15% low the pi bench's up-sweeping clk lost one edge after the step from code 63 to 0, where all six code bits fall within the same 15 ps. The step landed on a rising zero crossing of the interpolator output, whose positive lobe then rose only to 40 mV against about 110 mV in the cycles around it, and clk_cmos made no edge from it. It resembles the weak lobe after the carry from code 7 to 8 in the clock spacing paragraphs above. The step comes at a fixed instant of the bench, so whether it lands on a crossing depends on the clock path's delay at each corner. It is not mended, since no row reads the lost edges and every lane holds its codes still.
