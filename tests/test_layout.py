# ------------------------------------------------------------------------------
# test_layout.py    import rule of the package layers
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "navolt"
LAYERS = ("devices", "stage", "library", "timing")
SHARED = {"kit", "spice", "pending"}


def imported(path, package=PACKAGE):
    """Top-level navolt names that a module imports, as (layer or module, line)."""
    tree = ast.parse(path.read_text())
    depth = len(path.relative_to(package).parts) - 1
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level == 0:
                parts = (node.module or "").split(".")
                if parts[0] != "navolt":
                    continue
                parts = parts[1:]
            else:
                if node.level > depth + 1:
                    raise AssertionError(f"{path}:{node.lineno} imports past the package")
                parts = list(path.relative_to(package).parts[:depth][:depth + 1 - node.level])
                parts += (node.module or "").split(".") if node.module else []
            if parts:
                names.append((parts[0], node.lineno))
            else:
                names += [(alias.name, node.lineno) for alias in node.names]
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "navolt" and len(parts) > 1:
                    names.append((parts[1], node.lineno))
    return names


def allowed(layer):
    return SHARED | set(LAYERS[:LAYERS.index(layer) + 1])


def test_every_layer_module_imports_only_its_own_and_lower_layers():
    modules = sorted(path for layer in LAYERS for path in (PACKAGE / layer).glob("*.py"))
    assert modules, "no module found in the layer sub-packages"
    breaches = []
    for path in modules:
        layer = path.parent.name
        for name, line in imported(path):
            if name not in allowed(layer):
                breaches.append(f"{path.relative_to(PACKAGE)}:{line} imports {name}")
    assert not breaches, breaches


def test_the_shared_modules_import_no_layer():
    breaches = [f"{name}.py:{line} imports {target}"
                for name in SHARED for target, line in imported(PACKAGE / f"{name}.py")
                if target in LAYERS or target == "cli"]
    assert not breaches, breaches


def test_an_upward_import_is_found(tmp_path):
    layer = tmp_path / "navolt" / "stage"
    layer.mkdir(parents=True)
    module = layer / "upward.py"
    module.write_text("from ..library import characterise\nfrom . import solver\nfrom .. import kit\n")
    found = dict(imported(module, tmp_path / "navolt"))
    assert set(found) == {"library", "stage", "kit"}
    assert "library" not in allowed("stage")


def test_an_import_past_the_package_fails(tmp_path):
    module = tmp_path / "navolt" / "cli_like.py"
    module.parent.mkdir(parents=True)
    module.write_text("from ... import elsewhere\n")
    with pytest.raises(AssertionError, match="past the package"):
        imported(module, tmp_path / "navolt")
