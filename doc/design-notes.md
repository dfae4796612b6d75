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

**Narrow-width copies.** A bias copy of 16 units drawn as one 2.4 um device carried 20% less
than 16 units, because the 0.15 um unit sits in the kit's narrow-width range. Copies of the
unit are now drawn one 0.15 um finger a unit (ng=16), which matched within 0.1%.

**Current drawn from DREF is a ratio error.** A first dac_ref with a flipped follower at DREF
left the bank 0.39 uA (2.8%) above I_FS, because its weak-inversion L = 0.5 um NMOS copies
differed by DIBL at 0.27 and 0.86 V. DREF now carries only gate loads in dac_ref, so at DC the
bank matches the sinks exactly.

**Helper latch in dac_ref.** A DREF helper PMOS whose gate pull-up came from a GREF copy latched
at start-up. GREF at VDDA turned the pull-up off, the helper fed the sinks itself, and the DAC
gave no current (1338 LSB off at ss_cold). The helper was removed.

**Bank out of saturation at ff_hot.** With a 4/0.5 um sense device DREF sat at 1.095 V at
ff_hot, so the bank had 0.225 V of V_SD and carried 18% less a unit than the bits. A 1/2 um
device lowered DREF to about 0.96 V, but the bits still carry 4% more a unit than the bank
there, because DREF follows the sense device's threshold and not the units' drain level.

**Integral payback tail, open.** dac_ref integrates the bank-to-sink difference on 12 pF behind
20 kohm. After each bit step its class-AB sink pulls GREF a few mV below its final level, and
GREF then recovers with about 240 ns while the integral capacitor is paid back the charge the
bank lacked. The 256 to 384 trial stays 17 to 19 LSB off at 600 ns at every corner with 64 deg
of margin (dac_step, schematic). Every variant of this topology traded settling against margin:
30 kohm and 4 pF settled to 0.2 LSB with ideal sinks but kept only 26 deg with the bank alone,
and the bank's channel delay (about 28 ns with two segments) costs about 10 deg a MHz of
crossing. The fix needs a DREF input that supplies the shortfall itself, with no integrator.

**Second dac_ref: a flipped follower on DREF, no integrator.** The cell now holds DREF with a PMOS
follower at the bit cascodes' current density, whose gate copies the switch's VCP generator,
so DREF sits at the bits' drain level. The follower drives a wide PMOS that sources the bank's
shortfall into DREF, and a copy of that device feeds the class-AB pull-down on GREF, against a
push-up of 64 bank units. Three failures on the way: with the follower's drain on the supply
device's gate directly, the follower had no V_SD, the loop stuck with the bank in triode and
relaxed at 250 ns, so a PMOS level shift went in between; a mirror gain of 3 left only 50 deg
with the bank alone at a 4.5 MHz crossing, because the bank's channel delay eats the phase, so
the gain is 2; and a separate DREF-gate bias was kicked by the GREF step and moved DREF 30 to
40 mV for 0.1 to 0.3 us, so that bias now copies the VCP generator with its reservoir. The
trials then settle to 0.11 LSB (ss_cold) and 0.07 LSB (ff_hot) at 600 ns, but to 0.63 LSB at
tt, where I_FS itself swings by 0.9 LSB for about 700 ns after the 256 to 384 step. The cell
draws 83 nA in power-down at ff_hot, against 9.6 nA for the first cut; its stacked L = 0.5 um
bias NMOS, leakier at V_GS = 0 than short ones in this kit, are the likely paths (not yet traced).

**Power-down leak through the GREF sink.** The GREF sink as a single L = 0.5 um (or 2 um) NMOS
passed 67 to 240 nA from GREF, held at VDDA in power-down, at ff_hot. Two stacked L = 0.13 um
devices cut it to 3.3 nA.

**Start-up stall in dac_step.** dac_step stopped with "timestep too small" between 0.08 and
0.58 us at ss_cold, and at tt once the supply ramp was added, at the ammeter or the comparator's
probe node, where nothing but picoampere currents flow. With `rshunt=1e12` (1 pA a volt) every
corner runs.

**Switch leaking in power-down.** At ff_hot the DAC's supply branch drew 218 nA in power-down
(sleep bench). Every static gate of the nine bit drivers had one short off device with the
whole supply across it: the NOR pull-up (85 nA for nine), the input inverters' PMOS (56 nA)
and pull-downs (11 nA). The off PMOS are now 0.5 um long and the off NMOS two in series. The
cascode bias pair had been drawn at L = 0.5 um in the belief that it counted as short, but
in this kit an NMOS of that length is leakier at V_GS = 0 than one at 0.13 um (8 nA against
1.3 nA at 0.15 um wide), so the pair is now 0.3/0.13 um and VCP floats up to VDDA in
power-down. The branch went to 29.7 nA.

**Off cascodes leaking into the sum node.** With their wells on VDDA, the off cascodes' junctions
along the gate edge (about 36 pA/um at ff_hot) leaked straight into the sum node, so that a
narrower cascode alone only reached 0.254 LSB. Each bit's cascode now sits in its own n-well
tied to its D_k, at 0.11 um a unit, and leak reads 0.151 LSB at ff_hot. The drawn switch will
need the nine wells.

## Array layout

**Poly bridge corner.** The first poly bridge between a unit's two gates started 0.11 um inside
the gate's edge, and KLayout's Euclidean width check flagged the corner-to-corner distance
(2600 Gat.a errors). The gate now reaches 0.15 um past the bridge's inner edge, at no cost in
pitch.

**Dummies need a tied inner node.** A dummy with drain, gate and source on VDDA still has a
floating node between its two segments, so neither segment is shorted and LVS cannot drop it.
The dummies got a contacted inner pad tied to VDDA. Every unit keeps the same active and poly,
and the spare keeps its floating inner node as the schematic writes it.

**Placement by distance from the centre.** Sorting places by distance and giving every other
one to the bank put the bank in two whole quadrants, because places at equal distance come in
left and right pairs. The bank now takes a checkerboard, and the bits are numbered row by row
from each row's middle in point-mirrored pairs.

**Slow operating point of the extracted array.** At ss_cold the extracted array's operating
point needed dynamic gmin stepping and took 7.7 min with the SPARSE solver, against 1.5 min for
the schematic. KLU takes about 10 s for the same solution, so every configuration uses KLU.

**Inner rails at the drain rails' pitch.** The first drawing with one inner node a bit put the
ten inner rails beside the ten drain rails above the contact gap, all at 0.5 um pitch. The
coupling between neighbouring drain rails went from 75 to 168 fF a side, so D0 to D7 carried
about 380 fF in place of 200 fF, and the small bits' drains charged too slowly for the
comparator: at tt the codes at -20 and 110 C moved from 328 and 461 to 329 and 463 (merged
extraction, single `signoff sim` runs of two sweep decks). The same merged devices with the
previous drawing's capacitors gave 328 and 461 again, so the wiring and not the merge moved
them. Half the inner rails now sit over each segment, next to the contact gap, at 0.5 um pitch
among themselves, and the gate and drain rails keep 0.8 um. The drain rails are back at 160 to
514 fF, and the same two decks give 328 and 462.

**Thin leakage margin at ff_hot.** The 0.15/18 um unit leaks about 12.5 pA when off at ff and
110 C (I_u/2160), more than the I_u/3000 of the plan, which leaves 6% of margin on the array's
own row (0.236 LSB against 0.25) before the switch and cascodes are counted.

## PTAT

**Start-up latch.** The start-up sense sink was first gated from GN, the node the injector
drives, so the injector held itself on (I_P 3.1 uA, 25 uA supply). The sense sink now hangs on
the output reference gate GNR, which is fed from the PMOS side.

**Cascode deadlock.** With the VCP bias sink on GNR, VCP stayed at VDDA in the zero state and
the core could not start. That sink now hangs on GN.

**I_P 9% high from DIBL.** With the drain of M2 at VGP, 0.3 to 0.5 V above the gate of M1,
I_P came out 0.934 uA at tt against 0.859 uA once the drains were matched. Both branches now
have matched NMOS cascodes on VCN, which needs its own injector because the cascodes must be on
before the core can run.

**Start-up on a supply ramp at ss_cold.** The start-up sense node followed VDDA by coupling, so
the injector released before the core ran. A 4 x 4 um gate capacitor and an off device now hold
that node low during the ramp.

**Pair too weak when hot.** A 10/1 um M1 had V_GS of only 65 mV at ff_hot. The pair is now
0.75/0.5 um units at I_P/2 a branch (about 0.2 V at ff_hot), and R_P grew to about 155 kohm.

**Power-down leakage.** An L = 0.5 um M2 cascode leaked 44 nA through the VGP clamp at ff_hot,
so it went back to L = 0.13 um. The output cascodes (L = 0.13 um, 21 um in all) still leak
3.5 to 4.5 nA/um at ff_hot with V_GS = 0, so the block alone draws about 106 nA into held
outputs at ff_hot. This is open (see the pending list).

**Pair in moderate inversion.** The 0.75/0.5 um pair put M1 near an inversion coefficient of
0.5, so I_P bent 2.5% off a straight line at ff and 110 C, and the block currents alone gave
-2.66 C at 50 C after the fit. The pair is now 1.6/0.2 um units (M1 two, M2 sixteen), with M1 at
an inversion coefficient of 0.02 to 0.03 (ptat_check, tt and ss_cold). I_P now stays within
0.21% of a line at every corner, and the ideal-DAC code error from the block currents is
within +-0.7 C.

**Core cascode starved with the weak-inversion pair.** With M1 at W/L 16 the old long-diode
VCN no longer tracked GN. MNC1 lacked gate drive, N1 ran to the rail and I_P fell 5.8% at
-20 C (ss). VCN now comes from a copy of M1, 4 R_P and a cascode diode, so M2's drain sits at
GN + V(RS) and both halves of the pair see the same V_DS.

**Output units out of saturation at ff and 110 C.** The old bias left the output units only
about 0.17 V of V_DS at ff and 110 C, so I_FS/8 bowed 1.7% and the output ratio was up to 7.8%
off at the edge of the node range. The output cascodes now share the tracking VCN, at the cost
of about 0.1 V more headroom at ss_cold (2.9% ratio error with IN at 0.4 V).

**Narrow output cascodes.** Cutting the output cascodes to a quarter of their width to lower
their power-down leakage dropped the IFS units' drain (XFS) to 56 mV at ff_hot, so that change
was reverted.

