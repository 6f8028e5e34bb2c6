[width
clk_n1 = 0.42
