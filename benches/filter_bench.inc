* BENCH AROUND TUS_FILTER
.include ../spice/tus_filter.sp
.param fclk=128k tper={1/fclk} tr=15n gap=100n rs=600 cload=5p cpin=2p
vddl dvdd 0 {vddl}
vref vcm 0 1.5

* SOURCE
* The source's output capacitance and wiring at each input pin keep inp/inn from being a node of
* junction capacitance alone behind 600 ohm; without it the switch charge at phi1's fall stopped
* ngspice with 'timestep too small' on inp.
rsp sinp inp {rs}
rsn sinn inn {rs}
cpp inp 0 {cpin}
cpn inn 0 {cpin}

* PHASES
* phi1 high from t = 0 to T/2 - gap - tr, phi2 from T/2 to T - gap - tr: 85 ns of non-overlap.
* Each phase reaches its pin through 1 kOhm into 5 pF, so the edges are about 15 ns with no corner.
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

* INITIAL STATE
* Virtual grounds have no DC path in the phase at t = 0; they start at vcm. The outputs start on
* the differential states v1ic, i2ic, v3ic of the deck.
.ic v(xdut.xint1.gp)=1.5 v(xdut.xint1.gn)=1.5 v(xdut.xint2.gp)=1.5 v(xdut.xint2.gn)=1.5
+ v(xdut.xint3.gp)=1.5 v(xdut.xint3.gn)=1.5
* Not part of the circuit: each CMFB gate tied to its OTA's vbref for the operating point, through
* a switch that opens 2 ns after t = 0. In the steady state no charge moves between a CMFB's Cs and
* Cc, so cmfb - outcm = vbref - vcm, less the switches' charge (cmfb 2-17 mV under vbref at tt),
* and each Cc starts near its settled charge. From a fixed 0.85 V on the gates the output common
* modes began 120 to 160 mV low and fell by 2/3 a period, and 24-period trim records read up to
* 0.125 mV off a 48-period record (doc/design-notes.md).
vtie tie 0 pwl(0 1 1n 1 2n 0)
.model swtie sw vt=0.5 vh=0.1 ron=1k roff=1e18
stie1 xdut.xint1.cmfb xdut.xint1.vbref tie 0 swtie
stie2 xdut.xint2.cmfb xdut.xint2.vbref tie 0 swtie
stie3 xdut.xint3.cmfb xdut.xint3.vbref tie 0 swtie
.ic v(xdut.v1p)={1.5+v1ic/2} v(xdut.v1n)={1.5-v1ic/2} v(xdut.i2p)={1.5+i2ic/2}
+ v(xdut.i2n)={1.5-i2ic/2} v(outp)={1.5+v3ic/2} v(outn)={1.5-v3ic/2}

* Newton from all-zero guesses lost the clock buffers' state and the whole operating point went NaN:
* their nodes get the levels of t = 0 (phi1 high) as guesses.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
+ v(xdut.xclk.x1)=0 v(xdut.xclk.c1)={vdd} v(xdut.xclk.b1)=0 v(xdut.xclk.x2)={vdd} v(xdut.xclk.c2)=0
+ v(xdut.xclk.b2)={vdd}
* With the OTAs' bias decoupling capacitors (tus_ota) the operating point at slow_cold without
* mismatch failed in every whole-filter deck (gmin stepping, source stepping and the transient op,
* 'trouble with node inp'); a guess for each OTA's CMFB reference (0.78 V at tt, 0.84 V at
* slow_cold) lets dynamic gmin stepping converge.
.nodeset v(xdut.xint1.vbref)=0.8 v(xdut.xint2.vbref)=0.8 v(xdut.xint3.vbref)=0.8

* reltol 3e-4 stopped with 'timestep too small' about once in 150 periods, at the clock buffers'
* first inverter on a falling phase, and is not used. The long records add filter_steps.inc.
.options method=gear reltol=1e-4
