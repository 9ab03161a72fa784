# Noise transient against the per-phase estimate

The noise row (noise.noise_uv) is an estimate: ngspice has no periodic noise analysis, so
python/noise.py adds each switched capacitor's kT/C and each OTA's noise, sampled at the end of each
phase, through the ladder's difference equations (review R16; doc/design-notes.md). This bench
checks the OTA part of it in the time domain, on transistors.

## What the bench does

benches/noise_tran.sp runs the whole filter on transistors at tt (INT1, INT2, INT3 on their
schematics with the wire-load estimates), both inputs at vcm, trim code 32, for 200 clock periods.
ngspice's devices are silent in a transient, so the noisy copies of the integrators (made by the
Makefile from spice/) put one `trrandom` source in series with each OTA's + input: a Gaussian
draw held for 50 ns (156 draws a period), rms sized from the OTA's own .noise white density S_w as
sqrt(S_w / (2 x 50 ns)), times 10 so that the simulator's own error stays small against the record.
The draws follow the fixed seed in signoff's header for the corner (seed 1).

python/noise_tran.py then, over periods 40 to 199 (160 samples; the first 40 let the start settle),
divides every sample by 10 and compares:

- each integrator's virtual ground v(gp) - v(gn), 20 ns before the end of its transfer phase and of
  its hold phase, with the same phase's .noise run of python/noise.py (the OTA in its own
  integrator's capacitors in that phase), weighted by the held sources' spectrum sinc^2(f x 50 ns);
- the differential output, sampled as the tones bench samples it (20 ns before phi1 falls), over
  0 to f_s/2 (all samples) and over 0 to 3.4 kHz (the DFT bins up to 3.4 kHz), with the estimate's
  six white OTA terms for the same held sources.

kT/C and the OTAs' 1/f noise are in neither side of the comparison. The held sources are band
limited (0.64 of S_w at 10 MHz), so the per-phase figures compared here are smaller than the
estimate's own, which take the OTA's white floor to 1 GHz; the check is of the phase variances'
shape and of the paths from each phase to the output, not of the white floor itself.

## Command and run

    make noise-tran

which runs `signoff sim benches/noise_tran.toml noise_tran --corner tt --out build/noise-tran/runs`
(one ngspice thread, niced). Run on commit 96c9dbf (working tree clean), 2026-12-25, from 12:22 to
13:04 UTC: 42 minutes of one core, on a machine shared with other runs. Exit status 0.

## Figures (tt, uV rms differential, sources referred back to the OTAs' own noise)

| quantity | transient | estimate, held sources | ratio | 90 % of records fall within |
|---|---|---|---|---|
| INT1 virtual ground, end of transfer phase | 69.87 | 72.53 | 0.963 | 0.91 to 1.09 |
| INT1 virtual ground, end of hold phase | 85.48 | 84.72 | 1.009 | 0.91 to 1.09 |
| INT2 virtual ground, end of transfer phase | 73.73 | 78.50 | 0.939 | 0.91 to 1.09 |
| INT2 virtual ground, end of hold phase | 76.74 | 75.02 | 1.023 | 0.91 to 1.09 |
| INT3 virtual ground, end of transfer phase | 48.31 | 47.35 | 1.020 | 0.91 to 1.09 |
| INT3 virtual ground, end of hold phase | 51.39 | 51.83 | 0.992 | 0.91 to 1.09 |
| output, 0 to f_s/2 | 76.70 | 89.11 | 0.861 | 0.81 to 1.18 (about 39 effective samples) |
| output, 0 to 3.4 kHz | 43.12 | 53.16 | 0.811 | 0.58 to 1.39 (8 degrees of freedom) |

The estimate's output figures split into, over 0 to 3.4 kHz: transfer phases 28.72, 27.36, 24.29
and hold phases 16.87, 14.54, 12.90 (INT1, INT2, INT3); over 0 to f_s/2: transfer 31.44, 33.90,
65.00 and hold 20.91, 28.67, 17.84 (INT3's transfer-phase noise reaches the output straight).

The spread column is the 5 % and 95 % points of a variance estimate (chi-squared, Wilson-Hilferty)
as a ratio of rms. For the virtual grounds the 160 samples are independent (the loops settle within
a phase and the draws are new each period); the bench prints 0.91 to 1.09. The output samples are
not independent: the ladder shapes them. The bench prints 0.91 to 1.09 for 160 samples and says
that a lowpass record has fewer degrees of freedom; the effective number for the estimate's own
output spectrum S(f) over 0 to f_s/2, N (integral of S)^2 / (f_s/2 x integral of S^2) = 39.4, gives
0.81 to 1.18. That number was computed in this session with python/noise.py's phase_gains and
python/noise_tran.py's phase_variances and chi2_interval on the run's folder, by hand; the bench
does not print it.

## How they compare

They agree within the record's own statistical spread. Each virtual ground lies within 6 % of its
phase's .noise prediction (0.939 to 1.023), inside the 90 % band of 0.91 to 1.09: each phase's
sampled variance, which the estimate reads from a .noise run in that phase's capacitors, is what
the circuit samples. The output reads 14 % (full band) and 19 % (in band) under the estimate, both
inside their 90 % bands (0.81 to 1.18, 0.58 to 1.39); both lie on the low side, and with one seed
that is not a finding in itself. The record is short for the output: 160 samples pin the
full-band figure to about +-18 % and the in-band figure to about +-40 % at 90 %; a record that
pinned the in-band figure to +-10 % at 90 % (about 135 degrees of freedom) would need about 17
times as many samples (some 10 hours of one core at this run's rate), which was not run. Another seed was not run either.

No disagreement beyond the spread was found, so no design note records one.
