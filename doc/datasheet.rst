Reumon receiver slice
=====================

Reumon is a 16 Gb/s NRZ receiver slice for one port of a retimer, on the ASAP7 predictive FinFET kit at 0.7 V. The line signal enters at the pads through a 100 ohm termination and a two-stage CTLE, and two StrongARM data slicers sample it at half rate on the rising edges of the complementary 8 GHz clocks clk0 and clk180. A baud-rate sign-sign Mueller-Muller CDR places those clocks through a phase interpolator, using two error slicers at the adapted data level dLev. A second interpolator clocks a monitor slicer with its own reference DAC, which scans the eye. A latch-tree demultiplexer delivers 16-bit data and error words and 8-bit monitor words with clk1g, a 1 GHz clock divided from clk0. The analog slice is hand-written SPICE, one block a file in circuits/, and it is a pre-layout design on predictive models.

The logic in rtl/, top module reumon_logic, runs from clk1g alone with an enable for its 500 MHz side. It widens the words to 32 bits, checks PRBS-7 and PRBS-31, runs the CDR loop, the dLev loop, the training sequencer with its open-eye check and the eye scan, and holds the register block. The C training code in sw/ drives the registers over DPI (doc/training.rst). A real-number SystemVerilog model in model/, fitted at each corner from block runs of the schematic, stands in for the transistors when the logic and the C code run in Verilator (model/README.md). The lane on transistors runs at the interpolator and dLev codes that the logic finds on the model.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - Block
     - File
     - Function
   * - rx_term
     - circuits/rx_term.sp
     - Pad capacitance with ESD and the 100 ohm differential termination to an on-chip common mode at 0.7 of vdd.
   * - ctle_stage
     - circuits/ctle_stage.sp
     - Source-degenerated NMOS pair with resistor loads, whose degeneration capacitance the boost code switches.
   * - ctle
     - circuits/ctle.sp
     - Two ctle_stage in series, the second loaded by the five slicers.
   * - bias
     - circuits/bias.sp
     - Mirrors the reference current at iref into nbias, the tail bias of the CTLE, clk_rx and both interpolators.
   * - clk_rx
     - circuits/clk_rx.sp
     - Terminates each 8 GHz clock pair in 100 ohm and buffers it with two poles, so that both interpolators receive near-sine edges.
   * - pi
     - circuits/pi.sp
     - Transconductance-linear interpolator of five cells weighted 1, 1, 2, 4 and 8 with select switches above the pairs, and replicas that keep its input load independent of the code.
   * - clk_cmos
     - circuits/clk_cmos.sp
     - Converts the interpolator's CML output to complementary CMOS clocks through one comparator for each output.
   * - slicer
     - circuits/slicer.sp
     - StrongARM with a set-reset latch, used for the data slicers.
   * - slicer_ref
     - circuits/slicer_ref.sp
     - StrongARM with a second input pair for the reference, used for the error slicers (refratio 1) and the monitor slicer (refratio 2.5).
   * - ref_dac
     - circuits/ref_dac.sp
     - 5-bit DAC of two R-2R ladders with inverter switches, for dLev and for the monitor level.
   * - div2
     - circuits/div2.sp
     - Divide-by-two with reset, for the 4, 2 and 1 GHz clocks.
   * - demux2
     - circuits/demux2.sp
     - 1:2 stage of dynamic latches.
   * - demux
     - circuits/demux.sp
     - Retimes the five 8 Gb/s slicer outputs onto clk0, divides clk0 to clk1g and widens the streams to words through trees of demux2.
   * - rx_slice
     - circuits/rx_slice.sp
     - The lane, with every block above.

Ports
-----

Slice
~~~~~

The slice's ports are those of rx_slice in circuits/rx_slice.sp. The netlist writes each bus as single-bit ports with the highest bit first (pi_code5 to pi_code0), and the table names a bus by its range.

