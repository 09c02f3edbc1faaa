.subckt arbiter ina inb clk q vpwr vgnd

* local clock inverter
xclkn clkb clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only opens the hold latch at the rising edge
xclkp clkb clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closes the hold latch fast at the falling edge

* nand arbiter
* The inputs sit at the bottom of each nfet stack and the loop nfets at the top.
* This order settles a 2 ps difference about 13% sooner at the slow corner.
xnap1 na ina vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets na within the 2 ns low phase
xnap2 na nb vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop pfet, matched to xnbp2
xnan1 sa ina vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input, 2.5 um of gate on the interpolating inverter
xnan2 na nb sa vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ loop nfet, sets the regeneration time constant
xnbp1 nb inb vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xnap1
xnbp2 nb na vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xnap2
xnbn1 sb inb vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of xnan1
xnbn2 nb na sb vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of xnan2

* clocked hold latch
* Each side is an oai21 gate, so the latch takes a low na or nb only while clk
* is high and holds as a cross-coupled pair otherwise, ignoring the reset state.
* It must close on the falling clk edge, because the inputs then return low in
* either order and the winner falling first flips the nand pair.
xgate gate clkb vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared, only one side sets at a time
xsetp hold na gate vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series on the decision path
xholdp hold holdb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static pull-up only, minimum
xholdn hold holdb holdm vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down on the decision path
xholdna holdm na vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xholdn
xholdnc holdm clkb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds only, no speed needed
xresetp holdb nb gate vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xsetp
xholdbp holdb hold vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xholdp
xholdbn holdb hold holdbm vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xholdn
xholdbnb holdbm nb vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xholdna
xholdbnc holdbm clkb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of xholdnc

* output buffer
xoutn q holdb vgnd vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 fF of pin and back-end flip-flop
xoutp q holdb vpwr vpwr sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice xoutn for equal edges

* estimated wire load
cwina ina vgnd 0.5f
cwinb inb vgnd 0.5f
cwna na vgnd 0.5f
cwnb nb vgnd 0.5f
cwclkb clkb vgnd 1f
cwhold hold vgnd 0.5f
cwholdb holdb vgnd 0.5f

.ends arbiter
