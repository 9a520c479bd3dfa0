.subckt delay_line a y yb dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss

* input stage
XMN0 n1 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 n1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* delay chain
Xstage1 n1 n2 vdd vss delay_line_inv
Xstage2 n2 n3 vdd vss delay_line_inv
Xstage3 n3 n4 vdd vss delay_line_inv
Xstage4 n4 n5 vdd vss delay_line_inv
Xstage5 n5 n6 vdd vss delay_line_inv
Xstage6 n6 n7 vdd vss delay_line_inv
Xstage7 n7 n8 vdd vss delay_line_inv
Xstage8 n8 n9 vdd vss delay_line_inv
Xstage9 n9 n10 vdd vss delay_line_inv
Xstage10 n10 n11 vdd vss delay_line_inv
Xstage11 n11 n12 vdd vss delay_line_inv
Xstage12 n12 n13 vdd vss delay_line_inv
Xstage13 n13 n14 vdd vss delay_line_inv
Xstage14 n14 n15 vdd vss delay_line_inv
Xstage15 n15 n16 vdd vss delay_line_inv
Xstage16 n16 n17 vdd vss delay_line_inv
Xstage17 n17 n18 vdd vss delay_line_inv
Xstage18 n18 n19 vdd vss delay_line_inv
Xstage19 n19 n20 vdd vss delay_line_inv
Xstage20 n20 n21 vdd vss delay_line_inv
Xstage21 n21 n22 vdd vss delay_line_inv
Xstage22 n22 n23 vdd vss delay_line_inv
Xstage23 n23 n24 vdd vss delay_line_inv
Xstage24 n24 n25 vdd vss delay_line_inv
Xstage25 n25 n26 vdd vss delay_line_inv
Xstage26 n26 n27 vdd vss delay_line_inv
Xstage27 n27 n28 vdd vss delay_line_inv
Xstage28 n28 n29 vdd vss delay_line_inv
Xstage29 n29 n30 vdd vss delay_line_inv
Xstage30 n30 n31 vdd vss delay_line_inv
Xstage31 n31 n32 vdd vss delay_line_inv