.. list-table::
   :header-rows: 1
   :widths: 16 10 32 42

   * - Port
     - Direction
     - Level
     - Meaning
   * - padp, padn
     - input
     - Differential line signal, common mode set on chip by rx_term
     - Receive pair, AC coupled on the board.
   * - ckip, ckin
     - input
     - CML, 400 mVppd into 100 ohm at a common mode of vdd - 0.2 V
     - In-phase clock at 8 GHz.
   * - ckqp, ckqn
     - input
     - As ckip and ckin
     - Quadrature clock, a quarter period after the in-phase clock.
   * - iref
     - input
     - Current input, sunk by a diode-connected NMOS
     - Reference current for every tail bias.
   * - rst
     - input
     - CMOS, active high
     - Holds the dividers, which stops clk1g.
   * - boost[2:0]
     - input
     - CMOS
     - CTLE boost code, 7 the highest boost.
   * - pi_code[5:0]
     - input
     - CMOS
     - Data clock phase. Bits 5 and 4 select the quadrant and bits 3 to 0 the step, 64 codes a 125 ps clock cycle, and a higher code is a later phase.
   * - mon_code[5:0]
     - input
     - CMOS
     - Monitor clock phase, coded as pi_code.
   * - dlev[4:0]
     - input
     - CMOS
     - Error slicer level, 0 to 150 mV differential from code 0 to code 31 at 0.70 V, scaling with vdd.
   * - mlev[4:0]
     - input
     - CMOS
     - Monitor DAC level, -80 to 80 mV differential from code 0 to code 31 at 0.70 V, scaling with vdd. The monitor slicer multiplies it by its threshold gain.
   * - data[15:0]
     - output
     - CMOS
     - Data decisions of one word. data[0] is the earliest bit, and the even bits come from clk0.
   * - err[15:0]
     - output
     - CMOS
     - Error slicer decisions at +dLev, in the order of data.
   * - mon[7:0]
     - output
     - CMOS
     - Monitor decisions, one for each 8 GHz cycle. mon[m] is sampled in the cycle of data bits 2m and 2m + 1.
   * - clk1g
     - output
     - CMOS, 1 GHz
     - Word clock. The words change on its falling edge.
   * - vdd, vss
     - supply
     - 0.665 to 0.735 V
     - Supply and ground of every block.

Subcircuits
~~~~~~~~~~~

The port order below is that of each ``.subckt`` line. Every resistor is scaled by rscale, every capacitor by cscale, and every local net carries the wire capacitance cwire of the deck.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Subcircuit
     - Ports
     - Parameters
   * - rx_term
     - ``padp padn inp inn vdd vss``
     - none
   * - ctle_stage
     - ``inp inn outp outn b2 b1 b0 nbias vdd vss``
     - none
   * - ctle
     - ``inp inn outp outn boost2 boost1 boost0 nbias vdd vss``
     - none
   * - bias
     - ``iref nbias vdd vss``
     - none
   * - clk_rx
     - ``ckip ckin ckqp ckqn ip in qp qn nbias vdd vss``
     - none
   * - pi
     - ``ip in qp qn code5 code4 code3 code2 code1 code0 outp outn nbias vdd vss``
     - none
   * - clk_cmos
     - ``inp inn clk clkb vdd vss``
     - none
   * - slicer
     - ``inp inn clk q qb vdd vss``
     - none
   * - slicer_ref
     - ``inp inn refp refn clk q qb vdd vss``
     - refratio, 1 unless given
   * - ref_dac
     - ``code4 code3 code2 code1 code0 refp refn vdd vss``
     - low and high, the levels in V at codes 0 and 31 at 0.70 V (0 and 0.15 unless given)
   * - div2
     - ``clk clkb rst q qb vdd vss``
     - none
   * - demux2
     - ``d clk clkb q0 q1 vdd vss``
     - none
   * - demux
     - ``de do ee eo ms clk0 clk180 clkm rst data15 ... data0 err15 ... err0 mon7 ... mon0 clk1g vdd vss``
     - none
   * - rx_slice
     - ``padp padn ckip ckin ckqp ckqn iref rst boost2 ... boost0 pi_code5 ... pi_code0 mon_code5 ... mon_code0 dlev4 ... dlev0 mlev4 ... mlev0 data15 ... data0 err15 ... err0 mon7 ... mon0 clk1g vdd vss``
     - none

The demux takes the even and odd data (de, do), the even and odd errors (ee, eo) and the monitor stream (ms). Its clkm port is not connected inside, since the monitor stream is retimed without phase information.

Logic
~~~~~

