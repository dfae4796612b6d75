# Phorvo thermal sensor IP: datasheet

Phorvo is a duty-cycled thermal sensor for hotspots on processors and accelerators, built on
IHP SG13G2 with sg13_lv devices only. It converts the die temperature from -20 to 110 C into a
9-bit code within 15 us of wake-up and sleeps between samples at under 100 nA. It works in
currents: a PTAT current I_P and a CTAT current I_C are summed into a full scale that is nearly
flat in temperature, and a SAR search over a 512-unit PMOS current DAC finds the code

    D = 512 * 11 I_P / (8 I_P + I_C)

Both currents are set by rppd resistors of one width, so the sheet resistance cancels in the
ratio. Every branch is switched at its mirror gate (a switched current mirror) and no series
switch sits in a ratio branch, so the mirrors stay symmetric and recover quickly from sleep.

## Block diagram

```
          VDDA                                   VDDD
           |                                      |
  +--------+--------+   I_FS = 8 I_P + I_C   +----+-----------------------+
  | ptat    ctat    |----------------------->| dac_array (drawn)          |
  | I_P     I_C     |         DREF           | 512-unit bank, 511 units   |
  +--------+--------+<-----+                 +----+-----------------------+
           | 11 I_P        |  dac_ref (GREF, DREF)     | I_DAC   ^ G[8:0]
           v               +---------------------------+---------+
         [sum] <---------------------------------------+ dac_switch <- B[8:0]
           |
     +------------+  CMP  +----------------------+ --> CODE[8:0], DONE
     | comparator |------>| seq (SAR, 1 MHz)     | <-- CLK, PD, RST_N
     +------------+       +----------------------+ --> sleep (analog power-down)
```

| block | function |
|---|---|
| ptat | weak-inversion beta multiplier, NMOS 1:8, rppd, start-up; sinks 8 I_P from DREF, 11 I_P from the sum node and a bias copy for the comparator |
| ctat | V_BE loop on npn13G2 and rppd, start-up; sinks I_C from DREF |
| dac_array | 512-unit PMOS bank and 511 units in nine binary bits, each unit two 0.15/11 um segments in strong inversion, common centroid with a dummy ring |
| dac_ref | regulated diode of the bank: a follower holds DREF at the bits' drain level and a class-AB stage drives GREF with the charge each switched bit takes |
| dac_switch | switched-current-mirror gate drivers (GREF or VDDA) and per-bit cascodes into the sum node |
| comparator | class-AB current comparator holding the sum node, preset while CLK is high |
| seq | SAR sequencer in SystemVerilog, PD synchroniser, CODE and DONE registers |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply |
| VDDD | supply | equal to VDDA | sequencer and the comparator's clock buffers |
| VSS | supply | 0 V | ground |
| CLK | input | VDDD CMOS | 1 MHz conversion clock, 50% duty |
| RST_N | input | VDDD CMOS, active low | asynchronous reset of the sequencer, released through two flops |
| PD | input | VDDD CMOS, active high | power-down; the analog blocks sleep once the search has stopped |
| CODE[8:0] | output | VDDD CMOS | last complete conversion, held through sleep |
| DONE | output | VDDD CMOS | high once CODE holds a result of the present wake |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDDA = VDDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -20 | | 110 | C |
| CLK frequency | | 1 | | MHz |
| process corners simulated | ss, cold | tt | ff, hot | |

## Timing

PD enters the sequencer through two flops. While PD is high the search stops at the next
synchronised edge and the analog blocks sleep, and CODE keeps the last complete result. After PD
falls, DONE drops on the first synchronised cycle, the sequencer waits three cycles for the
sources and GREF to settle, tries one bit a cycle from the MSB, loads CODE and raises DONE. The
comparator presets while CLK is high and decides while it is low, and the sequencer samples it
on the rising edge. Conversions then repeat back to back, nine cycles each, while PD stays low.

```
CLK    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_
PD     ‾‾|____________________________________________
sync       s1  s2  w1  w2  w3  b8  b7 ... b1  b0
DONE   ‾‾‾‾‾‾‾‾|______________________________|‾‾‾‾‾‾   (high by cycle 14 after release)
CODE   ==old===================================X=new==
```

| parameter | value | condition |
|---|---|---|
| PD release to DONE | at most 14 CLK cycles | 2 synchroniser, 3 wait and 9 trial cycles |
| PD release to the first code within 1 LSB of the settled code | WAKE_TT | wake bench, tt |
| conversion time | 9 CLK cycles | back to back while PD is low |
| shortest PD pulse | none | any pulse from 0.2 us up gives a clean restart (sequencer bench) |

The wake plot shows PD, DONE and the two sources, each alone on its own supply branch, from
a cold supply through the first conversion and the sleeps of one clock and 4 us. Made by
`doc/plots.py` from the `wake` run named in its title.

![Wake-up](wake.png)

## Transfer and calibration

The code is a ratio of currents, so it is close to a straight line in temperature with a slope
of about one code per degree. The integrator reads the code at two known temperatures, 0 and
100 C, and converts every later code by the line through them:

    T = 100 C * (D - D_0) / (D_100 - D_0)

All accuracy figures below are after this two-point fit, taken for each corner or sample on its
own. The plot shows the code and the error after the fit at the three corners, made by
`doc/plots.py` from the `sweep` runs named in its title.

![Code and error](code_error.png)

## Figures

Marks: extracted means the DAC array is simulated from its extracted layout and every other
block from its schematic, which is how every transistor bench of the project runs; model means
the real-number model in Icarus; routed means the sequencer's routed layout in OpenROAD. The
runs are named under the table. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and
ff_hot (1.32 V, 110 C).

FIGURES_TABLE

## Power

| state | current | condition | run |
|---|---|---|---|
| converting, analog and comparator | ACTIVE | tt, 1.2 V, 27 C | ACTIVE_RUN |
| converting, sequencer (VDDD) | 1.97 uA | typical Liberty, CMP toggling every other cycle | routed, `flow` at bdd6819 |
| power-down, analog blocks | PD_FF | ff_hot | PD_RUN |

## Area

| block | area (um2) | how |
|---|---|---|
| dac_array | 28,013 | drawn (115.89 x 241.72 um) |
| seq | 7,265 | routed core (cell area 3,034) |
| ptat | 4,000 | estimated, four times its device and resistor area |
| ctat | 4,900 | estimated, the same, with its 18 x 18 um MIM capacitor |
| dac_ref | 2,900 | estimated, four times its device area |
| dac_switch | 1,400 | estimated, the same |
| comparator | 400 | estimated, the same |
| whole IP | about 49,000 | sum, before top-level wiring |

The array layout, drawn by `layout/dac_array.py`:

![DAC array](dac_array_layout.png)

## Mismatch

Thirty fixed-seed samples at tt give the spread below, each after its own two-point fit. Made
by `doc/plots.py` from the `mismatch` run named in its title.

![Mismatch spread](mismatch.png)

## Limits of this data

Noise is not simulated: ngspice has no periodic noise analysis and its devices are silent in a
transient. Rows that are not met are listed with their cause in the project's pending list and
in the table above.
