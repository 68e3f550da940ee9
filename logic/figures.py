"""Bench figures from case results"""

from . import LogicError

PINS = 16


def code_changes(history):
    """Count code changes in a list of per-cycle code lists."""
    if not history:
        raise LogicError("no code history")
    width = len(history[0])
    changes = 0
    for before, after in zip(history, history[1:]):
        if len(after) != width:
            raise LogicError("code history rows differ in length")
        changes += sum(1 for a, b in zip(before, after) if a != b)
    return changes


def changes_per_10us(changes, cycles, pins, cycle_s):
    """Code changes of one pin per 10 us, averaged over pins."""
    if cycles <= 0 or pins <= 0 or cycle_s <= 0:
        raise LogicError("changes need a positive span and pin count")
    return changes / pins / (cycles * cycle_s / 10e-6)


def worst_magnitude(values):
    """Largest magnitude of a list, with its sign kept."""
    if not values:
        raise LogicError("no values")
    return max(values, key=abs)


def summarise(results):
    """Bench figures from the list of case results."""
    if not results:
        raise LogicError("no case results")
    figures = {"train_failures": 0, "unreachable_missed": 0, "unreachable_cases": 0,
               "reset_unknowns": None, "train_cycles": 0, "data_wrong_pins": 0, "hop_errors": 0}
    for result in results:
        kind = result.get("kind")
        if kind == "pass":
            failed = result.get("failed_pins")
            if not isinstance(failed, int) or not 0 <= failed <= PINS:
                raise LogicError(f"case {result.get('name')}: bad failed_pins {failed!r}")
            figures["train_failures"] += failed
            cycles = result.get("train_cycles")
            if isinstance(cycles, int) and failed == 0:
                figures["train_cycles"] = max(figures["train_cycles"], cycles)
            for key in ("data_wrong", "hop_data_wrong"):
                pins = result.get(key, [])
                if not isinstance(pins, list):
                    raise LogicError(f"case {result.get('name')}: bad {key} {pins!r}")
                figures["data_wrong_pins"] += len(pins)
            counted = result.get("hop_errors", 0)
            if counted is not None:
                if not isinstance(counted, int) or counted < 0:
                    raise LogicError(f"case {result.get('name')}: bad hop_errors {counted!r}")
                figures["hop_errors"] += counted
        elif kind == "unreachable":
            figures["unreachable_cases"] += 1
            if not result.get("reported"):
                figures["unreachable_missed"] += 1
        elif kind == "reset":
            figures["reset_unknowns"] = result["unknowns"]
    if figures["reset_unknowns"] is None:
        raise LogicError("the reset test left no result")
    return figures
