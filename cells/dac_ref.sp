* Regulated class-AB diode of the DAC bank: holds DREF, drives GREF
.subckt dac_ref VDDA VSS PD GREF DREF

* power-down inverter
XPDP pdb PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XPDN pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* integral path
* DREF carries only gate loads here, so the bank's current equals the sinks' at DC. It
* integrates their difference on about 12 pF, and the 20 kohm in series gives the loop its
* zero near 0.7 MHz, below the 1 to 1.5 MHz crossing at tt.
XRZ DREF dz VSS rppd w=0.5u l=39u b=0
XCD1 VSS dz VSS VSS sg13_lv_nmos w=20u l=13.8u ng=2
XCD2 VSS dz VSS VSS sg13_lv_nmos w=20u l=13.8u ng=2
XCD3 VSS dz VSS VSS sg13_lv_nmos w=20u l=13.8u ng=2
XCD4 VSS dz VSS VSS sg13_lv_nmos w=20u l=13.8u ng=2

* sense gate, joined to DREF while running, held at VDDA in power-down
XTGN sg pdb DREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTGP sg PD DREF VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XSGU sg pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* sense device
* Moderate inversion at about 0.65 uA, so its current still grows steeply as DREF falls: the
* pull-down on GREF is class AB. Its V_SG sets the bank's V_SD (0.5 V at tt). W/L is low so
* that V_SG stays above 0.36 V at ff_hot, where a V_SD of 0.3 V cost the bank 10% of its current.
XMS nx sg VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
* The NMOS mirror is stacked short devices: a long or single device at V_GS = 0 passed up to
* 240 nA from GREF, held at VDDA, in power-down at ff_hot.
XNXA nx nx nxs VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNXB nxs nx VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* GREF push-pull
* sink of about eight sense currents against a diode of 192 bank units (5.3 uA at tt)
* The loop probe sits in the sink's drain lead, the loop's one path back to GREF.
XNOA gsink nx nos VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XNOB nos nx VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
Vprobe gsink GREF 0
XPUA GREF GREF pus VDDA sg13_lv_pmos w=28.8u l=9u ng=192
XPUB pus GREF VDDA VDDA sg13_lv_pmos w=28.8u l=9u ng=192

* power-down clamps
XOFG GREF pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XOFN nx PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends dac_ref
