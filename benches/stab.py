"""Return ratios of the self-biased loops, each at the operating point a cold-supply start settles to."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SETTLE_US = 10

# The beta multiplier is bistable in DC and the CTAT's bipolar stalls Newton when cold, so
# the operating point starts from where a transient from a cold supply ends.
def settle_text(circuit):
    sources = {
        "VDDA vdda 0 {supply}": "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
        "VPD pd 0 {release}": "VPD pd 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)",
    }
    for old, new in sources.items():
        if old not in circuit:
            raise ValueError(f"stab.cir no longer has '{old}'")
        circuit = circuit.replace(old, new)
    return circuit + f""".control
set filetype=ascii
tran 20n {SETTLE_US}u {SETTLE_US - 0.5}u uic
write settle.raw
.endc
"""


# PTAT: Middlebrook's voltage and current injection at Vprobe, in the gate lead of MP1. The
# loop is positive feedback, so the figure is how far the return ratio's peak stays below 0 dB.
PTAT = """
op
set oplot = $curplot
alter @v.xptat.vprobe[acmag] = 1
ac dec 20 1 1g
set vplot = $curplot
let tv = -v(xptat.vgp) / v(xptat.vgp1)
alter @v.xptat.vprobe[acmag] = 0
alter @ipinj[acmag] = 1
ac dec 20 1 1g
let ifwd = -i(v.xptat.vprobe)
let ti = -(ifwd - 1) / ifwd
let tp = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
let peak_db = vecmax(db(tp))
let margin = -peak_db
let ip_ua = -{$oplot}.i(vpfs) / 8 * 1e6
echo "ptat_gain_margin_db = $&margin"
echo "ptat_ip_ua = $&ip_ua"
"""

# CTAT: Tian's method at Vprobe_loop, between the mirror diode and its copies
CTAT = """
op
alter @v.xctat.vprobe_loop[acmag] = 1
ac dec 40 1k 1g
set vplot = $curplot
alter @v.xctat.vprobe_loop[acmag] = 0
alter @icinj[acmag] = 1
ac dec 40 1k 1g
let a = {$vplot}.i(v.xctat.vprobe_loop)
let b = {$vplot}.v(xctat.pmir)
let c = i(v.xctat.vprobe_loop)
let d = v(xctat.pmir)
let t = -1 / (1 - 1 / (2 * (a * d - b * c) - b - c))
let mag = abs(t)
let ph = cph(t) * 180 / pi
meas ac f_unity when mag=1 fall=1
meas ac ph_unity find ph when mag=1 fall=1
let margin = 180 + ph_unity
let gain_db = db(mag[0])
let unity_mhz = f_unity / 1e6
echo "ctat_phase_margin_deg = $&margin"
echo "ctat_gain_db = $&gain_db"
echo "ctat_unity_mhz = $&unity_mhz"
"""

# one entry a loop: its analysis and the figures it prints; the DAC's GREF loop
# (dac_ref, gref_phase_margin_deg) joins here with its circuit in stab.cir
LOOPS = [
    ("ptat", PTAT, ["ptat_gain_margin_db", "ptat_ip_ua"]),
    ("ctat", CTAT, ["ctat_phase_margin_deg", "ctat_gain_db", "ctat_unity_mhz"]),
]


def loop_text(circuit, nodesets, analysis):
    return ".param supply={vdd} release=0\n" + circuit + nodesets + ".control\n" + analysis + ".endc\n"


def checked_figures(log, label, names):
    """Figures of one loop's log, refused when its operating point came from ngspice's fallback."""
    if decks.FALLBACK_OP.search(log):
        raise RuntimeError(f"{label}: operating point only by ngspice's transient fallback")
    return measure.read_figures(log, names)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = decks.signoff_inputs()
    circuit = (ROOT / "benches" / "stab.cir").read_text()
    decks.run(folder, decks.compose("phorvo loops, settling", header, netlist, settle_text(circuit)), "settle")
    names, data = decks.read_ascii_raw(folder / "settle.raw")
    nodesets = decks.nodesets_at(names, data, SETTLE_US * 1e-6)
    for label, analysis, figures in LOOPS:
        text = loop_text(circuit, nodesets, analysis)
        log = decks.run(folder, decks.compose(f"phorvo {label} loop", header, netlist, text), label)
        for name, value in checked_figures(log, label, figures).items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
