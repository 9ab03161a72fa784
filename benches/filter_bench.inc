* filter_bench.inc: the bench around tus_filter shared by the whole-filter decks (tones, psrr):
* supplies, the vcm reference, the non-overlapping phases, the 600 ohm source resistors, the
* 5 pF loads, and initial conditions near the steady state (architecture.md, Benches and sign-off).
* The deck defines avdd's source, the input sources sinp/sinn and the logic pins (trim5..trim0,
* cal_hold, cmp_swap, cmp_clk).
.include ../spice/tus_filter.sp
.param fclk=128k tper={1/fclk} tr=15n gap=100n rs=600 cload=5p
vddl dvdd 0 {vddl}
vref vcm 0 1.5
rsp sinp inp {rs}
rsn sinn inn {rs}
* phi1 high from t = 0 to T/2 - gap - tr, phi2 from T/2 to T - gap - tr: 85 ns of non-overlap.
* The phase generator drives each pin through 1 kOhm into 5 pF: edges of about 15 ns with no
* corner (piecewise-linear corners at phi1's falling edge stopped ngspice with 'timestep too
* small' at slow_cold and under mismatch; doc/design-notes.md).
vp1 phi1s 0 pulse({vdd} 0 {tper/2-gap-tr} {tr} {tr} {tper/2+gap-tr} {tper})
vp2 phi2s 0 pulse(0 {vdd} {tper/2-tr} {tr} {tr} {tper/2-gap-tr} {tper})
rp1 phi1s phi1 1k
cp1 phi1 0 5p
rp2 phi2s phi2 1k
cp2 phi2 0 5p
xdut inp inn outp outn vcm phi1 phi2 trim5 trim4 trim3 trim2 trim1 trim0 cal_hold cmp_clk cmp_swap
+ cmp_out avdd dvdd 0 tus_filter
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* virtual grounds and CMFB gate nodes carry no DC path: start them at their steady-state levels
.ic v(xdut.xint1.gp)=1.5 v(xdut.xint1.gn)=1.5 v(xdut.xint2.gp)=1.5 v(xdut.xint2.gn)=1.5
+ v(xdut.xint3.gp)=1.5 v(xdut.xint3.gn)=1.5
+ v(xdut.xint1.cmfb)=0.85 v(xdut.xint2.cmfb)=0.85 v(xdut.xint3.cmfb)=0.85
* the three integrators' outputs start at the differential states v1ic, i2ic, v3ic that the deck
* sets (python/ladder.py --ic or --offset-ic), so that the run starts near its steady state
.ic v(xdut.v1p)={1.5+v1ic/2} v(xdut.v1n)={1.5-v1ic/2} v(xdut.i2p)={1.5+i2ic/2}
+ v(xdut.i2n)={1.5-i2ic/2} v(outp)={1.5+v3ic/2} v(outn)={1.5-v3ic/2}
* ngspice finds no initial operating point of the whole filter with these nodes floating in phi1
* (doc/design-notes.md): a 1 GOhm shunt from every node to ground lets it start. On the switched
* nodes it leaks at most 1.5 nA, alike on both sides, which the CMFB takes up as common mode.
.options method=gear reltol=1e-4 rshunt=1e9
