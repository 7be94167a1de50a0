# kitspan

kitspan is a self-biased charge-pump PLL on the ASAP7 predictive kit that clocks
the transmitter of a half-rate serial link. From a 250 MHz reference and an
integer ratio N of 10 to 16 it gives 2.5 to 4.0 GHz, from 0.7 V +/- 5% at -20
to 100 C. A replica bias generator sets the ring's buffer current from the
control voltage, and two charge pumps mirror that current: pump 1 integrates on
C1 and pump 2 drives the bias generator's diode-connected 1/gm output, which is
the loop's resistor. Damping and the ratio of bandwidth to reference then hold
over process and band, as in section 2 of "A Low Jitter PLL in a 90nm CMOS
Digital Process" and in Maneatis' "Low-jitter process-independent DLL and PLL
based on self-biased techniques". The control logic kitspan_ctrl starts the
loop, searches the band, flags lock and holds the registers.

```
 ref -->[INV]-->+--------+ up,upb  +----------+ vctrl +---------+ vbn,vbp +----------+ outp,outn +-----+
                |  pfd   | dn,dnb  |  pump    +------>|  bias   +-------->|  ring    +---------->| d2s +--> clk_out
         fb --->| window +-------->| CP1 + C1 |<------+ replica |   vbp   | 5 stages |           +-----+
                +---+----+         | CP2->vbp |  vbp  +---------+         | 8 bands  +---------->+-----+
                    | narrow       +----^-----+            ^ startup     +----^-----+ tapp,tapn | d2s +--+
                    v                   | en               | hold             | band[2:0]       +-----+  |
   +-----------------------------------------------------------+              |             +-----+      |
   | kitspan_ctrl: sequencer, band search, lock, registers     +--------------+------------->| div |<-----+
   +-----------------------------------------------------------+   ratio[4:0]               +--+--+
     ^ rst_n, reg_*          | lock, reg_rdata                                    fb <----------+
```

## Results

