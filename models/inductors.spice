* Models of the strip-lines, written by budrf.extract --library; do not edit
* inductor3: the folded strip-line of the folded_line cell, in pieces of R, L and two skin sections,
* with the coupling of every parallel pair and the capacitance between neighbouring pieces.
* inductor2: a straight TopMetal2 line, 40 um by 4 um by default, one piece of R, L and two skin sections.
* Capacitance to ground is zero by default: the extracted netlist gives it, at the terminals or as cg values.
.subckt inductor3 la lc lb sub w=2u s=2u d=56u nr_r=2 metal_scale=1
+ l_s00=1.01392e-10
+ r_s00=0.187
+ rs1_s00=0.36049
+ ls1_s00=6.03289e-12
+ rs2_s00=0.933359
+ ls2_s00=2.59605e-12
+ l_s01=1.01392e-10
+ r_s01=0.187
+ rs1_s01=0.354331
+ ls1_s01=5.91581e-12
+ rs2_s01=0.915916
+ ls2_s01=2.54908e-12
+ l_s02=3.52418e-11
+ r_s02=0.0825
+ rs1_s02=0.0987362
+ ls1_s02=1.43102e-12
+ rs2_s02=0.255033
+ ls2_s02=6.99291e-13
+ l_s03=1.00452e-10
+ r_s03=0.185625
+ rs1_s03=0.351353
+ ls1_s03=5.86558e-12
+ rs2_s03=0.908082
+ ls2_s03=2.52727e-12
+ l_s04=1.00452e-10
+ r_s04=0.185625
+ rs1_s04=0.357841
+ ls1_s04=5.98872e-12
+ rs2_s04=0.926451
+ ls2_s04=2.57667e-12
+ l_s05=2.46098e-12
+ r_s05=0.022
+ rs1_s05=0.018247
+ ls1_s05=1.66012e-13
+ rs2_s05=0.0431703
+ ls2_s05=8.66718e-14
+ l_s06=1.08325e-10
+ r_s06=0.36025
+ rs1_s06=0.492859
+ ls1_s06=6.03646e-12
+ rs2_s06=1.1952
+ ls2_s06=2.82238e-12
+ l_s07=1.08325e-10
+ r_s07=0.36025
+ rs1_s07=0.491789
+ ls1_s07=6.10833e-12
+ rs2_s07=1.19845
+ ls2_s07=2.8571e-12
+ l_s08=1.06378e-11
+ r_s08=0.0605
+ rs1_s08=0.0601207
+ ls1_s08=5.79537e-13
+ rs2_s08=0.141086
+ ls2_s08=2.91307e-13
+ l_s09=1.06378e-11
+ r_s09=0.0605
+ rs1_s09=0.0601207
+ ls1_s09=5.79537e-13
+ rs2_s09=0.141086
+ ls2_s09=2.91307e-13
+ l_s10=1.08837e-10
+ r_s10=0.361625
+ rs1_s10=0.494555
+ ls1_s10=6.14409e-12
+ rs2_s10=1.20495
+ ls2_s10=2.87319e-12
+ l_s11=1.08837e-10
+ r_s11=0.361625
+ rs1_s11=0.496028
+ ls1_s11=6.08536e-12
+ rs2_s11=1.20318
+ ls2_s11=2.84468e-12
+ l_s12=1.43339e-12
+ r_s12=0.0275
+ rs1_s12=0.0165633
+ ls1_s12=8.30056e-14
+ rs2_s12=0.0386686
+ ls2_s12=5.8543e-14
+ l_s13=1.14856e-10
+ r_s13=0.7095
+ rs1_s13=0.322071
+ ls1_s13=4.2191e-12
+ rs2_s13=1.66418
+ ls2_s13=4.58463e-12
+ l_s14=1.14856e-10
+ r_s14=0.7095
+ rs1_s14=0.319564
+ ls1_s14=4.17154e-12
+ rs2_s14=1.65467
+ ls2_s14=4.55567e-12
+ l_s15=2.13958e-11
+ r_s15=0.187
+ rs1_s15=0.147664
+ ls1_s15=8.18499e-13
+ rs2_s15=0.335083
+ ls2_s15=5.44698e-13
+ l_s16=1.15401e-10
+ r_s16=0.71225
+ rs1_s16=0.320363
+ ls1_s16=4.17757e-12
+ rs2_s16=1.6593
+ ls2_s16=4.56767e-12
+ l_s17=1.15401e-10
+ r_s17=0.71225
+ rs1_s17=0.322231
+ ls1_s17=4.21291e-12
+ rs2_s17=1.66613
+ ls2_s17=4.5893e-12
+ l_lead=4.83014e-12
+ r_lead=0.054
+ rs1_lead=0.0254029
+ ls1_lead=2.00095e-13
+ rs2_lead=0.0968581
+ ls2_lead=2.02286e-13
+ k_s00_lead=-0.0399835
+ k_s00_s01=0.182999
+ k_s00_s03=-0.135396
+ k_s00_s04=-0.242699
+ k_s00_s06=0.251907
+ k_s00_s07=0.136941
+ k_s00_s10=-0.179205
+ k_s00_s11=-0.66436
+ k_s00_s13=0.520119
+ k_s00_s14=0.17259
+ k_s00_s16=-0.139038
+ k_s00_s17=-0.258753
+ k_s01_lead=-0.137911
+ k_s01_s03=-0.242719
+ k_s01_s04=-0.13717
+ k_s01_s06=0.131181
+ k_s01_s07=0.251557
+ k_s01_s10=-0.660819
+ k_s01_s11=-0.160141
+ k_s01_s13=0.146601
+ k_s01_s14=0.51499
+ k_s01_s16=-0.257652
+ k_s01_s17=-0.125932
+ k_s02_s05=-0.018965
+ k_s02_s08=-0.451137
+ k_s02_s09=-0.451137
+ k_s02_s12=0.0155052
+ k_s02_s15=0.382338
+ k_s03_lead=0.13812
+ k_s03_s04=0.183333
+ k_s03_s06=-0.159147
+ k_s03_s07=-0.660153
+ k_s03_s10=0.251292
+ k_s03_s11=0.129797
+ k_s03_s13=-0.125451
+ k_s03_s14=-0.25698
+ k_s03_s16=0.51416
+ k_s03_s17=0.144011
+ k_s04_lead=0.0401843
+ k_s04_s06=-0.66378
+ k_s04_s07=-0.181044
+ k_s04_s10=0.138443
+ k_s04_s11=0.251661
+ k_s04_s13=-0.258079
+ k_s04_s14=-0.139598
+ k_s04_s16=0.176545
+ k_s04_s17=0.519201
+ k_s05_s08=0.0131036
+ k_s05_s09=0.0129963
+ k_s05_s12=-0.0469282
+ k_s05_s15=-0.0145008
+ k_s06_lead=-0.0372972
+ k_s06_s07=0.165965
+ k_s06_s10=-0.132578
+ k_s06_s11=-0.264461
+ k_s06_s13=0.273803
+ k_s06_s14=0.133868
+ k_s06_s16=-0.168192
+ k_s06_s17=-0.696247
+ k_s07_lead=-0.140159
+ k_s07_s10=-0.264468
+ k_s07_s11=-0.131528
+ k_s07_s13=0.127187
+ k_s07_s14=0.273606
+ k_s07_s16=-0.694547
+ k_s07_s17=-0.147766
+ k_s08_s09=0.270119
+ k_s08_s12=-0.0106367
+ k_s08_s15=-0.469331
+ k_s09_s12=-0.0107022
+ k_s09_s15=-0.469331
+ k_s10_lead=0.140034
+ k_s10_s11=0.165821
+ k_s10_s13=-0.150188
+ k_s10_s14=-0.695044
+ k_s10_s16=0.274031
+ k_s10_s17=0.127183
+ k_s11_lead=0.0372069
+ k_s11_s13=-0.697095
+ k_s11_s14=-0.164778
+ k_s11_s16=0.133851
+ k_s11_s17=0.274226
+ k_s12_s15=0.0118558
+ k_s13_lead=-0.0353411
+ k_s13_s14=0.154559
+ k_s13_s16=-0.129564
+ k_s13_s17=-0.28609
+ k_s14_lead=-0.138889
+ k_s14_s16=-0.2861
+ k_s14_s17=-0.128379
+ k_s16_lead=0.138757
+ k_s16_s17=0.154431
+ k_s17_lead=0.0352582
+ c_s00_s10=1.9869e-16
+ c_s00_s11=7.80836e-15
+ c_s01_s10=7.59399e-15
+ c_s01_s11=0
+ c_s02_s07=2.3227e-16
+ c_s02_s08=7.95277e-16
+ c_s02_s09=7.95277e-16
+ c_s02_s10=2.3227e-16
+ c_s02_lead=7.95277e-16
+ c_s03_s06=0
+ c_s03_s07=7.53555e-15
+ c_s04_s06=7.53555e-15
+ c_s04_s07=2.2791e-16
+ c_s06_s16=1.9869e-16
+ c_s06_s17=7.65222e-15
+ c_s07_s09=4.5693e-16
+ c_s07_s15=0
+ c_s07_s16=7.41868e-15
+ c_s07_s17=0
+ c_s08_s10=4.5693e-16
+ c_s08_s14=5.794e-17
+ c_s08_s15=8.01693e-16
+ c_s08_s16=5.794e-17
+ c_s09_s14=5.794e-17
+ c_s09_s15=8.01693e-16
+ c_s09_s16=5.794e-17
+ c_s10_s13=0
+ c_s10_s14=7.4479e-15
+ c_s10_s15=0
+ c_s11_s13=7.47712e-15
+ c_s11_s14=1.4025e-16
+ c_s15_lead=8.01693e-16
+ cg_s00=0
+ cg_s01=0
+ cg_s02=0
+ cg_s03=0
+ cg_s04=0
+ cg_s05=0
+ cg_s06=0
+ cg_s07=0
+ cg_s08=0
+ cg_s09=0
+ cg_s10=0
+ cg_s11=0
+ cg_s12=0
+ cg_s13=0
+ cg_s14=0
+ cg_s15=0
+ cg_s16=0
+ cg_s17=0
+ cg_lead=0
Rs00 la s00_0 {r_s00*metal_scale}
Ls00 s00_0 s00_1 {l_s00}
Rs00_skin1 s00_1 s00_2 {rs1_s00*metal_scale}
Ls00_skin1 s00_1 s00_2 {ls1_s00}
Rs00_skin2 s00_2 n1 {rs2_s00*metal_scale}
Ls00_skin2 s00_2 n1 {ls2_s00}
Rs01 n1 s01_0 {r_s01*metal_scale}
Ls01 s01_0 s01_1 {l_s01}
Rs01_skin1 s01_1 s01_2 {rs1_s01*metal_scale}
Ls01_skin1 s01_1 s01_2 {ls1_s01}
Rs01_skin2 s01_2 n2 {rs2_s01*metal_scale}
Ls01_skin2 s01_2 n2 {ls2_s01}
Rs02 n2 s02_0 {r_s02*metal_scale}
Ls02 s02_0 s02_1 {l_s02}
Rs02_skin1 s02_1 s02_2 {rs1_s02*metal_scale}
Ls02_skin1 s02_1 s02_2 {ls1_s02}
Rs02_skin2 s02_2 n3 {rs2_s02*metal_scale}
Ls02_skin2 s02_2 n3 {ls2_s02}
Rs03 n3 s03_0 {r_s03*metal_scale}
Ls03 s03_0 s03_1 {l_s03}
Rs03_skin1 s03_1 s03_2 {rs1_s03*metal_scale}
Ls03_skin1 s03_1 s03_2 {ls1_s03}
Rs03_skin2 s03_2 n4 {rs2_s03*metal_scale}
Ls03_skin2 s03_2 n4 {ls2_s03}
Rs04 n4 s04_0 {r_s04*metal_scale}
Ls04 s04_0 s04_1 {l_s04}
Rs04_skin1 s04_1 s04_2 {rs1_s04*metal_scale}
Ls04_skin1 s04_1 s04_2 {ls1_s04}
Rs04_skin2 s04_2 n5 {rs2_s04*metal_scale}
Ls04_skin2 s04_2 n5 {ls2_s04}
Rs05 n5 s05_0 {r_s05*metal_scale}
Ls05 s05_0 s05_1 {l_s05}
Rs05_skin1 s05_1 s05_2 {rs1_s05*metal_scale}
Ls05_skin1 s05_1 s05_2 {ls1_s05}
Rs05_skin2 s05_2 n6 {rs2_s05*metal_scale}
Ls05_skin2 s05_2 n6 {ls2_s05}
Rs06 n6 s06_0 {r_s06*metal_scale}
Ls06 s06_0 s06_1 {l_s06}
Rs06_skin1 s06_1 s06_2 {rs1_s06*metal_scale}
Ls06_skin1 s06_1 s06_2 {ls1_s06}
Rs06_skin2 s06_2 n7 {rs2_s06*metal_scale}
Ls06_skin2 s06_2 n7 {ls2_s06}
Rs07 n7 s07_0 {r_s07*metal_scale}
Ls07 s07_0 s07_1 {l_s07}
Rs07_skin1 s07_1 s07_2 {rs1_s07*metal_scale}
Ls07_skin1 s07_1 s07_2 {ls1_s07}
Rs07_skin2 s07_2 n8 {rs2_s07*metal_scale}
Ls07_skin2 s07_2 n8 {ls2_s07}
Rs08 n8 s08_0 {r_s08*metal_scale}
Ls08 s08_0 s08_1 {l_s08}
Rs08_skin1 s08_1 s08_2 {rs1_s08*metal_scale}
Ls08_skin1 s08_1 s08_2 {ls1_s08}
Rs08_skin2 s08_2 lc_node {rs2_s08*metal_scale}
Ls08_skin2 s08_2 lc_node {ls2_s08}
Rs09 lc_node s09_0 {r_s09*metal_scale}
Ls09 s09_0 s09_1 {l_s09}
Rs09_skin1 s09_1 s09_2 {rs1_s09*metal_scale}
Ls09_skin1 s09_1 s09_2 {ls1_s09}
Rs09_skin2 s09_2 n10 {rs2_s09*metal_scale}
Ls09_skin2 s09_2 n10 {ls2_s09}
Rs10 n10 s10_0 {r_s10*metal_scale}
Ls10 s10_0 s10_1 {l_s10}
Rs10_skin1 s10_1 s10_2 {rs1_s10*metal_scale}
Ls10_skin1 s10_1 s10_2 {ls1_s10}
Rs10_skin2 s10_2 n11 {rs2_s10*metal_scale}
Ls10_skin2 s10_2 n11 {ls2_s10}
Rs11 n11 s11_0 {r_s11*metal_scale}
Ls11 s11_0 s11_1 {l_s11}
Rs11_skin1 s11_1 s11_2 {rs1_s11*metal_scale}
Ls11_skin1 s11_1 s11_2 {ls1_s11}
Rs11_skin2 s11_2 n12 {rs2_s11*metal_scale}
Ls11_skin2 s11_2 n12 {ls2_s11}
Rs12 n12 s12_0 {r_s12*metal_scale}
Ls12 s12_0 s12_1 {l_s12}
Rs12_skin1 s12_1 s12_2 {rs1_s12*metal_scale}
Ls12_skin1 s12_1 s12_2 {ls1_s12}
Rs12_skin2 s12_2 n13 {rs2_s12*metal_scale}
Ls12_skin2 s12_2 n13 {ls2_s12}
Rs13 n13 s13_0 {r_s13*metal_scale}
Ls13 s13_0 s13_1 {l_s13}
Rs13_skin1 s13_1 s13_2 {rs1_s13*metal_scale}
Ls13_skin1 s13_1 s13_2 {ls1_s13}
Rs13_skin2 s13_2 n14 {rs2_s13*metal_scale}
Ls13_skin2 s13_2 n14 {ls2_s13}
Rs14 n14 s14_0 {r_s14*metal_scale}
Ls14 s14_0 s14_1 {l_s14}
Rs14_skin1 s14_1 s14_2 {rs1_s14*metal_scale}
Ls14_skin1 s14_1 s14_2 {ls1_s14}
Rs14_skin2 s14_2 n15 {rs2_s14*metal_scale}
Ls14_skin2 s14_2 n15 {ls2_s14}
Rs15 n15 s15_0 {r_s15*metal_scale}
Ls15 s15_0 s15_1 {l_s15}
Rs15_skin1 s15_1 s15_2 {rs1_s15*metal_scale}
Ls15_skin1 s15_1 s15_2 {ls1_s15}
Rs15_skin2 s15_2 n16 {rs2_s15*metal_scale}
Ls15_skin2 s15_2 n16 {ls2_s15}
Rs16 n16 s16_0 {r_s16*metal_scale}
Ls16 s16_0 s16_1 {l_s16}
Rs16_skin1 s16_1 s16_2 {rs1_s16*metal_scale}
Ls16_skin1 s16_1 s16_2 {ls1_s16}
Rs16_skin2 s16_2 n17 {rs2_s16*metal_scale}
Ls16_skin2 s16_2 n17 {ls2_s16}
Rs17 n17 s17_0 {r_s17*metal_scale}
Ls17 s17_0 s17_1 {l_s17}
Rs17_skin1 s17_1 s17_2 {rs1_s17*metal_scale}
Ls17_skin1 s17_1 s17_2 {ls1_s17}
Rs17_skin2 s17_2 lb {rs2_s17*metal_scale}
Ls17_skin2 s17_2 lb {ls2_s17}
Rlead lc_node lead_0 {r_lead*metal_scale}
Llead lead_0 lead_1 {l_lead}
Rlead_skin1 lead_1 lead_2 {rs1_lead*metal_scale}
Llead_skin1 lead_1 lead_2 {ls1_lead}
Rlead_skin2 lead_2 lc {rs2_lead*metal_scale}
Llead_skin2 lead_2 lc {ls2_lead}
Ks00_lead Ls00 Llead {k_s00_lead}
Ks00_s01 Ls00 Ls01 {k_s00_s01}
Ks00_s03 Ls00 Ls03 {k_s00_s03}
Ks00_s04 Ls00 Ls04 {k_s00_s04}
Ks00_s06 Ls00 Ls06 {k_s00_s06}
Ks00_s07 Ls00 Ls07 {k_s00_s07}
Ks00_s10 Ls00 Ls10 {k_s00_s10}
Ks00_s11 Ls00 Ls11 {k_s00_s11}
Ks00_s13 Ls00 Ls13 {k_s00_s13}
Ks00_s14 Ls00 Ls14 {k_s00_s14}
Ks00_s16 Ls00 Ls16 {k_s00_s16}
Ks00_s17 Ls00 Ls17 {k_s00_s17}
Ks01_lead Ls01 Llead {k_s01_lead}
Ks01_s03 Ls01 Ls03 {k_s01_s03}
Ks01_s04 Ls01 Ls04 {k_s01_s04}
Ks01_s06 Ls01 Ls06 {k_s01_s06}
Ks01_s07 Ls01 Ls07 {k_s01_s07}
Ks01_s10 Ls01 Ls10 {k_s01_s10}
Ks01_s11 Ls01 Ls11 {k_s01_s11}
Ks01_s13 Ls01 Ls13 {k_s01_s13}
Ks01_s14 Ls01 Ls14 {k_s01_s14}
Ks01_s16 Ls01 Ls16 {k_s01_s16}
Ks01_s17 Ls01 Ls17 {k_s01_s17}
Ks02_s05 Ls02 Ls05 {k_s02_s05}
Ks02_s08 Ls02 Ls08 {k_s02_s08}
Ks02_s09 Ls02 Ls09 {k_s02_s09}
Ks02_s12 Ls02 Ls12 {k_s02_s12}
Ks02_s15 Ls02 Ls15 {k_s02_s15}
Ks03_lead Ls03 Llead {k_s03_lead}
Ks03_s04 Ls03 Ls04 {k_s03_s04}
Ks03_s06 Ls03 Ls06 {k_s03_s06}
Ks03_s07 Ls03 Ls07 {k_s03_s07}
Ks03_s10 Ls03 Ls10 {k_s03_s10}
Ks03_s11 Ls03 Ls11 {k_s03_s11}
Ks03_s13 Ls03 Ls13 {k_s03_s13}
Ks03_s14 Ls03 Ls14 {k_s03_s14}
Ks03_s16 Ls03 Ls16 {k_s03_s16}
Ks03_s17 Ls03 Ls17 {k_s03_s17}
Ks04_lead Ls04 Llead {k_s04_lead}
Ks04_s06 Ls04 Ls06 {k_s04_s06}
Ks04_s07 Ls04 Ls07 {k_s04_s07}
Ks04_s10 Ls04 Ls10 {k_s04_s10}
Ks04_s11 Ls04 Ls11 {k_s04_s11}
Ks04_s13 Ls04 Ls13 {k_s04_s13}
Ks04_s14 Ls04 Ls14 {k_s04_s14}
Ks04_s16 Ls04 Ls16 {k_s04_s16}
Ks04_s17 Ls04 Ls17 {k_s04_s17}
Ks05_s08 Ls05 Ls08 {k_s05_s08}
Ks05_s09 Ls05 Ls09 {k_s05_s09}
Ks05_s12 Ls05 Ls12 {k_s05_s12}
Ks05_s15 Ls05 Ls15 {k_s05_s15}
Ks06_lead Ls06 Llead {k_s06_lead}
Ks06_s07 Ls06 Ls07 {k_s06_s07}
Ks06_s10 Ls06 Ls10 {k_s06_s10}
Ks06_s11 Ls06 Ls11 {k_s06_s11}
Ks06_s13 Ls06 Ls13 {k_s06_s13}
Ks06_s14 Ls06 Ls14 {k_s06_s14}
Ks06_s16 Ls06 Ls16 {k_s06_s16}
Ks06_s17 Ls06 Ls17 {k_s06_s17}
Ks07_lead Ls07 Llead {k_s07_lead}
Ks07_s10 Ls07 Ls10 {k_s07_s10}
Ks07_s11 Ls07 Ls11 {k_s07_s11}
Ks07_s13 Ls07 Ls13 {k_s07_s13}
Ks07_s14 Ls07 Ls14 {k_s07_s14}
Ks07_s16 Ls07 Ls16 {k_s07_s16}
Ks07_s17 Ls07 Ls17 {k_s07_s17}
Ks08_s09 Ls08 Ls09 {k_s08_s09}
Ks08_s12 Ls08 Ls12 {k_s08_s12}
Ks08_s15 Ls08 Ls15 {k_s08_s15}
Ks09_s12 Ls09 Ls12 {k_s09_s12}
Ks09_s15 Ls09 Ls15 {k_s09_s15}
Ks10_lead Ls10 Llead {k_s10_lead}
Ks10_s11 Ls10 Ls11 {k_s10_s11}
Ks10_s13 Ls10 Ls13 {k_s10_s13}
Ks10_s14 Ls10 Ls14 {k_s10_s14}
Ks10_s16 Ls10 Ls16 {k_s10_s16}
Ks10_s17 Ls10 Ls17 {k_s10_s17}
Ks11_lead Ls11 Llead {k_s11_lead}
Ks11_s13 Ls11 Ls13 {k_s11_s13}
Ks11_s14 Ls11 Ls14 {k_s11_s14}
Ks11_s16 Ls11 Ls16 {k_s11_s16}
Ks11_s17 Ls11 Ls17 {k_s11_s17}
Ks12_s15 Ls12 Ls15 {k_s12_s15}
Ks13_lead Ls13 Llead {k_s13_lead}
Ks13_s14 Ls13 Ls14 {k_s13_s14}
Ks13_s16 Ls13 Ls16 {k_s13_s16}
Ks13_s17 Ls13 Ls17 {k_s13_s17}
Ks14_lead Ls14 Llead {k_s14_lead}
Ks14_s16 Ls14 Ls16 {k_s14_s16}
Ks14_s17 Ls14 Ls17 {k_s14_s17}
Ks16_lead Ls16 Llead {k_s16_lead}
Ks16_s17 Ls16 Ls17 {k_s16_s17}
Ks17_lead Ls17 Llead {k_s17_lead}
Cs00_s10_1 la n11 {c_s00_s10/2}
Cs00_s10_2 n1 n11 {c_s00_s10/2}
Cs00_s11_1 la n12 {c_s00_s11/2}
Cs00_s11_2 n1 n11 {c_s00_s11/2}
Cs01_s10_1 n1 n11 {c_s01_s10/2}
Cs01_s10_2 n2 n10 {c_s01_s10/2}
Cs01_s11_1 n1 n11 {c_s01_s11/2}
Cs01_s11_2 n2 n11 {c_s01_s11/2}
Cs02_s07_1 n2 n8 {c_s02_s07/2}
Cs02_s07_2 n3 n8 {c_s02_s07/2}
Cs02_s08_1 n2 lc_node {c_s02_s08/2}
Cs02_s08_2 n3 n8 {c_s02_s08/2}
Cs02_s09_1 n2 n10 {c_s02_s09/2}
Cs02_s09_2 n3 lc_node {c_s02_s09/2}
Cs02_s10_1 n2 n10 {c_s02_s10/2}
Cs02_s10_2 n3 n10 {c_s02_s10/2}
Cs02_lead_1 n2 lc_node {c_s02_lead/2}
Cs02_lead_2 n3 lc_node {c_s02_lead/2}
Cs03_s06_1 n3 n7 {c_s03_s06/2}
Cs03_s06_2 n4 n7 {c_s03_s06/2}
Cs03_s07_1 n3 n8 {c_s03_s07/2}
Cs03_s07_2 n4 n7 {c_s03_s07/2}
Cs04_s06_1 n4 n7 {c_s04_s06/2}
Cs04_s06_2 n5 n6 {c_s04_s06/2}
Cs04_s07_1 n4 n7 {c_s04_s07/2}
Cs04_s07_2 n5 n7 {c_s04_s07/2}
Cs06_s16_1 n6 n17 {c_s06_s16/2}
Cs06_s16_2 n7 n17 {c_s06_s16/2}
Cs06_s17_1 n6 lb {c_s06_s17/2}
Cs06_s17_2 n7 n17 {c_s06_s17/2}
Cs07_s09_1 n7 lc_node {c_s07_s09/2}
Cs07_s09_2 n8 lc_node {c_s07_s09/2}
Cs07_s15_1 n7 n16 {c_s07_s15/2}
Cs07_s15_2 n8 n16 {c_s07_s15/2}
Cs07_s16_1 n7 n17 {c_s07_s16/2}
Cs07_s16_2 n8 n16 {c_s07_s16/2}
Cs07_s17_1 n7 n17 {c_s07_s17/2}
Cs07_s17_2 n8 n17 {c_s07_s17/2}
Cs08_s10_1 n8 n10 {c_s08_s10/2}
Cs08_s10_2 lc_node n10 {c_s08_s10/2}
Cs08_s14_1 n8 n15 {c_s08_s14/2}
Cs08_s14_2 lc_node n15 {c_s08_s14/2}
Cs08_s15_1 n8 n16 {c_s08_s15/2}
Cs08_s15_2 lc_node n15 {c_s08_s15/2}
Cs08_s16_1 n8 n16 {c_s08_s16/2}
Cs08_s16_2 lc_node n16 {c_s08_s16/2}
Cs09_s14_1 lc_node n15 {c_s09_s14/2}
Cs09_s14_2 n10 n15 {c_s09_s14/2}
Cs09_s15_1 lc_node n15 {c_s09_s15/2}
Cs09_s15_2 n10 n15 {c_s09_s15/2}
Cs09_s16_1 lc_node n16 {c_s09_s16/2}
Cs09_s16_2 n10 n16 {c_s09_s16/2}
Cs10_s13_1 n10 n14 {c_s10_s13/2}
Cs10_s13_2 n11 n14 {c_s10_s13/2}
Cs10_s14_1 n10 n15 {c_s10_s14/2}
Cs10_s14_2 n11 n14 {c_s10_s14/2}
Cs10_s15_1 n10 n15 {c_s10_s15/2}
Cs10_s15_2 n11 n15 {c_s10_s15/2}
Cs11_s13_1 n11 n14 {c_s11_s13/2}
Cs11_s13_2 n12 n13 {c_s11_s13/2}
Cs11_s14_1 n11 n14 {c_s11_s14/2}
Cs11_s14_2 n12 n14 {c_s11_s14/2}
Cs15_lead_1 n15 lc_node {c_s15_lead/2}
Cs15_lead_2 n16 lc_node {c_s15_lead/2}
Cgs00_1 la sub {cg_s00/2}
Cgs00_2 n1 sub {cg_s00/2}
Cgs01_1 n1 sub {cg_s01/2}
Cgs01_2 n2 sub {cg_s01/2}
Cgs02_1 n2 sub {cg_s02/2}
Cgs02_2 n3 sub {cg_s02/2}
Cgs03_1 n3 sub {cg_s03/2}
Cgs03_2 n4 sub {cg_s03/2}
Cgs04_1 n4 sub {cg_s04/2}
Cgs04_2 n5 sub {cg_s04/2}
Cgs05_1 n5 sub {cg_s05/2}
Cgs05_2 n6 sub {cg_s05/2}
Cgs06_1 n6 sub {cg_s06/2}
Cgs06_2 n7 sub {cg_s06/2}
Cgs07_1 n7 sub {cg_s07/2}
Cgs07_2 n8 sub {cg_s07/2}
Cgs08_1 n8 sub {cg_s08/2}
Cgs08_2 lc_node sub {cg_s08/2}
Cgs09_1 lc_node sub {cg_s09/2}
Cgs09_2 n10 sub {cg_s09/2}
Cgs10_1 n10 sub {cg_s10/2}
Cgs10_2 n11 sub {cg_s10/2}
Cgs11_1 n11 sub {cg_s11/2}
Cgs11_2 n12 sub {cg_s11/2}
Cgs12_1 n12 sub {cg_s12/2}
Cgs12_2 n13 sub {cg_s12/2}
Cgs13_1 n13 sub {cg_s13/2}
Cgs13_2 n14 sub {cg_s13/2}
Cgs14_1 n14 sub {cg_s14/2}
Cgs14_2 n15 sub {cg_s14/2}
Cgs15_1 n15 sub {cg_s15/2}
Cgs15_2 n16 sub {cg_s15/2}
Cgs16_1 n16 sub {cg_s16/2}
Cgs16_2 n17 sub {cg_s16/2}
Cgs17_1 n17 sub {cg_s17/2}
Cgs17_2 lb sub {cg_s17/2}
Cglead_1 lc_node sub {cg_lead/2}
Cglead_2 lc sub {cg_lead/2}
.ends inductor3

.subckt inductor2 la lb sub w=4u s=2u d=40u nr_r=1 metal_scale=1
+ l_s00=2.3836e-11
+ r_s00=0.11
+ rs1_s00=0.114866
+ ls1_s00=1.12335e-12
+ rs2_s00=0.269256
+ ls2_s00=5.59803e-13
Rs00 la s00_0 {r_s00*metal_scale}
Ls00 s00_0 s00_1 {l_s00}
Rs00_skin1 s00_1 s00_2 {rs1_s00*metal_scale}
Ls00_skin1 s00_1 s00_2 {ls1_s00}
Rs00_skin2 s00_2 lb {rs2_s00*metal_scale}
Ls00_skin2 s00_2 lb {ls2_s00}
.ends inductor2
