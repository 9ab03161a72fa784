#!/usr/bin/env python3
import math
import os
import re
import shutil
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import blockrun  # noqa: E402
import ladder  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402

# TRANSISTOR RECORD
# Started on the ideal equations' steady state, so 4 periods lead; what still settles (the
# filter's own offset among it) is fitted out with the ladder's modes. 3 cycles of 12 kHz.
T = 1 / ladder.FS
F12 = 12e3
LEAD = 4
RECORD = 32
PERIODS = LEAD + RECORD

# MODEL RECORDS
# steady (the model settles first), whole cycles of each tone
N_TONES = 128                      # 1 kHz and 12 kHz, as benches/tones.sp
N_BAND = 2560                      # 50 Hz bins
BAND_HZ = [50.0] + [100.0 * k for k in range(1, 31)]     # 50 Hz to 3 kHz
BAND_V = 0.04                      # each tone; 16 at once stay far below the clamp
MC_SAMPLES = 200
MC_SEED = 1
FULL_SCALE_RMS = 0.5657            # 1.6 Vpp differential


class BenchError(blockrun.RunError):
    """A figure that can't be had: a failed run, a missing or broken record."""


def tones_params():
    """Input amplitudes (V differential peak) of benches/tones.sp: 1 kHz and 12 kHz."""
    text = open(os.path.join(ROOT, "benches", "tones.sp")).read()
    m = re.search(r"(?m)^\.param\s+ain=(\S+)\s+a12=(\S+)\s*$", text)
    if not m:
        raise BenchError("benches/tones.sp: no .param ain= a12= line")
    return float(m[1]), float(m[2])


# DECK

def deck(header, netlist, a12):
    v1, i2, v3 = ladder.steady_state_ic(F12, a12, measure.T_SAMPLE)
    shifters = [("xls5", "t5", 1)] + [(f"xls{k}", f"t{k}", 0) for k in range(4, -1, -1)]
    shifters += [("xlsh", "hold", 0), ("xlsc", "cclk", 0), ("xlss", "swap", 0)]
    lines = [f"model_bench: whole filter, 12 kHz at {a12} V differential peak through 600 ohm per side",
             f".include {header}", f".include {netlist}", f".include {ROOT}/benches/filter_bench.inc",
             f".include {ROOT}/benches/filter_steps.inc",
             f".param v1ic={v1:.6f} i2ic={i2:.6f} v3ic={v3:.6f} a12={a12}",
             "vdd avdd 0 {vdd}",
             "vsp sinp 0 sin(1.5 {a12/2} 12k)", "vsn sinn 0 sin(1.5 {-a12/2} 12k)",
             "* trim code 32, input switched in, comparator direct",
             "vt5 trim5 0 {vddl}"] + [f"vt{k} trim{k} 0 0" for k in range(4, -1, -1)]
    lines += ["vhold cal_hold 0 0", "vswap cmp_swap 0 0",
              "* one strobe mid-phi2 of period 2 sets the comparator's SR latch",
              "vclk cmp_clk 0 pwl(0 0 {2.75*tper} 0 {2.75*tper+tr} {vddl} {3.0*tper} {vddl} {3.0*tper+tr} 0)",
              "* breakpoints 3, 3.5 and 4 ns after each cmp_clk edge starts (as in benches/tones.sp)",
              "vbk3 bk3 0 pwl(0 0 {2.75*tper+3e-9} 0 {2.75*tper+3.5e-9} 1 {2.75*tper+4e-9} 0 {3.0*tper+3e-9} 0 {3.0*tper+3.5e-9} 1 {3.0*tper+4e-9} 0)", "rbk3 bk3 0 1k",
              "* the level shifters' states at t = 0 as guesses: from all-zero guesses the operating point went NaN"]
    lines += [("+ " if n else ".nodeset ") + blockrun.shifter_nodeset(*s) for n, s in enumerate(shifters)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn) v(sinp) v(sinn)",
              f"tran 100n {PERIODS * T:.9g} 0 400n", "wrdata model12k.txt v(outp) v(outn) v(sinp) v(sinn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    out = os.path.join(folder, "model12k.txt")
    if os.path.exists(out):
        os.remove(out)
    blockrun.ngspice(folder, "model12k", text)
    return out


# MEASUREMENT

def fitted_tone(samples, cycles, poles=None):
    """Complex amplitude of the tone of `cycles` periods in the record, fitted together with a
    constant and, where given, the ladder's modes (a settling tail)."""
    samples = np.asarray(samples, float)
    n = np.arange(len(samples))
    if len(samples) < 2 * cycles + 1 or cycles < 1:
        raise BenchError(f"{cycles} cycles in {len(samples)} samples: tone not below the Nyquist bin")
    w = 2 * np.pi * cycles / len(samples)
    columns = [np.ones(len(samples)), np.cos(w * n), np.sin(w * n)]
    if poles is not None:
        columns += ladder.mode_columns(n, poles)
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return complex(coef[1], -coef[2])


def transistor_gain_db(vo, vi, cycles, poles):
    """Gain of the tone from input to output over a short record, dB: the output's tone fitted
    with the modes, the input's plain."""
    a_out = abs(fitted_tone(vo, cycles, poles))
    a_in = abs(fitted_tone(vi, cycles))
    if a_in < 1e-6:
        raise BenchError("no input tone in the transistor record")
    if a_out == 0:
        raise BenchError("output tone exactly zero: record is not a simulation")
    return 20 * math.log10(a_out / a_in)


