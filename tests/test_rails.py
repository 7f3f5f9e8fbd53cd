import pytest

from taubuck import rails

CELLS = """\
.subckt gate a y vdd gnd
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNA y a mid gnd sg13_hv_nmos w=2u l=0.45u ng=1   $ stack
XMNB mid a gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
.ends gate

.subckt chain in out vdd gnd
XG1 in inner vdd gnd gate
XG2 inner out vdd gnd gate
C1 inner gnd 2f
.ends chain
"""

DECK = """\
rails test
Vin vin 0 3
Vlog vlogic 0 1.2
XHV a b vin 0 chain
XLV c d
+ vlogic 0 chain
XOTHER e f vin 0 chain
"""

# every internal net of xhv and xlv, in the order of the table below
NETS = ["xhv.inner", "xhv.xg1.mid", "xhv.xg2.mid", "xlv.inner", "xlv.xg1.mid", "xlv.xg2.mid"]


def folder_with(tmp_path, columns, deck=DECK):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(CELLS)
    names = ["time", "vin", "vlogic"] + list(columns)
    rows = []
    for step in range(3):
        values = [step * 1e-9, 3.0, 1.2] + [series[step] for series in columns.values()]
        rows.append(" ".join(f"{value:.6g}" for value in values))
    (tmp_path / "rails.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return tmp_path


def quiet():
    """Every internal net inside its rails: VIN-side nets top out at 2.9 V, VLOGIC-side at 1.1 V."""
    return {net: [0.1, 2.9 if net.startswith("xhv") else 1.1, 0.0] for net in NETS}


def figures(capsys, folder, *instances):
    code = rails.main(["rails", "xhv", "xlv", *instances, "--folder", str(folder)])
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, output.err


def test_quiet_nodes(tmp_path, capsys):
    code, values, _ = figures(capsys, folder_with(tmp_path, quiet()))
    assert code == 0
    assert values == {"node_low_mv": 0.0, "node_high_mv": -100.0}


def test_node_below_ground(tmp_path, capsys):
    columns = quiet()
    columns["xhv.xg1.mid"] = [0.0, -0.25, 0.0]
    code, values, _ = figures(capsys, folder_with(tmp_path, columns))
    assert code == 0
    assert values["node_low_mv"] == pytest.approx(-250)


def test_logic_node_judged_against_its_own_rail(tmp_path, capsys):
    columns = quiet()
    # 1.4 V is far below VIN, but 200 mV above VLOGIC
    columns["xlv.inner"] = [1.2, 1.4, 1.2]
    code, values, _ = figures(capsys, folder_with(tmp_path, columns))
    assert code == 0
    assert values["node_high_mv"] == pytest.approx(200)


def test_stack_node_takes_the_rail_of_its_gate(tmp_path, capsys):
    columns = quiet()
    columns["xhv.xg2.mid"] = [0.0, 3.05, 0.0]
    columns["xlv.xg2.mid"] = [0.0, 1.3, 0.0]
    code, values, _ = figures(capsys, folder_with(tmp_path, columns))
    assert code == 0
    assert values["node_high_mv"] == pytest.approx(100)


@pytest.mark.parametrize("first, second", [(-0.3, -0.2), (-0.2, -0.3)])
def test_lowest_of_two_in_either_order(tmp_path, capsys, first, second):
    columns = quiet()
    columns["xhv.inner"] = [0.0, first, 0.0]
    columns["xlv.inner"] = [0.0, second, 0.0]
    code, values, _ = figures(capsys, folder_with(tmp_path, columns))
    assert code == 0
    assert values["node_low_mv"] == pytest.approx(-300)


@pytest.mark.parametrize("first, second", [(3.2, 1.25), (3.05, 1.4)])
def test_highest_of_two_in_either_order(tmp_path, capsys, first, second):
    columns = quiet()
    columns["xhv.inner"] = [3.0, first, 3.0]
    columns["xlv.inner"] = [1.2, second, 1.2]
    code, values, _ = figures(capsys, folder_with(tmp_path, columns))
    assert code == 0
    assert values["node_high_mv"] == pytest.approx(200)


def test_other_instances_are_not_judged(tmp_path, capsys):
    columns = quiet()
    columns["xother.inner"] = [0.0, -1.0, 0.0]
    code, values, _ = figures(capsys, folder_with(tmp_path, columns))
    assert code == 0
    assert values["node_low_mv"] == 0.0


def test_missing_table_fails(tmp_path, capsys):
    folder = folder_with(tmp_path, quiet())
    (folder / "rails.txt").unlink()
    code, values, error = figures(capsys, folder)
    assert code == 1 and not values
    assert "no such waveform file" in error


def test_missing_netlist_fails(tmp_path, capsys):
    folder = folder_with(tmp_path, quiet())
    (folder / "cells.spice").unlink()
    code, values, error = figures(capsys, folder)
    assert code == 1 and not values
    assert "no such netlist" in error


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time vin\n0 3\n1e-9 abc\n", "not a number"),
    ("time vin\n0 3\n1e-9 3 3\n", "fields"),
])
def test_garbled_table_fails(tmp_path, capsys, text, message):
    folder = folder_with(tmp_path, quiet())
    (folder / "rails.txt").write_text(text)
    code, values, error = figures(capsys, folder)
    assert code == 1 and not values
    assert message in error


def test_node_absent_from_table_fails(tmp_path, capsys):
    columns = quiet()
    del columns["xlv.xg1.mid"]
    code, values, error = figures(capsys, folder_with(tmp_path, columns))
    assert code == 1 and not values
    assert "xlv.xg1.mid" in error


def test_unknown_instance_fails(tmp_path, capsys):
    code, values, error = figures(capsys, folder_with(tmp_path, quiet()), "xabsent")
    assert code == 1 and not values
    assert "xabsent" in error


def test_device_nodes_and_a_second_time_column_are_ignored(tmp_path, capsys):
    folder = folder_with(tmp_path, quiet())
    lines = (folder / "rails.txt").read_text().splitlines()
    extra = ["time n.xhv.xg1.xmp.nsg13_hv_pmos#bi"] + [f"{index}e-9 -5" for index in range(3)]
    (folder / "rails.txt").write_text("\n".join(f"{line} {more}" for line, more in zip(lines, extra)) + "\n")
    code, values, _ = figures(capsys, folder)
    assert code == 0
    assert values == {"node_low_mv": 0.0, "node_high_mv": -100.0}
