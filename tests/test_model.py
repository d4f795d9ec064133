"""The numpy model on its own: body sense, sensitivity and Pelgrom sigma against
the measured kit facts (shared/notes/kit-facts.md, 1000-sample ngspice runs made
outside this project), so a factor of 2 or a flipped sense fails here first."""
import numpy as np
import pytest

from conftest import need_kit
from flow import kit
from dacmodel import model


@pytest.fixture(scope="module")
def kd():
    need_kit()
    return str(kit.pdk_dir())


def test_card_is_the_w1_l1_bin(kd):
    c = model.card(kd, 1.0, 1.0)
    assert 0.3 < c["k1"] < 0.7 and abs(c["k2"]) < 0.1
    assert 0.7 < model.phi_s(c, 27.0) < 0.95


def test_forward_body_raises_current(kd):
    c = model.card(kd, 1.0, 1.0)
    vb = np.linspace(-0.3, 0.3, 61)
    r = model.trim_ratio(vb, 13.0, 27.0, c)
    assert np.all(np.diff(r) > 0)
    assert r[30] == pytest.approx(1.0)


@pytest.mark.parametrize("temp,measured", [(-40.0, 0.35), (27.0, 0.30), (85.0, 0.27)])
def test_sensitivity_near_zero_matches_kit_facts(kd, temp, measured):
    """kit-facts: dI/I ~ +30 %/100 mV at 27 C (35 % at -40 C, 27 % at 85 C), W=L=1, 2 uA.
    gm/Id scales ~1/T in moderate inversion: 13/V at 300 K."""
    c = model.card(kd, 1.0, 1.0)
    gm_id = 13.0 * 300.15 / (temp + 273.15)
    r = model.trim_ratio(np.array([-0.05, 0.05]), gm_id, temp, c)
    assert r[1] - r[0] == pytest.approx(measured, rel=0.2)


@pytest.mark.parametrize("wl,measured", [(1.0, 0.060), (0.5, 0.172), (2.0, 0.0263), (4.0, 0.0126)])
def test_unit_sigma_matches_kit_facts(kd, wl, measured):
    """kit-facts: sigma(dI/I) of one nfet_01v8 at 2 uA, tt_mm, 1000 samples."""
    assert model.cell_sigma(kd, wl, wl, 1, 13.0) == pytest.approx(measured, rel=0.15)


def test_sixteen_units_average(kd):
    """kit-facts: 16 separate W=L=1 instances give 1.53 %."""
    assert model.cell_sigma(kd, 1.0, 1.0, 16, 13.0) == pytest.approx(0.0153, rel=0.15)


def test_inversion_rejects_impossible_gm_id(kd):
    with pytest.raises(ValueError):
        model.inversion(60.0, 1.3, 27.0)   # above the subthreshold limit 1/(n Ut)


@pytest.mark.parametrize("vb,measured", [(0.2, 1.2e-9), (0.3, 15e-9), (0.4, 190e-9)])
def test_forward_body_current_matches_kit_facts(kd, vb, measured):
    """kit-facts: a 16-unit W=L=1 cell at 85 C (nf=1 S/D geometry) draws ~1.2 nA at
    +0.2 V, 15 nA at +0.3 V, 190 nA at +0.4 V."""
    from flow import netlist
    c = model.card(kd, 1.0, 1.0)
    j = netlist.sd_geometry(1.0)     # the kit facts' nf=1 geometry, nothing shared
    i = float(model.body_current(vb, c, 85.0, [(j, j)] * 16, vdrain=0.35))
    assert i == pytest.approx(measured, rel=0.25)


def test_body_current_rises_with_temperature(kd):
    from flow import netlist
    c = model.card(kd, 1.0, 1.0)
    j = netlist.sd_geometry(1.0)
    i = [float(model.body_current(0.3, c, t, [(j, j)] * 16, 0.35)) for t in (-40.0, 27.0, 85.0)]
    assert i[0] < i[1] < i[2] and i[2] / i[1] > 10


def test_resistor_mismatch_is_the_kits(kd):
    """res_xhigh_po: sw_mm 4.64 % / sqrt(W L) (models_global.spice); a ladder segment of
    1.41 x 1.41 um is 3.3 %."""
    assert model.res_sigma(kd, 1.0, 1.0) == pytest.approx(0.0464, rel=1e-6)
    assert model.res_sigma(kd, 1.41, 1.41) == pytest.approx(0.0329, rel=0.01)


def test_pw_dnw_reverse_current_matches_ngspice(kd):
    """The kit's pw2dn diode equation against ngspice's own (measured here once: area
    100.8 um2, perimeter 43 um, 85 C, reverse 1.734 V: -1.89e-12 A); a factor of 2, a
    missing temperature law or a flipped sign fails."""
    c = model.diode_card(kd)
    i = float(model.diode_current(0.066 - 1.8, c, 100.8, 43.0, 85.0))
    assert i == pytest.approx(-1.89e-12, rel=0.1)
    assert float(model.diode_current(0.066 - 1.8, c, 100.8, 43.0, 27.0)) > i / 10   # ~40x smaller at 27 C
