magic
tech sky130A
magscale 1 2
timestamp 1798170864
<< checkpaint >>
rect -1260 -1260 2646 2379
<< nwell >>
rect 0 535 1386 1119
<< nmos >>
rect 186 131 216 331
rect 274 131 304 331
rect 474 131 504 331
rect 562 131 592 331
rect 882 131 912 331
rect 1082 131 1112 331
rect 1170 131 1200 331
<< pmos >>
rect 98 571 128 971
rect 186 571 216 971
rect 274 571 304 971
rect 474 571 504 971
rect 562 571 592 971
rect 762 571 792 971
rect 1082 571 1112 971
rect 1170 571 1200 971
rect 1258 571 1288 971
<< ndiff >>
rect 128 319 186 331
rect 128 143 140 319
rect 174 143 186 319
rect 128 131 186 143
rect 216 319 274 331
rect 216 143 228 319
rect 262 143 274 319
rect 216 131 274 143
rect 304 319 362 331
rect 304 143 316 319
rect 350 143 362 319
rect 304 131 362 143
rect 416 319 474 331
rect 416 143 428 319
rect 462 143 474 319
rect 416 131 474 143
rect 504 319 562 331
rect 504 143 516 319
rect 550 143 562 319
rect 504 131 562 143
rect 592 319 650 331
rect 592 143 604 319
rect 638 143 650 319
rect 592 131 650 143
rect 824 319 882 331
rect 824 143 836 319
rect 870 143 882 319
rect 824 131 882 143
rect 912 319 970 331
rect 912 143 924 319
rect 958 143 970 319
rect 912 131 970 143
rect 1024 319 1082 331
rect 1024 143 1036 319
rect 1070 143 1082 319
rect 1024 131 1082 143
rect 1112 319 1170 331
rect 1112 143 1124 319
rect 1158 143 1170 319
rect 1112 131 1170 143
rect 1200 319 1258 331
rect 1200 143 1212 319
rect 1246 143 1258 319
rect 1200 131 1258 143
<< pdiff >>
rect 40 959 98 971
rect 40 583 52 959
rect 86 583 98 959
rect 40 571 98 583
rect 128 959 186 971
rect 128 583 140 959
rect 174 583 186 959
rect 128 571 186 583
rect 216 959 274 971
rect 216 583 228 959
rect 262 583 274 959
rect 216 571 274 583
rect 304 959 362 971
rect 304 583 316 959
rect 350 583 362 959
rect 304 571 362 583
rect 416 959 474 971
rect 416 583 428 959
rect 462 583 474 959
rect 416 571 474 583
rect 504 959 562 971
rect 504 583 516 959
rect 550 583 562 959
rect 504 571 562 583
rect 592 959 650 971
rect 592 583 604 959
rect 638 583 650 959
rect 592 571 650 583
rect 704 959 762 971
rect 704 583 716 959
rect 750 583 762 959
rect 704 571 762 583
rect 792 959 850 971
rect 792 583 804 959
rect 838 583 850 959
rect 792 571 850 583
rect 1024 959 1082 971
rect 1024 583 1036 959
rect 1070 583 1082 959
rect 1024 571 1082 583
rect 1112 959 1170 971
rect 1112 583 1124 959
rect 1158 583 1170 959
rect 1112 571 1170 583
rect 1200 959 1258 971
rect 1200 583 1212 959
rect 1246 583 1258 959
rect 1200 571 1258 583
rect 1288 959 1346 971
rect 1288 583 1300 959
rect 1334 583 1346 959
rect 1288 571 1346 583
<< ndiffc >>
rect 140 143 174 319
rect 228 143 262 319
rect 316 143 350 319
rect 428 143 462 319
rect 516 143 550 319
rect 604 143 638 319
rect 836 143 870 319
rect 924 143 958 319
rect 1036 143 1070 319
rect 1124 143 1158 319
rect 1212 143 1246 319
<< pdiffc >>
rect 52 583 86 959
rect 140 583 174 959
rect 228 583 262 959
rect 316 583 350 959
rect 428 583 462 959
rect 516 583 550 959
rect 604 583 638 959
rect 716 583 750 959
rect 804 583 838 959
rect 1036 583 1070 959
rect 1124 583 1158 959
rect 1212 583 1246 959
rect 1300 583 1334 959
<< psubdiff >>
rect 40 65 1346 77
rect 40 31 64 65
rect 1322 31 1346 65
rect 40 19 1346 31
<< nsubdiff >>
rect 40 1071 1346 1083
rect 40 1037 64 1071
rect 1322 1037 1346 1071
rect 40 1025 1346 1037
<< psubdiffcont >>
rect 64 31 1322 65
<< nsubdiffcont >>
rect 64 1037 1322 1071
<< poly >>
rect 98 971 128 997
rect 186 971 216 997
rect 274 971 304 997
rect 474 971 504 997
rect 562 971 592 997
rect 762 971 792 997
rect 1082 971 1112 997
rect 1170 971 1200 997
rect 1258 971 1288 997
rect 98 540 128 571
rect 186 540 216 571
rect 274 540 304 571
rect 86 524 316 540
rect 86 490 96 524
rect 130 490 184 524
rect 218 490 272 524
rect 306 490 316 524
rect 86 474 316 490
rect 186 331 216 474
rect 274 331 304 474
rect 474 419 504 571
rect 562 540 592 571
rect 762 540 792 571
rect 1082 540 1112 571
rect 1170 540 1200 571
rect 1258 540 1288 571
rect 550 524 604 540
rect 550 490 560 524
rect 594 490 604 524
rect 550 474 604 490
rect 750 524 804 540
rect 750 490 760 524
rect 794 490 804 524
rect 750 474 804 490
rect 1070 524 1300 540
rect 1070 490 1080 524
rect 1114 490 1168 524
rect 1202 490 1256 524
rect 1290 490 1300 524
rect 1070 474 1300 490
rect 462 403 516 419
rect 462 369 472 403
rect 506 369 516 403
rect 462 353 516 369
rect 474 331 504 353
rect 562 331 592 474
rect 870 403 924 419
rect 870 369 880 403
rect 914 369 924 403
rect 870 353 924 369
rect 882 331 912 353
rect 1082 331 1112 474
rect 1170 331 1200 474
rect 186 105 216 131
rect 274 105 304 131
rect 474 105 504 131
rect 562 105 592 131
rect 882 105 912 131
rect 1082 105 1112 131
rect 1170 105 1200 131
<< polycont >>
rect 96 490 130 524
rect 184 490 218 524
rect 272 490 306 524
rect 560 490 594 524
rect 760 490 794 524
rect 1080 490 1114 524
rect 1168 490 1202 524
rect 1256 490 1290 524
rect 472 369 506 403
rect 880 369 914 403
<< locali >>
rect 48 1037 64 1071
rect 1322 1037 1338 1071
rect 52 959 86 975
rect 52 567 86 583
rect 140 959 174 975
rect 140 567 174 583
rect 228 959 262 975
rect 228 567 262 583
rect 316 959 350 975
rect 316 567 350 583
rect 428 959 462 975
rect 428 567 462 583
rect 516 959 550 975
rect 516 567 550 583
rect 604 959 638 975
rect 604 567 638 583
rect 716 959 750 975
rect 716 567 750 583
rect 804 959 838 975
rect 804 567 838 583
rect 80 490 96 524
rect 130 490 184 524
rect 218 490 272 524
rect 306 490 428 524
rect 550 490 560 524
rect 594 490 610 524
rect 744 490 760 524
rect 794 490 810 524
rect 456 369 472 403
rect 506 369 516 403
rect 140 319 174 335
rect 140 127 174 143
rect 228 319 262 335
rect 228 127 262 143
rect 316 319 350 335
rect 316 127 350 143
rect 428 319 462 335
rect 428 127 462 143
rect 516 319 550 335
rect 516 127 550 143
rect 604 319 638 335
rect 604 127 638 143
rect 760 65 794 490
rect 880 403 914 1037
rect 1036 959 1070 975
rect 1036 567 1070 583
rect 1124 959 1158 975
rect 1124 567 1158 583
rect 1212 959 1246 975
rect 1212 567 1246 583
rect 1300 959 1334 975
rect 1300 567 1334 583
rect 1070 490 1080 524
rect 1114 490 1168 524
rect 1202 490 1256 524
rect 1290 490 1306 524
rect 864 369 880 403
rect 914 369 930 403
rect 836 319 870 335
rect 836 127 870 143
rect 924 319 958 335
rect 924 127 958 143
rect 1036 319 1070 335
rect 1036 127 1070 143
rect 1124 319 1158 335
rect 1124 127 1158 143
rect 1212 319 1246 335
rect 1212 127 1246 143
rect 48 31 64 65
rect 1322 31 1338 65
<< viali >>
rect 64 1037 1322 1071
rect 52 583 86 959
rect 140 583 174 959
rect 228 583 262 959
rect 316 583 350 959
rect 428 583 462 959
rect 516 583 550 959
rect 604 583 638 959
rect 716 583 750 959
rect 804 583 838 959
rect 428 490 462 524
rect 516 490 550 524
rect 516 369 550 403
rect 140 143 174 319
rect 228 143 262 319
rect 316 143 350 319
rect 428 143 462 319
rect 516 143 550 319
rect 604 143 638 319
rect 1036 583 1070 959
rect 1124 583 1158 959
rect 1212 583 1246 959
rect 1300 583 1334 959
rect 1036 490 1070 524
rect 836 143 870 319
rect 924 143 958 319
rect 1036 143 1070 319
rect 1124 143 1158 319
rect 1212 143 1246 319
rect 64 31 1322 65
<< metal1 >>
rect 0 1071 1386 1119
rect 0 1037 64 1071
rect 1322 1037 1386 1071
rect 0 1023 1386 1037
rect 43 959 95 971
rect 43 583 52 959
rect 86 583 95 959
rect 43 409 95 583
rect 131 959 183 1023
rect 131 583 140 959
rect 174 583 183 959
rect 131 571 183 583
rect 219 959 271 971
rect 219 583 228 959
rect 262 583 271 959
rect 219 409 271 583
rect 307 959 359 1023
rect 307 583 316 959
rect 350 583 359 959
rect 307 571 359 583
rect 419 959 471 971
rect 419 583 428 959
rect 462 583 471 959
rect 0 363 271 409
rect 131 319 183 331
rect 131 143 140 319
rect 174 143 183 319
rect 131 96 183 143
rect 219 319 271 363
rect 419 524 471 583
rect 507 959 559 1023
rect 507 583 516 959
rect 550 583 559 959
rect 507 571 559 583
rect 595 959 647 971
rect 595 583 604 959
rect 638 583 647 959
rect 419 490 428 524
rect 462 490 471 524
rect 219 143 228 319
rect 262 143 271 319
rect 219 131 271 143
rect 307 319 359 331
rect 307 143 316 319
rect 350 143 359 319
rect 307 96 359 143
rect 419 319 471 490
rect 504 524 562 530
rect 504 490 516 524
rect 550 490 562 524
rect 504 471 562 490
rect 595 409 647 583
rect 707 959 759 971
rect 707 583 716 959
rect 750 583 759 959
rect 707 409 759 583
rect 795 959 847 971
rect 795 583 804 959
rect 838 583 847 959
rect 795 530 847 583
rect 1027 959 1079 1023
rect 1027 583 1036 959
rect 1070 583 1079 959
rect 1027 571 1079 583
rect 1115 959 1167 971
rect 1115 583 1124 959
rect 1158 583 1167 959
rect 795 524 1082 530
rect 795 490 1036 524
rect 1070 490 1082 524
rect 795 484 1082 490
rect 504 403 879 409
rect 504 369 516 403
rect 550 369 879 403
rect 504 363 879 369
rect 419 143 428 319
rect 462 143 471 319
rect 419 131 471 143
rect 507 319 559 331
rect 507 143 516 319
rect 550 143 559 319
rect 507 96 559 143
rect 595 319 647 363
rect 595 143 604 319
rect 638 143 647 319
rect 595 131 647 143
rect 827 319 879 363
rect 827 143 836 319
rect 870 143 879 319
rect 827 131 879 143
rect 915 319 967 484
rect 1115 409 1167 583
rect 1203 959 1255 1023
rect 1203 583 1212 959
rect 1246 583 1255 959
rect 1203 571 1255 583
rect 1291 959 1343 971
rect 1291 583 1300 959
rect 1334 583 1343 959
rect 1291 409 1343 583
rect 1115 363 1386 409
rect 915 143 924 319
rect 958 143 967 319
rect 915 131 967 143
rect 1027 319 1079 331
rect 1027 143 1036 319
rect 1070 143 1079 319
rect 1027 96 1079 143
rect 1115 319 1167 363
rect 1115 143 1124 319
rect 1158 143 1167 319
rect 1115 131 1167 143
rect 1203 319 1255 331
rect 1203 143 1212 319
rect 1246 143 1255 319
rect 1203 96 1255 143
rect 0 65 1386 96
rect 0 31 64 65
rect 1322 31 1386 65
rect 0 0 1386 31
<< labels >>
rlabel metal1 504 471 562 530 0 D
port 1 nsew
rlabel metal1 1358 363 1386 409 0 Q
port 2 nsew
rlabel metal1 0 363 28 409 0 Q_B
port 3 nsew
rlabel metal1 0 1023 1386 1119 0 VDD
port 4 nsew
rlabel metal1 0 0 1386 96 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1386 1119
string generated painted by leaf/paint.tcl from leaf/decoder.tcl; do not edit
<< end >>
