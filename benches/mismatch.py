"""One mismatch sample: DC currents of the DAC and of the comparator's trip, then the conversion equation."""

import os
import re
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
# The mismatch DAC decks settle on signoff's merged netlist, where the 20 ns start stalled in
# none of 30 samples, bits off at -20 C or bits on at 110 C, and took no longer than the others.
DAC_COLD_STARTS = [("", "20n"), ("", "50n"), (LOOSE, "200n")]
DAC_SETTLE_US = 4
TRIP_SETTLE_US = 4

# Every bit on gets a deck of its own. From the bits-off nodesets, half of the samples found no
# Newton point at the first bits-on point (110 C); source stepping then took 20 to 130 s on the
# schematic array and fell back to a transient in one sample. A bits-on settle of 4 us is no
# better, because DREF and the switch's VCP still drift then (1.04 V against 0.68 V for DREF in
# one sample), but from 12 us Newton converges at once.
BITS_ON = {"VB b 0 0": "VB b 0 pwl(0 0 0.5u {vdd})"}
DAC_ON_SETTLE_US = 12

# Some 10 C steps of the DAC sweep and the comparator's flip between two points of the trip
# sweep take Newton more than the default 50 iterations a point, and ngspice then falls back
# to source stepping, which took minutes on the DAC deck.
NEWTON = ".option method=gear gminsteps=0 itl2=200\n"
# The trip deck also shunts every node with 1 Tohm (1 pA per volt, against a trip of tens of
# nA). At -20 C one sample's first point found no Newton solution even from its settled
# nodesets, because nodes between two off devices carry only femtoamperes there.
TRIP_NEWTON = ".option method=gear gminsteps=0 itl2=400 rshunt=1e12\n"

# A trip deck that falls back to a transient, or stops when that fails too, runs again with gmin
# stepping (dynamic, then the devices' own gmin) ahead of source stepping, and then once more
# from its own settle at its temperature. Each ends in Newton on the circuit as drawn.
# Sample 29's falling sweep at -20 C needs it at +10 nA, one step past its trip, where the first
# gain stage has to swing from high to low: Newton and source stepping both failed there, and
# true gmin stepping found the rising sweep's solution at the same current. It is not the first
# try because it took two to three times as long on the points that source stepping solves.
# With a regulated M2 cascode in the PTAT (since taken out), sample 8's first point at -20 C
# found no Newton point from the -10 C deck's first point with either option, nor from its own
# settle without gmin stepping.
TRIP_GMIN = TRIP_NEWTON.replace("gminsteps=0", "gminsteps=1")
GMIN_DONE = re.compile(r"(dynamic|true|spice3) gmin stepping completed", re.IGNORECASE)
SOURCE_START = "Starting source stepping"

# A homotopy starts from zero, where the PTAT core has a second, dead solution. Its PMOS gate
# must hold one running level over the whole trip sweep.
CORE_GATE = "v(xptat.vgp)"
SUPPLY_NODE = "v(vdda)"
CORE_SPREAD_V = 0.01
CORE_BELOW_SUPPLY_V = 0.2

# The merged extraction that signoff hands us gives each bit one device with m, and copies made
# with m share one width and length draw. So every DC deck here takes the schematic array, one
# device a segment, in its place. The extraction only adds capacitance, which DC never sees.
# The DAC's settling transients only guide Newton, so they run on the merged netlist, whose node
# names (the inner rails S0 to S8 and SB among them) are those of the schematic array. Its one
# node more, Magic's untied_substrate behind wiring capacitors, gets a nodeset that ngspice
# ignores with a warning.
ARRAY = "dac_array"
ARRAY_SCHEMATIC = ROOT / "cells" / "dac_array.sp"
ARRAY_INSTANCE = "xarray"


# the DAC deck lists its devices before it sweeps, between these two lines of its log
LISTING_START = "device listing start"
LISTING_END = "device listing end"
LISTING = f"""echo {LISTING_START}
set altshow
show all : w
echo {LISTING_END}
"""
DEVICE_LINE = re.compile(r"^([a-z]\S*):$")
MODEL_LINE = re.compile(r"^\s+model\s+=\s+(\S+)$")
PARAMETER_LINE = re.compile(r"^\s+\w+\s+\S+$")
TRANSISTOR_CARD = re.compile(r"(^|:)sg13g2_(lv|hv)_[np]mos_psp(_rf)?$")
WIRING_KINDS = ("c", "r")

# each trip deck writes its sweep for the next deck's nodesets
TRIP_RAW = "trip_sweep.raw"


# array swap

