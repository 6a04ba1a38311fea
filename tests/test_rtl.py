import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_pilqa_ctrl_synthesises_without_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    script = f"read_slang {' '.join(sources)} --top pilqa_ctrl; synth -top pilqa_ctrl; check -assert; stat"
    # abc hangs where TMPDIR is long
    result = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+\$_(\w+)_$", result.stdout, re.M)}
    assert not any(name.startswith("DLATCH") for name in cells)
    flops = sum(count for name, count in cells.items() if name.startswith(("DFF", "SDFF")))
    assert 100 < flops < 250
