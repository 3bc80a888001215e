"""The pinned package list against what the project imports"""

import ast
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OWN = {"benches", "coil", "doc", "flow", "model", "putik", "tb", "tests", "delay_post", "eyes", "harness"}
# modules whose package on PyPI has another name
PACKAGE_OF = {"cocotb_tools": "cocotb", "PIL": "pillow"}


def pinned():
    names = {}
    for line in (ROOT / "requirements.txt").read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, sep, version = line.partition("==")
            assert sep and version, f"requirements.txt: {line} has no pinned version"
            names[name.lower()] = version
    return names


def imported():
    modules = set()
    for path in ROOT.rglob("*.py"):
        if "build" in path.relative_to(ROOT).parts:
            continue
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                modules |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                modules.add(node.module.split(".")[0])
    return modules


def test_every_imported_package_is_pinned():
    outside = imported() - OWN - set(sys.stdlib_module_names)
    packages = {PACKAGE_OF.get(module, module).lower() for module in outside}
    assert packages, "no package found outside the standard library, so the scan read nothing"
    assert packages <= pinned().keys(), f"imported but not pinned: {sorted(packages - pinned().keys())}"


def test_every_pin_is_imported():
    packages = {PACKAGE_OF.get(module, module).lower() for module in imported()}
    assert pinned().keys() <= packages, f"pinned but never imported: {sorted(pinned().keys() - packages)}"


def test_ci_and_make_read_the_list():
    assert "-r requirements.txt" in (ROOT / ".ci" / "run").read_text()
    makefile = (ROOT / "Makefile").read_text()
    assert "-r requirements.txt" in makefile
    for target in ("lane:", "test:"):
        line = next(line for line in makefile.splitlines() if line.startswith(target))
        assert "packages" in line.split(":", 1)[1], f"make {target[:-1]} does not install the packages"
