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

The figures below come from the whole `signoff run signoff/reumon.toml` of commit 6e56be3 in `.ci/run` on a clean clone with an empty HOME (8 cores), unless the source column says otherwise. Transistor figures come from the schematic (the kit's SPICE models with junction areas on every device and the wire loads of the deck, no layout), and model figures from the real-number model fitted at the same corner. wire=2 doubles every wire load.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Return loss, DC to 8 GHz | at least 10 dB | 10.24 dB, 12.07 dB, 13.44 dB (10.23, 12.06 and 13.43 dB at wire=2) | ss, tt, ff | rl bench, schematic |
| CTLE boost at code 7 | at least 10 dB | 13.42 dB (13.42 dB at wire=2) | ss | ctle_ac bench, schematic |
| CTLE output eye height | at least 60 mVppd | 156.0 mVppd (155.7 mVppd at wire=2), 273 bits | ss | eye bench, schematic, boost code 5 |
| CTLE output eye width | at least 0.40 UI | 0.814 UI (0.814 UI at wire=2), 273 bits | ss | eye bench, schematic |
| Eye width at 23 mV either side | design target | 0.658 UI, 273 bits | ss | eye bench, schematic |
| Baseline wander, first against last PRBS-7 period | at most 5 mV | 0.08 mV, 273 bits | ss | eye bench, schematic |
| Interpolator codes, reversals, INL | 64, 0, at most 15 deg | 64, 0, 5.76 deg (5.98 deg at wire=2) | ss | pi bench, schematic |
| Largest interpolator step | at most 11.25 deg | 8.04 deg at ss and 7.34 deg at ff, 9.31 and 7.25 deg at wire=2 | ss, ff | pi bench, schematic |
| Data slicer decision for 10 mV | at most 60 ps | 49.2 ps (52.8 ps at wire=2), clocked through clk_cmos with the lane's clk0 load | ss | slicer bench, schematic |
| Data slicer offset sigma, 50 seeds | at most 5 mV | 3.40 mV (3.40 mV at wire=2), wire=1 from a `signoff sim` of commit 2281980 | tt | offset bench, schematic |
| Clock spacing of clk0 and clk180, mean plus 3 sigma, 30 seeds | at most 2 ps (project row) | 18.5 ps at ss with no clk0 edge lost, 3.12 ps at ff (not met) | ss, ff | clock_spacing bench, schematic |
| Lock and dLev adaptation, worst of +300, -300 and 0 ppm | at most 10 us | 3.14 us | tt, ss, ff | model bench, model |
| Errors while tracking | none, at least 100000 bits | 0 in 262144 bits at each offset | tt, ss, ff | model bench, model |
| Scanned eye height against the model's direct eye | stretch, at most 20% | 12.8% at tt, 14.5% at ss, 19.0% at ff | tt, ss, ff | model bench, model |
| Logic bench failures | none | 0 of 13 cases | model at typical parameters | logic bench, RTL with the model |
| Unknown outputs after reset | none | 0 | RTL | reset bench, Icarus |

Every model figure assumes 1 mV rms of noise at the CTLE output and 0.3 ps rms of jitter on every sampling instant (seed 1), and its error counts are estimates under them. Each model bench simulates 3.28 Mbit. The model alone runs at 1.09 Mbit/s on one core while the machine ran an earlier CI (`make model-speed`, 1,048,576 bits).

The model's fit at each corner takes the nominal channel's eye and the phase table from one run of the schematic, 21.2 ns long, whose slicers are clocked by the lane's own clock path while its codes step, and reproduces the transistors' CTLE output eye within a few percent.

| Corner | Transistor eye height | Model eye height | Height error | Width error | Lock to eye centre | Dither, peak to peak | pi_code and dLev code |
|---|---|---|---|---|---|---|---|
| tt | 153.1 mV | 159.0 mV | 3.9% | 0.0% | -12.0 ps | 2.76 codes | 42 and 19 |
| ss | 149.8 mV | 150.6 mV | 0.5% | 0.9% | -9.3 ps | 3.46 codes | 6 and 20 |
| ff | 141.9 mV | 145.5 mV | 2.5% | 1.9% | -11.0 ps | 3.44 codes | 50 and 15 |

The fit's aperture run finds each slicer's sampling instant after its clock's crossing, for a rising and for a falling input, and the model's slicers and the lane's predictions of its error and monitor samples read the CTLE output there. The lane bench runs the same block runs, fit and training as the model bench, with the eye run of channel_long as well, and then the whole transistor lane at the rounded mean pi_code and dLev code of the 0 ppm run's last 2000 cycles, with mon_code = pi_code - 4. On those codes the lane gave these figures, from the schematic, each over 272 compared PRBS-7 bits of 339 simulated.

| Corner | Errors | Energy | Lane eye against the model's | Error samples off their prediction | Monitor samples off their prediction |
|---|---|---|---|---|---|
| tt | 0 | 0.266 pJ/bit | 4.8% in height, 0.0% in width | 0 of 153 | 0 of 118 |
| tt, wire=2 | 0 | 0.270 pJ/bit | 3.2% and 0.0% | 0 of 142 | 0 of 128 |
| ss | 0 | 0.215 pJ/bit | 1.6% and 0.5% | 0 of 173 | 0 of 122 |
| ss, wire=2 | 0 | 0.218 pJ/bit | 1.9% and 1.4% | 0 of 177 | 0 of 130 |
| ff | 0 | 0.316 pJ/bit | 2.6% and 1.4% | 0 of 140 | 0 of 136 |
| ff, wire=2 | 0 | 0.320 pJ/bit | 2.9% and 0.9% | 0 of 140 | 0 of 136 |

Every lane ran through, with no ngspice run stopped. The slow corner's lane samples with clk0 about 0.7 ps from its phase in the code search.

In that run the offset bench at tt with wire=1 had not finished when its 110 minutes ran out, at its last of 50 seeds, so signoff gave that row no value and the run ended SIGNOFF FAIL on it alone besides the rows that stand in `signoff/pending`. The bench now runs its seeds on four workers. A `signoff sim` of the offset bench at tt of commit 2281980 then took 5.8 minutes with both wire loads on an idle machine and gave the same offsets. The whole run has not been repeated on that commit.

In that CI run `make test` took 7.0 minutes (406 tests), and the whole of `.ci/run` took 118 minutes, with the sign-off's 110 minutes ended by the offset bench's time-out. The sign-off starts every bench at once at a lowered priority, and the lane benches take the normal priority back, since each lane's transient waits for its own fit. A lane transient took 2182 to 2508 CPU s under that load.

Rows that are not met, and every part of the specification not built yet (the flow, the budget, the planted faults and the DFE), are listed with their reasons in `signoff/pending`.

## Use

Two commands do all set-up on a fresh machine (a Python environment in `build/venv` with the packages of `requirements.txt`) and then work:

| Command | What it does |
|---|---|
| `make lane` | runs the corner's block runs, the model fit, training on the model with the logic and the C code, and the whole transistor lane at its codes, at the typical corner through `signoff sim` (the main job) |
| `make test` | runs the tests of the measurement code, the channel, the logic, the training code and the model |

`make signoff` runs the whole sign-off, `make bench BENCH=eye CORNER=ss_0v665_125c` runs one bench at one corner, `make model` builds the model alone, `make model-speed` measures its simulated bits a second, and `make channel` and `make transmitter` rewrite the generated channel and transmitter netlists.

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of the kit, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Verilator 5.046, Icarus Verilog 13, gcc, g++ and patch, and `signoff`, the sign-off command that judges every locked row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Rows that are not met yet stand in `signoff/pending`, with their reasons, and CI prints that list before it runs the sign-off.

## Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | the review findings R1 to R8, S1, S2, C1 to C3, L1 to L7, CK1, CK2, A1 to A8, D1 to D5 and M1 to M11, with their fixes and the runs that cover them |
| `doc/failures.rst` | the design failures met so far, with their causes and fixes |
| `doc/registers.rst` | the logic's register map, loops and sequences |
| `doc/training.rst` | the C training code, its register sequence, the density and eye definitions, its refusals and tests |
| `model/README.md` | the real-number model, its equations, its fit and its figures at the typical corner |
| `channel/README.md` | the channel model and its figures |
| `doc/channel_loss.png`, `doc/eye_ss.png`, `doc/eye_tt.png`, `doc/pi_phase.png` | channel loss, CTLE output eyes and the interpolator's phase and INL |
