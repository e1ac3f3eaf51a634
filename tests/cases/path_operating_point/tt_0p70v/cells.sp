.subckt INVx2_ASAP7_75t_L VSS VDD A Y
*
* VSS VSS
* VDD VDD
* A A
* Y Y
*
*

NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3
NM1 N_M1_d N_M1_g VSS VSS nmos_lvt L=2e-08 nfin=3
NM2 N_M2_d N_M2_g VDD VDD pmos_lvt L=2e-08 nfin=3
NM3 N_M3_d N_M3_g VDD VDD pmos_lvt L=2e-08 nfin=3


* .include "INVx2_ASAP7_75t_L.pex.sp.pxi"

* Start of included file INVx2_ASAP7_75t_L.pex.sp.pxi
x_PM_INVx2_ASAP7_75t_L%A vss A N_M0_g N_M2_g N_M1_g N_M3_g N_A_4 N_A_1 N_A_3  PM_INVx2_ASAP7_75t_L%A
x_PM_INVx2_ASAP7_75t_L%Y vss Y N_M0_d N_M1_d N_M2_d N_M3_d N_Y_2 N_Y_11 N_Y_7  N_Y_8 PM_INVx2_ASAP7_75t_L%Y
cc_1 N_Y_2 N_A_4 0.00174596f
cc_2 N_Y_11 N_A_1 0.00206596f
cc_3 N_Y_7 N_A_1 0.00539177f
cc_4 N_Y_8 N_A_3 0.0101485f
cc_5 N_Y_8 N_A_4 0.018075f
cc_6 N_Y_7 N_A_3 0.0546317f
cc_7 N_Y_7 N_A_4 0.0542572f


* End of included file INVx2_ASAP7_75t_L.pex.sp.pxi
.ends
.subckt PM_INVx2_ASAP7_75t_L%A vss 25 11 17 31 35 4 1 3
c1 1 vss 0.014046f
c2 3 vss 0.0878042f
c3 4 vss 0.0886921f
c4 5 vss 0.00807098f
c5 6 vss 0.00165752f
c6 7 vss 0.00807341f
c7 8 vss 0.00947849f
c8 9 vss 0.00949267f
c9 10 vss 0.00247886f
r1 7 9 10.3626
r2 5 8 10.3626
r3 6 10 1.55967
r4 6 8 10.3626
r5 6 9 10.3626
r6 35 34 14.6259
r7 33 34 2.7211
r8 31 32 14.6259
r9 29 32 2.7211
r10 4 23 6.54019
r11 4 29 5.79936
r12 4 33 5.79936
r13 26 27 3.55614
r14 25 26 1.57403
r15 25 10 0.757867
r16 22 23 12.6539
r17 21 27 19.3796
r18 19 22 12.3927
r19 1 19 2.6116
r20 1 21 4.98695
r21 17 16 14.6259
r22 15 16 2.7211
r23 14 15 5.79936
r24 14 19 6.27904
r25 13 14 5.79936
r26 12 13 2.7211
r27 11 12 14.6259
r28 11 3 14.6259
.ends
.subckt PM_INVx2_ASAP7_75t_L%Y vss 21 14 15 28 29 2 11 7 8
c1 1 vss 0.00876719f
c2 2 vss 0.00876719f
c3 7 vss 0.00442738f
c4 8 vss 0.00443274f
c5 9 vss 0.00593307f
c6 10 vss 0.00593307f
c7 11 vss 0.00764557f
r1 29 27 0.0308642
r2 2 27 0.179012
r3 8 2 0.179012
r4 28 8 0.0308642
r5 2 24 19.3796
r6 24 25 3.14806
r7 10 22 9.89621
r8 10 25 1.96775
r9 21 22 9.0944
r10 21 20 0.46638
r11 19 20 2.44849
r12 11 18 10.3626
r13 11 19 11.5429
r14 17 18 1.96775
r15 16 17 3.14806
r16 9 16 2.68168
r17 1 16 19.3796
r18 15 13 0.0308642
r19 1 13 0.179012
r20 7 1 0.179012
r21 14 7 0.0308642
.ends

.subckt AOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y
*
* VSS VSS
* VDD VDD
* A2 A2
* A1 A1
* B B
* Y Y
*
*

