# PSRR floor

The psrr bench reads about 40-55 uV of 1 kHz at the output for 100 mV of ripple on avdd, against
about 150 uV of reltol on each node and an output offset of 28-32 mV (trim code 63 plus the sample's
own), part of which can leak into a 1 kHz fit. python/psrr.py fits the tone together with a constant
and the ladder's three natural modes. To show that the figure is the circuit's and not the
simulator's or the fit's, each sample also runs with no ripple at all (the same deck, `ripple = 0`):
what the fit then finds at 1 kHz, read against the bench's 100 mV, is the floor, and it must stand
at least 10 dB above the same sample's PSRR figure.

    make psrr-floor

runs, outside CI (four whole-filter runs of 84 periods, the fitted record of 64 from period 20; about
5 minutes of one core each on the drawn INT1 with benches/filter_steps.inc, 10 minutes on 2 cores),

    TUS_NOMINAL_RIPPLE=0.1 signoff sim signoff/tusladder.toml psrr --corner tt --samples 2 \
      --at ripple=0.1,0 -j 2 --out build/psrr-floor/runs
    python3 python/psrr.py --floor RUN_WITH_RIPPLE RUN_WITHOUT 0.1      (for samples 1 and 2)

and writes build/psrr-floor/floor.txt: what it ran, the commit, and for each sample the figure,
the floor and the margin. It fails if a run fails or a margin is under 10 dB. The comparison
(`--floor`) has its known-answer tests in tests/test_psrr_floor.py.

## Result at tt

The drawn INT1 (its extraction with the bias decoupling capacitors of review R13, parallel MIM units
merged) and the rest of the filter on their schematics with the wire-load estimate, fixed-seed
mismatch samples 1 and 2, trim code 63, the 84-period deck under benches/filter_steps.inc, commit
f13cf4f (build/psrr-floor/floor.txt, 25 Dec 2026 12:32 UTC), run beside other simulations on the
same machine.

| sample | PSRR, dB | output at 1 kHz, uV | floor, dB | output at 1 kHz, no ripple, uV | output offset, mV | floor - PSRR, dB |
|---|---|---|---|---|---|---|
| 1 | 66.02 | 49.98 | 81.29 | 8.616 | 23.65 | 15.27 |
| 2 | 64.98 | 56.34 | 78.94 | 11.304 | 29.64 | 13.95 |

The floor stands 14.0-15.3 dB above the figure (at least 10 dB is required). It is 12-24 dB lower
than on the 144-period record below: the shorter record and trtol 50 leave 8.6-11.3 uV of 1 kHz
with no ripple at all, so the PSRR figure can move by up to about 1.8 dB (11.3 uV on 56 uV, in
phase) from numerical noise and offset leakage. The samples' mismatch draws are not those of the run below: the
netlist gained the decoupling capacitors since, and the same seeds now give other draws (the trim
bench's slow_cold sample 1 reads -7.83 mV untrimmed against -4.20 mV in the CI run of 7690679).

### Earlier result, 144-period record


The drawn INT1 (its extraction, parallel MIM units merged) and the rest of the filter on their
schematics with the wire-load estimate, fixed-seed mismatch samples 1 and 2, trim code 63, commit
6cabca4 (the working tree differed in documents only), run alongside a CI run on the same machine.

| sample | PSRR, dB | output at 1 kHz, uV | floor, dB | output at 1 kHz, no ripple, uV | output offset, mV | floor - PSRR, dB |
|---|---|---|---|---|---|---|
| 1 | 65.85 | 50.97 | 104.05 | 0.627 | 27.37 | 38.20 |
| 2 | 65.68 | 51.98 | 93.13 | 2.205 | 26.39 | 27.45 |

The floor stands 27-38 dB above the figure (at least 10 dB is required), so numerical noise and
offset leakage through the fit move the PSRR figure by at most about 0.4 dB (2.2 uV on 52 uV).

On INT1's schematic (commit 7b99b91, before the layout key) the same record read 65.16 / 67.74 dB
with floors 40.61 / 41.42 dB under them.

## On the way

- The first run stopped in sample 1 at tt, with and without ripple: 'Transient op failed', every
  node NaN, trouble reported on the clock buffer's xdut.xclk.c1. The deck with no mismatch failed
  the same way; sample 2 passed by dynamic gmin stepping. Cause: the psrr deck sets trim code 63
  and gave Newton no guesses for the nine level shifters, which the tones deck (code 32) gives
  for the same reason. Fix: .nodeset of the level shifters' states at code 63 in benches/psrr.sp;
  both samples then start by dynamic gmin stepping. The psrr row's CI runs (slow_cold, fast_hot)
  use the same deck.
- `signoff sim --at` takes `--samples 0` or at least 2, so the floor runs two samples.
