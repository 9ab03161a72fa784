# tusladder

tusladder is a fully differential third-order switched-capacitor lowpass channel filter for the
transmit path of a voice-band PCM codec, on IHP SG13G2: sg13_hv MOS and cap_cmim on a 3.0-3.6 V
analog supply, with calibration logic at 1.2 V on sg13g2_stdcell, from -40 to 85 C. It passes 0 to
3 kHz within 0.25 dB of Chebyshev ripple and rejects 12 kHz by at least 32 dB from a 128 kHz
two-phase clock. A 6-bit current DAC in the first OTA trims the output offset at start-up. The
filter is a doubly terminated RC-L-C ladder simulated as a leapfrog of three lossless discrete
integrators, every branch stray-insensitive.

The whole circuit runs at transistor level on its schematics with wire-load estimates, with a
bench for every row. The first integrator, tus_int1, is drawn (layout/tus_int1.tcl, Magic) and
signed off on its own: DRC clean, LVS match, and its step response on the extracted netlist. The
whole filter does not yet run the drawn INT1: on it the PSRR fell to 35-37 dB against 40 dB,
because the layout's supply shields sit asymmetrically beside INT1's virtual grounds
(doc/design-notes.md). The calibration logic, its real-number model and its flow are not built
yet. signoff/pending lists every open item with its reason.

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

Figures from the CI run of commit f6fdda1 (`.ci/run` on a fresh clone, empty HOME, 8 cores, 45
minutes): `signoff run signoff/tusladder.toml` at tt, slow_cold and fast_hot, every row on the
schematics with their wire-load estimates; psrr, trim and the mismatch rows under fixed-seed
samples. Verdict SIGNOFF OPEN: the rows that are not measured wait for the model and the
calibration logic (signoff/pending). Later commits changed documents and tests only. The rows
after the specification's are the project's own.

The two 3-sigma offset rows ran at tt in that CI run and now run at all three corners.
`signoff sim signoff/tusladder.toml comp_offset offset --corner tt,slow_cold,fast_hot --samples 30`
on bb94256 with the rows at every corner reads 6.15, 5.45 and 6.93 mV for the comparator and 12.42, 11.82 and
12.92 mV for the filter (3 sigma about the mean; rows at most 8 and 15 mV), in 34 minutes of one
core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | at least -0.48, at most 0.12 | -0.1595 | dB | tt | -0.1598 | -0.1595 | met on the schematic |
| Attenuation at 12 kHz relative to 1 kHz | at least 32 | 34.284 | dB | fast_hot | 34.284 | 34.287 | met on the schematic |
| THD at 1 kHz, 1.6 Vpp differential output | at most -60 | -85.23 | dB | slow_cold | -87.69 | -85.23 | met on the schematic |
| Power from both supplies at typical | at most 0.9 | 0.43096 | mW | tt | 0.43096 | 0.43096 | met on the schematic |
| Integrated output noise, 0 to 3.4 kHz, rms differential | at most 150 | 121.67 | uV | fast_hot | 92.63 | 121.67 | met on the schematic |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | at least 40 | 62.82 | dB | fast_hot sample 1 | 62.82 | 66.74 | met on the schematic |
| Residual output offset after the model's search (absolute, worst case) | at most 3 |  | mV |  |  |  | not measured |
| Clock cycles from reset to the trimmed code | at most 2048 |  | cycles |  |  |  | not measured |
| Residual output offset on transistors at the model's code (absolute) | at most 3 |  | mV |  |  |  | not measured |
| Residual output offset after trim, stretch | at most 1 |  | mV |  |  |  | not measured (stretch) |
| Smallest output step between adjacent trim codes: the trim is monotonic | at least 0.1 | 0.98381 | mV | tt | 0.98381 | 0.99261 | met on the schematic |
| Phase margin of each OTA's differential loop, in its integrator, charge-transfer phase held | at least 60 | 90.611 | deg | fast_hot | 90.611 | 102.61 | met on the schematic |
| Phase margin of each OTA's common-mode feedback loop | at least 45 | 89.847 | deg | fast_hot | 89.847 | 93.808 | met on the schematic |
| Bias current after a supply ramp from all nodes at 0 V, over its intended value | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | at most 1.5 |  | dB |  |  |  | not measured |
| Dynamic range at 1.6 Vpp, from the model | at least 75 |  | dB |  |  |  | not measured (stretch) |
| Failures of the self-checking calibration bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Output-referred trim step, mean over all 64 codes (design review DR2) | at least 0.9, at most 1.1 | 0.98694 | mV | slow_cold | 0.98694 | 0.99563 | met on the schematic |
| Output-referred trim range from mid-scale to the nearer end (design review DR2) | at least 28 | 31.075 | mV | slow_cold | 31.075 | 31.354 | met on the schematic |
| Smallest step between adjacent codes under fixed-seed mismatch | at least 0.1 | 0.86262 | mV | tt sample 3 | 0.86262 | 0.95433 | met on the schematic |
| Comparator decisions through the filter that disagree with the defined polarity | at most 0 | 0 |  | slow_cold sample 1 | 0 | 0 | met on the schematic |
| Whole-filter trim step per code, (code 60 - code 4)/56, on transistors under mismatch | at least 0.9, at most 1.1 | 0.9276 | mV | slow_cold sample 3 | 0.9276 | 0.9977 | met on the schematic |
| The comparator's SR latch sits at a rail during the tones record (DR7) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator decides +-1 mV right in both swap states, read through the level shifters | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator input-referred noise, rms (DR2 budget) | at most 0.3 | 0.1394 | mV | fast_hot | 0.11803 | 0.1394 | met on the schematic |
| Overshoot of the trim DAC's V-to-I loop on a 30 mV step (its stability) | at most 0.2 | 0.087039 |  | slow_cold | 0.080175 | 0.087039 | met on the schematic |
| Non-overlap of the buffered phases at their 10 % points, 2 pF a phase | at least 50 | 87.509 | ns | slow_cold | 87.509 | 88.408 | met on the schematic |
| OTA open-loop DC gain at its operating point, in its integrator (DR10) | at least 60 | 80.17 | dB | slow_cold | 80.17 | 81.128 | met on the schematic |
| INT1 output common mode, mean over the record, from vcm | at most 100 | 22.399 | mV | fast_hot | 21.341 | 22.399 | met on the schematic |
| INT2 output common mode, mean over the record, from vcm | at most 100 | 9.2047 | mV | fast_hot | 7.3814 | 9.2047 | met on the schematic |
| INT3 output common mode, mean over the record, from vcm | at most 100 | 6.0818 | mV | slow_cold | 5.5588 | 6.0818 | met on the schematic |
| INT1 output common mode, largest excursion from vcm over the record | at most 200 | 62.364 | mV | fast_hot | 42.495 | 62.364 | met on the schematic |
| INT2 output common mode, largest excursion from vcm over the record | at most 200 | 50.05 | mV | fast_hot | 30.267 | 50.05 | met on the schematic |
| INT3 output common mode, largest excursion from vcm over the record | at most 200 | 23.341 | mV | fast_hot | 15.147 | 23.341 | met on the schematic |
| INT1 output common mode 64 periods after a supply ramp from 0 V | at most 100 | 24.349 | mV | fast_hot | 22.789 | 24.349 | met on the schematic |
| INT2 output common mode 64 periods after a supply ramp from 0 V | at most 100 | 11.372 | mV | fast_hot | 9.0564 | 11.372 | met on the schematic |
| INT3 output common mode 64 periods after a supply ramp from 0 V | at most 100 | 9.5769 | mV | fast_hot | 8.7225 | 9.5769 | met on the schematic |
| Differential output 64 periods after a supply ramp from 0 V, input held at vcm | at most 50 | 0.51287 | mV | fast_hot | 0.48739 | 0.51287 | met on the schematic |
| Comparator input offset, 3 sigma about the mean of 30 mismatch samples | at least -8, at most 8 | 6.1535 | mV | tt, 3sigma of 30 samples | -4.8982 | 6.1535 | met on the schematic |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | at least -15, at most 15 | 12.423 | mV | tt, 3sigma of 30 samples | -12.331 | 12.423 | met on the schematic |