The logic's ports are those of reumon_logic in rtl/reumon_logic.sv. Every port belongs to the clk1g domain.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk1g
     - input
     - 1
     - Word clock from the slice, the only clock of the logic.
   * - rst
     - input
     - 1
     - Reset, active high. It resets every flop asynchronously, and its release is synchronised to clk1g.
   * - data
     - input
     - 16
     - Data word from the demux.
   * - err
     - input
     - 16
     - Error word from the demux.
   * - mon
     - input
     - 8
     - Monitor word from the demux.
   * - pi_code
     - output
     - 6
     - Data interpolator code.
   * - mon_code
     - output
     - 6
     - Monitor interpolator code.
   * - dlev
     - output
     - 5
     - dLev DAC code.
   * - mlev
     - output
     - 5
     - Monitor DAC code.
   * - boost
     - output
     - 3
     - CTLE boost code from the BOOST register.
   * - psel, penable, pwrite
     - input
     - 1 each
     - Bus select, access phase and write.
   * - paddr
     - input
     - 8
     - Byte address.
   * - pwdata
     - input
     - 32
     - Write data.
   * - prdata
     - output
     - 32
     - Read data.
   * - pready
     - output
     - 1
     - Asserted in the enabled cycle that completes the access.

Registers
---------

The register block is APB-like and 32 bits wide, and each access completes on one enabled edge of clk1g. The map is defined once in rtl/reumon_registers_pkg.sv, sw/registers.h gives the C code the same map, and tests/test_register_map.py compares the two. doc/registers.rst gives every field, reset value and sequence.

.. list-table::
   :header-rows: 1
   :widths: 10 20 10 60

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - ID
     - RO
     - Block identifier.
   * - 0x04
     - CONTROL
     - RW
     - Training, scan and checker starts, the PRBS pattern and the code override.
   * - 0x08
     - STATUS
     - RO
     - Training, scan and checker flags.
   * - 0x0C
     - CODES
     - RO
     - pi_code, mon_code, dlev and mlev as driven to the slice.
   * - 0x10
     - BOOST
     - RW
     - CTLE boost code.
   * - 0x14
     - LOCK_TIMEOUT
     - RW
     - Cycles allowed for the first lock.
   * - 0x18
     - DLEV_TIMEOUT
     - RW
     - Cycles allowed for dLev adaptation and a passed check.
   * - 0x1C
     - SCAN_WORDS
     - RW
     - Words counted at each scan point.
   * - 0x20
     - SCAN_TIMEOUT
     - RW
     - Cycles a scan point may wait to be read.
   * - 0x24
     - SCAN_POINT
     - RO
     - Phase step and level code of the point in SCAN_COUNT.
   * - 0x28
     - SCAN_COUNT
     - RO
     - Monitor ones at the point. A read advances the scan.
   * - 0x2C
     - PRBS_BITS
     - RO
     - Bits checked since checker_clear.
   * - 0x30
     - PRBS_ERRORS
     - RO
     - Bit errors since checker_clear.
   * - 0x34
     - CYCLES
     - RO
     - Free-running count of enabled cycles.
   * - 0x38
     - CDR_INTEGRAL
     - RO
     - Integral path of the CDR loop.
   * - 0x3C
     - CHECK_WINDOW
     - RW
     - Cycles counted by the open-eye check.
   * - 0x40
     - CHECK_LIMITS
     - RW
     - Pass limits of the open-eye check.
   * - 0x44
     - DLEV_FLOOR
     - RW
     - Least dLev code that passes the check.
   * - 0x48
     - FORCE
     - RW
     - pi_code and dlev while CONTROL.force is set.
   * - 0x4C
     - LOCK_LIMITS
     - RW
     - Vote imbalance and vote count of a locked window.
   * - 0x50
     - CHECK_LOW
     - RO
     - Low samples in the last open-eye check.
   * - 0x54
     - CHECK_SAMPLES
     - RO
     - Ones and zeros in the last open-eye check.
   * - 0x58
     - LOCK_RUN
     - RW
     - Longest run of equal votes in a locked window.

Operating conditions
--------------------

The corners are locked in signoff/reumon.limits.toml. Resistors and capacitors are ideal with the spread of the corner (rscale and cscale), and every net local to a block carries 0.15 fF times wire. Every margin row is run at wire = 1 and again with every wire load doubled (wire = 2).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 42

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt_0v70_25c
     - tt
     - 0.70 V
     - 25 C
     - nominal
   * - ss_0v665_125c
     - ss
     - 0.665 V
     - 125 C
     - 15% high
   * - ff_0v735_m40c
     - ff
     - 0.735 V
     - -40 C
     - 15% low

