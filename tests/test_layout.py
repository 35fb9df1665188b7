import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "cdac_half.tcl"
SIDE = 25
CENTRE = (SIDE - 1) // 2
UNITS = {"B8": 256, "B7": 128, "B6": 64, "B5": 32, "B4": 16, "B3": 8, "B2": 4, "B1": 2, "B0": 1, "BL": 1}


def run_script(script=SCRIPT):
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def parse(text):
    sites = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != "site" or not (fields[1].isdigit() and fields[2].isdigit()):
            raise ValueError(f"not a placement line: {line!r}")
        row, column = int(fields[1]), int(fields[2])
        if (row, column) in sites:
            raise ValueError(f"site {row} {column} placed twice")
        sites[row, column] = fields[3]
    missing = [(row, column) for row in range(SIDE) for column in range(SIDE) if (row, column) not in sites]
    if missing or len(sites) != SIDE * SIDE:
        raise ValueError(f"{len(missing)} sites missing from the table, {len(sites)} read")
    return sites


def centroid(sites, bit):
    places = [site for site, net in sites.items() if net == bit]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def check_centroids(sites):
    """BL is the one unit allowed off centre: one pitch up the column axis, with a dummy opposite."""
    for bit in UNITS:
        if bit == "BL":
            continue
        if centroid(sites, bit) != (CENTRE, CENTRE):
            raise AssertionError(f"{bit} centroid at {centroid(sites, bit)}, not at the centre")
    if centroid(sites, "BL") != (CENTRE + 1, CENTRE):
        raise AssertionError(f"BL at {centroid(sites, 'BL')}, not one pitch above the centre")
    if sites[CENTRE - 1, CENTRE] != "VSS":
        raise AssertionError("the site mirroring BL holds a unit, not a dummy")


@pytest.fixture(scope="module")
def table():
    result = run_script()
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


# placement table

def test_every_bit_has_its_binary_count(table):
    counts = {bit: list(table.values()).count(bit) for bit in UNITS}
    assert counts == UNITS
    assert list(table.values()).count("VSS") == SIDE * SIDE - 512


def test_ring_is_all_dummies(table):
    ring = [net for (row, column), net in table.items() if row in (0, SIDE - 1) or column in (0, SIDE - 1)]
    assert len(ring) == 96
    assert set(ring) == {"VSS"}


def test_centroids_at_the_centre(table):
    check_centroids(table)


def test_each_bit_mirrors_in_both_axes(table):
    for (row, column), net in table.items():
        assert table[2 * CENTRE - row, column] == net or {net, table[2 * CENTRE - row, column]} == {"BL", "VSS"}
        assert table[row, 2 * CENTRE - column] == net


def test_every_unit_has_four_neighbours(table):
    for (row, column), net in table.items():
        if net == "VSS":
            continue
        for neighbour in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            assert neighbour in table, f"{net} at {row} {column} has no neighbour at {neighbour}"


def test_b0_on_the_centre(table):
    assert table[CENTRE, CENTRE] == "B0"


# the check itself

def test_swapped_units_fail_the_centroid_check(table):
    swapped = dict(table)
    b8 = next(site for site, net in table.items() if net == "B8" and site[0] > CENTRE and site[1] > CENTRE)
    b7 = next(site for site, net in table.items() if net == "B7" and site[0] < CENTRE and site[1] > CENTRE)
    swapped[b8], swapped[b7] = "B7", "B8"
    with pytest.raises(AssertionError, match="centroid"):
        check_centroids(swapped)


def test_b0_and_bl_exchanged_fail_the_centroid_check(table):
    swapped = dict(table)
    swapped[CENTRE, CENTRE], swapped[CENTRE + 1, CENTRE] = "BL", "B0"
    with pytest.raises(AssertionError, match="B0 centroid"):
        check_centroids(swapped)


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="not a placement line"):
        parse("site 1 x B8\n")


def test_short_table_fails(table):
    text = "\n".join(f"site {row} {column} {net}" for (row, column), net in table.items() if (row, column) != (3, 4))
    with pytest.raises(ValueError, match="1 sites missing"):
        parse(text)


# the script's own table check

def test_wrong_bit_count_stops_the_script(tmp_path):
    script = tmp_path / "cdac_half.tcl"
    text = SCRIPT.read_text()
    assert "B8 256 B7 128" in text
    script.write_text(text.replace("B8 256 B7 128", "B8 255 B7 128", 1))
    result = run_script(script)
    assert result.returncode != 0
    assert "B8 has 255 units, the binary array needs 256" in result.stderr
    assert "site" not in result.stdout