def transistor_record_gain_db(path):
    """12 kHz gain of the transistor record: RECORD periods after LEAD, sampled where INT3's output
    is valid."""
    instants = (LEAD + np.arange(RECORD)) * T + measure.T_SAMPLE
    cols = measure.read_wrdata(path, ["outp", "outn", "sinp", "sinn"])
    vo = measure.sample(cols["time"], cols["outp"] - cols["outn"], instants)
    vi = measure.sample(cols["time"], cols["sinp"] - cols["sinn"], instants)
    cycles = measure.coherent_cycles(F12, ladder.FS, RECORD)
    return transistor_gain_db(vo, vi, cycles, ladder.modes())


def record_gain_db(samples, f_hz, amplitude):
    """Gain of one tone of a steady, coherent model record against its known input amplitude, dB."""
    cycles = measure.coherent_cycles(f_hz, ladder.FS, len(samples))
    a_out, _ = measure.tone(np.asarray(samples, float), cycles)
    if abs(a_out) == 0:
        raise BenchError(f"no output at {f_hz} Hz in the model record")
    return 20 * math.log10(abs(a_out) / amplitude)


def tone_figures(samples, a1, a12):
    """Gain at 1 kHz, attenuation at 12 kHz relative to 1 kHz, and gain at 12 kHz (dB) of a model
    record of both tones."""
    g1 = record_gain_db(samples, 1e3, a1)
    g12 = record_gain_db(samples, F12, a12)
    return g1, g1 - g12, g12


def band_gains_db(folder, counts=None):
    """The model's gain at each of BAND_HZ, two records of 16 and 15 tones."""
    gains = []
    for group in (BAND_HZ[0::2], BAND_HZ[1::2]):
        samples = model.record(folder, [(f, BAND_V) for f in group], N_BAND, counts=counts)
        gains += [record_gain_db(samples, f, BAND_V) for f in group]
    return np.array(gains)


def ripple_db(gains_db):
    return float(np.max(gains_db) - np.min(gains_db))


def drawn_counts(nominal, rng):
    """One draw of every capacitor: sigma CU_SIGMA over the square root of its unit count."""
    return {name: {b: n * (1 + rng.standard_normal() * ladder.CU_SIGMA / math.sqrt(n)) for b, n in u.items()}
            for name, u in nominal.items()}


def ripple_spread(folder, samples=MC_SAMPLES, seed=MC_SEED):
    """Mean, sigma and mean + 3 sigma of the model's passband ripple under capacitor mismatch."""
    rng = np.random.default_rng(seed)
    nominal = model.counts()
    # the model compiles once for each set of counts: those of the draws go when done
    draws = os.path.join(folder, "mismatch")
    ripples = np.array([ripple_db(band_gains_db(draws, drawn_counts(nominal, rng))) for _ in range(samples)])
    shutil.rmtree(draws, ignore_errors=True)
    return float(ripples.mean()), float(ripples.std()), float(ripples.mean() + 3 * ripples.std())


def dynamic_range_db(noise_uv):
    if not noise_uv > 0:
        raise BenchError(f"noise estimate {noise_uv} uV: not a positive number")
    return 20 * math.log10(FULL_SCALE_RMS / (noise_uv * 1e-6))


def atten_delta_db(gain12_transistor_db, gain12_model_db):
    """Absolute difference of the two 12 kHz input-to-output attenuations."""
    return abs(-gain12_transistor_db - -gain12_model_db)


def main():
    try:
        header, netlist, folder = blockrun.signoff_files()
    except blockrun.RunError as err:
        print(f"model_bench.py: {err}", file=sys.stderr)
        return 1
    temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    try:
        a1, a12 = tones_params()
        # model: 1 kHz and 12 kHz as benches/tones.sp
        rec = model.record(folder, [(1e3, a1), (F12, a12)], N_TONES)
        g1, atten12, g12_model = tone_figures(rec, a1, a12)
        ripple = ripple_db(band_gains_db(folder))
        mean, sigma, three_sigma = ripple_spread(folder)
        # transistors: 12 kHz alone
        path = simulate(folder, deck(header, netlist, a12))
        g12_tr = transistor_record_gain_db(path)
        est = noise.estimate(folder, header, netlist, temp_k)
        dr = dynamic_range_db(est["noise_uv"])
    except (blockrun.RunError, measure.RecordError, model.ModelError) as err:
        print(f"model_bench.py: {err}", file=sys.stderr)
        return 1
    print(f"gain_1k_db = {g1:.4f}")
    print(f"atten_12k_db = {atten12:.4f}")
    print(f"gain_12k_db = {g12_model:.4f}")
    print(f"transistor_gain_12k_db = {g12_tr:.4f}")
    print(f"atten_delta_db = {atten_delta_db(g12_tr, g12_model):.4f}")
    print(f"ripple_db = {ripple:.4f}")
    print(f"ripple_mean_db = {mean:.4f}")
    print(f"ripple_sigma_db = {sigma:.4f}")
    print(f"ripple_3sigma_db = {three_sigma:.4f}")
    print(f"noise_uv = {est['noise_uv']:.2f}")
    print(f"dr_db = {dr:.2f}")
    print(f"model_bench: transistor record {PERIODS} periods ({LEAD} lead), ripple under mismatch "
          f"from {MC_SAMPLES} samples of seed {MC_SEED}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
