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

`model/fit.py` reads the block runs of `benches/model_runs.py` and writes the parameter file.

| Block run | What the fit takes from it |
|---|---|
| clocked_eye (transmitter, channel, CTLE, the five slicers on the CTLE output with the DACs on their references, clocked by the lane's clock path while all 64 codes step two and a half clock cycles each, 21.2 ns) | pulse response by least squares for each of 64 phases a UI, 40 taps from 3 UI before the first arrival, and one offset for all phases, then clk0's phase of each code modulo 125 ps from its last edge in the code, clk180's spacing, and the monitor clock's phase of each monitor code |
| eye_long (channel_long, with the slicers clocked from the bench, 160 PRBS-7 bits) | the same pulse for the too-lossy case, whose eye is closed |
| eye and phases (the same two parts in separate runs, for a fit by hand with `--phase-folder phases`) | as above |
| dac_levels (one operating point a code) | both DACs' differential output for codes 0 to 31 |
| dac_step (codes 16 to 17, 17 to 0, 0 to 31 on both DACs) | the DAC time constant, the median of six first-order fits |
| aperture (a data, an error and a monitor slicer on one CTLE output behind 390 ohm, clocked through clk_cmos with the lane's loads, clkm four codes ahead, 110 edges, 14 ns) | each slicer's sampling instants after its clock's mid-level crossing, for rising and for falling inputs |

The fit is least squares on the whole burst rather than on an isolated pulse, so the pulse carries the compression of the long runs. It then builds the model, runs it with `+waveform=FILE` for the same burst on a 1 ps grid, measures that waveform with `measure.lane_measures.eye_centre` as the transistors' eye is measured, and writes the model's own eye centre, its direct eye and the codes nearest that centre into the file.

The aperture run feeds the three slicers one edge a clock cycle, rising and falling in turn, each pair 1 ps later against the clock than the one before, from 36 ps before the crossing. The edge crosses 0 at 5.3 mV/ps and slows to 1.8 mV/ps beyond 80 mV, as the lane's data transitions do at 0 and near the level of ones, where the error slicers decide, and swings 130 mV either side. The dLev DAC sits at code 19, the mLev DAC at code 16, each level behind 4 kohm and 100 fF. A slicer decides a rising edge high while the edge crosses its threshold (error_gain times dLev for the error slicer) before its sampling instant, and a falling edge low likewise, so the instant lies between the last edge decided as moved and the first decided as not. `measure/aperture.py` takes it there, from the CTLE output as the slicers see it, kickback included, as the lane's prediction reads it. The fit refuses a sweep whose decisions flip more than once, that does not bracket the instant, whose bracket is wider than 2 ps, or that gives an instant more than 30 ps from the crossing. The instants shift the lock point and the codes that training finds, since the clock now crosses an instant earlier than the slicers sample. In the model bench at tt the aperture run took 79 CPU s, against 1063 CPU s for the clocked_eye run beside it.

Figures that no block run gives are stated in the fit. The metastable window is 0.05 mV, the demux latency is 2.0 ns from the last bit at the CTLE output to the clk1g rising edge that reads its word (two words), and the offset sigma drawn with `+slicer_offsets=1` is the offset bench's 3.53 mV at tt.

## Results at the typical corner

model/params/tt.txt was fitted from the block runs of a `signoff sim` of the lane bench at tt (0.70 V, 25 C, wire = 1, boost code 4), schematic with junction areas on every device, and model/params/tt_long.txt for channel_long from the eye_long run of the same bench with the same phase table, DACs and sampling instants (`--phase-folder clocked_eye`). The long channel's eye on transistors is closed at every delay (best inner height -29.0 mV).

| Figure | Value | Source |
|---|---|---|
| fit residual, rms and peak over all phases | 3.48 mV and 16.1 mV | clocked_eye run and fit |
| main cursor, first pre-cursor, first post-cursor at the eye centre | 104.7, 4.9 and -9.8 mV | fit |
| long-run level (sum of every cursor), gain against 400 mV | 110.9 mV, -11.1 dB | fit |
| transistors' level after five equal bits against the fit | -0.25 mV for ones, 1.43 mV for zeros | clocked_eye run and fit |
| DAC time constant | 403 ps (six steps within 0.5 ps) | DAC step run |
| clk180 against clk0 | 62.26 to 62.57 ps | clocked_eye run |
| sampling instants after the clock's crossing, rising and falling input | data slicer 7.24 and 7.41 ps, error slicer 11.26 and 3.37 ps, monitor slicer 4.15 and 4.34 ps | aperture run |
| CTLE output eye, transistors | 153.1 mV high, 52.75 ps wide, centre 2191.38 ps after the bit leaves | clocked_eye run, 21.2 ns |
| CTLE output eye, model | 159.0 mV high, 52.75 ps wide, centre 2191.87 ps | model, same burst |
| height and width error | 3.9% and 0.0% | fit |
| model alone, simulated bits a second | 0.9 to 1.2 Mbit/s on one core, as the machine is loaded | `make -C model speed` on the earlier tt.txt, 1.6 Mbit |
| model with the logic and the C code | about 0.66 Mbit/s | the 0 ppm run of benches/model.py on the earlier tt.txt |

The slicers of the clocked_eye run fire at every phase of the code sweep, so their kickback is part of the burst that the pulse is fitted to. The pulse carries part of it, and the model's eye stands 3.9% above the eye measured on the same run (1.0% from an eye run with the slicers clocked from the bench).

The fit was then run again on the same block runs with the threshold gains of the slicer_ref bench's whole runs (error 1.105, monitor 2.859), because the error and monitor slicers' instants are found at their thresholds. That moved the error slicer's instants from 10.81 and 3.81 ps to the values above, and channel_long's centre dLev code from 7 to 6, and the logic bench passes 13 of 13 cases on the files so written. The lane bench's model runs on the parameters of the first fit gave these figures, each from the model with 1 mV rms noise and 0.3 ps rms jitter, seed 1, 3.28 Mbit simulated in all. The error counts are estimates under that noise and jitter.

| Figure | Value |
|---|---|
| train_us (worst of +300, -300 and 0 ppm) | 3.14 us |
| tracking_errors (summed) | 0 |
| tracking_bits (least of the three runs) | 262144 |
| scan_error_pct | 12.2% (139.5 mV scanned, 159.0 mV direct) |
| lock_to_centre_ps at 0 ppm | -11.5 ps (11.7 ps at worst) |
| dither_codes | 2.65 codes peak to peak |
| mean pi_code and dLev code over the 0 ppm run's last 2000 enabled cycles | 42.5 and 19.5 |

The data slicers sample about 11.5 ps ahead of the eye centre, where the first pre- and post-cursors are equal, so pi_code 43 lies seven codes before the code whose data slicers sample nearest the centre (50). On channel_long, training ends with the dLev time-out flag and the program refuses, as the too-lossy case must.

## Use

| Command | What it does |
|---|---|
| `python3 benches/model_runs.py` (through signoff, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST) | the block runs, two ngspice runs at a time, each in its own folder |
| `python3 model/fit.py --runs FOLDER --corner tt_0v70_25c --output model/params/tt.txt --eye-folder clocked_eye --phase-folder clocked_eye` | the fit of a model or lane bench's runs, with `--channel long` and no eye folder for channel_long |
| `make -C model speed PARAMS=$PWD/model/params/tt.txt` | the model alone at fixed codes, with its direct eye, bit errors and simulated bits a second |
| `python3 benches/model.py --params model/params/tt.txt` | training, tracking and the scan with the logic and the C code |

Every build goes into its own folder under `build/model` (set BUILD to change it). benches/model.py runs training and tracking at +300 and -300 ppm and training, tracking and the scan at 0 ppm, each tracking 8192 words of 32 bits, with 1 mV rms noise at the CTLE output and 0.3 ps rms jitter on every sampling instant, seed 1. Any error count it prints is an estimate under that noise and jitter. Without `--params` it runs the block runs and the fit of the corner that signoff names first.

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

benches/model.py prints these figures.

| Figure | Meaning |
|---|---|
| train_us | the slowest training of the three runs, from the CYCLES register |
| tracking_errors | PRBS errors while tracking, summed over the three runs |
| tracking_bits | bits checked while tracking, the least of the three runs |
| scan_error_pct | scanned eye height of the 0 ppm run against the model's direct eye |
| lock_to_centre_ps | mean sampling instant against the centre of the model's own eye in the 0 ppm run (negative is early) |
| lock_to_centre_worst_ps | the largest of the three runs' offsets |
| dither_codes | the largest peak-to-peak pi_code over 128 enabled cycles after a straight line is taken out, over all runs |
| mean_pi_code, pi_code | circular mean of pi_code over the 0 ppm run's last 2000 enabled cycles, and its nearest code |
| mean_dlev, dlev_code | mean dLev code over the same cycles, and its nearest code |
| noise_mv, jitter_ps | the noise and jitter assumed |

The dither figure includes one code of rounding, as the plan's 2(D+1)Kp + 1 does.