`signoff run signoff/tus_int1.toml` (same CI run): SIGNOFF PASS. DRC 0 errors, LVS match,
area 96,899 um^2, and the overshoot of the drawn INT1's output after an input step on its extracted
netlist, 0.002 to 0.004 % at the three corners against at most 8 %. Both planted layout faults are
caught, and the planted circuit fault (the DAC's bit 5 at half weight) fails trim_step.

The whole filter on the drawn INT1, from an earlier CI run of commit 3336ff2 that was stopped after
the whole-filter benches: gain -0.167 to -0.169 dB, attenuation 34.29 dB, THD -83.3 to -87.9 dB,
but PSRR 35.1 to 36.9 dB (limit 40 dB) and a whole-filter trim step of 1.13 to 1.26 mV (row 0.9 to
1.1 mV). The cause is in the layout and is described in doc/design-notes.md.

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

From the same CI run (python/bench_times.py build/signoff/tusladder/spec): runs of each bench,
simulated clock periods of one whole-filter run, the longest run and the sum of all runs in minutes
of one core, and seconds of one core a period in the longest run. Eight runs shared the 8 cores.
CI took 2708 s in all. The offset rows at slow_cold and fast_hot, added since, take about 22
core-minutes more. The sum, 312 core-minutes, is over the 200 core-minute budget, so a machine
with 2 cores would need about 160 minutes (pending ci_budget).

| bench | runs | periods a run | longest run, min | all runs, core-min | s a period (longest run) |
|---|---|---|---|---|---|
| clkbuf | 3 | - | 0.0 | 0.1 |  |
| comp | 3 | - | 0.1 | 0.3 |  |
| comp_noise | 3 | - | 0.0 | 0.1 |  |
| comp_offset | 30 | - | 0.2 | 5.7 |  |
| dacloop | 3 | - | 0.0 | 0.1 |  |
| noise | 3 | - | 0.0 | 0.1 |  |
| offset | 30 | - | 0.2 | 5.1 |  |
| powerup | 3 | 64 | 9.1 | 26.5 | 8.5 |
| psrr | 10 | 144 | 14.7 | 134.2 | 6.1 |
| stability | 3 | - | 0.3 | 0.8 |  |
| startup | 3 | - | 0.1 | 0.3 |  |
| tones | 3 | 160 | 17.5 | 48.3 | 6.5 |
| trim | 10 | 96 | 10.1 | 87.6 | 6.3 |
| trimdac | 8 | - | 0.4 | 2.7 |  |
| all | 115 | | | 311.8 | |

## Repository

```
README.md  Makefile  .ci/run  requirements.txt
xschem/    leaf cells (.sch, .sym)            spice/   hand-written levels (integrators, top)
benches/   ngspice decks                      python/  ladder derivation, measurement, noise, trim
layout/    tus_int1 in Magic Tcl              crossings/  corner crossings (outside CI)
signoff/   configurations, locked limits, pending
tests/     pytest, planted faults             doc/     review table, design notes, crossings, plots
```
