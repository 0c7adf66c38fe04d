magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1602 514
<< pwell >>
rect 0 0 1564 238
<< nmos >>
rect 123 47 153 169
rect 215 47 245 169
rect 767 47 797 169
rect 859 47 889 169
rect 951 47 981 169
rect 1043 47 1073 169
<< pmoshvt >>
rect 307 289 337 429
rect 583 289 613 429
rect 1227 275 1257 429
rect 1319 275 1349 429
rect 1411 275 1441 429
<< ndiff >>
rect 63 47 123 67
rect 153 47 215 67
rect 245 47 305 67
rect 707 47 767 67
rect 797 47 859 67
rect 889 47 951 67
rect 981 47 1043 67
rect 1073 47 1133 67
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
rect 937 67 951 101
rect 981 67 995 101
rect 1029 67 1043 101
rect 1073 67 1087 101
rect 1121 67 1133 101
rect 63 101 123 169
rect 153 101 215 169
rect 245 101 305 169
rect 707 101 767 169
rect 797 101 859 169
rect 889 101 951 169
rect 981 101 1043 169
rect 1073 101 1133 169
<< pdiff >>
rect 247 289 307 307
rect 337 289 397 307
rect 523 289 583 307
rect 613 289 673 307
rect 1167 275 1227 307
rect 1257 275 1319 307
rect 1349 275 1411 307
rect 1441 275 1501 307
rect 247 307 259 341
rect 293 307 307 341
rect 337 307 351 341
rect 385 307 397 341
rect 523 307 535 341
rect 569 307 583 341
rect 613 307 627 341
rect 661 307 673 341
rect 1167 307 1179 341
rect 1213 307 1227 341
rect 1257 307 1271 341
rect 1305 307 1319 341
rect 1349 307 1363 341
rect 1397 307 1411 341
rect 1441 307 1455 341
rect 1489 307 1501 341
rect 247 341 307 375
rect 337 341 397 375
rect 523 341 583 375
rect 613 341 673 375
rect 1167 341 1227 375
rect 1257 341 1319 375
rect 1349 341 1411 375
rect 1441 341 1501 375
rect 247 375 259 409
rect 293 375 307 409
rect 337 375 351 409
rect 385 375 397 409
rect 523 375 535 409
rect 569 375 583 409
rect 613 375 627 409
rect 661 375 673 409
rect 1167 375 1179 409
rect 1213 375 1227 409
rect 1257 375 1271 409
rect 1305 375 1319 409
rect 1349 375 1363 409
rect 1397 375 1411 409
rect 1441 375 1455 409
rect 1489 375 1501 409
rect 247 409 307 429
rect 337 409 397 429
rect 523 409 583 429
rect 613 409 673 429
rect 1167 409 1227 429
rect 1257 409 1319 429
rect 1349 409 1411 429
rect 1441 409 1501 429
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 719 67 753 101
rect 811 67 845 101
rect 903 67 937 101
rect 995 67 1029 101
rect 1087 67 1121 101
<< pdiffc >>
rect 259 307 293 341
rect 351 307 385 341
rect 535 307 569 341
rect 627 307 661 341
rect 1179 307 1213 341
rect 1271 307 1305 341
rect 1363 307 1397 341
rect 1455 307 1489 341
rect 259 375 293 409
rect 351 375 385 409
rect 535 375 569 409
rect 627 375 661 409
rect 1179 375 1213 409
rect 1271 375 1305 409
rect 1363 375 1397 409
rect 1455 375 1489 409
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 583 184 677 194
rect 1163 184 1257 194
rect 1319 184 1441 194
rect 123 169 153 197
rect 215 169 245 197
rect 767 169 797 197
rect 859 169 889 197
rect 951 169 981 197
rect 1043 169 1073 197
rect 59 197 245 207
rect 307 197 401 207
rect 767 197 889 207
rect 951 197 1073 207
rect 583 194 627 228
rect 661 194 677 228
rect 1163 194 1179 228
rect 1213 194 1257 228
rect 1319 194 1363 228
rect 1397 194 1441 228
rect 583 228 677 238
rect 1163 228 1257 238
rect 1319 228 1441 238
rect 59 207 75 241
rect 109 207 167 241
rect 201 207 245 241
rect 307 207 351 241
rect 385 207 401 241
rect 767 207 811 241
rect 845 207 889 241
rect 951 207 995 241
rect 1029 207 1073 241
rect 59 241 245 251
rect 307 241 401 251
rect 767 241 889 251
rect 951 241 1073 251
rect 1227 238 1257 275
rect 1319 238 1349 275
rect 1411 238 1441 275
rect 307 251 337 289
rect 583 238 613 289
rect 307 429 337 455
rect 583 429 613 455
rect 1227 429 1257 455
rect 1319 429 1349 455
rect 1411 429 1441 455
<< polycont >>
rect 627 194 661 228
rect 1179 194 1213 228
rect 1363 194 1397 228
rect 75 207 109 241
rect 167 207 201 241
rect 351 207 385 241
rect 811 207 845 241
rect 995 207 1029 241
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
rect 995 51 1029 67
rect 1087 51 1121 67
rect 753 85 776 101
rect 29 85 75 119
rect 328 85 351 119
rect 569 85 627 119
rect 719 101 776 119
rect 1029 85 1052 119
rect 1213 85 1271 119
rect 719 119 753 153
rect 1087 101 1121 153
rect 1179 119 1213 153
rect 1156 153 1213 194
rect 1363 119 1397 194
rect 75 153 109 207
rect 167 191 201 207
rect 328 119 385 207
rect 259 101 293 221
rect 661 194 677 221
rect 845 207 861 221
rect 611 194 627 228
rect 1156 194 1179 228
rect 1347 194 1363 228
rect 1397 194 1413 228
rect 59 207 75 241
rect 109 207 125 241
rect 201 207 224 241
rect 328 207 351 241
rect 385 207 401 241
rect 795 207 811 241
rect 845 221 891 241
rect 979 207 995 241
rect 1029 207 1045 241
rect 1455 119 1489 241
rect 1363 228 1397 244
rect 661 221 707 255
rect 811 241 891 255
rect 1179 228 1213 255
rect 75 241 109 289
rect 167 241 224 289
rect 1294 289 1328 291
rect 259 255 293 307
rect 535 119 569 307
rect 627 291 661 307
rect 1271 291 1328 307
rect 1455 289 1489 307
rect 109 289 167 323
rect 201 289 224 323
rect 1087 187 1121 323
rect 1305 307 1328 341
rect 535 341 569 357
rect 627 341 661 357
rect 995 241 1029 357
rect 1271 341 1328 357
rect 1455 341 1489 357
rect 259 341 293 375
rect 351 341 385 375
rect 466 357 569 375
rect 1179 341 1213 375
rect 1363 341 1397 375
rect 75 323 109 391
rect 466 375 535 391
rect 1305 357 1328 391
rect 259 409 293 425
rect 351 409 385 425
rect 535 409 569 425
rect 627 409 661 425
rect 1179 409 1213 425
rect 1271 409 1305 425
rect 1363 409 1397 425
rect 1455 409 1489 425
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
rect 75 85 109 119
rect 167 85 201 119
rect 351 85 385 119
rect 535 85 569 119
rect 627 85 661 119
rect 811 85 845 119
rect 903 85 937 119
rect 995 85 1029 119
rect 1179 85 1213 119
rect 1271 85 1305 119
rect 1363 85 1397 119
rect 1455 85 1489 119
rect 719 153 753 187
rect 1087 153 1121 187
rect 259 221 293 255
rect 627 221 661 255
rect 75 289 109 323
rect 167 289 201 323
rect 351 289 385 323
rect 1179 289 1213 323
rect 1363 289 1397 323
rect 627 357 661 391
rect 995 357 1029 391
rect 1271 357 1305 391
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
rect 63 79 121 85
rect 155 79 213 85
rect 339 79 397 85
rect 523 79 581 85
rect 615 79 673 85
rect 799 79 857 85
rect 891 79 949 85
rect 983 79 1041 85
rect 1167 79 1225 85
rect 1259 79 1317 85
rect 1351 79 1409 85
rect 1440 76 1446 85
rect 63 85 75 119
rect 109 85 121 119
rect 155 85 167 119
rect 201 85 213 119
rect 247 85 351 119
rect 385 85 535 119
rect 569 85 627 119
rect 661 85 811 119
rect 845 85 857 119
rect 891 85 903 119
rect 937 85 949 119
rect 983 85 995 119
rect 1029 85 1179 119
rect 1213 85 1271 119
rect 1305 85 1363 119
rect 1397 85 1446 119
rect 63 119 121 125
rect 339 119 397 125
rect 523 119 581 125
rect 615 119 673 125
rect 799 119 857 125
rect 983 119 1041 125
rect 1167 119 1225 125
rect 1259 119 1317 125
rect 1351 119 1409 125
rect 1440 119 1446 128
rect 1498 76 1504 128
rect 155 119 213 153
rect 707 147 765 153
rect 891 119 949 153
rect 1075 147 1133 153
rect 155 153 719 187
rect 753 153 1087 187
rect 1121 153 1386 187
rect 707 187 765 193
rect 1075 187 1133 193
rect 75 125 109 221
rect 247 215 305 221
rect 615 215 673 221
rect 63 221 259 255
rect 293 221 627 255
rect 661 221 811 255
rect 247 255 305 261
rect 615 255 673 261
rect 63 283 121 289
rect 155 283 213 289
rect 339 283 397 289
rect 1167 283 1225 289
rect 1351 283 1409 289
rect 63 289 75 323
rect 109 289 167 323
rect 201 289 213 323
rect 247 289 351 323
rect 385 289 1179 323
rect 1213 289 1363 323
rect 1397 289 1409 323
rect 63 323 121 329
rect 155 323 213 329
rect 339 323 397 329
rect 1167 323 1225 329
rect 1351 323 1409 329
rect 1463 348 1469 351
rect 615 323 673 357
rect 983 351 1041 357
rect 1259 351 1317 357
rect 1443 351 1469 357
rect 615 357 627 391
rect 661 357 673 391
rect 891 357 995 391
rect 1029 357 1271 391
rect 1305 357 1455 391
rect 615 391 673 397
rect 983 391 1041 397
rect 1259 391 1317 397
rect 1443 391 1469 397
rect 1463 397 1469 400
rect 1521 348 1527 400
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
rect 1446 76 1498 128
rect 1469 348 1521 400
<< metal2 >>
rect 14 74 1550 76
rect 14 76 1446 128
rect 1498 76 1550 128
rect 14 128 1550 130
rect 14 346 1550 348
rect 14 348 1469 400
rect 1521 348 1550 400
rect 14 400 1550 402
<< labels >>
flabel locali s 857 221 891 255 0 FreeSans 200 0 0 0 A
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
flabel locali s 673 221 707 255 0 FreeSans 200 0 0 0 Y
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
string NOTE2 wire cost 51190 nm after 0 shortening steps
string NOTE3 diffusion contacts 16 after 1 sharing steps
string NOTE4 rlimit 737252210 of a count of 3000000000, 35 checks sent back for faults of the drawn layout
string PLACE1 MN1 finger 0 row n drain 4140 source 3680 gate 3910
string PLACE2 MN1 finger 1 row n drain 4140 source 4600 gate 4370
string PLACE3 MN2 finger 0 row n drain 460 source 920 gate 690
string PLACE4 MN2 finger 1 row n drain 1380 source 920 gate 1150
string PLACE5 MN3 finger 0 row n drain 4600 source 5060 gate 4830
string PLACE6 MN3 finger 1 row n drain 5520 source 5060 gate 5290
string PLACE7 MP1 finger 0 row p drain 2760 source 3220 gate 2990
string PLACE8 MP2 finger 0 row p drain 1380 source 1840 gate 1610
string PLACE9 MP3 finger 0 row p drain 5980 source 6440 gate 6210
string PLACE10 MP3 finger 1 row p drain 6900 source 6440 gate 6670
string PLACE11 MP3 finger 2 row p drain 6900 source 7360 gate 7130
string SHARE1 node PCBAR row n fingers 2 shared
string SHARE2 node Y row n fingers 2 not shared
string SHARE3 node Y_N row n fingers 2 shared
string SHARE4 node foot row n fingers 6 shared
string SHARE5 node PC row p fingers 3 shared
string SHARE6 node head row p fingers 5 shared
<< end >>
