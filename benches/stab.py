"""Return ratios of the self-biased loops, each at the operating point a cold-supply start settles to."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# bits off until 8 us (the bank alone), every bit on from then to 12 us
STATES = {"bank": 8e-6, "every bit": 12e-6}


# The beta multiplier is bistable in DC and the CTAT's bipolar stalls Newton when cold, so
# each operating point starts from where a transient from a cold supply settles.
def settle_text(circuit):
    sources = {
        "VDDA vdda 0 {supply}": "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
        "VPD pd 0 {release}": "VPD pd 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)",
        "VB b 0 {bits}": "VB b 0 pwl(0 0 8u 0 8.002u {vddd})",
    }
    for old, new in sources.items():
        if old not in circuit:
            raise ValueError(f"stab.cir no longer has '{old}'")
        circuit = circuit.replace(old, new)
    return circuit + """.control
set filetype=ascii
tran 20n 12u 7.5u uic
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
let ip_ua = -{$oplot}.i(vpin) / 11 * 1e6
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

# dac_ref: Tian's method at Vprobe, in the GREF sink's drain lead
GREF = """
op
alter @v.xref.vprobe[acmag] = 1
ac dec 40 10k 1g
set vplot = $curplot
alter @v.xref.vprobe[acmag] = 0
alter @iginj[acmag] = 1
ac dec 40 10k 1g
let a = {$vplot}.i(v.xref.vprobe)
let b = {$vplot}.v(gref)
let c = i(v.xref.vprobe)
let d = v(gref)
let t = -1 / (1 - 1 / (2 * (a * d - b * c) - b - c))
let mag = abs(t)
let ph = cph(t) * 180 / pi
meas ac f_unity when mag=1 fall=1
meas ac ph_unity find ph when mag=1 fall=1
let margin = 180 + ph_unity
let unity_mhz = f_unity / 1e6
echo "gref_margin_deg = $&margin"
echo "gref_unity_mhz = $&unity_mhz"
"""

# one entry a loop: its state, its analysis and the figures it prints
LOOPS = [
    ("ptat", "bank", PTAT, ["ptat_gain_margin_db", "ptat_ip_ua"]),
    ("ctat", "bank", CTAT, ["ctat_phase_margin_deg", "ctat_gain_db", "ctat_unity_mhz"]),
    ("gref_bank", "bank", GREF, ["gref_margin_deg", "gref_unity_mhz"]),
    ("gref_full", "every bit", GREF, ["gref_margin_deg", "gref_unity_mhz"]),
]


def loop_text(circuit, nodesets, analysis, bits_on):
    values = f".param supply={{vdd}} release=0 bits={{{int(bits_on)}*vddd}}\n"
    return values + circuit + nodesets + ".control\n" + analysis + ".endc\n"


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
    gref_margins = []
    for label, state, analysis, figures in LOOPS:
        nodesets = decks.nodesets_at(names, data, STATES[state] - 0.1e-6)
        text = loop_text(circuit, nodesets, analysis, state == "every bit")
        log = decks.run(folder, decks.compose(f"phorvo {label} loop", header, netlist, text), label)
        for name, value in checked_figures(log, label, figures).items():
            if name.startswith("gref_"):
                name = name.replace("gref_", f"{label}_")
            print(f"{name} = {value:.4g}")
        if label.startswith("gref"):
            gref_margins.append(checked_figures(log, label, figures)["gref_margin_deg"])
    print(f"gref_phase_margin_deg = {min(gref_margins):.4g}")


if __name__ == "__main__":
    main()
