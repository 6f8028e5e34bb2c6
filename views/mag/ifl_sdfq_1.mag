magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 2342 714
<< pwell >>
rect 0 0 2304 252
<< scnfet >>
rect 81 52 111 136
rect 177 52 207 136
rect 273 52 303 136
rect 369 52 399 136
rect 465 52 495 136
rect 753 52 783 136
rect 849 52 879 136
rect 1041 52 1071 136
rect 1137 52 1167 136
rect 1233 52 1263 136
rect 1329 52 1359 136
rect 1617 52 1647 136
rect 1713 52 1743 136
rect 1809 52 1839 136
rect 1905 52 1935 136
rect 2097 52 2127 136
rect 2193 52 2223 136
<< scpfet >>
rect 81 486 111 614
rect 177 486 207 614
rect 273 486 303 614
rect 369 486 399 614
rect 465 486 495 614
rect 753 486 783 614
rect 849 486 879 614
rect 1329 486 1359 614
rect 1905 486 1935 614
rect 2097 502 2127 614
rect 2193 502 2223 614
rect 1041 530 1071 614
rect 1137 530 1167 614
rect 1233 530 1263 614
rect 1617 530 1647 614
rect 1713 530 1743 614
rect 1809 530 1839 614
<< ndiff >>
rect 29 52 81 67
rect 111 52 177 77
rect 207 52 273 136
rect 303 52 369 67
rect 399 52 465 136
rect 495 52 547 77
rect 701 52 753 67
rect 783 52 849 77
rect 879 52 931 67
rect 989 52 1041 67
rect 1071 52 1137 67
rect 1167 52 1233 136
rect 1263 52 1329 77
rect 1359 52 1411 67
rect 1565 52 1617 67
rect 1647 52 1713 67
rect 1743 52 1809 136
rect 1839 52 1905 77
rect 1935 52 1987 67
rect 2045 52 2097 77
rect 2127 52 2193 67
rect 2223 52 2275 77
rect 29 67 37 101
rect 71 67 81 101
rect 303 67 319 101
rect 353 67 369 101
rect 701 67 709 101
rect 743 67 753 101
rect 879 67 889 101
rect 923 67 931 101
rect 989 67 997 101
rect 1031 67 1041 101
rect 1071 67 1087 101
rect 1121 67 1137 101
rect 1359 67 1369 101
rect 1403 67 1411 101
rect 1565 67 1573 101
rect 1607 67 1617 101
rect 1647 67 1663 101
rect 1697 67 1713 101
rect 1935 67 1945 101
rect 1979 67 1987 101
rect 2127 67 2143 101
rect 2177 67 2193 101
rect 111 77 127 111
rect 161 77 177 111
rect 495 77 505 111
rect 539 77 547 111
rect 783 77 799 111
rect 833 77 849 111
rect 1263 77 1279 111
rect 1313 77 1329 111
rect 1839 77 1855 111
rect 1889 77 1905 111
rect 2045 77 2053 111
rect 2087 77 2097 111
rect 2223 77 2233 111
rect 2267 77 2275 111
rect 29 101 81 136
rect 303 101 369 136
rect 701 101 753 136
rect 879 101 931 136
rect 989 101 1041 136
rect 1071 101 1137 136
rect 1359 101 1411 136
rect 1565 101 1617 136
rect 1647 101 1713 136
rect 1935 101 1987 136
rect 2127 101 2193 136
rect 111 111 177 136
rect 495 111 547 136
rect 783 111 849 136
rect 1263 111 1329 136
rect 1839 111 1905 136
rect 2045 111 2097 136
rect 2223 111 2275 136
<< pdiff >>
rect 29 486 81 565
rect 111 486 177 567
rect 207 486 273 614
rect 303 486 369 565
rect 399 486 465 614
rect 495 486 547 567
rect 701 486 753 565
rect 783 486 849 567
rect 879 486 931 565
rect 1278 486 1329 530
rect 1359 486 1411 565
rect 1854 486 1905 530
rect 1935 486 1987 565
rect 2045 502 2097 541
rect 2127 502 2193 565
rect 2223 502 2275 541
rect 989 530 1041 565
rect 1071 530 1137 565
rect 1167 530 1233 614
rect 1263 530 1329 555
rect 1565 530 1617 565
rect 1647 530 1713 565
rect 1743 530 1809 614
rect 1839 530 1905 555
rect 2045 541 2053 575
rect 2087 541 2097 575
rect 2223 541 2233 575
rect 2267 541 2275 575
rect 1263 555 1279 589
rect 1313 555 1329 589
rect 1839 555 1855 589
rect 1889 555 1905 589
rect 29 565 37 599
rect 71 565 81 599
rect 303 565 319 599
rect 353 565 369 599
rect 701 565 709 599
rect 743 565 753 599
rect 879 565 889 599
rect 923 565 931 599
rect 989 565 997 599
rect 1031 565 1041 599
rect 1071 565 1087 599
rect 1121 565 1137 599
rect 1359 565 1369 599
rect 1403 565 1411 599
rect 1565 565 1573 599
rect 1607 565 1617 599
rect 1647 565 1663 599
rect 1697 565 1713 599
rect 1935 565 1945 599
rect 1979 565 1987 599
rect 2127 565 2143 599
rect 2177 565 2193 599
rect 111 567 127 601
rect 161 567 177 601
rect 495 567 505 601
rect 539 567 547 601
rect 783 567 799 601
rect 833 567 849 601
rect 2045 575 2097 614
rect 2223 575 2275 614
rect 1263 589 1329 614
rect 1839 589 1905 614
rect 29 599 81 614
rect 303 599 369 614
rect 701 599 753 614
rect 879 599 931 614
rect 989 599 1041 614
rect 1071 599 1137 614
rect 1359 599 1411 614
rect 1565 599 1617 614
rect 1647 599 1713 614
rect 1935 599 1987 614
rect 2127 599 2193 614
rect 111 601 177 614
rect 495 601 547 614
rect 783 601 849 614
<< ndiffc >>
rect 37 67 71 101
rect 319 67 353 101
rect 709 67 743 101
rect 889 67 923 101
rect 997 67 1031 101
rect 1087 67 1121 101
rect 1369 67 1403 101
rect 1573 67 1607 101
rect 1663 67 1697 101
rect 1945 67 1979 101
rect 2143 67 2177 101
rect 127 77 161 111
rect 505 77 539 111
rect 799 77 833 111
rect 1279 77 1313 111
rect 1855 77 1889 111
rect 2053 77 2087 111
rect 2233 77 2267 111
<< pdiffc >>
rect 2053 541 2087 575
rect 2233 541 2267 575
rect 1279 555 1313 589
rect 1855 555 1889 589
rect 37 565 71 599
rect 319 565 353 599
rect 709 565 743 599
rect 889 565 923 599
rect 997 565 1031 599
rect 1087 565 1121 599
rect 1369 565 1403 599
rect 1573 565 1607 599
rect 1663 565 1697 599
rect 1945 565 1979 599
rect 2143 565 2177 599
rect 127 567 161 601
rect 505 567 539 601
rect 799 567 833 601
<< poly >>
rect 81 26 111 52
rect 177 26 207 52
rect 273 26 303 52
rect 369 26 399 52
rect 465 26 495 52
rect 753 26 783 52
rect 849 26 879 52
rect 1041 26 1071 52
rect 1137 26 1167 52
rect 1233 26 1263 52
rect 1329 26 1359 52
rect 1617 26 1647 52
rect 1713 26 1743 52
rect 1809 26 1839 52
rect 1905 26 1935 52
rect 2097 26 2127 52
rect 2193 26 2223 52
rect 597 41 651 57
rect 597 57 607 91
rect 641 57 651 91
rect 597 91 651 107
rect 609 107 639 170
rect 81 136 111 170
rect 177 136 207 226
rect 273 136 303 170
rect 369 136 399 263
rect 465 136 495 226
rect 753 136 783 170
rect 849 136 879 170
rect 1041 136 1071 170
rect 1137 136 1167 226
rect 1233 136 1263 300
rect 1329 136 1359 170
rect 1617 136 1647 170
rect 1713 136 1743 281
rect 1809 136 1839 189
rect 1905 136 1935 263
rect 2097 136 2127 226
rect 2193 136 2223 244
rect 33 170 111 200
rect 261 170 315 186
rect 561 170 639 200
rect 741 170 795 186
rect 849 170 1071 200
rect 1317 170 1371 186
rect 1509 170 1647 186
rect 261 186 271 220
rect 305 186 315 220
rect 741 186 751 220
rect 785 186 795 220
rect 1317 186 1327 220
rect 1361 186 1371 220
rect 1509 186 1519 220
rect 1553 186 1647 200
rect 1797 189 1851 205
rect 33 200 63 392
rect 561 200 591 281
rect 849 200 879 281
rect 1041 200 1071 355
rect 1553 200 1563 220
rect 1797 205 1807 239
rect 1841 205 1851 239
rect 261 220 315 236
rect 741 220 795 236
rect 1317 220 1371 236
rect 1509 220 1563 236
rect 165 226 219 242
rect 453 226 507 242
rect 1125 226 1179 242
rect 2085 226 2139 242
rect 273 236 303 486
rect 753 236 783 237
rect 1329 236 1359 374
rect 1521 236 1551 237
rect 1797 239 1851 255
rect 165 242 175 276
rect 209 242 219 276
rect 453 242 463 276
rect 497 242 507 276
rect 1125 242 1135 276
rect 1169 242 1179 276
rect 2085 242 2095 276
rect 2129 242 2139 244
rect 933 244 987 260
rect 2129 244 2223 274
rect 1809 255 1839 530
rect 933 260 943 294
rect 977 260 987 294
rect 357 263 411 279
rect 1893 263 1947 279
rect 2129 274 2139 276
rect 165 276 219 292
rect 453 276 507 292
rect 1125 276 1179 292
rect 2085 276 2139 292
rect 357 279 367 313
rect 401 279 411 313
rect 1893 279 1903 313
rect 1937 279 1947 281
rect 561 281 879 311
rect 1617 281 1743 311
rect 1937 281 2031 311
rect 465 292 495 486
rect 2097 292 2127 429
rect 933 294 987 310
rect 1221 300 1275 316
rect 945 310 975 429
rect 561 311 591 429
rect 849 311 879 486
rect 1617 311 1647 429
rect 1937 311 1947 313
rect 2001 311 2031 392
rect 357 313 411 329
rect 1893 313 1947 329
rect 1221 316 1231 350
rect 1265 316 1275 350
rect 1221 350 1275 366
rect 1041 355 1179 371
rect 1233 366 1263 530
rect 1041 371 1135 385
rect 1169 371 1179 405
rect 165 374 219 390
rect 357 374 411 390
rect 741 374 795 390
rect 1317 374 1371 390
rect 1701 374 1755 390
rect 1125 385 1135 405
rect 165 390 175 392
rect 209 390 219 424
rect 357 390 367 424
rect 401 390 411 424
rect 741 390 751 424
rect 785 390 795 424
rect 1317 390 1327 424
rect 1361 390 1371 424
rect 1701 390 1711 424
rect 1745 390 1755 424
rect 33 392 175 422
rect 1905 392 2031 422
rect 1125 405 1179 421
rect 1137 421 1167 530
rect 81 422 111 486
rect 165 422 175 424
rect 1905 422 1935 486
rect 165 424 219 440
rect 357 424 411 440
rect 741 424 795 440
rect 1317 424 1371 440
rect 1701 424 1755 440
rect 561 429 639 459
rect 945 429 1023 459
rect 1605 429 1659 445
rect 2097 429 2223 459
rect 177 440 207 486
rect 369 440 399 486
rect 753 440 783 486
rect 1329 440 1359 486
rect 1713 440 1743 530
rect 1605 445 1615 479
rect 1649 445 1659 479
rect 609 459 639 559
rect 993 459 1023 466
rect 2097 459 2127 502
rect 2193 459 2223 502
rect 993 466 1071 496
rect 1605 479 1659 495
rect 1617 495 1647 530
rect 1041 496 1071 530
rect 597 559 651 575
rect 597 575 607 609
rect 641 575 651 609
rect 597 609 651 625
rect 81 614 111 640
rect 177 614 207 640
rect 273 614 303 640
rect 369 614 399 640
rect 465 614 495 640
rect 753 614 783 640
rect 849 614 879 640
rect 1041 614 1071 640
rect 1137 614 1167 640
rect 1233 614 1263 640
rect 1329 614 1359 640
rect 1617 614 1647 640
rect 1713 614 1743 640
rect 1809 614 1839 640
rect 1905 614 1935 640
rect 2097 614 2127 640
rect 2193 614 2223 640
<< polycont >>
rect 607 57 641 91
rect 271 186 305 220
rect 751 186 785 220
rect 1327 186 1361 220
rect 1519 186 1553 220
rect 1807 205 1841 239
rect 175 242 209 276
rect 463 242 497 276
rect 1135 242 1169 276
rect 2095 242 2129 276
rect 943 260 977 294
rect 367 279 401 313
rect 1903 279 1937 313
rect 1231 316 1265 350
rect 1135 371 1169 405
rect 175 390 209 424
rect 367 390 401 424
rect 751 390 785 424
rect 1327 390 1361 424
rect 1711 390 1745 424
rect 1615 445 1649 479
rect 607 575 641 609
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
rect 505 17 545 77
rect 799 17 833 77
rect 1279 17 1313 77
rect 1855 17 1889 77
rect 2047 17 2087 77
rect 2233 17 2273 77
rect 31 51 71 67
rect 319 51 353 57
rect 703 51 743 57
rect 889 51 929 67
rect 991 51 1031 67
rect 1087 51 1121 57
rect 1369 51 1409 57
rect 1567 51 1607 57
rect 1663 51 1697 67
rect 1945 51 1985 67
rect 2143 51 2177 67
rect 319 57 449 67
rect 591 57 607 91
rect 641 57 743 67
rect 1087 57 1217 67
rect 1369 57 1607 67
rect 31 67 37 101
rect 353 67 449 91
rect 641 67 709 91
rect 923 67 929 101
rect 991 67 997 101
rect 1121 67 1217 91
rect 1403 67 1573 91
rect 1979 67 1985 101
rect 539 77 545 111
rect 2047 77 2053 111
rect 2267 77 2273 111
rect 415 91 449 168
rect 703 91 709 101
rect 1183 91 1217 168
rect 1403 91 1457 101
rect 1567 91 1573 101
rect 199 94 281 168
rect 2121 94 2143 101
rect 2177 94 2199 101
rect 31 101 71 128
rect 319 101 353 128
rect 703 101 743 128
rect 889 101 929 128
rect 991 101 1031 128
rect 1087 101 1121 128
rect 1369 101 1457 128
rect 1567 101 1607 128
rect 1663 101 1697 279
rect 1945 101 1985 128
rect 2121 101 2199 168
rect 127 111 161 128
rect 505 111 545 128
rect 799 111 833 128
rect 1279 111 1313 128
rect 1855 111 1889 128
rect 2047 111 2087 128
rect 2233 111 2273 128
rect 31 128 65 242
rect 895 128 929 242
rect 991 128 1025 168
rect 1423 128 1457 316
rect 1951 128 1985 168
rect 199 168 305 186
rect 415 168 607 202
rect 751 168 785 186
rect 1183 168 1361 186
rect 1519 168 1567 186
rect 1985 168 2081 202
rect 2121 168 2273 202
rect 199 186 271 202
rect 1183 186 1327 202
rect 1553 186 1567 202
rect 607 202 641 390
rect 1087 202 1121 242
rect 1807 202 1841 205
rect 2047 202 2081 242
rect 2239 202 2273 427
rect 1791 205 1807 239
rect 1841 205 1857 239
rect 271 220 305 239
rect 751 220 785 242
rect 1327 220 1361 239
rect 1519 220 1553 316
rect 31 242 175 276
rect 209 242 225 276
rect 367 242 401 279
rect 447 242 463 276
rect 497 242 569 276
rect 679 242 785 276
rect 895 242 1135 260
rect 1169 242 1185 276
rect 2047 242 2095 276
rect 2129 242 2145 276
rect 895 260 943 294
rect 977 260 1135 276
rect 31 276 65 464
rect 487 276 569 350
rect 679 276 761 316
rect 2047 276 2081 427
rect 1663 279 1903 313
rect 1937 279 1953 313
rect 895 294 977 313
rect 367 313 401 316
rect 895 313 929 538
rect 1807 313 1841 464
rect 103 316 401 350
rect 679 316 785 350
rect 1215 316 1231 350
rect 1265 316 1457 350
rect 1519 316 1601 350
rect 103 350 185 390
rect 751 350 785 390
rect 1423 350 1457 538
rect 1567 350 1601 353
rect 1135 353 1169 371
rect 1567 353 1745 387
rect 1695 387 1745 390
rect 103 390 175 424
rect 209 390 225 424
rect 271 390 367 424
rect 401 390 417 424
rect 511 390 689 424
rect 735 390 751 424
rect 785 390 801 424
rect 1087 390 1135 405
rect 1311 390 1327 424
rect 1361 390 1377 424
rect 1695 390 1711 424
rect 1745 390 1761 424
rect 1087 405 1169 424
rect 271 424 305 464
rect 511 424 545 464
rect 655 424 689 464
rect 1087 424 1121 464
rect 1327 424 1361 464
rect 1615 427 1649 445
rect 1951 427 2081 461
rect 2143 427 2273 461
rect 1951 461 1985 538
rect 2143 461 2177 565
rect 31 464 305 498
rect 415 464 545 498
rect 655 464 799 498
rect 1183 464 1361 498
rect 1601 464 1615 479
rect 1759 464 1841 498
rect 1601 479 1649 498
rect 31 498 65 538
rect 415 498 449 575
rect 991 498 1025 538
rect 1183 498 1217 575
rect 1759 498 1793 575
rect 2047 501 2087 541
rect 2233 501 2273 541
rect 31 538 71 565
rect 127 538 161 567
rect 319 538 353 565
rect 505 538 545 567
rect 703 538 743 565
rect 799 538 833 567
rect 889 538 929 565
rect 991 538 1031 565
rect 1087 538 1121 565
rect 1279 538 1313 555
rect 1369 538 1457 565
rect 1567 538 1607 565
rect 1663 538 1697 565
rect 1855 538 1889 555
rect 1945 538 1985 565
rect 2047 541 2053 575
rect 2267 541 2273 575
rect 31 565 37 599
rect 703 565 709 575
rect 923 565 929 599
rect 991 565 997 599
rect 1403 565 1457 575
rect 1567 565 1573 575
rect 1979 565 1985 599
rect 539 567 545 601
rect 353 575 449 599
rect 591 575 607 609
rect 641 575 709 599
rect 1121 575 1217 599
rect 1403 575 1573 599
rect 1697 575 1793 599
rect 2047 575 2087 649
rect 2233 575 2273 649
rect 1279 589 1313 649
rect 1855 589 1889 649
rect 31 599 71 615
rect 319 599 449 609
rect 641 599 743 609
rect 889 599 929 615
rect 991 599 1031 615
rect 1087 599 1217 609
rect 1369 599 1607 609
rect 1663 599 1793 609
rect 1945 599 1985 615
rect 2143 599 2177 615
rect 127 601 161 649
rect 505 601 545 649
rect 799 601 833 649
rect 319 609 353 615
rect 703 609 743 615
rect 1087 609 1121 615
rect 1369 609 1409 615
rect 1567 609 1607 615
rect 1663 609 1697 615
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
rect 607 168 641 202
rect 991 168 1025 202
rect 1087 168 1121 202
rect 1567 168 1601 202
rect 1807 168 1841 202
rect 1951 168 1985 202
rect 799 464 833 498
rect 991 464 1025 498
rect 1087 464 1121 498
rect 1567 464 1601 498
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
rect 595 162 1037 168
rect 1075 162 1613 168
rect 1795 162 1997 168
rect 595 168 607 202
rect 641 168 991 202
rect 1025 168 1037 202
rect 1075 168 1087 202
rect 1121 168 1567 202
rect 1601 168 1613 202
rect 1795 168 1807 202
rect 1841 168 1951 202
rect 1985 168 1997 202
rect 595 202 1037 208
rect 1075 202 1613 208
rect 1795 202 1997 208
rect 787 458 1037 464
rect 1075 458 1613 464
rect 787 464 799 498
rect 833 464 991 498
rect 1025 464 1037 498
rect 1075 464 1087 498
rect 1121 464 1567 498
rect 1601 464 1613 498
rect 787 498 1037 504
rect 1075 498 1613 504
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
flabel locali s 679 242 761 350 0 FreeSans 200 0 0 0 CLK
port 1 nsew clock input
flabel locali s 199 94 281 202 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 487 242 569 350 0 FreeSans 200 0 0 0 SCD
port 3 nsew signal input
flabel locali s 103 316 185 424 0 FreeSans 200 0 0 0 SCE
port 4 nsew signal input
flabel metal1 s 0 -48 2304 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 31 0 65 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 31 649 65 683 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 618 2304 714 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 2121 94 2199 202 0 FreeSans 200 0 0 0 Q
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2304 666
string MASKHINTS_NPC 155 166 517 444 1115 166 1381 444 1499 166 1957 499
string LEFclass CORE
string LEFsite ifl_hs
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2304 320
string MASKHINTS_PSDM 0 320 2304 704
<< end >>