**Stale ratio in ptat_check.** The bench compared IN/IFS with 1.5 (K = 12) while the cell has
K = 11, so it printed 9 to 10% for a ratio that holds 1.3767 to 1.3779. It now compares with
11/8.

**No restart after a 50 us sleep.** The 0.3/0.5 um injectors pushed about 20 uA into GN, which
sat 0.16 V above its running level. When the NOR flipped, the injectors cut off within a
nanosecond, and at tt ngspice lost the step there ("timestep too small" at 90.15 us in
ptat_check). The injectors are now 0.15/2 um (about 1 uA), so their release is a small step,
and the start-up re-arms as soon as PD falls.

**Slow output after a restart.** With the small injectors the core settled in 0.5 us but IFS
took 1 us, because GNR (about 1.3 pF of output gates) charged through a reference diode at
I_P/2. The reference branch now runs at I_P, and the restart takes 0.5 to 1.0 us at every
corner and crossing.

**Power-down through the VGP clamp.** The clamp put the whole supply across the 1.5/0.13 um M2
cascode, which passed 6.5 nA at ff_hot. The M1 and M2 cascodes and the VCN diode are now each
two stacked short devices at twice the width, so V_GS and the tracking of D2 hold while the
leak drops to 3.3 nA. Long PMOS in the PD inverter and the NOR save 4 nA more, and the block
went from 21.3 to 12.0 nA at ff_hot (sleep bench, own branch). Stacking the VCP bias sink
(4.9 nA) either deadlocked the start-up or starved MP1 into triode, so it is left as it was.

## CTAT

**Operating point at -20 C.** It failed and ngspice fell back to a transient operating point,
which left the bipolar badly linearised (loop gain about 2) and its self-heating node gave NaN
warnings. Q1 has `selft=0` (0.3 uW, self-heating negligible), the loop bench retries with
other gmin, and the whole-converter decks guide the operating point with `.nodeset`.

**False loop gain.** Voltage injection alone at the loop probe gave a loop gain that returned
to about 2 at high frequency. The loop is measured by Tian's method.

**Stuck low state.** Moving the cascode gates to the base node with L = 0.13 um to cut leakage
created a stuck low-current state and a relaxation oscillation. It was reverted.

**Power-down leakage.** An L = 0.5 um injector leaked 30 nA at ff_hot; it is now two stacked
L = 0.13 um devices. Output units at L = 8 um leaked 40 nA at IFS; at L = 16 um they leak 25 nA,
still over the block's share.

**Slow start at ff_hot.** The L = 0.5 um release NMOS conducted with only 0.1 V on the base at
110 C. It is now L = 0.13 um.

**Slow start.** The 0.15/100 um kick pull-up (60 nA) raised the injector gate at about
1 V/us, so the collector node took 1.3 us to charge at ss_cold and the start from a cold ramp
took 3.05 us. At 0.15/25 um the start from release takes 1.2 to 1.6 us and from a cold ramp
1.7 to 2.2 us (ctat_check, every corner and crossing).

## Comparator

**Slow decisions at ss_cold (500 ns).** With both followers driven from one gate node the dead
band was about 0.7 V at ss_cold. A class-AB level shift now sits between the two follower gates.

**Wrong decisions at ff_hot.** The sense mirror diodes ran below 4 kT/q at nanoamp currents, so
their copies gained 1.3 to 10 times. They are now small with L = 0.3 um, so their threshold
stays high.

**Offset of -47 nA.** The short main and sense NMOS followers had different V_DS and DIBL
starved the sense device. The sense device is now equal to the main one and the standing
current is lower.

**Ringing on 1 uA steps.** The PMOS follower gate was driven only through the 15 nA shift
current (8 crossings). An 8 x 8 um MOS bypass capacitor fixed it down to one overshoot and one
undershoot.

**Power-down leakage.** The diode-connected shift pair leaked 64 to 97 nA at ff_hot between two
forced gate levels. The NMOS diode became a follower with its drain on VDDA and long NMOS logic
devices became short ones. About 11 nA remains with IN mid-rail, and 40 to 45 nA with IN at
0 V, where the NMOS followers sit at V_GS = 0.

**Dynamic power-down current from the running clock.** PRE keeps switching in power-down and
charged the comparator's own PREB and N2 nodes. About 8 nA at ff_hot went away once PREB became
NOR(PRE, PD) and PD joined the first NOR.

**Short off PMOS leak hot.** Off PMOS at L = 0.13 um leak 9.5 nA/um at ff_hot, against
1.4 nA/um at L = 0.3 um. The series PD devices and XMsn_off were lengthened. XMsn_off's leak
into SN had also caused most of the -3.6 nA trip offset at ff_hot, which is now -0.4 nA. The
comparator's power-down branch went from 32.7 to 20.9 nA at ff_hot.

**Follower headroom at ss_cold, open.** At 1.08 V with IN at 0.6 V an NMOS follower with its
body at VSS needs 0.39 V of V_GS even at 10 nA with L = 0.5 um, and 0.51 V at L = 0.13 um, so the
followers can't source 10 uA there and IN falls 129 mV. A PMOS boost from VDDA, driven through
mirrors from a narrow follower and kept off below IB/4, held IN within 27 mV in DC, but its loop
oscillated in transient and needs compensation, so it was kept out.

**Power-down leakage through the followers, open.** At ff_hot the NMOS followers (XMfn and
XMfn_sense) pass 7.1 nA each at V_GS of about -0.03 V with 1.29 V across them, into the sum
node, which the PTAT's IN sink holds near ground in power-down. They can't be made narrower,
because at ss_cold IN already moves 129 mV with -10 uA held, against the 50 mV wanted. The
follower drive and the power-down level of the sum node have to be designed together.

## Simulation time

**Void stab run at ss_cold.** The operating point failed with a singular matrix in the PTAT's
VCN resistor string and fell back to ngspice's transient operating point, which the run then
rejected. `stab` now lets a transient from a cold supply settle, sets every node as a
`.nodeset` from its last point, and solves each loop's operating point from there by Newton,
at every corner and crossing. `cmp_loop` works the same way.

**Mismatch decks slow in gmin stepping.** The DAC deck's first operating point spent about a
minute in dynamic and true gmin stepping, both of which failed before source stepping found
the solution. From the guided start with gmin stepping off (`gminsteps=0`), Newton converges at
once to the same currents (identical to ten digits), and the deck takes 30 s in place of 83 s.

**Whole-converter deck too slow.** One conversion deck took 11 minutes with `reltol=1e-4`. The
same 4 us of conversion took 36 s at the default reltol with gear integration and a 20 ns step
limit, so the benches now use those.

## Converter

**Curved code.** With the plan's K = 12 and 17 CTAT output units (I_C = 7.8 uA at 27 C), the
DC currents at tt put the ideal code 1.9 C off a straight line at 40 C after the two-point fit.
From the same currents, fewer CTAT units straighten the code (13 units: 0.85 C) but push it
to 515 at 110 C, so the numerator went from 12 to 11 units of I_P. The code then spans about
318 to 472 at tt.

**Operating point of the whole converter.** The CTAT loop needs a `.nodeset` to converge at
-20 C, and the same nodeset stops convergence at 40 C. Every transient bench now starts in
power-down, whose operating point always converges, and releases PD at 0.1 us. That is also
the real wake-and-convert sequence: the sequencer's two sync and three wait cycles cover the
sources' start-up before the MSB trial.

**Bipolar stalls at ff_hot.** With the supply stepped on through 2 ohm, four of the fourteen
ff_hot conversion decks (-20, -10, 10 and 20 C) stopped with "timestep too small" in the CTAT's
npn13G2 about 90 ns in, still in power-down. A smaller gmin or a 5 ns step limit mended some
temperatures but not all. A 0.5 us supply ramp, with PD released at 0.6 us, ran at every one.

**No start suits every deck.** With the 0.5 us ramp, the tt deck at -10 C stalled in the same
bipolar, where the supply step had run. Which start stalls changes with temperature and corner,
so `sweep` runs a stalled deck again from the next start (ramped supply, supply step, then
trapezoidal integration) and prints how many decks needed it. The circuit is the same in each.

**KLU refuses some nodesets.** With KLU, an AC deck that started from the settled nodesets
stopped with "out of memory" after "KLU mode cannot create a new element". Decks that start
from nodesets take the Sparse solver (20 s for the PTAT loop on the whole DAC), and every other
deck keeps KLU.

**Settling transient stalled on the comparator's output.** With the second dac_ref, the
`cmp_loop` settling transient stopped with "timestep too small" at node `cmp` at 3.2 us (tt),
with 0.1 us steps and `rshunt`. With steps of at most 20 ns it runs, and the transient is
resampled every 0.1 us before it is written, so the raw file stays small.

**Unit's gm/Id read on a ramp.** Ramping the lone unit's V_SG in a transient gave gm/Id of 81
and 182 /V at 27 pA (tt, ss_cold), above the weak-inversion limit, because the node between
the unit's two segments needs tens of microseconds to follow at picoamperes. The `unit` bench
sweeps V_SG in DC instead (32.5 /V at 27 pA at tt).

