magic
tech sky130A
magscale 1 2
timestamp 1798172252
<< checkpaint >>
rect -537 3552 2049 3632
rect -801 3350 2049 3552
rect -838 3270 2086 3350
rect -1217 2448 2582 3270
rect -1220 350 2582 2448
rect -1220 -756 2579 350
rect -1217 -1260 2579 -756
rect -1133 -1296 2493 -1260
rect -1094 -1340 2342 -1296
rect -1057 -1341 2305 -1340
rect -1051 -1357 2305 -1341
rect -1047 -1441 2305 -1357
rect -1047 -1457 2299 -1441
rect -1047 -1555 2295 -1457
rect -291 -1635 2295 -1555
<< nwell >>
rect 127 -36 1233 436
<< nmos >>
rect 477 1610 507 2010
rect 565 1610 595 2010
rect 653 1610 683 2010
rect 741 1610 771 2010
<< pmos >>
rect 221 0 271 400
rect 329 0 379 400
rect 437 0 487 400
rect 545 0 595 400
rect 653 0 703 400
rect 761 0 811 400
rect 869 0 919 400
rect 977 0 1027 400
<< ndiff >>
rect 419 1998 477 2010
rect 419 1622 431 1998
rect 465 1622 477 1998
rect 419 1610 477 1622
rect 507 1998 565 2010
rect 507 1622 519 1998
rect 553 1622 565 1998
rect 507 1610 565 1622
rect 595 1998 653 2010
rect 595 1622 607 1998
rect 641 1622 653 1998
rect 595 1610 653 1622
rect 683 1998 741 2010
rect 683 1622 695 1998
rect 729 1622 741 1998
rect 683 1610 741 1622
rect 771 1998 829 2010
rect 771 1622 783 1998
rect 817 1622 829 1998
rect 771 1610 829 1622
<< pdiff >>
rect 163 388 221 400
rect 163 12 175 388
rect 209 12 221 388
rect 163 0 221 12
rect 271 388 329 400
rect 271 12 283 388
rect 317 12 329 388
rect 271 0 329 12
rect 379 388 437 400
rect 379 12 391 388
rect 425 12 437 388
rect 379 0 437 12
rect 487 388 545 400
rect 487 12 499 388
rect 533 12 545 388
rect 487 0 545 12
rect 595 388 653 400
rect 595 12 607 388
rect 641 12 653 388
rect 595 0 653 12
rect 703 388 761 400
rect 703 12 715 388
rect 749 12 761 388
rect 703 0 761 12
rect 811 388 869 400
rect 811 12 823 388
rect 857 12 869 388
rect 811 0 869 12
rect 919 388 977 400
rect 919 12 931 388
rect 965 12 977 388
rect 919 0 977 12
rect 1027 388 1085 400
rect 1027 12 1039 388
rect 1073 12 1085 388
rect 1027 0 1085 12
<< ndiffc >>
rect 431 1622 465 1998
rect 519 1622 553 1998
rect 607 1622 641 1998
rect 695 1622 729 1998
rect 783 1622 817 1998
<< pdiffc >>
rect 175 12 209 388
rect 283 12 317 388
rect 391 12 425 388
rect 499 12 533 388
rect 607 12 641 388
rect 715 12 749 388
rect 823 12 857 388
rect 931 12 965 388
rect 1039 12 1073 388
<< psubdiff >>
rect 307 1986 365 2010
rect 307 1634 319 1986
rect 353 1634 365 1986
rect 307 1610 365 1634
rect 40 1164 98 1188
rect 40 528 52 1164
rect 86 528 98 1164
rect 40 504 98 528
<< nsubdiff >>
rect 1264 1986 1322 2010
rect 1264 1634 1276 1986
rect 1310 1634 1322 1986
rect 1264 1610 1322 1634
rect 1139 376 1197 400
rect 1139 24 1151 376
rect 1185 24 1197 376
rect 1139 0 1197 24
<< psubdiffcont >>
rect 319 1634 353 1986
rect 52 528 86 1164
<< nsubdiffcont >>
rect 1276 1634 1310 1986
rect 1151 24 1185 376
<< poly >>
rect 641 2182 783 2198
rect 641 2148 651 2182
rect 773 2148 783 2182
rect 641 2132 783 2148
rect 465 2082 607 2098
rect 465 2048 475 2082
rect 597 2048 607 2082
rect 465 2032 607 2048
rect 477 2010 507 2032
rect 565 2010 595 2032
rect 653 2010 683 2132
rect 741 2010 771 2132
rect 477 1584 507 1610
rect 565 1584 595 1610
rect 653 1584 683 1610
rect 741 1584 771 1610
rect 221 400 271 426
rect 329 400 379 426
rect 437 400 487 426
rect 545 400 595 426
rect 653 400 703 426
rect 761 400 811 426
rect 869 400 919 426
rect 977 400 1027 426
rect 221 -31 271 0
rect 329 -31 379 0
rect 437 -31 487 0
rect 545 -31 595 0
rect 209 -47 607 -31
rect 209 -81 219 -47
rect 597 -81 607 -47
rect 209 -97 607 -81
rect 653 -131 703 0
rect 761 -131 811 0
rect 869 -131 919 0
rect 977 -131 1027 0
rect 641 -147 1039 -131
rect 641 -181 651 -147
rect 1029 -181 1039 -147
rect 641 -197 1039 -181
<< polycont >>
rect 651 2148 773 2182
rect 475 2048 597 2082
rect 219 -81 597 -47
rect 651 -181 1029 -147
<< locali >>
rect 475 2082 509 2249
rect 739 2182 773 2329
rect 635 2148 651 2182
rect 773 2148 789 2182
rect 459 2048 475 2082
rect 597 2048 613 2082
rect 319 1986 353 2002
rect 319 1618 353 1634
rect 431 1998 465 2014
rect 431 1606 465 1622
rect 519 1998 553 2014
rect 519 1606 553 1622
rect 607 1998 641 2014
rect 607 1606 641 1622
rect 695 1998 729 2014
rect 695 1606 729 1622
rect 783 1998 817 2014
rect 783 1606 817 1622
rect 1276 1986 1310 2002
rect 1276 1618 1310 1634
rect 52 1164 86 1180
rect 52 512 86 528
rect 175 388 209 404
rect 175 -4 209 12
rect 283 388 317 404
rect 283 -4 317 12
rect 391 388 425 404
rect 391 -4 425 12
rect 499 388 533 404
rect 499 -4 533 12
rect 607 388 641 404
rect 607 -4 641 12
rect 715 388 749 404
rect 715 -4 749 12
rect 823 388 857 404
rect 823 -4 857 12
rect 931 388 965 404
rect 931 -4 965 12
rect 1039 388 1073 404
rect 1039 -4 1073 12
rect 1151 376 1185 392
rect 1151 8 1185 24
rect 203 -81 219 -47
rect 597 -81 613 -47
rect 229 -252 263 -81
rect 635 -181 651 -147
rect 1029 -181 1045 -147
rect 985 -332 1019 -181
<< viali >>
rect 739 2329 773 2363
rect 475 2249 509 2283
rect 319 1634 353 1986
rect 431 1918 465 1998
rect 519 1622 553 1998
rect 607 1622 641 1998
rect 695 1622 729 1998
rect 783 1918 817 1998
rect 1276 1634 1310 1986
rect 52 528 86 1164
rect 175 12 209 92
rect 283 12 317 388
rect 391 12 425 92
rect 499 12 533 388
rect 607 12 641 388
rect 715 12 749 388
rect 823 12 857 92
rect 931 12 965 388
rect 1039 12 1073 92
rect 1151 24 1185 376
rect 229 -286 263 -252
rect 985 -366 1019 -332
<< metal1 >>
rect 723 2363 789 2372
rect 723 2329 739 2363
rect 773 2329 789 2363
rect 723 2320 789 2329
rect 459 2283 525 2292
rect 459 2249 475 2283
rect 509 2249 525 2283
rect 459 2240 525 2249
rect 422 2038 826 2090
rect 43 1164 95 2010
rect 310 1986 362 2010
rect 310 1634 319 1986
rect 353 1634 362 1986
rect 422 1998 474 2038
rect 422 1918 431 1998
rect 465 1918 474 1998
rect 422 1906 474 1918
rect 510 1998 562 2010
rect 310 1582 362 1634
rect 510 1622 519 1998
rect 553 1622 562 1998
rect 510 1582 562 1622
rect 310 1530 562 1582
rect 598 1998 650 2038
rect 598 1622 607 1998
rect 641 1622 650 1998
rect 598 1530 650 1622
rect 686 1998 738 2010
rect 686 1622 695 1998
rect 729 1622 738 1998
rect 774 1998 826 2038
rect 774 1918 783 1998
rect 817 1918 826 1998
rect 774 1906 826 1918
rect 1267 1986 1319 2010
rect 686 1530 738 1622
rect 1267 1634 1276 1986
rect 1310 1634 1319 1986
rect 43 528 52 1164
rect 86 528 95 1164
rect 43 0 95 528
rect 522 480 550 1530
rect 610 480 638 1530
rect 698 480 726 1530
rect 274 428 550 480
rect 274 388 326 428
rect 166 92 218 104
rect 166 12 175 92
rect 209 12 218 92
rect 166 -28 218 12
rect 274 12 283 388
rect 317 12 326 388
rect 490 400 550 428
rect 490 388 542 400
rect 274 0 326 12
rect 382 92 434 104
rect 382 12 391 92
rect 425 12 434 92
rect 382 -28 434 12
rect 490 12 499 388
rect 533 12 542 388
rect 490 0 542 12
rect 598 388 650 480
rect 698 428 1194 480
rect 698 400 758 428
rect 598 12 607 388
rect 641 12 650 388
rect 598 -28 650 12
rect 706 388 758 400
rect 706 12 715 388
rect 749 12 758 388
rect 922 388 974 428
rect 706 0 758 12
rect 814 92 866 104
rect 814 12 823 92
rect 857 12 866 92
rect 814 -28 866 12
rect 922 12 931 388
rect 965 12 974 388
rect 1142 376 1194 428
rect 922 0 974 12
rect 1030 92 1082 104
rect 1030 12 1039 92
rect 1073 12 1082 92
rect 1030 -28 1082 12
rect 1142 24 1151 376
rect 1185 24 1194 376
rect 1142 0 1194 24
rect 1267 0 1319 1634
rect 166 -80 1082 -28
rect 213 -252 279 -243
rect 213 -286 229 -252
rect 263 -286 279 -252
rect 213 -295 279 -286
rect 969 -332 1035 -323
rect 969 -366 985 -332
rect 1019 -366 1035 -332
rect 969 -375 1035 -366
<< labels >>
rlabel metal1 522 991 550 1019 0 A0
port 1 nsew
rlabel metal1 698 991 726 1019 0 A1
port 2 nsew
rlabel metal1 610 991 638 1019 0 Y
port 3 nsew
rlabel metal1 723 2320 789 2372 0 S
port 4 nsew
rlabel metal1 459 2240 525 2292 0 S_B
port 5 nsew
rlabel metal1 1279 991 1307 1019 0 VDD
port 6 nsew
rlabel metal1 55 991 83 1019 0 VSS
port 7 nsew
<< properties >>
string FIXED_BBOX 0 -389 1360 2386
string generated painted by leaf/paint.tcl from leaf/switch.tcl; do not edit
string hole 239 1542 897 2078
string kind sorted
string nwell 127 -36 1233 436
string rows S_B 2240 2292 S 2320 2372 S -295 -243 S_B -375 -323
string taps 69 480 1530
string tracks 0 2010
<< end >>
