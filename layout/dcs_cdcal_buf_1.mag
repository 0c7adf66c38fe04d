magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1050 514
<< pwell >>
rect 0 0 1012 238
<< nmos >>
rect 399 47 429 151
rect 767 47 797 151
rect 123 47 153 169
<< pmoshvt >>
rect 215 289 245 429
rect 307 289 337 429
rect 583 319 613 429
rect 859 319 889 429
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
rect 339 101 399 151
rect 429 101 489 151
rect 707 101 767 151
rect 797 101 857 151
rect 63 101 123 169
rect 153 101 213 169
<< pdiff >>
rect 155 289 215 375
rect 245 289 307 375
rect 337 289 397 375
rect 523 319 583 375
rect 613 319 673 375
rect 799 319 859 375
rect 889 319 949 375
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
rect 719 67 753 101
rect 811 67 845 101
<< pdiffc >>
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
rect 767 21 797 47
rect 123 169 153 198
rect 215 197 309 198
rect 399 151 429 198
rect 767 151 797 198
rect 215 198 337 207
rect 519 197 613 207
rect 859 197 930 207
rect 59 198 153 208
rect 381 198 447 208
rect 726 198 797 208
rect 519 207 535 241
rect 569 207 613 241
rect 859 207 880 241
rect 914 207 930 241
rect 59 208 75 242
rect 109 208 153 242
rect 215 207 259 242
rect 293 207 337 242
rect 381 208 397 242
rect 431 208 447 242
rect 726 208 742 242
rect 776 208 797 242
rect 519 241 613 251
rect 859 241 930 251
rect 59 242 153 252
rect 215 242 337 252
rect 381 242 447 252
rect 726 242 797 252
rect 215 252 245 289
rect 307 252 337 289
rect 583 251 613 319
rect 859 251 889 319
rect 215 429 245 455
rect 307 429 337 455
rect 583 429 613 455
rect 859 429 889 455
<< polycont >>
rect 535 207 569 241
rect 880 207 914 241
rect 75 208 109 242
rect 259 207 293 242
rect 397 208 431 242
rect 742 208 776 242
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
rect 661 85 719 119
rect 489 153 535 187
rect 259 119 293 207
rect 519 187 569 207
rect 880 119 914 207
rect 742 192 776 208
rect 811 101 845 221
rect 519 207 535 241
rect 569 207 585 241
rect 59 208 75 242
rect 109 208 125 242
rect 243 207 259 242
rect 293 207 309 242
rect 381 208 397 242
rect 431 208 447 242
rect 880 241 914 257
rect 742 242 776 289
rect 397 242 431 323
rect 742 289 799 323
rect 75 242 109 357
rect 167 323 201 375
rect 535 323 569 375
rect 627 119 661 375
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
rect 167 85 201 119
rect 259 85 293 119
rect 351 85 385 119
rect 443 85 477 119
rect 627 85 661 119
rect 719 85 753 119
rect 880 85 914 119
rect 535 153 569 187
rect 811 221 845 255
rect 167 289 201 323
rect 535 289 569 323
rect 75 357 109 391
rect 259 357 293 391
rect 351 357 385 391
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
rect 175 76 181 79
rect 233 76 239 79
rect 63 79 121 85
rect 155 79 181 85
rect 233 79 305 85
rect 339 79 397 85
rect 431 79 489 85
rect 615 79 673 85
rect 707 79 765 85
rect 868 79 926 85
rect 63 85 75 119
rect 109 85 121 119
rect 155 85 167 119
rect 233 85 259 119
rect 293 85 305 119
rect 339 85 351 119
rect 385 85 397 119
rect 431 85 443 119
rect 477 85 489 119
rect 546 85 627 119
rect 661 85 719 119
rect 753 85 880 119
rect 914 85 949 119
rect 155 119 181 125
rect 233 119 305 125
rect 615 119 673 125
rect 707 119 765 125
rect 868 119 926 125
rect 175 125 181 128
rect 233 125 239 128
rect 431 119 489 153
rect 523 147 581 153
rect 431 153 535 187
rect 569 153 949 187
rect 523 187 581 193
rect 63 119 121 221
rect 339 119 397 221
rect 799 215 857 221
rect 40 221 811 255
rect 845 221 857 255
rect 799 255 857 261
rect 155 283 213 289
rect 523 283 581 289
rect 132 289 167 323
rect 201 289 535 323
rect 569 289 857 323
rect 155 323 213 329
rect 523 323 581 329
rect 95 348 101 351
rect 95 351 121 357
rect 247 351 305 357
rect 339 323 397 357
rect 799 323 857 357
rect 891 187 949 357
rect 109 357 259 391
rect 293 357 305 391
rect 339 357 351 391
rect 385 357 397 391
rect 799 357 811 391
rect 845 357 857 391
rect 891 357 903 391
rect 937 357 949 391
rect 95 391 121 397
rect 247 391 305 397
rect 339 391 397 397
rect 799 391 857 397
rect 891 391 949 397
rect 37 348 43 400
rect 95 397 101 400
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
rect 181 76 233 128
rect 43 348 95 400
<< metal2 >>
rect 14 74 998 76
rect 14 76 181 128
rect 233 76 998 128
rect 14 128 998 130
rect 14 346 998 348
rect 14 348 43 400
rect 95 348 998 400
rect 14 400 998 402
<< labels >>
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 A_N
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
flabel locali s 673 85 707 119 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 Y_N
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
string NOTE2 wire cost 31430 nm after 0 shortening steps
string PLACE1 MN1 finger 0 row n drain 2300 source 1840 gate 2070
string PLACE2 MN2 finger 0 row n drain 3680 source 4140 gate 3910
string PLACE3 MN3 finger 0 row n drain 460 source 920 gate 690
string PLACE4 MP1 finger 0 row p drain 4600 source 4140 gate 4370
string PLACE5 MP2 finger 0 row p drain 3220 source 2760 gate 2990
string PLACE6 MP3 finger 0 row p drain 920 source 1380 gate 1150
string PLACE7 MP3 finger 1 row p drain 1840 source 1380 gate 1610
<< end >>