def swap_array(text, schematic):
    """The netlist text with its one dac_array definition replaced by an .include of schematic."""
    lines = text.splitlines()
    blocks = decks.subcircuits(lines)
    arrays = [block for block in blocks if block[0] == ARRAY]
    if len(arrays) != 1:
        raise ValueError(f"the netlist holds {len(arrays)} {ARRAY} subcircuits, not one")

    # ngspice keeps a subcircuit's first definition, so a name that the schematic shares with
    # the rest of the netlist would quietly take the other one
    own = {name for name, _, _ in decks.subcircuits(Path(schematic).read_text().splitlines())}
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

def read_devices(log):
    """Each device of ngspice's listing in the log (show with altshow) with its model."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == LISTING_START]
    ends = [index for index, line in enumerate(lines) if line.strip() == LISTING_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"{len(starts)} device listing starts and {len(ends)} ends in the log, not one each")
    devices, name = {}, None
    for line in lines[starts[0] + 1:ends[0]]:
        if not line.strip():
            continue
        if match := DEVICE_LINE.match(line):
            name = match[1]
            if name in devices:
                raise ValueError(f"device {name} listed twice")
            devices[name] = None
        elif (match := MODEL_LINE.match(line)) and name and devices[name] is None:
            devices[name] = match[1]
        elif not (PARAMETER_LINE.match(line) and name and devices[name]):
            raise ValueError(f"unreadable device listing line '{line.strip()}'")
    if not devices or None in devices.values():
        raise ValueError("the device listing is empty or a device has no model")
    return devices


def array_transistors(devices, instance=ARRAY_INSTANCE):
    """Transistors inside the array instance. A device there that is neither one nor a wiring
    element is refused rather than left out of the count."""
    count = 0
    for name, model in devices.items():
        if not name.lower().startswith(f"{name[0]}.{instance}."):
            continue
        if TRANSISTOR_CARD.search(model.lower()):
            count += 1
        elif name[0].lower() not in WIRING_KINDS:
            raise ValueError(f"unexpected device {name} ({model}) in the array")
    if count == 0:
        raise ValueError(f"no transistors in {instance}")
    return count


def sweep_temps(sweep):
    return f"dc temp {sweep[0]:g} {sweep[-1]:g} {sweep[1] - sweep[0]:g}"


def homotopies(log, label):
    """Points that took gmin stepping and points that took source stepping in one log. A log from
    ngspice's transient fallback is refused."""
    log = decks.refuse_fallback(log, label)
    return len(GMIN_DONE.findall(log)), log.count(SOURCE_START)


def core_running(path, sweep):
    """Refuse a trip sweep in which the PTAT core leaves its running state at any point."""
    names, data = decks.read_ascii_raw(path)
    names = [name.lower() for name in names]
    if len(data) != len(sweep) or CORE_GATE not in names or SUPPLY_NODE not in names:
        raise ValueError(f"{path}: not the trip sweep expected")
    gate = [row[names.index(CORE_GATE)] for row in data]
    supply = [row[names.index(SUPPLY_NODE)] for row in data]
    if max(gate) - min(gate) > CORE_SPREAD_V or any(v > s - CORE_BELOW_SUPPLY_V for v, s in zip(gate, supply)):
        raise ValueError(f"{path}: the PTAT core is not running at every point")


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


def swept(folder, name, text, printed=None):
    """Run one DC deck of the DAC, whose device listing comes before its sweeps; returns how
    often it went to source stepping and the array's transistors. The first deck prints that
    count, even when its sweep loses Newton, and a later one must list the same."""
    try:
        log = decks.run(folder, text, name)
    except RuntimeError:
        log = (Path(folder) / f"{name}.log").read_text()
        if printed is None and LISTING_END in log:
            print(f"array_devices = {array_transistors(read_devices(log))}", flush=True)
        raise
    count = array_transistors(read_devices(log))
    if printed is None:
        print(f"array_devices = {count}", flush=True)
    elif count != printed:
        raise ValueError(f"{name}: {count} array transistors against {printed} in the first deck")
    return decks.refuse_fallback(log, name).count(SOURCE_START), count


