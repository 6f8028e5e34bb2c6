[width]
inv_n = 0.72

[fingers]
inv_n = 2
inv_p = 2
