# Real-number model of the lane

The model stands in for the transistor slice when the logic and the C training code run in Verilator. It is SystemVerilog with real numbers, one block a file, and every block takes its figures from one parameter file that `model/fit.py` writes from block runs of a corner. Time is in picoseconds in the bench's absolute frame: the transmitter's first bit starts at 250 ps and the I clock rises at n times 125 ps.

## Blocks

| File | Block | Equation or rule |
|---|---|---|
| transmitter.sv | PRBS-7 or PRBS-31 source | bit j starts at t(j) = 250 ps + j UI(tx) with UI(tx) = 62.5 ps (1 - ppm 1e-6), b(j) = +1 or -1, and 0 before the first bit |
| pulse_response.sv | transmitter, channel, pads, termination and CTLE | y(t) = offset + sum over j of b(j) p(t - t(j)), with p tabulated on 1/64 UI and linear between samples |
| slicer.sv | StrongARM | decides y(t + a) + noise > threshold + offset, where t is the clock's crossing and a the slicer's sampling instant after it for a rising or a falling input, and at random within the metastable window |
| interpolator.sv | interpolator with the clock path | clk0 rises at n 125 ps + phase(code), unwrapped, so a code change moves the edge by the table's difference taken the short way round |
| reference_dac.sv | dLev and mLev ladders | level(t) = target + (start - target) exp(-(t - change) / tau) |
| demux.sv | latch-tree demux | a word leaves on the falling edge of clk1g a fixed number of words after the cycle in which it was sampled |
| slice_model.sv | slice_model, the top | clk1g rises on every eighth clk0 edge, so it runs in the recovered clock's frame |
| loop_monitor.sv | assertions on loop state | codes never unknown, dither within a bound, dLev off the rails once trained, and the lock-to-centre offset |

Each slicer reads the CTLE output at its clock's crossing plus its own sampling instant, a(rising) where the input rises and a(falling) where it falls. The input counts as rising where it is higher at the later of the two instants than at the earlier. The phase table gives the crossings alone, so each instant is added once, in slice_model.sv. The error slicers compare with error_gain times the dLev level and the monitor slicer with monitor_gain times the mLev level, the threshold gains that the slicer_ref bench measures. clk180 samples the odd bits at clk0 plus the measured spacing of its code. The monitor clock is placed from its own phase table relative to clk0, within half a cycle either side, so mon[m] pairs with the data bits 2m and 2m + 1. Codes are read on each falling edge of clk1g and take effect from the next word, the DAC codes from that word's first clk0 edge.

While rst is high clk1g is held low, and after its release the model starts on a clk0 edge at least two clock periods later. The boost code is not modelled: the model keeps the pulse of the boost code it was fitted at and says so once if the logic drives another.

## Fit

`model/fit.py` reads the block runs of `benches/model_runs.py` and writes the parameter file. The model and lane benches start the runs three at a time, the longest first, each in its own folder, and every bench makes its own block runs, since benches share no results.

