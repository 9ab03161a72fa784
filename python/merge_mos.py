#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import merge_mim  # noqa: E402

# Magic writes each drawn MOS finger as its own instance (101 in INT1, against about 54 with ng in
# the schematic), and every one is a PSP evaluation in each whole-filter step. Fingers in parallel
# (same model, gate and bulk net, the same unordered pair of drain and source nets, the same w, l
# and other parameters) become one instance with m = their count. Fingers alternate drain and
# source, so each is first turned to the group's drain net (ad<->as and pd<->ps swapped where its
# drain is the other net), and the merged instance takes the mean of the turned ad, as, pd and ps:
# m times each is the sum over the fingers.
#
# The kit's sg13_hv_nmos/pmos (sg13g2_moshv_mod_mismatch.lib) passes m to PSP as mult='m', and
# draws delvto and factuo with sigmas over sqrt(m*l*w): one instance with m = N has the threshold
# and mobility spread of N independent fingers in parallel. What differs under mismatch: the w and
# l draws (dw_mm, dl_mm) are absolute per instance, so N fingers average theirs where the merged
# instance has one draw for all N; and with fewer instances every later device of a seeded run
# falls on other draws than the fingers had. Without mismatch the two netlists are the same circuit.
#
# A finger with as = 0 is left as extracted: the kit then computes its own ad, as, pd and ps from
# w and ng, so a mean with it would not keep the sums. So is an instance that already has m, and
# every other line.

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"meg": "e6", "t": "e12", "g": "e9", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9",
         "p": "e-12", "f": "e-15", "a": "e-18"}


def number(text):
    """A SPICE number with its scale suffix: '3.4p' -> 3.4e-12."""
    t = text.lower()
    for suffix, exponent in SCALE.items():
        if t.endswith(suffix):
            return float(t[: -len(suffix)] + exponent)
    return float(t)


def finger(words):
    """(drain, areas, key) of a mergeable MOS line, else None."""
    if len(words) < 6 or words[0][:1] not in "Xx" or words[5] not in MODELS:
        return None
    params = [w.split("=", 1) for w in words[6:]]
    if any(len(p) != 2 for p in params):
        return None
    names = [p[0].lower() for p in params]
    if "m" in names or any(a not in names for a in AREAS):
        return None
    areas = {n: number(v) for n, (_, v) in zip(names, params) if n in AREAS}
    if areas["as"] <= 1e-50:
        return None
    rest = tuple((n, v) for n, (_, v) in zip(names, params) if n not in AREAS)
    d, g, s, b, model = words[1:6]
    key = (model, g, b, frozenset((d, s)), rest)
    return d, areas, key


def merge(lines):
    """Lines of a SPICE netlist with parallel MOS fingers merged into one instance with m."""
    out, groups = [], {}                  # groups: key -> [place in out, words, drain, [areas]]
    for line in lines:
        if line.lower().startswith(".ends"):
            write_groups(out, groups)
            groups = {}
        words = line.split()
        f = finger(words)
        if f is None:
            out.append(line)
            continue
        d, areas, key = f
        if key not in groups:
            groups[key] = [len(out), words, d, []]
            out.append(line)
        group = groups[key]
        if d != group[2]:
            areas = {SWAP[n]: v for n, v in areas.items()}
        group[3].append(areas)
    write_groups(out, groups)
    return out


def write_groups(out, groups):
    """Each group of two or more fingers as its first finger's line with mean areas and m."""
    for place, words, _, fingers in groups.values():
        n = len(fingers)
        if n < 2:
            continue
        mean = {a: sum(f[a] for f in fingers) / n for a in AREAS}
        params = []
        for w in words[6:]:
            name = w.split("=", 1)[0]
            params.append(f"{name}={mean[name.lower()]:.12g}" if name.lower() in AREAS else w)
        out[place] = " ".join(words[:6] + params + [f"m={n}"])


def main(argv):
    return merge_mim.rewrite(argv, merge, "merge_mos.py", "parallel MOS fingers as one instance with m")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
