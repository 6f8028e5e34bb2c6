[width]
clk_p1 = 0.84
