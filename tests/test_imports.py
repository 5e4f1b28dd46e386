"""The package's imports form no cycle: no module imports, directly or through others, one that imports it back."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "oltherm"


def modules_of(folder):
    """{dotted name: path} of every module under a package folder."""
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = path.relative_to(folder.parent).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    return found


def imports_of(folder):
    """{module: modules of the same package that it imports}, imports inside functions included."""
    modules = modules_of(folder)
    graph = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = package.split(".")[: len(package.split(".")) - node.level + 1]
                    base = ".".join(parts + ([base] if base else []))
                named = {f"{base}.{alias.name}" for alias in node.names} & set(modules)
                targets |= named | ({base} if len(named) < len(node.names) else set())
        graph[name] = sorted(targets & set(modules) - {name})
    return graph


def cycles(graph):
    """The groups of more than one module that reach each other (strongly connected components)."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in graph.get(node, ()):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in graph:
        if node not in index:
            visit(node)
    return sorted(groups)


def test_the_package_has_no_import_cycle():
    graph = imports_of(PACKAGE)
    assert len(graph) > 30
    assert cycles(graph) == []


def write_package(folder, sources):
    package = folder / "made"
    package.mkdir()
    (package / "__init__.py").write_text("")
    for name, text in sources.items():
        (package / f"{name}.py").write_text(text)
    return package


@pytest.mark.parametrize(
    "sources, expected",
    [
        ({"a": "from made.b import x\n", "b": "def f():\n    from made import a\n"}, [["made.a", "made.b"]]),
        ({"a": "from made import b\n", "b": "import made.c\n", "c": "from .a import y\n"}, [["made.a", "made.b", "made.c"]]),
        ({"a": "from made import b\n", "b": "import made.c\n", "c": "import json\n"}, []),
    ],
    ids=["two-inside-a-function", "three-relative", "none"],
)
def test_a_cycle_is_found_directly_and_through_others(tmp_path, sources, expected):
    assert cycles(imports_of(write_package(tmp_path, sources))) == expected


def test_a_module_that_cannot_be_parsed_fails(tmp_path):
    with pytest.raises(SyntaxError):
        imports_of(write_package(tmp_path, {"a": "from made import (\n"}))
