* PMOS unit array of the switched-current-mirror DAC, as a binary tree

.subckt dac_unit D G S VDDA
* ratio device 0.15/22 um, inversion coefficient 10.5 to 18 at 27 nA (unit bench): W at the minimum keeps
* the gate load (C_u/g_u grows with W^2) settleable, L sets the strong inversion
* Two series segments of L/2 carry the long channel's delay into the quasi-static models. S, the node
* between them, is shared by every unit of a bit, so the bit's segments are parallel devices that an
* extraction can merge exactly; by symmetry it sits at one voltage in every unit.
XMA D G S VDDA sg13_lv_pmos w=0.15u l=11u ng=1
XMB S G VDDA VDDA sg13_lv_pmos w=0.15u l=11u ng=1
.ends dac_unit

.subckt dac_u2 D G S VDDA
X0 D G S VDDA dac_unit
X1 D G S VDDA dac_unit
.ends dac_u2

.subckt dac_u4 D G S VDDA
X0 D G S VDDA dac_u2
X1 D G S VDDA dac_u2
.ends dac_u4

.subckt dac_u8 D G S VDDA
X0 D G S VDDA dac_u4
X1 D G S VDDA dac_u4
.ends dac_u8

.subckt dac_u16 D G S VDDA
X0 D G S VDDA dac_u8
X1 D G S VDDA dac_u8
.ends dac_u16

.subckt dac_u32 D G S VDDA
X0 D G S VDDA dac_u16
X1 D G S VDDA dac_u16
.ends dac_u32

.subckt dac_u64 D G S VDDA
X0 D G S VDDA dac_u32
X1 D G S VDDA dac_u32
.ends dac_u64

.subckt dac_u128 D G S VDDA
X0 D G S VDDA dac_u64
X1 D G S VDDA dac_u64
.ends dac_u128

.subckt dac_u256 D G S VDDA
X0 D G S VDDA dac_u128
X1 D G S VDDA dac_u128
.ends dac_u256

.subckt dac_array VDDA GREF DREF G0 G1 G2 G3 G4 G5 G6 G7 G8 D0 D1 D2 D3 D4 D5 D6 D7 D8

* bank of 512 units, diode side
Xbank0 DREF GREF SB VDDA dac_u256
Xbank1 DREF GREF SB VDDA dac_u256

* binary bits, one inner rail a bit
Xbit8 D8 G8 S8 VDDA dac_u256
Xbit7 D7 G7 S7 VDDA dac_u128
Xbit6 D6 G6 S6 VDDA dac_u64
Xbit5 D5 G5 S5 VDDA dac_u32
Xbit4 D4 G4 S4 VDDA dac_u16
Xbit3 D3 G3 S3 VDDA dac_u8
Xbit2 D2 G2 S2 VDDA dac_u4
Xbit1 D1 G1 S1 VDDA dac_u2
Xbit0 D0 G0 S0 VDDA dac_unit

* spare unit held off, completes the 32 x 32 grid
Xspare VDDA VDDA SSPARE VDDA dac_unit

.ends dac_array
