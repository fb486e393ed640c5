*SPEF "ieee 1481-1999"
*DESIGN "gcd_path"
*DATE "from ORFS 6_final.spef"
*VENDOR "docap tests/cases/gcd_path"
*PROGRAM "subset of OpenROAD 26Q2 OpenRCX 6_final.spef (gcd, sky130hd)"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// coupling capacitances of 6_final.spef are grounded at this net's node
// (as read_spef does by default) and summed with the node's ground cap

*PORTS
_034_ I
net38 I
_044_ O
_053_ O
_080_ O
_088_ O
_101_ O

*D_NET _034_ 0.00836738
*CONN
*I _172_:A0 I
*I _119___164_:A I
*P _034_ I
*CAP
1 _172_:A0 0
2 _119___164_:A 7.14947e-05
3 _034_ 0.000210913
4 _034_:26 0.00533421
5 _034_:24 0.00161814
6 _034_:16 0.00113262
*RES
1 _034_ _034_:16 24.7558
2 _034_:16 _034_:24 16.5084
3 _034_:24 _034_:26 50.8318
4 _034_:26 _119___164_:A 15.0271
5 _034_:16 _172_:A0 9.24915
*END

*D_NET _119___035_ 0.00946377
*CONN
*I _119___159_:A I
*I _119___160_:A I
*I _119___164_:Y O
*CAP
1 _119___159_:A 0.00198924
2 _119___160_:A 0.00105371
3 _119___164_:Y 0.000263096
4 _119___035_:14 0.00485266
5 _119___035_:8 0.00130506
*RES
1 _119___164_:Y _119___035_:8 17.2456
2 _119___035_:8 _119___035_:14 39.4856
3 _119___035_:14 _119___160_:A 24.5091
4 _119___035_:14 _119___159_:A 23.0569
*END

*D_NET _119___031_ 0.0109539
*CONN
*I _119__rebuffer349:A I
*I _119___211_:A1 I
*I _119___163_:A2 I
*I _119__rebuffer241:A I
*I _119___160_:X O
*CAP
1 _119__rebuffer349:A 0.000955544
2 _119___211_:A1 0.000222284
3 _119___163_:A2 0.000649563
4 _119__rebuffer241:A 0
5 _119___160_:X 0.000198249
6 _119___031_:38 0.00170375
7 _119___031_:26 0.00405149
8 _119___031_:10 0.00317299
*RES
1 _119___160_:X _119___031_:10 18.7961
2 _119___031_:10 _119___031_:26 49.1334
3 _119___031_:26 _119___031_:38 25.1879
4 _119___031_:38 _119__rebuffer241:A 9.24915
5 _119___031_:38 _119___163_:A2 15.0122
6 _119___031_:26 _119___211_:A1 11.0817
7 _119___031_:10 _119__rebuffer349:A 25.4648
*END

*D_NET _119___034_ 0.00299367
*CONN
*I _119___222_:B2 I
*I _119__place157:A I
*I _119___163_:Y O
*CAP
1 _119___222_:B2 0.00197939
2 _119__place157:A 0.000102377
3 _119___163_:Y 8.88954e-05
4 _119___034_:8 0.000823002
*RES
1 _119___163_:Y _119___034_:8 16.8269
2 _119___034_:8 _119__place157:A 14.4725
3 _119___034_:8 _119___222_:B2 34.0266
*END

*D_NET _119__net173 0.00451455
*CONN
*I _119___166_:A1 I
*I _119__rebuffer315:A I
*I _119__place157:X O
*CAP
1 _119___166_:A1 0.00161704
2 _119__rebuffer315:A 0.00121982
3 _119__place157:X 0.000130001
4 _119__net173:6 0.00154769
*RES
1 _119__place157:X _119__net173:6 15.5186
2 _119__net173:6 _119__rebuffer315:A 30.0077
3 _119__net173:6 _119___166_:A1 32.1235
*END

