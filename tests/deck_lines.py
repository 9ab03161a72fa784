import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck_text(name):
    return open(os.path.join(ROOT, "benches", name)).read()


def control_lines(name, start, stop=".endc"):
    """Control lines from the first that matches the pattern `start` up to `stop`, without comments."""
    lines = deck_text(name).splitlines()
    first = next(i for i, line in enumerate(lines) if re.match(start, line))
    body = []
    for line in lines[first:]:
        if line.strip() == stop:
            break
        if not line.lstrip().startswith("*"):
            body.append(line)
    return body


def run(lines, scalars=None, vectors=None):
    """Echoed `name = value` figures of `lines`, run after the given scalars and vectors are set."""
    setup = [f"let {name} = {value!r}" for name, value in (scalars or {}).items()]
    for name, values in (vectors or {}).items():
        setup.append(f"let {name} = vector({len(values)})")
        setup += [f"let {name}[{i}] = {float(v)!r}" for i, v in enumerate(values)]
    deck = "\n".join(["figure lines", "v1 a 0 1", "r1 a 0 1", ".control", "op", *setup, *lines,
                      ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "lines.sp")
        open(path, "w").write(deck)
        out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder,
                             env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    figures = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if m:
            figures[m[1]] = float(m[2])
    if out.returncode != 0 or re.search(r"(?im)^error", out.stdout + out.stderr):
        raise RuntimeError(out.stdout + out.stderr)
    return figures