Every device carries junction areas and perimeters from one per-fin rule. Mismatch is a threshold offset (delvtrand) on every device of the block under test, drawn from fixed seeds with a sigma of 10 mV divided by the square root of the device's fin count, so that a pair of 2-fin devices has 10 mV sigma. Only the offset and clock_spacing benches apply it. The lane, the eye and eye_long benches and the model's runs carry no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Input
     - Bench source
   * - Transmitter
     - PRBS-7 at 16 Gb/s, 1.6 Vppd open circuit behind 50 ohm a side (800 mVppd into 100 ohm), 15 ps edges from 0 to 100%, at zero differential before its first bit. Its sources float on a common node that rx_term sets through the line, as the board's AC coupling does.
   * - Channel
     - channel/channel.sp, the project's own model of a line-card stripline, a via with a short stub and a package trace as coupled RLGC ladders, whose loss is given under Channel (channel/README.md). channel_long is the too-lossy case and channel_connector a second channel of the same loss. No compliance with a standard is claimed.
   * - Clocks
     - I and Q at 8 GHz, each side swinging 0.4 V below vdd open circuit behind 50 ohm with 15 ps edges, Q 31.25 ps after I.
   * - Reference current
     - 20 uA into iref.
   * - rst
     - From 50 ohm with a 15 ps edge.
   * - Codes
     - Static CMOS levels through 1 kohm. The lane uses boost code 4, the codes that training found on the model, and mon_code = pi_code - 4.
   * - Logic inputs
     - In the lane every output of the slice drives 0.6 fF times cscale.

Results
-------

Unless a table says otherwise, every figure comes from the whole sign-off run of commit 4d7742f in .ci/run on a clean clone (8 cores), named CI 4d7742f below. That run ended SIGNOFF OPEN with 43 of 44 rows met, and the row it missed is clock_spacing_3sigma (Pending). The whole sign-off of commit dc666cc, named CI dc666cc below, gave the same figure for each of those 44 rows, met the project row slicer_resolve_cold as the 45th, and its faults check caught all four planted faults. A schematic figure comes from the kit's SPICE models with junction areas on every device and the wire loads of the deck, with no layout. A model figure comes from the real-number model fitted at the same corner and wire load from that run's block runs of the schematic. The rl and ctle_ac benches are AC runs, and the pi, slicer, offset and clock_spacing benches carry no data pattern, so they have no bit count.

Front end, clocking and slicers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this table is from the schematic in CI 4d7742f.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 16 16 18

   * - Row
     - Limit
     - Corner
     - wire = 1
     - wire = 2
     - Bench
   * - Differential return loss, DC to 8 GHz (return_loss)
     - at least 10 dB
     - ss, tt, ff
     - 10.24, 12.07 and 13.44 dB
     - 10.23, 12.06 and 13.43 dB
     - rl
   * - CTLE boost, DC to 8 GHz at code 7 (ctle_boost)
     - at least 10 dB
     - ss
     - 13.42 dB
     - 13.42 dB
     - ctle_ac
   * - CTLE output eye height (eye_height)
     - at least 60 mVppd
     - ss
     - 156.0 mVppd
     - 155.7 mVppd
     - eye, boost code 5, 273 bits
   * - CTLE output eye width (eye_width)
     - at least 0.40 UI
     - ss
     - 0.814 UI
     - 0.814 UI
     - eye, 273 bits
   * - Eye width where the eye clears 23 mV either side
     - no row
     - ss
     - 0.658 UI
     - 0.657 UI
     - eye, 273 bits
   * - Baseline wander, first against last PRBS-7 period
     - at most 5 mV, a check of the lane bench
     - ss
     - 0.08 mV
     - 0.07 mV
     - eye, 273 bits
   * - Interpolator codes in a clock cycle (pi_codes)
     - exactly 64
     - ss
     - 64
     - not read
     - pi
   * - Interpolator reversals (pi_monotonic)
     - none
     - ss
     - 0
     - 0
     - pi
   * - Interpolator INL, the worse of an up and a down sweep (pi_inl)
     - at most 15 deg
     - ss
     - 6.01 deg
     - 6.09 deg
     - pi
   * - Largest interpolator step (pi_step)
     - at most 11.25 deg
     - ss, ff
     - 8.03 and 7.35 deg
     - 9.30 and 7.25 deg
     - pi
   * - Data slicer decision for 10 mV, clocked through clk_cmos with the lane's clk0 load (slicer_resolve)
     - at most 60 ps
     - ss
     - 49.2 ps
     - 52.8 ps
     - slicer
   * - The same at ss transistors and -40 C (slicer_resolve_cold, project row, CI dc666cc)
     - at most 60 ps
     - ss at -40 C
     - 43.4 ps
     - not run
     - slicer
   * - Data slicer offset sigma, 50 seeds, untrimmed (slicer_offset)
     - at most 5 mV
     - tt
     - 3.40 mV
     - 3.39 mV
     - offset
   * - Spacing of clk0 and clk180 from half a period, mean plus 3 sigma over 30 seeds (clock_spacing_3sigma, project row)
     - at most 2 ps
     - ss, ff
     - 18.5 and 3.12 ps, not met
     - not read
     - clock_spacing
   * - Bits after the pulse's start in an eye run through channel_long (eye_long_bits, project row)
     - at least 140
     - tt, ss, ff
     - 144 at each corner
     - not read
     - eye_long

