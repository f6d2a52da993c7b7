import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def import_graph(folders):
    """{module: modules of `folders` that it imports}, with imports inside functions counted too."""
    files = {}
    for folder in map(Path, folders):
        found = sorted(folder.glob("*.py"))
        if not found:
            raise FileNotFoundError(f"{folder} holds no Python file")
        for path in found:
            if path.stem in files:
                raise ValueError(f"{path.stem} is both {files[path.stem]} and {path}")
            files[path.stem] = path

    graph = {}
    for name, path in files.items():
        imported = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                imported |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                imported.add(node.module.split(".")[0])
        graph[name] = sorted(imported & (files.keys() - {name}))
    return graph


def find_cycle(graph):
    """One import circle as [a, b, ..., a], or None."""
    state, path = {}, []

    def visit(module):
        state[module] = "open"
        path.append(module)
        for target in graph.get(module, ()):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        path.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


# the project

def test_no_bench_or_model_module_imports_one_above_it():
    graph = import_graph([ROOT / "bench", ROOT / "model"])
    assert find_cycle(graph) is None

    # imports at the top and inside functions are both seen
    assert "edge_noise" in graph["noise"] and "frozen" in graph["edge_noise"]
    assert "noise" in graph["loop_model"] and "loop_params" in graph["noise"]
    assert "mash" in graph["loop_response"]


# the finder

def test_a_planted_circle_is_found():
    graph = import_graph([CASES / "import_cycle"])
    assert graph == {"base": ["top"], "middle": ["base"], "top": ["middle"]}
    assert find_cycle(graph) == ["base", "top", "middle", "base"]


@pytest.mark.parametrize("graph, circle", [
    ({"a": ["b"], "b": ["c"], "c": []}, None),
    ({"a": ["b", "c"], "b": ["d"], "c": ["d"], "d": []}, None),
    ({"a": ["b"], "b": ["a"]}, ["a", "b", "a"]),
    ({"b": ["a"], "a": ["b"]}, ["a", "b", "a"]),
    ({"a": ["b"], "b": ["c"], "c": ["b"]}, ["b", "c", "b"]),
])
def test_the_finder_on_small_graphs(graph, circle):
    assert find_cycle(graph) == circle


def test_a_missing_folder_or_unparsed_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_graph([tmp_path / "absent"])
    (tmp_path / "broken.py").write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        import_graph([tmp_path])
