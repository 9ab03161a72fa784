comp_offset: comparator input offset by bisection on single strobes of tus_comp, both swap states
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

* one strobe at avdd levels, as tus_lsup drives it: clk high from 0.5 to 1 us; q read at 1.2 us
vclk clk 0 pulse(0 {vdd} 0.5u {tr} {tr} 0.5u 10u)
vsw swap 0 {sw*vdd}
vswb swapb 0 {(1-sw)*vdd}
xc inp inn swap swapb clk q avdd 0 tus_comp
xdn q ql dvdd avdd 0 tus_lsdn
vddl dvdd 0 {vddl}

* the tighter charge and current tolerances carry the strobe of every mismatch sample through
.options method=gear reltol=1e-4 maxord=2 abstol=1e-13 chgtol=1e-16

.control
save v(q) v(ql) v(dvdd)
* q = 1 when V(inp) > V(inn) with swap low, and when V(inp) < V(inn) with swap high. The offset is
* the input at which the decision turns: each step halves an interval of +-32 mV, 12 steps to 16 uV.
let s = 0
while s < 2
  alterparam sw = $&s
  let lo = -32e-3
  let hi = 32e-3
  let n = 0
  while n < 12
    let mid = (lo + hi)/2
    alterparam vd = $&mid
    reset
    tran 2n 1.3u 0 10n
    meas tran qv find v(ql) at=1.25u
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
  * a bisection that never turned ends at an end of the interval: no threshold inside +-32 mV
  let off_mv = 1e3*(lo + hi)/2
  let off_abs = abs(off_mv)
  if off_abs > 32 - 64/4096
    echo "comp_offset: no decision threshold inside +-32 mV with swap $&s"
    quit 1
  end
  if s = 0
    echo "comp_offset_mv = $&off_mv"
    echo "comp_offset_abs_mv = $&off_abs"
  else
    echo "comp_offset_swap_mv = $&off_mv"
    echo "comp_offset_swap_abs_mv = $&off_abs"
  end
  let s = s + 1
end
.endc
.end
