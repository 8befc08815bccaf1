# ----------------------------------------------------------------------------
# test_block_benches.py  block benches run on stand-in cells of known answer
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run_bench(tmp_path, bench, cells, drop=None, **params):
    """Run a bench deck's body on stand-in cells, as the model's command does.

    The body is the deck after its title line, less its .include cells/
    lines. drop leaves one cell out. Each keyword replaces one standin_
    parameter of the cells file.
    """
    text = (CASES / cells).read_text()
    if drop:
        text, count = re.subn(rf"(?ms)^\.subckt {drop} .*?^\.ends {drop}$", "", text)
        assert count == 1, f"no cell {drop} in {cells}"
    for name, value in params.items():
        text, count = re.subn(rf"\b(standin_{name})=\S+", rf"\g<1>={value}", text)
        assert count == 1, f"no parameter standin_{name} in {cells}"

    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.lower().startswith(".include cells/")]
    lines = [f"* {bench} on {cells}", text, ".param vdd=0.9", *body]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")

    # The benches run in the HSPICE mode of the sign-off's ngspice set-up,
    # which also finds the benches' own include files from the project root.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n"
                                         f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def failed_with(result, message):
    output = result.stdout + result.stderr
    return result.returncode != 0 and f"error: {message}" in output


# ----------------------------------------------------------------------------
# Unit bench
# ----------------------------------------------------------------------------

# constants of unit_linear.spice
UNIT_GMB = 3e-6
UNIT_GCN = 0.5e-6
UNIT_RG = 5e6
UNIT_RN = 200e3
UNIT_CN = 80e-12
UNIT_CS = 1e-12
UNIT_VCM = 0.8
UNIT_VCN = 0.3333


def branch_admittance(f):
    w = 2 * np.pi * f
    return 1j * w * UNIT_CN / (1 + 1j * w * UNIT_CN * UNIT_RN)


def unit_supply_current(f, gsup):
    """Current out of one side into its held output per volt of supply."""
    w = 2 * np.pi * f
    return (-UNIT_GMB * UNIT_VCM - (1 / UNIT_RG + branch_admittance(f)) * UNIT_VCM
            + 1j * w * UNIT_CS * (1 - UNIT_VCM) + gsup + UNIT_GCN * UNIT_VCN)


def unit_noise_density(f):
    x = 2 * np.pi * f * UNIT_CN * UNIT_RN
    side = 4 * BOLTZMANN * KELVIN * (1 / UNIT_RG + x**2 / (1 + x**2) / UNIT_RN)
    return np.sqrt(2 * side)


@pytest.mark.parametrize("gsup_p, gsup_n", [(1.1e-6, 1.0e-6), (1.0e-6, 1.1e-6)])
def test_unit_figures(tmp_path, gsup_p, gsup_n):
    result, figures = run_bench(tmp_path, "unit", "unit_linear.spice",
                                gsup_p=gsup_p, gsup_n=gsup_n)
    assert result.returncode == 0, result.stdout + result.stderr

    assert abs(figures["id_ua"]) == pytest.approx(0.4, rel=1e-3)
    assert figures["vfb_mv"] == pytest.approx(180, rel=1e-4)
    assert figures["gmb_us"] == pytest.approx(3.0, rel=1e-4)
    assert figures["cwell_pf"] == pytest.approx(2.0, rel=1e-4)
    assert figures["gwell_us"] == pytest.approx(0.01, rel=1e-3)
    gout = 1 / UNIT_RG + branch_admittance(100).real
    assert figures["gout_us"] == pytest.approx(1e6 * gout, rel=1e-4)

    side_p = unit_supply_current(1e3, gsup_p)
    side_n = unit_supply_current(1e3, gsup_n)
    assert figures["isup_d_re_na"] == pytest.approx(1e9 * (side_p - side_n).real, rel=1e-3)
    assert figures["isup_d_im_na"] == pytest.approx(0, abs=1e-3)
    common = (side_p + side_n) / 2
    assert figures["isup_c_re_na"] == pytest.approx(1e9 * common.real, rel=1e-4)
    assert figures["isup_c_im_na"] == pytest.approx(1e9 * common.imag, rel=1e-3)

    density = unit_noise_density(np.array([1e3, 1e4]))
    assert figures["in_1k_pa"] == pytest.approx(1e12 * density[0], rel=1e-3)
    assert figures["vn_1k_nv"] == pytest.approx(1e9 * density[0] / UNIT_GMB, rel=1e-3)
    assert figures["vn_10k_nv"] == pytest.approx(1e9 * density[1] / UNIT_GMB, rel=1e-3)


