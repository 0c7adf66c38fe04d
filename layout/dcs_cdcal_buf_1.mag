magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 958 514
<< pwell >>
rect 0 0 920 238
<< nmos >>
rect 123 47 153 131
rect 399 47 429 131
rect 675 47 705 131
<< pmoshvt >>
rect 215 345 245 429
rect 491 345 521 429
rect 767 345 797 429
<< ndiff >>
rect 63 47 123 67
rect 153 47 213 67
rect 339 47 399 67
rect 429 47 489 67
rect 615 47 675 67
rect 705 47 765 67
rect 63 67 75 101
rect 109 67 123 101
rect 153 67 167 101
rect 201 67 213 101
rect 339 67 351 101
rect 385 67 399 101
rect 429 67 443 101
rect 477 67 489 101
rect 615 67 627 101
rect 661 67 675 101
rect 705 67 719 101
rect 753 67 765 101
rect 63 101 123 131
rect 153 101 213 131
rect 339 101 399 131
rect 429 101 489 131
rect 615 101 675 131
rect 705 101 765 131
<< pdiff >>
rect 155 345 215 375
rect 245 345 305 375
rect 431 345 491 375
rect 521 345 581 375
rect 707 345 767 375
rect 797 345 857 375
rect 155 375 167 409
rect 201 375 215 409
rect 245 375 259 409
rect 293 375 305 409
rect 431 375 443 409
rect 477 375 491 409
rect 521 375 535 409
rect 569 375 581 409
rect 707 375 719 409
rect 753 375 767 409
rect 797 375 811 409
rect 845 375 857 409
rect 155 409 215 429
rect 245 409 305 429
rect 431 409 491 429
rect 521 409 581 429
rect 707 409 767 429
rect 797 409 857 429
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 351 67 385 101
rect 443 67 477 101
rect 627 67 661 101
rect 719 67 753 101
<< pdiffc >>
rect 167 375 201 409
rect 259 375 293 409
rect 443 375 477 409
rect 535 375 569 409
rect 719 375 753 409
rect 811 375 845 409
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 675 21 705 47
rect 215 159 286 169
rect 215 169 236 203
rect 270 169 286 203
rect 215 203 286 213
rect 123 131 153 254
rect 399 131 429 254
rect 675 131 705 254
rect 59 254 153 264
rect 335 254 429 264
rect 491 254 585 264
rect 634 254 705 264
rect 767 254 861 264
rect 59 264 75 298
rect 109 264 153 298
rect 335 264 351 298
rect 385 264 429 298
rect 491 264 535 298
rect 569 264 585 298
rect 634 264 650 298
rect 684 264 705 298
rect 767 264 811 298
rect 845 264 861 298
rect 59 298 153 308
rect 335 298 429 308
rect 491 298 585 308
rect 634 298 705 308
rect 767 298 861 308
rect 215 213 245 345
rect 491 308 521 345
rect 767 308 797 345
rect 215 429 245 455
rect 491 429 521 455
rect 767 429 797 455
<< polycont >>
rect 236 169 270 203
rect 75 264 109 298
rect 351 264 385 298
rect 535 264 569 298
rect 650 264 684 298
rect 811 264 845 298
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
rect 891 -17 920 17
rect 75 51 109 67
rect 167 51 201 67
rect 351 51 385 67
rect 443 51 477 67
rect 627 51 661 67
rect 719 51 753 67
rect 477 85 523 119
rect 627 101 661 153
rect 236 119 270 169
rect 569 153 627 187
rect 236 203 270 219
rect 167 101 201 221
rect 719 101 753 221
rect 305 221 385 255
rect 335 255 385 264
rect 535 187 569 264
rect 650 248 684 264
rect 811 119 845 264
rect 59 264 75 298
rect 109 264 125 298
rect 335 264 351 298
rect 385 264 401 298
rect 519 264 535 298
rect 569 264 585 298
rect 684 289 707 298
rect 795 264 811 298
rect 845 264 861 298
rect 650 298 707 323
rect 75 298 109 357
rect 443 119 477 375
rect 167 409 201 425
rect 259 409 293 425
rect 443 409 477 425
rect 535 409 569 425
rect 719 409 753 425
rect 811 409 845 425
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
rect 891 459 920 493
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
rect 75 85 109 119
rect 236 85 270 119
rect 351 85 385 119
rect 443 85 477 119
rect 811 85 845 119
rect 535 153 569 187
rect 627 153 661 187
rect 167 221 201 255
rect 719 221 753 255
rect 75 357 109 391
rect 167 357 201 391
rect 259 357 293 391
rect 535 357 569 391
rect 719 357 753 391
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
<< metal1 >>
rect 0 -48 920 -17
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
rect 891 -17 920 17
rect 0 17 920 48
rect 256 76 262 79
rect 63 79 121 85
rect 198 76 204 85
rect 256 79 282 85
rect 339 79 397 85
rect 431 79 489 85
rect 799 79 857 85
rect 63 85 75 119
rect 109 85 204 119
rect 270 85 305 119
rect 339 85 351 119
rect 385 85 397 119
rect 431 85 443 119
rect 477 85 811 119
rect 845 85 857 119
rect 63 119 121 125
rect 256 119 282 125
rect 431 119 489 125
rect 799 119 857 125
rect 198 119 204 128
rect 256 125 262 128
rect 523 147 581 153
rect 615 147 673 153
rect 431 153 535 187
rect 569 153 627 187
rect 661 153 857 187
rect 523 187 581 193
rect 615 187 673 193
rect 155 215 213 221
rect 339 119 397 221
rect 707 215 765 221
rect 109 221 167 255
rect 201 221 719 255
rect 753 221 765 255
rect 155 255 213 261
rect 707 255 765 261
rect 95 348 101 351
rect 95 351 121 357
rect 155 351 213 357
rect 247 351 305 357
rect 523 351 581 357
rect 707 351 765 357
rect 799 187 857 357
rect 109 357 167 391
rect 201 357 213 391
rect 247 357 259 391
rect 293 357 535 391
rect 569 357 719 391
rect 753 357 765 391
rect 799 357 811 391
rect 845 357 857 391
rect 95 391 121 397
rect 155 391 213 397
rect 247 391 305 397
rect 523 391 581 397
rect 707 391 765 397
rect 799 391 857 397
rect 37 348 43 400
rect 95 397 101 400
rect 0 428 920 459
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
rect 891 459 920 493
rect 0 493 920 524
<< via1 >>
rect 204 76 256 128
rect 43 348 95 400
<< metal2 >>
rect 14 74 906 76
rect 14 76 204 128
rect 256 76 906 128
rect 14 128 906 130
rect 14 346 906 348
rect 14 348 43 400
rect 95 348 906 400
rect 14 400 906 402
<< labels >>
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 673 289 707 323 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel metal2 s 14 346 906 402 0 FreeSans 200 0 0 0 PC
port 3 nsew signal input
flabel metal2 s 14 74 906 130 0 FreeSans 200 0 0 0 PCBAR
port 4 nsew signal input
flabel metal1 s 0 -48 920 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 459 63 493 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 428 920 524 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 581 153 615 187 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 489 85 523 119 0 FreeSans 200 0 0 0 Y_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 476
string MASKHINTS_STDCELL 0 0 920 476
string MASKHINTS_HVTP 0 238 920 476
string MASKHINTS_NSDM 0 0 920 238
string MASKHINTS_PSDM 0 238 920 476
string LEFclass CORE
string LEFsite dcs_site
string LEFsymmetry X Y
string GENERATOR generated by decalsize layout; edit cells/dcs_cdcal_buf_1.cdl, not this file
string NOTE1 width 10 sites against a lower bound of 9 sites
string NOTE2 wire cost 25420 nm after 0 shortening steps
string PLACE1 MN1 finger 0 row n drain 2300 source 1840 gate 2070
string PLACE2 MN2 finger 0 row n drain 3220 source 3680 gate 3450
string PLACE3 MN3 finger 0 row n drain 920 source 460 gate 690
string PLACE4 MP1 finger 0 row p drain 2300 source 2760 gate 2530
string PLACE5 MP2 finger 0 row p drain 4140 source 3680 gate 3910
string PLACE6 MP3 finger 0 row p drain 1380 source 920 gate 1150
<< end >>
