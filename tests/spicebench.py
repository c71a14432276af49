import functools
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")
RNET = os.path.join(ROOT, "build", "netlist", "alkor_rnet.spice")
KIT = "ihp-sg13g2"


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT", "")
    models = os.path.join(pdk_root, KIT, "libs.tech", "ngspice")
    cells = os.path.join(pdk_root, KIT, "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    if not pdk_root or not os.path.isdir(models) or not os.path.isfile(cells):
        raise RuntimeError("the %s ngspice models are not installed" % KIT)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    return models, cells


def build_deck(bench, cases, params=None, drop=(), vdd=1.2, vref=0.9):
    """Return the bench deck with a tt header and the stand-in cells in place.

    Lines of the bench that start with an entry of drop are left out, and
    $ROOT is replaced by the work tree as signoff does.
    """
    models, cells = kit_paths()
    with open(os.path.join(BENCHES, bench)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise RuntimeError("%s is empty" % bench)

    kept = []
    for line in lines[1:]:
        if any(line.strip().startswith(prefix) for prefix in drop):
            continue
        kept.append(line.replace("$ROOT", ROOT))

    values = [".param vdd=%g vref=%g" % (vdd, vref)]
    for name, value in sorted((params or {}).items()):
        values.append(".param %s=%r" % (name, value))
    header = [
        ".lib %s mos_tt" % os.path.join(models, "models", "cornerMOSlv.lib"),
        ".lib %s res_typ" % os.path.join(models, "models", "cornerRES.lib"),
        ".lib %s cap_typ" % os.path.join(models, "models", "cornerCAP.lib"),
        ".include %s" % cells,
        ".options seed=1 method=gear reltol=1e-4",
        ".temp 27",
    ] + values
    for case in cases:
        header.append(".include %s" % os.path.join(CASES, case))

    # the values are given again after the deck, as signoff does, so that they
    # override defaults such as the bench's own .param vind=0
    end = len(kept)
    for index in range(len(kept) - 1, -1, -1):
        if kept[index].strip().lower() == ".end":
            end = index
            break
    return "\n".join(lines[:1] + header + kept[:end] + values + kept[end:]) + "\n"


def run_bench(bench, cases, params=None, drop=(), vdd=1.2, vref=0.9):
    """Run a bench in plain ngspice and return its exit code, log and figures.

    A run with the same arguments as an earlier one is not repeated.
    """
    key = tuple(sorted((params or {}).items()))
    code, log, figures = cached_run(bench, tuple(cases), key, tuple(drop), vdd, vref)
    return code, log, dict(figures)


@functools.lru_cache(maxsize=None)
def cached_run(bench, cases, params, drop, vdd, vref):
    models, _ = kit_paths()
    deck = build_deck(bench, cases, dict(params), drop, vdd, vref)

    with tempfile.TemporaryDirectory() as work:
        shutil.copy(os.path.join(models, ".spiceinit"), work)
        with open(os.path.join(work, "bench.sp"), "w") as handle:
            handle.write(deck)
        env = dict(os.environ, PDK=KIT)
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=300)

    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return result.returncode, result.stdout + result.stderr, figures
