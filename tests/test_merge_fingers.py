import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import merge  # noqa: E402

HEAD = [".subckt cell d g s b\n"]
TAIL = ["C0 d s 1.5f\n", "X9 d b sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n", ".ends\n"]


def finger(name, drain, source, ad, width="2", length="1"):
    return (f"{name} {drain} g {source} b sky130_fd_pr__nfet_01v8 ad={ad} pd=1 as=0 ps=0 "
            f"w={width} l={length}\n")


def test_parallel_fingers_become_one_device_with_the_symbol_areas():
    lines = HEAD + [finger("X0", "d", "s", "57.4"), finger("X1", "s", "d", "0"),
                    finger("X2", "d", "s", "0")] + TAIL
    merged = merge(lines)
    assert merged[:1] == HEAD and merged[-3:] == TAIL
    (device,) = [line for line in merged if line.startswith("XM")]
    words = dict(word.split("=") for word in device.split()[6:])
    assert words["nf"] == "3" and float(words["w"]) == pytest.approx(6.0)
    assert " m=" not in device
    # three fingers: two drain columns and two source columns of 2 x 0.29 um
    assert float(words["ad"]) == pytest.approx(2 * 2 * 0.29, rel=1e-4)
    assert float(words["as"]) == pytest.approx(2 * 2 * 0.29, rel=1e-4)
    assert float(words["pd"]) == pytest.approx(2 * 2 * 2.29, rel=1e-4)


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
