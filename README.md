# Phorvo

Phorvo is a duty-cycled, current-mode thermal sensor IP on IHP SG13G2 for hotspots on
processors and accelerators. It gives a 9-bit code that tracks absolute temperature from -20
to 110 C, and its first code arrives within 15 us of wake-up. Every analog device is sg13_lv
(1.08 to 1.32 V).

A weak-inversion beta multiplier gives a PTAT current I_P and a V_BE loop gives a CTAT current
I_C. Their sum I_FS = 8 I_P + I_C is nearly flat in temperature and feeds the diode bank of a
PMOS current DAC, whose units run in strong inversion. A SAR search finds the code D at which the
DAC balances the numerator 11 I_P:

    D = 512 * 11 I_P / (8 I_P + I_C)

Both currents come from rppd of one width, so the sheet resistance cancels. No series switch
sits in any current branch. Every branch is switched at its mirror gate by an inverter whose
"on" rail is the diode-side gate (a switched current mirror), and power-down works the same way.

```
        VDDA (= VDDD, one supply)
   +--------+   +--------+         +----------------------------------+
PD>|  ptat  |   |  ctat  |  I_FS   | dac_array: 512-unit PMOS bank    |
   | 1:8 WI |   | VBE/R  |-------->| (GREF, DREF) and 511 units in    |
   +--------+   +--------+  DREF   | 9 binary bits, 0.15/18 um units  |
    | 8 I_P, 11 I_P, I_P     |     +----------------------------------+
    |                   +---------+      ^ GREF      | G[8:0] | D[8:0]
    |                   | dac_ref |------+    +----------------------------+
    |                   | holds   |---------->| dac_switch: SCM gate       |<- B[8:0], PD
    |                   | DREF    |   GREF    | drivers (GREF or VDDA),    |
    | 11 I_P            +---------+           | switched cascodes          |
    v                                         +----------------------------+
  [sum] <-------------------------------------------------| I_DAC
    |
 +------------+        +-------------------------------+
 | comparator |--CMP-->| seq (SystemVerilog SAR, run   |--> CODE[8:0], DONE
 | class AB,  |        | in ngspice through d_cosim    |<-- CLK 1 MHz, PD, RST_N
 | preset on  |<--CLK  | and Verilator)                |--> sleep (to the analog PD)
 | CLK high   |        +-------------------------------+
 +------------+
```

## Results

Figures of the schematic (no layout is drawn yet), from `signoff sim` or `signoff run` on
`signoff/phorvo.toml`. A figure marked "not met" stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| conversion_tt: error after the two-point fit | +-2.5 C | -1.42 C | | | met |
| temp_error: the same at every corner | +-2.5 C | -1.42 C | -1.79 C | -3.80 C | not met (ff_hot) |
| monotonic: 10 C steps where the code falls | 0 | 0 | 0 | 0 | met |
| mismatch_error: 3 sigma of 30 seeded DC samples | +-4 C | one sample did not converge | | | not measured |
| wake_time: release to the first code within 1 LSB | 15 us | 14.0 us | first code 2 LSB off | 14.0 us | not met (ss_cold) |
| wake_from_sleep (own row): after a 4 us sleep | 15 us | code 2 LSB off | 13.5 us | code 189 against 486 | not met |
| ptat_startup: to 1% of the final current | 3 us | 0.80 us | 0.50 us | 0.71 us | met |
| ctat_startup: to 1% of the final current | 3 us | 12.0 us | 12.0 us | 12.0 us | not met |
| ptat_stability: return-ratio peak below 0 dB | 6 dB | 8.9 dB | void run (10.5 dB printed) | 8.6 dB | not met (ss_cold) |
| ctat_stability: phase margin | 45 deg | 70.1 deg | void run (86.5 deg printed) | 58.8 deg | not met (ss_cold) |
| active_current | 45 uA | 28.6 uA | | | met |
| powerdown_current | 100 nA | | | 323 nA | not met |
| dac_off_leakage | 0.25 LSB | 0.036 LSB | 0.0005 LSB | 0.84 LSB | not met (ff_hot) |
| dac_settling (own row): 600 ns after the worst trials | 0.25 LSB | 0.28 LSB | 0.22 LSB | 0.04 LSB | not met (tt) |
| comparator_decision (own row): half LSB after a 64 LSB step | 250 ns | 13 ns | 220 ns | 498 ns | not met (ff_hot) |
| dac_unit_inversion (own row): unit gm/Id at 28 nA | 8 /V | 15.6 /V | 17.3 /V | 13.1 /V | not met |
| model_agreement, seq_bench, seq_reset, flow rows | | | | | not built |