Lane on transistors
~~~~~~~~~~~~~~~~~~~

The lane bench runs the block runs, the fit and training of the model bench at its corner and wire load, then the whole transistor lane through the channel at the rounded mean pi_code and dLev code of the 0 ppm run's last 2000 cycles. Its reset is released so that the first word read holds the first bits sent, and the transient ends once 16 words are read. Each run compares 256 PRBS-7 bits. Every figure is from the schematic in CI 4d7742f, and the comparison with the model uses the model of the same corner and wire load.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 10 12 12 16 10 10

   * - Corner
     - wire
     - pi_code and dLev code
     - Errors
     - Bits simulated
     - Energy
     - Eye height and width against the model
     - Error samples off prediction
     - Monitor samples off prediction
   * - Limit
     -
     -
     - none in at least 254 bits
     -
     - at most 1.4 pJ/bit at tt
     - within 20% each
     - none in at least 100, at tt
     - none in at least 50, at tt
   * - tt
     - 1
     - 42 and 19
     - 0
     - 310
     - 0.266 pJ/bit
     - 5.1% and 1.4%
     - 0 of 141
     - 0 of 110
   * - tt
     - 2
     - 9 and 19
     - 0
     - 311
     - 0.270 pJ/bit
     - 4.1% and 0.9%
     - 0 of 131
     - 0 of 120
   * - ss
     - 1
     - 6 and 20
     - 0
     - 312
     - 0.215 pJ/bit
     - 0.2% and 0.5%
     - 0 of 162
     - 0 of 114
   * - ss
     - 2
     - 4 and 20
     - 0
     - 313
     - 0.218 pJ/bit
     - 0.8% and 1.4%
     - 0 of 167
     - 0 of 122
   * - ff
     - 1
     - 50 and 15
     - 0
     - 309
     - 0.317 pJ/bit
     - 3.4% and 1.4%
     - 0 of 128
     - 0 of 128
   * - ff
     - 2
     - 48 and 15
     - 0
     - 310
     - 0.321 pJ/bit
     - 3.8% and 0.9%
     - 0 of 128
     - 0 of 128

Energy is that of the whole slice from its supply, both interpolators and every clock buffer included, and is held at tt only. The error and monitor rows are the project's own and are held at tt. At tt with wire = 2 training locked a unit interval from the other runs (code 9 against 42), with clk0 on the odd bits, which a half-rate CDR may do. The CTLE output's baseline moved 0.02 to 0.06 mV between the first and last PRBS-7 period in these six runs. A run this short proves no low error rate.

Model with the logic and the training code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench of each corner fits the model from that corner's block runs at wire = 1, then runs training and 8192 tracking words at +300, -300 and 0 ppm, and the eye scan and the direct eye in the 0 ppm run, 3.28 Mbit simulated in all. Every figure is from the model in CI 4d7742f, and every error count is an estimate under the noise and jitter in the last column. The model loses no clock edges (lost_clock_edges under Pending), so while that item is open its tracking figures do not cover the transistor slice at ss.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 14 9 10 9 11 11

   * - Corner
     - Lock and dLev adaptation at +300 and -300 ppm, and at 0 ppm
     - Errors while tracking
     - Scanned eye height against the direct eye
     - Scanned eye width
     - Lock to eye centre at 0 ppm
     - Dither, peak to peak
     - Mean pi_code and dLev code at 0 ppm
     - Noise and jitter
   * - Limit
     - at most 10 us (model_training)
     - none in at least 100000 bits (model_tracking)
     - within 20% (scan_height, stretch)
     -
     -
     - 4 codes, an assertion of the loop monitor
     -
     -
   * - tt
     - 3.140 and 2.116 us
     - 0 in 262144 bits at each offset
     - 139.8 mV, 11.7% low
     - 0.75 UI
     - -12.1 ps
     - 2.81 codes
     - 42.41 and 19.37
     - 1 mV rms at the CTLE output, 0.3 ps rms on every sampling instant, seed 1
   * - ss
     - 3.140 and 2.116 us
     - 0 in 262144 bits at each offset
     - 126.1 mV, 15.1% low
     - 0.625 UI
     - -9.5 ps
     - 3.29 codes
     - 5.65 and 19.67
     - as at tt
   * - ff
     - 3.140 and 2.116 us
     - 0 in 262144 bits at each offset
     - 117.9 mV, 18.3% low
     - 0.8125 UI
     - -11.0 ps
     - 3.48 codes
     - 49.94 and 15.28
     - as at tt

