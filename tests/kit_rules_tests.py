# ------------------------------------------------------------------
# kit_rules_tests.py    Known-answer layouts for tools/kit_rules.py
# ------------------------------------------------------------------
#
# Each case is drawn here into a scratch folder and never committed.

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "kit_rules.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

scratch = tempfile.mkdtemp(prefix="kit_rules_tests_")
passed = 0
failed = 0


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def draw(name, boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(f"case{index}") for index in range(tops)]
    for layer, left, bottom, right, top in boxes:
        index = layout.layer(*layer)
        cells[0].shapes(index).insert(db.DBox(left, bottom, right, top))
    path = os.path.join(scratch, f"{name}.gds")
    layout.write(path)
    return path


def tie_and_n_plus(left, right, well=False):
    boxes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, left, 0, right, 1)]
    if well:
        boxes.append((NWELL, left - 1, -1, right + 1, 2))
    return boxes


def two_lines(layer, width, gap, run, second_width=None):
    second_width = width if second_width is None else second_width
    return [(layer, 0, 0, run, width), (layer, 0, width + gap, run, width + gap + second_width)]


# ------------------------------------------------------------------
# Running and judging
# ------------------------------------------------------------------

def run(path):
    result = subprocess.run([sys.executable, TOOL, path], capture_output=True, text=True)
    counts = dict(re.findall(r"^(\w+)_violations = (\d+)$", result.stdout, re.M))
    return result, {key: int(value) for key, value in counts.items()}


def report(name, problem):
    global passed, failed
    if problem:
        print(f"FAIL {name}: {problem}")
        failed += 1
    else:
        print(f"ok {name}")
        passed += 1


def check(name, boxes, expected):
    result, counts = run(draw(name, boxes))
    expected_status = 1 if any(expected.values()) else 0
    if result.returncode != expected_status:
        report(name, f"exit status {result.returncode}, expected {expected_status} ({result.stderr.strip()})")
        return
    if len(counts) != 12:
        report(name, f"{len(counts)} rule counts printed, expected 12")
        return
    wrong = [f"{rule} {counts.get(rule)} not {count}"
             for rule, count in {**dict.fromkeys(counts, 0), **expected}.items()
             if counts.get(rule) != count]
    report(name, ", ".join(wrong))


def check_failure(name, path, pattern):
    result, counts = run(path)
    if result.returncode != 2:
        report(name, f"exit status {result.returncode}, expected 2")
    elif counts:
        report(name, "rule counts printed on failure")
    elif not re.fullmatch(pattern, result.stderr.strip()):
        report(name, f"message \"{result.stderr.strip()}\" does not match \"{pattern}\"")
    else:
        report(name, "")


# ------------------------------------------------------------------
# Latch-up
# ------------------------------------------------------------------

check("lu_near", tie_and_n_plus(15, 17), {})
check("lu_far", tie_and_n_plus(25, 27), {"lu_b": 1})
check("lu_strip", tie_and_n_plus(10, 30), {"lu_b": 1})
check("lu_in_well", tie_and_n_plus(25, 27, well=True), {})

# ------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------

check("m1_wide_close", two_lines(METAL1, 0.5, 0.20, 5), {"m1_e": 1})
check("m1_wide_at_rule", two_lines(METAL1, 0.5, 0.22, 5), {})
check("m1_at_width", two_lines(METAL1, 0.3, 0.20, 5), {})
check("m1_short_run", two_lines(METAL1, 0.5, 0.20, 0.8), {})
check("m1_wide_beside_narrow", two_lines(METAL1, 0.16, 0.20, 5, second_width=0.5), {"m1_e": 1})
check("m2_wide_close", two_lines(METAL2, 0.4, 0.23, 5), {"m2_e": 1})
check("m3_very_wide", two_lines(METAL3, 12, 0.5, 12), {"m3_f": 1})
check("tm2_close", two_lines(TOPMETAL2, 6, 4, 60), {"tm2_br": 1})
check("tm2_short_run", two_lines(TOPMETAL2, 6, 4, 40), {})

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

check_failure("missing_file", os.path.join(scratch, "absent.gds"), r"kit_rules: .*absent\.gds: no such file")
garbled = os.path.join(scratch, "garbled.gds")
with open(garbled, "w") as handle:
    handle.write("not a layout\n")
check_failure("garbled_file", garbled, r"kit_rules: .*garbled\.gds: unreadable .*")
check_failure("two_top_cells", draw("two_tops", two_lines(METAL1, 0.5, 0.3, 5), tops=2),
              r"kit_rules: .*two_tops\.gds: 2 top cells, name one")
check_failure("empty_cell", draw("empty", []), r"kit_rules: .*empty\.gds: cell case0 is empty")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