NM0 noxref_8 N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM1 N_M1_d N_M1_g noxref_8 VSS nmos_rvt L=2e-08 nfin=3
NM2 VSS N_M2_g N_M2_s VSS nmos_rvt L=2e-08 nfin=2
NM3 VDD N_M3_g noxref_6 VDD pmos_rvt L=2e-08 nfin=3
NM4 noxref_6 N_M4_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM5 N_M5_d N_M5_g noxref_6 VDD pmos_rvt L=2e-08 nfin=3


* .include "AOI21xp5_ASAP7_75t_R.pex.sp.pxi"

* Start of included file AOI21xp5_ASAP7_75t_R.pex.sp.pxi
x_PM_AOI21xp5_ASAP7_75t_R%A2 vss A2 N_M0_g N_M3_g N_A2_3  PM_AOI21xp5_ASAP7_75t_R%A2
x_PM_AOI21xp5_ASAP7_75t_R%Y vss Y N_M1_d N_M2_s N_M5_d N_Y_1 N_Y_7 N_Y_9 N_Y_10  N_Y_14 PM_AOI21xp5_ASAP7_75t_R%Y
cc_1 N_Y_1 A1 0.00146781f
cc_2 N_Y_7 N_A1_3 0.00953801f
cc_3 N_Y_9 N_A1_3 0.0325944f
cc_4 N_Y_1 N_B_3 0.00124591f
cc_5 N_Y_10 N_B_1 0.00170997f
cc_6 N_Y_9 N_B_3 0.00494927f
cc_7 N_Y_14 N_B_4 0.00732431f
cc_8 N_Y_7 N_B_3 0.00983134f
cc_9 N_Y_10 N_B_3 0.0570856f
x_PM_AOI21xp5_ASAP7_75t_R%A1 vss A1 N_M1_g N_M4_g N_A1_3  PM_AOI21xp5_ASAP7_75t_R%A1
cc_10 A1 N_A2_3 0.00271048f
cc_11 N_A1_3 N_A2_3 0.0120878f
x_PM_AOI21xp5_ASAP7_75t_R%B vss B N_M2_g N_M5_g N_B_3 N_B_4 N_B_1  PM_AOI21xp5_ASAP7_75t_R%B
cc_12 N_B_3 N_A1_3 0.00312559f
cc_13 N_B_4 A1 0.00627518f


* End of included file AOI21xp5_ASAP7_75t_R.pex.sp.pxi
.ends
.subckt PM_AOI21xp5_ASAP7_75t_R%A2 vss 21 8 14 3
c1 1 vss 0.00722719f
c2 3 vss 0.14069f
c3 4 vss 0.000955649f
c4 5 vss 0.00855306f
c5 6 vss 0.00568288f
c6 7 vss 0.00295131f
r1 6 22 7.00306
r2 21 22 0.408178
r3 21 4 0.561244
r4 4 5 6.92294
r5 21 20 0.517402
r6 7 18 5.82974
r7 7 20 4.19742
r8 1 11 6.54019
r9 1 18 19.3796
r10 14 13 14.6259
r11 12 13 2.7211
r12 11 12 5.79936
r13 10 11 5.79936
r14 9 10 2.7211
r15 8 9 14.6259
r16 8 3 14.6259
.ends
.subckt PM_AOI21xp5_ASAP7_75t_R%Y vss 31 16 19 38 1 7 9 10 14
c1 1 vss 0.00729223f
c2 2 vss 0.00862403f
c3 7 vss 0.00278844f
c4 8 vss 0.000137556f
c5 9 vss 0.000299902f
c6 10 vss 0.0367431f
c7 11 vss 0.0059912f
c8 12 vss 0.00290119f
c9 13 vss 0.0089258f
c10 14 vss 0.00579348f
r1 10 2 0.154321
r2 38 10 0.0308642
r3 2 35 19.3796
r4 35 36 3.14806
r5 11 33 3.83327
r6 11 36 1.96775
r7 32 33 13.2335
r8 31 32 10.4352
r9 31 30 4.83869
r10 14 30 7.63696
r11 12 29 4.18063
r12 12 14 3.36447
r13 28 29 4.19742
r14 27 28 2.56509
r15 26 27 3.14806
r16 24 26 3.14806
r17 13 24 3.14806
r18 1 24 19.3796
r19 9 1 0.462963
r20 8 1 0.245304
r21 19 18 0.147059
r22 17 18 0.264706
r23 1 17 0.705882
r24 7 1 0.735294
r25 16 7 0.147059
.ends
.subckt PM_AOI21xp5_ASAP7_75t_R%A1 vss 4 5 9 3
c1 1 vss 0.0128094f
c2 3 vss 0.0787319f
c3 4 vss 0.0110098f
r1 1 7 6.54019
r2 4 1 19.3796
r3 9 8 16.4967
r4 7 8 6.6497
r5 6 7 6.6497
r6 5 6 16.4967
r7 5 3 14.6259
.ends
.subckt PM_AOI21xp5_ASAP7_75t_R%B vss 15 5 11 3 4 1
c1 1 vss 0.00350672f
c2 3 vss 0.082885f
c3 4 vss 0.00966703f
r1 15 4 8.51143
r2 1 8 6.54019
r3 15 1 19.3796
r4 11 10 14.6259
r5 9 10 2.7211
r6 8 9 5.79936
r7 7 8 5.79936
r8 6 7 7.31297
r9 5 6 14.6259
r10 5 3 10.0341
.ends

.subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y
*
* VSS VSS
* VDD VDD
* A A
* B B
* Y Y
*
*

NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=3
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 VDD N_M3_g N_M3_s VDD pmos_rvt L=2e-08 nfin=2


* .include "NAND2xp5_ASAP7_75t_R.pex.sp.pxi"

* Start of included file NAND2xp5_ASAP7_75t_R.pex.sp.pxi
x_PM_NAND2xp5_ASAP7_75t_R%6 vss N_M0_d N_M1_s N_6_1 PM_NAND2xp5_ASAP7_75t_R%6
cc_1 N_6_1 N_A_3 0.016873f
cc_2 N_6_1 N_B_3 0.0168888f
x_PM_NAND2xp5_ASAP7_75t_R%A vss A N_M0_g N_M2_g N_A_9 N_A_1 N_A_3 N_A_6  PM_NAND2xp5_ASAP7_75t_R%A
x_PM_NAND2xp5_ASAP7_75t_R%B vss B N_M1_g N_M3_g N_B_4 N_B_1 N_B_6 N_B_3 N_B_5  PM_NAND2xp5_ASAP7_75t_R%B
cc_3 N_B_4 N_A_9 0.000603771f
cc_4 N_B_1 N_A_1 0.00148057f
cc_5 N_B_6 N_A_9 0.0017741f
cc_6 N_B_3 N_A_3 0.00933327f
x_PM_NAND2xp5_ASAP7_75t_R%Y vss Y N_M1_d N_M2_d N_M3_s N_Y_8 N_Y_7 N_Y_2 N_Y_12  N_Y_11 N_Y_13 PM_NAND2xp5_ASAP7_75t_R%Y
cc_7 N_Y_8 N_A_6 0.000822737f
cc_8 N_Y_8 N_A_3 0.0279721f
cc_9 N_Y_7 N_B_1 0.0012732f
cc_10 N_Y_2 N_B_3 0.00171992f
cc_11 N_Y_12 N_B_4 0.00240026f
cc_12 N_Y_8 N_B_3 0.0108072f
cc_13 N_Y_11 N_B_5 0.00448205f
cc_14 N_Y_13 N_B_6 0.00574089f
cc_15 N_Y_7 N_B_3 0.0521421f


