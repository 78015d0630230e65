import importlib.util
import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"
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
# mirror pairs whose unit counts must give the schematic's width ratio
RATIOS = [("m6", "m7"), ("m6", "m9"), ("m7c", "m7"), ("m8a", "m8")]


def schematic():
    """Width, length and finger count of each instance in ip/ponar_abl.spice, keyed by drawn device name."""
    sizes = {}
    for line in (ROOT / "ip" / "ponar_abl.spice").read_text().splitlines():
        if line.startswith("xm"):
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            sizes[line.split()[0][1:]] = (float(values["w"]), float(values["l"]), int(values["nf"]))
    return sizes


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
    sizes = schematic()
    for reference in MATCHED:
        for gate in row_of(gates, reference):
            width, length, fingers = sizes[reference if gate.device == "dummy" else gate.device]
            unit = f"{width / fingers:g}/{length:g}"
            where = f"{gate.device} at x={gate.x:.3f}"
            assert gate.width == pytest.approx(width / fingers, abs=GRID), f"{where} is {gate.width:.3f} wide, unit {unit}"
            assert gate.length == pytest.approx(length, abs=GRID), f"{where} is {gate.length:.3f} long, unit {unit}"


def test_unit_counts_follow_the_schematic(gates):
    count = Counter(gate.device for gate in gates)
    for device, (_, _, nf) in schematic().items():
        assert count[device] == nf, f"{device} drawn as {count[device]} units, schematic has {nf}"


@pytest.mark.parametrize("pair", RATIOS, ids="{0[0]}:{0[1]}".format)
def test_unit_counts_give_ratios(gates, pair):
    sizes = schematic()
    count = Counter(gate.device for gate in gates)
    big, small = pair
    ratio = sizes[big][0] / sizes[small][0]
    assert count[big] == pytest.approx(ratio * count[small]), \
        f"{big}:{small} drawn as {count[big]}:{count[small]}, schematic ratio {ratio:g}"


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