**Whole-converter decks are slow.** A conversion deck takes about 190 CPU-s on the schematic
array (tt, 50 C) and 207 CPU-s on average on the extracted one (sweep at tt, 2893 CPU-s for 14
decks), against about 66 s for the first converter's 0.3/6 um units. The array holds 2048 PSP
devices (2600 extracted, with 552 dummy segments that have every terminal on VDDA), and the
device evaluations are 92% of a run (rusage: 162 of 176 s). Loosening the step limit from 20 to
100 ns saved 9%, and `bypass` nothing. A larger `trtol` changed nothing either, because ngspice
sets trtol to 1 once a deck holds XSPICE devices (the sequencer's d_cosim and its bridges), as
every whole-converter deck's log says.

**trtol cut by the sequencer's XSPICE devices.** ngspice lowers trtol from 7 to 1 in any deck
with XSPICE devices, so the conversion decks took smaller steps than every analog-only bench.
With `set xtrtol=7` the same deck at 50 C (tt) took 157 CPU-s against 220 with the same code,
and at ss_cold (110 C) 129 against 226. At ff_hot and -20 C the CTAT's bipolar then stalled at
12.2 us, where trtol = 1 had run; the sweep's restart from a supply step gave the same code
(328). The ff_hot sweep with the setting took 2299 CPU-s with two decks restarted and gave
-1.49 C as before. In the whole CI run, though, every start of the ss_cold decks at -20 and
0 C stalled in the same bipolar within the first microsecond, while trtol = 1 converted both
from the ramped start on the same design (codes 319 and 340). The setting was taken out again.

## Fourth round (units of 0.15/22 um, dac_ref reworked)

Figures in this section come from single `signoff sim` runs outside CI, on the extracted array.

**Unit short of strong inversion at ff_hot.** Two 0.15/9 um segments gave an inversion
coefficient of 8.4 at ff and 110 C. Two 0.15/11 um segments give 10.5 (15.8 at tt, 18.4 at
ss_cold), and two 0.15/12 um gave 11.5 but cost too much margin: at ff_hot the GREF-to-bank
delay was 62 ns of the loop's 78 ns, so gref_stability fell to 48 deg and dac_settling to
1.5 LSB. The array is now 115.89 x 241.72 um (28,013 um2) with 6.53 pF of wiring.

**Slow level shift in dac_ref.** At 16 units the level shift let g2 slew at only about
3 V/us after the 0 to 256 step, DREF ran up to 1.1 V for 200 ns, and the pole at g2 cost 7 deg.
It runs at 32 units now, and the loop gain is 2.5 (a push-up of 80 units against a 1:5 NMOS
mirror). A 64-unit shift gave 63 deg but an overdamped step that left 0.63 LSB. The GREF loop
keeps 52.3, 52.9 and 50.9 deg (tt, ss_cold, ff_hot), short of the 65 deg asked by design.

**dac_ref power-down paths.** At ff_hot the nb mirror at L = 0.5 um leaked 16.5 nA (x sink)
and 4.9 nA (vb sink), the shortfall copy 10.6 nA, the GREF sink 3.8 nA, the PD inverter's
PMOS 3.4 nA and the kick 1.3 nA. They are stacked short devices or longer ones now, and the
shortfall copy is half the supply device with the gain moved into the NMOS mirror. The short,
wide follower fed 36 nA into DREF with x held at VDDA, so its drain opens through an NMOS in
power-down. That switch sits in the follower's bias sink, not in a ratio branch. DREF left
floating stayed near 0.7 V for microseconds after a sleep and the sinks drew about 40 nA, so
it is pulled to VSS in power-down. dac_ref went from 76 to 11.3 nA and the whole sleep bench
to 82 nA at ff_hot.

**Settling at ss_cold, open.** With the longer unit the 600 ns error at ss_cold is 0.45 LSB,
because the bias nodes vb (dac_ref) and VCP (switch) still drift 7 to 9 us after release. With
ideal sinks and no start-up the same trials settle to 0.03 LSB. The switch's bias copy was
still written at 9 um. Lengthened to the 11 um unit it gave 0.31 LSB in a scratch run.

**Wrong codes after a wake at ff_hot.** The sequencer samples CMP on the rising clock edge that
also starts the comparator's preset, and the preset lifted CMP about 0.1 ns after that edge.
Where ngspice crossed the edge in one step, the sequencer took the preset level as a decision,
and every wrongly dropped bit (codes 214, 346 and 383 against 459) fell on such an edge. No
analog node was slow to recover. A weak 0.15/2 um pull-up into a PMOS gate capacitor now holds
off the start of the preset by a few ns, and the chain is quiet in power-down (0.9 nA more at
ff_hot). The same race would exist in silicon.

**Converter awake on a half-up supply.** The sequencer's sleep output stays low until the
first clock edge, because its synchroniser resets only on an edge. At ss_cold the sources
woke on the ramping supply and ngspice stopped at 0.38 us. The wake bench ramps its supplies
from 0.6 us now. Holding sleep high during reset in `rtl/seq.sv` is the fix in the logic and
is still to be made.

**Crawl in power-down at ss_cold.** Many nodes sit between two off devices, and at -20 C
leakage does not define them, so the wake run crawled at picosecond steps in power-down (the
stall that voided the CI run). `rshunt=1e12` mends that, and the tt wake run now finishes in
31 CPU-minutes. The ss_cold run still stops at 16.19 us in the converter's CTAT bipolar.

**Mismatch decks from a hand-set start.** The guide set by hand at typical left each sample's
array nodes at 0 V, and Newton hit a singular matrix at a bank unit's inner node. Each sample
now starts from its own settled transient, runs bits off before bits on, and sweeps the trip
per temperature up and back over +-96 nA. A full-scale check at 2% refused samples whose bank
sits 1.2 to 3.2% off the sinks from dac_ref's mismatch, which the two-point fit removes; the
operating point is now judged by the currents' directions, binary order and dac_ref's 32/512
share. Sample 3's trip deck at -20 C still finds no Newton point.


## Sequencer bench

The figures here come from a single `signoff sim` run of the `seq` bench in Icarus on the
real-number model at its ideal defaults. No check of the bench failed, so `rtl/seq.sv` is
unchanged.

**Sleep follows PD through reset.** Reset sets the synchronised stop, so sleep is PD itself
while reset is asserted. With PD low through a reset the analog blocks stay awake and draw
their active current while the sequencer holds every bit off (81 cycles of the reset test).
No output is unknown. After a reset released with PD low the first DONE comes 16 cycles later
(15999.7 ns at the worst phase), two more than after a release of PD, because the reset
synchroniser takes two edges before the PD synchroniser starts. A system that releases reset
and PD together therefore gets its first code after 16 us, while the wake rows count from the
release of PD alone.

**Reset from time zero in simulation.** The flops reset on the falling edge of rst_n, as
written in the RTL. A bench that holds rst_n low from time zero gives them no edge, so in Icarus
every output is X until the first clock edge. Verilator starts every flop at 0, so there sleep
stays low until that edge, which is the half-up supply case above. Flops in silicon reset on the
level. The `seq` bench
therefore starts with rst_n high and asserts it at 1 ns.

**Sleep pulses far shorter than a clock.** Sleep is PD gated by a flop, so its pulses are as
short as PD makes them. After PD falls the stop stays set until the second edge, and PD rising
again in that time raises sleep at once. A PD pulse of 1.5 us that spans
two edges leaves sleep high only from the second edge to its end. The bench saw sleep pulses
down to 2 ps (PD rising 2 ps before the edge that clears the stop). The logic is safe, because
every such pulse is followed by a fresh start with three wait cycles, but the analog power-down
must tolerate a runt. The wake bench's shortest sleep is one clock, so no runt has been run on
transistors.

## Sequencer flow

Figures in this section come from `make flow` runs on two cores (ORFS on ihp-sg13g2).

**Pin beside the ring's via stacks.** With the pins free to go on every edge, the placer put
CLK on Metal3 at the right edge, 0.42 um below one of the via stacks that join the Metal1 rows
to the TopMetal1 ring. The detailed router cut 53 violations to one Metal3 spacing violation
between VDD and clk in four passes, then carried that one through ten more before it cleared,
so routing took 70 of the flow's 120 s. Every pin now goes on the top or bottom edge (Metal2).
Routing then ends clean after four passes in 16 s, and the whole flow takes 60 s.

**Decap cells in the fill.** The platform's fill list holds sg13g2_decap_4 and _8, whose
Metal1 reaches well inside the cell. ORFS places the fill after detailed routing, so the router
never sees those shapes and its clean count says nothing about them. A trial run with the
decap cells finished without a complaint, so a short there would pass unseen. The fill is held
to sg13g2_fill_1 and _2.

**Hold on CMP.** CMP may move right after the rising edge, so its earliest arrival is 0 ns,
and the flow's hold repair puts a delay cell (sg13g2_dlygate4sd3_1) on it. That costs 0.6 ns
of the 250 ns of setup slack. The least hold slack left, 0.117 ns at the fast corner with the
5% derate, is between the reset synchroniser's two flops.

## Model

**Sum node held at the wrong level.** The model's first DC runs held the DAC output and the
numerator at 0.5 V, as the mismatch bench's DAC deck does, and the model's codes came out 1 to
2 LSB below the transistors' (-2 LSB at 60, 70, 80, 100 and 110 C, `model` bench at tt). The
comparator holds the sum node at its input device's V_GS, 0.556 V at -20 C and 0.686 V at 110 C,
and at that level the numerator sink draws 0.3% more (10.97 I_P at 27 C against 10.94 at
0.5 V), while the bank's ratio to the sinks stays within 0.01%. The bench now reads the sum node's level at each temperature's trip and holds both there,
and the model agrees within +1 LSB. The mismatch bench's DAC deck still holds 0.5 V.

**PTAT not proportional to absolute temperature.** I_P / T_K falls from 3.05 to 2.81 nA/K
between -20 and 110 C (tt). A model a T_K (1 + s dT) missed the DC currents by up to 0.45%, and
its ideal code was 0.66 LSB off at -20 C. With a quadratic term the model's ideal code stays within
0.07 LSB of the one from the DC currents.

**Code moves with the supply.** At a fixed temperature the model's code moves by 2 LSB between
1.2 V and either end of the supply (`doc/records.md`), because I_P rises by 5.3% a volt and I_C
falls by 4.3% a volt. That is about 2 C at 1.08 or 1.32 V for a part trimmed at 1.2 V.

## Fifth round (mismatch decks, crossings)

Figures in this section come from single `signoff sim` runs outside CI, on the extracted array.

**Mismatch decks that lose Newton.** Each sample's DC decks start from its own settled
transient, and Newton still loses some samples at a few points. The four tries so far, each on
all samples of one run:

| DAC deck | trip deck | samples run | samples that stop |
|---|---|---|---|
| settled at 110 C, both sweeps down in 10 C steps | settled nodesets | 1 to 4 | sample 2, bits off below 0 C |
| settled at 110 C, both down in 5 C steps | the same | 2 (its deck alone) | sample 2 again |
| settled at -20 C, both up in 5 C steps | the same | 1 to 12 | sample 9, trip at -20 C |
| the same | 1 Tohm shunt on every node | 1 to 27 | samples 17 and 20, first bits-on point (-20 C) after the bits-off sweep ended at 110 C |
| settled at -20 C, bits off up and bits on down | the same | 1 to 30 | samples 6 and 10 in the DAC deck, 22 and 29 in the trip decks at -10 and -20 C |

Each change mends the samples it aimed at and loses others, so the stops are not one cause in
the sweep's order. The 26 samples of the last run give mean -0.44 C and sigma 1.02 C (-3.49 to
+2.61 C at 3 sigma). The next step is to take each temperature from its own settled transient
where the sweep stops, rather than to reorder the sweep again.

