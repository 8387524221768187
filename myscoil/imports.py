# ==============================================================================
# imports.py                        import graph of a package and its cycles
# ==============================================================================

import ast
from pathlib import Path

DYNAMIC = {"import_module", "__import__"}


def _module_names(folder, package):
    names = {}
    for path in sorted(folder.rglob("*.py")):
        parts = [package, *path.relative_to(folder).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def _base_of(node, name, is_package):
    """The module that a from-import names, with a relative one resolved."""
    if node.level == 0:
        return node.module
    parts = name.split(".")
    keep = len(parts) - node.level + (1 if is_package else 0)
    if keep < 1:
        raise ValueError(f"{name}: a relative import reaches above the package")
    return ".".join(parts[:keep] + ([node.module] if node.module else []))


def _imported(tree, name, is_package):
    """Every module name that an import statement of the tree names, at any depth."""
    def with_parents(dotted):
        parts = dotted.split(".")
        return {".".join(parts[:end]) for end in range(1, len(parts) + 1)}

    # importing a.b.c runs a and a.b first
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                found |= with_parents(alias.name)
        elif isinstance(node, ast.ImportFrom):
            base = _base_of(node, name, is_package)
            found |= with_parents(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Call):
            # An import by a computed name is invisible here, so the graph would be incomplete.
            called = node.func
            label = called.attr if isinstance(called, ast.Attribute) else getattr(called, "id", "")
            if label in DYNAMIC:
                raise ValueError(f"{name}: line {node.lineno} imports by a computed name")
    return found


def import_graph(folder, package=None):
    """Each module of the package in folder, with the package modules that it imports.

    Imports inside functions count as much as those at the top level. A file
    that does not parse raises.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    modules = _module_names(folder, package or folder.name)
    if not modules:
        raise ValueError(f"{folder} holds no Python file")

    graph = {}
    for name, path in modules.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        found = _imported(tree, name, path.name == "__init__.py")
        graph[name] = sorted(target for target in found if target in modules and target != name)
    return graph


def cycles(graph):
    """Groups of modules that import one another, directly or through others.

    Each group is a strongly connected component of more than one module
    (Tarjan), sorted, and the groups are sorted too.
    """
    index, low, stack, found = {}, {}, [], []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for target in graph.get(node, ()):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = stack[stack.index(node):]
            del stack[stack.index(node):]
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(found)
