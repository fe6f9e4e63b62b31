"""Generated files of the project equal what their generators write now."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_thresh_rows_match_their_generator():
    made = subprocess.run([sys.executable, str(ROOT / "signoff" / "thresh_rows.py")], capture_output=True, text=True,
                          check=True).stdout
    assert made == (ROOT / "signoff" / "thresh_rows.toml").read_text()
    assert made.count("[[spec]]") == 16