A negative lock-to-centre offset is early, so the data slicers sample ahead of the centre of the model's eye, where the first pre- and post-cursors are equal.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The fit compares the model's CTLE output eye with the transistors' eye in the fit's eye run, over 127 bits of the same PRBS-7 burst at wire = 1 (CI 4d7742f). These comparisons and those of the lane feed the rows agree_height and agree_width, each within 20%.

.. list-table::
   :header-rows: 1
   :widths: 10 24 24 14 14 14

   * - Corner
     - Transistors, height and width
     - Model, height and width
     - Height error
     - Width error
     - Model noise and jitter
   * - tt
     - 161.0 mV, 53.25 ps
     - 158.3 mV, 53.5 ps
     - 1.7%
     - 0.5%
     - none, direct eye
   * - ss
     - 149.9 mV, 54.0 ps
     - 148.6 mV, 53.0 ps
     - 0.9%
     - 1.9%
     - none, direct eye
   * - ff
     - 145.2 mV, 54.25 ps
     - 144.3 mV, 55.0 ps
     - 0.6%
     - 1.4%
     - none, direct eye

The fit's own block runs measured these threshold gains and demux latencies, which the model and the lane's predictions use at the same corner and wire load.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 36

   * - Corner
     - Error gain at wire = 1 and 2
     - Monitor gain at wire = 1 and 2
     - Demux latency, last bit at the CTLE output to its clk1g edge, at wire = 1 and 2
   * - tt
     - 1.105 and 1.102
     - 2.859 and 2.861
     - 1.233 and 1.254 ns
   * - ss
     - 1.095 and 1.092
     - 2.680 and 2.666
     - 1.300 and 1.332 ns
   * - ff
     - 1.148 and 1.144
     - 3.044 and 3.031
     - 1.191 and 1.206 ns

The fit at tt with wire = 1 gave these further figures (CI 4d7742f, schematic block runs). model/README.md describes each run and how the fit takes it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Fit residual, rms and peak over all phases
     - 2.93 and 16.4 mV
   * - Main cursor, first pre-cursor, first post-cursor at the eye centre
     - 105.2, 4.8 and -10.6 mV
   * - Long-run level, gain against 400 mV
     - 110.8 mV, -11.1 dB
   * - DAC time constant
     - 403 ps
   * - clk180 against clk0 over the 64 codes
     - 62.29 to 62.57 ps
   * - Sampling instants after the clock's crossing, rising and falling input
     - data slicer 7.24 and 7.41 ps, error slicer 11.25 and 3.38 ps, monitor slicer 4.15 and 4.34 ps
   * - Metastable window, stated in the fit
     - 0.05 mV

Second channel
~~~~~~~~~~~~~~

``make channel-robustness`` runs the fit's block runs, the fit, training and the lane on channel_connector at wire = 1, outside CI. On commit 19368fa (the same circuits, benches and model as 8249240) it gave these figures from the schematic, each over 256 compared bits. The codes come from training on the model fitted to that channel.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 12 14 20 18

   * - Corner
     - pi_code and dLev code
     - Errors
     - Bits simulated
     - Energy
     - Eye height and width against the model
     - Error and monitor samples off prediction
   * - ss
     - 63 and 20
     - 0
     - 307 or 308
     - 0.215 pJ/bit
     - 1.7% and 1.9%
     - 0 of 189, 0 of 115
   * - tt
     - 6 and 20
     - 0
     - 307 or 308
     - 0.266 pJ/bit
     - 3.2% and 2.0%
     - 0 of 159, 0 of 122
   * - ff
     - 43 and 16
     - 0
     - 307 or 308
     - 0.316 pJ/bit
     - 3.8% and 0.9%
     - 0 of 132, 0 of 127

