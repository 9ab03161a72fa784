# tusladder

tusladder is a fully differential third-order switched-capacitor lowpass channel filter for the
transmit path of a voice-band PCM codec, on IHP SG13G2: sg13_hv MOS and cap_cmim on a 3.0-3.6 V
analog supply, with calibration logic at 1.2 V on sg13g2_stdcell, from -40 to 85 C. It passes 0 to
3 kHz within 0.25 dB of Chebyshev ripple and rejects 12 kHz by at least 32 dB from a 128 kHz
two-phase clock. A 6-bit current DAC in the first OTA trims the output offset at start-up. The
filter is a doubly terminated RC-L-C ladder simulated as a leapfrog of three lossless discrete
integrators, every branch stray-insensitive.

The whole circuit runs at transistor level, with a bench for every row. The first integrator,
tus_int1, is drawn (layout/tus_int1.tcl, Magic), signed off on its own (DRC clean, LVS match, its
step response on the extracted netlist), and every whole-filter bench runs its extracted netlist;
the other levels run their schematics with wire-load estimates. The start-up calibration,
tus_cal, is SystemVerilog (rtl/tus_cal.sv) and goes through the kit's stock OpenROAD flow on
sg13g2_stdcell (flow/). A real-number SystemVerilog model of the filter (model/tus_model.sv) runs
tus_cal's search at each corner with the trim step and comparator noise of that corner's block
simulations, and the code it picks is applied to the transistors of mismatch samples. The
datasheet is doc/datasheet.md. signoff/pending lists every open item with its reason.

## Block diagram

```
            600 ohm/side                                                     to ADC
 inp/inn --R_s--+-[hold mux]--> INT1 --v1--> INT2 --i2--> INT3 --v3--+--> outp/outn
 vcm -----------+  (cal_hold)   ^  ^          |  ^          |  ^     |    5 pF/side
                                |  +----------+  +----------+  |     +--> COMP (StrongARM + SR,
                                |   -i2 into INT1, v1-v3 into INT2,    |          input swap)
                                |   i2 into INT3; INT1 damped now,     |     cmp_out --> LS down --> tus_cal
                          TRIM DAC (6 b)  INT3 damped a period late    |
                          into OTA1's folding nodes                    |
 tus_cal (1.2 V): trim5..0, cal_hold, cmp_clk, cmp_swap --> LS up -----+
 BIAS (constant gm + start-up) --> OTA1..3, DAC;   CLKBUF: phi1/phi2 --> phases and complements
```

INT1 and INT3 transfer charge in phi1 and INT2 in phi2. The output is valid at the end of phi1 and
held through phi2, when the comparator strobes. A higher trim code moves the output offset up, and
cmp_out = (V(outp) > V(outn)) xor cmp_swap.

## Results

