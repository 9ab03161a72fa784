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
(PMOS). At avdd = 3.6 V every hv device that can see the full supply sees 0.3 V beyond that
rating. Each such device keeps at least the rated length, and the 0.3 V is a limit of use of the
IP, not a margin that the kit guarantees.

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

Every figure below is from the CI run of commit 321b369 (`signoff run signoff/tusladder.toml`,
verdict SIGNOFF OPEN: filter_offset_3sigma misses its +-15 mV, below and in signoff/pending). The last column says where each comes from: the whole filter on transistors
with the drawn and extracted INT1 (INT2, INT3 and the top level on their schematics with wire-load
estimates), a block's schematic, the real-number model, the RTL or the routed netlist. Rows under
mismatch give the worst of their fixed-seed samples (five a corner for trim, ten for psrr); the three
3-sigma rows give mean - 3 sigma to mean + 3 sigma of 30 samples. Noise is an estimate from the kT/C of each switched capacitor and the
OTAs' .noise, because ngspice has no periodic noise analysis; a seeded transient with noise sources
at the OTAs' inputs agrees with the estimate's white OTA terms at tt within its record's spread
(doc/noise-tran.md). Rows after the specification's are the
project's own.

| quantity | limit | unit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | ≥ -0.48, ≤ 0.12 | dB | -0.1515 | -0.1523 | -0.1511 | transistors, INT1 extracted |
| Attenuation at 12 kHz relative to 1 kHz | ≥ 32 | dB | 34.28 | 34.28 | 34.27 | transistors, INT1 extracted |
| THD at 1 kHz, 1.6 Vpp differential output | ≤ -60 | dB | -83.95 | -84.95 | -81.43 | transistors, INT1 extracted |
| Power from both supplies at typical | ≤ 0.9 | mW | 0.4321 |  |  | transistors, INT1 extracted |
| Integrated output noise, 0 to 3.4 kHz, rms differential | ≤ 150 | uV | 108.9 | 92.02 | 124.2 | estimate: kT/C and each phase's .noise of the block schematics |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | ≥ 40 | dB |  | 63.91 | 62.52 | transistors, INT1 extracted |
| Residual output offset after the model's search (absolute, worst case) | ≤ 3 | mV | 1.898 | 1.871 | 1.966 | model, block runs |
| Clock cycles from reset to the trimmed code | ≤ 2048 | cycles | 1792 | 1792 | 1792 | model, block runs |
| Residual output offset on transistors at the model's code (absolute) | ≤ 3 | mV |  | 1.461 | 0.905 | transistors, INT1 extracted |
| Residual output offset after trim, stretch | ≤ 1 | mV |  | 1.461 | 0.905 | transistors, INT1 extracted |
| Smallest output step between adjacent trim codes: the trim is monotonic | ≥ 0.1 | mV | 0.9369 | 0.9385 | 0.9453 | block schematic |
| Phase margin of each OTA's differential loop, in its integrator, charge-transfer phase held | ≥ 60 | deg | 90.82 | 91.16 | 90.61 | block schematic |
| Phase margin of each OTA's common-mode feedback loop | ≥ 45 | deg | 89.88 | 89.96 | 89.84 | block schematic |
| Bias current after a supply ramp from all nodes at 0 V, over its intended value | ≥ 0.9, ≤ 1.1 |  | 1 | 1 | 1 | block schematic |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | ≤ 1.5 | dB | 0.0222 | 0.0153 | 0.0305 | model against transistors (INT1 extracted) |
| Dynamic range at 1.6 Vpp, from the model (stretch) | ≥ 75 | dB | 74.31 | 75.77 | 73.17 | model, with the noise estimate |
| Failures of the self-checking calibration bench | ≤ 0 |  | 0 |  |  | RTL in the model |
| Unknown outputs after reset in Icarus | ≤ 0 |  | 0 |  |  | RTL in Icarus |
| Routing violations after the stock OpenROAD flow | ≤ 0 |  | 0 |  |  | routed netlist |
| Setup slack at the slow and fast corners | ≥ 0 | ns | 3124 |  |  | routed netlist |
| Hold slack at the slow and fast corners | ≥ 0 | ns | 0.093 |  |  | routed netlist |
| Output-referred trim step, mean over all 64 codes (design review DR2) | ≥ 0.9, ≤ 1.1 | mV | 0.9427 | 0.9399 | 0.9483 | block schematic |
| Output-referred trim range from mid-scale to the nearer end (design review DR2) | ≥ 28 | mV | 29.68 | 29.6 | 29.86 | block schematic |
| Smallest step between adjacent codes under fixed-seed mismatch | ≥ 0.1 | mV | 0.8622 | 0.8452 | 0.8773 | block schematic |
| Comparator decisions through the filter that disagree with the defined polarity (the sample's own offset) or with the model's comparator | ≤ 0 |  |  | 0 | 0 | transistors, INT1 extracted |
| Whole-filter trim step per code over the model's code +-12 (clamped to 0..63), on transistors under mismatch | ≥ 0.9, ≤ 1.1 | mV |  | 0.9558 to 1.032 | 0.99 to 1.034 | transistors, INT1 extracted |
| The tones run's INT1 is the extracted layout | ≥ 1 |  | 1 | 1 | 1 | transistors, INT1 extracted |
| The trim runs' INT1 is the extracted layout | ≥ 1 |  |  | 1 | 1 | transistors, INT1 extracted |
| Gain at 1 kHz with INT1's schematic and its wire-load estimate | ≥ -0.48, ≤ 0.12 | dB | -0.1595 |  |  | transistors, INT1 schematic |
| The comparator's SR latch sits at a rail during the tones record (DR7) | ≥ 1 |  | 1 | 1 | 1 | transistors, INT1 extracted |
| Comparator decides +-1 mV right in both swap states, read through the level shifters | ≥ 1 |  | 1 | 1 | 1 | block schematic |
| Comparator input-referred noise, rms (DR2 budget) | ≤ 0.3 | mV | 0.1135 | 0.1041 | 0.1226 | block schematic |
| Overshoot of the trim DAC's V-to-I loop on a 30 mV step (its stability) | ≤ 0.2 |  | 0.1043 | 0.1067 | 0.09954 | block schematic |
| Non-overlap of the buffered phases at their 10 % points, 2 pF a phase | ≥ 50 | ns | 88.02 | 87.51 | 88.41 | block schematic |
| OTA open-loop DC gain at its operating point, in its integrator (DR10) | ≥ 60 | dB | 80.52 | 80.19 | 80.85 | block schematic |
| INT1 output common mode, mean over the record, from vcm | ≤ 100 | mV | 50.94 | 52.67 | 50.52 | transistors, INT1 extracted |
| INT2 output common mode, mean over the record, from vcm | ≤ 100 | mV | 7.011 | 6.69 | 9.011 | transistors, INT1 extracted |
| INT3 output common mode, mean over the record, from vcm | ≤ 100 | mV | 6.114 | 6.435 | 6.249 | transistors, INT1 extracted |
| INT1 output common mode, largest excursion from vcm over the record | ≤ 200 | mV | 87.01 | 85.74 | 89.66 | transistors, INT1 extracted |
| INT2 output common mode, largest excursion from vcm over the record | ≤ 200 | mV | 35.12 | 26.63 | 45.98 | transistors, INT1 extracted |
| INT3 output common mode, largest excursion from vcm over the record | ≤ 200 | mV | 20.3 | 16.16 | 25.01 | transistors, INT1 extracted |
| INT1 output common mode 64 periods after a supply ramp from 0 V | ≤ 100 | mV | 51.03 | 52.79 | 50.55 | transistors, INT1 extracted |
| INT2 output common mode 64 periods after a supply ramp from 0 V | ≤ 100 | mV | 9.387 | 8.657 | 11.08 | transistors, INT1 extracted |
| INT3 output common mode 64 periods after a supply ramp from 0 V | ≤ 100 | mV | 10.1 | 9.501 | 10.56 | transistors, INT1 extracted |
| Differential output 64 periods after a supply ramp from 0 V, input held at vcm | ≤ 50 | mV | 0.6785 | 0.6619 | 0.689 | transistors, INT1 extracted |
| Comparator input offset, the part that cmp_swap reverses, 3 sigma about the mean of 30 mismatch samples | ≥ -8, ≤ 8 | mV | -3.983 to +4.885 | -4.039 to +4.941 | -4.064 to +4.966 | block schematic |
| Comparator fixed offset (the part that keeps its sign with cmp_swap), 3 sigma about the mean of 30 mismatch samples | ≥ -1.2, ≤ 1.2 | mV | -0.3903 to +0.3716 | -0.7599 to +0.7412 | -0.3515 to +0.3286 | block schematic |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | ≥ -15, ≤ 15 | mV | -12.57 to +16.4 | -11.99 to +15.63 | -12.96 to +16.93 | block schematic |
| Passband ripple 0 to 3 kHz of the model under capacitor mismatch, mean + 3 sigma | ≤ 0.25 | dB | 0.2244 | 0.2244 | 0.2244 | model |

The logic and flow rows stand in the tt column: the logic benches set their own conditions, and
the flow script times the routed netlist at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners itself, with a 5 % derate, and prints the worse of the two.

## Offsets before and after trim

Each fixed-seed mismatch sample of the trim bench at slow_cold and fast_hot, on transistors with
the extracted INT1 (CI run of 321b369). The untrimmed offset is the settled output at mid-scale
code 32 with the input held at vcm. The comparator is measured inside the sample's own filter,
referred to the output: the part of its threshold that changes sign with cmp_swap, which the two
searches cancel, and the part that does not, which the calibration trims into the output. The
model's search on these offsets, with that corner's DAC table and comparator noise, picks the
code, and the residual is the settled output of the same sample's transistors at that code.

| sample | before trim, mV | comparator, changes sign, mV | comparator, same sign, mV | code | after trim, mV | step over code +-12, mV |
|---|---|---|---|---|---|---|
| fast_hot sample 1 | -8.438 | +3.125 | +0.000 | 41 | +0.864 | 1.0338 |
| fast_hot sample 2 | -1.810 | +2.875 | +0.000 | 33 | -0.809 | 1.0167 |
| fast_hot sample 3 | +1.011 | -0.125 | +0.000 | 31 | +0.104 | 0.9900 |
| fast_hot sample 4 | +7.254 | +0.250 | +0.126 | 24 | -0.905 | 1.0088 |
| fast_hot sample 5 | -0.847 | +1.875 | +0.000 | 32 | -0.847 | 1.0005 |
| slow_cold sample 1 | -7.829 | +3.125 | +0.250 | 41 | +1.461 | 1.0318 |
| slow_cold sample 2 | -1.458 | +3.000 | +0.125 | 33 | -0.466 | 1.0048 |
| slow_cold sample 3 | +1.345 | -0.125 | +0.000 | 30 | -0.455 | 0.9558 |
| slow_cold sample 4 | +6.823 | +0.375 | +0.001 | 25 | -0.205 | 0.9880 |
| slow_cold sample 5 | -0.565 | +1.250 | -0.125 | 32 | -0.565 | 0.9780 |

Nine of the ten samples end within 0.905 mV of zero; slow_cold sample 1 ends at +1.461 mV, inside
the 3 mV limit and outside the 1 mV stretch (ten samples, five a corner: not a 3-sigma figure).
The model picks its code with the corner's block DAC table, 8.20 mV from code 32 to 41 for that
sample's corner against 9.29 mV on its own whole filter, whose drawn INT1 raises the offset gain
and whose DAC draws its own mismatch; one code lower would read about +0.43 mV. The comparator's
part that keeps its sign is at most 0.25 mV here, with the swap switches of review R15.

## Calibration logic

tus_cal synthesises to 205 cells of sg13g2_stdcell (32 flip-flops, two of them the reset
synchroniser), 3,220 um^2, placed in a 150 um x 150 um die by
the stock OpenROAD flow (`make flow`, the flow bench of the CI run): no routing violation, setup
slack 3,124 ns and hold slack 0.093 ns at the worse of the slow and fast corners with a 5 %
derate. Its search needs 1792 clock cycles from reset release to the final code (search bench,
every corner), against 2048.

## Area

tus_int1 is drawn: 312 um x 361 um, 112,781 um^2 (`signoff run signoff/tus_int1.toml`, DRC clean,
LVS match). INT2, INT3, the bias, clock buffers, DAC, comparator and level shifters are not drawn,
so the area of the whole IP is not given.

## Plots

Made by python/plots.py (`make plots`) from the values of the CI run of 321b369 and from the model.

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
