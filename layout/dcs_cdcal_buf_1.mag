magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1050 514
<< pwell >>
rect 0 0 1012 238
<< nmos >>
rect 123 47 153 131
rect 399 47 429 131
rect 767 47 797 131
<< pmoshvt >>
rect 215 345 245 429
rect 583 345 613 429
rect 859 345 889 429
<< ndiff >>
rect 63 47 123 67
rect 153 47 213 67
rect 339 47 399 67
rect 429 47 489 67
rect 707 47 767 67
rect 797 47 857 67
rect 63 67 75 101
rect 109 67 123 101
rect 153 67 167 101
rect 201 67 213 101
rect 339 67 351 101
rect 385 67 399 101
rect 429 67 443 101
rect 477 67 489 101
rect 707 67 719 101
rect 753 67 767 101
rect 797 67 811 101
rect 845 67 857 101
rect 63 101 123 131
rect 153 101 213 131
rect 339 101 399 131
rect 429 101 489 131
rect 707 101 767 131
rect 797 101 857 131
<< pdiff >>
rect 155 345 215 375
rect 245 345 305 375
rect 523 345 583 375
rect 613 345 673 375
rect 799 345 859 375
rect 889 345 949 375
rect 155 375 167 409
rect 201 375 215 409
rect 245 375 259 409
rect 293 375 305 409
rect 523 375 535 409
rect 569 375 583 409
rect 613 375 627 409
rect 661 375 673 409
rect 799 375 811 409
rect 845 375 859 409
rect 889 375 903 409
rect 937 375 949 409
rect 155 409 215 429
rect 245 409 305 429
rect 523 409 583 429
rect 613 409 673 429
rect 799 409 859 429
rect 889 409 949 429
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 351 67 385 101
rect 443 67 477 101
rect 719 67 753 101
rect 811 67 845 101
<< pdiffc >>
rect 167 375 201 409
rect 259 375 293 409
rect 535 375 569 409
rect 627 375 661 409
rect 811 375 845 409
rect 903 375 937 409
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 767 21 797 47
rect 123 131 153 159
rect 59 159 153 169
rect 215 159 309 169
rect 583 159 654 169
rect 859 159 953 169
rect 59 169 75 203
rect 109 169 153 203
rect 215 169 259 203
rect 293 169 309 203
rect 583 169 604 203
rect 638 169 654 203
rect 859 169 903 203
rect 937 169 953 203
rect 59 203 153 213
rect 215 203 309 213
rect 583 203 654 213
rect 859 203 953 213
rect 399 131 429 254
rect 767 131 797 254
rect 358 254 429 264
rect 703 254 797 264
rect 358 264 374 298
rect 408 264 429 298
rect 703 264 719 298
rect 753 264 797 298
rect 358 298 429 308
rect 703 298 797 308
rect 215 213 245 345
rect 583 213 613 345
rect 859 213 889 345
rect 215 429 245 455
rect 583 429 613 455
rect 859 429 889 455
<< polycont >>
rect 75 169 109 203
rect 259 169 293 203
rect 604 169 638 203
rect 903 169 937 203
rect 374 264 408 298
rect 719 264 753 298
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
rect 983 -17 1012 17
rect 75 51 109 67
rect 167 51 201 67
rect 351 51 385 67
rect 443 51 477 67
rect 719 51 753 67
rect 811 51 845 67
rect 581 85 604 119
rect 167 101 201 153
rect 351 101 385 153
rect 719 101 753 153
rect 259 119 293 169
rect 604 119 638 169
rect 59 169 75 203
rect 109 169 125 203
rect 243 169 259 203
rect 293 169 309 203
rect 887 169 903 203
rect 937 169 953 203
rect 604 203 638 219
rect 443 101 477 221
rect 903 203 937 221
rect 477 221 535 255
rect 673 221 753 255
rect 374 248 408 264
rect 703 255 753 264
rect 703 264 719 298
rect 753 264 769 298
rect 75 203 109 357
rect 374 298 408 357
rect 535 255 569 375
rect 811 119 845 375
rect 374 357 431 391
rect 167 409 201 425
rect 259 409 293 425
rect 535 409 569 425
rect 627 409 661 425
rect 811 409 845 425
rect 903 409 937 425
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
rect 983 459 1012 493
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
rect 75 85 109 119
rect 259 85 293 119
rect 604 85 638 119
rect 811 85 845 119
rect 167 153 201 187
rect 351 153 385 187
rect 719 153 753 187
rect 443 221 477 255
rect 535 221 569 255
rect 903 221 937 255
rect 75 357 109 391
rect 167 357 201 391
rect 259 357 293 391
rect 627 357 661 391
rect 903 357 937 391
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
<< metal1 >>
rect 0 -48 1012 -17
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
rect 983 -17 1012 17
rect 0 17 1012 48
rect 60 76 66 85
rect 118 76 124 85
rect 247 79 305 85
rect 592 79 650 85
rect 799 79 857 85
rect 17 85 66 119
rect 118 85 259 119
rect 293 85 466 119
rect 546 85 604 119
rect 638 85 811 119
rect 845 85 926 119
rect 247 119 305 125
rect 592 119 650 125
rect 799 119 857 125
rect 60 119 66 128
rect 118 119 124 128
rect 155 147 213 153
rect 339 147 397 153
rect 707 147 765 153
rect 155 153 167 187
rect 201 153 351 187
rect 385 153 719 187
rect 753 153 880 187
rect 155 187 213 193
rect 339 187 397 193
rect 707 187 765 193
rect 431 215 489 221
rect 523 215 581 221
rect 891 215 949 221
rect 362 221 443 255
rect 477 221 535 255
rect 569 221 903 255
rect 937 221 949 255
rect 431 255 489 261
rect 523 255 581 261
rect 891 255 949 261
rect 129 348 135 351
rect 187 348 193 351
rect 63 351 135 357
rect 187 351 213 357
rect 247 351 305 357
rect 615 351 673 357
rect 891 351 949 357
rect 63 357 75 391
rect 109 357 135 391
rect 201 357 213 391
rect 247 357 259 391
rect 293 357 627 391
rect 661 357 903 391
rect 937 357 949 391
rect 63 391 135 397
rect 187 391 213 397
rect 247 391 305 397
rect 615 391 673 397
rect 891 391 949 397
rect 129 397 135 400
rect 187 397 193 400
rect 0 428 1012 459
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
rect 983 459 1012 493
rect 0 493 1012 524
<< via1 >>
rect 66 76 118 128
rect 135 348 187 400
<< metal2 >>
rect 14 74 998 76
rect 14 76 66 128
rect 118 76 998 128
rect 14 128 998 130
rect 14 346 998 348
rect 14 348 135 400
rect 187 348 998 400
rect 14 400 998 402
<< labels >>
flabel locali s 397 357 431 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 673 221 707 255 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal2 s 14 346 998 402 0 FreeSans 200 0 0 0 PC
port 3 nsew signal input
flabel metal2 s 14 74 998 130 0 FreeSans 200 0 0 0 PCBAR
port 4 nsew signal input
flabel metal1 s 0 -48 1012 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 459 63 493 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 428 1012 524 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 581 85 615 119 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 Y_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 476
string MASKHINTS_STDCELL 0 0 1012 476
string MASKHINTS_HVTP 0 238 1012 476
string MASKHINTS_NSDM 0 0 1012 238
string MASKHINTS_PSDM 0 238 1012 476
string LEFclass CORE
string LEFsite dcs_site
string LEFsymmetry X Y
string GENERATOR generated by decalsize layout; edit cells/dcs_cdcal_buf_1.cdl, not this file
string NOTE1 width 11 sites against a lower bound of 9 sites
string NOTE2 wire cost 26805 nm after 0 shortening steps
string PLACE1 MN1 finger 0 row n drain 2300 source 1840 gate 2070
string PLACE2 MN2 finger 0 row n drain 4140 source 3680 gate 3910
string PLACE3 MN3 finger 0 row n drain 920 source 460 gate 690
string PLACE4 MP1 finger 0 row p drain 2760 source 3220 gate 2990
string PLACE5 MP2 finger 0 row p drain 4140 source 4600 gate 4370
string PLACE6 MP3 finger 0 row p drain 1380 source 920 gate 1150
<< end >>
