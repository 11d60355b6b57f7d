# Reumon

Reumon is a 16 Gb/s NRZ receiver slice for one port of a retimer, on the ASAP7 predictive FinFET kit at 0.7 V. It takes the differential signal at the pads through a two-stage CTLE to half-rate StrongARM slicers, places their clock with a baud-rate Mueller-Muller CDR through a gm-linear phase interpolator, watches the eye with a monitor slicer on a second interpolator, and delivers 16-bit words at 1 GHz through a latch-tree demultiplexer. The analog slice is hand-written SPICE in `circuits/`, one block a file. It is a pre-layout design on predictive models. The logic in `rtl/` is synthesisable SystemVerilog on clk1g with an enable for its 500 MHz side: the 1:2 stage to 32 bits, PRBS-7 and PRBS-31 checkers, a sign-sign Mueller-Muller detector with a second-order CDR loop, the dLev loop, the training sequencer with its open-eye check, the eye scan and the register block (`doc/registers.rst`). The C training code in `sw/` drives it over DPI (`doc/training.rst`), and a real-number SystemVerilog model of the slice in `model/`, fitted from block runs of each corner, stands in for the transistors in Verilator (`model/README.md`). The lane on transistors runs at the codes that the logic finds on the model.

```
 padp,padn ─► rx_term ─► ctle_stage ─► ctle_stage ─┬─► slicer      data, clk0      ─┐
 200 fF each   2 x 50 ohm    boost[2:0]            ├─► slicer      data, clk180    ─┤
                                                   ├─► slicer_ref  error, clk0     ─┼─► demux ─► data[15:0] err[15:0] mon[7:0] clk1g
                                                   ├─► slicer_ref  error, clk180   ─┤
                                                   └─► slicer_ref  monitor, clkm   ─┘
 ref_dac dlev[4:0] 0 to 150 mV ─► error slicers
 ref_dac mlev[4:0] -80 to 80 mV ─► monitor slicer
 cki, ckq ─► clk_rx ─┬─► pi pi_code[5:0] ─► clk_cmos ─► clk0, clk180 ─► slicers, demux, dividers
 8 GHz quadrature    └─► pi mon_code[5:0] ─► clk_cmos ─► clkm ─► monitor slicer
```

## Results