| Block run | What the fit takes from it |
|---|---|
| eye (transmitter, channel, rx_term and the CTLE with the five slicers and both DACs on its output, the slicers clocked from the bench through two inverters each, 151 PRBS-7 bits from 2.0 ns after the first bit, 11.7 ns) | pulse response by least squares for each of 64 phases a UI, 40 taps from 3 UI before the first arrival, and one offset for all phases |
| eye_long (the same with channel_long, run by the eye_long bench once a corner, 140 bits from 5.2 ns after the first bit, 14.2 ns) | the same pulse for the too-lossy case, whose eye is closed |
| phases (the lane's clock source, clk_rx, both interpolators and both clk_cmos, loaded by the slicers' clock gates and the demux clock inverters, all 64 codes stepped two and a half clock cycles each, 21.2 ns) | clk0's phase of each code modulo 125 ps from its last edge in the code, clk180's spacing, and the monitor clock's phase of each monitor code |
| thresholds (benches/slicer_ref.sp on the corner's netlist, at the CTLE output's common mode of its own operating point, searches at codes 0, 8, 16 and 31) | the error and monitor slicers' threshold gains, by measure/threshold.py |
| demux (the demux with its dividers, clocked by clk0 and clk180 through clk_cmos, its five inputs from 4-fin inverters that move 35 ps after their clock's crossing, 4.7 ns) | the latency from the last bit of a word at the CTLE output to the clk1g rising edge that reads the word |
| dac_levels (one operating point a code) | both DACs' differential output for codes 0 to 31 |
| dac_step (codes 16 to 17, 17 to 0, 0 to 31 on both DACs) | the DAC time constant, the median of six first-order fits |
| aperture (a data, an error and a monitor slicer on one CTLE output behind 390 ohm, clocked through clk_cmos with the lane's loads, clkm four codes ahead, 110 edges, 14 ns) | each slicer's sampling instants after its clock's mid-level crossing, for rising and for falling inputs |

The fit is least squares on the whole burst rather than on an isolated pulse, so the pulse carries the compression of the long runs. It then builds the model, runs it with `+waveform=FILE` for the same burst on a 1 ps grid, measures that waveform with `measure.lane_measures.eye_centre` as the transistors' eye is measured, and writes the model's own eye centre, its direct eye and the codes nearest that centre into the file.

The slicers of the eye run decide on the CTLE output, so their kickback is part of the burst, as it is of the lane's CTLE output. With their clocks held low the run stopped within its first 0.3 ns at tt (doc/failures.rst). The slice's supply ramps up in the eye runs as in the lane, with the pads, the bias node and the DAC outputs at their levels from the start.

The phase run holds no slicer, since slicers clocked through every phase of the eye collapsed the time step on a second channel. Each slicer's clock load is its own clock-gated devices, the StrongARM's tails and precharge devices taken from the netlist with drain and source on their rail. In 3 ns runs of the clock path at code 0 (schematic, wire = 1) these put clk0 0.21 to 0.44 ps later than slicers deciding a constant input do at ss, tt and ff, where capacitors of the cells' clock pin charge at tt put it 0.58 to 1.27 ps off either way.

The threshold run is the slicer_ref bench's own deck at the same corner and wire load, so the fit takes the gains that bench measures. The demux run compares its data, error and monitor words with the bits placed on its inputs, takes each bit's sampling instant as its clock's last crossing before the bit was placed, and adds the data slicer's mean sampling instant to reach the CTLE output. The fit refuses an error gain outside 0.8 to 1.5, a monitor gain outside 2.0 to 3.6 and a latency outside 1 to 4 ns. slice_model.sv takes the latency in whole words, round((latency - 62.5 ps) / 1 ns), which is one word at every corner.

The aperture run feeds the three slicers one edge a clock cycle, rising and falling in turn, each pair 1 ps later against the clock than the one before, from 36 ps before the crossing. The edge crosses 0 at 5.3 mV/ps and slows to 1.8 mV/ps beyond 80 mV, as the lane's data transitions do at 0 and near the level of ones, where the error slicers decide, and swings 130 mV either side. The dLev DAC sits at code 19, the mLev DAC at code 16, each level behind 4 kohm and 100 fF. A slicer decides a rising edge high while the edge crosses its threshold (error_gain times dLev for the error slicer, with the gains of the threshold run) before its sampling instant, and a falling edge low likewise, so the instant lies between the last edge decided as moved and the first decided as not. `measure/aperture.py` takes it there, from the CTLE output as the slicers see it, kickback included, as the lane's prediction reads it. The fit refuses a sweep whose decisions flip more than once, that does not bracket the instant, whose bracket is wider than 2 ps, or that gives an instant more than 30 ps from the crossing. The instants shift the lock point and the codes that training finds, since the clock crosses an instant earlier than the slicers sample.

Figures that no block run gives are stated in the fit. The metastable window is 0.05 mV, clk1g rises on a clk0 edge, and the offset sigma drawn with `+slicer_offsets=1` is the offset bench's 3.53 mV at tt.

## Results at the typical corner

model/params/tt.txt was fitted from the block runs of a `signoff sim` of the model bench at tt (0.70 V, 25 C, wire = 1, boost code 4), schematic with junction areas on every device, and model/params/tt_long.txt for channel_long from an eye_long run in the same folder, with the same phase table, DACs, gains, latency and sampling instants. The long channel's eye on transistors is closed at every delay (best inner height -29.1 mV).

| Figure | Value | Source |
|---|---|---|
| fit residual, rms and peak over all phases | 2.93 mV and 16.4 mV | eye run and fit |
| main cursor, first pre-cursor, first post-cursor at the eye centre | 105.2, 4.8 and -10.6 mV | fit |
| long-run level (sum of every cursor), gain against 400 mV | 110.8 mV, -11.1 dB | fit |
| transistors' level after five equal bits against the fit | -0.49 mV for ones, 0.29 mV for zeros | eye run and fit |
| DAC time constant | 403 ps (six steps within 0.5 ps) | DAC step run |
| clk180 against clk0 | 62.29 to 62.57 ps | phase run |
| sampling instants after the clock's crossing, rising and falling input | data slicer 7.24 and 7.41 ps, error slicer 11.25 and 3.38 ps, monitor slicer 4.15 and 4.34 ps | aperture run |
| threshold gains at the CTLE output's common mode (500.8 mV) | error 1.105, monitor 2.859 | threshold run |
| demux latency, last bit at the CTLE output to the clk1g edge that reads its word | 1.233 ns (one word in the model), 3 words compared | demux run |
| CTLE output eye, transistors | 161.0 mV high, 53.25 ps wide, centre 2191.62 ps after the bit leaves | eye run, 127 bits |
| CTLE output eye, model | 158.3 mV high, 53.5 ps wide, centre 2192.25 ps | model, same burst |
| height and width error | 1.7% and 0.5% | fit |
| model alone, simulated bits a second | 0.9 to 1.2 Mbit/s on one core, as the machine is loaded | `make -C model speed` on an earlier tt.txt, 1.6 Mbit |
| model with the logic and the C code | about 0.66 Mbit/s | the 0 ppm run of benches/model.py on an earlier tt.txt |

The same bench's model runs gave these figures, each from the model with 1 mV rms noise and 0.3 ps rms jitter, seed 1, 3.28 Mbit simulated in all. The error counts are estimates under that noise and jitter.

| Figure | Value |
|---|---|
| train_us (worst of +300, -300 and 0 ppm) | 3.14 us |
| tracking_errors (summed) | 0 |
| tracking_bits (least of the three runs) | 262144 |
| scan_error_pct | 11.7% (139.8 mV scanned, 158.3 mV direct) |
| lock_to_centre_ps at 0 ppm | -12.1 ps (12.5 ps at worst) |
| dither_codes | 2.94 codes peak to peak |
| mean pi_code and dLev code over the 0 ppm run's last 2000 enabled cycles | 42.42 and 19.33 |

The data slicers sample about 12 ps ahead of the eye centre, where the first pre- and post-cursors are equal, so pi_code 42 lies eight codes before the code whose data slicers sample nearest the centre (50). On channel_long, training ends with the dLev time-out flag and the program refuses, as the too-lossy case must. The logic bench passes 13 of 13 cases on tt.txt and tt_long.txt.

## Cost

`signoff sim signoff/reumon.toml model --corner CORNER -j 3` on this machine, with other runs sharing its 8 cores (CPU seconds of each ngspice run as the bench prints them, and of the whole bench from /usr/bin/time).

| Run | tt | ss | ff |
|---|---|---|---|
| phases | 206 | 222 | 229 |
| demux and its probe | 80 | 87 | 96 |
| thresholds | 74 | 67 | 80 |
| eye, with the bias and pads operating points | 54 | 53 | 57 |
| aperture and its probe | 31 | 34 | 36 |
| dac_step and dac_levels | 24 | 24 | 23 |
| whole model bench | 505 | 520 | 558 |
| wall time of the bench | 242 s | 257 s | 266 s |

The rest of each bench, 36 to 38 CPU s, is the two Verilator builds (11 CPU s for the waveform model and 15 CPU s for the lane model at tt, each built once), the three model runs and Python. The eye_long run is a bench of its own, no longer part of the lane bench. The earlier fit, with the eye and the phase table from one clocked run, gave model benches of 479, 434 and 458 CPU s at tt, ss and ff on the same machine (423, 382 and 403 s of wall time), of which that run took about 390, 350 and 370 CPU s. The split runs add the threshold and demux measurements, so the bench takes 5 to 22% more CPU, while its longest run is 36 to 47% shorter and its wall time 33 to 43% shorter.

## Use

| Command | What it does |
|---|---|
| `python3 benches/model_runs.py --runs eye_long` (with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD of a model bench's run folder from `signoff sim`) | block runs, three ngspice runs at a time, each in its own folder under $SIGNOFF_DIR |
| `python3 model/fit.py --runs FOLDER --corner tt_0v70_25c --output model/params/tt.txt` | the fit of a model or lane bench's runs, with `--channel long` for channel_long once its eye_long run is in the folder |
| `make -C model speed PARAMS=$PWD/model/params/tt.txt` | the model alone at fixed codes, with its direct eye, bit errors and simulated bits a second |
| `python3 benches/model.py --params model/params/tt.txt` | training, tracking and the scan with the logic and the C code |

Every build goes into its own folder under `build/model` (set BUILD to change it). benches/model.py runs training and tracking at +300 and -300 ppm and training, tracking and the scan at 0 ppm, each tracking 8192 words of 32 bits, with 1 mV rms noise at the CTLE output and 0.3 ps rms jitter on every sampling instant, seed 1. Any error count it prints is an estimate under that noise and jitter. Without `--params` it runs the block runs and the fit of the corner that signoff names first. With REUMON_TRACE=1 in its environment the 0 ppm run also writes trace.txt and scan.txt into its folder (`+trace` and `+scan` below), which `make plots` draws, and every printed figure stays the same.

| Plusarg | Meaning |
|---|---|
| +params=FILE | parameter file from the fit |
| +ppm=REAL | transmitter frequency offset |
| +noise_mv=REAL | differential rms noise at the CTLE output, a fresh draw at every sampling instant |
| +jitter_ps=REAL | rms random jitter of every sampling instant |
| +seed=INT | seed of the noise, the jitter, the metastable decisions and the slicer offsets |
| +pattern=7 or 31 | transmitter PRBS |
| +stuck=1 | data, error and monitor words held at zero |
| +slicer_offsets=1 | slicer offsets drawn from the offset sigma (zero otherwise, as in the lane deck) |
| +waveform=FILE | write the CTLE output for the PRBS-7 burst on a 1 ps grid and stop |
| +dither_limit_codes=REAL | the loop monitor's dither bound, 4 codes unless given |
| +trace=FILE | lane_tb only: pi_code, dLev and the training flags each clk1g cycle from the reset release, for +trace_cycles cycles (6000 unless given) |
| +scan=FILE | lane_tb only: each scan point's phase step, level code, threshold at the CTLE output and count, as the training code reads them |

benches/model.py prints these figures.

| Figure | Meaning |
|---|---|
| train_us | the slowest training of the three runs, from the CYCLES register, printed only when all three trained |
| tracking_errors | PRBS errors while tracking, summed over the runs that trained |
| tracking_bits | bits checked while tracking, the least of the three runs, with 0 for a run that refused |
| refused_runs | runs whose training program refused |
| scan_error_pct | scanned eye height of the 0 ppm run against the model's direct eye |
| lock_to_centre_ps | mean sampling instant against the centre of the model's own eye in the 0 ppm run (negative is early) |
| lock_to_centre_worst_ps | the largest offset of the runs that trained |
| dither_codes | the largest peak-to-peak pi_code over 128 enabled cycles after a straight line is taken out, over the runs that trained |
| mean_pi_code, pi_code | circular mean of pi_code over the 0 ppm run's last 2000 enabled cycles, and its nearest code |
| mean_dlev, dlev_code | mean dLev code over the same cycles, and its nearest code |
| noise_mv, jitter_ps | the noise and jitter assumed |

The dither figure includes one code of rounding, as the plan's 2(D+1)Kp + 1 does.

A run whose training program refuses is a result, not an error. The bench still runs the other offsets and says on stderr which offset refused, after how many clk1g cycles and for what reason. A refused run tracked no bit after a completed training, so it counts 0 bits and 0 errors, and it has no training time, so the bench then prints no train_us. The scan, the lock offsets, the dither and the codes are printed only when the 0 ppm run trained. A run that crashes or exits non-zero, a training program that neither finishes nor refuses, a loop monitor violation and a line of the training program or the monitor that the bench does not parse end the bench with an error. The lane bench stops with an error when the 0 ppm run refused, since it takes the transistor lane's codes from that run.