* End of included file NAND2xp5_ASAP7_75t_R.pex.sp.pxi
.ends
.subckt PM_NAND2xp5_ASAP7_75t_R%6 vss 2 3 1
c1 1 vss 0.000800008f
r1 2 1 0.209877
r2 3 1 0.209877
.ends
.subckt PM_NAND2xp5_ASAP7_75t_R%A vss 22 10 16 9 1 3 6
c1 1 vss 0.00696817f
c2 3 vss 0.0776269f
c3 4 vss 0.00762235f
c4 5 vss 0.00126288f
c5 6 vss 0.00709349f
c6 7 vss 0.00731563f
c7 8 vss 0.00697466f
c8 9 vss 0.00169056f
r1 6 27 3.01711
r2 4 25 3.01711
r3 26 27 4.19742
r4 8 26 7.34548
r5 24 25 4.19742
r6 7 24 7.34548
r7 5 9 3.1337
r8 5 7 6.16517
r9 5 8 6.16517
r10 22 9 4.31401
r11 22 20 19.3796
r12 1 18 3.86521
r13 1 20 12.7513
r14 16 15 14.6259
r15 14 15 7.65311
r16 13 14 5.4252
r17 13 18 6.69299
r18 12 13 5.4252
r19 11 12 3.06124
r20 10 11 14.6259
r21 10 3 14.6259
.ends
.subckt PM_NAND2xp5_ASAP7_75t_R%B vss 19 7 13 4 1 6 3 5
c1 1 vss 0.00193893f
c2 3 vss 0.0407043f
c3 4 vss 0.00497618f
c4 5 vss 0.00263761f
c5 6 vss 0.00734698f
r1 5 20 5.17411
r2 4 17 6.11415
r3 19 20 4.37231
r4 19 18 0.991056
r5 6 17 7.34548
r6 6 18 2.97317
r7 1 10 7.07951
r8 1 6 19.3796
r9 13 12 14.6259
r10 11 12 7.65311
r11 10 11 5.4252
r12 9 10 5.4252
r13 8 9 3.06124
r14 7 8 14.6259
r15 7 3 14.6259
.ends
.subckt PM_NAND2xp5_ASAP7_75t_R%Y vss 19 15 30 31 8 7 2 12 11 13
c1 1 vss 0.00777317f
c2 2 vss 0.00680282f
c3 7 vss 0.0372545f
c4 8 vss 0.00381066f
c5 9 vss 0.00269716f
c6 10 vss 0.00296115f
c7 11 vss 0.00810485f
c8 12 vss 0.00354213f
c9 13 vss 0.00557466f
r1 31 29 0.0462963
r2 1 29 0.268519
r3 8 1 0.268519
r4 30 8 0.0462963
r5 1 23 19.3796
r6 23 24 4.31401
r7 11 24 7.34548
r8 10 22 2.5483
r9 10 11 4.64701
r10 21 22 4.19742
r11 20 21 14.3995
r12 19 20 12.4174
r13 19 18 0.291487
r14 17 18 2.2736
r15 13 17 4.19742
r16 9 12 4.64701
r17 9 13 2.5483
r18 2 12 19.3796
r19 7 2 0.154321
r20 15 7 0.0308642
.ends

.subckt NOR3xp33_ASAP7_75t_R VSS VDD A B C Y
*
* VSS VSS
* VDD VDD
* A A
* B B
* C C
* Y Y
*
*

NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 VSS N_M2_g N_M2_s VSS nmos_rvt L=2e-08 nfin=2
NM3 N_M3_d N_M3_g N_M3_s VDD pmos_rvt L=2e-08 nfin=3
NM4 N_M4_d N_M4_g N_M4_s VDD pmos_rvt L=2e-08 nfin=3
NM5 VDD N_M5_g N_M5_s VDD pmos_rvt L=2e-08 nfin=3


* .include "NOR3xp33_ASAP7_75t_R.pex.sp.pxi"

