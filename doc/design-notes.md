# Design notes: what failed, why, and the fix

Each entry: what failed, its cause, the fix, and the run that showed it. Newest last.

## tus_ota, tus_cmfb (stability bench)

- **Operating point of the stability deck failed with all 12 copies.** Virtual grounds tied to vcm
  through 1e15 H; gmin and source stepping failed. Cause: each OTA open-loop at DC with 81 dB of
  gain. Fix: a DC-only 1e15 H path from each virtual ground to the output it integrates onto.
- **A settling deck stopped with 'timestep too small' at t = 0.** Cause: the 1e15 H DC paths inside a
  transient. Fix: 1 GOhm paths in that (uncommitted) transient deck.
- **Settling deck started at 1.11 V output common mode.** Cause: picoamp leakage at cmfb through a
  1e12 Ohm servo resistor. Fix: 1 GOhm.
- **PMOS current sources at Vds 0.75 V, wasting output swing.** Cause: the cascode-bias diode
  sized 1u/8u. Fix: 1u/3u, Vds 0.35-0.44 V over the corners.
- **The CMFB sheet claimed the common-mode error shrinks by 2/3 a period.** Cause: the cmfb gate
  capacitance was left out; a transient shows about 0.6 of the error left each period. Fix: the
  sheet gives the measured rate.

## tus_bias, tus_trimdac

- **DAC with an NMOS source follower into a PMOS diode master had no headroom at slow_cold.** The hv
  PMOS needs 1.33 V of VSG at ss/-40 C, leaving the follower 0.17 V. Fix: the amplifier drives the
  master PMOS gate directly, the master is cascoded into R1.
- **DAC V-to-I loop rang, 34 % overshoot at tt, 46 % at slow_cold.** Cause: crossover near the pole
  at vr (R1 with its node capacitance). Fix: input pair L = 20 um and a 5.4 pF cap_cmim from vg to
  avdd; overshoot now 2 % at tt (dacloop bench, own row dac_loop).
- **Bits weighted by width (W = 2^k um) put the LSB units 0.8 % off the MSB units.** Cause: narrow-
  width effect. Fix: each bit is 2^k fingers of one 1 um unit.
- **Start-up pull-up with its gate at vss drew 0.92 uA once running.** Fix: gate at vnc, L = 100 um:
  71 nA.
- **A cascode on the core's mirror cut ripple but the operating point of bias plus DAC failed**, landing
  in the zero-current state: the cascode's gate bias exists only once the core runs. Fix: cascode
  removed; mirrors at L = 8 um (0.18 % of current per 100 mV of ripple).
- **Start-up bench's preset reference at slow_cold: 'timestep too small' with .ic on every inner
  node.** Fix: preset only vp, vn, vnc, ns and the loads.
- **A start-time measure voided the start-up run when the core did not start**, so a dead start-up
  showed as "not measured" rather than a low ratio. Fix: measure removed; bias_ratio alone.
- **Trim step 1.57 mV at tt against 1.0 mV +- 10 % (trimdac bench, first run).** Cause: the DAC was
  sized for I_u = 30 nA before OTA1's input-pair gm was known; the filter carries an offset at INT1's
  virtual ground to the output with a gain of 2.43. Fix: R1 from 204.5 um to 320 um (I_u = 19 nA):
  step 1.002 mV at tt, 0.998 and 1.008 mV at slow_cold and fast_hot.

## tus_comp, tus_lsup, tus_lsdn, tus_clkbuf

- **Comparator decided q = 1 at -1 mV too.** The first cut's latch outputs drove a NAND SR latch
  directly. Cause (not isolated): the NAND inputs' gate load changing with the latch's state biased
  every decision one way. Fix: identical inverter buffers on both latch outputs, then a NOR SR
  latch. The same run's operating point showed DR7: q = qb = 1.37 V and 114 uA before the first
  strobe.
- **Comparator noise 0.62 mV against 0.3 mV.** Cause: 0.5 ns integration time, about 1 GHz of noise
  bandwidth, switch thermal noise dominant. Fix: tail 1u/1u, 54 fF cap_cmim per X node (2.7-2.9 ns),
  swap switches 2u/4u: 0.15-0.18 mV. Kickback rose from 1.0-1.8 to 2.4-3.6 mV p-p.
- **'Timestep too small' in the comparator deck on the input node.** Fix: gear, maxord = 2,
  abstol = 1e-13, chgtol = 1e-16 in that deck.
- **`<` and `>` in ngspice .control `let` lines are redirections.** Fix: `lt`, `gt` (also in
  benches/tones.sp's latch_set).

## Whole filter (tus_int1-3, tus_filter, whole-filter benches)

- **No initial operating point of the whole filter ('Transient op failed', every node NaN).** Cause
  (partly found): the virtual grounds and the CMFB gate nodes have no DC path; with .ic on them,
  INT1 alone with the hold mux connected still failed, while INT2 alone passed. Tried: .ic on more
  nodes, gmin, gminsteps, srcsteps, noopiter, rshunt 1e10 and 1e11: all failed. Fix: rshunt = 1e9 in
  benches/filter_bench.inc (1.5 nA at most on a switched node, alike on both sides, taken up by the
  CMFB as common mode), with .ic on the virtual grounds, the CMFB gates and the three outputs.
- **`.options method=gear` made the transient operating point fail on one integrator** that passed
  with the default method (before the shunt above was in). Trapezoidal with reltol = 1e-4 then ran
  at tt and fast_hot, but stopped with 'timestep too small' on the input node at a phi1 falling
  edge at slow_cold (tones, period 15) and in 6 of 10 trim mismatch runs. 5 pF at the input pins
  did not help. Fix: gear with reltol = 1e-4 and the shunt, which starts and runs at slow_cold.
- **3.5 s of one core per simulated clock period at tt (speed test, 0.3 ms at tt).** 378 time points a
  period, 3.5 iterations each, 85 % of the time in device evaluation. Tried to cut it: reltol 1e-3
  (0.77 s a period) and 2e-4, trtol = 20, a 250 ns step limit, 2 pF at the input pins, gear with
  maxord = 2: every variant stopped with 'timestep too small' at a phase edge, or (gear) ran slower;
  KLU ran slower. Fix: fewer periods instead: tones and the other whole-filter decks start on their
  steady state (python/ladder.py --ic, --offset-ic), one two-tone record gives both tones, the trim
  bench needs two runs of 48 periods, each started on its code's offset.
- **Gear still stopped with 'timestep too small' in 5 of 10 trim mismatch runs**, always at the
  very breakpoint where phi1 starts to fall (periods 4, 10, 13 or 15), reported on the input node.
  Tried on three failing samples: 10 pF at the input pins, cshunt 1e-15 and 1e-14, gmin 1e-11,
  minbreak 1e-12, itl4 = 100, the input source resistors at 1 mOhm: failed, or passed one sample and
  failed another. Cause: the piecewise-linear corner of the bench's phase source driving the clock
  buffers' high-gain inverters. Fix: the phase generator drives each clock pin through 1 kOhm into
  5 pF (benches/filter_bench.inc): edges of about 15 ns with no corner; the three samples then ran
  through.
- **Whole-filter CI time.** At 4.3 s of one core a period with gear (tt), psrr's 10 runs dominate:
  its settling was cut from 96 to 64 periods (the run starts on the full-scale code's offset, and
  only the sample's own offset, about 5 mV rms at the output, settles: 3 % of it is left).
- **Trim DAC loop overshoot 26 % at slow_cold (CI run on d535e1b, own row dac_loop, max 20 %).**
  Cause: R1 grew from 204.5 to 320 um for the 1 mV step, which moved the pole at vr down towards
  the crossover; the bench also fed the DAC an ideal 0.25 uA instead of its corner's bias. Fix: the
  bench takes ibd from tus_bias, and CC is 10.8 pF (2 x 60u x 60u): overshoot 8-9 % at every corner.

## Review repairs (R1-R12) and the drawn INT1

- **INT3's output common mode sat 0.25 V above vcm and ramped each half period.** Cause: the global
  1 GOhm shunt drained about 0.85 nA from each CMFB gate node between refreshes. Fix: no global shunt
  (R1, R5); tones at tt then reads 21 / 8 / 6 mV of mean common-mode error on v1 / i2 / v3.
- **The shunt biased every whole-filter trim figure.** benches/shunt_op.sp at tt: the 31-to-32 step is
  0.9895 mV without it and 1.8667 mV with 1 GOhm on every node (`--at rsh=1e9`), taken at the
  offset gain of the built counts, 2.4167.
- **25 mV output common-mode step between phases.** Cause: MN3's channel charge on cmfb. Fix: half-size
  dummies on cmfb in tus_cmfb, which leave 4-11 mV.
- **The whole filter's operating point went NaN without the shunt.** Bench elements on the virtual
  grounds and CMFB gates did not help. Fix: .nodeset guesses for the clock-buffer and level-shifter nodes.
- **Power-up deck stopped when the bias start-up fired during the ramp (tt).** Fix: 20 ns step cap. It
  still stops at slow_cold (listed).
- **Faster simulation not found (R10).** reltol 3e-4 with a 400 ns step cap ran at 2.9 s a period in
  12-period trials but stopped with 'timestep too small' at period 149 of a tones run; trtol 20,
  reltol 5e-4, smooth phase sources, slower clock-buffer outputs, trap or gear maxord 2 all stopped or
  ran slower. About 85 % of the time points lie within 20 ns of the four phase edges. The decks stay at
  reltol 1e-4 with a 100 ns cap (3.8 s a period at tt).
- **INT1 layout: gates of multi-finger devices unconnected in LVS.** Fix: conn_gates 1, and the gate
  position computed from the stripe geometry (findlabel picked the wrong label on multi-finger cells
  and shorted ib to avdd).
- **INT1 layout: V1.c and M1.d errors.** Fix: Metal1 pads on stripes and gate bars, the generator's own
  vias off.
- **INT1 layout: LU.a / LU.b with ties every 25 um.** Fix: a tie every 14 um of row.
- **Extracted INT1 crept about 10 mV a period before the step.** Cause: alphabetical trunk order put
  cmfb beside gn (94 fF). Fix: mirrored tracks and trunks between avdd and vss shields; 0.5 mV left.
- **Drawn INT1's step overshot 11 % at slow_cold (limit 8 %) after the CMFB dummies went in.** The
  schematic read 0 %, the layout before the dummies 4.3 %. Removing the two dummies from the extracted
  netlist left 11.9 %, so the devices were not the cause. Cause: the dummies' phi2b connection gave the
  router a phi2b track beside vbref (50 fF, with 1.6 fF from phi2 left to cancel it); each phi2 edge
  kicked vbref, which the CMFB samples, and moved INT1's output common mode by 0.2 V a side. Fix: vbref,
  ib and vcm are routed among the shielded quiet nets. `signoff run signoff/tus_int1.toml`: 0.002 to
  0.004 % at the three corners.
- **Power-up deck stopped at slow_cold ('timestep too small' on inp at 12.65 us of the 20 us ramp).**
  At ss, -40 C the nine tus_lsup shifters stay undecided until dvdd reaches their pull-downs'
  threshold (avdd 1.90 V, dvdd 0.68 V) and then flip together; hold rises in about 10 ns and the hold
  mux switches at inp, which a 20 ns step cap stepped into. Ramps of 18 to 22 us with that cap passed
  except 20 us; itl4 = 50 did not help. Fix: 10 ns step cap in benches/powerup.sp; all three corners
  run (23 / 10 / 9 mV of common mode, 0.5 mV of output at tt).
- **Start-up bench stopped at slow_cold and at ss_passive_bcs ('timestep too small' at 0.2 ns on
  x2.st).** The reference cell was preset by .ic under uic while its other nodes jumped from 0 V.
  Fix: no uic; the run starts from an operating point with the tested cell at 0 V of supply and the
  reference steered by .nodeset. bias_ratio 1.000 at the three corners and the four crossings.
- **psrr at tt, sample 1: 'Transient op failed', every node NaN (xdut.xclk.c1).** At code 63 the deck
  gave Newton no guess for the level shifters. Fix: .nodeset of their states at code 63, as the
  tones deck has for code 32.
- **INT2's CMFB phase was wrong in the stability deck.** The deck held INT2's tus_cmfb with Cs on
  the outputs; INT2 drives its CMFB with the phases swapped. Fix: the deck is now a copy of each
  integrator as built (counts, switches, CMFB phases, DAC, wire loads), and a test holds its
  capacitor lines to the levels'.
- **Faster whole-filter simulation, fourth trial: chgtol.** Over 12.8 periods of tones at tt,
  chgtol 1e-13 took 18 % fewer Newton iterations than the default (22,129 against 26,841, 5,003
  against 6,803 time points); chgtol 1e-12 stopped at 23 us on inp. The gain is too small for the
  budget and was not taken into the decks. The drawn INT1 costs about 1.3 times the schematic's
  time a period (same trial: 7,048 time points, 470 s against 354 s on a loaded machine).
- **An early start-up fault could not be proven**: the bench did not run at slow_cold (above), so
  the planted circuit fault is a trim DAC bit of half weight (tests/faults/dac_bit5_half.patch),
  which the trim_step row catches at every corner (0.74 mV against 0.9 to 1.1 mV).
- **Faster whole-filter simulation, fifth trial: trapezoidal integration.** Over 25.6 periods of tones
  at slow_cold with the drawn INT1, trap took 46,551 Newton iterations against gear's 58,990 (1.27
  times fewer), and trap with a 400 ns step cap 44,058 (1.34 times); both ran through. Over 12.8
  periods at tt, trap took 20,401 against 26,841. trap with chgtol 1e-13 stopped at the first phi1
  edge. 1.34 times is short of the 1.7 the budget needs, and trap stopped in 6 of 10 trim samples
  before the phase sources were smoothed, so the decks stay on gear until a full agreement run
  (tones, one psrr and one trim sample against gear) and every corner and sample have run with it.
- **The whole filter on the drawn INT1 failed PSRR and the trim step.** With INT1's layout key (CI
  run of 3336ff2, stopped after the whole-filter benches) psrr read 35.1-36.9 dB against 40 dB at
  slow_cold and fast_hot (62.8-66.7 dB on the schematic), and the whole-filter trim step 1.13-1.26 mV
  against 0.9-1.1 mV (0.93-1.00 mV on the schematic). tones met: -0.167 to -0.169 dB, 34.29 dB, THD
  -83.3 to -87.9 dB, and the extracted INT1 cost about 8.5 s of one core a period against 5 to 6.
  Cause, read from the extracted netlist: the channel order [avdd, p nets, lone nets, n nets, vss]
  puts gp beside the avdd shield (376 fF) and gn beside vss (498 fF, 22 fF to avdd), so ripple on
  avdd enters the virtual grounds differentially. And 234 fF (gp-rp) and 244 fF (gn-rn) from each
  virtual ground to its switched right plate act as an extra branch that samples the virtual
  ground's offset each period, raising the offset gain from 2.42 by about a fifth. Fix: below.
