.subckt ladder vrefp vrefn t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 vss

* segments
xr0 vrefn t1 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr1 t1 n2 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr2 n2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr3 t3 n4 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr4 n4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr5 t5 n6 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr6 n6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr7 t7 n8 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr8 n8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr9 t9 n10 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr10 n10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr11 t11 n12 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr12 n12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr13 t13 n14 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr14 n14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr15 t15 n16 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr16 n16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr17 t17 n18 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr18 n18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr19 t19 n20 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr20 n20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr21 t21 n22 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr22 n22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr23 t23 n24 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr24 n24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr25 t25 n26 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr26 n26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr27 t27 n28 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr28 n28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr29 t29 n30 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr30 n30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr31 t31 n32 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr32 n32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr33 t33 n34 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr34 n34 t35 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr35 t35 n36 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr36 n36 t37 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr37 t37 n38 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr38 n38 t39 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr39 t39 n40 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr40 n40 t41 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr41 t41 n42 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr42 n42 t43 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr43 t43 n44 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr44 n44 t45 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr45 t45 n46 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr46 n46 t47 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr47 t47 n48 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr48 n48 t49 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr49 t49 n50 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr50 n50 t51 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr51 t51 n52 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr52 n52 t53 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr53 t53 n54 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr54 n54 t55 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr55 t55 n56 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr56 n56 t57 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr57 t57 n58 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr58 n58 t59 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr59 t59 n60 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr60 n60 t61 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr61 t61 n62 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr62 n62 t63 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6
xr63 t63 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=6 mult=6

.ends ladder
