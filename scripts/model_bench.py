#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block benches, state-space model and transistor filter
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import measure
import nipaf_model as model
from parameters import (ParameterError, figures, flatten_capacitors, node_capacitances,
                        read_netlist, require_capacitors, spice_number, sweep_grid, table)

SUPPLY_SAMPLES = 30
F_TONE = 1e3
THD_LIMIT_DB = -40.0
THD_AMPLITUDE = 0.1          # peak differential output, 200 mVpp
NOISE_BAND = (100.0, 10e3)

# model node -> net of the transistor filter in the ac bench
NETS = {
    "INP": "INP", "INN": "INN",
    "A1P": "xdut.xcore.A1P", "A1N": "xdut.xcore.A1N",
    "B1P": "xdut.xcore.B1P", "B1N": "xdut.xcore.B1N",
    "A2P": "xdut.xcore.A2P", "A2N": "xdut.xcore.A2N",
    "B2P": "OUTP", "B2N": "OUTN",
}
STAGE = "benches/stage.inc"
FILTER_FILES = ["cells/nipaf_core.spice", "cells/nipaf.spice", STAGE]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self):
        self.folder = measure.run_dir()
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        text = self.netlist.read_text()
        self.cells = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))

    def compose(self, deck, header):
        """Header, configured netlist, then the deck's body with its paths made whole."""
        lines = (ROOT / deck).read_text().splitlines()
        body = []
        for line in lines[1:]:
            match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                name = match.group(1)
                if name.startswith("cells/") and Path(name).stem in self.cells:
                    continue
                line = f".include {ROOT / name}"
            body.append(line)
        return "\n".join([lines[0], f".include {header}", f".include {self.netlist}"] + body) + "\n"

    def run(self, name, text, wanted):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        output = (folder / "run.log").read_text()
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited {result.returncode}, see {folder}/run.log")
        for line in output.splitlines():
            if re.match(r"^\s*error", line, re.IGNORECASE):
                raise BenchError(f"{name}: {line.strip()}")
        return figures(output, wanted, f"{name}/run.log"), folder

    def bench(self, name, deck, wanted, header=None):
        return self.run(name, self.compose(deck, header or self.header), wanted)

    def mismatch_header(self, seed):
        text = self.header.read_text()
        text, switched = re.subn(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text,
                                 flags=re.MULTILINE)
        text, seeded = re.subn(r"^\.option seed=\S+", f".option seed={seed}", text,
                               flags=re.MULTILINE)
        if switched != 1 or seeded != 1:
            raise BenchError(f"{self.header}: no mismatch switch or seed to set")
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path


# ----------------------------------------------------------------------------
# Parameters of the corner
# ----------------------------------------------------------------------------
UNIT_FIGURES = ["gmb_us", "gout_us", "gwell_us", "cwell_pf", "cout_pf", "ioff_d_na",
                "isup_d_re_na", "isup_d_im_na", "isup_c_re_na", "isup_c_im_na",
                "vcm_sup_re", "vcm_sup_im", "vcn_sup_re", "vcn_sup_im",
                "ivcn_d_re_us", "ivcn_d_im_us", "ivcn_c_re_us", "ivcn_c_im_us",
                "iwcm_d_re_us", "iwcm_d_im_us"]


def pair(values, name, scale):
    return complex(values[name + "_re" + scale[0]], values[name + "_im" + scale[0]]) * scale[1]


NA, US, V = ("_na", 1e-9), ("_us", 1e-6), ("", 1.0)
CMFB_FIGURES = ["gcm_a_us", "gcm_b_us", "fp_a_hz", "fp_b_hz", "csense_a_pf", "csense_b_pf"]


def unit_parameters(runner):
    values, folder = runner.bench("unit", "benches/unit.sp", UNIT_FIGURES)
    noise = table(folder / "unit_noise.dat", 2)

    # supply and load-gate currents and offset over mismatch samples
    # The bench's VCN ripples with its own CMFB, so that part is taken out to
    # leave the currents at a held VCN.
    supply, gate, wells, offset = [], [], [], []
    for seed in range(1, SUPPLY_SAMPLES + 1):
        sample, _ = runner.bench(f"unit_seed{seed}", "benches/unit.sp", UNIT_FIGURES,
                                 runner.mismatch_header(seed))
        vcn_d = pair(sample, "ivcn_d", US)
        supply.append(pair(sample, "isup_d", NA) - vcn_d * pair(sample, "vcn_sup", V))
        gate.append(vcn_d)
        wells.append(pair(sample, "iwcm_d", US))
        offset.append(sample["ioff_d_na"] * 1e-9)
    supply, gate, wells, offset = (np.array(x) for x in (supply, gate, wells, offset))
    if np.all(supply == 0) or np.all(gate == 0) or np.all(wells == 0):
        raise BenchError("unit: no differential current in any mismatch sample")
    g_vcn_c = pair(values, "ivcn_c", US)

    unit = model.Unit(
        gm=values["gmb_us"] * 1e-6,
        g_out=values["gout_us"] * 1e-6,
        g_well=values["gwell_us"] * 1e-6,
        c_well=values["cwell_pf"] * 1e-12,
        c_out=values["cout_pf"] * 1e-12,
        noise_f=noise[:, 0],
        noise_i=noise[:, 1],
        vcm_supply=pair(values, "vcm_sup", V),
        isup_c=pair(values, "isup_c", NA) - g_vcn_c * pair(values, "vcn_sup", V),
        g_vcn_c=g_vcn_c,
        supply_d=supply,
        vcn_d=gate,
        well_cm_d=wells,
    )
    if unit.gm <= 0 or unit.g_out <= 0 or unit.c_well <= 0:
        raise BenchError(f"unit: gm, g_out and c_well must be positive, read {values}")
    return unit, float(np.sqrt(np.mean(offset ** 2)))


