magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 1142 514
<< pwell >>
rect 0 0 1104 238
<< nmos >>
rect 123 47 153 151
rect 399 47 429 151
rect 767 47 797 169
<< pmoshvt >>
rect 215 289 245 429
rect 583 289 613 429
rect 859 289 889 429
rect 951 289 981 429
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
rect 63 101 123 151
rect 153 101 213 151
rect 339 101 399 151
rect 429 101 489 151
rect 707 101 767 169
rect 797 101 857 169
<< pdiff >>
rect 155 289 215 307
rect 245 289 305 307
rect 523 289 583 307
rect 613 289 673 307
rect 799 289 859 307
rect 889 289 951 307
rect 981 289 1041 307
rect 155 307 167 341
rect 201 307 215 341
rect 245 307 259 341
rect 293 307 305 341
rect 523 307 535 341
rect 569 307 583 341
rect 613 307 627 341
rect 661 307 673 341
rect 799 307 811 341
rect 845 307 859 341
rect 889 307 903 341
rect 937 307 951 341
rect 981 307 995 341
rect 1029 307 1041 341
rect 155 341 215 375
rect 245 341 305 375
rect 523 341 583 375
rect 613 341 673 375
rect 799 341 859 375
rect 889 341 951 375
rect 981 341 1041 375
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
rect 937 375 951 409
rect 981 375 995 409
rect 1029 375 1041 409
rect 155 409 215 429
rect 245 409 305 429
rect 523 409 583 429
rect 613 409 673 429
rect 799 409 859 429
rect 889 409 951 429
rect 981 409 1041 429
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 351 67 385 101
rect 443 67 477 101
rect 719 67 753 101
rect 811 67 845 101
<< pdiffc >>
rect 167 307 201 341
rect 259 307 293 341
rect 535 307 569 341
rect 627 307 661 341
rect 811 307 845 341
rect 903 307 937 341
rect 995 307 1029 341
rect 167 375 201 409
rect 259 375 293 409
rect 535 375 569 409
rect 627 375 661 409
rect 811 375 845 409
rect 903 375 937 409
rect 995 375 1029 409
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 767 21 797 47
rect 399 151 429 197
rect 123 151 153 198
rect 767 169 797 198
rect 215 197 309 207
rect 358 197 429 207
rect 519 197 613 207
rect 841 197 907 207
rect 951 197 1022 207
rect 59 198 153 208
rect 703 198 797 208
rect 215 207 259 241
rect 293 207 309 241
rect 358 207 374 241
rect 408 207 429 241
rect 519 207 535 241
rect 569 207 613 241
rect 841 207 857 241
rect 891 207 907 241
rect 951 207 972 241
rect 1006 207 1022 241
rect 59 208 75 242
rect 109 208 153 242
rect 703 208 719 242
rect 753 208 797 242
rect 215 241 309 251
rect 358 241 429 251
rect 519 241 613 251
rect 841 241 907 251
rect 951 241 1022 251
rect 59 242 153 252
rect 703 242 797 252
rect 215 251 245 289
rect 583 251 613 289
rect 859 251 889 289
rect 951 251 981 289
rect 215 429 245 455
rect 583 429 613 455
rect 859 429 889 455
rect 951 429 981 455
<< polycont >>
rect 259 207 293 241
rect 374 207 408 241
rect 535 207 569 241
rect 857 207 891 241
rect 972 207 1006 241
rect 75 208 109 242
rect 719 208 753 242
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
rect 719 51 753 67
rect 811 51 845 67
rect 443 101 477 153
rect 293 153 339 187
rect 259 187 309 207
rect 374 191 408 207
rect 535 191 569 207
rect 972 119 1006 207
rect 167 101 201 221
rect 243 207 259 241
rect 293 207 309 241
rect 841 207 857 241
rect 891 207 907 241
rect 956 207 972 241
rect 1006 207 1022 241
rect 59 208 75 242
rect 109 208 125 242
rect 703 208 719 242
rect 753 208 769 242
rect 489 221 535 255
rect 535 255 569 257
rect 75 242 109 289
rect 167 255 201 307
rect 535 291 569 307
rect 627 187 661 307
rect 811 291 845 307
rect 995 291 1029 307
rect 29 289 109 323
rect 374 241 408 357
rect 535 341 569 357
rect 719 242 753 357
rect 811 341 845 357
rect 995 341 1029 357
rect 167 341 201 375
rect 259 341 293 375
rect 627 341 661 375
rect 903 341 937 375
rect 75 323 109 391
rect 374 357 431 391
rect 167 409 201 425
rect 259 409 293 425
rect 535 409 569 425
rect 627 409 661 425
rect 811 409 845 425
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
rect 75 85 109 119
rect 351 85 385 119
rect 719 85 753 119
rect 811 85 845 119
rect 972 85 1006 119
rect 259 153 293 187
rect 443 153 477 187
rect 627 153 661 187
rect 857 207 891 241
rect 167 221 201 255
rect 535 221 569 255
rect 259 289 293 323
rect 903 289 937 323
rect 535 357 569 391
rect 719 357 753 391
rect 811 357 845 391
rect 995 357 1029 391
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
rect 969 76 975 79
rect 63 79 121 85
rect 339 79 397 85
rect 707 79 765 85
rect 799 79 857 85
rect 911 76 917 85
rect 969 79 1018 85
rect 40 85 75 119
rect 109 85 351 119
rect 385 85 719 119
rect 753 85 765 119
rect 799 85 811 119
rect 845 85 917 119
rect 969 85 972 119
rect 1006 85 1018 119
rect 63 119 121 125
rect 339 119 397 125
rect 707 119 765 125
rect 799 119 917 125
rect 969 119 1018 125
rect 845 125 917 128
rect 969 125 975 128
rect 247 147 305 153
rect 431 147 489 153
rect 615 147 673 153
rect 63 153 259 187
rect 293 153 443 187
rect 477 153 627 187
rect 661 153 811 187
rect 247 187 305 193
rect 431 187 489 193
rect 615 187 673 193
rect 845 128 903 207
rect 155 215 213 221
rect 523 215 581 221
rect 845 207 857 241
rect 891 207 903 241
rect 845 241 903 247
rect 40 221 167 255
rect 201 221 535 255
rect 569 221 627 255
rect 155 255 213 261
rect 523 255 581 261
rect 247 283 305 289
rect 891 283 949 289
rect 109 289 259 323
rect 293 289 903 323
rect 937 289 972 323
rect 247 323 305 329
rect 891 323 949 329
rect 1003 348 1009 351
rect 523 323 581 357
rect 707 351 765 357
rect 799 351 857 357
rect 983 351 1009 357
rect 523 357 535 391
rect 569 357 581 391
rect 638 357 719 391
rect 753 357 811 391
rect 845 357 995 391
rect 523 391 581 397
rect 707 391 765 397
rect 799 391 857 397
rect 983 391 1009 397
rect 1003 397 1009 400
rect 1061 348 1067 400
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
rect 917 76 969 128
rect 1009 348 1061 400
<< metal2 >>
rect 14 74 1090 76
rect 14 76 917 128
rect 969 76 1090 128
rect 14 128 1090 130
rect 14 346 1090 348
rect 14 348 1009 400
rect 1061 348 1090 400
rect 14 400 1090 402
<< labels >>
flabel locali s 29 289 63 323 0 FreeSans 200 0 0 0 A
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
flabel locali s 305 153 339 187 0 FreeSans 200 0 0 0 Y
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
string NOTE1 width 12 sites against a lower bound of 9 sites
string NOTE2 wire cost 32890 nm after 0 shortening steps
string NOTE3 diffusion contacts 13 after 0 sharing steps
string PLACE1 MN1 finger 0 row n drain 920 source 460 gate 690
string PLACE2 MN2 finger 0 row n drain 2300 source 1840 gate 2070
string PLACE3 MN3 finger 0 row n drain 3680 source 4140 gate 3910
string PLACE4 MP1 finger 0 row p drain 920 source 1380 gate 1150
string PLACE5 MP2 finger 0 row p drain 3220 source 2760 gate 2990
string PLACE6 MP3 finger 0 row p drain 4600 source 4140 gate 4370
string PLACE7 MP3 finger 1 row p drain 4600 source 5060 gate 4830
string SHARE1 node foot row n fingers 3 not shared
string SHARE2 node PC row p fingers 2 not shared
string SHARE3 node head row p fingers 4 shared
<< end >>
