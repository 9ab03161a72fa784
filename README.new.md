# tusladder

tusladder is a fully differential third-order switched-capacitor lowpass channel filter for the
transmit path of a voice-band PCM codec, on IHP SG13G2: sg13_hv MOS and cap_cmim on a 3.0-3.6 V
analog supply, with calibration logic at 1.2 V on sg13g2_stdcell, from -40 to 85 C. It passes 0 to
3 kHz within 0.25 dB of Chebyshev ripple and rejects 12 kHz by at least 32 dB from a 128 kHz
two-phase clock. A 6-bit current DAC in the first OTA trims the output offset at start-up. The
filter is a doubly terminated RC-L-C ladder simulated as a leapfrog of three lossless discrete
integrators, every branch stray-insensitive.

The first integrator, tus_int1, is drawn (layout/tus_int1.tcl, Magic) and every whole-filter run
simulates its extracted netlist; the other blocks run on their schematics with wire-load
estimates. The calibration logic, its real-number model and its flow are not built yet, and
signoff/pending lists them with every row they serve.

## Block diagram

```
            600 ohm/side                                                     to ADC
 inp/inn --R_s--+-[hold mux]--> INT1 --v1--> INT2 --i2--> INT3 --v3--+--> outp/outn
 vcm -----------+  (cal_hold)   ^  ^          |  ^          |  ^     |    5 pF/side
                                |  +----------+  +----------+  |     +--> COMP (StrongARM + SR,
                                |   -i2 into INT1, v1-v3 into INT2,    |          input swap)
                                |   i2 into INT3; INT1 damped now,     |     cmp_out --> LS down --> 1.2 V
                          TRIM DAC (6 b)  INT3 damped a period late    |
                          into OTA1's folding nodes                    |
 trim5..0, cal_hold, cmp_clk, cmp_swap --> LS up (1.2 V -> avdd) ------+
 BIAS (constant gm + start-up) --> OTA1..3, DAC;   CLKBUF: phi1/phi2 --> phases and complements
```

INT1 and INT3 transfer charge in phi1 and INT2 in phi2. The output is valid at the end of phi1 and
held through phi2, when the comparator strobes. A higher trim code moves the output offset up, and
cmp_out = (V(outp) > V(outn)) xor cmp_swap.

## Results

@RESULTS@

## Commands

Set-up, on a Debian machine with the kit under PDK_ROOT=/opt/pdk and ngspice, xschem, Magic,
KLayout and signoff on PATH:

    python3 -m pip install -r requirements.txt
    make

The main job, the whole filter at typical with its gain, attenuation, THD and power:

    make sim

The tests, as CI runs them (unit tests, then `signoff run` whole on each configuration in signoff/):

    make test

signoff is the project's sign-off tool and is needed for the benches and the tests. It judges
the figures against the locked limits (signoff/tusladder.limits.toml, signoff/tus_int1.limits.toml).
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands on signoff/pending.

Runs outside CI: `make crossings` (the block benches at the four crossings of the corner ranges,
doc/crossings.md) and `make psrr-floor` (the PSRR measurement's no-ripple floor, doc/psrr-floor.md).

## Cells

| cell | source | what it is |
|---|---|---|
| tus_ota | xschem | folded cascode, hv PMOS input pair 40u/2u at 10 uA, 40 uA in all |
| tus_cmfb | xschem | switched-capacitor common-mode feedback with charge dummies, no static current |
| tus_tg | xschem | hv transmission gate |
| tus_clkbuf | xschem | hv clock buffers, phases and complements |
| tus_bias | xschem | constant-gm bias (rppd) with start-up, 2.5 uA outputs |
| tus_trimdac | xschem | 6-bit binary-weighted current DAC, unit current vcm/(32 R), R rppd |
| tus_comp | xschem | StrongARM comparator, SR latch, input swap |
| tus_lsup, tus_lsdn | xschem | level shifters 1.2 V to avdd and back |
| tus_int1 | SPICE, drawn | integrator 1: OTA, CMFB, switches, cap_cmim in whole units (python/ladder.py); layout/tus_int1.tcl |
| tus_int2, tus_int3 | SPICE | integrators 2 and 3 |
| tus_filter | SPICE | the whole analog IP |
| tus_cal | not built | calibration search: clk a quarter period after phi1, cmp_clk launched on clk's falling edge in mid-phi2 |

![tus_int1 layout](doc/tus_int1_layout.png)

tus_int1 is 296 um x 327 um: the OTA with its input pair in common centroid, its CMFB and
switches in transistor rows, and the 402-unit cap_cmim array in common centroid with a ring of
dummies. `signoff run signoff/tus_int1.toml` holds it to zero DRC errors, an LVS match and the
overshoot of its output after an input step on the extracted netlist.

## Bench time table

@TIMES@

## Repository

```
README.md  Makefile  .ci/run  requirements.txt
xschem/    leaf cells (.sch, .sym)            spice/   hand-written levels (integrators, top)
benches/   ngspice decks                      python/  ladder derivation, measurement, noise, trim
layout/    tus_int1 in Magic Tcl              crossings/  corner crossings (outside CI)
signoff/   configurations, locked limits, pending
tests/     pytest, planted faults             doc/     review table, design notes, crossings, plots
```
