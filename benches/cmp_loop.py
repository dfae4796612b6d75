"""Comparator input loop: return ratio (Tian) at the gain stage's gate lead, in three states of the sum node."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# every bit off (the NMOS follower sources the whole numerator), code 384 (near balance, both
# followers near their standing current) and every bit on (the PMOS follower sinks the excess)
STATES = [("code0", 0, 0, 8e-6), ("code384", 1, 0, 12e-6), ("code511", 1, 1, 16e-6)]

# The self-biased cores are bistable in DC, and Newton alone can fall to ngspice's transient
# fallback, so each state's operating point starts from where a transient from a cold supply
# settles: every node is set to its level there.
SOURCES = {
    "VDDA vdda 0 {supply}": "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
    "VDDD vddd 0 {supply}": "VDDD vddd 0 pwl(0 0 0.5u {vddd})",
    "VPD pd 0 {release}": "VPD pd 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)",
    "VBH bh 0 {bits_high}": "VBH bh 0 pwl(0 0 8u 0 8.002u {vddd})",
    "VBL bl 0 {bits_low}": "VBL bl 0 pwl(0 0 12u 0 12.002u {vddd})",
}
# the probe sits in the gain stage's gate lead, the input loop's one path, in this bench's own copy
PROBES = [("comparator", "Vprobe IN INA 0", [("XMamp", 1, "IN", "INA")])]
LOOP = decks.tian("xtop.xcmp.vprobe", "xtop.xcmp.ina", "icinj", "loop", points=20, stop="10g")


def settle_text(circuit):
    return decks.settle_text(circuit, SOURCES, 16, 7.5, step="0.1u")


def loop_text(circuit, nodesets, high, low):
    values = f".param supply={{vdd}} release=0 bits_high={{{high}*vddd}} bits_low={{{low}*vddd}}\n"
    return values + circuit + nodesets + ".control\n" + LOOP + ".endc\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, _ = decks.signoff_inputs()
    netlist = decks.probed_netlist(folder, PROBES)
    circuit = (ROOT / "benches" / "cmp_loop.cir").read_text()
    decks.run(folder, decks.compose("phorvo comparator loop, settling", header, netlist, settle_text(circuit)), "settle")
    names, data = decks.read_ascii_raw(folder / "settle.raw")
    margins = []
    for label, high, low, until in STATES:
        text = loop_text(circuit, decks.nodesets_at(names, data, until - 0.1e-6), high, low)
        log = decks.run(folder, decks.compose(f"phorvo comparator loop, {label}", header, netlist, text), label)
        figures = decks.checked_figures(log, label, ["loop_margin_deg", "loop_gain_db", "loop_unity_mhz"])
        for name, value in figures.items():
            kind, unit = name.split("_")[1:]
            print(f"{kind}_{label}_{unit} = {value:.4g}")
        margins.append(figures["loop_margin_deg"])
    print(f"phase_margin_deg = {min(margins):.4g}")
    decks.print_cpu_time()


if __name__ == "__main__":
    main()