All figures are schematic, from CI runs of `signoff run` on `signoff/phorvo.toml`. At ss_cold
the stab deck prints both margins, but a failed operating point on the way (the CTAT's VBIC
bipolar, cold) voids the run, so signoff takes no figure there. The stretch row (mismatch
within +-2 C) is not measured yet.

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
| `dac_array` | VDDA GREF DREF G0..G8 D0..D8 | 512-unit bank and 511 units, each two series PMOS segments of 0.15/9 um (inversion coefficient 12 to 18), a tree of subcircuits; drawn by `layout/dac_array.py` |
| `dac_switch` | VDDA VSS PD GREF DREF B0..B8 G0..G8 D0..D8 OUT | SCM gate drivers, switched cascodes and their bias (DREF is no longer used inside) |
| `dac_ref` | VDDA VSS PD GREF DREF | regulated diode of the bank: senses DREF and drives GREF through a class-AB sink against a bank-copy pull-up, with an integral path on DREF; GREF to VDDA in power-down |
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

Each bench is a plain ngspice deck in `benches/`, except `sweep` (a command that runs one deck a
temperature, four at a time, then the two-point fit in `benches/measure.py`) and `mismatch` (a
DC deck whose currents `benches/mismatch_post.py` puts through the conversion equation). Every
transient deck starts from a cold supply in power-down, because the CTAT's VBIC bipolar stalls
the operating point when cold. CPU times are from the CI run on 8 cores, summed over corners.

| bench | what it runs | corners | CPU time |
|---|---|---|---|
| `sweep` | whole converter, one conversion at each of 14 temperatures, two-point fit at 0 and 100 C | all three | about 32 min a corner, more when a deck restarts |
| `wake` | supply ramp with PD high, release, first code against the next (settled) one, a 4 us sleep and wake, and each source alone on a bank-sized load | all three | 11 min |
| `active` | whole converter, supply current over one whole conversion | tt | 2 min |
| `sleep` | top with PD high and every bit high, supply current of the analog blocks | ff_hot | 0.4 min |
| `leak` | DAC with every bit off into a held sum node, then all on for the LSB; a lone unit for gm/Id | all three | 1.3 min |
| `dac_step` | trials 256 to 384, 384 to 448, 0 to 256 with the real sources and comparator | all three | 3.6 min |
| `cmp_step` | comparator on the real sum-node load, half-LSB decisions after 64 LSB or full-scale steps of the other sign | all three | 4.7 min |
| `stab` | PTAT return ratio (Middlebrook) and CTAT return ratio (Tian) at the operating point | all three | 0.9 min |
| `mismatch` | DC bit, numerator, full-scale and comparator-trip currents at 14 temperatures, 30 seeded samples | tt | 102 min |
| `ptat_check`, `ctat_check`, `comparator_check` | each block alone on stand-in loads | on request | 1 to 2 min |

A whole CI run took 25 minutes of wall time on 8 cores; the sweep restarts a few stalled decks (three at tt in that run).

## Files

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits and the top |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, the conversion harness and the Python measurements |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `tests/` | pytest of the measurements |
| `doc/` | design review table and design notes |
