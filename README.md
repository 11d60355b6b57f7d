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

Every figure comes from the schematic (the kit's SPICE models with the wire loads of the deck, no layout), from the whole `signoff run signoff/reumon.toml` at the corner named, unless the source column says otherwise. wire=2 doubles every wire load.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Return loss, DC to 8 GHz | at least 10 dB | 10.23 dB (10.23 dB at wire=2), 12.07 dB, 13.44 dB | ss, tt, ff | rl bench |
| CTLE boost at code 7 | at least 10 dB | 13.81 dB (13.80 dB at wire=2), peak at 8.6 GHz, DC gain -9.7 dB | ss | ctle_ac bench |
| CTLE output eye height | at least 60 mVppd | 172.4 mVppd (169.8 at wire=2), 273 bits | ss | eye bench, boost code 5 |
| CTLE output eye width | at least 0.40 UI | 0.853 UI (0.853 at wire=2), 273 bits | ss | eye bench |
| Eye width at 23 mV either side | design target | 0.709 UI, 273 bits | ss | eye bench |
| Baseline wander, first against last PRBS-7 period | at most 5 mV | 0.07 mV, 273 bits | ss | eye bench |
| Interpolator codes a cycle | 64 | 64 | ss, ff | pi bench |
| Interpolator reversals | 0 | 0, with no lost or extra clock edge | ss, ff | pi bench |
| Interpolator INL | at most 15 deg | 6.19 deg (6.50 at wire=2) | ss | pi bench |
| Largest interpolator step | at most 11.25 deg | 7.61 deg at ss (8.24 at wire=2), 7.72 deg at ff (7.29 at wire=2) | ss, ff | pi bench |
| Data slicer decision for 10 mV | at most 60 ps | 33.0 ps (39.2 ps at wire=2) | ss | slicer bench |
| Data slicer offset sigma, 50 seeds | at most 5 mV | 3.59 mV (3.46 mV at wire=2) | tt | offset bench |
| Error and monitor threshold gain | monitor 1.5 to 2 | error 1.01 to 1.03, monitor 1.78 to 1.84 | tt, ss, ff | slicer_ref bench, `signoff sim` |
| Demux words against the streams sent | no error | 0 errors in 17 words (272 bits a stream, 136 monitor samples) | tt, ss, ff | demux bench, `signoff sim` |
| PRBS-7 through the lane | no error, at least 254 bits | 0 errors in 272 bits at every corner, at wire=1 and wire=2 (339 bits simulated a run) | tt, ss, ff | lane bench, interim codes |
| Error and monitor words against the CTLE output | no mismatch | 0 of 157 error and 0 of 136 monitor samples differ | tt | lane bench |
| Energy per bit | at most 1.4 pJ/bit | 0.219 pJ/bit (0.223 at wire=2), over 272 bits | tt | lane bench |

The lane bench finds its codes on block runs of its own corner (an eye run of transmitter, channel and CTLE, and a phase table of the clock path), which take about five CPU minutes. These codes are interim, because the specification asks for the codes that the logic finds on the model, and the logic and the model are not built yet. The codes found are given below, with the CPU time of each whole-lane transient in the whole sign-off run, where the six lane runs shared an 8-core machine with the other benches.

| Corner | pi_code | mon_code | dLev code | Lane transient | CPU a simulated bit |
|---|---|---|---|---|---|
| tt | 57 (56 at wire=2) | 61 (60) | 20 (20) | 2813 CPU s (2632 at wire=2) | 8.3 s |
| ss | 54 (52 at wire=2) | 58 (56) | 20 (21) | 2599 CPU s (2495 at wire=2) | 7.7 s |
| ff | 61 (59 at wire=2) | 1 (63) | 17 (17) | 2985 CPU s (2839 at wire=2) | 8.8 s |

Each transient holds its largest time step to 1 ps. In a separate 3 ns piece of the typical deck, ngspice's own error control kept the median step at 0.4 ps, about 2,000 time points a nanosecond. A lane run therefore costs about 8 CPU seconds a simulated bit here, and the bench's time limit is 90 minutes. The whole CI run took 60 minutes on 8 cores, 58 of them in the sign-off. The six lane runs alone take about 5 CPU hours with their code searches, so a machine of 2 cores would need about 2.5 hours, more than CI's 2 hours.

Rows that are not met, and every part of the specification not built yet (the logic, the model, the training code, the budget and the planted faults), are listed with their reasons in `signoff/pending`. Block power at the typical corner, from the block runs, is 0.84 mW for the CTLE, 1.24 mW for clk_rx, 0.33 and 0.31 mW for the two interpolators with their clock converters, 0.11 mW for the five slicers, 0.49 mW for the two DACs and 0.13 mW for the dividers and demux.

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
| `doc/design_review.rst` | the review findings R1 to R8, S1, S2, C1 to C3, L1 to L7, CK1, CK2 and A1 to A8, with their fixes and the runs that cover them |
| `doc/failures.rst` | the design failures met so far, with their causes and fixes |
| `doc/registers.rst` | the logic's register map, loops and sequences |
| `doc/training.rst` | the C training code, its register sequence, the density and eye definitions, its refusals and tests |
| `model/README.md` | the real-number model, its equations, its fit and its figures at the typical corner |
| `channel/README.md` | the channel model and its figures |
| `doc/channel_loss.png`, `doc/eye_ss.png`, `doc/eye_tt.png`, `doc/pi_phase.png` | channel loss, CTLE output eyes and the interpolator's phase and INL |
