magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 320 2208 714
<< pwell >>
rect 0 0 2208 252
<< scnfet >>
rect 81 52 111 136
rect 177 52 207 136
rect 369 52 399 136
rect 465 52 495 136
rect 561 52 591 136
rect 657 52 687 136
rect 753 52 783 136
rect 945 52 975 136
rect 1137 52 1167 136
rect 1233 52 1263 136
rect 1329 52 1359 136
rect 1521 52 1551 136
rect 1617 52 1647 136
rect 1713 52 1743 136
rect 1905 52 1935 136
rect 2001 52 2031 136
rect 2097 52 2127 136
<< scpfet >>
rect 81 486 111 614
rect 177 486 207 614
rect 369 486 399 614
rect 465 486 495 614
rect 561 486 591 614
rect 657 486 687 614
rect 753 486 783 614
rect 945 486 975 614
rect 1905 486 1935 614
rect 2001 502 2031 614
rect 2097 502 2127 614
rect 1137 530 1167 614
rect 1233 530 1263 614
rect 1329 530 1359 614
rect 1521 530 1551 614
rect 1617 530 1647 614
rect 1713 530 1743 614
<< ndiff >>
rect 29 52 81 77
rect 111 52 177 77
rect 207 52 259 77
rect 317 52 369 77
rect 399 52 465 77
rect 495 52 561 136
rect 591 52 657 94
rect 687 52 753 136
rect 783 52 835 77
rect 893 52 945 77
rect 975 52 1027 77
rect 1085 52 1137 77
rect 1167 52 1233 136
rect 1263 52 1329 94
rect 1359 52 1411 77
rect 1469 52 1521 77
rect 1551 52 1617 94
rect 1647 52 1713 136
rect 1743 52 1795 77
rect 1853 52 1905 77
rect 1935 52 2001 77
rect 2031 52 2097 94
rect 2127 52 2179 77
rect 29 77 37 111
rect 71 77 81 111
rect 111 77 127 111
rect 161 77 177 111
rect 207 77 217 111
rect 251 77 259 111
rect 317 77 325 111
rect 359 77 369 111
rect 399 77 415 111
rect 449 77 465 111
rect 783 77 793 111
rect 827 77 835 111
rect 893 77 901 111
rect 935 77 945 111
rect 975 77 985 111
rect 1019 77 1027 111
rect 1085 77 1093 111
rect 1127 77 1137 111
rect 1359 77 1369 111
rect 1403 77 1411 111
rect 1469 77 1477 111
rect 1511 77 1521 111
rect 1743 77 1753 111
rect 1787 77 1795 111
rect 1853 77 1861 111
rect 1895 77 1905 111
rect 1935 77 1951 111
rect 1985 77 2001 111
rect 2127 77 2137 111
rect 2171 77 2179 111
rect 591 94 607 128
rect 641 94 657 128
rect 1263 94 1279 128
rect 1313 94 1329 128
rect 1551 94 1567 128
rect 1601 94 1617 128
rect 2031 94 2047 128
rect 2081 94 2097 128
rect 29 111 81 136
rect 111 111 177 136
rect 207 111 259 136
rect 317 111 369 136
rect 399 111 465 136
rect 783 111 835 136
rect 893 111 945 136
rect 975 111 1027 136
rect 1085 111 1137 136
rect 1359 111 1411 136
rect 1469 111 1521 136
rect 1743 111 1795 136
rect 1853 111 1905 136
rect 1935 111 2001 136
rect 2127 111 2179 136
rect 591 128 657 136
rect 1263 128 1329 136
rect 1551 128 1617 136
rect 2031 128 2097 136
<< pdiff >>
rect 29 486 81 538
rect 111 486 177 499
rect 207 486 259 538
rect 317 486 369 538
rect 399 486 465 499
rect 495 486 561 614
rect 591 486 657 538
rect 687 486 753 614
rect 783 486 835 499
rect 893 486 945 499
rect 975 486 1027 538
rect 1853 486 1905 538
rect 1935 486 1986 502
rect 111 499 127 533
rect 161 499 177 533
rect 399 499 415 533
rect 449 499 465 533
rect 783 499 793 533
rect 827 499 835 533
rect 893 499 901 533
rect 935 499 945 533
rect 1935 502 2001 541
rect 2031 502 2097 538
rect 2127 502 2179 541
rect 1085 530 1137 555
rect 1167 530 1233 538
rect 1263 530 1329 614
rect 1359 530 1411 555
rect 1469 530 1521 555
rect 1551 530 1617 614
rect 1647 530 1713 538
rect 1743 530 1795 555
rect 111 533 177 567
rect 399 533 465 567
rect 783 533 835 567
rect 893 533 945 567
rect 29 538 37 572
rect 71 538 81 572
rect 207 538 217 572
rect 251 538 259 572
rect 317 538 325 572
rect 359 538 369 572
rect 591 538 607 572
rect 641 538 657 572
rect 975 538 985 572
rect 1019 538 1027 572
rect 1167 538 1183 572
rect 1217 538 1233 572
rect 1647 538 1663 572
rect 1697 538 1713 572
rect 1853 538 1861 572
rect 1895 538 1905 572
rect 2031 538 2047 572
rect 2081 538 2097 572
rect 1935 541 1951 575
rect 1985 541 2001 575
rect 2127 541 2137 575
rect 2171 541 2179 575
rect 1085 555 1093 589
rect 1127 555 1137 589
rect 1359 555 1369 589
rect 1403 555 1411 589
rect 1469 555 1477 589
rect 1511 555 1521 589
rect 1743 555 1753 589
rect 1787 555 1795 589
rect 111 567 127 601
rect 161 567 177 601
rect 399 567 415 601
rect 449 567 465 601
rect 783 567 793 601
rect 827 567 835 601
rect 893 567 901 601
rect 935 567 945 601
rect 29 572 81 614
rect 207 572 259 614
rect 317 572 369 614
rect 591 572 657 614
rect 975 572 1027 614
rect 1167 572 1233 614
rect 1647 572 1713 614
rect 1853 572 1905 614
rect 2031 572 2097 614
rect 1935 575 2001 614
rect 2127 575 2179 614
rect 1085 589 1137 614
rect 1359 589 1411 614
rect 1469 589 1521 614
rect 1743 589 1795 614
rect 111 601 177 614
rect 399 601 465 614
rect 783 601 835 614
rect 893 601 945 614
<< ndiffc >>
rect 37 77 71 111
rect 127 77 161 111
rect 217 77 251 111
rect 325 77 359 111
rect 415 77 449 111
rect 793 77 827 111
rect 901 77 935 111
rect 985 77 1019 111
rect 1093 77 1127 111
rect 1369 77 1403 111
rect 1477 77 1511 111
rect 1753 77 1787 111
rect 1861 77 1895 111
rect 1951 77 1985 111
rect 2137 77 2171 111
rect 607 94 641 128
rect 1279 94 1313 128
rect 1567 94 1601 128
rect 2047 94 2081 128
<< pdiffc >>
rect 127 499 161 533
rect 415 499 449 533
rect 793 499 827 533
rect 901 499 935 533
rect 37 538 71 572
rect 217 538 251 572
rect 325 538 359 572
rect 607 538 641 572
rect 985 538 1019 572
rect 1183 538 1217 572
rect 1663 538 1697 572
rect 1861 538 1895 572
rect 2047 538 2081 572
rect 1951 541 1985 575
rect 2137 541 2171 575
rect 1093 555 1127 589
rect 1369 555 1403 589
rect 1477 555 1511 589
rect 1753 555 1787 589
rect 127 567 161 601
rect 415 567 449 601
rect 793 567 827 601
rect 901 567 935 601
<< poly >>
rect 81 26 111 52
rect 177 26 207 52
rect 369 26 399 52
rect 465 26 495 52
rect 561 26 591 52
rect 657 26 687 52
rect 753 26 783 52
rect 945 26 975 52
rect 1137 26 1167 52
rect 1233 26 1263 52
rect 1329 26 1359 52
rect 1521 26 1551 52
rect 1617 26 1647 52
rect 1713 26 1743 52
rect 1905 26 1935 52
rect 2001 26 2031 52
rect 2097 26 2127 52
rect 81 136 111 263
rect 177 136 207 355
rect 369 136 399 281
rect 465 136 495 170
rect 561 136 591 281
rect 657 136 687 374
rect 753 136 783 170
rect 945 136 975 170
rect 1137 136 1167 207
rect 1233 136 1263 300
rect 1329 136 1359 429
rect 1521 136 1551 189
rect 1617 136 1647 300
rect 1713 136 1743 374
rect 1905 136 1935 263
rect 2001 136 2031 244
rect 2097 136 2127 263
rect 453 170 507 186
rect 753 170 843 186
rect 885 170 975 186
rect 453 186 463 220
rect 497 186 507 220
rect 753 186 799 220
rect 833 186 843 220
rect 885 186 895 220
rect 929 186 975 220
rect 1509 189 1563 205
rect 1509 205 1519 239
rect 1553 205 1563 239
rect 1125 207 1179 223
rect 453 220 507 236
rect 753 220 843 236
rect 885 220 975 236
rect 1125 223 1135 257
rect 1169 223 1179 257
rect 945 236 975 486
rect 1509 239 1563 255
rect 1989 244 2043 260
rect 1521 255 1551 530
rect 1125 257 1179 273
rect 1989 260 1999 294
rect 2033 260 2043 294
rect 69 263 123 279
rect 1845 263 1935 279
rect 2085 263 2139 279
rect 1137 273 1167 530
rect 69 279 79 313
rect 113 279 123 313
rect 1845 279 1855 313
rect 1889 279 1935 313
rect 2085 279 2095 313
rect 2129 279 2139 313
rect 357 281 411 297
rect 549 281 603 297
rect 1989 294 2043 310
rect 357 297 367 331
rect 401 297 411 331
rect 549 297 559 331
rect 593 297 603 331
rect 1221 300 1275 316
rect 1605 300 1659 316
rect 2001 310 2031 502
rect 69 313 123 329
rect 1845 313 1935 329
rect 2085 313 2139 329
rect 1221 316 1231 350
rect 1265 316 1275 350
rect 1605 316 1615 350
rect 1649 316 1659 350
rect 81 329 111 486
rect 1905 329 1935 486
rect 2097 329 2127 502
rect 357 331 411 347
rect 549 331 603 347
rect 369 347 399 486
rect 561 347 591 486
rect 1221 350 1275 366
rect 1605 350 1659 366
rect 165 355 219 371
rect 453 355 507 371
rect 753 355 843 371
rect 1233 366 1263 530
rect 1617 366 1647 530
rect 165 371 175 405
rect 209 371 219 405
rect 453 371 463 405
rect 497 371 507 405
rect 753 371 799 405
rect 833 371 843 405
rect 645 374 699 390
rect 1701 374 1755 390
rect 645 390 655 424
rect 689 390 699 424
rect 1701 390 1711 424
rect 1745 390 1755 424
rect 165 405 219 421
rect 453 405 507 421
rect 753 405 843 421
rect 177 421 207 486
rect 465 421 495 486
rect 753 421 783 486
rect 645 424 699 440
rect 1701 424 1755 440
rect 1317 429 1371 445
rect 657 440 687 486
rect 1713 440 1743 530
rect 1317 445 1327 479
rect 1361 445 1371 479
rect 1317 479 1371 495
rect 1329 495 1359 530
rect 81 614 111 640
rect 177 614 207 640
rect 369 614 399 640
rect 465 614 495 640
rect 561 614 591 640
rect 657 614 687 640
rect 753 614 783 640
rect 945 614 975 640
rect 1137 614 1167 640
rect 1233 614 1263 640
rect 1329 614 1359 640
rect 1521 614 1551 640
rect 1617 614 1647 640
rect 1713 614 1743 640
rect 1905 614 1935 640
rect 2001 614 2031 640
rect 2097 614 2127 640
<< polycont >>
rect 463 186 497 220
rect 799 186 833 220
rect 895 186 929 220
rect 1519 205 1553 239
rect 1135 223 1169 257
rect 1999 260 2033 294
rect 79 279 113 313
rect 1855 279 1889 313
rect 2095 279 2129 313
rect 367 297 401 331
rect 559 297 593 331
rect 1231 316 1265 350
rect 1615 316 1649 350
rect 175 371 209 405
rect 463 371 497 405
rect 799 371 833 405
rect 655 390 689 424
rect 1711 390 1745 424
rect 1327 445 1361 479
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2208 17
rect 127 17 161 77
rect 415 17 449 77
rect 793 17 833 77
rect 895 17 935 77
rect 1087 17 1127 77
rect 1753 17 1793 77
rect 1951 17 1985 77
rect 2137 17 2177 77
rect 31 57 71 77
rect 217 57 257 77
rect 319 57 359 77
rect 607 57 737 91
rect 985 57 1025 77
rect 1279 57 1313 94
rect 1369 57 1409 77
rect 1471 57 1511 77
rect 1567 57 1601 94
rect 1855 57 1895 77
rect 2047 57 2081 94
rect 31 77 37 111
rect 251 77 257 111
rect 319 77 325 111
rect 827 77 833 111
rect 895 77 901 111
rect 1019 77 1025 111
rect 1087 77 1093 111
rect 1403 77 1409 111
rect 1471 77 1477 111
rect 1787 77 1793 111
rect 1855 77 1861 111
rect 2171 77 2177 111
rect 607 91 641 94
rect 703 91 737 316
rect 1601 94 1663 128
rect 31 111 71 128
rect 127 111 161 128
rect 217 111 257 128
rect 319 111 359 128
rect 415 111 449 128
rect 793 111 833 128
rect 895 111 935 128
rect 985 111 1025 128
rect 1087 111 1127 128
rect 1369 111 1409 128
rect 1471 111 1511 128
rect 1753 111 1793 128
rect 1855 111 1895 128
rect 1951 111 1985 128
rect 2137 111 2177 128
rect 31 128 65 131
rect 223 128 257 131
rect 319 128 353 168
rect 607 128 641 165
rect 991 128 1025 316
rect 1279 128 1313 131
rect 1375 128 1409 353
rect 1471 128 1505 131
rect 1567 128 1601 165
rect 1855 128 1889 168
rect 2047 128 2081 168
rect 1231 131 1313 165
rect 223 165 257 168
rect 1231 165 1265 242
rect 175 168 257 202
rect 415 168 497 186
rect 895 168 929 186
rect 1711 168 1903 202
rect 415 186 463 220
rect 175 202 209 205
rect 1135 202 1169 223
rect 1711 202 1745 316
rect 1505 205 1519 239
rect 1553 205 1601 239
rect 415 220 497 239
rect 799 220 833 239
rect 895 220 929 242
rect 415 239 449 242
rect 31 242 65 279
rect 367 242 415 276
rect 607 242 641 279
rect 1135 257 1169 276
rect 367 276 401 297
rect 1807 276 1841 279
rect 31 279 79 313
rect 113 279 161 313
rect 559 279 641 297
rect 1807 279 1855 313
rect 1889 279 1937 313
rect 2033 279 2095 294
rect 2129 279 2177 313
rect 1999 294 2095 313
rect 593 297 641 331
rect 31 313 65 350
rect 799 313 833 371
rect 1855 313 1889 353
rect 1999 313 2033 353
rect 991 316 1231 350
rect 1265 316 1279 350
rect 1567 316 1615 350
rect 1649 316 1745 350
rect 367 331 401 350
rect 559 331 641 350
rect 463 350 497 371
rect 991 350 1025 501
rect 161 353 209 371
rect 1375 353 1423 387
rect 1951 353 2033 387
rect 161 371 175 387
rect 127 387 175 405
rect 1951 387 1985 427
rect 607 390 655 424
rect 689 390 737 424
rect 1169 390 1217 424
rect 1663 390 1711 424
rect 1745 390 1793 424
rect 127 405 209 424
rect 463 405 497 424
rect 799 405 833 424
rect 703 424 737 498
rect 1183 424 1217 538
rect 1663 424 1697 427
rect 1327 427 1361 445
rect 1567 427 1697 461
rect 1855 427 1985 461
rect 1567 461 1601 538
rect 1855 461 1889 501
rect 127 464 161 499
rect 415 464 449 499
rect 793 464 833 499
rect 895 464 935 499
rect 1279 464 1327 479
rect 1279 479 1361 498
rect 31 498 65 501
rect 223 498 257 501
rect 319 498 353 501
rect 607 498 641 538
rect 1087 498 1121 538
rect 1279 498 1313 538
rect 1759 498 1793 538
rect 2047 498 2081 538
rect 827 499 833 533
rect 895 499 901 533
rect 31 501 71 538
rect 217 501 257 538
rect 319 501 359 538
rect 985 501 1025 538
rect 1663 501 1697 538
rect 1855 501 1895 538
rect 1951 501 1985 541
rect 2137 501 2177 541
rect 127 533 161 567
rect 415 533 449 567
rect 793 533 833 567
rect 895 533 935 567
rect 31 538 37 572
rect 251 538 257 572
rect 319 538 325 572
rect 1019 538 1025 572
rect 1087 538 1127 555
rect 1369 538 1409 555
rect 1471 538 1511 555
rect 1753 538 1793 555
rect 1855 538 1861 572
rect 2171 541 2177 575
rect 1087 555 1093 589
rect 1403 555 1409 589
rect 1471 555 1477 589
rect 1787 555 1793 589
rect 827 567 833 601
rect 895 567 901 601
rect 31 572 71 609
rect 217 572 257 609
rect 319 572 359 609
rect 607 572 641 609
rect 985 572 1025 609
rect 1183 572 1217 609
rect 1663 572 1697 609
rect 1855 572 1895 609
rect 2047 572 2081 609
rect 1951 575 1985 649
rect 2137 575 2177 649
rect 1087 589 1127 609
rect 1369 589 1409 649
rect 1471 589 1511 649
rect 1753 589 1793 609
rect 127 601 161 649
rect 415 601 449 649
rect 793 601 833 649
rect 895 601 935 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2208 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 1663 94 1697 128
rect 31 131 65 165
rect 223 131 257 165
rect 1471 131 1505 165
rect 319 168 353 202
rect 799 168 833 202
rect 1135 168 1169 202
rect 1903 168 1937 202
rect 2047 168 2081 202
rect 175 205 209 239
rect 1471 205 1505 239
rect 415 242 449 276
rect 895 242 929 276
rect 1231 242 1265 276
rect 1807 242 1841 276
rect 1999 242 2033 276
rect 799 279 833 313
rect 463 316 497 350
rect 703 316 737 350
rect 1279 316 1313 350
rect 127 353 161 387
rect 1423 353 1457 387
rect 1855 353 1889 387
rect 1135 390 1169 424
rect 31 464 65 498
rect 223 464 257 498
rect 319 464 353 498
rect 607 464 641 498
rect 1087 464 1121 498
rect 1759 464 1793 498
rect 2047 464 2081 498
rect 1279 538 1313 572
rect 1567 538 1601 572
rect 1663 538 1697 572
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
rect 1759 649 1793 683
rect 1855 649 1889 683
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
<< metal1 >>
rect 0 -48 2208 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2208 17
rect 0 17 2208 48
rect 217 88 935 125
rect 1651 88 1799 94
rect 1651 94 1663 128
rect 1697 94 1799 125
rect 19 125 77 131
rect 211 125 1319 131
rect 1459 125 1607 131
rect 1697 125 1847 128
rect 1651 128 1847 134
rect 19 131 31 165
rect 65 131 77 165
rect 211 131 223 165
rect 257 131 1319 134
rect 1459 131 1471 165
rect 1505 131 1607 162
rect 257 134 269 165
rect 889 134 1319 162
rect 1753 134 1847 171
rect 307 162 845 168
rect 889 162 1367 168
rect 1505 162 1655 165
rect 1891 162 1991 168
rect 2035 162 2135 168
rect 19 165 77 171
rect 211 165 269 171
rect 1459 165 1655 171
rect 307 168 319 202
rect 353 168 799 202
rect 833 168 845 202
rect 889 168 1135 171
rect 1169 168 1367 171
rect 1891 168 1903 202
rect 1937 168 1991 202
rect 2035 168 2047 202
rect 2081 168 2135 202
rect 25 171 71 347
rect 1123 171 1135 202
rect 1169 171 1181 202
rect 1273 171 1367 199
rect 1561 171 1655 208
rect 1801 171 1847 236
rect 163 199 221 205
rect 1273 199 1517 205
rect 307 202 845 208
rect 1123 202 1181 208
rect 1891 202 1991 208
rect 2035 202 2135 208
rect 163 205 175 239
rect 209 205 221 239
rect 1273 205 1471 208
rect 1505 205 1517 239
rect 313 208 359 310
rect 1321 208 1471 239
rect 1609 208 1655 273
rect 1945 208 1991 236
rect 2089 208 2135 310
rect 403 236 839 242
rect 883 236 1277 242
rect 1795 236 1853 242
rect 1945 236 2045 242
rect 163 239 221 245
rect 1321 239 1517 245
rect 403 242 415 276
rect 449 242 839 273
rect 883 242 895 276
rect 929 242 1231 276
rect 1265 242 1277 276
rect 1795 242 1807 276
rect 1841 242 1853 276
rect 1945 242 1999 276
rect 2033 242 2045 276
rect 169 245 215 273
rect 169 273 263 319
rect 449 273 845 276
rect 1321 273 1655 310
rect 403 276 845 279
rect 883 276 1277 282
rect 1795 276 1853 282
rect 1945 276 2045 282
rect 403 279 799 282
rect 833 279 845 313
rect 787 282 799 313
rect 985 282 1031 347
rect 313 310 509 316
rect 691 310 749 316
rect 1267 310 1799 316
rect 2041 310 2135 356
rect 787 313 845 319
rect 313 316 463 350
rect 497 316 509 350
rect 691 316 703 347
rect 737 316 749 350
rect 1267 316 1279 350
rect 1313 316 1799 319
rect 217 319 263 421
rect 1313 319 1367 350
rect 1561 319 1799 356
rect 25 347 173 353
rect 649 347 703 350
rect 985 347 1127 384
rect 1411 347 1469 353
rect 1843 347 1901 353
rect 313 350 509 356
rect 649 350 749 356
rect 1267 350 1367 356
rect 25 353 127 387
rect 161 353 173 387
rect 1411 353 1423 384
rect 1457 353 1469 387
rect 1843 353 1855 387
rect 1889 353 1901 387
rect 361 356 407 458
rect 649 356 743 393
rect 1753 356 1799 421
rect 2041 356 2087 458
rect 985 384 1181 390
rect 1321 384 1423 387
rect 25 387 173 393
rect 1321 387 1469 393
rect 1843 387 1901 393
rect 985 390 1135 393
rect 1169 390 1181 424
rect 25 393 71 458
rect 649 393 695 458
rect 1081 393 1135 424
rect 1321 393 1463 421
rect 1849 393 1895 532
rect 169 421 263 458
rect 1225 421 1463 430
rect 1705 421 1799 458
rect 1081 424 1181 430
rect 1225 430 1367 458
rect 19 458 119 464
rect 169 458 269 464
rect 307 458 407 464
rect 595 458 1367 464
rect 1705 458 1805 464
rect 2035 458 2093 464
rect 19 464 31 498
rect 65 464 119 498
rect 169 464 223 498
rect 257 464 269 498
rect 307 464 319 498
rect 353 464 407 498
rect 595 464 607 498
rect 641 464 1087 498
rect 1121 464 1367 467
rect 1705 464 1759 498
rect 1793 464 1805 498
rect 2035 464 2047 498
rect 2081 464 2093 498
rect 1121 467 1271 498
rect 19 498 119 504
rect 169 498 269 504
rect 307 498 407 504
rect 595 498 1271 504
rect 1705 498 1805 504
rect 2035 498 2093 504
rect 73 504 119 532
rect 73 532 1613 538
rect 1651 532 1895 538
rect 73 538 1279 572
rect 1313 538 1567 572
rect 1601 538 1613 572
rect 1651 538 1663 572
rect 1697 538 1895 572
rect 73 572 1613 578
rect 1651 572 1895 578
rect 0 618 2208 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2208 683
rect 0 683 2208 714
<< labels >>
flabel locali s 31 242 65 350 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 703 390 737 498 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 607 242 641 350 0 FreeSans 200 0 0 0 SCD
port 3 nsew signal input
flabel locali s 415 168 449 276 0 FreeSans 200 0 0 0 SCE
port 4 nsew signal input
flabel metal1 s 0 -48 2208 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 31 0 65 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 31 649 65 683 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 618 2208 714 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 2047 94 2081 202 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2208 666
string MASKHINTS_NPC 347 166 613 277 1499 185 1669 296 1115 203 1285 370 1979 240 2149 333 59 259 229 425 347 277 709 425 1499 296 1765 370 1595 370 1765 444 539 425 709 444
string LEFclass CORE
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2208 320
string MASKHINTS_PSDM 0 320 2208 666
<< end >>
