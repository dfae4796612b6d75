"""One mismatch sample: DC currents of the DAC and of the comparator's trip, then the conversion equation."""

import os
import re
import resource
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
# first try runs loose (12 s in place of 21 s for 4 us, measured on the extracted array). The CTAT's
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

# The merged extraction that signoff hands us gives each bit one device with m, and copies made
# with m share one width and length draw. So every deck here takes the schematic array, one
# device a segment, in its place. The extraction only adds capacitance, which DC never sees.
ARRAY = "dac_array"
ARRAY_SCHEMATIC = ROOT / "cells" / "dac_array.sp"
TRANSISTOR_KINDS = ("PSP103VA", "PSPNQS103VA")
PASSIVE_KINDS = ("Capacitor", "Resistor")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b\s*([^\s;$]*)", re.IGNORECASE)
INVENTORY_LINE = re.compile(r"^\s*(\w+):\s*(\d+)\s*$")


# array swap

def subcircuits(lines):
    """Top-level subcircuit definitions of a netlist as (lowercase name, first line, .ends line)."""
    found, open_blocks = [], []
    for index, line in enumerate(lines):
        if match := SUBCKT.match(line):
            open_blocks.append((match[1].lower(), index))
        elif match := ENDS.match(line):
            if not open_blocks:
                raise ValueError(f"line {index + 1}: .ends outside any subcircuit")
            name, first = open_blocks.pop()
            if match[1] and match[1].lower() != name:
                raise ValueError(f"line {index + 1}: .ends {match[1]} closes subcircuit {name}")
            if not open_blocks:
                found.append((name, first, index))
    if open_blocks:
        raise ValueError(f"subcircuit {open_blocks[-1][0]} has no .ends")
    return found


def swap_array(text, schematic):
    """The netlist text with its one dac_array definition replaced by an .include of schematic."""
    lines = text.splitlines()
    blocks = subcircuits(lines)
    arrays = [block for block in blocks if block[0] == ARRAY]
    if len(arrays) != 1:
        raise ValueError(f"the netlist holds {len(arrays)} {ARRAY} subcircuits, not one")

    # ngspice keeps a subcircuit's first definition, so a name that the schematic shares with
    # the rest of the netlist would quietly take the other one
    own = {name for name, _, _ in subcircuits(Path(schematic).read_text().splitlines())}
    if ARRAY not in own:
        raise ValueError(f"{schematic} defines no {ARRAY}")
    shared = own & {name for name, _, _ in blocks if name != ARRAY}
    if shared:
        raise ValueError(f"{schematic} and the netlist both define {', '.join(sorted(shared))}")

    _, first, last = arrays[0]
    swapped = ["* dac_array: the schematic, one device a segment, in place of the extraction", f".include {schematic}"]
    return "\n".join(lines[:first] + swapped + lines[last + 1:]) + "\n"


def unmerged_netlist(folder):
    """signoff's netlist with the schematic array swapped in, written into folder."""
    _, netlist = decks.signoff_inputs()
    path = Path(folder) / "cells_unmerged.spice"
    path.write_text(swap_array(Path(netlist).read_text(), ARRAY_SCHEMATIC))
    return path


# array device count

def read_inventory(log):
    """Device counts by kind from the output of ngspice's inventory command."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "Circuit Inventory"]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} circuit inventories in the log, not one")
    counts = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            if counts:
                break
            continue
        match = INVENTORY_LINE.match(line)
        if not match or match[1] in counts:
            raise ValueError(f"unreadable inventory line '{line.strip()}'")
        counts[match[1]] = int(match[2])
    if not counts:
        raise ValueError("the circuit inventory is empty")
    return counts


def transistors(counts):
    """Transistors in an inventory; a device kind that is neither one nor a wiring element is refused
    rather than left out of the count."""
    unknown = set(counts) - set(TRANSISTOR_KINDS) - set(PASSIVE_KINDS)
    if unknown:
        raise ValueError(f"unexpected device kinds {', '.join(sorted(unknown))}")
    total = sum(counts.get(kind, 0) for kind in TRANSISTOR_KINDS)
    if total == 0:
        raise ValueError("no transistors in the inventory")
    return total


def array_instance(circuit):
    lines = [line for line in circuit.splitlines() if re.match(rf"(?i)^x\S*\s.*\s{ARRAY}\s*$", line)]
    if len(lines) != 1:
        raise ValueError(f"the DAC deck holds {len(lines)} {ARRAY} instances, not one")
    return lines[0]


def array_devices(folder, netlist):
    """ngspice's own count of the transistors in the DAC deck's array instance, built from the same
    header and netlist as the decks. No analysis runs, so the deck quits by itself."""
    header, _ = decks.signoff_inputs()
    instance = array_instance((ROOT / "benches" / "mismatch_dac.cir").read_text())
    body = f"{instance}\n.control\ninventory\nquit 0\n.endc\n"
    log = decks.run(folder, decks.compose("phorvo mismatch array inventory", header, netlist, body), "array_inventory")
    return transistors(read_inventory(log))


def sweep_temps(sweep):
    return f"dc temp {sweep[0]:g} {sweep[-1]:g} {sweep[1] - sweep[0]:g}"


def solve(folder, name, text):
    """Run one deck; a log showing ngspice's transient fallback is refused."""
    log = decks.refuse_fallback(decks.run(folder, text, name), name)
    return log.count("Starting source stepping")


def settled(folder, name, circuit, temp_c, stop_us, starts, sources=SOURCES, netlist=None):
    """Nodesets of every node at the end of a transient from a cold supply at temp_c, and
    how many starts stalled before it; on signoff's netlist unless another is given."""
    header, given = decks.signoff_inputs()
    netlist = netlist or given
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


def dac(folder, supply, netlist):
    # Every bit off first, from the settled state, then every bit on from the off solution.
    # Newton failed the other way round, from on-state nodesets to every bit off.
    header, _ = decks.signoff_inputs()
    circuit = (ROOT / "benches" / "mismatch_dac.cir").read_text()
    nodesets, retries = settled(folder, "dac_settle", circuit, mismatch_post.DAC_SWEEP_C[0], DAC_SETTLE_US, DAC_STARTS,
                                netlist=netlist)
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


def trip(folder, temp_c, netlist):
    # One deck a temperature: a nested sweep restarts every outer step from the nodesets,
    # which are only right at the temperature they were settled at.
    header, _ = decks.signoff_inputs()
    span = mismatch_post.TRIP_SPAN_NA
    circuit = f".param trip_span_na={span}\n"
    circuit += (ROOT / "benches" / "mismatch_trip.cir").read_text()
    nodesets, retries = settled(folder, "trip_settle", circuit, temp_c, TRIP_SETTLE_US, TRIP_STARTS, netlist=netlist)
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
    netlist = unmerged_netlist(folder)
    print(f"array_devices = {array_devices(folder, netlist)}", flush=True)

    # the time goes to the log of a failed sample too
    try:
        stepped, retries = dac(folder, supply, netlist)
        for temp_c in TEMPS:
            more_stepped, more_retries = trip(folder, temp_c, netlist)
            stepped += more_stepped
            retries += more_retries
        print(f"source_stepping = {stepped}")
        print(f"settle_retries = {retries}")
        mismatch_post.main()
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}", flush=True)


if __name__ == "__main__":
    main()
