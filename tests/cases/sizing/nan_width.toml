[width]
clk_n1 = nan