- **First try at symmetric shields (not kept).** Ordering the quiet tracks and trunks as [lone, p
  nets, vss, n nets, lone, avdd] moved the supply coupling instead of cancelling it: gp-avdd fell
  to nearly 0 but gn-avdd rose to 246 fF, because channels without lone quiet nets leave gn beside
  avdd, and gp-rp / gn-rn stayed at 236 / 241 fF (signoff extract). A symmetric channel needs the
  same net at both ends of the quiet group (a second vss track) and the right plates kept off the
  virtual grounds; that and its whole-filter runs are left for the next layout pass.
- **Symmetric shields, second try (kept in part).** Quiet tracks and trunks in groups, each between
  vss tracks (vss.NAME in layout/tus_int1.tcl, tied to the vss trunk in every channel): [avdd, vss,
  gp gn, vss, rp rn, vss, the CMFB and bias nets, vss, the rest]. gp-avdd fell from 376 fF to under
  5 fF and gp/gn saw equal shields (530 / 532 fF to vss). The whole filter on it (signoff sim,
  psrr and trim at slow_cold and fast_hot, 2 samples each) read PSRR 60.8-63.4 dB, met, but the
  whole-filter trim step rose to 1.23-1.30 mV: the right plates now lay beside vss and each other
  (rp-vss 333 fF, rp-rn 230 fF, which counts twice as rp and rn move apart by the virtual grounds'
  differential offset). Any capacitance on a right plate is a branch with no input that samples
  the virtual ground's offset each period, so it adds to the offset gain by its share of the
  58 branch units (about 2.9 pF): the right plates need the least wire, not only the right
  neighbours.
- **Trim step with the right plates' wiring cut.** Each right plate got an empty track on either
  side and a vss track between rp and rn (rp 341 fF in all, 244 to vss): trim step 1.08-1.13 mV.
  Then the common-centroid quads filled the middle rows first, whole rows at a time, so that the
  branch capacitors sit in the four middle rows and the right plates run in four channels, not ten
  (track length 1,738 um to about 1,050 um a plate): rp 235 fF in all, of which 154 fF to vss and
  2.7 fF to rn (and 62 fF to its own branches' bottom plates, which scale all three branches alike,
  as gp-outp does the integrating capacitor). The cell shrank to 297 x 320 um (area 96,928 um^2).
  signoff run signoff/tus_int1.toml: PASS. (With the two empty tracks of the next note it is
  306 x 335 um, 102,500 um^2.)
- **The trim bench's window mean was biased on the drawn INT1.** The ladder's modes fall by only 0.89
  and 0.94 a period (python/ladder.py modes), so 32 periods of settling leave 15 % of the start's
  error. The deck starts on the state of the code's offset at the ideal offset gain; on the drawn
  INT1 the gain was higher and the mean of periods 32-39 read 1.0-1.4 mV short of the settled
  output (records of the CI-stopped layout key run, refitted). Fix: python/trim.py fits periods
  4-19 with a constant and the three modes; fits over 4-19, 4-39 and 10-39 of the same records
  agree within 0.05 mV. Each code now runs 24 periods in place of 48.
- **Whole-filter trim step at 1.05-1.09 mV with the right plates' wiring at its least.** With
  rp at 154 fF to vss and the trim DAC's R1 of 320 um, the drawn filter read 1.05-1.09 mV (signoff
  sim trim, slow_cold and fast_hot, 2 samples each), too near 1.1 mV for 5 samples a corner; the
  block bench (trimdac, offset gain 2.42) read 0.99 mV. Two empty tracks on either side of each
  right plate took rp to vss from 154 to 124 fF. Fix: R1 from 320 to 336 um (I_u 18.2 nA): the
  block step reads 0.94-0.95 mV (signoff sim trimdac, three corners) and the DAC loop's overshoot
  0.100-0.107 (limit 0.2).
- **'Timestep too small' on the drawn INT1, about one whole-filter run in ten.** trim at fast_hot
  sample 1 (gear) stopped at cmp_clk's fall in period 22, and at slow_cold sample 2 (trap, 10 pF on
  the input pins) at phi2's fall in period 16, both 'trouble with node inp', where no run on INT1's
  schematic had stopped. Before the stop under trap, holdb and the switches' inner body nodes
  alternated in sign from step to step. Magic writes each of the 402 drawn units as its own
  cap_cmim, and the kit's cap_cmim puts 55 mOhm in series with the plate: 402 inner nodes of about
  3 fs. Fix: the whole filter runs Magic's extraction with parallel units merged into one instance
  with m (python/merge_mim.py, `extracted =` in signoff/tusladder.toml); both stopped decks ran
  through with it. Wider cmp_clk edges (40 ns) or 10 pF on the input pins also ran the first deck
  through and were not kept.
- **Faster whole-filter simulation, sixth trial: trapezoidal integration on the drawn INT1.** With
  trap and 10 pF on the input pins, tones at tt read -0.1472 dB, 34.286 dB, -85.94 dB against gear's
  -0.1473 dB, 34.285 dB, -86.71 dB; psrr at fast_hot, samples 1 and 2, 62.65 / 63.12 dB against
  62.53 / 63.19 dB; trim at slow_cold and fast_hot steps within 0.1 uV and offsets within
  0.03 mV. It agreed, but it stopped in one run of eleven with the ringing above, so the decks stay
  on gear (pending ci_budget).

## tus_cal, the model and the flow

- **The search bench read 24.5 mV at fast_hot once.** One of its cases had compiled a copy of
  rtl/tus_cal.sv in which a fault patch was being prepared. Fix: fault patches are made in a copy
  of the project; the rerun read 0.79 mV.
- **Icarus 13 stopped at run time on a `case` over strings** (`%load/v error`). Fix: if and else on
  string compares in model/tus_model_run.sv. `$value$plusargs` can't write an array element either;
  it reads into plain variables first.
- **tus_cal stayed unknown in the model when reset was released before clk's first edge.** Reset
  had been held only by the declaration. Fix: the driver holds rst_n low for two periods.
- **rst_n reached every register of tus_cal directly.** A release near clk's rising edge would
  leave some registers in reset for one more cycle than others, and the SDC had to assume a release
  within a tenth of a period. Fix: a two-stage reset synchroniser, asserted at once and released on
  clk. The power-up wait counts 254 cycles after it, so the decisions and the final code keep their
  cycles from rst_n's release (logic bench, 0 failures).
- **The flow's timing script read 3e12 ns of slack.** `sta::time_sta_ui` scaled a figure that
  `worst_slack` already gives in ns; the check for a timed path caught it. Fix: worst_slack as it is.
- **The flow put delay cells on every output.** A 0.5 ns clock uncertainty applied to hold as well.
  Fix: 0.5 ns for setup, 0.1 ns for hold.
- **Icarus can't read the kit's stdcell specify blocks** ("ifnone with an edge-sensitive path").
  Fix: the gate-level reset test (make reset-gates) runs with -gno-specify, without delays.
- **The model's ripple over a 100 Hz tone grid read 0.0022 dB low.** The passband's maximum is at
  DC. Fix: a 50 Hz grid, two coherent records of 2560 periods with 16 and 15 tones.

## Trim bench with the model's code