**Crossings of the DAC benches.** At the five crossings, stab, cmp_loop and leak run and meet
their rows at 13 of 15, and sleep meets its row at both hot crossings (75.9 and 82.9 nA). The
sleep deck gives no figure at the three cold crossings. At ss, 1.08 V it had not finished after
20 minutes, and at ss, 1.32 V and with best-case passives it stops with "timestep too small" at
0.6 us in the comparator's probe branch, all while every block sits in power-down. A 1 Tohm
shunt on every node did not let the ss, 1.08 V run finish in 20 minutes either. At ss, 1.32 V,
-20 C cmp_loop's all-bits-off point finds no Newton solution from its nodesets, although that
deck already has the shunt, and leak's start stalls in the CTAT bipolar at 0.17 us.

**Wake bench stopped at tt.** The wake run at tt stops with "timestep too small" at 121.35 us
in the converter's CTAT bipolar, after every code has been read (13.80 and 13.30 us). It does so
with a waveform dump added and without it (the CI run of f36581e), so the dump is not the cause.
The wake rows were on the pending list in the CI run before that, which therefore never showed
the stop. In the same CI run the ss_cold wake run finished for the first time and met every wake
row. The stop at tt is open.


**CI run of f36581e.** Two benches failed there, and both are mended in later commits that have
had no CI run. The first was the model bench. It called the mismatch bench's sweep helper, whose
form had changed, so it stopped with a TypeError. It now writes its own DAC sweep, down from
110 C in 10 C steps as when it was measured. With that, a `model_blocks` run at tt gives the
same model codes as before (329 to 462). Against that CI run's sweep codes at tt, the worst
difference is +1 LSB. The second was the sleep bench at ff_hot. It ran past its 20-minute
time-out on a machine loaded twice over, and its time-out is now 60 minutes.

## Sixth round (merged array, CI time)

Figures in this section come from single `signoff sim` runs outside CI, with the array from its
merged extraction and every other block from its schematic.

**Two rows that read worse after the inner nodes were joined.** In the CI run of de784d2,
dac_settling at tt reads 0.258 LSB against 0.238 LSB in the CI run of f36581e, and the wake run
at ss_cold stops with "timestep too small" at 43.08 us in the converter's CTAT bipolar, during
the 4 us sleep, where the run of f36581e finished. The merge is not the cause, since Magic's
netlist and the merged one give dac_step within 0.0003 LSB (`doc/array_equivalence.md`). The
new drawing carries 3160 fF on GREF against 2938 fF, most of it from the inner rails and their
jumpers over the gates, but no run has yet shown that this moved the settling. Both stay open
on the pending list, and the wake run at tt, void before, now finishes and meets its rows.

**Looser charge tolerance rejected.** A conversion deck at tt, 50 C took 21.8 s with
`chgtol=1e-13` against 35.5 s at the default (2087 time points against 3931, the same code), so
we tried it on every bench. It moved the tt codes at 40, 60, 70, 80 and 90 C by one, one deck at
tt and one at ss_cold had to be restarted, every start of the ff_hot deck at 10 C stopped, and
the wake run stopped in the CTAT bipolar at all three corners (8.8 to 38 us). The benches keep
the default tolerance.

**Mismatch on the schematic array: the cascode bias mirror.** With the schematic array swapped
into every mismatch deck (2048 segment devices), 25 of 30 samples gave a figure, with mean
0.99 C and sigma 3.77 C (-10.3 to +12.3 C at 3 sigma). Sample 23 reads 16.8 C, with every bit
14% low against the bank at -20 C. The cause is in `dac_switch`: the minimum-size mirror
XBN1/XBN2 (0.3/0.13 um) that feeds the cascode bias diode passed 41 nA of its 172 nA in that
sample (90 of 168 nA in sample 3), so VCP sat at 0.669 V against 0.582 V, the bits' drains rose
to about 1.06 V, and each bit's upper segment kept only 85 mV (230 mV in the bank). The upper
segments leave saturation and every bit falls together. Sample 3 already has only 157 mV there
at -20 C. The mirror needs sizing for matching, or VCP a lower level, without opening a leakage
path in power-down (the pair is short because it is VCP's only path out when asleep). Not yet
mended. Moving the array from 22 to 2048 devices also moved every later instance's draw, so
samples can't be compared one by one with earlier runs.
In the CI run of de784d2, with the faster bench below, 29 of 30 samples gave a figure (mean
+0.82 C, sigma 3.53 C), and sample 23 still read +16.8 C.

**Mismatch bench at 141 CPU-s a sample.** With the schematic array in every deck, 30 samples
took 5275 CPU-s. One sample's time went to a separate deck counting the array's devices (4 s,
nearly all of it the expansion of 2048 instances), the DAC's settle on the schematic array
(56 s, one start stalled), the DAC deck (11 s) and 14 trip decks with their settles (40 s).
In about half of the samples the DAC deck took 20 to 135 s more: its first bits-on point
(110 C), started from the bits-off nodesets, found no Newton point, and source stepping on
2388 devices took about 1300 iterations. During it Sparse reordered the matrix with 240,209
fill-ins in place of about 1000, 29 ms a factorization. In sample 10 stepping failed and the
deck fell back to a transient. A bits-on settle of 4 us didn't help, since DREF and the
switch's VCP still drift then (DREF 1.04 V against 0.68 V at the operating point in one
sample). Even the exact bits-off operating point at 110 C left sample 10 without a Newton
point, because the switch's logic has to flip.

The bench now runs as follows, at these mean CPU times over 30 samples (three at a time):

| step | netlist | CPU-s |
|---|---|---|
| bits-off settle at -20 C, 4 us | merged | 3.1 |
| bits-off deck, device listing, -20 to 110 C | schematic array | 7.5 |
| bits-on settle at 110 C, 12 us | merged | 4.2 |
| bits-on deck, device listing, 110 to -20 C | schematic array | 7.9 |
| trip settle at 110 C | | 1.0 |
| 14 trip decks, each from the first point of the one before | | 22.1 |

No DAC deck went to source stepping. The err_c of the 25 samples that gave one before is the
same to four decimals, and samples 1, 2, 9 and 22 now give one (sample 29 still falls back to
a transient in its trip deck at -20 C). In samples 7, 15, 23 and 25 bits_gain_pct moved by
up to 0.007 points, and in sample 7 bank_gain_pct by 0.003, because Newton from two starts
agrees on the DAC currents only to about 3e-5 at the default reltol (the same four moved when
only the bits-off settle went to the merged netlist). In sample 1 that is enough to move the
code at 60 C between 411 and 412. Of 390 trip
decks, one (sample 5 at 20 C) reads -26.86 nA from its chained start against -25.00 nA from
its own settle, because the comparator's output at -26 nA lies within Newton's tolerance of
both branches.

Tried and dropped: one temperature sweep of the trip from a single settle (no Newton point at
-20 C), `itl2=100` in the trip decks (samples 8 and 13 fell back to a transient), gmin stepping
there (twice as slow), and the bits-off sweep in the bits-on deck, whose first point needs the
same logic flip (fallback in sample 10 at 110 C and sample 1 at -20 C). KLU still runs out of
memory with nodesets. Settling all 14 trip temperatures in one ngspice run gives the same
nodesets as separate runs but saves only 6 s, and a stalled transient there still writes its
file, from a plot that holds only the time.

## Probes, reset and supply crossings

**Zero-volt probes in the cells.** The return-ratio probes sat in `ptat`, `ctat`, `dac_ref` and
the comparator as ideal sources. At -20 C the `sleep` deck stopped with "timestep too small" on
the comparator's probe branch while every block sat in power-down, and LVS of a drawn cell
refuses an ideal element. The cells now join the two nodes, and `stab` and `cmp_loop` put each
probe into their own copy of the netlist (`decks.with_probe` moves the named device pins onto
the probe's new node and refuses a pin that is not on the node it expects). The figures at tt
did not move: PTAT 10.61 dB, CTAT 70.09 deg, GREF 53.25 deg, comparator 63.26 deg
(`signoff sim` of f1559aa, schematic blocks and the merged extracted array).

**Sequencer awake in reset.** `sleep` was `pd & stopped`, so with PD low it was low through
reset, and in simulation the flops take their reset only on an edge, which left `sleep`
unknown until the first clock edge. `wake` therefore held its supply at zero until 0.6 us,
because a ramp from zero woke the sources on a half-up supply. `sleep` now also follows
`~rst_n` and the reset synchroniser, so the blocks sleep from power-up until the synchroniser
lets go. The `seq` bench starts in reset with no edge, checks `sleep` there and just after
every reset, and counts the cycles of reset with `sleep` low, all as failures (the old logic
gave 83). `wake` now ramps its supply from zero and met its four rows at tt (13.80 us first
code, 13.30 us after each sleep, 0.60 and 1.16 us source start-up, schematic blocks and merged
extracted array).

## CTAT supply rejection and the bipolar stop

Figures in this section are schematic, from single `signoff sim` runs outside CI with the merged
extracted array, on dcf5566 (before) and 3fe231b (after) unless a row says otherwise.

**Where the supply reached I_C.** At tt, 27 C, `ctat_check` gave I_C = 6.016, 5.981 and
5.953 uA at 1.08, 1.2 and 1.32 V, a fall of 4.4% a volt. The loop is not the cause: it holds
the resistor feed at V_BE/R_C, and V_BE moved by less than 10 uV over the range. Two ratios
moved instead.

| part | mechanism | share at tt |
|---|---|---|
| PMOS mirror | the diode units sit at V_SD = V_SG (0.53 V) and the resistor feed at VDD - V_BE, so for a fixed feed current the diode current falls with the feed's gds/Id (2.6%/V at L = 4 um) | -2.6%/V |
| NMOS mirror | the loop and output units (0.3/16 um) run just below saturation (V_DS 0.29 V against V_DSsat 0.33 V), so their ratio follows the two cascodes' sources, and with L = 0.5 um refmid rose 8.0 mV and outmid 6.5 mV over the supply range | -1.5 to -1.8%/V |

**Fix.** The diode and the resistor feed got self-biased cascodes (XMC0, XMC2, gate on pgate),
so both sets of units sit at the same V_SD, set by the difference of two gate voltages, at any
supply. The cascodes are wide (16/0.5 um for two units) to stay in weak inversion, which
leaves the units 0.17 V and the base feed's cascode 0.24 V at ss, 1.08 V, -20 C (mid_base
0.913 V against a base at 0.674 V, deck of the CTAT alone). XMN1c and XMOC went to L = 1 um at
the same current density, so refmid and outmid follow the supply alike and sit 17 mV apart
instead of 24 mV.

