magic
tech sky130A
magscale 1 2
timestamp 1798167041
<< checkpaint >>
rect -993 3352 1593 3432
rect -1081 3074 1593 3352
rect -1109 3070 1621 3074
rect -1233 1696 1633 3070
rect -1270 -1296 1670 1696
rect -1081 -1555 1593 -1296
rect -993 -1635 1593 -1555
<< nwell >>
rect -10 -36 410 436
<< nmos >>
rect 197 1610 227 1810
rect 285 1610 315 1810
<< pmos >>
rect 197 0 227 400
rect 285 0 315 400
<< ndiff >>
rect 139 1798 197 1810
rect 139 1622 151 1798
rect 185 1622 197 1798
rect 139 1610 197 1622
rect 227 1798 285 1810
rect 227 1622 239 1798
rect 273 1622 285 1798
rect 227 1610 285 1622
rect 315 1798 373 1810
rect 315 1622 327 1798
rect 361 1622 373 1798
rect 315 1610 373 1622
<< pdiff >>
rect 139 388 197 400
rect 139 12 151 388
rect 185 12 197 388
rect 139 0 197 12
rect 227 388 285 400
rect 227 12 239 388
rect 273 12 285 388
rect 227 0 285 12
rect 315 388 373 400
rect 315 12 327 388
rect 361 12 373 388
rect 315 0 373 12
<< ndiffc >>
rect 151 1622 185 1798
rect 239 1622 273 1798
rect 327 1622 361 1798
<< pdiffc >>
rect 151 12 185 388
rect 239 12 273 388
rect 327 12 361 388
<< psubdiff >>
rect 27 1786 85 1810
rect 27 1634 39 1786
rect 73 1634 85 1786
rect 27 1610 85 1634
<< nsubdiff >>
rect 27 376 85 400
rect 27 24 39 376
rect 73 24 85 376
rect 27 0 85 24
<< psubdiffcont >>
rect 39 1634 73 1786
<< nsubdiffcont >>
rect 39 24 73 376
<< poly >>
rect 273 1982 327 1998
rect 273 1948 283 1982
rect 317 1948 327 1982
rect 273 1932 327 1948
rect 185 1882 239 1898
rect 185 1848 195 1882
rect 229 1848 239 1882
rect 185 1832 239 1848
rect 197 1810 227 1832
rect 285 1810 315 1932
rect 197 1584 227 1610
rect 285 1584 315 1610
rect 197 400 227 426
rect 285 400 315 426
rect 197 -31 227 0
rect 185 -47 239 -31
rect 185 -81 195 -47
rect 229 -81 239 -47
rect 185 -97 239 -81
rect 285 -131 315 0
rect 273 -147 327 -131
rect 273 -181 283 -147
rect 317 -181 327 -147
rect 273 -197 327 -181
<< polycont >>
rect 283 1948 317 1982
rect 195 1848 229 1882
rect 195 -81 229 -47
rect 283 -181 317 -147
<< locali >>
rect 195 1882 229 2049
rect 283 1982 317 2129
rect 267 1948 283 1982
rect 317 1948 333 1982
rect 179 1848 195 1882
rect 229 1848 245 1882
rect 39 1786 73 1802
rect 39 1618 73 1634
rect 151 1798 185 1814
rect 151 1606 185 1622
rect 239 1798 273 1814
rect 239 1606 273 1622
rect 327 1798 361 1814
rect 327 1606 361 1622
rect 39 376 73 392
rect 39 8 73 24
rect 151 388 185 404
rect 151 -4 185 12
rect 239 388 273 404
rect 239 -4 273 12
rect 327 388 361 404
rect 327 -4 361 12
rect 179 -81 195 -47
rect 229 -81 245 -47
rect 195 -252 229 -81
rect 267 -181 283 -147
rect 317 -181 333 -147
rect 283 -332 317 -181
<< viali >>
rect 283 2129 317 2163
rect 195 2049 229 2083
rect 39 1634 73 1786
rect 151 1622 185 1798
rect 239 1622 273 1798
rect 327 1622 361 1798
rect 39 24 73 376
rect 151 12 185 388
rect 239 12 273 388
rect 327 12 361 388
rect 195 -286 229 -252
rect 283 -366 317 -332
<< metal1 >>
rect 267 2163 333 2172
rect 267 2129 283 2163
rect 317 2129 333 2163
rect 267 2120 333 2129
rect 179 2083 245 2092
rect 179 2049 195 2083
rect 229 2049 245 2083
rect 179 2040 245 2049
rect 30 1786 82 1810
rect 30 1634 39 1786
rect 73 1634 82 1786
rect 30 1610 82 1634
rect 142 1798 194 1810
rect 142 1622 151 1798
rect 185 1622 194 1798
rect 142 1610 194 1622
rect 230 1798 282 1810
rect 230 1622 239 1798
rect 273 1622 282 1798
rect 230 1610 282 1622
rect 318 1798 370 1810
rect 318 1622 327 1798
rect 361 1622 370 1798
rect 318 1610 370 1622
rect 154 400 182 1610
rect 242 400 270 1610
rect 330 400 358 1610
rect 30 376 82 400
rect 30 24 39 376
rect 73 24 82 376
rect 30 0 82 24
rect 142 388 194 400
rect 142 12 151 388
rect 185 12 194 388
rect 142 0 194 12
rect 230 388 282 400
rect 230 12 239 388
rect 273 12 282 388
rect 230 0 282 12
rect 318 388 370 400
rect 318 12 327 388
rect 361 12 370 388
rect 318 0 370 12
rect 179 -252 245 -243
rect 179 -286 195 -252
rect 229 -286 245 -252
rect 179 -295 245 -286
rect 267 -332 333 -323
rect 267 -366 283 -332
rect 317 -366 333 -332
rect 267 -375 333 -366
<< labels >>
rlabel metal1 154 991 182 1019 0 A0
port 1 nsew
rlabel metal1 242 991 270 1019 0 Y
port 3 nsew
rlabel metal1 330 991 358 1019 0 A1
port 2 nsew
rlabel metal1 267 2120 333 2172 0 S
port 4 nsew
rlabel metal1 179 2040 245 2092 0 S_B
port 5 nsew
rlabel metal1 42 1610 70 1810 0 PW
port 6 nsew
rlabel metal1 42 0 70 400 0 NW
port 7 nsew
<< properties >>
string FIXED_BBOX 0 -389 400 2186
string generated painted by leaf/paint.tcl from leaf/switch.tcl; do not edit
string hole 1542 1878 41
string kind row
string nwell -10 -36 10 436
string rows S_B 2040 2092 S 2120 2172 S -295 -243 S_B -375 -323
string taps 56 400 1610
string tracks 0 1810
<< end >>
