# Own layout rules on the drawn core

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/osc_core.gds"


def test_drawn_core_meets_own_rules():
    assert GDS.is_file(), "build the layout first (make layout)"
    run = subprocess.run([sys.executable, "layout/rules.py", "--strict", str(GDS)], cwd=ROOT,
                         capture_output=True, text=True, env=os.environ)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "lu_b_violations = 0" in run.stdout
    assert "wide_space_violations = 0" in run.stdout