| ctat_check, 27 C rows | I_C at 1.08 / 1.32 V before | after | slope before | after |
|---|---|---|---|---|
| tt | 6.016 / 5.953 uA | 5.933 / 5.924 uA | -4.39%/V | -0.63%/V |
| ss_cold run | 5.551 / 5.488 uA | 5.451 / 5.443 uA | -4.72%/V | -0.63%/V |
| ff_hot run | 6.618 / 6.553 uA | 6.551 / 6.541 uA | -4.10%/V | -0.66%/V |

At the corners' own temperatures (deck of the CTAT alone, 1.08 to 1.32 V) the slope went from
-4.07 to -0.80%/V at ss, -20 C and from -3.04 to -0.49%/V at ff, 110 C.

**What else moved.** I_C at the corner fell 0.9% at tt (5.981 to 5.928 uA) and 2.4% at
ss_cold (6.372 to 6.220 uA) and rose 0.5% at ff_hot (4.728 to 4.750 uA), because the output
gain went from 6.61 to 6.54 at tt (6.72 to 6.55 at ss_cold) now that the two NMOS cascodes
match, closer to the nominal 13/2.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stab, ctat_phase_margin_deg | 70.09 to 71.89 | 83.96 to 86.71 | 58.77 to 59.97 |
| ctat_check, start after release (us) | 1.18 to 1.13 | 1.31 to 1.29 | 1.45 to 1.78 |
| ctat_check, start from a supply ramp (us) | 1.82 to 1.80 | 2.14 to 2.12 | 1.98 to 2.30 |
| wake, t_ctat_us | 1.16 to 1.14 | no figure (stop below) | 1.74 to 1.83 |
| wake, code_settled | 376 to 378 | no figure | 460 to 459 |
| sleep, CTAT branch (nA) | 0.079 to 0.140 | 0.005 to 0.021 | 7.58 to 8.71 (total 82.90 to 84.03) |

The slower start at ff_hot comes from the cascode gates, which double the capacitance on
pgate. The extra 1.1 nA in power-down at ff_hot is the wider, longer output cascode.

**Codes.** The sweep's conversion decks, run two at a time from the header and netlist of a
`signoff sim` run at each corner, give these errors after the two-point fit:

| corner | err_c before | after | code at -20 / 50 / 110 C before | after |
|---|---|---|---|---|
| tt | -0.98 C | +1.00 C | 328 / 399 / 462 | 331 / 401 / 462 |
| ss_cold | -1.38 C | -2.08 C | 320 / 394 / 461 | 325 / 398 / 464 |
| ff_hot | +0.89 C | -1.00 C | 328 / 398 / 460 | 329 / 398 / 459 |

The codes rose by up to 5 at the cold end of ss_cold, where I_C fell most. The error at ss_cold grew by
0.7 C, and the cause is the PMOS cascode alone: in a deck of the CTAT alone at ss, 1.08 V, the
cascodes change I_C by -0.4% at -20 C and +0.6% at 110 C, while the NMOS change stays between
-1.9% and -1.4%. Before, the resistor feed's V_SD rose with the falling V_BE, so its gds/Id put
a small rising term into I_C, and that term had been straightening the code at ss_cold. The
output unit count was chosen against that current, and it is the knob to look at again if the
margin at ss_cold matters more than the supply rejection.

**Tried first.** A cascode on the collector feed as well (XMP1) gave -0.74%/V at tt against
-0.63%/V without it, and took 0.3 V of headroom from the collector. The collector current only
sets V_BE through a logarithm (2.6%/V on it moves I_C by 0.1%/V), so XMP1 stays plain.

**Loop probe.** `stab` breaks the loop at the gates of XMP1, XMP2a and XMP2b, and with the new
cascode also at the gate of XMC2, so that every copy of the diode's gate sits beyond the probe.

**Sleep at the cold crossings.** With the probes out of the cells (f1559aa) the `sleep` deck
gives a figure at all three cold crossings, on dcf5566 and on 3fe231b alike.

| crossing | ipd_na before | after |
|---|---|---|
| ss, 1.08 V, -20 C (ss_cold) | 0.142 | 0.157 |
| ss, 1.32 V, -20 C | 0.284 | 0.304 |
| ss, 1.08 V, -20 C, best-case passives (ss_bcs, scratch configuration) | 0.142 | 0.157 |

**Bipolar stop in `wake` at ss_cold, not mended.** On dcf5566 the run stops with "timestep too
small" at 15.194 us, and on 3fe231b at 36.50 us, each time naming Q1 of the converter's CTAT.
Both stops are in the awake state. At the first, Q1 sits at V_BE 0.674 V and V_BC +0.045 V
(the collector, which is the loop NMOS gate, 45 mV below the base), I_C 475 nA and I_B 1.0 nA,
and every CTAT node has been flat to 10 uV for 200 ns while the comparator decides. At tt and
ff_hot V_BC is +0.012 and -0.07 V. In power-down XPDC and XPDB hold collector and base at VSS,
so every junction of Q1 sits at 0 V with no current and its inner nodes tied resistively to the
terminals; nothing at Q1 floats. The copy of the CTAT on its own supply in the same deck never
stops.

We ran copies of the ss_cold deck of dcf5566 with one change each:

| change | result |
|---|---|
| none | stop at 15.194 us |
| collector 0.2 V above the loop node (ideal source in series, V_BC -0.155 V) | stop at 14.08 us |
| collector 0.05 V below the loop node | stop at 3.20 us |
| substrate network of the kit's subcircuit shorted | stop at 15.194 us |
| parasitic PNP off (isp = 0) | stop at 15.194 us |
| thermal node tied to ground through 1 ohm | stop at 15.194 us |
| self-heating on (selft = 1) | stop at 15.194 us |
| quasi-saturation terms off (qco, vo, gamm, hrcf = 0) | stop at 15.194 us |
| rbi = 0, or rbp = 0 | stop at 15.194 us |
| rci = 0 | stop at 16.38 us |
| rbi = rbp = rci = 0 | stop at 34.13 us |
| base current ten times higher (ibei x 10) | stop at 10.29 us |
| `itl4=40` | stop at 15.194 us |
| `reltol=1e-4`, on the deck of 3fe231b | stop at 36.50 us, as without it |
| CTAT output into its own load, the DAC fed by an ideal 6.3 uA | stop at 122.26 us |
| CTAT on an ideal supply of its own, apart from VDDA | stop at 34.13 us |
| Gummel-Poon card of about the same Is, beta and resistances in place of the VBIC | runs to the end |
| ideal 6.2 uA in place of the CTAT | runs to the end |

The stop follows the VBIC card itself. It does not follow the bias region of the junctions, a
node of the cell, the shared supply or any one side branch of the model, and neither a larger
Newton limit nor a tighter `reltol` removes it, so we found no circuit change that does. On
3fe231b the stop falls exactly on a clock edge (36.50 us), where ngspice restarts at first order
with a small step. `wake` at ss_cold therefore still gives no figure, and its four rows stay
open there.

## PTAT supply rejection and the trip-deck fallback

The regulated M2 cascode described here was taken out again, because it slowed the DAC trials
(see the last section). The trip-deck reruns stay.

**I_P moved with the supply.** At a fixed temperature the model's code moved by about 2 LSB
between 1.2 V and either end of the supply, and the PTAT's share of that came from M2's drain.
The M2 cascode's drain is the PMOS diode VGP, which follows VDDA one to one. The two stacked
0.13 um cascodes on VCN had a gain of only about 26 there, so D2 rose 9.2 mV from 1.08 to 1.32 V
while M1's drain (GN) moved 0.3 mV, and M2's DIBL turned that into 0.78% of I_P (`ptat_check`,
tt, 27 C, outputs held, schematic, commit f1559aa). Holding D2 with an ideal source left 0.04%,
so nothing else in the core matters at this level. Longer cascodes were not enough: a stack of
two 1 um devices still let I_P move 0.49%, because the lower device of the stack sits in its
linear region.

The M2 cascode is now regulated. MRA senses D2 and drives the cascode gate (G2C) against a load
of two core PMOS units in series (I_P/2). MRA has the pair's length at eight times M1's current
density, so its V_GS is GN + nU_T ln 8, which is GN + V(RS), and M2's V_DS follows M1's whatever
the supply (0.55 mV apart at tt, +21 mV at ss_cold and -22 mV at ff_hot, where the old bias held
+40, +26 and +40 mV). G2C gets its own injector and power-down clamp, like VCN. A 40 fF gate
capacitor sits on G2C, because at the injectors' release on a restart at tt, 1.32 V ngspice lost
the time step there ("timestep too small" at 16.24 us in `ptat_check`).

**IFS sink on DREF.** The IFS sink's drain is DREF, which moves about 0.55 V a volt of supply
(0.69, 0.76 and 0.82 V at 1.08, 1.2 and 1.32 V, settled at 110 C in the model bench's DAC decks
at tt). Its lone 0.13 um cascode let the sink rise 2.7% a volt of its drain. Every output
cascode is now two stacked 0.13 um devices, like the pair's cascodes. Single 0.5 um cascodes
worked as well on DREF, but in power-down the IN sink then leaked into the sum node and the IB
sink into the comparator's bias diode, and `sleep` at ff_hot read 100.4 nA (schematic blocks,
extracted array). Putting the M1 cascode at 0.13 um on the lower VCN of a 0.5 um replica also
cost 7% of I_P.

The block currents at tt, 27 C, with IN held at 0.6865 V and IFS at DREF's level for each
supply, were measured in a block deck of the schematic (before: commit f1559aa, after: commit
c0460b2):

| figure, 1.08 to 1.32 V | before | after |
|---|---|---|
| IFS sink into DREF | +4.65% a volt | +0.85% a volt |
| IN sink into the sum node | +3.2% a volt | +0.29% a volt |
| IN/IFS | -1.42% a volt | -0.55% a volt |

These are the PTAT's checks before and after (schematic of the PTAT alone; tt at commits f1559aa
and c0460b2, `ptat_check`):

| figure (ptat_check, tt, 1.2 V) | before | after |
|---|---|---|
| ip_supply_pct, 1.08 to 1.32 V, outputs held | 0.781% | 0.071% |
| ip_ua | 0.877 | 0.840 |
| m2_vds_offset_mv | 39.7 | 0.55 |
| ratio_err_max_pct over the node ranges | 1.15% | 0.85% |
| lin_err_max_pct, -20 to 110 C | 0.094% | 0.193% |
| t_start_us | 0.57 | 0.65 |
| iown_ua | 1.94 | 2.08 |
| m1_ic | 0.025 | 0.023 |

