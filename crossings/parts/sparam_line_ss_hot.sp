Yamuna-Delay S-parameters, far ends as a long plain line, ss_hot
* ============================================================================
* sparam_line_ss_hot.sp    Far ends as 200 plain sections, ss_hot
* ============================================================================

* Written by crossings/parts/decks.tcl, not edited by hand

.include yamuna_open.spice

* ----------------------------------------------------------------------------
* Supply through the pin model
* ----------------------------------------------------------------------------

vsupply supply 0 {vdd}
lpin    supply vdd_pin 1n
rpin    vdd_pin vdd 0.1
vground vss 0 0

* ----------------------------------------------------------------------------
* Port fixture: 50 ohm ports, 10 pF series coupling
* ----------------------------------------------------------------------------

vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cport1 p1 rf_in 10p
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
cport2 p2 rf_out 10p

* ----------------------------------------------------------------------------
* Select lines and flag load
* ----------------------------------------------------------------------------

.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0
vsel0 sel0_drv 0 {s0*vdd}
vsel1 sel1_drv 0 {s1*vdd}
vsel2 sel2_drv 0 {s2*vdd}
vsel3 sel3_drv 0 {s3*vdd}
vsel4 sel4_drv 0 {s4*vdd}
vsel5 sel5_drv 0 {s5*vdd}
vsel6 sel6_drv 0 {s6*vdd}
vsel7 sel7_drv 0 {s7*vdd}
rsel0 sel0_drv sel0 200
rsel1 sel1_drv sel1 200
rsel2 sel2_drv sel2 200
rsel3 sel3_drv sel3 200
rsel4 sel4_drv sel4 200
rsel5 sel5_drv sel5 200
rsel6 sel6_drv sel6 200
rsel7 sel7_drv sel7 200
cflag flag vss 5f

xdut rf_in rf_out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 flag vdd vss in1
+ in2 in3 in4 in5 in6 in7 in8 in9 inl10 in10 inl11 in11 inl12 in12 inl13
+ in13 inl14 in14 inl15 in15 inl16 in16 inl17 in17 inl18 in18 inl19 in19
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ outl14 out14 outl15 out15 outl16 out16 outl17 out17 outl18 out18 outl19
+ out19 outl20 out20 outl21 out21 outl22 out22 outl23 out23 vddt1 vddt2
+ vddt1 vddt2 yamuna_open

* ----------------------------------------------------------------------------
* Far ends as a long plain line
* ----------------------------------------------------------------------------

