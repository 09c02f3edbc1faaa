.subckt ladder vrefp vrefn
+ t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31
+ t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63
+ vgnd

* segments
* Each segment is seven 5.73 um x 0.5 um devices in parallel (about 14 ohm), so the
* ladder draws about 0.43 mA. The parallel group shares one mismatch draw.
xr1 vrefn t1 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7 $ 5.73 um is the widest standard width; the head resistance sets the count
xr2 t1 n2 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr3 n2 t3 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr4 t3 n4 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr5 n4 t5 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr6 t5 n6 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr7 n6 t7 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr8 t7 n8 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr9 n8 t9 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr10 t9 n10 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr11 n10 t11 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr12 t11 n12 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr13 n12 t13 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr14 t13 n14 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr15 n14 t15 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr16 t15 n16 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr17 n16 t17 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr18 t17 n18 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr19 n18 t19 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr20 t19 n20 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr21 n20 t21 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr22 t21 n22 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr23 n22 t23 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr24 t23 n24 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr25 n24 t25 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr26 t25 n26 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr27 n26 t27 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr28 t27 n28 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr29 n28 t29 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr30 t29 n30 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr31 n30 t31 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr32 t31 n32 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr33 n32 t33 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr34 t33 n34 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr35 n34 t35 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr36 t35 n36 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr37 n36 t37 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr38 t37 n38 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr39 n38 t39 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr40 t39 n40 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr41 n40 t41 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr42 t41 n42 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr43 n42 t43 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr44 t43 n44 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr45 n44 t45 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr46 t45 n46 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr47 n46 t47 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr48 t47 n48 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr49 n48 t49 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr50 t49 n50 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr51 n50 t51 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr52 t51 n52 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr53 n52 t53 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr54 t53 n54 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr55 n54 t55 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr56 t55 n56 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr57 n56 t57 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr58 t57 n58 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr59 n58 t59 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr60 t59 n60 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr61 n60 t61 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr62 t61 n62 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr63 n62 t63 vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7
xr64 t63 vrefp vgnd sky130_fd_pr__res_high_po w=5.73 l=0.5 m=7 mult=7

* estimated wire load
cwiret1 t1 vgnd 3f
cwiret3 t3 vgnd 3f
cwiret5 t5 vgnd 3f
cwiret7 t7 vgnd 3f
cwiret9 t9 vgnd 3f
cwiret11 t11 vgnd 3f
cwiret13 t13 vgnd 3f
cwiret15 t15 vgnd 3f
cwiret17 t17 vgnd 3f
cwiret19 t19 vgnd 3f
cwiret21 t21 vgnd 3f
cwiret23 t23 vgnd 3f
cwiret25 t25 vgnd 3f
cwiret27 t27 vgnd 3f
cwiret29 t29 vgnd 3f
cwiret31 t31 vgnd 3f
cwiret33 t33 vgnd 3f
cwiret35 t35 vgnd 3f
cwiret37 t37 vgnd 3f
cwiret39 t39 vgnd 3f
cwiret41 t41 vgnd 3f
cwiret43 t43 vgnd 3f
cwiret45 t45 vgnd 3f
cwiret47 t47 vgnd 3f
cwiret49 t49 vgnd 3f
cwiret51 t51 vgnd 3f
cwiret53 t53 vgnd 3f
cwiret55 t55 vgnd 3f
cwiret57 t57 vgnd 3f
cwiret59 t59 vgnd 3f
cwiret61 t61 vgnd 3f
cwiret63 t63 vgnd 3f

.ends ladder
