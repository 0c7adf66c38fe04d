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
rect 399 47 429 131
rect 951 47 981 131
<< pmoshvt >>
rect 215 345 245 429
rect 583 345 613 429
rect 859 345 889 429
<< ndiff >>
rect 63 47 123 67
rect 153 47 213 67
rect 339 47 399 67
rect 429 47 489 67
rect 891 47 951 67
rect 981 47 1041 67
rect 63 67 75 101
rect 109 67 123 101
rect 153 67 167 101
rect 201 67 213 101
rect 339 67 351 101
rect 385 67 399 101
rect 429 67 443 101
rect 477 67 489 101
rect 891 67 903 101
rect 937 67 951 101
rect 981 67 995 101
rect 1029 67 1041 101
rect 63 101 123 131
rect 153 101 213 131
rect 339 101 399 131
rect 429 101 489 131
rect 891 101 951 131
rect 981 101 1041 131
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
rect 903 67 937 101
rect 995 67 1029 101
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
rect 951 21 981 47
rect 123 131 153 159
rect 59 159 153 169
rect 215 159 309 169
rect 795 159 889 169
rect 59 169 75 203
rect 109 169 153 203
rect 215 169 259 203
rect 293 169 309 203
rect 795 169 811 203
rect 845 169 889 203
rect 59 203 153 213
rect 215 203 309 213
rect 795 203 889 213
rect 399 131 429 254
rect 951 131 981 254
rect 381 254 447 264
rect 519 254 613 264
rect 951 254 1045 264
rect 381 264 397 298
rect 431 264 447 298
rect 519 264 535 298
rect 569 264 613 298
rect 951 264 995 298
rect 1029 264 1045 298
rect 381 298 447 308
rect 519 298 613 308
rect 951 298 1045 308
rect 215 213 245 345
rect 583 308 613 345
rect 859 213 889 345
rect 215 429 245 455
rect 583 429 613 455
rect 859 429 889 455
<< polycont >>
rect 75 169 109 203
rect 259 169 293 203
rect 811 169 845 203
rect 397 264 431 298
rect 535 264 569 298
rect 995 264 1029 298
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
rect 351 51 385 67
rect 443 51 477 67
rect 903 51 937 67
rect 995 51 1029 67
rect 477 85 523 119
rect 167 101 201 153
rect 351 101 385 153
rect 995 101 1029 153
rect 259 119 293 169
rect 811 119 845 169
rect 59 169 75 203
rect 109 169 125 203
rect 243 169 259 203
rect 293 169 309 203
rect 795 169 811 203
rect 845 169 861 203
rect 903 101 937 221
rect 489 221 535 255
rect 995 221 1075 255
rect 519 255 569 264
rect 995 255 1045 264
rect 381 264 397 298
rect 431 264 447 298
rect 519 264 535 298
rect 569 264 585 298
rect 979 264 995 298
rect 1029 264 1045 298
rect 75 203 109 357
rect 627 119 661 375
rect 903 255 937 375
rect 397 298 431 391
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
rect 75 85 109 119
rect 259 85 293 119
rect 443 85 477 119
rect 627 85 661 119
rect 811 85 845 119
rect 167 153 201 187
rect 351 153 385 187
rect 995 153 1029 187
rect 535 221 569 255
rect 903 221 937 255
rect 75 357 109 391
rect 167 357 201 391
rect 259 357 293 391
rect 535 357 569 391
rect 811 357 845 391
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
rect 72 76 78 79
rect 72 79 121 85
rect 247 79 305 85
rect 431 79 489 85
rect 615 79 673 85
rect 799 79 857 85
rect 72 85 75 119
rect 109 85 259 119
rect 293 85 305 119
rect 339 85 443 119
rect 477 85 627 119
rect 661 85 811 119
rect 845 85 1041 119
rect 72 119 121 125
rect 247 119 305 125
rect 431 119 489 125
rect 615 119 673 125
rect 799 119 857 125
rect 14 76 20 128
rect 72 125 78 128
rect 155 147 213 153
rect 339 147 397 153
rect 983 147 1041 153
rect 109 153 167 187
rect 201 153 351 187
rect 385 153 995 187
rect 1029 153 1041 187
rect 155 187 213 193
rect 339 187 397 193
rect 983 187 1041 193
rect 523 215 581 221
rect 891 215 949 221
rect 477 221 535 255
rect 569 221 903 255
rect 937 221 1041 255
rect 523 255 581 261
rect 891 255 949 261
rect 106 348 112 351
rect 164 348 170 351
rect 63 351 112 357
rect 164 351 213 357
rect 247 351 305 357
rect 523 351 581 357
rect 799 351 857 357
rect 63 357 75 391
rect 109 357 112 391
rect 164 357 167 391
rect 201 357 213 391
rect 247 357 259 391
rect 293 357 535 391
rect 569 357 811 391
rect 845 357 903 391
rect 63 391 112 397
rect 164 391 213 397
rect 247 391 305 397
rect 523 391 581 397
rect 799 391 857 397
rect 106 397 112 400
rect 164 397 170 400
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
rect 20 76 72 128
rect 112 348 164 400
<< metal2 >>
rect 14 74 1090 76
rect 14 76 20 128
rect 72 76 1090 128
rect 14 128 1090 130
rect 14 346 1090 348
rect 14 348 112 400
rect 164 348 1090 400
rect 14 400 1090 402
<< labels >>
flabel locali s 1041 221 1075 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 397 357 431 391 0 FreeSans 200 0 0 0 A_N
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
flabel locali s 489 85 523 119 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 Y_N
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
string NOTE1 width 12 sites against a lower bound of 7 sites
string NOTE2 wire cost 27935 nm after 0 shortening steps
<< end >>
