import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = -?[0-9.]+(e[-+]?[0-9]+)?$")


def load(name):
    # The bench scripts import measure as a plain module, as they do when signoff runs them.
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_cli(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        assert FIGURE_LINE.match(line), f"not a figure line: {line!r}"
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures
