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

RESULTS_TABLE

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