- **The comparator's offset measured on a separate tus_comp was not the sample's own.** The kit's
  mismatch is drawn by agauss as the netlist expands, so a deck of another structure draws other
  values. Fix: the trim bench measures the comparator inside the sample's own filter, in a deck
  with exactly the record decks' lines, the outputs forced from vcm +- vd/2 through 1 Ohm. Every
  deck prints delvto of the comparator's input devices and the bench fails if one differs from the
  code-32 record's; all decks agreed at slow_cold and fast_hot.
- **Twenty separate strobe transients took 272 s a sample.** Each solved the whole filter's operating
  point (about 12 s). A single transient that stopped after each strobe, changed the input and went
  on ran in 91 s but failed at fast_hot ('Too many iterations', then 'timestep too small' on inp),
  also with the changes smoothed through an RC. Fix: three passes of levels fixed in advance (4 mV,
  1 mV, 0.25 mV grids), one transient each, about 150 s.
- **Records started on the expected states, 16 periods in place of 24,** rang as much as before: the
  first phi1 jumps 0.6-0.7 mV at the output because the virtual grounds start at vcm whatever the
  OTAs' offsets. The fitted value moved by up to 0.1 mV, so the records stay at 24 periods.
- **The swap does not cancel the whole comparator offset.** Part of the comparator's threshold is
  the same in both swap states (+0.75 mV in slow_cold sample 1), and the calibration trims it into
  the output: that sample's 0.885 mV residual is almost all of it. The records agree (at code 37,
  +0.41 mV read 0 with swap low and +0.60 mV read 1 with swap high). The likely cause is mismatch of
  the swap switches in tus_comp under kick-back; not mended, the residual meets 3 mV and the 1 mV
  stretch in the runs so far. The model takes this part with the filter offset and only the part
  that changes sign as its comparator offset (trim.comp_shift_mv, trim.comp_offset_mv).
- **The model's comparator disagreed with the transistors at the chosen code.** In slow_cold sample
  1 the model put the output at +0.41 mV and the transistors' output read +1.12 / +1.23 mV at the
  strobes: the DAC table of the trimdac deck (own draws, the ladder's ideal offset gain) steps
  0.93 mV a code where the whole filter steps 1.00-1.03 mV. The bench compares the model's decision
  with the transistors' only where both outputs lie on the same side of the threshold by 0.25 mV
  or more; the others are printed as not compared.
- **python/model.py failed when given a relative folder**, because iverilog's output path was read
  from inside the folder. Fix: the folder is made absolute.

## The comparator's fixed offset and the cheaper offset benches (R15, P9, R17)

The comparator's threshold has two parts. The part that changes sign with cmp_swap is cancelled
between the two searches; the part that keeps its sign (the fixed part) moves both thresholds the
same way, and the calibration trims it into the output. benches/comp_offset.sp prints the two
thresholds (comp_threshold_mv with swap low, comp_threshold_swap_mv with swap high, each the input
at which the decision turns) and their parts: comp_offset_mv = (low - high)/2, which
comp_offset_3sigma holds to +-8 mV, and comp_fixed_mv = (low + high)/2, which comp_fixed_3sigma
holds to +-1.2 mV, the bound of the residual budget below. The model takes the fixed part as
comp_fixed, ahead of the swap (model/tus_model.sv).

- **The eight sign triples missed the worst residual.** With the fixed part at +-1.2 mV only at the
  ends of the filter offset's range, the search bench read 1.80 / 1.86 / 1.72 mV (tt / slow_cold /
  fast_hot, tree of 7b67615); a fine sweep of the filter offset with the fixed part at +-1.2 mV read 1.90 / 1.91 /
  1.97 mV. Fix: the search bench runs the triples and that sweep as well (1818 cases a corner,
  3.9 core-minutes for the three corners on this machine, against 1.9 in the CI run of 7690679).
- **The offset deck's operating point failed at slow_cold sample 13** (the bias went to nan through
  gmin and source stepping). Fix: .nodeset of the CMFB gates at 0.85 V, where the transient deck's
  .ic held them. The other 89 runs moved by at most 0.02 uV with it.
- **The comparator deck's thresholds were lost after the first strobe.** A vector made by `let` after
  a tran lives in that tran's plot and the next tran hides it. Fix: every vector is made before the
  first tran, in the constant plot.
- **The comparator bench strobed with a ramp that tus_lsup does not make.** Its clock was a 15 ns
  ramp at avdd levels, said to be "as tus_lsup drives it"; tus_lsup's output rises in 0.46 ns (10
  to 90 %, slow_cold). The edge moves the comparator's thresholds: on the same 30 seeds a sample's
  part that cmp_swap reverses moved by up to 3.1 / 1.8 / 4.2 mV (tt / slow_cold / fast_hot), and the
  fixed part's sigma grew from 0.09 / 0.17 / 0.07 mV to 0.29 / 0.47 / 0.26 mV, which matches the ten
  trim samples measured inside their own filters (sigma 0.39 mV, review R15). The source is not the
  cause: through 1 Ohm in place of 1 kOhm (`--at rsrc=1`, slow_cold, samples 1-6, ramp clock) the
  fixed part moved by at most 0.03 mV; with only the clock through tus_lsup it moved as with both
  (same six samples). Fix: clk and cmp_swap through tus_lsup from 1.2 V levels, as in the filter and
  in benches/comp.sp. comp_fixed_3sigma then missed its 1.2 mV at slow_cold (-1.43 / +1.39 mV, 30
  samples); the attempt below met it but was not kept, and the row stays in signoff/pending.

### A slower tail edge inside the comparator, tried and not kept (R15)

The screening below points to the input pair's kick-back through the swap switches: when the tail turns on,
the pair's sources fall and pull its gates down (gp dipped 107 / 126 / 102 mV at tt / slow_cold /
fast_hot, nominal, 1 mV input), and the dip recovers through switches whose resistances differ by
their own mismatch. With swap low gp hangs on one switch, with swap high on another, so that part
of the threshold keeps its sign. Three fixes were screened on slow_cold samples 19 and 25, the two
largest fixed parts of the 30 (-1.23 / +0.89 mV), on copies of the comp_offset runs with only
tus_comp's subcircuit replaced (devices added after the existing ones, so those keep their draws):

| fix | sample 19 | sample 25 |
|---|---|---|
| none (tree of 515ba8f) | -1.23 mV | +0.89 mV |
| tail gate ramped inside the cell, PMOS 0.5/4 into 54 fF (ct 10-90 % in 17-19 ns) | -0.42 | +0.30 |
| the same, PMOS 0.5/10 (ct 10-90 % in 44-48 ns) | -0.23 | +0.17 |
| 100 um2 cap_cmim on gp and on gn | -1.11 | +0.83 |
| swap switches four times as wide (8u NMOS, 16u PMOS) | -0.27 | +0.23 |

The caps only share the kick; the wider switches help as expected (a resistance mismatch falls
faster than the resistance), but load the filter's output and leave the kick as it is. Tried in
full: the tail's gate ct driven inside tus_comp by an inverter and a 0.5/10 PMOS into a 6x6 um
cap_cmim, with an NMOS pull-down (1.5u in the end, below), so the filter's cmp_clk and tus_lsup
keep their edges (clk still releases the precharge at once). The decision came 25-30 ns after
clk (against 4 ns), inside the trim bench's 200 ns strobe; gp dipped 44-48 mV.

- **The ramp's cell stopped decks with 'timestep too small'.** With a 1u pull-down on ct the trim
  bench's third comparator pass of tt sample 1 stopped at the fourth strobe's clk fall (on inp; the
  old cell ran the same deck); with 4u, tt sample 2 stopped the same way (on xdut.xlsc.n1); with 2u
  both ran, but comp_offset tt sample 15 stopped 35 ns into a strobe (on inp), where the 1u cell
  had run all 90 runs. The pull-down only adds junction capacitance to ct while clk is high, so
  these look like the solver's limits rather than the circuit's; 1.5u ran all three decks. Not mended at the root: the
  whole-filter and comparator decks stay near ngspice's limits at a strobe's edges with this cell,
  and another sample or corner may stop one (it fails; it is never read as a pass).
- **The noise deck credited the slow ramp with gm it does not have.** benches/comp_noise.sp takes
  the input-referred density at the full-tail operating point and a window of the integration time;
  with the ramp that time grew from about 3 ns to 22-28 ns and the figure fell to 0.047-0.064 mV,
  but the pair integrates at a fraction of the full gm. A decision's white noise is
  2kT gamma / (integral of gm dt); the tried deck scaled the variance by gm_full * tint / (integral
  of gm dt) of the strobed cell's input device over the window (comp_gm_scale, about 7 with the
  ramp; it scales the switches' and source's part too, which errs high), and read 0.127-0.165 mV.
  With the old cell the factor is about 1.17 (0.90 against 1.05 pS s, tt, nominal), so its figures
  read some 8 % low; the deck went back with the cell (fcbe9ff has the scaled deck).

