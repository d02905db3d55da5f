import pytest

from gadwall import MeasurementError, equalizer

SCHEMATIC = """.subckt rload rf_p rf_n tank_p tank_n vss
xreq_p rf_p tank_p vss rppd w=20u l=0.5u
xreq_n rf_n tank_n vss rppd w=20u l=0.5u
xfeed vdd_drv ctrl0 vss rppd w=0.5u l=20u
.ends rload
"""
EXTRACTED = """.subckt rload rf_p rf_n tank_p tank_n vss
X44 rf_p tank_p vss rppd l=0.5u w=20u
X81 tank_n rf_n vss rppd l=0.5u w=20u
X90 vdd_drv ctrl0 vss rppd l=20u w=0.5u
.ends rload
"""


@pytest.fixture
def sources(tmp_path):
    paths = {"schematic.spice": tmp_path / "schematic_in.spice", "extracted.spice": tmp_path / "extracted_in.spice"}
    paths["schematic.spice"].write_text(SCHEMATIC)
    paths["extracted.spice"].write_text(EXTRACTED)
    return paths


@pytest.mark.parametrize("ohms, width", [(5, "40u"), (10, "20u"), (4, "50u"), (12, "16.67u")])
def test_both_netlists_take_the_width_of_the_value(tmp_path, sources, ohms, width):
    equalizer.netlists(ohms, tmp_path / "out", sources)
    schematic = (tmp_path / "out" / "schematic.spice").read_text()
    extracted = (tmp_path / "out" / "extracted.spice").read_text()
    assert f"xreq_p rf_p tank_p vss rppd w={width} l=0.5u" in schematic
    assert f"xreq_n rf_n tank_n vss rppd w={width} l=0.5u" in schematic
    assert f"X44 rf_p tank_p vss rppd l=0.5u w={width}" in extracted
    assert f"X81 tank_n rf_n vss rppd l=0.5u w={width}" in extracted
    assert "xfeed vdd_drv ctrl0 vss rppd w=0.5u l=20u" in schematic
    assert "X90 vdd_drv ctrl0 vss rppd l=20u w=0.5u" in extracted


def test_a_missing_or_resized_equalizer_fails(tmp_path, sources):
    sources["extracted.spice"].write_text(EXTRACTED.replace("X81 tank_n rf_n", "X81 tank_n other"))
    with pytest.raises(MeasurementError, match="two equalizing"):
        equalizer.netlists(6, tmp_path / "out", sources)
    sources["extracted.spice"].write_text(EXTRACTED.replace("l=0.5u w=20u\nX81", "l=0.5u w=25u\nX81"))
    with pytest.raises(MeasurementError, match="20 um"):
        equalizer.netlists(6, tmp_path / "out", sources)
    sources["extracted.spice"].unlink()
    with pytest.raises(MeasurementError):
        equalizer.netlists(6, tmp_path / "out", sources)


def test_the_record_needs_every_run(tmp_path):
    with pytest.raises(MeasurementError):
        equalizer.rows(tmp_path)
    assert equalizer.main(["write", str(tmp_path), str(tmp_path / "equalizer.rst"), "test"]) == 1
    assert not (tmp_path / "equalizer.rst").exists()


@pytest.mark.parametrize("ohms", ["0", "-4", "nan"])
def test_a_value_of_zero_or_below_is_refused_before_anything_is_written(tmp_path, sources, ohms):
    with pytest.raises(MeasurementError, match="above 0"):
        equalizer.netlists(float(ohms), tmp_path / "out", sources)
    assert not (tmp_path / "out").exists()
    assert equalizer.main(["netlists", ohms, str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
