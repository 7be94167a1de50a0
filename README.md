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

Every figure below comes from one sign-off run, `.ci/run` on a clean clone
of commit a2566e2 (2693 s on 8 cores, SIGNOFF OPEN, exit 0), on the schematic (no analog layout exists) or
on the loop model where the last column says so. ss runs at 0.665 V and
-20 C and ff at 0.735 V and 100 C, the ring's own extremes. Rows with two
figures in a cell were run at -20 C and 100 C of that corner. What is not met
or not built stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| range_low, lowest frequency in the window (GHz) | at most 2.5 | 0.392 | 0.201 | 1.028 | vco, schematic |
| range_high, highest frequency in the window (GHz) | at least 4.0 | 11.24 | 9.47 | 12.99 | vco, schematic |
| band_overlap (%) | at least 10 | 96.8 | 98.5 | 89.9 | vco, schematic |
| search_count, worst count of N = 10 to 16 at vdd/2, -20 / 100 C | 58 to 70 | 58.54 / 59.60 | 58.55 / 68.17 | 69.53 / 69.49 | search, schematic |
| runaway_count, ring periods per fb period, -20 / 100 C | 15.95 to 16.05 | 16 / 16 | 16 / 16 | 16 / 16 | divider, schematic |
| startup_settle, hold to within 2 mV with band 0's C1, -20 / 100 C (ns) | at most 256 | 74.9 / 65.0 | 178.0 / 125.2 | 35.8 / 35.3 | divider, schematic |
| narrow_verdicts, wrong samples, -20 / 100 C | 0 | 0 / 0 | 0 / 0 | 0 / 0 | detector, schematic |
| gate_swing, lowest pulse peak at the switch gates, -20 / 100 C (%) | at least 90 | 100.5 / 100.2 | 100.8 / 100.6 | 99.5 / 99.1 | detector, schematic |
| c1_span, C1 in band 0 over C1 in band 7 (own row) | 2.39 to 5.42 | 2.95 | 2.95 | 2.82 | c1, schematic |
| bias_jitter, the bias generator's share of random jitter (ps, estimate, own row) | at most 1.5 | 1.021 | 1.515 | 0.868 | jitter, schematic and .noise |
| bandwidth, fref over bandwidth, worst of N and capacitor extreme | 15 to 40 | 19.77 | 18.05 | 19.96 | model, loop model |
| peaking, worst of N and capacitor extreme (dB) | at most 1.5 | 0.71 | 0.66 | 0.82 | model, loop model |
| lock_time, cold start, worst of N = 10 to 16 (us) | at most 4 | 2.22 | 2.24 | 2.35 | model, loop model with the Verilated logic |
| lock_typical and lock_corners, peak-to-peak phase error, last 20 cycles (ps) | at most 20 | 3.00 | 4.58 | 4.25 | loop, fallback settling run |
| phase_error, static (ps) | at most 60 | 16.34 | 25.11 | 12.04 | loop, fallback settling run |
| ref_spur at 4.0 GHz (dBc) | at most -32 | -42.9 | -36.2 | -47.1 | loop, fallback settling run |
| power at 4.0 GHz (mW) | at most 20 (stretch 12) | 2.953 |  |  | loop, ten cycles on transistors |
| step_response, worst of the proportional gain, the integral gain and the ten-cycle step against the model (%) | at most 20 | 10.90 | 18.01 | 5.64 | loop, ten-cycle transistor runs against the model |
| range_low, range_high and band_overlap at wire_scale 2 (stretch) | as above | 0.389, 10.24, 97.4 | 0.200, 8.41, 98.8 | 1.024, 12.11, 91.2 | vco, schematic |
| logic_bench, logic_cases, reset_unknowns | 0, at least 6, 0 | 0, 17, 0 |  |  | logic, RTL with the loop model |
| random_jitter, duty_cycle | 4 ps, 47 to 53% | open | open | open | jitter bench incomplete, buffer bench not built |

The loop bench's closed transistor run takes more than 30 minutes of one
core at every corner, so a whole run takes the two-run fallback at all
three. lock_pp, phase_error and spur come from a settling run of 60
reference cycles with the ring, buffers and divider replaced by stand-ins
fitted to their transistor runs at that corner. Power comes from ten
reference cycles on transistors started in lock after a 30 ps phase step
(lock10), and step_response is the worst of three comparisons with the loop
model: the proportional gain from lock10's decay per cycle, the integral
gain from ten transistor cycles with vctrl preset 10 mV off the trim
(preset10), and lock10's per-cycle error. `make loop` runs the closed
transistor loop at tt, and `make steps` the settled phase and frequency
steps at every corner (design notes, sections 7.1 and 9).

## Use

The main job runs the closed transistor loop at the typical corner, shows
its progress on the terminal and ends with the verdict on the loop rows:

    make loop

The tests build everything, run the unit tests and run sign-off whole:

    make test

`make BENCH CORNER=ss` runs one bench (vco, search, detector, divider, c1,
model, jitter, buffer or pumps) at one corner, and `make logic` runs the
logic bench. The
detector bench's whole charge run and the divider bench's band probes and
delay run feed no row and run only with `KITSPAN_DETECTOR_CHARGE=1` and
`KITSPAN_DIVIDER_DELAY=1`. `make steps` runs the settled phase and frequency
steps on transistors at tt, ss and ff (80 and 130 reference cycles, about an
hour of one core each) and tabulates the fitted bandwidth and damping against
the model's in `build/steps/steps.csv`. `make plots` draws the tuning curves
from the vco bench at tt, the lock plot from the settled phase step at tt, the
duty cycle of every mismatch seed from the buffer bench at tt, ss and ff, and
the phase noise by source from the jitter bench at ss. `make wire2` runs the
loop, model, search, jitter, buffer and pumps benches with wire loads doubled
at every corner and writes `doc/wire2.csv`, the table behind the datasheet's
wire-load report. `make model-params` regenerates
`tests/cases/model_tt.params`, the plant of the logic bench, from the model
bench at tt. `make hand CORNER=tt` writes the header and cells that let a
committed deck run by hand (`SPICE_USERINIT_DIR=build/hand ngspice -b
bench/vco.sp`).

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges
the benches against the locked limits. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the open list, `signoff/pending`. It also needs ngspice 45 with OSDI, the
ASAP7 kit under `$PDK_ROOT`, Verilator 5 and Icarus Verilog 13 (both on the
machine image), CMake, a C++17 compiler, FFTW 3, GoogleTest and gnuplot;
`.ci/run` installs the Debian packages among them and fails when a tool of
the image is missing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each leaf block, and the analog top `kitspan_core.sp` |
| `rtl/` | the control logic `kitspan_ctrl.sv` in SystemVerilog |
| `bench/` | the plain ngspice decks that the bench program fills and runs; `bench/blocks/` holds the block development benches, `bench/dev/` the behavioural stand-ins of the loop bench's fallback |
| `src/meas/` | measurement library (edges, periods, phase error, duty, power, spur by FFTW) |
| `src/model/` | the event-driven loop model and its linear analysis |
| `src/ctrl/` | the Verilated kitspan_ctrl as the loop model's controller |
| `src/bench/` | the bench program `kitspan-bench` (modes vco, search, detector, divider, c1, model, loop, jitter, buffer and pumps) |
| `tests/` | unit tests, the logic bench and reset test (`tests/logic/`), their input cases and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design notes, the review record and the plots |
