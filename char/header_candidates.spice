* Header PMOS candidates, single and two stacked

* lvt, length sweep at 1 um
xs1 0 gate s1 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 0 gate s2 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 0 gate s3 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 0 gate s4 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 0 gate s5 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs16 0 gate s16 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lvt, width bins at minimum length
xs6 0 gate s6 vsup sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 0 gate s7 vsup sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xs8 0 gate s8 vsup sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs9 0 gate s9 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs10 0 gate s10 vsup sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* lvt, wide and long
xs11 0 gate s11 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs17 0 gate s17 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs18 0 gate s18 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs19 0 gate s19 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20 0 gate s20 vsup sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs21 0 gate s21 vsup sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* lvt, width bins at L = 2 um and 1.5 um
xs22 0 gate s22 vsup sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs23 0 gate s23 vsup sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs24 0 gate s24 vsup sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs25 0 gate s25 vsup sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs26 0 gate s26 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* standard and high-threshold PMOS
xs12 0 gate s12 vsup sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs13 0 gate s13 vsup sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs14 0 gate s14 vsup sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15 0 gate s15 vsup sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two stacked, same sizes as above
xt1a 0 gate t1 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1b t1 gate u1 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2a 0 gate t2 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2b t2 gate u2 vsup sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3a 0 gate t3 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt3b t3 gate u3 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt4a 0 gate t4 vsup sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4b t4 gate u4 vsup sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5a 0 gate t5 vsup sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5b t5 gate u5 vsup sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6a 0 gate t6 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt6b t6 gate u6 vsup sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current sense, one source each
vs1 vsup s1 0
vs2 vsup s2 0
vs3 vsup s3 0
vs4 vsup s4 0
vs5 vsup s5 0
vs6 vsup s6 0
vs7 vsup s7 0
vs8 vsup s8 0
vs9 vsup s9 0
vs10 vsup s10 0
vs11 vsup s11 0
vs12 vsup s12 0
vs13 vsup s13 0
vs14 vsup s14 0
vs15 vsup s15 0
vs16 vsup s16 0
vs17 vsup s17 0
vs18 vsup s18 0
vs19 vsup s19 0
vs20 vsup s20 0
vs21 vsup s21 0
vs22 vsup s22 0
vs23 vsup s23 0
vs24 vsup s24 0
vs25 vsup s25 0
vs26 vsup s26 0
vt1 vsup u1 0
vt2 vsup u2 0
vt3 vsup u3 0
vt4 vsup u4 0
vt5 vsup u5 0
vt6 vsup u6 0
