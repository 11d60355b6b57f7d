Design failures
===============

Each entry is a try that missed a figure or did not work, with its cause and the fix that was kept.

Channel
-------

The first stripline ladder reflected at -18 dB at 8 GHz. Sections that begin with the series element do not present the line's impedance at the ladder's ends. Pi sections brought the reflection to -39 dB.

With twelve sections of 5 ps the ground capacitance of a section came out negative, because the dielectric branches carried more capacitance at 8 GHz than the section's share of the line. The branches are now fitted only up to 20 GHz (top pole 31.6 GHz), and each section is 8 ps long.

SDD21 rippled by about 0.5 dB with a 4 GHz period. The via reflected off the residual mismatch of the package ladder across the package's 109 ps bulk delay. Placing the package ladder next to the via made the curve smooth.

The first comparison of the transient pulse with the inverse FFT of SDD21 showed a 7 ps shift. The reference left out half an edge when it placed the pulse centre, since a SPICE pulse width excludes the edges. The reference was corrected, and the two now agree within 0.03% of the peak.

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

Bench transmitter
-----------------

The eye bench stopped its transient at the first clock edge with the timestep too small, after ngspice had warned of a singular matrix at the channel input. The transmitter's 100 nF board coupling capacitors, in series with 50 ohm and the channel's lossless line, left that node nearly undetermined. With 10 nF, which still corners at 160 kHz, the run completes at every corner.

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

Lane
----

The whole-lane transient stopped with the timestep too small, at 0.15 to 3.5 ns depending on the corner, with ngspice pointing at the bias block's iref node. The lane deck let the time step grow to 4 ps, where the demux bench had already met NaN at inverter edges, and a ceiling of 2 ps was not enough for the lane's own eye run on a second channel. All three transients of the lane bench now hold the largest step to 1 ps, and the lane completes at every corner and at both wire loads.

With the step held, the eye run of the code search still stopped at the slow corner, 0.44 ns into the run (0.38 ns with doubled wire loads), after ngspice had warned of a singular matrix at the transmitter output. The slicers are held in reset in that run, and their set-reset latches started halfway in the operating point and flipped 0.4 ns later. The run completed without the wire loads on the slicer outputs, or with the slicers clocked, so the fault depended on how the latches left the operating point. A nodeset on every slicer output gives them a held bit, as the slicer benches already do, and the run completes at both wire loads.

The lane then ran past the bench's 30-minute limit at the typical and fast corners. With a longer limit and six lanes running together on 8 cores, each transient took 2500 to 2950 CPU seconds, and the whole bench, with its code search, 49 to 56 minutes. The time limit is now 90 minutes, and the lane keeps only the vectors that it writes out, which saves about 1.5 GB of memory a run.