def cmfb_parameters(runner):
    values, _ = runner.bench("cmfb", "benches/cmfb.sp", CMFB_FIGURES)
    kinds = {}
    for kind in "ab":
        kinds[kind.upper()] = model.Cmfb(g_cm=values[f"gcm_{kind}_us"] * 1e-6,
                                         f_pole=values[f"fp_{kind}_hz"],
                                         c_sense=values[f"csense_{kind}_pf"] * 1e-12)
        if kinds[kind.upper()].g_cm <= 0 or kinds[kind.upper()].f_pole <= 0:
            raise BenchError(f"cmfb: node {kind.upper()} has no negative feedback: {values}")
    return kinds


def large_signal(runner):
    _, folder = runner.bench("unit_sweep", "benches/unit_sweep.sp", ["gmb_dc_us", "gout_dc_us"])
    wells, outs, current = sweep_grid(table(folder / "unit_sweep.dat", 3))
    return model.LargeSignal(wells, outs, current)


def mim_values(runner, sizes):
    """Each MIM size at the corner, from the kit's own device."""
    lines = ["* MIM capacitance at the corner", f".include {runner.header}"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1",
                  f"xc{k} c{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1k 1k"]
    for k in range(len(sizes)):
        lines.append(f"let c{k}_pf = 1e12*abs(imag(i(vc{k})))/(2*pi*1k)")
        lines.append(f'echo "c{k}_pf = $&c{k}_pf"')
    lines += [".endc", ".end"]
    values, _ = runner.run("mim", "\n".join(lines) + "\n", [f"c{k}_pf" for k in range(len(sizes))])
    return {size: values[f"c{k}_pf"] * 1e-12 for k, size in enumerate(sizes)}


def capacitances(runner):
    texts = [runner.netlist.read_text()] + [(ROOT / name).read_text() for name in FILTER_FILES]
    subckts, top = read_netlist(texts)
    found = flatten_capacitors(subckts, top, set(NETS.values()))
    sizes = sorted({(v[1], v[2]) for _, _, v in found if isinstance(v, tuple)})
    if not sizes:
        raise BenchError("no MIM capacitor found on the filter's nodes")
    values = mim_values(runner, sizes)
    caps = node_capacitances(found, NETS, lambda w, l: values[(w, l)])
    require_capacitors(caps, [node for node in NETS if not node.startswith("IN")])
    return caps


def drive_bandwidth():
    """The driving stage's common-mode loop bandwidth, from the benches' fixture."""
    text = (ROOT / STAGE).read_text()
    match = re.search(r"^\.param\b.*\bdrv_bw=(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{STAGE}: no drv_bw")
    return spice_number(match.group(1))


# ----------------------------------------------------------------------------
# Distortion and dynamic range
# ----------------------------------------------------------------------------
def thd_at(filt, large, peak, gain):
    t, vout, swing = filt.tone(large, peak / gain, F_TONE)
    return measure.thd_db(t, vout, F_TONE, 2), swing


def within_sweep(large, swing):
    out_limit = min(-large.out_span[0], large.out_span[1])
    well_limit = min(-large.well_span[0], large.well_span[1])
    return max(swing.values()) <= min(out_limit, well_limit)


