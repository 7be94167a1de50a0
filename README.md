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

The figures below come from the schematic (no analog layout exists) or from
the loop model where the last column says so, each from the run that the
notes under the table name. ss runs at 0.665 V and -20 C and ff at 0.735 V
and 100 C, the ring's own extremes. Rows with two figures in a cell were run
at -20 C and 100 C of that corner. What is not met or not built stands in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Bench, run and source |
|---|---|---|---|---|---|
| range_low, lowest frequency in the window | at most 2.5 GHz | 0.409 | 0.304 | 0.927 | vco (a), schematic |
| range_high, highest frequency in the window | at least 4.0 GHz | 10.22 | 8.42 | 12.30 | vco (a), schematic |
| band_overlap | at least 10% | 96.7 | 97.8 | 91.1 | vco (a), schematic |
| range_low, range_high and band_overlap at wire_scale 2 (stretch) | as above | 0.407, 8.98, 97.5 | 0.301, 7.20, 98.1 | 0.923, 11.13, 92.6 | vco (a), schematic |
| search_count, worst count of N = 10 to 16 at vdd/2, -20 / 100 C | 58 to 70 | 59.55 / 59.79 | 68.59 / 68.61 | 69.56 / 68.78 | search (b), schematic |
| runaway_count, ring periods per fb period, -20 / 100 C | 15.95 to 16.05 | 16 / 16 | 16 / 16 | 16 / 16 | divider (b), schematic |
| startup_settle, hold to within 2 mV with band 0's C1, -20 / 100 C | at most 256 ns | 78.5 / 68.1 | 186.5 / 131.2 | 37.5 / 37.0 | divider (b, c), schematic |
| narrow_verdicts, wrong samples, -20 / 100 C | 0 | 0 / 0 | 0 / 0 | 0 / 0 | detector (b), schematic |
| gate_swing, lowest pulse peak at the switch gates, -20 / 100 C | at least 90% | 100.5 / 100.2 | 100.8 / 100.6 | 99.5 / 99.1 | detector (b), schematic |
| bandwidth, fref over bandwidth, worst of N and capacitor extreme | 15 to 40 | 22.39 | 22.61 | 28.19 | model (d), loop model |
| peaking, worst of N and capacitor extreme | at most 1.5 dB | 0.94 | 1.04 | 1.03 | model (d), loop model |
| lock_time, cold start, worst of N = 10 to 16 | at most 4 us | 2.08 | 2.12 | 2.15 | model (d), loop model with the Verilated logic |
| lock_typical and lock_corners, peak-to-peak phase error, last 20 cycles | at most 20 ps | 0.45 | not run | 4.68 | loop (e) |
| phase_error, static | at most 60 ps | 3.72 | not run | 8.31 | loop (e) |
| ref_spur at 4.0 GHz | at most -32 dBc | -49.3 | not run | -49.6 | loop (e) |
| power at 4.0 GHz | at most 20 mW (stretch 12) | 0.787 | | | loop (e), schematic |
| step_response, model against transistors | at most 20% | 12.0 | not run | 9.56 | loop (e) |
| logic_bench, logic_cases, reset_unknowns | 0, at least 6, 0 | 0, 17, 0 | | | logic, RTL with the loop model at tt |
| random_jitter, duty_cycle | 4 ps, 47 to 53% | open | open | open | jitter and buffer benches not built |

Notes on the runs: (a) `signoff sim` of the vco bench on the committed
ring; tt and ff with the final bench, ss before its retry from other first
guesses on vbn (design notes, section 3.4). (b) `signoff sim`
of each bench at both temperature ends of every corner (design notes,
sections 3 to 5). (c) ss at 100 C and both ff figures come from runs of the
pull deck by hand. (d) The model bench in a clean-clone sign-off run of
commit 84232f7, stopped after 36 minutes with tt and ss finished (cap_scale
0.8 and 1.2), and `signoff sim` of the model bench at ff. (e) The loop bench:
tt from a development run on the design of commit f6c513b (design notes,
section 9.1), ff from `signoff sim` of the two-run fallback (lock_pp,
phase_error and spur from its behavioural settling run, step_response from
its ten transistor cycles). ss now takes the same fallback, because its
closed run passed 26 minutes of one core still running, and its loop rows
were not run on the final design. A whole sign-off run of the final commit was not
finished in this work: it is estimated at about 100 minutes on 8 cores.

## Use

The main job runs the closed transistor loop at the typical corner, shows
its progress on the terminal and ends with the verdict on the loop rows:

    make loop

The tests build everything, run the unit tests and run sign-off whole:

    make test

`make BENCH CORNER=ss` runs one bench (vco, search, detector, divider or
model) at one corner, and `make logic` runs the logic bench. `make plots`
runs the two benches at tt that the datasheet plots come from and draws them
again from the folder that the runs write. `make model-params` regenerates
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
| `src/bench/` | the bench program `kitspan-bench` (modes vco, search, detector, divider, model and loop) |
| `tests/` | unit tests, the logic bench and reset test (`tests/logic/`), their input cases and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design notes, the review record and the plots |