* switched loads, one pair of adjacent nodes per code step, filled in turn along the chain
Xload0 n1 n2 t0 vdd vss delay_line_load
Xload1 n3 n4 t1 vdd vss delay_line_load
Xload2 n5 n6 t2 vdd vss delay_line_load
Xload3 n7 n8 t3 vdd vss delay_line_load
Xload4 n9 n10 t4 vdd vss delay_line_load
Xload5 n11 n12 t5 vdd vss delay_line_load
Xload6 n13 n14 t6 vdd vss delay_line_load
Xload7 n15 n16 t7 vdd vss delay_line_load
Xload8 n17 n18 t8 vdd vss delay_line_load
Xload9 n19 n20 t9 vdd vss delay_line_load
Xload10 n21 n22 t10 vdd vss delay_line_load
Xload11 n23 n24 t11 vdd vss delay_line_load
Xload12 n25 n26 t12 vdd vss delay_line_load
Xload13 n27 n28 t13 vdd vss delay_line_load
Xload14 n29 n30 t14 vdd vss delay_line_load
Xload15 n31 n32 hgt0 vdd vss delay_line_load
Xload16 n1 n2 t16 vdd vss delay_line_load
Xload17 n3 n4 t17 vdd vss delay_line_load
Xload18 n5 n6 t18 vdd vss delay_line_load
Xload19 n7 n8 t19 vdd vss delay_line_load
Xload20 n9 n10 t20 vdd vss delay_line_load
Xload21 n11 n12 t21 vdd vss delay_line_load
Xload22 n13 n14 t22 vdd vss delay_line_load
Xload23 n15 n16 t23 vdd vss delay_line_load
Xload24 n17 n18 t24 vdd vss delay_line_load
Xload25 n19 n20 t25 vdd vss delay_line_load
Xload26 n21 n22 t26 vdd vss delay_line_load
Xload27 n23 n24 t27 vdd vss delay_line_load
Xload28 n25 n26 t28 vdd vss delay_line_load
Xload29 n27 n28 t29 vdd vss delay_line_load
Xload30 n29 n30 t30 vdd vss delay_line_load
Xload31 n31 n32 hgt1 vdd vss delay_line_load
Xload32 n1 n2 t32 vdd vss delay_line_load
Xload33 n3 n4 t33 vdd vss delay_line_load
Xload34 n5 n6 t34 vdd vss delay_line_load
Xload35 n7 n8 t35 vdd vss delay_line_load
Xload36 n9 n10 t36 vdd vss delay_line_load
Xload37 n11 n12 t37 vdd vss delay_line_load
Xload38 n13 n14 t38 vdd vss delay_line_load
Xload39 n15 n16 t39 vdd vss delay_line_load
Xload40 n17 n18 t40 vdd vss delay_line_load
Xload41 n19 n20 t41 vdd vss delay_line_load
Xload42 n21 n22 t42 vdd vss delay_line_load
Xload43 n23 n24 t43 vdd vss delay_line_load
Xload44 n25 n26 t44 vdd vss delay_line_load
Xload45 n27 n28 t45 vdd vss delay_line_load
Xload46 n29 n30 t46 vdd vss delay_line_load
Xload47 n31 n32 hgt2 vdd vss delay_line_load
Xload48 n1 n2 t48 vdd vss delay_line_load
Xload49 n3 n4 t49 vdd vss delay_line_load
Xload50 n5 n6 t50 vdd vss delay_line_load
Xload51 n7 n8 t51 vdd vss delay_line_load
Xload52 n9 n10 t52 vdd vss delay_line_load
Xload53 n11 n12 t53 vdd vss delay_line_load
Xload54 n13 n14 t54 vdd vss delay_line_load
Xload55 n15 n16 t55 vdd vss delay_line_load
Xload56 n17 n18 t56 vdd vss delay_line_load
Xload57 n19 n20 t57 vdd vss delay_line_load
Xload58 n21 n22 t58 vdd vss delay_line_load
Xload59 n23 n24 t59 vdd vss delay_line_load
Xload60 n25 n26 t60 vdd vss delay_line_load
Xload61 n27 n28 t61 vdd vss delay_line_load
Xload62 n29 n30 t62 vdd vss delay_line_load
Xload63 n31 n32 dly6 vdd vss delay_line_load
Xload64 n1 n2 t64 vdd vss delay_line_load
Xload65 n3 n4 t65 vdd vss delay_line_load
Xload66 n5 n6 t66 vdd vss delay_line_load
Xload67 n7 n8 t67 vdd vss delay_line_load
Xload68 n9 n10 t68 vdd vss delay_line_load
Xload69 n11 n12 t69 vdd vss delay_line_load
Xload70 n13 n14 t70 vdd vss delay_line_load
Xload71 n15 n16 t71 vdd vss delay_line_load
Xload72 n17 n18 t72 vdd vss delay_line_load
Xload73 n19 n20 t73 vdd vss delay_line_load
Xload74 n21 n22 t74 vdd vss delay_line_load
Xload75 n23 n24 t75 vdd vss delay_line_load
Xload76 n25 n26 t76 vdd vss delay_line_load
Xload77 n27 n28 t77 vdd vss delay_line_load
Xload78 n29 n30 t78 vdd vss delay_line_load
Xload79 n31 n32 hgt4 vdd vss delay_line_load
Xload80 n1 n2 t80 vdd vss delay_line_load
Xload81 n3 n4 t81 vdd vss delay_line_load
Xload82 n5 n6 t82 vdd vss delay_line_load
Xload83 n7 n8 t83 vdd vss delay_line_load
Xload84 n9 n10 t84 vdd vss delay_line_load
Xload85 n11 n12 t85 vdd vss delay_line_load
Xload86 n13 n14 t86 vdd vss delay_line_load
Xload87 n15 n16 t87 vdd vss delay_line_load
Xload88 n17 n18 t88 vdd vss delay_line_load
Xload89 n19 n20 t89 vdd vss delay_line_load
Xload90 n21 n22 t90 vdd vss delay_line_load
Xload91 n23 n24 t91 vdd vss delay_line_load
Xload92 n25 n26 t92 vdd vss delay_line_load
Xload93 n27 n28 t93 vdd vss delay_line_load
Xload94 n29 n30 t94 vdd vss delay_line_load
Xload95 n31 n32 hgt5 vdd vss delay_line_load
Xload96 n1 n2 t96 vdd vss delay_line_load
Xload97 n3 n4 t97 vdd vss delay_line_load
Xload98 n5 n6 t98 vdd vss delay_line_load
Xload99 n7 n8 t99 vdd vss delay_line_load
Xload100 n9 n10 t100 vdd vss delay_line_load
Xload101 n11 n12 t101 vdd vss delay_line_load
Xload102 n13 n14 t102 vdd vss delay_line_load
Xload103 n15 n16 t103 vdd vss delay_line_load
Xload104 n17 n18 t104 vdd vss delay_line_load
Xload105 n19 n20 t105 vdd vss delay_line_load
Xload106 n21 n22 t106 vdd vss delay_line_load
Xload107 n23 n24 t107 vdd vss delay_line_load
Xload108 n25 n26 t108 vdd vss delay_line_load
Xload109 n27 n28 t109 vdd vss delay_line_load
Xload110 n29 n30 t110 vdd vss delay_line_load
Xload111 n31 n32 hgt6 vdd vss delay_line_load
Xload112 n1 n2 t112 vdd vss delay_line_load
Xload113 n3 n4 t113 vdd vss delay_line_load
Xload114 n5 n6 t114 vdd vss delay_line_load
Xload115 n7 n8 t115 vdd vss delay_line_load
Xload116 n9 n10 t116 vdd vss delay_line_load
Xload117 n11 n12 t117 vdd vss delay_line_load
Xload118 n13 n14 t118 vdd vss delay_line_load
Xload119 n15 n16 t119 vdd vss delay_line_load
Xload120 n17 n18 t120 vdd vss delay_line_load
Xload121 n19 n20 t121 vdd vss delay_line_load
Xload122 n21 n22 t122 vdd vss delay_line_load
Xload123 n23 n24 t123 vdd vss delay_line_load
Xload124 n25 n26 t124 vdd vss delay_line_load
Xload125 n27 n28 t125 vdd vss delay_line_load
Xload126 n29 n30 t126 vdd vss delay_line_load

