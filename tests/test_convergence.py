# ============================================================================
# test_convergence.py    Bench tolerance against a converged transient
# ============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import run_settings

# The range, detect and model benches run at reltol=1e-6 with 1 ns steps and
# trtol 7, which the whole-IP benches keep through xtrtol
BENCH     = {"@OPTIONS@": "reltol=1e-6", "@TMAX@": "1n"}
REFERENCE = {"@OPTIONS@": "reltol=1e-7 vntol=1e-8", "@TMAX@": "10p"}
TOLERANCE_DB = 0.05


def reading(settings, folder):
    result = run_settings("convergence.sp", settings, folder)
    found = re.findall(r"^reading_uv = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        pytest.fail(f"no reading from the convergence deck:\n"
                    f"{result.stdout}\n{result.stderr}")
    return float(found[0])


def test_bench_tolerance_matches_reference(tmp_path):
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(reading, BENCH, tmp_path / "bench")
        reference = pool.submit(reading, REFERENCE, tmp_path / "reference")
        bench, reference = bench.result(), reference.result()

    # about 0.9 mV between the drains at -30 dBm
    assert 500 < reference < 2000
    error_db = 10 * math.log10(bench / reference)
    assert abs(error_db) <= TOLERANCE_DB, (
        f"bench reads {error_db:+.3f} dB against the reference "
        f"({bench:.1f} uV against {reference:.1f} uV)")