The figures below come from one sign-off run, `.ci/run` on a clean clone of
commit 02c28ed on 8 cores. Every device of the schematic carries its
junction geometry (datasheet, section 2). The last column names each
figure's bench and source: the schematic (no analog layout exists), the
loop model, or the routed layout of the logic. ss runs at 0.665 V and -20 C
and ff at 0.735 V and 100 C, the ring's own extremes, and a cell with two
figures gives -20 C and 100 C of its corner. Random jitter and its shares
are estimates. Every row that is not met and every part that is not built
is listed in `signoff/pending`. Those are random_jitter and bias_jitter at
ff, which the jitter bench did not measure in that run, because its
edge-noise run lost its operating point on the resized divider and passed
the bench's time-out (design notes, section 4.9). step_response is met with
little margin at tt and ss (19.28 and 19.62% against 20%), where the
integral comparison is the worst of the three (design notes, section 7.9).

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| range_low, lowest frequency in the window (GHz) | at most 2.5 | 0.513 | 0.182 | 1.204 | vco, schematic |
| range_high, highest frequency in the window (GHz) | at least 4.0 | 10.61 | 9.30 | 10.86 | vco, schematic |
| band_overlap (%) | at least 10 | 98.0 | 99.3 | 93.8 | vco, schematic |
| search_count, counts of N = 10 to 16 at vdd/2, -20 / 100 C | 58 to 70 | 61.10 to 67.31 / 60.23 to 66.74 | 60.62 to 66.68 / 60.05 to 67.96 | 60.51 to 67.86 / 61.15 to 68.13 | search, schematic |
| runaway_count, ring periods per fb period, -20 / 100 C | 15.95 to 16.05 | 16 / 16 | 16 / 16 | 16 / 16 | divider, schematic |
| startup_settle, hold to within 2 mV with band 0's C1, -20 / 100 C (ns) | at most 256 | 97.2 / 84.3 | 230.9 / 162.4 | 46.4 / 45.8 | divider, schematic |
| narrow_verdicts, wrong samples, -20 / 100 C | 0 | 0 / 0 | 0 / 0 | 0 / 0 | detector, schematic |
| gate_swing, lowest pulse peak at the switch gates, -20 / 100 C (%) | at least 90 | 97.9 / 96.7 | 99.8 / 98.9 | 94.0 / 92.8 | detector, schematic |
| pump_seed_phase_error, worst of 20 seeds, -20 / 100 C (ps, own row) | at most 60 | 15.1 / 15.1 | 25.2 / 24.0 | 10.7 / 10.2 | pumps, schematic and the model's equations |
| pump_seed_spur, worst of 20 seeds, -20 / 100 C (dBc, own row) | at most -32 | -41.1 / -39.6 | -37.6 / -37.1 | -42.6 / -41.6 | pumps, schematic and the model's equations |
| c1_span, C1 in band 0 over C1 in band 7 (own row) | 2.39 to 5.42 | 2.68 | 2.68 | 2.60 | c1, schematic |
| duty_cycle, every seed at 4.0 and 2.5 GHz (%) | 47 to 53 | 48.40 to 52.21 | 47.88 to 52.47 | 49.04 to 52.38 | buffer, schematic, 20 seeds |
| random_jitter, 10 kHz to 125 MHz (ps rms, estimate) | at most 4 | 2.153 | 2.619 | not measured | jitter, schematic, .noise and charge kicks |
| bias_jitter, the bias generator's share (ps, estimate, own row) | at most 1.5 | 1.055 | 1.379 | not measured | jitter, schematic and .noise |
| ripple_jitter, 20 mV at 1 MHz (ps peak-to-peak, stretch) | at most 2 | 0.158 | 0.312 | not measured | jitter, schematic and the linear loop |
| bandwidth, fref over bandwidth, worst of N and capacitor extreme | 15 to 40 | 20.02 | 20.28 | 20.02 | model, loop model |
| peaking, worst of N and capacitor extreme (dB) | at most 1.5 | 0.83 | 1.02 | 0.80 | model, loop model |
| lock_time, cold start, worst of N = 10 to 16 (us) | at most 4 | 2.35 | 2.19 | 2.36 | model, loop model with the Verilated logic |
| lock_typical and lock_corners, peak-to-peak phase error, last 20 cycles (ps) | at most 20 | 2.10 | 4.76 | 3.48 | loop, fallback settling run |
| phase_error, static (ps) | at most 60 | 7.15 | 11.89 | 5.31 | loop, fallback settling run |
| ref_spur at 4.0 GHz (dBc) | at most -32 | -53.1 | -45.1 | -54.9 | loop, fallback settling run |
| lock10_count, ring periods per fb period over ten transistor cycles started in lock | 15.95 to 16.05 |  | 16 | 16 | loop, ten cycles on transistors |
| power at 4.0 GHz (mW) | at most 20 (stretch 12) | 4.000 |  |  | loop, ten cycles on transistors |
| step_response, worst of the proportional gain, the integral gain and the ten-cycle step against the model (%) | at most 20 | 19.28 | 19.62 | 14.64 | loop, ten-cycle transistor runs against the model |
| route_violations of the routed logic | 0 | 0 |  |  | flow, routed layout of kitspan_ctrl |
| setup_slack and hold_slack, worst of slow and fast with a 5% derate (ps) | at least 0 | 146.70 / 18.44 |  |  | flow, routed layout, STA one corner at a time |
| logic_area, placed cells (um2, stretch) | reported | 132.4 |  |  | flow, routed layout |
| analog_area, estimate from the netlists (um2, stretch) | reported | 6263 | 6263 | 6263 | model, netlists |
| logic_bench, logic_cases, reset_unknowns | 0, at least 6, 0 | 0, 17, 0 |  |  | logic, RTL with the loop model |

