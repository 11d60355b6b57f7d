# Reumon

Reumon is a 16 Gb/s NRZ receiver slice for one port of a retimer, on the ASAP7 predictive FinFET kit at 0.7 V. It takes the differential signal at the pads through a two-stage CTLE to half-rate StrongARM slicers, places their clock with a baud-rate Mueller-Muller CDR through a gm-linear phase interpolator, watches the eye with a monitor slicer on a second interpolator, and delivers 16-bit words at 1 GHz through a latch-tree demultiplexer. The analog slice is hand-written SPICE in `circuits/`, one block a file. It is a pre-layout design on predictive models, and every figure below comes from the schematic.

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

RESULTS_TABLE

## Use

Two commands do all set-up on a fresh machine (a Python environment in `build/venv` with the packages of `requirements.txt`) and then work:

| Command | What it does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner through `signoff sim` (the main job) |
| `make test` | runs the tests of the measurement code and the channel |

`make signoff` runs the whole sign-off, `make bench BENCH=eye CORNER=ss_0v665_125c` runs one bench at one corner, and `make channel` and `make transmitter` rewrite the generated channel and transmitter netlists.

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of the kit, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command that judges every locked row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Rows that are not met yet stand in `signoff/pending`, with their reasons, and CI prints that list before it runs the sign-off.