Figures from the CI run of commit ca0e961 (`.ci/run` on a fresh clone, empty HOME, 8 cores, 28
minutes, 179 core-minutes; every figure as in the run of 8f1f451): `signoff run
signoff/tusladder.toml` at tt, slow_cold and fast_hot,
verdict SIGNOFF PASS, and `signoff run signoff/tus_int1.toml`, SIGNOFF PASS. Every row of the
specification is met at every corner. Every whole-filter row (tones, psrr, trim, powerup and the
model bench's 12 kHz record) runs the drawn INT1's extracted netlist (rows int1_drawn and
int1_drawn_trim hold it), its parallel capacitor units and MOS fingers merged into one instance
each, with INT2, INT3 and the top level on their schematics with wire-load estimates; the block
rows run the blocks' schematics. signoff's report says "met on the schematic" for every analog
row, because the other cells have no layout; the table below says "met". The search, ripple and
dynamic-range rows come from the real-number model with that corner's block figures, the logic
rows from the RTL in Icarus, and the flow rows from the routed netlist. psrr, trim and the mismatch
rows run under fixed-seed samples. The gain with INT1's schematic and its wire-load estimate stays
as its own row at tt. The rows after the specification's are the project's own. One stretch row is
missed and listed in signoff/pending: dynamic range at tt and fast_hot (74.69 and 73.52 dB from
the noise estimates of 104.3 and 119.3 uV against 75 dB).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | at least -0.48, at most 0.12 | -0.15 | dB | fast_hot | -0.1513 | -0.15 | met |
| Attenuation at 12 kHz relative to 1 kHz | at least 32 | 34.27 | dB | fast_hot | 34.27 | 34.278 | met |
| THD at 1 kHz, 1.6 Vpp differential output | at most -60 | -82.67 | dB | fast_hot | -85.46 | -82.67 | met |
| Power from both supplies at typical | at most 0.9 | 0.42512 | mW | tt | 0.42512 | 0.42512 | met |
| Integrated output noise, 0 to 3.4 kHz, rms differential | at most 150 | 119.34 | uV | fast_hot | 87.96 | 119.34 | met |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | at least 40 | 63.05 | dB | fast_hot sample 1 | 63.05 | 66.01 | met |
| Residual output offset after the model's search (absolute, worst case) | at most 3 | 1.9663 | mV | fast_hot | 1.8702 | 1.9663 | met |
| Clock cycles from reset to the trimmed code | at most 2048 | 1792 | cycles | tt | 1792 | 1792 | met |
| Residual output offset on transistors at the model's code (absolute) | at most 3 | 0.958 | mV | fast_hot sample 1 | 0.144 | 0.958 | met |
| Residual output offset after trim, stretch | at most 1 | 0.958 | mV | fast_hot sample 1 | 0.144 | 0.958 | met (stretch) |
| Smallest output step between adjacent trim codes: the trim is monotonic | at least 0.1 | 0.92927 | mV | slow_cold | 0.92927 | 0.9457 | met |
| Phase margin of each OTA's differential loop, in its integrator, charge-transfer phase held | at least 60 | 90.521 | deg | fast_hot | 90.521 | 102.19 | met |
| Phase margin of each OTA's common-mode feedback loop | at least 45 | 89.685 | deg | fast_hot | 89.685 | 93.637 | met |
| Bias current after a supply ramp from all nodes at 0 V, over its intended value | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | at most 1.5 | 0.0273 | dB | fast_hot | 0.0159 | 0.0273 | met |
| Dynamic range at 1.6 Vpp, from the model | at least 75 | 73.52 | dB | fast_hot | 73.52 | 76.17 | missed (stretch) |
| Failures of the self-checking calibration bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow and fast corners | at least 0 | 3123.7 | ns | tt | 3123.7 | 3123.7 | met |
| Hold slack at the slow and fast corners | at least 0 | 0.093 | ns | tt | 0.093 | 0.093 | met |
| Output-referred trim step, mean over all 64 codes (design review DR2) | at least 0.9, at most 1.1 | 0.93881 | mV | slow_cold | 0.93881 | 0.94829 | met |
| Output-referred trim range from mid-scale to the nearer end (design review DR2) | at least 28 | 29.551 | mV | slow_cold | 29.551 | 29.864 | met |
| Smallest step between adjacent codes under fixed-seed mismatch | at least 0.1 | 0.84516 | mV | slow_cold sample 5 | 0.84516 | 0.94285 | met |
| Comparator decisions through the filter that disagree with the defined polarity (the sample's own offset) or with the model's comparator | at most 0 | 0 |  | slow_cold sample 1 | 0 | 0 | met |
| Whole-filter trim step per code over the model's code +-12 (clamped to 0..63), on transistors under mismatch | at least 0.9, at most 1.1 | 1.0377 | mV | fast_hot sample 1 | 0.9726 | 1.0377 | met |
| The tones run's INT1 is the extracted layout | at least 1 | 1 |  | tt | 1 | 1 | met |
| The trim runs' INT1 is the extracted layout | at least 1 | 1 |  | slow_cold sample 1 | 1 | 1 | met |
| Gain at 1 kHz with INT1's schematic and its wire-load estimate | at least -0.48, at most 0.12 | -0.1584 | dB | tt | -0.1584 | -0.1584 | met |
| The comparator's SR latch sits at a rail during the tones record (DR7) | at least 1 | 1 |  | tt | 1 | 1 | met |
| Comparator decides +-1 mV right in both swap states, read through the level shifters | at least 1 | 1 |  | tt | 1 | 1 | met |
| Comparator input-referred noise, rms (DR2 budget) | at most 0.3 | 0.12256 | mV | fast_hot | 0.10412 | 0.12256 | met |
| Overshoot of the trim DAC's V-to-I loop on a 30 mV step (its stability) | at most 0.2 | 0.10674 |  | slow_cold | 0.099543 | 0.10674 | met |
| Non-overlap of the buffered phases at their 10 % points, 2 pF a phase | at least 50 | 87.509 | ns | slow_cold | 87.509 | 88.408 | met |
| OTA open-loop DC gain at its operating point, in its integrator (DR10) | at least 60 | 83.574 | dB | slow_cold | 83.574 | 84.571 | met |
| INT1 output common mode, mean over the record, from vcm | at most 100 | 15.376 | mV | fast_hot | 1.8009 | 15.376 | met |
| INT2 output common mode, mean over the record, from vcm | at most 100 | 15.073 | mV | fast_hot | 10.898 | 15.073 | met |
| INT3 output common mode, mean over the record, from vcm | at most 100 | 18.074 | mV | fast_hot | 11.479 | 18.074 | met |
| INT1 output common mode, largest excursion from vcm over the record | at most 200 | 43.595 | mV | slow_cold | 32.043 | 43.595 | met |
| INT2 output common mode, largest excursion from vcm over the record | at most 200 | 38.364 | mV | slow_cold | 36.059 | 38.364 | met |
| INT3 output common mode, largest excursion from vcm over the record | at most 200 | 30.281 | mV | fast_hot | 17.467 | 30.281 | met |
| INT1 output common mode 64 periods after a supply ramp from 0 V | at most 100 | 15.308 | mV | fast_hot | 1.7334 | 15.308 | met |
| INT2 output common mode 64 periods after a supply ramp from 0 V | at most 100 | 12.915 | mV | fast_hot | 8.7266 | 12.915 | met |
| INT3 output common mode 64 periods after a supply ramp from 0 V | at most 100 | 13.829 | mV | fast_hot | 8.2521 | 13.829 | met |
| Differential output 64 periods after a supply ramp from 0 V, input held at vcm | at most 50 | 0.49685 | mV | slow_cold | 0.39455 | 0.49685 | met |
| Comparator input offset, the part that cmp_swap reverses, 3 sigma about the mean of 30 mismatch samples | at least -8, at most 8 | 4.9665 | mV | fast_hot, 3sigma of 30 samples | -4.0644 | 4.9665 | met |
| Comparator fixed offset (the part that keeps its sign with cmp_swap), 3 sigma about the mean of 30 mismatch samples | at least -1.2, at most 1.2 | -0.75994 | mV | slow_cold, 3sigma of 30 samples | -0.75994 | 0.74119 | met |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | at least -15, at most 15 | 12.068 | mV | fast_hot, 3sigma of 30 samples | -9.938 | 12.068 | met |
| Passband ripple 0 to 3 kHz of the model under capacitor mismatch, mean + 3 sigma | at most 0.25 | 0.2244 | dB | tt | 0.2244 | 0.2244 | met |

`signoff run signoff/tus_int1.toml` (same CI run): SIGNOFF PASS. DRC 0 errors, LVS match, area
143,398 um^2 (397 um x 361 um), and on the extracted netlist at the three corners: no overshoot of
INT1's output after an input step (at most 8 %), a hold-phase glitch of at most 0.65 mV, recovery
to 0.1 mV within 0.37 us of each hold-phase edge (at most 1 us), and swings of OTA1's bias and
CMFB nets of 1.9 to 27 mV a period, each within its row (review R13). Its three planted faults are
caught: sparse substrate ties fail DRC, twice (signoff's deck and the project's own rule
measurement), and a cascode gate routed beside phi1 without its shield fails int1_swing_vcp. The
four planted faults of signoff/tusladder.toml are caught: the DAC's bit 5 at half weight fails
trim_step, its bit 3 at double weight fails offset_search (the model's search on that DAC's own
block simulation), the second search's decision left uninverted fails logic_bench, and cmp_swap
left out of tus_cal's reset fails logic_reset.

With the trim code that the model's search picks, the ten mismatch samples on transistors go from
-8.4 to +1.1 mV of output offset at mid-scale to at most 0.958 mV (fast_hot sample 1); the
datasheet (doc/datasheet.md) lists each sample.

## Commands

Set-up, on a Debian machine with the kit under PDK_ROOT=/opt/pdk and ngspice, xschem, Magic,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME, /opt/orfs/flow by
default) and signoff on PATH:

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
doc/crossings.md), `make psrr-floor` (the PSRR measurement's no-ripple floor, doc/psrr-floor.md),
`make flow` (tus_cal through the OpenROAD flow into build/flow), `make reset-gates` (the reset test
on the routed netlist) and `make plots` (the datasheet's plots from a signoff run's values).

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
| tus_cal | SystemVerilog | calibration search (rtl/tus_cal.sv), sg13g2_stdcell at 1.2 V through the stock OpenROAD flow (flow/) |

![tus_int1 layout](doc/tus_int1_layout.png)

tus_int1 is 397 um x 361 um: the OTA with its input pair in common centroid, its CMFB and
switches in transistor rows, and the 402-unit cap_cmim array in common centroid with a ring of
dummies, the branch capacitors in its four middle rows. Below each row runs a channel of Metal3
tracks, the quiet nets in groups between vss tracks (virtual grounds; right plates, each with
empty tracks beside it; CMFB and bias nets, each bias gate with a cap_cmim to its rail in the
ring row), so that supply ripple reaches gp and gn alike and
each right plate carries as little wire as it can: every fF there adds to the offset gain
(doc/design-notes.md). `signoff run signoff/tus_int1.toml` holds it to zero DRC errors, an LVS
match, the overshoot of its output after an input step on the extracted netlist, and the
hold-phase glitch, its recovery and the swing of each bias net (review R13). The whole
filter simulates that extraction with its parallel MIM units merged (`make extracted`).

## Calibration logic

tus_cal runs once after reset. It holds the filter's input at vcm, waits 256 clock cycles for the
integrators to leave wherever they powered up, and then runs two 6-bit successive-approximation
searches of 6 decisions each. Every decision follows 128 cycles of settling at its trial code. The
second search swaps the comparator's inputs and inverts the decision, so the comparator's offset
enters the two codes with opposite signs, and the final code (c1 + c2 + 1) >> 1 cancels it. The
final code is applied on cycle 1792, cal_hold falls and done rises; the output has settled on the
code well before cycle 2048.

| port | direction | function |
|---|---|---|
| clk | in | 128 kHz at 1.2 V levels, rising a quarter period after phi1 rises |
| rst_n | in | reset, active low: asserted at once, released through a two-stage synchroniser; its release starts the calibration |
| cmp_out | in | the comparator's decision through tus_lsdn: (V(outp) > V(outn)) xor cmp_swap |
| trim[5:0] | out | trim code to tus_filter's trim5..trim0: 32 from reset, the trial codes, then the final code |
| cal_hold | out | high from reset until the final code: the input is held at vcm |
| cmp_clk | out | comparator strobe, one clk period high, launched on clk's falling edge (mid-phi2, while INT3 holds) |
| cmp_swap | out | high through the second search |
| done | out | high from the final code on |

| clk rising edge after reset release | event |
|---|---|
| 0 | trim 32, cal_hold high, cmp_swap low |
| 256 | power-up wait ends, first search at trial code 32 |
| 256 + 128 k, k = 1 to 6 | decision k of the first search; the strobe rose at the falling edge half a cycle before |
| 1024 | c1 is known; trim 32 and cmp_swap high for the second search |
| 1024 + 128 k, k = 1 to 6 | decision k of the second search |
| 1792 | trim (c1 + c2 + 1) >> 1, cal_hold low, done high |

cmp_out is read on the rising edge after each strobe, half a clock period after the comparator
decided, so it needs no synchroniser. A decision moves the trim code mid-phi1.

## Bench time table

From the CI run of 8b3cb5c (python/bench_times.py build/signoff/tusladder/spec): runs of each
bench, simulated clock periods of one whole-filter run, the longest run and the sum of all runs in
minutes of one core, and seconds of one core a period in the longest run. Eight runs shared the 8
cores. CI took 1973 s and 210.9 minutes of CPU time (`time .ci/run`: user 209.1, system 1.8),
over the 200 of the budget (pending ci_budget). The runs of ca0e961 and 8f1f451, with the same
benches and figures, took 179.0 and 181.4 on a faster machine. On the machine of 8b3cb5c the
powerup run at tt, alone, took 3.6 minutes of CPU as in that CI run, where the longest powerup run
of ca0e961 took 3.3, so the machine and not the load set the figure. A machine with 2 cores would
need about 105 minutes at best. The run of 321b369 took 205.0, that of 7690679 470. The whole-filter
records run benches/filter_steps.inc (gear, reltol 1e-4, trtol 50, a 400 ns step cap and
breakpoints after each phase and strobe edge; review R17). The trim bench runs
an 18-period record at mid-scale, three transients of comparator strobes (a fourth only where a
threshold lies beyond +-8 mV), and one transient of the model's code (18 periods) followed by the
codes 12 either side as 16-period steps, so its seconds a period include the strobes; the model
bench runs a 36-period transistor record beside the model's own runs. The whole filter on the
drawn INT1 runs at about 1.25 times the time a period of INT1's schematic (tones_schematic against
tones below).