- **In the filter the ramped comparator disagreed with its own thresholds.** The trim bench at tt
  (merged with main's a6a0532, 1.5u cell) measured the comparator of sample 2 inside its filter with
  the outputs forced through 1 Ohm (swap-low threshold between -2.50 and -2.25 mV by the third
  pass's strobes), yet in the records it read 1 at -4.19 mV (code 21, period 12) and 0 at -0.93 mV
  (code 33, period 20), both with swap low: comparator_path 2 (at most 0). No single threshold fits
  both, so the input it decided on was not the held output. Not attributed; the likely place is the
  kick-back into INT3's held outputs, which a 4 ns decision outran and a 30 ns integration does not
  (the forced decks cannot show it). Sample 1 read no mismatch, residual 1.022 mV (offset_trimmed_1mv
  missed, stretch), sample 2 0.662 mV; the old cell's tt figures for these two samples were not run.
  The cell was not kept: the brief for this work holds a comparator change to the trim bench passing
  at tt. tus_comp and the noise deck are as before.

Runs, 25 Dec 2026, on this branch: `signoff sim signoff/tusladder.toml comp_offset --corner
slow_cold --samples 30 -j 2` on the tree of 515ba8f (-1.43 / +1.39 mV); the same with the 1u cell
(-0.27 / +0.26 mV, sigma 0.088 mV), then `--corner tt,fast_hot` (-0.16 / +0.15, -0.16 / +0.15 mV);
`signoff sim signoff/tusladder.toml comp comp_noise --corner tt,slow_cold,fast_hot -j 2` (comp_ok 1
at every corner; comp_noise 0.127-0.165 mV with the gm correction, 2u cell); `signoff sim
signoff/tusladder.toml trim --corner tt --samples 2 -j 2` (1u: stopped in sample 1; 4u: stopped in
sample 2; 1.5u after merging main: ran, above). The 1.5u cell, `signoff sim
signoff/tusladder.toml comp_offset --corner tt,slow_cold,fast_hot --samples 30 -j 2`: all 90 runs
ran, comp_fixed_3sigma -0.16 / +0.15, -0.26 / +0.25, -0.16 / +0.15 mV (tt / slow_cold / fast_hot),
comp_offset_3sigma at most 4.70 mV. Not run on the ramped cell: trim at slow_cold and fast_hot
(where comparator_path gates), the search bench and the whole-filter benches.

### Swap switches twice as wide (R15, kept)

The screening above showed the fixed part falling with wider swap switches, without the ramped
cell's slower decision. tus_comp's eight swap switches went from 2u NMOS / 4u PMOS to 4u / 8u
(about 0.75 kOhm at 1.5 V), half of what was screened, so that INT3's held outputs see less
switch capacitance. `signoff sim signoff/tusladder.toml comp_offset comp comp_noise --corner
tt,slow_cold,fast_hot --samples 30 -j 7` (build/r15/all2x, 25 Dec 2026, on the tree after merging
the comp and noise branches): comp_fixed_3sigma -0.39 / +0.37 mV at tt, -0.76 / +0.74 mV at
slow_cold, -0.35 / +0.33 mV at fast_hot (+-1.2 mV; -1.43 / +1.39 mV at slow_cold before);
comp_offset_3sigma -3.98 / +4.89, -4.04 / +4.94, -4.06 / +4.97 mV (+-8 mV); comp_decisions 1 at
every corner; comp_noise 0.113 / 0.104 / 0.123 mV (at most 0.3 mV; 0.130 / 0.118 / 0.139 before:
the switches' thermal noise fell). The noise deck's figure reads about 8 % low for this cell (the
gm over the integration, above); that leaves it under half of the limit. The trim bench on
it, `signoff sim signoff/tusladder.toml trim --corner slow_cold,fast_hot --samples 5 -j 7`
(build/r15/trim2x): every deck ran, comparator_path 0 in all ten samples (the decisions in the
running filter agree with the thresholds found with the outputs forced), the same-sign part 0 to
0.25 mV (0.375 mV before), residuals 0.104-1.461 mV, steps 0.956-1.034 mV.


### Residual budget

The residual after the search, at the largest-step corner, adds the parts that can line up and
sums the random ones in quadrature (architecture.md, Budgets: residual offset; review P9):

| part | bound | how it adds |
|---|---|---|
| one code of the trim DAC (both searches round down) | 1.1 mV | linearly |
| settling and drift | 0.3 mV | linearly |
| comparator and filter noise in the decisions | 0.5 mV | in quadrature |
| the DAC's non-linearity between the two codes | 0.5 mV | in quadrature |
| the comparator's fixed part, 3 sigma (comp_fixed_3sigma) | 1.2 mV | in quadrature |
| sum | 1.1 + 0.3 + (0.5^2 + 0.5^2 + 1.2^2)^0.5 = 2.79 mV | against 3 mV |

The linear sum, 3.6 mV, would pass 3 mV, but the three random parts are independent draws of
mismatch and noise. The search bench runs the model at the corner's DAC table and comparator noise
with the fixed part at its bound, both signs, and reads 1.90 / 1.91 / 1.97 mV at worst
(`signoff sim signoff/tusladder.toml search --corner tt,slow_cold,fast_hot -j 2`, tree of 5d84ce0,
25 Dec 2026).

### Cheaper offset decks, compared sample by sample

The two 30-sample offset rows took 180 runs of about 10 s. benches/offset.sp now takes each OTA's
offset from one operating point, the OTA in unity feedback with its own CMFB, bias and (OTA1) the
DAC at code 32; the switched-capacitor CMFB has no DC path, so a source on each cmfb node stands for
its steady state, cmfb - outcm = vbref - vcm (in the old 8-period transient OTA1's output common
mode was still at 1.44 V at period 7 against 1.52 V at the operating point, tt sample 1, and its
offset moved 0.4 uV per 100 mV of common mode).
benches/comp_offset.sp strobes once 20 ns into each transient and reads q 120 ns later with clk
still high (140 ns in place of 1.3 us), and bisects to 62.5 uV: 8 strobes over +-8 mV with swap
low, 7 over +-4 mV about the opposite threshold with swap high, and 10 more over +-32 mV only when
a bisection ends at an end of its interval (15 strobes in place of 24). The kit's devices are the
same instances in the same order, so a seed draws the same mismatch. The comparison below is of
that deck (9377d71), still on the old deck's 15 ns ramp clock; the clock through tus_lsup (fc16b4d,
above) then changed what the deck measures, by design, and its figures are given after the table.

Cost on this machine (python/bench_times.py over the runs below): the old decks 12.4 s (comparator)
and 10.4 s (filter) a run at tt, the new ones 4.9 s and 1.5 s a run over the three corners; the
two rows' 180 runs take 9.6 core-minutes, against 32.9 in the CI run of 7690679.

Runs, 25 Dec 2026. Before: the decks of 9b6a45b, copied to build/comp/old/ under a build-only
configuration that includes signoff/tusladder.toml and adds them as benches comp_offset_old and
offset_old with rows of 30 samples:
`signoff sim build/comp/old/cmp.toml comp_offset_old offset_old --corner tt --samples 30 -j 2`,
the same at slow_cold and fast_hot with `--samples 5`, and offset_old at slow_cold with
`--samples 13`. After: `signoff sim signoff/tusladder.toml comp_offset offset --corner
tt,slow_cold,fast_hot --samples 30 -j 2` on the tree of 9377d71 with the comp_fixed_3sigma row
(committed in 7b67615) for the comparator, and the same for offset on 6abf0bb (with .nodeset).
The old deck's comp_offset_mv and comp_offset_swap_mv are the two thresholds. Figures in mV:

| corner | sample | threshold, swap low: before / after | swap high: before / after | fixed part: before / after | filter offset: before / after |
|---|---|---|---|---|---|
| tt | 1 | -2.4766 / -2.4688 | +2.6172 / +2.6250 | +0.0703 / +0.0781 | +5.7938 / +5.7962 |
| tt | 2 | -2.1953 / -2.2188 | +2.3359 / +2.3125 | +0.0703 / +0.0469 | +9.3541 / +9.3542 |
| tt | 3 | -1.3516 / -1.3438 | +1.4922 / +1.5000 | +0.0703 / +0.0781 | -1.1303 / -1.1299 |
| tt | 4 | +3.0078 / +2.9688 | -2.9766 / -3.0000 | +0.0156 / -0.0156 | +4.8808 / +4.8798 |
| tt | 5 | +2.4609 / +2.4688 | -2.3828 / -2.3750 | +0.0391 / +0.0469 | +1.5017 / +1.5019 |
| tt | 6 | -0.5234 / -0.5312 | +0.2266 / +0.2500 | -0.1484 / -0.1406 | +0.2293 / +0.2295 |
| tt | 7 | -1.7891 / -1.7812 | +1.8984 / +1.8750 | +0.0547 / +0.0469 | +1.2124 / +1.2110 |
| tt | 8 | -1.0859 / -1.0938 | +1.0234 / +1.0000 | -0.0312 / -0.0469 | +1.6216 / +1.6203 |
| tt | 9 | -0.3828 / -0.4062 | +0.3672 / +0.3750 | -0.0078 / -0.0156 | -8.0722 / -8.0720 |
| tt | 10 | +1.7734 / +1.7812 | -1.8359 / -1.8125 | -0.0312 / -0.0156 | +0.3132 / +0.3133 |
| tt | 11 | +0.5078 / +0.5312 | -0.4297 / -0.4375 | +0.0391 / +0.0469 | -5.4313 / -5.4310 |
| tt | 12 | -1.1641 / -1.1562 | +0.8359 / +0.8125 | -0.1641 / -0.1719 | +0.0300 / +0.0312 |
| tt | 13 | +2.8672 / +2.8438 | -2.9297 / -2.9375 | -0.0312 / -0.0469 | +2.9215 / +2.9226 |
| tt | 14 | +2.9609 / +2.9688 | -2.9453 / -2.9375 | +0.0078 / +0.0156 | +0.8672 / +0.8674 |
| tt | 15 | +0.8359 / +0.8438 | -0.8359 / -0.8125 | +0.0000 / +0.0156 | +2.1981 / +2.1994 |
| tt | 16 | +2.6484 / +2.6562 | -2.7891 / -2.8125 | -0.0703 / -0.0781 | +4.8840 / +4.8845 |
| tt | 17 | +2.3359 / +2.3438 | -2.3047 / -2.3125 | +0.0156 / +0.0156 | -0.0554 / -0.0566 |
| tt | 18 | +1.7266 / +1.7188 | -1.6016 / -1.6250 | +0.0625 / +0.0469 | -1.0387 / -1.0382 |
| tt | 19 | +4.7891 / +4.7812 | -5.3047 / -5.3125 | -0.2578 / -0.2656 | -3.0789 / -3.0778 |
| tt | 20 | +0.9922 / +0.9688 | -0.8984 / -0.8750 | +0.0469 / +0.0469 | -3.0233 / -3.0224 |
| tt | 21 | +2.0703 / +2.0938 | -2.0859 / -2.0625 | -0.0078 / +0.0156 | +0.7643 / +0.7655 |
| tt | 22 | -0.3516 / -0.3438 | +0.2109 / +0.1875 | -0.0703 / -0.0781 | -0.2926 / -0.2914 |
| tt | 23 | +1.9297 / +1.9062 | -1.8828 / -1.8750 | +0.0234 / +0.0156 | -8.0673 / -8.0673 |
| tt | 24 | -0.3672 / -0.3438 | +0.2109 / +0.1875 | -0.0781 / -0.0781 | +4.4554 / +4.4540 |
| tt | 25 | -0.2578 / -0.2812 | +0.6172 / +0.6250 | +0.1797 / +0.1719 | -7.0573 / -7.0571 |
| tt | 26 | +0.4141 / +0.4062 | -0.2422 / -0.2500 | +0.0859 / +0.0781 | -1.1261 / -1.1256 |
| tt | 27 | -0.7734 / -0.7812 | +0.6953 / +0.6875 | -0.0391 / -0.0469 | +3.0731 / +3.0727 |
| tt | 28 | -0.6953 / -0.7188 | +0.4297 / +0.4375 | -0.1328 / -0.1406 | +0.4992 / +0.5014 |
| tt | 29 | +2.1484 / +2.1562 | -1.9922 / -2.0000 | +0.0781 / +0.0781 | +0.8987 / +0.8979 |
| tt | 30 | -1.2266 / -1.2188 | +1.1328 / +1.1250 | -0.0469 / -0.0469 | -6.3880 / -6.3883 |
| slow_cold | 1 | -2.1016 / -2.0938 | +2.2734 / +2.2500 | +0.0859 / +0.0781 | +5.6002 / +5.5993 |
| slow_cold | 2 | -1.7578 / -1.7812 | +2.1484 / +2.1250 | +0.1953 / +0.1719 | +8.9342 / +8.9343 |
| slow_cold | 3 | -1.2266 / -1.2188 | +1.5078 / +1.5000 | +0.1406 / +0.1406 | -0.9912 / -0.9907 |
| slow_cold | 4 | +2.4766 / +2.4688 | -2.2266 / -2.2500 | +0.1250 / +0.1094 | +4.3496 / +4.3503 |
| slow_cold | 5 | +2.2734 / +2.2812 | -2.3359 / -2.3125 | -0.0312 / -0.0156 | +1.4252 / +1.4226 |
| fast_hot | 1 | -2.7734 / -2.7812 | +2.9141 / +2.9375 | +0.0703 / +0.0781 | +5.9508 / +5.9526 |
| fast_hot | 2 | -2.5234 / -2.5312 | +2.6016 / +2.6250 | +0.0391 / +0.0469 | +9.6805 / +9.6803 |
| fast_hot | 3 | -1.4141 / -1.4062 | +1.5078 / +1.5000 | +0.0469 / +0.0469 | -1.1787 / -1.1784 |
| fast_hot | 4 | +3.5391 / +3.5312 | -3.5703 / -3.5625 | -0.0156 / -0.0156 | +5.3049 / +5.3039 |
| fast_hot | 5 | +2.6641 / +2.6562 | -2.5391 / -2.5625 | +0.0625 / +0.0469 | +1.6194 / +1.6196 |
| slow_cold | 6 | | | | -0.0364 / -0.0349 |
| slow_cold | 7 | | | | +1.0720 / +1.0713 |
| slow_cold | 8 | | | | +1.6566 / +1.6551 |
| slow_cold | 9 | | | | -7.7669 / -7.7677 |
| slow_cold | 10 | | | | +0.3473 / +0.3450 |
| slow_cold | 11 | | | | -5.1201 / -5.1207 |
| slow_cold | 12 | | | | -0.0565 / -0.0558 |
| slow_cold | 13 | | | | +2.6468 / +2.6483 |

Largest differences: at tt (30 samples) 39.1 uV on the swap-low threshold, 23.4 uV on the
swap-high one, 23.4 uV on the part that cmp_swap reverses, 31.2 uV on the fixed part and 2.3 uV on
the filter offset; at slow_cold 23.4 / 23.4 / 15.6 / 23.4 uV and 2.6 uV on the filter (13
samples); at fast_hot 7.8 / 23.4 / 15.6 / 15.6 uV and 1.8 uV. Every figure agrees
within 0.1 mV: the bisection's last interval (62.5 uV against 15.6 uV) is most of it. Not run:
the old decks on slow_cold and fast_hot samples past 5 (past 13 for the filter).

The rows on the new decks (same runs): comp_offset_3sigma -4.94 / +6.21 mV at tt, -4.39 / +5.53
at slow_cold, -5.60 / +6.99 at fast_hot (+-8 mV); comp_fixed_3sigma -0.28 / +0.26 mV at tt,
-0.52 / +0.50 at slow_cold, -0.21 / +0.20 at fast_hot (+-1.2 mV), all on the 15 ns ramp clock;
filter_offset_3sigma -12.34 / +12.39, -11.77 / +11.79, -12.75 / +12.89 mV (+-15 mV).

## Noise estimate per phase (R16)

- **The OTA term was not derived per phase.** python/noise.py took the OTA's unity-feedback output
  variance (5 pF a side), divided it by the feedback factor and treated it as an offset at the
  virtual ground, through every branch of its integrator and, for INT3, added in magnitude to the
  output. Causes: (1) the sampled virtual ground in the transfer phase is the input-referred density
  over the closed-loop bandwidth, b times the unity-feedback figure, so the term was 1/b^2 over
  (b = 0.70-0.83); (2) an integrator's noise in its hold phase, which the next integrators sample, was
  not counted; (3) INT1's delay-free damping lies across C_int in phi1 and carries no virtual-ground
  noise; (4) the integrators' outputs drive 0.8-6.2 pF in their phases, not 5 pF, so their closed-loop
  bandwidths, and the sampled variances, differ from the unity deck's. Fix: the noise at each
  virtual ground at the end of each phase from a .noise run of the OTA in its own integrator's
  capacitors in that phase (PHASE_DECK); the transfer-phase sample through the branches that carry
  it and, for INT3, coherently straight onto the output; the hold-phase sample through the branches
  that read that output, coherently where two read it at once; the 1/f part through both phases'
  paths together. Tests: tests/test_noise.py (a synthetic one-pole spectrum; each of the six white
  terms against a time-domain run of the charge equations, 120,000 periods; a factor of 2 fails).
- **Figures, noise bench, `signoff sim signoff/tusladder.toml noise --corner C`, schematic,
  0-3.4 kHz, uV rms differential** (before: the CI run of 7690679; after: this branch's tree):

  | corner | before: OTA / total | b x unity (5 pF): OTA / total | each phase's own load: transfer, hold, 1/f, OTA / kT/C / total | dynamic range before / after, dB |
  |---|---|---|---|---|
  | tt | 86.4 / 108.1 | 70.9 / 96.2 | 60.4, 36.8, 51.4, 87.4 / 65.0 / 108.9 | 74.38 / 74.31 |
  | fast_hot | 95.9 / 121.6 | 78.8 / 108.6 | 69.1, 42.0, 57.5, 99.2 / 74.7 / 124.2 | 73.35 / 73.17 |
  | slow_cold | 74.6 / 92.5 | 61.2 / 82.1 | 50.8, 31.1, 44.0, 74.1 / 54.6 / 92.0 | 75.73 / 75.77 |

  The middle column is the plan's formula (input-referred density times b GBW pi/2 with the unity
  deck's GBW); each phase's .noise run reads INT1's and INT2's sampled variances 2.6-4.8 times
  higher and INT3's 0.83-0.87 times (tt). The dynamic range (model.dr_db, 0.5657 V rms over the
  estimate) is computed here with python/model_bench.py's dynamic_range_db from these figures; the
  model bench itself was not run.
- **The noise transient's seed was not the one it named.** python/noise_tran.py wrote
  `.options seed=16` into its deck and printed seed 16, but signoff's header for the corner, included
  above it, sets `.option seed=1`, and ngspice keeps the first seed option it reads (the second only
  warns "Multiple 'option seed=val|random' found"): a deck with a trrandom source and the two options
  in the orders 1,16 / 16,1 / 1,1 / 16,16 drew the values of 1, 16, 1 and 16 (ngspice -b by hand,
  2026-12-25). The draws were fixed, but under another seed than the record named. Fix: the deck sets
  no seed of its own and the record names the header's (noise_tran.seed_in_effect, which fails when
  the header sets none); tests/test_noise_tran.py.
- **The model bench's 12 kHz transistor record found no operating point at slow_cold (fixed below).**
  `signoff sim signoff/tusladder.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 1` on commit
  96c9dbf (2026-12-25, the drawn INT1's extraction from `make all`) gave dr_db 74.31 at tt and 73.17
  at fast_hot, but at slow_cold model12k.sp stopped before its first step: dynamic gmin stepping,
  true gmin stepping and source stepping failed, then 'Transient op failed, timestep too small,
  trouble with node inp'. The same deck cut to 1 us by hand failed alike without filter_steps.inc
  and with zero initial states (v1ic = i2ic = v3ic = 0), so neither R17's step control nor the
  steady-state guesses cause it. Cause and fix: the OTAs' bias decoupling capacitors and a guess for vbref ("No operating point
  at slow_cold without mismatch", under Simulation cost).

## Third review repairs: INT1's bias nets (R13, P10)

- **Clock tracks kicked OTA1's cascode gates in the drawn INT1.** The layout script shielded the
  capacitor plates, vbref, ib and vcm, but left xota_vcp and xota_vcn among the routed nets beside
  the phases, and paired nets by the p/n ending of their names: vcp and vcn became a "pair" on either
  side of the phases (extracted: vcp 28.9 fF to phi1 and 8.9 fF to phi1b, vcn 23.0 fF to phi2b, and
  56 fF each to the CMFB's op and on). Cause: the quiet nets were a list of names, and the pairing a
  rule on names. Fix (layout/tus_int1.tcl, xschem/tus_ota.sch):
  - bias nets found by role in the netlist: the gate and drain of every diode on the rail of its
    source (ib and vcp on avdd, vbref and vcn on vss), and every other gate net that is no port and
    has no partner (cmfb, on vss). Each runs as a quiet net between tracks of its own rail, in every
    channel and on its trunk, ahead of the virtual grounds;
  - decoupling MIMs of 4 Cu (0.19 pF) from ib, vcp, vcn and vbref to their rails, in tus_ota (so
    LVS matches and INT2 and INT3 carry them too), drawn on the dummy ring's row next to the
    transistors. cmfb has none: a capacitor on the common-mode loop's summing node would divide
    Cc and slow that loop;
  - differential partners from the circuit: the input pair (equal devices on one common source that
    is also their body) seeds them, and equal devices whose nets differ by known partners give the
    rest. The script finds the twelve true pairs and no other;
  - the nets without a partner (the phases among them) lie between vss tracks, and a vss track
    closes every channel. With the partner ordering alone, one half of each pair still ended beside
    vss and the other beside nothing: outp 256 fF to vss against outn 418 fF, the common-mode kick
    came out as a differential one and v1 jumped 6.2 mV at phi1's fall (slow_cold). With the closing
    tracks outp and outn read 482 and 457 fF, and op and on see the phases alike.
  - the bias nets are labelled in the top cell, so the bench's probes reach them under a layout fault.
  Cost: the cell grows from 305.9 x 335.1 um (102,504 um2) to 312.3 x 361.1 um (112,781 um2), the
  decaps' 16 units sitting in places the ring already had. DRC and LVS pass
  (`signoff run signoff/tus_int1.toml --only drc,lvs`, commit 33506c2).

  Figures of the int1 bench, each from `signoff sim signoff/tus_int1.toml int1 --corner C`
  (with `--schematic` for the schematic); "before" is the layout of 9b6a45b with the bench of
  9b3411c, "after" commit 33506c2. Glitch: largest excursion of v1 from its held value between
  phi1's fall and phi2's rise; recovery: from each hold-phase edge to the last time v1 lies 0.1 mV
  or more off the held value; swings peak to peak over the period before the step.

  | run, corner | glitch mV | recovery us | vcp mV | vcn mV | vbref mV | cmfb mV | ib mV |
  |---|---|---|---|---|---|---|---|
  | schematic without decaps, slow_cold (9b3411c) | 1.27 | 0.141 | 44.9 | 39.0 | 27.5 | 53.1 | 0.91 |
  | schematic without decaps, tt (9b3411c) | 1.32 | 0.116 | 73.0 | 56.8 | 34.4 | 73.6 | 1.45 |
  | schematic, slow_cold | 1.27 | 0.140 | 20.1 | 5.7 | 19.8 | 52.9 | 0.65 |
  | schematic, tt | 1.32 | 0.116 | 34.0 | 9.4 | 26.1 | 73.4 | 1.04 |
  | schematic, fast_hot | 1.39 | 0.097 | 49.1 | 14.1 | 35.0 | 97.9 | 1.49 |
  | extracted before, slow_cold | 2.94 | 0.327 | 802.7 | 891.0 | 56.3 | 61.3 | 7.83 |
  | extracted before, tt | 3.21 | 0.290 | 879.7 | 968.3 | 61.9 | 62.2 | 8.23 |
  | extracted after, slow_cold | 0.65 | 0.327 | 18.7 | 6.8 | 21.8 | 32.8 | 2.89 |
  | extracted after, tt | 0.71 | 0.292 | 27.9 | 8.0 | 25.9 | 31.0 | 3.13 |
  | extracted after, fast_hot | 0.77 | 0.260 | 37.2 | 9.4 | 31.0 | 30.2 | 3.36 |

  The review's figures came from its own deck (glitch 8.3 mV against 0.17 mV, about 365 ns against
  130 ns); this bench reproduces the swings of vcp and vcn and the recoveries, and reads a smaller
  glitch on both netlists. The extracted glitch is now under the schematic's: the wiring's load on
  the outputs and virtual grounds smooths the switches' spike at phi1's fall.
- **The recovery after phi2 rises did not move with the fix: 0.327 us at slow_cold before and
  after.** vcp and vcn are shared by both halves, so their kicks are common mode, and v1 recovers
  from INT2's branch taking charge at the OTA's own speed. The extracted INT1 settles slower than the
  schematic because of its wiring loads: a copy of the slow_cold schematic deck with the extracted
  loads added as capacitors (outp, outn 480 / 460 fF; gp, gn 495 / 490 fF; trp, trn 105 / 102 fF to vss)
  read 0.196 us against 0.140 us. The limit of 1.0 us holds with 3 times margin; the v1 of the hold
  phase also sits about 0.1 mV from its final value until phi2, so the recovery after phi1's fall
  reads the whole 98 ns gap on the extracted netlist.
- **The glitch and recovery rows do not catch an unshielded cascode gate; the swing row does.**
  tests/faults/unshielded_vcp.patch routes xota_vcp beside phi1 with no shield and keeps its decap
  (35 fF from phi1, 28 fF from phi2, extracted; DRC and LVS pass). At slow_cold: vcp swings 337.6 mV,
  glitch 0.59 mV, recovery 0.326 us. `signoff run signoff/tus_int1.toml --only faults -j 2`
  (commit dc3b699): caught by int1_swing_vcp at all three corners,
  337.6 to 453.4 mV against 100 mV.

## Simulation cost (R17, P7)

The settings that review R17 measured on the tones deck (gear, reltol 1e-4, trtol 50, a 400 ns step
cap and breakpoints 12 and 13 ns after each phase ramp starts) went into benches/filter_steps.inc,
which the long whole-filter records include after filter_bench.inc: tones, tones_schematic, psrr,
the model bench's transistor record and the trim bench's four records. Each trial below ran one
bench at one corner on this machine, on the design before INT1's decoupling capacitors (same design
before and after in each comparison), 25 Dec 2026.

- **tones at tt.** gain -0.1466 dB, attenuation 34.2791 dB, THD -86.6 dB, power 0.4319 mW, common
  mode 33.44 / 7.73 / 6.26 mV, peaks 82.86 / 38.73 / 20.34 mV: within the issue's tolerances of the
  CI run of 7690679; 582 s of CPU against about 1060 s.
- **The trim bench stopped 4-5 ns into a cmp_clk edge** ('timestep too small', tt samples 2 to 5,
  under trtol 50 and under trtol 20). Cause: the comparator's level shifter and latch switch there,
  away from any phase breakpoint. Fix: breakpoints 3, 3.5 and 4 ns after each cmp_clk edge starts
  (bk3, a source into a resistor of its own) in every deck that strobes the comparator: tones, psrr,
  powerup, the model bench's record and the trim records. With them the four failing decks ran.
- **The trim bench's comparator passes moved a threshold by one bisection step.** With trtol 50 at
  slow_cold, samples 3, 4 and 5 moved a threshold by 0.125 mV, and sample 4's code went from 26 to
  25 (residual -0.476 to -1.412 mV, outside the 1 mV stretch). The records agreed (offsets within
  0.009 mV, steps within 0.0001 mV). Fix: the passes keep filter_bench.inc's settings alone (no
  filter_steps.inc, no bk3); the records take the new ones.
