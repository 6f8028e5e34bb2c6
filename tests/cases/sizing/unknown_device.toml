[width]
clk_n1 = 0.42
clk_n9 = 0.42
