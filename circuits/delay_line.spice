.subckt delay_line a y yb row0 row1 row2 row3 row4 row5 row6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 vdd vss

* input stage, sized like the chain
XMN0 n1 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 n1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* delay chain, loaded on n1 to n32, then two plain stages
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
Xstage32 n32 n33 vdd vss delay_line_inv
Xstage33 n33 n34 vdd vss delay_line_inv

* coarse rows of 16 units, one unit on every node pair
Xrow0_0 n1 n2 row0 vss delay_line_load
Xrow0_1 n3 n4 row0 vss delay_line_load
Xrow0_2 n5 n6 row0 vss delay_line_load
Xrow0_3 n7 n8 row0 vss delay_line_load
Xrow0_4 n9 n10 row0 vss delay_line_load
Xrow0_5 n11 n12 row0 vss delay_line_load
Xrow0_6 n13 n14 row0 vss delay_line_load
Xrow0_7 n15 n16 row0 vss delay_line_load
Xrow0_8 n17 n18 row0 vss delay_line_load
Xrow0_9 n19 n20 row0 vss delay_line_load
Xrow0_10 n21 n22 row0 vss delay_line_load
Xrow0_11 n23 n24 row0 vss delay_line_load
Xrow0_12 n25 n26 row0 vss delay_line_load
Xrow0_13 n27 n28 row0 vss delay_line_load
Xrow0_14 n29 n30 row0 vss delay_line_load
Xrow0_15 n31 n32 row0 vss delay_line_load
Xrow1_0 n1 n2 row1 vss delay_line_load
Xrow1_1 n3 n4 row1 vss delay_line_load
Xrow1_2 n5 n6 row1 vss delay_line_load
Xrow1_3 n7 n8 row1 vss delay_line_load
Xrow1_4 n9 n10 row1 vss delay_line_load
Xrow1_5 n11 n12 row1 vss delay_line_load
Xrow1_6 n13 n14 row1 vss delay_line_load
Xrow1_7 n15 n16 row1 vss delay_line_load
Xrow1_8 n17 n18 row1 vss delay_line_load
Xrow1_9 n19 n20 row1 vss delay_line_load
Xrow1_10 n21 n22 row1 vss delay_line_load
Xrow1_11 n23 n24 row1 vss delay_line_load
Xrow1_12 n25 n26 row1 vss delay_line_load
Xrow1_13 n27 n28 row1 vss delay_line_load
Xrow1_14 n29 n30 row1 vss delay_line_load
Xrow1_15 n31 n32 row1 vss delay_line_load
Xrow2_0 n1 n2 row2 vss delay_line_load
Xrow2_1 n3 n4 row2 vss delay_line_load
Xrow2_2 n5 n6 row2 vss delay_line_load
Xrow2_3 n7 n8 row2 vss delay_line_load
Xrow2_4 n9 n10 row2 vss delay_line_load
Xrow2_5 n11 n12 row2 vss delay_line_load
Xrow2_6 n13 n14 row2 vss delay_line_load
Xrow2_7 n15 n16 row2 vss delay_line_load
Xrow2_8 n17 n18 row2 vss delay_line_load
Xrow2_9 n19 n20 row2 vss delay_line_load
Xrow2_10 n21 n22 row2 vss delay_line_load
Xrow2_11 n23 n24 row2 vss delay_line_load
Xrow2_12 n25 n26 row2 vss delay_line_load
Xrow2_13 n27 n28 row2 vss delay_line_load
Xrow2_14 n29 n30 row2 vss delay_line_load
Xrow2_15 n31 n32 row2 vss delay_line_load
Xrow3_0 n1 n2 row3 vss delay_line_load
Xrow3_1 n3 n4 row3 vss delay_line_load
Xrow3_2 n5 n6 row3 vss delay_line_load
Xrow3_3 n7 n8 row3 vss delay_line_load
Xrow3_4 n9 n10 row3 vss delay_line_load
Xrow3_5 n11 n12 row3 vss delay_line_load
Xrow3_6 n13 n14 row3 vss delay_line_load
Xrow3_7 n15 n16 row3 vss delay_line_load
Xrow3_8 n17 n18 row3 vss delay_line_load
Xrow3_9 n19 n20 row3 vss delay_line_load
Xrow3_10 n21 n22 row3 vss delay_line_load
Xrow3_11 n23 n24 row3 vss delay_line_load
Xrow3_12 n25 n26 row3 vss delay_line_load
Xrow3_13 n27 n28 row3 vss delay_line_load
Xrow3_14 n29 n30 row3 vss delay_line_load
Xrow3_15 n31 n32 row3 vss delay_line_load
Xrow4_0 n1 n2 row4 vss delay_line_load
Xrow4_1 n3 n4 row4 vss delay_line_load
Xrow4_2 n5 n6 row4 vss delay_line_load
Xrow4_3 n7 n8 row4 vss delay_line_load
Xrow4_4 n9 n10 row4 vss delay_line_load
Xrow4_5 n11 n12 row4 vss delay_line_load
Xrow4_6 n13 n14 row4 vss delay_line_load
Xrow4_7 n15 n16 row4 vss delay_line_load
Xrow4_8 n17 n18 row4 vss delay_line_load
Xrow4_9 n19 n20 row4 vss delay_line_load
Xrow4_10 n21 n22 row4 vss delay_line_load
Xrow4_11 n23 n24 row4 vss delay_line_load
Xrow4_12 n25 n26 row4 vss delay_line_load
Xrow4_13 n27 n28 row4 vss delay_line_load
Xrow4_14 n29 n30 row4 vss delay_line_load
Xrow4_15 n31 n32 row4 vss delay_line_load
Xrow5_0 n1 n2 row5 vss delay_line_load
Xrow5_1 n3 n4 row5 vss delay_line_load
Xrow5_2 n5 n6 row5 vss delay_line_load
Xrow5_3 n7 n8 row5 vss delay_line_load
Xrow5_4 n9 n10 row5 vss delay_line_load
Xrow5_5 n11 n12 row5 vss delay_line_load
Xrow5_6 n13 n14 row5 vss delay_line_load
Xrow5_7 n15 n16 row5 vss delay_line_load
Xrow5_8 n17 n18 row5 vss delay_line_load
Xrow5_9 n19 n20 row5 vss delay_line_load
Xrow5_10 n21 n22 row5 vss delay_line_load
Xrow5_11 n23 n24 row5 vss delay_line_load
Xrow5_12 n25 n26 row5 vss delay_line_load
Xrow5_13 n27 n28 row5 vss delay_line_load
Xrow5_14 n29 n30 row5 vss delay_line_load
Xrow5_15 n31 n32 row5 vss delay_line_load
Xrow6_0 n1 n2 row6 vss delay_line_load
Xrow6_1 n3 n4 row6 vss delay_line_load
Xrow6_2 n5 n6 row6 vss delay_line_load
Xrow6_3 n7 n8 row6 vss delay_line_load
Xrow6_4 n9 n10 row6 vss delay_line_load
Xrow6_5 n11 n12 row6 vss delay_line_load
Xrow6_6 n13 n14 row6 vss delay_line_load
Xrow6_7 n15 n16 row6 vss delay_line_load
Xrow6_8 n17 n18 row6 vss delay_line_load
Xrow6_9 n19 n20 row6 vss delay_line_load
Xrow6_10 n21 n22 row6 vss delay_line_load
Xrow6_11 n23 n24 row6 vss delay_line_load
Xrow6_12 n25 n26 row6 vss delay_line_load
Xrow6_13 n27 n28 row6 vss delay_line_load
Xrow6_14 n29 n30 row6 vss delay_line_load
Xrow6_15 n31 n32 row6 vss delay_line_load

