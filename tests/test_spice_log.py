"""Transient timepoints read from an ngspice log"""

import subprocess
import tempfile
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "spice_log.tcl"


def timepoints(text):
    """Run the Tcl reader on a log text; the count, or the error that it raised."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as program:
        program.write(f"source {{{SCRIPT}}}\nputs [transient_timepoints [read stdin]]\n")
        program.flush()
        result = subprocess.run(["tclsh", program.name], input=text, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr.strip())
    return int(result.stdout.strip())


def test_one_run_gives_its_count():
    print("rusage report of one transient: 1074 timepoints")
    log = "Total analysis time (seconds) = 0.02\nTransient timepoints = 1074\nAccepted timepoints = 1074\n"
    assert timepoints(log) == 1074


def test_the_last_report_holds_the_whole_count():
    print("two reports of one circuit, 1074 then 2148: ngspice's count already adds the runs")
    assert timepoints("Transient timepoints = 1074\nTransient timepoints = 2148\n") == 2148
    assert timepoints("Transient timepoints = 2148\nTransient timepoints = 3222\n") == 3222


def test_accepted_timepoints_are_not_taken_for_the_count():
    print("only the transient line counts")
    assert timepoints("Accepted timepoints = 99\nTransient timepoints = 7\n") == 7


def test_a_log_without_a_count_fails():
    print("no rusage report")
    with pytest.raises(RuntimeError, match="no count of transient timepoints"):
        timepoints("Note: no rusage here\n")


def test_a_garbled_count_fails():
    print("a count that is no whole number")
    with pytest.raises(RuntimeError, match="transient timepoints as"):
        timepoints("Transient timepoints = 1.5e3\n")
    with pytest.raises(RuntimeError, match="transient timepoints as"):
        timepoints("Transient timepoints = \n")
