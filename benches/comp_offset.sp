comp_offset: comparator thresholds by bisection on single strobes of tus_comp, both swap states
.param vcm=1.5 rsrc=1k cload=5p tr=15n
.param vd=0 sw=0

vdda avdd 0 {vdd}
vcm vcm 0 {vcm}

* INPUT: V(sp) - V(sn) = vd around vcm, behind the filter's output impedance and load
vsp sp 0 {vcm + vd/2}
vsn sn 0 {vcm - vd/2}
rp sp inp {rsrc}
rn sn inn {rsrc}
cp inp 0 {cload}
cn inn 0 {cload}

* one strobe through tus_lsup, as in the filter: clk rises at 20 ns and stays high; q is read at
* 140 ns. The shifter's edge (0.46 ns from 10 to 90 % at slow_cold) kicks back into the swap
* switches far harder than a 15 ns ramp at avdd levels: with such a ramp the fixed part's 3 sigma
* read 0.52 mV at slow_cold, through tus_lsup 1.43 mV. cmp_swap comes through tus_lsup as well.
* The input is DC, so the operating point at 0 has it settled. A decision within 1 uV of the
* threshold set q 16 ns after the edge began (tt, sample 1); the SR latch then holds it, so q read
* 120 ns after the edge with clk still high is what it holds after clk falls (the 1.3 us strobe
* that this one replaces read q 0.75 us after the edge, with clk low).
vclkl clkl 0 pulse(0 {vddl} 20n {tr} {tr} 10u 20u)
vswl swl 0 {sw*vddl}
xc inp inn swap swapb clk q avdd 0 tus_comp
xdn q ql dvdd avdd 0 tus_lsdn
vddl dvdd 0 {vddl}
xlsc clkl clk clkb dvdd avdd 0 tus_lsup
xlss swl swap swapb dvdd avdd 0 tus_lsup

* the tighter charge and current tolerances carry the strobe of every mismatch sample through
.options method=gear reltol=1e-4 maxord=2 abstol=1e-13 chgtol=1e-16

.control
save v(q) v(ql) v(dvdd)
* q = 1 when V(inp) > V(inn) with swap low, and when V(inp) < V(inn) with swap high. A threshold is
* the input at which the decision turns, in each swap state. Bisection to 62.5 uV: swap low over
* +-8 mV in 8 steps; swap high over +-4 mV about the opposite of the swap-low threshold in 7 steps
* (the two differ by twice the fixed part). A bisection that ends at an end of its interval is
* run again over +-32 mV in 10 steps; one that ends there too has no threshold and fails.
* Every vector is made before the first tran, in the constant plot, so that each tran's plot sees it.
let t0 = 0
let t1 = 0
let centre = 0
let half = 0
let steps = 0
let found = 0
let lo0 = 0
let hi0 = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let up = 0
let vl = 0
let s = 0
while s < 2
  alterparam sw = $&s
  if s = 0
    let centre = 0
    let half = 8e-3
    let steps = 8
  else
    let centre = -t0
    let half = 4e-3
    let steps = 7
  end
  let found = 0
  while found = 0
    let lo0 = centre - half
    let hi0 = centre + half
    let lo = lo0
    let hi = hi0
    let n = 0
    while n < steps
      let mid = (lo + hi)/2
      alterparam vd = $&mid
      reset
      tran 2n 140n 0 10n
      meas tran qv find v(ql) at=140n
      let vl = v(dvdd)[0]
      if qv > 0.8*vl
        let up = 1
      else
        if qv < 0.2*vl
          let up = 0
        else
          echo "comp_offset: q at $&qv V after the strobe is no logic level"
          quit 1
        end
      end
      * up = 1: the input reads above the threshold (swap low); swap high reads it the other way
      if up = 1 - s
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    if lo > lo0 & hi < hi0
      let found = 1
    else
      if half > 31e-3
        echo "comp_offset: no decision threshold inside +-32 mV with swap $&s"
        quit 1
      end
      let centre = 0
      let half = 32e-3
      let steps = 10
    end
  end
  if s = 0
    let t0 = (lo + hi)/2
  else
    let t1 = (lo + hi)/2
  end
  let s = s + 1
end

* FIGURES
* the thresholds, and their two parts: the one that cmp_swap reverses (the swap cancels it between
* the two searches) and the one that keeps its sign (the calibration trims it into the output). The
* model's comp_offset and comp_fixed are offsets added to the input, of the opposite sign.
let thr_mv = 1e3*t0
let thr_swap_mv = 1e3*t1
let off_mv = 1e3*(t0 - t1)/2
let fixed_mv = 1e3*(t0 + t1)/2
echo "comp_threshold_mv = $&thr_mv"
echo "comp_threshold_swap_mv = $&thr_swap_mv"
echo "comp_offset_mv = $&off_mv"
echo "comp_fixed_mv = $&fixed_mv"
.endc
.end
