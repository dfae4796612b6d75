* the top with its comparator deciding (CLK low); bits 8 and 7 from one source, the rest from another
.include $ROOT/cells/phorvo.sp
VDDA vdda 0 {supply}
VDDD vddd 0 {supply}
VPD pd 0 {release}
VCLK clk 0 0
VBH bh 0 {bits_high}
VBL bl 0 {bits_low}
CCMP cmp 0 3f
Xtop vdda vddd 0 pd clk bl bl bl bl bl bl bl bh bh cmp phorvo
ICINJ 0 xtop.xcmp.ina dc 0 ac 0
* 1 pA a volt from every node, because the settling transient otherwise stalls on the
* comparator's output node while only picoamperes flow after release
.option method=gear rshunt=1e12