* Every line section after IN9 and OUT13 is a plain one, for 200
* sections, of 50 fF moved as the plain nodes move at ss_hot. The core's
* stretch ports are left open and its VDDT nodes keep their straps.
xlli1 in9 li1 line_inductor
clli1 li1 vss 54.8409f
xlli2 li1 li2 line_inductor
clli2 li2 vss 54.8409f
xlli3 li2 li3 line_inductor
clli3 li3 vss 54.8409f
xlli4 li3 li4 line_inductor
clli4 li4 vss 54.8409f
xlli5 li4 li5 line_inductor
clli5 li5 vss 54.8409f
xlli6 li5 li6 line_inductor
clli6 li6 vss 54.8409f
xlli7 li6 li7 line_inductor
clli7 li7 vss 54.8409f
xlli8 li7 li8 line_inductor
clli8 li8 vss 54.8409f
xlli9 li8 li9 line_inductor
clli9 li9 vss 54.8409f
xlli10 li9 li10 line_inductor
clli10 li10 vss 54.8409f
xlli11 li10 li11 line_inductor
clli11 li11 vss 54.8409f
xlli12 li11 li12 line_inductor
clli12 li12 vss 54.8409f
xlli13 li12 li13 line_inductor
clli13 li13 vss 54.8409f
xlli14 li13 li14 line_inductor
clli14 li14 vss 54.8409f
xlli15 li14 li15 line_inductor
clli15 li15 vss 54.8409f
xlli16 li15 li16 line_inductor
clli16 li16 vss 54.8409f
xlli17 li16 li17 line_inductor
clli17 li17 vss 54.8409f
xlli18 li17 li18 line_inductor
clli18 li18 vss 54.8409f
xlli19 li18 li19 line_inductor
clli19 li19 vss 54.8409f
xlli20 li19 li20 line_inductor
clli20 li20 vss 54.8409f
xlli21 li20 li21 line_inductor
clli21 li21 vss 54.8409f
xlli22 li21 li22 line_inductor
clli22 li22 vss 54.8409f
xlli23 li22 li23 line_inductor
clli23 li23 vss 54.8409f
xlli24 li23 li24 line_inductor
clli24 li24 vss 54.8409f
xlli25 li24 li25 line_inductor
clli25 li25 vss 54.8409f
xlli26 li25 li26 line_inductor
clli26 li26 vss 54.8409f
xlli27 li26 li27 line_inductor
clli27 li27 vss 54.8409f
xlli28 li27 li28 line_inductor
clli28 li28 vss 54.8409f
xlli29 li28 li29 line_inductor
clli29 li29 vss 54.8409f
xlli30 li29 li30 line_inductor
clli30 li30 vss 54.8409f
xlli31 li30 li31 line_inductor
clli31 li31 vss 54.8409f
xlli32 li31 li32 line_inductor
clli32 li32 vss 54.8409f
xlli33 li32 li33 line_inductor
clli33 li33 vss 54.8409f
xlli34 li33 li34 line_inductor
clli34 li34 vss 54.8409f
xlli35 li34 li35 line_inductor
clli35 li35 vss 54.8409f
xlli36 li35 li36 line_inductor
clli36 li36 vss 54.8409f
xlli37 li36 li37 line_inductor
clli37 li37 vss 54.8409f
xlli38 li37 li38 line_inductor
clli38 li38 vss 54.8409f
xlli39 li38 li39 line_inductor
clli39 li39 vss 54.8409f
xlli40 li39 li40 line_inductor
clli40 li40 vss 54.8409f
xlli41 li40 li41 line_inductor
clli41 li41 vss 54.8409f
xlli42 li41 li42 line_inductor
clli42 li42 vss 54.8409f
xlli43 li42 li43 line_inductor
clli43 li43 vss 54.8409f
xlli44 li43 li44 line_inductor
clli44 li44 vss 54.8409f
xlli45 li44 li45 line_inductor
clli45 li45 vss 54.8409f
xlli46 li45 li46 line_inductor
clli46 li46 vss 54.8409f
xlli47 li46 li47 line_inductor
clli47 li47 vss 54.8409f
xlli48 li47 li48 line_inductor
clli48 li48 vss 54.8409f
xlli49 li48 li49 line_inductor
clli49 li49 vss 54.8409f
xlli50 li49 li50 line_inductor
clli50 li50 vss 54.8409f
xlli51 li50 li51 line_inductor
clli51 li51 vss 54.8409f
xlli52 li51 li52 line_inductor
clli52 li52 vss 54.8409f
xlli53 li52 li53 line_inductor
clli53 li53 vss 54.8409f
xlli54 li53 li54 line_inductor
clli54 li54 vss 54.8409f
xlli55 li54 li55 line_inductor
clli55 li55 vss 54.8409f
xlli56 li55 li56 line_inductor
clli56 li56 vss 54.8409f
xlli57 li56 li57 line_inductor
clli57 li57 vss 54.8409f
xlli58 li57 li58 line_inductor
clli58 li58 vss 54.8409f
xlli59 li58 li59 line_inductor
clli59 li59 vss 54.8409f
xlli60 li59 li60 line_inductor
clli60 li60 vss 54.8409f
xlli61 li60 li61 line_inductor
clli61 li61 vss 54.8409f
xlli62 li61 li62 line_inductor
clli62 li62 vss 54.8409f
xlli63 li62 li63 line_inductor
clli63 li63 vss 54.8409f
xlli64 li63 li64 line_inductor
clli64 li64 vss 54.8409f
xlli65 li64 li65 line_inductor
clli65 li65 vss 54.8409f
xlli66 li65 li66 line_inductor
clli66 li66 vss 54.8409f
xlli67 li66 li67 line_inductor
clli67 li67 vss 54.8409f
xlli68 li67 li68 line_inductor
clli68 li68 vss 54.8409f
xlli69 li68 li69 line_inductor
clli69 li69 vss 54.8409f
xlli70 li69 li70 line_inductor
clli70 li70 vss 54.8409f
xlli71 li70 li71 line_inductor
clli71 li71 vss 54.8409f
xlli72 li71 li72 line_inductor
clli72 li72 vss 54.8409f
xlli73 li72 li73 line_inductor
clli73 li73 vss 54.8409f
xlli74 li73 li74 line_inductor
clli74 li74 vss 54.8409f
xlli75 li74 li75 line_inductor
clli75 li75 vss 54.8409f
xlli76 li75 li76 line_inductor
clli76 li76 vss 54.8409f
xlli77 li76 li77 line_inductor
clli77 li77 vss 54.8409f
xlli78 li77 li78 line_inductor
clli78 li78 vss 54.8409f
xlli79 li78 li79 line_inductor
clli79 li79 vss 54.8409f
xlli80 li79 li80 line_inductor
clli80 li80 vss 54.8409f
xlli81 li80 li81 line_inductor
clli81 li81 vss 54.8409f
xlli82 li81 li82 line_inductor
clli82 li82 vss 54.8409f
xlli83 li82 li83 line_inductor
clli83 li83 vss 54.8409f
xlli84 li83 li84 line_inductor
clli84 li84 vss 54.8409f
xlli85 li84 li85 line_inductor
clli85 li85 vss 54.8409f
xlli86 li85 li86 line_inductor
clli86 li86 vss 54.8409f
xlli87 li86 li87 line_inductor
clli87 li87 vss 54.8409f
xlli88 li87 li88 line_inductor
clli88 li88 vss 54.8409f
xlli89 li88 li89 line_inductor
clli89 li89 vss 54.8409f
xlli90 li89 li90 line_inductor
clli90 li90 vss 54.8409f
xlli91 li90 li91 line_inductor
clli91 li91 vss 54.8409f
xlli92 li91 li92 line_inductor
clli92 li92 vss 54.8409f
xlli93 li92 li93 line_inductor
clli93 li93 vss 54.8409f
xlli94 li93 li94 line_inductor
clli94 li94 vss 54.8409f
xlli95 li94 li95 line_inductor
clli95 li95 vss 54.8409f
xlli96 li95 li96 line_inductor
clli96 li96 vss 54.8409f
xlli97 li96 li97 line_inductor
clli97 li97 vss 54.8409f
xlli98 li97 li98 line_inductor
clli98 li98 vss 54.8409f
xlli99 li98 li99 line_inductor
clli99 li99 vss 54.8409f
xlli100 li99 li100 line_inductor
clli100 li100 vss 54.8409f
xlli101 li100 li101 line_inductor
clli101 li101 vss 54.8409f
xlli102 li101 li102 line_inductor
clli102 li102 vss 54.8409f
xlli103 li102 li103 line_inductor
clli103 li103 vss 54.8409f
xlli104 li103 li104 line_inductor
clli104 li104 vss 54.8409f
xlli105 li104 li105 line_inductor
clli105 li105 vss 54.8409f
xlli106 li105 li106 line_inductor
clli106 li106 vss 54.8409f
xlli107 li106 li107 line_inductor
clli107 li107 vss 54.8409f
xlli108 li107 li108 line_inductor
clli108 li108 vss 54.8409f
xlli109 li108 li109 line_inductor
clli109 li109 vss 54.8409f
xlli110 li109 li110 line_inductor
clli110 li110 vss 54.8409f
xlli111 li110 li111 line_inductor
clli111 li111 vss 54.8409f
xlli112 li111 li112 line_inductor
clli112 li112 vss 54.8409f
xlli113 li112 li113 line_inductor
clli113 li113 vss 54.8409f
xlli114 li113 li114 line_inductor
clli114 li114 vss 54.8409f
xlli115 li114 li115 line_inductor
clli115 li115 vss 54.8409f
xlli116 li115 li116 line_inductor
clli116 li116 vss 54.8409f
xlli117 li116 li117 line_inductor
clli117 li117 vss 54.8409f
xlli118 li117 li118 line_inductor
clli118 li118 vss 54.8409f
xlli119 li118 li119 line_inductor
clli119 li119 vss 54.8409f
xlli120 li119 li120 line_inductor
clli120 li120 vss 54.8409f
xlli121 li120 li121 line_inductor
clli121 li121 vss 54.8409f
xlli122 li121 li122 line_inductor
clli122 li122 vss 54.8409f
xlli123 li122 li123 line_inductor
clli123 li123 vss 54.8409f
xlli124 li123 li124 line_inductor
clli124 li124 vss 54.8409f
xlli125 li124 li125 line_inductor
clli125 li125 vss 54.8409f
xlli126 li125 li126 line_inductor
clli126 li126 vss 54.8409f
xlli127 li126 li127 line_inductor
clli127 li127 vss 54.8409f
xlli128 li127 li128 line_inductor
clli128 li128 vss 54.8409f
xlli129 li128 li129 line_inductor
clli129 li129 vss 54.8409f
xlli130 li129 li130 line_inductor
clli130 li130 vss 54.8409f
xlli131 li130 li131 line_inductor
clli131 li131 vss 54.8409f
xlli132 li131 li132 line_inductor
clli132 li132 vss 54.8409f
xlli133 li132 li133 line_inductor
clli133 li133 vss 54.8409f
xlli134 li133 li134 line_inductor
clli134 li134 vss 54.8409f
xlli135 li134 li135 line_inductor
clli135 li135 vss 54.8409f
xlli136 li135 li136 line_inductor
clli136 li136 vss 54.8409f
xlli137 li136 li137 line_inductor
clli137 li137 vss 54.8409f
xlli138 li137 li138 line_inductor
clli138 li138 vss 54.8409f
xlli139 li138 li139 line_inductor
clli139 li139 vss 54.8409f
xlli140 li139 li140 line_inductor
clli140 li140 vss 54.8409f
xlli141 li140 li141 line_inductor
clli141 li141 vss 54.8409f
xlli142 li141 li142 line_inductor
clli142 li142 vss 54.8409f
xlli143 li142 li143 line_inductor
clli143 li143 vss 54.8409f
xlli144 li143 li144 line_inductor
clli144 li144 vss 54.8409f
xlli145 li144 li145 line_inductor
clli145 li145 vss 54.8409f
xlli146 li145 li146 line_inductor
clli146 li146 vss 54.8409f
xlli147 li146 li147 line_inductor
clli147 li147 vss 54.8409f
xlli148 li147 li148 line_inductor
clli148 li148 vss 54.8409f
xlli149 li148 li149 line_inductor
clli149 li149 vss 54.8409f
xlli150 li149 li150 line_inductor
clli150 li150 vss 54.8409f
xlli151 li150 li151 line_inductor
clli151 li151 vss 54.8409f
xlli152 li151 li152 line_inductor
clli152 li152 vss 54.8409f
xlli153 li152 li153 line_inductor
clli153 li153 vss 54.8409f
xlli154 li153 li154 line_inductor
clli154 li154 vss 54.8409f
xlli155 li154 li155 line_inductor
clli155 li155 vss 54.8409f
xlli156 li155 li156 line_inductor
clli156 li156 vss 54.8409f
xlli157 li156 li157 line_inductor
clli157 li157 vss 54.8409f
xlli158 li157 li158 line_inductor
clli158 li158 vss 54.8409f
xlli159 li158 li159 line_inductor
clli159 li159 vss 54.8409f
xlli160 li159 li160 line_inductor
clli160 li160 vss 54.8409f
xlli161 li160 li161 line_inductor
clli161 li161 vss 54.8409f
xlli162 li161 li162 line_inductor
clli162 li162 vss 54.8409f
xlli163 li162 li163 line_inductor
clli163 li163 vss 54.8409f
xlli164 li163 li164 line_inductor
clli164 li164 vss 54.8409f
xlli165 li164 li165 line_inductor
clli165 li165 vss 54.8409f
xlli166 li165 li166 line_inductor
clli166 li166 vss 54.8409f
xlli167 li166 li167 line_inductor
clli167 li167 vss 54.8409f
xlli168 li167 li168 line_inductor
clli168 li168 vss 54.8409f
xlli169 li168 li169 line_inductor
clli169 li169 vss 54.8409f
xlli170 li169 li170 line_inductor
clli170 li170 vss 54.8409f
xlli171 li170 li171 line_inductor
clli171 li171 vss 54.8409f
xlli172 li171 li172 line_inductor
clli172 li172 vss 54.8409f
xlli173 li172 li173 line_inductor
clli173 li173 vss 54.8409f
xlli174 li173 li174 line_inductor
clli174 li174 vss 54.8409f
xlli175 li174 li175 line_inductor
clli175 li175 vss 54.8409f
xlli176 li175 li176 line_inductor
clli176 li176 vss 54.8409f
xlli177 li176 li177 line_inductor
clli177 li177 vss 54.8409f
xlli178 li177 li178 line_inductor
clli178 li178 vss 54.8409f
xlli179 li178 li179 line_inductor
clli179 li179 vss 54.8409f
xlli180 li179 li180 line_inductor
clli180 li180 vss 54.8409f
xlli181 li180 li181 line_inductor
clli181 li181 vss 54.8409f
xlli182 li181 li182 line_inductor
clli182 li182 vss 54.8409f
xlli183 li182 li183 line_inductor
clli183 li183 vss 54.8409f
xlli184 li183 li184 line_inductor
clli184 li184 vss 54.8409f
xlli185 li184 li185 line_inductor
clli185 li185 vss 54.8409f
xlli186 li185 li186 line_inductor
clli186 li186 vss 54.8409f
xlli187 li186 li187 line_inductor
clli187 li187 vss 54.8409f
xlli188 li187 li188 line_inductor
clli188 li188 vss 54.8409f
xlli189 li188 li189 line_inductor
clli189 li189 vss 54.8409f
xlli190 li189 li190 line_inductor
clli190 li190 vss 54.8409f
xlli191 li190 li191 line_inductor
clli191 li191 vss 54.8409f
xlli192 li191 li192 line_inductor
clli192 li192 vss 54.8409f
xlli193 li192 li193 line_inductor
clli193 li193 vss 54.8409f
xlli194 li193 li194 line_inductor
clli194 li194 vss 54.8409f
xlli195 li194 li195 line_inductor
clli195 li195 vss 54.8409f
xlli196 li195 li196 line_inductor
clli196 li196 vss 54.8409f
xlli197 li196 li197 line_inductor
clli197 li197 vss 54.8409f
xlli198 li197 li198 line_inductor
clli198 li198 vss 54.8409f
xlli199 li198 li199 line_inductor
clli199 li199 vss 54.8409f
xlli200 li199 li200 line_inductor
clli200 li200 vss 54.8409f
rlei li200 lei 50
clei lei vss 1n
lfdi in9 fdi 1u
rfdi fdi vdd 51

