"""Our own layout rules on the drawn OTA and comparator, held to what each layout script placed."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
NUMBER = r"(-?[\d.]+)"
BOX = rf"\({NUMBER}, {NUMBER}; {NUMBER}, {NUMBER}\)"
# Each block's rings by the names its layout script prints, with the net of each tap.
BLOCKS = {
    "miller_ota": {"sources": "vdd", "bias": "vss", "pair": "unnamed", "sinks": "vss"},
    "brownout_comp": {"sources": "vdd", "pair": "unnamed", "bias": "vss", "stage": "vss", "loads": "vss"},
}


def constant(name):
    found = re.search(rf"^{name} = ([\d.]+)", (ROOT / "layout/placement.py").read_text(), re.M)
    return float(found.group(1))


@pytest.fixture(scope="module", params=list(BLOCKS))
def drawn(request, tmp_path_factory):
    """The layout script's rings and the rule script's output on the committed record of each block."""
    block = request.param
    folder = tmp_path_factory.mktemp(f"rules_{block}")
    gds = folder / f"{block}.gds"
    environment = dict(os.environ, TMPDIR=str(folder), KLAYOUT_PATH=str(KIT))
    drawing = subprocess.run(["klayout", "-zz", "-rd", f"sizes={ROOT / 'sizing' / f'{block}.toml'}",
                              "-rd", f"gds={gds}", "-r", str(ROOT / "layout" / f"{block}.py")],
                             capture_output=True, text=True, env=environment, timeout=300)
    assert drawing.returncode == 0, drawing.stdout + drawing.stderr
    rules = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-r", str(ROOT / "naspole/rules/check.py")],
                           capture_output=True, text=True, timeout=300)
    assert rules.returncode == 0 and rules.stdout.splitlines()[-1] == "rules: pass", rules.stdout + rules.stderr
    placed = {match.group(1): (match.group(2), [float(v) for v in match.groups()[2:]])
              for match in re.finditer(rf"^ring (\w+) ([pn]) inner {BOX}$", drawing.stdout, re.M)}
    found = [(match.group(1), match.group(2), [float(v) for v in match.groups()[2:6]], int(match.group(7)))
             for match in re.finditer(rf"^ring (ptap|ntap) net (\S+) box {BOX} devices (\d+)$", rules.stdout, re.M)]
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(rf"^figure (\w+) = {NUMBER}$", rules.stdout, re.M)}
    return block, placed, found, figures


def test_each_placed_ring_is_found_with_its_tap_net_and_devices(drawn):
    block, placed, found, _ = drawn
    ring = constant("RING")
    nets = BLOCKS[block]
    assert set(placed) == set(nets) and len(found) == len(placed)
    outer = {name: [x0 - ring, y0 - ring, x1 + ring, y1 + ring] for name, (_, (x0, y0, x1, y1)) in placed.items()}
    for name, (kind, _) in placed.items():
        # Rings that share a side are one polygon with a hole for each, which the rule script gives
        # the box of both.
        x0, y0, x1, y1 = outer[name]
        group = [other for other, box in outer.items() if box[0] < x1 and x0 < box[2] and box[1] < y1 and y0 < box[3]]
        union = [min(outer[other][k] for other in group) for k in (0, 1)]
        union += [max(outer[other][k] for other in group) for k in (2, 3)]
        match = [entry for entry in found if all(abs(a - b) < 0.002 for a, b in zip(entry[2], union))]
        assert len(match) == len(group), f"no ring of the rule script at the {name} ring's place {union}"
        for tap, net, _, devices in match:
            assert (tap, net) == ({"p": "ptap", "n": "ntap"}[kind], nets[name]) and devices > 0


def test_the_farthest_n_plus_is_half_the_tallest_ptap_ring(drawn):
    # The NMOS rows cross the middle of their rings' height far from the rings' ends, so the farthest
    # N+ point lies halfway between the top and bottom sides of the tallest ptap ring.
    _, placed, _, figures = drawn
    expected = max((y1 - y0) / 2 for kind, (_, y0, _, y1) in placed.values() if kind == "p")
    assert figures["farthest_nplus_um"] == pytest.approx(expected, abs=0.005)


def test_the_least_wide_space_is_the_nearer_of_two_rings_and_a_row_to_its_ring(drawn):
    # The tap rings are the only lines wider than 0.3 um beside a long run. Each ring's Metal1 faces that
    # of its neighbouring ring across the gap between them, and each row's gate strap runs along its ring
    # at the clearance the layout script keeps.
    _, placed, _, figures = drawn
    ring = constant("RING")
    outer = [(x0 - ring, y0 - ring, x1 + ring, y1 + ring) for _, (x0, y0, x1, y1) in placed.values()]
    gaps = [constant("CLEAR")]
    for a in outer:
        for b in outer:
            if b[1] >= a[3] and min(a[2], b[2]) - max(a[0], b[0]) > 1.0:
                gaps.append(b[1] - a[3])
            if b[0] >= a[2] and min(a[3], b[3]) - max(a[1], b[1]) > 1.0:
                gaps.append(b[0] - a[2])
    assert figures["least_wide_space_um"] == pytest.approx(min(gaps), abs=0.0005)
