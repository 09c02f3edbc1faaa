.subckt vtamp hp hn ta tb clk outa outb sgn m5 m4 m3 m2 m1 m0 vpwr vgnd

* input quad
* 0.75 um2 each keeps the hold load near 36 fF a gate pair; l=0.5 for square-law matching
xia1 da hp cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia2 da ta cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib1 db hn cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xib2 db tb cs vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* hold charge compensation
* The tail pulls cs down at the clock edge and the input channels then draw about 3 fC each from the
* floating hold nodes (370 mV of droop across the array without this). A half-size device with source
* and drain on the clock gives that charge back as its own channel vanishes.
xdp clk hp clk vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xdn clk hn clk vgnd sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08

* cascodes
* keep the input drains near 1 V while the outputs fall, so little drain swing reaches the hold nodes
xca outa vpwr da vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb outb vpwr db vgnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* a switch, not a current source: cs stays near ground so the low taps keep their overdrive
xt cs clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
xpa outa clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb outb clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node load
* sets the discharge near 0.4 ns at tt, which gives about 0.7 ps/mV
xla outa vgnd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xlb outb vgnd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1

* sign steering
* Bank a joins the side to be slowed and bank b the other side. PMOS passes the whole swing
* from vpwr down to the first gate's threshold at every corner.
xsgp sgnb sgn vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgn sgnb sgn vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsaa outa sgnb topa vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsab outb sgn topa vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsba outa sgn topb vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbb outb sgnb topb vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bank a
* Each bit differs from its bank b partner by 0.09 to 2.88 um of length, so each step is the
* difference of two units (0.21 to 6.6 fF at tt); a whole unit would be a 13 mV step.
xca0 topa ba0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.09 mult=1
xca1 topa ba1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.18 mult=1
xca2 topa ba2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.36 mult=1
xca3 topa ba3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.72 mult=1
xca4 topa ba4 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.44 mult=1
xca5 topa ba5 sky130_fd_pr__cap_mim_m3_1 w=1 l=3.88 mult=1
xna0 ba0 m0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna1 ba1 m1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2 ba2 m2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna3 ba3 m3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna4 ba4 m4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna5 ba5 m5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bank b
* equal units, so both banks load their sides alike at magnitude 0 whatever the sign
xcb0 topb bb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xcb1 topb bb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xcb2 topb bb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xcb3 topb bb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xcb4 topb bb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xcb5 topb bb5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
xnb0 bb0 m0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb1 bb1 m1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb2 bb2 m2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb3 bb3 m3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb4 bb4 m4 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb5 bb5 m5 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
cwa outa vgnd 4f
cwb outb vgnd 4f
cwt cs vgnd 2f

.ends vtamp