`doc/datasheet.rst` gives every figure of the slice with its source, run, corner, wire load and bit count, beside the ports, registers and operating conditions. The figures below come from the whole `signoff run signoff/reumon.toml` of commit dc666cc in `.ci/run` on a clean clone with an empty HOME (8 cores), unless the source column says otherwise. It ended SIGNOFF OPEN, 44 of 45 rows met, with the one failing row in `signoff/pending`, and its faults check caught all four planted faults (`doc/faults.rst`): the CTLE's degeneration resistor written as 1 ohm, which took the boost at ss to -1.73 dB, the interpolator's binary cells 2 and 3 given each other's unit counts, which made training at -300 ppm refuse on the lock time-out and left 0 tracked bits at tt, ss and ff, a logic register left out of the reset, which the reset test read as 1 unknown output, and a flow configuration without its corners, whose slow setup slack came out at -0.2094 ns. Transistor figures come from the schematic (the kit's SPICE models with junction areas on every device and the wire loads of the deck, no layout), and model figures from the real-number model fitted at the same corner. wire=2 doubles every wire load.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Return loss, DC to 8 GHz | at least 10 dB | 10.24 dB, 12.07 dB, 13.44 dB (10.23, 12.06 and 13.43 dB at wire=2) | ss, tt, ff | rl bench, schematic |
| CTLE boost at code 7 | at least 10 dB | 13.42 dB (13.42 dB at wire=2) | ss | ctle_ac bench, schematic |
| CTLE output eye height | at least 60 mVppd | 156.0 mVppd (155.7 mVppd at wire=2), 273 bits | ss | eye bench, schematic, boost code 5 |
| CTLE output eye width | at least 0.40 UI | 0.814 UI (0.814 UI at wire=2), 273 bits | ss | eye bench, schematic |
| Eye width at 23 mV either side | design target | 0.658 UI, 273 bits | ss | eye bench, schematic |
| Baseline wander, first against last PRBS-7 period | at most 5 mV | 0.08 mV, 273 bits | ss | eye bench, schematic |
| Interpolator codes, reversals, INL | 64, 0, at most 15 deg | 64, 0, 6.01 deg (6.09 deg at wire=2), the worse of an up and a down sweep | ss | pi bench, schematic |
| Largest interpolator step | at most 11.25 deg | 8.03 deg at ss and 7.35 deg at ff, 9.30 and 7.25 deg at wire=2 | ss, ff | pi bench, schematic |
| Data slicer decision for 10 mV | at most 60 ps | 49.2 ps (52.8 ps at wire=2), clocked through clk_cmos with the lane's clk0 load | ss | slicer bench, schematic |
| Data slicer decision for 10 mV at -40 C | at most 60 ps (project row) | 43.4 ps | ss transistors at -40 C | slicer bench, schematic |
| Data slicer offset sigma, 50 seeds | at most 5 mV | 3.40 mV (3.39 mV at wire=2) | tt | offset bench, schematic |
| Clock spacing of clk0 and clk180, mean plus 3 sigma, 30 seeds | at most 2 ps (project row) | 18.5 ps at ss, 3.12 ps at ff (not met) | ss, ff | clock_spacing bench, schematic |
| channel_long eye run, bits after the pulse's start | at least 140 (project row) | 144 bits at each corner | tt, ss, ff | eye_long bench, schematic |
| Lock and dLev adaptation, worst of +300, -300 and 0 ppm | at most 10 us | 3.14 us | tt, ss, ff | model bench, model |
| Errors while tracking | none, at least 100000 bits | 0 in 262144 bits at each offset | tt, ss, ff | model bench, model, which loses no clock edges, so not the transistor slice at ss (lost_clock_edges in `signoff/pending`) |
| Scanned eye height against the model's direct eye | stretch, at most 20% | 11.7% at tt, 15.1% at ss, 18.3% at ff | tt, ss, ff | model bench, model |
| Logic bench failures | none | 0 of 14 cases | model at typical parameters | logic bench, RTL with the model |
| Unknown outputs after reset, every register read once | none | 0 | RTL | reset bench, Icarus |
| Logic layout: routing violations, then setup and hold slack at the slow and the fast corner with a 5% derate | none, each slack at least 0 ns | 0, then 0.0263 and 0.0442 ns at slow, 0.3808 and 0.0157 ns at fast | slow, fast | flow bench, routed layout of the stock flow, timed on its extracted parasitics |

Every model figure assumes 1 mV rms of noise at the CTLE output and 0.3 ps rms of jitter on every sampling instant (seed 1), and its error counts are estimates under them. Each model bench simulates 3.28 Mbit. The model alone ran at 1.09 Mbit/s on one core on an earlier commit (`make model-speed`, 1,048,576 bits).

The model's fit at each corner takes the pulse from an 11.7 ns eye run of the front end with its slicers clocked, the phase table from the clock path alone, and the threshold gains, the demux latency, the sampling instants and the DAC tables from their own short block runs, three runs at a time (`model/README.md`). The model bench of each corner gave these figures.

| Corner | Transistor eye height | Model eye height | Height error | Width error | Lock to eye centre | Dither, peak to peak | pi_code and dLev code |
|---|---|---|---|---|---|---|---|
| tt | 161.0 mV | 158.3 mV | 1.7% | 0.5% | -12.1 ps | 2.81 codes | 42 and 19 |
| ss | 149.9 mV | 148.6 mV | 0.9% | 1.9% | -9.5 ps | 3.29 codes | 6 and 20 |
| ff | 145.2 mV | 144.3 mV | 0.6% | 1.4% | -11.0 ps | 3.48 codes | 50 and 15 |

The fit's own runs measured these threshold gains and demux latencies, which the model and the lane's predictions use at the same corner and wire load.

| Corner | Error gain | Monitor gain | Demux latency, last bit at the CTLE output to its clk1g edge |
|---|---|---|---|
| tt (wire=2) | 1.105 (1.102) | 2.859 (2.861) | 1.233 ns (1.254 ns) |
| ss (wire=2) | 1.095 (1.092) | 2.680 (2.666) | 1.300 ns (1.332 ns) |
| ff (wire=2) | 1.148 (1.144) | 3.044 (3.031) | 1.191 ns (1.206 ns) |

