# tusladder datasheet

tusladder is a fully differential third-order switched-capacitor lowpass channel filter for the
transmit path of a voice-band PCM codec, on IHP SG13G2. It passes 0 to 3 kHz within 0.25 dB of
Chebyshev ripple and rejects 12 kHz by at least 32 dB, from a 128 kHz two-phase clock. The filter
is a doubly terminated RC-L-C ladder built as a leapfrog of three lossless discrete integrators
with stray-insensitive branches. At start-up a successive-approximation search trims the output
offset through a 6-bit current DAC in the first OTA, reading the output with a StrongARM
comparator whose inputs it swaps between two searches.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| analog supply avdd | 3.0 | 3.3 | 3.6 | V |
| logic supply dvdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock (phi1, phi2 non-overlapping, avdd levels) | | 128 | | kHz |
| common-mode reference vcm | | 1.5 | | V |
| source resistance, each input | | 600 | | ohm |
| load, each output | | 5 | | pF |
| differential output swing for THD | | 1.6 | | Vpp |

The sign-off corners are tt (3.3 V, 27 C, vddl 1.2 V), slow_cold (ss, 3.0 V, -40 C, resistors and
capacitors wcs, vddl 1.08 V) and fast_hot (ff, 3.6 V, 85 C, bcs, vddl 1.32 V).

Limit of use: the kit rates sg13_hv gates at 3.3 V for L of at least 0.6 um (NMOS) and 0.5 um
(PMOS). In operation at avdd = 3.6 V, and through supply ramps from 0 V as slow as the 20 us of
the power-up bench, every hv device that can see the full supply sees 0.3 V beyond that rating.
Each such device keeps at least the rated length, and the 0.3 V is a limit of use of the IP, not a
margin that the kit guarantees. A faster ramp (1 us) starts the bias generator after the supply
has settled, which kicks its start-up node st above avdd by up to a junction drop for some
nanoseconds at each power-up, so MS2 and MSP in tus_bias then see more than the full supply.

## Ports

| port | level | function |
|---|---|---|
| inp, inn | avdd | differential input, common mode vcm |
| outp, outn | avdd | differential output, valid at the end of phi1 and held through phi2 |
| vcm | 1.5 V | common-mode reference from the codec |
| phi1, phi2 | avdd | two non-overlapping phases at 128 kHz; tus_clkbuf makes the complements |
| trim5..trim0 | dvdd | trim code from tus_cal; a higher code moves the output offset up |
| cal_hold | dvdd | high: the input is held at vcm |
| cmp_clk | dvdd | comparator strobe, rising mid-phi2 |
| cmp_swap | dvdd | swaps the comparator's inputs |
| cmp_out | dvdd | (V(outp) > V(outn)) xor cmp_swap, latched at each strobe |
| avdd, dvdd, vss | | 3.0-3.6 V analog supply, 1.2 V logic supply, ground |

tus_cal (rtl/tus_cal.sv) drives trim, cal_hold, cmp_clk and cmp_swap from clk, rst_n and
cmp_out. Its ports and the cycle of each step are tabled in the README (Calibration logic).

## Calibration

After reset the input is held at vcm and the integrators get 256 clock cycles to leave wherever
they powered up. Two 6-bit successive-approximation searches follow, each decision after 128
cycles of settling at its trial code, with the comparator strobed mid-phi2 while INT3 holds. The
second search swaps the comparator's inputs and inverts its decisions, so the comparator's offset
enters the two codes with opposite signs. The final code (c1 + c2 + 1) >> 1 is applied on cycle
1792, when cal_hold falls and done rises. The trim step is about 1 mV at the output and the range
about +-29 mV, against filter offsets within +-15 mV and comparator offsets within +-8 mV at
3 sigma.

## Results

