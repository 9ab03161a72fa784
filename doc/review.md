# Design review table

The findings of the design review of the architecture (design-review.md, Serious: DR1-DR7) and the
cases of the second review of the plan (issue "Cases from a second review of the plan"), each with
the test or run that would fail if the fault came back, its status, and the run that shows it.
"Run" names a bench of signoff/tusladder.toml; the figures are in the README's table of results,
with the run that made them.

## First review (DR1-DR7)

| finding | test or run | status | shown by |
|---|---|---|---|
| DR1 termination timing: INT1's damping delay-free, INT3's delayed one period | tests/test_ladder.py: the difference equations give -0.181 dB, 34.85 dB, 0.248 dB with this timing, 0.318 dB ripple with both delay-free and 33.9 dB with both delayed; the SPICE levels carry the derived counts; the tones bench holds the circuit to the gain and attenuation rows | tested | pytest (CI); tones at each corner |
| DR2 trim range at the cold corner: unit current vcm/R, R of the bias resistor's type | trimdac bench: step_mv within 1.0 mV +- 10 % (own row trim_step) and range_mv >= 28 mV (own row trim_range) at every corner | tested | trimdac at tt, slow_cold, fast_hot |
| DR3 quantisation of the averaged code: (c1 + c2 + 1) >> 1 | the logic's self-checking bench sweeps the offset finely | waiting for tus_cal and its bench (third issue) | signoff/pending: review_dr3 |
| DR4 offset rows blind to the worst case | the search bench sweeps the four sign pairs of the 3-sigma offsets | waiting for the model (third issue) | signoff/pending: review_dr4 |
| DR5 power-up state at the first decision: wait 256 cycles | the logic bench and the search bench start the model saturated | waiting for the model and tus_cal (third issue) | signoff/pending: review_dr5 |
| DR6 CI time | the whole-filter decks start on their steady state (python/ladder.py --ic, --offset-ic) and record at most 1 ms; seconds per simulated clock period at tt and the bench time table are in the README; CI's wall time is printed by .ci/run | measured | README, Bench time table |
| DR7 metastable SR latch in the filter decks | every whole-filter deck strobes the comparator once in period 2; tones prints latch_set (own row latch_set: q within 10 % of a rail at the end of the record) and takes power over the record after it | tested | tones at each corner |

## Second review of the plan

| case | test or run | status |
|---|---|---|
| 1 a reversed comparator decision passes sign-off | polarities defined in spice/tus_filter.sp's header (cmp_out = (outp > outn) xor cmp_swap; a higher code moves the output up); the trim bench strobes the transistor comparator inside tus_filter at codes 28 above and below mid-scale in both swap states and counts decisions against that polarity (own row comparator_path, under mismatch at slow_cold and fast_hot). The case proposed 12 codes around the model's code; the model is not built, so the codes are placed 28 either side of mid-scale, beyond the 3-sigma filter and comparator offsets | tested |
| 2 tus_cal cannot strobe away from a switching edge | the rule for tus_cal: clk is supplied a quarter period after phi1; INT3 transfers in phi1; cmp_clk is launched on clk's falling edge, in the middle of phi2. The benches already strobe in the middle of phi2 (benches/filter_bench.inc users, python/trim.py) | rule written (architecture of tus_cal in README); tus_cal not built: signoff/pending review2_case2 |
| 3 monotonicity row simulated without mismatch | own row trim_monotonic_mismatch: the trimdac code sweep over 5 fixed-seed mismatch samples at every corner, smallest step | tested |
| 4 search row uses budgeted offsets | the rule for the search bench: take the 3-sigma comparator offset and the 3-sigma filter offset from mismatch simulations at the same corner (the comp bench's comp_offset_mv and the trimdac bench's ota1_offset_mid_mv under samples), and sweep those | model not built: signoff/pending review2_case4 |
