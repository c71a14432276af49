import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name, sources, summary figure, prefix of the lines listed under it
BENCHES = [
    ("ctrl_tb", ["model/alkor_model.sv", "rtl/alkor_ctrl.sv", "benches/ctrl_tb.sv"], "failures", "miss"),
    ("ctrl_reset_tb", ["rtl/alkor_ctrl.sv", "benches/ctrl_reset_tb.sv"], "unknown_outputs", "unknown"),
]
SHOWN = 100


class BenchError(Exception):
    pass


def summary(text, figure, item):
    """The number on a bench's summary line, and the lines it lists under it."""
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.startswith(figure)]
    if not places:
        raise BenchError("no %s line, so the bench did not finish" % figure)
    if len(places) > 1:
        raise BenchError("%s printed %d times" % (figure, len(places)))
    match = re.fullmatch(r"%s = (\d+)" % figure, lines[places[0]])
    if not match:
        raise BenchError("garbled summary line %r" % lines[places[0]])
    value = int(match[1])
    listed = [line for line in lines[places[0] + 1:] if line.strip()]
    for line in listed:
        if not line.startswith(item + " "):
            raise BenchError("unexpected line after the summary: %r" % line)
    if len(listed) != value:
        raise BenchError("%s = %d, but %d lines are listed" % (figure, value, len(listed)))
    return value, listed


def compile_bench(folder, name, sources):
    binary = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", binary] + [os.path.join(ROOT, path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".compile.log"), "w") as handle:
        handle.write(text)
    first = text.strip().splitlines()[0] if text.strip() else ""
    if done.returncode != 0:
        raise BenchError("%s: iverilog exited with %d: %s" % (name, done.returncode, first))
    # a width or port warning in a bench usually means a wrong wire, so it fails the compile
    if first:
        raise BenchError("%s: iverilog warned: %s" % (name, first))
    return binary


def run(folder, benches=BENCHES):
    """Compile every bench, run them side by side, and return {figure: (value, listed lines)}."""
    binaries = [compile_bench(folder, name, sources) for name, sources, _, _ in benches]
    runs = []
    for (name, _, _, _), binary in zip(benches, binaries):
        log = open(os.path.join(folder, name + ".log"), "w")
        process = subprocess.Popen(["vvp", "-n", binary], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        runs.append((name, process, log))
    statuses = []
    for name, process, log in runs:
        statuses.append(process.wait())
        log.close()

    results = {}
    for (name, _, figure, item), status in zip(benches, statuses):
        if status != 0:
            raise BenchError("%s: vvp exited with %d (see %s.log)" % (name, status, name))
        with open(os.path.join(folder, name + ".log")) as handle:
            text = handle.read()
        try:
            results[figure] = summary(text, figure, item)
        except BenchError as error:
            raise BenchError("%s: %s" % (name, error))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("controller: SIGNOFF_DIR is not set")
    try:
        results = run(folder)
    except (BenchError, OSError) as error:
        sys.exit("controller: %s" % error)
    for figure, (value, _) in results.items():
        print("%s = %d" % (figure, value))
    for name, _, figure, _ in BENCHES:
        listed = results[figure][1]
        for line in listed[:SHOWN]:
            print(line)
        if len(listed) > SHOWN:
            print("%d more listed in %s.log" % (len(listed) - SHOWN, name))


if __name__ == "__main__":
    main()