The lane bench runs the same block runs, fit and training as the model bench, and then the whole transistor lane at the rounded mean pi_code and dLev code of the 0 ppm run's last 2000 cycles, with mon_code = pi_code - 4. Its reset is released so that the first word read holds the first bits sent, and the transient ends once 16 words are read. On those codes the lane gave these figures, from the schematic, each over 256 compared PRBS-7 bits of 309 to 313 simulated.

| Corner | Codes | Errors | Energy | Lane eye against the model's | Error samples off their prediction | Monitor samples off their prediction | Lane transient |
|---|---|---|---|---|---|---|---|
| tt | 42 and 19 | 0 | 0.266 pJ/bit | 5.1% in height, 1.4% in width | 0 of 141 | 0 of 110 | 685 CPU s |
| tt, wire=2 | 9 and 19 | 0 | 0.270 pJ/bit | 4.1% and 0.9% | 0 of 131 | 0 of 120 | 686 CPU s |
| ss | 6 and 20 | 0 | 0.215 pJ/bit | 0.2% and 0.5% | 0 of 162 | 0 of 114 | 681 CPU s |
| ss, wire=2 | 4 and 20 | 0 | 0.218 pJ/bit | 0.8% and 1.4% | 0 of 167 | 0 of 122 | 669 CPU s |
| ff | 50 and 15 | 0 | 0.317 pJ/bit | 3.4% and 1.4% | 0 of 128 | 0 of 128 | 745 CPU s |
| ff, wire=2 | 48 and 15 | 0 | 0.321 pJ/bit | 3.8% and 0.9% | 0 of 128 | 0 of 128 | 734 CPU s |

Every lane and block run went through, with no ngspice run stopped or repeated. At tt with wire=2 training locked a unit interval from the other runs (code 9 against 42), with clk0 on the odd bits, which a half-rate CDR may do. The lane's eye at tt stands 5.1% above the model's, against 4.8% with the earlier fit, whose model eye was 0.7 mV higher.

## Second channel

channel/channel_connector.sp is a second channel of the project's own with the same 16 dB loss at 8 GHz and another structure, its stripline split by a backplane connector, with a longer via stub and a package of lower impedance (`channel/README.md`). `make channel-robustness` runs the fit's block runs, the fit, training and the lane on it at ss, tt and ff with wire=1, outside CI. On commit 19368fa (the same circuits, benches and model as 8249240) it gave these figures, from the schematic, each over 256 compared bits of 307 or 308 simulated.

| Corner | Codes | Errors | Energy | Lane eye against the model's | Error and monitor samples off their prediction | Lane bench |
|---|---|---|---|---|---|---|
| ss | 63 and 20 | 0 | 0.215 pJ/bit | 1.7% in height, 1.9% in width | 0 of 189, 0 of 115 | 1,266 CPU s |
| tt | 6 and 20 | 0 | 0.266 pJ/bit | 3.2% and 2.0% | 0 of 159, 0 of 122 | 1,294 CPU s |
| ff | 43 and 16 | 0 | 0.316 pJ/bit | 3.8% and 0.9% | 0 of 132, 0 of 127 | 1,345 CPU s |

With this channel the fit's earlier clocked run stopped at ss on a breakpoint of a lossless via stub line, which now carries rel=10 like every other line (`doc/failures.rst`).

## Link budget

`budget/link_budget.py` (`make budget`) states the plan's budget of channel loss, return loss, slicer offset and one-side timing as equations (`doc/budget.rst`), and with `VALUES=` a run's `spec/values.csv` it sets the measured figure of that run beside each line. Against the whole sign-off of dc666cc at wire=1 it gave these figures, the same as against that of 4d7742f. The transistor figures come from the schematic, and the dither and the lock-to-centre offset from the model bench (3.28 Mbit at each corner, 1 mV rms noise, 0.3 ps rms jitter, seed 1).

