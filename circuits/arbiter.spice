.subckt arbiter ina inb clk q vdd vss

* local clock inverter
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only opens the hold latch at the rising edge
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes the hold latch fast at the falling edge

* nand arbiter
* The inputs sit at the bottom of each nfet stack, so the stack's inner node
* is precharged during reset and the cross-coupled nfet regenerates with its
* source near ground. This settles a 2 ps difference about 13% sooner at the slow corner.
xnap1 na ina vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets na within the 2 ns low phase
xnap2 na nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop pfet, matched to xnbp2
xnan1 sa ina vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input, 2.5 um of gate on the interpolating inverter
xnan2 na nb sa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop nfet, sets the regeneration time constant
xnbp1 nb inb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xnap1
xnbp2 nb na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xnap2
xnbn1 sb inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of xnan1
xnbn2 nb na sb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of xnan2

* clocked hold latch
* Each side is an oai21 gate, so the latch takes na or nb only while clkb is low and holds
* a plain cross-coupled pair otherwise. It closes on the falling clk edge, before
* the arbiter inputs return low in an order that can flip the nand pair.
xgate gate clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared by both sides, at most one conducts
xsetp hold na gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second of two in series, set edge on the decision path
xholdp hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static pull-up only, minimum
xholdn hold holdb holdm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down on the decision path
xholdna holdm na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xholdn
xholdnc holdm clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds only, no speed needed
xresetp holdb nb gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xsetp
xholdbp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xholdp
xholdbn holdb hold holdbm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xholdn
xholdbnb holdbm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xholdna
xholdbnc holdbm clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of xholdnc

* output buffer
xoutn q holdb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 fF of pin and back-end flip-flop
xoutp q holdb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice xoutn for equal edges

* estimated wire load
cwina ina vss 0.5f
cwinb inb vss 0.5f
cwna na vss 0.5f
cwnb nb vss 0.5f
cwclkb clkb vss 1f
cwhold hold vss 0.5f
cwholdb holdb vss 0.5f

.ends arbiter
