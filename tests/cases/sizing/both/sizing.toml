[fingers]
inv_n = 2
inv_p = 2
