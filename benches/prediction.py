import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps"), str(ROOT / "sizing")]

import track_hold as sizing  # noqa: E402
from ortho_track.probe import ProbeError, bench_body  # noqa: E402

DECK_FIGURES = ["residual_zero_mv", "residual_full_mv", "residual_step_mv", "stored_voc_mv", "stored_voc_zero_mv",
                "injected_mv", "difference_uv", "settle_zero_uv", "settle_full_uv", "settle_step_uv",
                "settle_difference_uv", "attenuation_ppm"]
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]


class PredictionError(ValueError):
    pass


# logs

def read_figures(path, names):
    """The named 'name = number' lines of an ngspice log, each printed once and finite."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no log")
    text = path.read_text(errors="replace")
    figures, missing = {}, []
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=(.*)$", text)
        if not values:
            missing.append(name)
            continue
        if len(values) > 1:
            raise PredictionError(f"{path}: {name} is printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise PredictionError(f"{path}: {name} = '{values[0].strip()}' is not a number") from None
        if not math.isfinite(figures[name]):
            raise PredictionError(f"{path}: {name} is {values[0].strip()}")
    if missing:
        raise PredictionError(f"{path}: no value for {', '.join(missing)}")
    return figures


# figures

def predicted_figures(sizes):
    """The sizing script's figures of one corner, in the units of their names."""
    figures = {
        "g_oc": sizes["g_oc"],
        "gm1_us": 1e6 * sizes["gm1"], "gm2_us": 1e6 * sizes["gm2"],
        "gm3_us": 1e6 * sizes["gm3"], "gm3_chord_us": 1e6 * sizes["gm3_chord"],
        "rdeg_model_ohm": sizes["rdeg_model"],
        "a_aux": sizes["a_aux"], "t_aux": sizes["t_aux"],
        "hold_voc_mv": 1e3 * sizes["voc_simulated"],
        "predicted_voc_plain_mv": 1e3 * sizes["voc_plain"],
        "predicted_injected_plain_mv": 1e3 * sizes["injected_plain"],
    }
    if sizes["body"]:
        figures.update({"gmb_over_gm_m1": sizes["eta1"], "gm1_body_us": 1e6 * sizes["gm1_body"],
                        "gm2_body_us": 1e6 * sizes["gm2_body"]})
    figures.update({
        "predicted_voc_mv": 1e3 * sizes["voc_predicted"],
        "predicted_attenuation_ppm": 1e6 * sizes["attenuation"],
        "predicted_injected_mv": 1e3 * sizes["injected"],
    })
    return figures


def ratio(predicted, simulated, what):
    if not math.isfinite(predicted) or not math.isfinite(simulated) or simulated == 0:
        raise PredictionError(f"{what}: {predicted!r} over {simulated!r} gives no ratio")
    return predicted / simulated


def ratios(predicted, simulated):
    """Predicted over simulated, signs kept, so a stored offset of the wrong sign reads negative."""
    stored = simulated["stored_voc_mv"] - simulated["stored_voc_zero_mv"]
    return {
        "stored_voc_difference_mv": stored,
        "voc_ratio": ratio(predicted["predicted_voc_mv"], stored, "voc_ratio"),
        "voc_plain_ratio": ratio(predicted["predicted_voc_plain_mv"], stored, "voc_plain_ratio"),
        "hold_voc_ratio": ratio(predicted["predicted_voc_mv"], predicted["hold_voc_mv"], "hold_voc_ratio"),
        "attenuation_ratio": ratio(predicted["predicted_attenuation_ppm"], simulated["attenuation_ppm"],
                                   "attenuation_ratio"),
        "injected_ratio": ratio(predicted["predicted_injected_mv"], simulated["injected_mv"], "injected_ratio"),
    }


# runs

def simulate_op(folder, header, netlist):
    work = sizing.fresh(folder / "op")
    shutil.copy(sizing.OP_DECK, work / sizing.OP_DECK.name)
    (work / "run.inc").write_text(f'.include "{header}"\n.include "{netlist}"\n')
    return sizing.run_ngspice(work, sizing.OP_DECK.name)


def simulate_deck(deck, folder, header, netlist):
    work = sizing.fresh(folder / "prediction")
    body = bench_body(Path(deck).read_text(), Path(header).read_text())
    (work / "prediction.sp").write_text(
        f'* prediction bench {Path(deck).name}\n.include "{header}"\n.include "{netlist}"\n{body}\n.end\n')
    return sizing.run_ngspice(work, "prediction.sp")


def run(deck, folder, header, netlist, figures):
    """Both runs of one corner. The figures fill in as they come, so a failure still shows what was read."""
    op_log = simulate_op(folder, header, netlist)
    sizes = sizing.size_corner(sizing.read_points(op_log), sizing.drawn_values(), str(op_log), body=True)
    predicted = predicted_figures(sizes)
    figures.update(predicted)

    deck_log = simulate_deck(deck, folder, header, netlist)
    simulated = read_figures(deck_log, DECK_FIGURES)
    figures.update(simulated)
    figures.update(ratios(predicted, simulated))
    return figures


def main(argv):
    deck = argv[1] if len(argv) > 1 else "build/benches/tb_th_prediction.spice"
    figures = {}
    try:
        unset = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if unset:
            raise PredictionError(f"{', '.join(unset)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        run(deck, folder, header, netlist, figures)
    except (PredictionError, sizing.SizingError, ProbeError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.10g}")
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
