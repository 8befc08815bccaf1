# ----------------------------------------------------------------------------
# test_model.py  known-answer tests of the state-space model
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import nipaf_model as model
from nipaf_model import Placed
from parameters import (ParameterError, figures, flatten_capacitors, node_capacitances,
                        read_netlist, require_capacitors, spice_number, sweep_grid, table)

CASES = ROOT / "tests" / "cases" / "model"
GM = 3e-6
C_IN = 1e-15


def ideal_unit(**changes):
    values = dict(gm=GM, g_out=0.0, g_well=0.0, c_well=0.0, c_out=0.0,
                  noise_f=np.array([1.0, 1e6]), noise_i=np.array([1e-12, 1e-12]))
    values.update(changes)
    return model.Unit(**values)


CMFB = {"A": model.Cmfb(g_cm=30e-6, f_pole=2e6, c_sense=0.0),
        "B": model.Cmfb(g_cm=30e-6, f_pole=2e6, c_sense=0.0)}


# ----------------------------------------------------------------------------
# Single ideal integrator
# ----------------------------------------------------------------------------
def integrator(sign=+1, c=10e-12):
    units = (Placed("xint", 1.0, "IN", "A", sign),)
    caps = {("INP", None): C_IN, ("INN", None): C_IN, ("AP", None): c, ("AN", None): c}
    return model.Filter(ideal_unit(), {}, caps, units=units, pairs=("IN", "A"),
                        cmfb_kind={}, output_pair="A")


def test_integrator_unity_frequency_and_phase():
    c = 10e-12
    f_unity = GM / (2 * math.pi * c)
    h = integrator(c=c).response([f_unity / 10, f_unity])
    assert abs(h[1]) == pytest.approx(1.0, rel=1e-3)
    assert abs(h[0]) == pytest.approx(10.0, rel=1e-3)
    assert np.angle(h[1], deg=True) == pytest.approx(-90.0, abs=0.1)


def test_integrator_inverted_unit_flips_phase():
    c = 10e-12
    h = integrator(sign=-1, c=c).response([GM / (2 * math.pi * c)])[0]
    assert np.angle(h, deg=True) == pytest.approx(90.0, abs=0.1)


def test_integrator_source_noise():
    # 4kTR on each side, both through the integrator
    c = 10e-12
    f = GM / (2 * math.pi * c)
    filt = integrator(c=c)
    unitless = model.Filter(ideal_unit(noise_i=np.array([1e-30, 1e-30])), {}, filt.capacitance,
                            units=filt.units, pairs=filt.pairs, cmfb_kind={}, output_pair="A")
    expected = math.sqrt(2 * 4 * model.K_BOLTZMANN * (27 + model.CELSIUS) * 10e3)
    assert unitless.noise_density([f])[0] == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Known biquad
# ----------------------------------------------------------------------------
# With C_A = Cg_A + 2 Cf_A per side, w0 = G sqrt(2/(C_A C_B)), Q = sqrt(2 C_B/C_A)
# and the passband gain is the input unit's size.
CG_A, CF_A, CG_B, CF_B = 20e-12, 15e-12, 12e-12, 4e-12


def biquad(swap_feedback=False):
    units = list(model.section(1, "IN"))
    if swap_feedback:
        units[1] = Placed(units[1].name, units[1].size, units[1].source, units[1].target,
                          -units[1].sign)
    caps = {("INP", None): C_IN, ("INN", None): C_IN,
            ("A1P", None): CG_A, ("A1N", None): CG_A, ("A1N", "A1P"): CF_A,
            ("B1P", None): CG_B, ("B1N", None): CG_B, ("B1N", "B1P"): CF_B}
    return model.Filter(ideal_unit(), CMFB, caps, units=tuple(units), pairs=("IN", "A1", "B1"),
                        cmfb_kind={"A1": "A", "B1": "B"}, output_pair="B1")


def biquad_answer():
    c_a, c_b = CG_A + 2 * CF_A, CG_B + 2 * CF_B
    w0 = GM * math.sqrt(2 / (c_a * c_b))
    return w0 / (2 * math.pi), math.sqrt(2 * c_b / c_a)


def check_biquad(filt):
    f0, q = biquad_answer()
    pairs = model.pole_pairs(filt.differential_poles())
    assert len(pairs) == 1
    assert pairs[0][0] == pytest.approx(f0, rel=1e-3)
    assert pairs[0][1] == pytest.approx(q, rel=1e-3)
    h = filt.response([1.0, f0])
    assert abs(h[0]) == pytest.approx(1.047, rel=1e-3)
    assert abs(h[1]) == pytest.approx(1.047 * q, rel=1e-3)


def test_biquad_w0_and_q():
    check_biquad(biquad())


def test_biquad_common_mode_is_stable_and_separate():
    filt = biquad()
    assert all(p.real < 0 for p in filt.common_mode_poles())
    # a common-mode drive leaves no differential output
    drive = filt.vector({"INP": 1 / filt.r_source, "INN": 1 / filt.r_source})
    assert abs(filt.transfer([1e3], drive, filt.output())[0]) < 1e-9


def test_swapped_feedback_sign_is_caught():
    filt = biquad(swap_feedback=True)
    with pytest.raises(AssertionError):
        check_biquad(filt)
    assert any(p.real > 0 for p in np.linalg.eigvals(filt.modes()[0]))