xllo1 out13 lo1 line_inductor
cllo1 lo1 vss 54.8090f
xllo2 lo1 lo2 line_inductor
cllo2 lo2 vss 54.8090f
xllo3 lo2 lo3 line_inductor
cllo3 lo3 vss 54.8090f
xllo4 lo3 lo4 line_inductor
cllo4 lo4 vss 54.8090f
xllo5 lo4 lo5 line_inductor
cllo5 lo5 vss 54.8090f
xllo6 lo5 lo6 line_inductor
cllo6 lo6 vss 54.8090f
xllo7 lo6 lo7 line_inductor
cllo7 lo7 vss 54.8090f
xllo8 lo7 lo8 line_inductor
cllo8 lo8 vss 54.8090f
xllo9 lo8 lo9 line_inductor
cllo9 lo9 vss 54.8090f
xllo10 lo9 lo10 line_inductor
cllo10 lo10 vss 54.8090f
xllo11 lo10 lo11 line_inductor
cllo11 lo11 vss 54.8090f
xllo12 lo11 lo12 line_inductor
cllo12 lo12 vss 54.8090f
xllo13 lo12 lo13 line_inductor
cllo13 lo13 vss 54.8090f
xllo14 lo13 lo14 line_inductor
cllo14 lo14 vss 54.8090f
xllo15 lo14 lo15 line_inductor
cllo15 lo15 vss 54.8090f
xllo16 lo15 lo16 line_inductor
cllo16 lo16 vss 54.8090f
xllo17 lo16 lo17 line_inductor
cllo17 lo17 vss 54.8090f
xllo18 lo17 lo18 line_inductor
cllo18 lo18 vss 54.8090f
xllo19 lo18 lo19 line_inductor
cllo19 lo19 vss 54.8090f
xllo20 lo19 lo20 line_inductor
cllo20 lo20 vss 54.8090f
xllo21 lo20 lo21 line_inductor
cllo21 lo21 vss 54.8090f
xllo22 lo21 lo22 line_inductor
cllo22 lo22 vss 54.8090f
xllo23 lo22 lo23 line_inductor
cllo23 lo23 vss 54.8090f
xllo24 lo23 lo24 line_inductor
cllo24 lo24 vss 54.8090f
xllo25 lo24 lo25 line_inductor
cllo25 lo25 vss 54.8090f
xllo26 lo25 lo26 line_inductor
cllo26 lo26 vss 54.8090f
xllo27 lo26 lo27 line_inductor
cllo27 lo27 vss 54.8090f
xllo28 lo27 lo28 line_inductor
cllo28 lo28 vss 54.8090f
xllo29 lo28 lo29 line_inductor
cllo29 lo29 vss 54.8090f
xllo30 lo29 lo30 line_inductor
cllo30 lo30 vss 54.8090f
xllo31 lo30 lo31 line_inductor
cllo31 lo31 vss 54.8090f
xllo32 lo31 lo32 line_inductor
cllo32 lo32 vss 54.8090f
xllo33 lo32 lo33 line_inductor
cllo33 lo33 vss 54.8090f
xllo34 lo33 lo34 line_inductor
cllo34 lo34 vss 54.8090f
xllo35 lo34 lo35 line_inductor
cllo35 lo35 vss 54.8090f
xllo36 lo35 lo36 line_inductor
cllo36 lo36 vss 54.8090f
xllo37 lo36 lo37 line_inductor
cllo37 lo37 vss 54.8090f
xllo38 lo37 lo38 line_inductor
cllo38 lo38 vss 54.8090f
xllo39 lo38 lo39 line_inductor
cllo39 lo39 vss 54.8090f
xllo40 lo39 lo40 line_inductor
cllo40 lo40 vss 54.8090f
xllo41 lo40 lo41 line_inductor
cllo41 lo41 vss 54.8090f
xllo42 lo41 lo42 line_inductor
cllo42 lo42 vss 54.8090f
xllo43 lo42 lo43 line_inductor
cllo43 lo43 vss 54.8090f
xllo44 lo43 lo44 line_inductor
cllo44 lo44 vss 54.8090f
xllo45 lo44 lo45 line_inductor
cllo45 lo45 vss 54.8090f
xllo46 lo45 lo46 line_inductor
cllo46 lo46 vss 54.8090f
xllo47 lo46 lo47 line_inductor
cllo47 lo47 vss 54.8090f
xllo48 lo47 lo48 line_inductor
cllo48 lo48 vss 54.8090f
xllo49 lo48 lo49 line_inductor
cllo49 lo49 vss 54.8090f
xllo50 lo49 lo50 line_inductor
cllo50 lo50 vss 54.8090f
xllo51 lo50 lo51 line_inductor
cllo51 lo51 vss 54.8090f
xllo52 lo51 lo52 line_inductor
cllo52 lo52 vss 54.8090f
xllo53 lo52 lo53 line_inductor
cllo53 lo53 vss 54.8090f
xllo54 lo53 lo54 line_inductor
cllo54 lo54 vss 54.8090f
xllo55 lo54 lo55 line_inductor
cllo55 lo55 vss 54.8090f
xllo56 lo55 lo56 line_inductor
cllo56 lo56 vss 54.8090f
xllo57 lo56 lo57 line_inductor
cllo57 lo57 vss 54.8090f
xllo58 lo57 lo58 line_inductor
cllo58 lo58 vss 54.8090f
xllo59 lo58 lo59 line_inductor
cllo59 lo59 vss 54.8090f
xllo60 lo59 lo60 line_inductor
cllo60 lo60 vss 54.8090f
xllo61 lo60 lo61 line_inductor
cllo61 lo61 vss 54.8090f
xllo62 lo61 lo62 line_inductor
cllo62 lo62 vss 54.8090f
xllo63 lo62 lo63 line_inductor
cllo63 lo63 vss 54.8090f
xllo64 lo63 lo64 line_inductor
cllo64 lo64 vss 54.8090f
xllo65 lo64 lo65 line_inductor
cllo65 lo65 vss 54.8090f
xllo66 lo65 lo66 line_inductor
cllo66 lo66 vss 54.8090f
xllo67 lo66 lo67 line_inductor
cllo67 lo67 vss 54.8090f
xllo68 lo67 lo68 line_inductor
cllo68 lo68 vss 54.8090f
xllo69 lo68 lo69 line_inductor
cllo69 lo69 vss 54.8090f
xllo70 lo69 lo70 line_inductor
cllo70 lo70 vss 54.8090f
xllo71 lo70 lo71 line_inductor
cllo71 lo71 vss 54.8090f
xllo72 lo71 lo72 line_inductor
cllo72 lo72 vss 54.8090f
xllo73 lo72 lo73 line_inductor
cllo73 lo73 vss 54.8090f
xllo74 lo73 lo74 line_inductor
cllo74 lo74 vss 54.8090f
xllo75 lo74 lo75 line_inductor
cllo75 lo75 vss 54.8090f
xllo76 lo75 lo76 line_inductor
cllo76 lo76 vss 54.8090f
xllo77 lo76 lo77 line_inductor
cllo77 lo77 vss 54.8090f
xllo78 lo77 lo78 line_inductor
cllo78 lo78 vss 54.8090f
xllo79 lo78 lo79 line_inductor
cllo79 lo79 vss 54.8090f
xllo80 lo79 lo80 line_inductor
cllo80 lo80 vss 54.8090f
xllo81 lo80 lo81 line_inductor
cllo81 lo81 vss 54.8090f
xllo82 lo81 lo82 line_inductor
cllo82 lo82 vss 54.8090f
xllo83 lo82 lo83 line_inductor
cllo83 lo83 vss 54.8090f
xllo84 lo83 lo84 line_inductor
cllo84 lo84 vss 54.8090f
xllo85 lo84 lo85 line_inductor
cllo85 lo85 vss 54.8090f
xllo86 lo85 lo86 line_inductor
cllo86 lo86 vss 54.8090f
xllo87 lo86 lo87 line_inductor
cllo87 lo87 vss 54.8090f
xllo88 lo87 lo88 line_inductor
cllo88 lo88 vss 54.8090f
xllo89 lo88 lo89 line_inductor
cllo89 lo89 vss 54.8090f
xllo90 lo89 lo90 line_inductor
cllo90 lo90 vss 54.8090f
xllo91 lo90 lo91 line_inductor
cllo91 lo91 vss 54.8090f
xllo92 lo91 lo92 line_inductor
cllo92 lo92 vss 54.8090f
xllo93 lo92 lo93 line_inductor
cllo93 lo93 vss 54.8090f
xllo94 lo93 lo94 line_inductor
cllo94 lo94 vss 54.8090f
xllo95 lo94 lo95 line_inductor
cllo95 lo95 vss 54.8090f
xllo96 lo95 lo96 line_inductor
cllo96 lo96 vss 54.8090f
xllo97 lo96 lo97 line_inductor
cllo97 lo97 vss 54.8090f
xllo98 lo97 lo98 line_inductor
cllo98 lo98 vss 54.8090f
xllo99 lo98 lo99 line_inductor
cllo99 lo99 vss 54.8090f
xllo100 lo99 lo100 line_inductor
cllo100 lo100 vss 54.8090f
xllo101 lo100 lo101 line_inductor
cllo101 lo101 vss 54.8090f
xllo102 lo101 lo102 line_inductor
cllo102 lo102 vss 54.8090f
xllo103 lo102 lo103 line_inductor
cllo103 lo103 vss 54.8090f
xllo104 lo103 lo104 line_inductor
cllo104 lo104 vss 54.8090f
xllo105 lo104 lo105 line_inductor
cllo105 lo105 vss 54.8090f
xllo106 lo105 lo106 line_inductor
cllo106 lo106 vss 54.8090f
xllo107 lo106 lo107 line_inductor
cllo107 lo107 vss 54.8090f
xllo108 lo107 lo108 line_inductor
cllo108 lo108 vss 54.8090f
xllo109 lo108 lo109 line_inductor
cllo109 lo109 vss 54.8090f
xllo110 lo109 lo110 line_inductor
cllo110 lo110 vss 54.8090f
xllo111 lo110 lo111 line_inductor
cllo111 lo111 vss 54.8090f
xllo112 lo111 lo112 line_inductor
cllo112 lo112 vss 54.8090f
xllo113 lo112 lo113 line_inductor
cllo113 lo113 vss 54.8090f
xllo114 lo113 lo114 line_inductor
cllo114 lo114 vss 54.8090f
xllo115 lo114 lo115 line_inductor
cllo115 lo115 vss 54.8090f
xllo116 lo115 lo116 line_inductor
cllo116 lo116 vss 54.8090f
xllo117 lo116 lo117 line_inductor
cllo117 lo117 vss 54.8090f
xllo118 lo117 lo118 line_inductor
cllo118 lo118 vss 54.8090f
xllo119 lo118 lo119 line_inductor
cllo119 lo119 vss 54.8090f
xllo120 lo119 lo120 line_inductor
cllo120 lo120 vss 54.8090f
xllo121 lo120 lo121 line_inductor
cllo121 lo121 vss 54.8090f
xllo122 lo121 lo122 line_inductor
cllo122 lo122 vss 54.8090f
xllo123 lo122 lo123 line_inductor
cllo123 lo123 vss 54.8090f
xllo124 lo123 lo124 line_inductor
cllo124 lo124 vss 54.8090f
xllo125 lo124 lo125 line_inductor
cllo125 lo125 vss 54.8090f
xllo126 lo125 lo126 line_inductor
cllo126 lo126 vss 54.8090f
xllo127 lo126 lo127 line_inductor
cllo127 lo127 vss 54.8090f
xllo128 lo127 lo128 line_inductor
cllo128 lo128 vss 54.8090f
xllo129 lo128 lo129 line_inductor
cllo129 lo129 vss 54.8090f
xllo130 lo129 lo130 line_inductor
cllo130 lo130 vss 54.8090f
xllo131 lo130 lo131 line_inductor
cllo131 lo131 vss 54.8090f
xllo132 lo131 lo132 line_inductor
cllo132 lo132 vss 54.8090f
xllo133 lo132 lo133 line_inductor
cllo133 lo133 vss 54.8090f
xllo134 lo133 lo134 line_inductor
cllo134 lo134 vss 54.8090f
xllo135 lo134 lo135 line_inductor
cllo135 lo135 vss 54.8090f
xllo136 lo135 lo136 line_inductor
cllo136 lo136 vss 54.8090f
xllo137 lo136 lo137 line_inductor
cllo137 lo137 vss 54.8090f
xllo138 lo137 lo138 line_inductor
cllo138 lo138 vss 54.8090f
xllo139 lo138 lo139 line_inductor
cllo139 lo139 vss 54.8090f
xllo140 lo139 lo140 line_inductor
cllo140 lo140 vss 54.8090f
xllo141 lo140 lo141 line_inductor
cllo141 lo141 vss 54.8090f
xllo142 lo141 lo142 line_inductor
cllo142 lo142 vss 54.8090f
xllo143 lo142 lo143 line_inductor
cllo143 lo143 vss 54.8090f
xllo144 lo143 lo144 line_inductor
cllo144 lo144 vss 54.8090f
xllo145 lo144 lo145 line_inductor
cllo145 lo145 vss 54.8090f
xllo146 lo145 lo146 line_inductor
cllo146 lo146 vss 54.8090f
xllo147 lo146 lo147 line_inductor
cllo147 lo147 vss 54.8090f
xllo148 lo147 lo148 line_inductor
cllo148 lo148 vss 54.8090f
xllo149 lo148 lo149 line_inductor
cllo149 lo149 vss 54.8090f
xllo150 lo149 lo150 line_inductor
cllo150 lo150 vss 54.8090f
xllo151 lo150 lo151 line_inductor
cllo151 lo151 vss 54.8090f
xllo152 lo151 lo152 line_inductor
cllo152 lo152 vss 54.8090f
xllo153 lo152 lo153 line_inductor
cllo153 lo153 vss 54.8090f
xllo154 lo153 lo154 line_inductor
cllo154 lo154 vss 54.8090f
xllo155 lo154 lo155 line_inductor
cllo155 lo155 vss 54.8090f
xllo156 lo155 lo156 line_inductor
cllo156 lo156 vss 54.8090f
xllo157 lo156 lo157 line_inductor
cllo157 lo157 vss 54.8090f
xllo158 lo157 lo158 line_inductor
cllo158 lo158 vss 54.8090f
xllo159 lo158 lo159 line_inductor
cllo159 lo159 vss 54.8090f
xllo160 lo159 lo160 line_inductor
cllo160 lo160 vss 54.8090f
xllo161 lo160 lo161 line_inductor
cllo161 lo161 vss 54.8090f
xllo162 lo161 lo162 line_inductor
cllo162 lo162 vss 54.8090f
xllo163 lo162 lo163 line_inductor
cllo163 lo163 vss 54.8090f
xllo164 lo163 lo164 line_inductor
cllo164 lo164 vss 54.8090f
xllo165 lo164 lo165 line_inductor
cllo165 lo165 vss 54.8090f
xllo166 lo165 lo166 line_inductor
cllo166 lo166 vss 54.8090f
xllo167 lo166 lo167 line_inductor
cllo167 lo167 vss 54.8090f
xllo168 lo167 lo168 line_inductor
cllo168 lo168 vss 54.8090f
xllo169 lo168 lo169 line_inductor
cllo169 lo169 vss 54.8090f
xllo170 lo169 lo170 line_inductor
cllo170 lo170 vss 54.8090f
xllo171 lo170 lo171 line_inductor
cllo171 lo171 vss 54.8090f
xllo172 lo171 lo172 line_inductor
cllo172 lo172 vss 54.8090f
xllo173 lo172 lo173 line_inductor
cllo173 lo173 vss 54.8090f
xllo174 lo173 lo174 line_inductor
cllo174 lo174 vss 54.8090f
xllo175 lo174 lo175 line_inductor
cllo175 lo175 vss 54.8090f
xllo176 lo175 lo176 line_inductor
cllo176 lo176 vss 54.8090f
xllo177 lo176 lo177 line_inductor
cllo177 lo177 vss 54.8090f
xllo178 lo177 lo178 line_inductor
cllo178 lo178 vss 54.8090f
xllo179 lo178 lo179 line_inductor
cllo179 lo179 vss 54.8090f
xllo180 lo179 lo180 line_inductor
cllo180 lo180 vss 54.8090f
xllo181 lo180 lo181 line_inductor
cllo181 lo181 vss 54.8090f
xllo182 lo181 lo182 line_inductor
cllo182 lo182 vss 54.8090f
xllo183 lo182 lo183 line_inductor
cllo183 lo183 vss 54.8090f
xllo184 lo183 lo184 line_inductor
cllo184 lo184 vss 54.8090f
xllo185 lo184 lo185 line_inductor
cllo185 lo185 vss 54.8090f
xllo186 lo185 lo186 line_inductor
cllo186 lo186 vss 54.8090f
xllo187 lo186 lo187 line_inductor
cllo187 lo187 vss 54.8090f
xllo188 lo187 lo188 line_inductor
cllo188 lo188 vss 54.8090f
xllo189 lo188 lo189 line_inductor
cllo189 lo189 vss 54.8090f
xllo190 lo189 lo190 line_inductor
cllo190 lo190 vss 54.8090f
xllo191 lo190 lo191 line_inductor
cllo191 lo191 vss 54.8090f
xllo192 lo191 lo192 line_inductor
cllo192 lo192 vss 54.8090f
xllo193 lo192 lo193 line_inductor
cllo193 lo193 vss 54.8090f
xllo194 lo193 lo194 line_inductor
cllo194 lo194 vss 54.8090f
xllo195 lo194 lo195 line_inductor
cllo195 lo195 vss 54.8090f
xllo196 lo195 lo196 line_inductor
cllo196 lo196 vss 54.8090f
xllo197 lo196 lo197 line_inductor
cllo197 lo197 vss 54.8090f
xllo198 lo197 lo198 line_inductor
cllo198 lo198 vss 54.8090f
xllo199 lo198 lo199 line_inductor
cllo199 lo199 vss 54.8090f
xllo200 lo199 lo200 line_inductor
cllo200 lo200 vss 54.8090f
rleo lo200 leo 50
cleo leo vss 1n
lfdo out13 fdo 1u
rfdo fdo vdd 51

