# Channel

The channel is a model of a line-card stripline, a through via with a short stub, and a package trace, in that order from the transmitter. Each line is a coupled differential RLGC ladder that carries all of its loss, followed or preceded by a lossless `T` line that carries the rest of its delay. The skin effect is a series R-L ladder fitted to a resistance that rises as the square root of frequency above its DC value, and the dielectric loss is a set of shunt R-C branches fitted to a conductance that rises with frequency. The via is the barrel inductance, the pad capacitance and the stub as an open lossless line. Every lossless line takes rel=10, so that it sets no breakpoints of its own (see doc/failures.rst, Channel). Both ladders sit next to the via, so any echo between their residual mismatch and the via stays short.

A second channel of the same loss, `channel_connector`, serves as a robustness case for the fit's runs and the lane. Its stripline is split by a backplane connector, its via has a longer stub, and its package has a lower impedance.

`channel/build_channel.py` writes `channel.sp`, `channel_long.sp` and `channel_connector.sp` from the parameters below. Both files are generated and must not be edited by hand. The channel is a board element, so it has no `rscale`, `cscale` or `cwire`, and decks include it with `.include channel/channel.sp`.

| Subcircuit | Ports | Stripline |
|---|---|---|
| `channel` | inp inn outp outn | 311 mm |
| `channel_long` | inp inn outp outn | 777.5 mm (2.5 times) |
| `channel_connector` | inp inn outp outn | 80 mm, connector, 190 mm |

## Parameters

| Parameter | Stripline | Package |
|---|---|---|
| length | 311 mm | 20 mm |
| trace width and thickness | 100 um, 17.5 um | 25 um, 15 um |
| roughness and proximity factors | 1.3, 1.35 | 1.1, 1.35 |
| relative permittivity, loss tangent | 3.8, 0.016 | 3.3, 0.005 |
| odd and even mode impedance | 50, 60 ohm | 48, 58 ohm |
| ladder sections | 12 of 8 ps | 4 of 3 ps |

The via has 0.25 nH of barrel inductance, 0.26 pF of pad capacitance and a 1.6 mm stub of 35 ohm in a permittivity of 3.8, which resonates near 24 GHz.

The second channel takes the stripline's parameters for both of its pieces and differs from `channel` in the parts below.

| Part | `channel_connector` |
|---|---|
| line card stripline | 80 mm in 4 ladder sections of 8 ps |
| connector | 10 mm of 42 ohm a side in a permittivity of 3.4, lossless, with 0.12 pF of footprint at each end |
| backplane stripline | 190 mm in 8 ladder sections of 8 ps |
| via stub | 2.2 mm, which resonates with the pad near 17.5 GHz |
| package | odd and even mode impedance of 42 and 50 ohm |

## Results

Each figure comes from an ngspice AC run of the generated netlist with 50 ohm at every port, converted to mixed-mode parameters with scikit-rf.

| Item | SDD21 at 8 GHz |
|---|---|
| stripline alone | 12.8 dB |
| via alone | 1.5 dB |
| package alone | 1.3 dB |
| `channel` | 16.0 dB |
| `channel_long` | 35.3 dB |
| `channel_connector` | 16.0 dB |

The long channel comes to 35.3 dB rather than 40 dB because only the stripline is lengthened. The loss of `channel` rises smoothly with frequency up to 20 GHz (`doc/channel_loss.png`), and its differential reflection up to 10 GHz stays below -20 dB at the transmitter end. At the receiver end the via dominates and the reflection reaches -10 dB near 9.5 GHz.

A differential pulse of one UI (62.5 ps at half height, 15 ps linear edges, 1 V open circuit behind 50 ohm a side) gives a main cursor of 194 mV into 50 ohm loads, 2.17 ns after the pulse's centre, with post-cursors of 93, 41 and 23 mV. `tests/test_channel.py` checks this pulse from an ngspice transient against the inverse FFT of SDD21, to within 1% of the peak and 1 ps of its time, and checks SDD21 at 8 GHz against 16 dB within 0.5 dB.

The second channel reaches 16.0 dB with 270 mm of stripline, since its connector, stub and package reflect more. Its loss ripples by up to 1 dB peak to peak with a period of 0.4 GHz, the echo between the connector and the via, and falls into a notch of 78 dB at 17.5 GHz. Its differential reflection up to 10 GHz reaches -13.7 dB at the transmitter end and -7.7 dB at the receiver end (at 9.15 GHz). The same pulse gives a main cursor of 203 mV, 1.97 ns after the pulse's centre, with post-cursors of 92, 38 and 22 mV and an echo of 1.8 mV some 2.44 ns after the main cursor. `tests/test_channel.py` checks its loss at 8 GHz and its pulse against the inverse FFT of its SDD21 as for `channel`, and checks that its notch lies between 16.5 and 19 GHz.

## Use

`python3 channel/build_channel.py` (or `make channel`) rewrites the three netlists. `--check` also simulates them and prints SDD21 at 8 GHz, and `--plot` writes `doc/channel_loss.png`. A 35 ns transient of the bench transmitter through `channel` into 50 ohm loads takes about 10 s with a 1 ps step.
