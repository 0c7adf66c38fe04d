magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1142 514
<< pwell >>
rect 0 0 1104 238
<< nmos >>
rect 399 47 429 151
rect 951 47 981 151
rect 123 47 153 169
<< pmoshvt >>
rect 215 289 245 429
rect 307 289 337 429
rect 583 289 613 429
rect 859 289 889 429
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
rect 339 101 399 151
rect 429 101 489 151
rect 891 101 951 151
rect 981 101 1041 151
rect 63 101 123 169
rect 153 101 213 169
<< pdiff >>
rect 155 289 215 307
rect 245 289 307 307
rect 337 289 397 307
rect 523 289 583 307
rect 613 289 673 307
rect 799 289 859 307
rect 889 289 949 307
rect 155 307 167 341
rect 201 307 215 341
rect 245 307 259 341
rect 293 307 307 341
rect 337 307 351 341
rect 385 307 397 341
rect 523 307 535 341
rect 569 307 583 341
rect 613 307 627 341
rect 661 307 673 341
rect 799 307 811 341
rect 845 307 859 341
rect 889 307 903 341
rect 937 307 949 341
rect 155 341 215 375
rect 245 341 307 375
rect 337 341 397 375
rect 523 341 583 375
rect 613 341 673 375
rect 799 341 859 375
rect 889 341 949 375
rect 155 375 167 409
rect 201 375 215 409
rect 245 375 259 409
rect 293 375 307 409
rect 337 375 351 409
rect 385 375 397 409
rect 523 375 535 409
rect 569 375 583 409
rect 613 375 627 409
rect 661 375 673 409
rect 799 375 811 409
rect 845 375 859 409
rect 889 375 903 409
rect 937 375 949 409
rect 155 409 215 429
rect 245 409 307 429
rect 337 409 397 429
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
rect 167 307 201 341
rect 259 307 293 341
rect 351 307 385 341
rect 535 307 569 341
rect 627 307 661 341
rect 811 307 845 341
rect 903 307 937 341
rect 167 375 201 409
rect 259 375 293 409
rect 351 375 385 409
rect 535 375 569 409
rect 627 375 661 409
rect 811 375 845 409
rect 903 375 937 409
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 951 21 981 47
rect 123 169 153 197
rect 951 151 981 197
rect 399 151 429 198
rect 59 197 153 207
rect 519 197 613 207
rect 951 197 1045 207
rect 215 198 337 208
rect 399 198 470 208
rect 795 198 889 208
rect 59 207 75 241
rect 109 207 153 241
rect 519 207 535 241
rect 569 207 613 241
rect 951 207 995 241
rect 1029 207 1045 241
rect 215 208 259 242
rect 293 208 337 242
rect 399 208 420 242
rect 454 208 470 242
rect 795 208 811 242
rect 845 208 889 242
rect 59 241 153 251
rect 519 241 613 251
rect 951 241 1045 251
rect 215 242 337 252
rect 399 242 470 252
rect 795 242 889 252
rect 215 252 245 289
rect 307 252 337 289
rect 583 251 613 289
rect 859 252 889 289
rect 215 429 245 455
rect 307 429 337 455
rect 583 429 613 455
rect 859 429 889 455
<< polycont >>
rect 75 207 109 241
rect 535 207 569 241
rect 995 207 1029 241
rect 259 208 293 242
rect 420 208 454 242
rect 811 208 845 242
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
rect 385 85 408 119
rect 788 85 811 119
rect 167 101 201 153
rect 259 119 293 153
rect 259 153 339 187
rect 420 192 454 207
rect 535 191 569 207
rect 259 187 316 208
rect 397 207 454 208
rect 811 119 845 208
rect 979 207 995 208
rect 109 207 125 221
rect 903 101 937 221
rect 59 207 75 241
rect 109 221 155 241
rect 293 208 316 241
rect 972 208 995 241
rect 1029 207 1045 241
rect 236 208 259 242
rect 293 241 309 242
rect 397 208 420 242
rect 795 208 811 242
rect 845 208 861 242
rect 397 242 454 255
rect 489 221 535 255
rect 811 242 845 255
rect 535 255 569 257
rect 420 255 454 258
rect 75 241 155 289
rect 627 119 661 289
rect 972 241 1029 289
rect 75 289 224 307
rect 351 291 385 307
rect 535 291 569 307
rect 627 289 684 307
rect 903 255 937 307
rect 75 307 167 323
rect 972 289 1075 323
rect 201 307 224 341
rect 661 307 684 341
rect 75 323 109 357
rect 167 341 224 357
rect 259 341 293 357
rect 351 341 385 357
rect 535 341 569 357
rect 627 341 684 357
rect 259 357 316 375
rect 627 357 707 375
rect 811 341 845 375
rect 903 341 937 375
rect 201 357 224 391
rect 293 375 316 391
rect 661 375 707 391
rect 972 323 1029 391
rect 167 409 201 425
rect 259 409 293 425
rect 351 409 385 425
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
rect 351 85 385 119
rect 443 85 477 119
rect 627 85 661 119
rect 811 85 845 119
rect 995 85 1029 119
rect 167 153 201 187
rect 535 221 569 255
rect 903 221 937 255
rect 259 289 293 323
rect 811 289 845 323
rect 75 357 109 391
rect 167 357 201 391
rect 351 357 385 391
rect 535 357 569 391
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
rect 339 79 397 85
rect 431 79 489 85
rect 615 79 673 85
rect 799 79 857 85
rect 983 79 1041 85
rect 72 85 75 119
rect 109 85 259 119
rect 293 85 305 119
rect 339 85 351 119
rect 385 85 397 119
rect 431 85 443 119
rect 477 85 627 119
rect 661 85 811 119
rect 845 85 857 119
rect 983 85 995 119
rect 1029 85 1041 119
rect 72 119 121 125
rect 247 119 305 125
rect 431 119 489 125
rect 615 119 673 125
rect 799 119 857 125
rect 14 76 20 128
rect 72 125 78 128
rect 155 147 213 153
rect 339 119 397 153
rect 983 119 1041 153
rect 132 153 167 187
rect 201 153 1041 187
rect 155 187 213 193
rect 523 215 581 221
rect 891 215 949 221
rect 477 221 535 255
rect 569 221 903 255
rect 937 221 949 255
rect 523 255 581 261
rect 891 255 949 261
rect 247 283 305 289
rect 799 283 857 289
rect 224 289 259 323
rect 293 289 811 323
rect 845 289 857 323
rect 247 323 305 329
rect 799 323 857 329
rect 129 348 135 351
rect 187 348 193 351
rect 63 351 135 357
rect 187 351 213 357
rect 339 351 397 357
rect 523 323 581 357
rect 40 357 75 391
rect 109 357 135 391
rect 201 357 351 391
rect 385 357 420 391
rect 523 357 535 391
rect 569 357 581 391
rect 63 391 135 397
rect 187 391 213 397
rect 339 391 397 397
rect 523 391 581 397
rect 129 397 135 400
rect 187 397 193 400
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
rect 135 348 187 400
<< metal2 >>
rect 14 74 1090 76
rect 14 76 20 128
rect 72 76 1090 128
rect 14 128 1090 130
rect 14 346 1090 348
rect 14 348 135 400
rect 187 348 1090 400
rect 14 400 1090 402
<< labels >>
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 1041 289 1075 323 0 FreeSans 200 0 0 0 A_N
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
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 673 357 707 391 0 FreeSans 200 0 0 0 Y_N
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
string NOTE1 width 12 sites against a lower bound of 9 sites
string NOTE2 wire cost 33565 nm after 8 shortening steps
string NOTE3 diffusion contacts 13 after 0 sharing steps
string NOTE4 rlimit 161218491 of a count of 3000000000, 1 checks sent back for faults of the drawn layout
string PLACE1 MN1 finger 0 row n drain 2300 source 1840 gate 2070
string PLACE2 MN2 finger 0 row n drain 4600 source 5060 gate 4830
string PLACE3 MN3 finger 0 row n drain 920 source 460 gate 690
string PLACE4 MP1 finger 0 row p drain 3220 source 2760 gate 2990
string PLACE5 MP2 finger 0 row p drain 4600 source 4140 gate 4370
string PLACE6 MP3 finger 0 row p drain 1380 source 920 gate 1150
string PLACE7 MP3 finger 1 row p drain 1380 source 1840 gate 1610
string SHARE1 node foot row n fingers 3 not shared
string SHARE2 node PC row p fingers 2 not shared
string SHARE3 node head row p fingers 4 shared
<< end >>