*D_NET _119___037_ 0.00361022
*CONN
*I _119___167_:A2 I
*I _119__rebuffer252:A I
*I _119___166_:Y O
*CAP
1 _119___167_:A2 0.00154518
2 _119__rebuffer252:A 0
3 _119___166_:Y 0.000255938
4 _119___037_:14 0.0018091
*RES
1 _119___166_:Y _119___037_:14 26.7897
2 _119___037_:14 _119__rebuffer252:A 9.24915
3 _119___037_:14 _119___167_:A2 30.5411
*END

*D_NET _119___038_ 0.00252618
*CONN
*I _119__rebuffer238:A I
*I _119__rebuffer311:A I
*I _119___167_:Y O
*CAP
1 _119__rebuffer238:A 0.00100849
2 _119__rebuffer311:A 0.000774833
3 _119___167_:Y 6.67041e-06
4 _119___038_:6 0.000736189
*RES
1 _119___167_:Y _119___038_:6 9.97254
2 _119___038_:6 _119__rebuffer311:A 25.7584
3 _119___038_:6 _119__rebuffer238:A 18.3639
*END

*D_NET _119__net256 0.000579306
*CONN
*I _119___205_:A2 I
*I _119__rebuffer238:X O
*CAP
1 _119___205_:A2 0.000458312
2 _119__rebuffer238:X 0.000120994
*RES
1 _119__rebuffer238:X _119___205_:A2 31.854
*END

*D_NET _032_ 0.0218297
*CONN
*I place140:A I
*I place144:A I
*I _123_:A2 I
*I place143:A I
*I place142:A I
*I place141:A I
*I place139:A I
*I _119___205_:X O
*CAP
1 place140:A 0.000461853
2 place144:A 0
3 _123_:A2 0.00168721
4 place143:A 0
5 place142:A 0.000136454
6 place141:A 0
7 place139:A 0.00136528
8 _119___205_:X 0.000452735
9 _032_:105 0.000461853
10 _032_:79 0.00361898
11 _032_:62 0.00280815
12 _032_:32 0.00281302
13 _032_:18 0.0044266
14 _032_:10 0.00359754
*RES
1 _119___205_:X _032_:10 29.8797
2 _032_:10 _032_:18 12.2472
3 _032_:18 _032_:32 36.1281
4 _032_:32 place139:A 32.0517
5 _032_:32 place141:A 9.24915
6 _032_:18 _032_:62 23.6572
7 _032_:62 place142:A 14.4725
8 _032_:62 _032_:79 24.6464
9 _032_:79 place143:A 13.7491
10 _032_:79 _123_:A2 26.6811
11 _032_:10 _032_:105 4.5
12 _032_:105 place144:A 9.24915
13 _032_:105 place140:A 19.4008
*END

*D_NET net155 0.00853159
*CONN
*I _133_:S I
*I _160_:S I
*I _169_:S I
*I _163_:S I
*I _127_:S I
*I place139:X O
*CAP
1 _133_:S 0
2 _160_:S 0.00059595
3 _169_:S 0.000366555
4 _163_:S 0
5 _127_:S 0.000344433
6 place139:X 0.000358227
7 net155:53 0.00113836
8 net155:38 0.0001764
9 net155:36 0.00354133
10 net155:24 0.00201034
*RES
1 place139:X _127_:S 31.2994
2 place139:X net155:24 14.964
3 net155:24 net155:36 47.9557
4 net155:36 net155:38 4.5
5 net155:38 _163_:S 9.24915
6 net155:38 net155:53 11.2699
7 net155:53 _169_:S 18.3548
8 net155:53 _160_:S 21.5663
9 net155:24 _133_:S 9.24915
*END

*D_NET _042_ 0.00727281
*CONN
*I _129_:A2 I
*I _127_:Y O
*CAP
1 _129_:A2 0.00235567
2 _127_:Y 0.000252305
3 _042_:16 0.00325351
4 _042_:12 0.00141132
*RES
1 _127_:Y _042_:12 24.5418
2 _042_:12 _042_:16 39.6088
3 _042_:16 _129_:A2 38.5443
*END