* complementary outputs
XMN1 ym n32 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 ym n32 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 ybm vdd n32 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2 ybm vss n32 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN3 ybm ym vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 ybm ym vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN4 ym ybm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP4 ym ybm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN5 y ym vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 y ym vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN6 yb ybm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP6 yb ybm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* code inversions
Xinv4 dlyn4 dly4 vdd vss sg13g2_inv_1
Xinv5 dlyn5 dly5 vdd vss sg13g2_inv_1
Xinv6 dlyn6 dly6 vdd vss sg13g2_inv_1

* low nibble compare, code[3:0] > l
Xc0 cgt0 dly1 dly0 vdd vss sg13g2_or2_1
Xc2 cgt2 dly1 dly0 vdd vss sg13g2_and2_1
Xa0 agt0 dly3 dly2 vdd vss sg13g2_or2_1
Xa2 agt2 dly3 dly2 vdd vss sg13g2_and2_1
Xae0 aeq0 dly3 dly2 vdd vss sg13g2_nor2_1
Xae1 aeq1 dly3 dly2 vdd vss sg13g2_nor2b_1
Xae2 aeq2 dly2 dly3 vdd vss sg13g2_nor2b_1
Xl0 lgt0 aeq0 cgt0 agt0 vdd vss sg13g2_a21o_1
Xl1 lgt1 aeq0 dly1 agt0 vdd vss sg13g2_a21o_1
Xl2 lgt2 aeq0 cgt2 agt0 vdd vss sg13g2_a21o_1
Xl4 lgt4 aeq1 cgt0 dly3 vdd vss sg13g2_a21o_1
Xl5 lgt5 aeq1 dly1 dly3 vdd vss sg13g2_a21o_1
Xl6 lgt6 aeq1 cgt2 dly3 vdd vss sg13g2_a21o_1
Xl8 lgt8 aeq2 cgt0 agt2 vdd vss sg13g2_a21o_1
Xl9 lgt9 aeq2 dly1 agt2 vdd vss sg13g2_a21o_1
Xl10 lgt10 aeq2 cgt2 agt2 vdd vss sg13g2_a21o_1
Xl12 lgt12 agt2 cgt0 vdd vss sg13g2_and2_1
Xl13 lgt13 agt2 dly1 vdd vss sg13g2_and2_1
Xl14 lgt14 agt2 cgt2 vdd vss sg13g2_and2_1

