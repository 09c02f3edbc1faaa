.subckt vtamp_array hp hn t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127 trim128 trim129 trim130 trim131 trim132 trim133 trim134 trim135 trim136 trim137 trim138 trim139 trim140 trim141 trim142 trim143 trim144 trim145 trim146 trim147 trim148 trim149 trim150 trim151 trim152 trim153 trim154 trim155 trim156 trim157 trim158 trim159 trim160 trim161 trim162 trim163 trim164 trim165 trim166 trim167 trim168 trim169 trim170 trim171 trim172 trim173 trim174 trim175 trim176 trim177 trim178 trim179 trim180 trim181 trim182 trim183 trim184 trim185 trim186 trim187 trim188 trim189 trim190 trim191 trim192 trim193 trim194 trim195 trim196 trim197 trim198 trim199 trim200 trim201 trim202 trim203 trim204 trim205 trim206 trim207 trim208 trim209 trim210 trim211 trim212 trim213 trim214 trim215 trim216 trim217 trim218 trim219 trim220 trim221 trim222 trim223 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 oa8 oa9 oa10 oa11 oa12 oa13 oa14 oa15 oa16 oa17 oa18 oa19 oa20 oa21 oa22 oa23 oa24 oa25 oa26 oa27 oa28 oa29 oa30 oa31 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 ob11 ob12 ob13 ob14 ob15 ob16 ob17 ob18 ob19 ob20 ob21 ob22 ob23 ob24 ob25 ob26 ob27 ob28 ob29 ob30 ob31 vpwr vgnd