- **Trim records not shortened.** Fitting each 24-period record over periods 4 to P-4 moved the
  settled value by -0.08 mV at P = 20 and -0.28 mV at P = 16 (slow_cold sample 1), against 0.05 mV
  allowed; each of the four records serves a row, so they stay at 24 periods.
- **powerup stopped at fast_hot** ('timestep too small' on inp at 11.2 us) with a 10 ns breakpoint
  grid through the supply ramp and a 400 ns cap, under trtol 7, 20 and 50. Cause: the nine level
  shifters flip and the bias starts away from any breakpoint; a breakpoint restarts the step small
  but does not hold it small. A 10 ns cap over the whole run passes and saves nothing. Fix (P7): a
  12 MHz sine into a 1 kOhm, 1 pF network of its own, switched off at 30 us, holds the step near
  6 ns by its truncation error (5058 points in the first 30 us at fast_hot); then trtol 50, the
  breakpoints and the 400 ns cap. Figures (v1, i2 and v3 common mode in mV, settle time in ms)
  against the CI run of 7690679: tt 33.428 / 10.080 / 10.154 / 0.5984 (33.3 / 9.679 / 10.33 /
  0.6024), slow_cold 40.816 / 8.976 / 9.511 / 0.5794 (40.73 / 8.815 / 9.671 / 0.5796), fast_hot
  26.170 / 11.558 / 11.307 / 0.6566 (25.93 / 11.27 / 11.08 / 0.6566); 287 s of CPU against about
  640 s at each corner. Some common-mode figures move by up to 0.4 mV, within the 1 mV allowed.