Logic and layout
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 18 22 30

   * - Row
     - Limit
     - Result
     - Source
   * - Logic bench failures (logic_bench)
     - none
     - 0 in 14 cases
     - RTL with the model on model/params/tt.txt and tt_long.txt, 1 mV rms noise and 0.3 ps rms jitter, CI 4d7742f
   * - Too-lossy case, channel_long
     - dLev time-out, never trained
     - dLev time-out at 9.82 us, not trained
     - as above
   * - Constant zeros and constant ones
     - lock time-out, never trained
     - lock time-out at 4.02 us, not trained
     - as above
   * - Unknown outputs after reset, every register read once (logic_reset)
     - none
     - 0
     - RTL alone in Icarus, CI 4d7742f
   * - Routing violations (flow_violations)
     - none
     - 0
     - routed layout of the stock flow, CI 4d7742f
   * - Setup and hold slack at the slow corner, 5% derate (setup_slow, hold_slow)
     - at least 0 ns each
     - 0.0263 and 0.0442 ns
     - routed layout timed on its extracted parasitics, CI 4d7742f
   * - Setup and hold slack at the fast corner, 5% derate (setup_fast, hold_fast)
     - at least 0 ns each
     - 0.3808 and 0.0157 ns
     - as above

The routed layout of ``signoff sim signoff/reumon.toml flow`` on commit 36a1bfc, which gave the same slacks and violations, holds 10,293 cells (taps included, fill left out), of which 1,014 are flops, in 1,249.2 um² of cell area on a die of 57.83 um by 57.83 um (doc/flow.rst).

Channel
~~~~~~~

Each figure comes from an ngspice AC run of the generated netlist with 50 ohm at every port, converted to mixed-mode parameters (``channel/build_channel.py --check``). ``tests/test_channel.py`` holds SDD21 of channel and channel_connector at 8 GHz within 0.5 dB of 16 dB, and checks the pulse from a transient against the inverse FFT of SDD21.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - SDD21 at 8 GHz of channel, channel_long and channel_connector
     - 16.0, 35.3 and 16.0 dB
   * - SDD21 at 8 GHz of the stripline, the via and the package of channel alone
     - 12.8, 1.5 and 1.3 dB
   * - Differential reflection of channel up to 10 GHz
     - below -20 dB at the transmitter end, reaching -10 dB near 9.5 GHz at the receiver end
   * - Pulse of one UI from 1 V open circuit behind 50 ohm a side, into 50 ohm loads
     - main cursor 194 mV, 2.17 ns after the pulse's centre, post-cursors 93, 41 and 23 mV

Planted faults
--------------

Each fault is a patch in tests/faults/ that the sign-off applies to a copy of the project, with the row that must then fail named in its [[fault]] entry in signoff/reumon.toml. The circuit faults are described with their runs in doc/faults.rst. The faults check of CI dc666cc caught all four, with the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Patch
     - Slip
     - Row and figure
   * - ctle_degeneration_unit.patch
     - The CTLE stage's degeneration resistor written as 1 ohm in place of 1 kohm.
     - ctle_boost, -1.73 dB at ss (schematic)
   * - pi_binary_cells_swapped.patch
     - The interpolator's binary cells 2 and 3 given each other's unit counts, so training at -300 ppm refuses on the lock time-out.
     - model_tracking_bits, 0 bits at tt, ss and ff (model fitted from the patched schematic, 3.04 to 3.05 Mbit at a corner, 1 mV rms noise, 0.3 ps rms jitter, seed 1)
   * - check_failed_not_reset.patch
     - A status flag left out of the logic's reset.
     - logic_reset, 1 unknown output (RTL in Icarus)
   * - flow_default_corner.patch
     - A flow configuration without CORNER and CORNERS, which the stock flow builds at its fast corner.
     - setup_slow, -0.2094 ns (routed layout)

Crossed corners
---------------

``make crossed-corners`` runs each block's shortest bench once, outside CI, at four crossings of the specification's ranges that the locked corners leave out: ss transistors at -40 C, ff transistors at 125 C and 0.665 V, ff transistors with passives 15% high and ss transistors with passives 15% low. doc/crossed_corners.rst gives every run with its figures (schematic, wire = 1, commit 7b6475d). Every row's limit held at every crossing. The project row slicer_resolve_cold holds the slicer bench at ss transistors and -40 C in CI, and the clock edge that the pi bench lost at ss with passives low stands under Pending.

Link budget
-----------

