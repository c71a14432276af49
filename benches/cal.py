import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
PARAMS = "build/signoff/alkor.sim.model/spec/model/{corner}/model_params.txt"
FOLDER = os.path.join(ROOT, "build", "cal")
SOURCES = ["model/alkor_model.sv", "rtl/alkor_ctrl.sv", "benches/cal_tb.sv"]


class CalError(Exception):
    pass


def one(lines, name, pattern):
    values = [line.split(" ", 1)[1] if " " in line else "" for line in lines if line.split(" ", 1)[0] == name]
    if len(values) != 1:
        raise CalError("%s printed %d times" % (name, len(values)))
    if not re.fullmatch(pattern, values[0]):
        raise CalError("garbled %s line: %r" % (name, values[0]))
    return values[0]


def parse(text):
    """The search and the first conversions as the calibration bench printed them."""
    lines = text.splitlines()
    record = {
        "chosen_code": one(lines, "chosen_code", r"[01]{5}"),
        "chosen_residual_mv": float(one(lines, "chosen_residual_mv", r"-?\d+\.\d+")),
        "best_code": one(lines, "best_code", r"[01]{5}"),
        "best_residual_mv": float(one(lines, "best_residual_mv", r"-?\d+\.\d+")),
        "expected_count": float(one(lines, "expected_count", r"-?\d+\.\d+")),
        "steps": [],
        "conversions": [],
    }
    for line in lines:
        if line.startswith("step "):
            match = re.fullmatch(r"step (\d) code ([01]{5}) count (\d+)", line)
            if not match or int(match[1]) != len(record["steps"]) + 1:
                raise CalError("garbled step line: %r" % line)
            record["steps"].append((match[2], int(match[3])))
        elif line.startswith("conversion "):
            match = re.fullmatch(r"conversion (\d+) data (\d+) overrange ([01])", line)
            if not match or int(match[1]) != len(record["conversions"]) + 1:
                raise CalError("garbled conversion line: %r" % line)
            record["conversions"].append(int(match[2]))
    if len(record["steps"]) not in (5, 6):
        raise CalError("%d search steps" % len(record["steps"]))
    if not record["conversions"]:
        raise CalError("no conversion after the search")
    return record


def table(rows):
    lines = [
        "| Corner | Code | Residual (mV) | Best code | Residual (mV) | Step counts | Conversions at 0 V | Expected |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, record in rows:
        lines.append("| %s | %s | %+.3f | %s | %+.3f | %s | %s | %.2f |" % (
            corner, record["chosen_code"], record["chosen_residual_mv"], record["best_code"],
            record["best_residual_mv"], " ".join(str(count) for _, count in record["steps"]),
            " ".join(str(data) for data in record["conversions"]), record["expected_count"]))
    return "\n".join(lines)


def calibrate(binary, corner, params):
    done = subprocess.run(["vvp", "-n", binary, "+params=" + params], cwd=FOLDER, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(FOLDER, corner + ".log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise CalError("%s: vvp exited with %d (see build/cal/%s.log)" % (corner, done.returncode, corner))
    try:
        return parse(text)
    except CalError as error:
        raise CalError("%s: %s" % (corner, error))


def main():
    os.makedirs(FOLDER, exist_ok=True)
    binary = os.path.join(FOLDER, "cal_tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + [os.path.join(ROOT, path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stdout or done.stderr:
        sys.exit("cal: iverilog: %s" % (done.stdout + done.stderr).strip())

    rows = []
    missing = []
    try:
        for corner in CORNERS:
            params = os.path.join(ROOT, PARAMS.format(corner=corner))
            if os.path.exists(params):
                rows.append((corner, calibrate(binary, corner, params)))
            else:
                missing.append(corner)
    except CalError as error:
        sys.exit("cal: %s" % error)
    if rows:
        print(table(rows))
    if missing:
        sys.exit("cal: no model parameters at %s (signoff sim signoff/alkor.toml model --corner %s)"
                 % (", ".join(missing), missing[0]))


if __name__ == "__main__":
    main()
