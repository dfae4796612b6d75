* Regulated class-AB diode of the DAC bank: holds DREF, drives GREF
.subckt dac_ref VDDA VSS PD GREF DREF

* power-down inverter
* long PMOS, off with the whole supply across it in power-down
XPDP pdb PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
XPDN pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bias from 16 bank units, one finger a unit
* The NMOS of this mirror are stacked short devices, because at L = 0.5 um they pass several
* nA at V_GS = 0 when hot, and the follower sink XXA holds x at VDDA in power-down.
XQA qs GREF VDDA VDDA sg13_lv_pmos w=2.4u l=11u ng=16
XQB nb GREF qs VDDA sg13_lv_pmos w=2.4u l=11u ng=16
XNBA nb nb nbs VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNBB nbs nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* cascode bias replica at eight units
* The weak diode and its reservoir copy the switch's VCP generator, reservoir size included,
* so that DREF moves with the bit drains while VCP recovers from a step or a wake.
XVD vb vb VDDA VDDA sg13_lv_pmos w=1.6u l=60u ng=1
XVR VDDA vb VDDA VDDA sg13_lv_pmos w=5u l=20u ng=2
XVBA vb nb vbs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XVBB vbs nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* flipped follower on DREF
* The follower runs at the bit cascodes' density (bit 5's device, 32 units), so DREF sits at
* the bits' drain level. It drives the supply device through a PMOS level shift, because the
* supply device's own V_SG would leave the follower in triode at ff_hot.
XMF xf vb DREF VDDA sg13_lv_pmos w=7.04u l=0.13u ng=2
* Opens the follower's drain in power-down. With x held at VDDA the short, wide follower
* otherwise fed about 36 nA into DREF at ff_hot, which the off sinks took to ground. It sits
* in series with the follower's current sink, so its resistance only moves x.
XMFS x pdb xf VSS sg13_lv_nmos w=2u l=0.13u ng=2
XXA x nb xs VSS sg13_lv_nmos w=2u l=0.13u ng=2
XXB xs nb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XLS VSS x g2 VDDA sg13_lv_pmos w=2u l=0.5u ng=1
* level shift at 32 units: at 16 the pole at g2 cost 7 deg of GREF margin, and g2 slewed up
* too slowly after the 0 to 256 step, so DREF ran up to 1.1 V for 200 ns at ff_hot
XLA ls GREF VDDA VDDA sg13_lv_pmos w=4.8u l=11u ng=32
XLB g2 GREF ls VDDA sg13_lv_pmos w=4.8u l=11u ng=32
* The supply device sources the bank's shortfall, over 10 uA in the 0 to 256 step. Its
* width is also its leak into DREF in power-down (about 0.7 nA/um at ff_hot).
XMS DREF g2 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1

* shortfall copy, half the supply device, into a 1:5 mirror
* The mirror gain sits in the NMOS, where it costs no power-down leak, and makes the loop
* gain 2.5 with the push-up below.
XMC y g2 VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1
XYA y y ys VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XYB ys y yt VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XYC yt y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* GREF push-pull
* The push-up is 80 bank units on GREF and the sink carries 2.5 times the supply device, which
* carries the follower's 32 units, so the bank carries exactly the sinks' current as a ratio
* of unit counts, at every corner. The sink is a stack of three, off with GREF at VDDA.
XZA GREF y zs VSS sg13_lv_nmos w=4u l=0.13u ng=4
XZB zs y zt VSS sg13_lv_nmos w=4u l=0.13u ng=4
XZC zt y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XPUA ps GREF VDDA VDDA sg13_lv_pmos w=12u l=11u ng=80
XPUB GREF GREF ps VDDA sg13_lv_pmos w=12u l=11u ng=80

* start-up
* No bias flows while GREF is at VDDA after release, so a weak pull-up on st turns on the
* kick device, which pulls g2 down until the bias copy holds st low.
XSTU st PD VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1
XSTD st nb VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XKICK g2 st ks VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKICKB ks st VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* power-down clamps
XOFG GREF pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XOFX x pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XOFL g2 pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XOFV vb pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XOFY y PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFN nb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFS st PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* DREF to VSS in power-down, so that the off sinks see no drain voltage. Left floating,
* DREF held near 0.7 V for microseconds after each sleep and the sinks leaked about 40 nA.
XOFD DREF PD dd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFDB dd PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends dac_ref