def test_supply_rms_adds_by_size():
    # held-VCN supply currents only, two samples of unequal size
    filt = biquad()
    filt.unit.g_vcn_c = -5e-6
    filt.unit.supply_d = np.array([1e-9, -3e-9j])
    filt.unit.vcn_d = np.zeros(2)
    filt.unit.well_cm_d = np.zeros(2)
    z = {}
    for placed in filt.units:
        inject = filt.vector({placed.target + "P": 0.5, placed.target + "N": -0.5})
        z[placed.name] = abs(filt.transfer([1e3], inject, filt.output())[0])
    mean_square = (1e-18 + 9e-18) / 2
    expected = math.sqrt(sum(p.size * mean_square * z[p.name] ** 2 for p in filt.units))
    assert filt.supply_rms(1e3) == pytest.approx(expected, rel=1e-9)
    filt.unit.supply_d = 2 * filt.unit.supply_d
    assert filt.supply_rms(1e3) == pytest.approx(2 * expected, rel=1e-9)


def test_supply_follows_vcm_with_an_ideal_driver():
    # With the driving stage and every node following VCM, no well sees a
    # common-mode error and the loads carry only the capacitors' current.
    filt = biquad()
    filt.drive_bw = 1e12
    filt.unit.g_vcn_c = -5e-6
    nodes, vcn = filt.supply(1e3)
    for name in ("INP", "A1P", "B1N"):
        assert abs(nodes[filt.index[name]] - 1.0) < 1e-2
    c_a = CG_A
    expected = 2 * math.pi * 1e3 * c_a / (2.047 * 5e-6)
    assert abs(vcn["A1"]) == pytest.approx(expected, rel=0.05)


def test_tone_of_linear_units_has_low_distortion():
    # a characteristic that is exactly linear gives the small-signal gain
    filt = biquad()
    wells = np.linspace(-0.2, 0.2, 21)
    outs = np.linspace(-0.2, 0.2, 21)
    current = -GM * wells[:, None] + 0 * outs[None, :]
    large = model.LargeSignal(wells, outs, current)
    t, vout, _ = filt.tone(large, 0.1, f0=1e3, periods=3)
    import measure
    fit = measure.sine_fit(t[t > 1e-3], vout[t > 1e-3], 1e3)
    assert fit.amplitude == pytest.approx(0.1 * abs(filt.response([1e3])[0]), rel=2e-3)
    assert measure.thd_db(t, vout, 1e3, 2) < -80


# ----------------------------------------------------------------------------
# Bench output and netlists
# ----------------------------------------------------------------------------
def test_figures_read_last_value():
    text = "gmb_us = 2.0\nnoise\ngmb_us = 3.0478\ncwell_pf = 1.75e+00\n"
    assert figures(text, ["gmb_us", "cwell_pf"]) == {"gmb_us": 3.0478, "cwell_pf": 1.75}


def test_missing_figure_fails():
    with pytest.raises(ParameterError, match="cwell_pf"):
        figures("gmb_us = 3.0\n", ["gmb_us", "cwell_pf"])


def test_garbled_figure_fails():
    with pytest.raises(ParameterError):
        figures("gmb_us = 3.0.1\n", ["gmb_us"])
    with pytest.raises(ParameterError):
        figures("gmb_us = nan\n", ["gmb_us"])


def test_table_and_sweep_grid():
    data = table(CASES / "sweep_grid.dat", 3)
    wells, outs, current = sweep_grid(data)
    assert list(wells) == [-0.1, -0.05, 0.0, 0.05]
    assert list(outs) == [-0.1, 0.0, 0.05, 0.1]
    assert current[2, 1] == 0.0
    assert current[0, 3] == pytest.approx(3.2e-7)


def test_garbled_table_fails():
    with pytest.raises(ParameterError, match="columns"):
        table(CASES / "garbled.dat", 3)
    with pytest.raises(ParameterError, match="no such file"):
        table(CASES / "absent.dat", 3)


def test_incomplete_sweep_fails():
    data = table(CASES / "sweep_grid.dat", 3)[:-1]
    with pytest.raises(ParameterError, match="grid"):
        sweep_grid(data)


def test_spice_numbers():
    assert spice_number("0.12p") == pytest.approx(0.12e-12)
    assert spice_number("20f") == pytest.approx(20e-15)
    assert spice_number("8.6169e-13") == pytest.approx(8.6169e-13)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ParameterError):
        spice_number("{drv_c}")


def test_netlist_capacitances():
    subckts, top = read_netlist([(CASES / "caps.spice").read_text()])
    names = {"AP": "AP", "AN": "AN", "OUTP": "OUTP"}
    found = flatten_capacitors(subckts, top, set(names.values()))
    caps = node_capacitances(found, names, lambda w, l: 2e-15 * w * l)
    assert caps[("AN", "AP")] == pytest.approx(2 * 2e-15 * 10 * 10 + 1e-15)
    assert caps[("AP", None)] == pytest.approx(0.5e-12 + 2e-15 * 20 * 20)
    assert caps[("AN", None)] == pytest.approx(0.5e-12)
    assert caps[("OUTP", None)] == pytest.approx(2e-12)
    assert len(caps) == 4


def test_node_without_capacitor_fails():
    subckts, top = read_netlist([(CASES / "caps.spice").read_text()])
    names = {"AP": "AP", "AN": "AN", "OUTP": "OUTP", "OUTN": "OUTN"}
    caps = node_capacitances(flatten_capacitors(subckts, top, set(names.values())), names,
                             lambda w, l: 2e-15 * w * l)
    require_capacitors(caps, ["AP", "AN", "OUTP"])
    with pytest.raises(ParameterError, match="no capacitor on OUTN"):
        require_capacitors(caps, ["AP", "AN", "OUTP", "OUTN"])


def test_unterminated_subckt_fails():
    with pytest.raises(ParameterError, match="no .ends"):
        read_netlist([".subckt a x y\nc1 x y 1p\n"])


def test_model_bench_without_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            env=env, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "model_bench" in result.stderr
