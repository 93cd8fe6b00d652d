magic
tech sky130A
magscale 1 2
timestamp 1798172252
<< checkpaint >>
rect -869 3552 1717 3632
rect -957 3274 1717 3552
rect -985 3270 1745 3274
rect -1217 2448 2094 3270
rect -1220 350 2094 2448
rect -1220 -756 2091 350
rect -1217 -1260 2091 -756
rect -1133 -1296 2005 -1260
rect -1094 -1340 1854 -1296
rect -1057 -1341 1817 -1340
rect -1054 -1441 1817 -1341
rect -1054 -1555 1814 -1441
rect -772 -1635 1814 -1555
<< nwell >>
rect 127 -36 745 436
<< nmos >>
rect 321 1610 351 2010
rect 409 1610 439 2010
<< pmos >>
rect 221 0 257 400
rect 315 0 351 400
rect 409 0 445 400
rect 503 0 539 400
<< ndiff >>
rect 263 1998 321 2010
rect 263 1622 275 1998
rect 309 1622 321 1998
rect 263 1610 321 1622
rect 351 1998 409 2010
rect 351 1622 363 1998
rect 397 1622 409 1998
rect 351 1610 409 1622
rect 439 1998 497 2010
rect 439 1622 451 1998
rect 485 1622 497 1998
rect 439 1610 497 1622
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
<< ndiffc >>
rect 275 1622 309 1998
rect 363 1622 397 1998
rect 451 1622 485 1998
<< pdiffc >>
rect 175 12 209 388
rect 269 12 303 388
rect 363 12 397 388
rect 457 12 491 388
rect 551 12 585 388
<< psubdiff >>
rect 151 1986 209 2010
rect 151 1634 163 1986
rect 197 1634 209 1986
rect 151 1610 209 1634
rect 40 1164 98 1188
rect 40 528 52 1164
rect 86 528 98 1164
rect 40 504 98 528
<< nsubdiff >>
rect 776 1986 834 2010
rect 776 1634 788 1986
rect 822 1634 834 1986
rect 776 1610 834 1634
rect 651 376 709 400
rect 651 24 663 376
rect 697 24 709 376
rect 651 0 709 24
<< psubdiffcont >>
rect 163 1634 197 1986
rect 52 528 86 1164
<< nsubdiffcont >>
rect 788 1634 822 1986
rect 663 24 697 376
<< poly >>
rect 397 2182 451 2198
rect 397 2148 407 2182
rect 441 2148 451 2182
rect 397 2132 451 2148
rect 309 2082 363 2098
rect 309 2048 319 2082
rect 353 2048 363 2082
rect 309 2032 363 2048
rect 321 2010 351 2032
rect 409 2010 439 2132
rect 321 1584 351 1610
rect 409 1584 439 1610
rect 221 400 257 426
rect 315 400 351 426
rect 409 400 445 426
rect 503 400 539 426
rect 221 -31 257 0
rect 315 -31 351 0
rect 209 -47 363 -31
rect 209 -81 219 -47
rect 353 -81 363 -47
rect 209 -97 363 -81
rect 409 -131 445 0
rect 503 -131 539 0
rect 397 -147 551 -131
rect 397 -181 407 -147
rect 541 -181 551 -147
rect 397 -197 551 -181
<< polycont >>
rect 407 2148 441 2182
rect 319 2048 353 2082
rect 219 -81 353 -47
rect 407 -181 541 -147
<< locali >>
rect 319 2082 353 2249
rect 407 2182 441 2329
rect 391 2148 407 2182
rect 441 2148 457 2182
rect 303 2048 319 2082
rect 353 2048 369 2082
rect 163 1986 197 2002
rect 163 1618 197 1634
rect 275 1998 309 2014
rect 275 1606 309 1622
rect 363 1998 397 2014
rect 363 1606 397 1622
rect 451 1998 485 2014
rect 451 1606 485 1622
rect 788 1986 822 2002
rect 788 1618 822 1634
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
rect 663 376 697 392
rect 663 8 697 24
rect 203 -81 219 -47
rect 353 -81 369 -47
rect 222 -252 256 -81
rect 391 -181 407 -147
rect 541 -181 557 -147
rect 504 -332 538 -181
<< viali >>
rect 407 2329 441 2363
rect 319 2249 353 2283
rect 163 1634 197 1986
rect 275 1622 309 1998
rect 363 1622 397 1998
rect 451 1622 485 1998
rect 788 1634 822 1986
rect 52 528 86 1164
rect 175 12 209 92
rect 269 12 303 388
rect 363 12 397 388
rect 457 12 491 388
rect 551 12 585 92
rect 663 24 697 376
rect 222 -286 256 -252
rect 504 -366 538 -332
<< metal1 >>
rect 391 2363 457 2372
rect 391 2329 407 2363
rect 441 2329 457 2363
rect 391 2320 457 2329
rect 303 2283 369 2292
rect 303 2249 319 2283
rect 353 2249 369 2283
rect 303 2240 369 2249
rect 43 1164 95 2010
rect 154 1986 206 2010
rect 154 1634 163 1986
rect 197 1634 206 1986
rect 154 1582 206 1634
rect 266 1998 318 2010
rect 266 1622 275 1998
rect 309 1622 318 1998
rect 266 1582 318 1622
rect 154 1530 318 1582
rect 354 1998 406 2010
rect 354 1622 363 1998
rect 397 1622 406 1998
rect 354 1530 406 1622
rect 442 1998 494 2010
rect 442 1622 451 1998
rect 485 1622 494 1998
rect 442 1530 494 1622
rect 779 1986 831 2010
rect 779 1634 788 1986
rect 822 1634 831 1986
rect 43 528 52 1164
rect 86 528 95 1164
rect 43 0 95 528
rect 278 480 306 1530
rect 366 480 394 1530
rect 454 480 482 1530
rect 260 388 312 480
rect 166 92 218 104
rect 166 12 175 92
rect 209 12 218 92
rect 166 -28 218 12
rect 260 12 269 388
rect 303 12 312 388
rect 260 0 312 12
rect 354 388 406 480
rect 354 12 363 388
rect 397 12 406 388
rect 354 -28 406 12
rect 448 428 706 480
rect 448 388 500 428
rect 448 12 457 388
rect 491 12 500 388
rect 654 376 706 428
rect 448 0 500 12
rect 542 92 594 104
rect 542 12 551 92
rect 585 12 594 92
rect 542 -28 594 12
rect 654 24 663 376
rect 697 24 706 376
rect 654 0 706 24
rect 779 0 831 1634
rect 166 -80 594 -28
rect 206 -252 272 -243
rect 206 -286 222 -252
rect 256 -286 272 -252
rect 206 -295 272 -286
rect 488 -332 554 -323
rect 488 -366 504 -332
rect 538 -366 554 -332
rect 488 -375 554 -366
<< labels >>
rlabel metal1 278 991 306 1019 0 A0
port 1 nsew
rlabel metal1 454 991 482 1019 0 A1
port 2 nsew
rlabel metal1 366 991 394 1019 0 Y
port 3 nsew
rlabel metal1 391 2320 457 2372 0 S
port 4 nsew
rlabel metal1 303 2240 369 2292 0 S_B
port 5 nsew
rlabel metal1 791 991 819 1019 0 VDD
port 6 nsew
rlabel metal1 55 991 83 1019 0 VSS
port 7 nsew
<< properties >>
string FIXED_BBOX 0 -389 872 2386
string generated painted by leaf/paint.tcl from leaf/switch.tcl; do not edit
string hole 83 1542 565 2078
string kind sorted
string nwell 127 -36 745 436
string rows S_B 2240 2292 S 2320 2372 S -295 -243 S_B -375 -323
string taps 69 480 1530
string tracks 0 2010
<< end >>
