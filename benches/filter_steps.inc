* filter_steps.inc: the step control of the whole-filter records (tones, psrr, the model bench's
* record and the trim bench's records), included after filter_bench.inc, whose parameters it uses.
* The trim bench's comparator passes keep filter_bench.inc's settings alone: they bisect thresholds
* to 0.25 mV, and with these settings three of five slow_cold samples moved a threshold by one
* bisection step (R17; doc/design-notes.md).

* BREAKPOINTS
* Not part of the circuit: two sources into resistors of their own, connected to nothing else, whose
* corners put breakpoints 12 and 13 ns after each of the four phase ramps starts: each is its phase's
* pulse delayed by 12 ns with 1 ns edges (phi1 falls at T/2 - gap - tr and rises at T - tr, phi2
* rises at T/2 - tr and falls at T - gap - tr). ngspice restarts at order 1 with a small step after
* each breakpoint, so the step is small while the clock buffers switch (about 0.5 ns, some 12 ns
* after the ramp starts), and trtol 50 with a 400 ns step cap (the decks' tran lines) serves the
* rest of the period (R17; doc/design-notes.md has the runs).
vbk1 bk1 0 pulse(0 1 {tper/2-gap-tr+12n} 1n 1n {tper/2+gap-1n} {tper})
rbk1 bk1 0 1k
vbk2 bk2 0 pulse(0 1 {tper/2-tr+12n} 1n 1n {tper/2-gap-1n} {tper})
rbk2 bk2 0 1k

* trtol 50 without the breakpoints stopped at the first edge; trtol 100 stopped at period 113 (R17).
.options method=gear reltol=1e-4 trtol=50