def dynamic_range(filt, large, gain, vn):
    """Largest peak output meeting the THD limit, by a bounded search."""
    low, high = None, None
    peak = THD_AMPLITUDE
    for _ in range(8):
        thd, swing = thd_at(filt, large, peak, gain)
        if thd <= THD_LIMIT_DB and within_sweep(large, swing):
            low = peak
            if high is not None:
                break
            peak *= 1.25
        else:
            high = peak
            if low is not None:
                break
            peak /= 1.25
    if low is None:
        raise BenchError(f"THD above {THD_LIMIT_DB} dB down to {peak:.3g} V peak")
    limited = high is None
    if not limited:
        for _ in range(6):
            middle = math.sqrt(low * high)
            thd, swing = thd_at(filt, large, middle, gain)
            if thd <= THD_LIMIT_DB and within_sweep(large, swing):
                low = middle
            else:
                high = middle
    return low, 20 * math.log10(low / math.sqrt(2) / vn), limited


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def build():
    runner = Runner()
    unit, offset_rms = unit_parameters(runner)
    cmfb = cmfb_parameters(runner)
    large = large_signal(runner)
    caps = capacitances(runner)
    filt = model.Filter(unit, cmfb, caps, temp_c=measure.env_float("SIGNOFF_TEMP", 27.0),
                        drive_bw=drive_bandwidth())

    # transistor filter at the same corner
    _, folder = runner.bench("ac", "benches/ac.sp", [])
    f, (h_transistor,) = measure.read_wrdata(folder / "ac.dat", complex_=True, count=1)
    fc_transistor = measure.f3db(f, h_transistor)

    # response
    h_model = filt.response(f)
    shape, fc_model = measure.shape_error_db(f, h_model)
    sections = model.pole_pairs(filt.differential_poles())
    if len(sections) != 2:
        raise BenchError(f"model has {len(sections)} complex pole pairs, not 2")
    unstable = [p for p in filt.common_mode_poles() if p.real >= 0]
    if unstable:
        raise BenchError(f"common-mode equations have right-half-plane poles {unstable}")
    cm_slowest = min(abs(p.real) for p in filt.common_mode_poles()) / (2 * math.pi)

    # noise
    f_noise = np.logspace(2, 4, 101)
    density = filt.noise_density(f_noise)
    vn = measure.integrate_noise(f_noise, density, *NOISE_BAND)

    # supply rejection under mismatch
    # The magnitude of a complex Gaussian is Rayleigh, so the worst of 30
    # samples lies near sqrt(ln 30) times the rms.
    supply = filt.supply_rms(F_TONE)
    _, vcn = filt.supply(F_TONE)
    offset = filt.offset_rms(offset_rms)

    # distortion and dynamic range
    gain = abs(filt.response([F_TONE])[0])
    thd, _ = thd_at(filt, large, THD_AMPLITUDE, gain)
    peak, dr, limited = dynamic_range(filt, large, gain, vn)

    # curves
    with open(runner.folder / "model_ac.csv", "w") as handle:
        handle.write("f_hz,model_db,transistor_db\n")
        for x, hm, ht in zip(f, h_model, h_transistor):
            handle.write(f"{x:.6g},{20 * math.log10(abs(hm)):.6g},{20 * math.log10(abs(ht)):.6g}\n")
    with open(runner.folder / "model_noise.csv", "w") as handle:
        handle.write("f_hz,model_nv\n")
        for x, d in zip(f_noise, density):
            handle.write(f"{x:.6g},{1e9 * d:.6g}\n")

    error = 100 * (fc_model - fc_transistor) / fc_transistor
    return {
        "fc_err_pct":             abs(error),
        "fc_err_signed_pct":      error,
        "dr_db":                  dr,
        "model_f3db_hz":          fc_model,
        "transistor_f3db_hz":     fc_transistor,
        "model_shape_err_db":     shape,
        "model_f0_1_hz":          sections[0][0],
        "model_q_1":              sections[0][1],
        "model_f0_2_hz":          sections[1][0],
        "model_q_2":              sections[1][1],
        "model_cm_pole_hz":       cm_slowest,
        "model_vn_uvrms":         1e6 * vn,
        "model_psrr_rms_db":      -20 * math.log10(supply),
        "model_psrr_worst30_db":  -20 * math.log10(supply * math.sqrt(math.log(30))),
        "model_offset_rms_mv":    1e3 * offset,
        "model_thd_db":           thd,
        "model_max_out_mvpp":     2e3 * peak,
        "model_dr_sweep_limited": float(limited),
        "unit_gmb_us":            unit.gm * 1e6,
        "model_vcn_a1_mv":        1e3 * abs(vcn["A1"]),
        "model_vcn_b2_mv":        1e3 * abs(vcn["B2"]),
        "unit_supply_rms_na":     1e9 * float(np.sqrt(np.mean(np.abs(unit.supply_d) ** 2))),
        "unit_gate_rms_ns":       1e9 * float(np.sqrt(np.mean(np.abs(unit.vcn_d) ** 2))),
        "unit_well_cm_rms_ns":    1e9 * float(np.sqrt(np.mean(np.abs(unit.well_cm_d) ** 2))),
        "cmfb_gcm_a_us":          cmfb["A"].g_cm * 1e6,
        "cmfb_gcm_b_us":          cmfb["B"].g_cm * 1e6,
    }


if __name__ == "__main__":
    try:
        measure.report(build())
    except (BenchError, ParameterError, measure.MeasureError, OSError, KeyError,
            RuntimeError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