def test_unit_noise_file(tmp_path):
    result, _ = run_bench(tmp_path, "unit", "unit_linear.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "unit_noise.dat")
    assert data.shape == (21, 2)
    assert data[:, 0] == pytest.approx(100 * 10 ** (np.arange(21) / 10), rel=1e-6)
    assert data[:, 1] == pytest.approx(unit_noise_density(data[:, 0]), rel=1e-3)


def test_unit_without_transconductance_fails(tmp_path):
    result, _ = run_bench(tmp_path, "unit", "unit_linear.spice", gmb=0)
    assert failed_with(result, "no differential output current")


# ----------------------------------------------------------------------------
# CMFB bench
# ----------------------------------------------------------------------------

# node: (load sizes, wref, wdiode) as in the biquads
CMFB_NODES = {"a": ((1.047, 1.0), 82.3, 2.3), "b": ((2.0, 1.0), 88.0, 3.15)}
CMFB_GLOAD = 10e-6


def cmfb_conductance(f, node, pole_scale=1):
    sizes, wref, wdiode = CMFB_NODES[node]
    return sum(sizes) * CMFB_GLOAD * wref / 100 / (1 + 1j * f / (wdiode * 1e5 * pole_scale))


def test_cmfb_figures(tmp_path):
    result, figures = run_bench(tmp_path, "cmfb", "cmfb_linear.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    for node, (_, _, wdiode) in CMFB_NODES.items():
        gain = cmfb_conductance(10, node)
        assert figures[f"gcm_{node}_us"] == pytest.approx(1e6 * gain.real, rel=1e-4)
        assert figures[f"fp_{node}_hz"] == pytest.approx(wdiode * 1e5, rel=2e-3)
        assert figures[f"csense_{node}_pf"] == pytest.approx(wdiode, rel=1e-4)


def test_cmfb_file(tmp_path):
    result, _ = run_bench(tmp_path, "cmfb", "cmfb_linear.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "cmfb.dat")
    assert data.shape == (121, 6)
    f = data[:, 0]
    assert f == pytest.approx(10 * 10 ** (np.arange(121) / 20), rel=1e-6)
    assert data[:, 3] == pytest.approx(f, rel=1e-12)
    for node, column in (("a", 1), ("b", 4)):
        measured = data[:, column] + 1j * data[:, column + 1]
        expected = cmfb_conductance(f, node)
        assert np.max(np.abs(measured / expected - 1)) < 1e-4


def test_cmfb_pole_out_of_sweep_fails(tmp_path):
    result, _ = run_bench(tmp_path, "cmfb", "cmfb_linear.spice", pole_scale=1e3)
    assert failed_with(result, "node a common-mode conductance never falls 3 dB")


def test_cmfb_without_loads_fails(tmp_path):
    result, _ = run_bench(tmp_path, "cmfb", "cmfb_linear.spice", gload=0)
    assert failed_with(result, "no common-mode current at node a")


# ----------------------------------------------------------------------------
# Unit sweep bench
# ----------------------------------------------------------------------------

SWEEP_WELL = np.linspace(-0.15, 0.15, 61)
SWEEP_OUT = np.linspace(-0.1, 0.1, 9)
SWEEP_CURRENT = 1e-7 * (0.5556 - 0.3333) * 0.9


def sweep_current(well, out, gmb, gout):
    return SWEEP_CURRENT - gmb * well - 40e-6 * well**2 - gout * out - 2e-6 * out**2


@pytest.mark.parametrize("gmb, gout", [(3e-6, 0.2e-6), (0.2e-6, 3e-6)])
def test_sweep_figures(tmp_path, gmb, gout):
    result, figures = run_bench(tmp_path, "unit_sweep", "sweep_quadratic.spice",
                                gmb=gmb, gout=gout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["i_op_na"] == pytest.approx(1e9 * SWEEP_CURRENT, rel=1e-4)
    assert figures["gmb_dc_us"] == pytest.approx(1e6 * gmb, rel=1e-4)
    assert figures["gout_dc_us"] == pytest.approx(1e6 * gout, rel=1e-4)


def test_sweep_file(tmp_path):
    result, _ = run_bench(tmp_path, "unit_sweep", "sweep_quadratic.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "unit_sweep.dat")
    assert data.shape == (549, 3)
    well, out = np.meshgrid(SWEEP_WELL, SWEEP_OUT)
    assert data[:, 0] == pytest.approx(well.ravel(), abs=1e-9)
    assert data[:, 1] == pytest.approx(out.ravel(), abs=1e-9)
    expected = sweep_current(data[:, 0], data[:, 1], 3e-6, 0.2e-6)
    assert data[:, 2] == pytest.approx(expected, abs=1e-13)


def test_sweep_rising_current_fails(tmp_path):
    result, _ = run_bench(tmp_path, "unit_sweep", "sweep_quadratic.spice", gmb=-3e-6)
    assert failed_with(result, "output current does not fall with the well or the output voltage")


def test_sweep_dead_bias_fails(tmp_path):
    result, _ = run_bench(tmp_path, "unit_sweep", "sweep_quadratic.spice", vbp=0)
    assert failed_with(result, "bias blocks did not settle")


# ----------------------------------------------------------------------------
# Every bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, cells", [("unit", "unit_linear.spice"),
                                          ("cmfb", "cmfb_linear.spice"),
                                          ("unit_sweep", "sweep_quadratic.spice")])
def test_bench_without_unit_cell_fails(tmp_path, bench, cells):
    result, figures = run_bench(tmp_path, bench, cells, drop="nipaf_gm")
    assert result.returncode != 0
    assert not figures


# ----------------------------------------------------------------------------
# Operating-point check of the THD bench
# ----------------------------------------------------------------------------

OP_CHECK_CELLS = "op_check_standin.spice"

REFUSED_STATES = [
    ({"iref": "390n"}, "reference current 390"),
    ({"iref": "1250n"}, "reference current 1250"),
    ({"iref": "1900n"}, "reference current 1900"),
    ({"kick": "150m"}, "start-up kick at 150 mV"),
    ({"rel": "0.2"}, "overcurrent release rel at 200 mV"),
    ({"vfb": "0.145"}, "V_FB 145 mV is below 150 mV"),
    ({"vfb": "0.215"}, "V_FB 215 mV is above 210 mV"),
]


@pytest.mark.parametrize("iref", [529e-9, 600e-9, 833e-9])
def test_thd_bench_nominal_state(tmp_path, iref):
    result, figures = run_bench(tmp_path, "thd", OP_CHECK_CELLS, iref=iref)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["op_iref_na"] == pytest.approx(1e9 * iref, abs=0.1)
    assert figures["op_kick_mv"] == pytest.approx(10, rel=1e-6)
    assert figures["op_rel_mv"] == pytest.approx(900, rel=1e-6)
    assert figures["op_vfb_mv"] == pytest.approx(180, rel=1e-6)

    # outputs swing 50 mV each side about VCM, so the least V_SD is V_FB less 50 mV
    assert figures["vsd_min_mv"] == pytest.approx(130, abs=0.01)
    data = np.loadtxt(tmp_path / "thd.dat")
    assert data[0, 0] == 0
    assert data[-1, 0] == pytest.approx(2.5e-3, rel=1e-9)
    assert np.max(np.abs(data[:, 1])) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("state, message", REFUSED_STATES)
def test_thd_bench_refuses_state(tmp_path, state, message):
    result, _ = run_bench(tmp_path, "thd", OP_CHECK_CELLS, **state)
    assert failed_with(result, message)
    assert not (tmp_path / "thd.dat").exists()


@pytest.mark.parametrize("early_end, vsd_min_mv", [("0.4m", 130), ("0.6m", 80)])
def test_thd_bench_least_vsd_after_settling(tmp_path, early_end, vsd_min_mv):
    result, figures = run_bench(tmp_path, "thd", OP_CHECK_CELLS, early_end=early_end)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vsd_min_mv"] == pytest.approx(vsd_min_mv, abs=0.01)