| Line | Budget | Measured | Within |
|---|---|---|---|
| Channel loss at 8 GHz, stripline 13, package 1.5 and via stub 1.5 dB | 16 dB | no row reads it; `make channel` gives 16.0 dB (stripline 12.8, package 1.3, via 1.5 dB, `channel/README.md`) | no figure from the run |
| CTLE boost at ss | at least 10 dB (12 dB at tt) | 13.42 dB | yes |
| Return loss at ss, 57.5 ohm | at least 10 dB (10.38 dB with the pads alone) | 10.24 dB | yes |
| Capacitance a side at ss | at most 241.85 fF (230 fF of pad, 11.85 fF for the CTLE input and wiring) | 234.36 fF, so 4.36 fF beside the pads | yes |
| Slicer offset sigma, pair of 24 fins 2.89 mV and latch 3.00 mV | at most 4.2 mV (4.16 mV) | 3.40 mV at tt | yes |
| Three sigma plus 10 mV sensitivity | at most 23 mV (22.49 mV) | 20.19 mV | yes |
| Quantisation, half the largest interpolator step at ss | 1 ps | 1.39 ps | no |
| Clock spacing, half of clock_spacing_3sigma at ss | 1 ps | 9.27 ps | no |
| Aperture | 2 ps | no bench measures it, so the sum takes 2 ps | no figure |
| Model to transistor, eye centres of the fit at ss | 3 ps | under 1 ps (both at 2201 ps on the fit's 1 ps grid) | yes |
| Dither, half the peak-to-peak at ss | 3 ps | 3.21 ps | no |
| Timing items summed | 10 ps | 15.87 ps | no |
| With the worst lock-to-centre offset, 9.97 ps | within the 20.56 ps over which the ss eye clears 23 mV | 25.84 ps | no |
| Review finding M2, its own figures | within 20.6 ps | 23.65 ps | no |

The one-side timing at ss falls outside its budget, mostly through the clock spacing of the unmet row clock_spacing_3sigma, and so does the timing sum of review finding M2. Both stand in `signoff/pending` (clock_spacing_3sigma and timing_budget). The dither and the quantisation each exceed their item by less than 0.4 ps.

## Clock path under mismatch

`make lane-mismatch SEED=N` runs the lane bench with the data clock path of rx_slice (clk_rx, the data interpolator and its clk_cmos) flattened, each device carrying the offset that the clock_spacing bench draws for that seed. Seed 22 is the worst of the clock_spacing bench at ss (14.41 ps on the first code-8 edge after the carry, in a `signoff sim` of commit 14a9de5). Its lane at ss with wire = 1, on the schematic and on the codes that the logic found on the model fitted with the nominal clock path (pi_code 6, dLev 20), put clk180 9.97 ps late of half a period after clk0 and clk0 5.73 ps early of its phase in the fit. It compared 256 bits with no error, and its 174 error and 114 monitor samples all matched their prediction. It took 1,405 CPU s. A run of 256 bits proves no low error rate. The bench lane_mismatch runs it in CI as the project rows prbs_clock_mismatch and prbs_clock_mismatch_bits, and the timing budget's sum still takes the spacing row's 18.5 ps.

Two changes of the clock path were built and run without landing in the design (doc/failures.rst). A clk_cmos of AC-coupled self-biased inverter chains, its couplings started in every bench at the running charges of a block run that holds the clock path 7 ns, carried the lane at ss without error, but each mismatched seed starts a few mV from those charges and settles over some 6 ns at ss, so the clock_spacing bench read 2.07 ps at ss and 2.51 ps at ss with doubled wire loads at 1.5 ns against 2 ps, and 1.09 ps at ss once every seed had settled. An interpolator with registered, make-before-break select lines lost and added no clock edge in a stepped pi bench at ss and ff at both wire loads, but its first clk or clkb edge after some steps moved up to 21.98 deg at ss against 11.25 deg, and it tripled the cost of the pi bench and of the fit's phase run.

## Crossed corners

`make crossed-corners` runs each block's shortest bench (rl, ctle_ac, slicer, slicer_ref, pi, demux and eye) once at four crossings of the specification's ranges that the locked corners leave out: slow transistors at -40 C, fast transistors at 125 C and 0.665 V, passives 15% high against fast transistors and 15% low against slow ones, each at wire=1 from the schematic, outside CI (`doc/crossed_corners.rst`). On 7b6475d every row was met at every crossing. The slicer bench's operating point had ended in NaN at -40 C, because the floating latch nodes of its demux2 load leak too little there, so the bench now holds them with .ic while the point is solved, and the project row slicer_resolve_cold keeps slow transistors at -40 C in CI. At ss with passives low the pi bench lost one clock edge after the wrap from code 63 to 0, which no row reads (lost_clock_edges in `signoff/pending`). The lowest return loss of any run, 10.18 dB, came at fast transistors with passives high, and the smallest eye, 92.1 mVppd, at slow transistors with passives low.

## Cost

The whole `.ci/run` of 543616c on a clean clone with an empty HOME took 67.6 minutes on 8 cores and exited 0, within the 80 minutes that CI is held to: 3.8 minutes for `make test` (661 tests), 52.3 minutes for the sign-off's rows and 10.7 minutes for its four faults, which signoff runs after the rows and side by side, the flow's fault alone for most of them. It ended SIGNOFF OPEN with 46 of 47 spec items met (clock_spacing_3sigma in `signoff/pending`) and 4 of 4 faults caught, and used 28,660 CPU s of user time, so by that count 2 cores would need about 239 minutes, beyond CI's 120-minute stop. CI starts every bench at once at a lowered priority, and the lane and flow benches take the normal priority back, since a lane's transient, the longest run, waits for its own fit, and the flow's detailed route is the longest run on many threads. Every bench makes its own block runs, since benches share no results. In the runs of 1ed3ba3 (56.3 minutes, 24,135 CPU s) and d1ee431 (59.5 minutes, 25,059 CPU s), which had the same code and lay 3.2 minutes apart, the model bench and the mismatched lane took the block runs of the lane at wire = 1 of their corner from a shared store, which is now removed. The flow takes a thread for every core, since its routed layout came out byte for byte the same with three threads as with four and its slacks the same with eight, which brought its planted fault from 838 s to 705 s in the run of 1ed3ba3. The KLU solver, which saved 11% over the lane's first 3 ns, failed the fit's DAC level run at ff in an earlier whole run and is not used (doc/failures.rst). That leaves at most 12.4 minutes for the clock path's and the DFE's added runs, and the AC-coupled converter's clock_spacing bench alone would add some 6,000 CPU s, about 12.5 minutes on 8 cores.

| Bench | Corners and wire loads in CI | CPU s at one corner | Source of the count |
|---|---|---|---|
| lane_mismatch | ss, wire=1 | 1,875 for ngspice with seed 22 in CI, lane transient 1,020 | the log of the CI run of 543616c |
| lane | tt, ss, ff, wire=1 and 2 | 1,887 to 2,004 for ngspice, of which the six lane transients took 1,009 to 1,075 and the rest are the block runs of the fit (about 900) | the log of the CI run of 543616c |
| model | tt, ss, ff, and once more at each for the interpolator's planted fault | 794 to 852 for the seven block runs (phase table 363, demux 143, thresholds 132, eye 103, aperture 48, DAC runs 41 at tt), 645 to 695 for the block runs under the fault, and 829 for the whole bench at tt alone | the log of the CI run of 543616c, and `signoff sim` at tt |
| clock_spacing | ss, ff | 583 at ss, 714 at ff (30 seeds) | the log of the CI run of 543616c |
| offset | tt, wire=1 and 2 | 441 and 443 for ngspice (50 seeds) | the log of the CI run of 543616c |
| pi | ss, ff, wire=1 and 2 | 195 at ss | `signoff sim` |
| eye_long | tt, ss, ff | 147 to 148 | the log of the CI run of 543616c |
| eye | ss, wire=1 and 2 | 80 | `signoff sim` |
| logic | one | 64 (build 60, 14 cases 4) | the log of the CI run of 543616c |
| flow | one, with its own slow and fast timing | 2,866 for the flow with eight threads and 21 for the two timing sessions (2,156 s wall beside the lanes), and its planted fault once more after the rows, 2,469 CPU s and 624 s wall | the log of the CI run of 543616c |
| slicer, ctle_ac, rl, reset | their corners, the slicer at -40 C too | 3.5, 1.7, 1.0 and 1.0, and 2 for the CTLE's planted fault | `signoff sim` |

Outside CI, `make crossed-corners` took 2,145 CPU s on 7b6475d (1,074 s of wall time on 2 cores), `make plots` 655 CPU s (the eye bench at three corners and the model bench at tt) and `make budget` under a second, since it reads a run and simulates nothing.

## Use

Two commands do all set-up on a fresh machine (a Python environment in `build/venv` with the packages of `requirements.txt`) and then work:

| Command | What it does |
|---|---|
| `make lane` | runs the corner's block runs, the model fit, training on the model with the logic and the C code, and the whole transistor lane at its codes, at the typical corner through `signoff sim` (the main job) |
| `make test` | runs the tests of the measurement code, the channel, the logic, the training code and the model |

`make signoff` runs the whole sign-off, `make channel-robustness` runs the lane on the second channel at every corner, `make lane-mismatch SEED=N CORNER=ss_0v665_125c` runs the lane with its data clock path under the mismatch that the clock_spacing bench draws for seed N, `make crossed-corners JOBS=N` runs each block's shortest bench at the four crossings of the corner ranges, `make budget VALUES=build/signoff/reumon/spec/values.csv` sets a run's figures beside the link budget, `make plots` reruns the eye bench at every corner and the model bench at tt and redraws the plots in `doc/`, `make bench BENCH=eye CORNER=ss_0v665_125c` runs one bench at one corner, `make model` builds the model alone, `make model-speed` measures its simulated bits a second, `make flow` runs the logic through the stock flow in build/flow and `make flow-png` draws its routed layout, and `make channel` and `make transmitter` rewrite the generated channel and transmitter netlists.

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of the kit, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Verilator 5.046, Icarus Verilog 13, gcc, g++ and patch, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (and KLayout's Python module in `$PYTHON_EXE` for `make flow-png`), and `signoff`, the sign-off command that judges every locked row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Rows and budgets that are not met yet, parts of the plan not built yet (the retiming of the interpolator codes inside the slice) and the DFE that follows the specification stand in `signoff/pending` with their reasons, and CI prints that list before it runs the sign-off.

## Documents

| File | Contents |
|---|---|
| `doc/datasheet.rst` | the reference manual: the design, its ports, registers and operating conditions, every figure with its source, run, corner, wire load and bit count, and what stands pending |
| `doc/design_review.rst` | the review findings R1 to R8, S1, S2, C1 to C3, L1 to L7, CK1, CK2, A1 to A8, D1 to D5, M1 to M11, X1, X2, F1 and F2, with their fixes and the runs that cover them |
| `doc/failures.rst` | the design failures met so far, with their causes and fixes |
| `doc/budget.rst` | the link budget's equations and its figures against a sign-off run |
| `doc/crossed_corners.rst` | each block's shortest bench at the crossings of the corner ranges, with its figures |
| `doc/faults.rst` | the two planted circuit faults, their figures with and without the patch, and the model's sensitivity study |
| `doc/plots.rst` | the plots and the runs that drew them |
| `doc/flow.rst` | the logic's layout through the stock flow, its floorplan, constraints, settings and slacks |
| `doc/registers.rst` | the logic's register map, loops and sequences |
| `doc/training.rst` | the C training code, its register sequence, the density and eye definitions, its refusals and tests |
| `model/README.md` | the real-number model, its equations, its fit and its figures at the typical corner |
| `channel/README.md` | the channel model and its figures |
| `doc/channel_loss.png`, `doc/eye_tt.png`, `doc/eye_ss.png`, `doc/eye_ff.png`, `doc/model_bathtub.png`, `doc/model_training.png`, `doc/model_scan.png`, `doc/pi_phase.png`, `doc/flow_layout.png` | channel loss, the CTLE output eye at each corner, the model's bathtub estimate, training trace and eye scan against its direct eye, the interpolator's phase and INL, and the logic's routed layout (`doc/plots.rst`) |