* Operating point
* Gmin stepping fails at ss_cold and source stepping at the warm corners, so
* both are tried, with more iterations a step, before the transient fallback.
.option keepopinfo gminsteps=1 srcsteps=1 itl2=200 gminfactor=100

.control
set num_threads=1
set p1 = _1.raw
set p2 = _2.raw
setplot const
let wrong = 0
let dead = 0
let analyses = 0

* The core configuration sets sparam_states in its start-up file to the
* eight states alone.
if $?sparam_states eq 0
  set sparam_states = ( 0 1 2 3 4 5 6 7 off )
end

* One sp analysis a state drives both ports from one operating point, which
* it keeps as a plot of its own (keepopinfo), so the flag is read there. The
* port voltages that the post script reads are rebuilt from S as if each
* port were driven in turn by 1 V behind 50 ohm.
foreach state $sparam_states
  alterparam s0=0
  alterparam s1=0
  alterparam s2=0
  alterparam s3=0
  alterparam s4=0
  alterparam s5=0
  alterparam s6=0
  alterparam s7=0
  strcmp differs $state off
  if $differs ne 0
    alterparam s$state=1
  end
  set name = ac_$state
  reset
  sp lin 123 15.9e9 28.1e9
  let const.analyses = const.analyses + 1

  * port voltages of each drive
  let p1 = (1 + S_1_1) / 2
  let p2 = S_2_1 / 2
  settype voltage p1 p2
  write $name$p1 v(p1) v(p2)
  let p1 = S_1_2 / 2
  let p2 = (1 + S_2_2) / 2
  write $name$p2 v(p1) v(p2)

  * flag and bias at this state's operating point
  set opplot = op$&const.analyses
  setplot $opplot
  let flag_high = v(flag) gt v(vdd)/2
  if $differs ne 0
    let const.wrong = const.wrong + 1 - flag_high
  else
    let const.wrong = const.wrong + flag_high
  end
  let const.dead = const.dead + (v(xdut.vb) lt 0.6)
end

* A bias core left at zero current counts every state as a wrong flag.
setplot const
let flag_errors = wrong + 9*(dead gt 0)
print flag_errors
.endc
