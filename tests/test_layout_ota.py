import importlib.util
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ponar_ota", ROOT / "layout" / "ponar_ota.py")
ota = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota)

GRID = 0.005

# matched groups of each array, and the schematic instances behind each group
ARRAYS = {
    "pair": {"m1": ["xm1"], "m1b": ["xm1b"]},
    "loads": {"m2": ["xm2a", "xm2b"], "m2b": ["xm2c", "xm2d"], "m3": ["xm3"], "m3b": ["xm3b"]},
    "flip": {"m10": ["xm10"], "m10b": ["xm10b"]},
    "bias": {"mb0": ["xmb0"], "mb_tail": ["xmb1", "xmb2", "xmb3", "xmb4"]},
}


def schematic():
    sizes = {}
    for line in (ROOT / "ip" / "ponar_ota.spice").read_text().splitlines():
        if line.startswith("xm"):
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            sizes[line.split()[0]] = (float(values["w"]), float(values["l"]), int(values["nf"]))
    return sizes


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each recorded gate with the poly-over-diffusion box drawn at its place in the written GDS."""
    layout, record = ota.draw()
    path = tmp_path_factory.mktemp("gds") / "ponar_ota.gds"
    layout.write(str(path))

    written = db.Layout()
    written.read(str(path))
    top = written.top_cell()
    poly = db.Region(top.begin_shapes_rec(written.layer(*ota.POLY)))
    diffusion = db.Region(top.begin_shapes_rec(written.layer(*ota.DIFF)))
    boxes = {}
    for polygon in (poly & diffusion).merged().each():
        box = polygon.bbox().to_dtype(written.dbu)
        boxes[(round(box.center().x / GRID), round(box.center().y / GRID))] = box

    gates = []
    for gate in record:
        box = boxes.pop((round(gate.x / GRID), round(gate.y / GRID)), None)
        assert box is not None, f"{gate.array} {gate.device}: no gate drawn at ({gate.x}, {gate.y})"
        gates.append((gate, box))
    assert not boxes, f"{len(boxes)} drawn gates missing from the record"
    return gates


def array_gates(drawn, array):
    gates = [(gate, box) for gate, box in drawn if gate.array == array]
    assert gates, f"no gates of {array}"
    return gates


def centroids(gates):
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for gate, box in gates:
        if gate.device != "dummy":
            total = sums[gate.device]
            total[0] += box.center().x
            total[1] += box.center().y
            total[2] += 1
    return {device: (x / count, y / count) for device, (x, y, count) in sums.items()}


def rows(gates):
    by_row = defaultdict(list)
    for gate, box in gates:
        by_row[round(box.center().y / GRID)].append((box.center().x, gate.device))
    return [[device for _, device in sorted(row)] for _, row in sorted(by_row.items())]


@pytest.mark.parametrize("array", ARRAYS)
def test_unit_counts_follow_the_schematic(drawn, array):
    sizes = schematic()
    counts = defaultdict(int)
    for gate, box in array_gates(drawn, array):
        if gate.device != "dummy":
            counts[gate.device] += 1
            width, length = box.height(), box.width()
            instance = ARRAYS[array][gate.device][0]
            w, l, nf = sizes[instance]
            assert width == pytest.approx(w / nf, abs=GRID) and length == pytest.approx(l, abs=GRID), (
                f"{array}: {gate.device} gate drawn {width}/{length}, unit of {instance} is {w / nf}/{l}")
    expected = {device: sum(sizes[name][2] for name in names) for device, names in ARRAYS[array].items()}
    assert dict(counts) == expected, f"{array}: unit counts {dict(counts)}, schematic {expected}"


def test_mirror_ratio_is_one_half(drawn):
    counts = defaultdict(int)
    for gate, _ in array_gates(drawn, "loads"):
        counts[gate.device] += 1
    assert counts["m3"] * 2 == counts["m2"] and counts["m3b"] * 2 == counts["m2b"]


@pytest.mark.parametrize("array", ARRAYS)
def test_centroids_coincide(drawn, array):
    found = centroids(array_gates(drawn, array))
    assert set(found) == set(ARRAYS[array])
    reference = next(iter(found.values()))
    for device, (x, y) in found.items():
        assert abs(x - reference[0]) <= GRID and abs(y - reference[1]) <= GRID, (
            f"{array}: centroids apart, {device} at ({x:.3f}, {y:.3f}) against ({reference[0]:.3f}, {reference[1]:.3f})")


@pytest.mark.parametrize("array", ["pair", "loads", "flip"])
def test_neighbours_symmetric_about_the_centre(drawn, array):
    gates = array_gates(drawn, array)
    boxes = db.DBox()
    for _, box in gates:
        boxes += box
    centre = boxes.center()
    places = {(round(box.center().x / GRID), round(box.center().y / GRID)): gate.device for gate, box in gates}
    for (x, y), device in places.items():
        image = (round(2 * centre.x / GRID) - x, round(2 * centre.y / GRID) - y)
        assert places.get(image) == device, (
            f"{array}: {device} at ({x * GRID:.3f}, {y * GRID:.3f}) faces {places.get(image)} across the centre")


@pytest.mark.parametrize("array", ["pair", "loads", "flip", "bias"])
def test_dummies_at_both_row_ends(drawn, array):
    found = rows(array_gates(drawn, array))
    assert len(found) >= 1
    for row in found:
        assert row[0] == "dummy" and row[-1] == "dummy", f"{array}: row {row} lacks an end dummy"
        assert "dummy" not in row[1:-1], f"{array}: dummy inside row {row}"


@pytest.mark.parametrize("array", ["pair", "loads", "flip"])
def test_rows_share_their_ends(drawn, array):
    """Rows of one array start and end at the same x, so their centroids line up."""
    ends = defaultdict(list)
    for gate, box in array_gates(drawn, array):
        ends[round(box.center().y / GRID)].append(box.center().x)
    spans = {(round(min(xs) / GRID), round(max(xs) / GRID)) for xs in ends.values()}
    assert len(ends) >= 2 and len(spans) == 1, f"{array}: rows span {sorted(spans)}"