``budget/link_budget.py`` (``make budget``) gives each line of the plan's budget of loss, return loss, offset and one-side timing, and with a run's spec/values.csv the measured figure beside it. doc/budget.rst gives its equations and its table against the sign-off of 4d7742f. Loss, return loss and offset are within their budget. The one-side timing at ss is not: its items with the model's lock-to-centre offset add to 25.84 ps against the 20.56 ps over which the ss eye clears 23 mV, mostly through half the clock spacing of clock_spacing_3sigma (9.27 ps against 1 ps), and it stands under Pending as timing_budget.

``make lane-mismatch SEED=N`` runs the lane with the data clock path flattened under the offsets that the clock_spacing bench draws for seed N. At ss with wire = 1, seed 22, the worst of that bench at ss, put clk180 9.97 ps late of half a period after clk0, and the lane compared 256 bits with no error (schematic, commit 14a9de5, codes from the model fitted with the nominal clock path). The bench lane_mismatch runs it in CI as the project rows prbs_clock_mismatch and prbs_clock_mismatch_bits.

Plots
-----

``make plots`` runs the eye bench at tt, ss and ff and the model bench at tt, all at wire = 1, and draws the PNGs below. doc/plots.rst gives each caption in full.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - File
     - Content and source
   * - doc/eye_tt.png, doc/eye_ss.png, doc/eye_ff.png
     - CTLE output eye at each corner, eye bench, schematic, 273 bits.
   * - doc/model_bathtub.png
     - Estimated error rate against the sampling instant at tt, from the model's noiseless burst of 139 bits with 1 mV rms noise and 0.3 ps rms jitter.
   * - doc/model_training.png
     - pi_code, the dLev code and the training flags of the model bench's 0 ppm run at tt, model, 2.66 Mbit, 1 mV rms noise and 0.3 ps rms jitter, seed 1.
   * - doc/model_scan.png
     - The same run's eye scan against the model's direct eye.
   * - doc/channel_loss.png
     - SDD21 of the channels, from ``make channel``.
   * - doc/pi_phase.png
     - The interpolator's phase and INL against its code, pi bench at ss with wire = 1, schematic, swept up and down.
   * - doc/flow_layout.png
     - The logic's routed layout from the stock flow (``make flow-png``).

Pending
-------

The items below stand in signoff/pending, and no release is cut while one does.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State and reason
   * - reumon:spec:clock_spacing_3sigma
     - Not met after six attempts (doc/failures.rst). A clk_cmos of AC-coupled self-biased inverter chains, each seed started at the running charges of its corner without mismatch and read at 1.5 ns, gave 2.07 ps at ss and 2.51 ps at ss with wire = 2 at mean plus 3 sigma over 30 seeds, and 0.92 and 1.01 ps at ff (schematic, ``signoff sim``), and 1.09 ps at ss once every seed had settled, so it is not in the design.
   * - clock_spacing
     - Not met. The converter that removes every offset ahead of it, started from a block run that holds the clock path 7 ns, carried the lane at ss with wire = 1 without error in 256 bits (schematic, ``signoff sim``), but misses clock_spacing_3sigma at ss, and the interpolator's tails stay in triode at ss (common source 77 mV, 0.138 Vppd at k = 8).
   * - timing_budget
     - Not met. The one-side timing at ss adds to 25.84 ps against the 20.56 ps over which the ss eye clears 23 mV (Link budget).
   * - code_retiming
     - Not built. A registered interpolator with make-before-break select lines and thermometer cells lost and added no edge in a stepped pi bench at ss and ff at both wire loads (schematic, ``signoff sim``), but after four attempts its first clk or clkb edge after a step lay beyond 11.25 deg at some corner and wire load (21.98 deg at ss with its present register clock, 24.58 deg at ss with wire = 2 with the best later one), and its 604 to 670 transistors tripled the cost of the pi bench and of the fit's phase run.
   * - dfe
     - Not built. The one-tap DFE, which the specification says follows, is the first mode beyond it.
   * - first_decisions
     - Not done. Eye runs have stopped now and then with the timestep too small within the slicers' first decisions, and the cause is not shown. No run has stopped since every lossless line carries rel=10, which proves no margin.
   * - lost_clock_edges
     - Open. At ss the clock can lose one edge at a step where several code bits change together, as the pi bench's clk did after the bit-3 carries from code 56 to 55 and from 24 to 23 with wire = 2, and after the wrap from code 63 to 0 at ss transistors with passives 15% low. The select switches break before they make, so the carrying cell loses its path for a few picoseconds. No row reads it, every lane holds its codes still, and the fix goes with code_retiming.