| bench | runs | periods a run | longest run, min | all runs, core-min | s a period (longest run) |
|---|---|---|---|---|---|
| clkbuf | 3 | - | 0.0 | 0.1 |  |
| comp | 3 | - | 0.1 | 0.2 |  |
| comp_noise | 3 | - | 0.0 | 0.1 |  |
| comp_offset | 90 | - | 0.2 | 12.6 |  |
| dacloop | 3 | - | 0.0 | 0.1 |  |
| flow | 1 | - | 1.4 | 1.4 |  |
| logic | 1 | - | 0.3 | 0.3 |  |
| model | 3 | 36 | 3.3 | 9.5 | 5.6 |
| noise | 3 | - | 0.2 | 0.5 |  |
| offset | 90 | - | 0.0 | 2.0 |  |
| powerup | 3 | 64 | 3.9 | 11.3 | 3.6 |
| psrr | 10 | 84 | 5.6 | 48.4 | 4.0 |
| search | 3 | - | 1.4 | 3.9 |  |
| stability | 3 | - | 0.4 | 1.1 |  |
| startup | 3 | - | 0.1 | 0.3 |  |
| tones | 3 | 160 | 10.6 | 27.9 | 4.0 |
| tones_schematic | 1 | 160 | 7.4 | 7.4 | 2.8 |
| trim | 10 | 68 | 7.2 | 67.3 | 6.4 |
| trimdac | 18 | - | 0.4 | 6.6 |  |
| all | 254 | | | 201.0 | |

## Repository

```
README.md  Makefile  .ci/run  requirements.txt
xschem/    leaf cells (.sch, .sym)            spice/   hand-written levels (integrators, top)
benches/   ngspice decks                      python/  ladder derivation, measurement, noise, trim,
                                                       search, model bench, model driver, plots
rtl/       tus_cal.sv                         model/   tus_model.sv (real-number) and its driver top
tb/        logic bench, reset test            flow/    OpenROAD flow of tus_cal (config, SDC, script)
layout/    tus_int1 in Magic Tcl              crossings/  corner crossings (outside CI)
signoff/   configurations, locked limits, pending
tests/     pytest, planted faults             doc/     datasheet, review table, design notes,
                                                       crossings, plots
```
