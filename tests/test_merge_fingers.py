import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import merge  # noqa: E402

HEAD = [".subckt cell d g s b\n"]
TAIL = ["C0 d s 1.5f\n", "X9 d b sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n", ".ends\n"]


def finger(name, drain, source, ad, width="2", length="1", as_="0"):
    return (f"{name} {drain} g {source} b sky130_fd_pr__nfet_01v8 ad={ad} pd=1 as={as_} ps=0 "
            f"w={width} l={length}\n")


def test_parallel_fingers_become_one_device_with_their_drawn_areas():
    lines = HEAD + [finger("X0", "d", "s", "0.58", as_="0.29"), finger("X1", "s", "d", "0.29", as_="0.87"),
                    finger("X2", "d", "s", "0.1u", as_="0")] + TAIL
    merged = merge(lines)
    assert merged[:1] == HEAD and merged[-3:] == TAIL
    (device,) = [line for line in merged if line.startswith("XM")]
    words = device.split()
    assert words[1:4] == ["d", "g", "s"]
    values = dict(word.split("=") for word in words[6:])
    assert values["nf"] == "3" and float(values["w"]) == pytest.approx(6.0)
    assert " m=" not in device
    # X1 lists the nets the other way round, so its as is the merged drain's and its pd the source's
    assert float(values["ad"]) == pytest.approx(0.58 + 0.87 + 0.1e-6, rel=1e-6)
    assert float(values["as"]) == pytest.approx(0.29 + 0.29, rel=1e-6)
    assert float(values["pd"]) == pytest.approx(2.0)
    assert float(values["ps"]) == pytest.approx(1.0)


def test_fingers_that_differ_stay_apart():
    lines = HEAD + [finger("X0", "d", "s", "1"), finger("X1", "d", "x", "1"),
                    finger("X2", "d", "s", "1", width="4"), finger("X3", "d", "s", "1", length="2")]
    devices = [line for line in merge(lines) if line.startswith("XM")]
    assert len(devices) == 4
    assert all(" nf=1" in line for line in devices)


def test_a_netlist_without_transistors_fails():
    with pytest.raises(ValueError):
        merge(HEAD + TAIL)


def test_a_garbled_width_fails():
    with pytest.raises(ValueError):
        merge(HEAD + [finger("X0", "d", "s", "1", width="2um?")] + TAIL)
