* Gm2: symmetric OTA, weak-inversion pMOS pair linearised by rppd source degeneration in the Krummenacher position (BINTEP report, section 2.3)
.subckt gm2 inp inn out vbn vbp vdd vss

* TAILS
* 0.5 uA each from five strings of five vbp units, 625 um2 for flicker because most of the
* tail noise reaches the output through the degeneration
xtail_p1_1 tail_p1_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p1_2 tail_p1_2 vbp tail_p1_1 vdd sg13_lv_pmos w=5u l=5u
xtail_p1_3 tail_p1_3 vbp tail_p1_2 vdd sg13_lv_pmos w=5u l=5u
xtail_p1_4 tail_p1_4 vbp tail_p1_3 vdd sg13_lv_pmos w=5u l=5u
xtail_p1_5 s_p vbp tail_p1_4 vdd sg13_lv_pmos w=5u l=5u
xtail_p2_1 tail_p2_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p2_2 tail_p2_2 vbp tail_p2_1 vdd sg13_lv_pmos w=5u l=5u
xtail_p2_3 tail_p2_3 vbp tail_p2_2 vdd sg13_lv_pmos w=5u l=5u
xtail_p2_4 tail_p2_4 vbp tail_p2_3 vdd sg13_lv_pmos w=5u l=5u
xtail_p2_5 s_p vbp tail_p2_4 vdd sg13_lv_pmos w=5u l=5u
xtail_p3_1 tail_p3_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p3_2 tail_p3_2 vbp tail_p3_1 vdd sg13_lv_pmos w=5u l=5u
xtail_p3_3 tail_p3_3 vbp tail_p3_2 vdd sg13_lv_pmos w=5u l=5u
xtail_p3_4 tail_p3_4 vbp tail_p3_3 vdd sg13_lv_pmos w=5u l=5u
xtail_p3_5 s_p vbp tail_p3_4 vdd sg13_lv_pmos w=5u l=5u
xtail_p4_1 tail_p4_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p4_2 tail_p4_2 vbp tail_p4_1 vdd sg13_lv_pmos w=5u l=5u
xtail_p4_3 tail_p4_3 vbp tail_p4_2 vdd sg13_lv_pmos w=5u l=5u
xtail_p4_4 tail_p4_4 vbp tail_p4_3 vdd sg13_lv_pmos w=5u l=5u
xtail_p4_5 s_p vbp tail_p4_4 vdd sg13_lv_pmos w=5u l=5u
xtail_p5_1 tail_p5_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p5_2 tail_p5_2 vbp tail_p5_1 vdd sg13_lv_pmos w=5u l=5u
xtail_p5_3 tail_p5_3 vbp tail_p5_2 vdd sg13_lv_pmos w=5u l=5u
xtail_p5_4 tail_p5_4 vbp tail_p5_3 vdd sg13_lv_pmos w=5u l=5u
xtail_p5_5 s_p vbp tail_p5_4 vdd sg13_lv_pmos w=5u l=5u
xtail_n1_1 tail_n1_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n1_2 tail_n1_2 vbp tail_n1_1 vdd sg13_lv_pmos w=5u l=5u
xtail_n1_3 tail_n1_3 vbp tail_n1_2 vdd sg13_lv_pmos w=5u l=5u
xtail_n1_4 tail_n1_4 vbp tail_n1_3 vdd sg13_lv_pmos w=5u l=5u
xtail_n1_5 s_n vbp tail_n1_4 vdd sg13_lv_pmos w=5u l=5u
xtail_n2_1 tail_n2_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n2_2 tail_n2_2 vbp tail_n2_1 vdd sg13_lv_pmos w=5u l=5u
xtail_n2_3 tail_n2_3 vbp tail_n2_2 vdd sg13_lv_pmos w=5u l=5u
xtail_n2_4 tail_n2_4 vbp tail_n2_3 vdd sg13_lv_pmos w=5u l=5u
xtail_n2_5 s_n vbp tail_n2_4 vdd sg13_lv_pmos w=5u l=5u
xtail_n3_1 tail_n3_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n3_2 tail_n3_2 vbp tail_n3_1 vdd sg13_lv_pmos w=5u l=5u
xtail_n3_3 tail_n3_3 vbp tail_n3_2 vdd sg13_lv_pmos w=5u l=5u
xtail_n3_4 tail_n3_4 vbp tail_n3_3 vdd sg13_lv_pmos w=5u l=5u
xtail_n3_5 s_n vbp tail_n3_4 vdd sg13_lv_pmos w=5u l=5u
xtail_n4_1 tail_n4_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n4_2 tail_n4_2 vbp tail_n4_1 vdd sg13_lv_pmos w=5u l=5u
xtail_n4_3 tail_n4_3 vbp tail_n4_2 vdd sg13_lv_pmos w=5u l=5u
xtail_n4_4 tail_n4_4 vbp tail_n4_3 vdd sg13_lv_pmos w=5u l=5u
xtail_n4_5 s_n vbp tail_n4_4 vdd sg13_lv_pmos w=5u l=5u
xtail_n5_1 tail_n5_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n5_2 tail_n5_2 vbp tail_n5_1 vdd sg13_lv_pmos w=5u l=5u
xtail_n5_3 tail_n5_3 vbp tail_n5_2 vdd sg13_lv_pmos w=5u l=5u
xtail_n5_4 tail_n5_4 vbp tail_n5_3 vdd sg13_lv_pmos w=5u l=5u
xtail_n5_5 s_n vbp tail_n5_4 vdd sg13_lv_pmos w=5u l=5u

* INPUT PAIR
* gm/ID 25 at L 5 keeps VSG near 0.38 V, so the tails keep 0.18 V at 1.14 V with out at 0.58 V
xpair_p d_p inp s_p s_p sg13_lv_pmos w=50u l=5u ng=5
xpair_n d_n inn s_n s_n sg13_lv_pmos w=50u l=5u ng=5

* LINEARISATION
* The pair cannot reach strong inversion at 1.14 V with inputs at 0.58 V, and in weak inversion
* Krummenacher devices only scale the tanh. Poly degeneration about 4 times 2/gm is used instead,
* so Gm2 is close to 1/R of rppd and tracks the reference.
xdegen_p s_p mid vss rppd w=0.5u l=70u b=9
xdegen_n mid s_n vss rppd w=0.5u l=70u b=9

* NMOS MIRRORS
* unit 2/64 at 0.25 uA, gm/ID 9 for low output noise and saturation at out = 0.38 V, output copies at half current
xdiode_p1 d_p d_p vss vss sg13_lv_nmos w=2u l=64u
xdiode_p2 d_p d_p vss vss sg13_lv_nmos w=2u l=64u
xsink out d_p vss vss sg13_lv_nmos w=2u l=64u
xdiode_n1 d_n d_n vss vss sg13_lv_nmos w=2u l=64u
xdiode_n2 d_n d_n vss vss sg13_lv_nmos w=2u l=64u
xcross cross d_n vss vss sg13_lv_nmos w=2u l=64u

* PMOS MIRROR
* gm/ID 5.6 at 0.25 uA, area held down to keep this pole above 100 kHz
xmirror cross cross vdd vdd sg13_lv_pmos w=2u l=45u
xsource out cross vdd vdd sg13_lv_pmos w=2u l=45u

* WIRE LOADS
xwire_s_p s_p vss cparasitic c=10f
xwire_s_n s_n vss cparasitic c=10f
xwire_d_p d_p vss cparasitic c=5f
xwire_d_n d_n vss cparasitic c=5f
xwire_cross cross vss cparasitic c=5f
.ends gm2
