#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import ladder  # noqa: E402

K_B = 1.380649e-23
F_BAND = 3.4e3
CU_PERIMETER_F_PER_UM = 40e-18   # the kit's cmim_core CJSW (capacitors_mod.lib), F per um of edge


def fail(msg):
    print(f"noise.py: {msg}", file=sys.stderr)
    sys.exit(1)


def spice_number(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not m:
        fail(f"can't read the number {text!r}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}[m[2]]
    return float(m[1]) * scale


# CAPACITORS

def cap_area_density(header_path):
    """cap_carea (F/um^2) of the corner's cornerCAP.lib section named in the header."""
    text = open(header_path).read()
    m = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", text)
    if not m:
        fail(f"{header_path} names no cornerCAP.lib section")
    lib, section = m[1], m[2]
    body = re.search(rf"(?ims)^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", open(lib).read())
    value = body and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)\s*$", body[1])
    if not value:
        fail(f"{lib}: no cap_carea in section {section}")
    factors = [float(x) for x in value[1].split("*")]
    return math.prod(factors), section


def integrator_caps(carea):
    """{(k, branch): C per side} and {k: C_int} from spice/tus_int<k>.sp."""
    caps, cint = {}, {}
    for k in (1, 2, 3):
        path = os.path.join(ROOT, "spice", f"tus_int{k}.sp")
        for line in open(path):
            m = re.match(r"(?i)XC(\d)_(\w+?)(p|n)\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)", line)
            if not m or m[3] != "p":
                continue
            w, l = spice_number(m[4]) * 1e6, spice_number(m[5]) * 1e6
            c = int(m[6]) * (carea * w * l + CU_PERIMETER_F_PER_UM * 2 * (w + l))
            if m[2] == "int":
                cint[k] = c
            else:
                caps[(k, m[2])] = c
        if k not in cint:
            fail(f"{path}: no integrating capacitor XC{k}_intp")
    return caps, cint


def cmfb_caps(netlist_path, carea):
    """Total switched capacitance of tus_cmfb in the simulated netlist."""
    text = open(netlist_path).read()
    body = re.search(r"(?ims)^\.subckt\s+tus_cmfb\b(.*?)^\.ends", text)
    if not body:
        fail(f"{netlist_path}: no tus_cmfb")
    total = 0.0
    for m in re.finditer(r"(?im)^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\d+))?", body[1]):
        w, l = spice_number(m[1]) * 1e6, spice_number(m[2]) * 1e6
        total += int(m[3] or 1) * (carea * w * l + CU_PERIMETER_F_PER_UM * 2 * (w + l))
    return total


def ratios(caps, cint):
    """The ladder's branch coefficients as built: branch capacitor over integrating capacitor."""
    r = {f"int{k}": {} for k in (1, 2, 3)}
    for (k, b), c in caps.items():
        r[f"int{k}"][b] = c / cint[k]
    for need in (("int1", "in"), ("int1", "damp"), ("int1", "i2"), ("int2", "v1"), ("int2", "v3"),
                 ("int3", "i2"), ("int3", "damp")):
        if need[1] not in r[need[0]]:
            fail(f"no branch {need[1]} in {need[0]}")
    return r


# KT/C

def branch_ktc_psd(c, temp_k, f_nyquist):
    """One-sided differential PSD (V^2/Hz) of one branch's kT/C, white over 0..f_s/2."""
    # switched on both plates: kT/C on each phase, 2kT/C a side, 4kT/C differential
    return 4 * K_B * temp_k / c / f_nyquist


def ktc_variance(caps, coeff, gains, temp_k, df, f_nyquist):
    """Output variance (V^2) of every branch's kT/C through its coefficient and injection gain."""
    var = 0.0
    for (k, b), c in sorted(caps.items()):
        var += np.sum(branch_ktc_psd(c, temp_k, f_nyquist) * np.abs(coeff[f"int{k}"][b] * gains[k]) ** 2) * df
    return var


# OTA .NOISE

# Lines both .noise decks share: supplies, bias and trim DAC at full scale; tus_cmfb held in its
# phi2 state by DC clock levels; the loads of the unused bias outputs, like their consumers' diodes.
SUPPLIES = """.include {header}
.include {netlist}
vdd avdd 0 {{vdd}}
vref vcm 0 1.5
xbias ib1 ib2 ib3 ibd avdd 0 tus_bias
xdac avdd avdd avdd avdd avdd avdd 0 0 0 0 0 0 trp trn vcm ibd avdd 0 tus_trimdac
"""
CMFB_HELD = """vph1 phi1 0 0
vph1b phi1b 0 {{vdd}}
vph2 phi2 0 {{vdd}}
vph2b phi2b 0 0
xcmfb outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b avdd 0 tus_cmfb
"""
BIAS_LOADS = """xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
"""

OTA_DECK = """* tus_ota noise, unity differential feedback, 5 pF per side, tus_bias, trim DAC at full scale
""" + SUPPLIES + """* noise source in series with the + input; outn fed back to inp through it, outp to inn
vsrc inp outn dc 0 ac 1
vfb inn outp 0
xota inp inn outp outn cmfb vbref trp trn ib1 avdd 0 tus_ota
* tus_cmfb held in its phi2 state by DC clock levels: Cs between the outputs and cmfb
""" + CMFB_HELD + """* DC only (1e15 H, open at every analysed frequency): cmfb at vbref + (outp+outn)/2 - vcm, the level
* the switched-capacitor CMFB reaches in steady state (capacitors carry no DC)
ecm es 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm es cmfb 1e15
cl1 outp 0 5p
cl2 outn 0 5p
* loads of the unused bias outputs, like their consumers' diodes
""" + BIAS_LOADS + """.control
noise v(outp,outn) vsrc dec 20 1 1e9
setplot noise1
wrdata {spectrum} inoise_spectrum onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
"""


def ota_noise(folder, header, netlist):
    deck = os.path.join(folder, "ota_noise.sp")
    spectrum = os.path.join(folder, "ota_noise.txt")
    with open(deck, "w") as f:
        f.write(OTA_DECK.format(header=header, netlist=netlist, spectrum=spectrum))
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    open(os.path.join(folder, "ota_noise.log"), "w").write(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error|singular|no convergence|aborted", log):
        fail(f"the OTA .noise run failed (see {deck} and ota_noise.log)")
    total = re.search(r"(?im)^onoise_total\s*=\s*([0-9.eE+-]+)", log)
    if not total or not os.path.isfile(spectrum):
        fail("the OTA .noise run printed no onoise_total or wrote no spectrum")
    data = np.loadtxt(spectrum, ndmin=2)
    if data.shape[1] < 4 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        fail("the OTA noise spectrum is broken (NaN, zero or missing columns)")
    return data[:, 0], data[:, 1] ** 2, data[:, 3] ** 2, float(total[1])



PHASE_DECK = """* tus_ota noise in integrator {k}'s {phase} phase: C_int (and what lies across it) from each output
* to its virtual ground, the branches on the virtual ground to vcm, the readers' capacitors on the
* outputs; tus_bias, trim DAC at full scale
""" + SUPPLIES + """* noise source in series with the + input
vsrc inp gn dc 0 ac 1
xota inp gp outp outn cmfb vbref trp trn ib1 avdd 0 tus_ota
""" + CMFB_HELD + """* DC only (1e15 H, open at every analysed frequency): the CMFB's steady state, as in the OTA deck,
* and each output's DC path to its virtual ground, which only capacitors reach otherwise
ecm es 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lcm es cmfb 1e15
lfp outp gp 1e15
lfn outn gn 1e15
cfp outp gp {cfb:.6g}
cfn outn gn {cfb:.6g}
cip gp vcm {cin:.6g}
cin gn vcm {cin:.6g}
clp outp vcm {cl:.6g}
cln outn vcm {cl:.6g}
""" + BIAS_LOADS + """.control
noise v(gp,gn) vsrc dec 20 1 1e9
setplot noise1
wrdata {spectrum} inoise_spectrum onoise_spectrum
.endc
.end
"""
# The filter's output load (benches/filter_bench.inc: cload per side), which INT3 drives in both phases.
C_LOAD = 5e-12
TINY = 1e-18   # a capacitor that stands for none (the deck keeps its lines)


def phase_loads(k, caps, cint, c_load=C_LOAD):
    """(feedback, virtual ground to vcm, output to vcm) capacitance per side of integrator k in its
    transfer and its hold phase: {"transfer": (...), "hold": (...)}.
    Transfer: C_int with what lies across it (INT1's delay-free damping), the branches that carry
    the virtual ground, and no reader on the output but the filter's load for INT3.
    Hold: C_int alone, nothing on the virtual ground, and the branches of this and the next
    integrators that read the output in this phase (INT1: INT2's v1; INT2: INT1's and INT3's i2;
    INT3: INT2's v3, its own delayed damping and the filter's load)."""
    readers = {1: [(2, "v1")], 2: [(1, "i2"), (3, "i2")], 3: [(2, "v3"), (3, "damp")]}
    fb = cint[k] + sum(caps[(k, b)] for b in ACROSS_CINT[k])
    cin = sum(caps[(k, b)] for b in TRANSFER_BRANCHES[k])
    out = c_load if k == 3 else 0.0
    hold = sum(caps[r] for r in readers[k]) + out
    return {"transfer": (fb, cin, max(out, TINY)), "hold": (cint[k], TINY, hold)}


def white_variance(f, psd, f_low=1e4):
    """Variance of the white part of a one-sided noise spectrum: psd integrated from f_low up (the
    1/f part lies below f_low)."""
    keep = f >= f_low
    if np.count_nonzero(keep) < 10:
        fail(f"a noise spectrum has no points above {f_low:g} Hz")
    var = float(np.trapezoid(psd[keep], f[keep]))
    if not var > 0 or not np.isfinite(var):
        fail(f"a noise spectrum integrates to {var} V^2")
    return var


def phase_noise(folder, header, netlist, caps, cint):
    """{k: {"transfer": (f, psd), "hold": (f, psd)}}: each OTA's virtual-ground noise spectrum in its
    own integrator in each phase (one-sided, V^2/Hz), from a .noise run of each phase."""
    out = {}
    for k in (1, 2, 3):
        out[k] = {}
        for phase, (cfb, cin, cl) in phase_loads(k, caps, cint).items():
            name = f"ota_noise_int{k}_{phase}"
            deck = os.path.join(folder, name + ".sp")
            spectrum = os.path.join(folder, name + ".txt")
            with open(deck, "w") as f:
                f.write(PHASE_DECK.format(k=k, phase=phase, header=header, netlist=netlist, spectrum=spectrum,
                                          cfb=cfb, cin=cin, cl=cl))
            run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
            log = run.stdout + run.stderr
            open(os.path.join(folder, name + ".log"), "w").write(log)
            if run.returncode != 0 or re.search(r"(?im)^\s*error|singular|no convergence|aborted", log):
                fail(f"the .noise run {deck} failed (see {name}.log)")
            if not os.path.isfile(spectrum):
                fail(f"the .noise run {deck} wrote no spectrum")
            data = np.loadtxt(spectrum, ndmin=2)
            if data.shape[1] < 4 or not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
                fail(f"{spectrum}: broken spectrum (NaN, zero or missing columns)")
            out[k][phase] = (data[:, 0], data[:, 3] ** 2)
    return out


# OTA NOISE PER PHASE
# Each OTA is single-stage with its pole at the output. With v_n its input-referred noise (white
# density S_w) and feedback factor b, its loop gain is T = b A, and its virtual ground g is
#     v_g = -v_n T/(1+T),  a lowpass at b GBW, noise bandwidth b GBW pi/2
# where GBW = gm/C_L is set by the capacitance the output drives in that phase. The voltage across
# C_int is s = v_o - v_g, the state that the charge equations carry, so v_g at the end of a phase is
# what the OTA adds on top of the state there:
#     transfer phase (switched caps on the virtual ground): var(v_g) = S_w b GBW pi/2, which with the
#         OTA deck's 5 pF load would be b var_1 (var_1 its unity-feedback output variance);
#     hold phase (C_int alone in the loop, b near 1): var(v_g) = S_w GBW pi/2, which with 5 pF
#         would be var_1.
# The integrators' outputs drive 0.8 to 6.2 pF, not 5 pF, in the different phases, so each phase's
# variance is read from a .noise run of the OTA in its own integrator's capacitors in that phase
# (PHASE_DECK, phase_loads), at v(gp,gn), white part. Each sample is white from one period to the
# next (the loops settle in a small part of a phase), so it folds evenly into 0..f_s/2:
# PSD = var / (f_s/2).
#
# Charge at a virtual ground from the end of the other phase to the end of the transfer phase, for
# C_int and the branches b whose right plates switch between vcm and the virtual ground:
#     C_int (s[n] - s[n-1]) = sum_b C_b (v_g[n] - left_b[n]) + (charges the branches bring in)
# so v_g enters the state s through every branch that carries it, sum_b C_b / C_int. INT1's damping
# is delay-free: in phi1 it lies between the output and the virtual ground, across C_int, so it holds
# s alone and carries no v_g (it raises INT1's feedback factor instead). INT3's damping is delayed
# and carries v_g like its other branch. The output is the INT3 sample at the end of phi1, its
# transfer phase, where v3 = s3 + v_g3: INT3's v_g also reaches the output straight.
# An integrator's hold-phase noise v_g is what the next integrators sample on top of its state:
# INT1's by INT2's v1 branch (end of phi2), INT2's by INT1's and INT3's i2 branches at the same
# instant (end of phi1), INT3's by INT2's v3 branch and, one period later, by its own delayed damping
# (end of phi2). A sample read by two branches enters both rows of the difference equations at once
# and adds coherently.

# branches whose right plate carries the virtual ground in the transfer phase; feedback capacitors
# across C_int in that phase
TRANSFER_BRANCHES = {1: ("in", "i2"), 2: ("v1", "v3"), 3: ("i2", "damp")}
ACROSS_CINT = {1: ("damp",), 2: (), 3: ()}


def feedback_factor(k, caps, cint):
    """Integrator k's feedback factor in its transfer phase: capacitance across the OTA over all the
    capacitance on its virtual ground (the OTA's gate and wiring left out)."""
    across = cint[k] + sum(caps[(k, b)] for b in ACROSS_CINT[k])
    return across / (across + sum(caps[(k, b)] for b in TRANSFER_BRANCHES[k]))


def phase_gains(f, coeff, fs=ladder.FS):
    """{k: (transfer, hold)}: output sample (v3 at the end of phi1) per unit sample of integrator k's
    virtual-ground noise in its transfer phase, and per unit sample of its hold-phase output noise,
    from the difference equations of python/ladder.py (rows: INT1, INT2, INT3)."""
    z = np.exp(-2j * np.pi * np.asarray(f, float) / fs)
    g = {r: ladder.response(f, coeff, inject=r)[..., 2] for r in (1, 2, 3)}
    c1, c2, c3 = coeff["int1"], coeff["int2"], coeff["int3"]
    transfer = {k: sum(coeff[f"int{k}"][b] for b in TRANSFER_BRANCHES[k]) * g[k] for k in (1, 2, 3)}
    transfer[3] = transfer[3] + 1.0
    # row INT1 reads c_i2 z^-1 i2, row INT2 reads -c_v1 v1 + c_v3 v3, row INT3 reads -c_i2 z^-1 i2 and
    # damp z^-1 v3: a noise e on a read state moves each reader's right-hand side by minus its term
    hold = {1: c2["v1"] * g[2],
            2: -c1["i2"] * g[1] + c3["i2"] * g[3],
            3: -c2["v3"] * g[2] - c3["damp"] * z * g[3]}
    return {k: (transfer[k], hold[k]) for k in (1, 2, 3)}


def slow_gains(f, coeff, fs=ladder.FS):
    """{k: gain}: output per unit of a slow input-referred noise of OTA k (1/f), present in both
    phases: v_x = -v_n in the transfer phase and v_o - s = -v_n in the hold phase, the hold sample half
    a period after the transfer sample for INT1 and INT3, half a period before it for INT2."""
    half = np.exp(1j * np.pi * np.asarray(f, float) / fs)
    gains = phase_gains(f, coeff, fs)
    return {k: t + h * (half if k in (1, 3) else 1 / half) for k, (t, h) in gains.items()}


def white_floor(f_ota, in_psd, on_psd, on_total):
    """Input-referred white density S_w (V^2/Hz) and var_1 (V^2), the unity-feedback output
    variance of the white part: output noise to 1 GHz less the 1/f part, which lies below 10 kHz."""
    window = (f_ota > 2e5) & (f_ota < 2e6)
    if np.count_nonzero(window) < 5:
        fail("the OTA noise spectrum has no points between 200 kHz and 2 MHz for its white floor")
    white = float(np.median(in_psd[window]))
    low = f_ota < 1e4
    var_1 = on_total ** 2 - float(np.trapezoid(on_psd[low], f_ota[low]))
    if not white > 0 or not var_1 > 0:
        fail(f"OTA white density {white} V^2/Hz or unity-feedback variance {var_1} V^2: not positive")
    return white, var_1


def ota_terms(f, coeff, phase_var, flicker, f_nyquist):
    """Output variance (V^2) over f (evenly spaced) of each OTA's transfer-phase and hold-phase white
    noise (phase_var: {k: {"transfer": var, "hold": var}}, the sampled variances) and of its 1/f
    noise (flicker: input-referred excess density over f): {k: {"transfer", "hold", "flicker"}}."""
    df = f[1] - f[0]
    gains = phase_gains(f, coeff)
    slow = slow_gains(f, coeff)
    terms = {}
    for k in (1, 2, 3):
        transfer, hold = gains[k]
        terms[k] = {"transfer": phase_var[k]["transfer"] / f_nyquist * np.sum(np.abs(transfer) ** 2) * df,
                    "hold": phase_var[k]["hold"] / f_nyquist * np.sum(np.abs(hold) ** 2) * df,
                    "flicker": np.sum(flicker * np.abs(slow[k]) ** 2) * df}
    return terms


def estimate(folder, header, netlist, temp_k):
    """Output noise of the whole filter, rms differential over 0..F_BAND, and its parts."""
    carea_um2, section = cap_area_density(header)
    caps, cint = integrator_caps(carea_um2)
    coeff = ratios(caps, cint)
    c_cmfb = cmfb_caps(netlist, carea_um2)

    f = np.linspace(1.0, F_BAND, 4001)
    df = f[1] - f[0]
    f_nyquist = ladder.FS / 2
    gains = {k: ladder.response(f, coeff, inject=k)[:, 2] for k in (1, 2, 3)}

    # ESTIMATE
    # ngspice has no periodic noise analysis: kT/C and the OTAs' .noise are shaped to the output
    # by the ladder's difference equations instead.
    ktc_var = ktc_variance(caps, coeff, gains, temp_k, df, f_nyquist)
    # OTA noise, input-referred: a white floor sampled in each phase, and the 1/f excess over it,
    # which lies in band, unfolded. The same OTA with OTA1's bias and the DAC at full scale on it
    # stands for all three.
    f_ota, in_psd, on_psd, on_total = ota_noise(folder, header, netlist)
    white, var_1 = white_floor(f_ota, in_psd, on_psd, on_total)
    flicker = np.maximum(np.interp(f, f_ota, in_psd) - white, 0.0)
    spectra = phase_noise(folder, header, netlist, caps, cint)
    phase_var = {k: {ph: white_variance(*spectra[k][ph]) for ph in spectra[k]} for k in (1, 2, 3)}
    terms = ota_terms(f, coeff, phase_var, flicker, f_nyquist)
    ota_var = sum(sum(t.values()) for t in terms.values())
    part = {name: math.sqrt(sum(t[name] for t in terms.values())) * 1e6 for name in ("transfer", "hold", "flicker")}
    betas = {k: feedback_factor(k, caps, cint) for k in (1, 2, 3)}
    return {"ktc_uv": math.sqrt(ktc_var) * 1e6, "ota_uv": math.sqrt(ota_var) * 1e6,
            "ota_transfer_uv": part["transfer"], "ota_hold_uv": part["hold"], "ota_flicker_uv": part["flicker"],
            "ota_white_nv_rthz": math.sqrt(white) * 1e9, "ota_unity_uv": math.sqrt(var_1) * 1e6,
            "phase_uv": {k: {ph: math.sqrt(v) * 1e6 for ph, v in pv.items()} for k, pv in phase_var.items()},
            "betas": betas, "terms": terms, "cmfb_switched_pf": c_cmfb * 1e12,
            "noise_uv": math.sqrt(ktc_var + ota_var) * 1e6, "section": section, "carea_um2": carea_um2}


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        fail("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it as a signoff command bench)")
    temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    est = estimate(folder, header, netlist, temp_k)
    print(f"ktc_uv = {est['ktc_uv']:.2f}")
    print(f"ota_uv = {est['ota_uv']:.2f}")
    print(f"ota_transfer_uv = {est['ota_transfer_uv']:.2f}")
    print(f"ota_hold_uv = {est['ota_hold_uv']:.2f}")
    print(f"ota_flicker_uv = {est['ota_flicker_uv']:.2f}")
    print(f"ota_unity_uv = {est['ota_unity_uv']:.2f}")
    for k, pv in est["phase_uv"].items():
        print(f"ota{k}_transfer_uv = {pv['transfer']:.2f}")
        print(f"ota{k}_hold_uv = {pv['hold']:.2f}")
    print(f"ota_white_nv_rthz = {est['ota_white_nv_rthz']:.2f}")
    print(f"cmfb_switched_pf = {est['cmfb_switched_pf']:.3f}")
    print(f"noise_uv = {est['noise_uv']:.2f}")
    print("noise: feedback factors in the transfer phase " + ", ".join(f"INT{k} {b:.3f}" for k, b in est["betas"].items()),
          file=sys.stderr)
    print(f"noise: caps at {est['section']} ({est['carea_um2'] * 1e15:.3f} fF/um^2), {temp_k:.1f} K; CMFB "
          "capacitors inject common-mode charge only and are not added", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
