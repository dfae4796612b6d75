# Phorvo

Phorvo is a duty-cycled, current-mode thermal sensor IP on IHP SG13G2 for hotspots on
processors and accelerators. It gives a 9-bit code that tracks absolute temperature from -20
to 110 C, and its first code arrives within 15 us of wake-up. Every analog device is sg13_lv
(1.08 to 1.32 V).

A weak-inversion beta multiplier gives a PTAT current I_P and a V_BE loop gives a CTAT current
I_C. Their sum I_FS = 8 I_P + I_C is nearly flat in temperature and feeds the diode bank of a
PMOS current DAC. A SAR search finds the code D at which the DAC balances the numerator 11 I_P:

    D = 512 * 11 I_P / (8 I_P + I_C)

Both currents come from rppd of one width, so the sheet resistance cancels. No series switch
sits in any current branch. Every branch is switched at its mirror gate by an inverter whose
"on" rail is the diode-side gate (a switched current mirror), and power-down works the same way.

```
        VDDA (= VDDD, one supply)
   +--------+   +--------+         +----------------------------------+
PD>|  ptat  |   |  ctat  |  I_FS   | dac_array: 512-unit PMOS bank    |
   | 1:8 WI |   | VBE/R  |-------->| (GREF, DREF) and 511 units in    |
   +--------+   +--------+  DREF   | 9 binary bits, tree of 2 x units |
    | 8 I_P, 11 I_P, I_P           +----------------------------------+
    |                                   | G[8:0]          | D[8:0]
    | 11 I_P                       +----------------------------------+
    v                              | dac_switch: SCM gate drivers     |<- B[8:0], PD
  [sum] <--------------------------| (GREF or VDDA), switched         |
    |                    I_DAC     | cascodes, bank link              |
 +------------+                    +----------------------------------+
 | comparator |--CMP-->+-------------------------------+
 | class AB,  |        | seq (SystemVerilog SAR, run   |--> CODE[8:0], DONE
 | preset on  |<--CLK  | in ngspice through d_cosim    |<-- CLK 1 MHz, PD, RST_N
 | CLK high   |        | and Verilator)                |--> sleep (to the analog PD)
 +------------+        +-------------------------------+
```

## Results

Figures of the schematic (no layout is drawn yet), from `signoff sim` or `signoff run` on
`signoff/phorvo.toml`. A figure marked "not met" stands in `signoff/pending`.

RESULTS_TABLE

## Use

Two commands do the set-up and the work on a fresh machine with the tools below:

    make sweep     # the whole converter on transistors at typical, -20 to 110 C
    make test      # tests of the measurement code

`make sweep` installs the Python packages, builds the sequencer library with Verilator and
runs the `sweep` bench at the typical corner. CI runs `.ci/run`, which also runs
`signoff run` on every configuration in `signoff/`.

The project needs `signoff`, the sign-off tool of this flow, as well as ngspice 45 with
d_cosim, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest.
Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met the
verdict is SIGNOFF OPEN, with the open items listed in `signoff/pending`.

VDDA and VDDD must be one supply, joined at the macro. The switch and power-down inputs are
driven from the logic supply straight onto VDDA gates, so a split supply would leave their
PMOS devices partly on.

## Blocks

| cell | ports | function |
|---|---|---|
| `ptat` | VDDA VSS PD IFS IN IB | beta multiplier, NMOS 1:8 in weak inversion, rppd R_P, start-up; sinks 8 I_P (IFS), 11 I_P (IN) and I_P (IB) |
| `ctat` | VDDA VSS PD IFS | V_BE loop on npn13G2 and rppd with start-up; sinks I_C (IFS) |
| `dac_array` | VDDA GREF DREF G0..G8 D0..D8 | 512-unit bank and 511 units, PMOS 0.3/6 um, a tree of subcircuits |
| `dac_switch` | VDDA VSS PD GREF DREF B0..B8 G0..G8 D0..D8 OUT | SCM gate drivers, switched cascodes and their bias, bank link |
| `comparator` | VDDA VSS PD PRE IB IN OUT | class-AB current comparator, preset while PRE is high |
| `phorvo` (top) | VDDA VDDD VSS PD CLK B0..B8 CMP | wires the leaves; PD here is the sequencer's `sleep` |
| `seq` (rtl/) | clk rst_n pd cmp / b code done sleep | SAR sequencer |

The sequencer takes PD in through two flops and stops the search synchronously, so CODE always
holds one whole conversion. The analog blocks sleep on `sleep = pd & stopped` and wake as soon
as PD falls. After release it waits three cycles, tries one bit a cycle MSB first, loads CODE,
raises DONE and starts again while PD stays low. DONE falls on the synchronised release. The
comparator presets while CLK is high and decides while it is low, and the sequencer samples it
on the rising edge.

## Benches

BENCH_TABLE

## Files

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits and the top |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, the conversion harness and the Python measurements |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `tests/` | pytest of the measurements |
| `doc/` | design review table and design notes |
