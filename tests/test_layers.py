"""Import layers of the package"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONTRACTS = 3


def lint(folder):
    """(exit code, output) of import-linter on the package and the contracts of pyproject.toml in folder."""
    done = subprocess.run([sys.executable, "-c", "import sys; from importlinter.cli import lint_imports_command; "
                                                 "sys.exit(lint_imports_command())"],
                          cwd=folder, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(folder)},
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def copy(tmp_path):
    shutil.copytree(ROOT / "afring", tmp_path / "afring", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    return tmp_path


def add_import(path, line):
    """Put an import line after the title of a module."""
    title, rest = path.read_text().split("\n", 1)
    path.write_text(f"{title}\n{line}\n{rest}")


def test_layers_contract():
    code, output = lint(ROOT)
    print(output)
    assert code == 0, output
    assert f"Contracts: {CONTRACTS} kept, 0 broken." in output


@pytest.mark.parametrize("module, line, broken", [
    ("spice/runner.py", "from ..device import katto", "Each stage imports only from the stages below it"),
    ("device/sweep.py", "from ..cell import liberty", "Each stage imports only from the stages below it"),
    ("cell/liberty.py", "from .. import cli", "Each stage imports only from the stages below it"),
    ("cell/measure.py", "from . import delay", "No two modules import each other"),
])
def test_planted_import_breaks_a_contract(tmp_path, module, line, broken):
    folder = copy(tmp_path)
    add_import(folder / "afring" / module, line)
    code, output = lint(folder)
    print(output)
    assert code != 0
    assert f"{broken}" in output and "BROKEN" in output


def test_no_stage_imports_pending(tmp_path):
    folder = copy(tmp_path)
    add_import(folder / "afring/cell/characterise.py", "from .. import pending")
    code, output = lint(folder)
    print(output)
    assert code != 0
    assert "No stage imports the pending list BROKEN" in output


def test_missing_contracts_fail(tmp_path):
    folder = copy(tmp_path)
    text = (folder / "pyproject.toml").read_text()
    (folder / "pyproject.toml").write_text(text.split("[tool.importlinter]")[0])
    code, output = lint(folder)
    assert code != 0 or f"Contracts: {CONTRACTS} kept" not in output
