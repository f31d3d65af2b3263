# ==============================================================================
# conftest.py -- test paths and the post script runner
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


class Result:
    def __init__(self, process):
        self.returncode = process.returncode
        self.stdout     = process.stdout
        self.stderr     = process.stderr
        self.figures    = {}
        for line in process.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                self.figures[name.strip()] = float(value)


@pytest.fixture
def run_tool(tmp_path):
    """Run a post script as signoff does: from the root, with SIGNOFF_* set."""
    def run(script, *arguments, voc=0.2, vdd=1.1, folder=None, environment=None):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env.update(SIGNOFF_DIR=str(folder or tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(vdd))
        if voc is not None:
            env["SIGNOFF_VOC"] = str(voc)
        env.update(environment or {})
        process = subprocess.run([sys.executable, str(ROOT / "meas" / script), *map(str, arguments)],
                                 cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        return Result(process)
    return run
