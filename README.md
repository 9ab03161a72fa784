# tusladder

A fully differential third-order switched-capacitor lowpass channel filter for the transmit path
of a voice-band PCM codec, on IHP SG13G2 (sg13_hv MOS and cap_cmim on a 3.0-3.6 V analog supply;
calibration logic at 1.2 V on sg13g2_stdcell), -40 to 85 C. It passes 0 to 3 kHz within 0.25 dB
Chebyshev ripple and rejects 12 kHz by at least 32 dB, from a 128 kHz two-phase clock, and trims
its own output offset at start-up with a 6-bit current DAC in its first OTA. The filter is a
doubly terminated RC-L-C ladder simulated as a leapfrog of three lossless discrete integrators,
every branch stray-insensitive. The specification (binding) and the architecture are kept beside
the project; the locked limits are signoff/tusladder.limits.toml.

The whole circuit runs at transistor level on the schematic, with a bench for every transistor row.
The first integrator, tus_int1, is drawn in Magic Tcl (layout/tus_int1.tcl, built by `make`) and
signed off in signoff/tus_int1.toml: DRC clean, LVS match, and the overshoot of its output on the
extracted netlist (0.008 % at tt, 4.3 % at slow_cold, 0.010 % at fast_hot, limit 8 %, from
`signoff run signoff/tus_int1.toml` on the layout branch). The whole-filter benches still run INT1's
schematic with its wire-load estimate; the real-number model, the calibration logic and its flow
follow (signoff/pending lists every part not built yet).

![tus_int1 layout](doc/tus_int1_layout.png)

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

The capacitor counts changed since this table was made (0.22 dB nominal ripple, python/ladder.py:
-0.157 dB at 1 kHz, 34.28 dB at 12 kHz, 0.2205 dB ripple, 0.225 dB at 3 sigma of capacitor mismatch),
the global shunt was removed and wire loads were added; CI has not been run on those changes yet, so
the table below is the previous landing's. Single runs after the changes, at tt: gain -0.1595 dB,
attenuation 34.287 dB, THD -87.85 dB, power 0.427 mW (tones); at slow_cold: -0.1596 dB, 34.287 dB,
-85.19 dB.

