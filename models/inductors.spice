* Models of the strip-lines, written by budrf.extract --library; do not edit
* inductor3: the folded strip-line of the folded_line cell, in pieces of R, L and two skin sections,
* with the coupling of every parallel pair, the capacitance between neighbouring pieces and to ground.
* inductor2: a straight TopMetal2 line, 40 um by 4 um by default, one piece of R, L and two skin sections.
* Set metal_scale here and never on a subcircuit line, where it would shadow a corner's global value.
* Every capacitor has a conductance beside it for the oxide's loss tangent, tan_delta, at the
* frequency of the analysis (ngspice's hertz; 1 pS at DC).
.param metal_scale=1
.param tan_delta=0.01
.subckt inductor3 la lc lb sub w=2u s=2u d=56u nr_r=2
+ l_p1=2.95361e-12
+ r_p1=0.03
+ rs1_p1=0.0112367
+ ls1_p1=1.37647e-13
+ rs2_p1=0.0580991
+ ls2_p1=1.44125e-13
+ rv_p1=0.0916667
+ l_s00=9.57298e-11
+ r_s00=0.187
+ rs1_s00=0.22587
+ ls1_s00=3.38039e-12
+ rs2_s00=0.591526
+ ls2_s00=1.60156e-12
+ l_s01=9.55281e-11
+ r_s01=0.187
+ rs1_s01=0.233459
+ ls1_s01=3.5073e-12
+ rs2_s01=0.609222
+ ls2_s01=1.65346e-12
+ l_s02=3.25774e-11
+ r_s02=0.0825
+ rs1_s02=0.105724
+ ls1_s02=1.60225e-12
+ rs2_s02=0.275781
+ ls2_s02=7.53291e-13
+ l_s03=9.46347e-11
+ r_s03=0.185625
+ rs1_s03=0.231745
+ ls1_s03=3.47871e-12
+ rs2_s03=0.604633
+ ls2_s03=1.64067e-12
+ l_s04=9.48624e-11
+ r_s04=0.185625
+ rs1_s04=0.223279
+ ls1_s04=3.33516e-12
+ rs2_s04=0.584724
+ ls2_s04=1.58206e-12
+ l_s05=2.20738e-12
+ r_s05=0.022
+ rs1_s05=0.018247
+ ls1_s05=1.66012e-13
+ rs2_s05=0.0431703
+ ls2_s05=8.66718e-14
+ l_s06=9.78002e-11
+ r_s06=0.36025
+ rs1_s06=0.505151
+ ls1_s06=6.243e-12
+ rs2_s06=1.22165
+ ls2_s06=2.89926e-12
+ l_s07=9.75485e-11
+ r_s07=0.36025
+ rs1_s07=0.503417
+ ls1_s07=6.31509e-12
+ rs2_s07=1.2248
+ ls2_s07=2.93737e-12
+ l_s08=8.95843e-12
+ r_s08=0.0605
+ rs1_s08=0.0788907
+ ls1_s08=9.86616e-13
+ rs2_s08=0.194472
+ ls2_s08=4.69156e-13
+ l_s09=8.95843e-12
+ r_s09=0.0605
+ rs1_s09=0.0788907
+ ls1_s09=9.86616e-13
+ rs2_s09=0.194472
+ ls2_s09=4.69156e-13
+ l_s10=9.80189e-11
+ r_s10=0.361625
+ rs1_s10=0.505373
+ ls1_s10=6.33892e-12
+ rs2_s10=1.2297
+ ls2_s10=2.94916e-12
+ l_s11=9.82411e-11
+ r_s11=0.361625
+ rs1_s11=0.507626
+ ls1_s11=6.28128e-12
+ rs2_s11=1.22814
+ ls2_s11=2.9172e-12
+ l_s12=1.29197e-12
+ r_s12=0.0275
+ rs1_s12=0.0165633
+ ls1_s12=8.30056e-14
+ rs2_s12=0.0386686
+ ls2_s12=5.8543e-14
+ l_s13=1.09659e-10
+ r_s13=0.7095
+ rs1_s13=0.525779
+ ls1_s13=3.15019e-12
+ rs2_s13=1.33164
+ ls2_s13=2.43152e-12
+ l_s14=1.09947e-10
+ r_s14=0.7095
+ rs1_s14=0.651772
+ ls1_s14=3.41824e-12
+ rs2_s14=1.4708
+ ls2_s14=2.04942e-12
+ l_s15=1.96521e-11
+ r_s15=0.187
+ rs1_s15=0.22517
+ ls1_s15=9.14784e-13
+ rs2_s15=4.353
+ ls2_s15=1.03925e-12
+ l_s16=1.10472e-10
+ r_s16=0.71225
+ rs1_s16=0.653443
+ ls1_s16=3.42975e-12
+ rs2_s16=1.47424
+ ls2_s16=2.05913e-12
+ l_s17=1.10136e-10
+ r_s17=0.71225
+ rs1_s17=0.511515
+ ls1_s17=3.1253e-12
+ rs2_s17=1.33323
+ ls2_s17=2.50054e-12
+ l_p2=4.02863e-12
+ r_p2=0.09
+ rs1_p2=0.0896232
+ ls1_p2=2.60735e-13
+ rs2_p2=0.204706
+ ls2_p2=1.27902e-13
+ rv_p2=0.275
+ l_lead=4.42774e-12
+ r_lead=0.054
+ rs1_lead=0.0254029
+ ls1_lead=2.00095e-13
+ rs2_lead=0.0968581
+ ls2_lead=2.02286e-13
+ rv_lead=0.55
+ l_mid=2.40786e-10
+ r_mid=0.7205
+ rs1_mid=0.792879
+ ls1_mid=7.86898e-12
+ rs2_mid=1.85718
+ ls2_mid=3.88864e-12
+ k_lead_mid=0.135891
+ k_p1_lead=-0.0125389
+ k_p1_mid=-0.112272
+ k_p1_p2=-0.0615328
+ k_p1_s00=0.18646
+ k_p1_s01=0.0401886
+ k_p1_s03=-0.0381397
+ k_p1_s04=-0.0882862
+ k_p1_s06=0.0920817
+ k_p1_s07=0.0378681
+ k_p1_s10=-0.0393946
+ k_p1_s11=-0.163193
+ k_p1_s13=0.141736
+ k_p1_s14=0.0371136
+ k_p1_s16=-0.0361416
+ k_p1_s17=-0.0921884
+ k_p2_lead=0.0107837
+ k_p2_mid=0.11685
+ k_s00_lead=-0.0429782
+ k_s00_mid=-0.363979
+ k_s00_p2=-0.0869624
+ k_s00_s01=0.194028
+ k_s00_s03=-0.143561
+ k_s00_s04=-0.257026
+ k_s00_s06=0.272844
+ k_s00_s07=0.148513
+ k_s00_s10=-0.19434
+ k_s00_s11=-0.719654
+ k_s00_s13=0.547818
+ k_s00_s14=0.181543
+ k_s00_s16=-0.146248
+ k_s00_s17=-0.272586
+ k_s01_lead=-0.148397
+ k_s01_mid=-0.331964
+ k_s01_p2=-0.0334157
+ k_s01_s03=-0.257628
+ k_s01_s04=-0.145422
+ k_s01_s06=0.142233
+ k_s01_s07=0.273103
+ k_s01_s10=-0.717386
+ k_s01_s11=-0.173653
+ k_s01_s13=0.154571
+ k_s01_s14=0.542275
+ k_s01_s16=-0.2713
+ k_s01_s17=-0.132804
+ k_s02_s05=-0.0208275
+ k_s02_s08=-0.511316
+ k_s02_s09=-0.511316
+ k_s02_s12=0.0169865
+ k_s02_s15=0.414932
+ k_s03_lead=0.148627
+ k_s03_mid=0.330644
+ k_s03_p2=0.034134
+ k_s03_s04=0.194368
+ k_s03_s06=-0.172562
+ k_s03_s07=-0.716724
+ k_s03_s10=0.272814
+ k_s03_s11=0.140754
+ k_s03_s13=-0.132277
+ k_s03_s14=-0.270606
+ k_s03_s16=0.541415
+ k_s03_s17=0.151876
+ k_s04_lead=0.0431894
+ k_s04_mid=0.364305
+ k_s04_p2=0.129794
+ k_s04_s06=-0.71887
+ k_s04_s07=-0.196322
+ k_s04_s10=0.150119
+ k_s04_s11=0.272577
+ k_s04_s13=-0.271793
+ k_s04_s14=-0.146824
+ k_s04_s16=0.185681
+ k_s04_s17=0.546898
+ k_s05_s08=0.015077
+ k_s05_s09=0.0149537
+ k_s05_s12=-0.0521923
+ k_s05_s15=-0.015976
+ k_s06_lead=-0.0409977
+ k_s06_mid=-0.396953
+ k_s06_p2=-0.141306
+ k_s06_s07=0.184063
+ k_s06_s10=-0.147028
+ k_s06_s11=-0.292953
+ k_s06_s13=0.294908
+ k_s06_s14=0.143998
+ k_s06_s16=-0.180916
+ k_s06_s17=-0.750063
+ k_s07_lead=-0.154263
+ k_s07_mid=-0.36935
+ k_s07_p2=-0.0336502
+ k_s07_s10=-0.293671
+ k_s07_s11=-0.145886
+ k_s07_s13=0.137168
+ k_s07_s14=0.29469
+ k_s07_s16=-0.748057
+ k_s07_s17=-0.159392
+ k_s08_s09=0.320757
+ k_s08_s12=-0.0122088
+ k_s08_s15=-0.533641
+ k_s09_s12=-0.012284
+ k_s09_s15=-0.533641
+ k_s10_lead=0.154119
+ k_s10_mid=0.370078
+ k_s10_p2=0.0330437
+ k_s10_s11=0.183914
+ k_s10_s13=-0.161966
+ k_s10_s14=-0.748568
+ k_s10_s16=0.295129
+ k_s10_s17=0.137184
+ k_s11_lead=0.0409029
+ k_s11_mid=0.396808
+ k_s11_p2=0.0911015
+ k_s11_s13=-0.750913
+ k_s11_s14=-0.177267
+ k_s11_s16=0.143993
+ k_s11_s17=0.295455
+ k_s12_s15=0.0130301
+ k_s13_lead=-0.0377767
+ k_s13_mid=-0.407028
+ k_s13_p2=-0.0905221
+ k_s13_s14=0.161672
+ k_s13_s16=-0.135525
+ k_s13_s17=-0.299708
+ k_s14_lead=-0.148266
+ k_s14_mid=-0.384998
+ k_s14_p2=-0.0313202
+ k_s14_s16=-0.298869
+ k_s14_s17=-0.134313
+ k_s16_lead=0.148123
+ k_s16_mid=0.385761
+ k_s16_p2=0.0319607
+ k_s16_s17=0.161567
+ k_s17_lead=0.0376954
+ k_s17_mid=0.406905
+ k_s17_p2=0.148807
+ c_p1_s11=0
+ c_s00_s10=3.15251e-16
+ c_s00_s11=1.19345e-14
+ c_s01_s10=1.17093e-14
+ c_s01_s11=0
+ c_s02_s07=2.3227e-16
+ c_s02_s08=1.80184e-15
+ c_s02_s09=1.80184e-15
+ c_s02_s10=2.3227e-16
+ c_s02_lead=7.95277e-16
+ c_s03_s06=0
+ c_s03_s07=1.16192e-14
+ c_s04_s06=1.19795e-14
+ c_s04_s07=3.60287e-16
+ c_s06_s16=3.06487e-16
+ c_s06_s17=1.134e-14
+ c_s06_p2=0
+ c_s07_s15=0
+ c_s07_s16=1.11211e-14
+ c_s07_s17=0
+ c_s08_s15=1.40475e-15
+ c_s08_s16=1.1588e-16
+ c_s09_s14=1.1588e-16
+ c_s09_s15=1.40475e-15
+ c_s10_s13=0
+ c_s10_s14=1.11649e-14
+ c_s10_s15=0
+ c_s11_s13=1.13838e-14
+ c_s11_s14=2.18919e-16
+ c_s15_lead=8.01693e-16
+ cg_p1=1.33244e-15
+ cg_s00=1.00512e-14
+ cg_s01=9.34471e-15
+ cg_s02=3.44017e-15
+ cg_s03=9.16836e-15
+ cg_s04=8.99467e-15
+ cg_s05=1.4965e-16
+ cg_s06=2.84604e-15
+ cg_s07=2.78953e-15
+ cg_s08=9.89883e-16
+ cg_s09=9.89883e-16
+ cg_s10=2.80005e-15
+ cg_s11=2.83975e-15
+ cg_s12=1.3501e-16
+ cg_s13=5.57679e-15
+ cg_s14=5.46371e-15
+ cg_s15=1.18231e-15
+ cg_s16=5.48532e-15
+ cg_s17=6.32298e-15
+ cg_p2=9.401e-16
+ cg_lead=9.89883e-16
+ cg_mid=2.08385e-14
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
Rvlead lc_node lead_v {rv_lead}
Rlead lead_v lead_0 {r_lead*metal_scale}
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
Cp1_s11_1 la n12 {c_p1_s11/2}
Rp1_s11_1_loss la n12 r={1/(2*pi*tan_delta*c_p1_s11/2*hertz+1e-12)}
Cp1_s11_2 la_strip n12 {c_p1_s11/2}
Rp1_s11_2_loss la_strip n12 r={1/(2*pi*tan_delta*c_p1_s11/2*hertz+1e-12)}
Cs00_s10_1 la_strip n11 {c_s00_s10/2}
Rs00_s10_1_loss la_strip n11 r={1/(2*pi*tan_delta*c_s00_s10/2*hertz+1e-12)}
Cs00_s10_2 n1 n11 {c_s00_s10/2}
Rs00_s10_2_loss n1 n11 r={1/(2*pi*tan_delta*c_s00_s10/2*hertz+1e-12)}
Cs00_s11_1 la_strip n12 {c_s00_s11/2}
Rs00_s11_1_loss la_strip n12 r={1/(2*pi*tan_delta*c_s00_s11/2*hertz+1e-12)}
Cs00_s11_2 n1 n11 {c_s00_s11/2}
Rs00_s11_2_loss n1 n11 r={1/(2*pi*tan_delta*c_s00_s11/2*hertz+1e-12)}
Cs01_s10_1 n1 n11 {c_s01_s10/2}
Rs01_s10_1_loss n1 n11 r={1/(2*pi*tan_delta*c_s01_s10/2*hertz+1e-12)}
Cs01_s10_2 n2 n10 {c_s01_s10/2}
Rs01_s10_2_loss n2 n10 r={1/(2*pi*tan_delta*c_s01_s10/2*hertz+1e-12)}
Cs01_s11_1 n1 n11 {c_s01_s11/2}
Rs01_s11_1_loss n1 n11 r={1/(2*pi*tan_delta*c_s01_s11/2*hertz+1e-12)}
Cs01_s11_2 n2 n11 {c_s01_s11/2}
Rs01_s11_2_loss n2 n11 r={1/(2*pi*tan_delta*c_s01_s11/2*hertz+1e-12)}
Cs02_s07_1 n2 n8 {c_s02_s07/2}
Rs02_s07_1_loss n2 n8 r={1/(2*pi*tan_delta*c_s02_s07/2*hertz+1e-12)}
Cs02_s07_2 n3 n8 {c_s02_s07/2}
Rs02_s07_2_loss n3 n8 r={1/(2*pi*tan_delta*c_s02_s07/2*hertz+1e-12)}
Cs02_s08_1 n2 lc_node {c_s02_s08/2}
Rs02_s08_1_loss n2 lc_node r={1/(2*pi*tan_delta*c_s02_s08/2*hertz+1e-12)}
Cs02_s08_2 n3 n8 {c_s02_s08/2}
Rs02_s08_2_loss n3 n8 r={1/(2*pi*tan_delta*c_s02_s08/2*hertz+1e-12)}
Cs02_s09_1 n2 n10 {c_s02_s09/2}
Rs02_s09_1_loss n2 n10 r={1/(2*pi*tan_delta*c_s02_s09/2*hertz+1e-12)}
Cs02_s09_2 n3 lc_node {c_s02_s09/2}
Rs02_s09_2_loss n3 lc_node r={1/(2*pi*tan_delta*c_s02_s09/2*hertz+1e-12)}
Cs02_s10_1 n2 n10 {c_s02_s10/2}
Rs02_s10_1_loss n2 n10 r={1/(2*pi*tan_delta*c_s02_s10/2*hertz+1e-12)}
Cs02_s10_2 n3 n10 {c_s02_s10/2}
Rs02_s10_2_loss n3 n10 r={1/(2*pi*tan_delta*c_s02_s10/2*hertz+1e-12)}
Cs02_lead_1 n2 lc_node {c_s02_lead/2}
Rs02_lead_1_loss n2 lc_node r={1/(2*pi*tan_delta*c_s02_lead/2*hertz+1e-12)}
Cs02_lead_2 n3 lc_node {c_s02_lead/2}
Rs02_lead_2_loss n3 lc_node r={1/(2*pi*tan_delta*c_s02_lead/2*hertz+1e-12)}
Cs03_s06_1 n3 n7 {c_s03_s06/2}
Rs03_s06_1_loss n3 n7 r={1/(2*pi*tan_delta*c_s03_s06/2*hertz+1e-12)}
Cs03_s06_2 n4 n7 {c_s03_s06/2}
Rs03_s06_2_loss n4 n7 r={1/(2*pi*tan_delta*c_s03_s06/2*hertz+1e-12)}
Cs03_s07_1 n3 n8 {c_s03_s07/2}
Rs03_s07_1_loss n3 n8 r={1/(2*pi*tan_delta*c_s03_s07/2*hertz+1e-12)}
Cs03_s07_2 n4 n7 {c_s03_s07/2}
Rs03_s07_2_loss n4 n7 r={1/(2*pi*tan_delta*c_s03_s07/2*hertz+1e-12)}
Cs04_s06_1 n4 n7 {c_s04_s06/2}
Rs04_s06_1_loss n4 n7 r={1/(2*pi*tan_delta*c_s04_s06/2*hertz+1e-12)}
Cs04_s06_2 n5 n6 {c_s04_s06/2}
Rs04_s06_2_loss n5 n6 r={1/(2*pi*tan_delta*c_s04_s06/2*hertz+1e-12)}
Cs04_s07_1 n4 n7 {c_s04_s07/2}
Rs04_s07_1_loss n4 n7 r={1/(2*pi*tan_delta*c_s04_s07/2*hertz+1e-12)}
Cs04_s07_2 n5 n7 {c_s04_s07/2}
Rs04_s07_2_loss n5 n7 r={1/(2*pi*tan_delta*c_s04_s07/2*hertz+1e-12)}
Cs06_s16_1 n6 n17 {c_s06_s16/2}
Rs06_s16_1_loss n6 n17 r={1/(2*pi*tan_delta*c_s06_s16/2*hertz+1e-12)}
Cs06_s16_2 n7 n17 {c_s06_s16/2}
Rs06_s16_2_loss n7 n17 r={1/(2*pi*tan_delta*c_s06_s16/2*hertz+1e-12)}
Cs06_s17_1 n6 lb_strip {c_s06_s17/2}
Rs06_s17_1_loss n6 lb_strip r={1/(2*pi*tan_delta*c_s06_s17/2*hertz+1e-12)}
Cs06_s17_2 n7 n17 {c_s06_s17/2}
Rs06_s17_2_loss n7 n17 r={1/(2*pi*tan_delta*c_s06_s17/2*hertz+1e-12)}
Cs06_p2_1 n6 lb_strip {c_s06_p2/2}
Rs06_p2_1_loss n6 lb_strip r={1/(2*pi*tan_delta*c_s06_p2/2*hertz+1e-12)}
Cs06_p2_2 n7 lb_strip {c_s06_p2/2}
Rs06_p2_2_loss n7 lb_strip r={1/(2*pi*tan_delta*c_s06_p2/2*hertz+1e-12)}
Cs07_s15_1 n7 n16 {c_s07_s15/2}
Rs07_s15_1_loss n7 n16 r={1/(2*pi*tan_delta*c_s07_s15/2*hertz+1e-12)}
Cs07_s15_2 n8 n16 {c_s07_s15/2}
Rs07_s15_2_loss n8 n16 r={1/(2*pi*tan_delta*c_s07_s15/2*hertz+1e-12)}
Cs07_s16_1 n7 n17 {c_s07_s16/2}
Rs07_s16_1_loss n7 n17 r={1/(2*pi*tan_delta*c_s07_s16/2*hertz+1e-12)}
Cs07_s16_2 n8 n16 {c_s07_s16/2}
Rs07_s16_2_loss n8 n16 r={1/(2*pi*tan_delta*c_s07_s16/2*hertz+1e-12)}
Cs07_s17_1 n7 n17 {c_s07_s17/2}
Rs07_s17_1_loss n7 n17 r={1/(2*pi*tan_delta*c_s07_s17/2*hertz+1e-12)}
Cs07_s17_2 n8 n17 {c_s07_s17/2}
Rs07_s17_2_loss n8 n17 r={1/(2*pi*tan_delta*c_s07_s17/2*hertz+1e-12)}
Cs08_s15_1 n8 n16 {c_s08_s15/2}
Rs08_s15_1_loss n8 n16 r={1/(2*pi*tan_delta*c_s08_s15/2*hertz+1e-12)}
Cs08_s15_2 lc_node n15 {c_s08_s15/2}
Rs08_s15_2_loss lc_node n15 r={1/(2*pi*tan_delta*c_s08_s15/2*hertz+1e-12)}
Cs08_s16_1 n8 n16 {c_s08_s16/2}
Rs08_s16_1_loss n8 n16 r={1/(2*pi*tan_delta*c_s08_s16/2*hertz+1e-12)}
Cs08_s16_2 lc_node n16 {c_s08_s16/2}
Rs08_s16_2_loss lc_node n16 r={1/(2*pi*tan_delta*c_s08_s16/2*hertz+1e-12)}
Cs09_s14_1 lc_node n15 {c_s09_s14/2}
Rs09_s14_1_loss lc_node n15 r={1/(2*pi*tan_delta*c_s09_s14/2*hertz+1e-12)}
Cs09_s14_2 n10 n15 {c_s09_s14/2}
Rs09_s14_2_loss n10 n15 r={1/(2*pi*tan_delta*c_s09_s14/2*hertz+1e-12)}
Cs09_s15_1 lc_node n15 {c_s09_s15/2}
Rs09_s15_1_loss lc_node n15 r={1/(2*pi*tan_delta*c_s09_s15/2*hertz+1e-12)}
Cs09_s15_2 n10 n15 {c_s09_s15/2}
Rs09_s15_2_loss n10 n15 r={1/(2*pi*tan_delta*c_s09_s15/2*hertz+1e-12)}
Cs10_s13_1 n10 n14 {c_s10_s13/2}
Rs10_s13_1_loss n10 n14 r={1/(2*pi*tan_delta*c_s10_s13/2*hertz+1e-12)}
Cs10_s13_2 n11 n14 {c_s10_s13/2}
Rs10_s13_2_loss n11 n14 r={1/(2*pi*tan_delta*c_s10_s13/2*hertz+1e-12)}
Cs10_s14_1 n10 n15 {c_s10_s14/2}
Rs10_s14_1_loss n10 n15 r={1/(2*pi*tan_delta*c_s10_s14/2*hertz+1e-12)}
Cs10_s14_2 n11 n14 {c_s10_s14/2}
Rs10_s14_2_loss n11 n14 r={1/(2*pi*tan_delta*c_s10_s14/2*hertz+1e-12)}
Cs10_s15_1 n10 n15 {c_s10_s15/2}
Rs10_s15_1_loss n10 n15 r={1/(2*pi*tan_delta*c_s10_s15/2*hertz+1e-12)}
Cs10_s15_2 n11 n15 {c_s10_s15/2}
Rs10_s15_2_loss n11 n15 r={1/(2*pi*tan_delta*c_s10_s15/2*hertz+1e-12)}
Cs11_s13_1 n11 n14 {c_s11_s13/2}
Rs11_s13_1_loss n11 n14 r={1/(2*pi*tan_delta*c_s11_s13/2*hertz+1e-12)}
Cs11_s13_2 n12 n13 {c_s11_s13/2}
Rs11_s13_2_loss n12 n13 r={1/(2*pi*tan_delta*c_s11_s13/2*hertz+1e-12)}
Cs11_s14_1 n11 n14 {c_s11_s14/2}
Rs11_s14_1_loss n11 n14 r={1/(2*pi*tan_delta*c_s11_s14/2*hertz+1e-12)}
Cs11_s14_2 n12 n14 {c_s11_s14/2}
Rs11_s14_2_loss n12 n14 r={1/(2*pi*tan_delta*c_s11_s14/2*hertz+1e-12)}
Cs15_lead_1 n15 lc_node {c_s15_lead/2}
Rs15_lead_1_loss n15 lc_node r={1/(2*pi*tan_delta*c_s15_lead/2*hertz+1e-12)}
Cs15_lead_2 n16 lc_node {c_s15_lead/2}
Rs15_lead_2_loss n16 lc_node r={1/(2*pi*tan_delta*c_s15_lead/2*hertz+1e-12)}
Cgp1_1 la sub {cg_p1/2}
Rgp1_1_loss la sub r={1/(2*pi*tan_delta*cg_p1/2*hertz+1e-12)}
Cgp1_2 la_strip sub {cg_p1/2}
Rgp1_2_loss la_strip sub r={1/(2*pi*tan_delta*cg_p1/2*hertz+1e-12)}
Cgs00_1 la_strip sub {cg_s00/2}
Rgs00_1_loss la_strip sub r={1/(2*pi*tan_delta*cg_s00/2*hertz+1e-12)}
Cgs00_2 n1 sub {cg_s00/2}
Rgs00_2_loss n1 sub r={1/(2*pi*tan_delta*cg_s00/2*hertz+1e-12)}
Cgs01_1 n1 sub {cg_s01/2}
Rgs01_1_loss n1 sub r={1/(2*pi*tan_delta*cg_s01/2*hertz+1e-12)}
Cgs01_2 n2 sub {cg_s01/2}
Rgs01_2_loss n2 sub r={1/(2*pi*tan_delta*cg_s01/2*hertz+1e-12)}
Cgs02_1 n2 sub {cg_s02/2}
Rgs02_1_loss n2 sub r={1/(2*pi*tan_delta*cg_s02/2*hertz+1e-12)}
Cgs02_2 n3 sub {cg_s02/2}
Rgs02_2_loss n3 sub r={1/(2*pi*tan_delta*cg_s02/2*hertz+1e-12)}
Cgs03_1 n3 sub {cg_s03/2}
Rgs03_1_loss n3 sub r={1/(2*pi*tan_delta*cg_s03/2*hertz+1e-12)}
Cgs03_2 n4 sub {cg_s03/2}
Rgs03_2_loss n4 sub r={1/(2*pi*tan_delta*cg_s03/2*hertz+1e-12)}
Cgs04_1 n4 sub {cg_s04/2}
Rgs04_1_loss n4 sub r={1/(2*pi*tan_delta*cg_s04/2*hertz+1e-12)}
Cgs04_2 n5 sub {cg_s04/2}
Rgs04_2_loss n5 sub r={1/(2*pi*tan_delta*cg_s04/2*hertz+1e-12)}
Cgs05_1 n5 sub {cg_s05/2}
Rgs05_1_loss n5 sub r={1/(2*pi*tan_delta*cg_s05/2*hertz+1e-12)}
Cgs05_2 n6 sub {cg_s05/2}
Rgs05_2_loss n6 sub r={1/(2*pi*tan_delta*cg_s05/2*hertz+1e-12)}
Cgs06_1 n6 sub {cg_s06/2}
Rgs06_1_loss n6 sub r={1/(2*pi*tan_delta*cg_s06/2*hertz+1e-12)}
Cgs06_2 n7 sub {cg_s06/2}
Rgs06_2_loss n7 sub r={1/(2*pi*tan_delta*cg_s06/2*hertz+1e-12)}
Cgs07_1 n7 sub {cg_s07/2}
Rgs07_1_loss n7 sub r={1/(2*pi*tan_delta*cg_s07/2*hertz+1e-12)}
Cgs07_2 n8 sub {cg_s07/2}
Rgs07_2_loss n8 sub r={1/(2*pi*tan_delta*cg_s07/2*hertz+1e-12)}
Cgs08_1 n8 sub {cg_s08/2}
Rgs08_1_loss n8 sub r={1/(2*pi*tan_delta*cg_s08/2*hertz+1e-12)}
Cgs08_2 lc_node sub {cg_s08/2}
Rgs08_2_loss lc_node sub r={1/(2*pi*tan_delta*cg_s08/2*hertz+1e-12)}
Cgs09_1 lc_node sub {cg_s09/2}
Rgs09_1_loss lc_node sub r={1/(2*pi*tan_delta*cg_s09/2*hertz+1e-12)}
Cgs09_2 n10 sub {cg_s09/2}
Rgs09_2_loss n10 sub r={1/(2*pi*tan_delta*cg_s09/2*hertz+1e-12)}
Cgs10_1 n10 sub {cg_s10/2}
Rgs10_1_loss n10 sub r={1/(2*pi*tan_delta*cg_s10/2*hertz+1e-12)}
Cgs10_2 n11 sub {cg_s10/2}
Rgs10_2_loss n11 sub r={1/(2*pi*tan_delta*cg_s10/2*hertz+1e-12)}
Cgs11_1 n11 sub {cg_s11/2}
Rgs11_1_loss n11 sub r={1/(2*pi*tan_delta*cg_s11/2*hertz+1e-12)}
Cgs11_2 n12 sub {cg_s11/2}
Rgs11_2_loss n12 sub r={1/(2*pi*tan_delta*cg_s11/2*hertz+1e-12)}
Cgs12_1 n12 sub {cg_s12/2}
Rgs12_1_loss n12 sub r={1/(2*pi*tan_delta*cg_s12/2*hertz+1e-12)}
Cgs12_2 n13 sub {cg_s12/2}
Rgs12_2_loss n13 sub r={1/(2*pi*tan_delta*cg_s12/2*hertz+1e-12)}
Cgs13_1 n13 sub {cg_s13/2}
Rgs13_1_loss n13 sub r={1/(2*pi*tan_delta*cg_s13/2*hertz+1e-12)}
Cgs13_2 n14 sub {cg_s13/2}
Rgs13_2_loss n14 sub r={1/(2*pi*tan_delta*cg_s13/2*hertz+1e-12)}
Cgs14_1 n14 sub {cg_s14/2}
Rgs14_1_loss n14 sub r={1/(2*pi*tan_delta*cg_s14/2*hertz+1e-12)}
Cgs14_2 n15 sub {cg_s14/2}
Rgs14_2_loss n15 sub r={1/(2*pi*tan_delta*cg_s14/2*hertz+1e-12)}
Cgs15_1 n15 sub {cg_s15/2}
Rgs15_1_loss n15 sub r={1/(2*pi*tan_delta*cg_s15/2*hertz+1e-12)}
Cgs15_2 n16 sub {cg_s15/2}
Rgs15_2_loss n16 sub r={1/(2*pi*tan_delta*cg_s15/2*hertz+1e-12)}
Cgs16_1 n16 sub {cg_s16/2}
Rgs16_1_loss n16 sub r={1/(2*pi*tan_delta*cg_s16/2*hertz+1e-12)}
Cgs16_2 n17 sub {cg_s16/2}
Rgs16_2_loss n17 sub r={1/(2*pi*tan_delta*cg_s16/2*hertz+1e-12)}
Cgs17_1 n17 sub {cg_s17/2}
Rgs17_1_loss n17 sub r={1/(2*pi*tan_delta*cg_s17/2*hertz+1e-12)}
Cgs17_2 lb_strip sub {cg_s17/2}
Rgs17_2_loss lb_strip sub r={1/(2*pi*tan_delta*cg_s17/2*hertz+1e-12)}
Cgp2_1 lb_strip sub {cg_p2/2}
Rgp2_1_loss lb_strip sub r={1/(2*pi*tan_delta*cg_p2/2*hertz+1e-12)}
Cgp2_2 lb sub {cg_p2/2}
Rgp2_2_loss lb sub r={1/(2*pi*tan_delta*cg_p2/2*hertz+1e-12)}
Cglead_1 lc_node sub {cg_lead/2}
Rglead_1_loss lc_node sub r={1/(2*pi*tan_delta*cg_lead/2*hertz+1e-12)}
Cglead_2 lc_stub sub {cg_lead/2}
Rglead_2_loss lc_stub sub r={1/(2*pi*tan_delta*cg_lead/2*hertz+1e-12)}
Cgmid_1 lc_stub sub {cg_mid/2}
Rgmid_1_loss lc_stub sub r={1/(2*pi*tan_delta*cg_mid/2*hertz+1e-12)}
Cgmid_2 lc sub {cg_mid/2}
Rgmid_2_loss lc sub r={1/(2*pi*tan_delta*cg_mid/2*hertz+1e-12)}
.ends inductor3

.subckt inductor2 la lb sub w=4u s=2u d=40u nr_r=1
+ l_s00=2.21444e-11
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
