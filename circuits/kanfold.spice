.subckt kanfold vinp vinn vrefp vrefn clk cal tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15 tap_sel16 tap_sel17 tap_sel18 tap_sel19 tap_sel20 tap_sel21 tap_sel22 tap_sel23 tap_sel24 tap_sel25 tap_sel26 tap_sel27 tap_sel28 tap_sel29 tap_sel30 tap_sel31 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127 trim128 trim129 trim130 trim131 trim132 trim133 trim134 trim135 trim136 trim137 trim138 trim139 trim140 trim141 trim142 trim143 trim144 trim145 trim146 trim147 trim148 trim149 trim150 trim151 trim152 trim153 trim154 trim155 trim156 trim157 trim158 trim159 trim160 trim161 trim162 trim163 trim164 trim165 trim166 trim167 trim168 trim169 trim170 trim171 trim172 trim173 trim174 trim175 trim176 trim177 trim178 trim179 trim180 trim181 trim182 trim183 trim184 trim185 trim186 trim187 trim188 trim189 trim190 trim191 trim192 trim193 trim194 trim195 trim196 trim197 trim198 trim199 trim200 trim201 trim202 trim203 trim204 trim205 trim206 trim207 trim208 trim209 trim210 trim211 trim212 trim213 trim214 trim215 trim216 trim217 trim218 trim219 trim220 trim221 trim222 trim223 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 vpwr vgnd

xsampler vinp vinn hp hn clk cal tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 tap_sel8 tap_sel9 tap_sel10 tap_sel11 tap_sel12 tap_sel13 tap_sel14 tap_sel15 tap_sel16 tap_sel17 tap_sel18 tap_sel19 tap_sel20 tap_sel21 tap_sel22 tap_sel23 tap_sel24 tap_sel25 tap_sel26 tap_sel27 tap_sel28 tap_sel29 tap_sel30 tap_sel31 t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 vpwr vgnd sampler
xladder vrefp vrefn t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 vgnd ladder
xarray hp hn t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121 trim122 trim123 trim124 trim125 trim126 trim127 trim128 trim129 trim130 trim131 trim132 trim133 trim134 trim135 trim136 trim137 trim138 trim139 trim140 trim141 trim142 trim143 trim144 trim145 trim146 trim147 trim148 trim149 trim150 trim151 trim152 trim153 trim154 trim155 trim156 trim157 trim158 trim159 trim160 trim161 trim162 trim163 trim164 trim165 trim166 trim167 trim168 trim169 trim170 trim171 trim172 trim173 trim174 trim175 trim176 trim177 trim178 trim179 trim180 trim181 trim182 trim183 trim184 trim185 trim186 trim187 trim188 trim189 trim190 trim191 trim192 trim193 trim194 trim195 trim196 trim197 trim198 trim199 trim200 trim201 trim202 trim203 trim204 trim205 trim206 trim207 trim208 trim209 trim210 trim211 trim212 trim213 trim214 trim215 trim216 trim217 trim218 trim219 trim220 trim221 trim222 trim223 oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 oa8 oa9 oa10 oa11 oa12 oa13 oa14 oa15 oa16 oa17 oa18 oa19 oa20 oa21 oa22 oa23 oa24 oa25 oa26 oa27 oa28 oa29 oa30 oa31 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 ob11 ob12 ob13 ob14 ob15 ob16 ob17 ob18 ob19 ob20 ob21 ob22 ob23 ob24 ob25 ob26 ob27 ob28 ob29 ob30 ob31 vpwr vgnd vtamp_array
xfolding oa0 oa1 oa2 oa3 oa4 oa5 oa6 oa7 oa8 oa9 oa10 oa11 oa12 oa13 oa14 oa15 oa16 oa17 oa18 oa19 oa20 oa21 oa22 oa23 oa24 oa25 oa26 oa27 oa28 oa29 oa30 oa31 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 ob8 ob9 ob10 ob11 ob12 ob13 ob14 ob15 ob16 ob17 ob18 ob19 ob20 ob21 ob22 ob23 ob24 ob25 ob26 ob27 ob28 ob29 ob30 ob31 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 ca0 ca1 ca2 cb0 cb1 cb2 vpwr vgnd folding

* fine arbiters
xfine0 fa0 fb0 clk fine0 vpwr vgnd arbiter
xfine1 fa1 fb1 clk fine1 vpwr vgnd arbiter
xfine2 fa2 fb2 clk fine2 vpwr vgnd arbiter
xfine3 fa3 fb3 clk fine3 vpwr vgnd arbiter
xfine4 fa4 fb4 clk fine4 vpwr vgnd arbiter
xfine5 fa5 fb5 clk fine5 vpwr vgnd arbiter
xfine6 fa6 fb6 clk fine6 vpwr vgnd arbiter
xfine7 fa7 fb7 clk fine7 vpwr vgnd arbiter
xfine8 fa8 fb8 clk fine8 vpwr vgnd arbiter
xfine9 fa9 fb9 clk fine9 vpwr vgnd arbiter
xfine10 fa10 fb10 clk fine10 vpwr vgnd arbiter
xfine11 fa11 fb11 clk fine11 vpwr vgnd arbiter
xfine12 fa12 fb12 clk fine12 vpwr vgnd arbiter
xfine13 fa13 fb13 clk fine13 vpwr vgnd arbiter
xfine14 fa14 fb14 clk fine14 vpwr vgnd arbiter
xfine15 fa15 fb15 clk fine15 vpwr vgnd arbiter

* coarse arbiters at T15, T31 and T47
xcoarse0 ca0 cb0 clk coarse0 vpwr vgnd arbiter
xcoarse1 ca1 cb1 clk coarse1 vpwr vgnd arbiter
xcoarse2 ca2 cb2 clk coarse2 vpwr vgnd arbiter

.ends kanfold
