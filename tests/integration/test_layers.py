#!/usr/bin/env python3
"""Every Python import of the repository goes down the layer stack (docs/layers.json) and
no modules import each other around a loop.

Reads each tracked Python file (and the ./apstep script) with ast, every import included
(those inside functions too), resolves it to a module of the repository (relative imports,
`from pkg import module`) and fails on:
  - an upward import: a module importing a module of a higher layer;
  - a module that no layer names (a new top-level folder must be given its layer);
  - a cycle: modules that import each other directly or around a loop;
  - a change of sys.path (insert, append, extend, assignment) outside the entry points that
    docs/layers.json allows ("sys_path_allowed": ./apstep and the tests' bootstrap): the
    repository runs as modules from its root or installs as a package.

    test_layers.py [--root DIR] [--layers FILE]

--self-test runs the checker on tests/cases/layers/ (a small tree with one upward import, one
cycle, one module without a layer and one sys.path edit) and fails unless it finds exactly those.
"""
import argparse
import ast
import json
import os
import subprocess
import sys

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPTS = ("apstep",)          # Python entry points at the root without the .py suffix


def python_files(root):
    """The work tree's files (tracked or new, not ignored) when root is in git, else every file under it."""
    p = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                       capture_output=True, text=True)
    if p.returncode == 0:
        names = [n for n in p.stdout.split("\0") if n]
    else:
        names = [os.path.relpath(os.path.join(d, f), root) for d, _, fs in os.walk(root) for f in fs]
    return sorted(n for n in names if n.endswith(".py") or n in SCRIPTS)


def module_name(path):
    m = path[:-3] if path.endswith(".py") else path
    m = m.replace(os.sep, ".")
    return m[:-len(".__init__")] if m.endswith(".__init__") else m


def resolve(mod, is_pkg, node, modules):
    """The repository modules one import statement names."""
    names = []
    if isinstance(node, ast.Import):
        names = [a.name for a in node.names]
    else:
        base = node.module or ""
        if node.level:
            parts = mod.split(".") if is_pkg else mod.split(".")[:-1]
            parts = parts[:len(parts) - (node.level - 1)]
            base = ".".join(parts + ([base] if base else []))
        for a in node.names:
            full = base + "." + a.name if base else a.name
            names.append(full if full in modules else base)
    out = set()
    for n in names:
        parts = n.split(".")
        while parts and ".".join(parts) not in modules:
            parts.pop()
        if parts:
            out.add(".".join(parts))
    return out


def sys_path_edits(tree):
    """Lines that change sys.path."""
    out = []
    for node in ast.walk(tree):
        target = None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and \
                node.func.attr in ("insert", "append", "extend", "remove"):
            target = node.func.value
        elif isinstance(node, (ast.Assign, ast.AugAssign)):
            for t in (node.targets if isinstance(node, ast.Assign) else [node.target]):
                if isinstance(t, ast.Attribute):
                    target = t
        if isinstance(target, ast.Attribute) and target.attr == "path" and \
                isinstance(target.value, ast.Name) and target.value.id == "sys":
            out.append(node.lineno)
    return out


def import_graph(root, skip=()):
    """{module: {imported module: first line}}, {module: path}, {module: [lines changing sys.path]};
    skip: folders not read."""
    files = [f for f in python_files(root) if not any(f.startswith(s.rstrip("/") + "/") for s in skip)]
    paths = {module_name(f): f for f in files}
    graph, edits = {}, {}
    for mod, f in paths.items():
        full = os.path.join(root, f)
        with open(full, encoding="utf-8") as fh:
            src = fh.read()
        try:
            tree = ast.parse(src, full)
        except SyntaxError as e:
            raise SystemExit("test_layers: %s does not parse: %s" % (full, e))
        edits[mod] = sys_path_edits(tree)
        deps = {}
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                for d in resolve(mod, f.endswith("__init__.py"), node, paths):
                    if d != mod:
                        deps.setdefault(d, node.lineno)
        graph[mod] = deps
    return graph, paths, edits


