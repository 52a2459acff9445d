"""Every package that the tests and scripts import is installed by CI."""

import ast
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OWN = {"benches", "trim", "scripts", "flow", "tests", "tb"}

# layout scripts run inside KLayout, which brings its own klayout module
KLAYOUT_ONLY = {"layout"}


def imported(path):
    tree = ast.parse(path.read_text(), str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            yield node.module.split(".")[0]


def third_party(root):
    names = set()
    for path in root.rglob("*.py"):
        parts = path.relative_to(root).parts
        if parts[0] in KLAYOUT_ONLY or parts[0] == "build":
            continue
        names |= {name for name in imported(path) if name not in sys.stdlib_module_names and name not in OWN}
    return names


def required(text):
    return {re.split(r"[=<>~ ]", line.strip())[0].lower() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def test_every_imported_package_is_required():
    missing = third_party(ROOT) - required((ROOT / "requirements.txt").read_text())
    assert not missing, f"imported but not in requirements.txt: {sorted(missing)}"


def test_a_new_import_is_found(tmp_path):
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "new.py").write_text("import os\nfrom numpy import array\nimport trim.search\n")
    assert third_party(tmp_path) == {"numpy"}
    assert third_party(tmp_path) - required("pytest==9.2.0\n# numpy\n") == {"numpy"}


def test_ci_installs_the_requirements():
    assert re.search(r"pip install .*-r requirements\.txt", (ROOT / ".ci" / "run").read_text())