* high bits compare and decode
Xh0 hgt0 dly6 dly5 dly4 vdd vss sg13g2_or3_1
Xh1 hgt1 dly6 dly5 vdd vss sg13g2_or2_1
Xh2 hgt2 dly5 dly4 dly6 vdd vss sg13g2_a21o_1
Xh4a hor54 dly5 dly4 vdd vss sg13g2_or2_1
Xh4 hgt4 dly6 hor54 vdd vss sg13g2_and2_1
Xh5 hgt5 dly6 dly5 vdd vss sg13g2_and2_1
Xh6 hgt6 dly6 dly5 dly4 vdd vss sg13g2_and3_1
Xe0 heq0 dlyn6 dlyn5 dlyn4 vdd vss sg13g2_and3_1
Xe1 heq1 dlyn6 dlyn5 dly4 vdd vss sg13g2_and3_1
Xe2 heq2 dlyn6 dly5 dlyn4 vdd vss sg13g2_and3_1
Xe3 heq3 dlyn6 dly5 dly4 vdd vss sg13g2_and3_1
Xe4 heq4 dly6 dlyn5 dlyn4 vdd vss sg13g2_and3_1
Xe5 heq5 dly6 dlyn5 dly4 vdd vss sg13g2_and3_1
Xe6 heq6 dly6 dly5 dlyn4 vdd vss sg13g2_and3_1
Xe7 heq7 dly6 dly5 dly4 vdd vss sg13g2_and3_1