- **psrr's 64-period record from period 8 read high.** The 1 kHz figure of tt sample 1 was 74.7 uV
  from period 8 and 51.9 uV from period 20 (50.97 uV on 144 periods in doc/psrr-floor.md's earlier
  run), and `make psrr-floor` gave margins of only 10.28 and 17.81 dB. Cause: until about period
  16 the bias and common-mode loops still settle in ways the ladder's three modes leave out (fit
  residual about 5 uV from period 8, under 0.4 uV from period 20); adding the modes' derivatives as
  columns made it worse. Fix: the deck runs 84 periods and the record of 64 starts at period 20.
- **The trim bench still took 10.4 minutes of one core a sample** (`signoff sim
  signoff/tusladder.toml trim --corner slow_cold --samples 2 -j 2`, commit f13cf4f, beside other
  runs): four records of about 2 minutes each (24 periods, an operating point of about 9 s, three
  strobes), three comparator passes of about 1.2 minutes (30 strobes in all, some 258 accepted
  points a strobe, 40 % of them at the comparator's reset edge) and the DAC and noise decks. Cause:
  each record starts over from an operating point in which the common-mode feedback's capacitors
  hold the wrong charge (output common mode about -120 mV at the first phi1, falling by 2/3 a
  period: tt, no ripple, 24 periods), so each record needs its 24 periods. Fix: the two records 12
  codes either side of the trimmed code follow its record in the same transient, the code moved
  mid-phi1 as tus_cal moves it; a step from a settled state answers with the ladder's modes alone.
  On slow_cold sample 1 (codes 41, 53, 29; one 56-period transient against three of 24) the
  settled outputs read +1.4602, +13.6745 and -11.0914 mV fitted from period 2 of 16-period steps,
  against +1.4602, +13.6739 and -11.0913 mV from their own records; from period 1 or 3 of the
  step they moved by up to 0.006 mV, over periods 2 to 10 by up to 0.015 mV. The bench with the
  steps (build/r17/trim2 against build/r17/trim1, slow_cold samples 1 and 2, same commit
  otherwise): offsets, codes and residuals equal to the digit printed (-7.829 / -1.458 mV, codes 41
  / 33, 1.460 / 0.467 mV), steps 1.0319 / 1.0046 mV against 1.0319 / 1.0031 (0.15 %, 1 % allowed);
  16.4 against 20.8 minutes of one core for the two samples.
- **Operating point options tried, not kept.** The whole filter's operating point takes about
  1,800 Newton iterations (direct Newton fails, dynamic gmin stepping converges), 7-9 s of one core.
  gminfactor 100 took 8.9 s against 12.2 s (one run, beside others); gminsteps 1 or 3 and source
  stepping alone took as long or failed. Not worth a setting that every whole-filter deck would
  carry.
- **No operating point at slow_cold without mismatch.** After the OTAs' bias decoupling capacitors
  (xschem/tus_ota.sch, 0.19 pF on ib, vbref, vcn and vcp) every whole-filter deck at slow_cold with
  no mismatch (tones, the model bench, a trim record with the nominal header) stopped before its
  first step: dynamic and true gmin stepping, source stepping and the transient op failed, 'trouble
  with node inp'. The mismatch samples still converged. Cause: the capacitors change nothing at DC
  but the kit's cap_cmim adds a 55 mOhm series resistor and its node to each, and Newton's path from
  the default guesses no longer reached the solution; with the four capacitors taken out of a copy of
  the cells the same deck converged. Runs by hand, 20 ns decks: itl1 500, gminsteps 20, srcsteps
  20, itl6 200 and gmin 1e-11 failed; rshunt 1e12 converged (a leak on every node, not taken);
  guesses for the bias generator's nets failed; a guess of 0.8 V on each OTA's vbref (0.78 V at tt,
  0.84 V at slow_cold) converged. Fix: that .nodeset in benches/filter_bench.inc. The model bench at
  slow_cold then ran (`signoff sim signoff/tusladder.toml model --corner slow_cold --samples 0`):
  attenuation 34.283 dB, transistor gain at 12 kHz -34.425 dB.
- **filter_offset_3sigma missed after the OTAs' decoupling capacitors (open).** The CI run of
  b5c1380 (and of 321b369) read -12.57 / +16.40, -11.99 / +15.63 and -12.96 / +16.93 mV (tt, slow_cold, fast_hot;
  30 samples, mean +1.9 mV, sigma 4.8 mV) against +-15 mV, where the run of 7690679 read within
  +-12.9 mV. Cause: the four cap_cmim decaps that R13 put in tus_ota (xschem/tus_ota.sch) draw
  mismatch of their own, so the fixed seeds fall on other draws for every later device; at DC they
  change nothing. With the decaps taken out of a copy of the tree the offset bench gave -12.344 /
  +12.394 mV at tt again, sample for sample as before (`signoff sim signoff/tusladder.toml offset
  --corner tt --samples 30 -j 6`). Over the two sample sets, the OTAs' input offsets have sigma
  1.3-1.7 mV each and reach the output with gains 2.417, 1.167 and 1.25; the 15 mV bound has no
  margin over the estimate's own spread (about 13 % on a sigma from 30 samples). Not mended: the
  fix is a larger OTA offset budget in area (input pair, folding sources), which the drawn INT1
  carries too. Listed in signoff/pending; the trim range still covers it with the comparator's part.
- **filter_offset_3sigma mended: the OTA's folding sinks and output-branch sources in four times
  the area.** Over 200 fixed-seed samples at tt (`signoff sim signoff/tusladder.toml offset
  --corner tt --samples 200 -j 8`) the old OTA's filter offset had sigma 4.52 mV, 3 sigma -12.81 /
  +14.32 mV about the mean: the 30-sample misses above were draws of a design at its bound. In a
  folded cascode each current source adds its dVt times gm_source / gm_input to the input offset;
  a longer source at the same current lowers both its dVt (area) and its gm (W/L). Tried, on the
  same 200 samples:
  - sinks MNS 20u/8u, sources MPT 20u/4u, CMFB sinks MNC 10u/8u: sigma 2.87 mV. Not kept: halving
    W/L at the same gate voltage halves the currents against MND's and MPB's diodes, so the OTA sat
    on another operating point (cmfb 70 mV above vbref to make up the sinks' current), and the
    drawn INT1's step overshot 15-17 % on the extraction (limit 8 %; 0 % on the schematic). The
    extracted step showed INT1's output common mode 0.16 V above vcm within the short deck, and the
    folding node of the starved side at 1.8 V during the slew.
  - MNS 20u/8u and MNC 10u/8u: sigma 3.27 mV, extracted overshoot 17.2 % at slow_cold and 8.4 % at
    tt; MNS 20u/8u alone: sigma 4.22 mV (MNC's share is large), overshoot 11.9 % at slow_cold. Both
    carry the same current-ratio error.
  - Kept: MNS 40u/8u and MPTP/MPTN 40u/4u, the W/L of 20u/4u and 20u/2u at four times the area, so
    the currents (MNS 10.44 uA against MND 2.54 uA at tt; MPTP 4.67 uA, 7 % under 5 uA with L = 4u
    against MPB's 2u) and the overdrives stay. Sigma 3.38 mV over the 200 samples, 3 sigma -9.41 /
    +10.87 mV. The 30-sample row: -9.64 / +11.70 (tt), -9.25 / +11.21 (slow_cold), -9.94 / +12.07
    mV (fast_hot) against +-15 (`signoff sim signoff/tusladder.toml offset --corner
    tt,slow_cold,fast_hot --samples 30 -j 4`, commit 4f87ae0). MNC stays 10u/4u: four times its area
    would put some 0.7 pF of gate on cmfb against Cc's 0.19 pF.
  Side effects on the same tree (`signoff sim ... --corner tt,slow_cold,fast_hot`): OTA gain 83.6 to
  84.6 dB (80.2-81.1), phase margins 90.5 / 89.7 degrees worst (differential / common mode), noise
  87.96 / 119.34 uV worst (124.2), trim DAC step 0.939-0.948 mV; tones: THD -83.77 / -85.06 /
  -80.99 dB, gain -0.1505 / -0.1513 / -0.15 dB (tt / slow_cold / fast_hot). INT1's mean output
  common mode at tt is now 1.80 mV from vcm, which signoff read as not printed in mV; the tones and
  powerup benches now name their common-mode figures in as_printed (signoff/tusladder.toml).
  The layout: the 40u/8u sinks in one piece of eight 8 um fingers put n+ diffusion 40.9 um from a
  substrate tie (python/layout_rules.py, LU.b, 20 um; the clean layout failed the fault test's
  precondition). layout/tus_int1.tcl now cuts a device of long fingers into pieces of whole fingers
  of at most 12 um, with taps between them (worst 13.8 um). `signoff run signoff/tus_int1.toml`:
  SIGNOFF PASS, overshoot 0 %, glitch 0.54-0.65 mV, recovery 0.30-0.37 us.
- **The trim bench's comparator passes under trtol 20, tried and not kept.** With trtol 20, breakpoints 3-4 ns
  after each strobe edge and the first pass's grid over +-12 mV (7 levels, a subset of the +-16 mV
  grid, so the same brackets), `signoff sim signoff/tusladder.toml trim --corner slow_cold,fast_hot
  --samples 5 -j 7` on a copy of 321b369 took 66.1 core-minutes against the CI run's 70.3; nine
  samples read the same thresholds (within 0.001 mV) and codes, but fast_hot sample 4's swap-high
  threshold moved by one bisection step (+0.376 to +0.125 mV). The passes keep their settings.
- **psrr's record from period 16 or 12, read again on the CI run's records, not kept.** Fitting 64
  periods from period 16 (and 12) of the ten 84-period records of the CI run of 321b369 moved the
  figure by -0.28 to -1.55 dB (-0.69 to -2.02 dB) against the record from period 20, beyond the
  1 dB the comparison allows: the settling that the ladder's modes leave out lasts to period 20 on
  the drawn INT1 at slow_cold and fast_hot too.
- **The drawn INT1's MOS fingers merged (kept).** Magic writes each drawn finger as its own
  instance: 101 MOS instances in INT1, 258 in the whole filter's deck, each a PSP evaluation at every
  step. python/merge_mos.py (run by `make extracted` after merge_mim.py) writes parallel fingers (same
  model, gate, bulk, {drain, source}, w, l) as one instance with m, its ad, as, pd, ps the mean of the
  fingers turned to one drain: 66 in INT1, 223 in the deck. Run: `signoff sim signoff/tusladder.toml
  tones --corner C --out DIR`, no mismatch, commit 45ef317, 25 Dec 2026, against a copy of the
  configuration whose `extracted =` is the cap merge alone (build/extracted/tus_int1_mim.spice); the
  two runs of a corner side by side, with other sessions' runs on the machine. Every figure agreed:

  | corner | gain dB | atten dB | THD dB | power mW | largest cm diff | user CPU s | points |
  |---|---|---|---|---|---|---|---|
  | tt | -0.1505 / -0.1505 | 34.277 / 34.277 | -83.70 / -83.77 | 0.42512 / 0.42512 | 0.051 mV | 417.8 / 447.8 | 48144 / 47534 |
  | slow_cold | -0.1513 / -0.1513 | 34.278 / 34.278 | -84.95 / -85.06 | 0.27013 / 0.27013 | 0.027 mV | 489.7 / 539.9 | 49009 / 49150 |
  | fast_hot | -0.1500 / -0.1500 | 34.274 / 34.274 | -80.90 / -80.99 | 0.63715 / 0.63715 | 0.017 mV | 371.5 / 405.9 | 47608 / 47554 |

  (merged / unmerged; "largest cm diff" over the three mean, peak and peak-to-peak common-mode
  figures, allowed 1 mV; CPU from `/usr/bin/time -v`.) The saving is 7-9 % of CPU a corner (7.9-9.1 %
  per accepted point), less than the share of instances removed: the other devices, the matrix and
  the step count stay. Under mismatch the merged instance draws delvto and factuo once with the
  sigma of its m fingers (the same spread), w and l once for all of them, and every later device of
  a seeded sample falls on other draws, so the mismatch rows (psrr, trim, the 3-sigma rows) will
  move sample by sample; not run here.

- **The CMFB capacitors started on a wrong charge, and the trim records read it.** filter_bench.inc
  held every CMFB gate at 0.85 V by .ic, where the gates settle within 2-17 mV of their OTA's vbref
  (0.78 V at tt), so each Cc started some 70 mV off and the output common modes began 120-160 mV
  low, falling by 2/3 a period (a 24-period deck at tt, commit 4f87ae0, printed each stage's common
  mode at the end of phi1). Fix: for the operating point a switch ties each CMFB gate to its vbref
  and opens 2 ns after t = 0 (a bench element, not part of the circuit); INT1's common mode then
  starts within 0.4 mV of its settled value and INT2's and INT3's within 8 and 22 mV. What it did
  to the figures (commit 4f87ae0 with and without the tie, same samples):
  - trim, `signoff sim signoff/tusladder.toml trim --corner slow_cold,fast_hot --samples 5`: the
    24-period records' offsets moved by up to -0.122 mV (fast_hot sample 5). A 48-period record at
    mid-scale with the old start, fitted over periods 20 to 44, reads -0.438 / -1.123 / +0.108 /
    -0.915 mV (fast_hot samples 2, 3, 5, slow_cold sample 3): the old 24-period records were off by
    +0.089 / +0.102 / +0.125 / +0.017 mV, those with the tie by at most 0.009 mV. With the tie the
    fit over periods 4 to 14 reads within 0.036 mV of the long records, so the mid-scale record and
    the trimmed code's record now run 18 periods (from 24); over the ten samples the 18-period
    bench (commit of this entry) reads within 0.035 mV of the 24-period one with the tie, codes
    equal, steps within 0.11 %. One comparator threshold moved by a bisection step (fast_hot
    sample 3, swap high, +1.125 to +1.374 mV; code 33 both): the comparator passes include
    filter_bench.inc, and the old grid with the tie gave the same +1.375 mV.
  - psrr at every corner, five samples (`signoff sim signoff/tusladder.toml psrr --corner
    tt,slow_cold,fast_hot --samples 5 -j 4`): within 0.17 dB of the old start, record from period
    20. From period 16 the tie's records moved by up to -0.99 dB and from period 12 by -1.46 dB:
    the settling that the ladder's modes leave out is not the common mode's. A record without
    ripple (tt sample 1) fits the modes from period 8 with a residual of 0.84 uV rms, so what
    lasts to period 20 is the ripple's own turn-on through the loops; psrr keeps its 84 periods.
  - tones at tt (`signoff sim signoff/tusladder.toml tones --corner tt`): gain -0.1505 dB both,
    attenuation 34.2752 against 34.2772 dB, THD -85.58 against -83.77 dB, power and the common-mode
    figures equal to 0.001 mV; within the R17 comparison's tolerances.
- **The trim bench's comparator passes strobed a grid of 18 levels.** The comparator's offset rows
  put its thresholds within -4.9 / +6.2 mV, and the first pass's 9 levels a swap state over
  +-16 mV cost 8 strobes of 30 a sample on levels beyond +-8 mV. The first pass now strobes the
  grid's 5 levels within +-8 mV (4 mV apart, the same points), and one more pass strobes the
  levels beyond where a swap state found no bracket (tests/test_trim.py: a threshold at +10.5 mV
  takes four passes and reads to a bisection step). On the ten trim samples the thresholds read
  as with the old grid within 0.001 mV, apart from the tie's step above.

- **The trim bench stopped in the CI run of the merged INT1 fingers** (commit a468e95):
  slow_cold sample 1's mid-scale record, 'timestep too small' 17.6 ns after the cmp_clk edge of
  the period-16 strobe started ('trouble with node inp'), so four trim rows gave no value there
  (SIGNOFF FAIL; every other row met). The deck stops the
  same way when run by hand. The records had one breakpoint group 3-4 ns after each cmp_clk edge;
  with breakpoints every 3 ns from 3 to 21 ns (python/trim.py, STROBE_BREAKS_NS) the deck runs
  through, and `signoff sim signoff/tusladder.toml trim --corner slow_cold,fast_hot --samples 5
  -j 6` reads, on the nine samples that ran in CI, offsets within 0.007 mV, residuals within
  0.009 mV, the same thresholds and codes, steps within 0.06 %; slow_cold sample 1: code 40,
  +0.478 mV.

- **The CI run of 8f1f451** (fresh clone beside a copy of the shared folder, empty HOME, 8
  cores): SIGNOFF PASS on both configurations, every row met at every corner; 1686 s and 181.4
  core-minutes (user 179.5, system 1.9), 1.4 over issue 12's 180 and inside the budget's 200
  (pending ci_budget). Its mismatch samples fall on other draws than those of 321b369 (the merged
  INT1 fingers draw once an instance, the OTA's devices are larger), so psrr, trim and the
  3-sigma rows are new draws, not a comparison. INT1's area grew from 112,781 to 143,398 um^2:
  the NMOS row, with the sinks in eight pieces a side and taps between them, is now the block's
  widest row and sets its width (397 um from 312 um); a second NMOS row would win the width back
  (not done). The CI run of ca0e961 (after a clean-up of trim.py's comparator search, decks and
  pass sequences unchanged) read every figure the same, SIGNOFF PASS on both, in 1664 s and 179.0
  core-minutes (user 177.1, system 1.9).
- **The CI run of 8b3cb5c took 210.9 core-minutes**, over the budget's 200 (1973 s, user 209.1,
  system 1.8), with SIGNOFF PASS on both configurations and the results and trim tables as in
  ca0e961. The long whole-filter benches took about 20 % more (trim 55.6 to 67.3, psrr 39.9 to
  48.4, tones 22.7 to 27.9 core-minutes). Cause, as far as one rerun tells: the machine. The
  powerup run at tt, alone on the idle machine, took 3.6 minutes of CPU, as in that CI run, and
  the longest powerup run of ca0e961 took 3.3 with eight runs sharing its cores. Fix: none yet
  (pending ci_budget).

### The final CI run against that of 7690679 (R17)

The issue asks for the final CI run's figures against those of 7690679, corner by corner, within
gain 0.01 dB, attenuation 0.1 dB, THD 2 dB, PSRR 1 dB, output offsets 0.05 mV, trim step 1 %,
common-mode figures 1 mV and the model's agreement 0.05 dB. Between the two runs more changed than
the step control, so this comparison cannot judge the settings alone:

- INT1's layout and the OTAs' bias decoupling capacitors (R13, 3048127): INT1's output common mode
  moved by +12 to +25 mV in tones and powerup alike (powerup has its own step control, so the step
  control is not the cause), and every mismatch sample now falls on other draws (the capacitors
  draw mismatch of their own; filter_offset_3sigma above), which moves every row under mismatch:
  PSRR, the trim bench's offsets and residuals, the 3-sigma rows.
- The comparator's swap switches (R15) and the search bench's eight sign triples with the fixed
  part at +-1.2 mV (R15): the model's worst residual rose from 0.76-0.79 to 1.87-1.97 mV by design
  of the bench.
- The step control (R17) and the trim bench's step transients.

Printed by `python3 python/compare_tables.py --judged OLD NEW`, OLD the datasheet's table of
9b6a45b (the CI run of 7690679), NEW the datasheet's table from the CI run of 321b369:

| quantity | corner | before | now | difference | allowed | within |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | tt | -0.1466 | -0.1515 | -0.0049 | 0.01 | yes |
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | slow_cold | -0.1478 | -0.1523 | -0.0045 | 0.01 | yes |
| Gain at 1 kHz, differential (-0.18 +/- 0.3 dB) | fast_hot | -0.1457 | -0.1511 | -0.0054 | 0.01 | yes |
| Attenuation at 12 kHz relative to 1 kHz | tt | 34.28 | 34.28 | +0 | 0.1 | yes |
| Attenuation at 12 kHz relative to 1 kHz | slow_cold | 34.28 | 34.28 | +0 | 0.1 | yes |
| Attenuation at 12 kHz relative to 1 kHz | fast_hot | 34.27 | 34.27 | +0 | 0.1 | yes |
| THD at 1 kHz, 1.6 Vpp differential output | tt | -87.16 | -83.95 | +3.21 | 2 | no |
| THD at 1 kHz, 1.6 Vpp differential output | slow_cold | -84.71 | -84.95 | -0.24 | 2 | yes |
| THD at 1 kHz, 1.6 Vpp differential output | fast_hot | -84.53 | -81.43 | +3.1 | 2 | no |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | slow_cold | 65.17 | 63.91 | -1.26 | 1 | no |
| Rejection of 100 mV, 1 kHz ripple on the analog supply | fast_hot | 62.98 | 62.52 | -0.46 | 1 | yes |
| Residual output offset after the model's search (absolute, worst case) | tt | 0.7585 | 1.898 | +1.139 | 0.05 | no |
| Residual output offset after the model's search (absolute, worst case) | slow_cold | 0.7737 | 1.871 | +1.097 | 0.05 | no |
| Residual output offset after the model's search (absolute, worst case) | fast_hot | 0.7861 | 1.966 | +1.18 | 0.05 | no |
| Residual output offset on transistors at the model's code (absolute) | slow_cold | 0.885 | 1.461 | +0.576 | 0.05 | no |
| Residual output offset on transistors at the model's code (absolute) | fast_hot | 0.657 | 0.905 | +0.248 | 0.05 | no |
| Residual output offset after trim, stretch | slow_cold | 0.885 | 1.461 | +0.576 | 0.05 | no |
| Residual output offset after trim, stretch | fast_hot | 0.657 | 0.905 | +0.248 | 0.05 | no |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | tt | 0.0172 | 0.0222 | +0.005 | 0.05 | yes |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | slow_cold | 0.0135 | 0.0153 | +0.0018 | 0.05 | yes |
| Model against transistors, 12 kHz attenuation, same corner (absolute difference) | fast_hot | 0.0214 | 0.0305 | +0.0091 | 0.05 | yes |
| Output-referred trim step, mean over all 64 codes (design review DR2) | tt | 0.9427 | 0.9427 | +0 | 1 % | yes |
| Output-referred trim step, mean over all 64 codes (design review DR2) | slow_cold | 0.9399 | 0.9399 | +0 | 1 % | yes |
| Output-referred trim step, mean over all 64 codes (design review DR2) | fast_hot | 0.9483 | 0.9483 | +0 | 1 % | yes |
| Whole-filter trim step per code over the model's code +-12 (clamped to 0..63), on transistors under mismatch | slow_cold | 0.96 to 1.023 | 0.9558 to 1.032 |  | 1 % |  |
| Whole-filter trim step per code over the model's code +-12 (clamped to 0..63), on transistors under mismatch | fast_hot | 0.9883 to 1.026 | 0.99 to 1.034 |  | 1 % |  |
| Gain at 1 kHz with INT1's schematic and its wire-load estimate | tt | -0.1595 | -0.1595 | +0 | 0.01 | yes |
| INT1 output common mode, mean over the record, from vcm | tt | 33.33 | 50.94 | +17.61 | 1 | no |
| INT1 output common mode, mean over the record, from vcm | slow_cold | 40.73 | 52.67 | +11.94 | 1 | no |
| INT1 output common mode, mean over the record, from vcm | fast_hot | 25.95 | 50.52 | +24.57 | 1 | no |
| INT2 output common mode, mean over the record, from vcm | tt | 7.623 | 7.011 | -0.612 | 1 | yes |
| INT2 output common mode, mean over the record, from vcm | slow_cold | 6.978 | 6.69 | -0.288 | 1 | yes |
| INT2 output common mode, mean over the record, from vcm | fast_hot | 9.284 | 9.011 | -0.273 | 1 | yes |
| INT3 output common mode, mean over the record, from vcm | tt | 6.681 | 6.114 | -0.567 | 1 | yes |
| INT3 output common mode, mean over the record, from vcm | slow_cold | 6.797 | 6.435 | -0.362 | 1 | yes |
| INT3 output common mode, mean over the record, from vcm | fast_hot | 7.206 | 6.249 | -0.957 | 1 | yes |
| INT1 output common mode, largest excursion from vcm over the record | tt | 82.85 | 87.01 | +4.16 | 1 | no |
| INT1 output common mode, largest excursion from vcm over the record | slow_cold | 85.05 | 85.74 | +0.69 | 1 | yes |
| INT1 output common mode, largest excursion from vcm over the record | fast_hot | 81.48 | 89.66 | +8.18 | 1 | no |
| INT2 output common mode, largest excursion from vcm over the record | tt | 38.02 | 35.12 | -2.9 | 1 | no |
| INT2 output common mode, largest excursion from vcm over the record | slow_cold | 29.1 | 26.63 | -2.47 | 1 | no |
| INT2 output common mode, largest excursion from vcm over the record | fast_hot | 48.76 | 45.98 | -2.78 | 1 | no |
| INT3 output common mode, largest excursion from vcm over the record | tt | 20.45 | 20.3 | -0.15 | 1 | yes |
| INT3 output common mode, largest excursion from vcm over the record | slow_cold | 16.4 | 16.16 | -0.24 | 1 | yes |
| INT3 output common mode, largest excursion from vcm over the record | fast_hot | 25.18 | 25.01 | -0.17 | 1 | yes |
| INT1 output common mode 64 periods after a supply ramp from 0 V | tt | 33.3 | 51.03 | +17.73 | 1 | no |
| INT1 output common mode 64 periods after a supply ramp from 0 V | slow_cold | 40.73 | 52.79 | +12.06 | 1 | no |
| INT1 output common mode 64 periods after a supply ramp from 0 V | fast_hot | 25.93 | 50.55 | +24.62 | 1 | no |
| INT2 output common mode 64 periods after a supply ramp from 0 V | tt | 9.679 | 9.387 | -0.292 | 1 | yes |
| INT2 output common mode 64 periods after a supply ramp from 0 V | slow_cold | 8.815 | 8.657 | -0.158 | 1 | yes |
| INT2 output common mode 64 periods after a supply ramp from 0 V | fast_hot | 11.27 | 11.08 | -0.19 | 1 | yes |
| INT3 output common mode 64 periods after a supply ramp from 0 V | tt | 10.33 | 10.1 | -0.23 | 1 | yes |
| INT3 output common mode 64 periods after a supply ramp from 0 V | slow_cold | 9.671 | 9.501 | -0.17 | 1 | yes |
| INT3 output common mode 64 periods after a supply ramp from 0 V | fast_hot | 11.08 | 10.56 | -0.52 | 1 | yes |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | tt | -12.34 to +12.39 | -12.57 to +16.4 |  | 0.05 |  |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | slow_cold | -11.77 to +11.79 | -11.99 to +15.63 |  | 0.05 |  |
| Filter output offset at mid-scale code, 3 sigma about the mean of 30 mismatch samples | fast_hot | -12.75 to +12.89 | -12.96 to +16.93 |  | 0.05 |  |

The rows the step control could move on the same design were compared on the same design before
the decoupling capacitors (trials above): tones at tt, powerup at three corners, the trim records
and the psrr floor, each within the tolerances. On the design of 321b369, tones at the three corners with the old step
control (filter_bench.inc alone, a 100 ns cap; a copy of the tree, `signoff sim
signoff/tusladder.toml tones --corner tt,slow_cold,fast_hot -j 3`, 25 Dec 2026) against the CI
run: gain equal to the digit printed, attenuation within 0.0004 dB, THD within 0.22 dB (-83.98 /
-84.73 / -81.63 dB against -83.95 / -84.95 / -81.43), power within 0.0001 mW, every common-mode
figure within 0.87 mV; 47.9 core-minutes against 25.8. So the THD of -84 and -81 dB at tt and
fast_hot (-87.2 and -84.5 in the run of 7690679) and INT1's common mode of 50-53 mV come with the
design changes since (R13's layout and capacitors, R15's switches), not with the step control.
INT1's common mode was already at 52.6 mV before R15 (tt, the psrr deck with no ripple, 24
periods, output common mode about 50 mV above vcm from period 12 on); which of the two moved the THD
was not run apart.
