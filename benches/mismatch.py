"""One mismatch sample: DC currents of the DAC and of the comparator's trip, then the conversion equation."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import mismatch_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPS = mismatch_post.DECK_TEMPS_C

# The self-biased cores are bistable in DC and the VBIC bipolar stalls Newton when cold, and
# a guide set by hand at typical left some samples too far off for Newton. So each deck starts
# from where this sample settles from a cold supply at its first temperature.
SOURCES = {
    "VDDA vdda 0 {vdd}": "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
    "VPD pd 0 0": "VPD pd 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0)",
}

# The transient only guides Newton, which then solves to the usual tolerances, so the DAC's
# first try runs loose (12 s in place of 21 s for 4 us of the extracted array). The CTAT's
# bipolar can stall a transient just after release, and which start stalls is hard to
# foresee, so a stalled one is run again from the next start: options, largest step.
LOOSE = ".option reltol=1e-2 vntol=1e-4\n"
DAC_STARTS = [(LOOSE, "200n"), ("", "50n"), ("", "20n")]
TRIP_STARTS = [("", "50n"), ("", "20n")]
DAC_SETTLE_US = 4
TRIP_SETTLE_US = 4

# Some 10 C steps of the DAC sweep and the comparator's flip between two points of the trip
# sweep take Newton more than the default 50 iterations a point, and ngspice then falls back
# to source stepping, which took minutes on the DAC deck.
NEWTON = ".option method=gear gminsteps=0 itl2=200\n"
# The trip deck also shunts every node with 1 Tohm (1 pA per volt, against a trip of tens of
# nA). At -20 C one sample's first point found no Newton solution even from its settled
# nodesets, because nodes between two off devices carry only femtoamperes there.
TRIP_NEWTON = ".option method=gear gminsteps=0 itl2=400 rshunt=1e12\n"


def sweep_temps(sweep):
    return f"dc temp {sweep[0]:g} {sweep[-1]:g} {sweep[1] - sweep[0]:g}"


def solve(folder, name, text):
    """Run one deck; a log showing ngspice's transient fallback is refused."""
    log = decks.refuse_fallback(decks.run(folder, text, name), name)
    return log.count("Starting source stepping")


def settled(folder, name, circuit, temp_c, stop_us, starts, sources=SOURCES):
    """Nodesets of every node at the end of a transient from a cold supply at temp_c, and
    how many starts stalled before it."""
    header, netlist = decks.signoff_inputs()
    failures = []
    for options, largest in starts:
        text = options + decks.settle_text(circuit, sources, stop_us, stop_us - 1, step="0.1u", largest=largest)
        try:
            decks.run(folder, decks.compose(f"phorvo mismatch {name}", header, netlist, text, temp_c=temp_c), name)
        except RuntimeError as error:
            failures.append(str(error))
            continue
        names, data = decks.read_ascii_raw(folder / "settle.raw")
        return decks.nodesets_at(names, data, stop_us * 1e-6), len(failures)
    raise RuntimeError(f"{name}: every start stalled: " + "; ".join(failures))


def dac(folder, supply):
    # Every bit off first, from the settled state, then every bit on from the off solution.
    # Newton failed the other way round, from on-state nodesets to every bit off.
    header, netlist = decks.signoff_inputs()
    circuit = (ROOT / "benches" / "mismatch_dac.cir").read_text()
    nodesets, retries = settled(folder, "dac_settle", circuit, mismatch_post.DAC_SWEEP_C[0], DAC_SETTLE_US, DAC_STARTS)
    columns = " ".join(mismatch_post.DAC_ON_COLUMNS)
    control = f"""
.control
{sweep_temps(mismatch_post.DAC_SWEEP_C)}
wrdata dac_off.txt i(VOUT)
alter VB dc = {supply}
{sweep_temps(mismatch_post.DAC_ON_SWEEP_C)}
wrdata dac_on.txt {columns}
.endc
"""
    text = decks.compose("phorvo mismatch dac", header, netlist, circuit + nodesets + NEWTON + control)
    return solve(folder, "mismatch_dac", text), retries


def trip(folder, temp_c):
    # One deck a temperature: a nested sweep restarts every outer step from the nodesets,
    # which are only right at the temperature they were settled at.
    header, netlist = decks.signoff_inputs()
    span = mismatch_post.TRIP_SPAN_NA
    circuit = f".param trip_span_na={span}\n"
    circuit += (ROOT / "benches" / "mismatch_trip.cir").read_text()
    nodesets, retries = settled(folder, "trip_settle", circuit, temp_c, TRIP_SETTLE_US, TRIP_STARTS)
    control = f"""
.control
dc VX 0 {4 * span} {mismatch_post.TRIP_STEP_NA}
wrdata {mismatch_post.trip_file(temp_c)} v(cmp)
.endc
"""
    text = decks.compose(f"phorvo mismatch trip at {temp_c:g} C", header, netlist,
                         circuit + nodesets + TRIP_NEWTON + control, temp_c=temp_c)
    return solve(folder, f"mismatch_trip_{temp_c:g}", text), retries


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    stepped, retries = dac(folder, supply)
    for temp_c in TEMPS:
        more_stepped, more_retries = trip(folder, temp_c)
        stepped += more_stepped
        retries += more_retries
    print(f"source_stepping = {stepped}")
    print(f"settle_retries = {retries}")
    mismatch_post.main()


if __name__ == "__main__":
    main()
