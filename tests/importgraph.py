import ast
from pathlib import Path


class ImportGraphError(Exception):
    pass


def modules(root, package):
    """Dotted module names of every .py file under root/package, with their paths."""
    base = Path(root) / package
    if not (base / "__init__.py").is_file():
        raise ImportGraphError(f"{base} is not a package (no __init__.py)")
    found = {}
    for path in sorted(base.rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def _targets(node, name, is_package, known):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if node.level:
        # relative: one level is the package that holds the module, each further level its parent
        parts = name.split(".") if is_package else name.split(".")[:-1]
        if node.level > len(parts):
            raise ImportGraphError(f"{name}: a relative import of level {node.level} leaves the package")
        parts = parts[:len(parts) - (node.level - 1)]
        base = ".".join(parts + ([node.module] if node.module else []))
    else:
        base = node.module

    # 'from package import module' imports the module, 'from module import name' the module itself
    return [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]


def graph(root, package):
    """Edges between the package's own modules, from every import statement, at module level or in a function."""
    known = modules(root, package)
    if not known:
        raise ImportGraphError(f"{package} holds no modules")
    edges = {name: set() for name in known}
    for name, path in known.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, UnicodeDecodeError, ValueError) as error:
            raise ImportGraphError(f"{path} can't be parsed ({error})") from None
        is_package = path.name == "__init__.py"
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                for target in _targets(node, name, is_package, known):
                    if target.split(".")[0] != package:
                        continue
                    if target not in known:
                        raise ImportGraphError(f"{name} imports {target}, which is no module of {package}")
                    if target != name:
                        edges[name].add(target)
    return edges


def cycles(edges):
    """Every strongly connected group of two or more modules, each as a sorted list (Tarjan)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(edges.get(node, ())):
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
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(found)
