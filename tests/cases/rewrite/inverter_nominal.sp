.subckt sg13g2_inv_1 Y A VDD VSS dl=0e0 dvt=0e0
VdvtXN0 A XN0_g dc 'dvt'
XN0 Y XN0_g VSS VSS sg13_lv_nmos w=740.00n l='130.00n + dl' ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
VdvtXP0 XP0_g A dc 'dvt'
XP0 Y XP0_g VDD VDD sg13_lv_pmos w=1.12u l='130.00n + dl' ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
.ends
