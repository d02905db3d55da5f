import pytest

from gadwall import MeasurementError
from gadwall.start import nodesets, read_operating_point

RAW = """Title: * channel
Date: Tue Dec 22 07:12:53  2026
Command: ngspice-45
Plotname: Operating Point
Flags: real
No. Variables: 9
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\ti(vdd)\tcurrent
\t2\tv(xchannel.qb_p)\tvoltage
\t3\tv(n.xchannel.xm1.nsg13_lv_nmos#gp)\tvoltage
\t4\tv(code)\tvoltage
\t5\tv(xchannel.xlna.bn)\tvoltage
\t6\tv(xchannel.xlna.xq1n.t)\tvoltage
\t7\tv(xchannel.xlna.xlc.mid_n)\tvoltage
\t8\tv(xchannel.xrtps.thru_p)\tvoltage
Values:
 0\t{vdd}
\t-1.0e-02
\t{qb}
\t0.5
\t{code}
\t0.9
\t{t}
\t1.5
\t0.0
"""


def write(path, vdd=1.5, qb=1.07, code=0, t=9.75):
    path.write_text(RAW.format(vdd=vdd, qb=qb, code=code, t=t))
    return path


def test_plain_node_voltages_only(tmp_path):
    point = read_operating_point(write(tmp_path / "a.raw"))
    assert point == {"vdd": 1.5, "xchannel.qb_p": 1.07, "code": 0.0, "xchannel.xlna.bn": 0.9,
                     "xchannel.xlna.xq1n.t": 9.75, "xchannel.xlna.xlc.mid_n": 1.5,
                     "xchannel.xrtps.thru_p": 0.0}


def test_nodesets_for_pins_nets_and_thermal_nodes(tmp_path):
    point = read_operating_point(write(tmp_path / "a.raw", qb=1.07, t=9.75))
    assert nodesets(point, "xchannel.", leave=("xrtps",), pins=("vdd",)) == [
        ".nodeset v(vdd)=1.5",
        ".nodeset v(xchannel.qb_p)=1.07",
        ".nodeset v(xchannel.xlna.bn)=0.9",
        ".nodeset v(xchannel.xlna.xq1n.t)=9.75",
    ]


def test_a_block_left_out_gets_none(tmp_path):
    point = read_operating_point(write(tmp_path / "a.raw"))
    lines = nodesets(point, "xchannel.", leave=("xrtps", "xlna"))
    assert lines == [".nodeset v(xchannel.qb_p)=1.07"]


def test_a_pin_net_that_is_not_there_fails(tmp_path):
    point = read_operating_point(write(tmp_path / "a.raw"))
    with pytest.raises(MeasurementError, match="no pin net iref"):
        nodesets(point, "xchannel.", pins=("iref",))


def test_an_instance_with_no_nodes_fails(tmp_path):
    point = read_operating_point(write(tmp_path / "a.raw"))
    with pytest.raises(MeasurementError, match="no node"):
        nodesets(point, "xchannle.")


@pytest.mark.parametrize("text, message", [
    (RAW.format(vdd="nan", qb=1.0, code=0, t=1), "nan"),
    (RAW.format(vdd="1.5", qb="x", code=0, t=1), "garbled value"),
    (RAW.format(vdd=1.5, qb=1.0, code=0, t=1).replace("No. Points: 1", "No. Points: 2"), "2 points"),
    (RAW.format(vdd=1.5, qb=1.0, code=0, t=1).rsplit("\n", 3)[0], "cut short"),
    ("Title: nothing\n", "not an ASCII rawfile"),
])
def test_garbled_rawfiles_fail(tmp_path, text, message):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_operating_point(path)


def test_a_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_operating_point(tmp_path / "none.raw")