def dac(folder, supply, netlist):
    # Every bit off, swept up from its state settled at -20 C; Newton lost one sample's bits-off
    # solution below 0 C coming down. Every bit on, swept down from its own state settled at 110 C.
    header, _ = decks.signoff_inputs()
    circuit = (ROOT / "benches" / "mismatch_dac.cir").read_text()

    nodesets, retries = settled(folder, "dac_settle", circuit, mismatch_post.DAC_SWEEP_C[0], DAC_SETTLE_US,
                                DAC_COLD_STARTS)
    control = f"""
.control
{LISTING}{sweep_temps(mismatch_post.DAC_SWEEP_C)}
wrdata dac_off.txt i(VOUT)
.endc
"""
    text = decks.compose("phorvo mismatch dac, bits off", header, netlist, circuit + nodesets + NEWTON + control)
    stepped, count = swept(folder, "mismatch_dac_off", text)

    nodesets, more = settled(folder, "dac_settle_on", circuit, mismatch_post.DAC_ON_SWEEP_C[0], DAC_ON_SETTLE_US,
                             DAC_COLD_STARTS, sources=SOURCES | BITS_ON)
    control = f"""
.control
{LISTING}alter VB dc = {supply}
{sweep_temps(mismatch_post.DAC_ON_SWEEP_C)}
wrdata dac_on.txt {" ".join(mismatch_post.DAC_ON_COLUMNS)}
.endc
"""
    text = decks.compose("phorvo mismatch dac, bits on", header, netlist, circuit + nodesets + NEWTON + control)
    more_stepped, _ = swept(folder, "mismatch_dac_on", text, printed=count)
    return stepped + more_stepped, retries + more


def trip_circuit():
    span = mismatch_post.TRIP_SPAN_NA
    return f".param trip_span_na={span}\n" + (ROOT / "benches" / "mismatch_trip.cir").read_text()


def trip(folder, temp_c, netlist, nodesets):
    # One deck a temperature: a nested sweep restarts every outer step from the nodesets,
    # which are only right at the temperature they were settled at.
    header, _ = decks.signoff_inputs()
    span = mismatch_post.TRIP_SPAN_NA
    (Path(folder) / TRIP_RAW).unlink(missing_ok=True)
    control = f"""
.control
dc VX 0 {4 * span} {mismatch_post.TRIP_STEP_NA}
wrdata {mismatch_post.trip_file(temp_c)} v(cmp)
set filetype=ascii
write {TRIP_RAW}
.endc
"""
    circuit = trip_circuit()
    name = f"mismatch_trip_{temp_c:g}"
    starts = [(nodesets, TRIP_NEWTON, name), (nodesets, TRIP_GMIN, f"{name}_gmin"),
              (None, TRIP_GMIN, f"{name}_settled")]
    failures = []
    for rerun, (start, options, label) in enumerate(starts):
        try:
            if start is None:
                start, _ = settled(folder, f"trip_settle_{temp_c:g}", circuit, temp_c, TRIP_SETTLE_US,
                                   TRIP_STARTS, netlist=netlist)
            text = decks.compose(f"phorvo mismatch trip at {temp_c:g} C", header, netlist,
                                 circuit + start + options + control, temp_c=temp_c)
            log = decks.run(folder, text, label)
        except RuntimeError as error:
            failures.append(str(error))
            continue
        if not decks.FALLBACK_OP.search(log):
            return homotopies(log, label) + (rerun,)
        failures.append(f"{label}: operating point only by ngspice's transient fallback")
    raise RuntimeError("; ".join(failures))


def trips(folder, netlist):
    """The trip decks from hot to cold; returns how many points went to gmin stepping and to source
    stepping, how many reruns the decks took, and how many settling starts stalled. Only the first deck starts from a settled
    transient. Each later one starts from the first point of the deck before, an operating point
    at the same input current 10 C warmer, which saves 13 settles (13 CPU-s a sample)."""
    nodesets, retries = settled(folder, "trip_settle", trip_circuit(), TEMPS[0], TRIP_SETTLE_US, TRIP_STARTS,
                                netlist=netlist)
    x, _ = mismatch_post.trip_sweep()
    gmin = stepped = reruns = 0
    for temp_c in TEMPS:
        more_gmin, more_stepped, rerun = trip(folder, temp_c, netlist, nodesets)
        gmin += more_gmin
        stepped += more_stepped
        reruns += rerun
        core_running(Path(folder) / TRIP_RAW, x)
        nodesets = decks.sweep_nodesets(Path(folder) / TRIP_RAW, x)
    return gmin, stepped, reruns, retries


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist = unmerged_netlist(folder)

    # the time goes to the log of a failed sample too
    try:
        stepped, retries = dac(folder, supply, netlist)
        gmin, more_stepped, reruns, more_retries = trips(folder, netlist)
        print(f"trip_reruns = {reruns}")
        print(f"gmin_stepping = {gmin}")
        print(f"source_stepping = {stepped + more_stepped}")
        print(f"settle_retries = {retries + more_retries}")
        mismatch_post.main()
    finally:
        decks.print_cpu_time()


if __name__ == "__main__":
    main()
