Design review
=============

We keep here every fault that the reviews of tusladder found, each with its failing case, its
severity, the fix (or the reason for none) and the test or run that would fail if it came back.
A run is a bench of ``signoff/tusladder.toml`` or ``signoff/tus_int1.toml``; a test is a pytest
module in ``tests/``. Items that are not built yet stand in ``signoff/pending`` under the key
given in the last column.

Severity: *serious* breaks a limit of the specification or the calibration at some corner;
*lesser* costs margin or makes a figure untrustworthy.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - Both terminations damped delay-free give 0.318 dB of ripple; both delayed give 33.9 dB at
       12 kHz.
     - serious
     - INT1's damping delay-free, INT3's delayed by one period; counts derived from these
       equations.
     - ``tests/test_ladder.py`` (branch timing, both failing timings, built-count figures);
       tones rows gain_1k and atten_12k at every corner.
   * - DR2
     - slow_cold with +15 mV filter and +8 mV comparator offset of one sign: a gm-derived DAC
       step leaves 21-25 mV of range.
     - serious
     - Unit current vcm/R with R of the bias resistor's type; comparator budget 8 mV.
     - trimdac rows trim_step (1.0 mV +- 10 %) and trim_range (28 mV) at every corner.
   * - DR3
     - Offset just under a code boundary in both searches: the mean code leaves 1.5 LSB with
       truncation.
     - serious
     - Final code (c1 + c2 + 1) >> 1.
     - logic bench (tb/tus_cal_tb.sv, row logic_bench): expected codes computed from the DAC
       transfer, 407 cases with c1 + c2 odd; a truncating mean gave 935 failures.
   * - DR4
     - Search row at corners without mismatch never meets a large offset.
     - serious
     - The search bench sweeps the four sign pairs of the 3-sigma offsets.
     - search bench, rows offset_search and search_cycles at every corner: the four sign pairs of
       +-15 mV filter and +-8 mV comparator offset and a 0.1 mV sweep of the filter offset, with the
       corner's DAC table and comparator noise from its own block runs.
   * - DR5
     - Integrators powering up anywhere in their swing are 2.3 mV off at cycle 128.
     - serious
     - 256 cycles before the first decision; the model starts saturated.
     - tus_cal waits 256 cycles from reset release; the model starts from the worst of its eight
       saturated states (1.77 mV off at cycle 128, under 1 uV at 256); search bench and
       ``tests/test_model.py``.
   * - DR6
     - About 10,800 whole-filter periods in one CI run, past 120 minutes on 2 cores.
     - serious
     - Steady-state starts, short records, a bench time table.
     - Superseded by R10; README time table.
   * - DR7
     - A symmetric SR latch solved at mid-rail draws 0.3-0.7 mW of phantom power.
     - serious
     - Every whole-filter deck strobes the comparator once before the record.
     - tones row latch_set at every corner; power taken after the strobe.
   * - DR8
     - hv gates at 3.6 V exceed the 3.3 V rating.
     - lesser
     - Rated lengths (NMOS 0.6 um, PMOS 0.5 um) wherever a device sees the supply; the datasheet
       states the 0.3 V of stress.
     - Device lengths in the schematics (see R6). Datasheet, Operating conditions (see D1).
   * - DR9
     - startup.bias_ratio divided by typical's current reads 0.6-1.6 for a working bias.
     - lesser
     - Divide by the same corner's intended current.
     - startup row at every corner.
   * - DR10
     - A0 lowest at fast_hot with constant-gm bias.
     - lesser
     - A0 at least 60 dB at every corner.
     - stability row ota_gain at every corner.
   * - DR11
     - Supply modulation of the DAC current shows only at full-scale code.
     - lesser
     - psrr runs at code 63.
     - psrr bench.
   * - DR12
     - DAC noise reaches the output 2.5 times.
     - lesser
     - The noise bench includes the DAC on OTA1.
     - noise bench.
   * - DR13
     - A strobe in INT3's transfer phase reads a moving output.
     - lesser
     - cmp_clk strobes in the half period in which INT3 holds.
     - Whole-filter decks and the trim bench strobe in mid-phi2.
   * - DR14
     - The -0.18 dB design point needs the input branch twice the termination branch.
     - lesser
     - Input branch derived as 2 s1 / k1 in the ladder equations.
     - ``tests/test_ladder.py`` element values.
   * - DR15
     - kT/C alone is about 88 uV at fast_hot against the 100 uV of the 75 dB stretch.
     - lesser
     - None: the dynamic-range row is a stretch.
     - model.dr_db, pending (model).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - Case 1
     - A reversed comparator decision passes sign-off.
     - serious
     - One polarity throughout: cmp_out = (outp > outn) xor cmp_swap, and a higher code moves the
       output up.
     - trim row comparator_path (five mismatch samples at slow_cold and fast_hot, codes 12 above
       and below the model's code, both swap states, against the defined polarity and the model's
       comparator).
   * - Case 2
     - tus_cal strobes on a switching edge.
     - serious
     - clk a quarter period after phi1; cmp_clk launched on clk's falling edge, mid-phi2.
     - tus_cal's cmp_clk register runs on clk's falling edge; the logic bench checks the strobe and
       decision cycles, and the model strobes INT3's output mid-phi2 as the filter does.
   * - Case 3
     - Monotonicity simulated without mismatch.
     - serious
     - Five fixed-seed mismatch samples.
     - trimdac row trim_monotonic_mismatch at every corner.
   * - Case 4
     - The search sweeps budgeted, not simulated, offsets.
     - serious
     - 3-sigma rows of 30 samples bound the offsets that the search sweeps.
     - comp_offset_3sigma and filter_offset_3sigma rows hold the 3-sigma offsets inside +-8 mV and
       +-15 mV at every corner, and the search bench sweeps those bounds at the same corner.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - 1 GOhm on every node leaks 4 nA from the DAC's inner nodes: about 1.9 mV on the 31-to-32
       step.
     - serious
     - No global shunt; .nodeset guesses for the clock buffer and level shifters.
     - shunt_op bench at tt (``signoff sim signoff/tusladder.toml shunt_op --corner tt``, and with
       ``--at rsh=1e9``): 0.9895 mV without, 1.8667 mV with the shunt (R1 320 um); with R1 336 um
       (commit 6cabca4) 0.9425 and 1.8185 mV.
   * - R2
     - No wire or MIM plate loads, so the stray-insensitive arrangement is never exercised.
     - serious
     - One estimate file a level (``spice/tus_int*_wires.inc``, ``tus_filter_wires.inc``).
     - Every whole-filter run includes them. INT1's is dropped: the whole filter runs the drawn
       INT1's extraction (layout key; int1_drawn and int1_drawn_trim rows).
   * - R3
     - The built counts give 0.2496 dB of ripple; 0.05 % on one ratio breaks 0.25 dB.
     - serious
     - Counts for 0.22 dB nominal: 0.225 dB at 3 sigma of capacitor mismatch, 34.28 dB at 12 kHz.
     - ``tests/test_ladder.py`` (built counts, mismatch Monte Carlo, the unrounded limit caught).
   * - R4
     - The filter's own start from 0 V is never simulated.
     - serious
     - powerup deck: supply ramp, no .ic, cal_hold high, 64 periods.
     - powerup rows at every corner (10 ns step cap through the level shifters' flip).
   * - R5
     - INT3's output common mode 0.25 V above vcm, ramping each half period.
     - serious
     - Cause was the global shunt draining the CMFB gates; shunt removed, dummies on cmfb.
     - tones rows cm_* and cm_peak_* at every corner.
   * - R6
     - tus_lsup pull-downs at L = 0.45 um with avdd on the drain.
     - lesser
     - L = 0.6 um.
     - Schematic; comp bench's shifter delay at every corner.
   * - R7
     - Trim step from a fixed gain and an ideal servo; ideal capacitors in the stability bench.
     - serious
     - tus_cmfb and cap_cmim in the benches: trimdac on tus_cmfb, stability on a copy of each
       integrator as built, noise with tus_cmfb held in its phi2 state; a whole-filter step row.
     - ``tests/test_bench_figures.py`` (gain 2.4167 from the equations), ``tests/test_stability_deck.py``
       (the deck's capacitors equal the levels'); trim row trim_step_filter.
   * - R8
     - psrr.py, trim.py and noise.py untested; a wrong sampling instant passes.
     - lesser
     - Known-answer tests.
     - ``tests/test_psrr.py``, ``tests/test_trim.py`` (stuck, reversed and swap-following
       comparator records), ``tests/test_noise.py`` (4kT/C of one branch), ``tests/test_measure.py``
       (a record right only at the end of phi1), ``tests/test_bench_figures.py``.
   * - R9
     - PSRR figure near the reltol floor; the sample's offset leaks into the 1 kHz bin.
     - lesser
     - Fit the ladder's three modes with the sine.
     - ``tests/test_psrr.py``, ``tests/test_psrr_floor.py``; the no-ripple record of
       ``make psrr-floor`` (doc/psrr-floor.md): 15.3 and 14.0 dB of margin at tt on the 84-period
       record of R17 (commit f13cf4f), 40.6 and 41.4 dB on the 144-period record before it.
   * - R10
     - CI at 296 core-minutes before extraction.
     - serious
     - A per-bench budget and a faster whole-filter simulation; the trim bench fits the ladder's
       modes and runs 2 x 24 periods in place of 2 x 48.
     - README time table. Pending (ci_budget).
   * - R11
     - Comparator noise from 7 of 31 devices and a stored integration time.
     - lesser
     - .noise of the real cell with the run's own timing.
     - comp_noise row at every corner.
   * - R12
     - The DAC loop check passes an oscillation; resistor widths differ; OTA notes disagree with
       the operating point.
     - lesser
     - Settled peak to peak bounded; one width (0.5 um); notes from .op.
     - dacloop row dac_loop.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - P1
     - A phase margin cannot be measured inside the flat extracted INT1.
     - serious
     - The row is the overshoot of the drawn INT1's output after an input step, at its ports.
     - ``signoff/tus_int1.toml`` row int1_overshoot at every corner.
   * - P2
     - The CI budget does not close at 5 s a period.
     - serious
     - A per-bench budget at about 3 s a period; a looser tolerance only where tones, psrr and
       trim agree with reltol 1e-4.
     - Pending (ci_budget).
   * - P3
     - The search bench cannot take 3 sigma from other runs.
     - serious
     - Own rows of 30 samples hold the comparator offset to 8 mV and the filter offset to 15 mV.
     - comp_offset_3sigma and filter_offset_3sigma, 30 samples each at every corner.
   * - P4
     - INT1's layout key would not reach the trim bench.
     - serious
     - tus_filter stops including INT1; every whole-filter deck and command lists tus_int1.
     - tones and trim print int1_drawn, read from the run's own netlist (``tests/test_measure.py``);
       rows int1_drawn and int1_drawn_trim. The schematic's gain stays as row gain_1k_schematic.
   * - P5
     - A crossing duplicated slow_cold.
     - lesser
     - ss at -40 C with avdd 3.6 V and vddl 1.08 V.
     - ``make crossings`` (doc/crossings.md): every block row met at the four crossings.

Review of the third landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R13
     - The drawn INT1 left OTA1's cascode gates among the routed nets beside the clocks (28.9 fF
       to phi1, 23.0 fF to phi2b); at slow_cold they swung 0.4-0.8 V at every edge and v1 took
       about 365 ns to settle within 0.1 mV.
     - serious
     - Every bias gate of the drawn block a quiet net, shielded, found by its role; a 0.19 pF
       MIM decoupling capacitor on each of ib, vcp (to avdd), vcn and vbref (to vss) in tus_ota,
       so every OTA carries them.
     - ``signoff/tus_int1.toml`` rows int1_hold_glitch (2.8 mV), int1_hold_recovery (1.0 us) and
       int1_swing_vcp, _vcn, _vbref, _cmfb, _ib at every corner, on the extraction; DRC and LVS
       clean. Extracted after the fix: glitch 0.71 / 0.65 / 0.77 mV, recovery 0.292 / 0.327 /
       0.260 us, vcp 27.9 / 18.7 / 37.2 mV (tt / slow_cold / fast_hot; doc/design-notes.md).
       The decoupling capacitors draw mismatch of their own, and with the fixed seeds on other
       draws filter_offset_3sigma read up to +16.9 mV against +-15: the OTA's 3 sigma lay at its
       bound (200 samples at tt: -12.81 / +14.32 mV). Mended in tus_ota: folding sinks 40u/8u
       and output-branch sources 40u/4u, the same W/L at four times the area (200 samples at
       tt: -9.41 / +10.87 mV; the row's 30 samples within -9.94 / +12.07 mV at every corner),
       INT1's layout from the same script with long devices cut into pieces between taps.
   * - R14
     - trim_monotonic_mismatch ran at tt only.
     - serious
     - The row at tt, slow_cold and fast_hot, five samples each.
     - trimdac row trim_monotonic_mismatch at every corner.
   * - R15
     - The part of the comparator's threshold that keeps its sign with cmp_swap is trimmed into
       the output and bounded by nothing (ten trim samples: sigma 0.39 mV).
     - serious
     - The comparator offset bench prints both parts; the model carries the fixed part ahead of
       the swap; the search sweeps the eight sign triples of the three bounds; the residual
       budget sums the random parts in quadrature (2.79 mV).
     - comp_offset row comp_fixed_3sigma (1.2 mV, 30 samples, every corner); search rows;
       ``tests/test_comp_offset.py``, ``tests/test_model.py`` and two planted model faults
       (tests/faults/model_fixed_*.patch). The row missed at slow_cold (-1.43 / +1.39 mV, 30
       samples) once the comparator bench clocked the cell through tus_lsup as the filter does;
       three fixes were screened and a slower tail edge tried in full (not kept: in the filter
       it disagreed with its own thresholds). Kept: swap switches twice as wide, -0.76 / +0.74 mV
       at slow_cold and within +-0.39 mV at tt and fast_hot (30 samples each), comparator_path 0
       on the ten trim samples. The datasheet gives the residual on transistors with its sample
       count (ten samples, five a corner).
   * - R16
     - noise.py took the unity-feedback output variance over beta as a virtual-ground offset
       (1/beta^2 over in the transfer phase) and left out the hold phase's output noise.
     - serious
     - Each phase's variance from a .noise run of the OTA in its own integrator's capacitors:
       the transfer-phase sample through the branches that carry it, the hold-phase output
       through the branches that read it, the 1/f part through both.
     - ``tests/test_noise.py`` (a synthetic spectrum; each white term against a time-domain run
       of the charge equations; a factor of 2 fails); ``make noise-tran`` outside CI
       (doc/noise-tran.md). Run on 96c9dbf at tt: the six virtual-ground figures read 0.94 to
       1.02 of the estimate, the output 0.86 (0 to f_s/2) and 0.81 (0 to 3.4 kHz), each inside
       its record's 90 % range; one seed, 160 samples. The corrected noise row reads 108.9,
       92.0 and 124.2 uV (tt, slow_cold, fast_hot; at most 150), and the dynamic-range stretch
       row, read again from it, still misses 75 dB at tt and fast_hot (signoff/pending).
   * - R17
     - CI took 352-470 core-minutes; a 2-core machine would need about 3 hours.
     - serious
     - Gear, reltol 1e-4, trtol 50, a 400 ns step cap and breakpoints after each phase and
       strobe edge in the long records (benches/filter_steps.inc); powerup paced by a 12 MHz
       source through its supply ramp; psrr on 84 periods (a 64-period record from period 20,
       fitted at its known frequency); the offset decks from an operating point and 15 short
       strobes; the trim bench's records 12 codes either side of the trimmed code as 16-period
       steps of its record's transient. The trim bench's comparator passes keep the old settings.
     - The CI run of 321b369 against that of 7690679, corner by corner and sample by sample
       (doc/design-notes.md); README time table. That run took 205.0 core-minutes against 470;
       it mixes R13's layout and capacitors and R15 with the settings, which were compared on one
       design per bench. After it: each CMFB gate tied to its vbref for the operating point and
       18-period trim records (within 0.036 mV of a 48-period record, where the 24-period ones
       were up to 0.125 mV off), the comparator passes' first grid within +-8 mV, INT1's MOS
       fingers merged (tones figures equal, 7-9 % less CPU), breakpoints through each strobe.
       The CI runs of 8f1f451 and ca0e961 (fresh clone, 8 cores, same figures): 28 minutes,
       181.4 and 179.0 core-minutes. The run of 8b3cb5c, the same benches and figures on a
       slower machine, took 33 minutes and 210.9, over the 200 of the budget, about 105 minutes
       on 2 cores at best; pending ci_budget with the per-bench figures and the attempts.

Review of the third plan revision
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - P6
     - A bias raised for 300 kHz moves OTA1's gm but not the DAC's vcm/R unit: the step falls
       from 0.94 to 0.58 mV and DR2's case ends 3.1 mV off.
     - serious
     - Today's bias in both clock ranges, no range pin. The trim step is set by the DAC's
       current and OTA1's transconductance, neither of which depends on the clock.
     - Not run yet: the wideband range's trim record at 300 kHz at tt comes with that range
       (architecture.md, Beyond the specification).
   * - P7
     - 160 core-minutes did not close: powerup needs a fine step through its supply ramp.
     - serious
     - powerup's own settings: a 12 MHz pacing source into a network of its own up to 30 us,
       then the long records' settings; each bench's speed-up measured on its own bench.
     - powerup rows at every corner; README time table from the final CI run.
   * - P8
     - The CI reserve could not hold the drawn INT2 and INT3.
     - serious
     - tones runs the extracted core; the other whole-filter benches may keep INT2 and INT3 on
       their schematics with wire-load estimates, each row saying so.
     - Not run yet: applies when INT2 and INT3 are drawn (architecture.md, Beyond the
       specification).
   * - P9
     - The residual budget's linear sum, 3.6 mV, passed 3 mV; the search swept four sign pairs.
     - serious
     - The random parts in quadrature (2.79 mV) with the fixed part's own row; the search over
       the eight sign triples.
     - search rows at every corner; doc/design-notes.md, Residual budget.
   * - P10
     - No row would catch R13 again: the kick lands in the hold phase.
     - serious
     - Rows on the drawn INT1's hold-phase glitch, recovery and bias-net swing.
     - Planted fault unshielded_vcp (tests/faults/unshielded_vcp.patch): caught by
       int1_swing_vcp (337.6-453.4 mV against 100 mV); the glitch and recovery rows do not
       catch it.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - At fast_hot a 1 us supply ramp starts the bias after avdd settles, kicking st above avdd
       on MS2 and MSP.
     - lesser
     - Datasheet limit of use narrowed to operation and 20 us ramps.
     - None (no bench reads st).
