* glimmerdelay path tt_0p70v/vote[1]->parity/rise/16.41ps/1.3fF
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include cells.sp
.temp 25.0
.options abstol=1e-10

* SUPPLY AND SIDE INPUTS
vdd vdd 0 0.7
vss vss 0 0
vside_w_level_0_ w_level_0_ 0 0
vside_w_level_1_ w_level_1_ 0 0
vside_w_level_2_ w_level_2_ 0 0
vside_w_vote_0_ w_vote_0_ 0 0
vside_w_vote_2_ w_vote_2_ 0 0.7
vside_w_word_0_ w_word_0_ 0 0
vside_w_word_1_ w_word_1_ 0 0
vside_w_word_2_ w_word_2_ 0 0
vside_w_word_3_ w_word_3_ 0 0

* PATH START
* The corner's driver waveform, scaled to the set transition, leaves its rail once the design is at rest.
vin w_vote_1_ 0 pwl(0 0 1.07e-11 0 1.08543e-11 0.0035 1.10922e-11 0.007 1.15123e-11 0.014 1.20505e-11 0.0245 1.25182e-11 0.035 1.32009e-11 0.0525 1.38048e-11 0.07 1.48763e-11 0.105 1.58347e-11 0.14 1.67274e-11 0.175 1.7579e-11 0.21 1.84044e-11 0.245 1.92151e-11 0.28 2.00241e-11 0.315 2.0838e-11 0.35 2.16667e-11 0.385 2.2525e-11 0.42 2.34292e-11 0.455 2.4399e-11 0.49 2.54722e-11 0.525 2.67046e-11 0.56 2.82044e-11 0.595 3.02146e-11 0.63 3.16013e-11 0.6475 3.35196e-11 0.665 3.51901e-11 0.6755 3.77927e-11 0.686 4.10025e-11 0.693 4.4209e-11 0.6965 4.84509e-11 0.7)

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

* LOGIC LEVELS AT REST
* The operating point starts from them, and is found by ngspice.
.nodeset v(w__00_)=0.7 v(w__01_)=0 v(w__02_)=0.7 v(w__03_)=0.7 v(w__04_)=0 v(w__05_)=0.7 v(w__06_)=0.7 v(w__07_)=0.7 v(w__08_)=0.7 v(w__09_)=0.7 v(w__10_)=0.7 v(w__11_)=0.7 v(w__12_)=0.7 v(w__13_)=0.7 v(w__14_)=0 v(w__15_)=0.7 v(w__16_)=0.7 v(w__17_)=0.7 v(w__18_)=0 v(w__19_)=0.7 v(w__20_)=0.7 v(w__21_)=0.7 v(w__22_)=0 v(w__23_)=0 v(w__24_)=0 v(w_agree)=0 v(w_alarm)=0 v(w_held_0_)=0 v(w_held_1_)=0 v(w_held_2_)=0 v(w_held_3_)=0 v(w_held_4_)=0 v(w_held_5_)=0 v(w_held_6_)=0 v(w_parity)=0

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
tran 0.0361877p 262.451p 0 0.0361877p
meas tran path_delay trig v(w_vote_1_) val=0.35 rise=1 targ v(w_parity) val=0.35 rise=1
meas tran cross_0 when v(w_vote_1_)=0.35 rise=1
meas tran cross_1 when v(w__02_)=0.35 fall=1
meas tran cross_2 when v(w_agree)=0.35 rise=1
meas tran cross_3 when v(w_parity)=0.35 rise=1
meas tran level_end find v(w_parity) at=262.379p
echo start = 1.07e-11
.endc
.end
