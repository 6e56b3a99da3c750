import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import netlists  # noqa: E402
import trimming  # noqa: E402
from model import measure, trim  # noqa: E402

from test_measure import curve  # noqa: E402


# band lines

@pytest.mark.parametrize("band, pins", [(0, "vss vss"), (1, "vdd vss"), (2, "vss vdd"), (3, "vdd vdd")])
def test_band_pins_order(band, pins):
    assert netlists.band_pins(band) == pins


@pytest.mark.parametrize("band", [-1, 4, 1.5, "3", None])
def test_band_code_out_of_range(band):
    with pytest.raises(ValueError):
        netlists.band_pins(band)
    with pytest.raises(ValueError):
        trim.band_mask(band)


def test_band_sources_complement():
    lines = netlists.band_sources("k").splitlines()
    assert [line.split()[1] for line in lines] == ["band0", "band0_n", "band1", "band1_n"]
    for k in range(4):
        values = [eval(line.split(None, 3)[3].strip("{}").replace("floor", "int"), {"vdd": 1.0, "k": k, "int": lambda x: x // 1})
                  for line in lines]
        assert values == [k & 1, 1 - (k & 1), k >> 1, 1 - (k >> 1)]


# band mask

def test_band_mask_scales_by_code_plus_one():
    assert trim.band_mask(0) == (7e3, 11e3, pytest.approx(7.3))
    assert trim.band_mask(3) == (28e3, 44e3, pytest.approx(29.2))


def test_mask_margin_at_band_three():
    # 0.9 dB ripple inside 28 kHz and 30 dB from 44 kHz: band 3 mask passes with 0.1 dB,
    # while band 0's mask reads the 28 kHz dip as attenuation below 20 dB
    f, g = curve([(1.0, 0.0), (12e3, -0.9), (24e3, 0.0), (28e3, 0.0), (44e3, -30.0), (1e6, -40.0)])
    ripple_hz, stop_hz, _ = trim.band_mask(3)
    assert measure.mask_margin_db(f, g, ripple_hz, stop_hz) == pytest.approx(0.1, abs=1e-9)
    assert measure.mask_margin_db(f, g) < 0.0


# band table from the band-0 table

def entry(gm, g_out, c_out, c_in):
    return {"gm": gm, "g_out": g_out, "c_out": c_out, "c_in": c_in}


def test_band_table_scales_gm_and_shifts_capacitance():
    table = {code: {"gm_src": entry(1e-6 * (1 + code / 100), 5e-9, 1e-13, 2e-13)}
             for code in range(trim.CODES)}
    section = {"gm_src": entry(4e-6 * 1.16, 21e-9, 3e-13, 2.5e-13)}
    scaled = trimming.band_scaled_table(table, section)
    assert scaled[0]["gm_src"]["gm"] == pytest.approx(4e-6, rel=1e-12)
    assert scaled[31]["gm_src"]["gm"] == pytest.approx(4e-6 * 1.31, rel=1e-12)
    assert scaled[16]["gm_src"]["g_out"] == pytest.approx(21e-9, rel=1e-12)
    assert scaled[5]["gm_src"]["c_out"] == pytest.approx(3e-13, rel=1e-12)
    assert scaled[5]["gm_src"]["c_in"] == pytest.approx(2.5e-13, rel=1e-12)


def test_band_table_rejects_missing_and_bad_entries():
    table = {code: {"gm_src": entry(1e-6, 5e-9, 1e-13, 2e-13), "gm_load": entry(1e-6, 5e-9, 1e-13, 2e-13)}
             for code in range(trim.CODES)}
    with pytest.raises(RuntimeError, match="gm_load"):
        trimming.band_scaled_table(table, {"gm_src": entry(4e-6, 2e-8, 1e-13, 2e-13)})
    bad = {"gm_src": entry(4e-6, 2e-8, 1e-13, 2e-13), "gm_load": entry(0.0, 2e-8, 1e-13, 2e-13)}
    with pytest.raises(RuntimeError, match="non-positive"):
        trimming.band_scaled_table(table, bad)


# operating-point starts

def test_nodeset_lines_keep_node_voltages_only():
    import corner
    lines = corner.nodeset_lines(["time", "outp", "vdd#branch", "xdut.n1p", "n.xdut.xm1.nsg13_lv_nmos#GP"],
                                 ["5e-05", "0.385", "-9e-06", "0.383", "0.1"], "test").splitlines()
    assert lines == [".nodeset v(outp)=0.385", ".nodeset v(xdut.n1p)=0.383"]


def test_printed_nodeset_reads_print_all():
    import corner
    log = "Doing analysis at TEMP = 27\noutp = 3.85e-01\nvdd#branch = -9e-06\nxdut.g_src = 5.6e-01\n"
    assert corner.printed_nodeset(log, "test").splitlines() == [".nodeset v(outp)=3.85e-01",
                                                                ".nodeset v(xdut.g_src)=5.6e-01"]


@pytest.mark.parametrize("names, values", [(["time", "vdd#branch"], ["0", "1"]), (["outp"], ["nan?"])])
def test_nodeset_without_a_voltage_fails(names, values):
    import corner
    with pytest.raises(RuntimeError):
        corner.nodeset_lines(names, values, "test")


def test_band_pin_sources_step_from_band_zero():
    import wholefilter
    steady = wholefilter.band_pin_sources(2).splitlines()
    assert steady == ["vband_pin0 band_pin0 0 dc {vdd*0}", "vband_pin1 band_pin1 0 dc {vdd*1}"]
    switched = wholefilter.band_pin_sources(3, switched=True).splitlines()
    assert all(line.split("pwl(")[1].startswith("0 0 2e-06 0 4e-06 {vdd*1}") for line in switched)
