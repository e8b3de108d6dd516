"""Write doc/model_records.rst from model bench runs at each corner.

The tables are generated: SNDR of the fitted model at each corner with and
without flicker, the dc bench's +0.3 V reading of the transistors and of the
model, and SNDR against input level at tt and ss_hot, each from the
parameters.json that the model bench wrote in its run folder.

    python3 doc/model_records.py "the model runs of <date> on <commit>" build/records/model
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cactra import fit, model  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SWEPT = ["tt", "ss_hot"]
LEVELS = list(range(-90, 1, 3))
SEED = 1

# Sweep with the substrate square wave on, as the model bench takes sndr_db
SUBSTRATE_VPP = 0.1
TARGET = Path("doc/model_records.rst")


def bench_figures(folder, bench):
    """The figures that a bench printed in its command log, and its run folder."""
    logs = list(folder.glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: one {bench} bench log is expected, {len(logs)} found")
    return fit.assignments(logs[0]), logs[0].parent


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    name, runs = arguments[0], Path(arguments[1])

    # Read every corner first, so that a missing one writes nothing
    rows, parameters = [], {}
    for corner in CORNERS:
        figures, folder = bench_figures(runs / corner, "model")
        dc, _ = bench_figures(runs / corner, "dc")
        parameters[corner] = model.Parameters.load(folder / "parameters.json")
        rows.append((corner, figures["sndr_db"], figures["sndr_no_flicker_db"],
                     dc["transistor_dc_v"], dc["model_dc_v"], dc["agreement_pct_fs"]))
        print(f"model_records: read {corner}")

    # Sweep the input level
    sweeps = {}
    for corner in SWEPT:
        print(f"model_records: sweeping the input level at {corner}")
        sweeps[corner] = [model.sndr_db(parameters[corner], level, SEED, substrate_vpp=SUBSTRATE_VPP)
                          for level in LEVELS]
    ideal = [model.sndr_db(model.Parameters.ideal(), level, noise=False) for level in LEVELS]

    lines = [
        "Model records",
        "=============",
        "",
        f"The tables below are written by doc/model_records.py from {name}. Each",
        "corner's parameters were fitted by the model bench at that corner, the",
        "+0.3 V columns come from the dc bench, which fits its own at that corner, and",
        "every SNDR is taken with a -6 dBFS 1 kHz sine unless a level is given,",
        f"with noise seed {SEED} and the {SUBSTRATE_VPP * 1000:.0f} mV substrate square wave on, as",
        "the model bench takes it. The noise is an estimate from .noise of each OTA",
        "and kT/C, because ngspice has no periodic noise analysis.",
        "",
        "SNDR at each corner",
        "-------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - SNDR (dB)",
        "     - Without flicker (dB)",
        "     - Transistors at +0.3 V (V)",
        "     - Model at +0.3 V (V)",
        "     - Agreement (% of full scale)",
    ]
    for corner, sndr, no_flicker, transistors, modelled, agreement in rows:
        lines += [f"   * - {corner}", f"     - {sndr:.2f}", f"     - {no_flicker:.2f}",
                  f"     - {transistors:.5f}", f"     - {modelled:.5f}", f"     - {agreement:.4f}"]
    lines += [
        "",
        "SNDR against input level",
        "------------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Level (dBFS)",
    ] + [f"     - {corner} (dB)" for corner in SWEPT] + ["     - Ideal loop (dB)"]
    for index, level in enumerate(LEVELS):
        lines.append(f"   * - {level}")
        lines += [f"     - {sweeps[corner][index]:.2f}" for corner in SWEPT]
        lines.append(f"     - {ideal[index]:.2f}")
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"model_records: wrote {TARGET}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (KeyError, OSError, ValueError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        sys.exit(1)
