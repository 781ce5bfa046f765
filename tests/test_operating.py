import pytest

from fantail.measure import MeasurementError
from fantail.operating import OTA, least_margin, read_show

CASE = "tests/cases/show_ota.txt"


def test_reads_every_device():
    devices = read_show(CASE)
    assert len(devices) == 5
    assert dict(devices)["m.xota.xcore.xm8.msky"] == {"vds": -0.25, "vdsat": -0.12, "id": -5.2e-4}


def test_least_margin_of_the_ota_skips_bias_and_idle_devices():
    # the bias device (in triode) and the idle dummy xm99 lie outside or carry no current
    margin, name = least_margin(read_show(CASE), OTA)
    assert margin == pytest.approx(0.10)
    assert name == "m.xota.xcore.xm4.msky"


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    devices = read_show(CASE)[::order]
    assert least_margin(devices, OTA + "xcore")[0] == pytest.approx(0.10)
    assert least_margin(devices, OTA + "xboost")[0] == pytest.approx(0.11)


def test_no_device_under_prefix():
    assert least_margin(read_show(CASE), "m.xnothing.") is None


def test_garbled_listing_fails(tmp_path):
    garbled = tmp_path / "show.txt"
    garbled.write_text(open(CASE).read().replace("0.350000", "0.35O000"))
    with pytest.raises(MeasurementError, match="unreadable value"):
        read_show(garbled)


def test_short_row_fails(tmp_path):
    short = tmp_path / "show.txt"
    short.write_text(open(CASE).read().replace("     0.350000", ""))
    with pytest.raises(MeasurementError, match="unreadable line"):
        read_show(short)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_show(tmp_path / "absent.txt")
