# ---------------------------------------------------------------------------
# test_product.py: product modules and built cells
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

from padring.checks import original

ROOT = Path(__file__).resolve().parents[2]


def _imports(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            yield node.module


def test_no_module_imports_the_kit_io_generator():
    modules = sorted((ROOT / "padring").glob("*.py"))
    assert modules
    for path in modules:
        for name in _imports(path):
            assert not name.startswith("c4m.flexio"), f"{path.name} imports {name}"


def test_the_import_scan_sees_a_flexio_import(tmp_path):
    probe = tmp_path / "probe.py"
    probe.write_text("from c4m.flexio import factory\n")
    assert any(name.startswith("c4m.flexio") for name in _imports(probe))


def test_built_cells_are_original_against_the_kit_io_library(capsys):
    cells = sorted((ROOT / "build" / "gds").glob("rhio_*.gds"))
    assert len(cells) >= 5, "run make build first"
    assert original.main([str(path) for path in cells]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [path.stem for path in cells]
    assert all(": original, " in line for line in lines)


def test_cdl_gives_rppd_its_body(tmp_path):
    from padring.kit.rules import read_rules
    from padring.layout.canvas import Canvas
    from padring.views.export import write_cdl
    canvas = Canvas("rhio_cdl_probe", ["a", "b", "g", "iovss"], read_rules())
    canvas.device("r0", "Rppd", {"port1": "a", "port2": "b"}, width=2.0, length=2.5)
    canvas.device("m0", "sg13g2_hv_nmos", {"sourcedrain1": "a", "sourcedrain2": "b",
                                           "gate": "g", "bulk": "iovss"}, w=1.0, l=0.45)
    canvas.finish_circuit()
    lines = write_cdl(canvas, tmp_path / "probe.cdl").read_text().splitlines()
    assert "Xr0 a b iovss rppd l=2.5e-06 w=2e-06" in lines
    assert "Xm0 a g b iovss sg13_hv_nmos l=4.5e-07 w=1e-06" in lines
