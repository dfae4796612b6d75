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
sits in any ratio branch (dac_ref opens its follower's bias sink in power-down). Every branch is switched at its mirror gate by an inverter whose
"on" rail is the diode-side gate (a switched current mirror), and power-down works the same way.

```
        VDDA (= VDDD, one supply)
   +--------+   +--------+         +----------------------------------+
PD>|  ptat  |   |  ctat  |  I_FS   | dac_array: 512-unit PMOS bank    |
   | 1:8 WI |   | VBE/R  |-------->| (GREF, DREF) and 511 units in    |
   +--------+   +--------+  DREF   | 9 binary bits, 0.15/22 um units  |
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

Every figure below comes from the clean-clone CI run of commit 0daa464 (`.ci/run` with an empty
HOME on an 8-core machine: 18 minutes of wall time, 111.5 CPU-minutes). That run ended SIGNOFF
PASS for `dac_array.toml` and SIGNOFF OPEN for `phorvo.toml`, where dac_settling at tt, on the
pending list, was the only item that failed. The commits after 0daa464 change only documents
(this README, the review table, the design notes and the pending list).

The transistor figures simulate the DAC array from its extracted layout, merged (each bit's
parallel devices as one device with m, see [The drawn array](#the-drawn-array)), and every
other block from its schematic; they are marked "extracted array". `mismatch` swaps the
schematic array back in, one instance a segment, so its figure is marked schematic. The
sequencer rows are model (Icarus) or routed layout (F). A figure marked "not met" stands in
`signoff/pending` with its cause.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| conversion_tt: error after the two-point fit, first and repeated codes | +-2.5 C | +1.19 C | | | extracted array | met |
| temp_error: the same at every corner | +-2.5 C | +1.19 C | -0.95 C | -1.41 C | extracted array | met |
| monotonic: 10 C steps where the code falls | 0 | 0 | 0 | 0 | extracted array | met |
| mismatch_error: mean +- 3 sigma of 30 seeded DC samples | +-4 C | -3.46 to +2.75 C | | | schematic | met |
| wake_time: release to the first code within 1 LSB of the third code and of every code between | 15 us | 13.80 us | 13.80 us | 13.80 us | extracted array | met |
| wake_from_sleep (own row): worst of sleeps of 1, 4 and 50 us | 15 us | 13.30 us | 13.30 us | 13.30 us | extracted array | met |
| wake_time_high_supply (own row): wake_time at ss, -20 C and 1.32 V | 15 us | | 13.80 us | | extracted array | met |
| ptat_startup: to 1% of the final current, worst of four starts | 3 us | 0.60 us | 0.72 us | 0.50 us | extracted array | met |
| ctat_startup: the same | 3 us | 1.15 us | 1.28 us | 1.76 us | extracted array | met |
| ptat_stability: return-ratio peak below 0 dB | 6 dB | 10.61 dB | 11.61 dB | 10.55 dB | extracted array | met |
| ctat_stability: phase margin | 45 deg | 66.0 deg | 80.9 deg | 55.4 deg | extracted array | met |
| gref_stability: least of bank alone and every unit on | 45 deg | 53.0 deg | 53.5 deg | 51.6 deg | extracted array | met |
| comparator_loop_stability (own row) | 45 deg | 51.6 deg | 74.9 deg | 71.4 deg | extracted array | met |
| active_current | 45 uA | 35.48 uA | | | extracted array | met |
| powerdown_current | 100 nA | | | 83.4 nA | extracted array | met |
| dac_off_leakage | 0.25 LSB | 0.0023 LSB | 0.0005 LSB | 0.071 LSB | extracted array | met |
| dac_settling (own row): 600 ns after the worst trials, 464 after a rejected 480 among them | 0.25 LSB | 0.286 LSB | 0.131 LSB | 0.072 LSB | extracted array | not met (tt) |
| comparator_decision (own row): half LSB after a 64 LSB step | 250 ns | 12.3 ns | 11.1 ns | 8.2 ns | extracted array | met |
| dac_unit_inversion (own row): inversion coefficient of the unit | at least 10 | 15.8 | 18.4 | 10.5 | schematic (one unit) | met |
| array_off_leakage (`dac_array.toml`, drawn array alone) | 0.25 LSB | 0.0009 LSB | 0.0001 LSB | 0.210 LSB | extracted array, unmerged | met |
| array_bit_ratio (own row, `dac_array.toml`): worst bit against 2^k bank units | +-0.1% | -1.9e-7% | | | extracted array, unmerged | met |
| model_agreement: model code minus transistor code, 14 temperatures | +-1 LSB | -1 LSB | | | model against extracted array | met |
| seq_bench: failed checks of the sequencer's bench | 0 | 0 | | | model | met |
| seq_reset: outputs unknown during and after reset | 0 | 0 | | | model | met |
| flow_route: detailed-routing violations of the sequencer | 0 | 0 | | | routed layout (F) | met |
| flow_setup: worst setup slack, slow and fast Liberty, 5% derate | 0 ns | 248.35 ns | | | routed layout (F) | met |
| flow_hold: worst hold slack, the same | 0 ns | 0.124 ns | | | routed layout (F) | met |

The two-point fit holds at the supply at which it is made. The code moves with the supply
(380, 377 and 375 at typical and 27 C on 1.08, 1.2 and 1.32 V, `doc/crossings.md`), and a fit
made at one end of the supply range fails +-2.5 C at the other.

Every planted fault was caught in that run: `dac_switch_bit8_off_rail` by dac_off_leakage at
ff_hot (5.99 LSB), `dac_switch_bit7_on_b6` by model_agreement (-116 LSB), `seq_done_early` by seq_bench, and in the drawn array `dac_array_bit7_on_bit6` by
LVS and `dac_array_bit7_on_bit8` by array_bit_ratio (-0.78% on bit 7), which LVS passes.

Each sweep deck converts twice after its release. The first codes run 331 to 462 at tt, 323
to 459 at ss_cold and 329 to 459 at ff_hot, and the repeated codes differ from them in 2, 4 and
0 of the 14 decks, by 1 LSB each; the fit on either set meets the row, and no deck was
restarted. `wake` takes the third code after the cold release as the settled one, and the first
code was within 1 LSB of it at every corner and at ss, 1.32 V. dac_settling misses at tt only:
the 256 to 384 trial reads -0.02 LSB at 500 ns, then dips to -0.29 LSB at 600 ns and is back
to -0.02 LSB at 800 ns, with GREF within 0.07 mV of its final level from 400 ns on. The dip starts
when the comparator's preset ends, and the numerator current moves with it (design notes). Mismatch: all 30 samples give a figure, mean
-0.36 C and sigma 1.03 C (-1.62 to +1.32 C), and one sample's trip deck reran with gmin stepping. The crossings, the model's supply terms
and the datasheet are listed in `signoff/pending`.

At ss_cold with every bit off, the comparator's input loop has a gain of -7.4 dB, because the
NMOS follower can't source the whole numerator there. A loop
below 0 dB at every frequency can't ring, and `cmp_loop` counts that state as 180 deg. The
stretch row (mismatch within +-2 C) is printed with the mismatch row and gates nothing.

### The drawn array

The drawn array is 115.89 x 241.72 um (28,013 um2): 1024 units and a ring of 276 dummies on a
grid of 10 x 130 places, each bit placed symmetric about the centre and the bank on a
checkerboard. Every unit is two 0.15/11 um segments, and the node between them is joined across
all units of one bit (S0 to S8, SB for the bank), each on a Metal2 rail of its own. Five inner
rails run over each segment next to the contact gap at 0.5 um pitch, so that the gate and drain
rails keep their 0.8 um pitch. Magic's netlist holds 2600 devices (552 of them dummy segments
with every terminal on VDDA) and 498 capacitors, 8.58 pF of wiring in all.

With one inner node a bit, a bit's upper segments are parallel devices, and so are its lower
ones. `layout/merge.py` (`make merged`) merges them into one device with m = count and the mean
junction area and perimeter of its members, drops the dummies and keeps every capacitor: 22
devices. It prints each net's area and perimeter sums beside Magic's and refuses a netlist it
can't read or whose sums differ. `signoff/phorvo.toml` names the result as the array's
`extracted` netlist, while `signoff/dac_array.toml` judges the array on Magic's own netlist.
`make equivalence` compared the two once on the final array (`doc/array_equivalence.md`): the
same sweep codes at tt at -20, 50 and 110 C, dac_step at ss_cold within 0.0003 LSB and the same
GREF margins, at about a seventh of the CPU time.

![DAC array layout](doc/dac_array_layout.png)

Figures marked (F) come from the sequencer's place-and-route run described under
[Sequencer layout](#sequencer-layout). They are judged once, in the tt column, on the slow and
fast Liberty corners of the standard cells.

## Use

The project needs `signoff`, the sign-off tool of this flow. Only a run whose last line reads
SIGNOFF PASS is signed off; while any row stands in `signoff/pending` the verdict is SIGNOFF
OPEN. Besides it, the project uses ngspice 45 with d_cosim, Verilator, Icarus Verilog 13,
KLayout with its Python module, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (OpenROAD and Yosys on the
path), and Python 3 with numpy and pytest.

| command | what it does |
|---|---|
| `make test` | pytest of the measurement code, the model fit, the array merge and the layout script |
| `make layout` | draws the DAC array into `build/layout/dac_array.gds` |
| `make merged` | Magic's netlist of the drawn array, and its merged form `build/layout/dac_array.merged.spice` |
| `make sweep` | the whole converter on transistors at typical, -20 to 110 C |
| `make seq-bench` | the sequencer's self-checking bench in Icarus |
| `make model` | the real-number model against the transistors at typical |
| `make records` | long runs of the model into `doc/records.md` |
| `make equivalence` | Magic's netlist of the array against the merged one, into `doc/array_equivalence.md` |
| `make crossings` | block benches and `sweep` at the crossings of the specification's ranges, and the code's supply sensitivity against the model's, into `doc/crossings.md` |
| `make flow` | the sequencer through the stock ORFS flow, into `build/flow` |
| `make signoff` | `signoff run` on the whole IP |

Each target installs the Python packages and builds what it needs (the sequencer library with
Verilator, the array and its merged netlist). CI runs `.ci/run`, which builds everything from
a clean tree, runs `make test`, and then `signoff run` on every configuration in `signoff/`:
`phorvo.toml` (kind models, the whole IP) and `dac_array.toml` (kind analog, the drawn array
alone with DRC, LVS and its two rows).

VDDA and VDDD must be one supply, joined at the macro. The switch and power-down inputs are
driven from the logic supply straight onto VDDA gates, so a split supply would leave their
PMOS devices partly on.

## Blocks

| cell | ports | function |
|---|---|---|
| `ptat` | VDDA VSS PD IFS IN IB | beta multiplier, NMOS 1:8 in weak inversion, rppd R_P, start-up; sinks 8 I_P (IFS), 11 I_P (IN) and I_P (IB) |
| `ctat` | VDDA VSS PD IFS | V_BE loop on npn13G2 and rppd with start-up, PMOS mirror with self-biased cascodes; sinks I_C (IFS) |
| `dac_array` | VDDA GREF DREF G0..G8 D0..D8 | 512-unit bank and 511 units, each two series PMOS segments of 0.15/11 um (inversion coefficient 10.5 to 18), a tree of subcircuits; drawn by `layout/dac_array.py` |
| `dac_switch` | VDDA VSS PD GREF DREF B0..B8 G0..G8 D0..D8 OUT | SCM gate drivers, switched cascodes and their bias (DREF is no longer used inside) |
| `dac_ref` | VDDA VSS PD GREF DREF | regulated diode of the bank: a flipped follower holds DREF at the bits' drain level and drives a supply device through a level shift, whose shortfall copy sets a class-AB sink on GREF against a bank-copy pull-up; GREF to VDDA and DREF to VSS in power-down |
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

Each bench is a plain ngspice deck in `benches/` or a Python command that writes and runs its own
decks through `benches/decks.py`. Transient decks start from a cold supply in power-down,
because the CTAT's VBIC bipolar stalls the operating point when cold. The AC benches (`stab`,
`cmp_loop`) first let a transient from a cold supply settle and then set every node from its
last point as a `.nodeset`, so that each operating point converges by Newton; a log showing
ngspice's transient fallback is refused. Every bench prints its own CPU time as `cpu_s`
(a deck through `benches/cpu_time.py`, a command from its process's usage), and CI prints
them by bench (`benches/cpu_table.py`). The CPU times below are from the CI run of 0daa464, in
which the benches took 110 CPU-minutes of the run's 111.5 on 8 cores, 18 minutes of wall time.

| bench | what it runs | corners | CPU time in CI |
|---|---|---|---|
| `sweep` | whole converter, one deck at each of 14 temperatures, four at a time, each converting twice after its release; two-point fit at 0 and 100 C on the first codes and on the repeated ones, and err_c is the worse of the two (`benches/measure.py`); prints how many repeated codes differ from the first and how many decks it had to restart | all three | 2351 CPU-s (about 56 a deck) |
| `wake` | supply ramp from zero with reset held and PD high, steps of at most 20 ns, release and three conversions, the third code taken as the settled one and the first code within 1 LSB of it and of every code after it timed, then sleeps of one clock, 4 us and 50 us and a code after each; each source alone on its own supply branch and a bank-sized load, after the release and each wake | all three, and ss_cold at 1.32 V | 1199 CPU-s |
| `active` | whole converter, supply current over one whole conversion | tt | 51 CPU-s |
| `sleep` | every block on its own supply branch with PD high, every bit high and CLK running | ff_hot | 8 CPU-s |
| `leak` | DAC with every bit off into a held sum node at 0.4 V, then every bit on for the LSB | all three | 29 CPU-s |
| `unit` | lone DAC unit, DC sweep of V_SG with its drain 0.4 V below VDDA, gm/Id at 27 nA and 27 pA | all three | 1 CPU-s |
| `dac_step` | trials 256 to 384, 384 to 448, 0 to 256 and 464 after a rejected 480 (bit 5 off as bit 4 turns on) with the real sources and comparator, read at 500 and 600 ns, with DREF's lowest level and the numerator in each trial | all three | 106 CPU-s |
| `cmp_step` | comparator on the real sum-node load, half-LSB decisions after 64 LSB or full-scale steps of the other sign | all three | 99 CPU-s |
| `stab` | PTAT (Middlebrook), CTAT (Tian) and dac_ref (Tian, bank alone and every unit on) return ratios on the real DAC | all three | 39 CPU-s |
| `cmp_loop` | comparator input loop (Tian at the gain stage's gate), every bit off, code 384 and every bit on, in the top | all three | 57 CPU-s |
| `mismatch` | a sample is a DC deck with every bit off (the off leakage) and one with every bit on (each bit's current, the numerator, full scale), each on the schematic array at 27 temperatures from its own settle on the merged netlist, then 14 comparator-trip decks from hot to cold; then the conversion equation (`benches/mismatch_post.py`); prints the array devices it simulated (2048) | tt, 30 samples | 1737 CPU-s (45 to 94 a sample) |
| `model` | the model's block runs and fit (below), the model's codes in Icarus, and 14 conversion decks seven at a time, with `chgtol=1e-13` | tt | 406 CPU-s |
| `seq` | the sequencer in Icarus around the real-number model (`tb/seq_tb.sv`): conversions at six temperatures, PD in every wait and trial cycle, PD pulses of 0.2, 0.5 and 1.5 us, PD within 1 ns of the loading edge, reset in every state, and `sleep` high from power-up in reset and through every reset | none | about 1 CPU-s |
| `flow` | the sequencer through the stock ORFS flow to a routed layout, then slack at the slow and fast Liberty corners, area and current (`benches/flow.py`) | once, no corner | 112 CPU-s |
| `array_leak` (`signoff/dac_array.toml`) | the drawn array alone, Magic's netlist: bit gates at GREF, then at VDDA, drains at 0.4 V | all three | 27 CPU-s |
| `array_ratio` (`signoff/dac_array.toml`) | the drawn array alone, Magic's netlist: bank diode-connected at the full-scale current, each bit's current against 2^k bank units with its drain at DREF's level | tt | 11 CPU-s |
| planted faults | `model` again with `dac_switch_bit7_on_b6` (332), `leak` with `dac_switch_bit8_off_rail` (25), `array_ratio` with `dac_array_bit7_on_bit8` (10), `seq` with `seq_done_early` (1) | as their rows | 368 CPU-s |
| total of the bench runs | | | 6602 CPU-s (110 CPU-minutes) |

Three benches have no row and are not run by `signoff run`: `ptat_check`, `ctat_check` and
`comparator_check` (each block alone on its real next stage: DC figures over temperature,
restart after sleeps of 1, 4 and 50 us, power-down), which `make crossings` runs, and
`model_blocks` (the model's block runs and fit alone), which `make records` runs.

The `seq` bench drives `rtl/seq.sv` and `rtl/phorvo_analog.sv` in Icarus with the temperature
as a real. A second copy of the model, always awake, gives the reference SAR result at each
temperature, and the bench predicts B, CODE, DONE and sleep edge by edge from PD as the first
synchroniser flop takes it. The temperature is changed only while the sequencer sleeps or is in
reset, so every value CODE takes must be the reference result of the present temperature. The
outputs are sampled just before and after every rising edge, after every falling edge and
whenever PD moves. The bench prints a line for each failed check and one for each unknown
sample, then `failures` and `unknown_outputs` (X or Z samples from the first reset on). `sleep`
is high whenever reset is asserted, from power-up before the first clock edge on, so that the
analog blocks never wake on a half-up supply; the bench checks it there and after every reset.
`benches/seq.py` compiles and runs it in the run folder and fails when iverilog or vvp fails,
when the bench stops at its cycle limit, or when a count is missing. The planted fault
`tests/faults/seq_done_early.patch` raises DONE one cycle before CODE is loaded, and a
`signoff sim` run of a patched copy gave 295 failed checks.

`make crossings` runs the block benches at the crossings of the specification's ranges, `sweep`
at fast 1.08 V, slow 1.32 V and both passives' corners, and conversions at typical, 27 C on
1.08, 1.2 and 1.32 V against the model fitted at 1.2 V, and records them in `doc/crossings.md`.

## Sequencer layout

The sequencer (`seq`, N_W = 3) is synthesised, placed and routed by the stock
OpenROAD-flow-scripts (ORFS) flow on ihp-sg13g2 from the configuration in `flow/`. `make flow`
runs it in `build/flow`, and the `flow` bench runs the same in its own folder. ORFS's default
Yosys front end reads `rtl/seq.sv` as it is, with its enum type and sized casts.

| setting | value |
|---|---|
| clock | CLK, 1000 ns (1 MHz) |
| CMP | input delay of 750 ns (preset while CLK is high, decided within 250 ns of the falling edge), earliest arrival 0 ns |
| PD, RST_N | false paths, because each is synchronised by two flops |
| outputs | 200 ns output delay, 10 fF load |
| corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, setup and hold repair to 0.1 ns of margin |
| floorplan | 35% core utilisation, square core, the platform's 17.5 um margin for its power ring |
| pins | top and bottom edges only (Metal2) |
| clock tree | clusters of at most 8 sinks (the Liberty's fanout limit), a buffer every 100 um |
| routing | Metal2 to Metal5, tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global layer adjustment 0.3 |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

After the flow, `benches/flow.py` loads the final layout in OpenROAD with its extracted
parasitics, one Liberty corner at a time, and applies a 5% derate (0.95 early, 1.05 late). The
current is the total power from `report_power` at the typical Liberty corner (1.2 V, 25 C)
divided by 1.2 V. For the activity we take CMP as toggling once in two cycles and PD and RST_N
as held, and OpenSTA carries that through the registers and the logic. The router's count is
its last iteration's, checked against its DRC report.

The figures come from the `flow` bench of the CI run of 0daa464.

| timing, 5% derate | slow | fast |
|---|---|---|
| worst setup slack (CMP to `trial`) | 248.35 ns | 249.33 ns |
| worst hold slack (`rst_meta` to `rst_sync_n`) | 0.292 ns | 0.123 ns |

| figure | value |
|---|---|
| detailed-routing violations | 0 |
| cells (no fill) | 206: 31 flops, 128 logic, 10 in the clock tree, 37 buffers from repair |
| cell area | 3061 um2 |
| core area | 7637 um2 (87.4 x 87.4 um) |
| die area | 15,246 um2 (123.5 x 123.5 um) |
| VDDD current at 1 MHz, typical Liberty | 1.95 uA |
| run time in the CI run | 112 CPU-s |

The setup slack is large because the one long path starts at CMP, 750 ns into the cycle, and
reaches the trial register in 1.6 ns at the slow corner, through a hold delay cell, the input
buffer and four gates. The least hold slack is on the reset synchroniser's second flop. Most of
the die is the margin for the power ring, so the core alone is the figure to compare with the
analog blocks.

The plot below is drawn by `flow/plot.py` (`$PYTHON_EXE flow/plot.py`) from the final GDS of
the CI run of 8a65fa9 (`--gds` names its file), whose flow figures equal those above.

![Routed sequencer](doc/seq_layout.png)

## Model

`rtl/phorvo_analog.sv` is a real-number model of the analog side for Icarus (`iverilog -g2012`).
It holds the design's equations with fitted coefficients, and every current settles at once.

| port | type | function |
|---|---|---|
| `temp_c` | real in | die temperature in C |
| `vdd` | real in | supply in V |
| `pd` | in | power-down: every current is zero and `cmp` low |
| `b[8:0]` | in | DAC bits |
| `cmp` | out | high when the DAC current and the off units' leakage exceed the numerator and the comparator's trip |

With dT = T - 27 C and dV = VDD - 1.2 V, the model computes

    I_P   = a T_K (1 + s_P dT + c_P dT^2) (1 + v_P dV)
    I_C   = I_C0 (1 + s_C dT + c_C dT^2) (1 + v_C dV)
    unit  = g_bank(T) (8 I_P + I_C) / 512,   bit k = g_k (1 + s_bit dT) 2^k unit
    numerator = r_num(T) I_P
    leakage   = I_L0 exp(dT / T_L) (511 - units on) / 511
    trip      = t0 + t1 dT + t2 dT^2

where g_bank and r_num are quadratics in dT about 1 and 11. The defaults are the ideal design
(I_P of 2.865 nA/K, I_C falling linearly from 6.06 uA at 27 C, exact ratios, no leakage or
trip), so a testbench can take it with no parameters. `rtl/phorvo_model.sv` wires it to the
sequencer, with the sequencer's `sleep` on the model's `pd`, as on the chip.

The `model` bench makes the parameters at its corner. It runs the mismatch bench's comparator
trip deck at each of the 14 temperatures, and reads the trip current and the sum node's level
at the trip. It then runs the mismatch bench's DAC deck at 1.08, 1.2 and 1.32 V, with the DAC
output and the numerator held at that level (a quadratic in temperature through a B source on
`temper`). The comparator holds the sum node at 0.519 V at -20 C and 0.632 V at 110 C (tt), and
the DAC deck's own 0.5 V left the model 2 LSB below the transistors. `benches/model_fit.py` fits
the coefficients, the model runs in Icarus with a generated `defparam` file
(`benches/model_codes.sv`, the first code after each release), and 14 conversion decks give the
transistors' codes. A block run that fails stops the bench.

At tt the model agrees within 1 LSB (CI run of 0daa464, model against the transistors with the
array extracted and merged). The model's code is one below the transistors' at 70 and 110 C and
equal elsewhere (331 to 462). The 14 conversion decks of this bench run with `chgtol=1e-13`,
which left every first code of the sweeps at the three corners unchanged (design notes); three
of them were restarted from their second start in that run.

The planted fault `tests/faults/dac_switch_bit7_on_b6.patch` puts bit 7's input inverter on B6.
The DC runs tie every bit input together and can't see it, so the model keeps its codes, while
the converter gives 447 from -20 to 90 C. It is a `[[fault]]` of model_agreement, and in the CI
run of 0daa464 the `model` bench printed -116 LSB with it (332 CPU-s).

`make records` runs `model_blocks` at tt and then the model through long runs at 1 MHz
(`benches/model_records.sv`): temperature ramps of 1 and 10 C/ms across -20 to 110 C, supply
steps across 1.08 to 1.32 V at -20, 27 and 110 C, and a duty-cycled run with sleeps of 1 to 500
cycles during a 10 C/ms ramp. `doc/records.md` holds the result. Note that the model's code
moves by 2 LSB between 1.2 V and either end of the supply at a fixed temperature, the opposite
way to the transistors, whose code at 27 C reads 380, 377 and 375 on 1.08, 1.2 and 1.32 V
(`doc/crossings.md`). The model's supply terms stand in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `cells/` | leaf subcircuits and the top |
| `rtl/` | the sequencer, its d_cosim wrapper and the real-number model |
| `tb/` | the sequencer's self-checking Icarus bench |
| `benches/` | ngspice decks, the conversion harness and the Python measurements |
| `layout/` | the array's klayout.db script, its merge script and its plot |
| `flow/` | the sequencer's ORFS configuration, SDC, tracks, report script and layout plot |
| `signoff/` | the configurations, the copies of the locked limits, the pending list |
| `tests/` | pytest of the measurements, the merge and the layout script; `tests/cases/` their inputs, `tests/faults/` planted faults |
| `doc/` | design review table, design notes, records of the crossings, the model and the array merge, plots |