Figures from the CI run of commit 7122088 (`.ci/run` on a fresh clone, empty HOME, 8 cores): `signoff run
signoff/tusladder.toml`, every binding row at tt, slow_cold and fast_hot, on the schematic (nothing is drawn
yet), psrr and trim under 5 fixed-seed mismatch samples at slow_cold and fast_hot. Verdict: SIGNOFF OPEN;
every row not measured stands on signoff/pending (the model, tus_cal and its flow are not built yet).
Later commits of this landing changed documents only. The last rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | at least -0.48, at most 0.12 | -0.1871 | dB | slow_cold | -0.1871 | -0.1858 | met on the schematic |
| Attenuation at 12 kHz relative to 1 kHz | at least 32 | 34.803 | dB | fast_hot | 34.803 | 34.805 | met on the schematic |
| THD at 1 kHz, 1.6 Vpp differential output | at most -60 | -79.53 | dB | fast_hot | -80.62 | -79.53 | met on the schematic |
| Power from both supplies at typical | at most 0.9 | 0.43775 | mW | tt | 0.43775 | 0.43775 | met on the schematic |
| Integrated output noise, 0 to 3.4 kHz, rms differential | at most 150 | 120.54 | uV | fast_hot | 92.35 | 120.54 | met on the schematic |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | at least 40 | 61.55 | dB | fast_hot sample 4 | 61.55 | 63.3 | met on the schematic |
| Residual output offset after the model's search (absolute, worst case) | at most 3 |  | mV |  |  |  | not measured |
| Clock cycles from reset to the trimmed code | at most 2048 |  | cycles |  |  |  | not measured |
| Residual output offset on transistors at the model's code (absolute) | at most 3 |  | mV |  |  |  | not measured |
| Residual output offset after trim, stretch | at most 1 |  | mV |  |  |  | not measured (stretch) |
| Smallest output step between adjacent trim codes: the trim is monotonic | at least 0.1 | 0.99718 | mV | slow_cold | 0.99718 | 1.0071 | met on the schematic |
| Phase margin of each OTA's differential loop, in its integrator, charge-transfer phase held | at least 60 | 90.725 | deg | fast_hot | 90.725 | 102.57 | met on the schematic |
| Phase margin of each OTA's common-mode feedback loop | at least 45 | 89.913 | deg | tt | 89.913 | 93.947 | met on the schematic |
| Bias current after a supply ramp from all nodes at 0 V, over its intended value | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | at most 1.5 |  | dB |  |  |  | not measured |
| Dynamic range at 1.6 Vpp, from the model | at least 75 |  | dB |  |  |  | not measured (stretch) |
| Failures of the self-checking calibration bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Output-referred trim step, mean over all 64 codes (design review DR2) | at least 0.9, at most 1.1 | 1.0077 | mV | fast_hot | 0.99827 | 1.0077 | met on the schematic |
| Output-referred trim range from mid-scale to the nearer end (design review DR2) | at least 28 | 31.446 | mV | slow_cold | 31.446 | 31.743 | met on the schematic |
| Smallest step between adjacent codes under fixed-seed mismatch | at least 0.1 | 0.85473 | mV | tt sample 1 | 0.85473 | 0.98943 | met on the schematic |
| Comparator decisions through the filter that disagree with the defined polarity | at most 0 | 0 |  | slow_cold sample 1 | 0 | 0 | met on the schematic |
| The comparator's SR latch sits at a rail during the tones record (DR7) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator decides +-1 mV right in both swap states, read through the level shifters | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator input-referred noise, rms (DR2 budget) | at most 0.3 | 0.18155 | mV | fast_hot | 0.14996 | 0.18155 | met |
| Overshoot of the trim DAC's V-to-I loop on a 30 mV step (its stability) | at most 0.2 | 0.086039 |  | slow_cold | 0.079208 | 0.086039 | met on the schematic |
| Non-overlap of the buffered phases at their 10 % points, 2 pF a phase | at least 50 | 87.509 | ns | slow_cold | 87.509 | 88.408 | met on the schematic |
| OTA open-loop DC gain at its operating point, in its integrator (DR10) | at least 60 | 80.644 | dB | slow_cold | 80.644 | 81.127 | met on the schematic |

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

The same CI run: runs of each bench (corners and samples), simulated clock periods of the whole filter
in one run, the longest run and the sum of all runs in minutes of one core, and seconds of one core per
simulated clock period (tones at tt; psrr and trim, which run at slow_cold and fast_hot only, their slowest
run). Eight runs share the 8 cores; CI took 2296 s in all (38 minutes), of which `signoff run` 2289 s.
Whole-filter decks start on their steady state (python/ladder.py --ic, --offset-ic) so that they settle
32 (tones) or 64 (psrr) periods, or 40 (trim), before the measurement (DR6).

| bench | runs | periods a run | longest run, min | all runs, core-min | s a period |
|---|---|---|---|---|---|
| clkbuf | 3 | - | 0.0 | 0.1 |  |
| comp | 3 | - | 2.8 | 8.0 |  |
| comp_noise | 3 | - | 0.0 | 0.0 |  |
| dacloop | 3 | - | 0.1 | 0.1 |  |
| noise | 3 | - | 0.0 | 0.1 |  |
| psrr | 10 | 192 | 16.5 | 153.9 | 5.1 (worst run) |
| stability | 3 | - | 0.1 | 0.2 |  |
| startup | 3 | - | 0.1 | 0.3 |  |
| tones | 3 | 160 | 16.1 | 46.0 | 5.7 |
| trim | 10 | 96 | 8.7 | 81.2 | 5.4 (worst run) |
| trimdac | 8 | - | 1.0 | 6.4 |  |

## Layout of the repository

```
README.md  Makefile  .ci/run  requirements.txt
xschem/    leaf cells (.sch, .sym)            spice/   hand-written levels (integrators, top)
benches/   ngspice decks                      python/  ladder derivation, measurement, noise, trim
signoff/   configuration, locked limits, pending
tests/     pytest                             doc/    review table, design notes
```