def layer_of(mod, layers):
    best, best_len = None, -1
    for i, layer in enumerate(layers):
        for prefix in layer["modules"]:
            if (mod == prefix or mod.startswith(prefix + ".")) and len(prefix) > best_len:
                best, best_len = i, len(prefix)
    return best


def cycles(graph):
    """Strongly connected components of more than one module (Tarjan, iterative)."""
    index, low, on, stack, out, counter = {}, {}, set(), [], [], [0]
    for start in sorted(graph):
        if start in index:
            continue
        work = [(start, iter(sorted(graph[start])))]
        index[start] = low[start] = counter[0]
        counter[0] += 1
        stack.append(start)
        on.add(start)
        while work:
            v, it = work[-1]
            advanced = False
            for w in it:
                if w not in graph:
                    continue
                if w not in index:
                    index[w] = low[w] = counter[0]
                    counter[0] += 1
                    stack.append(w)
                    on.add(w)
                    work.append((w, iter(sorted(graph[w]))))
                    advanced = True
                    break
                if w in on:
                    low[v] = min(low[v], index[w])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[v])
            if low[v] == index[v]:
                comp = []
                while True:
                    w = stack.pop()
                    on.discard(w)
                    comp.append(w)
                    if w == v:
                        break
                if len(comp) > 1:
                    out.append(sorted(comp))
    return out


def check(root, layers_file):
    with open(layers_file) as f:
        stack = json.load(f)
    layers = stack["layers"]
    graph, paths, edits = import_graph(root, stack.get("skip", ()))
    allowed = stack.get("sys_path_allowed", [])
    problems = []
    for mod in sorted(edits):
        if edits[mod] and not any(mod == a or mod.startswith(a + ".") for a in allowed):
            for line in edits[mod]:
                problems.append(("sys_path", "%s:%d: %s changes sys.path (only the entry points %s may)" % (
                    paths[mod], line, mod, ", ".join(allowed) or "(none)")))
    for mod in sorted(graph):
        lm = layer_of(mod, layers)
        if lm is None:
            problems.append(("unplaced", "%s: no layer of %s names module %s" % (paths[mod], layers_file, mod)))
            continue
        for dep, line in sorted(graph[mod].items()):
            ld = layer_of(dep, layers)
            if ld is not None and ld > lm:
                problems.append(("upward", "%s:%d: %s (layer %s) imports %s (layer %s, above)" % (
                    paths[mod], line, mod, layers[lm]["name"], dep, layers[ld]["name"])))
    for comp in cycles(graph):
        problems.append(("cycle", "import cycle among %d modules: %s" % (len(comp), ", ".join(comp))))
    return problems, len(graph)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--root", default=REPO)
    ap.add_argument("--layers", default=None, help="default: ROOT/docs/layers.json")
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args(argv)
    if a.self_test:
        case = os.path.join(REPO, "tests", "cases", "layers")
        problems, n = check(case, os.path.join(case, "layers.json"))
        kinds = sorted(k for k, _ in problems)
        for _, text in problems:
            print("  found: " + text)
        want = ["cycle", "sys_path", "unplaced", "upward"]
        if kinds != want:
            print("FAIL: on the damaged tree %s expected one each of %s, found %s" % (case, want, kinds))
            return 1
        print("ok: the checker finds the upward import, the cycle, the unplaced module and the sys.path edit "
              "of %s" % case)
        return 0
    problems, n = check(a.root, a.layers or os.path.join(a.root, "docs", "layers.json"))
    for _, text in problems:
        print(text)
    counts = {k: sum(1 for kk, _ in problems if kk == k) for k in ("upward", "cycle", "unplaced", "sys_path")}
    print("%d modules; %d upward imports, %d cycles, %d modules without a layer, %d sys.path edits outside "
          "the entry points" % (n, counts["upward"], counts["cycle"], counts["unplaced"], counts["sys_path"]))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
