# ----------------------------------------------------------------------------
# test_logic_bench.py    Icarus benches of trim_sar through the logic post
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.post import logic

ROOT = Path(__file__).resolve().parents[1]
RESULT_LINE = re.compile(r"^(\w+) = (-?\d+)$")

BENCH_LOG = """\
failures = 0
codes_checked = 16
end of trim_sar_tb
tests/logic/trim_sar_tb.sv:289: $finish called at 13470000 (1ps)
"""


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "benches/post/logic.py", "--out", str(folder)],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    values = {}
    for line in run.stdout.splitlines():
        match = RESULT_LINE.match(line)
        assert match, f"unparsed line: {line}"
        values[match.group(1)] = int(match.group(2))
    return values


def test_codes_checked(results):
    assert results["codes_checked"] == 16


def test_no_failures(results):
    assert results["failures"] == 0


def test_no_unknown_outputs(results):
    assert results["unknown_outputs"] == 0


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------

def test_parse_known_log():
    assert logic.parse_log("trim_sar_tb", BENCH_LOG) == {"failures": 0, "codes_checked": 16}


def test_unparsed_line_raises():
    with pytest.raises(ValueError, match="unparsed"):
        logic.parse_log("trim_sar_tb", BENCH_LOG + "VCD info: dumpfile opened\n")


def test_missing_result_raises():
    with pytest.raises(ValueError, match="codes_checked"):
        logic.parse_log("trim_sar_tb", BENCH_LOG.replace("codes_checked = 16\n", ""))


def test_unfinished_bench_raises():
    with pytest.raises(ValueError, match="end"):
        logic.parse_log("trim_sar_tb", BENCH_LOG.replace("end of trim_sar_tb\n", ""))


def test_failure_count_must_match_reports():
    with pytest.raises(ValueError, match="counted"):
        logic.parse_log("trim_sar_tb", "FAIL: 10.0 ns: code 3\n" + BENCH_LOG)