*D_NET _044_ 0.0116885
*CONN
*P _044_ O
*I _129_:Y O
*CAP
1 _044_ 0
2 _129_:Y 0.00378176
3 _044_:38 0.00790677
*RES
1 _129_:Y _044_:38 49
2 _044_:38 _044_ 9.24915
*END

*D_NET net157 0.00292955
*CONN
*I _136_:S I
*I _130_:S I
*I place141:X O
*CAP
1 _136_:S 0.00053249
2 _130_:S 0
3 place141:X 0.000491054
4 net157:18 0.00190601
*RES
1 place141:X net157:18 29.1654
2 net157:18 _130_:S 13.7491
3 net157:18 _136_:S 18.9354
*END

*D_NET _051_ 0.00354789
*CONN
*I _138_:A2 I
*I _136_:Y O
*CAP
1 _138_:A2 0
2 _136_:Y 0.000837596
3 _051_:22 0.00271029
*RES
1 _136_:Y _051_:22 45.6326
2 _051_:22 _138_:A2 9.24915
*END

*D_NET _053_ 0.00471722
*CONN
*P _053_ O
*I _138_:Y O
*CAP
1 _053_ 0.000607719
2 _138_:Y 0.00078336
3 _053_:20 0.00332614
*RES
1 _138_:Y _053_:20 45.8615
2 _053_:20 _053_ 19.1235
*END

*D_NET _078_ 0.00170179
*CONN
*I _165_:A2 I
*I _163_:Y O
*CAP
1 _165_:A2 0.00121152
2 _163_:Y 0.000490275
*RES
1 _163_:Y _165_:A2 36.8724
*END

*D_NET _080_ 0.00221298
*CONN
*P _080_ O
*I _165_:Y O
*CAP
1 _080_ 0.00159745
2 _165_:Y 0.000615529
*RES
1 _165_:Y _080_ 44.0082
*END

*D_NET net38 0.0032933
*CONN
*I _125_:B I
*I place225:A I
*P net38 I
*CAP
1 _125_:B 0.00205476
2 place225:A 0
3 net38 0.000207049
4 net38:12 0.00103149
*RES
1 net38 net38:12 24.684
2 net38:12 place225:A 9.24915
3 net38:12 _125_:B 25.0192
*END

*D_NET net243 0.00417853
*CONN
*I rebuffer281:A I
*I rebuffer280:A I
*I rebuffer355:A I
*I place225:X O
*CAP
1 rebuffer281:A 0.000766666
2 rebuffer280:A 0.000690675
3 rebuffer355:A 0
4 place225:X 2.77422e-05
5 net243:18 0.00199704
6 net243:8 0.000696406
*RES
1 place225:X net243:8 14.4725
2 net243:8 net243:18 20.974
3 net243:18 rebuffer355:A 9.24915
4 net243:18 rebuffer280:A 26.511
5 net243:8 rebuffer281:A 19.9053
*END

*D_NET net299 0.0108953
*CONN
*I _189_:A I
*I _126_:A_N I
*I place224:A I
*I _123_:B1_N I
*I rebuffer284:A I
*I rebuffer281:X O
*CAP
1 _189_:A 0.000103343
2 _126_:A_N 0.00129469
3 place224:A 0.00166207
4 _123_:B1_N 0
5 rebuffer284:A 0.000155277
6 rebuffer281:X 0.00107233
7 net299:83 0.00366066
8 net299:23 0.00137909
9 net299:19 0.000526374
10 net299:10 0.00104147
*RES
1 rebuffer281:X net299:10 16.8207
2 net299:10 rebuffer284:A 10.5271
3 net299:10 net299:19 4.5
4 net299:19 net299:23 11.315
5 net299:23 _123_:B1_N 9.24915
6 net299:23 place224:A 38.8676
7 net299:19 _126_:A_N 25.2531
8 rebuffer281:X net299:83 49.7712
9 net299:83 _189_:A 9.97254
*END