A closed transistor loop takes more than 30 minutes of one core at every
corner, so a whole run takes the two-run fallback at all three. lock_pp,
phase_error and ref_spur then come from a settling run of 60 reference
cycles in which the ring, buffers and divider are stand-ins fitted to their
transistor runs at that corner. power comes from ten reference cycles on
transistors started in lock after a 30 ps phase step (lock10). step_response
is the worst of three comparisons with the loop model: the proportional gain
from lock10's decay per cycle, the integral gain from ten transistor cycles
with vctrl preset 10 mV off the trim (preset10), and lock10's error cycle by
cycle.

## Use

The main job runs the closed transistor loop at the typical corner, shows
its progress on the terminal and ends with the verdict on the loop rows:

    make loop

The tests build everything, run the unit tests and run sign-off whole:

    make test

`make BENCH CORNER=ss` runs one bench (vco, search, detector, divider, c1,
model, jitter, buffer or pumps) at one corner, `make logic` runs the logic
bench, and `make flow` runs the logic's place and route with its timing at
the slow and fast corners. The detector bench's whole charge run and the
divider bench's band probes and delay run feed no row, and they run only
with `KITSPAN_DETECTOR_CHARGE=1` and `KITSPAN_DIVIDER_DELAY=1`. The other
targets run outside sign-off and are listed below.

| Target | What it runs |
|---|---|
| `make steps` | the settled phase and frequency steps on transistors at tt, ss and ff (80 and 130 reference cycles, about an hour of one core each), with the fitted bandwidth and damping against the model's in `build/steps/steps.csv` |
| `make plots` | the tuning curves (vco bench at tt), the lock plot (settled phase step at tt), the duty cycle of every mismatch seed (buffer bench at tt, ss and ff) and the phase noise by source (jitter bench at ss) |
| `make wire2` | the vco, loop, model, search, jitter, buffer and pumps benches with wire loads doubled at every corner, into `doc/wire2.csv`, the table behind the datasheet's wire-load report |
| `make model-params` | `tests/cases/model_tt.params`, the logic bench's plant, from the model bench at tt with nominal capacitors |
| `make flow-plot` | `doc/plots/flow.png`, the routed logic, from the last `make flow` |
| `make hand CORNER=tt` | the header and cells with which a committed deck runs by hand from the project root (`SPICE_USERINIT_DIR=build/hand ngspice -b bench/vco.sp`), the block development decks in `bench/blocks/` too, whose tables go to `build/blocks/` |

## Tools

The project needs `signoff`, the sign-off command of this machine, which
judges the benches against the locked limits. Only a run whose last line
reads SIGNOFF PASS is signed off. The project also needs ngspice 45 with
OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog 13,
Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME` (all on
the machine image), CMake, a C++17 compiler, FFTW 3, GoogleTest and gnuplot. `.ci/run` installs the Debian packages among them and fails when a
tool of the image is missing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each leaf block, and the analog top `kitspan_core.sp` |
| `rtl/` | the control logic `kitspan_ctrl.sv` in SystemVerilog |
| `bench/` | the plain ngspice decks that the bench program fills and runs, with the block development benches in `bench/blocks/` and the behavioural stand-ins of the loop bench's fallback in `bench/dev/` |
| `src/meas/` | measurement library (edges, periods, phase error, duty, power, spur by FFTW) |
| `src/model/` | the event-driven loop model and its linear analysis |
| `src/ctrl/` | the Verilated kitspan_ctrl as the loop model's controller |
| `src/bench/` | the bench program `kitspan-bench` (modes vco, search, detector, divider, c1, model, loop, jitter, buffer, pumps and flow) |
| `tests/` | unit tests, the logic bench and reset test (`tests/logic/`), their input cases and the planted faults |
| `flow/` | the ORFS asap7 configuration, SDC, run and STA scripts of kitspan_ctrl's place and route, and the plot of the routed block |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design notes, the review record and the plots |
