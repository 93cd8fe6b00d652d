magic
tech sky130A
magscale 1 2
timestamp 1798172252
<< checkpaint >>
rect -593 3552 1993 3632
rect -857 3350 1993 3552
rect -894 3270 2030 3350
rect -1217 2448 2470 3270
rect -1220 350 2470 2448
rect -1220 -756 2467 350
rect -1217 -1260 2467 -756
rect -1133 -1296 2381 -1260
rect -1094 -1340 2230 -1296
rect -1057 -1341 2193 -1340
rect -1054 -1441 2193 -1341
rect -1054 -1555 2190 -1441
rect -396 -1635 2190 -1555
<< nwell >>
rect 127 -36 1121 436
<< nmos >>
rect 421 1610 451 2010
rect 509 1610 539 2010
rect 597 1610 627 2010
rect 685 1610 715 2010
<< pmos >>
rect 221 0 257 400
rect 315 0 351 400
rect 409 0 445 400
rect 503 0 539 400
rect 597 0 633 400
rect 691 0 727 400
rect 785 0 821 400
rect 879 0 915 400
<< ndiff >>
rect 363 1998 421 2010
rect 363 1622 375 1998
rect 409 1622 421 1998
rect 363 1610 421 1622
rect 451 1998 509 2010
rect 451 1622 463 1998
rect 497 1622 509 1998
rect 451 1610 509 1622
rect 539 1998 597 2010
rect 539 1622 551 1998
rect 585 1622 597 1998
rect 539 1610 597 1622
rect 627 1998 685 2010
rect 627 1622 639 1998
rect 673 1622 685 1998
rect 627 1610 685 1622
rect 715 1998 773 2010
rect 715 1622 727 1998
rect 761 1622 773 1998
rect 715 1610 773 1622
<< pdiff >>
rect 163 388 221 400
rect 163 12 175 388
rect 209 12 221 388
rect 163 0 221 12
rect 257 388 315 400
rect 257 12 269 388
rect 303 12 315 388
rect 257 0 315 12
rect 351 388 409 400
rect 351 12 363 388
rect 397 12 409 388
rect 351 0 409 12
rect 445 388 503 400
rect 445 12 457 388
rect 491 12 503 388
rect 445 0 503 12
rect 539 388 597 400
rect 539 12 551 388
rect 585 12 597 388
rect 539 0 597 12
rect 633 388 691 400
rect 633 12 645 388
rect 679 12 691 388
rect 633 0 691 12
rect 727 388 785 400
rect 727 12 739 388
rect 773 12 785 388
rect 727 0 785 12
rect 821 388 879 400
rect 821 12 833 388
rect 867 12 879 388
rect 821 0 879 12
rect 915 388 973 400
rect 915 12 927 388
rect 961 12 973 388
rect 915 0 973 12
<< ndiffc >>
rect 375 1622 409 1998
rect 463 1622 497 1998
rect 551 1622 585 1998
rect 639 1622 673 1998
rect 727 1622 761 1998
<< pdiffc >>
rect 175 12 209 388
rect 269 12 303 388
rect 363 12 397 388
rect 457 12 491 388
rect 551 12 585 388
rect 645 12 679 388
rect 739 12 773 388
rect 833 12 867 388
rect 927 12 961 388
<< psubdiff >>
rect 251 1986 309 2010
rect 251 1634 263 1986
rect 297 1634 309 1986
rect 251 1610 309 1634
rect 40 1164 98 1188
rect 40 528 52 1164
rect 86 528 98 1164
rect 40 504 98 528
<< nsubdiff >>
rect 1152 1986 1210 2010
rect 1152 1634 1164 1986
rect 1198 1634 1210 1986
rect 1152 1610 1210 1634
rect 1027 376 1085 400
rect 1027 24 1039 376
rect 1073 24 1085 376
rect 1027 0 1085 24
<< psubdiffcont >>
rect 263 1634 297 1986
rect 52 528 86 1164
<< nsubdiffcont >>
rect 1164 1634 1198 1986
rect 1039 24 1073 376
<< poly >>
rect 585 2182 727 2198
rect 585 2148 595 2182
rect 717 2148 727 2182
rect 585 2132 727 2148
rect 409 2082 551 2098
rect 409 2048 419 2082
rect 541 2048 551 2082
rect 409 2032 551 2048
rect 421 2010 451 2032
rect 509 2010 539 2032
rect 597 2010 627 2132
rect 685 2010 715 2132
rect 421 1584 451 1610
rect 509 1584 539 1610
rect 597 1584 627 1610
rect 685 1584 715 1610
rect 221 400 257 426
rect 315 400 351 426
rect 409 400 445 426
rect 503 400 539 426
rect 597 400 633 426
rect 691 400 727 426
rect 785 400 821 426
rect 879 400 915 426
rect 221 -31 257 0
rect 315 -31 351 0
rect 409 -31 445 0
rect 503 -31 539 0
rect 209 -47 551 -31
rect 209 -81 219 -47
rect 541 -81 551 -47
rect 209 -97 551 -81
rect 597 -131 633 0
rect 691 -131 727 0
rect 785 -131 821 0
rect 879 -131 915 0
rect 585 -147 927 -131
rect 585 -181 595 -147
rect 917 -181 927 -147
rect 585 -197 927 -181
<< polycont >>
rect 595 2148 717 2182
rect 419 2048 541 2082
rect 219 -81 541 -47
rect 595 -181 917 -147
<< locali >>
rect 419 2082 453 2249
rect 683 2182 717 2329
rect 579 2148 595 2182
rect 717 2148 733 2182
rect 403 2048 419 2082
rect 541 2048 557 2082
rect 263 1986 297 2002
rect 263 1618 297 1634
rect 375 1998 409 2014
rect 375 1606 409 1622
rect 463 1998 497 2014
rect 463 1606 497 1622
rect 551 1998 585 2014
rect 551 1606 585 1622
rect 639 1998 673 2014
rect 639 1606 673 1622
rect 727 1998 761 2014
rect 727 1606 761 1622
rect 1164 1986 1198 2002
rect 1164 1618 1198 1634
rect 52 1164 86 1180
rect 52 512 86 528
rect 175 388 209 404
rect 175 -4 209 12
rect 269 388 303 404
rect 269 -4 303 12
rect 363 388 397 404
rect 363 -4 397 12
rect 457 388 491 404
rect 457 -4 491 12
rect 551 388 585 404
rect 551 -4 585 12
rect 645 388 679 404
rect 645 -4 679 12
rect 739 388 773 404
rect 739 -4 773 12
rect 833 388 867 404
rect 833 -4 867 12
rect 927 388 961 404
rect 927 -4 961 12
rect 1039 376 1073 392
rect 1039 8 1073 24
rect 203 -81 219 -47
rect 541 -81 557 -47
rect 222 -252 256 -81
rect 579 -181 595 -147
rect 917 -181 933 -147
rect 880 -332 914 -181
<< viali >>
rect 683 2329 717 2363
rect 419 2249 453 2283
rect 263 1634 297 1986
rect 375 1918 409 1998
rect 463 1622 497 1998
rect 551 1622 585 1998
rect 639 1622 673 1998
rect 727 1918 761 1998
rect 1164 1634 1198 1986
rect 52 528 86 1164
rect 175 12 209 92
rect 269 12 303 388
rect 363 12 397 92
rect 457 12 491 388
rect 551 12 585 388
rect 645 12 679 388
rect 739 12 773 92
rect 833 12 867 388
rect 927 12 961 92
rect 1039 24 1073 376
rect 222 -286 256 -252
rect 880 -366 914 -332
<< metal1 >>
rect 667 2363 733 2372
rect 667 2329 683 2363
rect 717 2329 733 2363
rect 667 2320 733 2329
rect 403 2283 469 2292
rect 403 2249 419 2283
rect 453 2249 469 2283
rect 403 2240 469 2249
rect 366 2038 770 2090
rect 43 1164 95 2010
rect 254 1986 306 2010
rect 254 1634 263 1986
rect 297 1634 306 1986
rect 366 1998 418 2038
rect 366 1918 375 1998
rect 409 1918 418 1998
rect 366 1906 418 1918
rect 454 1998 506 2010
rect 254 1582 306 1634
rect 454 1622 463 1998
rect 497 1622 506 1998
rect 454 1582 506 1622
rect 254 1530 506 1582
rect 542 1998 594 2038
rect 542 1622 551 1998
rect 585 1622 594 1998
rect 542 1530 594 1622
rect 630 1998 682 2010
rect 630 1622 639 1998
rect 673 1622 682 1998
rect 718 1998 770 2038
rect 718 1918 727 1998
rect 761 1918 770 1998
rect 718 1906 770 1918
rect 1155 1986 1207 2010
rect 630 1530 682 1622
rect 1155 1634 1164 1986
rect 1198 1634 1207 1986
rect 43 528 52 1164
rect 86 528 95 1164
rect 43 0 95 528
rect 466 480 494 1530
rect 554 480 582 1530
rect 642 480 670 1530
rect 260 428 500 480
rect 260 388 312 428
rect 166 92 218 104
rect 166 12 175 92
rect 209 12 218 92
rect 166 -28 218 12
rect 260 12 269 388
rect 303 12 312 388
rect 448 388 500 428
rect 260 0 312 12
rect 354 92 406 104
rect 354 12 363 92
rect 397 12 406 92
rect 354 -28 406 12
rect 448 12 457 388
rect 491 12 500 388
rect 448 0 500 12
rect 542 388 594 480
rect 542 12 551 388
rect 585 12 594 388
rect 542 -28 594 12
rect 636 428 1082 480
rect 636 388 688 428
rect 636 12 645 388
rect 679 12 688 388
rect 824 388 876 428
rect 636 0 688 12
rect 730 92 782 104
rect 730 12 739 92
rect 773 12 782 92
rect 730 -28 782 12
rect 824 12 833 388
rect 867 12 876 388
rect 1030 376 1082 428
rect 824 0 876 12
rect 918 92 970 104
rect 918 12 927 92
rect 961 12 970 92
rect 918 -28 970 12
rect 1030 24 1039 376
rect 1073 24 1082 376
rect 1030 0 1082 24
rect 1155 0 1207 1634
rect 166 -80 970 -28
rect 206 -252 272 -243
rect 206 -286 222 -252
rect 256 -286 272 -252
rect 206 -295 272 -286
rect 864 -332 930 -323
rect 864 -366 880 -332
rect 914 -366 930 -332
rect 864 -375 930 -366
<< labels >>
rlabel metal1 466 991 494 1019 0 A0
port 1 nsew
rlabel metal1 642 991 670 1019 0 A1
port 2 nsew
rlabel metal1 554 991 582 1019 0 Y
port 3 nsew
rlabel metal1 667 2320 733 2372 0 S
port 4 nsew
rlabel metal1 403 2240 469 2292 0 S_B
port 5 nsew
rlabel metal1 1167 991 1195 1019 0 VDD
port 6 nsew
rlabel metal1 55 991 83 1019 0 VSS
port 7 nsew
<< properties >>
string FIXED_BBOX 0 -389 1248 2386
string generated painted by leaf/paint.tcl from leaf/switch.tcl; do not edit
string hole 183 1542 841 2078
string kind sorted
string nwell 127 -36 1121 436
string rows S_B 2240 2292 S 2320 2372 S -295 -243 S_B -375 -323
string taps 69 480 1530
string tracks 0 2010
<< end >>
