* glimmerdelay path tt_0p40v/vote[1]->parity/rise/29.44ps/1.3fF
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells.sp
.temp 25.0
.options abstol=1e-10

* SUPPLY AND SIDE INPUTS
vdd vdd 0 0.4
vss vss 0 0
vside_w_level_0_ w_level_0_ 0 0
vside_w_level_1_ w_level_1_ 0 0
vside_w_level_2_ w_level_2_ 0 0
vside_w_vote_0_ w_vote_0_ 0 0
vside_w_vote_2_ w_vote_2_ 0 0.4
vside_w_word_0_ w_word_0_ 0 0
vside_w_word_1_ w_word_1_ 0 0
vside_w_word_2_ w_word_2_ 0 0
vside_w_word_3_ w_word_3_ 0 0

* PATH START
* The corner's driver waveform, scaled to the set transition, leaves its rail once the design is at rest.
vin w_vote_1_ 0 pwl(0 0 5.276e-11 0 5.3019e-11 0.002 5.33899e-11 0.004 5.40728e-11 0.008 5.49853e-11 0.014 5.58066e-11 0.02 5.7037e-11 0.03 5.81467e-11 0.04 6.01395e-11 0.06 6.19439e-11 0.08 6.36335e-11 0.1 6.52525e-11 0.12 6.68244e-11 0.14 6.83668e-11 0.16 6.99004e-11 0.18 7.14311e-11 0.2 7.29823e-11 0.22 7.4563e-11 0.24 7.61996e-11 0.26 7.79246e-11 0.28 7.97849e-11 0.3 8.18748e-11 0.32 8.43504e-11 0.34 8.75824e-11 0.36 8.97665e-11 0.37 9.27484e-11 0.38 9.53122e-11 0.386 9.92743e-11 0.392 1.04122e-10 0.396 1.08941e-10 0.398 1.15302e-10 0.4)

* MAPPED DESIGN
xu0 vss vdd w_vote_0_ w__00_ INVx2_ASAP7_75t_L
xu1 vss vdd w_vote_2_ w__01_ INVx2_ASAP7_75t_L
xu2 vss vdd w_vote_2_ w_vote_0_ w_vote_1_ w__02_ AOI21xp5_ASAP7_75t_R
xu3 vss vdd w__01_ w__00_ w__02_ w_agree AOI21xp5_ASAP7_75t_R
xu4 vss vdd w__00_ w__01_ w__03_ NAND2xp5_ASAP7_75t_R
xu5 vss vdd w__03_ w__04_ INVx2_ASAP7_75t_L
xu6 vss vdd w_level_1_ w__05_ INVx2_ASAP7_75t_L
xu7 vss vdd w__04_ w__05_ w__02_ w_held_5_ NOR3xp33_ASAP7_75t_R
xu8 vss vdd w_level_0_ w__06_ INVx2_ASAP7_75t_L
xu9 vss vdd w__04_ w__06_ w__02_ w_held_4_ NOR3xp33_ASAP7_75t_R
xu10 vss vdd w_word_3_ w__07_ INVx2_ASAP7_75t_L
xu11 vss vdd w__04_ w__07_ w__02_ w_held_3_ NOR3xp33_ASAP7_75t_R
xu12 vss vdd w_word_2_ w__08_ INVx2_ASAP7_75t_L
xu13 vss vdd w__04_ w__08_ w__02_ w_held_2_ NOR3xp33_ASAP7_75t_R
xu14 vss vdd w_word_1_ w__09_ INVx2_ASAP7_75t_L
xu15 vss vdd w__04_ w__09_ w__02_ w_held_1_ NOR3xp33_ASAP7_75t_R
xu16 vss vdd w_word_0_ w__10_ INVx2_ASAP7_75t_L
xu17 vss vdd w__04_ w__10_ w__02_ w_held_0_ NOR3xp33_ASAP7_75t_R
xu18 vss vdd w_level_2_ w__11_ INVx2_ASAP7_75t_L
xu19 vss vdd w__04_ w__11_ w__02_ w_held_6_ NOR3xp33_ASAP7_75t_R
xu20 vss vdd w_level_1_ w__08_ w__12_ NAND2xp5_ASAP7_75t_R
xu21 vss vdd w_word_1_ w__06_ w__13_ NAND2xp5_ASAP7_75t_R
xu22 vss vdd w__13_ w__14_ INVx2_ASAP7_75t_L
xu23 vss vdd w__12_ w__14_ w__15_ NAND2xp5_ASAP7_75t_R
xu24 vss vdd w_word_3_ w__11_ w__16_ NAND2xp5_ASAP7_75t_R
xu25 vss vdd w_word_2_ w__05_ w__17_ NAND2xp5_ASAP7_75t_R
xu26 vss vdd w__16_ w__17_ w__18_ NAND2xp5_ASAP7_75t_R
xu27 vss vdd w__18_ w__19_ INVx2_ASAP7_75t_L
xu28 vss vdd w_level_2_ w__07_ w__20_ NAND2xp5_ASAP7_75t_R
xu29 vss vdd w__20_ w_agree w__21_ NAND2xp5_ASAP7_75t_R
xu30 vss vdd w__19_ w__15_ w__21_ w_alarm AOI21xp5_ASAP7_75t_R
xu31 vss vdd w_word_3_ w_word_2_ w__22_ XOR2xp5_ASAP7_75t_R
xu32 vss vdd w_word_1_ w_word_0_ w__23_ XOR2xp5_ASAP7_75t_R
xu33 vss vdd w__22_ w__23_ w__24_ XOR2xp5_ASAP7_75t_R
xu34 vss vdd w_agree w__24_ w_parity XOR2xp5_ASAP7_75t_R

* OUTPUT LOADS
cload_w_agree w_agree 0 1.3f
cload_w_parity w_parity 0 1.3f
cload_w_alarm w_alarm 0 1.3f
cload_w_held_6_ w_held_6_ 0 1.3f
cload_w_held_5_ w_held_5_ 0 1.3f
cload_w_held_4_ w_held_4_ 0 1.3f
cload_w_held_3_ w_held_3_ 0 1.3f
cload_w_held_2_ w_held_2_ 0 1.3f
cload_w_held_1_ w_held_1_ 0 1.3f
cload_w_held_0_ w_held_0_ 0 1.3f

* The output's level is read two steps before the end, because ngspice finds no value at the stop time itself.
.control
tran 0.147535p 1170.5p 0 0.147535p
meas tran path_delay trig v(w_vote_1_) val=0.2 rise=1 targ v(w_parity) val=0.2 rise=1
meas tran cross_0 when v(w_vote_1_)=0.2 rise=1
meas tran cross_1 when v(w__02_)=0.2 fall=1
meas tran cross_2 when v(w_agree)=0.2 rise=1
meas tran cross_3 when v(w_parity)=0.2 rise=1
meas tran level_end find v(w_parity) at=1170.21p
echo start = 5.276e-11
.endc
.end