* thermometer code, t(i) = code > i
Xt0 t0 heq0 lgt0 hgt0 vdd vss sg13g2_a21o_1
Xt1 t1 heq0 lgt1 hgt0 vdd vss sg13g2_a21o_1
Xt2 t2 heq0 lgt2 hgt0 vdd vss sg13g2_a21o_1
Xt3 t3 heq0 agt0 hgt0 vdd vss sg13g2_a21o_1
Xt4 t4 heq0 lgt4 hgt0 vdd vss sg13g2_a21o_1
Xt5 t5 heq0 lgt5 hgt0 vdd vss sg13g2_a21o_1
Xt6 t6 heq0 lgt6 hgt0 vdd vss sg13g2_a21o_1
Xt7 t7 heq0 dly3 hgt0 vdd vss sg13g2_a21o_1
Xt8 t8 heq0 lgt8 hgt0 vdd vss sg13g2_a21o_1
Xt9 t9 heq0 lgt9 hgt0 vdd vss sg13g2_a21o_1
Xt10 t10 heq0 lgt10 hgt0 vdd vss sg13g2_a21o_1
Xt11 t11 heq0 agt2 hgt0 vdd vss sg13g2_a21o_1
Xt12 t12 heq0 lgt12 hgt0 vdd vss sg13g2_a21o_1
Xt13 t13 heq0 lgt13 hgt0 vdd vss sg13g2_a21o_1
Xt14 t14 heq0 lgt14 hgt0 vdd vss sg13g2_a21o_1
Xt16 t16 heq1 lgt0 hgt1 vdd vss sg13g2_a21o_1
Xt17 t17 heq1 lgt1 hgt1 vdd vss sg13g2_a21o_1
Xt18 t18 heq1 lgt2 hgt1 vdd vss sg13g2_a21o_1
Xt19 t19 heq1 agt0 hgt1 vdd vss sg13g2_a21o_1
Xt20 t20 heq1 lgt4 hgt1 vdd vss sg13g2_a21o_1
Xt21 t21 heq1 lgt5 hgt1 vdd vss sg13g2_a21o_1
Xt22 t22 heq1 lgt6 hgt1 vdd vss sg13g2_a21o_1
Xt23 t23 heq1 dly3 hgt1 vdd vss sg13g2_a21o_1
Xt24 t24 heq1 lgt8 hgt1 vdd vss sg13g2_a21o_1
Xt25 t25 heq1 lgt9 hgt1 vdd vss sg13g2_a21o_1
Xt26 t26 heq1 lgt10 hgt1 vdd vss sg13g2_a21o_1
Xt27 t27 heq1 agt2 hgt1 vdd vss sg13g2_a21o_1
Xt28 t28 heq1 lgt12 hgt1 vdd vss sg13g2_a21o_1
Xt29 t29 heq1 lgt13 hgt1 vdd vss sg13g2_a21o_1
Xt30 t30 heq1 lgt14 hgt1 vdd vss sg13g2_a21o_1
Xt32 t32 heq2 lgt0 hgt2 vdd vss sg13g2_a21o_1
Xt33 t33 heq2 lgt1 hgt2 vdd vss sg13g2_a21o_1
Xt34 t34 heq2 lgt2 hgt2 vdd vss sg13g2_a21o_1
Xt35 t35 heq2 agt0 hgt2 vdd vss sg13g2_a21o_1
Xt36 t36 heq2 lgt4 hgt2 vdd vss sg13g2_a21o_1
Xt37 t37 heq2 lgt5 hgt2 vdd vss sg13g2_a21o_1
Xt38 t38 heq2 lgt6 hgt2 vdd vss sg13g2_a21o_1
Xt39 t39 heq2 dly3 hgt2 vdd vss sg13g2_a21o_1
Xt40 t40 heq2 lgt8 hgt2 vdd vss sg13g2_a21o_1
Xt41 t41 heq2 lgt9 hgt2 vdd vss sg13g2_a21o_1
Xt42 t42 heq2 lgt10 hgt2 vdd vss sg13g2_a21o_1
Xt43 t43 heq2 agt2 hgt2 vdd vss sg13g2_a21o_1
Xt44 t44 heq2 lgt12 hgt2 vdd vss sg13g2_a21o_1
Xt45 t45 heq2 lgt13 hgt2 vdd vss sg13g2_a21o_1
Xt46 t46 heq2 lgt14 hgt2 vdd vss sg13g2_a21o_1
Xt48 t48 heq3 lgt0 dly6 vdd vss sg13g2_a21o_1
Xt49 t49 heq3 lgt1 dly6 vdd vss sg13g2_a21o_1
Xt50 t50 heq3 lgt2 dly6 vdd vss sg13g2_a21o_1
Xt51 t51 heq3 agt0 dly6 vdd vss sg13g2_a21o_1
Xt52 t52 heq3 lgt4 dly6 vdd vss sg13g2_a21o_1
Xt53 t53 heq3 lgt5 dly6 vdd vss sg13g2_a21o_1
Xt54 t54 heq3 lgt6 dly6 vdd vss sg13g2_a21o_1
Xt55 t55 heq3 dly3 dly6 vdd vss sg13g2_a21o_1
Xt56 t56 heq3 lgt8 dly6 vdd vss sg13g2_a21o_1
Xt57 t57 heq3 lgt9 dly6 vdd vss sg13g2_a21o_1
Xt58 t58 heq3 lgt10 dly6 vdd vss sg13g2_a21o_1
Xt59 t59 heq3 agt2 dly6 vdd vss sg13g2_a21o_1
Xt60 t60 heq3 lgt12 dly6 vdd vss sg13g2_a21o_1
Xt61 t61 heq3 lgt13 dly6 vdd vss sg13g2_a21o_1
Xt62 t62 heq3 lgt14 dly6 vdd vss sg13g2_a21o_1
Xt64 t64 heq4 lgt0 hgt4 vdd vss sg13g2_a21o_1
Xt65 t65 heq4 lgt1 hgt4 vdd vss sg13g2_a21o_1
Xt66 t66 heq4 lgt2 hgt4 vdd vss sg13g2_a21o_1
Xt67 t67 heq4 agt0 hgt4 vdd vss sg13g2_a21o_1
Xt68 t68 heq4 lgt4 hgt4 vdd vss sg13g2_a21o_1
Xt69 t69 heq4 lgt5 hgt4 vdd vss sg13g2_a21o_1
Xt70 t70 heq4 lgt6 hgt4 vdd vss sg13g2_a21o_1
Xt71 t71 heq4 dly3 hgt4 vdd vss sg13g2_a21o_1
Xt72 t72 heq4 lgt8 hgt4 vdd vss sg13g2_a21o_1
Xt73 t73 heq4 lgt9 hgt4 vdd vss sg13g2_a21o_1
Xt74 t74 heq4 lgt10 hgt4 vdd vss sg13g2_a21o_1
Xt75 t75 heq4 agt2 hgt4 vdd vss sg13g2_a21o_1
Xt76 t76 heq4 lgt12 hgt4 vdd vss sg13g2_a21o_1
Xt77 t77 heq4 lgt13 hgt4 vdd vss sg13g2_a21o_1
Xt78 t78 heq4 lgt14 hgt4 vdd vss sg13g2_a21o_1
Xt80 t80 heq5 lgt0 hgt5 vdd vss sg13g2_a21o_1
Xt81 t81 heq5 lgt1 hgt5 vdd vss sg13g2_a21o_1
Xt82 t82 heq5 lgt2 hgt5 vdd vss sg13g2_a21o_1
Xt83 t83 heq5 agt0 hgt5 vdd vss sg13g2_a21o_1
Xt84 t84 heq5 lgt4 hgt5 vdd vss sg13g2_a21o_1
Xt85 t85 heq5 lgt5 hgt5 vdd vss sg13g2_a21o_1
Xt86 t86 heq5 lgt6 hgt5 vdd vss sg13g2_a21o_1
Xt87 t87 heq5 dly3 hgt5 vdd vss sg13g2_a21o_1
Xt88 t88 heq5 lgt8 hgt5 vdd vss sg13g2_a21o_1
Xt89 t89 heq5 lgt9 hgt5 vdd vss sg13g2_a21o_1
Xt90 t90 heq5 lgt10 hgt5 vdd vss sg13g2_a21o_1
Xt91 t91 heq5 agt2 hgt5 vdd vss sg13g2_a21o_1
Xt92 t92 heq5 lgt12 hgt5 vdd vss sg13g2_a21o_1
Xt93 t93 heq5 lgt13 hgt5 vdd vss sg13g2_a21o_1
Xt94 t94 heq5 lgt14 hgt5 vdd vss sg13g2_a21o_1
Xt96 t96 heq6 lgt0 hgt6 vdd vss sg13g2_a21o_1
Xt97 t97 heq6 lgt1 hgt6 vdd vss sg13g2_a21o_1
Xt98 t98 heq6 lgt2 hgt6 vdd vss sg13g2_a21o_1
Xt99 t99 heq6 agt0 hgt6 vdd vss sg13g2_a21o_1
Xt100 t100 heq6 lgt4 hgt6 vdd vss sg13g2_a21o_1
Xt101 t101 heq6 lgt5 hgt6 vdd vss sg13g2_a21o_1
Xt102 t102 heq6 lgt6 hgt6 vdd vss sg13g2_a21o_1
Xt103 t103 heq6 dly3 hgt6 vdd vss sg13g2_a21o_1
Xt104 t104 heq6 lgt8 hgt6 vdd vss sg13g2_a21o_1
Xt105 t105 heq6 lgt9 hgt6 vdd vss sg13g2_a21o_1
Xt106 t106 heq6 lgt10 hgt6 vdd vss sg13g2_a21o_1
Xt107 t107 heq6 agt2 hgt6 vdd vss sg13g2_a21o_1
Xt108 t108 heq6 lgt12 hgt6 vdd vss sg13g2_a21o_1
Xt109 t109 heq6 lgt13 hgt6 vdd vss sg13g2_a21o_1
Xt110 t110 heq6 lgt14 hgt6 vdd vss sg13g2_a21o_1
Xt112 t112 heq7 lgt0 vdd vss sg13g2_and2_1
Xt113 t113 heq7 lgt1 vdd vss sg13g2_and2_1
Xt114 t114 heq7 lgt2 vdd vss sg13g2_and2_1
Xt115 t115 heq7 agt0 vdd vss sg13g2_and2_1
Xt116 t116 heq7 lgt4 vdd vss sg13g2_and2_1
Xt117 t117 heq7 lgt5 vdd vss sg13g2_and2_1
Xt118 t118 heq7 lgt6 vdd vss sg13g2_and2_1
Xt119 t119 heq7 dly3 vdd vss sg13g2_and2_1
Xt120 t120 heq7 lgt8 vdd vss sg13g2_and2_1
Xt121 t121 heq7 lgt9 vdd vss sg13g2_and2_1
Xt122 t122 heq7 lgt10 vdd vss sg13g2_and2_1
Xt123 t123 heq7 agt2 vdd vss sg13g2_and2_1
Xt124 t124 heq7 lgt12 vdd vss sg13g2_and2_1
Xt125 t125 heq7 lgt13 vdd vss sg13g2_and2_1
Xt126 t126 heq7 lgt14 vdd vss sg13g2_and2_1
.ends

.subckt delay_line_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt delay_line_load odd even on vdd vss
XMN1 odd on cap1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 vdd cap1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMN2 even on cap2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 vdd cap2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends
