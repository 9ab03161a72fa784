# tusladder

A fully differential third-order switched-capacitor lowpass channel filter for the transmit path
of a voice-band PCM codec, on IHP SG13G2 (sg13_hv MOS and cap_cmim on a 3.0-3.6 V analog supply;
calibration logic at 1.2 V on sg13g2_stdcell), -40 to 85 C. It passes 0 to 3 kHz within 0.25 dB
Chebyshev ripple and rejects 12 kHz by at least 32 dB, from a 128 kHz two-phase clock, and trims
its own output offset at start-up with a 6-bit current DAC in its first OTA. The filter is a
doubly terminated RC-L-C ladder simulated as a leapfrog of three lossless discrete integrators,
every branch stray-insensitive. The specification (binding) and the architecture are kept beside
the project; the locked limits are signoff/tusladder.limits.toml.

This landing is the whole circuit at transistor level on the schematic, with a bench for every
transistor row; the drawn first integrator, the real-number model, the calibration logic and its
flow follow (signoff/pending lists every part not built yet).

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

INT1 and INT3 transfer charge in phi1, INT2 in phi2; the output is valid at the end of phi1 and
held through phi2, when the comparator strobes. Polarities (spice/tus_filter.sp): a higher trim
code moves the output offset up; cmp_out = (V(outp) > V(outn)) xor cmp_swap.

| cell | kind | what it is |
|---|---|---|
| tus_ota | xschem | folded cascode, hv PMOS input pair 40u/2u at 10 uA, 40 uA in all |
| tus_cmfb | xschem | switched-capacitor common-mode feedback, no static current |
| tus_tg | xschem | hv transmission gate |
| tus_clkbuf | xschem | hv clock buffers, phases and complements |
| tus_bias | xschem | constant-gm bias (rppd) with start-up, 2.5 uA outputs |
| tus_trimdac | xschem | 6-bit binary-weighted current DAC, unit current vcm/(32 R), R rppd |
| tus_comp | xschem | StrongARM comparator, SR latch, input swap |
| tus_lsup, tus_lsdn | xschem | level shifters 1.2 V <-> avdd |
| tus_int1..3 | SPICE | integrators: OTA, CMFB, switches, cap_cmim in whole units (python/ladder.py) |
| tus_filter | SPICE | the whole analog IP |
| tus_cal | RTL, not built yet | calibration search (third issue). Rules it is held to: its clk comes a quarter period after phi1, and cmp_clk is launched on clk's falling edge, in the middle of phi2 while INT3 holds (second review, case 2); its search bench sweeps the 3-sigma comparator and filter offsets taken from mismatch runs at the same corner, not fixed budgets (second review, case 4) |

## Results

RESULTS_TABLE

## Commands

Set-up (Debian machine with the kit under PDK_ROOT=/opt/pdk and the EDA tools on PATH):

    python3 -m pip install -r requirements.txt
    make

The main job, the whole filter at typical with its figures (gain, attenuation, THD, power):

    make sim

The tests, as CI runs them (unit tests, then `signoff run` whole on each configuration):

    make test

`signoff` is the project's sign-off tool and is needed to run the benches and the tests; it
judges the figures against the locked limits. Its last line is its verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure stands on signoff/pending.

## Bench time table

BENCH_TIMES

## Layout of the repository

```
README.md  Makefile  .ci/run  requirements.txt
xschem/    leaf cells (.sch, .sym)            spice/   hand-written levels (integrators, top)
benches/   ngspice decks                      python/  ladder derivation, measurement, noise, trim
signoff/   configuration, locked limits, pending
tests/     pytest                             docs/    review table, design notes
```
