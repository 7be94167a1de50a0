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
based on self-biased techniques".

```
 ref -->[INV]-->+--------+ up,upb  +----------+ vctrl +---------+ vbn,vbp +----------+ outp,outn +-----+
                |  pfd   | dn,dnb  |  pump    +------>|  bias   +-------->|  ring    +---------->| d2s +--> clk_out
         fb --->| window +-------->| CP1 + C1 |<------+ replica |   vbp   | 5 stages |           +-----+
                +---+----+         | CP2->vbp |  vbp  +---------+         | 7 bands  +---------->+-----+
                    | narrow       +----^-----+            ^ startup     +----^-----+ tapp,tapn | d2s +--+
                    v                   | en               | pull             | band[2:0]       +-----+  |
           (logic, not built yet: sequencer, band search, lock detector, registers)          +-----+ |
                                                                ratio[4:0] ----------------->| div |<+
                                                                                      fb <---+-----+
```

## Results

The figures below come from the schematic (no layout exists), measured by the
benches named in the last column in one `signoff run` on a clean clone (the
`make test` of `.ci/run`). The loop model, the buffer's mismatch bench, the
jitter bench, the logic and its flow are not built yet, so their rows are open
(see `signoff/pending`).

| Row | Limit | tt | ss | ff | Bench (run) |
|---|---|---|---|---|---|
| range_low, lowest frequency in the window | at most 2.5 GHz | 0.887 | 0.830 | 0.867 | vco |
| range_high, highest frequency in the window | at least 4.0 GHz | 8.29 | 6.27 | 10.85 | vco |
| band_overlap | at least 10% | 91.5 | 80.5 | 96.4 | vco |
| search_count, worst count of N = 10 to 16 at vdd/2 | 58 to 70 | 59.9 | 68.9 | 59.8 | vco |
| lock_typical and lock_corners, peak-to-peak phase error, last 20 cycles | at most 20 ps | 0.21 | 0.02 | 0.55 | loop (closed) |
| phase_error, static | at most 60 ps | 5.7 | 10.8 | 3.3 | loop (closed) |
| ref_spur at 4.0 GHz | at most -32 dBc | -46.1 | -50.0 | -47.9 | loop (closed) |
| power at 4.0 GHz | at most 20 mW (stretch 12) | 0.81 | 0.57 | 1.21 | loop (closed) |
| runaway_count, ring periods per fb period | 15.95 to 16.05 | 16 (11.4 GHz) | 16 (8.7 GHz) | 16 (14.7 GHz) | loop (runaway) |
| narrow_verdicts, wrong samples | 0 | 0 | 0 | 0 | loop (pfd_late, pfd_early, pfd_absent) |
| step_response | at most 20% | open | open | open | needs the model |

The control window (pump match within 10%, ring at full swing) was 0.255 to
0.416 V at tt, 0.250 to 0.386 V at ss and 0.270 to 0.459 V at ff. The loop
bench also prints the block figures that the plan budgets: at tt the reset
pulse is 60 ps and the window 170 ps (89 and 210 ps at ss, 42 and 130 ps at
ff), the vbp pole 668 MHz and the replica loop 251 MHz at the worse window
edge (422 and 168 MHz at ss), and the preset trim left -0.003% after two runs.
The plots in `doc/plots/` show the tuning curves of every band at tt (vco
bench) and the lock transient at tt (closed run of the loop bench).

## Use

The main job runs the closed transistor loop at the typical corner and prints
its figures:

    make loop

The tests build everything, run the measurement unit tests and run sign-off
whole:

    make test

`make vco CORNER=ss` runs the oscillator bench at one corner, `make plots` the
two benches at tt that the datasheet plots come from, and `make hand CORNER=tt`
writes the header and cells that let a committed deck run by hand
(`SPICE_USERINIT_DIR=build/hand ngspice -b bench/vco.sp`).

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges
the benches against the locked limits. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the open list, `signoff/pending`. It also needs ngspice 45 with OSDI, the
ASAP7 kit under `$PDK_ROOT`, CMake, a C++17 compiler, FFTW 3, GoogleTest and
gnuplot; `.ci/run` installs the Debian packages among them.

## Layout of the sources

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit for each leaf block, and the analog top `kitspan_core.sp` |
| `bench/` | the plain ngspice decks that the bench program fills and runs; `bench/blocks/` holds the block development benches, `bench/dev/` the behavioural stand-ins |
| `src/meas/` | measurement library (edges, periods, phase error, duty, power, spur by FFTW) |
| `src/bench/` | the bench program `kitspan-bench` (modes `vco` and `loop`) |
| `tests/` | unit tests, their input cases and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design notes, the review record and the plots |
