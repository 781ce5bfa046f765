import numpy as np
import pytest

from fantail.measure import MeasurementError
from fantail.noise import by_block, charge_gain, node_capacitance, read_temperature, read_totals, sampled_ktc

TOTALS = "tests/cases/noise_totals.txt"
NETLIST = "tests/cases/noise_netlist.sp"


def test_totals_sum_device_parts_once():
    total, devices = read_totals(TOTALS)
    assert total == pytest.approx(56.071383e-6)
    assert devices["xota.xcore.xm2"] == pytest.approx(30e-6**2)
    assert devices["xbias.xr1"] == pytest.approx(6e-6**2 + 8e-6**2)


def test_blocks_from_the_nets_on_each_gate():
    total, groups = by_block(TOTALS, NETLIST)
    assert groups["input_pair"] == pytest.approx(30e-6)
    assert groups["sinks"] == pytest.approx(40e-6)
    assert groups["booster_n"] == pytest.approx(12e-6)
    assert groups["flip_switches"] == pytest.approx(20e-6)
    assert groups["bias"] == pytest.approx(10e-6)
    assert groups["ncas"] == 0.0


def test_flat_extracted_core(tmp_path):
    # an extracted core is one flat subcircuit: its devices are told apart by their gate nets
    netlist = tmp_path / "flat.sp"
    netlist.write_text(
        ".subckt fantail_ota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell\n"
        "X0 outp gn_p xn_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75\n"
        "X1 xboost_n_p_out xboost_n_p_mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1\n"
        ".ends\n"
        "Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota\n"
    )
    totals = tmp_path / "totals.txt"
    totals.write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total.m.xota.x0.msky130_fd_pr__nfet_01v8_lvt = 3.0e-05\n"
        "onoise_total.m.xota.x1.msky130_fd_pr__nfet_01v8 = 4.0e-05\n"
    )
    _, groups = by_block(totals, netlist)
    assert groups["ncas"] == pytest.approx(30e-6)
    assert groups["booster_n"] == pytest.approx(40e-6)


def test_flat_booster_mirror_found_through_its_inner_net(tmp_path):
    # the mirror X3 has only a net named by the layout, which the booster's input X2 also touches
    netlist = tmp_path / "flat.sp"
    netlist.write_text(
        ".subckt fantail_ota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell\n"
        "X2 a_5_7# vref_n a_9_9# a_9_9# sky130_fd_pr__pfet_01v8 w=60 l=0.75\n"
        "X3 a_5_7# a_5_7# vss vss sky130_fd_pr__nfet_01v8 w=8 l=3\n"
        "X4 a_1_1# a_1_1# vss vss sky130_fd_pr__nfet_01v8 w=8 l=3\n"
        ".ends\n"
        "Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota\n"
    )
    totals = tmp_path / "totals.txt"
    totals.write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total.m.xota.x2.msky130_fd_pr__pfet_01v8 = 3.0e-05\n"
        "onoise_total.m.xota.x3.msky130_fd_pr__nfet_01v8 = 3.0e-05\n"
        "onoise_total.m.xota.x4.msky130_fd_pr__nfet_01v8 = 2.5e-05\n"
    )
    totals.write_text(totals.read_text().replace("5.0e-05", f"{(2 * 3e-5**2 + 2.5e-5**2) ** 0.5:.6e}", 1))
    _, groups = by_block(totals, netlist)
    assert groups["booster_n"] == pytest.approx(2**0.5 * 30e-6)
    assert groups["core_other"] == pytest.approx(25e-6)


def test_totals_that_do_not_add_up_fail(tmp_path):
    short = tmp_path / "totals.txt"
    short.write_text(open(TOTALS).read().replace("onoise_total.m.xota.xcore.xm4.msky130_fd_pr__nfet_01v8 = 4.0000000e-05\n", ""))
    with pytest.raises(MeasurementError, match="add up"):
        read_totals(short)


def test_garbled_totals_fail(tmp_path):
    garbled = tmp_path / "totals.txt"
    garbled.write_text(open(TOTALS).read().replace("= 4.0000000e-05", "= 4.0O00000e-05"))
    with pytest.raises(MeasurementError, match="unreadable"):
        read_totals(garbled)


def test_missing_total_fails(tmp_path):
    missing = tmp_path / "totals.txt"
    missing.write_text("".join(line for line in open(TOTALS) if not line.startswith("onoise_total =")))
    with pytest.raises(MeasurementError, match="no onoise_total"):
        read_totals(missing)


FREQUENCY = np.array([100e3, 200e3, 300e3])
OMEGA = 2 * np.pi * FREQUENCY


def test_temperature_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt, 1.8 V, 85 C\n.option seed=1\n.temp 85.0\n.param vdd=1.8\n")
    assert read_temperature(deck) == pytest.approx(358.15)


@pytest.mark.parametrize("text, message", [(".option seed=1\n", "no .temp"), (".temp hot\n", "unreadable")])
def test_temperature_missing_or_garbled_fails(tmp_path, text, message):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_temperature(deck)


def test_node_capacitance_beside_a_switch():
    # 150 ohm to vcmi and 2.6 pF on each node, driven by opposite currents
    admittance = 1 / 150 + 1j * OMEGA * 2.6e-12
    current = np.full(FREQUENCY.shape, 1e-6 + 0j)
    assert node_capacitance(FREQUENCY, current / admittance, -current / admittance, current, -current) == pytest.approx(2.6e-12, rel=1e-6)


def test_node_capacitance_that_moves_with_frequency_fails():
    admittance = 1j * OMEGA * np.array([2.6e-12, 2.7e-12, 2.8e-12])
    current = np.full(FREQUENCY.shape, 1e-6 + 0j)
    with pytest.raises(MeasurementError, match="moves with frequency"):
        node_capacitance(FREQUENCY, current / admittance, -current / admittance, current, -current)


def test_charge_gain_is_one_over_cs():
    # flipped around 2 pF, each side's output is minus its node's charge over Cs
    current = np.full(FREQUENCY.shape, 1e-6 + 0j)
    charge = current / (1j * OMEGA)
    outp, outn = -charge / 2e-12, charge / 2e-12
    assert charge_gain(FREQUENCY, outp, outn, current, -current) == pytest.approx(0.5e12, rel=1e-6)


def test_charge_gain_needs_a_finite_output():
    current = np.full(FREQUENCY.shape, 1e-6 + 0j)
    outp = np.array([1.0, np.nan, 1.0]) + 0j
    with pytest.raises(MeasurementError, match="positive"):
        charge_gain(FREQUENCY, outp, -outp, current, -current)


def test_sampled_ktc_of_cs_alone():
    # 2kT/C at 85 C for 2 pF: 70.32 uV rms differential
    assert sampled_ktc(2e-12, 0.5e12, 358.15) == pytest.approx(70.32e-6, rel=1e-3)


def test_sampled_ktc_grows_with_the_node_parasitic():
    # 0.5 pF more on the node, still carried by 2 pF: 2kT/(beta*Cs) with beta = 0.8
    assert sampled_ktc(2.5e-12, 0.5e12, 358.15) == pytest.approx(70.32e-6 * 1.25**0.5, rel=1e-3)
