#!/usr/bin/env python3
"""Model and dc benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cactra import fit, model, post, solver  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|Unable to open input file"
                    r"|could not find a valid modelname|simulation\(s\) aborted", re.MULTILINE)

# Integration capacitors of the plan, per side
CI1 = 8e-12
CI2 = 1e-12
DC_INPUT_V = 0.3
SEED = 1


class BenchError(Exception):
    pass


def show(name, value):
    print(f"{name} = {value:.7g}", flush=True)


def expand(path):
    """A deck's text with every $ROOT include written out in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include \$ROOT/(.*)$", line)
        if match:
            lines.extend(expand(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def simulate(folder, name, deck, extra=()):
    """Run a bench deck in a folder of its own, check its log and return the folder.

    The extra lines go in after the deck's own, ahead of its control section.
    """
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    body = expand(ROOT / "benches" / deck)
    start = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    text = [f"* {name} run of benches/{deck} at {os.environ['SIGNOFF_CORNER']}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {STDCELLS}"] + body[1:start] + list(extra) + body[start:]
    (work / "run.sp").write_text("\n".join(text) + "\n")
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    print(f"model: running {deck} in {work}", flush=True)
    with open(work / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = (work / "run.log").read_text(errors="replace")
    if status != 0 or ERRORS.search(log_text):
        raise BenchError(f"the {name} run failed (status {status}), see {work / 'run.log'}")
    return work


def wire_capacitance(subcircuit, *elements):
    """A summing node's wiring capacitance from spice/loads.spice, the sum of its elements."""
    found = {}
    inside = False
    for line in (ROOT / "spice/loads.spice").read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] in elements:
            found[words[0]] = float(words[3].rstrip("f")) * 1e-15
    missing = [element for element in elements if element not in found]
    if missing:
        raise BenchError(f"spice/loads.spice has no {', '.join(missing)} in {subcircuit}")
    return sum(found.values())


def fit_parameters(folder, ota, integrator):
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # Fit the OTAs: gain over the swing, unity-gain frequency and noise
    values = fit.assignments(ota / "run.log")
    gain1 = fit.gain_curve(ota / "gain1.txt")
    gain2 = fit.gain_curve(ota / "gain2.txt")
    show("ota1_gain_min_db", 20 * math.log10(fit.gain_over(gain1, 0.64)))
    show("ota2_gain_min_db", 20 * math.log10(fit.gain_over(gain2, 0.50)))
    show("ota1_swing_v", gain1.swing)
    show("ota2_swing_v", gain2.swing)
    noise = {}
    for stage in (1, 2):
        total, share, devices = fit.noise_split(ota / f"noise{stage}_total.txt")
        noise[stage] = (total, share)
        show(f"ota{stage}_noise_uv", total * 1e6)
        show(f"ota{stage}_flicker_share", share)
        print(f"ota{stage} input-referred noise, 94 Hz to 8 kHz, by device (uV rms):")
        for device, volts in devices[:12]:
            print(f"  {device:60s} {volts * 1e6:9.4f}")

    # Fit integrator1's charge step, offset and substrate coupling
    drifts = fit.assignments(integrator / "run.log")
    quiet = fit.figure(drifts, "drift_quiet_v", "int1 run")
    driven = fit.figure(drifts, "drift_input_v", "int1 run")
    kicked = fit.figure(drifts, "drift_substrate_v", "int1 run")
    a1 = (driven - quiet) / (20 * 0.1)
    if not 0.15 < a1 < 0.35:
        raise BenchError(f"integrator1's charge step gives a1 = {a1:.4f}, far from 1/4")
    offset = quiet / (20 * a1)
    substrate = (kicked - quiet) / (20 * a1) / 0.1

    # Read integrator2's ratios from its capacitor array
    units = fit.capacitor_units(os.environ["SIGNOFF_NETLIST"], "caps2",
                                [("cspt", "cspb"), ("cipt", "cipb"), ("cdpt", "cdpb")])
    sampling, integrating, dac = units[("cspt", "cspb")], units[("cipt", "cipb")], units[("cdpt", "cdpb")]
    if not (sampling and integrating and dac):
        raise BenchError(f"caps2 holds {units}, and every one of Cs2, Ci2 and Cd2 is needed")
    a2, a2b = sampling / integrating, dac / integrating

    p1 = wire_capacitance("int1_loads", "cqsp", "cwsp") / CI1
    p2 = wire_capacitance("int2_loads", "cwsp") / CI2
    beta1 = 1 / (1 + a1 + p1)
    beta2 = 1 / (1 + a2 + a2b + p2)
    white1, flicker1 = fit.noise_densities(*noise[1])
    white2, flicker2 = fit.noise_densities(*noise[2])
    ugf1 = fit.figure(values, "ugf1_hz", "ota run")
    ugf2 = fit.figure(values, "ugf2_hz", "ota run")
    parameters = model.Parameters(
        corner=corner, temp_c=temp_c, a1=a1, p1=p1, a2=a2, a2b=a2b, p2=p2,
        cs1_f=a1 * CI1, cs2_f=a2 * CI2, gain1=gain1, gain2=gain2,
        offset_v=offset, substrate_v_per_v=substrate,
        white1_v2_hz=white1, flicker1_v2=flicker1, enbw1_hz=fit.noise_bandwidth(ugf1, beta1),
        white2_v2_hz=white2, flicker2_v2=flicker2, enbw2_hz=fit.noise_bandwidth(ugf2, beta2))
    parameters.check()
    show("a1", a1)
    show("a2", a2)
    show("a2b", a2b)
    show("offset_uv", offset * 1e6)
    show("substrate_uv_per_100mv", substrate * 0.1 * 1e6)
    show("enbw1_mhz", parameters.enbw1_hz / 1e6)
    (folder / "parameters.json").write_text(parameters.to_json())
    return parameters


def transistor_run(folder, chop=False):
    """The whole modulator at +0.3 V on transistors, and its decimated word."""
    corner = os.environ["SIGNOFF_CORNER"]
    lines = solver.deck_lines(corner)
    print(f"dc: solver lines at {corner}: {' '.join(lines) or 'none'}", flush=True)
    transistors = simulate(folder, "dc", "dc.sp", lines + [f".param chop={int(chop)}"])
    transistor_v = post.dc(transistors)
    values = fit.assignments(transistors / "run.log")
    show("power_mw", fit.figure(values, "power_mw", "dc run"))
    show("cpu_transistor_s", fit.figure(values, "cpu_s", "dc run"))
    for name, value in solver.counts(transistors / "rusage.txt").items():
        show(f"transistor_{name}", value)
    return transistor_v


def agreement(parameters, transistor_v):
    """The model's word beside the transistors' at +0.3 V."""
    model_v = model.decimated_dc(parameters, DC_INPUT_V)
    show("transistor_dc_v", transistor_v)
    show("model_dc_v", model_v)
    show("agreement_pct_fs", 100 * abs(model_v - transistor_v) / model.VREF)


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    if arguments not in ([], ["--dc"], ["--dc-chop"]):
        raise BenchError(f"usage: benches/model.py [--dc | --dc-chop], not {' '.join(arguments)}")

    # Run the chopped modulator alone, since no model figure is set beside it
    if arguments == ["--dc-chop"]:
        transistor_run(folder, chop=True)
    else:
        # Fit the model at this corner
        # signoff counts one core for each bench run, so the runs go one at a time.
        ota = simulate(folder, "ota", "model_ota.sp")
        integrator = simulate(folder, "int1", "model_int1.sp")
        parameters = fit_parameters(folder, ota, integrator)

        # Run the modulator on transistors, or the model's spectrum
        if arguments == ["--dc"]:
            agreement(parameters, transistor_run(folder))
        else:
            # Take the residual offset of chopping from integrator1 at this corner
            # The offset deck's figure assumes a1 = 1/4, so it is rescaled to the fit.
            chopped = simulate(folder, "int1_chop", "offset_chop.sp")
            offset_mv = fit.figure(fit.assignments(chopped / "run.log"), "offset_mv", "int1_chop run")
            residual = offset_mv * 1e-3 * model.A1 / parameters.a1
            show("residual_uv", residual * 1e6)

            print("model: the noise of the clocked circuit is an estimate from .noise of each OTA, "
                  "kT/C of both phases and the closed-loop noise bandwidth", flush=True)
            show("sqnr_ideal_db", model.sndr_db(model.Parameters.ideal(), noise=False))
            show("sndr_no_flicker_db", model.sndr_db(parameters, seed=SEED, flicker=False, substrate_vpp=0.1))
            show("sndr_db", model.sndr_db(parameters, seed=SEED, substrate_vpp=0.1))
            show("sndr_chop_db", model.sndr_db(parameters, seed=SEED, substrate_vpp=0.1, residual_v=residual))

    # Count the bench's own CPU time and that of its ngspice runs
    used = os.times()
    show("cpu_s", used.user + used.system + used.children_user + used.children_system)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (KeyError, OSError, ValueError, BenchError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
