magic
tech sky130A
magscale 1 2
timestamp 1798167041
<< checkpaint >>
rect -984 3352 1602 3432
rect -1078 3074 1602 3352
rect -1109 3070 1633 3074
rect -1233 1696 1645 3070
rect -1270 -1296 1682 1696
rect -1081 -1341 1605 -1296
rect -1078 -1441 1605 -1341
rect -1078 -1555 1602 -1441
rect -984 -1635 1602 -1555
<< nwell >>
rect -10 -36 422 436
<< nmos >>
rect 200 1610 230 1810
rect 294 1610 324 1810
<< pmos >>
rect 197 0 233 400
rect 291 0 327 400
<< ndiff >>
rect 139 1798 200 1810
rect 139 1622 151 1798
rect 185 1622 200 1798
rect 139 1610 200 1622
rect 230 1798 294 1810
rect 230 1622 245 1798
rect 279 1622 294 1798
rect 230 1610 294 1622
rect 324 1798 385 1810
rect 324 1622 339 1798
rect 373 1622 385 1798
rect 324 1610 385 1622
<< pdiff >>
rect 139 388 197 400
rect 139 12 151 388
rect 185 12 197 388
rect 139 0 197 12
rect 233 388 291 400
rect 233 12 245 388
rect 279 12 291 388
rect 233 0 291 12
rect 327 388 385 400
rect 327 12 339 388
rect 373 12 385 388
rect 327 0 385 12
<< ndiffc >>
rect 151 1622 185 1798
rect 245 1622 279 1798
rect 339 1622 373 1798
<< pdiffc >>
rect 151 12 185 388
rect 245 12 279 388
rect 339 12 373 388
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
rect 282 1982 336 1998
rect 282 1948 292 1982
rect 326 1948 336 1982
rect 282 1932 336 1948
rect 188 1882 242 1898
rect 188 1848 198 1882
rect 232 1848 242 1882
rect 188 1832 242 1848
rect 200 1810 230 1832
rect 294 1810 324 1932
rect 200 1584 230 1610
rect 294 1584 324 1610
rect 197 400 233 426
rect 291 400 327 426
rect 197 -31 233 0
rect 185 -47 245 -31
rect 185 -81 195 -47
rect 235 -81 245 -47
rect 185 -97 245 -81
rect 291 -131 327 0
rect 279 -147 339 -131
rect 279 -181 289 -147
rect 329 -181 339 -147
rect 279 -197 339 -181
<< polycont >>
rect 292 1948 326 1982
rect 198 1848 232 1882
rect 195 -81 235 -47
rect 289 -181 329 -147
<< locali >>
rect 198 1882 232 2049
rect 292 1982 326 2129
rect 276 1948 292 1982
rect 326 1948 342 1982
rect 182 1848 198 1882
rect 232 1848 248 1882
rect 39 1786 73 1802
rect 39 1618 73 1634
rect 151 1798 185 1814
rect 151 1606 185 1622
rect 245 1798 279 1814
rect 245 1606 279 1622
rect 339 1798 373 1814
rect 339 1606 373 1622
rect 39 376 73 392
rect 39 8 73 24
rect 151 388 185 404
rect 151 -4 185 12
rect 245 388 279 404
rect 245 -4 279 12
rect 339 388 373 404
rect 339 -4 373 12
rect 179 -81 195 -47
rect 235 -81 251 -47
rect 198 -252 232 -81
rect 273 -181 289 -147
rect 329 -181 345 -147
rect 292 -332 326 -181
<< viali >>
rect 292 2129 326 2163
rect 198 2049 232 2083
rect 39 1634 73 1786
rect 151 1622 185 1798
rect 245 1622 279 1798
rect 339 1622 373 1798
rect 39 24 73 376
rect 151 12 185 388
rect 245 12 279 388
rect 339 12 373 388
rect 198 -286 232 -252
rect 292 -366 326 -332
<< metal1 >>
rect 276 2163 342 2172
rect 276 2129 292 2163
rect 326 2129 342 2163
rect 276 2120 342 2129
rect 182 2083 248 2092
rect 182 2049 198 2083
rect 232 2049 248 2083
rect 182 2040 248 2049
rect 30 1786 82 1810
rect 30 1634 39 1786
rect 73 1634 82 1786
rect 30 1610 82 1634
rect 142 1798 194 1810
rect 142 1622 151 1798
rect 185 1622 194 1798
rect 142 1610 194 1622
rect 236 1798 288 1810
rect 236 1622 245 1798
rect 279 1622 288 1798
rect 236 1610 288 1622
rect 330 1798 382 1810
rect 330 1622 339 1798
rect 373 1622 382 1798
rect 330 1610 382 1622
rect 154 400 182 1610
rect 248 400 276 1610
rect 342 400 370 1610
rect 30 376 82 400
rect 30 24 39 376
rect 73 24 82 376
rect 30 0 82 24
rect 142 388 194 400
rect 142 12 151 388
rect 185 12 194 388
rect 142 0 194 12
rect 236 388 288 400
rect 236 12 245 388
rect 279 12 288 388
rect 236 0 288 12
rect 330 388 382 400
rect 330 12 339 388
rect 373 12 382 388
rect 330 0 382 12
rect 182 -252 248 -243
rect 182 -286 198 -252
rect 232 -286 248 -252
rect 182 -295 248 -286
rect 276 -332 342 -323
rect 276 -366 292 -332
rect 326 -366 342 -332
rect 276 -375 342 -366
<< labels >>
rlabel metal1 154 991 182 1019 0 A0
port 1 nsew
rlabel metal1 248 991 276 1019 0 Y
port 3 nsew
rlabel metal1 342 991 370 1019 0 A1
port 2 nsew
rlabel metal1 276 2120 342 2172 0 S
port 4 nsew
rlabel metal1 182 2040 248 2092 0 S_B
port 5 nsew
rlabel metal1 42 1610 70 1810 0 PW
port 6 nsew
rlabel metal1 42 0 70 400 0 NW
port 7 nsew
<< properties >>
string FIXED_BBOX 0 -389 412 2186
string generated painted by leaf/paint.tcl from leaf/switch.tcl; do not edit
string hole 1542 1878 41
string kind row
string nwell -10 -36 10 436
string rows S_B 2040 2092 S 2120 2172 S -295 -243 S_B -375 -323
string taps 56 400 1610
string tracks 0 1810
<< end >>
