import ast
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the command line dispatches to the cells, so it may import any of them
FRONT = {"hatchsize.cli", "hatchsize.__main__"}


class LayoutError(Exception):
    pass


def module_name(package_root, path):
    parts = list(path.relative_to(package_root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def parse(path):
    try:
        return ast.parse(path.read_text(), str(path))
    except (OSError, UnicodeDecodeError, SyntaxError) as error:
        raise LayoutError(f"{path}: cannot read the module ({error})") from None


def cells(package_root):
    """{cell: contained cells} of every package under the root that holds a model or a sizing; a cell names the
    cells it contains in a literal CONTAINS of its __init__.py"""
    if not package_root.is_dir():
        raise LayoutError(f"{package_root}: no package")
    found = {}
    for folder in sorted(path for path in package_root.iterdir() if (path / "__init__.py").is_file()):
        if not ((folder / "model.py").is_file() or (folder / "size.py").is_file()):
            continue
        contains = ()
        for node in parse(folder / "__init__.py").body:
            if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "CONTAINS"
                                                    for target in node.targets):
                try:
                    contains = tuple(ast.literal_eval(node.value))
                except ValueError:
                    raise LayoutError(f"{folder / '__init__.py'}: CONTAINS is not a literal") from None
        found[folder.name] = set(contains)
    return found


def imports(tree, name, is_package):
    """every module an ast imports, made absolute"""
    package = name if is_package else name.rpartition(".")[0]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                if node.level - 1 >= len(parts):
                    raise LayoutError(f"{name}: relative import above the package")
                base = ".".join(parts[:len(parts) - node.level + 1])
                source = f"{base}.{node.module}" if node.module else base
            else:
                source = node.module
            # from the top package the names are modules; deeper, the source names the module
            if "." in source:
                found.append(source)
            else:
                found += [f"{source}.{alias.name}" for alias in node.names]
    return found


def findings(package_root):
    """one line for every import of a cell package by a shared module, and of a sibling cell by a cell that does
    not contain it"""
    package_root = Path(package_root)
    top = package_root.name
    known = cells(package_root)
    lines = []
    for path in sorted(package_root.rglob("*.py")):
        name = module_name(package_root, path)
        parts = name.split(".")
        owner = parts[1] if len(parts) > 1 and parts[1] in known else None
        for target in imports(parse(path), name, path.name == "__init__.py"):
            pieces = target.split(".")
            if pieces[0] != top or len(pieces) < 2 or pieces[1] not in known:
                continue
            cell = pieces[1]
            if owner is None and name not in FRONT:
                lines.append(f"{name}: a shared module imports the cell {target}")
            elif owner is not None and cell != owner and cell not in known[owner]:
                lines.append(f"{name}: the cell {owner} imports {target} of the sibling cell {cell}")
    return sorted(set(lines))


def planted(tmp_path, patch):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "hatchsize", copy / "hatchsize", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "hatchsize"


def test_the_package_keeps_its_layout():
    assert findings(ROOT / "hatchsize") == []
    assert cells(ROOT / "hatchsize") == {"cdu": set(), "bias": set(), "cddita": {"cdu", "bias"}}


@pytest.mark.parametrize("patch, expected", [
    ("imports_shared_cell.patch", ["hatchsize.network: a shared module imports the cell hatchsize.cdu.model"]),
    ("imports_shared_from.patch", ["hatchsize.engine.check: a shared module imports the cell hatchsize.cdu"]),
    ("imports_sibling.patch", ["hatchsize.bias.model: the cell bias imports hatchsize.cdu.model of the sibling "
                               "cell cdu"]),
    ("imports_sibling_relative.patch", ["hatchsize.bias.size: the cell bias imports hatchsize.cdu of the sibling "
                                        "cell cdu"]),
])
def test_planted_imports_are_found(tmp_path, patch, expected):
    assert findings(planted(tmp_path, patch)) == expected


def test_a_cell_may_import_the_cells_it_contains(tmp_path):
    assert findings(planted(tmp_path, "imports_contained.patch")) == []


def test_garbled_module_fails(tmp_path):
    with pytest.raises(LayoutError, match="fvf.py: cannot read the module"):
        findings(planted(tmp_path, "imports_garbled.patch"))


def test_missing_package_fails(tmp_path):
    with pytest.raises(LayoutError, match="no package"):
        findings(tmp_path / "hatchsize")