At the corners (`ptat_check`, schematic; before at f1559aa, after at c9a9573, whose cell is that
of c0460b2):

| figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after | ff, 1.08 V, 110 C before | after |
|---|---|---|---|---|---|---|
| ip_supply_pct, 1.08 to 1.32 V | 1.57% | 0.34% | missing | 0.048% | 0.60% | 0.048% |
| ip_ua | 0.653 | 0.645 | 1.196 | 1.126 | 1.188 | 1.125 |
| m1_ic | 0.035 | 0.021 | -0.001 | -0.004 | -0.001 | -0.004 |
| m1_vds_margin_kt | 12.8 | 12.8 | 0.51 | 0.43 | 0.51 | 0.43 |
| ratio_err_max_pct | 2.99% | 1.95% | 0.98% | 0.88% | 0.99% | 0.88% |
| lin_err_max_pct | 0.26% | 0.34% | 0.12% | 0.50% | 0.12% | 0.50% |

Before the change `ptat_check` at ff_hot stopped with "timestep too small" on xa.pdb at the
first restart (16.16 us), as the new cell did at tt, 1.32 V before G2C got its capacitor, so its
supply figure is missing. At ff_hot m1_ic comes out slightly negative before and after,
because the lone copy's gm/Id barely rises at a thousandth of the current there, so the figure
only says that M1 is deep in weak inversion. M1's drain margin is 0.43 kT/q against 0.51.

The other rows the PTAT bears on hold (commit c0460b2 for stab and sleep, c9a9573 for wake;
schematic blocks, extracted array):

| row | corner | before (CI run of de784d2) | after |
|---|---|---|---|
| ptat_stability (dB) | tt, ss_cold, ff_hot | 10.61, 11.61, 10.55 | 10.67, 11.56, 10.60 |
| powerdown_current (nA) | ff_hot | 82.9 (PTAT 11.98, comparator 24.71) | 74.4 (PTAT 12.18, comparator 15.52) |
| ptat_startup (us) | tt, ff_hot | 0.59, 0.50 | 0.68, 0.81 |
| wake_from_sleep (us) | tt, ff_hot | 13.30, 13.30 | 13.30, 13.30 |

At ss_cold `wake` stops in the CTAT's bipolar ("timestep too small" at 59.27 us), as it did at
43.08 us in the CI run, so its rows are void there. The PTAT's own restart at ss_cold takes
0.86 to 0.90 us in `ptat_check`. The comparator's branch in power-down fell by 9 nA because the
stacked IB and IN cascodes leak less into the bias diode and the sum node.

I_P fell 4.2% because M2 no longer sees 40 mV more V_DS than M1. That offset also straightened
I_P a little, so I_P now bends 0.19% off a line at tt.

The converter's codes moved down with I_P (`sweep`, commit c9a9573, schematic blocks, extracted
array, against the CI run of de784d2):

| corner | codes, -20 to 110 C, before | after | temp_error before | after |
|---|---|---|---|---|
| tt | 328 to 462 | 323 to 454 | -0.98 C | -0.89 C |
| ss_cold | 320 to 461 | 319 to 457 | -1.38 C | +1.32 C |
| ff_hot | 328 to 460 | 319 to 452 | +0.89 C | -2.16 C |

At ff_hot the codes from 40 to 90 C read 1.4 to 2.2 C below the line through the 0 and 100 C
codes, against at most 0.7 C before, and I_P bends more there (lin_err_max_pct 0.50% at ff_hot
from `ptat_check` at commit 604dcec, against at most 0.26% before). The row still holds, but
with 0.34 C of margin. Giving M2 back a V_DS offset of about 30 mV, for example with MRA at
0.15 um and a full I_P load (nU_T ln 2.7 above GN + V(RS)), should straighten I_P again without
losing the supply rejection. That needs the same set of runs again and is not done yet.

