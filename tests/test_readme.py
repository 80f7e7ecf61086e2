# README example

import re
import subprocess
import sys
from pathlib import Path

README = Path(__file__).parent.parent / "README.md"


def example():
    text = README.read_text()
    section = text[text.index("### From Python"):]
    blocks = re.findall(r"```python\n(.*?)```", section, re.S)
    assert blocks, "the README's Python section has no python block"
    printed = re.search(r"It prints `([^`]+)`", section)
    assert printed, "the README does not say what its example prints"
    return blocks[0], printed.group(1)


def test_python_example_runs(tmp_path):
    print("readme: the Python example draws its pair and prints what the README says")
    code, expected = example()
    (tmp_path / "example.py").write_text(code)
    result = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected
    for product in ("pair_7x2.mag", "pair_7x2.gds", "pair_7x2.spice"):
        assert (tmp_path / "build" / "user" / product).is_file()
