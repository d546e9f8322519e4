"""No two modules of the package import each other, directly or around a longer circle."""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def imports(folder, package="oxsigma"):
    """{module: set of the package's modules that it imports}, read from the import statements."""
    found = {}
    names = {path.stem for path in folder.glob("*.py")}
    for path in sorted(folder.glob("*.py")):
        wanted = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.ImportFrom) and node.level == 1 and node.module is None:
                wanted |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 1:
                wanted.add(node.module.split(".")[0])
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == package:
                parts = node.module.split(".")
                wanted |= {parts[1]} if len(parts) > 1 else {alias.name for alias in node.names}
            elif isinstance(node, ast.Import):
                wanted |= {alias.name.split(".")[1] for alias in node.names
                           if alias.name.startswith(package + ".")}
        found[path.stem] = (wanted & names) - {path.stem}
    return found


def circle(graph):
    """One circle of the graph as a list of modules, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for other in sorted(graph.get(module, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_the_package_has_no_import_circle():
    graph = imports(ROOT / "oxsigma")
    assert "limits" in graph and "reference" in graph["limits"]
    assert circle(graph) is None


def test_a_pair_of_modules_that_import_each_other_is_found(tmp_path):
    (tmp_path / "first.py").write_text("from . import second\n")
    (tmp_path / "second.py").write_text("from .first import thing\n")
    (tmp_path / "third.py").write_text("import oxsigma.first\n")
    graph = imports(tmp_path)
    assert graph == {"first": {"second"}, "second": {"first"}, "third": {"first"}}
    assert circle(graph) in (["first", "second", "first"], ["second", "first", "second"])


def test_a_longer_circle_is_found(tmp_path):
    (tmp_path / "a.py").write_text("from oxsigma import b\n")
    (tmp_path / "b.py").write_text("from oxsigma.c import x\n")
    (tmp_path / "c.py").write_text("import oxsigma.a as a\n")
    assert circle(imports(tmp_path)) == ["a", "b", "c", "a"]
