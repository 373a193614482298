import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

from ortho_track.probe import ProbeError, run

# each common-mode loop is broken between its CMFB output and the switch that it drives
# cell, switch instance in the schematic, phases that gate the switch in a flat extraction, net, new net
BREAKS = [
    ("track_hold", "xscm", ("trk", "trk_b"), "cmm", "cmm_break"),
    ("track_hold", "xhcm", ("hld", "hld_b"), "cma", "cma_break"),
]
FIGURES = ["main_pm_deg", "aux_pm_deg"]


def main(argv):
    deck = argv[1] if len(argv) > 1 else "build/benches/tb_th_cmloop.spice"
    try:
        code, log = run(deck, BREAKS, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
    except (ProbeError, OSError, KeyError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1
    print(log)
    missing = [name for name in FIGURES if not re.search(rf"(?m)^{name}\s*=\s*\S", log)]
    if code != 0 or missing:
        print(f"cmloop: ngspice ended with {code}, no figure {', '.join(missing) or 'missing'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
