"""Port delays of the pins' words and DCW from the word_timing rows of a sign-off file"""

import argparse
import sys
import tomllib

PERIOD_NS = 6.25

# Setup and hold of the code register on DCW
# These are allowances for the register's DCW decoder and flop, not measured figures: the
# word_timing bench gives only the capture instant, not the window around it.
CODE_SETUP_NS = 0.15
CODE_HOLD_NS = 0.05

# Rows of the word_timing bench and the limit that each one gives
ROWS = {"word_change_earliest": "min", "word_change_latest": "max",
        "code_capture_earliest": "min", "code_capture_latest": "max"}
NAMES = ("word_delay_min_ns", "word_delay_max_ns", "dcw_delay_min_ns", "dcw_delay_max_ns")


class BudgetError(Exception):
    """The file lacks a row or limit that the budgets need, or garbles one."""


def limits(path):
    """The four rows' limits in ns, by row name."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not valid TOML: {error}") from None

    rows = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if not isinstance(name, str):
            raise BudgetError(f"{path}: a row without a name")
        if name in rows:
            raise BudgetError(f"{path}: row {name} is given twice")
        rows[name] = row

    found = {}
    for name, side in ROWS.items():
        row = rows.get(name)
        if row is None:
            raise BudgetError(f"{path}: the specification has no row {name}")
        if side not in row:
            raise BudgetError(f"{path}: row {name} has no {side} limit")
        value = row[side]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"{path}: the {side} limit of row {name} is not a number: {value!r}")
        if row.get("unit") != "ps":
            raise BudgetError(f"{path}: row {name} is not given in ps")
        found[name] = value / 1000.0
    return found


def budgets(path):
    """Input delays of the words and output delays of DCW from the ck160 edge at the clock port.

    Each word changes between word_change_earliest and word_change_latest after either edge. DCW
    is launched on a rising edge. The capture that belongs to the falling edge before it comes at
    most code_capture_latest - period / 2 after that rising edge, and the next capture at least
    code_capture_earliest after it. Output delays count back from the next rising edge for setup
    and forward from the launching one for hold.
    """
    found = limits(path)
    return {
        "word_delay_min_ns": found["word_change_earliest"],
        "word_delay_max_ns": found["word_change_latest"],
        "dcw_delay_min_ns": -(found["code_capture_latest"] - PERIOD_NS / 2 + CODE_HOLD_NS),
        "dcw_delay_max_ns": PERIOD_NS - (found["code_capture_earliest"] - CODE_SETUP_NS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.budgets", description=__doc__)
    parser.add_argument("spec", help="sign-off file with the word_timing rows, such as signoff/lane.toml")
    arguments = parser.parse_args(argv)
    try:
        delays = budgets(arguments.spec)
    except BudgetError as error:
        print(f"budgets: {error}", file=sys.stderr)
        return 2
    for name in NAMES:
        print(f"{name} = {delays[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