* fine units
* a row turning on replaces 15 fine units on the same pairs, so every code step adds one unit
* no decoupling, the logic's drivers of about 1 kohm keep the row-boundary step within 10% of the others
Xfine0 n1 n2 fine0 vss delay_line_load
Xfine1 n3 n4 fine1 vss delay_line_load
Xfine2 n5 n6 fine2 vss delay_line_load
Xfine3 n7 n8 fine3 vss delay_line_load
Xfine4 n9 n10 fine4 vss delay_line_load
Xfine5 n11 n12 fine5 vss delay_line_load
Xfine6 n13 n14 fine6 vss delay_line_load
Xfine7 n15 n16 fine7 vss delay_line_load
Xfine8 n17 n18 fine8 vss delay_line_load
Xfine9 n19 n20 fine9 vss delay_line_load
Xfine10 n21 n22 fine10 vss delay_line_load
Xfine11 n23 n24 fine11 vss delay_line_load
Xfine12 n25 n26 fine12 vss delay_line_load
Xfine13 n27 n28 fine13 vss delay_line_load
Xfine14 n29 n30 fine14 vss delay_line_load
* the last pair gets an idle unit to load it like the others
Xidle n31 n32 vss vss delay_line_load

* complementary outputs
* the buffer keeps the split off the last loaded pair
XMN7 x n34 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP7 x n34 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* the transmission gate matches one inverter, and the ratios set y and yb duty within a few ps
XMN1 p x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 p x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMN2 q vdd x vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 q vss x vdd sg13_lv_pmos w=2u l=0.13u ng=1
* weak cross-coupled pair aligns the two phases
XMN3 q p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 q p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN4 p q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP4 p q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* 2u nmos for the spine, a slicer, rx_retimer and on y rx_demux, about 30 fF
* The duty error of both outputs drifts by about 12 ps from code 0 to code 127 at the slow corner.
* The pmos widths centre that drift on code 64, so each output stays within about 7 ps there.
XMN5 y q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 y q vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1
XMN6 yb p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP6 yb p vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1

.ends

.subckt delay_line_inv a y vdd vss
* minimum-size pair, so the switched loads set the delay
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt delay_line_load odd even on vss
* channel on the node, gate on the control, about 10 ps a code at typical
* 0.15u keeps the off-state junction small, 0.7u sets the step
XMN1 odd on odd vss sg13_lv_nmos w=0.15u l=0.7u ng=1
XMN2 even on even vss sg13_lv_nmos w=0.15u l=0.7u ng=1
.ends
