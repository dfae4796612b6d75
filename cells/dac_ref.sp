* Regulated class-AB diode of the DAC bank: holds DREF, drives GREF
.subckt dac_ref VDDA VSS PD GREF DREF

* power-down inverter
XPDP pdb PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XPDN pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bias from 16 bank units, one finger a unit
XQA qs GREF VDDA VDDA sg13_lv_pmos w=2.4u l=9u ng=16
XQB nb GREF qs VDDA sg13_lv_pmos w=2.4u l=9u ng=16
XNBA nb nb nbs VSS sg13_lv_nmos w=1u l=0.5u ng=1
XNBB nbs nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* cascode bias replica at eight units
* The weak diode and its reservoir copy the switch's VCP generator, so that DREF moves with
* the bit drains while VCP recovers from a step.
XVD vb vb VDDA VDDA sg13_lv_pmos w=1.6u l=60u ng=1
XVR VDDA vb VDDA VDDA sg13_lv_pmos w=10u l=20u ng=4
XVBA vb nb vbs VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XVBB vbs nb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* flipped follower on DREF
* The follower runs at the bit cascodes' density (bit 5's device, 32 units), so DREF sits at
* the bits' drain level. It drives the supply device through a PMOS level shift, because the
* supply device's own V_SG would leave the follower in triode at ff_hot.
XMF x vb DREF VDDA sg13_lv_pmos w=7.04u l=0.13u ng=2
XXA x nb xs VSS sg13_lv_nmos w=2u l=0.5u ng=2
XXB xs nb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XLS VSS x g2 VDDA sg13_lv_pmos w=2u l=0.5u ng=1
XLA ls GREF VDDA VDDA sg13_lv_pmos w=2.4u l=9u ng=16
XLB g2 GREF ls VDDA sg13_lv_pmos w=2.4u l=9u ng=16
* The supply device sources the bank's shortfall, over 10 uA in the 0 to 256 step, so it is wide.
XMS DREF g2 VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2

* shortfall copy, twice the supply device
XMC y g2 VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4
XYA y y ys VSS sg13_lv_nmos w=4u l=0.13u ng=4
XYB ys y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4

* GREF push-pull
* The push-up is 64 bank units on GREF and the follower carries half of that, so the bank
* carries exactly the sinks' current as a ratio of unit counts, at every corner.
XZA gdrive y zs VSS sg13_lv_nmos w=4u l=0.13u ng=4
XZB zs y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XPUA ps GREF VDDA VDDA sg13_lv_pmos w=9.6u l=9u ng=64
XPUB gdrive GREF ps VDDA sg13_lv_pmos w=9.6u l=9u ng=64
Vprobe gdrive GREF 0

* start-up
* No bias flows while GREF is at VDDA after release, so a weak pull-up on st turns on the
* kick device, which pulls g2 down until the bias copy holds st low.
XSTU st PD VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1
XSTD st nb VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XKICK g2 st VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* power-down clamps
XOFG GREF pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XOFX x pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XOFL g2 pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XOFV vb pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XOFY y PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFN nb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOFS st PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends dac_ref
