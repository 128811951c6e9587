* pa_out out bus, vector-fitted two-port
* Generated file, do not edit: written by scripts/em_bus.py (make em) from an EM solve
* (Palace) of the TopMetal2 out bus in build/gds/pa_out.gds over a Metal1 sheet.
* Line 197.85 um long, 2.00 um wide. p1 is the out end, p2 the far end (x = -1.00 um),
* each against the Metal1 sheet, 50 ohm reference.
* 3 poles, rms error 1.18e-06 over 26.00 to 30.00 GHz.
* Passive at every frequency.
* EQUIVALENT CIRCUIT FOR VECTOR FITTED S-MATRIX
* Created using scikit-rf vectorFitting.py
*
.SUBCKT pa_out_bus_fit p1 p2
*
* Port network for port 1
V1 p1 s1 0
R1 s1 0 50.0
Gd1_1 0 s1 p1 0 0.0023857316288874875
Fd1_1 0 s1 V1 0.11928658144437437
Gr1_1_1 0 s1 x1_a1 0 618150752473.4425
Gr2_1_1 0 s1 x2_a1 0 -358820875536.29706
Gr3_1_1 0 s1 x3_a1 0 -370840642.97558415
Gd1_2 0 s1 p2 0 -0.011536725447347818
Fd1_2 0 s1 V2 -0.5768362723673909
Gr1_1_2 0 s1 x1_a2 0 181890125399.4369
Gr2_1_2 0 s1 x2_a2 0 278812993301.7583
Gr3_1_2 0 s1 x3_a2 0 383379218.3131293
*
* State networks driven by port 1
Cx1_a1 x1_a1 0 1.0
Gx1_a1 0 x1_a1 p1 0 0.07071067811865475
Fx1_a1 0 x1_a1 V1 3.5355339059327378
Rp1_a1 0 x1_a1 6.317139820704042e-13
Cx2_a1 x2_a1 0 1.0
Gx2_a1 0 x2_a1 p1 0 0.07071067811865475
Fx2_a1 0 x2_a1 V1 3.5355339059327378
Rp2_a1 0 x2_a1 1.1655616631588856e-12
Cx3_a1 x3_a1 0 1.0
Gx3_a1 0 x3_a1 p1 0 0.07071067811865475
Fx3_a1 0 x3_a1 V1 3.5355339059327378
Rp3_a1 0 x3_a1 8.871017546627336e-12
*
* Port network for port 2
V2 p2 s2 0
R2 s2 0 50.0
Gd2_1 0 s2 p1 0 -0.011536725447341536
Fd2_1 0 s2 V1 -0.5768362723670768
Gr1_2_1 0 s2 x1_a1 0 181890125399.11893
Gr2_2_1 0 s2 x2_a1 0 278812993301.85944
Gr3_2_1 0 s2 x3_a1 0 383379218.31309754
Gd2_2 0 s2 p2 0 0.0023851243129311044
Fd2_2 0 s2 V2 0.11925621564655522
Gr1_2_2 0 s2 x1_a2 0 618180132278.4661
Gr2_2_2 0 s2 x2_a2 0 -358829407813.22034
Gr3_2_2 0 s2 x3_a2 0 -370844232.21390694
*
* State networks driven by port 2
Cx1_a2 x1_a2 0 1.0
Gx1_a2 0 x1_a2 p2 0 0.07071067811865475
Fx1_a2 0 x1_a2 V2 3.5355339059327378
Rp1_a2 0 x1_a2 6.317139820704042e-13
Cx2_a2 x2_a2 0 1.0
Gx2_a2 0 x2_a2 p2 0 0.07071067811865475
Fx2_a2 0 x2_a2 V2 3.5355339059327378
Rp2_a2 0 x2_a2 1.1655616631588856e-12
Cx3_a2 x3_a2 0 1.0
Gx3_a2 0 x3_a2 p2 0 0.07071067811865475
Fx3_a2 0 x3_a2 V2 3.5355339059327378
Rp3_a2 0 x3_a2 8.871017546627336e-12
.ENDS pa_out_bus_fit
