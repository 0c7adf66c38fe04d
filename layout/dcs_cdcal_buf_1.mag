magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1602 514
<< pwell >>
rect 0 0 1564 238
<< nmos >>
rect 123 47 153 151
rect 215 47 245 151
rect 767 47 797 151
rect 859 47 889 151
rect 1319 47 1349 169
rect 1411 47 1441 169
<< pmoshvt >>
rect 307 275 337 429
rect 583 275 613 429
rect 951 275 981 429
rect 1043 275 1073 429
rect 1135 275 1165 429
<< ndiff >>
rect 63 47 123 67
rect 153 47 215 67
rect 245 47 305 67
rect 707 47 767 67
rect 797 47 859 67
rect 889 47 949 67
rect 1259 47 1319 67
rect 1349 47 1411 67
rect 1441 47 1501 67
rect 63 67 75 101
rect 109 67 123 101
rect 153 67 167 101
rect 201 67 215 101
rect 245 67 259 101
rect 293 67 305 101
rect 707 67 719 101
rect 753 67 767 101
rect 797 67 811 101
rect 845 67 859 101
rect 889 67 903 101
rect 937 67 949 101
rect 1259 67 1271 101
rect 1305 67 1319 101
rect 1349 67 1363 101
rect 1397 67 1411 101
rect 1441 67 1455 101
rect 1489 67 1501 101
rect 63 101 123 151
rect 153 101 215 151
rect 245 101 305 151
rect 707 101 767 151
rect 797 101 859 151
rect 889 101 949 151
rect 1259 101 1319 169
rect 1349 101 1411 169
rect 1441 101 1501 169
<< pdiff >>
rect 247 275 307 307
rect 337 275 397 307
rect 523 275 583 307
rect 613 275 673 307
rect 891 275 951 307
rect 981 275 1043 307
rect 1073 275 1135 307
rect 1165 275 1225 307
rect 247 307 259 341
rect 293 307 307 341
rect 337 307 351 341
rect 385 307 397 341
rect 523 307 535 341
rect 569 307 583 341
rect 613 307 627 341
rect 661 307 673 341
rect 891 307 903 341
rect 937 307 951 341
rect 981 307 995 341
rect 1029 307 1043 341
rect 1073 307 1087 341
rect 1121 307 1135 341
rect 1165 307 1179 341
rect 1213 307 1225 341
rect 247 341 307 375
rect 337 341 397 375
rect 523 341 583 375
rect 613 341 673 375
rect 891 341 951 375
rect 981 341 1043 375
rect 1073 341 1135 375
rect 1165 341 1225 375
rect 247 375 259 409
rect 293 375 307 409
rect 337 375 351 409
rect 385 375 397 409
rect 523 375 535 409
rect 569 375 583 409
rect 613 375 627 409
rect 661 375 673 409
rect 891 375 903 409
rect 937 375 951 409
rect 981 375 995 409
rect 1029 375 1043 409
rect 1073 375 1087 409
rect 1121 375 1135 409
rect 1165 375 1179 409
rect 1213 375 1225 409
rect 247 409 307 429
rect 337 409 397 429
rect 523 409 583 429
rect 613 409 673 429
rect 891 409 951 429
rect 981 409 1043 429
rect 1073 409 1135 429
rect 1165 409 1225 429
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 719 67 753 101
rect 811 67 845 101
rect 903 67 937 101
rect 1271 67 1305 101
rect 1363 67 1397 101
rect 1455 67 1489 101
<< pdiffc >>
rect 259 307 293 341
rect 351 307 385 341
rect 535 307 569 341
rect 627 307 661 341
rect 903 307 937 341
rect 995 307 1029 341
rect 1087 307 1121 341
rect 1179 307 1213 341
rect 259 375 293 409
rect 351 375 385 409
rect 535 375 569 409
rect 627 375 661 409
rect 903 375 937 409
rect 995 375 1029 409
rect 1087 375 1121 409
rect 1179 375 1213 409
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 767 21 797 47
rect 859 21 889 47
rect 1319 21 1349 47
rect 1411 21 1441 47
rect 123 151 153 184
rect 215 151 245 184
rect 767 151 797 184
rect 859 151 889 184
rect 123 184 245 194
rect 307 184 401 194
rect 583 184 654 194
rect 767 184 889 194
rect 951 184 1073 194
rect 1135 184 1229 194
rect 1319 169 1349 197
rect 1411 169 1441 197
rect 1278 197 1349 207
rect 1411 197 1505 207
rect 123 194 167 228
rect 201 194 245 228
rect 307 194 351 228
rect 385 194 401 228
rect 583 194 604 228
rect 638 194 654 228
rect 767 194 811 228
rect 845 194 889 228
rect 951 194 995 228
rect 1029 194 1073 228
rect 1135 194 1179 228
rect 1213 194 1229 228
rect 123 228 245 238
rect 307 228 401 238
rect 583 228 654 238
rect 767 228 889 238
rect 951 228 1073 238
rect 1135 228 1229 238
rect 1278 207 1294 241
rect 1328 207 1349 241
rect 1411 207 1455 241
rect 1489 207 1505 241
rect 1278 241 1349 251
rect 1411 241 1505 251
rect 307 238 337 275
rect 583 238 613 275
rect 951 238 981 275
rect 1043 238 1073 275
rect 1135 238 1165 275
rect 307 429 337 455
rect 583 429 613 455
rect 951 429 981 455
rect 1043 429 1073 455
rect 1135 429 1165 455
<< polycont >>
rect 167 194 201 228
rect 351 194 385 228
rect 604 194 638 228
rect 811 194 845 228
rect 995 194 1029 228
rect 1179 194 1213 228
rect 1294 207 1328 241
rect 1455 207 1489 241
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 75 51 109 67
rect 167 51 201 67
rect 259 51 293 67
rect 719 51 753 67
rect 811 51 845 67
rect 903 51 937 67
rect 1271 51 1305 67
rect 1363 51 1397 67
rect 1455 51 1489 67
rect 109 85 132 101
rect 293 85 316 101
rect 75 101 132 119
rect 201 85 224 119
rect 259 101 316 119
rect 489 85 535 119
rect 880 85 903 119
rect 972 85 995 119
rect 1156 85 1179 119
rect 1305 85 1328 119
rect 719 101 753 153
rect 1179 119 1213 153
rect 1363 101 1397 153
rect 1179 153 1236 187
rect 351 119 385 194
rect 604 178 638 194
rect 788 153 845 194
rect 995 119 1029 194
rect 1179 187 1213 194
rect 151 194 167 207
rect 535 119 569 207
rect 1294 191 1328 207
rect 1455 191 1489 207
rect 75 119 109 221
rect 201 194 217 221
rect 259 119 293 221
rect 788 194 811 221
rect 144 207 167 228
rect 201 221 224 228
rect 972 221 995 228
rect 1179 228 1213 244
rect 29 221 75 255
rect 351 228 385 255
rect 638 194 661 255
rect 765 221 811 255
rect 972 228 1029 255
rect 144 228 224 289
rect 512 207 569 289
rect 1455 241 1489 289
rect 259 255 293 307
rect 512 289 592 307
rect 627 289 661 307
rect 995 291 1029 307
rect 1179 289 1213 307
rect 29 289 167 323
rect 201 289 224 323
rect 937 289 960 323
rect 385 289 408 341
rect 512 307 535 341
rect 569 307 592 341
rect 1121 289 1144 341
rect 259 341 293 357
rect 512 341 592 357
rect 627 341 661 357
rect 903 341 937 357
rect 995 341 1029 357
rect 1179 341 1213 357
rect 1294 241 1328 357
rect 1455 289 1535 357
rect 259 357 316 375
rect 351 341 408 375
rect 489 357 592 375
rect 880 357 937 375
rect 1087 341 1144 375
rect 75 323 155 391
rect 293 375 316 391
rect 385 375 408 391
rect 489 375 535 391
rect 569 375 592 391
rect 880 375 903 391
rect 1121 375 1144 391
rect 1432 357 1455 391
rect 1489 357 1535 391
rect 259 409 293 425
rect 351 409 385 425
rect 535 409 569 425
rect 627 409 661 425
rect 903 409 937 425
rect 995 409 1029 425
rect 1087 409 1121 425
rect 1179 409 1213 425
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 765 493
rect 799 459 857 493
rect 891 459 949 493
rect 983 459 1041 493
rect 1075 459 1133 493
rect 1167 459 1225 493
rect 1259 459 1317 493
rect 1351 459 1409 493
rect 1443 459 1501 493
rect 1535 459 1564 493
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 167 85 201 119
rect 351 85 385 119
rect 535 85 569 119
rect 811 85 845 119
rect 903 85 937 119
rect 995 85 1029 119
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1455 85 1489 119
rect 719 153 753 187
rect 1363 153 1397 187
rect 75 221 109 255
rect 259 221 293 255
rect 604 221 638 255
rect 811 221 845 255
rect 167 289 201 323
rect 351 289 385 323
rect 903 289 937 323
rect 1087 289 1121 323
rect 627 357 661 391
rect 995 357 1029 391
rect 1179 357 1213 391
rect 1294 357 1328 391
rect 1455 357 1489 391
rect 29 459 63 493
rect 121 459 155 493
rect 213 459 247 493
rect 305 459 339 493
rect 397 459 431 493
rect 489 459 523 493
rect 581 459 615 493
rect 673 459 707 493
rect 765 459 799 493
rect 857 459 891 493
rect 949 459 983 493
rect 1041 459 1075 493
rect 1133 459 1167 493
rect 1225 459 1259 493
rect 1317 459 1351 493
rect 1409 459 1443 493
rect 1501 459 1535 493
<< metal1 >>
rect 0 -48 1564 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 17 1564 48
rect 1486 76 1492 79
rect 155 79 213 85
rect 339 79 397 85
rect 523 79 581 85
rect 799 79 857 85
rect 891 79 949 85
rect 983 79 1041 85
rect 1167 79 1225 85
rect 1259 79 1317 85
rect 1443 79 1492 85
rect 155 85 167 119
rect 201 85 213 119
rect 247 85 351 119
rect 385 85 535 119
rect 569 85 811 119
rect 845 85 857 119
rect 891 85 903 119
rect 937 85 949 119
rect 983 85 995 119
rect 1029 85 1179 119
rect 1213 85 1271 119
rect 1305 85 1455 119
rect 1489 85 1492 119
rect 339 119 397 125
rect 523 119 581 125
rect 799 119 857 125
rect 983 119 1041 125
rect 1167 119 1225 125
rect 1259 119 1317 125
rect 1443 119 1492 125
rect 1486 125 1492 128
rect 1544 76 1550 128
rect 155 119 213 153
rect 707 147 765 153
rect 891 119 949 153
rect 1351 147 1409 153
rect 155 153 719 187
rect 753 153 1363 187
rect 1397 153 1409 187
rect 707 187 765 193
rect 1351 187 1409 193
rect 63 215 121 221
rect 247 215 305 221
rect 592 215 650 221
rect 799 215 857 221
rect 17 221 75 255
rect 109 221 259 255
rect 293 221 604 255
rect 638 221 650 255
rect 730 221 811 255
rect 845 221 1501 255
rect 63 255 121 261
rect 247 255 305 261
rect 592 255 650 261
rect 799 255 857 261
rect 155 283 213 289
rect 339 283 397 289
rect 891 283 949 289
rect 1075 283 1133 289
rect 17 289 167 323
rect 201 289 213 323
rect 259 261 293 323
rect 339 289 351 323
rect 385 289 903 323
rect 937 289 1087 323
rect 1121 289 1271 323
rect 155 323 213 329
rect 339 323 397 329
rect 891 323 949 329
rect 1075 323 1133 329
rect 1302 348 1308 351
rect 615 323 673 357
rect 983 351 1041 357
rect 1167 351 1225 357
rect 1282 351 1308 357
rect 1360 348 1366 357
rect 1443 351 1501 357
rect 615 357 627 391
rect 661 357 673 391
rect 983 357 995 391
rect 1029 357 1179 391
rect 1213 357 1294 391
rect 1360 357 1455 391
rect 1489 357 1501 391
rect 615 391 673 397
rect 983 391 1041 397
rect 1167 391 1225 397
rect 1282 391 1308 397
rect 1443 391 1501 397
rect 1302 397 1308 400
rect 1360 391 1366 400
rect 0 428 1564 459
rect 0 459 29 493
rect 63 459 121 493
rect 155 459 213 493
rect 247 459 305 493
rect 339 459 397 493
rect 431 459 489 493
rect 523 459 581 493
rect 615 459 673 493
rect 707 459 765 493
rect 799 459 857 493
rect 891 459 949 493
rect 983 459 1041 493
rect 1075 459 1133 493
rect 1167 459 1225 493
rect 1259 459 1317 493
rect 1351 459 1409 493
rect 1443 459 1501 493
rect 1535 459 1564 493
rect 0 493 1564 524
<< via1 >>
rect 1492 76 1544 128
rect 1308 348 1360 400
<< metal2 >>
rect 14 74 1550 76
rect 14 76 1492 128
rect 1544 76 1550 128
rect 14 128 1550 130
rect 14 346 1550 348
rect 14 348 1308 400
rect 1360 348 1550 400
rect 14 400 1550 402
<< labels >>
flabel locali s 765 221 799 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal2 s 14 346 1550 402 0 FreeSans 200 0 0 0 PC
port 3 nsew signal input
flabel metal2 s 14 74 1550 130 0 FreeSans 200 0 0 0 PCBAR
port 4 nsew signal input
flabel metal1 s 0 -48 1564 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 459 63 493 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 428 1564 524 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 489 357 523 391 0 FreeSans 200 0 0 0 Y_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 476
string MASKHINTS_STDCELL 0 0 1564 476
string MASKHINTS_HVTP 0 238 1564 476
string MASKHINTS_NSDM 0 0 1564 238
string MASKHINTS_PSDM 0 238 1564 476
string LEFclass CORE
string LEFsite dcs_site
string LEFsymmetry X Y
string GENERATOR generated by decalsize layout; edit cells/dcs_cdcal_buf_1.cdl, not this file
string NOTE1 width 17 sites against a lower bound of 13 sites
string NOTE2 wire cost 59305 nm after 0 shortening steps
string NOTE3 diffusion contacts 17 after 0 sharing steps
string NOTE4 rlimit 438103471 of a count of 3000000000, 1 checks sent back for faults of the drawn layout
string PLACE1 MN1 finger 0 row n drain 4140 source 3680 gate 3910
string PLACE2 MN1 finger 1 row n drain 4140 source 4600 gate 4370
string PLACE3 MN2 finger 0 row n drain 460 source 920 gate 690
string PLACE4 MN2 finger 1 row n drain 1380 source 920 gate 1150
string PLACE5 MN3 finger 0 row n drain 6900 source 6440 gate 6670
string PLACE6 MN3 finger 1 row n drain 6900 source 7360 gate 7130
string PLACE7 MP1 finger 0 row p drain 2760 source 3220 gate 2990
string PLACE8 MP2 finger 0 row p drain 1380 source 1840 gate 1610
string PLACE9 MP3 finger 0 row p drain 4600 source 5060 gate 4830
string PLACE10 MP3 finger 1 row p drain 5520 source 5060 gate 5290
string PLACE11 MP3 finger 2 row p drain 5520 source 5980 gate 5750
string SHARE1 node PCBAR row n fingers 2 not shared
string SHARE2 node Y row n fingers 2 not shared
string SHARE3 node Y_N row n fingers 2 shared
string SHARE4 node foot row n fingers 6 shared
string SHARE5 node PC row p fingers 3 shared
string SHARE6 node head row p fingers 5 shared
<< end >>