**Trip deck fell back to a transient in sample 29.** In the CI run of de784d2 sample 29's trip
deck at -20 C lost Newton at one point, x = 278 (+10 nA on the falling half), just past the
trip. The comparator's first gain stage there has to swing from high to low within one 2 nA step
(DEC from 0.24 to 0.41 V, AMP1 from 1.19 V to 10 mV). Newton failed within 400 iterations,
source stepping failed, and the transient fallback left a state that isn't a DC solution (GN of
the comparator 25 mV off its neighbours, AMP1 high at a current where the rising half had it
low). ngspice's gmin stepping solves the same point. Dynamic gmin stepping fails there, but true
gmin stepping (the devices' own gmin) ends in Newton on the unchanged circuit at DEC 0.4093 V
and AMP1 10.6 mV, the rising half's solution at +10 nA. Gmin stepping ahead of source stepping
took two to three times as long on the points that source stepping solves (the CI run's sample
4: 4.1 against 6.5 s at -10 C, 4.9 against 11.6 s at 10 C), and in the CI run the samples sent
up to 9 trip points each to source stepping. So a trip deck runs first as before. Only a deck
whose log shows the transient fallback, or that stops because the fallback failed too (sample 3
at -10 C in the first run after the PTAT change), runs again with `gminsteps=1` from the same
nodesets. If that fails as well, the deck settles on its own at its temperature and runs a third
time with `gminsteps=1`. Sample 8's first point at -20 C needed that: it found no Newton point
from the -10 C deck's first point with either option, nor from its own settle without gmin
stepping. A deck that falls back or stops on all three starts fails the sample. Since gmin
stepping starts from zero, where the PTAT core has its dead solution, every trip sweep must also
hold the core's VGP within 10 mV over all its points and at least 0.2 V below VDDA. The bench
prints `trip_reruns` and `gmin_stepping` beside `source_stepping`.

With these starts every one of the 30 samples gives a figure from Newton operating points, and
no deck's fallback is taken (`mismatch`, tt, commit c9a9573, schematic array, `array_devices =
2048` in each). Four samples needed reruns: 3 at -10 C, 6 and 10 at -20 C, and 8 at 0 C and at
-20 C, where it took its own settle. The figures over all 30 are a mean of +1.29 C and a sigma
of 4.05 C, so mean +- 3 sigma runs from -10.86 to +13.43 C against +-4 C. Samples 4 and 9 carry
the weak cascode bias mirror of `dac_switch` (bits_gain_pct -12.3% and -15.9%, code spans 90 and
73), the failure that sample 23 showed in the CI run before the PTAT's new devices moved every
later mismatch draw. Without those two the mean is +0.30 C and the sigma 1.26 C. The machine ran
at a load of 6 to 7 on its eight cores, and the CPU time was 52 to 115 s a sample (mean 73 s). A
sample without reruns took 52 to 85 s. Each rerun cost 30 to 45 s, and most of that went into
the failed first try, whose source stepping and transient fallback (refused anyway) took 32 s in
sample 3 at -10 C against 7 s for its gmin rerun.

| sample | err_c (C) | CPU-s | reruns | sample | err_c (C) | CPU-s | reruns | sample | err_c (C) | CPU-s | reruns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | +1.11 | 52 | 0 | 11 | +1.11 | 66 | 0 | 21 | +0.78 | 68 | 0 |
| 2 | +1.22 | 52 | 0 | 12 | +1.19 | 79 | 0 | 22 | -1.41 | 79 | 0 |
| 3 | +1.11 | 102 | 1 | 13 | +1.11 | 72 | 0 | 23 | +3.52 | 67 | 0 |
| 4 | +11.89 | 65 | 0 | 14 | +1.11 | 60 | 0 | 24 | -0.87 | 56 | 0 |
| 5 | -1.02 | 81 | 0 | 15 | -0.80 | 74 | 0 | 25 | -1.13 | 66 | 0 |
| 6 | +0.68 | 108 | 1 | 16 | -1.28 | 55 | 0 | 26 | -1.04 | 64 | 0 |
| 7 | +1.19 | 73 | 0 | 17 | +1.00 | 60 | 0 | 27 | -0.87 | 69 | 0 |
| 8 | +1.19 | 115 | 3 | 18 | -1.67 | 60 | 0 | 28 | +1.11 | 67 | 0 |
| 9 | +18.39 | 64 | 0 | 19 | +0.75 | 79 | 0 | 29 | -1.15 | 70 | 0 |
| 10 | +1.63 | 102 | 1 | 20 | -1.00 | 85 | 0 | 30 | +0.68 | 79 | 0 |

## DAC bias nodes woken with a boost

The boost described here was taken out again, because its timer stalled the converter decks
(see the last section). The long cascode-bias mirror stays.

Figures in this section come from single `signoff sim` runs outside CI, with the array from its
merged extraction and every other block from its schematic. Each names its folder under
`/work/runs/`.

**Bias nodes that settle before the first trials.** vb in `dac_ref` and VCP in `dac_switch` are
each a weak PMOS diode at eight units' current with a MOS reservoir, so their time constant is
a few microseconds. After a sleep (or from a cold supply) they were still drifting 7 to 9 us
after release, while the sequencer starts its first trial about 5 us after release. Both nodes
now get a wake-up boost. From release until an RC timer runs out, eight more diodes and eight
more sinks of the same density and geometry share the node, so it settles nine times faster
to the same level. When the boost ends the node is already where the single diode and sink
hold it, and the reservoir then filters the kicks of each trial as before. The pieces:

- The weak diodes are 0.4/15 um, the W/L of the former 1.6/60 um device with a sixteenth of its
  gate, because the diode's own gate charge limits how fast a boosted node can move.
- The boost diodes and sinks meet at their own node, and a single link (two short NMOS in
  series) carries only their difference current into vb or VCP. Their gates are switched as
  well: the diodes' gates to the node during the boost and to VDDA after it, the sinks' gates
  to the bias and to VSS.
- The timer node is held at VDDA in power-down and falls through a 0.15/70 um NMOS onto a
  35x35 um MIM capacitor after release. A weak inverter and two more stages turn its crossing
  into `bst`, which also falls whenever PD is high. The boost ends 4.0 us (tt), 4.1 us
  (ss_cold) and 5.0 us (ff_hot) after release (`settle_c4_*`, probe copy of `dac_step` on
  795ec54, before the softer first inverter of 9d588c2).
- Each cell has its own timer, since no port carries `bst` between them.

Measured on commit 9d588c2 (extracted array):

| row | limit | tt | ss_cold | ff_hot | before (de784d2) | runs |
|---|---|---|---|---|---|---|
| dac_settling | 0.25 LSB | 0.223 | 0.147 | 0.060 | 0.258, 0.298, 0.071 | `settle_f_dac_step_*` |
| gref_stability | 45 deg | 53.5 | 55.0 | 53.2 | 53.3, 53.8, 52.0 | `settle_d_stab_*` (795ec54, same loop) |
| powerdown_current | 100 nA | | | 89.8 | 82.9 | `settle_f_sleep_ff_hot` |
| active_current | 45 uA | 35.42 | | | 35.09 | `settle_f_active_tt` |
| dac_off_leakage | 0.25 LSB | 0.0011 | 0.0002 | 0.081 | 0.0013, 0.0022, 0.071 | `settle_d_leak_*` (795ec54) |

In the power-down figure the DAC branch reads 30.4 nA and `dac_ref` 15.1 nA.

The rows the change could touch elsewhere also hold: comparator_decision reads 12.3 ns (tt),
173 ns (ss_cold) and 8.2 ns (ff_hot) (`settle_i_cmp_step_*`), dac_unit_inversion 15.8 at tt
(`settle_i_unit_tt`), and `sweep` at tt gives the same codes as before, 328 to 462 from -20 to
110 C with temp_error -0.98 C (`settle_g_sweep_tt`), though it had to restart three decks.

The `wake` run at tt stopped with "timestep too small" in the CTAT bipolar at 22.27 us, in the
back-to-back conversions after the cold release, long after the boost had ended
(`settle_g_wake_tt`). A copy of the deck with `reltol=1e-4` ran through: the first code after
the cold release and the codes after the 1, 4 and 50 us sleeps all read 376, the settled code,
with t_code 13.80 us and wake_from_sleep 13.30 us, as in the CI run of de784d2
(`settle_g_wake_reltol_tt`). That copy is a check of the function only, and the tolerance is
not taken into the bench.

We looked at the waveforms behind the settling figures (the probe copy of `dac_step` saves
vb, VCP and the timer, `settle_c4_*`). From 7 us on, vb and VCP move by less than
0.5 mV/us at tt and ss_cold, and what is left at tt comes from two places outside the bias
nodes:

- In the 256 to 384 trial the DAC current crosses the numerator about 300 ns after the bits
  change, the comparator's input swings the sum node by about 80 mV, and the PTAT's output
  currents ring by +-1 LSB with a period near 0.5 us. The bank follows I_FS, so the DAC output
  rings with it. At 600 ns this trial happens to read -0.15 LSB, but it reads -0.34 LSB at
  760 ns, so the tt figure rests on the phase of that ringing. The same ringing was there
  before, where the drift of vb partly cancelled it.
- In the 384 to 448 trial GREF is still 0.05 mV above its final level at 600 ns (tau about
  100 ns), which is most of its -0.22 LSB. A faster GREF loop is the fix for both.

At ff_hot VCP still drifts about 5 mV/us for a few microseconds after the boost (vb about
2 mV/us). Leakage into the node when hot, most likely the off cascode-gate switches of the bits and
the reservoir's gate current, moves the level of the single diode more than that of nine, so the
node creeps from the boosted level to its own. It costs nothing at 600 ns in `dac_step`
(0.060 LSB), but the first conversion after a wake at ff_hot sees it.

**Cascode-bias mirrors sized for matching.** The mirror that sinks VCP's current (XBN1/XBN2)
was 0.3/0.13 um, and in one mismatch sample it passed 41 nA of 172 nA, so VCP sat at 0.669 V
against 0.582 V and every bit's upper segment left saturation at -20 C. It is now 1/8 um (8 um2,
sigma of V_T about 1.4 mV against 20 mV), in moderate inversion. A long NMOS passes tens of nA
at V_GS = 0 when hot, so a 0.3/0.13 um switch on PD opens its output in power-down, where VCP
floats up to VDDA. The bank copy that feeds it (XBCA/XBCB) is now one 0.15 um finger a unit,
like the bank; as one 1.2 um finger it carried about 20% less than eight units, so VCP sat 5 to
18 mV below vb.

vb's sink in `dac_ref` was the same kind of small mirror (0.5/0.13 um stacked, off the 16-unit
nb diode). vb now has its own copy of the VCP generator: an eight-unit bank copy, a 1/8 um
diode, a 1/8 um sink behind a power-down switch, and the same weak diode, reservoir and boost.
It costs eight units (about 0.2 uA). The nb mirror itself (XNBA/XNBB into the follower's sink
XXA/XXB and the start-up sense XSTD) stays short. Its mismatch moves the follower's current,
and with the follower in weak inversion we estimate that it moves DREF by about 5 mV per
sigma, a gain
error of the bank against the bits that the two-point fit takes out. Making it long changed
the GREF loop instead (below).

**Mismatch bench and the boost.** The DAC decks of `mismatch` start from nodesets taken 4 us
into a settle from a cold supply, 3.4 us after release, where the boost is still on. The DC
decks then have to switch the timer logic off and go to source stepping, and ngspice prints
its "Note: Starting source stepping" into the middle of the device listing, which the bench
refuses ("unreadable device listing line"). In the run on commit 7c7d0f8, seven of the first
eight samples to finish stopped there (`settle_j_mismatch_tt`, stopped by hand). A scratch copy
of the bench whose only change drops those notes from the log before the listing is read
(`settle_l_mismatch_tt`) got further, but every sample went to source stepping, each took
several minutes on the loaded machine, and samples 4 (source stepping failed) and 6 (singular
matrix) gave no figure. It was stopped after sample 10, before sample 23 came up:

| sample | 1 | 2 | 3 | 5 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|
| err_c (C) | -0.95 | +1.00 | -0.91 | -1.25 | -1.24 | -0.78 | +1.31 | -1.17 |

These eight alone give a mean of -0.50 C and a sigma of 1.04 C, but that is no figure for the
row, and the sample that read +16.8 C before was not reached. Open: either the DAC settles of the bench end after the boost
(5 us after release), or the timer is made so that the DC decks reach its final state
without stepping.

**Failures on the way.**

- *Nodes kept strong all the time.* With sixteen diodes and sinks on vb and VCP for the whole
  run, the nodes settled by 5 us but dac_settling read 0.188 LSB (tt) and 0.269 LSB
  (ss_cold). GREF's kick at each bit step cuts the bias copies' current for about 100 ns, and
  a fast node follows it (vb moved 5 mV). The boost is therefore switched off before the
  trials, and the reservoir filters those kicks afterwards.
- *Diodes switched at the drain only.* At the end of the boost the diodes' drains ran up to
  VDDA, their channels went into triode, and the extra gate charge lifted vb by about 30 mV.
  The diodes' gates are switched too.
- *A switch on each of diodes and sinks.* With `bst` falling over about 40 ns the diodes' switch
  (source at vb) opened before the sinks' switch (source below vb), and the sinks pulled vb down
  by 30 mV. One link for the difference current made the order irrelevant.
- *The nb mirror made long as a whole.* With the follower's sink long too, x became a higher
  impedance node and ff_hot settling went from 0.07 to 0.28 LSB. The follower's sink is short
  again, and vb got its own generator.
- *32 boost fingers.* The boost sinks' 256 um2 of gate on the bias diode slowed bn1 and nv to
  about 1.3 us while the boost was on, so the bias was still moving when it ended. Eight
  fingers settle with the bias.
- *Timer from a bias copy.* Discharged by a copy of nb or nv, the timer ran out after 1.5 to
  2.3 us, because the bias overshoots by four to five times while the sources start.
- *Timer on a PMOS resistor.* It ended 3.7 us (ff_hot) to 8.4 us (ss_cold) after release,
  the opposite order to the bias settling (ss_cold first, ff_hot last). The NMOS resistor
  gives the same order.
- *MOS timing capacitor.* An NMOS capacitor with the supply across it in power-down drew about
  500 nA of gate current at ff_hot (1.1 uA for both cells). The capacitor is MIM now, and it sits
  between tmr and VDDA so that it has no voltage in power-down either.
- *Gate current of the timing resistor.* At 0.15/140 um the NMOS resistor's own gate current
  (about 90 nA at ff_hot) fed tmr, which then settled at 0.22 V, close to the inverter's
  threshold. At 0.15/70 um with twice the capacitance it settles at 0.08 V.
- *Gate area on in power-down.* Every device that is on in power-down with the supply across
  its gate leaks through it (about 4 nA per um2 at ff_hot). A 0.15/4 um inverter NMOS and a
  0.3/0.5 um precharge PMOS cost about 5 nA a cell, and the sleep branch read 99.7 nA. They are
  small now.
- *Fast timer edge.* With a strong first inverter, the active-current run at tt stopped with
  "timestep too small" in the CTAT bipolar at 3.94 us, as the timer crossed its threshold. A
  softer first inverter (0.15/2 um PMOS, 0.15/0.5 um NMOS) and a weak `bst` pull-down let it
  finish.

Note that the reservoirs XVR and XBR are 200 um2 each (w is the total width over the fingers),
not 800 um2.

**GREF margin left near 54 deg.** The least margin is always the bank alone, where the loop
crosses at about 2.4 MHz and the bank's channel delay alone takes some 24 deg. The level shift
at 48 units in place of 32 moved it only from 53.5 to 54.3 deg at tt (`settle_h_stab48_tt`),
after 63 deg at 64 units had cost an overdamped step (fourth round). Reaching 65 deg means a
crossing near 1.3 MHz, which roughly doubles GREF's recovery time, and the 384 to 448 trial at
tt already carries 0.2 LSB of GREF tail at 600 ns. So the margin stays where it is until the
loop itself is reworked. With the bias nodes boosted it reads 53.5 deg (tt), 55.0 deg (ss_cold)
and 53.2 deg (ff_hot) against the locked 45 deg (`settle_d_stab_*`).

## What was kept after the boost and the regulated PTAT cascode

The last three sections were worked on side by side, each on the other cells of f1559aa. Put
together, two of their changes had to come out again. Figures are from single `signoff sim`
runs outside CI (schematic blocks, merged extracted array).

**The boost stalled the converter decks.** With the RC-timed boost of both bias nodes, the
softer first timer inverter and the new CTAT and PTAT, `sweep` at ss_cold lost all three
starts of its 10 C deck, each at 7.24 us in the CTAT bipolar. At that point the boost was still
on, 6.6 us after release and so in the middle of the trials, with the timer node ramping
slowly through the first inverter's threshold. `wake` at tt and at ss_cold stopped at 51.1 us,
4.9 us after the release that ends the 4 us sleep, in the same bipolar. With the same CTAT and
PTAT and the DAC cells of f1559aa, the ss_cold sweep converted every temperature with no
restart (-1.90 C). The boost was therefore taken out. A boost that ends at the first trial
needs a signal of the sequencer's wait (every bit low) in `dac_ref` as well as in the switch,
which is a new port, and it was not tried.

**The regulated M2 cascode slowed the DAC trials.** With the old DAC cells and the new CTAT,
`dac_step` read 0.271 LSB (tt) and 0.309 LSB (ss_cold) on the PTAT of f1559aa, against 0.343
and 0.430 LSB on the regulated one. The sum node swings by about 80 mV when the DAC current
crosses the numerator, and the regulated PTAT's outputs ring at that step. The PTAT of
f1559aa was put back, so I_P still follows the supply as before (3.25%/V at tt, 27 C, outputs
held), and the code's supply sensitivity comes from I_P alone now that the CTAT's is 0.63%/V.

**The long cascode-bias mirror costs settling at ss_cold.** With the PTAT of f1559aa and the
new CTAT, `dac_step` at ss_cold read 0.309 LSB with the 0.3/0.13 um mirror, 0.412 LSB with the
1/8 um mirror and its power-down switch, 0.420 LSB with a 0.5/2 um mirror, and 0.459 LSB when
the bank copy feeding it was also drawn one finger a unit. The 1/8 um mirror stays, because one
sample in 30 put every bit's upper segment out of saturation with the short one, and the bank
copy stays one 1.2 um finger.

**Bipolar stops in `wake`.** The stops named the CTAT's npn13G2 and followed its VBIC card
(the table in the CTAT section). They came at clock edges or while the comparator decided, with
every CTAT node flat, and the conversion decks, which step at most 20 ns, converted without
restarts. `wake` stepped up to 100 ns. With steps of at most 20 ns it ran to its figures at
tt, ss_cold and ff_hot and met its four rows there (13.80 us to the first code, 13.30 us after
each sleep, PTAT start 0.60, 0.73 and 0.50 us, CTAT start 1.15, 1.29 and 1.76 us), at 349
CPU-s at ss_cold. A smaller step only makes the run more accurate, so no figure of the bench
was compared against the 100 ns runs, most of which stopped.

## Crossings and the code's supply sensitivity

`make crossings` on d9342d5 (`doc/crossings.md`) ran 39 benches. `sleep` now gives a figure at
all five crossings (0.13 nA at slow and cold, 83.5 nA at fast, hot, worst-case passives). Three
cases are open and listed in `signoff/pending`:

- `sweep` at slow, best-case passives, 1.08 V reads +2.73 C after the fit, over the 2.5 C
  limit, while the other three sweep crossings read +1.37 C (slow, 1.32 V), -1.00 C (fast,
  1.08 V) and -0.93 C (fast, worst-case passives, 1.32 V).
- `cmp_loop` at slow, 1.32 V, -20 C finds no Newton point for its all-bits-off state from its
  settled nodesets, as in the earlier record.
- `stab` at slow, best-case passives, -20 C stops in the CTAT bipolar about 25 ns after release,
  in its settling transient, where the earlier record ran.

At typical and 27 C the transistors convert to 380, 378 and 375 on 1.08, 1.2 and 1.32 V, about
-21 LSB/V, which is -3 C at 1.32 V for a part fitted at 1.2 V. The model fitted at 1.2 V
gives 377, 378 and 379: its supply terms come from the DAC decks at +-10% supply and have the
wrong sign, so the supply-step records in `doc/records.md` do not describe the transistors.
With the CTAT's supply rejection in place (-0.63%/V), what moves the code is not yet found.

## Repeated conversions and the comparator's input loop

**Codes that hang on the trial before.** With the sequencer converting back to back, the
codes after the first came out 1 to 2 LSB off the first code at slow corners: at ss_cold,
100 C 452 and then 450, 450, 450; at ss, 1.32 V, -20 C 323 and then 321. Fitted on the repeated
codes the ss_cold sweep read +3.33 C at 110 C, and at ss, 1.32 V the first code within 1 LSB of
the kept one came 22.8 us after release (`b0_sweep_ss`, `b0_wake_ss132`, on the cells of
9ee7daf with the benches below). With a 4 us clock every conversion gave the same code, so the
trials had too little time, but the DAC alone was not what was slow. With the sum node held by
a source at 0.70 V, the trial 464 after the rejected 480 was within 0.6 LSB of its final value
500 ns after the step (ss_cold, 100 C), against 12 LSB with the real comparator. The sum node
swung between 0.56 and 0.76 V over the trials and was still moving when the decision began.
Two things made the DAC output follow it:

- The comparator's class-AB shift restored GP through 15 nA on the 0.5 pF bypass, a time
  constant near 1 us, so after each large swing the followers' split drifted back for the
  rest of the trial and IN drifted with it (60 mV/us at ss, 1.32 V, -20 C).
- At ss, 1.08 V and above about 90 C the bit cascodes had no headroom under the sum node
  (bit 8's drain 0.70 V, the sum node 0.65 to 0.71 V), so the bit drains, and through the
  units' gate-drain capacitance GREF, followed every swing of IN.

**Fix.** The comparator's gain stage now runs at IB into GN (four load units in place of two),
the shift sink carries about 30 nA, and the input device is 0.4/10 um, so that IN rests lower
(0.54 V at ss, -20 C and 0.64 V at ss, 110 C during the decisions). The reservoirs on VCP and vb are 100 um2 each in place of 200 um2, so both bias
nodes settle faster after a wake and recover faster from each bit's kick. The structure is
unchanged: the same class-AB current comparator, the same switched-current-mirror DAC and no
switch in a ratio branch. The bit cascodes still run with only 30 to 40 mV at ss, 1.08 V and
above 90 C, but IN now sits still by the decision, and the conversions there repeat their
codes.

**Attempts on the way** (single `signoff sim` or scratch runs outside CI, merged extracted
array, every other block from its schematic):

- A shift sink of eight times the former current (about 120 nA) made every repeated code
  equal to the first at ss, 1.32 V, but it raised the followers' standing current, and with it
  the sense mirrors' offset. `cmp_step` then never decided the half-LSB case at ff_hot or
  ss_cold (497 ns), and four of 30 mismatch samples tripped outside the bench's +-96 nA sweep.
  Twice the former current decides in 8 to 13 ns at every corner.
- A bypass of half the size (4x8 um) settled the 480 to 464 trial better at ff_hot (0.21 LSB at
  500 ns against 0.42) and met dac_settling at tt (0.237 LSB against 0.286 with 8x8 um), but left only 43.7 deg in `cmp_loop` at tt, near balance (code 384),
  against the 45 deg of comparator_loop_stability. At 6x8 um it was 48.5 deg, and `cmp_loop`'s
  ss_cold operating point then came only from ngspice's fallback. The bypass stays 8x8 um
  (51.6 deg at tt, code 384).
- An input device of 0.6/10 um put IN at 0.42 V at ss, -20 C, below the numerator cascode's
  drain (0.46 V), so the numerator followed IN and the codes fell by 8. At 0.3/10 um IN sat
  only about 20 mV above that drain. The numerator's cascode and the bit cascodes leave IN a window
  of only about 0.55 to 0.68 V at -20 C and 0.50 to 0.56 V at 110 C on 1.08 V, and an input
  device on a PTAT current moves the other way, so 0.4/10 um sits at the cold end.
- Pull-ups of the switch's gate drivers delayed by one more inverter, so that they turn on only
  after the transmission gates are off, changed nothing (0.66 against 0.60 LSB at 500 ns,
  ff_hot, 480 to 464), so the kick of a bit turning off is not a crowbar current. It was not
  kept.
- The reservoirs at a quarter (50 um2) left dac_settling at 0.25 LSB at ff_hot; at half they
  read 0.13 to 0.22 LSB, both with an earlier comparator variant (0.2/10 um input, 120 nA
  shift sink).

**What is left of dac_settling at tt.** In the CI run of 0daa464 the 256 to 384 trial reads
-0.02 LSB at 500 ns, -0.29 LSB at 600 ns and -0.02 LSB again at 800 ns, while GREF stays within
0.07 mV of its final level from 400 ns on, no more at 600 ns than at 500 ns. The dip starts when the comparator's preset ends at
500 ns, and the numerator current moves by about 7 nA with it, so the sum node moves at the
decision. The sum node itself is not saved in `dac_step`, so how far it moves was not read.

**Simulator stops met on the way.** On the variant with the 4x8 um bypass, `cmp_loop`'s settling
transient at ss_cold stopped with "timestep too small" on node `cmp` at 12.16 us, just after all
bits turned on. Slowing the bench's bit edges from 2 to 100 ns moved the stop into the CTAT
bipolar at 8.04 us, so the bench was left as it was. With the 8x8 um bypass it ran in CI. On the
variant with the 120 nA shift sink, `wake` at ss_cold stopped in the same bipolar at 3.09 us.

**Bench time.** Three conversions a deck doubled `sweep`'s CPU time, and a whole `signoff run` of
the design above took 148 CPU-minutes of bench time, against 120 for all of CI. `.option
chgtol=1e-13` cut the conversion decks by about 40%, but it is not a free setting: over the
three sweeps, with and without it, every first code was equal, while one repeated code at
ff_hot, 60 C, read 408 against 407 (two `signoff` runs of the same design outside CI), and `wake` at tt stopped
in the CTAT bipolar at 121.5 us with it. The model bench's 14 codes at tt with it (331 to 462) equal the first codes of the tt sweep
without it. So `sweep` and `wake` run without it, `sweep` converts
twice after each release (the first code and a repeated one), and only the model bench's
conversion decks, which read first codes alone, take chgtol. In the runs of the ss_cold sweep
before the fix, the second and third conversions differed at one temperature of 14 (0 C, 345
against 344), so a third conversion would catch a little more. From the sweeps without chgtol
the fit reads -0.95 and +0.95 C (ss_cold, first and repeated codes), -1.00 and +1.19 C (tt) and
-1.41 C for both at ff_hot, and the clean-clone CI run of 0daa464 read the same, with
2351 CPU-s for `sweep` and 110 CPU-minutes for all the benches.