Every figure below is from the CI run of commit 8f1f451 (`signoff run signoff/tusladder.toml`,
verdict SIGNOFF PASS; the run of ca0e961 read every figure the same). The last column says where each comes from: the whole filter on transistors
with the drawn and extracted INT1 (INT2, INT3 and the top level on their schematics with wire-load
estimates), a block's schematic, the real-number model, the RTL or the routed netlist. Rows under
mismatch give the worst of their fixed-seed samples (five a corner for trim and psrr); the three
3-sigma rows give mean - 3 sigma to mean + 3 sigma of 30 samples. Noise is an estimate from the kT/C of each switched capacitor and the
OTAs' .noise, because ngspice has no periodic noise analysis; a seeded transient with noise sources
at the OTAs' inputs agrees with the estimate's white OTA terms at tt within its record's spread
(doc/noise-tran.md, on the OTA before its larger sinks and sources). Rows after the specification's are the
project's own.

| quantity | limit | unit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | ≥ -0.48, ≤ 0.12 | dB | -0.1505 | -0.1513 | -0.15 | transistors, INT1 extracted |
| Attenuation at 12 kHz relative to 1 kHz | ≥ 32 | dB | 34.28 | 34.28 | 34.27 | transistors, INT1 extracted |
| THD at 1 kHz, 1.6 Vpp differential output | ≤ -60 | dB | -85.45 | -85.46 | -82.67 | transistors, INT1 extracted |
| Power from both supplies at typical | ≤ 0.9 | mW | 0.4251 |  |  | transistors, INT1 extracted |
| Integrated output noise, 0 to 3.4 kHz, rms differential | ≤ 150 | uV | 104.3 | 87.96 | 119.3 | estimate: kT/C and each phase's .noise of the block schematics |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | ≥ 40 | dB |  | 64.54 | 63.05 | transistors, INT1 extracted |
| Residual output offset after the model's search (absolute, worst case) | ≤ 3 | mV | 1.898 | 1.87 | 1.966 | model, block runs |
| Clock cycles from reset to the trimmed code | ≤ 2048 | cycles | 1792 | 1792 | 1792 | model, block runs |
| Residual output offset on transistors at the model's code (absolute) | ≤ 3 | mV |  | 0.78 | 0.958 | transistors, INT1 extracted |
| Residual output offset after trim, stretch | ≤ 1 | mV |  | 0.78 | 0.958 | transistors, INT1 extracted |
| Smallest output step between adjacent trim codes: the trim is monotonic | ≥ 0.1 | mV | 0.9372 | 0.9293 | 0.9457 | block schematic |
| Phase margin of each OTA's differential loop, in its integrator, charge-transfer phase held | ≥ 60 | deg | 90.73 | 91.05 | 90.52 | block schematic |
| Phase margin of each OTA's common-mode feedback loop | ≥ 45 | deg | 89.72 | 89.79 | 89.69 | block schematic |
| Bias current after a supply ramp from all nodes at 0 V, over its intended value | ≥ 0.9, ≤ 1.1 |  | 1 | 1 | 1 | block schematic |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | ≤ 1.5 | dB | 0.0214 | 0.0159 | 0.0273 | model against transistors (INT1 extracted) |
| Dynamic range at 1.6 Vpp, from the model (stretch) | ≥ 75 | dB | 74.69 | 76.17 | 73.52 | model, with the noise estimate |
| Failures of the self-checking calibration bench | ≤ 0 |  | 0 |  |  | RTL in the model |
| Unknown outputs after reset in Icarus | ≤ 0 |  | 0 |  |  | RTL in Icarus |
| Routing violations after the stock OpenROAD flow | ≤ 0 |  | 0 |  |  | routed netlist |
| Setup slack at the slow and fast corners | ≥ 0 | ns | 3124 |  |  | routed netlist |
| Hold slack at the slow and fast corners | ≥ 0 | ns | 0.093 |  |  | routed netlist |
| Output-referred trim step, mean over all 64 codes (design review DR2) | ≥ 0.9, ≤ 1.1 | mV | 0.9427 | 0.9388 | 0.9483 | block schematic |
| Output-referred trim range from mid-scale to the nearer end (design review DR2) | ≥ 28 | mV | 29.68 | 29.55 | 29.86 | block schematic |
| Smallest step between adjacent codes under fixed-seed mismatch | ≥ 0.1 | mV | 0.8621 | 0.8452 | 0.8772 | block schematic |
| Comparator decisions through the filter that disagree with the defined polarity (the sample's own offset) or with the model's comparator | ≤ 0 |  |  | 0 | 0 | transistors, INT1 extracted |
| Whole-filter trim step per code over the model's code +-12 (clamped to 0..63), on transistors under mismatch | ≥ 0.9, ≤ 1.1 | mV |  | 0.9726 to 1.032 | 1.004 to 1.038 | transistors, INT1 extracted |
| The tones run's INT1 is the extracted layout | ≥ 1 |  | 1 | 1 | 1 | transistors, INT1 extracted |
| The trim runs' INT1 is the extracted layout | ≥ 1 |  |  | 1 | 1 | transistors, INT1 extracted |
| Gain at 1 kHz with INT1's schematic and its wire-load estimate | ≥ -0.48, ≤ 0.12 | dB | -0.1584 |  |  | transistors, INT1 schematic |
| The comparator's SR latch sits at a rail during the tones record (DR7) | ≥ 1 |  | 1 | 1 | 1 | transistors, INT1 extracted |
| Comparator decides +-1 mV right in both swap states, read through the level shifters | ≥ 1 |  | 1 | 1 | 1 | block schematic |
| Comparator input-referred noise, rms (DR2 budget) | ≤ 0.3 | mV | 0.1135 | 0.1041 | 0.1226 | block schematic |
| Overshoot of the trim DAC's V-to-I loop on a 30 mV step (its stability) | ≤ 0.2 |  | 0.1043 | 0.1067 | 0.09954 | block schematic |
| Non-overlap of the buffered phases at their 10 % points, 2 pF a phase | ≥ 50 | ns | 88.02 | 87.51 | 88.41 | block schematic |
| OTA open-loop DC gain at its operating point, in its integrator (DR10) | ≥ 60 | dB | 83.9 | 83.57 | 84.21 | block schematic |
| INT1 output common mode, mean over the record, from vcm | ≤ 100 | mV | 1.801 | 11.36 | 15.38 | transistors, INT1 extracted |
| INT2 output common mode, mean over the record, from vcm | ≤ 100 | mV | 13.44 | 10.9 | 15.07 | transistors, INT1 extracted |
| INT3 output common mode, mean over the record, from vcm | ≤ 100 | mV | 15.23 | 11.48 | 18.07 | transistors, INT1 extracted |
| INT1 output common mode, largest excursion from vcm over the record | ≤ 200 | mV | 33.33 | 43.59 | 32.04 | transistors, INT1 extracted |
| INT2 output common mode, largest excursion from vcm over the record | ≤ 200 | mV | 38.07 | 38.36 | 36.06 | transistors, INT1 extracted |
| INT3 output common mode, largest excursion from vcm over the record | ≤ 200 | mV | 23.78 | 17.47 | 30.28 | transistors, INT1 extracted |
| INT1 output common mode 64 periods after a supply ramp from 0 V | ≤ 100 | mV | 1.733 | 11.43 | 15.31 | transistors, INT1 extracted |
| INT2 output common mode 64 periods after a supply ramp from 0 V | ≤ 100 | mV | 11.18 | 8.727 | 12.92 | transistors, INT1 extracted |
| INT3 output common mode 64 periods after a supply ramp from 0 V | ≤ 100 | mV | 11.05 | 8.252 | 13.83 | transistors, INT1 extracted |
| Differential output 64 periods after a supply ramp from 0 V, input held at vcm | ≤ 50 | mV | 0.4568 | 0.4969 | 0.3946 | transistors, INT1 extracted |
| Comparator input offset, the part that cmp_swap reverses, 3 sigma about the mean of 30 mismatch samples | ≥ -8, ≤ 8 | mV | -3.983 to +4.885 | -4.039 to +4.941 | -4.064 to +4.966 | block schematic |
| Comparator fixed offset (the part that keeps its sign with cmp_swap), 3 sigma about the mean of 30 mismatch samples | ≥ -1.2, ≤ 1.2 | mV | -0.3903 to +0.3716 | -0.7599 to +0.7412 | -0.3515 to +0.3286 | block schematic |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | ≥ -15, ≤ 15 | mV | -9.638 to +11.7 | -9.251 to +11.21 | -9.938 to +12.07 | block schematic |
| Passband ripple 0 to 3 kHz of the model under capacitor mismatch, mean + 3 sigma | ≤ 0.25 | dB | 0.2244 | 0.2244 | 0.2244 | model |

The logic and flow rows stand in the tt column: the logic benches set their own conditions, and
the flow script times the routed netlist at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners itself, with a 5 % derate, and prints the worse of the two.

## Offsets before and after trim

Each fixed-seed mismatch sample of the trim bench at slow_cold and fast_hot, on transistors with
the extracted INT1 (CI run of 8f1f451). The untrimmed offset is the settled output at mid-scale
code 32 with the input held at vcm. The comparator is measured inside the sample's own filter,
referred to the output: the part of its threshold that changes sign with cmp_swap, which the two
searches cancel, and the part that does not, which the calibration trims into the output. The
model's search on these offsets, with that corner's DAC table and comparator noise, picks the
code, and the residual is the settled output of the same sample's transistors at that code.

| sample | before trim, mV | comparator, changes sign, mV | comparator, same sign, mV | code | after trim, mV | step over code +-12, mV |
|---|---|---|---|---|---|---|
| fast_hot sample 1 | -8.376 | +1.000 | +0.125 | 41 | +0.958 | 1.0377 |
| fast_hot sample 2 | -5.414 | -3.875 | +0.000 | 37 | -0.363 | 1.0223 |
| fast_hot sample 3 | +1.075 | -1.375 | -0.250 | 31 | +0.144 | 1.0037 |
| fast_hot sample 4 | -2.862 | +2.125 | +0.250 | 35 | +0.159 | 1.0134 |
| fast_hot sample 5 | -2.483 | +0.125 | +0.250 | 34 | -0.467 | 1.0073 |
| slow_cold sample 1 | -7.808 | +1.000 | +0.125 | 40 | +0.478 | 1.0325 |
| slow_cold sample 2 | -4.394 | -3.750 | +0.125 | 36 | -0.442 | 1.0085 |
| slow_cold sample 3 | +1.054 | -1.250 | -0.375 | 30 | -0.780 | 0.9726 |
| slow_cold sample 4 | -2.323 | +2.000 | +0.375 | 35 | +0.623 | 0.9876 |
| slow_cold sample 5 | -1.806 | +0.500 | +0.125 | 34 | +0.156 | 0.9808 |

The ten samples end within 0.958 mV of zero (fast_hot sample 1), inside the 3 mV limit and the
1 mV stretch (ten samples, five a corner: not a 3-sigma figure). The comparator's part that keeps
its sign is at most 0.375 mV here, with the swap switches of review R15.

## Calibration logic

tus_cal synthesises to 205 cells of sg13g2_stdcell (32 flip-flops, two of them the reset
synchroniser), 3,220 um^2, placed in a 150 um x 150 um die by
the stock OpenROAD flow (`make flow`, the flow bench of the CI run): no routing violation, setup
slack 3,124 ns and hold slack 0.093 ns at the worse of the slow and fast corners with a 5 %
derate. Its search needs 1792 clock cycles from reset release to the final code (search bench,
every corner), against 2048.

## Area

tus_int1 is drawn: 397 um x 361 um, 143,398 um^2 (`signoff run signoff/tus_int1.toml`, DRC clean,
LVS match). INT2, INT3, the bias, clock buffers, DAC, comparator and level shifters are not drawn,
so the area of the whole IP is not given.

## Plots

Made by python/plots.py (`make plots`) from the values of the CI run of 8f1f451 and from the model.

![Response of the model with the transistor points at 1 kHz and 12 kHz](response.png)

The model's gain over 0 to 32 kHz and over the passband, with the whole filter's gain at 1 kHz
and 12 kHz on transistors at each corner (the three corners' points lie within 0.01 dB of each
other). The dashed line is 32 dB under the 1 kHz gain.

![One search of the model](search.png)

The model's search for a filter offset of +9.6 mV and a comparator offset of +6.0 mV with an
ideal 1 mV DAC: the first search ends on 16, the swapped one on 28, and the final code 22 leaves
-0.4 mV.

![tus_int1 layout](tus_int1_layout.png)

The drawn INT1: the OTA, its CMFB and switches in transistor rows above the common-centroid
cap_cmim array with its ring of dummies.
