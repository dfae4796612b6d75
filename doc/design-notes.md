# Design notes

Failures met while designing, with their cause and fix.

## DAC

**Slow tail after a bit turns on.** With a single-unit cascode bias (a long PMOS diode at
28 nA) the 256 to 384 trial was still 1.1 LSB low at 600 ns and 0.65 LSB low at 1 us (tt,
schematic, block bench with ideal current sinks). GREF itself had recovered within 300 ns. The
cascode gates of the bit that turned on took their charge from the weak bias node VCP, whose
time constant was about 1 us, and the units' V_SD followed it. The cascodes were cut to
L = 0.13 um (a quarter of the gate charge), the bias branch was raised to eight units' current,
and a 800 um2 PMOS reservoir was put on VCP. The same trial then settled to 0.03 LSB (tt),
0.06 LSB (ss_cold) and 0.02 LSB (ff_hot) at 600 ns.
