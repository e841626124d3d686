# ============================================================================
# test_decision.py    Comparator decisions at the bench step control
# ============================================================================

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, run_settings

# The whole-IP benches step at up to 2 ns with a point every 0.1 ns through
# each decision window (benches/strobe_steps.inc)
STEPS     = str(ROOT / "benches" / "strobe_steps.inc")
BENCH     = {"@TMAX@": "2n", "@STEPS@": STEPS}
REFERENCE = {"@TMAX@": "0.01n", "@STEPS@": STEPS}

# INP less INN at each strobe, mV
INPUTS = [-20, 0.5, 20, -0.5, 0.3, -20, 0.3]


def decisions(settings, folder):
    result = run_settings("decision.sp", settings, folder)
    found = dict(re.findall(r"^decision(\d) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or len(found) != len(INPUTS):
        pytest.fail(f"no decisions from the decision deck:\n"
                    f"{result.stdout}\n{result.stderr}")
    return [int(float(found[str(index)])) for index in range(len(INPUTS))]


def test_decisions_near_threshold_match_reference(tmp_path):
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(decisions, BENCH, tmp_path / "bench")
        reference = pool.submit(decisions, REFERENCE, tmp_path / "reference")
        bench, reference = bench.result(), reference.result()

    # the reference follows the sign of every input, 0.3 mV ones included
    assert reference == [int(level > 0) for level in INPUTS]
    assert bench == reference
