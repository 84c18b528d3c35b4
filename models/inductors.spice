* Models of the strip-lines, written by budrf.extract --library; do not edit
* inductor3: the folded strip-line of the folded_line cell, in pieces of R, L and two skin sections,
* with the coupling of every parallel pair, the capacitance between neighbouring pieces and to ground.
* inductor2: the filter's midpoint branch, the midpoint line with the strap into Cs and Cs's return to its
* GND pin, in pieces of R, L and two skin sections in series, with their coupling.
* Set metal_scale here and never on a subcircuit line, where it would shadow a corner's global value.
* Every capacitor scales with the kit's cap_cpara, which each section of cornerCAP.lib sets (1, 0.9 or 1.1),
* as the kit's cparasitic does; a deck without that library sets .param cap_cpara=1 itself.
* Every capacitor has a conductance beside it for the oxide's loss tangent, tan_delta, at the
* frequency of the analysis (ngspice's hertz; 1 pS at DC).
.param metal_scale=1
.param tan_delta=0.01
.subckt inductor3 la lc lb sub w=2u s=2u d=664u nr_r=1
+ l_p1=2.95361e-12
+ r_p1=0.03
+ rs1_p1=0.0112367
+ ls1_p1=1.37647e-13
+ rs2_p1=0.0580991
+ ls2_p1=1.44125e-13
+ rv_p1=0.0916667
+ l_s00=9.32614e-11
+ r_s00=0.183562
+ rs1_s00=0.228562
+ ls1_s00=3.46177e-12
+ rs2_s00=0.598121
+ ls2_s00=1.62615e-12
+ l_s01=8.95612e-11
+ r_s01=0.183562
+ rs1_s01=0.355432
+ ls1_s01=5.93052e-12
+ rs2_s01=0.919243
+ ls2_s01=2.55757e-12
+ l_s02=3.43718e-11
+ r_s02=0.286
+ rs1_s02=0.211267
+ ls1_s02=1.46456e-12
+ rs2_s02=0.586558
+ ls2_s02=1.16545e-12
+ l_s03=9.66489e-11
+ r_s03=0.3575
+ rs1_s03=0.503025
+ ls1_s03=6.27358e-12
+ rs2_s03=1.22063
+ ls2_s03=2.91789e-12
+ l_s04=9.37021e-11
+ r_s04=0.3575
+ rs1_s04=0.517497
+ ls1_s04=7.35266e-12
+ rs2_s04=1.33644
+ ls2_s04=3.48362e-12
+ l_s05=2.36483e-11
+ r_s05=0.2145
+ rs1_s05=0.152157
+ ls1_s05=1.05269e-12
+ rs2_s05=0.435345
+ ls2_s05=8.71348e-13
+ l_s06=4.57095e-11
+ r_s06=0.352
+ rs1_s06=0.307137
+ ls1_s06=1.65137e-12
+ rs2_s06=0.695079
+ ls2_s06=1.04081e-12
+ l_s07=4.53267e-11
+ r_s07=0.352
+ rs1_s07=0.404008
+ ls1_s07=1.8188e-12
+ rs2_s07=2.86723
+ ls2_s07=1.40101e-12
+ l_s08=7.78684e-12
+ r_s08=0.0935
+ rs1_s08=0.0739958
+ ls1_s08=4.09854e-13
+ rs2_s08=0.168033
+ ls2_s08=2.72112e-13
+ l_s09=7.78684e-12
+ r_s09=0.0935
+ rs1_s09=0.0739958
+ ls1_s09=4.09854e-13
+ rs2_s09=0.168033
+ ls2_s09=2.72112e-13
+ l_s10=4.53267e-11
+ r_s10=0.352
+ rs1_s10=0.404008
+ ls1_s10=1.8188e-12
+ rs2_s10=2.86715
+ ls2_s10=1.401e-12
+ l_s11=4.57095e-11
+ r_s11=0.352
+ rs1_s11=0.307137
+ ls1_s11=1.65137e-12
+ rs2_s11=0.695079
+ ls2_s11=1.04081e-12
+ l_s12=2.36483e-11
+ r_s12=0.2145
+ rs1_s12=0.152157
+ ls1_s12=1.05269e-12
+ rs2_s12=0.435345
+ ls2_s12=8.71348e-13
+ l_s13=9.37021e-11
+ r_s13=0.3575
+ rs1_s13=0.517497
+ ls1_s13=7.35266e-12
+ rs2_s13=1.33644
+ ls2_s13=3.48362e-12
+ l_s14=9.66489e-11
+ r_s14=0.3575
+ rs1_s14=0.503025
+ ls1_s14=6.27358e-12
+ rs2_s14=1.22063
+ ls2_s14=2.91789e-12
+ l_s15=3.43718e-11
+ r_s15=0.286
+ rs1_s15=0.211267
+ ls1_s15=1.46456e-12
+ rs2_s15=0.586558
+ ls2_s15=1.16545e-12
+ l_s16=8.95612e-11
+ r_s16=0.183562
+ rs1_s16=0.355432
+ ls1_s16=5.93052e-12
+ rs2_s16=0.919243
+ ls2_s16=2.55757e-12
+ l_s17=9.32614e-11
+ r_s17=0.183562
+ rs1_s17=0.228562
+ ls1_s17=3.46177e-12
+ rs2_s17=0.598121
+ ls2_s17=1.62615e-12
+ l_p2=2.95361e-12
+ r_p2=0.03
+ rs1_p2=0.0112367
+ ls1_p2=1.37647e-13
+ rs2_p2=0.0580991
+ ls2_p2=1.44125e-13
+ rv_p2=0.0916667
+ l_lead=6.88699e-13
+ r_lead=0.011
+ rs1_lead=0.00946619
+ ls1_lead=8.76784e-14
+ rs2_lead=0.0225669
+ ls2_lead=4.57665e-14
+ l_mid=3.06008e-12
+ r_mid=0.0275
+ rs1_mid=0.0265033
+ ls1_mid=2.53029e-13
+ rs2_mid=0.0621435
+ ls2_mid=1.27459e-13
+ k_lead_mid=0.469664
+ k_p1_lead=0.019188
+ k_p1_mid=0.0217437
+ k_p1_p2=0.0118252
+ k_p1_s00=0.187834
+ k_p1_s01=0.0414853
+ k_p1_s03=-0.0371038
+ k_p1_s04=-0.0900282
+ k_p1_s06=0.139565
+ k_p1_s07=0.0523175
+ k_p1_s10=0.0313153
+ k_p1_s11=0.0230148
+ k_p1_s13=-0.0398504
+ k_p1_s14=-0.154728
+ k_p1_s16=0.0896479
+ k_p1_s17=0.0381885
+ k_p2_lead=0.01999
+ k_p2_mid=0.0249299
+ k_s00_lead=0.103987
+ k_s00_mid=0.11287
+ k_s00_p2=0.0381885
+ k_s00_s01=0.19923
+ k_s00_s03=-0.141901
+ k_s00_s04=-0.27588
+ k_s00_s06=0.43097
+ k_s00_s07=0.41353
+ k_s00_s10=0.131868
+ k_s00_s11=0.0812942
+ k_s00_s13=-0.188445
+ k_s00_s14=-0.720439
+ k_s00_s16=0.261158
+ k_s00_s17=0.14184
+ k_s01_lead=0.118073
+ k_s01_mid=0.150333
+ k_s01_p2=0.0896479
+ k_s01_s03=-0.277517
+ k_s01_s04=-0.154661
+ k_s01_s06=0.0892842
+ k_s01_s07=0.180622
+ k_s01_s10=0.213316
+ k_s01_s11=0.214354
+ k_s01_s13=-0.746165
+ k_s01_s14=-0.186285
+ k_s01_s16=0.153615
+ k_s01_s17=0.261158
+ k_s02_s05=-0.0272796
+ k_s02_s08=0.0406258
+ k_s02_s09=0.0404767
+ k_s02_s12=-0.666127
+ k_s02_s15=0.0296903
+ k_s03_lead=-0.12335
+ k_s03_mid=-0.161062
+ k_s03_p2=-0.154728
+ k_s03_s04=0.187461
+ k_s03_s06=-0.0794854
+ k_s03_s07=-0.13432
+ k_s03_s10=-0.569543
+ k_s03_s11=-0.588671
+ k_s03_s13=0.296745
+ k_s03_s14=0.142031
+ k_s03_s16=-0.186285
+ k_s03_s17=-0.720439
+ k_s04_lead=-0.121493
+ k_s04_mid=-0.128858
+ k_s04_p2=-0.0398504
+ k_s04_s06=-0.229482
+ k_s04_s07=-0.232385
+ k_s04_s10=-0.190353
+ k_s04_s11=-0.0864673
+ k_s04_s13=0.156157
+ k_s04_s14=0.296745
+ k_s04_s16=-0.746165
+ k_s04_s17=-0.188445
+ k_s05_s08=-0.037862
+ k_s05_s09=-0.0379565
+ k_s05_s12=0.025071
+ k_s05_s15=-0.666127
+ k_s06_lead=0.0469781
+ k_s06_mid=0.0519511
+ k_s06_p2=0.0230148
+ k_s06_s07=0.192054
+ k_s06_s10=0.0705075
+ k_s06_s11=0.0467745
+ k_s06_s13=-0.0864673
+ k_s06_s14=-0.588671
+ k_s06_s16=0.214354
+ k_s06_s17=0.0812942
+ k_s07_lead=0.13638
+ k_s07_mid=0.137733
+ k_s07_p2=0.0313153
+ k_s07_s10=0.135048
+ k_s07_s11=0.0705075
+ k_s07_s13=-0.190353
+ k_s07_s14=-0.569543
+ k_s07_s16=0.213316
+ k_s07_s17=0.131868
+ k_s08_s09=0.28635
+ k_s08_s12=-0.0379565
+ k_s08_s15=0.0404767
+ k_s09_s12=-0.037862
+ k_s09_s15=0.0406258
+ k_s10_lead=0.155048
+ k_s10_mid=0.206044
+ k_s10_p2=0.0523175
+ k_s10_s11=0.192054
+ k_s10_s13=-0.232385
+ k_s10_s14=-0.13432
+ k_s10_s16=0.180622
+ k_s10_s17=0.41353
+ k_s11_lead=0.0501281
+ k_s11_mid=0.0645747
+ k_s11_p2=0.139565
+ k_s11_s13=-0.229482
+ k_s11_s14=-0.0794854
+ k_s11_s16=0.0892842
+ k_s11_s17=0.43097
+ k_s12_s15=-0.0272796
+ k_s13_lead=-0.13271
+ k_s13_mid=-0.171394
+ k_s13_p2=-0.0900282
+ k_s13_s14=0.187461
+ k_s13_s16=-0.154661
+ k_s13_s17=-0.27588
+ k_s14_lead=-0.112239
+ k_s14_mid=-0.118914
+ k_s14_p2=-0.0371038
+ k_s14_s16=-0.277517
+ k_s14_s17=-0.141901
+ k_s16_lead=0.110115
+ k_s16_mid=0.119682
+ k_s16_p2=0.0414853
+ k_s16_s17=0.19923
+ k_s17_lead=0.111833
+ k_s17_mid=0.143093
+ k_s17_p2=0.187834
+ c_p1_s14=0
+ c_s00_s13=4.50449e-17
+ c_s00_s14=1.18018e-14
+ c_s01_s13=1.20183e-14
+ c_s01_s14=0
+ c_s02_s11=1.1588e-16
+ c_s02_s12=3.17346e-15
+ c_s02_s13=2.3276e-16
+ c_s03_s09=0
+ c_s03_s10=5.44301e-15
+ c_s03_s11=5.70638e-15
+ c_s03_s12=0
+ c_s03_s16=0
+ c_s03_s17=1.18018e-14
+ c_s03_p2=0
+ c_s04_s09=0
+ c_s04_s10=2.63356e-16
+ c_s04_s15=2.3276e-16
+ c_s04_s16=1.20183e-14
+ c_s04_s17=4.5036e-17
+ c_s05_s14=0
+ c_s05_s15=3.17346e-15
+ c_s06_s14=5.70638e-15
+ c_s06_s15=1.1588e-16
+ c_s07_s13=2.63356e-16
+ c_s07_s14=5.44301e-15
+ c_s08_s13=0
+ c_s08_s14=0
+ c_s08_mid=2.28465e-16
+ c_s09_mid=2.28465e-16
+ cg_p1=1.33244e-15
+ cg_s00=9.94888e-15
+ cg_s01=9.00907e-15
+ cg_s02=2.05747e-15
+ cg_s03=2.87094e-15
+ cg_s04=6.39319e-15
+ cg_s05=1.52115e-15
+ cg_s06=2.70061e-15
+ cg_s07=2.76167e-15
+ cg_s08=8.26397e-16
+ cg_s09=8.26397e-16
+ cg_s10=2.76184e-15
+ cg_s11=2.70046e-15
+ cg_s12=1.52895e-15
+ cg_s13=6.39341e-15
+ cg_s14=2.869e-15
+ cg_s15=2.03768e-15
+ cg_s16=8.89904e-15
+ cg_s17=9.82468e-15
+ cg_p2=1.3656e-15
+ cg_lead=8.26397e-16
+ cg_mid=9.1579e-16
Rvp1 la p1_v {rv_p1}
Rp1 p1_v p1_0 {r_p1*metal_scale}
Lp1 p1_0 p1_1 {l_p1}
Rp1_skin1 p1_1 p1_2 {rs1_p1*metal_scale}
Lp1_skin1 p1_1 p1_2 {ls1_p1}
Rp1_skin2 p1_2 la_strip {rs2_p1*metal_scale}
Lp1_skin2 p1_2 la_strip {ls2_p1}
Rs00 la_strip s00_0 {r_s00*metal_scale}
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
Rs17_skin2 s17_2 lb_strip {rs2_s17*metal_scale}
Ls17_skin2 s17_2 lb_strip {ls2_s17}
Rvp2 lb_strip p2_v {rv_p2}
Rp2 p2_v p2_0 {r_p2*metal_scale}
Lp2 p2_0 p2_1 {l_p2}
Rp2_skin1 p2_1 p2_2 {rs1_p2*metal_scale}
Lp2_skin1 p2_1 p2_2 {ls1_p2}
Rp2_skin2 p2_2 lb {rs2_p2*metal_scale}
Lp2_skin2 p2_2 lb {ls2_p2}
Rlead lc_node lead_0 {r_lead*metal_scale}
Llead lead_0 lead_1 {l_lead}
Rlead_skin1 lead_1 lead_2 {rs1_lead*metal_scale}
Llead_skin1 lead_1 lead_2 {ls1_lead}
Rlead_skin2 lead_2 lc_stub {rs2_lead*metal_scale}
Llead_skin2 lead_2 lc_stub {ls2_lead}
Rmid lc_stub mid_0 {r_mid*metal_scale}
Lmid mid_0 mid_1 {l_mid}
Rmid_skin1 mid_1 mid_2 {rs1_mid*metal_scale}
Lmid_skin1 mid_1 mid_2 {ls1_mid}
Rmid_skin2 mid_2 lc {rs2_mid*metal_scale}
Lmid_skin2 mid_2 lc {ls2_mid}
Klead_mid Llead Lmid {k_lead_mid}
Kp1_lead Lp1 Llead {k_p1_lead}
Kp1_mid Lp1 Lmid {k_p1_mid}
Kp1_p2 Lp1 Lp2 {k_p1_p2}
Kp1_s00 Lp1 Ls00 {k_p1_s00}
Kp1_s01 Lp1 Ls01 {k_p1_s01}
Kp1_s03 Lp1 Ls03 {k_p1_s03}
Kp1_s04 Lp1 Ls04 {k_p1_s04}
Kp1_s06 Lp1 Ls06 {k_p1_s06}
Kp1_s07 Lp1 Ls07 {k_p1_s07}
Kp1_s10 Lp1 Ls10 {k_p1_s10}
Kp1_s11 Lp1 Ls11 {k_p1_s11}
Kp1_s13 Lp1 Ls13 {k_p1_s13}
Kp1_s14 Lp1 Ls14 {k_p1_s14}
Kp1_s16 Lp1 Ls16 {k_p1_s16}
Kp1_s17 Lp1 Ls17 {k_p1_s17}
Kp2_lead Lp2 Llead {k_p2_lead}
Kp2_mid Lp2 Lmid {k_p2_mid}
Ks00_lead Ls00 Llead {k_s00_lead}
Ks00_mid Ls00 Lmid {k_s00_mid}
Ks00_p2 Ls00 Lp2 {k_s00_p2}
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
Ks01_mid Ls01 Lmid {k_s01_mid}
Ks01_p2 Ls01 Lp2 {k_s01_p2}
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
Ks03_mid Ls03 Lmid {k_s03_mid}
Ks03_p2 Ls03 Lp2 {k_s03_p2}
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
Ks04_mid Ls04 Lmid {k_s04_mid}
Ks04_p2 Ls04 Lp2 {k_s04_p2}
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
Ks06_mid Ls06 Lmid {k_s06_mid}
Ks06_p2 Ls06 Lp2 {k_s06_p2}
Ks06_s07 Ls06 Ls07 {k_s06_s07}
Ks06_s10 Ls06 Ls10 {k_s06_s10}
Ks06_s11 Ls06 Ls11 {k_s06_s11}
Ks06_s13 Ls06 Ls13 {k_s06_s13}
Ks06_s14 Ls06 Ls14 {k_s06_s14}
Ks06_s16 Ls06 Ls16 {k_s06_s16}
Ks06_s17 Ls06 Ls17 {k_s06_s17}
Ks07_lead Ls07 Llead {k_s07_lead}
Ks07_mid Ls07 Lmid {k_s07_mid}
Ks07_p2 Ls07 Lp2 {k_s07_p2}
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
Ks10_mid Ls10 Lmid {k_s10_mid}
Ks10_p2 Ls10 Lp2 {k_s10_p2}
Ks10_s11 Ls10 Ls11 {k_s10_s11}
Ks10_s13 Ls10 Ls13 {k_s10_s13}
Ks10_s14 Ls10 Ls14 {k_s10_s14}
Ks10_s16 Ls10 Ls16 {k_s10_s16}
Ks10_s17 Ls10 Ls17 {k_s10_s17}
Ks11_lead Ls11 Llead {k_s11_lead}
Ks11_mid Ls11 Lmid {k_s11_mid}
Ks11_p2 Ls11 Lp2 {k_s11_p2}
Ks11_s13 Ls11 Ls13 {k_s11_s13}
Ks11_s14 Ls11 Ls14 {k_s11_s14}
Ks11_s16 Ls11 Ls16 {k_s11_s16}
Ks11_s17 Ls11 Ls17 {k_s11_s17}
Ks12_s15 Ls12 Ls15 {k_s12_s15}
Ks13_lead Ls13 Llead {k_s13_lead}
Ks13_mid Ls13 Lmid {k_s13_mid}
Ks13_p2 Ls13 Lp2 {k_s13_p2}
Ks13_s14 Ls13 Ls14 {k_s13_s14}
Ks13_s16 Ls13 Ls16 {k_s13_s16}
Ks13_s17 Ls13 Ls17 {k_s13_s17}
Ks14_lead Ls14 Llead {k_s14_lead}
Ks14_mid Ls14 Lmid {k_s14_mid}
Ks14_p2 Ls14 Lp2 {k_s14_p2}
Ks14_s16 Ls14 Ls16 {k_s14_s16}
Ks14_s17 Ls14 Ls17 {k_s14_s17}
Ks16_lead Ls16 Llead {k_s16_lead}
Ks16_mid Ls16 Lmid {k_s16_mid}
Ks16_p2 Ls16 Lp2 {k_s16_p2}
Ks16_s17 Ls16 Ls17 {k_s16_s17}
Ks17_lead Ls17 Llead {k_s17_lead}
Ks17_mid Ls17 Lmid {k_s17_mid}
Ks17_p2 Ls17 Lp2 {k_s17_p2}
Cp1_s14_1 la n15 {c_p1_s14/2*cap_cpara}
Rp1_s14_1_loss la n15 r={1/(2*pi*tan_delta*c_p1_s14/2*cap_cpara*hertz+1e-12)}
Cp1_s14_2 la_strip n15 {c_p1_s14/2*cap_cpara}
Rp1_s14_2_loss la_strip n15 r={1/(2*pi*tan_delta*c_p1_s14/2*cap_cpara*hertz+1e-12)}
Cs00_s13_1 la_strip n14 {c_s00_s13/2*cap_cpara}
Rs00_s13_1_loss la_strip n14 r={1/(2*pi*tan_delta*c_s00_s13/2*cap_cpara*hertz+1e-12)}
Cs00_s13_2 n1 n14 {c_s00_s13/2*cap_cpara}
Rs00_s13_2_loss n1 n14 r={1/(2*pi*tan_delta*c_s00_s13/2*cap_cpara*hertz+1e-12)}
Cs00_s14_1 la_strip n15 {c_s00_s14/2*cap_cpara}
Rs00_s14_1_loss la_strip n15 r={1/(2*pi*tan_delta*c_s00_s14/2*cap_cpara*hertz+1e-12)}
Cs00_s14_2 n1 n14 {c_s00_s14/2*cap_cpara}
Rs00_s14_2_loss n1 n14 r={1/(2*pi*tan_delta*c_s00_s14/2*cap_cpara*hertz+1e-12)}
Cs01_s13_1 n1 n14 {c_s01_s13/2*cap_cpara}
Rs01_s13_1_loss n1 n14 r={1/(2*pi*tan_delta*c_s01_s13/2*cap_cpara*hertz+1e-12)}
Cs01_s13_2 n2 n13 {c_s01_s13/2*cap_cpara}
Rs01_s13_2_loss n2 n13 r={1/(2*pi*tan_delta*c_s01_s13/2*cap_cpara*hertz+1e-12)}
Cs01_s14_1 n1 n14 {c_s01_s14/2*cap_cpara}
Rs01_s14_1_loss n1 n14 r={1/(2*pi*tan_delta*c_s01_s14/2*cap_cpara*hertz+1e-12)}
Cs01_s14_2 n2 n14 {c_s01_s14/2*cap_cpara}
Rs01_s14_2_loss n2 n14 r={1/(2*pi*tan_delta*c_s01_s14/2*cap_cpara*hertz+1e-12)}
Cs02_s11_1 n2 n12 {c_s02_s11/2*cap_cpara}
Rs02_s11_1_loss n2 n12 r={1/(2*pi*tan_delta*c_s02_s11/2*cap_cpara*hertz+1e-12)}
Cs02_s11_2 n3 n12 {c_s02_s11/2*cap_cpara}
Rs02_s11_2_loss n3 n12 r={1/(2*pi*tan_delta*c_s02_s11/2*cap_cpara*hertz+1e-12)}
Cs02_s12_1 n2 n13 {c_s02_s12/2*cap_cpara}
Rs02_s12_1_loss n2 n13 r={1/(2*pi*tan_delta*c_s02_s12/2*cap_cpara*hertz+1e-12)}
Cs02_s12_2 n3 n12 {c_s02_s12/2*cap_cpara}
Rs02_s12_2_loss n3 n12 r={1/(2*pi*tan_delta*c_s02_s12/2*cap_cpara*hertz+1e-12)}
Cs02_s13_1 n2 n13 {c_s02_s13/2*cap_cpara}
Rs02_s13_1_loss n2 n13 r={1/(2*pi*tan_delta*c_s02_s13/2*cap_cpara*hertz+1e-12)}
Cs02_s13_2 n3 n13 {c_s02_s13/2*cap_cpara}
Rs02_s13_2_loss n3 n13 r={1/(2*pi*tan_delta*c_s02_s13/2*cap_cpara*hertz+1e-12)}
Cs03_s09_1 n3 n10 {c_s03_s09/2*cap_cpara}
Rs03_s09_1_loss n3 n10 r={1/(2*pi*tan_delta*c_s03_s09/2*cap_cpara*hertz+1e-12)}
Cs03_s09_2 n4 n10 {c_s03_s09/2*cap_cpara}
Rs03_s09_2_loss n4 n10 r={1/(2*pi*tan_delta*c_s03_s09/2*cap_cpara*hertz+1e-12)}
Cs03_s10_1 n3 n11 {c_s03_s10/2*cap_cpara}
Rs03_s10_1_loss n3 n11 r={1/(2*pi*tan_delta*c_s03_s10/2*cap_cpara*hertz+1e-12)}
Cs03_s10_2 n4 n10 {c_s03_s10/2*cap_cpara}
Rs03_s10_2_loss n4 n10 r={1/(2*pi*tan_delta*c_s03_s10/2*cap_cpara*hertz+1e-12)}
Cs03_s11_1 n3 n12 {c_s03_s11/2*cap_cpara}
Rs03_s11_1_loss n3 n12 r={1/(2*pi*tan_delta*c_s03_s11/2*cap_cpara*hertz+1e-12)}
Cs03_s11_2 n4 n11 {c_s03_s11/2*cap_cpara}
Rs03_s11_2_loss n4 n11 r={1/(2*pi*tan_delta*c_s03_s11/2*cap_cpara*hertz+1e-12)}
Cs03_s12_1 n3 n12 {c_s03_s12/2*cap_cpara}
Rs03_s12_1_loss n3 n12 r={1/(2*pi*tan_delta*c_s03_s12/2*cap_cpara*hertz+1e-12)}
Cs03_s12_2 n4 n12 {c_s03_s12/2*cap_cpara}
Rs03_s12_2_loss n4 n12 r={1/(2*pi*tan_delta*c_s03_s12/2*cap_cpara*hertz+1e-12)}
Cs03_s16_1 n3 n17 {c_s03_s16/2*cap_cpara}
Rs03_s16_1_loss n3 n17 r={1/(2*pi*tan_delta*c_s03_s16/2*cap_cpara*hertz+1e-12)}
Cs03_s16_2 n4 n17 {c_s03_s16/2*cap_cpara}
Rs03_s16_2_loss n4 n17 r={1/(2*pi*tan_delta*c_s03_s16/2*cap_cpara*hertz+1e-12)}
Cs03_s17_1 n3 lb_strip {c_s03_s17/2*cap_cpara}
Rs03_s17_1_loss n3 lb_strip r={1/(2*pi*tan_delta*c_s03_s17/2*cap_cpara*hertz+1e-12)}
Cs03_s17_2 n4 n17 {c_s03_s17/2*cap_cpara}
Rs03_s17_2_loss n4 n17 r={1/(2*pi*tan_delta*c_s03_s17/2*cap_cpara*hertz+1e-12)}
Cs03_p2_1 n3 lb_strip {c_s03_p2/2*cap_cpara}
Rs03_p2_1_loss n3 lb_strip r={1/(2*pi*tan_delta*c_s03_p2/2*cap_cpara*hertz+1e-12)}
Cs03_p2_2 n4 lb_strip {c_s03_p2/2*cap_cpara}
Rs03_p2_2_loss n4 lb_strip r={1/(2*pi*tan_delta*c_s03_p2/2*cap_cpara*hertz+1e-12)}
Cs04_s09_1 n4 n10 {c_s04_s09/2*cap_cpara}
Rs04_s09_1_loss n4 n10 r={1/(2*pi*tan_delta*c_s04_s09/2*cap_cpara*hertz+1e-12)}
Cs04_s09_2 n5 n10 {c_s04_s09/2*cap_cpara}
Rs04_s09_2_loss n5 n10 r={1/(2*pi*tan_delta*c_s04_s09/2*cap_cpara*hertz+1e-12)}
Cs04_s10_1 n4 n10 {c_s04_s10/2*cap_cpara}
Rs04_s10_1_loss n4 n10 r={1/(2*pi*tan_delta*c_s04_s10/2*cap_cpara*hertz+1e-12)}
Cs04_s10_2 n5 n10 {c_s04_s10/2*cap_cpara}
Rs04_s10_2_loss n5 n10 r={1/(2*pi*tan_delta*c_s04_s10/2*cap_cpara*hertz+1e-12)}
Cs04_s15_1 n4 n16 {c_s04_s15/2*cap_cpara}
Rs04_s15_1_loss n4 n16 r={1/(2*pi*tan_delta*c_s04_s15/2*cap_cpara*hertz+1e-12)}
Cs04_s15_2 n5 n16 {c_s04_s15/2*cap_cpara}
Rs04_s15_2_loss n5 n16 r={1/(2*pi*tan_delta*c_s04_s15/2*cap_cpara*hertz+1e-12)}
Cs04_s16_1 n4 n17 {c_s04_s16/2*cap_cpara}
Rs04_s16_1_loss n4 n17 r={1/(2*pi*tan_delta*c_s04_s16/2*cap_cpara*hertz+1e-12)}
Cs04_s16_2 n5 n16 {c_s04_s16/2*cap_cpara}
Rs04_s16_2_loss n5 n16 r={1/(2*pi*tan_delta*c_s04_s16/2*cap_cpara*hertz+1e-12)}
Cs04_s17_1 n4 n17 {c_s04_s17/2*cap_cpara}
Rs04_s17_1_loss n4 n17 r={1/(2*pi*tan_delta*c_s04_s17/2*cap_cpara*hertz+1e-12)}
Cs04_s17_2 n5 n17 {c_s04_s17/2*cap_cpara}
Rs04_s17_2_loss n5 n17 r={1/(2*pi*tan_delta*c_s04_s17/2*cap_cpara*hertz+1e-12)}
Cs05_s14_1 n5 n15 {c_s05_s14/2*cap_cpara}
Rs05_s14_1_loss n5 n15 r={1/(2*pi*tan_delta*c_s05_s14/2*cap_cpara*hertz+1e-12)}
Cs05_s14_2 n6 n15 {c_s05_s14/2*cap_cpara}
Rs05_s14_2_loss n6 n15 r={1/(2*pi*tan_delta*c_s05_s14/2*cap_cpara*hertz+1e-12)}
Cs05_s15_1 n5 n16 {c_s05_s15/2*cap_cpara}
Rs05_s15_1_loss n5 n16 r={1/(2*pi*tan_delta*c_s05_s15/2*cap_cpara*hertz+1e-12)}
Cs05_s15_2 n6 n15 {c_s05_s15/2*cap_cpara}
Rs05_s15_2_loss n6 n15 r={1/(2*pi*tan_delta*c_s05_s15/2*cap_cpara*hertz+1e-12)}
Cs06_s14_1 n6 n15 {c_s06_s14/2*cap_cpara}
Rs06_s14_1_loss n6 n15 r={1/(2*pi*tan_delta*c_s06_s14/2*cap_cpara*hertz+1e-12)}
Cs06_s14_2 n7 n14 {c_s06_s14/2*cap_cpara}
Rs06_s14_2_loss n7 n14 r={1/(2*pi*tan_delta*c_s06_s14/2*cap_cpara*hertz+1e-12)}
Cs06_s15_1 n6 n15 {c_s06_s15/2*cap_cpara}
Rs06_s15_1_loss n6 n15 r={1/(2*pi*tan_delta*c_s06_s15/2*cap_cpara*hertz+1e-12)}
Cs06_s15_2 n7 n15 {c_s06_s15/2*cap_cpara}
Rs06_s15_2_loss n7 n15 r={1/(2*pi*tan_delta*c_s06_s15/2*cap_cpara*hertz+1e-12)}
Cs07_s13_1 n7 n14 {c_s07_s13/2*cap_cpara}
Rs07_s13_1_loss n7 n14 r={1/(2*pi*tan_delta*c_s07_s13/2*cap_cpara*hertz+1e-12)}
Cs07_s13_2 n8 n14 {c_s07_s13/2*cap_cpara}
Rs07_s13_2_loss n8 n14 r={1/(2*pi*tan_delta*c_s07_s13/2*cap_cpara*hertz+1e-12)}
Cs07_s14_1 n7 n14 {c_s07_s14/2*cap_cpara}
Rs07_s14_1_loss n7 n14 r={1/(2*pi*tan_delta*c_s07_s14/2*cap_cpara*hertz+1e-12)}
Cs07_s14_2 n8 n14 {c_s07_s14/2*cap_cpara}
Rs07_s14_2_loss n8 n14 r={1/(2*pi*tan_delta*c_s07_s14/2*cap_cpara*hertz+1e-12)}
Cs08_s13_1 n8 n14 {c_s08_s13/2*cap_cpara}
Rs08_s13_1_loss n8 n14 r={1/(2*pi*tan_delta*c_s08_s13/2*cap_cpara*hertz+1e-12)}
Cs08_s13_2 lc_node n14 {c_s08_s13/2*cap_cpara}
Rs08_s13_2_loss lc_node n14 r={1/(2*pi*tan_delta*c_s08_s13/2*cap_cpara*hertz+1e-12)}
Cs08_s14_1 n8 n14 {c_s08_s14/2*cap_cpara}
Rs08_s14_1_loss n8 n14 r={1/(2*pi*tan_delta*c_s08_s14/2*cap_cpara*hertz+1e-12)}
Cs08_s14_2 lc_node n14 {c_s08_s14/2*cap_cpara}
Rs08_s14_2_loss lc_node n14 r={1/(2*pi*tan_delta*c_s08_s14/2*cap_cpara*hertz+1e-12)}
Cs08_mid_1 n8 lc_stub {c_s08_mid/2*cap_cpara}
Rs08_mid_1_loss n8 lc_stub r={1/(2*pi*tan_delta*c_s08_mid/2*cap_cpara*hertz+1e-12)}
Cs08_mid_2 lc_node lc_stub {c_s08_mid/2*cap_cpara}
Rs08_mid_2_loss lc_node lc_stub r={1/(2*pi*tan_delta*c_s08_mid/2*cap_cpara*hertz+1e-12)}
Cs09_mid_1 lc_node lc_stub {c_s09_mid/2*cap_cpara}
Rs09_mid_1_loss lc_node lc_stub r={1/(2*pi*tan_delta*c_s09_mid/2*cap_cpara*hertz+1e-12)}
Cs09_mid_2 n10 lc_stub {c_s09_mid/2*cap_cpara}
Rs09_mid_2_loss n10 lc_stub r={1/(2*pi*tan_delta*c_s09_mid/2*cap_cpara*hertz+1e-12)}
Cgp1_1 la sub {cg_p1/2*cap_cpara}
Rgp1_1_loss la sub r={1/(2*pi*tan_delta*cg_p1/2*cap_cpara*hertz+1e-12)}
Cgp1_2 la_strip sub {cg_p1/2*cap_cpara}
Rgp1_2_loss la_strip sub r={1/(2*pi*tan_delta*cg_p1/2*cap_cpara*hertz+1e-12)}
Cgs00_1 la_strip sub {cg_s00/2*cap_cpara}
Rgs00_1_loss la_strip sub r={1/(2*pi*tan_delta*cg_s00/2*cap_cpara*hertz+1e-12)}
Cgs00_2 n1 sub {cg_s00/2*cap_cpara}
Rgs00_2_loss n1 sub r={1/(2*pi*tan_delta*cg_s00/2*cap_cpara*hertz+1e-12)}
Cgs01_1 n1 sub {cg_s01/2*cap_cpara}
Rgs01_1_loss n1 sub r={1/(2*pi*tan_delta*cg_s01/2*cap_cpara*hertz+1e-12)}
Cgs01_2 n2 sub {cg_s01/2*cap_cpara}
Rgs01_2_loss n2 sub r={1/(2*pi*tan_delta*cg_s01/2*cap_cpara*hertz+1e-12)}
Cgs02_1 n2 sub {cg_s02/2*cap_cpara}
Rgs02_1_loss n2 sub r={1/(2*pi*tan_delta*cg_s02/2*cap_cpara*hertz+1e-12)}
Cgs02_2 n3 sub {cg_s02/2*cap_cpara}
Rgs02_2_loss n3 sub r={1/(2*pi*tan_delta*cg_s02/2*cap_cpara*hertz+1e-12)}
Cgs03_1 n3 sub {cg_s03/2*cap_cpara}
Rgs03_1_loss n3 sub r={1/(2*pi*tan_delta*cg_s03/2*cap_cpara*hertz+1e-12)}
Cgs03_2 n4 sub {cg_s03/2*cap_cpara}
Rgs03_2_loss n4 sub r={1/(2*pi*tan_delta*cg_s03/2*cap_cpara*hertz+1e-12)}
Cgs04_1 n4 sub {cg_s04/2*cap_cpara}
Rgs04_1_loss n4 sub r={1/(2*pi*tan_delta*cg_s04/2*cap_cpara*hertz+1e-12)}
Cgs04_2 n5 sub {cg_s04/2*cap_cpara}
Rgs04_2_loss n5 sub r={1/(2*pi*tan_delta*cg_s04/2*cap_cpara*hertz+1e-12)}
Cgs05_1 n5 sub {cg_s05/2*cap_cpara}
Rgs05_1_loss n5 sub r={1/(2*pi*tan_delta*cg_s05/2*cap_cpara*hertz+1e-12)}
Cgs05_2 n6 sub {cg_s05/2*cap_cpara}
Rgs05_2_loss n6 sub r={1/(2*pi*tan_delta*cg_s05/2*cap_cpara*hertz+1e-12)}
Cgs06_1 n6 sub {cg_s06/2*cap_cpara}
Rgs06_1_loss n6 sub r={1/(2*pi*tan_delta*cg_s06/2*cap_cpara*hertz+1e-12)}
Cgs06_2 n7 sub {cg_s06/2*cap_cpara}
Rgs06_2_loss n7 sub r={1/(2*pi*tan_delta*cg_s06/2*cap_cpara*hertz+1e-12)}
Cgs07_1 n7 sub {cg_s07/2*cap_cpara}
Rgs07_1_loss n7 sub r={1/(2*pi*tan_delta*cg_s07/2*cap_cpara*hertz+1e-12)}
Cgs07_2 n8 sub {cg_s07/2*cap_cpara}
Rgs07_2_loss n8 sub r={1/(2*pi*tan_delta*cg_s07/2*cap_cpara*hertz+1e-12)}
Cgs08_1 n8 sub {cg_s08/2*cap_cpara}
Rgs08_1_loss n8 sub r={1/(2*pi*tan_delta*cg_s08/2*cap_cpara*hertz+1e-12)}
Cgs08_2 lc_node sub {cg_s08/2*cap_cpara}
Rgs08_2_loss lc_node sub r={1/(2*pi*tan_delta*cg_s08/2*cap_cpara*hertz+1e-12)}
Cgs09_1 lc_node sub {cg_s09/2*cap_cpara}
Rgs09_1_loss lc_node sub r={1/(2*pi*tan_delta*cg_s09/2*cap_cpara*hertz+1e-12)}
Cgs09_2 n10 sub {cg_s09/2*cap_cpara}
Rgs09_2_loss n10 sub r={1/(2*pi*tan_delta*cg_s09/2*cap_cpara*hertz+1e-12)}
Cgs10_1 n10 sub {cg_s10/2*cap_cpara}
Rgs10_1_loss n10 sub r={1/(2*pi*tan_delta*cg_s10/2*cap_cpara*hertz+1e-12)}
Cgs10_2 n11 sub {cg_s10/2*cap_cpara}
Rgs10_2_loss n11 sub r={1/(2*pi*tan_delta*cg_s10/2*cap_cpara*hertz+1e-12)}
Cgs11_1 n11 sub {cg_s11/2*cap_cpara}
Rgs11_1_loss n11 sub r={1/(2*pi*tan_delta*cg_s11/2*cap_cpara*hertz+1e-12)}
Cgs11_2 n12 sub {cg_s11/2*cap_cpara}
Rgs11_2_loss n12 sub r={1/(2*pi*tan_delta*cg_s11/2*cap_cpara*hertz+1e-12)}
Cgs12_1 n12 sub {cg_s12/2*cap_cpara}
Rgs12_1_loss n12 sub r={1/(2*pi*tan_delta*cg_s12/2*cap_cpara*hertz+1e-12)}
Cgs12_2 n13 sub {cg_s12/2*cap_cpara}
Rgs12_2_loss n13 sub r={1/(2*pi*tan_delta*cg_s12/2*cap_cpara*hertz+1e-12)}
Cgs13_1 n13 sub {cg_s13/2*cap_cpara}
Rgs13_1_loss n13 sub r={1/(2*pi*tan_delta*cg_s13/2*cap_cpara*hertz+1e-12)}
Cgs13_2 n14 sub {cg_s13/2*cap_cpara}
Rgs13_2_loss n14 sub r={1/(2*pi*tan_delta*cg_s13/2*cap_cpara*hertz+1e-12)}
Cgs14_1 n14 sub {cg_s14/2*cap_cpara}
Rgs14_1_loss n14 sub r={1/(2*pi*tan_delta*cg_s14/2*cap_cpara*hertz+1e-12)}
Cgs14_2 n15 sub {cg_s14/2*cap_cpara}
Rgs14_2_loss n15 sub r={1/(2*pi*tan_delta*cg_s14/2*cap_cpara*hertz+1e-12)}
Cgs15_1 n15 sub {cg_s15/2*cap_cpara}
Rgs15_1_loss n15 sub r={1/(2*pi*tan_delta*cg_s15/2*cap_cpara*hertz+1e-12)}
Cgs15_2 n16 sub {cg_s15/2*cap_cpara}
Rgs15_2_loss n16 sub r={1/(2*pi*tan_delta*cg_s15/2*cap_cpara*hertz+1e-12)}
Cgs16_1 n16 sub {cg_s16/2*cap_cpara}
Rgs16_1_loss n16 sub r={1/(2*pi*tan_delta*cg_s16/2*cap_cpara*hertz+1e-12)}
Cgs16_2 n17 sub {cg_s16/2*cap_cpara}
Rgs16_2_loss n17 sub r={1/(2*pi*tan_delta*cg_s16/2*cap_cpara*hertz+1e-12)}
Cgs17_1 n17 sub {cg_s17/2*cap_cpara}
Rgs17_1_loss n17 sub r={1/(2*pi*tan_delta*cg_s17/2*cap_cpara*hertz+1e-12)}
Cgs17_2 lb_strip sub {cg_s17/2*cap_cpara}
Rgs17_2_loss lb_strip sub r={1/(2*pi*tan_delta*cg_s17/2*cap_cpara*hertz+1e-12)}
Cgp2_1 lb_strip sub {cg_p2/2*cap_cpara}
Rgp2_1_loss lb_strip sub r={1/(2*pi*tan_delta*cg_p2/2*cap_cpara*hertz+1e-12)}
Cgp2_2 lb sub {cg_p2/2*cap_cpara}
Rgp2_2_loss lb sub r={1/(2*pi*tan_delta*cg_p2/2*cap_cpara*hertz+1e-12)}
Cglead_1 lc_node sub {cg_lead/2*cap_cpara}
Rglead_1_loss lc_node sub r={1/(2*pi*tan_delta*cg_lead/2*cap_cpara*hertz+1e-12)}
Cglead_2 lc_stub sub {cg_lead/2*cap_cpara}
Rglead_2_loss lc_stub sub r={1/(2*pi*tan_delta*cg_lead/2*cap_cpara*hertz+1e-12)}
Cgmid_1 lc_stub sub {cg_mid/2*cap_cpara}
Rgmid_1_loss lc_stub sub r={1/(2*pi*tan_delta*cg_mid/2*cap_cpara*hertz+1e-12)}
Cgmid_2 lc sub {cg_mid/2*cap_cpara}
Rgmid_2_loss lc sub r={1/(2*pi*tan_delta*cg_mid/2*cap_cpara*hertz+1e-12)}
.ends inductor3

.subckt inductor2 la lb sub w=2u s=2u d=68u nr_r=1
+ l_s00=3.10122e-11
+ r_s00=0.57783
+ rs1_s00=0.110676
+ ls1_s00=7.31764e-13
+ rs2_s00=0.263233
+ ls2_s00=4.48527e-13
+ l_s01=3.25353e-12
+ r_s01=0.03198
+ rs1_s01=0.0121987
+ ls1_s01=1.50274e-13
+ rs2_s01=0.0627367
+ ls2_s01=1.55986e-13
+ rv_s01=0.122222
+ l_s02=1.5591e-11
+ r_s02=0.0605
+ rs1_s02=0.0625457
+ ls1_s02=8.19324e-13
+ rs2_s02=0.162978
+ ls2_s02=4.25572e-13
+ k_s00_s01=0.254962
+ k_s00_s02=0.166608
+ k_s01_s02=0.270992
Rs00 la s00_0 {r_s00*metal_scale}
Ls00 s00_0 s00_1 {l_s00}
Rs00_skin1 s00_1 s00_2 {rs1_s00*metal_scale}
Ls00_skin1 s00_1 s00_2 {ls1_s00}
Rs00_skin2 s00_2 n1 {rs2_s00*metal_scale}
Ls00_skin2 s00_2 n1 {ls2_s00}
Rvs01 n1 s01_v {rv_s01}
Rs01 s01_v s01_0 {r_s01*metal_scale}
Ls01 s01_0 s01_1 {l_s01}
Rs01_skin1 s01_1 s01_2 {rs1_s01*metal_scale}
Ls01_skin1 s01_1 s01_2 {ls1_s01}
Rs01_skin2 s01_2 n2 {rs2_s01*metal_scale}
Ls01_skin2 s01_2 n2 {ls2_s01}
Rs02 n2 s02_0 {r_s02*metal_scale}
Ls02 s02_0 s02_1 {l_s02}
Rs02_skin1 s02_1 s02_2 {rs1_s02*metal_scale}
Ls02_skin1 s02_1 s02_2 {ls1_s02}
Rs02_skin2 s02_2 lb {rs2_s02*metal_scale}
Ls02_skin2 s02_2 lb {ls2_s02}
Ks00_s01 Ls00 Ls01 {k_s00_s01}
Ks00_s02 Ls00 Ls02 {k_s00_s02}
Ks01_s02 Ls01 Ls02 {k_s01_s02}
.ends inductor2
