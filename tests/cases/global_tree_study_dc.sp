Eight-pair path at code 144, operating point
* no models
.subckt mux2_l0 a0 a1 y s s_b vdd vss pw nw
xn0_0 a0 s_b y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_0 a0 s y nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_0 a1 s y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0 a1 s_b y nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mux2_l0
.subckt mux2_l1 a0 a1 y s s_b vdd vss pw nw
xn0_0 a0 s_b y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_0 a0 s y nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_0 a1 s y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0 a1 s_b y nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mux2_l1
.subckt mux2_l2 a0 a1 y s s_b vdd vss pw nw
xn0_0 a0 s_b y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_0 a0 s y nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_0 a1 s y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0 a1 s_b y nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mux2_l2
.subckt mux2_l3 a0 a1 y s s_b vdd vss pw nw
xn0_0 a0 s_b y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_0 a0 s y nw sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_0 a1 s y pw sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0 a1 s_b y nw sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mux2_l3
.subckt mux2_l4 a0 a1 y s s_b vdd vss
xn0_0 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn0_1 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp0_0 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_1 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_2 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_3 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xn1_0 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn1_1 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp1_0 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_1 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_2 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_3 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
d_pwell_a0 a0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=10.318 pj=13.06
d_nwell_a1 vss a1 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=13.0508 pj=15.78
.ends mux2_l4
.subckt mux2_l5 a0 a1 y s s_b vdd vss
xn0_0 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn0_1 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp0_0 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_1 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_2 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_3 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xn1_0 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn1_1 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp1_0 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_1 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_2 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_3 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
d_pwell_a0 a0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=10.318 pj=13.06
d_nwell_a1 vss a1 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=13.0508 pj=15.78
.ends mux2_l5
.subckt mux2_l6 a0 a1 y s s_b vdd vss
xn0_0 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn0_1 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp0_0 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_1 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_2 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp0_3 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xn1_0 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn1_1 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp1_0 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_1 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_2 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
xp1_3 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.435 as=0.29 pd=3.435 ps=2.29
d_pwell_a0 a0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=10.318 pj=13.06
d_nwell_a1 vss a1 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=14.3724 pj=16.9
.ends mux2_l6
.subckt mux2_l7 a0 a1 y s s_b vdd vss
xn0_0 a0 s_b y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0_0 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp0_1 a0 s y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xn1_0 a1 s y a0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_0 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xp1_1 a1 s_b y a1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
d_pwell_a0 a0 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=7.9596 pj=11.3
d_nwell_a1 vss a1 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=8.614 pj=12.02
.ends mux2_l7
.model tieswitch sw vt=0.5 vh=0 ron=1 roff=1e14
vdd vdd 0 1.62
vrefl t0 0 0
vrefh t256 0 1.62
r0 t1 t0 1000.0
r1 t2 t1 1000.0
r2 t3 t2 1000.0
r3 t4 t3 1000.0
r4 t5 t4 1000.0
r5 t6 t5 1000.0
r6 t7 t6 1000.0
r7 t8 t7 1000.0
r8 t9 t8 1000.0
r9 t10 t9 1000.0
r10 t11 t10 1000.0
r11 t12 t11 1000.0
r12 t13 t12 1000.0
r13 t14 t13 1000.0
r14 t15 t14 1000.0
r15 t16 t15 1000.0
r16 t17 t16 1000.0
r17 t18 t17 1000.0
r18 t19 t18 1000.0
r19 t20 t19 1000.0
r20 t21 t20 1000.0
r21 t22 t21 1000.0
r22 t23 t22 1000.0
r23 t24 t23 1000.0
r24 t25 t24 1000.0
r25 t26 t25 1000.0
r26 t27 t26 1000.0
r27 t28 t27 1000.0
r28 t29 t28 1000.0
r29 t30 t29 1000.0
r30 t31 t30 1000.0
r31 t32 t31 1000.0
r32 t33 t32 1000.0
r33 t34 t33 1000.0
r34 t35 t34 1000.0
r35 t36 t35 1000.0
r36 t37 t36 1000.0
r37 t38 t37 1000.0
r38 t39 t38 1000.0
r39 t40 t39 1000.0
r40 t41 t40 1000.0
r41 t42 t41 1000.0
r42 t43 t42 1000.0
r43 t44 t43 1000.0
r44 t45 t44 1000.0
r45 t46 t45 1000.0
r46 t47 t46 1000.0
r47 t48 t47 1000.0
r48 t49 t48 1000.0
r49 t50 t49 1000.0
r50 t51 t50 1000.0
r51 t52 t51 1000.0
r52 t53 t52 1000.0
r53 t54 t53 1000.0
r54 t55 t54 1000.0
r55 t56 t55 1000.0
r56 t57 t56 1000.0
r57 t58 t57 1000.0
r58 t59 t58 1000.0
r59 t60 t59 1000.0
r60 t61 t60 1000.0
r61 t62 t61 1000.0
r62 t63 t62 1000.0
r63 t64 t63 1000.0
r64 t65 t64 1000.0
r65 t66 t65 1000.0
r66 t67 t66 1000.0
r67 t68 t67 1000.0
r68 t69 t68 1000.0
r69 t70 t69 1000.0
r70 t71 t70 1000.0
r71 t72 t71 1000.0
r72 t73 t72 1000.0
r73 t74 t73 1000.0
r74 t75 t74 1000.0
r75 t76 t75 1000.0
r76 t77 t76 1000.0
r77 t78 t77 1000.0
r78 t79 t78 1000.0
r79 t80 t79 1000.0
r80 t81 t80 1000.0
r81 t82 t81 1000.0
r82 t83 t82 1000.0
r83 t84 t83 1000.0
r84 t85 t84 1000.0
r85 t86 t85 1000.0
r86 t87 t86 1000.0
r87 t88 t87 1000.0
r88 t89 t88 1000.0
r89 t90 t89 1000.0
r90 t91 t90 1000.0
r91 t92 t91 1000.0
r92 t93 t92 1000.0
r93 t94 t93 1000.0
r94 t95 t94 1000.0
r95 t96 t95 1000.0
r96 t97 t96 1000.0
r97 t98 t97 1000.0
r98 t99 t98 1000.0
r99 t100 t99 1000.0
r100 t101 t100 1000.0
r101 t102 t101 1000.0
r102 t103 t102 1000.0
r103 t104 t103 1000.0
r104 t105 t104 1000.0
r105 t106 t105 1000.0
r106 t107 t106 1000.0
r107 t108 t107 1000.0
r108 t109 t108 1000.0
r109 t110 t109 1000.0
r110 t111 t110 1000.0
r111 t112 t111 1000.0
r112 t113 t112 1000.0
r113 t114 t113 1000.0
r114 t115 t114 1000.0
r115 t116 t115 1000.0
r116 t117 t116 1000.0
r117 t118 t117 1000.0
r118 t119 t118 1000.0
r119 t120 t119 1000.0
r120 t121 t120 1000.0
r121 t122 t121 1000.0
r122 t123 t122 1000.0
r123 t124 t123 1000.0
r124 t125 t124 1000.0
r125 t126 t125 1000.0
r126 t127 t126 1000.0
r127 t128 t127 1000.0
r128 t129 t128 1000.0
r129 t130 t129 1000.0
r130 t131 t130 1000.0
r131 t132 t131 1000.0
r132 t133 t132 1000.0
r133 t134 t133 1000.0
r134 t135 t134 1000.0
r135 t136 t135 1000.0
r136 t137 t136 1000.0
r137 t138 t137 1000.0
r138 t139 t138 1000.0
r139 t140 t139 1000.0
r140 t141 t140 1000.0
r141 t142 t141 1000.0
r142 t143 t142 1000.0
r143 t144 t143 1000.0
r144 t145 t144 1000.0
r145 t146 t145 1000.0
r146 t147 t146 1000.0
r147 t148 t147 1000.0
r148 t149 t148 1000.0
r149 t150 t149 1000.0
r150 t151 t150 1000.0
r151 t152 t151 1000.0
r152 t153 t152 1000.0
r153 t154 t153 1000.0
r154 t155 t154 1000.0
r155 t156 t155 1000.0
r156 t157 t156 1000.0
r157 t158 t157 1000.0
r158 t159 t158 1000.0
r159 t160 t159 1000.0
r160 t161 t160 1000.0
r161 t162 t161 1000.0
r162 t163 t162 1000.0
r163 t164 t163 1000.0
r164 t165 t164 1000.0
r165 t166 t165 1000.0
r166 t167 t166 1000.0
r167 t168 t167 1000.0
r168 t169 t168 1000.0
r169 t170 t169 1000.0
r170 t171 t170 1000.0
r171 t172 t171 1000.0
r172 t173 t172 1000.0
r173 t174 t173 1000.0
r174 t175 t174 1000.0
r175 t176 t175 1000.0
r176 t177 t176 1000.0
r177 t178 t177 1000.0
r178 t179 t178 1000.0
r179 t180 t179 1000.0
r180 t181 t180 1000.0
r181 t182 t181 1000.0
r182 t183 t182 1000.0
r183 t184 t183 1000.0
r184 t185 t184 1000.0
r185 t186 t185 1000.0
r186 t187 t186 1000.0
r187 t188 t187 1000.0
r188 t189 t188 1000.0
r189 t190 t189 1000.0
r190 t191 t190 1000.0
r191 t192 t191 1000.0
r192 t193 t192 1000.0
r193 t194 t193 1000.0
r194 t195 t194 1000.0
r195 t196 t195 1000.0
r196 t197 t196 1000.0
r197 t198 t197 1000.0
r198 t199 t198 1000.0
r199 t200 t199 1000.0
r200 t201 t200 1000.0
r201 t202 t201 1000.0
r202 t203 t202 1000.0
r203 t204 t203 1000.0
r204 t205 t204 1000.0
r205 t206 t205 1000.0
r206 t207 t206 1000.0
r207 t208 t207 1000.0
r208 t209 t208 1000.0
r209 t210 t209 1000.0
r210 t211 t210 1000.0
r211 t212 t211 1000.0
r212 t213 t212 1000.0
r213 t214 t213 1000.0
r214 t215 t214 1000.0
r215 t216 t215 1000.0
r216 t217 t216 1000.0
r217 t218 t217 1000.0
r218 t219 t218 1000.0
r219 t220 t219 1000.0
r220 t221 t220 1000.0
r221 t222 t221 1000.0
r222 t223 t222 1000.0
r223 t224 t223 1000.0
r224 t225 t224 1000.0
r225 t226 t225 1000.0
r226 t227 t226 1000.0
r227 t228 t227 1000.0
r228 t229 t228 1000.0
r229 t230 t229 1000.0
r230 t231 t230 1000.0
r231 t232 t231 1000.0
r232 t233 t232 1000.0
r233 t234 t233 1000.0
r234 t235 t234 1000.0
r235 t236 t235 1000.0
r236 t237 t236 1000.0
r237 t238 t237 1000.0
r238 t239 t238 1000.0
r239 t240 t239 1000.0
r240 t241 t240 1000.0
r241 t242 t241 1000.0
r242 t243 t242 1000.0
r243 t244 t243 1000.0
r244 t245 t244 1000.0
r245 t246 t245 1000.0
r246 t247 t246 1000.0
r247 t248 t247 1000.0
r248 t249 t248 1000.0
r249 t250 t249 1000.0
r250 t251 t250 1000.0
r251 t252 t251 1000.0
r252 t253 t252 1000.0
r253 t254 t253 1000.0
r254 t255 t254 1000.0
r255 t256 t255 1000.0
vs0 s0 0 0.0
vsb0 sb0 0 1.62
vs1 s1 0 0.0
vsb1 sb1 0 1.62
vs2 s2 0 0.0
vsb2 sb2 0 1.62
vs3 s3 0 0.0
vsb3 sb3 0 1.62
vs4 s4 0 1.62
vsb4 sb4 0 0.0
vs5 s5 0 0.0
vsb5 sb5 0 1.62
vs6 s6 0 0.0
vsb6 sb6 0 1.62
vs7 s7 0 1.62
vsb7 sb7 0 0.0
vphase phase 0 pwl(0 0 1e-06 0 1.001e-06 1)
vone one 0 1
x0_8_0 t16 t17 n0_8 s0 sb0 vdd 0 t24 t24 mux2_l0
x0_64_0 t128 t129 n0_64 s0 sb0 vdd 0 t136 t136 mux2_l0
x0_72_0 t144 t145 n0_72 s0 sb0 vdd 0 t152 t152 mux2_l0
x0_73_0 t146 t147 n0_73 s0 sb0 vdd 0 t152 t152 mux2_l0
x0_74_0 t148 t149 n0_74 s0 sb0 vdd 0 t152 t152 mux2_l0
x0_76_0 t152 t153 n0_76 s0 sb0 vdd 0 t152 t152 mux2_l0
x0_88_0 t176 t177 n0_88 s0 sb0 vdd 0 t184 t184 mux2_l0
x0_104_0 t208 t209 n0_104 s0 sb0 vdd 0 t216 t216 mux2_l0
x1_4_0 n0_8 t18 n1_4 s1 sb1 vdd 0 t24 t24 mux2_l1
x1_32_0 n0_64 t130 n1_32 s1 sb1 vdd 0 t136 t136 mux2_l1
x1_36_0 n0_72 n0_73 n1_36 s1 sb1 vdd 0 t152 t152 mux2_l1
x1_37_0 n0_74 t150 n1_37 s1 sb1 vdd 0 t152 t152 mux2_l1
x1_38_0 n0_76 t154 n1_38 s1 sb1 vdd 0 t152 t152 mux2_l1
x1_44_0 n0_88 t178 n1_44 s1 sb1 vdd 0 t184 t184 mux2_l1
x1_52_0 n0_104 t210 n1_52 s1 sb1 vdd 0 t216 t216 mux2_l1
x2_2_0 n1_4 t20 n2_2 s2 sb2 vdd 0 t24 t24 mux2_l2
x2_16_0 n1_32 t132 n2_16 s2 sb2 vdd 0 t136 t136 mux2_l2
x2_18_0 n1_36 n1_37 n2_18 s2 sb2 vdd 0 t152 t152 mux2_l2
x2_19_0 n1_38 t156 n2_19 s2 sb2 vdd 0 t152 t152 mux2_l2
x2_22_0 n1_44 t180 n2_22 s2 sb2 vdd 0 t184 t184 mux2_l2
x2_26_0 n1_52 t212 n2_26 s2 sb2 vdd 0 t216 t216 mux2_l2
x3_1_0 n2_2 t24 n3_1 s3 sb3 vdd 0 t24 t24 mux2_l3
x3_1_1 n2_2 t24 n3_1 s3 sb3 vdd 0 t24 t24 mux2_l3
x3_1_2 n2_2 t24 n3_1 s3 sb3 vdd 0 t24 t24 mux2_l3
x3_8_0 n2_16 t136 n3_8 s3 sb3 vdd 0 t136 t136 mux2_l3
x3_8_1 n2_16 t136 n3_8 s3 sb3 vdd 0 t136 t136 mux2_l3
x3_8_2 n2_16 t136 n3_8 s3 sb3 vdd 0 t136 t136 mux2_l3
x3_9_0 n2_18 n2_19 n3_9 s3 sb3 vdd 0 t152 t152 mux2_l3
x3_9_1 n2_18 n2_19 n3_9 s3 sb3 vdd 0 t152 t152 mux2_l3
x3_9_2 n2_18 n2_19 n3_9 s3 sb3 vdd 0 t152 t152 mux2_l3
x3_11_0 n2_22 t184 n3_11 s3 sb3 vdd 0 t184 t184 mux2_l3
x3_11_1 n2_22 t184 n3_11 s3 sb3 vdd 0 t184 t184 mux2_l3
x3_11_2 n2_22 t184 n3_11 s3 sb3 vdd 0 t184 t184 mux2_l3
x3_13_0 n2_26 t216 n3_13 s3 sb3 vdd 0 t216 t216 mux2_l3
x3_13_1 n2_26 t216 n3_13 s3 sb3 vdd 0 t216 t216 mux2_l3
x3_13_2 n2_26 t216 n3_13 s3 sb3 vdd 0 t216 t216 mux2_l3
x4_0_0 t0 n3_1 n4_0 s4 sb4 vdd 0 mux2_l4
x4_4_0 n3_8 n3_9 n4_4 s4 sb4 vdd 0 mux2_l4
x4_5_0 t160 n3_11 n4_5 s4 sb4 vdd 0 mux2_l4
x4_6_0 t192 n3_13 n4_6 s4 sb4 vdd 0 mux2_l4
x5_0_0 n4_0 t48 n5_0 s5 sb5 vdd 0 mux2_l5
x5_2_0 n4_4 n4_5 n5_2 s5 sb5 vdd 0 mux2_l5
x5_3_0 n4_6 t240 n5_3 s5 sb5 vdd 0 mux2_l5
x6_0_0 n5_0 t80 n6_0 s6 sb6 vdd 0 mux2_l6
x6_1_0 n5_2 n5_3 n6_1 s6 sb6 vdd 0 mux2_l6
x7_0_0 n6_0 n6_1 out s7 sb7 vdd 0 mux2_l7
dpw1 t24 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=86.6658 pj=41.4533
dnw1 0 t24 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=127.252 pj=55.48
dpw8 t136 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=86.6658 pj=41.4533
dnw8 0 t136 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=127.252 pj=55.48
dpw9 t152 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=86.6658 pj=41.4533
dnw9 0 t152 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=127.252 pj=55.48
dpw11 t184 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=86.6658 pj=41.4533
dnw11 0 t184 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=127.252 pj=55.48
dpw13 t216 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=86.6658 pj=41.4533
dnw13 0 t216 sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=127.252 pj=55.48
cload out 0 1e-12
.options klu
.control
set num_threads=1
option reltol=1e-6
op
set numdgt=12
let out_volts = v(out)
let tap_volts = v(t144)
print out_volts
print tap_volts
.endc
.end
