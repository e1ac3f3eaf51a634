* Stand-in extracted netlist of three inverters

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
.ends

.subckt PM_INVx2_ASAP7_75t_R%A VSS PIN GATE_N GATE_P
r1 PIN GATE_N 10.5 $X=0.027 $Y=0.135
c1 GATE_N VSS 0.05f $X=0.072 $Y=0.135
r2 GATE_N GATE_P 12.0 $X=0.081 $Y=0.0245
.ends

.subckt INVx2_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
* A A
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=1.62e-07 nfin=6 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=1.62e-07
+ nfin=6 $X=0.071 $Y=0.162
x_PM_INVx2_ASAP7_75t_R%A VSS A N_M0_g N_M1_g
+ PM_INVx2_ASAP7_75t_R%A
cc_1 Y A 0.002f $X=0.108 $Y=0.2025
.ends

.subckt INVx3_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.43e-07 nfin=9 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.43e-07 nfin=9 $X=0.071 $Y=0.162
.ends