* clock tree
* four inverting stages keep the tails in phase with clk; each last stage drives eight amplifiers (about 120 fF)
xck1p ck1 clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ck1 clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ck2 ck1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck2n ck2 ck1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck3p0 ck3_0 ck2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n0 ck3_0 ck2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p0 cka_0 ck3_0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n0 cka_0 ck3_0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck3p1 ck3_1 ck2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n1 ck3_1 ck2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p1 cka_1 ck3_1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n1 cka_1 ck3_1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck3p2 ck3_2 ck2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n2 ck3_2 ck2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p2 cka_2 ck3_2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n2 cka_2 ck3_2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xck3p3 ck3_3 ck2 vpwr vpwr sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xck3n3 ck3_3 ck2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck4p3 cka_3 ck3_3 vpwr vpwr sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xck4n3 cka_3 ck3_3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* amplifiers
* amplifier a sits at transition 2a+1: tap 2a+1 on side b, tap 63-2a on side a; branch b of the tree drives segment b
xa0 hp hn t63 t1 cka_0 oa0 ob0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vpwr vgnd vtamp
xa1 hp hn t61 t3 cka_0 oa1 ob1 trim7 trim8 trim9 trim10 trim11 trim12 trim13 vpwr vgnd vtamp
xa2 hp hn t59 t5 cka_0 oa2 ob2 trim14 trim15 trim16 trim17 trim18 trim19 trim20 vpwr vgnd vtamp
xa3 hp hn t57 t7 cka_0 oa3 ob3 trim21 trim22 trim23 trim24 trim25 trim26 trim27 vpwr vgnd vtamp
xa4 hp hn t55 t9 cka_0 oa4 ob4 trim28 trim29 trim30 trim31 trim32 trim33 trim34 vpwr vgnd vtamp
xa5 hp hn t53 t11 cka_0 oa5 ob5 trim35 trim36 trim37 trim38 trim39 trim40 trim41 vpwr vgnd vtamp
xa6 hp hn t51 t13 cka_0 oa6 ob6 trim42 trim43 trim44 trim45 trim46 trim47 trim48 vpwr vgnd vtamp
xa7 hp hn t49 t15 cka_0 oa7 ob7 trim49 trim50 trim51 trim52 trim53 trim54 trim55 vpwr vgnd vtamp
xa8 hp hn t47 t17 cka_1 oa8 ob8 trim56 trim57 trim58 trim59 trim60 trim61 trim62 vpwr vgnd vtamp
xa9 hp hn t45 t19 cka_1 oa9 ob9 trim63 trim64 trim65 trim66 trim67 trim68 trim69 vpwr vgnd vtamp
xa10 hp hn t43 t21 cka_1 oa10 ob10 trim70 trim71 trim72 trim73 trim74 trim75 trim76 vpwr vgnd vtamp
xa11 hp hn t41 t23 cka_1 oa11 ob11 trim77 trim78 trim79 trim80 trim81 trim82 trim83 vpwr vgnd vtamp
xa12 hp hn t39 t25 cka_1 oa12 ob12 trim84 trim85 trim86 trim87 trim88 trim89 trim90 vpwr vgnd vtamp
xa13 hp hn t37 t27 cka_1 oa13 ob13 trim91 trim92 trim93 trim94 trim95 trim96 trim97 vpwr vgnd vtamp
xa14 hp hn t35 t29 cka_1 oa14 ob14 trim98 trim99 trim100 trim101 trim102 trim103 trim104 vpwr vgnd vtamp
xa15 hp hn t33 t31 cka_1 oa15 ob15 trim105 trim106 trim107 trim108 trim109 trim110 trim111 vpwr vgnd vtamp
xa16 hp hn t31 t33 cka_2 oa16 ob16 trim112 trim113 trim114 trim115 trim116 trim117 trim118 vpwr vgnd vtamp
xa17 hp hn t29 t35 cka_2 oa17 ob17 trim119 trim120 trim121 trim122 trim123 trim124 trim125 vpwr vgnd vtamp
xa18 hp hn t27 t37 cka_2 oa18 ob18 trim126 trim127 trim128 trim129 trim130 trim131 trim132 vpwr vgnd vtamp
xa19 hp hn t25 t39 cka_2 oa19 ob19 trim133 trim134 trim135 trim136 trim137 trim138 trim139 vpwr vgnd vtamp
xa20 hp hn t23 t41 cka_2 oa20 ob20 trim140 trim141 trim142 trim143 trim144 trim145 trim146 vpwr vgnd vtamp
xa21 hp hn t21 t43 cka_2 oa21 ob21 trim147 trim148 trim149 trim150 trim151 trim152 trim153 vpwr vgnd vtamp
xa22 hp hn t19 t45 cka_2 oa22 ob22 trim154 trim155 trim156 trim157 trim158 trim159 trim160 vpwr vgnd vtamp
xa23 hp hn t17 t47 cka_2 oa23 ob23 trim161 trim162 trim163 trim164 trim165 trim166 trim167 vpwr vgnd vtamp
xa24 hp hn t15 t49 cka_3 oa24 ob24 trim168 trim169 trim170 trim171 trim172 trim173 trim174 vpwr vgnd vtamp
xa25 hp hn t13 t51 cka_3 oa25 ob25 trim175 trim176 trim177 trim178 trim179 trim180 trim181 vpwr vgnd vtamp
xa26 hp hn t11 t53 cka_3 oa26 ob26 trim182 trim183 trim184 trim185 trim186 trim187 trim188 vpwr vgnd vtamp
xa27 hp hn t9 t55 cka_3 oa27 ob27 trim189 trim190 trim191 trim192 trim193 trim194 trim195 vpwr vgnd vtamp
xa28 hp hn t7 t57 cka_3 oa28 ob28 trim196 trim197 trim198 trim199 trim200 trim201 trim202 vpwr vgnd vtamp
xa29 hp hn t5 t59 cka_3 oa29 ob29 trim203 trim204 trim205 trim206 trim207 trim208 trim209 vpwr vgnd vtamp
xa30 hp hn t3 t61 cka_3 oa30 ob30 trim210 trim211 trim212 trim213 trim214 trim215 trim216 vpwr vgnd vtamp
xa31 hp hn t1 t63 cka_3 oa31 ob31 trim217 trim218 trim219 trim220 trim221 trim222 trim223 vpwr vgnd vtamp

* estimated wire load
cwhp hp vgnd 30f
cwhn hn vgnd 30f
cwck0 cka_0 vgnd 25f
cwck1 cka_1 vgnd 25f
cwck2 cka_2 vgnd 25f
cwck3 cka_3 vgnd 25f

.ends vtamp_array
