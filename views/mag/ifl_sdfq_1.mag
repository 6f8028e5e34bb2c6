magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 2534 714
<< pwell >>
rect 0 0 2496 252
<< scnfet >>
rect 81 52 111 136
rect 177 52 207 136
rect 273 52 303 136
rect 369 52 399 136
rect 465 52 495 136
rect 561 52 591 136
rect 849 52 879 162
rect 945 52 975 162
rect 1233 52 1263 136
rect 1329 52 1359 136
rect 1425 52 1455 136
rect 1521 52 1551 162
rect 1809 52 1839 136
rect 1905 52 1935 136
rect 2001 52 2031 136
rect 2193 52 2223 162
rect 2289 52 2319 162
rect 2385 52 2415 136
<< scpfet >>
rect 849 446 879 614
rect 945 446 975 614
rect 1521 446 1551 614
rect 2193 468 2223 614
rect 2289 468 2319 614
rect 81 486 111 614
rect 177 486 207 614
rect 273 486 303 614
rect 369 486 399 614
rect 465 486 495 614
rect 561 486 591 614
rect 1809 486 1839 614
rect 2385 486 2415 614
rect 1233 530 1263 614
rect 1329 530 1359 614
rect 1425 530 1455 614
rect 1905 530 1935 614
rect 2001 530 2031 614
<< ndiff >>
rect 29 52 81 67
rect 111 52 177 77
rect 207 52 273 136
rect 303 52 369 67
rect 399 52 465 136
rect 495 52 561 77
rect 591 52 643 67
rect 797 52 849 67
rect 879 52 945 90
rect 975 52 1027 67
rect 1181 52 1233 67
rect 1263 52 1329 67
rect 1359 52 1425 136
rect 1455 52 1521 77
rect 1551 52 1603 67
rect 1757 52 1809 67
rect 1839 52 1905 67
rect 1935 52 2001 136
rect 2031 52 2083 77
rect 2141 52 2193 90
rect 2223 52 2289 67
rect 2319 52 2385 77
rect 2415 52 2467 67
rect 29 67 37 101
rect 71 67 81 101
rect 303 67 319 101
rect 353 67 369 101
rect 591 67 601 101
rect 635 67 643 101
rect 797 67 805 101
rect 839 67 849 101
rect 975 67 985 101
rect 1019 67 1027 101
rect 1181 67 1189 101
rect 1223 67 1233 101
rect 1263 67 1279 101
rect 1313 67 1329 101
rect 1551 67 1561 101
rect 1595 67 1603 101
rect 1757 67 1765 101
rect 1799 67 1809 101
rect 1839 67 1855 101
rect 1889 67 1905 101
rect 2223 67 2239 101
rect 2273 67 2289 101
rect 2415 67 2425 101
rect 2459 67 2467 101
rect 111 77 127 111
rect 161 77 177 111
rect 495 77 511 111
rect 545 77 561 111
rect 1455 77 1471 111
rect 1505 77 1521 111
rect 2031 77 2041 111
rect 2075 77 2083 111
rect 2319 77 2335 111
rect 2369 77 2385 111
rect 879 90 895 124
rect 929 90 945 124
rect 2141 90 2149 124
rect 2183 90 2193 124
rect 29 101 81 136
rect 303 101 369 136
rect 591 101 643 136
rect 797 101 849 162
rect 975 101 1027 162
rect 1181 101 1233 136
rect 1263 101 1329 136
rect 1551 101 1603 162
rect 1757 101 1809 136
rect 1839 101 1905 136
rect 2223 101 2289 162
rect 2415 101 2467 136
rect 111 111 177 136
rect 495 111 561 136
rect 1455 111 1521 136
rect 2031 111 2083 136
rect 2319 111 2385 136
rect 879 124 945 162
rect 2141 124 2193 162
rect 1470 136 1521 162
rect 2319 136 2370 162
<< pdiff >>
rect 797 446 849 565
rect 879 446 945 547
rect 975 446 1027 565
rect 1470 446 1521 530
rect 1551 446 1603 565
rect 2141 468 2193 490
rect 2223 468 2289 565
rect 2319 468 2370 486
rect 29 486 81 565
rect 111 486 177 567
rect 207 486 273 614
rect 303 486 369 565
rect 399 486 465 614
rect 495 486 561 567
rect 591 486 643 565
rect 1757 486 1809 565
rect 1839 486 1890 530
rect 2319 486 2385 567
rect 2415 486 2467 565
rect 2141 490 2149 524
rect 2183 490 2193 524
rect 2141 524 2193 558
rect 1181 530 1233 565
rect 1263 530 1329 565
rect 1359 530 1425 614
rect 1455 530 1521 555
rect 1839 530 1905 565
rect 1935 530 2001 614
rect 2031 530 2083 555
rect 879 547 895 581
rect 929 547 945 581
rect 1455 555 1471 589
rect 1505 555 1521 589
rect 2031 555 2041 589
rect 2075 555 2083 589
rect 2141 558 2149 592
rect 2183 558 2193 592
rect 29 565 37 599
rect 71 565 81 599
rect 303 565 319 599
rect 353 565 369 599
rect 591 565 601 599
rect 635 565 643 599
rect 797 565 805 599
rect 839 565 849 599
rect 975 565 985 599
rect 1019 565 1027 599
rect 1181 565 1189 599
rect 1223 565 1233 599
rect 1263 565 1279 599
rect 1313 565 1329 599
rect 1551 565 1561 599
rect 1595 565 1603 599
rect 1757 565 1765 599
rect 1799 565 1809 599
rect 1839 565 1855 599
rect 1889 565 1905 599
rect 2223 565 2239 599
rect 2273 565 2289 599
rect 2415 565 2425 599
rect 2459 565 2467 599
rect 111 567 127 601
rect 161 567 177 601
rect 495 567 511 601
rect 545 567 561 601
rect 2319 567 2335 601
rect 2369 567 2385 601
rect 879 581 945 614
rect 1455 589 1521 614
rect 2031 589 2083 614
rect 2141 592 2193 614
rect 29 599 81 614
rect 303 599 369 614
rect 591 599 643 614
rect 797 599 849 614
rect 975 599 1027 614
rect 1181 599 1233 614
rect 1263 599 1329 614
rect 1551 599 1603 614
rect 1757 599 1809 614
rect 1839 599 1905 614
rect 2223 599 2289 614
rect 2415 599 2467 614
rect 111 601 177 614
rect 495 601 561 614
rect 2319 601 2385 614
<< ndiffc >>
rect 37 67 71 101
rect 319 67 353 101
rect 601 67 635 101
rect 805 67 839 101
rect 985 67 1019 101
rect 1189 67 1223 101
rect 1279 67 1313 101
rect 1561 67 1595 101
rect 1765 67 1799 101
rect 1855 67 1889 101
rect 2239 67 2273 101
rect 2425 67 2459 101
rect 127 77 161 111
rect 511 77 545 111
rect 1471 77 1505 111
rect 2041 77 2075 111
rect 2335 77 2369 111
rect 895 90 929 124
rect 2149 90 2183 124
<< pdiffc >>
rect 2149 490 2183 524
rect 895 547 929 581
rect 1471 555 1505 589
rect 2041 555 2075 589
rect 2149 558 2183 592
rect 37 565 71 599
rect 319 565 353 599
rect 601 565 635 599
rect 805 565 839 599
rect 985 565 1019 599
rect 1189 565 1223 599
rect 1279 565 1313 599
rect 1561 565 1595 599
rect 1765 565 1799 599
rect 1855 565 1889 599
rect 2239 565 2273 599
rect 2425 565 2459 599
rect 127 567 161 601
rect 511 567 545 601
rect 2335 567 2369 601
<< poly >>
rect 81 26 111 52
rect 177 26 207 52
rect 273 26 303 52
rect 369 26 399 52
rect 465 26 495 52
rect 561 26 591 52
rect 849 26 879 52
rect 945 26 975 52
rect 1233 26 1263 52
rect 1329 26 1359 52
rect 1425 26 1455 52
rect 1521 26 1551 52
rect 1809 26 1839 52
rect 1905 26 1935 52
rect 2001 26 2031 52
rect 2193 26 2223 52
rect 2289 26 2319 52
rect 2385 26 2415 52
rect 81 136 111 170
rect 177 136 207 226
rect 273 136 303 170
rect 369 136 399 226
rect 465 136 495 300
rect 561 136 591 170
rect 1233 136 1263 170
rect 1329 136 1359 263
rect 1425 136 1455 244
rect 1809 136 1839 170
rect 1905 136 1935 281
rect 2001 136 2031 170
rect 2385 136 2415 170
rect 693 152 747 168
rect 849 162 879 300
rect 945 162 975 189
rect 1521 162 1551 189
rect 2193 162 2223 207
rect 2289 162 2319 207
rect 693 168 703 170
rect 737 168 747 202
rect 33 170 111 200
rect 261 170 315 186
rect 561 170 703 200
rect 1089 170 1263 200
rect 1797 170 1851 186
rect 2001 170 2079 200
rect 2385 170 2463 207
rect 261 186 271 220
rect 305 186 315 220
rect 1797 186 1807 220
rect 1841 186 1851 220
rect 933 189 987 205
rect 1509 189 1563 205
rect 33 200 63 392
rect 561 200 591 374
rect 693 200 703 202
rect 1089 200 1119 207
rect 2049 200 2079 281
rect 693 202 747 218
rect 933 205 943 239
rect 977 205 987 207
rect 1509 205 1519 239
rect 1553 205 1563 239
rect 977 207 1119 237
rect 2193 207 2463 237
rect 261 220 315 236
rect 1797 220 1851 236
rect 165 226 219 242
rect 357 226 411 242
rect 273 236 303 486
rect 1809 236 1839 237
rect 977 237 987 239
rect 2433 237 2463 392
rect 933 239 987 255
rect 1509 239 1563 255
rect 165 242 175 276
rect 209 242 219 276
rect 357 242 367 276
rect 401 242 411 276
rect 1413 244 1467 260
rect 945 255 975 355
rect 1521 255 1551 337
rect 1413 260 1423 294
rect 1457 260 1467 294
rect 645 263 699 279
rect 1317 263 1371 279
rect 165 276 219 292
rect 357 276 411 292
rect 645 279 655 313
rect 689 279 699 313
rect 1317 279 1327 313
rect 1361 279 1371 313
rect 1809 281 1935 311
rect 2001 281 2379 297
rect 1413 294 1467 310
rect 2001 297 2335 311
rect 2369 297 2379 331
rect 453 300 507 316
rect 837 300 891 316
rect 1425 310 1455 530
rect 1809 311 1839 392
rect 2001 311 2031 530
rect 2325 311 2335 331
rect 645 313 699 329
rect 1317 313 1371 329
rect 453 316 463 350
rect 497 316 507 350
rect 837 316 847 350
rect 881 316 891 350
rect 657 329 687 429
rect 2325 331 2379 347
rect 1509 337 1563 353
rect 2337 347 2367 348
rect 453 350 507 366
rect 837 350 891 366
rect 1509 353 1519 387
rect 1553 353 1563 387
rect 945 355 1071 385
rect 2085 355 2139 371
rect 465 366 495 486
rect 849 366 879 446
rect 2085 371 2095 405
rect 2129 371 2139 392
rect 165 374 219 390
rect 357 374 411 390
rect 549 374 603 390
rect 1317 374 1371 390
rect 1893 374 1947 390
rect 945 385 975 446
rect 1041 385 1071 392
rect 1509 387 1563 403
rect 165 390 175 392
rect 209 390 219 424
rect 357 390 367 424
rect 401 390 411 424
rect 549 390 559 424
rect 593 390 603 424
rect 1317 390 1327 392
rect 1361 390 1371 424
rect 1893 390 1903 424
rect 1937 390 1947 424
rect 33 392 175 422
rect 1041 392 1327 422
rect 1665 392 1839 422
rect 2129 392 2463 405
rect 1521 403 1551 446
rect 2085 405 2463 421
rect 2097 421 2463 422
rect 81 422 111 486
rect 165 422 175 424
rect 1317 422 1327 424
rect 1665 422 1695 485
rect 1809 422 1839 486
rect 2193 422 2223 468
rect 2289 422 2319 468
rect 2385 422 2415 486
rect 165 424 219 440
rect 357 424 411 440
rect 549 424 603 440
rect 1317 424 1371 440
rect 1893 424 1947 440
rect 657 429 735 459
rect 177 440 207 486
rect 369 440 399 486
rect 561 440 591 486
rect 1329 440 1359 530
rect 1905 440 1935 530
rect 705 459 735 559
rect 1089 466 1263 496
rect 1653 485 1707 501
rect 1089 496 1119 559
rect 1233 496 1263 530
rect 1653 501 1663 535
rect 1697 501 1707 535
rect 1653 535 1707 551
rect 693 559 747 575
rect 1077 559 1131 575
rect 693 575 703 609
rect 737 575 747 609
rect 1077 575 1087 609
rect 1121 575 1131 609
rect 693 609 747 625
rect 1077 609 1131 625
rect 81 614 111 640
rect 177 614 207 640
rect 273 614 303 640
rect 369 614 399 640
rect 465 614 495 640
rect 561 614 591 640
rect 849 614 879 640
rect 945 614 975 640
rect 1233 614 1263 640
rect 1329 614 1359 640
rect 1425 614 1455 640
rect 1521 614 1551 640
rect 1809 614 1839 640
rect 1905 614 1935 640
rect 2001 614 2031 640
rect 2193 614 2223 640
rect 2289 614 2319 640
rect 2385 614 2415 640
<< polycont >>
rect 703 168 737 202
rect 271 186 305 220
rect 1807 186 1841 220
rect 943 205 977 239
rect 1519 205 1553 239
rect 175 242 209 276
rect 367 242 401 276
rect 1423 260 1457 294
rect 655 279 689 313
rect 1327 279 1361 313
rect 2335 297 2369 331
rect 463 316 497 350
rect 847 316 881 350
rect 1519 353 1553 387
rect 2095 371 2129 405
rect 175 390 209 424
rect 367 390 401 424
rect 559 390 593 424
rect 1327 390 1361 424
rect 1903 390 1937 424
rect 1663 501 1697 535
rect 703 575 737 609
rect 1087 575 1121 609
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
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2496 17
rect 127 17 161 77
rect 511 17 545 77
rect 895 17 929 90
rect 1471 17 1505 77
rect 2041 17 2081 77
rect 2143 17 2183 90
rect 2335 17 2369 77
rect 31 51 71 67
rect 319 51 353 57
rect 601 51 641 67
rect 799 51 839 67
rect 985 51 1025 67
rect 1183 51 1223 67
rect 1279 51 1313 57
rect 1561 51 1601 57
rect 1759 51 1799 57
rect 1855 51 1889 57
rect 2239 51 2273 67
rect 2425 51 2465 67
rect 319 57 449 67
rect 1279 57 1409 67
rect 1561 57 1799 67
rect 1855 57 1985 67
rect 31 67 37 101
rect 353 67 449 91
rect 635 67 641 101
rect 799 67 805 101
rect 1019 67 1025 94
rect 1183 67 1189 101
rect 1313 67 1409 91
rect 1595 67 1765 91
rect 1889 67 1985 91
rect 2459 67 2465 101
rect 2075 77 2081 111
rect 2143 90 2149 124
rect 415 91 449 168
rect 1375 91 1409 168
rect 1595 91 1601 101
rect 1711 91 1765 101
rect 1951 91 1985 168
rect 199 94 281 168
rect 1019 94 1073 101
rect 2217 94 2239 101
rect 2273 94 2297 101
rect 31 101 71 128
rect 319 101 353 128
rect 601 101 641 128
rect 799 101 839 128
rect 985 101 1073 128
rect 1183 101 1223 128
rect 1279 101 1313 128
rect 1561 101 1601 128
rect 1711 101 1799 128
rect 1855 101 1889 128
rect 2217 101 2297 202
rect 2425 101 2465 128
rect 127 111 161 128
rect 511 111 545 128
rect 1471 111 1505 128
rect 2041 111 2081 128
rect 2335 111 2369 128
rect 895 124 929 165
rect 2143 124 2183 165
rect 31 128 65 242
rect 607 128 641 279
rect 799 128 833 205
rect 1039 128 1073 168
rect 1183 128 1217 464
rect 1711 128 1745 279
rect 2431 128 2465 316
rect 199 168 305 186
rect 687 168 703 202
rect 737 168 753 202
rect 1375 168 1553 202
rect 1807 168 1855 186
rect 1951 168 2081 202
rect 199 186 271 202
rect 1841 186 1855 202
rect 1039 202 1073 279
rect 1279 202 1313 279
rect 1503 202 1553 205
rect 2047 202 2081 205
rect 2239 202 2273 565
rect 799 205 943 239
rect 977 205 993 239
rect 1503 205 1519 239
rect 1553 205 1569 239
rect 2047 205 2129 239
rect 271 220 305 239
rect 1807 220 1841 279
rect 799 239 833 242
rect 2095 239 2129 371
rect 31 242 175 276
rect 209 242 225 276
rect 351 242 367 276
rect 401 242 417 276
rect 487 242 569 316
rect 751 242 833 276
rect 1423 242 1457 260
rect 31 276 65 464
rect 367 276 401 316
rect 751 276 785 427
rect 607 279 655 313
rect 689 279 705 313
rect 991 279 1073 313
rect 1279 279 1327 313
rect 1361 279 1377 313
rect 1457 279 1745 294
rect 1807 279 1889 313
rect 2335 279 2369 297
rect 1423 294 1745 313
rect 991 313 1025 538
rect 1711 313 1745 390
rect 1855 313 1889 316
rect 103 316 401 350
rect 447 316 463 350
rect 497 316 569 350
rect 831 316 847 350
rect 881 316 953 350
rect 1855 316 1937 350
rect 2369 316 2465 331
rect 2335 331 2465 350
rect 103 350 185 390
rect 871 350 953 424
rect 1903 350 1937 390
rect 2431 350 2465 538
rect 1423 353 1519 387
rect 1553 353 1569 387
rect 1423 387 1457 464
rect 103 390 175 424
rect 209 390 225 424
rect 271 390 367 424
rect 401 390 417 424
rect 463 390 559 424
rect 593 390 609 424
rect 1279 390 1327 424
rect 1361 390 1377 424
rect 1711 390 1793 424
rect 1887 390 1903 424
rect 1937 390 1953 424
rect 2047 390 2095 405
rect 2047 405 2129 424
rect 271 424 305 464
rect 463 424 497 464
rect 1279 424 1313 464
rect 1759 424 1793 538
rect 2047 424 2081 464
rect 751 427 833 461
rect 799 461 833 538
rect 31 464 305 498
rect 415 464 497 498
rect 1375 464 1457 498
rect 1649 464 1697 498
rect 2143 464 2183 490
rect 2143 490 2149 524
rect 31 498 65 538
rect 415 498 449 575
rect 607 498 641 538
rect 1183 498 1217 538
rect 1375 498 1409 575
rect 1647 498 1697 501
rect 1855 498 1889 565
rect 895 501 929 547
rect 1647 501 1663 535
rect 1697 501 1713 535
rect 2143 524 2183 558
rect 31 538 71 565
rect 127 538 161 567
rect 319 538 353 565
rect 511 538 545 567
rect 601 538 641 565
rect 799 538 839 565
rect 985 538 1025 565
rect 1183 538 1223 565
rect 1279 538 1313 565
rect 1471 538 1505 555
rect 1561 538 1601 565
rect 1759 538 1799 565
rect 2041 538 2081 555
rect 2335 538 2369 567
rect 2425 538 2465 565
rect 2075 555 2081 589
rect 2143 558 2149 592
rect 31 565 37 599
rect 635 565 641 575
rect 799 565 805 599
rect 1019 565 1025 575
rect 1183 565 1189 599
rect 1595 565 1601 575
rect 1759 565 1765 575
rect 2459 565 2465 599
rect 353 575 449 599
rect 635 575 703 599
rect 737 575 753 609
rect 1019 575 1087 599
rect 1121 575 1137 609
rect 1313 575 1409 599
rect 1595 575 1765 599
rect 895 581 929 649
rect 1471 589 1505 649
rect 2041 589 2081 649
rect 2143 592 2183 649
rect 31 599 71 615
rect 319 599 449 609
rect 601 599 703 609
rect 799 599 839 615
rect 985 599 1087 609
rect 1183 599 1223 615
rect 1279 599 1409 609
rect 1561 599 1799 609
rect 1855 599 1889 615
rect 2239 599 2273 615
rect 2425 599 2465 615
rect 127 601 161 649
rect 511 601 545 649
rect 2335 601 2369 649
rect 319 609 353 615
rect 601 609 641 615
rect 985 609 1025 615
rect 1279 609 1313 615
rect 1561 609 1601 615
rect 1759 609 1799 615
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
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2496 683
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
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 415 168 449 202
rect 703 168 737 202
rect 1039 168 1073 202
rect 1279 168 1313 202
rect 1855 168 1889 202
rect 607 464 641 498
rect 1183 464 1217 498
rect 1279 464 1313 498
rect 1615 464 1649 498
rect 1855 464 1889 498
rect 2047 464 2081 498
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
rect 2335 649 2369 683
rect 2431 649 2465 683
<< metal1 >>
rect 0 -48 2496 -17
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
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2496 17
rect 0 17 2496 48
rect 403 162 749 168
rect 1027 162 1901 168
rect 403 168 415 202
rect 449 168 703 202
rect 737 168 749 202
rect 1027 168 1039 202
rect 1073 168 1279 202
rect 1313 168 1855 202
rect 1889 168 1901 202
rect 403 202 749 208
rect 1027 202 1901 208
rect 595 458 1229 464
rect 1267 458 1661 464
rect 1843 458 2093 464
rect 595 464 607 498
rect 641 464 1183 498
rect 1217 464 1229 498
rect 1267 464 1279 498
rect 1313 464 1615 498
rect 1649 464 1661 498
rect 1843 464 1855 498
rect 1889 464 2047 498
rect 2081 464 2093 498
rect 595 498 1229 504
rect 1267 498 1661 504
rect 1843 498 2093 504
rect 0 618 2496 649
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
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2496 683
rect 0 683 2496 714
<< labels >>
flabel locali s 871 316 953 424 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 199 94 281 202 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 487 242 569 350 0 FreeSans 200 0 0 0 SCD
port 3 nsew signal input
flabel locali s 103 316 185 424 0 FreeSans 200 0 0 0 SCE
port 4 nsew signal input
flabel metal1 s 0 -48 2496 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 31 0 65 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 31 649 65 683 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 618 2496 714 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 2217 94 2297 202 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2496 666
string MASKHINTS_NPC 155 148 757 444 827 185 997 370 1307 185 1573 444
string LEFclass CORE
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2496 320
string MASKHINTS_PSDM 0 320 2496 704
<< end >>
