"""Return ratios of the self-biased loops, each at the operating point a cold-supply start settles to."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# bits off until 8 us (the bank alone), every bit on from then to 12 us
STATES = {"bank": 8e-6, "every bit": 12e-6}


# The beta multiplier is bistable in DC and the CTAT's bipolar stalls Newton when cold, so
# each operating point starts from where a transient from a cold supply settles.
SOURCES = {
    "VDDA vdda 0 {supply}": "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
    "VPD pd 0 {release}": "VPD pd 0 pwl(0 {vddd} 0.6u {vddd} 0.602u 0)",
    "VB b 0 {bits}": "VB b 0 pwl(0 0 8u 0 8.002u {vddd})",
}


# Each loop's zero-volt probe goes into this bench's own copy of its cell
PROBES = [
    ("ptat", "Vprobe VGP1 VGP 0", [("XMP1", 1, "VGP", "VGP1")]),
    ("ctat", "Vprobe_loop pgate pmir 0",
     [(name, 1, "pgate", "pmir") for name in ("XMP1", "XMP2a", "XMP2b", "XMC2")]),
    ("dac_ref", "Vprobe gdrive GREF 0", [("XZA", 0, "GREF", "gdrive"), ("XPUB", 0, "GREF", "gdrive")]),
]


def settle_text(circuit):
    return decks.settle_text(circuit, SOURCES, 12, 7.5)


# PTAT: Middlebrook's voltage and current injection at Vprobe, in the gate lead of MP1, where
# the loop has a single path. The loop is positive feedback, so the figure is how far the
# return ratio's peak stays below 0 dB.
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
CTAT = decks.tian("xctat.vprobe_loop", "xctat.pmir", "icinj", "ctat", margin="ctat_phase_margin_deg")

# dac_ref: Tian's method at Vprobe, in the GREF sink's drain lead
GREF = decks.tian("xref.vprobe", "gref", "iginj", "gref", start="10k")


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


checked_figures = decks.checked_figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, _ = decks.signoff_inputs()
    netlist = decks.probed_netlist(folder, PROBES)
    circuit = (ROOT / "benches" / "stab.cir").read_text()
    decks.run(folder, decks.compose("phorvo loops, settling", header, netlist, settle_text(circuit)), "settle")
    names, data = decks.read_ascii_raw(folder / "settle.raw")
    gref_margins = []
    for label, state, analysis, figures in LOOPS:
        nodesets = decks.nodesets_at(names, data, STATES[state] - 0.1e-6)
        text = loop_text(circuit, nodesets, analysis, state == "every bit")
        log = decks.run(folder, decks.compose(f"phorvo {label} loop", header, netlist, text), label)
        found = checked_figures(log, label, figures)
        for name, value in found.items():
            if name.startswith("gref_"):
                name = name.replace("gref_", f"{label}_")
            print(f"{name} = {value:.4g}")
        if label.startswith("gref"):
            gref_margins.append(found["gref_margin_deg"])
    print(f"gref_phase_margin_deg = {min(gref_margins):.4g}")
    decks.print_cpu_time()


if __name__ == "__main__":
    main()