*D_NET net242 0.0215183
*CONN
*I _176_:S I
*I _175_:S I
*I _183_:S I
*I _174_:S I
*I _172_:S I
*I _173_:S I
*I _177_:S I
*I _178_:S I
*I place224:X O
*CAP
1 _176_:S 0.000334539
2 _175_:S 0.000368593
3 _183_:S 0.00240768
4 _174_:S 0
5 _172_:S 0.00100854
6 _173_:S 0.00024724
7 _177_:S 0
8 _178_:S 0.000259355
9 place224:X 0.000210712
10 net242:84 0.00511826
11 net242:57 0.00181145
12 net242:44 0.00233425
13 net242:42 0.0020072
14 net242:40 0.00298694
15 net242:25 0.00146731
16 net242:12 0.000956213
*RES
1 place224:X net242:12 17.2547
2 net242:12 _178_:S 11.0817
3 net242:12 net242:25 15.815
4 net242:25 _177_:S 9.24915
5 net242:25 net242:40 26.5162
6 net242:40 net242:42 10.137
7 net242:42 net242:44 24.2556
8 net242:44 _173_:S 15.0271
9 net242:44 net242:57 2.2961
10 net242:57 _172_:S 23.4709
11 net242:57 net242:84 46.6685
12 net242:84 _174_:S 9.24915
13 net242:84 _183_:S 49.1262
14 net242:42 _175_:S 25.4439
15 net242:40 _176_:S 18.2342
*END

*D_NET _088_ 0.00236235
*CONN
*P _088_ O
*I _173_:X O
*CAP
1 _088_ 0.00174038
2 _173_:X 0.000621974
*RES
1 _173_:X _088_ 44.3769
*END

*D_NET net298 0.0151415
*CONN
*I _180_:S I
*I _181_:S I
*I _182_:S I
*I _124_:S I
*I _185_:S I
*I place223:A I
*I _179_:S I
*I rebuffer280:X O
*CAP
1 _180_:S 2.30775e-05
2 _181_:S 0
3 _182_:S 0
4 _124_:S 8.67162e-05
5 _185_:S 4.42406e-05
6 place223:A 0.000861824
7 _179_:S 0.00069184
8 rebuffer280:X 0.000473628
9 net298:72 0.00282981
10 net298:70 0.00278648
11 net298:66 0.00188231
12 net298:54 0.00048115
13 net298:52 0.00261559
14 net298:24 0.00236486
*RES
1 rebuffer280:X _179_:S 32.8239
2 rebuffer280:X net298:24 21.6192
3 net298:24 net298:52 49.3325
4 net298:52 net298:54 0.988641
5 net298:54 net298:66 19.7497
6 net298:66 net298:70 20.8359
7 net298:70 net298:72 33.3912
8 net298:72 place223:A 27.2082
9 net298:72 _185_:S 14.4725
10 net298:70 _124_:S 14.4725
11 net298:66 _182_:S 13.7491
12 net298:54 _181_:S 9.24915
13 net298:24 _180_:S 9.82786
*END

*D_NET net241 0.00234539
*CONN
*I _184_:S I
*I _186_:S I
*I place223:X O
*CAP
1 _184_:S 0.00109115
2 _186_:S 0
3 place223:X 0.000222942
4 net241:12 0.0010313
*RES
1 place223:X net241:12 25.9269
2 net241:12 _186_:S 9.24915
3 net241:12 _184_:S 22.4873
*END

*D_NET _101_ 0.00210228
*CONN
*P _101_ O
*I _186_:X O
*CAP
1 _101_ 0.00110626
2 _186_:X 0.000996021
*RES
1 _186_:X _101_ 41.4902
*END
