# Block benches at the crossings

The three corners (tt; slow_cold: ss, 3.0 V, -40 C, res and cap wcs; fast_hot: ff, 3.6 V, 85 C,
res and cap bcs) leave out crossings that the specification's ranges allow. Each block's short
bench runs once at each of them, outside CI, with no mismatch samples:

| crossing | process | avdd | vddl | temp | res, cap | why |
|---|---|---|---|---|---|---|
| ss_cold_hivdd | ss | 3.6 V | 1.08 V | -40 C | wcs | level shifters: weakest low side against the strongest high side |
| ff_hot_lovdd | ff | 3.0 V | 1.32 V | 85 C | bcs | fast and hot at low supply: least OTA headroom at the fastest settling |
| ss_passive_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs | slow transistors, low resistors and small capacitors |
| ff_passive_wcs | ff | 3.6 V | 1.32 V | 85 C | wcs | fast transistors, high resistors and large capacitors |

The corners are in crossings/corners.toml; crossings/crossings.toml adds them to
signoff/tusladder.toml for the block benches, crossings/int1.toml to signoff/tus_int1.toml for the
drawn INT1 (its step bench on the extracted layout). The whole-filter benches (tones, psrr, trim,
powerup) are not run here.

    make crossings

runs, in 4.5 minutes on 2 cores,

    signoff sim crossings/crossings.toml clkbuf comp comp_noise comp_offset startup trimdac dacloop \
      stability offset noise --corner ss_cold_hivdd,ff_hot_lovdd,ss_passive_bcs,ff_passive_wcs --samples 0 -j 2
    signoff sim crossings/int1.toml int1 --corner ss_cold_hivdd,ff_hot_lovdd,ss_passive_bcs,ff_passive_wcs -j 2

and leaves the logs in build/crossings/. One bench at one crossing:
`signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`.

## Results

Every block figure is from the schematic with its wire-load estimate, except int1 (extracted
layout). Rows with mismatch samples (trim_monotonic_mismatch, comp_offset_3sigma,
filter_offset_3sigma) are not judged here: comp_offset and offset run once without mismatch, and their figures
are the systematic part only.

| bench | row: figure, limit | ss_cold_hivdd | ff_hot_lovdd | ss_passive_bcs | ff_passive_wcs | met |
|---|---|---|---|---|---|---|
| clkbuf | clock_nonoverlap: clk_nonoverlap_ns >= 50 ns | 87.74 | 88.13 | 87.51 | 88.41 | met |
| clkbuf | (no row) clk_edge_ns / clk_skew_ns | | 2.63 / 0.29 | 2.75 / 0.21 | 2.97 / 0.36 | 2.34 / 0.12 |  |
| comp | comp_decisions: comp_ok >= 1 | 1 | 1 | 1 | 1 | met |
| comp | (no row) lsup_delay_ns / comp_kick_mv | | 4.75 / 3.56 | 2.45 / 2.80 | 4.50 / 2.61 | 2.16 / 3.78 |  |
| comp_noise | comp_noise: comp_noise_mv <= 0.3 mV | | 0.096 | 0.130 | 0.109 | 0.119 | met |
| comp_offset | comp_offset_3sigma: 3 sigma of 30 samples within +-8 mV (not judged) | | -0.016 | -0.016 | 0.016 | -0.016 | no mismatch: bisection's last step |
| startup | startup: bias_ratio 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | met (ss_passive_bcs after the bench mend below) |
| startup | (no row) ib_intended_ua | | 1.785 | 3.424 | 2.403 | 2.549 |  |
| trimdac | trim_step: step_mv 0.9 to 1.1 mV | | 0.930 | 0.956 | 0.954 | 0.933 | met |
| trimdac | trim_range: range_mv >= 28 mV | | 29.28 | 30.10 | 30.05 | 29.39 | met |
| trimdac | trim_monotonic: min_step_mv >= 0.1 mV | | 0.925 | 0.949 | 0.953 | 0.930 | met |
| dacloop | dac_loop: overshoot <= 0.2 | | 0.108 | 0.098 | 0.120 | 0.088 | met |
| stability | pm_dm: pm_dm_deg >= 60, worst OTA | | 90.3 | 91.0 | 90.9 | 90.6 | met |
| stability | pm_cm: pm_cm_deg >= 45, worst OTA | | 89.6 | 89.8 | 89.8 | 89.7 | met |
| stability | ota_gain: a0_db >= 60 dB, worst OTA | | 83.61 | 84.18 | 83.78 | 84.00 | met |
| offset | filter_offset_3sigma: 3 sigma of 30 samples within +-15 mV (not judged) | | 0.465 | 0.478 | 0.477 | 0.467 | no mismatch: systematic part |
| noise | noise: noise_uv <= 150 uV, per-phase estimate (R16) | | 87.91 | 119.38 | 95.24 | 110.00 | met |
| int1 | int1_overshoot: overshoot_pct <= 8 %, extracted layout | | 0 | 0 | 0 | 0 | met |

All block rows are met at all four crossings. The figures are from `make crossings` at commit
4f87ae0 (2026-12-25: the OTA's folding sinks 40u/8u and output-branch sources 40u/4u, INT1's layout
from the same script with long devices cut into pieces between taps), with the per-phase noise
estimate (review R16). At 6cabca4, before that change, the OTA's gain read 80.23-80.82 dB and the
noise 91.96 / 124.24 / 98.98 / 115.21 uV (the estimate at 96c9dbf).

## What the crossings showed

- **The start-up bench's reference cell stopped at ss_passive_bcs** ('timestep too small' at
  t = 0.2 ns on x2.st), so startup.bias_ratio was not measured there. The reference cell was preset
  by .ic under uic, with fixed node voltages, and the jump of the other nodes from 0 V at t = 0
  stopped the run at this crossing alone. The bench now starts from an operating point: the cell
  under test at 0 V of supply (every node at 0 V, as before) and the reference steered into its
  intended state by .nodeset. bias_ratio reads 1.000 at tt, slow_cold, fast_hot and all four
  crossings; the intended currents (1.76-3.46 uA) are those of the old bench where it ran.
- The integrated noise is highest at ff_hot_lovdd, 119.38 uV (per-phase estimate, R16; 124.24 uV
  with the OTA's 20u/4u sinks), within 150 uV: fast and hot with the small capacitors of bcs, as at
  fast_hot.
- The up level shifter is slowest at ss_cold_hivdd, 4.75 ns, against a half period of 3.9 us.
- INT1's overshoot was 1.20 % at ss_cold_hivdd on the layout of commit ddc6e58 (a peak 1.9 mV over
  the settled 157 mV step; cause not isolated) and is 0 there on the layout of 6cabca4, whose
  quiet nets run between vss tracks; below 0.0002 % at every crossing.
