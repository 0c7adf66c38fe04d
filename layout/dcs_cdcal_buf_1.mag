magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 238 958 514
<< pwell >>
rect 0 0 920 238
<< nmos >>
rect 215 47 245 131
rect 491 47 521 131
rect 767 47 797 131
<< pmoshvt >>
rect 123 345 153 429
rect 399 345 429 429
rect 675 345 705 429
<< ndiff >>
rect 155 47 215 67
rect 245 47 305 67
rect 431 47 491 67
rect 521 47 581 67
rect 707 47 767 67
rect 797 47 857 67
rect 155 67 167 101
rect 201 67 215 101
rect 245 67 259 101
rect 293 67 305 101
rect 431 67 443 101
rect 477 67 491 101
rect 521 67 535 101
rect 569 67 581 101
rect 707 67 719 101
rect 753 67 767 101
rect 797 67 811 101
rect 845 67 857 101
rect 155 101 215 131
rect 245 101 305 131
rect 431 101 491 131
rect 521 101 581 131
rect 707 101 767 131
rect 797 101 857 131
<< pdiff >>
rect 63 345 123 375
rect 153 345 213 375
rect 339 345 399 375
rect 429 345 489 375
rect 615 345 675 375
rect 705 345 765 375
rect 63 375 75 409
rect 109 375 123 409
rect 153 375 167 409
rect 201 375 213 409
rect 339 375 351 409
rect 385 375 399 409
rect 429 375 443 409
rect 477 375 489 409
rect 615 375 627 409
rect 661 375 675 409
rect 705 375 719 409
rect 753 375 765 409
rect 63 409 123 429
rect 153 409 213 429
rect 339 409 399 429
rect 429 409 489 429
rect 615 409 675 429
rect 705 409 765 429
<< ndiffc >>
rect 167 67 201 101
rect 259 67 293 101
rect 443 67 477 101
rect 535 67 569 101
rect 719 67 753 101
rect 811 67 845 101
<< pdiffc >>
rect 75 375 109 409
rect 167 375 201 409
rect 351 375 385 409
rect 443 375 477 409
rect 627 375 661 409
rect 719 375 753 409
<< poly >>
rect 215 21 245 47
rect 491 21 521 47
rect 767 21 797 47
rect 215 131 245 254
rect 491 131 521 254
rect 767 131 797 254
rect 59 254 153 264
rect 215 254 286 264
rect 335 254 429 264
rect 491 254 585 264
rect 634 254 705 264
rect 767 254 861 264
rect 59 264 75 298
rect 109 264 153 298
rect 215 264 236 298
rect 270 264 286 298
rect 335 264 351 298
rect 385 264 429 298
rect 491 264 535 298
rect 569 264 585 298
rect 634 264 650 298
rect 684 264 705 298
rect 767 264 811 298
rect 845 264 861 298
rect 59 298 153 308
rect 215 298 286 308
rect 335 298 429 308
rect 491 298 585 308
rect 634 298 705 308
rect 767 298 861 308
rect 123 308 153 345
rect 399 308 429 345
rect 675 308 705 345
rect 123 429 153 455
rect 399 429 429 455
rect 675 429 705 455
<< polycont >>
rect 75 264 109 298
rect 236 264 270 298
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
rect 167 51 201 67
rect 259 51 293 67
rect 443 51 477 67
rect 535 51 569 67
rect 719 51 753 67
rect 811 51 845 67
rect 29 85 75 119
rect 259 101 293 153
rect 293 153 351 187
rect 167 101 201 221
rect 719 101 753 221
rect 535 221 615 255
rect 75 119 109 264
rect 236 248 270 264
rect 351 187 385 264
rect 535 255 569 264
rect 650 119 684 264
rect 811 248 845 264
rect 213 289 236 298
rect 335 264 351 298
rect 385 264 401 298
rect 75 298 109 314
rect 535 298 569 314
rect 650 298 684 314
rect 213 298 270 323
rect 811 298 845 357
rect 443 119 477 375
rect 75 409 109 425
rect 167 409 201 425
rect 351 409 385 425
rect 443 409 477 425
rect 627 409 661 425
rect 719 409 753 425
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
rect 443 85 477 119
rect 535 85 569 119
rect 650 85 684 119
rect 811 85 845 119
rect 259 153 293 187
rect 351 153 385 187
rect 167 221 201 255
rect 719 221 753 255
rect 75 357 109 391
rect 167 357 201 391
rect 351 357 385 391
rect 627 357 661 391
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
rect 681 76 687 79
rect 63 79 121 85
rect 431 79 489 85
rect 523 79 581 85
rect 638 79 687 85
rect 739 76 745 85
rect 799 79 857 85
rect 63 85 75 119
rect 109 85 443 119
rect 477 85 489 119
rect 523 85 535 119
rect 569 85 581 119
rect 638 85 650 119
rect 684 85 687 119
rect 739 85 811 119
rect 845 85 903 119
rect 63 119 121 125
rect 431 119 489 125
rect 638 119 687 125
rect 799 119 857 125
rect 681 125 687 128
rect 739 119 745 128
rect 247 147 305 153
rect 339 147 397 153
rect 63 153 259 187
rect 293 153 351 187
rect 385 153 489 187
rect 247 187 305 193
rect 339 187 397 193
rect 155 215 213 221
rect 523 119 581 221
rect 707 215 765 221
rect 155 221 167 255
rect 201 221 719 255
rect 753 221 857 255
rect 155 255 213 261
rect 707 255 765 261
rect 727 348 733 351
rect 785 348 791 351
rect 63 187 121 357
rect 155 351 213 357
rect 339 351 397 357
rect 615 351 673 357
rect 707 351 733 357
rect 785 351 857 357
rect 63 357 75 391
rect 109 357 121 391
rect 155 357 167 391
rect 201 357 351 391
rect 385 357 627 391
rect 661 357 673 391
rect 707 357 719 391
rect 785 357 811 391
rect 845 357 903 391
rect 63 391 121 397
rect 155 391 213 397
rect 339 391 397 397
rect 615 391 673 397
rect 707 391 733 397
rect 785 391 857 397
rect 727 397 733 400
rect 785 397 791 400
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
rect 687 76 739 128
rect 733 348 785 400
<< metal2 >>
rect 14 74 906 76
rect 14 76 687 128
rect 739 76 906 128
rect 14 128 906 130
rect 14 346 906 348
rect 14 348 733 400
rect 785 348 906 400
rect 14 400 906 402
<< labels >>
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 A_N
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
flabel locali s 29 85 63 119 0 FreeSans 200 0 0 0 Y
port 9 nsew signal output
flabel locali s 305 153 339 187 0 FreeSans 200 0 0 0 Y_N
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
string NOTE2 wire cost 26835 nm after 0 shortening steps
string PLACE1 MN1 finger 0 row n drain 1380 source 920 gate 1150
string PLACE2 MN2 finger 0 row n drain 2300 source 2760 gate 2530
string PLACE3 MN3 finger 0 row n drain 3680 source 4140 gate 3910
string PLACE4 MP1 finger 0 row p drain 460 source 920 gate 690
string PLACE5 MP2 finger 0 row p drain 2300 source 1840 gate 2070
string PLACE6 MP3 finger 0 row p drain 3220 source 3680 gate 3450
<< end >>