* Start of included file NOR3xp33_ASAP7_75t_R.pex.sp.pxi
x_PM_NOR3xp33_ASAP7_75t_R%8 vss N_M4_d N_M5_s N_8_1 PM_NOR3xp33_ASAP7_75t_R%8
cc_1 N_8_1 N_B_3 0.0170299f
cc_2 N_8_1 N_C_3 0.0168488f
x_PM_NOR3xp33_ASAP7_75t_R%A vss A N_M0_g N_M3_g N_A_3 N_A_4 N_A_1  PM_NOR3xp33_ASAP7_75t_R%A
x_PM_NOR3xp33_ASAP7_75t_R%C vss C N_M2_g N_M5_g N_C_3 N_C_4  PM_NOR3xp33_ASAP7_75t_R%C
cc_3 N_C_3 N_B_1 0.00149744f
cc_4 N_C_4 N_B_4 0.00641724f
cc_5 N_C_3 N_B_3 0.00809067f
x_PM_NOR3xp33_ASAP7_75t_R%Y vss Y N_M0_s N_M1_d N_M2_s N_M3_s N_Y_12 N_Y_2  N_Y_10 N_Y_15 N_Y_11 PM_NOR3xp33_ASAP7_75t_R%Y
cc_6 N_Y_12 N_A_1 0.00216167f
cc_7 N_Y_12 N_A_4 0.00100599f
cc_8 N_Y_2 N_A_3 0.00159856f
cc_9 N_Y_10 N_A_3 0.0106374f
cc_10 N_Y_15 N_A_4 0.00770312f
cc_11 N_Y_12 N_A_3 0.051724f
cc_12 N_Y_11 N_B_1 0.000358233f
cc_13 N_Y_11 N_B_4 0.0010456f
cc_14 N_Y_2 N_B_4 0.00210955f
cc_15 N_Y_11 N_B_3 0.0269856f
cc_16 N_Y_11 N_C_4 0.00118972f
cc_17 N_Y_11 N_C_3 0.0274353f
x_PM_NOR3xp33_ASAP7_75t_R%7 vss N_M3_d N_M4_s N_7_1 PM_NOR3xp33_ASAP7_75t_R%7
cc_18 N_7_1 N_A_3 0.0168197f
cc_19 N_7_1 N_B_3 0.0169849f
x_PM_NOR3xp33_ASAP7_75t_R%B vss B N_M1_g N_M4_g N_B_1 N_B_4 N_B_3  PM_NOR3xp33_ASAP7_75t_R%B
cc_20 N_B_1 N_A_3 0.00148357f
cc_21 N_B_4 N_A_4 0.00533665f
cc_22 N_B_3 N_A_3 0.00799711f


* End of included file NOR3xp33_ASAP7_75t_R.pex.sp.pxi
.ends
.subckt PM_NOR3xp33_ASAP7_75t_R%8 vss 2 3 1
c1 1 vss 0.000777245f
r1 2 1 0.209877
r2 3 1 0.209877
.ends
.subckt PM_NOR3xp33_ASAP7_75t_R%A vss 15 5 11 3 4 1
c1 1 vss 0.00210755f
c2 3 vss 0.042102f
c3 4 vss 0.0121144f
r1 15 4 8.62802
r2 1 8 6.74717
r3 15 1 19.3796
r4 11 10 14.6259
r5 9 10 2.89117
r6 8 9 5.61228
r7 7 8 5.61228
r8 6 7 7.48304
r9 5 6 14.6259
r10 5 3 10.0341
.ends
.subckt PM_NOR3xp33_ASAP7_75t_R%C vss 15 5 11 3 4
c1 1 vss 0.00485572f
c2 3 vss 0.0809244f
c3 4 vss 0.0172137f
r1 15 4 8.62802
r2 1 8 6.74717
r3 15 1 19.3796
r4 11 10 14.6259
r5 9 10 2.89117
r6 8 9 5.61228
r7 7 8 5.61228
r8 6 7 7.48304
r9 5 6 14.6259
r10 5 3 10.0341
.ends
.subckt PM_NOR3xp33_ASAP7_75t_R%Y vss 29 18 34 35 40 12 2 10 15 11
c1 2 vss 0.00659568f
c2 3 vss 0.00772786f
c3 10 vss 0.035141f
c4 11 vss 0.00369759f
c5 12 vss 0.0369241f
c6 13 vss 0.00264596f
c7 14 vss 0.00561768f
c8 15 vss 0.00421974f
c9 16 vss 0.0123181f
r1 40 39 0.0308642
r2 12 39 0.154321
r3 2 37 19.3796
r4 36 37 3.14806
r5 14 31 3.83327
r6 14 36 1.96775
r7 35 33 0.0462963
r8 3 33 0.268519
r9 11 3 0.268519
r10 34 11 0.0462963
r11 30 31 11.368
r12 29 30 8.56972
r13 29 28 6.70421
r14 15 28 9.50248
r15 3 26 19.3796
r16 13 16 1.49895
r17 13 15 3.36447
r18 25 26 3.14806
r19 24 25 3.14806
r20 23 24 6.29612
r21 22 23 6.29612
r22 21 22 2.56509
r23 20 21 1.04935
r24 19 20 2.68168
r25 16 19 3.14806
r26 10 19 19.3796
r27 18 17 0.0462963
r28 10 17 0.231482
r29 2 12 1e-05
.ends
.subckt PM_NOR3xp33_ASAP7_75t_R%7 vss 2 3 1
c1 1 vss 0.000743083f
r1 2 1 0.209877
r2 3 1 0.209877
.ends
.subckt PM_NOR3xp33_ASAP7_75t_R%B vss 13 5 9 1 4 3
c1 1 vss 0.00183906f
c2 3 vss 0.037482f
c3 4 vss 0.013032f
r1 13 4 8.62802
r2 1 7 6.74717
r3 13 1 19.3796
r4 9 8 16.6668
r5 7 8 6.46262
r6 6 7 11.0545
r7 5 6 16.6668
r8 5 3 10.0341
.ends

