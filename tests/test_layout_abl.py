import importlib.util
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("ponar_abl", LAYOUT / "ponar_abl.py")
abl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(abl)

GRID = 0.005
Gate = namedtuple("Gate", "device x y width length")

# matched row, its reference device and the devices centred on it
MATCHED = {
    "m6": ["m7", "m7c", "m9"],
    "m8a": ["m8"],
}
UNITS = {
    "m6": (abl.NMOS_W, abl.NMOS_L),
    "m8a": (abl.PMOS_W, abl.PMOS_L),
}


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    """Gates read back from the written GDS as poly over diffusion, each named from the script's record of its units."""
    path = tmp_path_factory.mktemp("abl") / "ponar_abl.gds"
    record = abl.write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    drawn = []
    for polygon in (region(abl.POLY) & region(abl.DIFF)).merged().each():
        box = polygon.bbox()
        x = box.center().x * layout.dbu
        y = box.center().y * layout.dbu
        names = [unit[0] for unit in record if abs(unit[1] - x) < GRID and abs(unit[2] - y) < GRID]
        assert len(names) == 1, f"drawn gate at ({x:.3f}, {y:.3f}) matches {len(names)} units of the record"
        drawn.append(Gate(names[0], x, y, box.height() * layout.dbu, box.width() * layout.dbu))
    assert len(drawn) == len(record), f"{len(record)} units recorded, {len(drawn)} gates drawn"
    return drawn


def row_of(gates, device):
    """Gates of the row holding device, left to right."""
    y = next(gate.y for gate in gates if gate.device == device)
    return sorted((gate for gate in gates if abs(gate.y - y) < GRID), key=lambda gate: gate.x)


def centroid(gates, device):
    own = [gate for gate in gates if gate.device == device]
    return sum(gate.x for gate in own) / len(own), sum(gate.y for gate in own) / len(own)


def test_unit_sizes(gates):
    for reference, (width, length) in UNITS.items():
        for gate in row_of(gates, reference):
            where = f"{gate.device} at x={gate.x:.3f}"
            assert gate.width == pytest.approx(width, abs=GRID), f"{where} is {gate.width:.3f} um wide"
            assert gate.length == pytest.approx(length, abs=GRID), f"{where} is {gate.length:.3f} um long"


def test_unit_counts_give_ratios(gates):
    count = Counter(gate.device for gate in gates)
    assert count["m6"] == 10 * count["m7"], f"m6:m7 drawn as {count['m6']}:{count['m7']}"
    assert count["m8a"] == 10 * count["m8"], f"m8a:m8 drawn as {count['m8a']}:{count['m8']}"
    assert count["m6"] == 20 * count["m9"], f"m6:m9 drawn as {count['m6']}:{count['m9']}"
    assert count["m7c"] == count["m7"], f"m7c:m7 drawn as {count['m7c']}:{count['m7']}"


@pytest.mark.parametrize("reference", MATCHED)
def test_centroids_coincide(gates, reference):
    x0, y0 = centroid(gates, reference)
    for device in MATCHED[reference]:
        x, y = centroid(gates, device)
        offset = max(abs(x - x0), abs(y - y0))
        assert offset <= GRID, f"{device} centroid off {reference}'s by {offset:.3f} um"


@pytest.mark.parametrize("reference", MATCHED)
def test_neighbours_symmetric(gates, reference):
    row = row_of(gates, reference)
    centre = (row[0].x + row[-1].x) / 2
    for gate in row:
        mirror = [other for other in row if abs(other.x + gate.x - 2 * centre) < GRID]
        assert mirror, f"{gate.device} at x={gate.x:.3f} has no gate at its mirror image"
        assert mirror[0].device == gate.device, \
            f"{gate.device} at x={gate.x:.3f} mirrors {mirror[0].device} at x={mirror[0].x:.3f}"


@pytest.mark.parametrize("reference", MATCHED)
def test_dummies_at_both_ends(gates, reference):
    row = row_of(gates, reference)
    ends = row[:abl.DUMMIES] + row[-abl.DUMMIES:]
    assert abl.DUMMIES >= 1
    assert all(gate.device == "dummy" for gate in ends), f"row of {reference} ends in {[gate.device for gate in ends]}"
    inner = row[abl.DUMMIES:-abl.DUMMIES]
    assert all(gate.device != "dummy" for gate in inner), f"row of {reference} has dummies inside"
