"""One mismatch sample: DC currents of the DAC and of the comparator's trip, then the conversion equation."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import mismatch_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The self-biased cores are bistable in DC and the VBIC bipolar stalls when cold, so the
# first start guides the operating point to the running state. A start that ngspice only
# solves by its transient fallback is not taken, because that can leave a core unsettled.
PTAT_GUIDE = ".nodeset v(xptat.gn)=0.29 v(xptat.vgp)=0.67 v(xptat.vgp1)=0.67 v(xptat.vcn)=0.69 v(xptat.gnr)=0.30 v(xptat.s)=1.18 v(xptat.vcp)=0.6\n"
CTAT_GUIDE = ".nodeset v(xctat.base)=0.68 v(xctat.coll)=0.58 v(xctat.pgate)=0.66 v(xctat.pmir)=0.66 v(xctat.comp)=0.68 v(xctat.outgate)=0.58\n"
DECKS = {"mismatch_dac": PTAT_GUIDE + CTAT_GUIDE, "mismatch_trip": PTAT_GUIDE}
STARTS = [
    ("guided", lambda guide: guide),
    ("guided, small gmin", lambda guide: guide + ".option gmin=1e-14\n"),
    ("unguided", lambda guide: ""),
]


def solve(name, body, folder):
    header, netlist = decks.signoff_inputs()
    failures = []
    for start, guided in STARTS:
        text = decks.compose(f"phorvo mismatch {name}", header, netlist, guided(DECKS[name]) + body)
        try:
            log = decks.run(folder, text, name)
        except RuntimeError as error:
            failures.append(f"{start}: {error}")
            continue
        if decks.FALLBACK_OP.search(log):
            failures.append(f"{start}: operating point only by the transient fallback")
            continue
        return start
    raise RuntimeError(f"{name}: every start failed: " + "; ".join(failures))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in DECKS:
        start = solve(name, (ROOT / "benches" / f"{name}.cir").read_text(), folder)
        print(f"{name}_start = {[label for label, _ in STARTS].index(start)}")
    mismatch_post.main()


if __name__ == "__main__":
    main()