.subckt XOR2xp5_ASAP7_75t_R VSS VDD A B Y
*
* VSS VSS
* VDD VDD
* A A
* B B
* Y Y
*
*

NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 VSS N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=2
NM2 noxref_8 N_M2_g N_M2_s VSS nmos_rvt L=2e-08 nfin=3
NM3 VSS N_M3_g noxref_8 VSS nmos_rvt L=2e-08 nfin=3
NM4 N_M4_d N_M4_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM5 N_M5_d N_M5_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM6 N_M6_d N_M6_g N_M6_s VDD pmos_rvt L=2e-08 nfin=3
NM7 VDD N_M7_g noxref_6 VDD pmos_rvt L=2e-08 nfin=3
NM8 noxref_6 N_M8_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM9 N_M9_d N_M9_g noxref_6 VDD pmos_rvt L=2e-08 nfin=3


* .include "XOR2xp5_ASAP7_75t_R.pex.sp.pxi"

* Start of included file XOR2xp5_ASAP7_75t_R.pex.sp.pxi
x_PM_XOR2xp5_ASAP7_75t_R%9 vss N_M5_d N_M6_s N_9_1 PM_XOR2xp5_ASAP7_75t_R%9
cc_1 N_9_1 N_A_5 0.0168341f
cc_2 N_9_1 N_B_3 0.0168883f
x_PM_XOR2xp5_ASAP7_75t_R%A vss A N_M0_g N_M5_g N_M3_g N_M8_g N_A_5 N_A_17 N_A_1  N_A_2 N_A_14 N_A_9 N_A_15 N_A_6 N_A_12 N_A_18 PM_XOR2xp5_ASAP7_75t_R%A
x_PM_XOR2xp5_ASAP7_75t_R%5 vss N_M4_g N_M9_g N_M6_d N_M0_d N_M1_s N_5_10 N_5_3  N_5_4 N_5_15 N_5_1 N_5_17 N_5_18 N_5_19 N_5_9 N_5_11 N_5_13 N_5_14  PM_XOR2xp5_ASAP7_75t_R%5
cc_3 N_5_10 N_A_9 0.000374031f
cc_4 N_5_10 N_A_1 0.000472447f
cc_5 N_5_3 N_A_5 0.000586306f
cc_6 N_5_4 N_A_17 0.000724497f
cc_7 N_5_15 N_A_12 0.000857996f
cc_8 N_5_1 N_A_2 0.0021814f
cc_9 N_5_17 N_A_15 0.00162061f
cc_10 N_5_4 N_A_15 0.00162595f
cc_11 N_5_18 N_A_18 0.00167172f
cc_12 N_5_17 N_A_9 0.00244236f
cc_13 N_5_19 N_A_18 0.00273159f
cc_14 N_5_9 N_A_6 0.00334667f
cc_15 N_5_10 N_A_5 0.0262323f
cc_16 N_5_11 N_B_6 0.000359851f
cc_17 N_5_11 N_B_7 0.000703734f
cc_18 N_5_18 N_B_1 0.000764557f
cc_19 N_5_17 N_B_1 0.000830229f
cc_20 N_5_17 N_B_5 0.000852696f
cc_21 N_5_3 N_B_3 0.000864739f
cc_22 N_5_13 N_B_6 0.00234941f
cc_23 N_5_4 N_B_3 0.00292801f
cc_24 N_5_15 N_B_6 0.0029527f
cc_25 N_5_10 N_B_3 0.0105439f
cc_26 N_5_4 N_B_1 0.00510509f
cc_27 N_5_17 N_B_7 0.00883274f
cc_28 N_5_11 N_B_3 0.0503118f
x_PM_XOR2xp5_ASAP7_75t_R%B vss B N_M1_g N_M6_g N_M2_g N_M7_g N_B_5 N_B_1 N_B_6  N_B_7 N_B_4 N_B_3 PM_XOR2xp5_ASAP7_75t_R%B
cc_29 N_B_5 N_A_5 0.000223375f
cc_30 N_B_1 N_A_5 0.000297746f
cc_31 N_B_6 N_A_5 0.000303556f
cc_32 N_B_1 N_A_17 0.000404232f
cc_33 N_B_1 N_A_1 0.0017349f
cc_34 N_B_1 N_A_2 0.000522319f
cc_35 N_B_6 N_A_14 0.000543613f
cc_36 N_B_1 N_A_9 0.0017248f
cc_37 N_B_7 N_A_14 0.00196774f
cc_38 N_B_5 N_A_15 0.00481767f
cc_39 N_B_4 N_A_6 0.00489475f
cc_40 N_B_3 N_A_5 0.00771698f
x_PM_XOR2xp5_ASAP7_75t_R%Y vss Y N_M2_s N_M4_d N_M9_d N_Y_10 N_Y_12 N_Y_2  N_Y_15 N_Y_11 N_Y_16 PM_XOR2xp5_ASAP7_75t_R%Y
cc_41 N_Y_10 N_B_1 0.00293434f
cc_42 N_Y_10 N_B_4 0.0373042f
cc_43 N_Y_12 N_5_1 0.000814796f
cc_44 N_Y_12 N_5_18 0.00120369f
cc_45 N_Y_2 N_5_9 0.00128776f
cc_46 N_Y_15 N_5_14 0.00165158f
cc_47 N_Y_11 N_5_1 0.00167271f
cc_48 N_Y_16 N_5_19 0.00431613f
cc_49 N_Y_11 N_5_9 0.014891f
cc_50 N_Y_15 N_5_18 0.0124124f
cc_51 N_Y_12 N_5_9 0.0561773f


