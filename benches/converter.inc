* Bench harness: supply, 1 MHz clock, reset, sequencer in d_cosim and the top
* The deck adds the supply (vdda_source), PD (pd_source) and its measurements.

.model seq_logic d_cosim simulation="$ROOT/build/seq/seq_cosim.so"
.model to_logic adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=20p fall_delay=20p
* sg13g2 gate edges at a few fF: about 60 ps
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=60p t_fall=60p

* supply and bench signals, through real source impedances
RDDA vdda_source vdda 2
VCLK clk_source 0 pulse(0 {vddd} 0.5u 100p 100p 0.4999u 1u)
RCLK clk_source clk 500
VRST rst_source 0 pwl(0 0 0.2u 0 0.2002u {vddd})

* sequencer
Ain [rst_source pd_source clk cmp] [drst dpd dclk dcmp] to_logic
Aseq [drst dpd dclk dcmp] [dsleep ddone dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 db8 db7 db6 db5 db4 db3 db2 db1 db0] seq_logic
Aout [dsleep ddone dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 db8 db7 db6 db5 db4 db3 db2 db1 db0] [sleep_out done c8 c7 c6 c5 c4 c3 c2 c1 c0 b8_out b7_out b6_out b5_out b4_out b3_out b2_out b1_out b0_out] to_analog

* logic outputs drive the analog inputs through a gate's output resistance
RSLP sleep_out sleep 1k
RB0 b0_out b0 1k
RB1 b1_out b1 1k
RB2 b2_out b2 1k
RB3 b3_out b3 1k
RB4 b4_out b4 1k
RB5 b5_out b5 1k
RB6 b6_out b6 1k
RB7 b7_out b7 1k
RB8 b8_out b8 1k

* the comparator output sees one flop input and its wire
CCMP cmp 0 3f

Xtop vdda vdda 0 sleep clk b0 b1 b2 b3 b4 b5 b6 b7 b8 cmp phorvo

