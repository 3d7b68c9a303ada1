"""Fit the Schmitt trigger's EKV model at one corner and compare it with the core.

signoff runs this once per corner with cell houpad_core. Each device size of the Schmitt
netlist is swept in DC through the kit's models at the corner, its EKV parameters are fitted,
and the model's hysteresis loop is simulated against the transistor core's own loop with the
same pad ramp, REF and gated supply.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
SCHMITT = ROOT / "netlist" / "houpad_schmitt.spice"
READY = ROOT / "netlist" / "houpad_ready.spice"
HEADER = ROOT / "netlist" / "houpad_header.spice"
MODEL_SOURCE = ROOT / "model" / "houpad_schmitt.va"
MODEL_OSDI = ROOT / "build" / "model" / "houpad_schmitt.osdi"

BOLTZMANN_OVER_Q = 8.617333262e-5

# sky130 1.8 V gate oxide, 4.1 nm, used only for the node capacitances
COX_F_PER_UM2 = 8.4e-15

# model terms: (drain net, gate net, polarity), and the names of the terms that take the
# shortest and the longer NMOS when an inverter mixes two lengths
ROLES = {
    ("XN", "PADI", "p"): ["pi"],
    ("XN", "PADI", "n"): ["ni", "nl"],
    ("XP", "REF", "p"): ["pr"],
    ("XP", "REF", "n"): ["nr", "nq"],
    ("XN", "XP", "p"): ["pfn"],
    ("XN", "XP", "n"): ["nfn"],
    ("XP", "XN", "p"): ["pfp"],
    ("XP", "XN", "n"): ["nfp"],
}
OPTIONAL_TERMS = {"nl", "nq"}

# pad ramp of the hysteresis testbench, 0.4 mV/us up and down
RAMP_HOLD = 20e-6
RAMP_TIME = 1e-3
STOP_TIME = 2 * (RAMP_HOLD + RAMP_TIME)


# The switching points are set where on devices fight, so the top decade of a curve weighs
# five times its bottom decade in the fit.
WEIGHT_TOP = 4.0


class FitError(Exception):
    pass


# Netlist

def parse_instances(text, subckt="houpad_schmitt"):
    """Return the MOS instances of one subcircuit as dicts."""
    devices = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = line.split()[1] == subckt
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if not lower.startswith("x"):
            raise FitError(f"unexpected line in {subckt}: {line}")
        line = line.split(";")[0]
        fields = line.split()
        if len(fields) < 6:
            raise FitError(f"short instance line: {line}")
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise FitError(f"unparsed parameter {item!r} in: {line}")
            key, value = item.split("=", 1)
            params[key.lower()] = float(value)
        if "nfet" in model:
            polarity = "n"
        elif "pfet" in model:
            polarity = "p"
        else:
            raise FitError(f"{name}: {model} is no MOS device")
        for key in ("w", "l"):
            if key not in params:
                raise FitError(f"{name} has no {key}")
        devices.append({"name": name, "drain": drain, "gate": gate, "source": source,
                        "bulk": bulk, "model": model, "polarity": polarity, **params})
    if not devices:
        raise FitError(f"no devices in subcircuit {subckt}")
    return devices


def size_key(device):
    return (device["model"], device["w"], device["l"], device.get("ad", 0.0),
            device.get("as", 0.0), device.get("pd", 0.0), device.get("ps", 0.0))


def group_terms(devices):
    """Map each model term to its device size and finger count, and sum the gate area on XN and XP."""
    members = {}
    capacitors = {"XN": 0.0, "XP": 0.0}
    for device in devices:
        if device["gate"] in capacitors:
            capacitors[device["gate"]] += device["w"] * device["l"] * COX_F_PER_UM2
        if device["drain"] == device["source"] == device["bulk"] == "VDD":
            if device["gate"] not in capacitors:
                raise FitError(f"{device['name']}: capacitor on {device['gate']}")
            continue
        role = (device["drain"], device["gate"], device["polarity"])
        if role not in ROLES:
            raise FitError(f"{device['name']} fits no inverter of the Schmitt trigger "
                           f"(drain {device['drain']}, gate {device['gate']})")
        supply = "VDDG" if device["polarity"] == "p" else "VSS"
        bulk = "VDD" if device["polarity"] == "p" else "VSS"
        if device["source"] != supply or device["bulk"] != bulk:
            raise FitError(f"{device['name']}: source {device['source']} and bulk "
                           f"{device['bulk']} are not {supply} and {bulk}")
        members.setdefault(role, []).append(device)

    terms = {}
    for role, names in ROLES.items():
        devices_here = members.get(role, [])
        sizes = sorted({size_key(d) for d in devices_here}, key=lambda k: (k[2], k[1]))
        if len(sizes) > len(names):
            raise FitError(f"{role}: {len(sizes)} device sizes, the model has {len(names)}")
        for term, key in zip(names, sizes):
            count = sum(1 for d in devices_here if size_key(d) == key)
            terms[term] = {"size": key, "count": count, "polarity": role[2]}
        for term in names[len(sizes):]:
            if term not in OPTIONAL_TERMS:
                raise FitError(f"no device for model term {term}")
    return terms, capacitors


def preset_terms(text):
    """The preset switch of the release logic: PADI-gated from VDDG to assist, then to XN."""
    devices = [d for d in parse_instances(text, "houpad_ready")
               if "assist" in (d["drain"], d["source"])]
    terms = {}
    for device in devices:
        ends = {device["drain"], device["source"]}
        if ends == {"VDDG", "assist"} and device["gate"] == "PADI":
            term = "pa1"
        elif ends == {"assist", "XN"} and device["gate"] == "RELEASE":
            term = "pa2"
        else:
            raise FitError(f"{device['name']} is no part of the preset switch")
        if device["polarity"] != "p" or device["bulk"] != "VDD":
            raise FitError(f"{device['name']}: the preset switch must be PMOS on VDD")
        if term in terms:
            if terms[term]["size"] != size_key(device):
                raise FitError(f"{device['name']}: the preset switch mixes sizes")
            terms[term]["count"] += 1
        else:
            terms[term] = {"size": size_key(device), "count": 1, "polarity": "p"}
    if set(terms) != {"pa1", "pa2"}:
        raise FitError("the release logic has no preset switch of two PMOS")
    return terms


def wire_capacitance(text, nets):
    """Sum the extracted capacitors on each net of a flat netlist, in farads."""
    total = {net: 0.0 for net in nets}
    lookup = {net.lower(): net for net in nets}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        value = spice_number(fields[3])
        for node in fields[1:3]:
            if node.lower() in lookup:
                total[lookup[node.lower()]] += value
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


# EKV

def softplus(x):
    return np.logaddexp(0.0, x)


def ekv_current(params, vg, vs, vd, ut):
    """Drain current of the EKV form, voltages from the bulk, mirrored for a PMOS."""
    specific, threshold, slope, sigma = params
    pinch = (vg - threshold + sigma * (vd + vs)) / slope
    forward = softplus((pinch - vs) / (2 * ut))
    reverse = softplus((pinch - vd) / (2 * ut))
    return specific * (forward ** 2 - reverse ** 2)


def fit_device(vg, vd, current, ut):
    """Fit (Is, Vt0, n, sigma) to drain currents taken with source and bulk at zero.

    The far-off end of a curve is the simulator's gmin across the drain junction, a conductance
    of about 1 pS, so it is fitted beside the channel and left out of the model. At 0 C it is
    within a decade of the off current and would otherwise bend the fitted slope.
    """
    vg = np.asarray(vg, float)
    vd = np.asarray(vd, float)
    current = np.asarray(current, float)
    if not (vg.shape == vd.shape == current.shape) or vg.size < 8:
        raise FitError("device curve is empty or ragged")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise FitError("device curve has a current that is not positive")
    target = np.log(current)

    # The first unknown is the log of the weak-inversion current at zero gate voltage, which
    # the curves fix even where the threshold is barely reached, so Is and Vt0 cannot trade
    # off against each other.
    def unpack(x):
        threshold, slope, sigma = x[1], x[2], x[3]
        return (math.exp(x[0] + threshold / (slope * ut)), threshold, slope, sigma)

    span = max(target.max() - target.min(), 1e-9)
    weight = 1.0 + WEIGHT_TOP * (target - target.min()) / span

    def residual(x):
        channel = ekv_current(unpack(x), vg, 0.0, vd, ut)
        return weight * (np.log(channel + math.exp(x[4]) * vd) - target)

    floor = math.log(current.min() / vd.max())
    ceiling = math.log(current.max() / vd.min())
    best = None
    for threshold in (0.3, 0.5, 0.7):
        start = np.array([math.log(current.min()), threshold, 1.4, 0.02, floor])
        result = least_squares(residual, start,
                               bounds=([-80, 0.0, 1.0, 0.0, -80], [0, 1.5, 3.0, 0.3, ceiling]),
                               x_scale=[1.0, 0.05, 0.1, 0.01, 1.0], max_nfev=5000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("EKV fit did not converge")
    result = best
    return unpack(result.x), residual(result.x) / weight


def fit_residual_at(params, vg, vd, current, ut, gate, drain):
    """Relative error of the fitted current at one gate and drain voltage."""
    vg = np.asarray(vg, float)
    vd = np.asarray(vd, float)
    current = np.asarray(current, float)
    pick = np.isclose(vd, drain, atol=1e-9) & np.isclose(vg, gate, atol=1e-9)
    if not np.any(pick):
        raise FitError(f"no point at gate {gate} V, drain {drain} V")
    index = np.flatnonzero(pick)[0]
    return ekv_current(params, vg[index], 0.0, vd[index], ut) / current[index] - 1.0


# Simulation

def run_ngspice(deck, folder, name):
    # the settings of signoff's own testbench runs, so the core gives the sign-off's figures
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*Error|error:", text, re.MULTILINE | re.IGNORECASE):
        raise FitError(f"ngspice failed in {log}")
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with one scale: the sweep, then each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}")
    if data.shape[1] != columns + 1 or data.shape[0] < 2:
        raise FitError(f"{path}: {data.shape[1]} columns, expected {columns + 1}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not a number")
    return data


def measure(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise FitError(f"no {name} in the simulation log")
    return float(match.group(1))


def device_line(name, drain, gate, source, bulk, size):
    model, width, length, ad, as_, pd, ps = size
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
            f"ad={ad} as={as_} pd={pd} ps={ps}")


def drain_steps(vdd):
    # A latched node sits a few mV off its rail, so the triode end is sampled finely.
    return [0.005, 0.015, vdd / 10, vdd / 4, vdd / 2, 3 * vdd / 4, vdd]


def sweep_devices(sizes, header, vdd, folder):
    """DC curves of each size, gate 0 to VDD, at drain voltages from 5 mV to VDD."""
    drains = drain_steps(vdd)
    lines = [f"* HOUPAD model fit, device curves", f".include {header}",
             f"vtop top 0 {vdd}", "vg g 0 0"]
    probes = []
    for index, (size, polarity) in enumerate(sizes):
        for k, drain in enumerate(drains):
            node = f"d{index}_{k}"
            if polarity == "n":
                lines.append(f"v{node} {node} 0 {drain}")
                lines.append(device_line(f"m{index}_{k}", node, "g", "0", "0", size))
            else:
                # the PMOS sits on the VDD rail, so its gate drive is VDD minus the sweep
                lines.append(f"v{node} top {node} {drain}")
                lines.append(device_line(f"m{index}_{k}", node, "g", "top", "top", size))
            probes.append(f"i(v{node})")
    step = vdd / 80
    lines += [".control", "set wr_singlescale", f"dc vg 0 {vdd:.6g} {step:.6g}",
              f"wrdata curves.txt {' '.join(probes)}", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "curves")
    data = read_wrdata(folder / "curves.txt", len(probes))
    sweep = data[:, 0]
    curves = []
    for index, (size, polarity) in enumerate(sizes):
        vg, vd, current = [], [], []
        for k, drain in enumerate(drains):
            column = data[:, 1 + index * len(drains) + k]
            gate = sweep if polarity == "n" else vdd - sweep
            vg.append(gate)
            vd.append(np.full_like(sweep, drain))
            current.append(np.abs(column))
        curves.append((np.concatenate(vg), np.concatenate(vd), np.concatenate(current)))
    return curves


def ramp_sources(vdd):
    up = RAMP_HOLD + RAMP_TIME
    return [f"vpad padsrc 0 pwl(0 0 {RAMP_HOLD} 0 {up} {vdd} {up + RAMP_HOLD} {vdd} "
            f"{STOP_TIME} 0)",
            "rpad padsrc PADI 10k",
            f"vrefsrc refsrc 0 {vdd / 2}",
            "rref refsrc REF 100k"]


def switching_measures(vdd):
    return ["let utp = -1", "let ltp = -1",
            f"meas tran utp find v(padi) when v(xn)={vdd / 2} fall=1",
            f"meas tran ltp find v(padi) when v(xn)={vdd / 2} rise=1",
            "echo \"utp = $&utp\"", "echo \"ltp = $&ltp\""]


def simulate_core(header, netlist, vdd, folder):
    idle = 0.9 * RAMP_HOLD
    lines = ["* HOUPAD model fit, transistor core", f".include {header}", f".include {netlist}",
             f"vdd VDD 0 {vdd}", *ramp_sources(vdd), f"ven ensrc 0 {vdd}", "ren ensrc EN 10k",
             "cop OUTP 0 10f", "con OUTN 0 10f",
             "xcore PADI REF EN OUTP OUTN VDD 0 houpad_core",
             ".option chgtol=1e-17",
             ".control", "save v(padi) v(xcore.xn) v(xcore.vddg) v(xcore.enb)",
             f"tran 100n {STOP_TIME} 0 1u",
             "let xn = v(xcore.xn)",
             *[line.replace("v(xn)", "xn") for line in switching_measures(vdd)],
             f"meas tran vddg_idle find v(xcore.vddg) at={idle}",
             f"meas tran enb_idle find v(xcore.enb) at={idle}",
             "echo \"vddg_idle = $&vddg_idle\"", "echo \"enb_idle = $&enb_idle\"",
             ".endc", ".end"]
    text = run_ngspice("\n".join(lines) + "\n", folder, "core")
    utp, ltp = measure(text, "utp"), measure(text, "ltp")
    if utp <= 0 or ltp <= 0:
        raise FitError("the transistor core did not switch both ways")
    return utp, ltp, measure(text, "vddg_idle"), measure(text, "enb_idle")


def simulate_model(params, vdd, temp, vddg_idle, enb_idle, header, osdi, folder):
    """The model's loop, fed from VDD through the schematic's header as in the core.

    The header's drop moves the switching points by several mV at ff_hot, so VDDG cannot be
    an ideal source. The rest of the core's VDDG load (driver, release logic and the forward
    biased wells) becomes one constant sink, sized so that the idle VDDG is the core's own.
    """
    assignments = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    (folder / "model_card.spice").write_text(
        f"* HOUPAD Schmitt trigger model card, generated by model/fit.py\n"
        f".model schmitt houpad_schmitt {assignments}\n")
    common = [f".include {header}", f".include {HEADER}", f"vdd VDD 0 {vdd}",
              f"venb ENB 0 {enb_idle}", "xheader ENB VDDG VDD houpad_header",
              "nschmitt PADI REF XN XP VDDG VDD 0 schmitt",
              f".model schmitt houpad_schmitt {assignments}"]

    # idle load
    lines = ["* HOUPAD model fit, Verilog-A model at idle", *common, f"vfix VDDG 0 {vddg_idle}",
             "vpadi PADI 0 0", f"vrefsrc REF 0 {vdd / 2}",
             ".control", f"pre_osdi {osdi}", "op", "let rest = i(vfix)",
             "echo \"rest = $&rest\"", ".endc", ".end"]
    rest = measure(run_ngspice("\n".join(lines) + "\n", folder, "model_idle"), "rest")
    if rest < 0:
        raise FitError(f"the header delivers less than the model draws at VDDG = {vddg_idle} V")

    lines = ["* HOUPAD model fit, Verilog-A model", *common, f"irest VDDG 0 {rest:.6g}",
             *ramp_sources(vdd),
             ".control", f"pre_osdi {osdi}", "save v(padi) v(xn) v(xp) v(vddg)",
             f"tran 100n {STOP_TIME} 0 1u", *switching_measures(vdd), ".endc", ".end"]
    text = run_ngspice("\n".join(lines) + "\n", folder, "model")
    utp, ltp = measure(text, "utp"), measure(text, "ltp")
    if utp <= 0 or ltp <= 0:
        raise FitError("the model did not switch both ways")
    return utp, ltp


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model fit: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    osdi = Path(os.environ.get("HOUPAD_MODEL_OSDI", MODEL_OSDI))
    if not osdi.is_file():
        print(f"model fit: no compiled model {osdi}, run make model", file=sys.stderr)
        return 2
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)

    try:
        terms, gate_caps = group_terms(parse_instances(SCHMITT.read_text()))
        terms.update(preset_terms(READY.read_text()))
        sizes = sorted({(t["size"], t["polarity"]) for t in terms.values()})
        curves = dict(zip(sizes, sweep_devices(sizes, header, vdd, folder)))

        params = {"is_nl": 0.0, "is_nq": 0.0}
        for term, info in terms.items():
            vg, vd, current = curves[(info["size"], info["polarity"])]
            fitted, residual = fit_device(vg, vd, current, ut)
            specific, threshold, slope, sigma = fitted
            params.update({f"is_{term}": specific * info["count"], f"vt_{term}": threshold,
                           f"n_{term}": slope, f"sigma_{term}": sigma})
            for drain, label in ((vdd / 2, "half"), (vdd, "full")):
                error = fit_residual_at(fitted, vg, vd, current, ut, vdd, drain)
                print(f"fit_{term}_{label}_pct = {100 * error:.4g}")
            print(f"fit_{term}_rms_pct = {100 * float(np.sqrt(np.mean(residual ** 2))):.4g}")

        wires = wire_capacitance(Path(netlist).read_text(), ["xn", "xp"])
        params["c_xn"] = wires["xn"] + gate_caps["XN"]
        params["c_xp"] = wires["xp"] + gate_caps["XP"]

        core_utp, core_ltp, vddg_idle, enb_idle = simulate_core(header, netlist, vdd, folder)
        model_utp, model_ltp = simulate_model(params, vdd, temp, vddg_idle, enb_idle, header,
                                              osdi, folder)
    except (FitError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1

    print(f"core_utp_mv = {1e3 * core_utp:.5g}")
    print(f"core_ltp_mv = {1e3 * core_ltp:.5g}")
    print(f"model_utp_mv = {1e3 * model_utp:.5g}")
    print(f"model_ltp_mv = {1e3 * model_ltp:.5g}")
    print(f"utp_error_mv = {1e3 * abs(model_utp - core_utp):.4g}")
    print(f"ltp_error_mv = {1e3 * abs(model_ltp - core_ltp):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