* End of included file XOR2xp5_ASAP7_75t_R.pex.sp.pxi
.ends
.subckt PM_XOR2xp5_ASAP7_75t_R%9 vss 2 3 1
c1 1 vss 0.000789803f
r1 2 1 0.209877
r2 3 1 0.209877
.ends
.subckt PM_XOR2xp5_ASAP7_75t_R%A vss 31 19 25 52 55 5 17 1 2 14 9 15 6 12 18
c1 1 vss 0.00726262f
c2 2 vss 0.00620295f
c3 5 vss 0.0776186f
c4 6 vss 0.141107f
c5 7 vss 0.0011713f
c6 8 vss 0.00376648f
c7 9 vss 0.000761935f
c8 10 vss 0.00344467f
c9 11 vss 0.003574f
c10 12 vss 0.010017f
c11 13 vss 0.00656535f
c12 14 vss 0.00150923f
c13 15 vss 0.0173853f
c14 16 vss 0.000880971f
c15 17 vss 0.0120194f
c16 18 vss 0.00436754f
r1 55 54 16.4967
r2 52 53 16.4967
r3 6 53 6.6497
r4 6 54 6.6497
r5 2 47 19.3796
r6 2 6 8.65438
r7 47 48 2.68168
r8 18 48 5.24677
r9 11 45 10.4768
r10 11 18 5.11339
r11 17 45 13.6416
r12 9 16 2.71097
r13 9 17 4.22671
r14 10 43 3.59766
r15 10 16 2.5483
r16 42 43 5.24677
r17 41 42 4.19742
r18 40 41 6.52931
r19 39 40 5.82974
r20 38 39 3.26466
r21 15 38 6.7625
r22 8 37 2.5483
r23 8 15 5.34658
r24 36 37 4.19742
r25 13 36 7.34548
r26 7 14 3.1337
r27 7 12 6.16517
r28 7 13 6.16517
r29 31 14 4.31401
r30 31 29 19.3796
r31 1 27 2.6116
r32 1 29 4.98695
r33 25 24 14.6259
r34 23 24 2.7211
r35 22 23 5.79936
r36 22 27 6.27904
r37 21 22 5.79936
r38 20 21 7.31297
r39 19 20 14.6259
r40 19 5 10.0341
.ends
.subckt PM_XOR2xp5_ASAP7_75t_R%5 vss 20 26 45 48 49 10 3 4 15 1 17 18 19 9 11  13 14
c1 1 vss 0.00379972f
c2 3 vss 0.00776974f
c3 4 vss 0.0104558f
c4 9 vss 0.082617f
c5 10 vss 0.00474871f
c6 11 vss 0.0374815f
c7 12 vss 0.00312603f
c8 13 vss 0.000443049f
c9 14 vss 0.000585341f
c10 15 vss 0.00707286f
c11 16 vss 0.000732011f
c12 17 vss 0.0018693f
c13 18 vss 0.00672263f
c14 19 vss 0.00183342f
r1 49 47 0.0462963
r2 3 47 0.268519
r3 10 3 0.268519
r4 48 10 0.0462963
r5 3 39 19.3796
r6 11 4 0.154321
r7 45 11 0.0308642
r8 39 40 4.31401
r9 15 40 5.24677
r10 4 37 19.3796
r11 12 16 2.5483
r12 12 15 2.5483
r13 36 37 8.04505
r14 17 36 10.4935
r15 13 35 4.06646
r16 13 16 3.01711
r17 13 17 5.4656
r18 34 35 8.86121
r19 33 34 15.7403
r20 32 33 12.1259
r21 31 32 5.24677
r22 18 31 4.19742
r23 14 30 4.9968
r24 14 18 1.49895
r25 19 28 2.79828
r26 19 30 5.24677
r27 1 23 10.4265
r28 1 28 19.3796
r29 26 25 14.6259
r30 24 25 2.7211
r31 23 24 5.79936
r32 22 23 5.79936
r33 21 22 2.7211
r34 20 21 14.6259
r35 20 9 14.6259
.ends
.subckt PM_XOR2xp5_ASAP7_75t_R%B vss 22 8 14 28 32 5 1 6 7 4 3
c1 1 vss 0.0186723f
c2 3 vss 0.0434607f
c3 4 vss 0.10987f
c4 5 vss 0.00191827f
c5 6 vss 0.00179511f
c6 7 vss 0.00342156f
r1 5 25 6.16517
r2 6 24 6.16517
r3 32 31 14.6259
r4 30 31 3.23131
r5 28 29 14.6259
r6 26 29 3.23131
r7 4 20 7.58422
r8 4 26 5.23813
r9 4 30 5.23813
r10 23 25 5.36336
r11 22 23 1.98211
r12 22 7 1.98211
r13 7 24 5.36336
r14 19 20 170.233
r15 17 19 165.742
r16 16 17 4.49071
r17 22 16 28.9687
r18 1 16 4.49071
r19 14 13 14.6259
r20 12 13 3.23131
r21 11 12 5.23813
r22 11 17 3.09351
r23 11 16 7.11151
r24 10 11 5.23813
r25 9 10 7.82318
r26 8 9 14.6259
r27 8 3 10.0341
.ends
.subckt PM_XOR2xp5_ASAP7_75t_R%Y vss 25 18 29 33 10 12 2 15 11 16
c1 2 vss 0.00844441f
c2 3 vss 0.00980967f
c3 10 vss 0.0443282f
c4 11 vss 0.0382264f
c5 12 vss 0.0382245f
c6 13 vss 0.0060795f
c7 14 vss 0.00276014f
c8 15 vss 0.0168455f
c9 16 vss 0.00547357f
r1 12 3 0.154321
r2 33 12 0.0308642
r3 3 30 19.3796
r4 30 31 3.14806
r5 13 27 3.01711
r6 13 31 1.96775
r7 11 2 0.154321
r8 29 11 0.0308642
r9 26 27 8.86121
r10 25 26 16.7897
r11 25 16 12.1259
r12 2 23 19.3796
r13 14 24 1.49895
r14 14 16 2.5483
r15 23 24 3.14806
r16 22 23 3.14806
r17 21 22 16.7897
r18 20 21 17.839
r19 15 20 2.68168
r20 10 20 19.3796
r21 18 17 0.0308642
r22 10 17 0.154321
.ends
