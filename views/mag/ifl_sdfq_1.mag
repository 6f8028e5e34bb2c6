magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 320 2304 714
<< pwell >>
rect 0 0 2304 252
<< scnfet >>
rect 81 52 111 136
rect 177 52 207 136
rect 369 52 399 136
rect 561 52 591 136
rect 657 52 687 136
rect 753 52 783 136
rect 849 52 879 136
rect 1041 52 1071 136
rect 1233 52 1263 136
rect 1329 52 1359 136
rect 1425 52 1455 136
rect 1617 52 1647 136
rect 1713 52 1743 136
rect 1809 52 1839 136
rect 2001 52 2031 136
rect 2097 52 2127 136
rect 2193 52 2223 136
<< scpfet >>
rect 81 486 111 614
rect 177 486 207 614
rect 369 486 399 614
rect 561 486 591 614
rect 657 486 687 614
rect 753 486 783 614
rect 849 486 879 614
rect 1041 486 1071 614
rect 2001 486 2031 614
rect 2097 502 2127 614
rect 2193 502 2223 614
rect 1233 530 1263 614
rect 1329 530 1359 614
rect 1425 530 1455 614
rect 1617 530 1647 614
rect 1713 530 1743 614
rect 1809 530 1839 614
<< ndiff >>
rect 29 52 81 77
rect 111 52 177 77
rect 207 52 259 77
rect 317 52 369 77
rect 399 52 451 77
rect 509 52 561 77
rect 591 52 657 136
rect 687 52 753 94
rect 783 52 849 136
rect 879 52 931 77
rect 989 52 1041 77
rect 1071 52 1123 77
rect 1181 52 1233 77
rect 1263 52 1329 136
rect 1359 52 1425 94
rect 1455 52 1507 77
rect 1565 52 1617 77
rect 1647 52 1713 94
rect 1743 52 1809 136
rect 1839 52 1891 77
rect 1949 52 2001 77
rect 2031 52 2097 77
rect 2127 52 2193 94
rect 2223 52 2275 77
rect 29 77 37 111
rect 71 77 81 111
rect 111 77 127 111
rect 161 77 177 111
rect 207 77 217 111
rect 251 77 259 111
rect 317 77 325 111
rect 359 77 369 111
rect 399 77 409 111
rect 443 77 451 111
rect 509 77 517 111
rect 551 77 561 111
rect 879 77 889 111
rect 923 77 931 111
rect 989 77 997 111
rect 1031 77 1041 111
rect 1071 77 1081 111
rect 1115 77 1123 111
rect 1181 77 1189 111
rect 1223 77 1233 111
rect 1455 77 1465 111
rect 1499 77 1507 111
rect 1565 77 1573 111
rect 1607 77 1617 111
rect 1839 77 1849 111
rect 1883 77 1891 111
rect 1949 77 1957 111
rect 1991 77 2001 111
rect 2031 77 2047 111
rect 2081 77 2097 111
rect 2223 77 2233 111
rect 2267 77 2275 111
rect 687 94 703 128
rect 737 94 753 128
rect 1359 94 1375 128
rect 1409 94 1425 128
rect 1647 94 1663 128
rect 1697 94 1713 128
rect 2127 94 2143 128
rect 2177 94 2193 128
rect 29 111 81 136
rect 111 111 177 136
rect 207 111 259 136
rect 317 111 369 136
rect 399 111 451 136
rect 509 111 561 136
rect 879 111 931 136
rect 989 111 1041 136
rect 1071 111 1123 136
rect 1181 111 1233 136
rect 1455 111 1507 136
rect 1565 111 1617 136
rect 1839 111 1891 136
rect 1949 111 2001 136
rect 2031 111 2097 136
rect 2223 111 2275 136
rect 687 128 753 136
rect 1359 128 1425 136
rect 1647 128 1713 136
rect 2127 128 2193 136
<< pdiff >>
rect 29 486 81 538
rect 111 486 177 499
rect 207 486 259 538
rect 317 486 369 538
rect 399 486 451 499
rect 509 486 561 499
rect 591 486 657 614
rect 687 486 753 538
rect 783 486 849 614
rect 879 486 931 499
rect 989 486 1041 499
rect 1071 486 1123 538
rect 1949 486 2001 538
rect 2031 486 2082 502
rect 111 499 127 533
rect 161 499 177 533
rect 399 499 409 533
rect 443 499 451 533
rect 509 499 517 533
rect 551 499 561 533
rect 879 499 889 533
rect 923 499 931 533
rect 989 499 997 533
rect 1031 499 1041 533
rect 2031 502 2097 541
rect 2127 502 2193 538
rect 2223 502 2275 541
rect 1181 530 1233 555
rect 1263 530 1329 538
rect 1359 530 1425 614
rect 1455 530 1507 555
rect 1565 530 1617 555
rect 1647 530 1713 614
rect 1743 530 1809 538
rect 1839 530 1891 555
rect 111 533 177 567
rect 399 533 451 567
rect 509 533 561 567
rect 879 533 931 567
rect 989 533 1041 567
rect 29 538 37 572
rect 71 538 81 572
rect 207 538 217 572
rect 251 538 259 572
rect 317 538 325 572
rect 359 538 369 572
rect 687 538 703 572
rect 737 538 753 572
rect 1071 538 1081 572
rect 1115 538 1123 572
rect 1263 538 1279 572
rect 1313 538 1329 572
rect 1743 538 1759 572
rect 1793 538 1809 572
rect 1949 538 1957 572
rect 1991 538 2001 572
rect 2127 538 2143 572
rect 2177 538 2193 572
rect 2031 541 2047 575
rect 2081 541 2097 575
rect 2223 541 2233 575
rect 2267 541 2275 575
rect 1181 555 1189 589
rect 1223 555 1233 589
rect 1455 555 1465 589
rect 1499 555 1507 589
rect 1565 555 1573 589
rect 1607 555 1617 589
rect 1839 555 1849 589
rect 1883 555 1891 589
rect 111 567 127 601
rect 161 567 177 601
rect 399 567 409 601
rect 443 567 451 601
rect 509 567 517 601
rect 551 567 561 601
rect 879 567 889 601
rect 923 567 931 601
rect 989 567 997 601
rect 1031 567 1041 601
rect 29 572 81 614
rect 207 572 259 614
rect 317 572 369 614
rect 687 572 753 614
rect 1071 572 1123 614
rect 1263 572 1329 614
rect 1743 572 1809 614
rect 1949 572 2001 614
rect 2127 572 2193 614
rect 2031 575 2097 614
rect 2223 575 2275 614
rect 1181 589 1233 614
rect 1455 589 1507 614
rect 1565 589 1617 614
rect 1839 589 1891 614
rect 111 601 177 614
rect 399 601 451 614
rect 509 601 561 614
rect 879 601 931 614
rect 989 601 1041 614
<< ndiffc >>
rect 37 77 71 111
rect 127 77 161 111
rect 217 77 251 111
rect 325 77 359 111
rect 409 77 443 111
rect 517 77 551 111
rect 889 77 923 111
rect 997 77 1031 111
rect 1081 77 1115 111
rect 1189 77 1223 111
rect 1465 77 1499 111
rect 1573 77 1607 111
rect 1849 77 1883 111
rect 1957 77 1991 111
rect 2047 77 2081 111
rect 2233 77 2267 111
rect 703 94 737 128
rect 1375 94 1409 128
rect 1663 94 1697 128
rect 2143 94 2177 128
<< pdiffc >>
rect 127 499 161 533
rect 409 499 443 533
rect 517 499 551 533
rect 889 499 923 533
rect 997 499 1031 533
rect 37 538 71 572
rect 217 538 251 572
rect 325 538 359 572
rect 703 538 737 572
rect 1081 538 1115 572
rect 1279 538 1313 572
rect 1759 538 1793 572
rect 1957 538 1991 572
rect 2143 538 2177 572
rect 2047 541 2081 575
rect 2233 541 2267 575
rect 1189 555 1223 589
rect 1465 555 1499 589
rect 1573 555 1607 589
rect 1849 555 1883 589
rect 127 567 161 601
rect 409 567 443 601
rect 517 567 551 601
rect 889 567 923 601
rect 997 567 1031 601
<< poly >>
rect 81 26 111 52
rect 177 26 207 52
rect 369 26 399 52
rect 561 26 591 52
rect 657 26 687 52
rect 753 26 783 52
rect 849 26 879 52
rect 1041 26 1071 52
rect 1233 26 1263 52
rect 1329 26 1359 52
rect 1425 26 1455 52
rect 1617 26 1647 52
rect 1713 26 1743 52
rect 1809 26 1839 52
rect 2001 26 2031 52
rect 2097 26 2127 52
rect 2193 26 2223 52
rect 81 136 111 318
rect 177 136 207 318
rect 369 136 399 281
rect 561 136 591 170
rect 657 136 687 318
rect 753 136 783 189
rect 849 136 879 170
rect 1041 136 1071 281
rect 1233 136 1263 355
rect 1329 136 1359 226
rect 1425 136 1455 429
rect 1617 136 1647 392
rect 1713 136 1743 226
rect 1809 136 1839 392
rect 2001 136 2031 281
rect 2097 136 2127 244
rect 2193 136 2223 337
rect 501 170 591 186
rect 849 170 939 186
rect 501 186 511 220
rect 545 186 591 220
rect 849 186 895 220
rect 929 186 939 220
rect 741 189 795 205
rect 741 205 751 239
rect 785 205 795 239
rect 501 220 591 236
rect 849 220 939 236
rect 1317 226 1371 242
rect 1701 226 1755 242
rect 741 239 795 255
rect 1317 242 1327 276
rect 1361 242 1371 276
rect 1701 242 1711 276
rect 1745 242 1755 276
rect 2085 244 2139 260
rect 753 255 783 486
rect 2085 260 2095 294
rect 2129 260 2139 294
rect 1317 276 1371 292
rect 1701 276 1755 292
rect 357 281 411 297
rect 1041 281 1131 297
rect 1941 281 2031 297
rect 1329 292 1359 530
rect 1713 292 1743 530
rect 2085 294 2139 310
rect 357 297 367 331
rect 401 297 411 331
rect 1041 297 1087 331
rect 1121 297 1131 331
rect 1941 297 1951 331
rect 1985 297 2031 331
rect 2097 310 2127 502
rect 69 318 123 334
rect 165 318 219 334
rect 645 318 699 334
rect 357 331 411 347
rect 1041 331 1131 347
rect 1941 331 2031 347
rect 69 334 79 368
rect 113 334 123 368
rect 165 334 175 368
rect 209 334 219 368
rect 645 334 655 368
rect 689 334 699 368
rect 2181 337 2235 353
rect 369 347 399 486
rect 1041 347 1071 486
rect 2001 347 2031 486
rect 2181 353 2191 387
rect 2225 353 2235 387
rect 501 355 591 371
rect 837 355 891 371
rect 1173 355 1263 371
rect 69 368 123 384
rect 165 368 219 384
rect 645 368 699 384
rect 501 371 511 405
rect 545 371 591 405
rect 837 371 847 405
rect 881 371 891 405
rect 1173 371 1183 405
rect 1217 371 1263 405
rect 81 384 111 486
rect 177 384 207 486
rect 657 384 687 486
rect 2181 387 2235 403
rect 1605 392 1659 408
rect 1809 392 1899 408
rect 2193 403 2223 502
rect 501 405 591 421
rect 837 405 891 421
rect 1173 405 1263 421
rect 1605 408 1615 442
rect 1649 408 1659 442
rect 1809 408 1855 442
rect 1889 408 1899 442
rect 561 421 591 486
rect 849 421 879 486
rect 1233 421 1263 530
rect 1425 429 1515 445
rect 1605 442 1659 458
rect 1809 442 1899 458
rect 1425 445 1471 479
rect 1505 445 1515 479
rect 1617 458 1647 530
rect 1809 458 1839 530
rect 1425 479 1515 495
rect 1425 495 1455 530
rect 81 614 111 640
rect 177 614 207 640
rect 369 614 399 640
rect 561 614 591 640
rect 657 614 687 640
rect 753 614 783 640
rect 849 614 879 640
rect 1041 614 1071 640
rect 1233 614 1263 640
rect 1329 614 1359 640
rect 1425 614 1455 640
rect 1617 614 1647 640
rect 1713 614 1743 640
rect 1809 614 1839 640
rect 2001 614 2031 640
rect 2097 614 2127 640
rect 2193 614 2223 640
<< polycont >>
rect 511 186 545 220
rect 895 186 929 220
rect 751 205 785 239
rect 1327 242 1361 276
rect 1711 242 1745 276
rect 2095 260 2129 294
rect 367 297 401 331
rect 1087 297 1121 331
rect 1951 297 1985 331
rect 79 334 113 368
rect 175 334 209 368
rect 655 334 689 368
rect 2191 353 2225 387
rect 511 371 545 405
rect 847 371 881 405
rect 1183 371 1217 405
rect 1615 408 1649 442
rect 1855 408 1889 442
rect 1471 445 1505 479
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
rect 2177 -17 2239 17
rect 2273 -17 2304 17
rect 127 17 161 77
rect 409 17 449 77
rect 511 17 551 77
rect 889 17 929 77
rect 991 17 1031 77
rect 1183 17 1223 77
rect 1849 17 1889 77
rect 2047 17 2081 77
rect 2233 17 2273 77
rect 31 57 71 77
rect 217 57 257 77
rect 319 57 359 77
rect 703 57 833 91
rect 1081 57 1121 77
rect 1375 57 1409 94
rect 1465 57 1505 77
rect 1567 57 1607 77
rect 1663 57 1697 94
rect 1951 57 1991 77
rect 2143 57 2177 94
rect 31 77 37 111
rect 251 77 257 111
rect 319 77 325 111
rect 443 77 449 111
rect 511 77 517 111
rect 923 77 929 111
rect 991 77 997 111
rect 1115 77 1121 111
rect 1183 77 1189 111
rect 1499 77 1505 111
rect 1567 77 1573 111
rect 1883 77 1889 111
rect 1951 77 1957 111
rect 2267 77 2273 111
rect 703 91 737 94
rect 799 91 833 94
rect 31 111 71 128
rect 127 111 161 128
rect 217 111 257 128
rect 319 111 359 128
rect 409 111 449 128
rect 511 111 551 128
rect 889 111 929 128
rect 991 111 1031 128
rect 1081 111 1121 128
rect 1183 111 1223 128
rect 1465 111 1505 128
rect 1567 111 1607 128
rect 1849 111 1889 128
rect 1951 111 1991 128
rect 2047 111 2081 128
rect 2233 111 2273 128
rect 31 128 65 131
rect 223 128 257 131
rect 319 128 353 131
rect 703 128 737 165
rect 1087 128 1121 205
rect 1375 128 1409 131
rect 1471 128 1505 131
rect 1567 128 1601 168
rect 1663 128 1697 131
rect 1759 128 1793 242
rect 1951 128 1985 131
rect 2143 128 2177 168
rect 1279 131 1409 165
rect 319 165 353 205
rect 1279 165 1313 168
rect 1471 165 1505 316
rect 415 168 545 186
rect 799 168 833 205
rect 895 168 929 186
rect 1183 168 1313 202
rect 415 186 511 202
rect 415 202 449 242
rect 1183 202 1217 279
rect 271 205 353 239
rect 703 205 751 239
rect 785 205 833 239
rect 511 220 545 239
rect 895 220 929 242
rect 271 239 305 390
rect 799 239 833 276
rect 1903 239 1937 279
rect 31 242 65 316
rect 1313 242 1327 276
rect 1361 242 1409 276
rect 1663 242 1711 276
rect 1745 242 1793 276
rect 2081 242 2129 260
rect 2081 260 2095 276
rect 415 276 449 279
rect 367 279 449 297
rect 1087 279 1183 297
rect 1855 279 1985 297
rect 2095 294 2129 353
rect 401 297 449 331
rect 1121 297 1183 313
rect 1855 297 1951 313
rect 991 313 1025 390
rect 1855 313 1889 316
rect 31 316 113 334
rect 175 316 209 334
rect 655 316 737 334
rect 1423 316 1505 350
rect 1711 316 1889 350
rect 367 331 449 350
rect 1087 331 1121 350
rect 1951 331 1985 350
rect 31 334 79 350
rect 689 334 737 368
rect 847 350 881 371
rect 1279 350 1313 538
rect 1423 350 1457 353
rect 1711 350 1745 501
rect 511 353 545 371
rect 1183 353 1217 371
rect 1375 353 1457 387
rect 2095 353 2191 387
rect 2225 353 2273 387
rect 79 368 113 387
rect 655 368 737 387
rect 703 387 737 424
rect 1375 387 1409 464
rect 2095 387 2129 427
rect 271 390 511 405
rect 991 390 1121 424
rect 1951 390 2033 427
rect 271 405 545 424
rect 847 405 881 424
rect 319 424 353 501
rect 1087 424 1121 501
rect 1471 427 1505 445
rect 1951 427 2129 461
rect 1615 442 1649 461
rect 1855 442 1889 461
rect 31 461 65 501
rect 1951 461 1985 501
rect 127 464 161 499
rect 409 464 449 499
rect 511 464 551 499
rect 889 464 929 499
rect 991 464 1031 499
rect 1505 464 1519 479
rect 1471 479 1519 498
rect 223 498 257 501
rect 751 498 785 501
rect 1183 498 1217 538
rect 443 499 449 533
rect 511 499 517 533
rect 923 499 929 533
rect 991 499 997 533
rect 65 501 71 535
rect 217 501 257 538
rect 319 501 359 538
rect 703 501 785 535
rect 1081 501 1121 538
rect 1711 501 1793 535
rect 1951 501 1991 538
rect 2047 501 2081 541
rect 2233 501 2273 541
rect 127 533 161 567
rect 409 533 449 567
rect 511 533 551 567
rect 889 533 929 567
rect 991 533 1031 567
rect 31 535 71 538
rect 703 535 737 538
rect 1759 535 1793 538
rect 1855 535 1889 538
rect 2143 535 2177 538
rect 31 538 37 572
rect 251 538 257 572
rect 319 538 325 572
rect 1115 538 1121 572
rect 1183 538 1223 555
rect 1465 538 1505 555
rect 1567 538 1607 555
rect 1849 538 1889 555
rect 1951 538 1957 572
rect 2267 541 2273 575
rect 1183 555 1189 589
rect 1499 555 1505 589
rect 1567 555 1573 589
rect 1883 555 1889 589
rect 443 567 449 601
rect 511 567 517 601
rect 923 567 929 601
rect 991 567 997 601
rect 31 572 71 609
rect 217 572 257 609
rect 319 572 359 609
rect 703 572 737 609
rect 1081 572 1121 609
rect 1279 572 1313 609
rect 1759 572 1793 609
rect 1951 572 1991 609
rect 2143 572 2177 609
rect 2047 575 2081 649
rect 2233 575 2273 649
rect 1183 589 1223 609
rect 1465 589 1505 649
rect 1567 589 1607 649
rect 1849 589 1889 609
rect 127 601 161 649
rect 409 601 449 649
rect 511 601 551 649
rect 889 601 929 649
rect 991 601 1031 649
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
rect 2177 649 2239 683
rect 2273 649 2304 683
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
rect 2239 -17 2273 17
rect 799 94 833 128
rect 1759 94 1793 128
rect 31 131 65 165
rect 223 131 257 165
rect 319 131 353 165
rect 1471 131 1505 165
rect 1663 131 1697 165
rect 1951 131 1985 165
rect 1567 168 1601 202
rect 2143 168 2177 202
rect 1087 205 1121 239
rect 1903 205 1937 239
rect 415 242 449 276
rect 895 242 929 276
rect 1279 242 1313 276
rect 2047 242 2081 276
rect 991 279 1025 313
rect 1183 279 1217 313
rect 847 316 881 350
rect 1279 316 1313 350
rect 175 353 209 387
rect 1183 390 1217 424
rect 1615 390 1649 424
rect 1855 390 1889 424
rect 31 427 65 461
rect 223 464 257 498
rect 751 464 785 498
rect 1183 464 1217 498
rect 1375 464 1409 498
rect 1519 464 1553 498
rect 31 501 65 535
rect 1855 501 1889 535
rect 2143 501 2177 535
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
rect 2239 649 2273 683
<< metal1 >>
rect 0 -48 2304 -17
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
rect 2177 -17 2239 17
rect 2273 -17 2304 17
rect 0 17 2304 48
rect 313 88 647 125
rect 787 88 1223 94
rect 1321 88 1511 125
rect 1747 88 1895 94
rect 787 94 799 128
rect 833 94 1223 125
rect 1747 94 1759 128
rect 1793 94 1895 125
rect 19 125 77 131
rect 121 125 269 131
rect 307 125 695 131
rect 833 125 1517 128
rect 1651 125 1709 131
rect 1793 125 2087 128
rect 787 128 1517 131
rect 1747 128 2087 131
rect 19 131 31 165
rect 65 131 77 165
rect 121 131 223 165
rect 257 131 269 165
rect 307 131 319 165
rect 353 131 695 134
rect 787 131 1471 134
rect 1505 131 1517 165
rect 1651 131 1663 165
rect 1697 131 1709 162
rect 1747 131 1951 134
rect 1985 131 2087 165
rect 353 134 365 165
rect 601 134 695 162
rect 1177 134 1367 171
rect 1459 134 1471 165
rect 1849 134 1951 165
rect 601 162 839 171
rect 1555 162 1613 168
rect 1697 162 1799 165
rect 2131 162 2189 168
rect 19 165 77 171
rect 121 165 269 171
rect 307 165 365 171
rect 1459 165 1517 171
rect 1651 165 1799 171
rect 1849 165 2087 171
rect 1555 168 1567 199
rect 1601 168 1613 202
rect 2131 168 2143 202
rect 2177 168 2189 202
rect 25 171 71 347
rect 121 171 167 199
rect 649 171 839 199
rect 1657 171 1799 199
rect 2041 171 2087 236
rect 121 199 263 245
rect 649 199 887 208
rect 1075 199 1567 202
rect 1657 199 1949 205
rect 1075 202 1613 205
rect 2131 202 2189 208
rect 1075 205 1087 236
rect 1121 205 1613 208
rect 1657 205 1903 208
rect 1937 205 1949 239
rect 793 208 887 236
rect 1121 208 1607 236
rect 1753 208 1903 239
rect 2137 208 2183 495
rect 403 236 503 242
rect 793 236 941 242
rect 1033 236 1087 239
rect 1121 236 1703 239
rect 2035 236 2093 242
rect 1033 239 1703 242
rect 1753 239 1949 245
rect 403 242 415 276
rect 449 242 503 276
rect 793 242 895 245
rect 929 242 941 276
rect 1033 242 1279 245
rect 1313 242 1703 245
rect 2035 242 2047 276
rect 2081 242 2093 276
rect 217 245 263 273
rect 841 245 895 276
rect 1033 245 1127 273
rect 1267 245 1279 276
rect 1313 245 1325 276
rect 1513 245 1703 273
rect 217 273 311 319
rect 979 273 1127 279
rect 1171 273 1229 279
rect 1513 273 1991 282
rect 403 276 503 282
rect 841 276 941 282
rect 1267 276 1325 282
rect 2035 276 2093 282
rect 979 279 991 313
rect 1025 279 1127 282
rect 1171 279 1183 313
rect 1217 279 1229 310
rect 457 282 503 310
rect 1025 282 1079 313
rect 1657 282 1991 310
rect 457 310 893 316
rect 1217 310 1325 313
rect 1657 310 2039 319
rect 979 313 1079 319
rect 1171 313 1325 316
rect 457 316 847 350
rect 881 316 893 350
rect 1171 316 1279 319
rect 1313 316 1325 350
rect 265 319 311 421
rect 1177 319 1279 350
rect 1945 319 2039 356
rect 25 347 221 353
rect 1753 347 1895 384
rect 457 350 893 356
rect 1177 350 1325 356
rect 25 353 175 387
rect 209 353 221 387
rect 1993 356 2039 495
rect 649 384 1661 390
rect 1753 384 1901 390
rect 25 387 221 393
rect 649 390 1183 421
rect 1217 390 1615 424
rect 1649 390 1661 424
rect 1753 390 1855 393
rect 1889 390 1901 424
rect 25 393 71 421
rect 1753 393 1799 458
rect 1843 393 1855 424
rect 19 421 77 427
rect 265 421 1183 424
rect 265 424 1661 430
rect 1843 424 1901 430
rect 19 427 31 461
rect 65 427 77 461
rect 265 430 695 458
rect 211 458 695 464
rect 739 458 1421 464
rect 1507 458 1799 464
rect 19 461 77 467
rect 211 464 223 498
rect 257 464 695 467
rect 739 464 751 498
rect 785 464 1183 498
rect 1217 464 1375 498
rect 1409 464 1421 498
rect 1507 464 1519 498
rect 1553 464 1799 498
rect 257 467 311 498
rect 19 495 167 501
rect 1843 495 2039 501
rect 2131 495 2189 501
rect 211 498 311 504
rect 739 498 1421 504
rect 1507 498 1799 504
rect 19 501 31 535
rect 65 501 167 532
rect 1843 501 1855 535
rect 1889 501 2039 535
rect 2131 501 2143 535
rect 2177 501 2189 535
rect 1753 504 1799 532
rect 65 532 1799 535
rect 19 535 1799 541
rect 1843 535 2039 541
rect 2131 535 2189 541
rect 121 541 1799 578
rect 0 618 2304 649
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
rect 2177 649 2239 683
rect 2273 649 2304 683
rect 0 683 2304 714
<< labels >>
flabel locali s 31 242 65 350 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 799 168 833 276 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 703 316 737 424 0 FreeSans 200 0 0 0 SCD
port 3 nsew signal input
flabel locali s 415 242 449 350 0 FreeSans 200 0 0 0 SCE
port 4 nsew signal input
flabel metal1 s 0 -48 2304 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 31 0 65 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 31 649 65 683 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 618 2304 714 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 2143 94 2177 202 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2304 666
string MASKHINTS_NPC 2075 240 2245 407 1067 277 1237 425 1835 277 2005 462
string LEFclass CORE
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 2304 320
string MASKHINTS_PSDM 0 320 2304 666
<< end >>
