magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1142 514
<< pwell >>
rect 0 0 1104 238
<< nmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 859 47 889 131
<< pmoshvt >>
rect 399 345 429 429
rect 675 345 705 429
rect 951 345 981 429
<< ndiff >>
rect 63 47 123 67
rect 153 47 215 67
rect 245 47 305 67
rect 799 47 859 67
rect 889 47 949 67
rect 63 67 75 101
rect 109 67 123 101
rect 153 67 167 101
rect 201 67 215 101
rect 245 67 259 101
rect 293 67 305 101
rect 799 67 811 101
rect 845 67 859 101
rect 889 67 903 101
rect 937 67 949 101
rect 63 101 123 131
rect 153 101 215 131
rect 245 101 305 131
rect 799 101 859 131
rect 889 101 949 131
<< pdiff >>
rect 339 345 399 375
rect 429 345 489 375
rect 615 345 675 375
rect 705 345 765 375
rect 891 345 951 375
rect 981 345 1041 375
rect 339 375 351 409
rect 385 375 399 409
rect 429 375 443 409
rect 477 375 489 409
rect 615 375 627 409
rect 661 375 675 409
rect 705 375 719 409
rect 753 375 765 409
rect 891 375 903 409
rect 937 375 951 409
rect 981 375 995 409
rect 1029 375 1041 409
rect 339 409 399 429
rect 429 409 489 429
rect 615 409 675 429
rect 705 409 765 429
rect 891 409 951 429
rect 981 409 1041 429
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 811 67 845 101
rect 903 67 937 101
<< pdiffc >>
rect 351 375 385 409
rect 443 375 477 409
rect 627 375 661 409
rect 719 375 753 409
rect 903 375 937 409
rect 995 375 1029 409
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 859 21 889 47
rect 859 131 889 159
rect 399 159 493 169
rect 611 159 705 169
rect 795 159 889 169
rect 951 159 1045 169
rect 399 169 443 203
rect 477 169 493 203
rect 611 169 627 203
rect 661 169 705 203
rect 795 169 811 203
rect 845 169 889 203
rect 951 169 995 203
rect 1029 169 1045 203
rect 399 203 493 213
rect 611 203 705 213
rect 795 203 889 213
rect 951 203 1045 213
rect 123 131 153 254
rect 215 131 245 254
rect 59 254 153 264
rect 215 254 309 264
rect 59 264 75 298
rect 109 264 153 298
rect 215 264 259 298
rect 293 264 309 298
rect 59 298 153 308
rect 215 298 309 308
rect 399 213 429 345
rect 675 213 705 345
rect 951 213 981 345
rect 399 429 429 455
rect 675 429 705 455
rect 951 429 981 455
<< polycont >>
rect 443 169 477 203
rect 627 169 661 203
rect 811 169 845 203
rect 995 169 1029 203
rect 75 264 109 298
rect 259 264 293 298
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
rect 1075 -17 1104 17
rect 75 51 109 67
rect 167 51 201 67
rect 259 51 293 67
rect 811 51 845 67
rect 903 51 937 67
rect 293 85 339 119
rect 75 101 109 153
rect 443 119 477 169
rect 995 119 1029 169
rect 305 153 351 187
rect 427 169 443 203
rect 477 169 493 203
rect 611 169 627 203
rect 661 169 677 203
rect 795 169 811 203
rect 845 169 861 203
rect 979 169 995 203
rect 1029 169 1045 203
rect 167 101 201 221
rect 903 101 937 221
rect 29 221 109 255
rect 59 255 109 264
rect 243 264 259 289
rect 59 264 75 298
rect 109 264 125 298
rect 213 289 259 298
rect 293 264 309 298
rect 213 298 293 323
rect 811 203 845 357
rect 351 187 385 375
rect 443 323 477 375
rect 627 323 661 375
rect 719 119 753 375
rect 995 323 1029 375
rect 351 409 385 425
rect 443 409 477 425
rect 627 409 661 425
rect 719 409 753 425
rect 903 409 937 425
rect 995 409 1029 425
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
rect 1075 459 1104 493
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
rect 259 85 293 119
rect 443 85 477 119
rect 719 85 753 119
rect 811 85 845 119
rect 995 85 1029 119
rect 75 153 109 187
rect 351 153 385 187
rect 627 153 661 187
rect 167 221 201 255
rect 903 221 937 255
rect 443 289 477 323
rect 627 289 661 323
rect 995 289 1029 323
rect 811 357 845 391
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
rect 1041 459 1075 493
<< metal1 >>
rect 0 -48 1104 -17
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
rect 1075 -17 1104 17
rect 0 17 1104 48
rect 992 76 998 79
rect 247 79 305 85
rect 431 79 489 85
rect 707 79 765 85
rect 799 79 857 85
rect 934 76 940 85
rect 992 79 1041 85
rect 63 85 259 119
rect 293 85 443 119
rect 477 85 719 119
rect 753 85 765 119
rect 799 85 811 119
rect 845 85 940 119
rect 992 85 995 119
rect 1029 85 1041 119
rect 247 119 305 125
rect 431 119 489 125
rect 707 119 765 125
rect 799 119 857 125
rect 992 119 1041 125
rect 934 119 940 128
rect 992 125 998 128
rect 63 147 121 153
rect 339 147 397 153
rect 615 147 673 153
rect 63 153 75 187
rect 109 153 351 187
rect 385 153 627 187
rect 661 153 719 187
rect 63 187 121 193
rect 339 187 397 193
rect 615 187 673 193
rect 155 215 213 221
rect 891 215 949 221
rect 63 221 167 255
rect 201 221 903 255
rect 937 221 1041 255
rect 155 255 213 261
rect 891 255 949 261
rect 431 283 489 289
rect 615 283 673 289
rect 983 283 1041 289
rect 385 289 443 323
rect 477 289 627 323
rect 661 289 995 323
rect 1029 289 1041 323
rect 431 323 489 329
rect 615 323 673 329
rect 983 323 1041 329
rect 348 348 354 357
rect 799 351 857 357
rect 891 351 949 357
rect 348 357 811 391
rect 845 357 903 391
rect 937 357 949 391
rect 799 391 857 397
rect 891 391 949 397
rect 290 348 296 400
rect 348 391 354 400
rect 0 428 1104 459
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
rect 1075 459 1104 493
rect 0 493 1104 524
<< via1 >>
rect 940 76 992 128
rect 296 348 348 400
<< metal2 >>
rect 14 74 1090 76
rect 14 76 940 128
rect 992 76 1090 128
rect 14 128 1090 130
rect 14 346 1090 348
rect 14 348 296 400
rect 348 348 1090 400
rect 14 400 1090 402
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal2 s 14 346 1090 402 0 FreeSans 200 0 0 0 PC
port 3 nsew signal input
flabel metal2 s 14 74 1090 130 0 FreeSans 200 0 0 0 PCBAR
port 4 nsew signal input
flabel metal1 s 0 -48 1104 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 459 63 493 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 428 1104 524 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 305 85 339 119 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 305 153 339 187 0 FreeSans 200 0 0 0 Y_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 476
string MASKHINTS_STDCELL 0 0 1104 476
string MASKHINTS_HVTP 0 238 1104 476
string MASKHINTS_NSDM 0 0 1104 238
string MASKHINTS_PSDM 0 238 1104 476
string LEFclass CORE
string LEFsite dcs_site
string LEFsymmetry X Y
string GENERATOR generated by decalsize layout; edit cells/dcs_cdcal_buf_1.cdl, not this file
string NOTE1 width 12 sites against a lower bound of 8 sites
string NOTE2 wire cost 31470 nm after 0 shortening steps
string PLACE1 MN1 finger 0 row n drain 460 source 920 gate 690
string PLACE2 MN2 finger 0 row n drain 1380 source 920 gate 1150
string PLACE3 MN3 finger 0 row n drain 4600 source 4140 gate 4370
string PLACE4 MP1 finger 0 row p drain 1840 source 2300 gate 2070
string PLACE5 MP2 finger 0 row p drain 3680 source 3220 gate 3450
string PLACE6 MP3 finger 0 row p drain 5060 source 4600 gate 4830
<< end >>
